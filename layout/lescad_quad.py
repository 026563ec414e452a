#!/usr/bin/env python3
# Lescad copier quad layout

import argparse
import math
import os
import re
import statistics
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = [ROOT / "spice" / name for name in ("lescad_copier_n.spice", "lescad_copier_p.spice", "lescad_quad.spice")]

# GDS layers
NWELL = (64, 20)
DIFF = (65, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
LABELS = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# Routing rules, in um
GRID = 0.005
STUB = 0.26          # met1 stub: a 0.15 via1 with 0.055 each side
STUB_SPACE = 0.41    # closest stubs of two nets in a channel
TRACK = 0.30         # met2 track: holds via1 and via2
PITCH = 0.48
TRACK_END = 0.25     # track run past its last via
TRACK_GAP = 0.70     # two nets on one track
HELD_GAP = 2.0       # two held nets on one track
TRUNK = 0.34         # met3 trunk
TRUNK_PITCH = 0.72
STACK_M3 = 0.50      # met3 pad under a capacitor's via3, 0.24 um2 at least
TAB_M4 = 0.48
HELD_CLEAR = 1.5     # trunk of another net to a cell that holds a held net
PASS_CLEAR = 1.20    # held trunk to the cells beside its passage, with a guard between
EDGE = 4             # spare trunk columns beyond the widest row
MARGIN = 0.40        # row edge to the nearest track edge
CAP_MARGIN = 1.50    # capacitor edge to the nearest track: capm.2b_a keeps other met3 1.2 um from a bottom plate
MIN_CHANNEL = 1.40   # nwell spacing across an empty channel
WELL_CLEAR = 0.13    # held-gate nwell to an nfet cell's guard ring, which keeps its n+ diffusion 0.34 um from the well
WELL_REACH = 3.0     # held-gate nwell past the quad's edges, where the fringe of the outermost wires lands
WELL_WIDTH = 0.84    # narrowest nwell

# Folding
WMAX = 4.0           # widest finger
MIN_ALLC = 0.26      # below this length the kit interleaves gate contacts, so fingers become separate cells
GAP_N = 0.60         # between two nfet cells
GAP_WELL = 1.40      # next to a cell with its own nwell
GAP_CAP = 1.40       # between two capacitors: bottom plates 1.2 um apart
PASSAGE = 3.60       # between two memories: room for a held trunk and its guards on any column


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# Schematic

@dataclass
class Element:
    name: str
    nodes: list
    model: str
    params: dict


def read_spice(path, found=None):
    """{subcircuit: (ports, [Element])}, following .include."""
    found = {} if found is None else found
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = re.sub(r"\s\$.*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    current = None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".include":
            read_spice(Path(path).parent / words[1].strip("\"'"), found)
        elif key == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif key == ".ends":
            current = None
        elif current and not key.startswith("."):
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            plain = [word.lower() for word in words[1:] if "=" not in word]
            if key[0] == "x":
                found[current][1].append(Element(key, plain[:-1], plain[-1], params))
            else:
                found[current][1].append(Element(key, plain, "", params))
    return found


def microns(text):
    """A size in um, written bare (as the kit's models take it) or with a unit."""
    match = re.fullmatch(r"([-+0-9.e]+)(u|um|)", text)
    if not match:
        sys.exit(f"layout: cannot read the size {text}")
    value = float(match[1])
    return value if match[2] in ("u", "um") or value > 1e-3 else value * 1e6


@dataclass
class Device:
    name: str
    model: str
    nets: dict
    w: float
    l: float
    bare: bool = False

    @property
    def is_cap(self):
        return "cap_mim" in self.model


def flatten(circuits, top):
    """Pairs of copiers as {copier subcircuit: {member: {device name: Device}}}, in the order of the top's instances."""
    ports, elements = circuits[top]
    members = []
    if all(element.model.startswith("sky130_fd_pr__") for element in elements if element.model):
        members.append((top, {port: port for port in ports}, ""))
    for element in elements:
        if element.model in circuits:
            inner = circuits[element.model][0]
            members.append((element.model, dict(zip(inner, element.nodes)), element.name + "_"))
        elif not element.model:
            print(f"layout: {element.name} is an ideal element, so it is not drawn")
    pairs = {}
    for copier, outer, prefix in members:
        devices = {}
        for element in circuits[copier][1]:
            if not element.model.startswith("sky130_fd_pr__"):
                continue
            nets = [outer.get(node, prefix + node) for node in element.nodes]
            terminals = ("top", "bottom") if "cap_mim" in element.model else ("d", "g", "s", "b")
            devices[element.name] = Device(element.name, element.model, dict(zip(terminals, nets)),
                                           microns(element.params["w"]), microns(element.params["l"]))
        pair = pairs.setdefault(copier, {})
        pair[len(pair) + 1] = devices
    return ports, pairs


# Floorplan. A row lists the left half from the axis outward; "mirror" puts the other member's
# devices on the right, "centroid" the same ones, which interleaves split devices ABBA. A device
# named in several places is split among them. A flipped pair has its gates below its diffusions,
# so the quad is symmetric about the channel that holds the buses, and a flipped row turns over once
# more. Capacitors face the side where their row's diffusions leave, and the cells line up on that
# side, or on their gate side where gate_side is set. rings_in turns every cell's guard ring towards
# the axis, and passages widens every gap so that a held trunk and its guards fit between two cells.
#
# Every row mirrors the members, so that each held net is drawn as its partner's mirror image. Memories
# interleaved ABBA gave the outer member longer held nets, and a copier needs no centroid shared with
# the other member, because it delivers through the memory that sampled.
#
# The memories' gates leave into the outer channel of the pair, which holds nothing but held gates.
# The gate switches and capacitors turn their held side towards the memories, so d and the gate lines
# leave on short stubs on the far side, and each held net crosses the memory row once. At the axis,
# a body stub separates the two members' held stubs.

@dataclass
class Row:
    name: str
    mode: str
    left: str
    flip: bool = False
    passages: bool = False
    gate_side: bool = False
    rings_in: bool = False


@dataclass
class Plan:
    flipped: bool
    rows: list


FLOORPLAN = {
    "lescad_copier_n": Plan(False, [
        Row("memories", "mirror", "1.xmf 1.xmc 1.xmc", passages=True),
        Row("gate switches", "mirror", "1.xs3 1.xs3d 1.xlf 1.xcgf 1.xs4 1.xs4d 1.xlc 1.xcgc", flip=True, gate_side=True, rings_in=True),
        Row("amplifier", "mirror", "1.xmk 1.xnb 1.xna 1.xpb 1.xpa 1.xpt 1.xcgk"),
        Row("bus switches", "mirror", "1.xs1n 1.xs1p 1.xs2n 1.xs2p 1.xs6n"),
    ]),
    "lescad_copier_p": Plan(True, [
        Row("bus switches", "mirror", "1.xs2n 1.xs2p 1.xs1n 1.xs1p 1.xs6n 1.xs6p"),
        Row("amplifier", "mirror", "1.xmk 1.xma 1.xnl 1.xcgk"),
        Row("gate switches", "mirror", "1.xs3 1.xs3d 1.xlf 1.xcgf 1.xs4 1.xs4d 1.xlc 1.xcgc", flip=True, gate_side=True, rings_in=True),
        Row("memories", "mirror", "1.xmf 1.xmc 1.xmc", passages=True),
    ]),
}

# Held gates: the top plates of these capacitors. A few tenths of a femtofarad from a moving net shift
# a 20 uA copy by 0.1 %, so a held net runs between tracks of its capacitor's bottom-plate net, and
# trunks of other nets keep clear of every cell that holds it.
HELD = ("xcgc", "xcgf")

# Nets that must be drawn alike in both members of a pair, by device and terminal: the held gates and the
# memories' drain x. Their wires may differ by 1 % in length on a layer, and run beside the same nets.
MATCHED = (("xcgc", "top"), ("xcgf", "top"), ("xmc", "d"))
MATCH_TOLERANCE = 0.01
BESIDE = 1.0         # wires of two nets this close on one layer run beside each other
LAYER_NAMES = {MCON: "mcon", MET1: "met1", VIA1: "via1", MET2: "met2", VIA2: "via2", MET3: "met3", VIA3: "via3", MET4: "met4"}


def slots(row, present):
    """[(member, device name, mirrored)] of a row from left to right, for the members present."""
    left = [(int(entry.split(".")[0]), entry.split(".")[1]) for entry in row.left.split()]
    right = [(3 - member, name) for member, name in left] if row.mode == "mirror" else left
    placed = [(member, name, False) for member, name in reversed(left)] + [(member, name, True) for member, name in right]
    return [slot for slot in placed if slot[0] in present]


def rows_of(copier, pair):
    """The pair's rows as [(Row, slots)], with devices the floorplan leaves out in a row of their own."""
    plan = FLOORPLAN[copier].rows if copier in FLOORPLAN else []
    rows = []
    for row in plan:
        for member, name, _ in slots(row, pair):
            if name not in pair[member]:
                print(f"layout: {copier} has no {name}, so its place in the {row.name} row stays empty")
        kept = [slot for slot in slots(row, pair) if slot[1] in pair[slot[0]]]
        if kept:
            rows.append((row, kept))
    named = {name for row in plan for _, name, _ in slots(row, pair)}
    spare = [name for name in pair[1] if name not in named]
    if spare:
        print(f"layout: {copier} devices outside the floorplan go in a row of their own: {' '.join(spare)}")
        row = Row("unplanned", "mirror", " ".join(f"1.{name}" for name in spare))
        rows.insert(len(rows) // 2, (row, slots(row, pair)))
    return rows


# Device cells from the kit's generators

@dataclass(frozen=True)
class Shape:
    model: str
    w: float
    l: float
    nf: int
    bare: bool = False


def shapes_of(device, parts):
    """The generated cells that draw one part of a device."""
    if device.is_cap:
        return [Shape(device.model, snap(device.w), snap(device.l / parts), 1)]
    width = device.w / parts
    if device.l >= MIN_ALLC:
        nf = math.ceil(width / WMAX - 1e-9)
        units = 1
    else:
        nf = 1
        units = math.ceil(width / WMAX - 1e-9)
    finger = snap(width / (nf * units))
    if finger < 0.42:
        sys.exit(f"layout: {device.name} of {device.w} um split {parts} ways leaves fingers under 0.42 um")
    return [Shape(device.model, finger, snap(device.l), nf, device.bare and nf == 1)] * units


def cell_name(shape):
    kind = shape.model.replace("sky130_fd_pr__", "")
    text = f"lescad_{kind}_w{shape.w:g}_l{shape.l:g}" + (f"_nf{shape.nf}" if shape.nf > 1 else "") + ("_li" if shape.bare else "")
    return text.replace(".", "p")


def generate(shapes, folder):
    """Draw each shape with Magic's device generator and read it back: {Shape: gdstk.Cell}."""
    folder.mkdir(parents=True, exist_ok=True)
    script = ["drc off"]
    for n, shape in enumerate(shapes):
        if "cap_mim" in shape.model:
            options = f"w {shape.w} l {shape.l}"
        else:
            options = f"w {shape.w} l {shape.l} nf {shape.nf} guard 1 full_metal 0 topc 1 botc 0"
            if shape.bare:
                options += " viasrc 0 viadrn 0"
        script += [
            "set before [cellname list allcells]",
            f"load holder{n}",
            f"magic::gencell sky130::{shape.model} device{n} {options}",
            "foreach made [cellname list allcells] {",
            f"    if {{[lsearch $before $made] < 0 && ![string match holder* $made]}} {{ load $made; gds write {folder}/device{n}.gds }}",
            "}",
        ]
    script.append("quit -noprompt")
    (folder / "generate.tcl").write_text("\n".join(script) + "\n")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "generate.tcl"],
                                cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        sys.exit("layout: magic is not on the PATH")
    (folder / "generate.log").write_text(result.stdout + result.stderr)
    cells = {}
    for n, shape in enumerate(shapes):
        path = folder / f"device{n}.gds"
        if not path.exists():
            sys.exit(f"layout: Magic drew no {shape}; see {folder}/generate.log")
        cell = gdstk.read_gds(str(path)).top_level()[0]
        cell.name = cell_name(shape)
        cells[shape] = cell
    return cells


def boxes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


@dataclass
class Geometry:
    """Where a generated cell's terminals are, in its own coordinates."""
    cell: gdstk.Cell
    box: tuple
    well: bool = False
    strips: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    ring: tuple = None
    nf: int = 1
    bare: bool = False
    plate: tuple = None
    bottom: tuple = None


def analyse(shape, cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    found = Geometry(cell, (x0, y0, x1, y1), well=bool(boxes(cell, NWELL)), nf=shape.nf, bare=shape.bare)
    if "cap_mim" in shape.model:
        capm = boxes(cell, CAPM)[0]
        metal = sorted(boxes(cell, MET4), key=lambda box: -(box[1][0] - box[0][0]))
        found.plate = (metal[0][0][0], metal[0][0][1], metal[0][1][0], metal[0][1][1])
        found.bottom = (metal[1][0][0], metal[1][0][1], metal[1][1][0], metal[1][1][1])
        if not (capm[0][0] <= found.plate[0] and found.plate[2] <= capm[1][0]):
            sys.exit(f"layout: the top plate of {cell.name} is not where it was expected")
        return found
    (dx0, dy0), (dx1, dy1) = boxes(cell, DIFF)[0]
    for (a, b), (c, d) in sorted(boxes(cell, LI), key=lambda box: box[0][0]):
        if b < dy1 and d > dy0 and dx0 <= (a + c) / 2 <= dx1:
            found.strips.append((a, b, c, d))
    for (a, b), (c, d) in sorted(boxes(cell, MET1), key=lambda box: box[0][0]):
        if b > dy1:
            found.gates.append((a, b, c, d))
    (a, b), (c, d) = min(boxes(cell, LI), key=lambda box: box[0][0])
    found.ring = (a, b, c, d)
    if len(found.strips) != shape.nf + 1 or len(found.gates) != shape.nf:
        sys.exit(f"layout: {cell.name} has {len(found.strips)} diffusion strips and {len(found.gates)} gate pads")
    return found


# Placement and pins

@dataclass
class Pin:
    net: str
    x: float
    y: float
    up: bool
    kind: str = "stub"
    width: float = STUB
    jog: tuple = None
    contact: tuple = None


@dataclass
class Placed:
    geometry: Geometry
    x: float
    y: float
    mirrored: bool
    flipped: bool
    device: Device
    body_up: bool = False

    def point(self, x, y):
        return (self.x + (-x if self.mirrored else x), self.y + (-y if self.flipped else y))

    def rect(self, box):
        a, b = self.point(box[0], box[1])
        c, d = self.point(box[2], box[3])
        return (min(a, c), min(b, d), max(a, c), max(b, d))

    def reference(self):
        rotation = math.pi if self.mirrored else 0
        return gdstk.Reference(self.geometry.cell, (self.x, self.y), rotation=rotation,
                               x_reflection=self.mirrored != self.flipped)


def spacing(one, other):
    if one.plate or other.plate:
        return GAP_CAP
    return GAP_WELL if one.well or other.well else GAP_N


def place_row(row_slots, devices, geometries, parts, flipped, passages=False, rings_in=False):
    """Cells of one row with x set, as [Placed]; y is set later."""
    left, right = [], []
    for member, name, mirrored in row_slots:
        device = devices[member][name]
        for shape in shapes_of(device, parts[member, name]):
            one = Placed(geometries[shape], 0.0, 0.0, mirrored != rings_in, flipped and not device.is_cap, device)
            (right if mirrored else left).append(one)

    def gap(one, other):
        return max(spacing(one, other), PASSAGE) if passages else spacing(one, other)

    edge = gap(left[-1].geometry, right[0].geometry) / 2 if left and right else 0.0

    # Walk outward from the axis on each side
    reach, previous = edge, None
    for one in right:
        if previous:
            reach += gap(previous, one.geometry)
        x0, _, x1, _ = one.rect(one.geometry.box)
        one.x = snap(reach - x0)
        reach = one.x + x1
        previous = one.geometry
    reach, previous = edge, None
    for one in reversed(left):
        if previous:
            reach += gap(previous, one.geometry)
        x0, _, x1, _ = one.rect(one.geometry.box)
        one.x = snap(-reach - x1)
        reach = -(one.x + x0)
        previous = one.geometry
    return sorted(left + right, key=lambda one: one.x)


def pins_of(placed, cap_up, quiet):
    """Pins of a placed cell. Gates leave on the side of the gate pads, diffusions and bodies on the other;
    capacitors face their channel. A switch on a held gate sends its other diffusion out beside the gates,
    so that no stub of a moving net runs along the held one."""
    device, geometry = placed.device, placed.geometry
    pins = []

    def pin(net, x, y, up, kind="stub", width=STUB):
        gx, gy = placed.point(x, y)
        pins.append(Pin(net, snap(gx), snap(gy), up != placed.flipped, kind, width))

    if device.is_cap:
        for box, net, width in ((geometry.plate, device.nets["top"], 1.0), (geometry.bottom, device.nets["bottom"], TAB_M4)):
            pin(net, (box[0] + box[2]) / 2, box[3] - 0.5 if cap_up else box[1] + 0.5, cap_up, "tab", width)
        return pins
    for n, (x0, y0, x1, y1) in enumerate(geometry.strips):
        net, x = device.nets["d"] if n % 2 == 0 else device.nets["s"], (x0 + x1) / 2
        if not geometry.bare:
            pin(net, x, y0 + 0.1, False)
        elif net in quiet:
            pin(net, x, y0 + 0.25 + 0.145, False)
            pins[-1].contact = placed.point(x, y0 + 0.25)
        else:
            # Step the stub sideways, clear of the gate pad above the strip
            a, _, c, _ = geometry.gates[0]
            step = c + 0.145 + STUB / 2 if x > (a + c) / 2 else a - 0.145 - STUB / 2
            pin(net, step, y1 - 0.25 - 0.145, True)
            pins[-1].contact = placed.point(x, y1 - 0.25)
            pins[-1].jog = placed.rect((min(x, step) - STUB / 2, y1 - 0.395, max(x, step) + STUB / 2, y1 - 0.105))
    for x0, y0, x1, y1 in geometry.gates:
        pin(device.nets["g"], (x0 + x1) / 2, y1 - 0.1, True)
    x0, y0, x1, y1 = geometry.ring
    pin(device.nets["b"], (x0 + x1) / 2, y1 if placed.body_up else y0, placed.body_up, "body")
    return pins


# Channel routing: one met2 track per net and channel, met1 stubs to the pins, met3 trunks between channels

@dataclass
class Channel:
    pins: list = field(default_factory=list)
    blocked: list = field(default_factory=list)   # met3 x-intervals of capacitor stacks
    shielded: dict = field(default_factory=dict)  # held net: its shield net
    tracks: dict = field(default_factory=dict)    # (net, side): track index from the top
    spans: dict = field(default_factory=dict)     # (net, side): (x0, x1)
    shields: list = field(default_factory=list)   # (track index, net, x0, x1)
    split: set = field(default_factory=set)       # nets with one track for each side
    local: dict = field(default_factory=dict)     # net: x of a trunk that joins its two tracks here
    count: int = 0
    top: float = 0.0
    extra_top: float = 0.0
    extra_bottom: float = 0.0

    def at(self, track):
        return snap(self.top - self.extra_top - MARGIN - PITCH / 2 - track * PITCH)

    def key(self, pin):
        if pin.net in self.split:
            return (pin.net, "below" if pin.up else "above")
        return (pin.net, "")

    def y(self, pin):
        return self.at(self.tracks[self.key(pin)])

    def levels(self, net):
        return [self.at(track) for key, track in self.tracks.items() if key[0] == net]

    @property
    def height(self):
        if not self.count:
            return MIN_CHANNEL
        return max(MIN_CHANNEL, self.extra_top + self.extra_bottom + 2 * MARGIN + self.count * PITCH)


def clashes(x, net, first, last, taken, channels, quiet, supplies):
    """Whether a trunk of net at x over channels first to last meets another trunk or a capacitor stack."""
    reach = TRUNK / 2 + 0.3
    for other, (ox, ofirst, olast) in taken:
        # A held gate's trunk keeps its neighbouring columns free of all but the supplies
        apart = 2 * TRUNK_PITCH if (net in quiet or other in quiet) and not {net, other} & supplies else TRUNK_PITCH
        if abs(x - ox) < apart - 1e-6 and ofirst <= last and first <= olast:
            return True
    return any(x0 - reach < x < x1 + reach for index in range(first, last + 1) for x0, x1 in channels[index].blocked)


def free_column(columns, preferred, wanted, trunks, guards, channels, quiet, supplies):
    """Columns for a net and its partner in the other member, or for a net that both members share, mirrored
    about the axis: [(net, x)], or None. wanted holds (net, first channel, last channel, keep-out, shield) for
    the net and for its partner; a shared net gets one trunk on the axis, or one on each side. A held trunk
    also needs both columns beside it for its guards."""
    taken = [(net, spot) for net, spots in trunks.items() for spot in spots]
    taken += [(supply, (x, gfirst, glast)) for x, gfirst, glast, supply, _ in guards]

    def fits(x, net, first, last, avoid, extra):
        if any(x0 < x < x1 for x0, x1 in avoid) or clashes(x, net, first, last, taken + extra, channels, quiet, supplies):
            return False
        beside = [x - TRUNK_PITCH, x + TRUNK_PITCH] if net in quiet else []
        return not any(clashes(column, "", first, last, taken + extra, channels, (), ()) for column in beside)

    def claims(x, net, first, last, shield):
        found = [(net, (x, first, last))]
        if net in quiet:
            found += [(shield, (snap(x + side * TRUNK_PITCH), first, last)) for side in (-1, 1)]
        return found

    (net, first, last, avoid, shield), twin = wanted[0], wanted[-1]
    for x in sorted(columns, key=lambda column: (abs(column - preferred), column)):
        if not fits(x, net, first, last, avoid, []):
            continue
        if len(wanted) == 1 and abs(x) < 1e-6:
            return [(net, x)]
        if len(wanted) == 1 and x < 0:
            continue
        other, ofirst, olast, oavoid, _ = twin
        if fits(snap(-x), other, ofirst, olast, oavoid, claims(x, net, first, last, shield)):
            return [(net, x), (other, snap(-x))]
    return None


def keep_out(net, rows, quiet, supplies):
    """x-intervals that a trunk of net may not take through the rows it passes. Every trunk keeps clear of
    the capacitors. A held trunk passes only between cells; any other trunk but a supply's keeps clear of
    the cells that hold a held net."""
    avoid = []
    for cells in rows:
        for x0, x1, nets, is_cap in cells:
            if is_cap:
                clear = CAP_MARGIN
            elif net in quiet:
                clear = PASS_CLEAR
            elif net not in supplies and nets & quiet:
                clear = HELD_CLEAR
            else:
                continue
            avoid.append((x0 - clear - TRUNK / 2, x1 + clear + TRUNK / 2))
    return avoid


def place_trunks(channels, columns, quiet, supplies, obstacles, partner):
    """{net: [(x, first channel, last channel)]} for every net in more than one channel, and for every shield
    net, and the guards [(x, first channel, last channel, supply, held net)] that flank each held trunk.
    The trunks of the two members mirror each other about the axis."""
    where = {}
    for index, channel in enumerate(channels):
        for pin in channel.pins:
            where.setdefault(pin.net, {}).setdefault(index, []).append(pin.x)
        for held, shield in channel.shielded.items():
            where.setdefault(shield, {}).setdefault(index, []).extend(where[held][index])
    shields = {shield for channel in channels for shield in channel.shielded.values()}
    wanted = sorted(((net, found) for net, found in where.items() if len(found) > 1 or net in shields),
                    key=lambda item: (item[0] not in quiet, -(max(item[1]) - min(item[1])), item[0]))

    def needs(net):
        found = where[net]
        first, last = min(found), max(found)
        avoid = keep_out(net, obstacles[first:last], quiet, supplies)

        # A moving net's trunk goes round the held tracks too
        if net not in quiet and net not in supplies:
            for index in range(first, last + 1):
                xs = [pin.x for pin in channels[index].pins if pin.net in quiet]
                if xs:
                    avoid.append((min(xs) - 1.0, max(xs) + 1.0))
        shield = next((channel.shielded[net] for channel in channels if net in channel.shielded), None)
        return (net, first, last, avoid, shield)

    trunks, guards = {}, []
    for net, found in wanted:
        if net in trunks:
            continue
        preferred = statistics.median(x for xs in found.values() for x in xs)

        # A held trunk starts beside its own switches and capacitor, not at the axis of its split memory
        if net in quiet:
            preferred = statistics.median(min(found.values(), key=lambda xs: max(xs) - min(xs)))
        twin = partner.get(net, net)
        if twin != net and twin not in where:
            sys.exit(f"layout: {net} has a trunk and its partner {twin} none")
        chosen = free_column(columns, preferred, [needs(net)] + ([needs(twin)] if twin != net else []),
                             trunks, guards, channels, quiet, supplies)
        if chosen is None:
            sys.exit(f"layout: no column is free for the trunk of {net}")
        for name, x in chosen:
            first, last = min(where[name]), max(where[name])
            trunks.setdefault(name, []).append((x, first, last))

            # Flank a held trunk with trunks of its supply, which take the fringe field that would
            # otherwise reach the gates of the cells beside its passage
            if name in quiet:
                supply = next(channel.shielded[name] for channel in channels if name in channel.shielded)
                guards += [(snap(x + side * TRUNK_PITCH), first, last, supply, name) for side in (-1, 1)]
    return trunks, guards


def assign_tracks(channel, trunks, index, columns, quiet, partner):
    """Order the channel's tracks: nets reached only from above first, then from both sides, then from below.
    Every held net gets a track of its own between two shield tracks. The two members' nets mirror each other."""
    through = {net: [x for x, first, last in spots if first <= index <= last] for net, spots in trunks.items()}
    through = {net: xs for net, xs in through.items() if xs}

    def free(x, net, taken):
        reach = TRUNK / 2 + 0.3
        apart = [2 * TRUNK_PITCH if net in quiet or other in quiet else TRUNK_PITCH for other, _ in taken]
        return all(abs(x - ox) >= gap - 1e-6 for (_, ox), gap in zip(taken, apart)) and \
            not any(x0 - reach < x < x1 + reach for x0, x1 in channel.blocked)

    def split(net):
        """Give the net and its partner one track for each side, joined by their trunks or by short ones here."""
        twin = partner.get(net, net)
        for name in {net, twin}:
            channel.split.add(name)
        if net in through:
            return
        above = [pin.x for pin in channel.pins if pin.net == net and not pin.up]
        below = [pin.x for pin in channel.pins if pin.net == net and pin.up]
        inside = (max(min(above), min(below)), min(max(above), max(below)))
        taken = [(other, x) for other, xs in list(through.items()) + list(channel.local.items()) for x in xs]
        for x in sorted(columns, key=lambda x: (not inside[0] <= x <= inside[1], abs(x - statistics.median(above)), x)):
            if not free(x, net, taken):
                continue
            if twin == net and abs(x) < 1e-6:
                channel.local[net] = [x]
                return
            if x != 0 and free(snap(-x), twin, taken + [(net, x)]):
                if twin == net:
                    channel.local[net] = [x, snap(-x)]
                else:
                    channel.local[net], channel.local[twin] = [x], [snap(-x)]
                return
        sys.exit(f"layout: channel {index} has no free column to join the two tracks of {net}")

    # A held net reached from both sides always gets two tracks, so that nested spans never cross
    sides = {}
    for pin in channel.pins:
        sides.setdefault(pin.net, set()).add(pin.up)
    for net in sorted(sides):
        if net in channel.shielded and len(sides[net]) == 2 and net not in channel.split:
            split(net)
    for attempt in range(len(channel.pins) + 1):
        stuck = order_tracks(channel, {**through, **channel.local}, partner)
        if not stuck:
            return
        split(sorted(stuck, key=lambda net: (net not in through, net))[0])
    sys.exit(f"layout: channel {index} needs a dogleg among {' '.join(sorted(stuck))}")


def order_tracks(channel, through, partner):
    """Set the channel's tracks; returns the nets left in a cycle of the vertical constraints, if any. A net
    and its partner in the other member share a track where their spans allow, so that both see the same
    neighbours."""
    spans, sides = {}, {}
    for pin in channel.pins:
        key = channel.key(pin)
        x0, x1 = spans.get(key, (pin.x, pin.x))
        spans[key] = (min(x0, pin.x), max(x1, pin.x))
        sides.setdefault(key, set()).add("below" if pin.up else "above")
    for key in spans:
        if key[0] in through:
            spans[key] = (min([spans[key][0]] + through[key[0]]), max([spans[key][1]] + through[key[0]]))
    channel.spans = spans

    # Group each key with its partner's, when the two are apart
    def twin(key):
        other = (partner.get(key[0], key[0]), key[1])
        return other if other != key and other in spans else None

    units = {}
    for key in sorted(spans):
        other = twin(key)
        if other and sides[key] == sides[other] and not overlap(spans[key], spans[other], TRACK_GAP):
            units[key] = tuple(sorted((key, other)))
        else:
            units[key] = (key,)
    groups = sorted(set(units.values()))
    above = [unit for unit in groups if sides[unit[0]] == {"above"}]
    below = [unit for unit in groups if sides[unit[0]] == {"below"}]
    both = [unit for unit in groups if len(sides[unit[0]]) == 2]

    # A net whose stub comes down near another's rising stub must have the higher track
    over = {unit: set() for unit in both}
    for high in channel.pins:
        for low in channel.pins:
            if "tab" in (high.kind, low.kind) or high.up or not low.up or high.net == low.net:
                continue
            upper, lower = units[channel.key(high)], units[channel.key(low)]
            if upper in over and lower in over and upper != lower and abs(high.x - low.x) < (high.width + low.width) / 2 + 0.15:
                over[upper].add(lower)
    ordered, done = [], set()
    while len(ordered) < len(both):
        ready = [unit for unit in both if unit not in done and not any(unit in over[other] for other in both if other not in done)]
        if not ready:
            return {key[0] for unit in both if unit not in done for key in unit}
        ordered.append(ready[0])
        done.add(ready[0])

    def pack(group, outward):
        """Packing of whole units; held nets share a track only with held nets, far apart. The narrowest
        tracks go nearest their pins, so that nested spans cross none of each other's stubs."""
        tracks, taken = [], []
        for unit in sorted(group, key=lambda unit: (min(spans[key][0] for key in unit), unit)):
            held = unit[0][0] in channel.shielded
            for track, (intervals, kind) in enumerate(taken):
                gap = HELD_GAP if held else TRACK_GAP
                if kind == held and not any(overlap(spans[key], interval, gap) for key in unit for interval in intervals):
                    tracks[track].append(unit)
                    intervals += [spans[key] for key in unit]
                    break
            else:
                tracks.append([unit])
                taken.append(([spans[key] for key in unit], held))
        width = [max(spans[key][1] for unit in track for key in unit) - min(spans[key][0] for unit in track for key in unit)
                 for track in tracks]
        order = sorted(range(len(tracks)), key=lambda n: (width[n] if outward else -width[n], n))
        return [[key for unit in tracks[n] for key in unit] for n in order]

    # Sandwich each held track between shield tracks
    final = []
    for track in pack(above, True) + [list(unit) for unit in ordered] + pack(below, False):
        shield = channel.shielded.get(track[0][0])
        if shield:
            if not (final and final[-1] == ("shield", shield)):
                final.append(("shield", shield))
            final += [track, ("shield", shield)]
        else:
            final.append(track)
    channel.tracks, channel.shields = {}, []
    for number, track in enumerate(final):
        if isinstance(track, tuple):
            continue
        for key in track:
            channel.tracks[key] = number
    channel.count = len(final)

    # A shield covers the held tracks beside it, and the guards of their trunks, and reaches its own trunks
    for number, track in enumerate(final):
        if isinstance(track, tuple):
            beside = [spans[key] for key, other in channel.tracks.items() if abs(other - number) == 1 and key[0] in channel.shielded]
            xs = through[track[1]]
            x0 = min(xs + [span[0] - 0.6 - TRUNK_PITCH for span in beside])
            x1 = max(xs + [span[1] + 0.6 + TRUNK_PITCH for span in beside])
            channel.shields.append((number, track[1], x0, x1))
    return set()


def overlap(one, other, gap):
    """Whether two spans come closer than gap."""
    return one[0] - gap < other[1] and other[0] - gap < one[1]


# Symmetry of the two members

def partners(pairs):
    """{net: the same net in the other member} for the nets of every pair; a shared net is its own partner."""
    mapping = {}
    for pair in pairs.values():
        if set(pair) != {1, 2}:
            continue
        for name, device in pair[1].items():
            for terminal, net in device.nets.items():
                other = pair[2][name].nets[terminal]
                mapping[net], mapping[other] = other, net
    return mapping


def wire_lengths(wires, net):
    """{layer name: drawn length in um}, each wire counted along its longer side."""
    lengths = {}
    for owner, layer, x0, y0, x1, y1 in wires:
        if owner == net:
            lengths[LAYER_NAMES[layer]] = lengths.get(LAYER_NAMES[layer], 0.0) + max(x1 - x0, y1 - y0)
    return lengths


def beside(wires, net):
    """{(layer name, other net): length in um over which the other net's wires run within BESIDE of this net's}."""
    found = {}
    own = [wire for wire in wires if wire[0] == net]
    for _, layer, x0, y0, x1, y1 in own:
        for other, other_layer, a0, b0, a1, b1 in wires:
            if other == net or other_layer != layer:
                continue
            along_x, along_y = min(x1, a1) - max(x0, a0), min(y1, b1) - max(y0, b0)
            if along_x > 0 and -BESIDE <= along_y <= 0 and max(b0 - y1, y0 - b1) <= BESIDE:
                length = along_x
            elif along_y > 0 and -BESIDE <= along_x <= 0 and max(a0 - x1, x0 - a1) <= BESIDE:
                length = along_y
            else:
                continue
            key = (LAYER_NAMES[layer], other)
            found[key] = found.get(key, 0.0) + length
    return found


def differs(one, other):
    return abs(one - other) > MATCH_TOLERANCE * max(abs(one), abs(other)) + 0.01


def check_symmetry(wires, pairs):
    """Compare each matched net of member 1 with its partner in member 2; stop on any difference."""
    mapping = partners(pairs)
    mapping.update({net: net for net in {wire[0] for wire in wires} if net not in mapping})
    faults = []
    for copier, pair in pairs.items():
        if set(pair) != {1, 2}:
            continue
        for device, terminal in MATCHED:
            if device not in pair[1]:
                continue
            net, partner = pair[1][device].nets[terminal], pair[2][device].nets[terminal]
            lengths, partner_lengths = wire_lengths(wires, net), wire_lengths(wires, partner)
            compared = []
            for layer in sorted(set(lengths) | set(partner_lengths)):
                one, other = lengths.get(layer, 0.0), partner_lengths.get(layer, 0.0)
                compared.append(f"{layer} {one:.2f}/{other:.2f}")
                if differs(one, other):
                    faults.append(f"{net} has {one:.2f} um of {layer} and {partner} {other:.2f} um")
            print(f"layout: {net} against {partner}, drawn length in um: {', '.join(compared)}")

            # Neighbours, with the partner's named as member 1 would see them
            near = beside(wires, net)
            mirrored = {(layer, mapping.get(other, other)): length for (layer, other), length in beside(wires, partner).items()}
            for key in sorted(set(near) | set(mirrored)):
                one, other = near.get(key, 0.0), mirrored.get(key, 0.0)
                if differs(one, other):
                    faults.append(f"{net} runs {one:.2f} um beside {key[1]} on {key[0]}, "
                                  f"{partner} {other:.2f} um beside {mapping.get(key[1], key[1])}")
            print(f"layout: {net} against {partner}, {len(set(near) | set(mirrored))} neighbours on "
                  f"{len({layer for layer, _ in near})} layers")
    if faults:
        sys.exit("layout: the two members of a pair are drawn differently:\n  " + "\n  ".join(faults))


# Drawing

def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Drawing:
    """The top cell, with every wire it gets and the net that the wire carries."""

    def __init__(self, cell):
        self.cell = cell
        self.wires = []

    def rect(self, layer, net, x0, y0, x1, y1):
        rect(self.cell, layer, x0, y0, x1, y1)
        self.wires.append((net, layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, net, x, y, size):
        self.rect(layer, net, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def draw_body(drawing, placed):
    """mcons and a met1 strip on the guard ring's side, at the end where the body pin leaves."""
    net = placed.device.nets["b"]
    x0, y0, x1, y1 = placed.geometry.ring
    x = (x0 + x1) / 2
    count = max(1, min(4, int((y1 - y0 - 0.2) / 0.36)))
    end, step = (y1, -1) if placed.body_up else (y0, 1)
    for n in range(count):
        drawing.square(MCON, net, *placed.point(x, end + step * (0.3 + n * 0.36)), 0.17)
    drawing.rect(MET1, net, *placed.point(x - STUB / 2, end), *placed.point(x + STUB / 2, end + step * (0.3 + (count - 1) * 0.36 + 0.145)))


def draw_pin(drawing, pin, y, vias):
    """Join a pin to its track at height y. vias holds the x of the via1s already on that track."""
    net = pin.net
    if pin.kind == "tab":
        drawing.rect(MET4, net, pin.x - pin.width / 2, pin.y, pin.x + pin.width / 2, y + (0.25 if pin.up else -0.25))
        drawing.square(VIA3, net, pin.x, y, 0.2)
        drawing.square(MET3, net, pin.x, y, STACK_M3)
        drawing.square(VIA2, net, pin.x, y, 0.2)
        return
    end = y + 0.16 if pin.up else y - 0.16
    drawing.rect(MET1, net, pin.x - STUB / 2, pin.y, pin.x + STUB / 2, end)
    if pin.jog:
        drawing.rect(MET1, net, *pin.jog)
    if pin.contact:
        drawing.square(MCON, net, *pin.contact, 0.17)

    # Stubs from both sides that meet on one track share a via
    near = [x for x in vias if abs(x - pin.x) < STUB_SPACE]
    if near:
        drawing.rect(MET1, net, min(near[0], pin.x) - STUB / 2, y - 0.16, max(near[0], pin.x) + STUB / 2, y + 0.16)
        return
    drawing.square(VIA1, net, pin.x, y, 0.15)
    vias.append(pin.x)


def draw_wells(cell, pairs, rows, placed_rows, channels, quiet):
    """An nwell on the rail under every held net of a PMOS pair. Metal over the substrate couples to vssa,
    so a held P gate whose wires run over it moves with vdda ripple. The well reaches the held rows and
    channels across the whole quad, merges with the memories' own wells, which tie it to the rail, and
    keeps clear of every nfet cell."""
    (left, bottom), (right, top) = cell.bounding_box()
    for copier, pair in pairs.items():
        if "pfet" not in pair[1]["xmc"].model:
            continue
        held = {device.nets["top"] for devices in pair.values() for name, device in devices.items() if name in HELD}
        spans = [one.rect(one.geometry.box)[1::2] for index, placed in enumerate(placed_rows) if rows[index][0] == copier
                 for one in placed if set(one.device.nets.values()) & held]
        spans += [(channel.top - channel.height, channel.top) for channel in channels if {key[0] for key in channel.tracks} & held]
        y0, y1 = min(low for low, _ in spans), max(high for _, high in spans)
        y0, y1 = (y0 - WELL_REACH if y0 <= bottom + 1e-6 else y0), (y1 + WELL_REACH if y1 >= top - 1e-6 else y1)
        holes = []
        for placed in placed_rows:
            for one in placed:
                if "nfet" not in one.device.model:
                    continue
                a, b, c, d = one.rect(one.geometry.box)
                if b - WELL_CLEAR < y1 and d + WELL_CLEAR > y0:
                    # Open a hole near the edge into a notch, since the kit allows no nwell hole outside a deep nwell
                    b = y0 - 1 if b - WELL_CLEAR - WELL_WIDTH < y0 else b - WELL_CLEAR
                    d = y1 + 1 if d + WELL_CLEAR + WELL_WIDTH > y1 else d + WELL_CLEAR
                    holes.append(gdstk.rectangle((a - WELL_CLEAR, b), (c + WELL_CLEAR, d)))
        well = gdstk.boolean(gdstk.rectangle((left - WELL_REACH, y0), (right + WELL_REACH, y1)), holes, "not")
        well = gdstk.offset(gdstk.offset(well, -WELL_WIDTH / 2, join="miter"), WELL_WIDTH / 2, join="miter")
        for polygon in well:
            cell.add(gdstk.Polygon([(snap(x), snap(y)) for x, y in polygon.points], layer=NWELL[0], datatype=NWELL[1]))
        print(f"layout: {copier} held nets over an nwell from y = {y0:.2f} to {y1:.2f} um, with {len(holes)} nfet cells cut out")


def routed_pins(placed_rows, quiet, cap_up):
    """[(channel index, Pin)], each pin in the channel on its own side of its row."""
    found = []
    for index, placed in enumerate(placed_rows):
        for one in placed:
            for pin in pins_of(one, cap_up(index), quiet):
                found.append((index if pin.up else index + 1, pin))

        # Where the two cells at the axis both send held stubs and no body stub between them, a stub of
        # the held nets' rail runs between the two members' held stubs
        inner = [max((one for one in placed if one.x < 0), key=lambda one: one.x, default=None),
                 min((one for one in placed if one.x >= 0), key=lambda one: one.x, default=None)]
        if None in inner or not all(one.body_up for one in inner):
            continue
        held = [pin for one in inner for pin in pins_of(one, cap_up(index), quiet) if pin.net in quiet]
        if not held:
            continue
        up = held[0].up
        edges = [one.rect(one.geometry.box) for one in inner]
        y = min(edge[1] for edge in edges) if up else max(edge[3] for edge in edges)
        found.append((index if up else index + 1, Pin(quiet[held[0].net], 0.0, snap(y), up)))
    return found


def build(top, out, scratch):
    circuits = {}
    for path in SCHEMATICS:
        read_spice(path, circuits)
    if top not in circuits:
        sys.exit(f"layout: no subcircuit {top} in {' '.join(path.name for path in SCHEMATICS)}")
    ports, pairs = flatten(circuits, top)

    # Rows of every pair, the N pair above the P pair
    rows = []
    for copier, pair in pairs.items():
        flipped = copier in FLOORPLAN and FLOORPLAN[copier].flipped
        rows += [(copier, row, found, flipped != row.flip) for row, found in rows_of(copier, pair)]
    parts = {}
    for copier, row, found, _ in rows:
        for member, name, _ in found:
            parts[copier, member, name] = parts.get((copier, member, name), 0) + 1
    for copier, pair in pairs.items():
        for member, devices in pair.items():
            for name in devices:
                if (copier, member, name) not in parts:
                    sys.exit(f"layout: {copier} member {member} device {name} has no place")

    # Held gates and the nets that shield them
    quiet, supplies = {}, set()
    for pair in pairs.values():
        for devices in pair.values():
            for name in HELD:
                if name in devices:
                    quiet[devices[name].nets["top"]] = devices[name].nets["bottom"]
                    supplies.add(devices[name].nets["bottom"])

    # A device with a diffusion on a held gate has bare li strips, contacted only where its stubs leave,
    # to keep metal away from its gate pad and from its other diffusion
    for pair in pairs.values():
        for devices in pair.values():
            for device in devices.values():
                if not device.is_cap and {device.nets["d"], device.nets["s"]} & set(quiet):
                    device.bare = True

    # Generate every device cell once
    shapes = sorted({shape for copier, row, found, _ in rows for member, name, _ in found
                     for shape in shapes_of(pairs[copier][member][name], parts[copier, member, name])},
                    key=lambda shape: (shape.model, shape.w, shape.l, shape.nf))
    print(f"layout: drawing {len(shapes)} device cells in Magic")
    cells = generate(shapes, scratch)
    geometries = {shape: analyse(shape, cell) for shape, cell in cells.items()}

    # Place the rows
    placed_rows = []
    for copier, row, found, flipped in rows:
        local = {(member, name): count for (c, member, name), count in parts.items() if c == copier}
        placed_rows.append(place_row(found, pairs[copier], geometries, local, flipped, row.passages, row.rings_in))
    turned = [flipped for _, _, _, flipped in rows]
    gate_side = [row.gate_side for _, row, _, _ in rows]

    # A switch on a held gate whose body is not the held net's rail sends its body out beside its gates,
    # so that no body stub runs along the held stubs
    for index, placed in enumerate(placed_rows):
        for one in placed:
            nets = one.device.nets
            held = {nets["d"], nets["s"]} & set(quiet) if not one.device.is_cap else set()
            if gate_side[index] and held and nets["b"] not in {quiet[net] for net in held}:
                one.body_up = True

    def cap_up(index):
        return turned[index]

    # Collect pins by channel: channel i lies above row i
    channels = [Channel() for _ in range(len(placed_rows) + 1)]
    for index, pin in routed_pins(placed_rows, quiet, cap_up):
        channel = channels[index]
        channel.pins.append(pin)
        if pin.net in quiet:
            channel.shielded[pin.net] = quiet[pin.net]
        if pin.kind == "tab":
            channel.blocked.append((pin.x - STACK_M3 / 2, pin.x + STACK_M3 / 2))

    # Keep met3 in both channels beside a row of capacitors clear of their bottom plates
    for index, placed in enumerate(placed_rows):
        if any(one.device.is_cap for one in placed):
            channels[index].extra_bottom = CAP_MARGIN
            channels[index + 1].extra_top = CAP_MARGIN

    # Cells that a trunk passing each row must respect
    obstacles = [[(*one.rect(one.geometry.box)[::2], set(one.device.nets.values()), one.device.is_cap) for one in placed]
                 for placed in placed_rows]

    # Columns reach a few pitches past the cells, so that a trunk can go round a whole row
    left = min(one.rect(one.geometry.box)[0] for placed in placed_rows for one in placed) - EDGE * TRUNK_PITCH
    right = max(one.rect(one.geometry.box)[2] for placed in placed_rows for one in placed) + EDGE * TRUNK_PITCH
    columns = [snap(n * TRUNK_PITCH) for n in range(math.ceil(left / TRUNK_PITCH), math.floor(right / TRUNK_PITCH) + 1)]
    partner = partners(pairs)
    trunks, guards = place_trunks(channels, columns, set(quiet), supplies, obstacles, partner)
    for index, channel in enumerate(channels):
        assign_tracks(channel, trunks, index, columns, quiet, partner)

    # Stack rows and channels from the top down; a row lines up on the side its diffusions leave
    y = 0.0
    for index, placed in enumerate(placed_rows):
        channels[index].top = y
        y -= channels[index].height if channels[index].count or index else 0
        extents = [one.rect(one.geometry.box) for one in placed]
        height = max(y1 - y0 for _, y0, _, y1 in extents)
        for one, (_, y0, _, y1) in zip(placed, extents):
            if one.device.is_cap:
                upward = cap_up(index)
            else:
                upward = one.flipped != gate_side[index]
            one.y = snap(y - y1 if upward else y - height - y0)
        y -= height
    channels[-1].top = y

    # Draw cells and pins
    layout = gdstk.Cell(top)
    drawing = Drawing(layout)
    used, vias = {}, {}
    for placed in placed_rows:
        for one in placed:
            used[one.geometry.cell.name] = one.geometry.cell
            layout.add(one.reference())
            if not one.device.is_cap:
                draw_body(drawing, one)
    for index, pin in routed_pins(placed_rows, quiet, cap_up):
        channel = channels[index]
        draw_pin(drawing, pin, channel.y(pin), vias.setdefault((index, channel.key(pin)), []))

    # Tracks, shields and trunks
    for channel in channels:
        for key, (x0, x1) in channel.spans.items():
            y = channel.at(channel.tracks[key])
            drawing.rect(MET2, key[0], x0 - TRACK_END, y - TRACK / 2, x1 + TRACK_END, y + TRACK / 2)
        for track, net, x0, x1 in channel.shields:
            y = channel.at(track)
            drawing.rect(MET2, net, x0 - TRACK_END, y - TRACK / 2, x1 + TRACK_END, y + TRACK / 2)
    for channel in channels:
        for net, xs in channel.local.items():
            ys = channel.levels(net)
            for x in xs:
                drawing.rect(MET3, net, x - TRUNK / 2, min(ys) - 0.2, x + TRUNK / 2, max(ys) + 0.2)
                for y in ys:
                    drawing.square(VIA2, net, x, y, 0.2)
    for net, spots in trunks.items():
        for x, first, last_channel in spots:
            ys = [y for index in range(first, last_channel + 1) for y in channels[index].levels(net)]
            ys += [channels[index].at(track) for index in range(first, last_channel + 1)
                   for track, shield, _, _ in channels[index].shields if shield == net]
            drawing.rect(MET3, net, x - TRUNK / 2, min(ys) - 0.2, x + TRUNK / 2, max(ys) + 0.2)
            for y in ys:
                drawing.square(VIA2, net, x, y, 0.2)

    # Guards run the length of their held trunk and reach every shield track of their supply that they cross
    for x, first, last_channel, supply, held in guards:
        ends = channels[first].levels(held) + channels[last_channel].levels(held)
        ys = [channels[index].at(track) for index in range(first, last_channel + 1)
              for track, shield, x0, x1 in channels[index].shields if shield == supply and x0 - TRACK_END + 0.2 <= x <= x1 + TRACK_END - 0.2]
        if not ys:
            sys.exit(f"layout: the guard at x = {x} beside {held} reaches no track of {supply}")
        drawing.rect(MET3, supply, x - TRUNK / 2, min(ys + ends) - 0.2, x + TRUNK / 2, max(ys + ends) + 0.2)
        for y in ys:
            drawing.square(VIA2, supply, x, y, 0.2)

    # Label every port on its trunk, or on its track
    spare = 0
    for port in ports:
        if port in trunks:
            x, first, last_channel = trunks[port][0]
            ys = [y for index in range(first, last_channel + 1) for y in channels[index].levels(port)]
            layout.add(gdstk.Label(port, (x, snap((min(ys) + max(ys)) / 2)), layer=LABELS[MET3][0], texttype=LABELS[MET3][1]))
            continue
        found = [(channel, key) for channel in channels for key in channel.spans if key[0] == port]
        if not found:
            # A port that no device uses still gets a labelled pad, below the last channel
            print(f"layout: the port {port} reaches no device, so it gets a pad of its own")
            x = snap(left + 1.0 * spare)
            y = snap(channels[-1].top - channels[-1].height - 0.5)
            drawing.rect(MET2, port, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
            layout.add(gdstk.Label(port, (x, y), layer=LABELS[MET2][0], texttype=LABELS[MET2][1]))
            spare += 1
            continue
        channel, key = found[0]
        x0, x1 = channel.spans[key]
        y = channel.at(channel.tracks[key])
        layout.add(gdstk.Label(port, (snap((x0 + x1) / 2), y), layer=LABELS[MET2][0], texttype=LABELS[MET2][1]))

    check_symmetry(drawing.wires, pairs)
    draw_wells(layout, pairs, rows, placed_rows, channels, quiet)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(layout, *used.values())
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = layout.bounding_box()
    print(f"layout: {top} is {x1 - x0:.2f} x {y1 - y0:.2f} um, {sum(len(spots) for spots in trunks.values())} trunks, "
          f"{sum(channel.count for channel in channels)} tracks in {len(channels)} channels")
    print(f"layout: wrote {out}")


def main():
    parser = argparse.ArgumentParser(description="Draw the copier quad (or one copier) from its schematic")
    parser.add_argument("--top", default="lescad_quad", help="subcircuit to draw (default lescad_quad)")
    parser.add_argument("--out", type=Path, default=ROOT / "build/layout/lescad_quad.gds")
    args = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("layout: PDK_ROOT is not set")
    build(args.top, args.out.resolve(), args.out.resolve().parent / f"{args.top}_cells")


if __name__ == "__main__":
    main()
