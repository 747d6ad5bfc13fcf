"""Gate exposure bench: gate voltages of every hv device from reset to after DONE"""
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet_runs
import gemsaf_bench as gb
import spice

ROOT = spice.ROOT
# hv gate rating, SG13G2 process specification, sections 2.4 and 2.5
RATING_V = 3.3
# VGS_MAX and VGD_MAX of the kit's hv model cards, whose check SWSOA = 0 leaves off
KIT_CHECK_V = 3.0
PHASES = ("reset", "trim", "trial, step low", "trial, step high", "after DONE")
# The IREF source of the benches is ideal, so while VDDA ramps it drives the pin far above the
# supply; the ramp is kept as a phase of its own and reported apart from the five above.
POWER_UP = "power-up"
SUPPLY_RAMP_S = 1e-6
SETTLE_MARGIN_S = 20e-9
# edges more than this above VDDA are counted apart
EDGE_MARGIN_V = 0.1
# ZERO and CAL rise a buffer delay after RST_N, so a state shorter than this is a skew between
# logic outputs and belongs to the phase that follows it
SKEW_S = 5e-9
HV_MODELS = {"sg13g2_hv_nmos_psp": 1, "sg13g2_hv_pmos_psp": -1}
LV_MODELS = ("sg13g2_lv_nmos_psp", "sg13g2_lv_pmos_psp")
MIN_PHASE_POINTS = 20
SAVE_PER_LINE = 10
RAW_NAME = "exposure.raw"
RESULT_NAME = "exposure.json"
DATASHEET = ROOT / "doc/datasheet_exposure.rst"

PIN_INPUTS = """
* filter input pins at the rated common mode through 1 kOhm
Vinp inp_src 0 pwl(0 0 1u {0.9*vdd})
Vinn inn_src 0 pwl(0 0 1u {0.9*vdd})
Rinp inp_src inp_pin 1k
Rinn inn_src inn_pin 1k
"""

# Held logic states for the bands that the search does not run: reset until the release of the
# calibration runs, then each trim and code bit in both states, so every switch gate sees both levels
# in each phase.
HELD_STEP_NS = 500
HELD_RESET_NS = gb.RESET_RELEASE_US * 1000
HELD_STATES = (("reset", dict(code=32, half=0, cal=0, zero=0, step=0, comp_en=0, trim=32)),
               ("trim", dict(code=32, half=0, cal=1, zero=1, step=0, comp_en=1, trim=42)),
               ("trim", dict(code=32, half=0, cal=1, zero=1, step=0, comp_en=1, trim=21)),
               ("trial, step low", dict(code=42, half=0, cal=1, zero=0, step=0, comp_en=1, trim=21)),
               ("trial, step high", dict(code=42, half=0, cal=1, zero=0, step=1, comp_en=1, trim=21)),
               ("trial, step low", dict(code=21, half=0, cal=1, zero=0, step=0, comp_en=1, trim=21)),
               ("trial, step high", dict(code=21, half=0, cal=1, zero=0, step=1, comp_en=1, trim=21)),
               ("after DONE", dict(code=42, half=1, cal=0, zero=0, step=0, comp_en=0, trim=21)),
               ("after DONE", dict(code=21, half=1, cal=0, zero=0, step=0, comp_en=0, trim=21)))

LISTING_LINE = re.compile(r"^\s*\d+\s*:\s*n\.(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+:(\S+)")


def parse_listing(text):
    """hv MOSFETs of the IP from an expanded ngspice listing, with their nodes and polarity.

    The kit's MOS subcircuits hold one PSP instance each, named after the subcircuit, so the
    instance path is the listing name less that last part.
    """
    devices = []
    lv_count = 0
    for line in text.splitlines():
        match = LISTING_LINE.match(line)
        if not match:
            continue
        name, drain, gate, source, bulk, model = match.groups()
        if model in LV_MODELS:
            lv_count += 1
            continue
        if model not in HV_MODELS:
            continue
        path, _, inner = name.rpartition(".")
        if not path or not inner.startswith("nsg13_hv_"):
            raise spice.SimulationError("listing line names an hv device oddly: %s" % line.strip()[:120])
        if not path.startswith("xip."):
            raise spice.SimulationError("hv device %s is outside the IP" % path)
        devices.append({"instance": path, "spice": "n." + name, "sign": HV_MODELS[model],
                        "nodes": {"d": drain, "g": gate, "s": source, "b": bulk}})
    if not devices:
        raise spice.SimulationError("the listing holds no hv device of the IP")
    if len({device["instance"] for device in devices}) != len(devices):
        raise spice.SimulationError("the listing names an hv device twice")
    return devices, lv_count


def read_raw(path):
    """Vectors of a real, binary ngspice raw file, by name; device vectors lose ngspice's v()."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError("no raw file %s" % path)
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise spice.SimulationError("raw file %s has no binary section" % path)
    header = blob[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                raise spice.SimulationError("raw file %s: unreadable variable line %r" % (path, line))
            names.append(words[1])
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise spice.SimulationError("raw file %s: no variable or point count" % path) from error
    if fields.get("Flags") != "real":
        raise spice.SimulationError("raw file %s is not real data (flags %r)" % (path, fields.get("Flags")))
    if len(names) != count or count < 2:
        raise spice.SimulationError("raw file %s lists %d of %d variables" % (path, len(names), count))
    body = blob[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points < 2:
        raise spice.SimulationError("raw file %s holds %d bytes for %d points of %d variables"
                                    % (path, len(body), points, count))
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    vectors = {}
    for index, name in enumerate(names):
        if name.startswith("v(@") and name.endswith(")"):
            name = name[2:-1]
        vectors[name] = table[:, index]
    return vectors


def search_phases(vectors, vlogic):
    """Phase masks of the calibration run, from the logic outputs that it recorded."""
    threshold = vlogic / 2
    try:
        released, zero, step, done = (vectors["v(%s)" % name] > threshold for name in ("rst_n", "zero", "step", "done"))
    except KeyError as error:
        raise spice.SimulationError("the calibration raw file lacks %s" % error) from error
    time = vectors["time"]
    ramp = time < SUPPLY_RAMP_S
    searching = released & ~zero & ~done
    masks = {POWER_UP: ramp, "reset": ~released & ~ramp, "trim": released & zero & ~done,
             "trial, step low": searching & ~step, "trial, step high": searching & step, "after DONE": done}
    return check_masks(merge_skews(time, masks))


def merge_skews(time, masks, skew=SKEW_S):
    """Give every run of a phase shorter than the skew to the phase that follows it."""
    names = list(masks)
    label = np.full(len(time), -1)
    for index, name in enumerate(names):
        label[masks[name]] = index
    if np.any(label < 0):
        raise spice.SimulationError("a point of the run belongs to no phase")
    starts = np.concatenate([[0], np.nonzero(np.diff(label))[0] + 1])
    ends = np.concatenate([starts[1:], [len(time)]])
    for run in range(len(starts) - 2, -1, -1):
        start, end = starts[run], ends[run]
        if time[end - 1] - time[start] < skew:
            label[start:end] = label[end]
    return {name: label == index for index, name in enumerate(names)}


def held_phases(time, states, step_ns=HELD_STEP_NS, reset_ns=HELD_RESET_NS):
    """Phase masks of a held-state run: each state from its start until the next."""
    starts = [0.0] + [reset_ns + step_ns * k for k in range(len(states) - 1)]
    ends = starts[1:] + [np.inf]
    masks = {phase: np.zeros(len(time), dtype=bool) for phase in PHASES}
    for (phase, _), start, end in zip(states, starts, ends):
        masks[phase] |= (time >= start * 1e-9) & (time < end * 1e-9)
    ramp = time < SUPPLY_RAMP_S
    masks["reset"] &= ~ramp
    masks[POWER_UP] = ramp
    return check_masks(masks)


def check_masks(masks):
    for phase in (POWER_UP,) + PHASES:
        if np.count_nonzero(masks[phase]) < MIN_PHASE_POINTS:
            raise spice.SimulationError("the run holds too few points in phase '%s'" % phase)
    return masks


def worst(values, mask):
    """The value of largest magnitude within the mask, with its index."""
    indices = np.nonzero(mask)[0]
    if not len(indices):
        raise spice.SimulationError("empty phase")
    pick = indices[np.argmax(np.abs(values[indices]))]
    return float(values[pick]), int(pick)


def excursion(time, values, mask, level):
    """The highest excursion of abs(values) above level within the mask, as (height, duration).

    The duration runs between the level crossings around that excursion's peak, interpolated
    between points. No excursion gives (0, 0).
    """
    indices = np.nonzero(mask)[0]
    if not len(indices):
        raise spice.SimulationError("empty phase")
    magnitude = np.abs(values)
    above = indices[magnitude[indices] > level]
    if not len(above):
        return 0.0, 0.0
    runs = np.split(above, np.nonzero(np.diff(above) > 1)[0] + 1)
    run = max(runs, key=lambda points: magnitude[points].max())

    def crossing(inside, outside):
        fraction = (magnitude[inside] - level) / (magnitude[inside] - magnitude[outside])
        return time[inside] + fraction * (time[outside] - time[inside])

    first, last = run[0], run[-1]
    start = crossing(first, first - 1) if first > 0 and mask[first - 1] else time[first]
    end = crossing(last, last + 1) if last + 1 < len(time) and mask[last + 1] else time[last]
    return float(magnitude[run].max() - level), float(end - start)


def settle_points(time, mask, margin=SETTLE_MARGIN_S):
    """In every run of the mask, the last point at least the margin before the run ends.

    A phase ends on the logic edge that starts the next, so its very last points may already
    carry that edge; the margin keeps the held value apart from the switching overshoot.
    """
    points = np.zeros(len(mask), dtype=bool)
    indices = np.nonzero(mask)[0]
    for run in np.split(indices, np.nonzero(np.diff(indices) > 1)[0] + 1):
        if not len(run):
            continue
        early = run[time[run] <= time[run[-1]] - margin]
        points[early[-1] if len(early) else run[-1]] = True
    return points


def gate_voltages(device, vectors):
    """Gate-source and gate-drain voltage in volts, signed as for the device's own polarity.

    PSP reports vgs and vds against the terminal that acts as source at each instant (the lower
    of the two for an NMOS, the higher for a PMOS), scaled by the polarity, so vds never goes
    negative. vgd follows as vgs less vds.
    """
    try:
        vgs = vectors["@%s[vgs]" % device["spice"]]
        vds = vectors["@%s[vds]" % device["spice"]]
    except KeyError as error:
        raise spice.SimulationError("the raw file lacks %s" % error) from error
    return device["sign"] * vgs, device["sign"] * (vgs - vds)


def phase_worsts(devices, vectors, masks, band, supply):
    """For every device and phase, the worst vgs and vgd with their times, and the highest edge
    of either above the supply with its duration."""
    time = vectors["time"]
    table = {}
    for device in devices:
        vgs, vgd = gate_voltages(device, vectors)
        entry = {}
        for phase in (POWER_UP,) + PHASES:
            vgs_worst, at_vgs = worst(vgs, masks[phase])
            vgd_worst, at_vgd = worst(vgd, masks[phase])
            ends = settle_points(time, masks[phase])
            entry[phase] = {"vgs": vgs_worst, "vgd": vgd_worst, "t_vgs": float(time[at_vgs]),
                            "t_vgd": float(time[at_vgd]), "vgs_settled": worst(vgs, ends)[0],
                            "vgd_settled": worst(vgd, ends)[0], "band": band}
            edges = [excursion(time, values, masks[phase], supply) for values in (vgs, vgd)]
            entry[phase]["edge_v"], entry[phase]["edge_s"] = max(edges)
        table[device["instance"]] = entry
    return table


def merge(total, table):
    """Keep, per device, phase and quantity, the worst over the runs."""
    for instance, entry in table.items():
        kept = total.setdefault(instance, {})
        for phase, values in entry.items():
            if phase not in kept:
                kept[phase] = dict(values)
                continue
            for name in ("vgs", "vgd"):
                if abs(values[name]) > abs(kept[phase][name]):
                    kept[phase][name] = values[name]
                    kept[phase]["t_" + name] = values["t_" + name]
                    kept[phase]["band_" + name] = values["band"]
                if abs(values[name + "_settled"]) > abs(kept[phase][name + "_settled"]):
                    kept[phase][name + "_settled"] = values[name + "_settled"]
            if values.get("edge_v", 0.0) > kept[phase].get("edge_v", 0.0):
                kept[phase]["edge_v"], kept[phase]["edge_s"] = values["edge_v"], values["edge_s"]
    for entry in total.values():
        for values in entry.values():
            values.setdefault("band_vgs", values["band"])
            values.setdefault("band_vgd", values["band"])
    return total


def exposure(values):
    return max(abs(values["vgs"]), abs(values["vgd"]))


def settled(values):
    return max(abs(values["vgs_settled"]), abs(values["vgd_settled"]))


def worst_phase(entry):
    return max(PHASES, key=lambda phase: exposure(entry[phase]))


def summarize(devices, total, rating=RATING_V, kit_check=KIT_CHECK_V):
    """Exposed devices and the peaks over the five phases, with the power-up ramp apart."""
    peak = lambda instance, phases, measure: max(measure(total[instance][phase]) for phase in phases)
    instances = [device["instance"] for device in devices]
    exposed = [name for name in instances if peak(name, PHASES, exposure) > rating]
    below = [(name, peak(name, PHASES, exposure)) for name in instances if name not in exposed]
    return {"exposed": exposed,
            "exposed_settled": sum(1 for name in instances if peak(name, PHASES, settled) > rating),
            "over_kit": sum(1 for name in instances if peak(name, PHASES, exposure) > kit_check),
            "max_vgs": max(abs(total[name][phase]["vgs"]) for name in instances for phase in PHASES),
            "max_vgd": max(abs(total[name][phase]["vgd"]) for name in instances for phase in PHASES),
            "max_settled": max(peak(name, PHASES, settled) for name in instances),
            "highest_below": max(below, key=lambda item: item[1]) if below else None,
            "power_up_only": [name for name in instances
                              if name not in exposed and exposure(total[name][POWER_UP]) > rating],
            "power_up_max": max(exposure(total[name][POWER_UP]) for name in instances)}


def save_lines(devices):
    names = []
    for device in devices:
        names += ["@%s[vgs]" % device["spice"], "@%s[vds]" % device["spice"]]
    return "\n".join("save " + " ".join(names[k:k + SAVE_PER_LINE]) for k in range(0, len(names), SAVE_PER_LINE))


# circuit labels

def circuit_file(cell):
    path = ROOT / "circuits" / (cell + ".sp")
    if not path.exists():
        raise spice.SimulationError("no schematic %s for cell %s" % (path, cell))
    return path


def read_cell(path):
    """Instances of a subcircuit file with their cell and the label above them.

    A label is the first line of a comment block that follows a blank line or the .subckt
    line; comments that continue a device group label nothing. The label is cut at its first
    comma, and the file's title stands in where no label comes first.
    """
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise spice.SimulationError("%s has no title line" % path)
    title = lines[0].lstrip("* ").strip()
    instances = {}
    label = title
    previous = ""
    inside = False
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0] + " " + line[1:], joined[-1][1])
        else:
            joined.append((line, previous))
        previous = line
    for line, before in joined:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = True
            label = title
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if line.startswith("*"):
            if not before.strip() or before.lower().startswith(".subckt") or before.startswith("+"):
                label = line.lstrip("* ").split(",")[0].strip()
            continue
        if words[0][0].lower() == "x":
            ports = [word for word in words[1:] if "=" not in word]
            if len(ports) < 2:
                raise spice.SimulationError("%s: instance %s names no cell" % (path, words[0]))
            instances[words[0].lower()] = {"cell": ports[-1].lower(), "label": label}
    return title, instances


def describe(instance, cells):
    """Block, role and leaf device name of an instance path below xip."""
    parts = instance.split(".")
    if len(parts) < 3 or parts[0] != "xip":
        raise spice.SimulationError("instance %s is not a device of a block of the IP" % instance)
    top = cells["gemsaf_analog"][1]
    if parts[1] not in top:
        raise spice.SimulationError("circuits/gemsaf_analog.sp has no instance %s" % parts[1])
    block = top[parts[1]]["cell"]
    cell = block
    roles = []
    for part in parts[2:]:
        if cell not in cells:
            cells[cell] = read_cell(circuit_file(cell))
        title, instances = cells[cell]
        if part not in instances:
            raise spice.SimulationError("%s has no instance %s (from %s)" % (cell, part, instance))
        roles.append(instances[part]["label"])
        cell = instances[part]["cell"]
    role = " / ".join(roles)
    return block, role[:1].upper() + role[1:], parts[-1]


def load_cells():
    cells = {"gemsaf_analog": read_cell(ROOT / "circuits/gemsaf_analog.sp")}
    cells["input_select"] = read_cell(ROOT / "circuits/input_select.sp")
    return cells


# decks

CONVENTION_DECK = """* PSP vgs and vds against known terminal voltages
.include {header}
Vhigh high 0 3.6
Vmid mid 0 3.0
Vlow low 0 0.5
Vlower lower 0 0.2
* nmos: on, then reversed with its gate low
xnon mid high low 0 sg13_hv_nmos w=1u l=0.45u ng=1
xnrev low 0 mid 0 sg13_hv_nmos w=1u l=0.45u ng=1
* pmos: off with the drain low, then reversed with its gate high
xpoff lower high low high sg13_hv_pmos w=1u l=0.45u ng=1
xprev high high lower high sg13_hv_pmos w=1u l=0.45u ng=1
.control
op
{prints}
.endc
.end
"""

# gate minus source and gate minus drain, as wired above
CONVENTION_CASES = {"xnon": (1, 3.6 - 0.5, 3.6 - 3.0), "xnrev": (1, 0 - 3.0, 0 - 0.5),
                    "xpoff": (-1, 3.6 - 0.5, 3.6 - 0.2), "xprev": (-1, 3.6 - 0.2, 3.6 - 3.6)}


def check_convention(corner, folder):
    """Show that the vectors read as gate voltages before trusting them.

    The two gate voltages of each device must come out as the pair wired in, in either order,
    since the model takes the terminal that acts as source at that instant.
    """
    prints = []
    for name, (sign, _, _) in CONVENTION_CASES.items():
        inner = "nsg13_hv_nmos" if sign > 0 else "nsg13_hv_pmos"
        for quantity in ("vgs", "vds"):
            prints.append("let %s_%s = @n.%s.%s[%s]" % (name, quantity, name, inner, quantity))
            prints.append('echo "%s_%s = $&%s_%s"' % (name, quantity, name, quantity))
    output = spice.run(CONVENTION_DECK.format(header=corner["header"], prints="\n".join(prints)), folder, "convention")
    names = ["%s_%s" % (name, quantity) for name in CONVENTION_CASES for quantity in ("vgs", "vds")]
    read = spice.values(output, names)
    for name, (sign, vgs_wired, vgd_wired) in CONVENTION_CASES.items():
        device = {"spice": name, "sign": sign}
        vectors = {"@%s[vgs]" % name: np.array([read[name + "_vgs"]]), "@%s[vds]" % name: np.array([read[name + "_vds"]])}
        vgs, vgd = (float(value[0]) for value in gate_voltages(device, vectors))
        if not np.allclose(sorted([vgs, vgd]), sorted([vgs_wired, vgd_wired]), atol=1e-3):
            raise spice.SimulationError("%s reads vgs %.3f V, vgd %.3f V against %.3f V and %.3f V wired"
                                        % (name, vgs, vgd, vgs_wired, vgd_wired))
    print("convention: PSP vgs and vds give the wired gate voltages of both polarities, either way round", flush=True)


def find_devices(corner, band, folder):
    """List the IP's devices as ngspice names them, from a one-step run of the held deck."""
    analysis = ".control\nlisting e\ntran 1p 2p uic\n.endc\n"
    output = spice.run(gb.static_deck(corner, band, 32, 0, PIN_INPUTS, analysis, ramp=True), folder, "devices")
    devices, lv_count = parse_listing(output)
    print("devices: %d hv MOSFETs in the IP; %d lv MOSFETs in the kit buffers on VLOGIC, not judged"
          % (len(devices), lv_count), flush=True)
    return devices


def extend_control(deck, devices, raw):
    """Add the device vectors to a deck's save list and write everything saved to a raw file."""
    if deck.count("\n.control\nsave ") != 1 or deck.count("\nrusage ") != 1:
        raise spice.SimulationError("the deck's control block is not the one this bench extends")
    deck = deck.replace("\n.control\nsave ", "\n.control\n" + save_lines(devices) + "\nsave ", 1)
    return deck.replace("\nrusage ", "\nset filetype=binary\nwrite %s\nrusage " % raw, 1)


KLU_OPTION = " itl6=1000 klu\n"


def run_deck(deck, folder, name):
    """Run a ramp deck with KLU, and once more with the default solver if KLU stalls.

    At ss, 3.6 V, -40 C the ramp of a held-state deck stalled on an isolbox well diode with KLU
    and ran through without it.
    """
    try:
        return spice.run(deck, folder, name)
    except spice.SimulationError:
        log = Path(folder, name + ".log")
        if deck.count(KLU_OPTION) != 1 or not log.exists() or "Timestep too small" not in log.read_text():
            raise
        print("%s: time step too small with KLU, running it again with the default solver" % name, flush=True)
        return spice.run(deck.replace(KLU_OPTION, " itl6=1000\n"), folder, name + "_sparse")


def run_search(corner, band, folder, devices):
    """The calibration from power-up with the logic in d_cosim, every device's vectors kept."""
    stop_us = gb.RESET_RELEASE_US + gb.CYCLES_TO_DONE[band] * gb.CLOCK_NS / 1000 + 2.0
    gb.place_logic(folder)
    deck = extend_control(gb.calibration_deck(corner, band, stop_us), devices, RAW_NAME)
    run_deck(deck, folder, "search_%s" % gb.BANDS[band][0].lower())
    found = gb.read_calibration(folder, corner["vlogic"])
    print("search: trim %d, code %d, half %d, done after %d cycles"
          % (found["trim"], found["code"], found["half"], found["cycles"]), flush=True)
    vectors = read_raw(Path(folder, RAW_NAME))
    masks = search_phases(vectors, corner["vlogic"])
    table = phase_worsts(devices, vectors, masks, band, corner["vdd"])
    Path(folder, RAW_NAME).unlink()
    return found, table


def run_held(corner, band, folder, devices):
    """The same phases with held logic states in another band, from a supply ramp."""
    timeline = []
    for index, (_, levels) in enumerate(HELD_STATES):
        start = 0.0 if index == 0 else HELD_RESET_NS + HELD_STEP_NS * (index - 1)
        timeline.append((start, gb.logic_levels(levels["code"], levels["half"], band, levels["cal"], levels["zero"],
                                                levels["step"], levels["comp_en"], levels["trim"])))
    stop_ns = HELD_RESET_NS + HELD_STEP_NS * (len(HELD_STATES) - 1)
    control = (".control\n" + save_lines(devices) + "\nsave v(outp) v(outn)\n"
               "tran 2n %gn\nset filetype=binary\nwrite %s\n.endc\n" % (stop_ns, RAW_NAME))
    deck = (gb.header(corner, klu=True) + gb.pins(band, True) + PIN_INPUTS + gb.timed_logic(timeline)
            + gb.analog("comp_idle") + control + ".end\n")
    run_deck(deck, folder, "held_%s" % gb.BANDS[band][0].lower())
    vectors = read_raw(Path(folder, RAW_NAME))
    table = phase_worsts(devices, vectors, held_phases(vectors["time"], HELD_STATES), band, corner["vdd"])
    Path(folder, RAW_NAME).unlink()
    print("held states: %s band done" % gb.BANDS[band][0], flush=True)
    return table


# bench

def corner_name(corner):
    process = os.environ.get("SIGNOFF_PROCESS", corner["corner"])
    return "%s, %g V, %g C" % (process, corner["vdd"], corner["temp"])


def main():
    corner = spice.corner()
    band = gb.band_from_env(os.environ)
    folder = corner["dir"]
    print("exposure bench: %s corner (%s), search in the %s band, held states in the others"
          % (corner["corner"], corner_name(corner), gb.BANDS[band][0]), flush=True)
    views = gb.say_views(corner)
    check_convention(corner, folder)
    devices = find_devices(corner, band, folder)
    cells = load_cells()
    for device in devices:
        device["block"], device["role"], device["leaf"] = describe(device["instance"], cells)

    # the real search, then held states in every other band
    found, table = run_search(corner, band, folder, devices)
    total = merge({}, table)
    for other in sorted(set(gb.BANDS) - {band}):
        merge(total, run_held(corner, other, folder, devices))

    # exposed devices
    summary = summarize(devices, total)
    for device in devices:
        if device["instance"] not in summary["exposed"]:
            continue
        entry = total[device["instance"]]
        phase = worst_phase(entry)
        over = [name for name in PHASES if exposure(entry[name]) > RATING_V]
        print("exposed: %s  block %s  phase %s  vgs %+.3f V  vgd %+.3f V  settled %.3f V  (over %.1f V in: %s)"
              % (device["instance"], device["block"], phase, entry[phase]["vgs"], entry[phase]["vgd"],
                 max(settled(entry[name]) for name in PHASES), RATING_V, "; ".join(over)))
    for instance in summary["power_up_only"]:
        values = total[instance][POWER_UP]
        print("power-up only: %s  vgs %+.3f V at %.3g us  vgd %+.3f V at %.3g us"
              % (instance, values["vgs"], values["t_vgs"] * 1e6, values["vgd"], values["t_vgd"] * 1e6))
    if summary["highest_below"]:
        print("highest below %.1f V: %s at %.3f V" % ((RATING_V,) + summary["highest_below"]))

    result = {"corner": corner["corner"], "corner_name": corner_name(corner), "vdd": corner["vdd"],
              "temp": corner["temp"], "vlogic": corner["vlogic"], "views": views, "band_searched": band,
              "code": found["code"], "trim": found["trim"], "rating_v": RATING_V, "kit_check_v": KIT_CHECK_V,
              "devices": [{key: device[key] for key in ("instance", "block", "role", "leaf", "sign")}
                          | {"phases": total[device["instance"]]} for device in devices]}
    Path(folder, RESULT_NAME).write_text(json.dumps(result, indent=1))

    print("devices = %d" % len(devices))
    print("exposed_devices = %d" % len(summary["exposed"]))
    print("exposed_settled_devices = %d" % summary["exposed_settled"])
    print("devices_over_kit_check = %d" % summary["over_kit"])
    print("max_vgs_v = %.3f" % summary["max_vgs"])
    print("max_vgd_v = %.3f" % summary["max_vgd"])
    print("max_settled_v = %.3f" % summary["max_settled"])
    print("power_up_only_devices = %d" % len(summary["power_up_only"]))
    print("power_up_max_v = %.3f" % summary["power_up_max"])


# datasheet

def find_result(folder, name):
    found = sorted(Path(folder).rglob(name))
    if len(found) != 1:
        raise spice.SimulationError("%s holds %d copies of %s, not one" % (folder, len(found), name))
    return json.loads(found[0].read_text()), found[0]


def exposure_rows(results):
    """One row per device of a cell, over all its instances and both corners."""
    groups = {}
    for result in results:
        for device in result["devices"]:
            key = (device["block"], device["role"], device["leaf"])
            group = groups.setdefault(key, {"instances": set(), "exposed": set(), "worst": None, "settled": 0.0,
                                            "edge": (0.0, 0.0)})
            group["instances"].add(device["instance"])
            for phase in PHASES:
                values = device["phases"][phase]
                if exposure(values) <= result["rating_v"]:
                    continue
                group["exposed"].add(device["instance"])
                group["settled"] = max(group["settled"], settled(values))
                group["edge"] = max(group["edge"], (values.get("edge_v", 0.0), values.get("edge_s", 0.0)))
                candidate = (exposure(values), abs(values["vgs"]), abs(values["vgd"]), phase, result["corner_name"])
                if group["worst"] is None or candidate[0] > group["worst"][0]:
                    group["worst"] = candidate
    rows = []
    for (block, role, leaf), group in sorted(groups.items()):
        if group["worst"] is None:
            continue
        _, vgs, vgd, phase, corner = group["worst"]
        device = "%s (%d of %d)" % (leaf, len(group["exposed"]), len(group["instances"]))
        height, duration = group["edge"]
        edge = "%.0f mV for %.2f ns" % (height * 1e3, duration * 1e9) if height > 0 else "none"
        rows.append([device, block, role, "%.2f" % vgs, "%.2f" % vgd, "%.2f" % group["settled"], edge, phase, corner])
    return rows


def list_table(title, header, rows, widths):
    lines = [".. list-table:: %s" % title, "   :header-rows: 1", "   :widths: %s" % " ".join(map(str, widths)), ""]
    for row in [header] + rows:
        lines.append("   * - %s" % row[0])
        lines += ["     - %s" % cell for cell in row[1:]]
    return "\n".join(lines) + "\n"


CURRENT_BLOCKS = (("bias", "bias"), ("tune_dac", "tune_dac"), ("core", "core"), ("divider", "divider"),
                  ("input_select", "input_select (tgates)"), ("comparator", "comparator (powered down)"),
                  ("level_shifters", "level_up and level_down"))
CURRENT_LABELS = dict(CURRENT_BLOCKS)


def band_words(band):
    frequency = gb.BANDS[band][1]
    return "%g MHz" % (frequency / 1e6) if frequency >= 1e6 else "%g kHz" % (frequency / 1e3)


def words_list(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " or " + items[-1]


def corner_counts(results, measure, limit_key):
    return " and ".join("%d at %s" % (sum(1 for device in result["devices"]
                                          if max(measure(device["phases"][phase]) for phase in PHASES) > result[limit_key]),
                                      result["corner_name"]) for result in results)


def write_datasheet(fast_folder, cold_folder, current_folder, commit):
    fast, fast_path = find_result(fast_folder, RESULT_NAME)
    cold, cold_path = find_result(cold_folder, RESULT_NAME)
    current, current_path = find_result(current_folder, "block_current.json")
    results = [fast, cold]
    rows = exposure_rows(results)
    everywhere = [(max(exposure(device["phases"][phase]) for phase in PHASES), device, result)
                  for result in results for device in result["devices"]]
    peak = max(everywhere, key=lambda item: item[0])
    below = max((item for item in everywhere if item[0] <= item[2]["rating_v"]), key=lambda item: item[0])
    blocks = sorted({device["block"] for device in fast["devices"]})
    quiet = [(block, max(item[0] for item in everywhere if item[1]["block"] == block)) for block in blocks
             if all(item[0] <= item[2]["rating_v"] for item in everywhere if item[1]["block"] == block)]
    power_up = max(((exposure(device["phases"][POWER_UP]), device, result) for result in results
                    for device in result["devices"]), key=lambda item: item[0])
    power_up_only = sorted({device["instance"] for result in results for device in result["devices"]
                            if exposure(device["phases"][POWER_UP]) > result["rating_v"]
                            and max(exposure(device["phases"][phase]) for phase in PHASES) <= result["rating_v"]})
    extracted = sorted({name for result in results + [current] for name, view in result["views"].items() if view == "extracted"})
    rating = fast["rating_v"]

    view = ("The %s is its extracted netlist (capacitance only) in signoff's netlist, and every other block is "
            "its schematic with the estimated wire loads." % (", ".join(extracted) if extracted else "no cell"))
    text = [".. Generated by benches/exposure.py (datasheet) from the exposure and block_current runs",
            "   named in it; change the benches and run make exposure rather than editing this file.", ""]
    text += ["Gate-source exposure", "--------------------", ""]
    text.append(
        "Gemsaf's switches, level shifters and inverters on VDDA drive their gates from rail to rail, and the "
        "gate swings are not clamped. At a 3.6 V supply these devices therefore carry the full supply, and "
        "at their switching edges a little more, between gate and source or gate and drain, against the "
        "%.1f V that the SG13G2 process specification (sections 2.4 and 2.5) rates for hv gates. The table "
        "below lists every device that exceeds that rating. All figures come from simulation." % rating)
    text.append("")
    text.append(
        "The exposure bench runs the whole circuit from a supply ramp through reset, the offset trim, the "
        "search and 2 us after DONE in the %s band, with the logic in d_cosim driving the level shifters "
        "through kit buffers. It then runs each of the other three bands with the logic's outputs held "
        "through the same buffers: reset until %g us, then the trim, trials with STEP low and high, and "
        "the state after DONE, with every code and trim bit in both states. Each device's vgs and vds are read "
        "from its PSP model at every time point, so switching overshoot counts. The model takes as source "
        "whichever channel terminal acts as one at that instant, so the two voltage columns pair the gate "
        "with each of its channel terminals, and the larger of the two is what the rating bounds. The "
        "settled column gives the largest held value, taken 20 ns before each phase ends, and the edge "
        "column the highest excursion of either voltage above VDDA, with the time it stays above VDDA."
        % (band_words(fast["band_searched"]), gb.RESET_RELEASE_US))
    text.append("")
    text.append(
        "Of the %d hv MOSFETs of the IP, %s exceed %.1f V at some instant, and %s with held values alone. "
        "The largest magnitude is %.2f V, on %s (%s). "
        % (len(fast["devices"]), corner_counts(results, exposure, "rating_v"), rating,
           corner_counts(results, settled, "rating_v"), peak[0], peak[1]["instance"], peak[2]["corner_name"]))
    text[-1] += (
        "No device of %s exceeds the rating. The highest value that stays below it is %.3f V, on %s (%s)."
        % (words_list(["the %s (at most %.2f V)" % item for item in quiet]) if quiet else "any block",
           below[0], below[1]["instance"], below[2]["corner_name"]))
    edges = [(device["phases"][phase].get("edge_v", 0.0), device["phases"][phase].get("edge_s", 0.0), device, result)
             for result in results for device in result["devices"] for phase in PHASES]
    highest = max(edges, key=lambda item: item[0])
    text[-1] += (
        " The level shifters switch their outputs falling edge first and the comparator enables below its "
        "output sink, so that no edge lifts a gate or a switched node above VDDA: %d devices rise more than "
        "%.0f mV above VDDA at some edge, and the highest edge is %.0f mV above VDDA for %.2f ns, on %s (%s)."
        % (len({item[2]["instance"] for item in edges if item[0] > EDGE_MARGIN_V}), EDGE_MARGIN_V * 1e3,
           highest[0] * 1e3, highest[1] * 1e9, highest[2]["instance"], highest[3]["corner_name"]))
    text.append("")
    text.append(
        "Each row below is one device of a cell, with the number of its instances that exceed the rating. "
        "The worst values, their phase and their corner are taken over all those instances and both corners.")
    text.append("")
    text.append(list_table("Gate-source exposure above %.1f V" % rating,
                           ["Device (instances over the rating)", "Block", "Role", "Worst abs(vgs) (V)",
                            "Worst abs(vgd) (V)", "Settled (V)", "Highest edge above VDDA", "Phase", "Corner"], rows,
                           [14, 10, 18, 8, 8, 8, 12, 10, 12]))
    text.append(
        "While VDDA ramps, the bench's ideal IREF source drives the pin to %.1f V (%s, %s) before the bias "
        "conducts, which puts %s over the rating during the ramp alone. A real reference cannot drive the pin "
        "above its own supply, so you should feed IREF from a source whose compliance ends at VDDA."
        % (power_up[0], power_up[1]["instance"], power_up[2]["corner_name"],
           " and ".join(power_up_only) if power_up_only else "no further device"))
    text.append("")
    text.append(
        "The kit's hv model cards also carry VGS_MAX and VGD_MAX of %.1f V for their safe-operating check, "
        "which the kit leaves switched off (SWSOA = 0). The number of devices above that value is %s."
        % (fast["kit_check_v"], corner_counts(results, exposure, "kit_check_v")))
    text.append("")
    text.append("%s These figures come from the exposure bench at %s (run folder %s) and at %s (%s), on commit %s."
                % (view, fast["corner_name"], fast_path.parent.relative_to(ROOT), cold["corner_name"],
                   cold_path.parent.relative_to(ROOT), commit))
    text.append("")

    text += ["Supply current by block", "-----------------------", ""]
    text.append(
        "The block_current bench runs the idd bench's calibration, from power-up in the 5 MHz band at the "
        "typical corner (%s), on a copy of the analog top level made at run time with a 1 mOhm meter "
        "resistor in each block's VDDA pin and one in the level shifters' VLOGIC pins. The currents are averaged over "
        "the idd bench's window, %g to %g us after DONE, with the comparator powered down. The search found "
        "code %d." % (current["corner_name"], current["window_us"][0], current["window_us"][1], current["code"]))
    text.append("")
    # a block that the bench metered under its own cell name gets a row of its own
    current_rows = [[CURRENT_LABELS.get(key, key), "%.4f" % value] for key, value in current["blocks_ua"].items()]
    current_rows.append(["Sum of the blocks", "%.4f" % current["sum_ua"]])
    current_rows.append(["VDDA pin, averaged as the idd bench does", "%.4f" % current["vdda_ua"]])
    current_rows.append(["VLOGIC into the level shifters", "%.4f" % current["vlogic_ip_ua"]])
    current_rows.append(["VLOGIC in all, with the kit buffers", "%.4f" % current["vlogic_ua"]])
    text.append(list_table("Supply current by block, 5 MHz band, typical, after DONE", ["Block", "Current (uA)"],
                           current_rows, [30, 12]))
    text.append("The sum of the blocks and the VDDA pin current differ by %.1e uA, and the bench fails beyond 1%%. "
                % abs(current["sum_ua"] - current["vdda_ua"]))
    if abs(current["blocks_ua"]["bias"]) < 1e-3:
        text[-1] += "The bias block runs on IREF alone, and its VDDA pin reaches only a gate. "
    text[-1] += "The specification allows at most 60 uA from VDDA in the 5 MHz band at typical."
    text.append("")

    text.append("%s These figures come from the block_current bench (run folder %s), on commit %s."
                % (view, current_path.parent.relative_to(ROOT), commit))
    text.append("")
    DATASHEET.write_text("\n".join(text))
    print("datasheet: wrote %s (%d rows of exposure)" % (DATASHEET.relative_to(ROOT), len(rows)), flush=True)


def clean_commit():
    try:
        return datasheet_runs.tree_commit()
    except datasheet_runs.DirtyTree as error:
        raise spice.SimulationError(str(error)) from error


def record_commit(arguments):
    """Before the runs: refuse a dirty tree, and record the commit that the runs are made on."""
    if len(arguments) != 1:
        raise spice.SimulationError("commit needs the folder of the runs")
    commit = clean_commit()
    Path(arguments[0]).mkdir(parents=True, exist_ok=True)
    Path(arguments[0], "commit").write_text(commit + "\n")
    print("exposure: runs on commit %s" % commit, flush=True)


def datasheet(arguments):
    """After the runs: the page, on the commit recorded before them, which must still be checked out clean."""
    if len(arguments) != 4:
        raise spice.SimulationError("datasheet needs the commit file and the fast, cold and current run folders")
    recorded = Path(arguments[0]).read_text().strip()
    if clean_commit() != recorded:
        raise spice.SimulationError("the runs were made on commit %s, which is no longer checked out" % recorded)
    write_datasheet(*[Path(argument).resolve() for argument in arguments[1:]], recorded[:7])


if __name__ == "__main__":
    steps = {"commit": record_commit, "datasheet": datasheet}
    if len(sys.argv) > 1 and sys.argv[1] in steps:
        gb.run_bench("exposure " + sys.argv[1], lambda: steps[sys.argv[1]](sys.argv[2:]))
    else:
        gb.run_bench("exposure", main)
