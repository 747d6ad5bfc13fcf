"""Bench times of a sign-off run, from the time line each command bench prints"""
import re
import sys
from pathlib import Path

LINE = re.compile(r"^bench time: (.+), (\d+) s CPU, (\d+) s wall$")


def gather(folder):
    """Per bench: runs, CPU seconds in all, and the longest wall time; and the logs without a time line."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError("no sign-off run in %s" % folder)
    benches = {}
    untimed = []
    for log in sorted(folder.rglob("command.log")):
        lines = [line for line in log.read_text(errors="replace").splitlines() if line.startswith("bench time:")]
        if not lines:
            untimed.append(log)
            continue
        for line in lines:
            match = LINE.match(line)
            if not match:
                raise ValueError("%s: unreadable time line %r" % (log, line))
            name, cpu, wall = match.group(1), int(match.group(2)), int(match.group(3))
            runs, cpu_sum, wall_max = benches.get(name, (0, 0, 0))
            benches[name] = (runs + 1, cpu_sum + cpu, max(wall_max, wall))
    if not benches:
        raise ValueError("no command log in %s has a time line" % folder)
    return benches, untimed


def table(benches):
    rows = ["%-16s %5s %9s %9s" % ("bench", "runs", "CPU (s)", "wall max")]
    for name, (runs, cpu, wall) in sorted(benches.items(), key=lambda item: -item[1][1]):
        rows.append("%-16s %5d %9d %9d" % (name, runs, cpu, wall))
    rows.append("%-16s %5d %9d" % ("all", sum(b[0] for b in benches.values()), sum(b[1] for b in benches.values())))
    return "\n".join(rows)


def main(argv):
    folder = argv[1] if len(argv) > 1 else "build/signoff"
    benches, untimed = gather(folder)
    print("bench times in %s, from each command bench's time line" % folder)
    print(table(benches))
    if untimed:
        print("%d command logs have no time line (commands that do not print one, or runs that were stopped)"
              % len(untimed))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ValueError as error:
        print("bench_times: %s" % error, file=sys.stderr)
        sys.exit(1)
