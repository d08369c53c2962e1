# ==========================================================================
# driver.py   driver stage drawn from its schematic
# ==========================================================================

import sys
from pathlib import Path

ROOT = Path(globals().get("root", ".")).resolve()
sys.path.insert(0, str(ROOT))

import pya                                                      # noqa: E402

from murpacells.layout import bias_cell, core, driver_plan      # noqa: E402
from murpacells.layout.bypass import draw_cmim_array, draw_damped_bypass, draw_damped_pair  # noqa: E402
from murpacells.layout.cell_array import PATCH_PITCH, VIA_PATCH, shield  # noqa: E402
from murpacells.layout.draw import Canvas, um                   # noqa: E402

CELL = "driver"

# --------------------------------------------------------------------------
# Floorplan constants (um)
# --------------------------------------------------------------------------

FEED_RUN      = 20.0        # spiral pin to the bus it crosses
BUS_GAP       = 4.0         # core edge to the vcc and vb buses
VCC_BUS       = 10.0        # TopMetal1, 150 mA at 15 mA/um
VB_BUS        = 4.0         # TopMetal1
RF_LINE       = 10.0        # rf_in, rf_out and their extensions, TopMetal2
SHIELD_RIM    = 1.0
MARKER_GAP    = driver_plan.MARKER_GAP
CAP_GAP       = 6.0         # cap plates to their landings
LANDING       = 6.0         # TopMetal1 island between a Metal5 plate and TopMetal2
RISER         = 4.0         # Metal5 risers of vb and vcas
TRUNK         = 10.0        # vcc trunk, TopMetal1
EDGE          = 10.0        # block edge beyond the outermost drawing
PORT          = 10.0        # port label length along its line
TAP           = 2.0         # substrate tap strip in each shield plate
ROW_GAP       = 20.0        # Lin markers to the bias row
RAIL          = 3.0         # risers and trunks to the edge of their gap between markers
GND_TRUNK     = 16.0        # Metal1 to Metal5, 144 mA at 9 mA/um
GND_DROP      = 2.0         # bias gnd pad to its Metal4 run
CHANNEL       = 6.0         # south row channels and their spacing
CHANNEL_WIDTH = 4.0
CELL_GAP      = 12.0        # between cells of the south row, with a node's column


# --------------------------------------------------------------------------
# Supply current in saturation and the limits that size its feeds
# --------------------------------------------------------------------------

# The efficiency bench's last level at fast (head-run at 610b08c) sags the
# on-chip vcc by 7.18 mV over the bond wire's 0.1 ohm, 72 mA above the
# 51.5 mA at rest, so the cells draw about 2.1 mA per emitter in saturation.
DRIVE_EMITTER = 2.1         # mA
J_TOPMETAL1   = 15.0        # mA/um, JMAXM6 of the process specification, section 2.15
J_SHIELD      = 9.0         # mA/um over Metal1 (1) and Metal2 to Metal5 (2 each)


class DriverError(Exception):
    pass


# --------------------------------------------------------------------------
# Drawing helpers
# --------------------------------------------------------------------------

def tapped_shield(canvas, x0, y0, x1, y1):
    """Metal1 to Metal3 shield with a substrate tap along its south edge, so it sits on gnd."""
    shield(canvas, x0, y0, x1, y1)
    if x1 - x0 >= TAP + 1.0 and y1 - y0 >= 3 * TAP:
        canvas.tap(x0 + 0.5, y0 + 0.5, x1 - 0.5, y0 + 0.5 + TAP)


def ground_trunk(canvas, x0, y0, x1, y1, upper_end, keep_out=()):
    """
    Metal1 to Metal5 trunk on gnd, Metal4 and Metal5 stopping at upper_end,
    below the core. Its via patches skip the y spans in keep_out, where other
    via arrays land on it.
    """
    tapped_shield(canvas, x0, y0, x1, y1)
    for layer in ("Metal4", "Metal5"):
        canvas.box(layer, x0, y0, x1, upper_end)
    y = y0 + PATCH_PITCH / 2
    while y + VIA_PATCH < upper_end:
        clear = all(y + VIA_PATCH + 1.0 < low or y - 1.0 > high for low, high in keep_out)
        if clear:
            for lower, upper in (("Metal3", "Metal4"), ("Metal4", "Metal5")):
                canvas.via(lower, upper, x0 + 1.0, y, x1 - 1.0, y + VIA_PATCH)
        y += PATCH_PITCH


def line(canvas, x0, y0, x1, y1, tap=True):
    """TopMetal2 line over its tapped shield."""
    canvas.box("TopMetal2", x0, y0, x1, y1)
    draw = tapped_shield if tap else shield
    draw(canvas, min(x0, x1) - SHIELD_RIM, min(y0, y1) - SHIELD_RIM, max(x0, x1) + SHIELD_RIM, max(y0, y1) + SHIELD_RIM)


def to_ground(canvas, x0, y0, x1, y1):
    """A TopMetal2 end dropped to the shield's Metal3."""
    canvas.stack("Metal3", "Metal5", x0, y0, x1, y1)
    canvas.via("Metal5", "TopMetal1", x0, y0, x1, y1)
    canvas.via("TopMetal1", "TopMetal2", x0, y0, x1, y1)


def node_exit(canvas, node, extent, top, metal):
    """
    A bypass node pad (Metal2) brought west out of its cell on Metal3, then
    stacked to metal and run north to top, clear of the cell's own straps.
    Returns the column's box on metal.
    """
    column = (extent[0] - CELL_GAP / 2 - RISER / 2, node[1], extent[0] - CELL_GAP / 2 + RISER / 2, top)
    low = (column[0], node[1], column[2], max(node[3], node[1] + RISER))
    canvas.via("Metal2", "Metal3", *node)
    canvas.box("Metal3", low[0], node[1], node[2], node[3])
    canvas.box("Metal3", *low)
    canvas.stack("Metal3", metal, *low)
    canvas.box(metal, *column)
    return column


def port_stack(canvas, x, y, ground=False, reach=None):
    """
    A TopMetal2 port pad PORT square at the south edge, over its own shield.
    Its stack starts on Metal5 (a signal's riser), on the shield (gnd), or on
    TopMetal1 (reach, the vcc run it overlaps).
    """
    box = (x - PORT / 2, y, x + PORT / 2, y + PORT)
    canvas.box("TopMetal2", *box)
    if ground:
        to_ground(canvas, *box)
    elif reach is not None:
        canvas.box("TopMetal1", box[0], box[1], box[2], reach[3])
        canvas.via("TopMetal1", "TopMetal2", *box)
    else:
        canvas.via("Metal5", "TopMetal1", *box)
        canvas.via("TopMetal1", "TopMetal2", *box)
    if not ground:
        tapped_shield(canvas, box[0] - SHIELD_RIM, box[1] - SHIELD_RIM, box[2] + SHIELD_RIM, box[3] + SHIELD_RIM)
    return box


def bypasses(devices, nets):
    """Per net, its damped_bypass instances (device,) and rppd to cap_cmim pairs (resistor, capacitor)."""
    found = {net: [] for net in nets}
    for device in devices.values():
        if device.model.startswith("damped_bypass_") and device.nodes[0] in found:
            found[device.nodes[0]].append((device,))
        elif device.model == "rppd" and device.nodes[0] in found:
            cold = device.nodes[1]
            caps = [other for other in devices.values()
                    if other.model == "cap_cmim" and other.nodes[0] == cold and other.nodes[1] == "gnd"]
            if len(caps) == 1:
                found[device.nodes[0]].append((device, caps[0]))
    for net, items in found.items():
        if not items:
            raise DriverError(f"no bypass on {net} in the schematic")
    return found


class PlacedSpiral:
    """An inductor2 PCell placed with its pins facing the line it serves."""

    def __init__(self, canvas, spiral, x, y, facing):
        rotation = 0 if facing == "south" else 180
        self.placed = canvas.pcell("inductor2", {"w": um(spiral.w), "s": um(spiral.s), "d": um(spiral.d),
                                                 "nr_r": spiral.nr}, x=x, y=y, rotation=rotation)
        self.spiral, self.facing = spiral, facing
        self.marker = self.placed.box("IND")
        texts = {}
        cell = self.placed.cell
        for shape in cell.shapes(canvas.layout.layer(27, 25)).each():
            if shape.is_text():
                texts[shape.text_string.lower()] = self.placed.trans * pya.DPoint(shape.dtext.x, shape.dtext.y)
        pins = self.placed.boxes("TopMetal2", 2)
        self.pins = {}
        for name, point in texts.items():
            for pin in pins:
                if pin.left - 0.01 <= point.x <= pin.right + 0.01:
                    self.pins[name] = pin
        if set(self.pins) != {"la", "lb"}:
            raise DriverError(f"{spiral.name}: pins la and lb not found on the PCell")

    def net(self, pin):
        return self.spiral.la if pin == "la" else self.spiral.lb


def single_instance(devices, model):
    found = [device for device in devices.values() if device.model == model]
    if len(found) != 1:
        raise DriverError(f"{len(found)} instances of {model} in the schematic, one is needed")
    return found[0]


def shifted(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def single(found, what):
    if len(found) != 1:
        raise DriverError(f"{len(found)} {what} spirals in the schematic, one is needed")
    return found[0]


def devices_between(devices, model, first, second):
    """The one device of a model from first to second, in that terminal order."""
    found = [device for device in devices.values() if device.model == model and device.nodes[:2] == [first, second]]
    if len(found) != 1:
        raise DriverError(f"{len(found)} {model} from {first} to {second} in the schematic, one is needed")
    return found[0]


def cmim_values(device):
    values = device.values
    return {"w": round(values["w"] * 1e6, 4), "l": round(values["l"] * 1e6, 4), "m": int(values.get("m", 1))}


def rppd_values(device):
    values = device.values
    return {"w": round(values["w"] * 1e6, 4), "l": round(values["l"] * 1e6, 4), "m": int(values.get("m", 1)), "n": 1}


def spiral_feeds(canvas, item, line_net, line_span, facing):
    """
    A shunt spiral's strips: the pin on line_net reaches the line (y span
    line_span), the other drops to the shield as gnd a strip's length away.
    """
    for pin_name, pin in item.pins.items():
        if facing == "north":
            reach = line_span[1] if item.net(pin_name) == line_net else pin.top + FEED_RUN / 2
            canvas.box("TopMetal2", pin.left, pin.bottom, pin.right, reach)
            if item.net(pin_name) != line_net:
                to_ground(canvas, pin.left, reach - pin.width(), pin.right, reach)
        else:
            reach = line_span[0] if item.net(pin_name) == line_net else pin.bottom - FEED_RUN / 2
            canvas.box("TopMetal2", pin.left, reach, pin.right, pin.top)
            if item.net(pin_name) != line_net:
                to_ground(canvas, pin.left, reach, pin.right, reach + pin.width())
    left = min(pin.left for pin in item.pins.values()) - SHIELD_RIM
    right = max(pin.right for pin in item.pins.values()) + SHIELD_RIM
    if facing == "north":
        tapped_shield(canvas, left, item.marker.top + 0.5, right, line_span[0] + 1.0)
    else:
        tapped_shield(canvas, left, line_span[1] - 1.0, right, item.marker.bottom - 0.5)


# --------------------------------------------------------------------------
# Rows of shunt spirals
# --------------------------------------------------------------------------

def shunt_row(canvas, row, segments, pitch, line_box, bus_box, side, feed_net):
    """
    Each segment's spiral beside it, pins towards the core: the pin on
    feed_net crosses the bus to the core's feed, the other drops onto the bus.
    Spirals past the last segment continue at the pitch, and the feed is
    drawn on to reach them.
    """
    placed = []
    for index, spiral in enumerate(row):
        x = segments[index]["centre"] if index < len(segments) else segments[0]["centre"] + index * pitch
        if side == "north":
            item = PlacedSpiral(canvas, spiral, x, bus_box[3] + FEED_RUN, "south")
        else:
            item = PlacedSpiral(canvas, spiral, x, bus_box[1] - FEED_RUN, "north")
        placed.append(item)

        for pin_name, pin in item.pins.items():
            to_feed = item.net(pin_name) == feed_net
            if side == "north":
                reach = line_box[1] if to_feed else bus_box[1]
                canvas.box("TopMetal2", pin.left, reach, pin.right, pin.top)
            else:
                reach = line_box[3] if to_feed else bus_box[3]
                canvas.box("TopMetal2", pin.left, pin.bottom, pin.right, reach)
            if not to_feed:
                canvas.via("TopMetal1", "TopMetal2", pin.left, bus_box[1], pin.right, bus_box[3])

        left = min(pin.left for pin in item.pins.values()) - SHIELD_RIM
        right = max(pin.right for pin in item.pins.values()) + SHIELD_RIM
        if side == "north":
            tapped_shield(canvas, left, line_box[3], right, item.marker.bottom - 0.5)
        else:
            tapped_shield(canvas, left, item.marker.top + 0.5, right, line_box[1])

    reach = max(pin.right for item in placed for pin in item.pins.values())
    if reach > line_box[2]:
        line(canvas, line_box[2] - 1.0, line_box[1], reach, line_box[3], tap=False)
    return placed


# --------------------------------------------------------------------------
# Driver
# --------------------------------------------------------------------------

def generate(root=ROOT, cell=CELL):
    netlist = root / "build" / "netlists" / f"{cell}.spice"
    if not netlist.is_file():
        raise DriverError(f"{netlist} is missing: run make driver first")
    text = netlist.read_text()
    devices = driver_plan.read_driver(netlist, cell)
    circuit = core.read_core(text)

    canvas = Canvas(cell)

    # ----------------------------------------------------------------------
    # Core at the origin
    # ----------------------------------------------------------------------

    core_canvas = canvas.child(core.CELL)
    drawn = core.draw_core(core_canvas, circuit, root)
    canvas.place(core_canvas)
    in_feed = drawn.feeds["input"][1]
    out_feed = drawn.feeds["output"][1]
    box = drawn.box
    segments = drawn.segments

    # ----------------------------------------------------------------------
    # Buses and shunt spirals
    # ----------------------------------------------------------------------

    lins = driver_plan.shunts(devices, circuit.input, "vb")
    louts = driver_plan.shunts(devices, circuit.output, "vcc")
    if not segments or len(lins) < len(segments) or len(louts) < len(segments):
        raise DriverError(f"{len(lins)} input and {len(louts)} output shunt spirals for {len(segments)} segments")

    vcc_bus = [box[0], box[3] + BUS_GAP, box[2], box[3] + BUS_GAP + VCC_BUS]
    vb_bus = [box[0], box[1] - BUS_GAP - VB_BUS, box[2], box[1] - BUS_GAP]

    louts_placed = shunt_row(canvas, louts, segments, drawn.pitch, out_feed, vcc_bus, "north", circuit.output)
    lins_placed = shunt_row(canvas, lins, segments, drawn.pitch, in_feed, vb_bus, "south", circuit.input)
    out_end = max(out_feed[2], max(pin.right for item in louts_placed for pin in item.pins.values()))

    for bus, placed in ((vcc_bus, louts_placed), (vb_bus, lins_placed)):
        xs = [edge for item in placed for pin in item.pins.values() for edge in (pin.left, pin.right)]
        bus[0], bus[2] = min(bus[0], min(xs)), max(bus[2], max(xs))
    canvas.box("TopMetal1", *vcc_bus)
    canvas.box("TopMetal1", *vb_bus)

    # ----------------------------------------------------------------------
    # Input match, west: rf_in line, Li shunt, Ci in series to core_in
    # ----------------------------------------------------------------------

    rf_y = (in_feed[1] + in_feed[3]) / 2
    width_in = in_feed[3] - in_feed[1]
    li = single(driver_plan.shunts(devices, "rf_in", "gnd"), "rf_in shunt")
    ci = devices_between(devices, "cap_cmim", "rf_in", circuit.input)

    # Li beside Lin1, pins up to the rf_in line
    li_x = lins_placed[0].marker.left - MARKER_GAP - li.marker / 2
    li_placed = PlacedSpiral(canvas, li, li_x, vb_bus[1] - FEED_RUN, "north")
    rf_in_line = (rf_y - RF_LINE / 2, rf_y + RF_LINE / 2)

    # Ci: top plate on rf_in, bottom plate by a Metal5 tongue and a landing to core_in
    ci_canvas = canvas.child(f"cmim_{ci.name.lower()}")
    plates = draw_cmim_array(ci_canvas, cmim_values(ci))
    bottom, top = plates["bottom"], plates["top"]
    landing_right = in_feed[0] - FEED_RUN
    ci_x = landing_right - LANDING - CAP_GAP - bottom[2]
    ci_y = rf_y - (bottom[1] + bottom[3]) / 2
    canvas.place(ci_canvas, ci_x, ci_y)
    bottom = shifted(bottom, ci_x, ci_y)
    top = shifted(top, ci_x, ci_y)
    landing = (landing_right - LANDING, rf_y - LANDING / 2, landing_right, rf_y + LANDING / 2)
    canvas.box("Metal5", bottom[2] - 1.0, landing[1], landing[2], landing[3])
    canvas.via("Metal5", "TopMetal1", *landing)
    canvas.via("TopMetal1", "TopMetal2", *landing)
    line(canvas, landing[0], rf_y - width_in / 2, in_feed[0] + 1.0, rf_y + width_in / 2)

    # rf_in reaches the top plate from the west edge, drawn last
    rf_in_contact = (top[0] + 1.0, top[1] + 1.0, top[2] - 1.0, top[3] - 1.0)
    canvas.via("TopMetal1", "TopMetal2", *rf_in_contact)
    ports = {}
    spiral_feeds(canvas, li_placed, "rf_in", rf_in_line, "north")

    # ----------------------------------------------------------------------
    # Output match, east: Co in series from core_out, Lo shunt, rf_out line
    # ----------------------------------------------------------------------

    out_y = (out_feed[1] + out_feed[3]) / 2
    width_out = out_feed[3] - out_feed[1]
    lo = single(driver_plan.shunts(devices, "rf_out", "gnd"), "rf_out shunt")
    co = devices_between(devices, "cap_cmim", circuit.output, "rf_out")

    co_canvas = canvas.child(f"cmim_{co.name.lower()}")
    plates = draw_cmim_array(co_canvas, cmim_values(co))
    bottom, top = plates["bottom"], plates["top"]
    co_x = out_end + FEED_RUN - top[0]
    co_y = out_y - (bottom[1] + bottom[3]) / 2
    canvas.place(co_canvas, co_x, co_y)
    bottom = shifted(bottom, co_x, co_y)
    top = shifted(top, co_x, co_y)

    # core_out over the top plate
    contact = (top[0] + 1.0, top[1] + 1.0, top[2] - 1.0, top[3] - 1.0)
    line(canvas, out_end - 1.0, out_y - width_out / 2, contact[2], out_y + width_out / 2)
    canvas.via("TopMetal1", "TopMetal2", contact[0], max(contact[1], out_y - width_out / 2),
               contact[2], min(contact[3], out_y + width_out / 2))

    # bottom plate by a Metal5 tongue and a landing to the rf_out line
    landing = (bottom[2] + CAP_GAP, out_y - LANDING / 2, bottom[2] + CAP_GAP + LANDING, out_y + LANDING / 2)
    canvas.box("Metal5", bottom[2] - 1.0, landing[1], landing[2], landing[3])
    canvas.via("Metal5", "TopMetal1", *landing)
    canvas.via("TopMetal1", "TopMetal2", *landing)

    # Lo beside Lout3, pins down to the rf_out line
    lo_x = louts_placed[-1].marker.right + MARKER_GAP + lo.marker / 2
    lo_placed = PlacedSpiral(canvas, lo, lo_x, vcc_bus[3] + FEED_RUN, "south")
    rf_out_line = (out_y - RF_LINE / 2, out_y + RF_LINE / 2)
    rf_out_start = landing[0]
    spiral_feeds(canvas, lo_placed, "rf_out", rf_out_line, "south")

    # ----------------------------------------------------------------------
    # Bias cell below the Lin row, its north ports under the first gap
    # ----------------------------------------------------------------------

    bias_canvas = canvas.child(bias_cell.CELL)
    bias = bias_cell.draw_bias(bias_canvas, text, label=False)
    bias_ports = bias["ports"]
    gap = (lins_placed[0].marker.right, lins_placed[1].marker.left) if len(lins_placed) > 1 else \
        (lins_placed[0].marker.right, lins_placed[0].marker.right + 2 * RISER + 4 * RAIL)
    row_top = min(item.marker.bottom for item in lins_placed + [li_placed]) - ROW_GAP
    pair = (bias_ports["vb"][1][0], bias_ports["vcas"][1][2])
    needed = (pair[1] - pair[0]) + 2 * RISER + 2 * RAIL
    if gap[1] - gap[0] < needed:
        raise DriverError(f"the first Lin gap is {gap[1] - gap[0]:g} um, and the vb and vcas risers need {needed:g} um")
    bias_x = gap[0] + RAIL - pair[0]
    bias_y = row_top - bias["box"][3]
    canvas.place(bias_canvas, bias_x, bias_y)
    at = {name: shifted(box, bias_x, bias_y) for name, (layer, box) in bias_ports.items()}

    # vb: Metal5 stub, TopMetal1 riser to the vb bus
    vb_port = at["vb"]
    stub = (vb_port[2] - RISER, vb_port[1], vb_port[2], vb_port[3] + RISER)
    canvas.box("Metal5", *stub)
    canvas.via("Metal5", "TopMetal1", stub[0], vb_port[3], stub[2], stub[3])
    vb_riser = (stub[0], vb_port[3], stub[2], vb_bus[3])
    canvas.box("TopMetal1", *vb_riser)

    # vcas: Metal5 riser, west under the Lin strips, up beside the core to its bus
    vcas_port = at["vcas"]
    core_vcas = drawn.ports[circuit.vcas][1]
    turn_y = vb_bus[1] - FEED_RUN / 2
    riser_x = vcas_port[0]
    canvas.box("Metal5", riser_x, vcas_port[1], riser_x + RISER, turn_y + RISER / 2)
    west_x = core_vcas[0] - RAIL - RISER
    canvas.box("Metal5", west_x, turn_y - RISER / 2, riser_x + RISER, turn_y + RISER / 2)
    canvas.box("Metal5", west_x, turn_y - RISER / 2, west_x + RISER, core_vcas[3])
    canvas.box("Metal5", west_x, core_vcas[1], core_vcas[2], core_vcas[3])
    canvas.via("Metal4", "Metal5", *core_vcas)

    # ----------------------------------------------------------------------
    # Bypasses in the south row, each on its node's channel
    # ----------------------------------------------------------------------

    # ground trunk in the last gap of the Lin row, up to the core's input band
    last_gap = (lins_placed[-2].marker.right, lins_placed[-1].marker.left) if len(lins_placed) > 2 else \
        (lins_placed[-1].marker.right, lins_placed[-1].marker.right + GND_TRUNK + 2 * RAIL)
    if last_gap[1] - last_gap[0] < GND_TRUNK + 2 * RAIL:
        raise DriverError(f"the Lin gap at x = {last_gap[0]:g} um is narrower than the ground trunk needs")
    gnd_trunk = (last_gap[1] - RAIL - GND_TRUNK, None, last_gap[1] - RAIL, in_feed[1] + 1.0)
    groups = bypasses(devices, ("vb", "vcc", circuit.vcas))
    cells = {}
    for net, items in groups.items():
        cells[net] = []
        for item in items:
            child = canvas.child(f"bypass_{item[0].name.lower()}")
            if item[0].model.startswith("damped_bypass_"):
                ports_of = draw_damped_bypass(child, item[0].model[len("damped_bypass_"):])
            else:
                ports_of = draw_damped_pair(child, cmim_values(item[1]), rppd_values(item[0]))
            extent = child.top.dbbox()
            cells[net].append((child, ports_of, (extent.left, extent.bottom, extent.right, extent.top)))

    # vcas west of the bias cell, vb and vcc east of the ground trunk
    channel = {"vb": row_top + CHANNEL, circuit.vcas: row_top + 2 * CHANNEL + CHANNEL_WIDTH}
    placed_cells = {}
    x = bias_x - CELL_GAP
    for child, ports_of, extent in cells[circuit.vcas]:
        cx, cy = x - extent[2], row_top - extent[3]
        canvas.place(child, cx, cy)
        placed_cells.setdefault(circuit.vcas, []).append((shifted(ports_of["node"], cx, cy), shifted(extent, cx, cy)))
        x = cx + extent[0] - CELL_GAP
    west_row = x
    # vb cells in the first row, vcc cells in a second row below it
    top, ends = row_top, []
    for net in ("vb", "vcc"):
        x = gnd_trunk[2] + CELL_GAP
        for child, ports_of, extent in cells[net]:
            cx, cy = x - extent[0], top - extent[3]
            canvas.place(child, cx, cy)
            placed_cells.setdefault(net, []).append((shifted(ports_of["node"], cx, cy), shifted(extent, cx, cy)))
            x = cx + extent[2] + CELL_GAP
        ends.append(x)
        channel[net] = top + CHANNEL
        top = min(extent[1] for _, extent in placed_cells[net]) - 2 * CHANNEL - CHANNEL_WIDTH
    if ends[0] >= ends[1]:
        raise DriverError("the vb row reaches past the vcc row, across the vcc trunk")
    east_row = ends[1]

    # vb channel on TopMetal1 from the riser east to every vb node
    low = channel["vb"]
    columns = [node_exit(canvas, node, extent, low + CHANNEL_WIDTH, "TopMetal1") for node, extent in placed_cells["vb"]]
    canvas.box("TopMetal1", vb_riser[0], low, max(column[2] for column in columns), low + CHANNEL_WIDTH)

    # vcas channel on Metal5 from the riser west to every vcas node
    low = channel[circuit.vcas]
    columns = [node_exit(canvas, node, extent, low + CHANNEL_WIDTH, "Metal5")
               for node, extent in placed_cells[circuit.vcas]]
    canvas.box("Metal5", min(column[0] for column in columns), low, riser_x + RISER, low + CHANNEL_WIDTH)

    # ----------------------------------------------------------------------
    # vcc: port in the south-east, trunk north to the bus and west to the bias cell
    # ----------------------------------------------------------------------

    south_cells = [extent for items in placed_cells.values() for _, extent in items]
    floor = min([extent[1] for extent in south_cells] + [bias_y + bias["box"][1] - GND_DROP - RISER]) - CHANNEL
    vcc_run = (west_row, floor - VCC_BUS, east_row + TRUNK, floor)
    trunk = (east_row, vcc_run[1], east_row + TRUNK, vcc_bus[3])
    canvas.box("TopMetal1", *vcc_run)
    canvas.box("TopMetal1", *trunk)
    vcc_bus[2] = max(vcc_bus[2], trunk[2])
    canvas.box("TopMetal1", *vcc_bus)
    low = channel["vcc"]
    columns = [node_exit(canvas, node, extent, low + CHANNEL_WIDTH, "TopMetal1") for node, extent in placed_cells["vcc"]]
    canvas.box("TopMetal1", min(column[0] for column in columns), low, trunk[2], low + CHANNEL_WIDTH)

    # bias vcc pad down to the run, iref pad down to the south edge
    pad = at["vcc"]
    canvas.box("Metal5", pad[0], vcc_run[1], pad[2], pad[3])
    canvas.via("Metal5", "TopMetal1", pad[0], vcc_run[1], pad[2], vcc_run[3])
    south_edge = vcc_run[1] - CHANNEL - PORT
    pad = at["iref"]
    canvas.box("Metal5", pad[0], south_edge + PORT / 2, pad[2], pad[3])
    ports["iref"] = port_stack(canvas, (pad[0] + pad[2]) / 2, south_edge)

    # gnd: trunk from the core's input band to the south edge, bias gnd pad on Metal4
    gnd_trunk = (gnd_trunk[0], south_edge, gnd_trunk[2], gnd_trunk[3])
    pad = at["gnd"]
    run = (pad[0], pad[1] - GND_DROP - RISER, gnd_trunk[2], pad[1] - GND_DROP)
    ground_trunk(canvas, *gnd_trunk, upper_end=box[1] - BUS_GAP / 2,
                 keep_out=[(run[1], run[3]), (south_edge, south_edge + PORT)])
    canvas.box("Metal5", pad[0], run[1], pad[2], pad[3])
    canvas.via("Metal4", "Metal5", pad[0], run[1], pad[2], run[3])
    canvas.box("Metal4", *run)
    canvas.via("Metal3", "Metal4", gnd_trunk[0], run[1], gnd_trunk[2], run[3])
    ports["gnd"] = port_stack(canvas, (gnd_trunk[0] + gnd_trunk[2]) / 2, south_edge, ground=True)
    ports["vcc"] = port_stack(canvas, (trunk[0] + trunk[2]) / 2, south_edge, reach=vcc_run)

    # rf_in and rf_out run to the block's west and east edges
    extent = canvas.top.dbbox()
    west_edge, east_edge = extent.left - EDGE, extent.right + EDGE
    line(canvas, west_edge, rf_in_line[0], rf_in_contact[2], rf_in_line[1])
    line(canvas, rf_out_start, rf_out_line[0], east_edge, rf_out_line[1])
    ports["rf_in"] = (west_edge, rf_in_line[0], west_edge + PORT, rf_in_line[1])
    ports["rf_out"] = (east_edge - PORT, rf_out_line[0], east_edge, rf_out_line[1])

    for name, port in ports.items():
        canvas.label("TopMetal2", name, *port)

    # inner nets that the benches probe, named in the top cell as the
    # schematic's hierarchy gives them (xbias/nk as xbias_nk)
    canvas.text("TopMetal1", "vb", vb_bus[0] + 1.0, (vb_bus[1] + vb_bus[3]) / 2)
    canvas.text("Metal4", circuit.vcas, core_vcas[0] + 1.0, (core_vcas[1] + core_vcas[3]) / 2)
    for shape in core_canvas.top.shapes(canvas.layer("Metal4", 25)).each():
        if shape.is_text():
            canvas.text("Metal4", shape.text_string, shape.dtext.x, shape.dtext.y)
    instance = single_instance(devices, "bias")
    for net, (layer, route) in sorted(bias["nets"].items()):
        if net not in bias_ports:
            centre = shifted(route, bias_x, bias_y)
            canvas.text(layer, f"{instance.name.lower()}_{net}", (centre[0] + centre[2]) / 2, (centre[1] + centre[3]) / 2)
    canvas.text("TopMetal2", circuit.input, in_feed[0] + 1.0, (in_feed[1] + in_feed[3]) / 2)
    canvas.text("TopMetal2", circuit.output, out_feed[2] - 1.0, (out_feed[1] + out_feed[3]) / 2)

    gds = root / "build" / "gds" / f"{cell}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(gds))
    print(f"{cell}: {gds.relative_to(root)}")
    return canvas


# -rd cell=NAME draws build/netlists/NAME.spice, an off-grid driver's schematic
if __name__ == "__main__":
    generate(cell=globals().get("cell", CELL))
