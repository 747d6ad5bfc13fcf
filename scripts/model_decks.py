"""Block simulations that feed the filter model, and runs of the model itself"""
import math
import re
from pathlib import Path

import numpy as np

import filter_model as fm
import gemsaf_bench as gb
import measure
import spice

ROOT = spice.ROOT
MODEL_SOURCE = ROOT / "model/gemsaf_filter.va"
MODEL_OSDI = ROOT / "build/model/gemsaf_filter.osdi"
FIT_CODES = (0, 16, 32, 48, 63)
PROBE_CODE = 32
PROBE_HZ = 100e3
INPUT_STEP_V = 1e-3
CURRENT_STEP = 0.02
INNER_NODES = ("n1p", "n1n", "n2p", "n2n")
NODE_PAIRS = {"c1": ("n1p", "n1n"), "c2": ("n2p", "n2n"), "c3": ("outp", "outn")}


def check_model():
    """The compiled model must exist and be newer than its source."""
    if not MODEL_OSDI.exists():
        raise spice.SimulationError("%s is missing: run make model" % MODEL_OSDI)
    if MODEL_OSDI.stat().st_mtime < MODEL_SOURCE.stat().st_mtime:
        raise spice.SimulationError("%s is older than %s: run make model" % (MODEL_OSDI, MODEL_SOURCE))


def dac_line(code, half, band):
    """tune_dac at one code, each input tied to the supply or to ground."""
    bits = ["high" if (code >> bit) & 1 else "0" for bit in range(5, -1, -1)]
    bits.append("high" if half else "0")
    bits += ["high" if bit == band else "0" for bit in range(3, -1, -1)]
    return "XDac %s nref ncas nbias vdd 0 tune_dac" % " ".join(bits)


def core_deck(corner, code, half, band, analysis, core="XCore inp inn outp outn nbias core_supply 0 core",
              sources=None, load=True):
    """Bias, tune_dac at the code, the core on its own supply and the comparator enabled at trim 32."""
    vcm = 0.9 * corner["vdd"]
    sources = sources or "Vinp srcp 0 dc %.6f\nVinn srcn 0 dc %.6f" % (vcm, vcm)
    loads = "Cloadp outp 0 {load}\nCloadn outn 0 {load}" if load else ""
    return gb.header(corner) + f"""
* supplies and reference
Vdd vdd 0 {{vdd}}
Vcore core_supply 0 {{vdd}}
Vref_supply ref_supply 0 {{vdd}}
Iref ref_supply iref 1u
XBias iref nref ncas vdd 0 bias

* tail current from the DAC at code {code}, half {half}
Vhigh high 0 {{vdd}}
{dac_line(code, half, band)}

* inputs through 1 kOhm per pin
{sources}
Rinp srcp inp 1k
Rinn srcn inn 1k

* core with its calibration load, comparator enabled
{core}
XComp outp outn comp high high 0 0 0 0 0 nref vdd 0 comparator
{loads}
{analysis}
.end
"""


def core_point(corner, folder, code, half, band):
    """Tail current, output conductance, DC gain and output common mode at one code.

    A differential current step into the outputs gives the output conductance as core_gm
    measures it, and a differential input step gives the DC gain.
    """
    vcm = 0.9 * corner["vdd"]
    # Each op opens a new plot, so results are carried in control variables.
    analysis = f"""
Istep outn outp dc 0
.control
save outp outn vcore#branch
op
let tail = -vcore#branch/2
set tail = "$&tail"
echo "tail_a = $tail"
let out_cm = (v(outp) + v(outn))/2
echo "out_cm_v = $&out_cm"
let step = {CURRENT_STEP}*$tail
set step = "$&step"
alter istep dc = $step
op
let current_up = v(outp) - v(outn)
set current_up = "$&current_up"
let step_down = -$step
alter istep dc = $&step_down
op
let current_down = v(outp) - v(outn)
set current_down = "$&current_down"
alter istep dc = 0
let conductance = 4*$step/($current_up - $current_down)
echo "conductance_s = $&conductance"
alter vinp dc = {vcm + INPUT_STEP_V / 2:.6f}
alter vinn dc = {vcm - INPUT_STEP_V / 2:.6f}
op
let input_up = v(outp) - v(outn)
set input_up = "$&input_up"
alter vinp dc = {vcm - INPUT_STEP_V / 2:.6f}
alter vinn dc = {vcm + INPUT_STEP_V / 2:.6f}
op
let input_down = v(outp) - v(outn)
let gain = ($input_up - input_down)/{2 * INPUT_STEP_V}
echo "gain = $&gain"
.endc
"""
    name = "core_code%d_half%d" % (code, half)
    output = spice.run(core_deck(corner, code, half, band, "\n.option noopiter\n" + analysis), folder, name)
    point = spice.values(output, ["tail_a", "out_cm_v", "conductance_s", "gain"])
    if not 5e-9 < point["tail_a"] < 50e-6:
        raise spice.SimulationError("%s: tail current %g A out of range" % (name, point["tail_a"]))
    if point["conductance_s"] <= 0 or not 0.5 < point["gain"] <= 1.0:
        raise spice.SimulationError("%s: conductance %g S, gain %g" % (name, point["conductance_s"], point["gain"]))
    return point


def probe_core(netlist):
    """The signoff netlist's core, copied with its inner nodes brought out as ports."""
    lines = Path(netlist).read_text().splitlines()
    start = [k for k, line in enumerate(lines) if re.match(r"^\.subckt\s+core\s", line, re.I)]
    if len(start) != 1:
        raise spice.SimulationError("netlist %s holds %d core subcircuits" % (netlist, len(start)))
    end = next((k for k in range(start[0], len(lines)) if re.match(r"^\.ends", lines[k], re.I)), None)
    if end is None:
        raise spice.SimulationError("the core in %s has no .ends" % netlist)
    body = lines[start[0] + 1:end]
    ports = lines[start[0]].split()[2:]
    if ports != ["inp", "inn", "outp", "outn", "nbias", "vdd", "vss"]:
        raise spice.SimulationError("the core's ports in %s are %s" % (netlist, " ".join(ports)))
    for node in INNER_NODES:
        if not any(re.search(r"\s%s(\s|$)" % node, line) for line in body):
            raise spice.SimulationError("the core in %s has no node %s" % (netlist, node))
    head = ".subckt core_probe %s %s" % (" ".join(ports), " ".join(INNER_NODES))
    return "\n".join(["* core with its inner nodes as ports", head] + body + [".ends core_probe"]) + "\n"


def capacitances(corner, folder, band):
    """Per-side capacitance of each ladder node, the others held at their operating point.

    Each node pair is driven in anti-phase with every other node held by a source at its
    operating point, so gm terms stay real and the imaginary admittance at 100 kHz is the
    node's capacitance. The rated load is left off, since the model carries it apart.
    """
    probe = probe_core(corner["netlist"])
    core = "XCore inp inn outp outn nbias core_supply 0 n1p n1n n2p n2n core_probe"
    nodes = INNER_NODES + ("outp", "outn")
    analysis = ".option noopiter\n.control\nop\n" + "\n".join(
        'let level = v(%s)\necho "%s_v = $&level"' % (node, node) for node in nodes) + "\n.endc\n"
    output = spice.run(probe + core_deck(corner, PROBE_CODE, 0, band, analysis, core=core, load=False),
                       folder, "probe_op")
    levels = spice.values(output, ["%s_v" % node for node in nodes])
    found = {}
    for name, (positive, negative) in NODE_PAIRS.items():
        holds = []
        for node in nodes:
            ac = ""
            if node == positive:
                ac = " ac 0.5"
            elif node == negative:
                ac = " ac 0.5 180"
            holds.append("Vhold_%s %s 0 dc %.6f%s" % (node, node, levels["%s_v" % node], ac))
        analysis = ("\n".join(holds) + "\n.option noopiter\n.control\nop\n"
                    f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}\n"
                    f"let admittance = -i(vhold_{positive})/0.5\n"
                    f"let capacitance = imag(admittance)/(2*pi*{PROBE_HZ:g})\n"
                    'echo "capacitance_f = $&capacitance"\n.endc\n')
        output = spice.run(probe + core_deck(corner, PROBE_CODE, 0, band, analysis, core=core, load=False),
                           folder, "probe_%s" % name)
        found[name] = spice.values(output, ["capacitance_f"])["capacitance_f"]
    return found


def transistor_cutoff(corner, folder, code, half, band):
    """Cutoff of the core on transistors, from an .ac at the DAC's current for the code."""
    vcm = 0.9 * corner["vdd"]
    sources = "Vinp srcp 0 dc %.6f ac 0.5\nVinn srcn 0 dc %.6f ac 0.5 180" % (vcm, vcm)
    analysis = (".option noopiter\n.control\nop\nac dec 40 10k 50meg\n"
                "let gain = mag(v(outp) - v(outn))\nwrdata transistor_ac.txt gain\n.endc\n")
    Path(folder, "transistor_ac.txt").unlink(missing_ok=True)
    spice.run(core_deck(corner, code, half, band, analysis, sources=sources), folder, "transistor_ac")
    return measure.f3db(*measure.load_ac(Path(folder, "transistor_ac.txt")))


def plain_header(corner):
    """Kit, corner and cells only, as signoff heads a plain deck.

    The plain decks choose their own options; the whole-circuit header's noopiter made
    comparator_trim's operating points fail at the slow corner.
    """
    return "* Gemsaf block deck at %s\n.include %s\n.include %s\n" % (corner["corner"], corner["header"],
                                                                     corner["netlist"])


# The trim table's 64 bisections run as this many decks at once, each in its own folder, since
# the table alone took most of a model bench's time.
TRIM_CHUNKS = 8


def trim_chunk_control(codes, vdd):
    """Control block bisecting the threshold of each code, as comparator_trim does."""
    lines = [".control", "set num_threads=1", "save ylogic vlogic vdd", "op"]
    for code in codes:
        lines += ["alter vtrim%d dc = %g" % (bit, vdd * ((code >> bit) & 1)) for bit in range(6)]
        lines += ["set lo = -0.04", "set hi = 0.04", "repeat 24", "  let mid = ($lo + $hi)/2", "  set mid = $&mid",
                  "  let vp = $mid/2", "  let vn = -$mid/2", "  alter voffp dc = $&vp", "  alter voffn dc = $&vn",
                  "  op", "  let high = v(ylogic) gt v(vlogic)/2", "  if high", "    set hi = $mid", "  else",
                  "    set lo = $mid", "  end", "end", "let threshold = 500*($lo + $hi)",
                  "set threshold = $&threshold", 'echo "code %d threshold $threshold mV"' % code]
    return "\n".join(lines + [".endc", ".end", ""])


def comparator_table(corner, folder):
    """Threshold of every trim code at this corner, on the comparator_trim deck's circuit."""
    from concurrent.futures import ThreadPoolExecutor
    netlist = (ROOT / "benches/comparator_trim.sp").read_text().split("\n", 1)[1].split(".control")[0]
    chunks = [list(range(start, fm.TRIM_CODES, TRIM_CHUNKS)) for start in range(TRIM_CHUNKS)]

    def run_chunk(index):
        deck = plain_header(corner) + netlist + trim_chunk_control(chunks[index], corner["vdd"])
        return spice.run(deck, Path(folder, "comparator_trim_%d" % index), "comparator_trim")

    with ThreadPoolExecutor(max_workers=TRIM_CHUNKS) as pool:
        outputs = list(pool.map(run_chunk, range(TRIM_CHUNKS)))
    return fm.parse_trim_table("\n".join(outputs))


class ComparatorThresholds:
    """Comparator threshold in mV per trim code, bisected on demand as comparator_trim does.

    The trim search visits six codes, so a mismatch sample bisects those alone.
    """

    def __init__(self, corner, folder):
        self.corner, self.folder, self.found = corner, folder, {}
        text = (ROOT / "benches/comparator_trim.sp").read_text().split("\n", 1)[1]
        self.netlist = text.split(".control")[0]

    def __len__(self):
        return fm.TRIM_CODES

    def __getitem__(self, code):
        if code not in self.found:
            levels = "\n".join("alter vtrim%d dc = %g" % (bit, self.corner["vdd"] * ((code >> bit) & 1))
                                for bit in range(6))
            control = f"""
.control
set num_threads=1
save ylogic vlogic
{levels}
set lo = -0.04
set hi = 0.04
repeat 24
  let mid = ($lo + $hi)/2
  set mid = $&mid
  let vp = $mid/2
  let vn = -$mid/2
  alter voffp dc = $&vp
  alter voffn dc = $&vn
  op
  let high = v(ylogic) gt v(vlogic)/2
  if high
    set hi = $mid
  else
    set lo = $mid
  end
end
let threshold = 500*($lo + $hi)
echo "threshold_mv = $&threshold"
.endc
.end
"""
            output = spice.run(plain_header(self.corner) + self.netlist + control, self.folder, "trim_code%d" % code)
            value = spice.values(output, ["threshold_mv"])["threshold_mv"]
            if not -39.9 < value < 39.9:
                raise spice.SimulationError("trim code %d: no threshold within +-40 mV" % code)
            self.found[code] = value
        return self.found[code]


def plain_deck(corner, folder, name, figures, flags=()):
    """One of the project's plain decks, under this corner's header, with control variables set from flags."""
    text = with_flags((ROOT / "benches" / (name + ".sp")).read_text().split("\n", 1)[1], flags, name)
    return spice.values(spice.run(plain_header(corner) + text, folder, name), figures)


def with_flags(text, flags, name):
    """Deck text with a set line for each flag at the top of its one .control block."""
    if not flags:
        return text
    if text.count("\n.control\n") != 1:
        raise spice.SimulationError("%s.sp has no single .control block for its flags" % name)
    return text.replace("\n.control\n", "\n.control\n" + "".join("set %s\n" % flag for flag in flags))


def model_header():
    return "* Gemsaf filter model\n"


def model_control(body):
    return ".control\npre_osdi %s\n%s\n.endc\n.end\n" % (MODEL_OSDI, body)


def model_output_at_rest(folder, parameters, itail, vcm):
    """Differential model output in mV with both inputs on one tap."""
    deck = model_header() + f"""
Vinp srcp 0 dc {vcm:.6f}
Vinn srcn 0 dc {vcm:.6f}
Rinp srcp inp 1k
Rinn srcn inn 1k
Nfilter inp inn outp outn tune 0 filter
{fm.model_card(parameters, itail)}
""" + model_control('op\nlet output_mv = 1000*(v(outp) - v(outn))\necho "output_mv = $&output_mv"')
    return spice.values(spice.run(deck, folder, "model_rest"), ["output_mv"])["output_mv"]


def model_step(folder, parameters, itail, levels, t_sample):
    """Differential model output in mV at the sample instant after an anti-phase step of the taps."""
    (rest_p, rest_n), (step_p, step_n) = levels
    start = 1e-6
    edge = 1e-9
    stop = start + 1.5 * t_sample
    deck = model_header() + f"""
Vinp srcp 0 pwl(0 {rest_p:.6f} {start:g} {rest_p:.6f} {start + edge:g} {step_p:.6f})
Vinn srcn 0 pwl(0 {rest_n:.6f} {start:g} {rest_n:.6f} {start + edge:g} {step_n:.6f})
Rinp srcp inp 1k
Rinn srcn inn 1k
Nfilter inp inn outp outn tune 0 filter
{fm.model_card(parameters, itail)}
""" + model_control(f"tran {t_sample / 2000:g} {stop:g} 0 {t_sample / 2000:g}\n"
                    "let difference = 1000*(v(outp) - v(outn))\n"
                    f"meas tran sample_mv find difference at={start + t_sample:g}\n"
                    'echo "sample_result_mv = $&sample_mv"')
    return spice.values(spice.run(deck, folder, "model_step"), ["sample_result_mv"])["sample_result_mv"]


def model_cutoff(folder, parameters, itail, vcm):
    """Cutoff of the model from an .ac sweep."""
    deck = model_header() + f"""
Vinp srcp 0 dc {vcm:.6f} ac 0.5
Vinn srcn 0 dc {vcm:.6f} ac 0.5 180
Rinp srcp inp 1k
Rinn srcn inn 1k
Nfilter inp inn outp outn tune 0 filter
{fm.model_card(parameters, itail)}
""" + model_control("op\nac dec 40 10k 50meg\nlet gain = mag(v(outp) - v(outn))\nwrdata model_ac.txt gain")
    Path(folder, "model_ac.txt").unlink(missing_ok=True)
    spice.run(deck, folder, "model_ac")
    return measure.f3db(*measure.load_ac(Path(folder, "model_ac.txt")))


def divider_taps(corner, folder):
    """Tap fractions of VDDA from the divider_dc deck at this corner."""
    print("parameters: divider taps", flush=True)
    names = [name + "_fraction" for name in fm.TAP_NAMES]
    taps = fm.taps_from_fractions(plain_deck(corner, folder, "divider_dc", names))
    print("taps: " + ", ".join("%s %.6f" % item for item in taps.items()), flush=True)
    return taps


def extract(corner, folder, band, full_table=True, comparator=None):
    """Model parameters from block simulations at this corner.

    The comparator's trim table, the offset and the delays do not depend on the band; a caller
    that runs several bands may pass them from an earlier call as comparator.
    """
    print("parameters: core at codes %s" % ", ".join(map(str, FIT_CODES)), flush=True)
    points = {code: core_point(corner, folder, code, 0, band) for code in FIT_CODES}
    fit = fm.fit_power_law([points[c]["tail_a"] for c in FIT_CODES], [points[c]["conductance_s"] for c in FIT_CODES])
    gain = float(np.mean([points[c]["gain"] for c in FIT_CODES]))
    mid = points[PROBE_CODE]
    vgs = (0.9 * corner["vdd"] - mid["out_cm_v"]) / 3
    print("gm fit: %.3f uS at %.4f uA, exponent %.4f, worst residual %.2f%%, DC gain %.4f"
          % (fit["gm_ref"] * 1e6, fit["i_ref"] * 1e6, fit["gm_exponent"], fit["fit_residual_pct"], gain), flush=True)

    print("parameters: node capacitances at code %d" % PROBE_CODE, flush=True)
    caps = capacitances(corner, folder, band)
    print("capacitance per side: C1 %.4f pF, C2 %.4f pF, C3 %.4f pF"
          % (caps["c1"] * 1e12, caps["c2"] * 1e12, caps["c3"] * 1e12), flush=True)

    if comparator is None:
        comparator = comparator_parameters(corner, folder, full_table)
    else:
        print("parameters: comparator trim table, offset and delays as found before", flush=True)
    delay = decision_delay(comparator["delays"], band)
    found = {"fit": fit, "gain": gain, "vgs": vgs, "caps": caps, "taps": divider_taps(corner, folder),
             "tails": {(c, 0): points[c]["tail_a"] for c in FIT_CODES}, "delay_s": delay}
    found.update(comparator)
    return found


def model_at(corner, folder, band, load_pf, comparator=None):
    """Block simulations at this corner and the model card values made from them.

    The input offset is what offset_sample finds for core and comparator, less the comparator's
    own threshold referred to the input.
    """
    found = extract(corner, folder, band, comparator=comparator)
    offset = found["offset"]
    vos = (offset["offset_mv"] - offset["comparator_mv"] / found["gain"]) / 1000
    parameters = fm.model_parameters(found["fit"], found["gain"], found["caps"], load_pf * 1e-12, found["vgs"], vos)
    return found, parameters


def comparator_parameters(corner, folder, full_table=True):
    """Trim table, offset of core plus comparator, and the delays, at this corner."""
    if full_table:
        print("parameters: comparator trim table", flush=True)
        table = comparator_table(corner, folder)
        steps = np.diff(table)
        print("trim: %.2f to %.2f mV, steps %.3f to %.3f mV" % (table[0], table[-1], steps.min(), steps.max()),
              flush=True)
    else:
        table = ComparatorThresholds(corner, folder)

    print("parameters: offset of core plus comparator", flush=True)
    offset = plain_deck(corner, folder, "offset_sample", ["offset_mv", "comparator_mv"])

    print("parameters: release and decision delays", flush=True)
    delays = plain_deck(corner, folder, "comparator_delay", ["delay_ns", "delay5_ns"], flags=["delay_only"])
    delays.update(plain_deck(corner, folder, "level_shift", ["up_rise_ns"]))
    return {"table": table, "offset": offset, "delays": delays}


def decision_delay(delays, band):
    """Time by which the comparator's decision lags the filter output, release path included.

    The step reaches the taps one level_up rise after the logic's edge, and the decision reaches
    the logic one comparator delay after the output crosses; both shorten the time that the sample
    edge sees. The comparator's delay is taken on its faster ramp in the 5 MHz band.
    """
    ramp = "delay5_ns" if band == 3 else "delay_ns"
    for name, value in (("comparator " + ramp, delays[ramp]), ("level_up rise", delays["up_rise_ns"])):
        if not 0 < value < 50:
            raise spice.SimulationError("%s of %g ns is not a delay" % (name, value))
    total = delays[ramp] + delays["up_rise_ns"]
    print("delays: level_up %.2f ns, comparator %.2f ns, %.2f ns in all" % (delays["up_rise_ns"], delays[ramp], total),
          flush=True)
    return total * 1e-9


class Anchored:
    """Thresholds at the comparator inputs, anchored at the in-circuit threshold of trim code 32."""

    def __init__(self, table, comparator_mv):
        self.table, self.shift = table, comparator_mv - table[32]

    def __len__(self):
        return len(self.table)

    def __getitem__(self, code):
        return self.table[code] + self.shift


def calibrate_model(corner, folder, band, found, parameters, load_f):
    """Offset trim, then the six-trial search and the half-LSB cell, on the model."""
    tails = dict(found["tails"])

    def tail(code, half):
        if (code, half) not in tails:
            tails[(code, half)] = core_point(corner, folder, code, half, band)["tail_a"]
        return tails[(code, half)]

    taps = found["taps"]
    vdd = corner["vdd"]
    thresholds = Anchored(found["table"], found["offset"]["comparator_mv"])
    rest_mv = model_output_at_rest(folder, parameters, tail(32, 0), taps["lo"] * vdd)
    trim = fm.trim_search(rest_mv, thresholds)
    print("model trim: output %.3f mV at rest, trim %d, threshold %.3f mV" % (rest_mv, trim, thresholds[trim]), flush=True)

    levels = fm.step_levels(taps, band, vdd)
    t_sample = fm.sample_time(band) - found["delay_s"]

    def comparator(code):
        sample_mv = model_step(folder, parameters, tail(code, 0), levels, t_sample)
        comp = sample_mv > thresholds[trim]
        print("model trial: code %d, tail %.4f uA, output %.3f mV at the sample, comparator %d"
              % (code, tail(code, 0) * 1e6, sample_mv, comp), flush=True)
        return comp

    code, history = fm.code_search(comparator)
    final_tail = tail(code, 1)
    fc = model_cutoff(folder, parameters, final_tail, taps["lo"] * vdd)
    return {"trim": trim, "code": code, "half": 1, "tail_a": final_tail, "fc_hz": fc, "history": history}
