# ==========================================================================
# core.py   driver core, segmented unit cells on phase-compensated feeds
# ==========================================================================

import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(globals().get("root", ".")).resolve()
sys.path.insert(0, str(ROOT))

import pya                                                   # noqa: E402

from murpacells import extract                               # noqa: E402
from murpacells.layout import array_params                   # noqa: E402
from murpacells.layout.cell_array import (                   # noqa: E402
    COLUMN_RIM, END_SPACE, LANDING, MIM_CLEAR, OUT_LINE_Y, RISER_GAP, SHIELD_GAP, SHIELD_RIM, STACK,
    VIA_PATCH, shield)
from murpacells.layout.draw import CUTS, Canvas, snap5, um   # noqa: E402

CELL          = "driver_core"
UNIT          = array_params.UNIT
RESISTOR      = "rppd"
SPIRAL        = "inductor2"
UNIT_PORTS    = ("in", "out", "vcas", "gnd")

# --------------------------------------------------------------------------
# Floorplan constants (um)
# --------------------------------------------------------------------------

SPIRAL_GAP     = 5.0        # between the nofill markers of neighbouring spirals
MARKER_RIM     = 60.0       # nofill marker beyond the turns, both sides together
SEGMENT_SPACE  = 24.0       # least pitch beyond the unit cells of the fullest segment
RISER_LEAST    = STACK      # out riser, Metal3 to TopMetal1, square
RISER_MOST     = 3.8
SIZE_GRID      = 0.1
TOWER          = 2.0        # Rs stack to TopMetal1, height
HEAD_CLEAR     = 0.5        # Rs stack to the Rs head contacts
TAP_CLEAR      = 2.0        # Rs strap to the first landing, TopMetal1
POLY_GAP       = 0.4        # between parallel Rs units
BUS_LEAST      = 1.0        # vcas bus on Metal4
BUS_GRID       = 0.5
LABEL_LENGTH   = 2.0
TM1_SPACE      = 1.64       # TM1.b
PATH_TOLERANCE = 0.01       # spread of the unit cells' path sums

# --------------------------------------------------------------------------
# DC limits of the kit's process specification, section 2.15 Maximum
# Current Densities (11 years at 105 C)
# --------------------------------------------------------------------------

J_METAL = {                 # mA per um of width
    "Metal3":    2.0,       # JMAXM3
    "Metal4":    2.0,       # JMAXM4
    "TopMetal1": 15.0,      # JMAXM6
    "TopMetal2": array_params.J_TOPMETAL2,
}
I_CUT = {                   # mA per cut
    "Via3":    0.4,         # JMAXVIA3
    "Via4":    0.4,         # JMAXVIA4
    "TopVia1": 1.4,         # JMAXTVIA1
    "TopVia2": 10.0,        # JMAXTVIA2
}

# Q2 base current that leaves each emitter's base towards vcas: 6.53 mA over
# six Nx = 10 cells at the fast corner's input 1 dB point (doc/design.rst 8.1).
REVERSE_BASE  = 0.11        # mA per emitter


class CoreError(Exception):
    pass


# --------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------

@dataclass
class Element:
    name: str
    nodes: list
    model: str
    values: dict
    text: str               # the element's lines as written


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list


@dataclass
class Spiral:
    name: str
    w: float
    s: float
    d: float
    turns: int

    def marker(self):
        """Width of the kit's nofill marker round the spiral, um."""
        return round(self.d + 2 * self.turns * (self.w + self.s + 0.01) - 2 * self.s + MARKER_RIM, 4)


@dataclass
class Segment:
    net: str
    resistor: Element
    cells: list


@dataclass
class Core:
    input: str
    output: str
    vcas: str
    ground: str
    emitters: int           # Nx of each npn13G2 of the unit cell
    segments: list
    spirals: list

    def cells(self):
        return [cell for segment in self.segments for cell in segment.cells]


VALUE = re.compile(r"(?i)^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text, where):
    match = VALUE.match(text)
    if not match:
        raise CoreError(f"{where}: {text!r} is not a number")
    return float(match[1]) * SCALE[match[2] and match[2].lower()]


def read_netlist(text):
    """Subcircuits of a SPICE netlist by lower-case name, read by murpacells.extract."""
    try:
        lines, found = extract.read_netlist(text)
    except extract.ExtractError as error:
        raise CoreError(str(error)) from None

    circuits = {}
    for circuit in found:
        elements = []
        for element in circuit.elements:
            values = {}
            for word in element.tail:
                key, equals, value = word.partition("=")
                if not equals:
                    continue
                if not key or not value:
                    raise CoreError(f"line {element.lines.start + 1}: parameter {word!r} not understood")
                values[key.lower()] = value
            written = "\n".join(lines[index] for index in element.lines)
            elements.append(Element(element.name, element.nodes, element.model, values, written))
        circuits[circuit.name.lower()] = Subcircuit(circuit.name, circuit.ports, elements)
    return circuits


def parameter(element, key, default=None):
    if key not in element.values:
        if default is None:
            raise CoreError(f"{element.name}: {element.model} has no {key}")
        return default
    return number(element.values[key], element.name)


def read_core(text):
    """The core of the driver netlist: segments, common nets and shunt spirals."""
    circuits = read_netlist(text)
    holders = [circuit for circuit in circuits.values()
               if any(element.model.lower().startswith("hbt_cell_") for element in circuit.elements)]
    if len(holders) != 1:
        raise CoreError(f"{len(holders)} subcircuits hold hbt_cell_* unit cells, exactly one is needed")
    driver = holders[0]
    cells = [element for element in driver.elements if element.model.lower().startswith("hbt_cell_")]
    for cell in cells:
        if cell.model.lower() != UNIT:
            raise CoreError(f"{cell.name} is a {cell.model}, and the core is drawn from {UNIT} only")

    # unit cell ports and emitters
    if UNIT not in circuits:
        raise CoreError(f"the netlist holds no .subckt {UNIT}")
    unit = circuits[UNIT]
    ports = [port.lower() for port in unit.ports]
    missing = [port for port in UNIT_PORTS if port not in ports]
    if missing:
        raise CoreError(f".subckt {UNIT} has no port {', '.join(missing)}")
    for cell in cells:
        if len(cell.nodes) != len(ports):
            raise CoreError(f"{cell.name} has {len(cell.nodes)} nodes, and {UNIT} has {len(ports)} ports")
    devices = [element for element in unit.elements if element.model.lower() == "npn13g2"]
    counts = {parameter(device, "nx") for device in devices}
    if len(counts) != 1 or not float(next(iter(counts))).is_integer():
        raise CoreError(f".subckt {UNIT} has npn13G2 of Nx {sorted(counts) or 'none'}, one whole count is needed")
    emitters = int(counts.pop())

    def terminal(cell, port):
        return cell.nodes[ports.index(port)].lower()

    shared = {}
    for port in ("out", "vcas", "gnd"):
        nets = sorted({terminal(cell, port) for cell in cells})
        if len(nets) != 1:
            raise CoreError(f"the unit cells' {port} is on {len(nets)} nets ({', '.join(nets)}), one is needed")
        shared[port] = nets[0]

    # segments by input net, in instance order
    groups = {}
    for cell in cells:
        groups.setdefault(terminal(cell, "in"), []).append(cell)
    names = {cell.name for cell in cells}
    others = [element for element in driver.elements if element.name not in names]
    segments, inputs = [], set()
    for net, members in groups.items():
        if net in shared.values():
            raise CoreError(f"the input of {members[0].name} is on {net}, a net that every unit cell shares")
        touching = [element for element in others if net in (node.lower() for node in element.nodes)]
        series = [element for element in touching if element.model.lower() == RESISTOR]
        if len(series) != 1:
            raise CoreError(f"{len(series)} {RESISTOR} on the segment net {net}, one series resistor is needed")
        strays = [element.name for element in touching if element is not series[0]]
        if strays:
            raise CoreError(f"{', '.join(strays)} also on the segment net {net}, which holds only its "
                            f"{RESISTOR} and unit cells")
        resistor = series[0]
        ends = [node.lower() for node in resistor.nodes[:2]]
        if len(resistor.nodes) != 3 or net not in ends or ends[0] == ends[1]:
            raise CoreError(f"{resistor.name}: an {RESISTOR} takes two ends and a body, not {' '.join(resistor.nodes)}")
        inputs.add(ends[1 - ends.index(net)])
        for key in ("w", "l"):
            if not parameter(resistor, key) > 0:
                raise CoreError(f"{resistor.name}: {key} must be positive")
        count = parameter(resistor, "m", "1")
        if not (count >= 1 and float(count).is_integer()):
            raise CoreError(f"{resistor.name}: m = {count:g} is not a whole count")
        if parameter(resistor, "b", "0") != 0:
            raise CoreError(f"{resistor.name}: bent rppd (b > 0) is not drawn")
        segments.append(Segment(net, resistor, members))
    if len(inputs) != 1:
        raise CoreError(f"the segment resistors come from {len(inputs)} nets ({', '.join(sorted(inputs))}), "
                        "one common input is needed")
    input_net = inputs.pop()

    # shunt spirals on either feed
    spirals = []
    for element in others:
        if element.model.lower() != SPIRAL:
            continue
        ends = [node.lower() for node in element.nodes[:2]]
        if input_net not in ends and shared["out"] not in ends:
            continue
        spiral = Spiral(element.name, parameter(element, "w") * 1e6, parameter(element, "s") * 1e6,
                        parameter(element, "d") * 1e6, parameter(element, "nr_r"))
        if not spiral.turns >= 1 or not float(spiral.turns).is_integer():
            raise CoreError(f"{element.name}: nr_r = {spiral.turns:g} is not a whole count of turns")
        spiral.turns = int(spiral.turns)
        spirals.append(spiral)
    if not spirals:
        raise CoreError(f"no {SPIRAL} on {input_net} or {shared['out']}, the segment pitch follows the widest")
    return Core(input_net, shared["out"], shared["vcas"], shared["gnd"], emitters, segments, spirals)


# --------------------------------------------------------------------------
# Sizes from the netlist and the current-density limits
# --------------------------------------------------------------------------

def segment_pitch(circuit):
    """Segment pitch (um): the widest shunt spiral's marker and the gap, never less than the cells need."""
    widest = max(spiral.marker() for spiral in circuit.spirals)
    fullest = max(len(segment.cells) for segment in circuit.segments)
    return round(max(widest + SPIRAL_GAP, fullest * array_params.PITCH + SEGMENT_SPACE), 4)


def segment_centres(circuit):
    pitch = segment_pitch(circuit)
    return [index * pitch for index in range(len(circuit.segments))]


def cell_current(circuit):
    """Collector current of one unit cell at rest, mA."""
    return circuit.emitters * array_params.ICQ_EMITTER


def cut_count(lower, upper, x_side, y_side):
    """Cuts that Canvas.via places in a box of that size."""
    _, size, space, below, above = CUTS[(lower, upper)]
    margin = 2 * max(below, above)
    columns = max(0, math.floor((x_side - margin + space) / (size + space) + 1e-9))
    rows = max(0, math.floor((y_side - margin + space) / (size + space) + 1e-9))
    return columns * rows


def grid_up(value, grid=SIZE_GRID):
    return round(math.ceil(round(value / grid, 6)) * grid, 4)


def riser_side(current):
    """Side of the square Metal3 to TopMetal1 riser whose cuts carry the current (mA)."""
    if not current >= 0:
        raise CoreError(f"no riser for a current of {current!r} mA")
    levels = [("Metal3", "Metal4", "Via3"), ("Metal4", "Metal5", "Via4"), ("Metal5", "TopMetal1", "TopVia1")]
    side = RISER_LEAST
    while side <= RISER_MOST + 1e-9:
        if all(cut_count(lower, upper, side, side) * I_CUT[cut] >= current for lower, upper, cut in levels):
            return side
        side = round(side + SIZE_GRID, 4)
    raise CoreError(f"a riser of at most {RISER_MOST:g} um carries less than {current:g} mA")


def join_height(current, side):
    """Metal3 from the out plate to the riser, as tall as the current needs and never below the riser."""
    return max(side, grid_up(current / J_METAL["Metal3"]))


def pad_width(current, side, height):
    """TopMetal1 under the output feed, wide enough for TopVia2 cuts that carry the current."""
    width = side
    for _ in range(200):
        if cut_count("TopMetal1", "TopMetal2", width, height) * I_CUT["TopVia2"] >= current:
            return width
        width = round(width + SIZE_GRID, 4)
    raise CoreError(f"no TopVia2 pad in a {height:g} um feed carries {current:g} mA")


def feed_width(circuit):
    """TopMetal2 width of both feeds, for every collector current at rest."""
    total = cell_current(circuit) * len(circuit.cells())
    return max(array_params.width_for(total), LANDING)


def bus_height(circuit):
    current = REVERSE_BASE * circuit.emitters * len(circuit.cells())
    return max(BUS_LEAST, grid_up(current / J_METAL["Metal4"], BUS_GRID))


def check_paths(sums):
    """The path sums of every unit cell, refused when they spread past the tolerance."""
    if not sums:
        raise CoreError("no unit cell path to compare")
    spread = max(sums.values()) - min(sums.values())
    if spread > PATH_TOLERANCE + 1e-9:
        longest = max(sums, key=sums.get)
        shortest = min(sums, key=sums.get)
        raise CoreError(f"path sums spread {spread:.3f} um ({longest} {sums[longest]:.3f}, "
                        f"{shortest} {sums[shortest]:.3f}), at most {PATH_TOLERANCE:g} um")
    return sums


# --------------------------------------------------------------------------
# Unit cell, read back from its GDS
# --------------------------------------------------------------------------

class Unit:
    """The signed-off unit cell in the canvas' layout, and the shapes the core joins."""

    def __init__(self, canvas, path):
        self.canvas = canvas
        layout = canvas.layout
        cell = layout.cell(UNIT)
        if cell is None:
            if not path.is_file():
                raise CoreError(f"{path} is missing: build the unit cell first")
            source = pya.Layout()
            source.read(str(path))
            if source.cell(UNIT) is None:
                raise CoreError(f"{path} holds no cell {UNIT}")

            # A copy, not a read into the canvas, so that the kit's PCell
            # variants already placed keep their own cells.
            cell = layout.create_cell(UNIT)
            cell.copy_tree(source.cell(UNIT))
        self.cell = cell
        self.box = cell.dbbox()
        self.labels = {}
        for name in ("Metal1", "Metal3"):
            for shape in cell.shapes(canvas.layer(name, 25)).each():
                if shape.is_text():
                    self.labels[shape.text.string] = (shape.dtext.x, shape.dtext.y)
        missing = [port for port in UNIT_PORTS if port not in self.labels]
        if missing:
            raise CoreError(f"{UNIT} has no label {', '.join(missing)}")

    def merged(self, layer):
        return pya.Region(self.cell.begin_shapes_rec(self.canvas.layer(layer))).merged()

    def dbox(self, box):
        return box.to_dtype(self.canvas.layout.dbu)

    def polygon(self, layer, port):
        x, y = self.labels[port]
        point = pya.DBox(x - 0.001, y - 0.001, x + 0.001, y + 0.001).to_itype(self.canvas.layout.dbu)
        found = self.merged(layer).interacting(pya.Region(point))
        if found.is_empty():
            raise CoreError(f"{UNIT}: no {layer} under the {port} label")
        return self.dbox(found.bbox())

    def bottom_edge(self, layer, port):
        box = self.polygon(layer, port)
        strip = pya.DBox(box.left, box.bottom, box.right, box.bottom + 0.01).to_itype(self.canvas.layout.dbu)
        return self.dbox((self.merged(layer) & pya.Region(strip)).bbox())

    def cascode(self):
        """The Metal4 plate between the two devices, at the out label's height."""
        gnd = self.polygon("Metal4", "gnd").to_itype(self.canvas.layout.dbu)
        out = self.labels["out"][1]
        plates = [self.dbox(polygon.bbox()) for polygon in self.merged("Metal4").each()
                  if not polygon.bbox().overlaps(gnd)]
        found = [box for box in plates if box.bottom < out < box.top]
        if len(found) != 1:
            raise CoreError(f"{UNIT}: {len(found)} Metal4 plates at the cascode node's height")
        return found[0]

    def right(self, layer):
        region = self.merged(layer)
        if region.is_empty():
            raise CoreError(f"{UNIT} draws no {layer}")
        return self.dbox(region.bbox()).right


# --------------------------------------------------------------------------
# Core
# --------------------------------------------------------------------------

@dataclass
class Drawn:
    ports: dict                         # net to (layer, box)
    segments: list                      # per segment: net, centre, attach points, cells
    paths: dict                         # unit cell to (input path, output path), um
    pitch: float
    box: tuple
    feeds: dict = field(default_factory=dict)

    def shifted(self, dx, dy):
        """The same geometry with the core placed at (dx, dy)."""
        def move(box):
            return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)

        segments = [dict(segment, centre=segment["centre"] + dx, tap=segment["tap"] + dx,
                         input=(segment["input"][0] + dx, segment["input"][1] + dy),
                         output=(segment["output"][0] + dx, segment["output"][1] + dy))
                    for segment in self.segments]
        return Drawn({name: (layer, move(box)) for name, (layer, box) in self.ports.items()}, segments,
                     dict(self.paths), self.pitch, move(self.box),
                     {name: (layer, move(box)) for name, (layer, box) in self.feeds.items()})


def draw_core(canvas, circuit, root=ROOT):
    """Draw the core into canvas, segment centres at x = k * pitch, the unit cells at y = 0."""
    unit = Unit(canvas, Path(root) / "build" / "gds" / f"{UNIT}.gds")
    current = cell_current(circuit)
    width = feed_width(circuit)
    side = riser_side(current)
    join = join_height(current, side)
    pitch = segment_pitch(circuit)
    centres = segment_centres(circuit)

    in_edge = unit.bottom_edge("Metal5", "in")
    out_plate = unit.polygon("Metal3", "out")
    gnd_plate = unit.polygon("Metal3", "gnd")
    vcas_pad = unit.polygon("Metal1", "vcas")
    cascode = unit.cascode()
    out_y = unit.labels["out"][1]

    # riser west of each unit cell, clear of the TopMetal1 of the cell before
    riser_right = out_plate.left - RISER_GAP
    riser = (riser_right - side, out_y - side / 2, riser_right, out_y + side / 2)
    neighbour = unit.right("TopMetal1") - array_params.PITCH
    if riser[0] - neighbour < TM1_SPACE - 1e-9:
        raise CoreError(f"a {side:g} um riser stands {riser[0] - neighbour:.2f} um from the TopMetal1 of the "
                        f"unit cell before it, {TM1_SPACE:g} um needed")
    joined = (riser[0], out_y - join / 2, out_plate.left + 0.5, out_y + join / 2)
    column = (riser[0] - COLUMN_RIM, riser[2] + COLUMN_RIM)
    middle = (column[0] + unit.box.right) / 2

    # ----------------------------------------------------------------------
    # Rows, south to north: input feed, Rs, segment lines, cells, output feed
    # ----------------------------------------------------------------------

    out_line = (OUT_LINE_Y, OUT_LINE_Y + width)
    out_band = (out_line[0] - SHIELD_RIM, out_line[1] + SHIELD_RIM)
    seg_top = in_edge.bottom - MIM_CLEAR
    seg_line = (seg_top - LANDING, seg_top)
    seg_band = (seg_line[0] - SHIELD_RIM, seg_line[1] + SHIELD_RIM)
    upper_stack = (seg_band[0] - SHIELD_GAP - TOWER, seg_band[0] - SHIELD_GAP)
    pad = pad_width(current, side, width)

    # ----------------------------------------------------------------------
    # Segments
    # ----------------------------------------------------------------------

    plans = []
    for segment, centre in zip(circuit.segments, centres):
        resistor = segment.resistor
        values = {key: um(round(parameter(resistor, key) * 1e6, 4)) for key in ("w", "l")}
        count = int(parameter(resistor, "m", "1"))
        variant = canvas.layout.create_cell(RESISTOR, "SG13_dev", values)
        if variant is None:
            raise CoreError(f"the kit has no PCell {RESISTOR}")
        dbu = canvas.layout.dbu
        heads = sorted((polygon.bbox().to_dtype(dbu) for polygon in
                        pya.Region(variant.begin_shapes_rec(canvas.layer("Metal1"))).merged().each()),
                       key=lambda box: box.bottom)
        poly = pya.Region(variant.begin_shapes_rec(canvas.layer("GatPoly"))).bbox().to_dtype(dbu)
        implants = {layer: pya.Region(variant.begin_shapes_rec(canvas.layer(layer))).bbox().to_dtype(dbu)
                    for layer in ("pSD", "EXTBlock")}
        if len(heads) != 2:
            raise CoreError(f"{RESISTOR} PCell draws {len(heads)} Metal1 heads, two are needed")
        lower_head, upper_head = heads
        step = round(poly.width() + POLY_GAP, 3)

        n = len(segment.cells)
        origins = [snap5(centre - middle + (index - (n - 1) / 2) * array_params.PITCH) for index in range(n)]
        landings = [(dx + in_edge.left + 0.5, seg_line[0], dx + in_edge.right - 0.5, seg_line[1]) for dx in origins]

        # Rs taps its segment line west of every landing, so that a cell's
        # input path grows by exactly what its output path loses.
        block_right = landings[0][0] - TAP_CLEAR
        x = snap5(block_right - upper_head.right - (count - 1) * step)
        block = (x + lower_head.left, x + (count - 1) * step + lower_head.right)
        y = snap5(upper_stack[0] - HEAD_CLEAR - upper_head.top)
        lower_stack = (y + lower_head.bottom - HEAD_CLEAR - TOWER, y + lower_head.bottom - HEAD_CLEAR)
        plans.append({"segment": segment, "centre": centre, "origins": origins, "landings": landings,
                      "values": values, "count": count, "step": step, "x": x, "y": y, "block": block,
                      "heads": heads, "implants": implants, "lower_stack": lower_stack})

    in_band_top = min(plan["lower_stack"][0] for plan in plans) - SHIELD_GAP
    in_line = (in_band_top - SHIELD_RIM - width, in_band_top - SHIELD_RIM)
    in_band = (in_line[0] - SHIELD_RIM, in_band_top)

    first, last = plans[0], plans[-1]
    west = snap5(min(first["block"][0], first["origins"][0] + column[0]) - END_SPACE - STACK)
    east = snap5(max(last["origins"][-1] + array_params.PITCH + column[1], last["centre"] + width) + END_SPACE)
    in_east = max(last["block"][1], last["centre"] + width / 2)
    out_west = min(first["origins"][0] + riser[0], first["centre"] - width / 2)
    between = (in_band[1] + VIA_PATCH, out_band[0] - VIA_PATCH)

    # segments must stand apart by the pitch
    for left, right in zip(plans, plans[1:]):
        reach = left["origins"][-1] + array_params.PITCH + column[1]
        start = min(right["block"][0], right["origins"][0] + column[0])
        if start - reach < END_SPACE:
            raise CoreError(f"segments {left['segment'].net} and {right['segment'].net} overlap at a "
                            f"{pitch:g} um pitch")

    in_y = sum(in_line) / 2
    seg_y = sum(seg_line) / 2
    out_line_y = sum(out_line) / 2
    paths, segments = {}, []
    for plan in plans:
        segment, x, y = plan["segment"], plan["x"], plan["y"]
        lower_head, upper_head = plan["heads"]
        left, right = plan["block"]
        lower_stack = plan["lower_stack"]
        tap = (left + right) / 2

        # ------------------------------------------------------------------
        # Rs: units in parallel, each head to its feed through TopMetal1
        # ------------------------------------------------------------------

        for index in range(plan["count"]):
            canvas.pcell(RESISTOR, plan["values"], x=x + index * plan["step"], y=y)

        # pSD and EXTBlock run through parallel units, where the gaps between
        # the units would leave notches in both
        across = (plan["count"] - 1) * plan["step"]
        for layer, implant in plan["implants"].items():
            canvas.box(layer, x + implant.left, y + implant.bottom, x + across + implant.right, y + implant.top)
        canvas.box("Metal1", left, lower_stack[0], right, y + lower_head.top)
        canvas.box("Metal1", left, y + upper_head.bottom, right, upper_stack[1])
        for stack in (lower_stack, upper_stack):
            canvas.stack("Metal1", "Metal5", left, stack[0], right, stack[1])
            canvas.via("Metal5", "TopMetal1", left, stack[0], right, stack[1])
        canvas.box("TopMetal1", left, in_line[0], right, lower_stack[1])
        canvas.via("TopMetal1", "TopMetal2", left, in_line[0], right, in_line[1])
        canvas.box("TopMetal1", left, upper_stack[0], right, seg_line[1])
        canvas.via("TopMetal1", "TopMetal2", left, seg_line[0], right, seg_line[1])

        # segment line over its shield
        seg_east = plan["landings"][-1][2]
        canvas.box("TopMetal2", left, seg_line[0], seg_east, seg_line[1])
        shield(canvas, left - SHIELD_RIM, seg_band[0], seg_east + SHIELD_RIM, seg_band[1])
        canvas.text("TopMetal2", segment.net, tap, seg_y)

        # ------------------------------------------------------------------
        # Unit cells and their joins
        # ------------------------------------------------------------------

        for cell, dx, landing in zip(segment.cells, plan["origins"], plan["landings"]):
            canvas.top.insert(pya.DCellInstArray(unit.cell.cell_index(), pya.DTrans(pya.DVector(dx, 0))))

            # in: Metal5 down from the Cs plate, landing on the segment line
            canvas.box("Metal5", landing[0], landing[1], landing[2], in_edge.bottom + 0.5)
            canvas.via("Metal5", "TopMetal1", *landing)
            canvas.via("TopMetal1", "TopMetal2", *landing)

            # The out strap runs north on TopMetal1 and meets the feed through
            # TopVia2, so no TopMetal2 stands where the shield's Metal3 is
            # broken round the riser.
            shifted = (dx + riser[0], riser[1], dx + riser[2], riser[3])
            canvas.box("Metal3", dx + joined[0], joined[1], dx + joined[2], joined[3])
            canvas.stack("Metal3", "Metal5", *shifted)
            canvas.via("Metal5", "TopMetal1", *shifted)
            canvas.box("TopMetal1", shifted[0], shifted[1], shifted[2], out_line[1])
            canvas.via("TopMetal1", "TopMetal2", shifted[0], out_line[0], shifted[0] + pad, out_line[1])

            # cascode node named for the benches' probes, as the schematic's x1/c1
            canvas.text("Metal4", f"{cell.name.lower()}_c1", dx + cascode.center().x, cascode.center().y)

            # vcas: pad to the Metal4 bus
            canvas.stack("Metal1", "Metal4", dx + vcas_pad.left, vcas_pad.bottom, dx + vcas_pad.right, vcas_pad.top)

            # shield column round the riser: Metal3 broken round the join
            x0, x1 = dx + column[0], dx + column[1]
            low, high = joined[1] - SHIELD_GAP, joined[3] + SHIELD_GAP
            shield(canvas, x0, seg_band[0], x1, low, span=(seg_band[1] + VIA_PATCH, low))
            shield(canvas, x0, high, x1, out_band[1], span=(high, between[1]))
            shield(canvas, x0, low, x1, high, layers=("Metal1", "Metal2"))

            # path sums along the line centres
            riser_x = (shifted[0] + shifted[2]) / 2
            entry = (tap - west) + (seg_y - in_y) + abs((landing[0] + landing[2]) / 2 - tap) + (in_edge.bottom - seg_y)
            exit_ = abs(dx + out_plate.left - riser_x) + (out_line_y - out_y) + (east - riser_x)
            paths[cell.name] = (round(entry, 4), round(exit_, 4))

        # closing column east of the segment
        x0 = plan["origins"][-1] + array_params.PITCH + column[0]
        shield(canvas, x0, in_band[0], x0 + column[1] - column[0], out_band[1], span=between)

        segments.append({"net": segment.net, "resistor": segment.resistor.name, "centre": plan["centre"],
                         "input": (plan["centre"], in_y), "output": (plan["centre"], out_line_y),
                         "tap": tap, "cells": [cell.name for cell in segment.cells]})

    check_paths({name: entry + exit_ for name, (entry, exit_) in paths.items()})

    # ----------------------------------------------------------------------
    # Feeds over their shields, ground strip, vcas bus
    # ----------------------------------------------------------------------

    canvas.box("TopMetal2", west, in_line[0], in_east, in_line[1])
    canvas.box("TopMetal2", out_west, out_line[0], east, out_line[1])
    shield(canvas, west - SHIELD_RIM, in_band[0], east + SHIELD_RIM, in_band[1])
    shield(canvas, west - SHIELD_RIM, out_band[0], east + SHIELD_RIM, out_band[1])
    shield(canvas, west - SHIELD_RIM, in_band[0], west + STACK, out_band[1], span=between)

    for layer in ("Metal3", "Metal4"):
        canvas.box(layer, west - SHIELD_RIM, gnd_plate.bottom, east + SHIELD_RIM, gnd_plate.top)

    bus = (west, vcas_pad.bottom, last["origins"][-1] + vcas_pad.right, vcas_pad.bottom + bus_height(circuit))
    canvas.box("Metal4", *bus)

    ports = {
        circuit.input:  ("TopMetal2", (west, in_line[0], west + width, in_line[1])),
        circuit.output: ("TopMetal2", (east - width, out_line[0], east, out_line[1])),
        circuit.vcas:   ("Metal4", (bus[0], bus[1], bus[0] + LABEL_LENGTH, bus[3])),
        circuit.ground: ("Metal3", (west - SHIELD_RIM, in_band[0], west + STACK, in_band[0] + 1.0)),
    }
    feeds = {
        "input":  ("TopMetal2", (west, in_line[0], in_east, in_line[1])),
        "output": ("TopMetal2", (out_west, out_line[0], east, out_line[1])),
        "vcas":   ("Metal4", bus),
        "gnd":    ("Metal3", (west - SHIELD_RIM, gnd_plate.bottom, east + SHIELD_RIM, gnd_plate.top)),
    }
    extent = canvas.top.dbbox()
    return Drawn(ports, segments, paths, pitch, (extent.left, extent.bottom, extent.right, extent.top), feeds)


# --------------------------------------------------------------------------
# Standalone cell
# --------------------------------------------------------------------------

def schematic(circuit, unit_netlist):
    """driver_core: the driver's own Rs and unit cell lines, with the unit cell's subcircuit."""
    if not re.search(rf"(?im)^\.subckt\s+{UNIT}\s", unit_netlist):
        raise CoreError(f"the unit cell netlist holds no .subckt {UNIT}")
    ports = " ".join([circuit.input, circuit.output, circuit.vcas, circuit.ground])
    lines = [unit_netlist.rstrip(), "",
             f"* {CELL}: {len(circuit.cells())} x {UNIT} in {len(circuit.segments)} segments",
             f".subckt {CELL} {ports}"]
    for segment in circuit.segments:
        lines.append(segment.resistor.text)
        lines += [cell.text for cell in segment.cells]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def generate(root=ROOT):
    netlist = root / "build" / "netlists" / "driver.spice"
    unit_netlist = root / "build" / "netlists" / f"{UNIT}.spice"
    for path in (netlist, unit_netlist):
        if not path.is_file():
            raise CoreError(f"{path} is missing: run make driver first")
    circuit = read_core(netlist.read_text())
    canvas = Canvas(CELL)
    drawn = draw_core(canvas, circuit, root)
    for name, (layer, box) in drawn.ports.items():
        canvas.label(layer, name, *box)
    canvas.save(root, schematic(circuit, unit_netlist.read_text()))

    box = drawn.box
    print(f"{CELL}: {box[2] - box[0]:.2f} x {box[3] - box[1]:.2f} um, segment pitch {drawn.pitch:g} um")
    for name, (layer, port) in drawn.ports.items():
        print(f"{CELL}: port {name} on {layer} at ({port[0]:g}, {port[1]:g}; {port[2]:g}, {port[3]:g})")
    for segment in drawn.segments:
        print(f"{CELL}: {segment['net']} centre x = {segment['centre']:g} um, cells {' '.join(segment['cells'])}")
    for name, (entry, exit_) in drawn.paths.items():
        print(f"{CELL}: {name} path {entry:.3f} + {exit_:.3f} = {entry + exit_:.3f} um")


if __name__ == "__main__":
    generate()
