# ==========================================================================
# hbt_cell.py   cascode HBT unit cell generator
# ==========================================================================

import sys
from pathlib import Path

ROOT = Path(globals().get("root", ".")).resolve()
sys.path.insert(0, str(ROOT))

from murpacells.layout import hbt_params           # noqa: E402
from murpacells.layout.draw import Canvas, um      # noqa: E402

# --------------------------------------------------------------------------
# Fixed geometry of the npn13G2 PCell (um, device at the origin)
# --------------------------------------------------------------------------

PITCH        = 1.85           # emitter pitch
C_STRIP      = (1.02, 1.46)   # collector Metal1
B_STRIP      = (-1.26, -1.02) # base Metal1
E_STRIP      = (-0.785, 0.77) # emitter Metal2
OUTER_ACTIV  = 3.15           # half-width margin of the device Activ
Q2_OFFSET    = 7.6            # Q2 is mirrored above Q1
RING_GAP     = 0.4
RING_WIDTH   = 0.8


def generate(size, root=ROOT):
    name = hbt_params.cell_name(size)
    values = hbt_params.unit_cell(hbt_params.SIZES[size])
    nx = values["nx"]
    span = PITCH * (nx - 1)
    left, right = -0.925, span + 0.925
    canvas = Canvas(name)

    # ----------------------------------------------------------------------
    # Devices
    # ----------------------------------------------------------------------

    canvas.pcell("npn13G2", {"Nx": nx})
    canvas.pcell("npn13G2", {"Nx": nx}, y=Q2_OFFSET, mirror=True)

    def upper(low, high):
        return Q2_OFFSET - high, Q2_OFFSET - low

    # pSD of both devices is joined to avoid a sliver gap
    canvas.box("pSD", -OUTER_ACTIV - 0.2, 3.6, span + OUTER_ACTIV + 0.2, 4.0)

    # ----------------------------------------------------------------------
    # Guard ring
    # ----------------------------------------------------------------------

    ring_left = -OUTER_ACTIV - RING_GAP
    ring_right = span + OUTER_ACTIV + RING_GAP
    ring_bottom = -3.13 - RING_GAP
    ring_top = Q2_OFFSET + 3.13 + RING_GAP
    canvas.ring(ring_left, ring_bottom, ring_right, ring_top, RING_WIDTH)
    outer_left, outer_right = ring_left - RING_WIDTH, ring_right + RING_WIDTH
    outer_bottom, outer_top = ring_bottom - RING_WIDTH, ring_top + RING_WIDTH

    # ----------------------------------------------------------------------
    # Q1 emitter to ground: Metal2 strap, Metal3 and Metal4 plates
    # ----------------------------------------------------------------------

    # The emitter current leaves through the straps at both ends, the ring
    # only ties the substrate, so the ring's Metal1 carries no DC.
    gnd_left, gnd_right = outer_left - 1.0, outer_right + 1.0
    gnd_bottom = ring_bottom - 0.47
    canvas.via("Metal2", "Metal3", gnd_left, E_STRIP[0], gnd_right, E_STRIP[1])
    canvas.via("Metal3", "Metal4", gnd_left, gnd_bottom, gnd_right, E_STRIP[1])
    canvas.via("Metal1", "Metal2", outer_left, E_STRIP[0], ring_left, E_STRIP[1])
    canvas.via("Metal1", "Metal2", ring_right, E_STRIP[0], outer_right, E_STRIP[1])
    canvas.label("Metal3", "gnd", gnd_right - 1.0, gnd_bottom, gnd_right, E_STRIP[1])

    # ----------------------------------------------------------------------
    # Cascode node: Q1 collector to Q2 emitter on Metal4
    # ----------------------------------------------------------------------

    canvas.stack("Metal1", "Metal4", left, C_STRIP[0], right, C_STRIP[1])
    q2_emitter = upper(*E_STRIP)
    canvas.stack("Metal2", "Metal4", left, q2_emitter[0], right, q2_emitter[1])
    canvas.box("Metal4", left, C_STRIP[0], right, q2_emitter[1])

    # ----------------------------------------------------------------------
    # Output: Q2 collector on Metal2 and Metal3 plates, out to the west
    # ----------------------------------------------------------------------

    q2_collector = upper(*C_STRIP)
    canvas.via("Metal1", "Metal2", left, q2_collector[0], right, q2_collector[1])
    out_bottom = C_STRIP[1] + 0.3
    out_west = gnd_left - 1.5
    canvas.via("Metal2", "Metal3", out_west, out_bottom, right, q2_collector[1])
    canvas.label("Metal3", "out", out_west, out_bottom, out_west + 1.0, q2_collector[1])

    # ----------------------------------------------------------------------
    # Q1 base: Metal1 plate, Metal2 through the ring to the south block
    # ----------------------------------------------------------------------

    base_left, base_right = -0.975, span + 0.975
    canvas.box("Metal1", base_left, ring_bottom + 0.23, base_right, B_STRIP[1])
    canvas.via("Metal1", "Metal2", base_left, ring_bottom + 0.23, base_right, B_STRIP[1] - 0.05)
    b1_bottom = -6.6
    canvas.box("Metal2", base_left, b1_bottom, base_right, B_STRIP[1] - 0.05)

    # ----------------------------------------------------------------------
    # South block: ballast Rs and its bypass Cs
    # ----------------------------------------------------------------------

    rs_x = base_left + 0.3
    rs_top = -6.4
    rs_y = rs_top - values["rs_l"]
    canvas.pcell("rppd", {"w": um(values["rs_w"]), "l": um(values["rs_l"])}, x=rs_x, y=rs_y)
    pad_left, pad_right = rs_x + 0.02, rs_x + values["rs_w"] - 0.02
    canvas.via("Metal1", "Metal2", pad_left, rs_top, pad_right, rs_top + 0.43)
    in_pad = (rs_y - 0.43, rs_y)
    canvas.stack("Metal1", "Metal5", pad_left, in_pad[0], pad_right, in_pad[1])
    canvas.label("Metal1", "in", pad_left, in_pad[0], pad_right, in_pad[1])

    cs = values["cs"]
    cs_x = rs_x + values["rs_w"] + 1.5
    cs_top = -7.6
    canvas.pcell("cmim", {"w": um(cs), "l": um(cs)}, x=cs_x, y=cs_top - cs)
    canvas.box("Metal5", pad_left, in_pad[0], cs_x, in_pad[1])

    island = (cs_x + 0.7, -6.2, cs_x + 4.2, -4.8)
    canvas.stack("Metal2", "Metal5", *island)
    canvas.via("Metal5", "TopMetal1", *island)
    canvas.box("TopMetal1", island[0], cs_top - 1.0, island[2], island[3])

    # ----------------------------------------------------------------------
    # Q2 base: Metal1 plate, stack to the Cb plate above the devices
    # ----------------------------------------------------------------------

    q2_base = upper(*B_STRIP)
    b2_top = ring_top - 0.23
    canvas.box("Metal1", base_left, q2_base[0], base_right, b2_top)
    canvas.stack("Metal1", "Metal5", base_left, q2_base[0] + 0.08, base_right, b2_top)

    cb = values["cb"]
    cb_x = span / 2 - cb / 2
    cb_bottom = -3.0
    canvas.pcell("cmim", {"w": um(cb), "l": um(cb)}, x=round(cb_x, 2), y=cb_bottom)

    # ----------------------------------------------------------------------
    # Cascode feed Rb2 north of the ring
    # ----------------------------------------------------------------------

    rb2_x = base_left
    rb2_y = outer_top + 1.2
    canvas.pcell("rppd", {"w": um(values["rb2_w"]), "l": um(values["rb2_l"])}, x=rb2_x, y=rb2_y)
    rb2_left, rb2_right = rb2_x + 0.02, rb2_x + values["rb2_w"] - 0.02
    canvas.via("Metal1", "Metal2", rb2_left, rb2_y - 0.43, rb2_right, rb2_y)
    canvas.box("Metal2", rb2_left, q2_base[0] + 0.08, rb2_right, rb2_y)
    vcas_pad = (rb2_y + values["rb2_l"], rb2_y + values["rb2_l"] + 0.43)
    canvas.label("Metal1", "vcas", rb2_left, vcas_pad[0], rb2_right, vcas_pad[1])

    # ----------------------------------------------------------------------
    # Damping Rd east of the ring, Cb top plate to its upper pad
    # ----------------------------------------------------------------------

    rd_x = max(outer_right, cb_x + cb + 0.6) + 1.2
    rd_y = 3.0
    rd_left, rd_right = rd_x + 0.02, rd_x + values["rd_w"] - 0.02
    canvas.pcell("rppd", {"w": um(values["rd_w"]), "l": um(values["rd_l"])}, x=rd_x, y=rd_y)
    canvas.box("Metal1", ring_right, rd_y - 0.43, rd_right, rd_y)

    landing = (rd_left, rd_y + values["rd_l"], max(rd_right, rd_left + 2.0), rd_y + values["rd_l"] + 2.5)
    canvas.box("Metal1", *landing)
    stack_box = (landing[0], landing[1] + 0.7, landing[2], landing[3])
    canvas.stack("Metal1", "Metal5", *stack_box)
    canvas.via("Metal5", "TopMetal1", *stack_box)
    canvas.box("TopMetal1", cb_x + cb - 1.0, stack_box[1], stack_box[2], stack_box[3])

    gds = root / "build" / "gds" / f"{name}.gds"
    spice = root / "build" / "netlists" / f"{name}.spice"
    gds.parent.mkdir(parents=True, exist_ok=True)
    spice.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(gds)
    spice.write_text(hbt_params.schematic(name, values))
    print(f"{name}: {gds.relative_to(root)} {spice.relative_to(root)}")


generate(globals().get("size", "l"))
