"""Logic bench: the calibration logic in d_cosim around the filter model, self-checking

In every band the compiled logic (build/rtl/gemsaf_cal.vvp, through benches/include/logic.sp) runs
its offset trim and search against the filter model from a reset release between clock edges to
DONE. The bench reads every logic output after each clock edge and comp before it, and checks:

    trim     six trials, bit order, each bit kept on a high comp at its sample edge
    timing   zero's fall, each search trial's release and sample edge, half and done
    search   six trials, bit order, each bit cleared on a high comp at its sample edge
    cycles   clock edges from the release to DONE, against gemsaf_bench.CYCLES_TO_DONE
    code     the code found against the one that the model's own .ac cutoff calls for

It prints each failed check, and failures, their count, for the logic_bench row. The filter comes
from a wrapper subcircuit logic_filter (--filter FILE, by default benches/include/logic_filter.sp)
with the ports of FILTER_PORTS below; its differential output outp, outn must be linear in v(step).
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import gemsaf_bench as gb
import spice

FILTER = gb.ROOT / "benches/include/logic_filter.sp"
FILTER_PORTS = ("step zero half code5 code4 code3 code2 code1 code0 band_sel3 band_sel2 band_sel1 band_sel0 "
                "trim5 trim4 trim3 trim2 trim1 trim0 comp_en comp outp outn vlogic 0")
OUTPUTS = gb.LOGIC_OUTPUTS + ["done"]
RECORD = ["clk", "rst_n", "comp"] + OUTPUTS
RELEASE_NS = 16.5 * gb.CLOCK_NS
# The trim leaves up to half a trim step of offset, which moves a decision near its threshold by
# up to one code, so the code found may differ from the .ac answer by one.
CODE_TOLERANCE = 1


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

* supply, 16 MHz clock with 1 ns edges, reset released between edges, band pins
Vlogic vlogic 0 {{vlogic}}
Vclk clk_src 0 pulse(0 {{vlogic}} 0 1n 1n {gb.CLOCK_NS / 2 - 1:g}n {gb.CLOCK_NS:g}n)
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
save {saved}
tran 1n {stop_ns:g}n
wrdata logic.txt {saved}
.endc
.end
"""


def cutoff_deck(corner, band, filter_path):
    """The filter alone at every code, .ac from the step input, cutoff against the low-frequency gain."""
    fc = gb.BANDS[band][1]
    bit = lambda on: "{vlogic}" if on else "0"
    selects = "\n".join("Vband_sel%d band_sel%d 0 %s" % (k, k, bit(k == band)) for k in range(4))
    codes = "\n".join("Vcode%d code%d 0 0" % (k, k) for k in range(6))
    settings = "\n".join("alter vcode%d dc = $&level%d" % (k, k) for k in range(6))
    levels = "\n".join("let level%d = %g * (floor(code / %d) - 2 * floor(code / %d))" % (k, corner["vlogic"], 2 ** k, 2 ** (k + 1))
                       for k in range(6))
    return f"""* Gemsaf logic bench, model cutoff per code, {gb.BANDS[band][0]} band
.include {corner["header"]}
.include {corner["netlist"]}
.include {filter_path}
.param vlogic={corner["vlogic"]}

* logic held: search phase, step input carries the .ac
Vlogic vlogic 0 {{vlogic}}
Vstep step 0 0 ac 1
Vzero zero 0 0
Vhalf half 0 0
Vcomp_en comp_en 0 {{vlogic}}
{selects}
{codes}
Vtrim5 trim5 0 {{vlogic}}
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Xfilter {FILTER_PORTS} logic_filter
Rcomp comp 0 1meg

.control
let code = 0
while code lt 64
{levels}
{settings}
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


def called_for(cutoffs, target):
    """Code that the search should find: the highest whose cutoff is not above the target."""
    slow = [code for code in range(64) if cutoffs[code] <= target]
    return max(slow) if slow else 0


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


def check_band(band, after, comp, expected_code):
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

    # the code that the model's cutoff calls for
    if abs(code - expected_code) > CODE_TOLERANCE:
        fail("code %d found, the model's cutoff calls for %d" % (code, expected_code))
    print("logic bench: %s band: trim %d, code %d (model calls for %d), DONE after %d cycles, %d failed checks"
          % (gb.BANDS[band][0], trim, code, expected_code, cycles, len(failures)), flush=True)
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--filter", type=Path, default=FILTER, help="file with the logic_filter wrapper")
    parser.add_argument("--bands", default="0,1,2,3", help="band indices to run")
    arguments = parser.parse_args()
    corner = spice.corner()
    filter_path = arguments.filter.resolve()
    if not filter_path.exists():
        raise spice.SimulationError("the filter wrapper %s is missing" % filter_path)
    print("logic bench: %s corner, filter %s" % (corner["corner"], filter_path), flush=True)

    failures = []
    for band in (int(text) for text in arguments.bands.split(",")):
        name, target = gb.BANDS[band]
        folder = corner["dir"] / ("band%d" % band)
        folder.mkdir(parents=True, exist_ok=True)

        # the model's cutoff at every code
        print("logic bench: %s band: model cutoff at every code" % name, flush=True)
        cutoffs = read_cutoffs(spice.run(cutoff_deck(corner, band, filter_path), folder, "cutoff"))
        expected = called_for(cutoffs, target)

        # trim and search in d_cosim
        print("logic bench: %s band: trim and search in d_cosim" % name, flush=True)
        gb.place_logic(folder)
        spice.run(search_deck(corner, band, filter_path), folder, "search")
        after, comp = read_record(folder, corner["vlogic"])
        failures += check_band(band, after, comp, expected)

    for text in failures:
        print("logic bench: FAIL %s" % text)
    print("failures = %d" % len(failures))


if __name__ == "__main__":
    gb.run_bench("logic", main)
