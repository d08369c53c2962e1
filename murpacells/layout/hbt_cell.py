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
# Floorplan constants (um)
# --------------------------------------------------------------------------

Q2_OFFSET    = 7.6            # Q2 is mirrored above Q1
RING_GAP     = 0.4
RING_WIDTH   = 0.8
STRAP        = 0.44           # least collector strap, as drawn from Nx = 2
RD_Y         = 3.0            # Rd's lower end, east of the ring
LANDING      = 2.5            # Rd's upper pad, stacked to TopMetal1


def generate(size, root=ROOT):
    name = hbt_params.cell_name(size)
    values = hbt_params.unit_cell(hbt_params.emitter_count(size))
    nx = values["nx"]
    canvas = Canvas(name)

    # ----------------------------------------------------------------------
    # Devices and their terminal strips
    # ----------------------------------------------------------------------

    q1 = canvas.pcell("npn13G2", {"Nx": nx})
    canvas.pcell("npn13G2", {"Nx": nx}, y=Q2_OFFSET, mirror=True)

    def upper(low, high):
        return Q2_OFFSET - high, Q2_OFFSET - low

    # Nx = 1 draws a thinner collector strip than the larger counts, too
    # thin for a Via1 row, so the strap is widened upwards to STRAP.
    base_pin, collector_pin = q1.boxes("Metal1", 2)
    base_strip = (base_pin.bottom, base_pin.top)
    collector_strip = (collector_pin.bottom, max(collector_pin.top, collector_pin.bottom + STRAP))
    emitter = q1.box("Metal2")
    emitter_strip = (emitter.bottom, emitter.top)
    left, right = collector_pin.left, collector_pin.right
    base_left, base_right = base_pin.left, base_pin.right
    activ = q1.box("Activ")

    # pSD of both devices is joined to avoid a sliver gap
    implant = q1.box("pSD")
    canvas.box("pSD", implant.left, implant.top - 0.18, implant.right, Q2_OFFSET - implant.top + 0.18)

    # ----------------------------------------------------------------------
    # Guard ring
    # ----------------------------------------------------------------------

    ring_left = activ.left - RING_GAP
    ring_right = activ.right + RING_GAP
    ring_bottom = activ.bottom - RING_GAP
    ring_top = Q2_OFFSET - activ.bottom + RING_GAP
    canvas.ring(ring_left, ring_bottom, ring_right, ring_top, RING_WIDTH)
    outer_left, outer_right = ring_left - RING_WIDTH, ring_right + RING_WIDTH
    outer_top = ring_top + RING_WIDTH

    # ----------------------------------------------------------------------
    # Q1 emitter to ground: Metal2 strap, Metal3 and Metal4 plates
    # ----------------------------------------------------------------------

    # The emitter current leaves through the straps at both ends, the ring
    # only ties the substrate, so the ring's Metal1 carries no DC.
    gnd_left, gnd_right = outer_left - 1.0, outer_right + 1.0
    gnd_bottom = ring_bottom - 0.47
    canvas.via("Metal2", "Metal3", gnd_left, emitter_strip[0], gnd_right, emitter_strip[1])
    canvas.via("Metal3", "Metal4", gnd_left, gnd_bottom, gnd_right, emitter_strip[1])
    canvas.via("Metal1", "Metal2", outer_left, emitter_strip[0], ring_left, emitter_strip[1])
    canvas.via("Metal1", "Metal2", ring_right, emitter_strip[0], outer_right, emitter_strip[1])
    canvas.label("Metal3", "gnd", gnd_right - 1.0, gnd_bottom, gnd_right, emitter_strip[1])

    # ----------------------------------------------------------------------
    # Cascode node: Q1 collector to Q2 emitter on Metal4
    # ----------------------------------------------------------------------

    canvas.stack("Metal1", "Metal4", left, collector_strip[0], right, collector_strip[1])
    q2_emitter = upper(*emitter_strip)
    canvas.stack("Metal2", "Metal4", left, q2_emitter[0], right, q2_emitter[1])
    canvas.box("Metal4", left, collector_strip[0], right, q2_emitter[1])

    # ----------------------------------------------------------------------
    # Output: Q2 collector on Metal2 and Metal3 plates, out to the west
    # ----------------------------------------------------------------------

    q2_collector = upper(*collector_strip)
    canvas.via("Metal1", "Metal2", left, q2_collector[0], right, q2_collector[1])
    out_bottom = collector_strip[1] + 0.3
    out_west = gnd_left - 1.5
    canvas.via("Metal2", "Metal3", out_west, out_bottom, right, q2_collector[1])
    canvas.label("Metal3", "out", out_west, out_bottom, out_west + 1.0, q2_collector[1])

    # ----------------------------------------------------------------------
    # South block: ballast Rs and its bypass Cs
    # ----------------------------------------------------------------------

    rs_x = base_left + 0.3
    rs_top = -6.4
    rs = canvas.pcell("rppd", {"w": um(values["rs_w"]), "l": um(values["rs_l"])},
                      x=rs_x, y=rs_top - values["rs_l"])
    in_pad, b1_pad = rs.boxes("Metal1")
    pad_left, pad_right = in_pad.left, in_pad.right
    canvas.via("Metal1", "Metal2", pad_left, rs_top, pad_right, b1_pad.top)
    in_box = (pad_left, in_pad.bottom, pad_right, in_pad.bottom + 0.43)
    canvas.stack("Metal1", "Metal5", *in_box)
    canvas.label("Metal1", "in", *in_box)

    cs = values["cs"]
    cs_x = rs_x + values["rs_w"] + 1.5
    cs_top = -7.6
    cs_cap = canvas.pcell("cmim", {"w": um(cs), "l": um(cs)}, x=cs_x, y=cs_top - cs)
    cs_bottom_plate = cs_cap.box("Metal5")

    # Rs grows as 1/Nx and Cs as sqrt(Nx), so the in pad can lie below the
    # plate; a Metal5 bar along the plate's west margin reaches it.
    canvas.box("Metal5", pad_left, in_box[1], cs_x, in_box[3])
    canvas.box("Metal5", cs_bottom_plate.left, min(in_box[1], cs_bottom_plate.bottom),
               cs_x, max(in_box[3], cs_bottom_plate.top))

    island = (cs_x + 0.7, -6.2, cs_x + 4.2, -4.8)
    canvas.stack("Metal2", "Metal5", *island)
    canvas.via("Metal5", "TopMetal1", *island)
    canvas.box("TopMetal1", island[0], cs_top - 1.0, island[2], island[3])

    # ----------------------------------------------------------------------
    # Q1 base: Metal1 plate, Metal2 through the ring to Rs and the island
    # ----------------------------------------------------------------------

    canvas.box("Metal1", base_left, ring_bottom + 0.23, base_right, base_strip[1])
    canvas.via("Metal1", "Metal2", base_left, ring_bottom + 0.23, base_right, base_strip[1] - 0.05)
    b1_bottom = -6.6
    canvas.box("Metal2", base_left, b1_bottom, base_right, base_strip[1] - 0.05)
    canvas.box("Metal2", base_left, b1_bottom, max(base_right, island[2]), island[3])

    # ----------------------------------------------------------------------
    # Q2 base: Metal1 plate, stack to the Cb plate above the devices
    # ----------------------------------------------------------------------

    q2_base = upper(*base_strip)
    b2_top = ring_top - 0.23
    canvas.box("Metal1", base_left, q2_base[0], base_right, b2_top)
    canvas.stack("Metal1", "Metal5", base_left, q2_base[0] + 0.08, base_right, b2_top)

    cb = values["cb"]
    cb_x = hbt_params.snap((base_left + base_right) / 2 - cb / 2)
    cb_bottom = -3.0
    cb_cap = canvas.pcell("cmim", {"w": um(cb), "l": um(cb)}, x=cb_x, y=cb_bottom)
    cb_top_plate = cb_cap.box("TopMetal1")

    # A small Cb ends below the Q2 base stack; Metal5 carries the plate up to it
    canvas.box("Metal5", base_left, cb_bottom, base_right, b2_top)

    # ----------------------------------------------------------------------
    # Cascode feed Rb2 north of the ring
    # ----------------------------------------------------------------------

    rb2_x = base_left
    rb2_y = outer_top + 1.2
    rb2 = canvas.pcell("rppd", {"w": um(values["rb2_w"]), "l": um(values["rb2_l"])}, x=rb2_x, y=rb2_y)
    b2_pad, vcas_pad = rb2.boxes("Metal1")
    canvas.via("Metal1", "Metal2", b2_pad.left, b2_pad.bottom, b2_pad.right, b2_pad.bottom + 0.43)
    canvas.box("Metal2", b2_pad.left, q2_base[0] + 0.08, b2_pad.right, b2_pad.bottom + 0.43)
    canvas.label("Metal1", "vcas", vcas_pad.left, vcas_pad.top - 0.43, vcas_pad.right, vcas_pad.top)

    # ----------------------------------------------------------------------
    # Damping Rd east of the ring, Cb top plate to its upper pad
    # ----------------------------------------------------------------------

    # The TopMetal1 strap stays within the height of Cb's top plate, where a
    # strap standing above a small plate would leave a neck under TM1.a.
    rd_x = max(outer_right, cb_x + cb + 0.6) + 1.2
    rd_y = min(RD_Y, round(cb_top_plate.top - values["rd_l"] - LANDING, 3))
    rd = canvas.pcell("rppd", {"w": um(values["rd_w"]), "l": um(values["rd_l"])}, x=rd_x, y=rd_y)
    gnd_pad, cb_pad = rd.boxes("Metal1")
    canvas.box("Metal1", ring_right, gnd_pad.bottom, gnd_pad.right, rd_y)

    landing = (cb_pad.left, rd_y + values["rd_l"], max(cb_pad.right, cb_pad.left + 2.0),
               rd_y + values["rd_l"] + LANDING)
    canvas.box("Metal1", *landing)
    stack_box = (landing[0], landing[1] + 0.7, landing[2], landing[3])
    canvas.stack("Metal1", "Metal5", *stack_box)
    canvas.via("Metal5", "TopMetal1", *stack_box)
    canvas.box("TopMetal1", cb_x + cb - 1.0, stack_box[1], stack_box[2], stack_box[3])

    canvas.save(root, hbt_params.schematic(name, values))


if __name__ == "__main__":
    generate(globals().get("size", "l"))
