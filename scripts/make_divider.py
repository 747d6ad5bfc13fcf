#!/usr/bin/env python3
"""Calibration divider generator."""

import argparse
import math
import pathlib
import sys

# rppd at the typical corner, fitted from single-resistor operating points
SHEET_OHM = 260.0
WIDTH_OFFSET_UM = 0.012
HEAD_OHM_UM = 35.0

# every piece has this length, so a segment's resistance goes as 1/width at every corner
PIECE_LENGTH_UM = 5.0
MIN_WIDTH_UM = 1.0
MAX_WIDTH_UM = 40.0
GRID_UM = 0.005

# bottom switch, sg13_hv_nmos w=20u l=0.45u ng=4 at VGS = 3.3 V
SWITCH_OHM = 70.0

TAPS = ("lo", "hi", "bh", "bl", "bh5", "bl5")
COINCIDENT = 1e-9


def piece_ohm(width_um):
    return SHEET_OHM * PIECE_LENGTH_UM / (width_um + WIDTH_OFFSET_UM) + 2 * HEAD_OHM_UM / width_um


def piece_width(ohm):
    # solve piece_ohm(w) = ohm by bisection, then snap to the layout grid
    low, high = 0.01, 1000.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if piece_ohm(middle) > ohm:
            low = middle
        else:
            high = middle
    return round(0.5 * (low + high) / GRID_UM) * GRID_UM


def segment_pieces(ohm):
    """Return (series, parallel, width): long segments are chains, short ones parallel pieces."""
    series = max(1, math.ceil(ohm / piece_ohm(MIN_WIDTH_UM)))
    parallel = max(1, math.ceil(piece_ohm(MAX_WIDTH_UM) / ohm))
    if parallel > 1:
        return 1, parallel, piece_width(ohm * parallel)
    return series, 1, piece_width(ohm / series)


def tap_fractions(lo, step, f, f5):
    return {
        "lo": lo,
        "hi": lo + step,
        "bh": lo + 2 * f * step,
        "bl": lo + 2 * f * step - step,
        "bh5": lo + 2 * f5 * step,
        "bl5": lo + 2 * f5 * step - step,
    }


def build_string(fractions, total_ohm):
    """Return (nodes, branches): branches are (from, to, ohm) from bottom to top."""
    # group coincident taps
    groups = []
    for name in sorted(TAPS, key=lambda tap: fractions[tap]):
        if groups and abs(fractions[name] - fractions[groups[-1][0]]) < COINCIDENT:
            groups[-1].append(name)
        else:
            groups.append([name])

    # positions along the string, with the bottom switch counted as string resistance
    switch_fraction = SWITCH_OHM / total_ohm
    levels = [(0.0, ["bottom"])]
    lowest = fractions[groups[0][0]]
    highest = fractions[groups[-1][0]]
    step = fractions["hi"] - fractions["lo"]

    # Coincident taps at either end get a short approach segment that can be split.
    if len(groups[0]) > 1:
        levels.append((lowest - step, ["below"]))
    levels += [(fractions[group[0]], group) for group in groups]
    if len(groups[-1]) > 1:
        levels.append((highest + step, ["above"]))
    levels.append((1.0, ["vdd"]))

    branches = []
    for (low_position, low_nodes), (high_position, high_nodes) in zip(levels, levels[1:]):
        ohm = (high_position - low_position) * total_ohm
        if low_nodes == ["bottom"]:
            ohm -= SWITCH_OHM
            if ohm <= 0 or low_position + switch_fraction >= high_position:
                sys.exit("error: the bottom switch is larger than the lowest segment")
        # Coincident taps sit on parallel branches of equal ratio, so each carries
        # string current and no tap hangs on a zero-current resistor.
        count = max(len(low_nodes), len(high_nodes))
        if len(low_nodes) not in (1, count) or len(high_nodes) not in (1, count):
            sys.exit("error: two neighbouring tap groups differ in size")
        for index in range(count):
            start = low_nodes[index] if len(low_nodes) > 1 else low_nodes[0]
            end = high_nodes[index] if len(high_nodes) > 1 else high_nodes[0]
            branches.append((start, end, ohm * count))
    return branches


def write_netlist(path, branches, arguments, fractions):
    lines = [
        "* Calibration tap divider",
        f"* Written by scripts/make_divider.py --f {arguments.f} --f5 {arguments.f5}"
        f" --step {arguments.step} --lo {arguments.lo}; edit the script, not this file.",
        "",
        ".subckt divider en lo hi bh bl bh5 bl5 vdd vss",
        "",
        "* taps as fractions of VDDA",
    ]
    for name in TAPS:
        lines.append(f"* {name:4s} {fractions[name]:.6f}")
    lines += [
        "",
        "* enable",
        "xenable bottom en vss vss sg13_hv_nmos w=20u l=0.45u ng=4"
        f" ; {SWITCH_OHM:.0f} Ohm, counted in the lowest segment",
        "",
        f"* string, every piece {PIECE_LENGTH_UM:g} um long",
    ]
    total_pieces = 0
    for start, end, ohm in branches:
        series, parallel, width = segment_pieces(ohm)
        nodes = [start] + [f"{start}_{end}_{index}" for index in range(1, series)] + [end]
        comment = f" ; {ohm:.1f} Ohm"
        if series > 1:
            comment += f" in {series} pieces"
        if parallel > 1:
            comment += f" as {parallel} parallel pieces"
        for index in range(max(series, parallel)):
            name = f"x{start}_{end}" + (f"_{index}" if max(series, parallel) > 1 else "")
            low, high = (nodes[index], nodes[index + 1]) if series > 1 else (start, end)
            lines.append(
                f"{name} {low} {high} vss rppd w={width:.3f}u l={PIECE_LENGTH_UM:g}u"
                + (comment if index == 0 else "")
            )
        total_pieces += max(series, parallel)
    lines += ["", ".ends divider", ""]
    path.write_text("\n".join(lines))
    return total_pieces


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--f", type=float, default=0.4420, help="crossing fraction, lower bands")
    parser.add_argument("--f5", type=float, default=0.3734, help="crossing fraction, 5 MHz band")
    parser.add_argument("--step", type=float, default=0.00909, help="HI - LO as a fraction of VDDA")
    parser.add_argument("--lo", type=float, default=0.900, help="LO as a fraction of VDDA")
    parser.add_argument("--current", type=float, default=100e-6, help="string current at 3.3 V")
    parser.add_argument("--output", default="circuits/divider.sp")
    arguments = parser.parse_args()

    fractions = tap_fractions(arguments.lo, arguments.step, arguments.f, arguments.f5)
    total_ohm = 3.3 / arguments.current
    print(f"make_divider: f = {arguments.f}, f5 = {arguments.f5}, string {total_ohm / 1e3:.1f} kOhm")
    for name in TAPS:
        print(f"make_divider: {name:4s} = {fractions[name]:.6f}")

    branches = build_string(fractions, total_ohm)
    path = pathlib.Path(arguments.output)
    pieces = write_netlist(path, branches, arguments, fractions)
    print(f"make_divider: wrote {path} with {len(branches)} segments in {pieces} pieces")


if __name__ == "__main__":
    main()
