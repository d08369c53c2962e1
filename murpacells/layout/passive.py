# ==========================================================================
# passive.py   inductor and topmetal_line generator
# ==========================================================================

import sys
from pathlib import Path

ROOT = Path(globals().get("root", ".")).resolve()
sys.path.insert(0, str(ROOT))

import pya                                                   # noqa: E402

from murpacells.layout import passive_params as params     # noqa: E402
from murpacells.layout.draw import Canvas, snap5, um         # noqa: E402
from murpacells.layout.shield_params import SLIT_MARGIN     # noqa: E402

TAP_GAP     = 2.0           # substrate tap below the spiral's feeds
TAP_HEIGHT  = 2.0
SHIELD_RIM  = 3.0           # feed shield beyond the feeds
MARKER_GAP  = 0.5           # feed shield below the spiral's marker
PATCH       = 2.0           # shield via patch, every PATCH_PITCH
PATCH_PITCH = 10.0
PORT        = 3.0           # length of a line's port label
PLATES      = ["Metal1", "Metal2", "Metal3"]
SLIT        = 24            # slit datatype of every plate


# --------------------------------------------------------------------------
# Inductor: inductor2 with TopMetal2 feeds and a substrate tap
# --------------------------------------------------------------------------

# The pins are on TopMetal2 for one turn and on TopMetal1, under the
# spiral, for more. The tap is a strip, not a ring, because a closed ring
# round a spiral carries eddy current and lowers its L and Q.
def draw_inductor(canvas, values):
    spiral = canvas.pcell("inductor2", {"w": um(values["w"]), "s": um(values["s"]), "d": um(values["d"]),
                                        "nr_r": values["nr"]})
    metal = "TopMetal2"
    try:
        first, second = spiral.boxes(metal, 2)
    except RuntimeError:
        metal = "TopMetal1"
        first, second = spiral.boxes(metal, 2)

    feeds = [(pin.left, pin.bottom - params.FEED, pin.right, pin.bottom) for pin in (first, second)]
    for feed, pin in zip(feeds, (first, second)):
        canvas.box(metal, feed[0], feed[1], feed[2], pin.top)

    # shield under the feeds, up to the spiral's marker, with the tap in it
    marker = spiral.box("IND")
    left, right = feeds[0][0] - SHIELD_RIM, feeds[1][2] + SHIELD_RIM
    bottom = feeds[0][1] - TAP_GAP - TAP_HEIGHT
    top = marker.bottom - MARKER_GAP
    for layer in ("Metal1", "Metal2", "Metal3"):
        canvas.box(layer, left, bottom, right, top)
    for x0 in (left, right - PATCH):
        canvas.via("Metal1", "Metal2", x0, bottom + TAP_HEIGHT + 1.0, x0 + PATCH, top - 1.0)
        canvas.via("Metal2", "Metal3", x0, bottom + TAP_HEIGHT + 1.0, x0 + PATCH, top - 1.0)
    tap = (left, bottom, right, bottom + TAP_HEIGHT)
    canvas.tap(*tap)

    canvas.label(metal, "la", *feeds[0])
    canvas.label(metal, "lb", *feeds[1])
    canvas.label("Metal1", "gnd", *tap)


# --------------------------------------------------------------------------
# TopMetal line over a Metal1 to Metal3 shield
# --------------------------------------------------------------------------

# A shield wider than 30 um is slit outside the line's footprint, and its
# via patches go in the solid strips between the slit columns.
def draw_line(canvas, values):
    length, width = values["l"], values["w"]
    metal = f"TopMetal{values['tm']}"
    half = params.shield_width(width) / 2
    slits = params.shield_slits(width, length)
    for plate in PLATES:
        canvas.box(plate, 0.0, -half, length, half)
        shapes = canvas.top.shapes(canvas.layer(plate, SLIT))
        for slit in slits:
            shapes.insert(pya.DBox(*slit))

    if slits:
        patches = []
        for low, high in params.shield_strips(width):
            middle, reach = (low + high) / 2, min(PATCH, high - low) / 2
            patches.append((snap5(middle - reach), snap5(middle + reach)))
    else:
        patches = [(-half + PATCH, -half + 2 * PATCH), (half - 2 * PATCH, half - PATCH)]
    count = max(1, int(length // PATCH_PITCH))
    for index in range(count):
        x = snap5((index + 0.5) * length / count)
        for low, high in patches:
            canvas.via("Metal1", "Metal2", x - PATCH / 2, low, x + PATCH / 2, high)
            canvas.via("Metal2", "Metal3", x - PATCH / 2, low, x + PATCH / 2, high)

    corner = PORT if not slits else SLIT_MARGIN
    canvas.box(metal, 0.0, -width / 2, length, width / 2)
    canvas.label(metal, "a", 0.0, -width / 2, PORT, width / 2)
    canvas.label(metal, "b", length - PORT, -width / 2, length, width / 2)
    canvas.label("Metal1", "gnd", 0.0, -half, corner, -half + corner)


# --------------------------------------------------------------------------
# Cells
# --------------------------------------------------------------------------

def generate(primitive, size, root=ROOT, output=None):
    name = params.cell_name(primitive, size)
    values = params.size_values(primitive, size)
    canvas = Canvas(name)
    if primitive == "inductor":
        draw_inductor(canvas, values)
    else:
        draw_line(canvas, values)
    canvas.save(Path(output or root), params.schematic(primitive, size))


# -rd out=DIR writes build/ under DIR in place of the repository, as the tests do
if __name__ == "__main__":
    generate(globals().get("primitive", "inductor"), globals().get("size", "m"), output=globals().get("out"))
