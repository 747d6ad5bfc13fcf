"""Cutoff of an AC sweep.

Usage: python3 scripts/f3db.py FILE

FILE is an ngspice wrdata file or a CSV of freq and magnitude (or freq, real
and imaginary). Prints f3db_hz = N, the -3.01 dB frequency against the
first point. Exits with status 1 and the reason on a missing file, a garbled
line or a sweep that never falls 3 dB.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 scripts/f3db.py FILE", file=sys.stderr)
        return 2
    path = arguments[0]
    print(f"f3db: reading {path}", file=sys.stderr)
    try:
        freq, mag = measure.load_ac(path)
        cutoff = measure.f3db(freq, mag)
    except ValueError as error:
        print(f"f3db: {error}", file=sys.stderr)
        return 1
    print(f"f3db_hz = {cutoff:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
