# ==========================================================================
# cell_array.py   unit cell array with phase-compensated feeds
# ==========================================================================

import sys
from pathlib import Path

import pya

ROOT = Path(globals().get("root", ".")).resolve()
sys.path.insert(0, str(ROOT))

from murpacells.layout import array_params as params    # noqa: E402
from murpacells.layout.draw import Canvas               # noqa: E402

# --------------------------------------------------------------------------
# Floorplan constants (um)
# --------------------------------------------------------------------------

STACK        = 2.4          # out riser, Metal3 to TopMetal2, square
RISER_GAP    = 1.0          # riser to the unit cell's out plate
LANDING      = 2.4          # in landing, TopMetal1 and TopMetal2 height
MIM_CLEAR    = 0.8          # in landing below the Cs plate's Metal5 edge
OUT_LINE_Y   = 25.0         # output feed's lower edge, above every unit cell
SHIELD_RIM   = 1.0          # shield beyond each feed line
COLUMN_RIM   = 0.3          # shield column beyond the riser
SHIELD_GAP   = 0.4          # shield Metal2 and Metal3 to unlike nets
VIA_PATCH    = 2.0          # shield via patch, every PATCH_PITCH along a strip
PATCH_PITCH  = 10.0
BUS_HEIGHT   = 1.0          # vcas bus on Metal4
END_SPACE    = 4.0          # line ends beyond the outer risers and landings


# --------------------------------------------------------------------------
# Unit cell, read back from its GDS
# --------------------------------------------------------------------------

class Unit:
    """The signed-off unit cell and the port shapes the array joins."""

    def __init__(self, canvas, path):
        if not path.is_file():
            raise RuntimeError(f"{path} is missing: build the unit cell first")
        canvas.layout.read(str(path))
        self.cell = canvas.layout.cell(params.UNIT)
        if self.cell is None:
            raise RuntimeError(f"{path} holds no cell {params.UNIT}")
        self.canvas = canvas
        self.box = self.cell.dbbox()
        labels = {}
        for name in ("Metal1", "Metal3"):
            for shape in self.cell.shapes(canvas.layer(name, 25)).each():
                if shape.is_text():
                    labels[shape.text.string] = (name, shape.dtext.x, shape.dtext.y)
        missing = {"in", "out", "vcas", "gnd"} - labels.keys()
        if missing:
            raise RuntimeError(f"{params.UNIT} has no label {', '.join(sorted(missing))}")
        self.labels = labels

    def polygon(self, layer, port):
        """Bounding box of the merged shape of one layer under a port's label."""
        _, x, y = self.labels[port]
        point = pya.DBox(x - 0.001, y - 0.001, x + 0.001, y + 0.001).to_itype(self.canvas.layout.dbu)
        region = pya.Region(self.cell.begin_shapes_rec(self.canvas.layer(layer))).merged()
        found = region.interacting(pya.Region(point))
        if found.is_empty():
            raise RuntimeError(f"{params.UNIT}: no {layer} under the {port} label")
        return found.bbox().to_dtype(self.canvas.layout.dbu)

    def cascode(self):
        """The Metal4 plate of the cascode node, the one between the two devices."""
        dbu = self.canvas.layout.dbu
        region = pya.Region(self.cell.begin_shapes_rec(self.canvas.layer("Metal4"))).merged()
        gnd = self.polygon("Metal4", "gnd").to_itype(dbu)
        plates = [polygon.bbox() for polygon in region.each() if not polygon.bbox().overlaps(gnd)]
        out = self.labels["out"][2]
        found = [box.to_dtype(dbu) for box in plates if box.to_dtype(dbu).bottom < out < box.to_dtype(dbu).top]
        if len(found) != 1:
            raise RuntimeError(f"{params.UNIT}: {len(found)} Metal4 plates at the cascode node's height")
        return found[0]

    def bottom_edge(self, layer, port):
        """Horizontal extent of the lowest edge of that shape."""
        box = self.polygon(layer, port)
        dbu = self.canvas.layout.dbu
        region = pya.Region(self.cell.begin_shapes_rec(self.canvas.layer(layer))).merged()
        strip = pya.Region(pya.DBox(box.left, box.bottom, box.right, box.bottom + 0.01).to_itype(dbu))
        return (region & strip).bbox().to_dtype(dbu)


# --------------------------------------------------------------------------
# Ground shield strips, Metal1 to Metal3 joined by via patches
# --------------------------------------------------------------------------

def shield(canvas, x0, y0, x1, y1, layers=("Metal1", "Metal2", "Metal3"), span=None):
    """Shield strip; via patches only within span along its length, where strips meet."""
    for layer in layers:
        canvas.box(layer, x0, y0, x1, y1)
    if len(layers) < 3 or min(x1 - x0, y1 - y0) < VIA_PATCH:
        return
    along_x = x1 - x0 >= y1 - y0
    low, high = span or ((x0, x1) if along_x else (y0, y1))
    count = max(1, int((high - low) // PATCH_PITCH))
    half = VIA_PATCH / 2
    for index in range(count):
        centre = low + (index + 0.5) * (high - low) / count
        x, y = (centre, (y0 + y1) / 2) if along_x else ((x0 + x1) / 2, centre)
        canvas.via("Metal1", "Metal2", x - half, y - half, x + half, y + half)
        canvas.via("Metal2", "Metal3", x - half, y - half, x + half, y + half)


# --------------------------------------------------------------------------
# Array
# --------------------------------------------------------------------------

def generate(size, root=ROOT):
    name = params.cell_name(size)
    count = params.cells(size)
    canvas = Canvas(name)
    unit = Unit(canvas, root / "build" / "gds" / f"{params.UNIT}.gds")
    width = max(params.feed_width(count), LANDING)

    in_edge = unit.bottom_edge("Metal5", "in")
    out_plate = unit.polygon("Metal3", "out")
    gnd_plate = unit.polygon("Metal3", "gnd")
    vcas_pad = unit.polygon("Metal1", "vcas")
    out_y = unit.labels["out"][2]
    cascode = unit.cascode()

    # the riser of the out port west of each unit cell
    riser_right = out_plate.left - RISER_GAP
    riser = (riser_right - STACK, out_y - STACK / 2, riser_right, out_y + STACK / 2)
    column = (riser[0] - COLUMN_RIM, riser[2] + COLUMN_RIM)

    # feed lines, TopMetal2: in along the south, out along the north
    in_top = in_edge.bottom - MIM_CLEAR
    in_line = (in_top - width, in_top)
    out_line = (OUT_LINE_Y, OUT_LINE_Y + width)
    last = (count - 1) * params.PITCH
    west = column[0] - END_SPACE

    # column via patches stay clear of the patches of the feed shields
    between = (in_line[1] + SHIELD_RIM + VIA_PATCH, out_line[0] - SHIELD_RIM - VIA_PATCH)
    east = max(last + params.PITCH + column[1], last + in_edge.right) + END_SPACE

    # ----------------------------------------------------------------------
    # Unit cells and their joins
    # ----------------------------------------------------------------------

    for index in range(count):
        dx = index * params.PITCH
        canvas.top.insert(pya.DCellInstArray(unit.cell.cell_index(), pya.DTrans(pya.DVector(dx, 0))))

        # in: Metal5 down from the Cs plate, landing to TopMetal2
        landing = (dx + in_edge.left + 0.5, in_top - LANDING, dx + in_edge.right - 0.5, in_top)
        canvas.box("Metal5", landing[0], landing[1], landing[2], in_edge.bottom + 0.5)
        canvas.via("Metal5", "TopMetal1", *landing)
        canvas.via("TopMetal1", "TopMetal2", *landing)

        # out: Metal3 to the riser, riser to TopMetal2, strap north
        shifted = (dx + riser[0], riser[1], dx + riser[2], riser[3])
        canvas.box("Metal3", shifted[2], shifted[1], dx + out_plate.left + 0.5, shifted[3])
        canvas.stack("Metal3", "Metal5", *shifted)
        canvas.via("Metal5", "TopMetal1", *shifted)
        canvas.via("TopMetal1", "TopMetal2", *shifted)
        canvas.box("TopMetal2", shifted[0], shifted[1], shifted[2], out_line[1])

        # gnd: Metal3 and Metal4 from the column, and from the cell to the west
        start = dx + column[0] if index == 0 else dx - params.PITCH + gnd_plate.right - 0.5
        for layer in ("Metal3", "Metal4"):
            canvas.box(layer, start, gnd_plate.bottom, dx + gnd_plate.left + 0.5, gnd_plate.top)

        # cascode node named for the benches' probes, as the schematic's x0/c1
        canvas.text("Metal4", f"x{index}_c1", dx + cascode.center().x, cascode.center().y)

        # vcas: stack from the pad to the Metal4 bus
        canvas.stack("Metal1", "Metal4", dx + vcas_pad.left, vcas_pad.bottom, dx + vcas_pad.right, vcas_pad.top)

        # shield column in the gap: Metal1 and Metal2 the full height, Metal3
        # broken around the riser and its Metal3 join
        x0, x1 = dx + column[0], dx + column[1]
        shield(canvas, x0, in_line[0] - SHIELD_RIM, x1, riser[1] - SHIELD_GAP, span=(between[0], riser[1] - SHIELD_GAP))
        shield(canvas, x0, riser[3] + SHIELD_GAP, x1, out_line[1] + SHIELD_RIM, span=(riser[3] + SHIELD_GAP, between[1]))
        shield(canvas, x0, riser[1] - SHIELD_GAP, x1, riser[3] + SHIELD_GAP, layers=("Metal1", "Metal2"))

    # east end: gnd from the last cell to a closing column
    x0, x1 = last + params.PITCH + column[0], last + params.PITCH + column[1]
    for layer in ("Metal3", "Metal4"):
        canvas.box(layer, last + gnd_plate.right - 0.5, gnd_plate.bottom, x0 + 0.5, gnd_plate.top)
    shield(canvas, x0, in_line[0] - SHIELD_RIM, x1, out_line[1] + SHIELD_RIM, span=between)

    # ----------------------------------------------------------------------
    # Feed lines over their shields, vcas bus
    # ----------------------------------------------------------------------

    canvas.box("TopMetal2", west, in_line[0], last + in_edge.right - 0.5, in_line[1])
    canvas.box("TopMetal2", column[0], out_line[0], east, out_line[1])
    shield(canvas, west - SHIELD_RIM, in_line[0] - SHIELD_RIM, east + SHIELD_RIM, in_line[1] + SHIELD_RIM)
    shield(canvas, west - SHIELD_RIM, out_line[0] - SHIELD_RIM, east + SHIELD_RIM, out_line[1] + SHIELD_RIM)
    shield(canvas, west - SHIELD_RIM, in_line[0] - SHIELD_RIM, west + STACK, out_line[1] + SHIELD_RIM, span=between)

    bus = (vcas_pad.left, vcas_pad.bottom, last + vcas_pad.right, vcas_pad.bottom + BUS_HEIGHT)
    canvas.box("Metal4", *bus)

    # ----------------------------------------------------------------------
    # Ports
    # ----------------------------------------------------------------------

    canvas.label("TopMetal2", "in", west, in_line[0], west + width, in_line[1])
    canvas.label("TopMetal2", "out", east - width, out_line[0], east, out_line[1])
    canvas.label("Metal4", "vcas", bus[0], bus[1], bus[0] + 2.0, bus[3])
    canvas.label("Metal3", "gnd", west - SHIELD_RIM, in_line[0] - SHIELD_RIM, west + STACK, in_line[0] + 1.0)

    unit_netlist = root / "build" / "netlists" / f"{params.UNIT}.spice"
    if not unit_netlist.is_file():
        raise RuntimeError(f"{unit_netlist} is missing: build the unit cell first")
    canvas.save(root, params.schematic(size, unit_netlist.read_text()))


if __name__ == "__main__":
    generate(globals().get("size", "s"))
