# ==========================================================================
# hbt_params.py   cascode unit cell sizes and schematic
# ==========================================================================

import math
import re

from murpacells import kit

SIZES = {"s": 4, "m": 7, "l": 10}

# --------------------------------------------------------------------------
# Element values at Nx = 10, scaled with the emitter count
# --------------------------------------------------------------------------

RS_W, RS_L      = 1.0, 2.0      # um, base ballast
CS_SIDE         = 16.0          # um, bypass of the ballast
RB2_W, RB2_L    = 6.0, 0.5      # um, cascode base feed
CB_SIDE         = 25.0          # um, cascode base bypass
RD_W, RD_L      = 10.0, 0.5     # um, bypass damping

GRID = 0.01


class SizeError(ValueError):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def unit_cell(nx, kit_name=kit.KIT):
    if kit_name != kit.KIT:
        raise kit.KitError(f"kit {kit_name!r} is not served; the unit cell is drawn for {kit.KIT} only")
    if not isinstance(nx, int) or not 1 <= nx <= 10:
        raise SizeError(f"npn13G2 takes Nx = 1 to 10 emitters, not {nx!r}")

    scale = nx / 10
    return {
        "nx":     nx,
        "rs_w":   RS_W,
        "rs_l":   snap(RS_L / scale),
        "cs":     snap(CS_SIDE * math.sqrt(scale)),
        "rb2_w":  RB2_W,
        "rb2_l":  RB2_L,
        "cb":     snap(CB_SIDE * math.sqrt(scale)),
        "rd_w":   snap(max(RD_W * scale, 0.5)),
        "rd_l":   RD_L,
    }


def emitter_count(size):
    """Nx of a named size (s, m, l) or of an emitter count written nx1 to nx10."""
    if size in SIZES:
        return SIZES[size]
    match = re.fullmatch(r"nx([1-9][0-9]*)", str(size))
    if not match:
        raise SizeError(f"hbt_cell comes in sizes {', '.join(SIZES)} or nx1 to nx10, not {size!r}")
    return unit_cell(int(match[1]))["nx"]


def cell_name(size):
    emitter_count(size)
    return f"hbt_cell_{size}"


def schematic(name, values):
    um = lambda value: f"{value:g}e-6"
    return "\n".join([
        f"* {name}: cascode unit cell, npn13G2 Nx = {values['nx']}",
        f".subckt {name} in out vcas gnd",
        f"XQ1  c1  b1   gnd gnd npn13G2 Nx={values['nx']}",
        f"XQ2  out b2   c1  gnd npn13G2 Nx={values['nx']}",
        f"XRs  in  b1   gnd rppd w={um(values['rs_w'])} l={um(values['rs_l'])} m=1 b=0",
        f"XCs  b1  in   cap_cmim w={um(values['cs'])} l={um(values['cs'])} m=1",
        f"XRb2 vcas b2  gnd rppd w={um(values['rb2_w'])} l={um(values['rb2_l'])} m=1 b=0",
        f"XCb  cb  b2   cap_cmim w={um(values['cb'])} l={um(values['cb'])} m=1",
        f"XRd  cb  gnd  gnd rppd w={um(values['rd_w'])} l={um(values['rd_l'])} m=1 b=0",
        ".ends",
        "",
    ])
