# ==========================================================================
# shield.py   guard_ring and ground_shield generator
# ==========================================================================

import sys
from pathlib import Path

import pya

ROOT = Path(globals().get("root", ".")).resolve()
sys.path.insert(0, str(ROOT))

from murpacells.layout import shield_params as params      # noqa: E402
from murpacells.layout.draw import Canvas                    # noqa: E402

PLATES = ["Metal1", "Metal2", "Metal3"]
SLIT   = 24                 # slit datatype of every metal
PAD    = 2.0                # um, side of the shield's gnd label


# --------------------------------------------------------------------------
# Guard ring: closed substrate contact around an empty opening
# --------------------------------------------------------------------------

def draw_guard_ring(canvas, x, y, width):
    bands = params.ring_bands(x, y, width)
    overlap = params.PSD_OVERLAP
    for x0, y0, x1, y1 in bands:
        canvas.box("Activ", x0, y0, x1, y1)
        canvas.box("Metal1", x0, y0, x1, y1)
        canvas.box("pSD", x0 - overlap, y0 - overlap, x1 + overlap, y1 + overlap)

    for area in params.ring_contacts(x, y, width):
        canvas.cuts("Cont", params.CUT, params.CUT_SPACE, *area)

    canvas.label("Metal1", "gnd", *bands[0])


# --------------------------------------------------------------------------
# Ground shield: slotted Metal1 to Metal3 plates under a TopMetal2 line
# --------------------------------------------------------------------------

def draw_ground_shield(canvas, width, length, line_width):
    slits = params.slits(width, length)
    for metal in PLATES:
        canvas.box(metal, 0.0, 0.0, width, length)
        shapes = canvas.top.shapes(canvas.layer(metal, SLIT))
        for slit in slits:
            shapes.insert(pya.DBox(*slit))

    for x0, x1 in params.via_strips(width, length):
        canvas.via("Metal1", "Metal2", x0, 0.0, x1, length)
        canvas.via("Metal2", "Metal3", x0, 0.0, x1, length)

    canvas.label("TopMetal2", "line", *params.line(width, length, line_width))
    canvas.label("Metal1", "gnd", 0.0, 0.0, PAD, PAD)


# --------------------------------------------------------------------------
# Cells
# --------------------------------------------------------------------------

def generate(primitive, size, root=ROOT, output=None):
    name = params.cell_name(primitive, size)
    values = params.size_values(primitive, size)
    canvas = Canvas(name)

    if primitive == "guard_ring":
        draw_guard_ring(canvas, values["x"], values["y"], values["w"])
    else:
        draw_ground_shield(canvas, values["x"], values["y"], values["t"])

    canvas.save(Path(output or root), params.schematic(primitive, size))


# -rd out=DIR writes build/ under DIR in place of the repository, as the tests do
if __name__ == "__main__":
    generate(globals().get("primitive", "guard_ring"), globals().get("size", "m"), output=globals().get("out"))
