# Gemsaf core layout
#
# Generator of build/gds/core.gds and doc/core_layout.png. Run it with the kit's KLayout Python:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE layout/core.py

import os
import re
import struct
import subprocess
import sys
import tempfile
import zlib
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path += [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

# The kit's PCell library writes and deletes fixed names in the temporary folder as it loads, so
# each tree gives it a folder of its own; two trees building at once otherwise delete each other's files.
TEMPORARY = Path(__file__).resolve().parent.parent / "build" / "tmp"
TEMPORARY.mkdir(parents=True, exist_ok=True)
tempfile.tempdir = str(TEMPORARY)

import pya  # noqa: E402
import klayout.lay as lay  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "core.gds"
PNG = ROOT / "doc" / "core_layout.png"
SCHEMATIC = ROOT / "circuits" / "core.sp"
PEX = ROOT / "build" / "pex"
MAGICRC = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
PORTS = "inp inn outp outn nbias vdd vss".split()

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "ThickGateOx": (44, 0),
    "M1": (8, 0), "Via1": (19, 0), "M2": (10, 0), "Via2": (29, 0), "M3": (30, 0), "Via3": (49, 0),
    "M4": (50, 0), "Via4": (66, 0), "M5": (67, 0), "TopVia1": (125, 0), "TM1": (126, 0),
}
PIN = {"M1": (8, 2), "M2": (10, 2), "M3": (30, 2)}
LABEL = {"M1": (8, 25), "M2": (10, 25), "M3": (30, 25)}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

GRID = 0.005

# isolated follower: isolbox outer edges, inner p-well from (0, 0) to (ISO_L - 2.1, ISO_W - 2.1)
ISO_L, ISO_W = 14.0, 12.0
ISO_X = 7.05
BOX_Y = {"M1": 40.55, "M2": 25.55, "M3": 10.55}
DEVICE_X, DEVICE_Y = 1.04, 1.75
TAP_Y = (0.65, 1.15)

# tail sinks, side by side about the axis
TAIL_X, TAIL_Y = 0.5, 1.2
TAIL_TAP_Y = (0.0, 0.6)

# metal-3 spines near the axis, one per node and side
SPINE = {"n1": 1.5, "n2": 2.5, "out": 3.5}
JOG_X = 4.5
JOG = 0.8

# ladder capacitors: side, bottom of the Metal5 plate, connection height
CAP_X = 23.0
CAPS = {"C1": (44.6, 65.0, 68.0, "n1"), "C2": (42.1, 20.0, 23.0, "n2"), "C3": (17.0, 0.0, 6.0, "out")}
ISLAND_X = 20.5

# substrate guard ring, inner edges
RING_X, RING_BOTTOM, RING_TOP, RING_WIDTH = 70.5, -2.5, 112.5, 1.0


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Core:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("core")
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2, sign=1):
        x1, x2 = sorted((snap(sign * x1), snap(sign * x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.index[layer]).insert(pya.DBox(x1, y1, x2, y2))

    def pcell(self, name, params, x, y, sign=1):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"core: the kit has no PCell {name}")
        mirror = pya.DTrans.M90 if sign < 0 else pya.DTrans.R0
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(mirror, pya.DVector(snap(sign * x), snap(y)))))
        return cell

    def shapes_of(self, cell, layer):
        found = []
        iterator = cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))
        while not iterator.at_end():
            found.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
            iterator.next()
        return sorted(found, key=lambda box: box.left)

    def via(self, level, x, y, sign=1):
        """One via from metal `level` (1 = Metal1) to the next, with square pads."""
        cut, pad_low, pad_high = {1: (0.19, 0.4, 0.4), 2: (0.19, 0.4, 0.4), 3: (0.19, 0.4, 0.4),
                                  4: (0.19, 0.4, 0.4), 5: (0.42, 0.62, 1.64)}[level]
        self.box(VIAS[level - 1], x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2, sign)
        self.box(METALS[level - 1], x - pad_low / 2, y - pad_low / 2, x + pad_low / 2, y + pad_low / 2, sign)
        self.box(METALS[level], x - pad_high / 2, y - pad_high / 2, x + pad_high / 2, y + pad_high / 2, sign)

    def stack(self, low, high, x, y, sign=1):
        for level in range(low, high):
            self.via(level, x, y, sign)

    def wire(self, layer, points, width=0.3, sign=1):
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half, sign)

    def contacts(self, x1, x2, y, sign=1):
        """A row of contacts centred on y, from x1 to x2."""
        count = int((x2 - x1 - 0.16) / 0.36) + 1
        start = (x1 + x2) / 2 - (count - 1) * 0.36 / 2
        for number in range(count):
            x = start + number * 0.36
            self.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08, sign)

    def tap(self, x1, y1, x2, y2, sign=1):
        """A p+ substrate or p-well tie with its contacts and Metal1."""
        self.box("Activ", x1, y1, x2, y2, sign)
        self.box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1, sign)
        self.box("M1", x1, y1, x2, y2, sign)
        if x2 - x1 >= y2 - y1:
            self.contacts(x1 + 0.1, x2 - 0.1, (y1 + y2) / 2, sign)
        else:
            count = int((y2 - y1 - 0.36) / 0.36) + 1
            for number in range(count):
                y = (y1 + y2) / 2 + (number - (count - 1) / 2) * 0.36
                self.box("Cont", (x1 + x2) / 2 - 0.08, y - 0.08, (x1 + x2) / 2 + 0.08, y + 0.08, sign)

    def label(self, metal, text, x, y):
        self.box_pin(metal, x, y)
        self.top.shapes(self.layout.layer(*LABEL[metal])).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))

    def box_pin(self, metal, x, y):
        self.top.shapes(self.layout.layer(*PIN[metal])).insert(pya.DBox(snap(x - 0.1), snap(y - 0.1), snap(x + 0.1), snap(y + 0.1)))

    # isolated follower, drawn for the N side and mirrored for the P side
    def follower(self, row, sign):
        ox, oy = ISO_X, BOX_Y[row]
        inner_x, inner_y = ISO_L - 2.1, ISO_W - 2.1

        # Place the well first; its contact ring ties the NWell and nBuLay to vdd.
        self.pcell("isolbox", {"l": f"{ISO_L}u", "w": f"{ISO_W}u", "cont_ring": "O"}, ox, oy, sign)
        device = self.pcell("nmosHV", {"w": "20u", "l": "2u", "ng": 4}, ox + DEVICE_X, oy + DEVICE_Y, sign)
        strips = self.shapes_of(device, "M1")
        fingers = self.shapes_of(device, "GatPoly")
        bottom, top = oy + DEVICE_Y, oy + DEVICE_Y + 5.0
        strip_x = [ox + DEVICE_X + (strip.left + strip.right) / 2 for strip in strips]
        strip_half = (strips[0].right - strips[0].left) / 2

        # p-well tie under the device, joined to the source strips
        self.tap(ox + DEVICE_X, oy + TAP_Y[0], ox + DEVICE_X + 9.82, oy + TAP_Y[1], sign)
        for x in strip_x[0::2]:
            self.box("M1", x - strip_half, oy + TAP_Y[0] + 0.2, x + strip_half, bottom + 0.1, sign)

        # Cover the tie with thick oxide as well, so that no Activ edge lies near the oxide edge.
        self.box("ThickGateOx", ox + DEVICE_X - 0.27, oy + TAP_Y[0] - 0.27, ox + DEVICE_X + 9.82 + 0.27, top + 0.8, sign)

        # gate strap above the fingers
        poly_left, poly_right = ox + DEVICE_X + fingers[0].left, ox + DEVICE_X + fingers[-1].right
        self.box("GatPoly", poly_left, top + 0.18, poly_right, top + 0.54, sign)
        self.contacts(poly_left + 0.1, poly_right - 0.1, top + 0.36, sign)
        self.box("M1", poly_left, top + 0.21, poly_right, top + 0.51, sign)

        # terminals: gate, drain and source on Metal2, leaving towards the axis
        gate_y, drain_y, source_y = top + 0.36, (bottom + top) / 2, oy + sum(TAP_Y) / 2
        gate_x = ox + DEVICE_X + (fingers[0].left + fingers[0].right) / 2
        self.via(1, gate_x, gate_y, sign)
        for x in strip_x[1::2]:
            self.via(1, x, drain_y, sign)
        self.via(1, ox + DEVICE_X + 0.3, source_y, sign)
        ring_right = ox + inner_x + 0.54
        if row == "M1":
            self.wire("M2", [(strip_x[1], drain_y), (ring_right, drain_y)], 0.4, sign)
            self.via(1, ring_right, drain_y, sign)
        else:
            self.wire("M2", [(strip_x[3], drain_y), (strip_x[1], drain_y)], 0.4, sign)

        # vdd strap from this ring down to the ring of the box below
        below = {"M1": "M2", "M2": "M3"}.get(row)
        if below:
            self.box("M1", ring_right - 0.14, BOX_Y[below] + inner_y + 0.4, ring_right + 0.14, oy - 0.4, sign)
        return {"gate": (gate_x, gate_y), "drain": (strip_x[1], drain_y), "source": (ox + DEVICE_X + 0.3, source_y)}

    def tail(self, sign):
        device = self.pcell("nmosHV", {"w": "10u", "l": "5u", "ng": 2}, TAIL_X, TAIL_Y, sign)
        strips = self.shapes_of(device, "M1")
        strip_x = [TAIL_X + (strip.left + strip.right) / 2 for strip in strips]
        strip_half = (strips[0].right - strips[0].left) / 2
        for x in strip_x[0::2]:
            self.box("M1", x - strip_half, TAIL_TAP_Y[0] + 0.2, x + strip_half, TAIL_Y + 0.1, sign)
        drain_y = TAIL_Y + 2.5
        self.via(1, strip_x[1], drain_y, sign)
        self.wire("M2", [(strip_x[1], drain_y), (SPINE["out"], drain_y)], 0.4, sign)
        self.via(2, SPINE["out"], drain_y, sign)

        # vss strap from the tail tie to the guard ring
        self.box("M1", 10.0, RING_BOTTOM + RING_WIDTH - 0.1, 10.6, TAIL_TAP_Y[0] + 0.1, sign)
        return device

    def capacitor(self, name, sign):
        side, plate_bottom, join_y, node = CAPS[name]
        self.pcell("cmim", {"w": f"{side}u", "l": f"{side}u"}, CAP_X + 0.6, plate_bottom + 0.6, sign)
        plate_right = CAP_X + side + 1.2

        # top plate: TopMetal1 tab to a Metal5 island, then Metal4 to the spine
        self.box("TM1", ISLAND_X - 0.82, join_y - 0.82, CAP_X + 2.0, join_y + 0.82, sign)
        self.via(5, ISLAND_X, join_y, sign)
        self.via(4, ISLAND_X, join_y, sign)
        self.wire("M4", [(ISLAND_X, join_y), (SPINE[node], join_y)], 0.4, sign)
        self.via(3, SPINE[node], join_y, sign)

        # bottom plate: Metal5 out to the guard ring, then down to its Metal1
        middle = plate_bottom + (side + 1.2) / 2
        self.box("M5", plate_right - 0.2, middle - 1.2, RING_X + RING_WIDTH, middle + 1.2, sign)
        for offset in (-0.6, 0.0, 0.6):
            self.stack(1, 5, RING_X + RING_WIDTH / 2, middle + offset, sign)
        for metal in ("M2", "M3", "M4"):
            self.box(metal, RING_X + 0.3, middle - 0.8, RING_X + 0.7, middle + 0.8, sign)

    def half(self, sign):
        suffix = "n" if sign > 0 else "p"
        other = -sign
        print(f"core: drawing the {'N' if sign > 0 else 'P'} half")
        pins = {row: self.follower(row, sign) for row in ("M1", "M2", "M3")}

        # node spines
        spans = {"n1": (pins["M2"]["drain"][1], CAPS["C1"][2]), "n2": (pins["M3"]["drain"][1], pins["M2"]["source"][1]),
                 "out": (TAIL_Y + 2.5, pins["M3"]["source"][1])}
        for node, (low, high) in spans.items():
            self.wire("M3", [(SPINE[node], low), (SPINE[node], high)], 0.4, sign)

        # own-side nodes onto the spines
        for row, terminal, node in (("M1", "source", "n1"), ("M2", "drain", "n1"), ("M2", "source", "n2"),
                                    ("M3", "drain", "n2"), ("M3", "source", "out")):
            x, y = pins[row][terminal]
            self.wire("M2", [(x, y), (SPINE[node], y)], 0.4, sign)
            self.via(2, SPINE[node], y, sign)

        # Cross each gate to the other side's spine on a track offset by JOG, up on P and down on N,
        # so that both wires have the same Metal2 and Metal3 lengths and cross each other once.
        for row, node in (("M2", "n1"), ("M3", "n2")):
            x, y = pins[row]["gate"]
            track = y - JOG if sign > 0 else y + JOG
            self.wire("M2", [(x, y), (JOG_X, y)], 0.3, sign)
            self.via(2, JOG_X, y, sign)
            self.wire("M3", [(JOG_X, y), (JOG_X, track)], 0.3, sign)
            self.via(2, JOG_X, track, sign)
            self.wire("M2", [(JOG_X, track), (-SPINE[node], track)], 0.3, sign)
            self.via(2, SPINE[node], track, other)

        # input gate to its pin at the top
        x, y = pins["M1"]["gate"]
        self.wire("M2", [(x, y), (JOG_X, y)], 0.3, sign)
        self.via(2, JOG_X, y, sign)
        self.wire("M3", [(JOG_X, y), (JOG_X, RING_TOP + RING_WIDTH + 1.5)], 0.4, sign)
        self.box("M3", JOG_X - 0.3, RING_TOP + RING_WIDTH + 1.2, JOG_X + 0.3, RING_TOP + RING_WIDTH + 1.8, sign)
        self.label("M3", "in" + suffix, sign * JOG_X, RING_TOP + RING_WIDTH + 1.5)
        self.label("M3", "out" + suffix, sign * SPINE["out"], pins["M3"]["source"][1] - 1.0)

        print(f"core: placing the {suffix} tail sink and capacitors")
        self.tail(sign)
        for name in CAPS:
            self.capacitor(name, sign)

    def shared(self):
        print("core: drawing the shared tail gate, ties and guard ring")

        # tail tie and thick oxide across both tails
        self.tap(-TAIL_X - 11.06, TAIL_TAP_Y[0], TAIL_X + 11.06, TAIL_TAP_Y[1])
        self.box("ThickGateOx", -TAIL_X - 11.06 - 0.27, TAIL_TAP_Y[0] - 0.27, TAIL_X + 11.06 + 0.27, TAIL_Y + 5.8)

        # One poly strap joins both tail gates, so the mirror devices see the same gate node.
        top = TAIL_Y + 5.0
        self.box("GatPoly", -TAIL_X - 10.72, top + 0.18, TAIL_X + 10.72, top + 0.54)
        self.contacts(-0.3, 0.3, top + 0.36)
        self.box("M1", -0.35, top + 0.21, 0.35, top + 0.51)
        self.stack(1, 3, 0.0, top + 0.36)
        self.wire("M3", [(0.0, top + 0.36), (0.0, RING_BOTTOM - 2.0)], 0.4)
        self.box("M3", -0.3, RING_BOTTOM - 2.3, 0.3, RING_BOTTOM - 1.7)
        self.label("M3", "nbias", 0.0, RING_BOTTOM - 2.0)

        # vdd across the axis over the top rings
        ring_y = BOX_Y["M1"] + ISO_W - 2.1 + 0.54
        for sign in (-1, 1):
            self.via(1, ISO_X + 0.5, ring_y, sign)
        self.wire("M2", [(-ISO_X - 0.5, ring_y), (ISO_X + 0.5, ring_y)], 0.4)
        self.label("M2", "vdd", 0.0, ring_y)

        # substrate guard ring on vss
        outer_x, low, high = RING_X + RING_WIDTH, RING_BOTTOM, RING_TOP + RING_WIDTH
        self.tap(-outer_x, low, outer_x, low + RING_WIDTH)
        self.tap(-outer_x, high - RING_WIDTH, outer_x, high)
        for sign in (-1, 1):
            self.tap(RING_X, low + RING_WIDTH, outer_x, high - RING_WIDTH, sign)
        self.label("M1", "vss", 20.0, low + RING_WIDTH / 2)

    def write(self):
        GDS.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(GDS))
        print(f"core: wrote {GDS.relative_to(ROOT)}")


def picture():
    """Render the GDS to a small PNG and mark it as generated."""
    view = lay.LayoutView()
    view.load_layout(str(GDS), False)
    view.load_layer_props(str(KIT / "tech" / "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    hidden = {(63, 0), (51, 0), (99, 31), (189, 0), (8, 2), (10, 2), (30, 2), (8, 25), (10, 25), (30, 25), (40, 0)}
    iterator = view.begin_layers()
    while not iterator.at_end():
        properties = iterator.current()
        if (properties.source_layer, properties.source_datatype) in hidden:
            properties.visible = False
            view.set_layer_properties(iterator, properties)
        iterator.next()
    view.zoom_fit()
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(PNG), 720, 560, 0, 1, 0, pya.DBox(), False)

    # Insert a tEXt chunk after IHDR, so that the picture names its generator.
    data = PNG.read_bytes()
    text = b"Comment\0Generated by layout/core.py from build/gds/core.gds; do not edit."
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text) & 0xFFFFFFFF)
    PNG.write_bytes(data[:33] + chunk + data[33:])
    print(f"core: wrote {PNG.relative_to(ROOT)} ({PNG.stat().st_size // 1024} kB)")


def inner_labels():
    """Name the ladder nodes on their spines; the drawn layout labels only the ports."""
    points = {"n1": (SPINE["n1"], 50.0), "n2": (SPINE["n2"], 20.0)}
    return [(f"{node}{suffix}", sign * x, y) for node, (x, y) in points.items() for sign, suffix in ((-1, "p"), (1, "n"))]


def extract():
    """Capacitance-only extraction: the schematic's devices and Magic's wiring capacitance."""
    PEX.mkdir(parents=True, exist_ok=True)

    # Copy the layout with the ladder nodes labelled, so that Magic names them.
    layout = pya.Layout()
    layout.read(str(GDS))
    top = layout.cell("core")
    for name, x, y in inner_labels():
        top.shapes(layout.layer(*LABEL["M3"])).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))
    labelled = PEX / "core_labelled.gds"
    layout.write(str(labelled))

    # Extract capacitance only; Magic reads the kit's PCells as they are.
    print("core: extracting wiring capacitance with Magic")
    script = PEX / "extract.tcl"
    script.write_text(f"gds readonly true\ngds read {labelled}\nload core\nselect top cell\nextract all\n"
                      f"ext2spice cthresh 0\next2spice format ngspice\next2spice -o {PEX / 'core_magic.spice'}\nquit -noprompt\n")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)], cwd=PEX,
                         capture_output=True, text=True)
    (PEX / "magic.log").write_text(run.stdout + run.stderr)
    magic = PEX / "core_magic.spice"
    if run.returncode != 0 or not magic.exists():
        raise SystemExit(f"core: Magic failed, see {(PEX / 'magic.log').relative_to(ROOT)}")

    # Keep the capacitors between named nets; any other net means a label is missing.
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "": 1.0}
    nets = set(PORTS) | {name for name, *_ in inner_labels()}
    capacitors, total = [], {net: 0.0 for net in sorted(nets)}
    for line in magic.read_text().splitlines():
        if not line.startswith("C"):
            continue
        words = line.split()
        number = re.fullmatch(r"([0-9.eE+-]+)([afp]?)", words[3])
        if not number:
            raise SystemExit(f"core: cannot read the capacitor line '{line}'")
        if {words[1], words[2]} - nets:
            raise SystemExit(f"core: Magic found an unnamed net in '{line}'")
        farads = float(number[1]) * scale[number[2]]
        if farads > 0 and words[1] != words[2]:
            capacitors.append((words[1], words[2], farads))
            total[words[1]] += farads
            total[words[2]] += farads

    # Take the devices from the schematic, so that the netlist simulates exactly as it does.
    text = SCHEMATIC.read_text()
    body = re.search(r"^\.subckt core (.*?)\n(.*?)^\.ends", text, re.S | re.M)
    if not body or body[1].split() != PORTS:
        raise SystemExit("core: circuits/core.sp has no .subckt core with the expected ports")
    devices = [line for line in body[2].splitlines() if line.strip() and not line.startswith("*")]
    lines = ["* core, capacitance-only extraction of build/gds/core.gds",
             "* Generated by layout/core.py pex: the devices of circuits/core.sp and the wiring capacitance",
             "* that Magic extracts between named nets. Do not edit.",
             f".subckt core {' '.join(PORTS)}", *devices]
    # Magic lists the capacitors in an order that changes from run to run, and the order of the
    # elements changes ngspice's path through a marginal step, so they are written sorted by net.
    capacitors = sorted((min(a, b), max(a, b), farads) for a, b, farads in capacitors)
    lines += [f"Cw{number} {a} {b} {farads:.6g}" for number, (a, b, farads) in enumerate(capacitors)]
    lines += [".ends core", ""]
    (PEX / "core.spice").write_text("\n".join(lines))
    print(f"core: wrote {(PEX / 'core.spice').relative_to(ROOT)} with {len(capacitors)} capacitors")

    print("core: wiring capacitance per net")
    print(f"  {'net':<6} {'fF':>8}")
    for net, farads in total.items():
        print(f"  {net:<6} {farads * 1e15:8.2f}")
    print(f"  {'all':<6} {sum(farads for *_, farads in capacitors) * 1e15:8.2f}")


def main():
    if sys.argv[1:] == ["pex"]:
        extract()
        return
    core = Core()
    for sign in (-1, 1):
        core.half(sign)
    core.shared()
    box = core.top.dbbox()
    print(f"core: cell core is {box.width():.1f} um by {box.height():.1f} um, {box.area() * 1e-6:.4f} mm2")
    core.write()
    picture()


if __name__ == "__main__":
    main()
