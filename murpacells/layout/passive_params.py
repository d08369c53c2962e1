# ==========================================================================
# passive_params.py   inductor and TopMetal line cell sizes
# ==========================================================================

from murpacells import kit, passives
from murpacells.layout import shield_params
from murpacells.layout.sizes import Field, SizeError, checked, parsed, served, size_name

PRIMITIVES = ("inductor", "topmetal_line")

# --------------------------------------------------------------------------
# Ranges
# --------------------------------------------------------------------------

# The PCell grid-fixes w and d to 10 nm and s to 5 nm. Every length here
# takes the 10 nm grid, so that the half widths that the PCell and the line
# draw still land on the kit's 5 nm grid. At w = 30 um the spiral's corners
# already trip Slt.c, so w stops one grid step short of it. A line wider
# than 26 um would reach the slits beside its shield's solid centre strip.
#
# The kit sets no upper end for s, d, nr and l, so the project sets them.
# s stops at 6 um (3w of the narrowest spiral), since the current-sheet
# formula of the model assumes closely wound turns. d stops at 200 um, where a
# one-turn spiral is about a sixth of the 28 GHz wavelength in the oxide
# and the one-section model is at its limit. nr stops at 5, the most turns
# whose path lengths have been checked against the drawn PCell. l stops at
# 500 um, about a tenth of that wavelength, for the lumped line model.
FIELDS = {
    "inductor": [
        Field("w",  2.0,   29.99, "um",    0.01),
        Field("s",  2.1,    6.0,  "um",    0.01, default=2.1),
        Field("d",  14.76, 200.0, "um",    0.01),
        Field("nr", 1,      5,    "turns", 1,    default=1, integer=True),
    ],
    "topmetal_line": [
        Field("l",  10.0,  500.0, "um",           0.01),
        Field("w",  2.0,    26.0, "um",           0.01, default=10.0),
        Field("tm", 1,      2,    "(TopMetal n)", 1,    default=2, integer=True),
    ],
}

# inductor2 geometry (um) of about 100, 250 and 500 pH
INDUCTOR = {
    "s": {"w": 5.0, "s": 2.1, "d": 45.0, "nr": 1},
    "m": {"w": 5.0, "s": 2.1, "d": 92.0, "nr": 1},
    "l": {"w": 5.0, "s": 2.1, "d": 60.0, "nr": 2},
}

# 10 um TopMetal2 lines over a Metal1 to Metal3 shield
LINE = {
    "s": {"l": 50.0,  "w": 10.0, "tm": 2},
    "m": {"l": 100.0, "w": 10.0, "tm": 2},
    "l": {"l": 200.0, "w": 10.0, "tm": 2},
}

NAMED = {"inductor": INDUCTOR, "topmetal_line": LINE}

LINE_WIDTH   = 10.0         # of the named lines
SHIELD_WIDTH = 28.0         # under a 10 um line
SHIELD_RIM   = (SHIELD_WIDTH - LINE_WIDTH) / 2
FEED         = 20.0         # feed from each spiral pin, on the pins' metal

# The PCell's IND marker and nofill layers span d + 2 nr (w + s + 10 nm)
# - 2 s + 60 um each way, and GFil.i refuses nofill wider than 400 um.
MARKER_MOST  = 400.0
MARKER_FEEDS = 60.0
PCELL_GRID   = 0.01

# Sizes drawn off the named grid and held by signoff: the smallest and
# largest of each primitive, the driver's inductors and the narrowest
# line whose shield is slit
OFF_GRID = {
    "inductor": [
        "w2_d14p76",
        "w29p99_s6_d200",
        "w12p31_d200_nr5",
        "w5_d60p1",
        "w10_d124p3",
        "w5_d69p3",
        "w10_d86p5",
        "w10_d69p3",
    ],
    "topmetal_line": [
        "l10_w2_tm1",
        "l500_w26",
        "l100_w12p01",
    ],
}


# --------------------------------------------------------------------------
# Sizes
# --------------------------------------------------------------------------

def fields(primitive):
    if primitive not in PRIMITIVES:
        raise SizeError(f"no passive primitive {primitive!r}; there are {', '.join(PRIMITIVES)}")
    return FIELDS[primitive]


def least_diameter(values):
    """inductor_minD of the kit for the size's w, s and nr, in um."""
    return round(passives.minimum_diameter(values["w"] * 1e-6, values["s"] * 1e-6, values["nr"]) * 1e6, 4)


def most_diameter(values):
    """The largest d whose marker GFil.i allows, or the field's end, in um."""
    turns = 2 * values["nr"] * (values["w"] + values["s"] + PCELL_GRID)
    fits = MARKER_MOST - MARKER_FEEDS + 2 * values["s"] - turns
    return min(FIELDS["inductor"][2].high, round(fits, 4))


def checked_across(primitive, values):
    """The values, or a SizeError for a pair of fields that do not go together."""
    if primitive == "inductor":
        least, most = least_diameter(values), most_diameter(values)
        geometry = f"w = {values['w']:g} um, s = {values['s']:g} um and nr = {values['nr']}"
        if least > most:
            raise SizeError(f"inductor: {geometry} need d of {least:g} um at least, over the {most:g} um that fits")
        if not least - 1e-9 <= values["d"] <= most + 1e-9:
            raise SizeError(f"inductor: d takes {least:g} to {most:g} um for {geometry}, not {values['d']:g}")
    elif values["l"] < values["w"] - 1e-9:
        raise SizeError(f"topmetal_line: l takes {values['w']:g} to {FIELDS[primitive][0].high:g} um "
                        f"for w = {values['w']:g} um, not {values['l']:g}")
    return values


def size_values(primitive, size, kit_name=kit.KIT):
    served(primitive, kit_name)
    given = fields(primitive)
    if isinstance(size, str) and size in NAMED[primitive]:
        return dict(NAMED[primitive][size])
    values = parsed(primitive, size, given)
    return checked_across(primitive, {field.key: values[field.key] for field in given})


def size_of(primitive, values):
    values = dict(values)
    for field in fields(primitive):
        if field.key not in values:
            raise SizeError(f"{primitive}: no {field.key} among {', '.join(map(str, values)) or 'the values'}")
        values[field.key] = checked(primitive, field, values[field.key])
    return size_name(primitive, fields(primitive), checked_across(primitive, values))


def cell_name(primitive, size):
    size_values(primitive, size)
    return f"{primitive}_{size}"


# --------------------------------------------------------------------------
# Line shield, slit as shield_params slits a ground shield
# --------------------------------------------------------------------------

def shield_width(width):
    return round(width + 2 * SHIELD_RIM, 4)


def shield_slits(width, length):
    """Slit boxes (x0, y0, x1, y1) across a line's shield, x along the line and y from its centre."""
    across = shield_width(width)
    return [(y0, x0 - across / 2, y1, x1 - across / 2) for x0, y0, x1, y1 in shield_params.slits(across, length)]


def shield_strips(width):
    """y ranges of the solid strips between slit columns, from the line's centre."""
    across = shield_width(width)
    return [(y0 - across / 2, y1 - across / 2) for y0, y1 in shield_params.strips(across)]


# --------------------------------------------------------------------------
# Schematics
# --------------------------------------------------------------------------

def um(value):
    return f"{value:g}e-6"


def schematic(primitive, size):
    name = cell_name(primitive, size)
    values = size_values(primitive, size)
    if primitive == "inductor":
        lines = [
            f"* {name}: inductor2, w = {values['w']:g} um, d = {values['d']:g} um, {values['nr']} turn(s)",
            f".subckt {name} la lb gnd",
            f"XL la lb gnd inductor2 w={um(values['w'])} s={um(values['s'])} d={um(values['d'])} nr_r={values['nr']}",
            ".ends",
        ]
    else:
        lines = [
            f"* {name}: TopMetal{values['tm']} line, {values['l']:g} x {values['w']:g} um, "
            "over a Metal1 to Metal3 shield",
            f".subckt {name} a b gnd",
            "*.joined a b",
            ".ends",
        ]
    return "\n".join(lines) + "\n"
