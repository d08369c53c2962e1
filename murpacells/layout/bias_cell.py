# ==========================================================================
# bias_cell.py   replica bias and cascode regulator layout
# ==========================================================================

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(globals().get("root", Path(__file__).resolve().parents[2])).resolve()
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from murpacells.layout.array_params import ICQ_EMITTER      # noqa: E402

CELL      = "driver_bias"
SUBCKT    = "bias"
PORTS     = ["vcc", "iref", "vb", "vcas", "gnd"]
NORTH     = {"vb", "vcas"}

# --------------------------------------------------------------------------
# Devices of the schematic and their terminals
# --------------------------------------------------------------------------

MODELS = {
    "sg13_lv_nmos": ("nmos",     ["d", "g", "s", "b"], {"w", "l", "ng", "m"}),
    "sg13_hv_pmos": ("pmosHV",   ["d", "g", "s", "b"], {"w", "l", "ng", "m"}),
    "npn13G2":      ("npn13G2",  ["c", "b", "e", "sub"], {"Nx"}),
    "rppd":         ("rppd",     ["a", "b", "sub"], {"w", "l", "m", "b"}),
    "rhigh":        ("rhigh",    ["a", "b", "sub"], {"w", "l", "m", "b"}),
    "cap_cmim":     ("cmim",     ["top", "bot"], {"w", "l", "m"}),
}

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)

# --------------------------------------------------------------------------
# Floorplan, rows from south to north (names of the schematic)
# --------------------------------------------------------------------------

# A name ending in * takes every device of that prefix and a number, and
# Qr*+Rr* interleaves each Qr with the Rr of the same number. The MOS units
# of a group joined by commas share a gate bar, the least used in the middle.
ROWS = [
    ("mirror",     ["Mn1,Mn2", "Qk", "Rx", "R2:h", "Rfeed:h", "Rf1:h", "Rf2:h"]),
    ("turnaround", ["Mp1,Mp2"]),
    ("replica",    ["Qr*+Rr*", "Qrc", "Qf1", "Qs*", "R1a", "R1b", "Qf2"]),
]
CAPACITOR = "Cx"

# --------------------------------------------------------------------------
# Currents (mA)
# --------------------------------------------------------------------------

# Current densities of the kit's process specification, section 2.15
# Maximum Current Densities (11 years at 105 C), mA per um or per cut
J_METAL1   = 1.0
J_METAL    = 2.0            # Metal2 to Metal5
J_VIA      = 0.4            # Via1 to Via4
J_TOPVIA1  = 1.4

# Design currents of each net, with margin. vcas takes the regulator's
# shunt current at the fast 1 dB point (6.99 mA, doc/design.rst 8.1), x and
# cr the turnaround's 2.6 mA, vcc the turnaround, Rfeed and Qf2.
NET_MA = {
    "gnd": 12.0, "vcas": 7.0, "vcc": 7.0, "x": 3.3, "cr": 3.3, "vb": 2.0,
    "nd1": 0.5, "nk": 0.5, "vloc": 0.5, "s": 0.5, "vtap": 0.3,
}
NET_DEFAULT = 0.1           # bases, taps and the AC-only xc

BETA_MIN   = 20             # npn base current as a share of its emitter current
MOS_MA     = 0.5            # per MOS unit, the turnaround's 0.2 mA with margin
VCC_MAX    = 3.675          # V, the fast corner's supply
SHEET      = {"rppd": 260.0, "rhigh": 1360.0}     # ohm per square

# --------------------------------------------------------------------------
# Drawing rules (um)
# --------------------------------------------------------------------------

GRID        = 0.005
SPACE       = 0.3           # between unlike nets on Metal2 to Metal5
STUB_MIN    = 0.29          # one Via1 or Via2 cut with its enclosure
TRACK_MIN   = 0.5
SPINE_MIN   = 0.6
PAD         = 2.0           # port pad on Metal5, square at least
CUT_PITCH   = 0.48          # Via1 to Via4, 0.19 cut and 0.29 space
CUT_MARGIN  = 0.05

RING_GAP    = 0.4
RING_WIDTH  = 0.8
STRAP       = 0.8           # npn collector strap on Metal1
ESCAPE      = 0.35          # base and west collector stubs beyond the emitter
COLUMN      = 0.8           # npn emitter and collector stub columns
BASE_DROP   = 0.2           # base strip widened downwards for its Via1

MOS_GAP     = 0.6           # Activ to Activ between MOS units
STRIP_VIA   = 0.8           # Via1 landing at the top of each source or drain
BAR_GAP     = 0.18          # gate bar above the Activ
BAR_HEIGHT  = 0.5
GATE_REACH  = 0.7           # gate bar beyond the last unit for its stub
TAP_GAP     = 1.0           # NWell or substrate tap below the MOS Activ
TAP_HEIGHT  = 0.5
LATCHUP     = 20.0          # Activ of a MOS to its well or substrate tap at most,
                            # the kit's layout rules, section 7.2 Latch-up (LU.a, LU.b)
WELL_MARGIN = 0.62

RES_ESCAPE  = 0.35          # low pad's stub east of the resistor body
PAD_REACH   = 0.5           # resistor pads stretched outwards for two rows of Via1
ITEM_GAP    = 1.0
ROW_GAP     = 0.6           # row top to its channel's first track
ZONE_GAP    = 1.5           # east edge of the rows to the first spine
MIM_GAP     = 1.0           # Cx plate to the xc island on Metal5


class BiasError(ValueError):
    pass


# --------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------

@dataclass
class Device:
    name: str
    model: str
    nodes: dict
    params: dict
    line: str

    @property
    def pcell(self):
        return MODELS[self.model][0]


def value(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise BiasError(f"{where}: value {text!r} is not a number")
    number = float(match[1])
    return number * SUFFIX[match[2].lower()] if match[2] else number


def subcircuit(text, name=SUBCKT):
    """Ports and element lines of one subcircuit, continuations joined."""
    logical = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and logical:
            logical[-1] = (logical[-1][0] + " " + stripped[1:], logical[-1][1] + "\n" + raw)
        else:
            logical.append((stripped, raw))

    ports, body, inside = None, [], False
    for content, raw in logical:
        words = content.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if ports is not None:
                raise BiasError(f".subckt {name} is defined twice")
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and not content.startswith("*"):
            body.append((content, raw))
    if ports is None:
        raise BiasError(f"the netlist holds no .subckt {name}")
    if inside:
        raise BiasError(f".subckt {name} has no .ends")
    return ports, body


def read_device(content, raw):
    words = re.sub(r"\s*=\s*", "=", content).split()
    name = words[0]
    if not name.upper().startswith("X"):
        raise BiasError(f"{name}: only kit devices (X lines) are drawn, not {content!r}")
    name = name[1:]
    bare = [word for word in words[1:] if "=" not in word]
    pairs = [word for word in words[1:] if "=" in word]
    if len(bare) < 2 or words.index(bare[-1]) != len(bare):
        raise BiasError(f"X{name}: instance not understood: {content!r}")
    model = bare[-1]
    if model not in MODELS:
        raise BiasError(f"X{name}: model {model!r} is not one that the bias cell draws")
    _, terminals, needed = MODELS[model]
    if len(bare) - 1 != len(terminals):
        raise BiasError(f"X{name}: {model} takes {len(terminals)} nodes, the line has {len(bare) - 1}")
    params = {}
    for pair in pairs:
        key, _, text = pair.partition("=")
        params[key] = value(text, f"X{name} {key}")
    missing = sorted(needed - params.keys())
    if missing:
        raise BiasError(f"X{name}: {model} has no {', '.join(missing)}")
    for key in ("m", "ng", "Nx", "b"):
        if key in params and params[key] != int(params[key]):
            raise BiasError(f"X{name}: {key} = {params[key]:g} is not a whole number")
    if model in ("rppd", "rhigh", "cap_cmim") and params["m"] != 1:
        raise BiasError(f"X{name}: {model} with m = {params['m']:g}, only m = 1 is drawn")
    if model in ("rppd", "rhigh") and params["b"] != 0:
        raise BiasError(f"X{name}: {model} with b = {params['b']:g} bends, only b = 0 is drawn")
    nodes = dict(zip(terminals, (node.lower() for node in bare[:-1])))
    return Device(name, model, nodes, params, raw)


def read_bias(text, name=SUBCKT):
    ports, body = subcircuit(text, name)
    if [port.lower() for port in ports] != PORTS:
        raise BiasError(f".subckt {name} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    devices = {}
    for content, raw in body:
        device = read_device(content, raw)
        if device.name in devices:
            raise BiasError(f"X{device.name} is placed twice")
        devices[device.name] = device
    return devices


def numbered(devices, prefix):
    found = {}
    for name in devices:
        match = re.fullmatch(rf"{prefix}(\d+)", name)
        if match:
            found[int(match[1])] = name
    return [found[key] for key in sorted(found)]


def floorplan(devices):
    """Rows of placed items, each item a device name or a (Qr, Rr) pair."""
    used, rows = set(), []

    def take(name):
        if name not in devices:
            raise BiasError(f"the schematic has no X{name}, which the floorplan places")
        used.add(name)
        return name

    for row, entries in ROWS:
        items = []
        for entry in entries:
            entry, _, orient = entry.partition(":")
            if "+" in entry:
                first, second = (part.rstrip("*") for part in entry.split("+"))
                left, right = numbered(devices, first), numbered(devices, second)
                if not left:
                    raise BiasError(f"the schematic has no {first}1, which the floorplan places")
                if [name[len(first):] for name in left] != [name[len(second):] for name in right]:
                    raise BiasError(f"{first} and {second} do not pair up: {' '.join(left)} against {' '.join(right)}")
                for pair in zip(left, right):
                    items.append(("pair", tuple(take(name) for name in pair), ""))
            elif "," in entry:
                group = tuple(take(name) for name in entry.split(","))
                kinds = {devices[name].model for name in group}
                if len(kinds) != 1 or not kinds <= {"sg13_lv_nmos", "sg13_hv_pmos"}:
                    raise BiasError(f"{' and '.join(group)} must be MOS devices of one kind, not {', '.join(sorted(kinds))}")
                gates = {devices[name].nodes["g"] for name in group}
                if len(gates) != 1:
                    raise BiasError(f"{' and '.join(group)} share a gate bar, the schematic puts their gates on {', '.join(sorted(gates))}")
                items.append(("mos", group, ""))
            elif entry.endswith("*"):
                group = numbered(devices, entry[:-1])
                if not group:
                    raise BiasError(f"the schematic has no {entry[:-1]}1, which the floorplan places")
                items.extend(("single", (take(name),), orient) for name in group)
            else:
                items.append(("single", (take(entry),), orient))
        rows.append((row, items))
    take(CAPACITOR)

    extra = sorted(set(devices) - used)
    if extra:
        raise BiasError(f"the floorplan has no place for X{', X'.join(extra)}")
    return rows


def mos_units(devices, group):
    """(device, multiplier index) of a MOS group, the least used in the middle."""
    counts = {name: int(devices[name].params["m"]) for name in group}
    for name, count in counts.items():
        if count < 1:
            raise BiasError(f"X{name}: m = {count}")
    centre = min(group, key=lambda name: (counts[name], name))
    others = [(name, index) for name in group if name != centre for index in range(counts[name])]
    inner = [(centre, index) for index in range(counts[centre])]
    half = len(others) // 2
    return others[:half] + inner + others[half:]


def schematic(text, name=SUBCKT):
    """The standalone cell's netlist, the subcircuit's own lines under the cell's name."""
    read_bias(text, name)
    ports, body = subcircuit(text, name)
    lines = [f"* {CELL}: replica base bias and cascode regulator of the driver",
             f".subckt {CELL} {' '.join(PORTS)}"]
    lines += [raw for _, raw in body]
    lines += [".ends", ""]
    return "\n".join(lines)


# --------------------------------------------------------------------------
# Currents and widths
# --------------------------------------------------------------------------

def net_current(net):
    return NET_MA.get(net, NET_DEFAULT)


def resistance(device):
    params = device.params
    return SHEET[device.model] * params["l"] / params["w"]


def terminal_current(device, terminal):
    """Largest DC current (mA) that one terminal passes, bounded by both ends of its branch."""
    nodes = device.nodes
    if device.model == "npn13G2":
        emitter = min(device.params["Nx"] * ICQ_EMITTER, net_current(nodes["c"]), net_current(nodes["e"]))
        return min(net_current(nodes["b"]), emitter / BETA_MIN) if terminal == "b" else emitter
    if device.model.startswith("sg13_"):
        return 0.0 if terminal == "g" else min(MOS_MA, net_current(nodes["d"]), net_current(nodes["s"]))
    if device.model in SHEET:
        return min(net_current(nodes["a"]), net_current(nodes["b"]), 1e3 * VCC_MAX / resistance(device))
    return net_current(nodes[terminal])


def spine_width(net):
    width = width_for(net_current(net), least=SPINE_MIN)
    return max(width, PAD) if net in PORTS else width


def cuts(width, height):
    """Via1 to Via4 cuts that an overlap holds."""
    across = lambda span: max(0, math.floor((span - 2 * CUT_MARGIN + CUT_PITCH - 0.19) / CUT_PITCH + 1e-9))
    return across(width) * across(height)


def snap_up(value):
    return round(math.ceil(round(value / GRID, 6)) * GRID, 4)


def width_for(current, density=J_METAL, least=STUB_MIN):
    """Metal width that carries a current (mA) at a density (mA/um)."""
    if not current >= 0:
        raise BiasError(f"no width for a current of {current!r} mA")
    return max(least, snap_up(current / density))


def cut_width(current, height, least=STUB_MIN):
    """Width of an overlap of the given height whose cuts carry the current."""
    width = least
    while cuts(width, height) * J_VIA < current:
        width = round(width + CUT_PITCH, 4)
        if width > 100:
            raise BiasError(f"no via of height {height} um carries {current} mA")
    return width


def stub_width(current, height=TRACK_MIN):
    return max(width_for(current), cut_width(current, height))


def tap_reach(group, bottom, top):
    """Distance from the top of a MOS group's Activ to the tap below it, within LATCHUP."""
    reach = round(top - bottom + TAP_GAP, 6)
    if not reach <= LATCHUP:
        raise BiasError(f"{' and '.join(group)}: the Activ reaches {reach:.3f} um from its tap, more than {LATCHUP:g} um")
    return reach


def substrate_sources(devices, group):
    """Sources of an NMOS group on gnd, which its substrate tap joins."""
    grounded = [name for name in group if devices[name].nodes["s"] == "gnd"]
    if not grounded:
        raise BiasError(f"{' and '.join(group)}: the substrate tap joins the sources on gnd, and no source is on gnd")
    return grounded


def columns(span, column, space):
    """Count of stub columns that fit side by side in a span."""
    return max(0, math.floor((span + space) / (column + space) + 1e-9))


# --------------------------------------------------------------------------
# Layout
# --------------------------------------------------------------------------

@dataclass
class Pin:
    net: str
    x0: float
    x1: float
    y: float                # the stub starts here on Metal2
    current: float


class Router:
    """Metal2 stubs into channels of Metal3 tracks, joined by Metal4 spines."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.shapes = []                    # (layer, net, box) of the routing

    def add(self, layer, net, x0, y0, x1, y1, draw=True):
        box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        if draw:
            self.canvas.box(layer, *box)
        self.shapes.append((layer, net, box))

    def check(self):
        """Unlike nets on one routing layer must stand SPACE apart less a tolerance."""
        least = 0.21
        by_layer = {}
        for layer, net, box in self.shapes:
            by_layer.setdefault(layer, []).append((net, box))
        for layer, shapes in by_layer.items():
            shapes.sort(key=lambda entry: entry[1][0])
            for index, (net, box) in enumerate(shapes):
                for other, near in shapes[index + 1:]:
                    if near[0] >= box[2] + least:
                        break
                    if other == net:
                        continue
                    if near[1] < box[3] + least and box[1] < near[3] + least:
                        raise BiasError(f"{layer}: {net} at {box} and {other} at {near} are closer than {least} um")


def draw_bias(canvas, text, label=True):
    """Draws the bias cell from the netlist text into canvas at its origin."""
    import pya
    from murpacells.layout.draw import um

    devices = read_bias(text)
    rows = floorplan(devices)
    router = Router(canvas)
    layout = canvas.layout

    def variant(device):
        params = device.params
        kind = device.pcell
        if kind == "npn13G2":
            values = {"Nx": int(params["Nx"])}
        elif kind in ("nmos", "pmosHV"):
            values = {"w": um(params["w"] * 1e6), "l": um(params["l"] * 1e6), "ng": str(int(params["ng"]))}
        else:
            values = {"w": um(params["w"] * 1e6), "l": um(params["l"] * 1e6)}
        cell = layout.create_cell(kind, "SG13_dev", values)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {kind}")
        return cell

    def boxes(cell, layer, purpose=0, trans=None):
        region = pya.Region(cell.begin_shapes_rec(canvas.layer(layer, purpose))).merged()
        found = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
        if trans is not None:
            found = [box.transformed(trans) for box in found]
        if not found:
            raise RuntimeError(f"PCell {cell.name} draws no {layer}/{purpose}")
        return sorted(found, key=lambda box: (box.bottom, box.left))

    def extent(found):
        return sum(found[1:], found[0])

    # ----------------------------------------------------------------------
    # npn13G2 in its own ring
    # ----------------------------------------------------------------------

    def npn_plan(device):
        cell = variant(device)
        activ = extent(boxes(cell, "Activ"))
        inner = (activ.left - RING_GAP, activ.bottom - RING_GAP, activ.right + RING_GAP, activ.top + RING_GAP)
        outer = (inner[0] - RING_WIDTH, inner[1] - RING_WIDTH, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)
        return cell, inner, (outer[0] - 0.2, outer[1] - 0.2, outer[2] + 0.2, outer[3] + 0.2)

    def draw_npn(device, dx, dy):
        cell, inner, _ = npn_plan(device)
        canvas.insert(cell, dx, dy)
        base, collector = boxes(cell, "Metal1", 2)
        emitter = extent(boxes(cell, "Metal2"))
        shift = lambda x0, y0, x1, y1: (x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        nodes = device.nodes
        pins = []

        ring = shift(*inner)
        canvas.ring(*ring, RING_WIDTH)
        router.add("Metal1", "gnd", ring[0] - RING_WIDTH, ring[1] - RING_WIDTH, ring[2] + RING_WIDTH, ring[3] + RING_WIDTH, draw=False)

        # emitter and collector columns alternate over the emitter
        e_current = terminal_current(device, "e")
        c_current = terminal_current(device, "c")
        span = emitter.right - emitter.left
        count = columns(span, COLUMN, SPACE)
        kinds = ["e" if index % 2 == 0 else "c" for index in range(count)] or ["e"]
        e_columns, c_columns = kinds.count("e"), kinds.count("c") + 1
        pitch = COLUMN + SPACE
        strap_top = collector.bottom + STRAP
        canvas.box("Metal1", emitter.left - ESCAPE - COLUMN + dx, collector.bottom + dy,
                   collector.right + dx, strap_top + dy)

        def need(current, count, height=None):
            share = current / count
            if width_for(share) > COLUMN or height and cuts(COLUMN, height) * J_VIA < share:
                raise BiasError(f"X{device.name}: {count} stub columns cannot carry {current:.2f} mA")
            return share

        e_share = need(e_current, e_columns)
        c_share = need(c_current, c_columns, STRAP)
        start = emitter.left + (span - (len(kinds) * pitch - SPACE)) / 2 if len(kinds) > 1 else \
            (emitter.left + emitter.right - COLUMN) / 2
        for index, kind in enumerate(kinds):
            x0 = start + index * pitch + dx
            if kind == "e":
                router.add("Metal2", nodes["e"], x0, emitter.bottom + dy, x0 + COLUMN, emitter.top + dy, draw=False)
                pins.append(Pin(nodes["e"], x0, x0 + COLUMN, emitter.bottom + dy, e_share))
            else:
                canvas.via("Metal1", "Metal2", x0, collector.bottom + dy, x0 + COLUMN, strap_top + dy)
                pins.append(Pin(nodes["c"], x0, x0 + COLUMN, collector.bottom + dy, c_share))
        router.add("Metal2", nodes["e"], emitter.left + dx, emitter.bottom + dy, emitter.right + dx, emitter.top + dy, draw=False)

        west = emitter.left - ESCAPE - COLUMN + dx
        canvas.via("Metal1", "Metal2", west, collector.bottom + dy, west + COLUMN, strap_top + dy)
        pins.append(Pin(nodes["c"], west, west + COLUMN, collector.bottom + dy, c_share))

        east = emitter.right + ESCAPE + dx
        b_current = terminal_current(device, "b")
        b_width = max(COLUMN, stub_width(b_current, base.top - base.bottom + BASE_DROP))
        canvas.box("Metal1", base.left + dx, base.bottom - BASE_DROP + dy, east + b_width, base.top + dy)
        canvas.via("Metal1", "Metal2", east, base.bottom - BASE_DROP + dy, east + b_width, base.top + dy)
        pins.append(Pin(nodes["b"], east, east + b_width, base.bottom - BASE_DROP + dy, b_current))

        # substrate ring to gnd at the north-east corner
        corner = (ring[2], ring[3], ring[2] + RING_WIDTH, ring[3] + RING_WIDTH)
        canvas.via("Metal1", "Metal2", *corner)
        pins.append(Pin(nodes["sub"], corner[0], corner[2], corner[1], NET_DEFAULT))
        return pins

    # ----------------------------------------------------------------------
    # MOS group: units side by side under one gate bar
    # ----------------------------------------------------------------------

    def mos_plan(group, units):
        cells = [variant(devices[name]) for name, _ in units]
        activs = [extent(boxes(cell, "Activ")) for cell in cells]
        x, offsets = 0.0, []
        for activ in activs:
            offsets.append(x - activ.left)
            x += activ.width() + MOS_GAP
        right = x - MOS_GAP
        top = max(activ.top for activ in activs)
        bottom = min(activ.bottom for activ in activs)
        pmos = devices[group[0]].model == "sg13_hv_pmos"
        bar = top + BAR_GAP
        gate_right = right + GATE_REACH + STUB_MIN
        tap_reach(group, bottom, top)
        low = bottom - TAP_GAP - TAP_HEIGHT
        margin = WELL_MARGIN if pmos else 0.2
        box = (-margin, low - margin, gate_right + margin, bar + BAR_HEIGHT + margin)
        return cells, activs, offsets, (bottom, top, right, bar, gate_right, pmos), box

    def draw_mos(group, units, dx, dy):
        cells, activs, offsets, (bottom, top, right, bar, gate_right, pmos), box = mos_plan(group, units)
        pins = []
        for cell, activ, offset, (name, _) in zip(cells, activs, offsets, units):
            device = devices[name]
            x = offset + dx
            canvas.insert(cell, x, dy)
            strips = sorted(boxes(cell, "Metal1"), key=lambda strip: strip.left)
            share = terminal_current(device, "d") / max(1, len(strips) // 2)
            for index, strip in enumerate(strips):
                terminal = "s" if index % 2 == 0 else "d"
                net = device.nodes[terminal]
                centre = (strip.left + strip.right) / 2 + x
                x0, x1 = centre - STUB_MIN / 2, centre + STUB_MIN / 2
                y0 = strip.top - STRIP_VIA + dy
                canvas.via("Metal1", "Metal2", x0, y0, x1, strip.top + dy)
                pins.append(Pin(net, x0, x1, y0, share))
                if terminal == "s" and (pmos or net == "gnd"):
                    canvas.box("Metal1", strip.left + x, bottom - TAP_GAP + dy, strip.right + x, strip.bottom + dy)

            # poly fingers up to the gate bar
            for finger in boxes(cell, "GatPoly"):
                if finger.top < bar - 1e-6:
                    canvas.box("GatPoly", finger.left + x, finger.top + dy, finger.right + x, bar + dy)

        gate = devices[group[0]].nodes["g"]
        canvas.box("GatPoly", dx, bar + dy, right + dx, bar + BAR_HEIGHT + dy)
        canvas.cuts("Cont", 0.16, 0.20, dx + 0.07, bar + 0.17 + dy, right + dx - 0.07, bar + 0.33 + dy)
        canvas.box("Metal1", dx, bar + 0.07 + dy, gate_right + dx, bar + BAR_HEIGHT + dy)
        x0 = gate_right - STUB_MIN + dx
        canvas.via("Metal1", "Metal2", x0, bar + 0.07 + dy, gate_right + dx, bar + BAR_HEIGHT + dy)
        pins.append(Pin(gate, x0, gate_right + dx, bar + 0.07 + dy, NET_DEFAULT))

        # the well or substrate tap under the whole group, joined to its sources
        tap = (dx, bottom - TAP_GAP - TAP_HEIGHT + dy, right + dx, bottom - TAP_GAP + dy)
        if not pmos:
            substrate_sources(devices, group)
            canvas.tap(*tap)
        else:
            implant = [extent(boxes(cell, "pSD")) for cell in cells]
            canvas.box("pSD", implant[0].left + offsets[0] + dx, min(box.bottom for box in implant) + dy,
                       implant[-1].right + offsets[-1] + dx, max(box.top for box in implant) + dy)
            canvas.box("Activ", *tap)
            canvas.box("Metal1", *tap)
            canvas.cuts("Cont", 0.16, 0.20, tap[0] + 0.07, tap[1] + 0.07, tap[2] - 0.07, tap[3] - 0.07)
            for layer in ("NWell", "ThickGateOx"):
                number = {"NWell": (31, 0), "ThickGateOx": (44, 0)}[layer]
                canvas.top.shapes(layout.layer(*number)).insert(
                    pya.DBox(box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy))
        bulk = {devices[name].nodes["b"] for name, _ in units}
        tie = devices[group[0]].nodes["s"] if pmos else "gnd"
        if bulk != {tie}:
            raise BiasError(f"{' and '.join(group)}: the bulk is drawn on {tie}, the schematic puts it on {', '.join(sorted(bulk))}")
        return pins

    # ----------------------------------------------------------------------
    # Resistors, upright or turned east-west
    # ----------------------------------------------------------------------

    def res_plan(device, orient):
        cell = variant(device)
        rotation = 90 if orient == "h" else 0
        trans = pya.DCplxTrans(1.0, rotation, False, 0.0, 0.0)
        body = cell.dbbox().transformed(trans)
        low, high = sorted(boxes(cell, "Metal1", 0, trans), key=lambda pad: (pad.left, pad.bottom))
        if rotation == 0:
            low, high = sorted((low, high), key=lambda pad: pad.bottom)
            width = stub_width(terminal_current(device, "a"), low.height() + PAD_REACH)
            right = max(body.right, body.right + RES_ESCAPE - 0.2 + width)
            return cell, trans, low, high, width, (body.left, body.bottom - PAD_REACH, right, body.top + PAD_REACH)
        width = stub_width(terminal_current(device, "a"), low.height())
        return cell, trans, low, high, width, (min(body.left, low.left - PAD_REACH), body.bottom,
                                               max(body.right, high.right + PAD_REACH), body.top)

    def draw_res(device, orient, dx, dy):
        cell, trans, low, high, width, _ = res_plan(device, orient)
        canvas.insert(cell, dx, dy, rotation=90 if orient == "h" else 0)
        shifted = lambda box: (box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)
        a, b = shifted(low), shifted(high)
        nodes = device.nodes
        current = terminal_current(device, "a")
        if orient == "h":
            west = (a[0] - PAD_REACH, a[1], a[2], a[3])
            east = (b[0], b[1], b[2] + PAD_REACH, b[3])
            canvas.via("Metal1", "Metal2", *west)
            canvas.via("Metal1", "Metal2", *east)
            return [Pin(nodes["a"], west[0], west[0] + width, a[1], current),
                    Pin(nodes["b"], east[2] - width, east[2], b[1], current)]
        poly = extent(boxes(cell, "GatPoly"))
        east = poly.right + RES_ESCAPE + dx
        canvas.box("Metal1", a[0], a[1] - PAD_REACH, east + width, a[3])
        canvas.via("Metal1", "Metal2", east, a[1] - PAD_REACH, east + width, a[3])
        canvas.via("Metal1", "Metal2", b[0], b[1], b[2], b[3] + PAD_REACH)
        top_width = min(width, east - SPACE - b[0])
        return [Pin(nodes["a"], east, east + width, a[1] - PAD_REACH, current),
                Pin(nodes["b"], b[0], b[0] + top_width, b[1], current)]

    # ----------------------------------------------------------------------
    # Rows and their channels
    # ----------------------------------------------------------------------

    def plan(device, orient):
        if device.model == "npn13G2":
            return npn_plan(device)[-1]
        return res_plan(device, orient)[-1]

    built = []
    for row, items in rows:
        for kind, names, orient in items:
            if kind == "mos":
                units = mos_units(devices, names)
                if built and built[-1][0] == row:
                    built[-1][1].append((kind, names, orient, units))
                else:
                    built.append((row, [(kind, names, orient, units)]))
                continue
            if built and built[-1][0] == row:
                built[-1][1].append((kind, names, orient, None))
            else:
                built.append((row, [(kind, names, orient, None)]))

    y = 0.0
    bottoms = {}
    channels = []               # (row, tracks, pins by net)
    row_right = 0.0
    for row, items in built:
        x = 0.0
        placed = []
        for kind, names, orient, units in items:
            if kind == "mos":
                box = mos_plan(names, units)[-1]
                placed.append((kind, names, orient, units, box, x - box[0]))
                x += box[2] - box[0] + ITEM_GAP
            elif kind == "pair":
                for name in names:
                    box = plan(devices[name], "")
                    placed.append(("single", (name,), "", None, box, x - box[0]))
                    x += box[2] - box[0] + ITEM_GAP
            else:
                box = plan(devices[names[0]], orient)
                placed.append((kind, names, orient, None, box, x - box[0]))
                x += box[2] - box[0] + ITEM_GAP
        row_right = max(row_right, x - ITEM_GAP)
        height = max(box[3] - box[1] for *_, box, _ in placed)
        pins = []
        for kind, names, orient, units, box, dx in placed:
            dy = y - box[1]
            if kind == "mos":
                pins += draw_mos(names, units, dx, dy)
            elif devices[names[0]].model == "npn13G2":
                pins += draw_npn(devices[names[0]], dx, dy)
            else:
                pins += draw_res(devices[names[0]], orient, dx, dy)
        bottoms[row] = y
        y += height

        # the channel: one track for each net of the row
        nets = {}
        for pin in pins:
            nets.setdefault(pin.net, []).append(pin)
        track = y + ROW_GAP
        tracks = {}
        for net in sorted(nets, key=lambda name: (-sum(pin.current for pin in nets[name]), name)):
            current = min(net_current(net), sum(pin.current for pin in nets[net]))
            height_of = width_for(current, least=TRACK_MIN)
            while cuts(spine_width(net), height_of) * J_VIA < current:
                height_of = round(height_of + CUT_PITCH, 4)
            tracks[net] = (track, track + height_of, current)
            track += height_of + SPACE
        channels.append((row, tracks, nets))
        y = track - SPACE + ROW_GAP

    top_edge = y

    # ----------------------------------------------------------------------
    # Spines east of the rows, ports at the north and south ends
    # ----------------------------------------------------------------------

    spans = {}
    for _, tracks, _ in channels:
        for net, (y0, y1, _) in tracks.items():
            low, high = spans.get(net, (y0, y1))
            spans[net] = (min(low, y0), max(high, y1))
    crossing = {net for net in spans if sum(net in tracks for _, tracks, _ in channels) > 1}
    capacitor = devices[CAPACITOR]
    spined = sorted(crossing | set(PORTS) | {capacitor.nodes["top"], capacitor.nodes["bot"]},
                    key=lambda net: (net != "gnd", net != capacitor.nodes["top"], net))
    missing = [net for net in spined if net not in spans]
    if missing:
        raise BiasError(f"no device of the bias cell reaches {', '.join(missing)}")

    bottom_edge = 0.0 - PAD - SPACE
    spines, x = {}, row_right + ZONE_GAP
    for net in spined:
        width = spine_width(net)
        spines[net] = (x, x + width)
        x += width + (MIM_GAP if net == capacitor.nodes["bot"] else SPACE * 2)
    right_edge = x - SPACE * 2

    for row, tracks, nets in channels:
        for net, (y0, y1, current) in tracks.items():
            pins = nets[net]
            west = min(pin.x0 for pin in pins)
            east = spines[net][1] if net in spines else max(pin.x1 for pin in pins)
            router.add("Metal3", net, west, y0, east, y1)
            for pin in pins:
                width = max(pin.x1 - pin.x0, stub_width(pin.current, y1 - y0))
                router.add("Metal2", net, pin.x0, pin.y, pin.x0 + width, y1)
                if cuts(width, y1 - y0) * J_VIA < pin.current:
                    raise BiasError(f"{net}: Via2 at {pin.x0:.2f} cannot carry {pin.current:.2f} mA")
                canvas.via("Metal2", "Metal3", pin.x0, y0, pin.x0 + width, y1)
            if net in spines:
                x0, x1 = spines[net]
                if cuts(x1 - x0, y1 - y0) * J_VIA < current:
                    raise BiasError(f"{net}: Via3 in the {row} channel cannot carry {current:.2f} mA")
                canvas.via("Metal3", "Metal4", x0, y0, x1, y1)

    ports = {}
    for net, (x0, x1) in spines.items():
        low, high = spans[net]
        if net in PORTS:
            pad_height = PAD
            while cuts(x1 - x0, pad_height) * J_VIA < net_current(net):
                pad_height += CUT_PITCH
            if net in NORTH:
                high = top_edge + pad_height
                pad = (x0, top_edge, x1, high)
            else:
                low = bottom_edge - pad_height
                pad = (x0, low, x1, bottom_edge)
            canvas.via("Metal4", "Metal5", *pad)
            ports[net] = ("Metal5", pad)
        router.add("Metal4", net, x0, low, x1, high)

    # ----------------------------------------------------------------------
    # Cx over the turnaround, bottom plate on the gnd spine
    # ----------------------------------------------------------------------

    cell = variant(capacitor)
    plate = extent(boxes(cell, "Metal5"))
    top_plate = extent(boxes(cell, "TopMetal1"))
    gnd_x0, gnd_x1 = spines[capacitor.nodes["bot"]]
    cx = gnd_x1 - plate.right
    cy = bottoms.get(ROWS[1][0], 0.0) - plate.bottom
    canvas.insert(cell, cx, cy)
    canvas.via("Metal4", "Metal5", gnd_x0, plate.bottom + cy + 1.0, gnd_x1, plate.top + cy - 1.0)

    xc_x0, xc_x1 = spines[capacitor.nodes["top"]]
    if xc_x0 < plate.right + cx + MIM_GAP:
        raise BiasError("the xc spine lies under the Cx plate")
    island = (xc_x0, top_plate.bottom + cy, max(xc_x1, xc_x0 + PAD), top_plate.bottom + cy + PAD)
    canvas.via("Metal4", "Metal5", xc_x0, island[1], xc_x1, island[3])
    canvas.via("Metal5", "TopMetal1", *island)
    canvas.box("TopMetal1", top_plate.right + cx - 1.0, island[1], island[2], island[3])
    low, high = spans[capacitor.nodes["top"]]
    router.add("Metal4", capacitor.nodes["top"], xc_x0, min(low, island[1]), xc_x1, max(high, island[3]))
    router.add("Metal5", capacitor.nodes["bot"], plate.left + cx, plate.bottom + cy, plate.right + cx, plate.top + cy, draw=False)
    router.add("Metal5", capacitor.nodes["top"], *island, draw=False)

    router.check()

    if label:
        for net, (layer, pad) in ports.items():
            canvas.label(layer, net, *pad)

    # the widest drawn routing box of each net, where the top level names it
    nets = {}
    for layer, net, box in router.shapes:
        area = (box[2] - box[0]) * (box[3] - box[1])
        if net not in nets or area > nets[net][2]:
            nets[net] = (layer, box, area)

    extent_box = canvas.top.dbbox()
    return {"ports": ports,
            "nets": {net: (layer, box) for net, (layer, box, _) in nets.items()},
            "box": (extent_box.left, extent_box.bottom, extent_box.right, extent_box.top)}


# --------------------------------------------------------------------------
# Standalone cell
# --------------------------------------------------------------------------

def generate(root=ROOT):
    from murpacells.layout.draw import Canvas

    netlist = root / "build" / "netlists" / "driver.spice"
    if not netlist.is_file():
        raise BiasError(f"{netlist} is missing: run make driver first")
    text = netlist.read_text()
    canvas = Canvas(CELL)
    result = draw_bias(canvas, text)
    x0, y0, x1, y1 = result["box"]
    print(f"{CELL}: {x1 - x0:.2f} x {y1 - y0:.2f} um")
    for net, (layer, pad) in result["ports"].items():
        print(f"  {net:5s} {layer} ({pad[0]:.3f}, {pad[1]:.3f}) ({pad[2]:.3f}, {pad[3]:.3f})")
    canvas.save(root, schematic(text))


if __name__ == "__main__" and "root" in globals():
    generate()
