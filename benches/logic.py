"""Logic bench: the calibration logic in d_cosim around the filter model, self-checking

In every band the compiled logic (build/rtl/gemsaf_cal.vvp, through benches/include/logic.sp) runs
its offset trim and search against the filter model from a reset release between clock edges to
DONE. The bench reads every logic output after each clock edge and comp before it, and checks:

    trim     six trials, bit order, each bit kept on a high comp at its sample edge
    timing   zero's fall, each search trial's release and sample edge, half and done
    search   six trials, bit order, each bit cleared on a high comp at its sample edge
    cycles   clock edges from the release to DONE, against gemsaf_bench.CYCLES_TO_DONE
    model    the trim and code found against the model's own trials outside the logic, and the
             model's .ac cutoff at the code found within the specification's 5%

It prints each failed check, and failures, their count, for the logic_bench row.

The filter is the Verilog-A model (build/model/gemsaf_filter.osdi) with its parameters from block
simulations at the bench's corner in each band, as the model bench takes them; the comparator's,
which no band changes, are simulated once, and the bands then run side by side, one process each
(LOGIC_JOBS at once, all four by default). A wrapper subcircuit
written into the run folder stands in for the blocks around it: the tune_dac's tail current as a
straight line through the five codes that the parameter runs measure, the input select's taps, and
the comparator's threshold for each trim code from the comparator_trim deck, and the delay of the
decision (level_up rise and comparator delay, as the model bench takes it).
"""
import argparse
import concurrent.futures
import math
import multiprocessing
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import filter_model as fm
import gemsaf_bench as gb
import model_decks as md
import spice

FILTER_PORTS = ("step zero half code5 code4 code3 code2 code1 code0 band_sel3 band_sel2 band_sel1 band_sel0 "
                "trim5 trim4 trim3 trim2 trim1 trim0 comp_en comp outp outn vlogic 0")
OUTPUTS = gb.LOGIC_OUTPUTS + ["done"]
RECORD = ["clk", "rst_n", "comp"] + OUTPUTS
RELEASE_NS = 16.5 * gb.CLOCK_NS
# A decision within the record's step of its threshold may go either way, so the trim and the
# code found may each differ by one from the model's own trials outside the logic.
TRIM_TOLERANCE = 1
CODE_TOLERANCE = 1
# the specification's cutoff error after calibration
CUTOFF_LIMIT_PCT = 5.0
# ngspice may reject a step after the Icarus side has advanced; the shim then reports how far time
# went back. A step back of under a tenth of the 1 ns comp read window moves no edge that the
# checks read.
REVERSAL = re.compile(r"^Error: time reversal \(([-+.0-9eE]+)->([-+.0-9eE]+)\) in Icarus Shim VPI!$")
MAX_REVERSAL_S = 1e-10
# logic level width of the wrapper's smooth switches
SWITCH_V = 0.05
# ngspice's largest step in ns, which otherwise equals the 1 ns print step. In the 100 kHz band,
# whose search is longest, 10 ns ran in 38% of the points with the same logic levels after every
# edge, the same comp at every edge and comp's crossings within 0.2 ns. In the 5 MHz band it moved
# comp's crossings by 1.7 ns and one decision, so the other bands keep the print step.
MAX_STEP_NS = {0: 10}
PRINT_STEP_NS = 1


def tail_law(tails):
    """Tail current against code, a straight line through (code, current) pairs with half 0."""
    codes = np.array(sorted(code for code, half in tails if half == 0), dtype=float)
    if len(codes) < 2:
        raise spice.SimulationError("the tail law needs the current at two codes or more")
    currents = np.array([tails[(int(code), 0)] for code in codes])
    slope, intercept = np.polyfit(codes, currents, 1)
    if slope <= 0 or intercept <= 0:
        raise spice.SimulationError("tail current %g A + %g A a code does not rise with the code" % (intercept, slope))
    residual = float(np.max(np.abs((intercept + slope * codes) / currents - 1)) * 100)
    return {"zero_a": float(intercept), "step_a": float(slope), "residual_pct": residual}


def wrapper(parameters, law, thresholds, delay, taps, band, vdd):
    """The logic_filter subcircuit: tail current from the code, taps from zero and step, comparator."""
    level = lambda node: "0.5*(1 + tanh((v(%s) - v(vlogic)/2)/%g))" % (node, SWITCH_V)
    code = " + ".join("%d*%s" % (2 ** k, level("code%d" % k)) for k in range(6))
    trim = " + ".join("%d*%s" % (2 ** k, level("trim%d" % k)) for k in range(6))
    table = ", ".join("%d, %.5f" % (k, thresholds[k]) for k in range(fm.TRIM_CODES))
    high, low = ("bh5", "bl5") if band == 3 else ("bh", "bl")
    card = fm.model_card(parameters, 0).split("\n")[1]
    return f"""* Logic bench filter: the Verilog-A model and the blocks around it, {gb.BANDS[band][0]} band
* Written by benches/logic.py for one run.

.subckt logic_filter {FILTER_PORTS.rsplit(" ", 1)[0]} vss

* tune_dac: tail current of this band's leg, none when the leg is off
bcode code vss v={code} + 0.5*{level("half")}
btune vss tune i={law["zero_a"]:.6e}*{level("band_sel%d" % band)} + {law["step_a"]:.6e}*v(code)*{level("band_sel%d" % band)}

* input select: both inputs on lo during zero, else lo and {high} at rest, hi and {low} on step
bzero zero_level vss v={level("zero")}
bstep step_level vss v={level("step")}
bsrcp srcp vss v={vdd:g}*({taps["lo"]:.6f} + (1 - v(zero_level))*v(step_level)*{taps["hi"] - taps["lo"]:.6f})
bsrcn srcn vss v={vdd:g}*(v(zero_level)*{taps["lo"]:.6f} + (1 - v(zero_level))*({taps[high]:.6f} + v(step_level)*{taps[low] - taps[high]:.6f}))
rinp srcp inp 1k
rinn srcn inn 1k

* filter model with the rated load in its card
nfilter inp inn outp outn tune vss filter
{card}

* comparator: threshold in mV for each trim code, enabled by comp_en
btrim trim vss v={trim}
bthreshold threshold vss v=pwl(v(trim), {table})
bcomp decision vss v=v(vlogic)*{level("comp_en")}*0.5*(1 + tanh((1000*(v(outp) - v(outn)) - v(threshold))/0.05))

* decision delay: level_up rise and comparator delay, an RC lag read at half its swing
rlag decision lag 1k
clag lag vss {delay / math.log(2) / 1e3:.4e}
bdriver comp_src vss v=v(vlogic)*0.5*(1 + tanh((v(lag) - v(vlogic)/2)/{SWITCH_V}))
rcomp comp_src comp 1k
ccomp comp vss 20f
.ends logic_filter
"""


def search_deck(corner, band, filter_path):
    """Reset release, trim and search with the logic in d_cosim."""
    stop_ns = RELEASE_NS + (gb.CYCLES_TO_DONE[band] + 4) * gb.CLOCK_NS
    outputs = " ".join(OUTPUTS)
    saved = " ".join("v(%s)" % name for name in RECORD)
    return f"""* Gemsaf logic bench, {gb.BANDS[band][0]} band
.include {corner["header"]}
.include {corner["netlist"]}
.include {filter_path}
.param vlogic={corner["vlogic"]}
.option method=gear reltol=1e-4

* supply, 16 MHz clock with 1 ns rising edges, reset released between edges, band pins
Vlogic vlogic 0 {{vlogic}}
Vclk clk_src 0 {gb.clock_wave()}
Rclk clk_src clk 1k
Vrst rst_src 0 pwl(0 0 {RELEASE_NS:g}n 0 {RELEASE_NS + 1:g}n {{vlogic}})
Rrst rst_src rst_n 1k
Vband1 band1_src 0 {{vlogic * {band >> 1}}}
Vband0 band0_src 0 {{vlogic * {band & 1}}}
Rband1 band1_src band1 1k
Rband0 band0_src band0 1k

* logic under test and the filter it tunes
.include logic.sp
Xlogic clk rst_n band1 band0 comp {outputs} vlogic 0 logic
Xfilter {FILTER_PORTS} logic_filter

.control
pre_osdi {md.MODEL_OSDI}
save {saved}
tran {PRINT_STEP_NS}n {stop_ns:g}n 0 {MAX_STEP_NS.get(band, PRINT_STEP_NS)}n
wrdata logic.txt {saved}
.endc
.end
"""


def cutoff_deck(parameters, law, band, vcm):
    """The model alone at the tail current of every code with half 0, cutoff from an .ac sweep."""
    fc = gb.BANDS[band][1]
    return f"""* Gemsaf logic bench, model cutoff per code, {gb.BANDS[band][0]} band
Vinp srcp 0 dc {vcm:.6f} ac 0.5
Vinn srcn 0 dc {vcm:.6f} ac 0.5 180
Rinp srcp inp 1k
Rinn srcn inn 1k
Nfilter inp inn outp outn tune 0 filter
{fm.model_card(parameters, law["zero_a"])}

.control
pre_osdi {md.MODEL_OSDI}
let code = 0
while code lt 64
let current = {law["zero_a"]:.6e} + {law["step_a"]:.6e}*code
alter itune dc = $&current
ac dec 200 {fc / 20:g} {fc * 20:g}
let gain = mag(v(outp) - v(outn))
let reference = gain[0] / sqrt(2)
meas ac cutoff when gain = $&reference fall=1
echo "model_cutoff $&code $&cutoff"
let code = code + 1
end
.endc
.end
"""


def time_reversals(output):
    """Count and largest step back in seconds of the shim's time reversal reports."""
    backs = []
    for line in output.splitlines():
        if "time reversal" in line:
            match = REVERSAL.match(line.strip())
            if not match:
                raise spice.SimulationError("unread time reversal report: %s" % line.strip())
            backs.append(float(match.group(1)) - float(match.group(2)))
    return len(backs), max(backs, default=0.0)


def read_cutoffs(output):
    """Cutoff in Hz per code; all 64 must be there."""
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "model_cutoff":
            found[int(float(words[1]))] = float(words[2])
    if sorted(found) != list(range(64)):
        raise spice.SimulationError("the model's cutoff is missing at %d codes" % (64 - len(found)))
    return found


def cutoff_at(cutoffs, code):
    """The model's cutoff at a code with the half-LSB cell on, midway to the next code."""
    upper = cutoffs[code + 1] if code < 63 else cutoffs[63] ** 2 / cutoffs[62]
    return (cutoffs[code] + upper) / 2


def model_decisions(folder, parameters, law, thresholds, delay, taps, band, vdd):
    """Trim and code that the model's own decisions call for, trial by trial outside the logic."""
    current = lambda code: law["zero_a"] + law["step_a"] * code
    rest_mv = md.model_output_at_rest(folder, parameters, current(32), taps["lo"] * vdd)
    trim = fm.trim_search(rest_mv, thresholds)
    levels = fm.step_levels(taps, band, vdd)
    t_sample = fm.sample_time(band) - delay
    code, history = fm.code_search(lambda code: md.model_step(folder, parameters, current(code), levels, t_sample)
                                   > thresholds[trim])
    return {"trim": trim, "code": code, "history": history}


def read_record(folder, vlogic):
    """Logic levels after each clock edge from the release on, and comp at it (None when it moves)."""
    data = np.loadtxt(Path(folder, "logic.txt"))
    if data.ndim != 2 or data.shape[1] != 2 * len(RECORD):
        raise spice.SimulationError("logic record in %s is garbled" % folder)
    time = data[:, 0]
    column = {name: data[:, 2 * k + 1] for k, name in enumerate(RECORD)}
    clk = column["clk"]
    rising = np.nonzero((clk[:-1] < vlogic / 2) & (clk[1:] >= vlogic / 2))[0]
    edges = time[rising] + (vlogic / 2 - clk[rising]) / (clk[rising + 1] - clk[rising]) * (time[rising + 1] - time[rising])
    release = RELEASE_NS * 1e-9
    edges = np.concatenate([[release], edges[edges > release]])
    period = gb.CLOCK_NS * 1e-9
    after = {name: np.interp(edges + period / 2, time, column[name]) > vlogic / 2 for name in OUTPUTS}
    # comp within a nanosecond of an edge may be read either way, as a real flop would
    early = np.interp(edges - 1e-9, time, column["comp"]) > vlogic / 2
    late = np.interp(edges + 1e-9, time, column["comp"]) > vlogic / 2
    comp = [bool(a) if a == b else None for a, b in zip(early, late)]
    return after, comp


def decision_text(value):
    return "unknown" if value is None else str(int(value))


def bits(after, stem, edge):
    return sum(int(after["%s%d" % (stem, k)][edge]) << k for k in range(6))


def check_band(band, after, comp, expected, cutoffs):
    """Failed checks of one band, as text."""
    failures = []
    fail = lambda text: failures.append("%s band: %s" % (gb.BANDS[band][0], text))
    sample_cycles, rests, start = gb.BAND_TIMING[band]
    done_edge = gb.CYCLES_TO_DONE[band]
    if len(after["done"]) < done_edge + 3:
        fail("the record ends before edge %d" % (done_edge + 2))
        return failures

    # band select, held from the release
    selects = {sum(int(after["band_sel%d" % k][edge]) << k for k in range(4)) for edge in range(done_edge + 2)}
    if selects != {1 << band}:
        fail("band_sel took %s, not %d" % (sorted(selects), 1 << band))

    # trim trials: bit 5-k under trial from edge A+1 to A+6, decided at A+7
    decided = 0
    for k in range(6):
        edge_a = start - 36 + 6 * k
        bit = 1 << (5 - k)
        under_trial = {bits(after, "trim", edge) for edge in range(edge_a + 1, edge_a + 7)}
        if under_trial != {decided | bit}:
            fail("trim trial %d held %s, not %d" % (k, sorted(under_trial), decided | bit))
        kept = bool(after["trim%d" % (5 - k)][edge_a + 7]) if comp[edge_a + 6] is None else comp[edge_a + 6]
        decided |= bit if kept else 0
        next_bit = bit >> 1
        if bits(after, "trim", edge_a + 7) != decided | next_bit:
            fail("trim trial %d decided %d on comp %s, not %d" % (k, bits(after, "trim", edge_a + 7),
                                                                   decision_text(comp[edge_a + 6]), decided | next_bit))
    trim = bits(after, "trim", done_edge + 2)

    # zero window ends at edge W0
    zero_edges = [edge for edge in range(1, done_edge + 2) if after["zero"][edge - 1] and not after["zero"][edge]]
    if zero_edges != [start]:
        fail("zero fell at edges %s, not %d" % (zero_edges, start))

    # search trials: release at R+S, sample at R+S+T, decision at R+S+T+1
    step = after["step"]
    rises = [edge for edge in range(1, done_edge + 2) if step[edge] and not step[edge - 1]]
    falls = [edge for edge in range(1, done_edge + 2) if step[edge - 1] and not step[edge]]
    edge_r = start
    expected_rises, expected_falls = [], []
    for rest in rests:
        expected_rises.append(edge_r + rest)
        expected_falls.append(edge_r + rest + sample_cycles)
        edge_r += rest + sample_cycles
    if rises != expected_rises:
        fail("step rose at edges %s, not %s" % (rises, expected_rises))
    if falls != expected_falls:
        fail("step fell at edges %s, not %s" % (falls, expected_falls))
    decided = 0
    for j, sample in enumerate(expected_falls):
        bit = 1 << (5 - j)
        trial_start = start + 1 if j == 0 else expected_falls[j - 1] + 1
        under_trial = {bits(after, "code", edge) for edge in range(trial_start, sample + 1)}
        if under_trial != {decided | bit}:
            fail("search trial %d held %s, not %d" % (j, sorted(under_trial), decided | bit))
        kept = bool(after["code%d" % (5 - j)][sample + 1]) if comp[sample] is None else not comp[sample]
        decided |= bit if kept else 0
        if bits(after, "code", sample + 1) != decided | (bit >> 1):
            fail("search trial %d decided %d on comp %s, not %d" % (j, bits(after, "code", sample + 1), decision_text(comp[sample]),
                                                                    decided | (bit >> 1)))
    code = bits(after, "code", done_edge + 2)

    # half, done, cal and comp_en
    for name, edge, level in (("half", done_edge - 1, True), ("done", done_edge, True),
                              ("cal", done_edge, False), ("comp_en", done_edge, False)):
        changes = [e for e in range(1, done_edge + 3) if after[name][e] != after[name][e - 1]]
        if changes != [edge] or bool(after[name][edge]) != level:
            fail("%s changed at edges %s, not once at %d" % (name, changes, edge))
    cycles = next((edge for edge in range(done_edge + 3) if after["done"][edge]), -1)
    if cycles != done_edge:
        fail("DONE after %d cycles, not %d" % (cycles, done_edge))

    # trim and code that the model calls for, and the model's cutoff at the code found
    if abs(trim - expected["trim"]) > TRIM_TOLERANCE:
        fail("trim %d found, the model's decisions call for %d" % (trim, expected["trim"]))
    if abs(code - expected["code"]) > CODE_TOLERANCE:
        fail("code %d found, the model's decisions call for %d" % (code, expected["code"]))
    target = gb.BANDS[band][1]
    error_pct = 100 * (cutoff_at(cutoffs, code) / target - 1)
    if abs(error_pct) > CUTOFF_LIMIT_PCT:
        fail("the model's cutoff at code %d is %+.2f%% from the target" % (code, error_pct))
    print("logic bench: %s band: trim %d (model %d), code %d (model %d), model cutoff %+.2f%%, DONE after %d cycles, "
          "%d failed checks" % (gb.BANDS[band][0], trim, expected["trim"], code, expected["code"], error_pct, cycles,
                                len(failures)), flush=True)
    return failures


def run_band(corner, band, load_pf, taps, comparator):
    """One band: model parameters, the model's cutoff and trials, then the logic in d_cosim; its failed checks."""
    name = gb.BANDS[band][0]
    folder = corner["dir"] / ("band%d" % band)
    folder.mkdir(parents=True, exist_ok=True)
    failures = []

    # model parameters from block simulations, as the model bench takes them
    print("logic bench: %s band: model parameters" % name, flush=True)
    found, parameters = md.model_at(corner, folder, band, load_pf, comparator=comparator)
    offset = found["offset"]
    law = tail_law(found["tails"])
    print("logic bench: %s band: tail %.4f uA + %.5f uA a code, worst residual %.2f%%"
          % (name, law["zero_a"] * 1e6, law["step_a"] * 1e6, law["residual_pct"]), flush=True)
    thresholds = md.Anchored(found["table"], offset["comparator_mv"])
    filter_path = folder / "logic_filter.sp"
    filter_path.write_text(wrapper(parameters, law, thresholds, found["delay_s"], taps, band, corner["vdd"]))

    # the model's cutoff at every code
    print("logic bench: %s band: model cutoff at every code" % name, flush=True)
    cutoffs = read_cutoffs(spice.run(cutoff_deck(parameters, law, band, taps["lo"] * corner["vdd"]), folder, "cutoff"))

    # trim and code that the model's own decisions call for
    print("logic bench: %s band: the model's trim and search outside the logic" % name, flush=True)
    expected = model_decisions(folder, parameters, law, thresholds, found["delay_s"], taps, band, corner["vdd"])

    # trim and search in d_cosim
    print("logic bench: %s band: trim and search in d_cosim" % name, flush=True)
    gb.place_logic(folder)
    output = spice.run(search_deck(corner, band, filter_path), folder, "search", tolerate=REVERSAL)
    count, largest = time_reversals(output)
    print("logic bench: %s band: %d time reversals in the shim, largest %.3g s" % (name, count, largest), flush=True)
    if largest > MAX_REVERSAL_S:
        failures.append("%s band: the shim went back %.3g s, more than %g s" % (name, largest, MAX_REVERSAL_S))
    after, comp = read_record(folder, corner["vlogic"])
    return failures + check_band(band, after, comp, expected, cutoffs)


def band_list(text):
    """Band indices from a comma-separated list, each once."""
    try:
        bands = [int(word) for word in text.split(",")]
    except ValueError as error:
        raise spice.SimulationError("--bands %r is not a list of band indices" % text) from error
    if not bands or len(set(bands)) != len(bands) or any(band not in gb.BANDS for band in bands):
        raise spice.SimulationError("--bands %r must name each of 0, 1, 2, 3 at most once" % text)
    return bands


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bands", default="0,1,2,3", help="band indices to run")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("LOGIC_JOBS", "4")),
                        help="bands run at once, one ngspice each (LOGIC_JOBS, 4 by default)")
    arguments = parser.parse_args()
    bands = band_list(arguments.bands)
    if arguments.jobs < 1:
        raise spice.SimulationError("--jobs %d: at least one band must run" % arguments.jobs)
    corner = spice.corner()
    load_pf = gb.load_from_env(os.environ)
    print("logic bench: %s corner, %g pF load, bands %s, %d at once"
          % (corner["corner"], load_pf, ", ".join(gb.BANDS[band][0] for band in bands), arguments.jobs), flush=True)
    gb.say_views(corner)
    md.check_model()
    taps = md.divider_taps(corner, corner["dir"])

    # the comparator's trim table, offset and delays, which no band changes, once
    print("logic bench: comparator parameters", flush=True)
    comparator = md.comparator_parameters(corner, corner["dir"] / "comparator")

    # Each band runs in a process of its own, as the bands share nothing but the comparator; the
    # slowest band, 100 kHz, goes first.
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(arguments.jobs, len(bands)), mp_context=context) as pool:
        running = [pool.submit(run_band, corner, band, load_pf, taps, comparator) for band in sorted(bands)]
        failures = []
        for job in running:
            failures += job.result()

    for text in failures:
        print("logic bench: FAIL %s" % text)
    print("failures = %d" % len(failures))


if __name__ == "__main__":
    gb.run_bench("logic", main)
