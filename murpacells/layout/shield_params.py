# ==========================================================================
# shield_params.py   guard ring and ground shield sizes, schematics
# ==========================================================================

import math

from murpacells import kit
from murpacells.layout.sizes import Field, SizeError, parsed, served, size_name

PRIMITIVES = ("guard_ring", "ground_shield")

# --------------------------------------------------------------------------
# guard_ring: opening x by y and ring width w (um)
# --------------------------------------------------------------------------

# The named rings widen in proportion to their opening, so each has 13.5
# squares of Metal1 a side and the same resistance from its label to its far
# point. The current that a ring collects grows with what it encloses, and at
# a fixed width the ring's own resistance would grow with the side as well.
RING = {
    "s": {"x": 10.0, "y": 10.0, "w": 0.8},
    "m": {"x": 30.0, "y": 30.0, "w": 2.4},
    "l": {"x": 60.0, "y": 60.0, "w": 4.8},
}

# Substrate contact (rules Cnt.a, Cnt.b1, Cnt.c, pSD.b, pSD.l)
CUT            = 0.16       # Cont side
CUT_SPACE      = 0.20       # between every pair of Cont, corners included
CUT_ENCLOSURE  = 0.07       # Activ and Metal1 beyond Cont
PSD_OVERLAP    = 0.20       # pSD beyond Activ on both edges of the ring
PSD_NOTCH      = 0.31
PSD_HOLE_AREA  = 0.25       # um2

# --------------------------------------------------------------------------
# ground_shield: plate x across the line, y along it, line width t (um)
# --------------------------------------------------------------------------

SHIELD = {
    "s": {"x": 20.0, "y": 50.0, "t": 10.0},
    "m": {"x": 40.0, "y": 100.0, "t": 10.0},
    "l": {"x": 80.0, "y": 200.0, "t": 10.0},
}

LINE_WIDTH     = 10.0       # TopMetal2, centred over the plates

# Slits in the Metal1 to Metal3 plates (rules Slt.a to Slt.h)
SLIT_FREE      = 30.0       # Slt.c, widest metal that needs no slit
SLIT_WIDTH     = 3.0        # Slt.a asks 2.8 at least
SLIT_LONGEST   = 18.0       # Slt.b allows 20
SLIT_BRIDGE    = 2.0        # metal between slits of one column
SLIT_MARGIN    = 2.0        # plate edge to slit, Slt.f asks 1.0
STRIP          = 26.0       # widest solid strip between slit columns
VIA_CLEARANCE  = 0.3        # Slt.h, slit to Cont, Via1 and Via2

GRID = 0.005

# --------------------------------------------------------------------------
# Fields and their ranges
# --------------------------------------------------------------------------

OPENING_LEAST  = round(PSD_NOTCH + 2 * PSD_OVERLAP, 4)
WIDTH_LEAST    = round(CUT + 2 * CUT_ENCLOSURE, 4)

# The kit sets every lower end. A ring is kept to 10 um, because a wider one
# brings the 0.6 um spacing of M1.f to whatever it encloses, and its opening
# to 200 um, which holds inductor_l, the largest primitive placed outside the
# unit cells. A plate is kept to 250 um along the line, past topmetal_line_l
# (200 um), and 120 um across it, more than six oxide heights beyond either
# edge of the widest line. Its full via arrays set drc time by area.
#
# x and t step by 0.01 um, so the centred line lands on the 5 nm grid.
FIELDS = {
    "guard_ring": [
        Field("x", OPENING_LEAST, 200.0),
        Field("y", OPENING_LEAST, 200.0),
        Field("w", WIDTH_LEAST, 10.0),
    ],
    "ground_shield": [
        Field("x", 2.0, 120.0, grid=0.01),
        Field("y", 2.0, 250.0),
        Field("t", 2.0, 25.0, grid=0.01, default=LINE_WIDTH),
    ],
}

NAMED = {"guard_ring": RING, "ground_shield": SHIELD}

# Smallest and largest accepted cells, then the drawing cases that they miss:
# a slit plate whose columns close in on the widest line it takes, and a wide
# plate too short to need slits.
OFF_GRID = {
    "guard_ring": ["x0p71_y1p21_w0p3", "x200_y200_w10"],
    "ground_shield": ["x2_y2_t2", "x120_y250_t25", "x35p6_y100_t25", "x120_y30"],
}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 4)


# --------------------------------------------------------------------------
# Sizes
# --------------------------------------------------------------------------

def known(primitive, kit_name):
    served(primitive, kit_name)
    if primitive not in PRIMITIVES:
        raise SizeError(f"no shield primitive {primitive!r}; there are {', '.join(PRIMITIVES)}")


def across(primitive, values):
    """The values, or a SizeError for a pair of fields that the kit's rules forbid together."""
    if primitive == "guard_ring":
        x, y = values["x"], values["y"]
        hole = (x - 2 * PSD_OVERLAP) * (y - 2 * PSD_OVERLAP)
        if hole < PSD_HOLE_AREA - 1e-9:
            least = snap_up(PSD_HOLE_AREA / (min(x, y) - 2 * PSD_OVERLAP) + 2 * PSD_OVERLAP)
            raise SizeError(f"{primitive}: a {x:g} x {y:g} um opening leaves a pSD hole of {hole:.4g} um2, "
                            f"under the {PSD_HOLE_AREA:g} um2 of pSD.l, so at {min(x, y):g} um the other side "
                            f"takes {least:g} to 200 um")
        return values

    x, y, t = values["x"], values["y"], values["t"]
    widest = line_room(x) if slit(x, y) else x
    if t > widest + 1e-9:
        reason = "clear of the slit columns" if slit(x, y) else "on the plate"
        raise SizeError(f"{primitive}: on a {x:g} x {y:g} um plate t takes 2 to {widest:g} um, "
                        f"so the line lies {reason}, not {t:g}")
    return values


def size_values(primitive, size, kit_name=kit.KIT):
    known(primitive, kit_name)
    if isinstance(size, str) and size in NAMED[primitive]:
        return dict(NAMED[primitive][size])
    return across(primitive, parsed(primitive, size, FIELDS[primitive]))


def size_of(primitive, values):
    known(primitive, kit.KIT)
    if not isinstance(values, dict):
        raise SizeError(f"{primitive}: values must be a dict by key, not {values!r}")
    fields = FIELDS[primitive]
    strangers = sorted(set(values) - {field.key for field in fields})
    if strangers:
        raise SizeError(f"{primitive}: no key {', '.join(strangers)}; the keys are "
                        f"{', '.join(field.key for field in fields)}")
    full = {}
    for field in fields:
        if field.key not in values and field.default is None:
            raise SizeError(f"{primitive}: the values give no {field.key}")
        full[field.key] = values.get(field.key, field.default)
    size = size_name(primitive, fields, full)
    across(primitive, parsed(primitive, size, fields))
    return size


def cell_name(primitive, size, kit_name=kit.KIT):
    size_values(primitive, size, kit_name)
    return f"{primitive}_{size}"


# --------------------------------------------------------------------------
# Guard ring: bands and the areas that their Cont arrays fill
# --------------------------------------------------------------------------

def ring_bands(x, y, width):
    """South, north, west and east bands (x0, y0, x1, y1) around the opening at the origin."""
    return [(-width, -width, x + width, 0.0), (-width, y, x + width, y + width),
            (-width, 0.0, 0.0, y), (x, 0.0, x + width, y)]


def ring_contacts(x, y, width):
    """
    Areas in which each band's Cont array is centred. The south and north
    arrays run the full length and the side arrays stop one Cont space short
    of them, because the side bands end where the corner arrays begin and two
    centred arrays would otherwise meet closer than Cnt.b.
    """
    inset = CUT_ENCLOSURE
    gap = CUT_SPACE - CUT_ENCLOSURE
    return [(-width + inset, -width + inset, x + width - inset, -inset),
            (-width + inset, y + inset, x + width - inset, y + width - inset),
            (-width + inset, gap, -inset, y - gap),
            (x + inset, gap, x + width - inset, y - gap)]


# --------------------------------------------------------------------------
# Slits, outside the line's footprint
# --------------------------------------------------------------------------

def slit(width, length):
    """Whether a plate needs slits, which Slt.c asks only when both sides pass 30 um."""
    return width > SLIT_FREE and length > SLIT_FREE


def line_room(width):
    """Widest line whose footprint stays on the via strips between the centre slit columns."""
    return snap(min(STRIP, width - 2 * (SLIT_WIDTH + SLIT_MARGIN)) - 2 * VIA_CLEARANCE)


def slit_columns(width):
    """x ranges of the slit columns across a plate, symmetric about its centre."""
    if width <= SLIT_FREE:
        return []
    centre = min(STRIP, width - 2 * (SLIT_WIDTH + SLIT_MARGIN))

    # outer strips share what the centre strip leaves on each side
    side = (width - centre) / 2
    count = 1
    while (side - count * SLIT_WIDTH) / count > STRIP:
        count += 1
    strip = (side - count * SLIT_WIDTH) / count

    columns = []
    for index in range(count):
        inner = width / 2 - centre / 2 - index * (SLIT_WIDTH + strip)
        left = (snap(inner - SLIT_WIDTH), snap(inner))
        columns += [left, (snap(width - left[1]), snap(width - left[0]))]
    return sorted(columns)


def slit_rows(length):
    """y ranges of the slits in one column, filling the plate's length."""
    span = length - 2 * SLIT_MARGIN
    count = math.ceil((span + SLIT_BRIDGE) / (SLIT_LONGEST + SLIT_BRIDGE))
    slit_length = (span + SLIT_BRIDGE) / count - SLIT_BRIDGE
    return [(snap(SLIT_MARGIN + index * (slit_length + SLIT_BRIDGE)),
             snap(SLIT_MARGIN + index * (slit_length + SLIT_BRIDGE) + slit_length))
            for index in range(count)]


def slits(width, length):
    """Slit boxes (x0, y0, x1, y1) of one plate, the same on every metal."""
    if not slit(width, length):
        return []
    return [(x0, y0, x1, y1) for x0, x1 in slit_columns(width) for y0, y1 in slit_rows(length)]


def strips(width):
    """x ranges of the solid strips between slit columns, where the vias go."""
    edges = [0.0]
    for x0, x1 in slit_columns(width):
        edges += [snap(x0 - VIA_CLEARANCE), snap(x1 + VIA_CLEARANCE)]
    edges.append(width)
    return list(zip(edges[::2], edges[1::2]))


def via_strips(width, length):
    """Strips of a plate that the vias fill, the whole plate where it carries no slit."""
    return strips(width) if slit(width, length) else [(0.0, width)]


def line(width, length, line_width=LINE_WIDTH):
    return (snap(width / 2 - line_width / 2), 0.0, snap(width / 2 + line_width / 2), length)


# --------------------------------------------------------------------------
# Schematics: both cells hold no device, only their ports
# --------------------------------------------------------------------------

def schematic(primitive, size):
    name = cell_name(primitive, size)
    values = size_values(primitive, size)
    if primitive == "guard_ring":
        lines = [
            f"* {name}: substrate ring of {values['w']:g} um around a {values['x']:g} x {values['y']:g} um opening",
            f".subckt {name} gnd",
        ]
    else:
        lines = [
            f"* {name}: Metal1 to Metal3 shield of {values['x']:g} x {values['y']:g} um "
            f"under a {values['t']:g} um TopMetal2 line",
            f".subckt {name} gnd line",
        ]
    return "\n".join([*lines, ".ends"]) + "\n"
