# ==========================================================================
# bypass.py   cmim_array, rppd_array and damped_bypass generator
# ==========================================================================

import math
import sys
from pathlib import Path

import pya

ROOT = Path(globals().get("root", ".")).resolve()
sys.path.insert(0, str(ROOT))

from murpacells.layout import bypass_params as params      # noqa: E402
from murpacells.layout.draw import Canvas, um                # noqa: E402

# --------------------------------------------------------------------------
# Floorplan constants (um)
# --------------------------------------------------------------------------

POLY_GAP     = 0.4          # between rppd segments, stacked or side by side
PAD_REACH    = 1.2          # end pads stretched outward for Via1 rows
RING_GAP     = 0.6          # rppd implant to the substrate ring
RING_WIDTH   = 0.8
TOWER        = 4.0          # Metal1 or Metal2 to TopMetal1 stacks, square
CLEAR        = 1.0          # between the ring, the stacks and the Metal5 plate

# Below 2.4 um a side the cmim PCell fits one TopVia1 row and draws a top
# plate 1.26 um across, so the plate is widened to the TM1.a width.
TOP_WIDTH    = 1.64


def widened(box, least):
    """The box grown about its centre to at least the given width and height, on the 5 nm grid."""
    def span(low, high):
        if high - low >= least:
            return low, high
        centre = (low + high) / 2
        return (math.floor((centre - least / 2) / params.GRID + 1e-6) * params.GRID,
                math.ceil((centre + least / 2) / params.GRID - 1e-6) * params.GRID)

    (x0, x1), (y0, y1) = span(box.left, box.right), span(box.bottom, box.top)
    return pya.DBox(x0, y0, x1, y1)


# --------------------------------------------------------------------------
# cap_cmim array: Metal5 bottom plates and TopMetal1 top plates merged
# --------------------------------------------------------------------------

def draw_cmim_array(canvas, values):
    count = values["m"]
    columns = math.isqrt(count - 1) + 1
    full, rest = divmod(count, columns)
    rows = full + (1 if rest else 0)
    pitch_x = values["w"] + params.CMIM_SPACE
    pitch_y = values["l"] + params.CMIM_SPACE

    # rows of ceil(sqrt(m)) units from the bottom, the top row short where needed
    geometry = {"w": um(values["w"]), "l": um(values["l"])}
    units = [canvas.pcell("cmim", geometry, x=(index % columns) * pitch_x, y=(index // columns) * pitch_y)
             for index in range(count)]

    plates = {}
    for layer, key in (("Metal5", "bottom"), ("TopMetal1", "top")):
        plate = units[0].box(layer)
        if layer == "TopMetal1":
            plate = widened(plate, TOP_WIDTH)
        canvas.box(layer, plate.left, plate.bottom,
                   plate.right + (columns - 1) * pitch_x, plate.top + (full - 1) * pitch_y)
        if rest:
            canvas.box(layer, plate.left, plate.bottom + (full - 1) * pitch_y,
                       plate.right + (rest - 1) * pitch_x, plate.top + full * pitch_y)
        plates[key] = (plate.left, plate.bottom,
                       plate.right + (columns - 1) * pitch_x, plate.top + (rows - 1) * pitch_y)
    return plates


# --------------------------------------------------------------------------
# rppd array: series segments stacked in columns, the columns in parallel
# --------------------------------------------------------------------------

def draw_rppd_array(canvas, values):
    geometry = {"w": um(values["w"]), "l": um(values["l"])}
    columns, segments = values["m"], values["n"]
    segment = canvas.pcell("rppd", geometry)
    poly = segment.box("GatPoly")
    pitch_x = round(poly.width() + POLY_GAP, 3)
    pitch_y = round(poly.height() + POLY_GAP, 3)
    for column in range(columns):
        for index in range(segments):
            if column or index:
                canvas.pcell("rppd", geometry, x=column * pitch_x, y=index * pitch_y)
    low, high = segment.boxes("Metal1")
    implant = segment.box("pSD")
    across = (columns - 1) * pitch_x
    last = (segments - 1) * pitch_y

    # pSD and EXTBlock run through the block, where the gaps between the
    # heads would leave notches in both
    for layer in ("pSD", "EXTBlock"):
        block = segment.box(layer)
        canvas.box(layer, block.left, block.bottom, block.right + across, block.top + last)

    # series joins between the facing pads of neighbouring segments
    for column in range(columns):
        x = column * pitch_x
        for index in range(segments - 1):
            canvas.box("Metal1", high.left + x, high.bottom + index * pitch_y,
                       high.right + x, low.top + (index + 1) * pitch_y)

    # end pads on Metal2 above a Via1 row, each across every column
    a_pad = (low.left, low.bottom - PAD_REACH, low.right + across, low.top)
    b_pad = (high.left, high.bottom + last, high.right + across, high.top + last + PAD_REACH)
    canvas.via("Metal1", "Metal2", *a_pad)
    canvas.via("Metal1", "Metal2", *b_pad)

    inner = (implant.left - RING_GAP, min(implant.bottom, a_pad[1]) - RING_GAP,
             implant.right + across + RING_GAP, max(implant.top + last, b_pad[3]) + RING_GAP)
    canvas.ring(*inner, RING_WIDTH)
    outer = (inner[0] - RING_WIDTH, inner[1] - RING_WIDTH, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)
    return {"a": a_pad, "b": b_pad, "inner": inner, "outer": outer}


# --------------------------------------------------------------------------
# Damped bypass: rppd_array from node to the cmim_array's top plate
# --------------------------------------------------------------------------

def draw_damped_bypass(canvas, size):
    return draw_damped_pair(canvas, *params.bypass_arrays(size))


def draw_damped_pair(canvas, capacitor_values, resistor_values):
    """An rppd_array from node to a cmim_array's top plate, the plates' bottom on gnd."""
    name = canvas.top.name
    capacitor = canvas.child(params.child_name("cmim_array", capacitor_values, name))
    resistor = canvas.child(params.child_name("rppd_array", resistor_values, name))
    plates = draw_cmim_array(capacitor, capacitor_values)
    array = draw_rppd_array(resistor, resistor_values)

    # the resistor west of the plates, above the ground stack
    plate_left, plate_bottom = plates["bottom"][0], plates["bottom"][1]
    tower_left = plate_left - CLEAR - TOWER
    x = round(tower_left - CLEAR - array["outer"][2], 3)
    y = round(plate_bottom + TOWER + CLEAR - array["outer"][1], 3)
    canvas.place(capacitor)
    canvas.place(resistor, x, y)

    def shifted(box):
        return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)

    a_pad, b_pad, outer = shifted(array["a"]), shifted(array["b"]), shifted(array["outer"])

    # b to the top plate: Metal2 over the ring, stack, TopMetal1 strap
    tower = (tower_left, b_pad[1], tower_left + TOWER, b_pad[1] + TOWER)
    canvas.box("Metal2", b_pad[0], b_pad[1], tower[2], tower[3])
    canvas.stack("Metal2", "Metal5", *tower)
    canvas.via("Metal5", "TopMetal1", *tower)

    # A resistor that stands taller than the plates leaves its tower above
    # them, so the strap drops beside the plates before it turns east.
    top = plates["top"]
    strap = min(tower[1], round(top[3] - TOWER, 3))
    if strap < tower[1]:
        canvas.box("TopMetal1", tower[0], strap, tower[2], tower[3])
    canvas.box("TopMetal1", tower[0], strap, top[0] + 2.0, strap + TOWER)

    # ring to the bottom plate: Metal1 east, stack, Metal5 bar
    ground = (tower_left, plate_bottom, tower_left + TOWER, plate_bottom + TOWER)
    canvas.box("Metal1", outer[2] - RING_WIDTH, ground[1], ground[2], outer[1] + RING_WIDTH)
    canvas.stack("Metal1", "Metal5", *ground)
    canvas.box("Metal5", ground[0], ground[1], plate_left + 1.0, ground[3])
    return {"node": a_pad, "gnd": ground}


# --------------------------------------------------------------------------
# Cells
# --------------------------------------------------------------------------

def generate(primitive, size, root=ROOT):
    name = params.cell_name(primitive, size)
    canvas = Canvas(name)

    if primitive == "cmim_array":
        plates = draw_cmim_array(canvas, params.size_values(primitive, size))
        top, bottom = plates["top"], plates["bottom"]
        canvas.label("TopMetal1", "top", top[0], top[1], min(top[0] + 2.0, top[2]), min(top[1] + 2.0, top[3]))
        low = bottom[1] + 1.0 if bottom[3] - bottom[1] >= 3.0 else bottom[1]
        canvas.label("Metal5", "bot", bottom[0], low, bottom[0] + 0.6, min(low + 2.0, bottom[3]))
    elif primitive == "rppd_array":
        array = draw_rppd_array(canvas, params.size_values(primitive, size))
        outer = array["outer"]
        canvas.label("Metal2", "a", *array["a"])
        canvas.label("Metal2", "b", *array["b"])
        canvas.label("Metal1", "gnd", outer[0], outer[1], outer[2], outer[1] + RING_WIDTH)
    else:
        ports = draw_damped_bypass(canvas, size)
        canvas.label("Metal2", "node", *ports["node"])
        canvas.label("Metal5", "gnd", *ports["gnd"])

    canvas.save(root, params.schematic(primitive, size))


if __name__ == "__main__":
    generate(globals().get("primitive", "cmim_array"), globals().get("size", "m"))
