"""Supply current by block: the idd bench's calibration with an ammeter in each block's supply"""
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import gemsaf_bench as gb
import idd
import spice

ROOT = spice.ROOT
TOP = ROOT / "circuits/gemsaf_analog.sp"
METERED_NAME = "gemsaf_analog_metered.sp"
# meter group of each cell that takes VDDA
GROUPS = {"bias": "bias", "tune_dac": "tune_dac", "core": "core", "divider": "divider",
          "input_select": "input_select", "comparator": "comparator",
          "level_up": "level_shifters", "level_down": "level_shifters"}
VLOGIC_METER = "vlogic_ip"
SUM_TOLERANCE_PCT = 1.0
# Each meter is a 1 mOhm resistor, not a zero-volt source. ngspice asks a source's branch current
# to settle to abstol (1 pA) plus reltol between Newton iterations, which a block that draws next
# to nothing does not meet on the supply ramp, and the calibration then crawls. A resistor's current
# comes from its node voltages, which converge as in the idd bench; its drop peaks near 2 uV, when
# the level shifters switch.
METER_OHM = 1e-3


def metered_top(text, circuits=TOP.parent):
    """A copy of the analog top level with a meter resistor in every block's VDDA pin.

    The level shifters' VLOGIC pins share one more meter. A block on vdd that GROUPS does not name
    is metered alone, under its cell's name, when circuits holds its file. No vdd may remain outside
    the meters. Returns the text, the groups in netlist order and the groups that GROUPS lacked.
    """
    lines = text.splitlines()
    if lines and lines[0].startswith("*"):
        lines = lines[1:]
    groups = []
    new_groups = []
    body = []
    inside = False
    level_shifters_on_vlogic = 0
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if words[1] != "gemsaf_analog" or inside:
                raise spice.SimulationError("the analog top level is not one gemsaf_analog subcircuit")
            inside = True
            body.append(line)
            continue
        if words and words[0].lower() == ".ends":
            meters = ["", "* supply meters"]
            meters += ["Rmeter_%s vdd vdd_%s %g" % (group, group, METER_OHM) for group in groups]
            meters.append("Rmeter_%s vlogic %s %g" % (VLOGIC_METER, VLOGIC_METER, METER_OHM))
            body += meters + [line]
            inside = False
            continue
        if inside and words and words[0][0] in "Xx":
            cell = words[-1]
            if "vdd" in words[1:-1]:
                if cell in GROUPS:
                    group = GROUPS[cell]
                elif Path(circuits, cell + ".sp").exists() and cell not in (VLOGIC_METER, *GROUPS.values()):
                    group = cell
                else:
                    raise spice.SimulationError("instance %s of %s takes vdd and is no block of %s" % (words[0], cell, circuits))
                if group not in groups:
                    groups.append(group)
                    if cell not in GROUPS:
                        new_groups.append(group)
                words = [("vdd_" + group) if word == "vdd" else word for word in words]
            if "vlogic" in words[1:-1]:
                if cell not in ("level_up", "level_down"):
                    raise spice.SimulationError("instance %s of %s takes vlogic and is no level shifter" % (words[0], cell))
                level_shifters_on_vlogic += 1
                words = [VLOGIC_METER if word == "vlogic" else word for word in words]
            line = " ".join(words)
        elif inside and words and not words[0].startswith(("*", "+")) and ("vdd" in words[1:] or "vlogic" in words[1:]):
            raise spice.SimulationError("line %r takes a supply outside the meters" % line)
        body.append(line)
    missing = sorted(set(GROUPS.values()) - set(groups))
    if missing:
        raise spice.SimulationError("no instance of %s in the analog top level" % ", ".join(missing))
    if not level_shifters_on_vlogic:
        raise spice.SimulationError("no level shifter takes vlogic in the analog top level")
    header = ["* Gemsaf analog top with supply meters",
              "* Written at run time by benches/block_current.py from circuits/gemsaf_analog.sp."]
    return "\n".join(header + body) + "\n", groups, new_groups


def meter_vector(group):
    """The meter's current, positive into the block."""
    return "@r.xip.rmeter_%s[i]" % group


def metered_deck(corner, band, stop_us, groups):
    """The calibration deck on the metered top level, recording every meter with the supplies."""
    deck = gb.calibration_deck(corner, band, stop_us, supply_record=True)
    include = ".include %s\n" % TOP
    if deck.count(include) != 1:
        raise spice.SimulationError("the calibration deck does not include %s once" % TOP)
    deck = deck.replace(include, ".include %s\n" % METERED_NAME)
    currents = " ".join(["i(Vdd)", "i(Vlogic)"] + [meter_vector(group) for group in groups + [VLOGIC_METER]])
    for old, new in (("i(Vdd)\ntran ", currents + "\ntran "), ("wrdata supply.txt i(Vdd)\n", "wrdata supply.txt %s\n" % currents)):
        if deck.count(old) != 1:
            raise spice.SimulationError("the calibration deck's supply record is not the one this bench extends")
        deck = deck.replace(old, new)
    return deck


def window_means(data, start, stop, count):
    """Mean of each recorded current over a window, as the idd bench averages."""
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise spice.SimulationError("the supply record holds %s columns, not %d" % (data.shape, 2 * count))
    time = data[:, 0]
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise spice.SimulationError("the window after DONE holds too few points")
    span = time[window][-1] - time[window][0]
    return [float(np.trapezoid(data[window, 2 * k + 1], time[window]) / span) for k in range(count)]


def check_sum(blocks, total):
    """Blocks' sum against the VDDA pin, in percent; a difference beyond the tolerance fails."""
    if total <= 0:
        raise spice.SimulationError("the VDDA current is %.3g A, not a supply current" % total)
    block_sum = sum(blocks.values())
    error = 100 * (block_sum - total) / total
    if abs(error) > SUM_TOLERANCE_PCT:
        raise spice.SimulationError("the blocks sum to %.3f uA against %.3f uA at the VDDA pin (%+.2f%%)"
                                    % (block_sum * 1e6, total * 1e6, error))
    return block_sum, error


def main():
    corner = spice.corner()
    folder = corner["dir"]
    band = int(idd.DEFAULT_BAND)
    print("block current bench: %s corner, %s band, the idd bench's calibration with ammeters"
          % (corner["corner"], gb.BANDS[band][0]), flush=True)
    views = gb.say_views(corner)

    # metered copy of the top level
    text, groups, new_groups = metered_top(TOP.read_text())
    Path(folder).mkdir(parents=True, exist_ok=True)
    Path(folder, METERED_NAME).write_text(text)
    print("metered through %g mOhm: %s, and the level shifters' VLOGIC" % (METER_OHM * 1e3, ", ".join(groups)), flush=True)
    for group in new_groups:
        print("metered: %s is in no group of this bench and is metered alone" % group, flush=True)

    # search, then hold with the comparator powered down
    stop_us = gb.RESET_RELEASE_US + gb.CYCLES_TO_DONE[band] * gb.CLOCK_NS / 1000 + idd.QUIET_STOP_US
    gb.place_logic(folder)
    spice.run(metered_deck(corner, band, stop_us, groups), folder, "calibration")
    found = gb.read_calibration(folder, corner["vlogic"])
    print("calibration: trim %d, code %d, half %d, done after %d cycles"
          % (found["trim"], found["code"], found["half"], found["cycles"]), flush=True)

    # currents over the idd bench's window
    data = np.loadtxt(Path(folder, "supply.txt"))
    names = ["vdd", "vlogic"] + groups + [VLOGIC_METER]
    start = found["t_done"] + idd.QUIET_START_US * 1e-6
    stop = found["t_done"] + idd.QUIET_STOP_US * 1e-6
    means = dict(zip(names, window_means(data, start, stop, len(names))))
    vdda = -means["vdd"]
    blocks = {group: means[group] for group in groups}
    block_sum, error = check_sum(blocks, vdda)

    result = {"corner": corner["corner"], "corner_name": "%s, %g V, %g C" % (os.environ.get("SIGNOFF_PROCESS", corner["corner"]), corner["vdd"], corner["temp"]),
              "views": views, "band": band, "code": found["code"], "half": found["half"], "meter_ohm": METER_OHM,
              "window_us": [idd.QUIET_START_US, idd.QUIET_STOP_US],
              "blocks_ua": {group: value * 1e6 for group, value in blocks.items()}, "sum_ua": block_sum * 1e6,
              "vdda_ua": vdda * 1e6, "sum_error_pct": error, "vlogic_ip_ua": means[VLOGIC_METER] * 1e6,
              "vlogic_ua": -means["vlogic"] * 1e6}
    Path(folder, "block_current.json").write_text(json.dumps(result, indent=1))

    print("code = %d" % found["code"])
    for group in groups:
        print("%s_ua = %.4f" % (group, blocks[group] * 1e6))
    print("block_sum_ua = %.4f" % (block_sum * 1e6))
    print("vdda_ua = %.4f" % (vdda * 1e6))
    print("sum_error_pct = %.4f" % error)
    print("vlogic_ip_ua = %.4f" % (means[VLOGIC_METER] * 1e6))
    print("vlogic_ua = %.4f" % (-means["vlogic"] * 1e6))


if __name__ == "__main__":
    gb.run_bench("block_current", main)
