# ==========================================================================
# bypass_params.py   bypass array sizes and schematics
# ==========================================================================

import math

from murpacells import kit
from murpacells.layout import sizes
from murpacells.layout.sizes import Field, SizeError, served

# --------------------------------------------------------------------------
# Units of the named sizes
# --------------------------------------------------------------------------

CMIM_SIDE   = 25.0      # um, one cap_cmim unit, about 0.94 pF
CMIM_SPACE  = 1.0       # um between MIM edges, so the Metal5 plates overlap
RPPD_W      = 20.0      # um, one rppd segment, about 10 ohm
RPPD_L      = 0.5       # um

# cmim_array units per side and rppd_array segments of the named sizes
SIZES = {"s": 1, "m": 2, "l": 4}

# cmim_array units per side and rppd_array segments of each damped_bypass
# size. Each pair damps the bond wire against its own capacitance: the
# rppd_array's resistance is close to sqrt(L / C) of that loop.
BYPASS = {
    "s": {"node": "cascode node", "units": 1, "segments": 4},
    "m": {"node": "bias node",    "units": 2, "segments": 2},
    "l": {"node": "vcc",          "units": 4, "segments": 1},
}

# --------------------------------------------------------------------------
# Model figures, typical corner
# --------------------------------------------------------------------------

CAP_AREA    = 1.5e-3    # pF/um2, cap_carea
CAP_EDGE    = 40e-6     # pF/um, CJSW of cmim_core
RPPD_SHEET  = 260.0     # ohm, rsh_rppd
RPPD_END    = 35.0      # ohm um at each head, rzspec of rppd

# --------------------------------------------------------------------------
# Spelled sizes
# --------------------------------------------------------------------------

GRID        = 0.005     # um
MIM_AREA    = 1.3       # um2, rule MIM.f

# A cmim side stops at 70 um, where one unit holds 7.4 pF. The PCell's Cmax
# is 8 pF and rule MIM.g allows 5625 um2, so a larger bank takes more units.
# The kit lets rppd run to 1 mm either way. The ends here are about twice
# what the driver places, to keep the largest cell within a signoff run.
# The damped_bypass c ends at sixteen units of 25 um, as the named l, and
# with r it spans sqrt(L / C) of a 1 nH bond wire (8 to 45 ohm) with room.
FIELDS = {
    "cmim_array": [
        Field("w", 1.14,  70.0,   "um",       GRID),
        Field("l", 1.14,  70.0,   "um",       GRID),
        Field("m", 1,     16,     "units",    1,      default=1, integer=True),
    ],
    "rppd_array": [
        Field("w", 0.5,   50.0,   "um",       GRID),
        Field("l", 0.5,   100.0,  "um",       GRID),
        Field("m", 1,     16,     "units",    1,      default=1, integer=True),
        Field("n", 1,     8,      "segments", 1,      default=1, integer=True),
    ],
    "damped_bypass": [
        Field("c", 0.5,   15.06,  "pF",       0.01),
        Field("r", 1.0,   500.0,  "ohm",      0.1),
    ],
}

# Smallest and largest values, the driver's sizes, and two drawing cases
# that those miss: a short last row of oblong units (w30_l12p5_m7) and a
# resistor taller than its plates (c0p5_r500).
OFF_GRID = {
    "cmim_array": [
        "w1p14_l1p145", "w70_l70_m16",
        "w10p9_l10p9", "w8p8_l8p8", "w20_l20", "w25_l25_m16",
        "w30_l12p5_m7",
    ],
    "rppd_array": [
        "w0p5_l0p5", "w50_l100_m16_n8",
        "w11p1_l0p5", "w20_l0p5_m10", "w10_l0p5",
        "w1_l20", "w1_l34", "w1_l11", "w1_l12", "w1_l10p1",
    ],
    "damped_bypass": ["c0p5_r1", "c15p06_r500", "c0p5_r500"],
}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# --------------------------------------------------------------------------
# Drawn values
# --------------------------------------------------------------------------

def unit_capacitance(width, length):
    return CAP_AREA * width * length + CAP_EDGE * 2 * (width + length)


def segment_resistance(width, length):
    return (RPPD_SHEET * length + 2 * RPPD_END) / width


def capacitance(values):
    """pF of a cmim_array."""
    return values["m"] * unit_capacitance(values["w"], values["l"])


def resistance(values):
    """Ohm of an rppd_array."""
    return values["n"] * segment_resistance(values["w"], values["l"]) / values["m"]


# --------------------------------------------------------------------------
# Sizes
# --------------------------------------------------------------------------

def known(primitive):
    if primitive not in FIELDS:
        raise SizeError(f"no bypass primitive {primitive!r}; there are {', '.join(FIELDS)}")


def named_arrays(size):
    values = BYPASS[size]
    return ({"w": CMIM_SIDE, "l": CMIM_SIDE, "m": values["units"] ** 2},
            {"w": RPPD_W, "l": RPPD_L, "m": 1, "n": values["segments"]})


def named_values(primitive, size):
    count = SIZES[size]
    if primitive == "cmim_array":
        return {"w": CMIM_SIDE, "l": CMIM_SIDE, "m": count * count}
    if primitive == "rppd_array":
        return {"w": RPPD_W, "l": RPPD_L, "m": 1, "n": count}
    capacitor, resistor = named_arrays(size)
    return {"c": round(capacitance(capacitor), 4), "r": round(resistance(resistor), 4)}


def across(primitive, values):
    if primitive == "cmim_array" and values["w"] * values["l"] < MIM_AREA - 1e-9:
        raise SizeError(f"cmim_array: a unit of {values['w']:g} x {values['l']:g} um is "
                        f"{values['w'] * values['l']:.4f} um2, under the {MIM_AREA:g} um2 of rule MIM.f")


def size_values(primitive, size, kit_name=kit.KIT):
    """Values of a named size s, m, l or of a spelled one such as w10p9_l10p9."""
    served(primitive, kit_name)
    known(primitive)
    if isinstance(size, str) and size in SIZES:
        return named_values(primitive, size)
    values = sizes.parsed(primitive, size, FIELDS[primitive])
    across(primitive, values)
    return values


def size_of(primitive, values):
    """Spelled size of a dict of values, keys left out taking their defaults."""
    known(primitive)
    fields = FIELDS[primitive]
    extra = sorted(set(values) - {field.key for field in fields})
    if extra:
        raise SizeError(f"{primitive} has no key {', '.join(extra)}")

    checked = {}
    for field in fields:
        value = values.get(field.key, field.default)
        if value is None:
            raise SizeError(f"{primitive}: no value for {field.key}")
        checked[field.key] = sizes.checked(primitive, field, value)
    across(primitive, checked)
    return sizes.size_name(primitive, fields, checked)


def cell_name(primitive, size, kit_name=kit.KIT):
    size_values(primitive, size, kit_name)
    return f"{primitive}_{size}"


# --------------------------------------------------------------------------
# damped_bypass arrays
# --------------------------------------------------------------------------

def bypass_arrays(size, kit_name=kit.KIT):
    """cmim_array and rppd_array values of a damped_bypass size."""
    values = size_values("damped_bypass", size, kit_name)
    if size in BYPASS:
        return named_arrays(size)

    # fewest square units of at most CMIM_SIDE, then the side that gives c
    units = math.ceil(values["c"] / unit_capacitance(CMIM_SIDE, CMIM_SIDE) - 1e-9)
    share = values["c"] / units
    side = (math.sqrt(4 * CAP_EDGE ** 2 + CAP_AREA * share) - 2 * CAP_EDGE) / CAP_AREA
    side = min(snap(side), CMIM_SIDE)
    capacitor = {"w": side, "l": side, "m": units}

    # one segment RPPD_W wide, with the fewest in parallel that keep it RPPD_L or longer
    parallel = math.ceil(segment_resistance(RPPD_W, RPPD_L) / values["r"] - 1e-9)
    length = (values["r"] * parallel * RPPD_W - 2 * RPPD_END) / RPPD_SHEET
    resistor = {"w": RPPD_W, "l": max(snap(length), RPPD_L), "m": parallel, "n": 1}
    return capacitor, resistor


def child_name(primitive, values, parent):
    """A damped_bypass's own copy of an array, named after its size and parent."""
    return f"{primitive}_{size_of(primitive, values)}_{parent}"


# --------------------------------------------------------------------------
# Schematics
# --------------------------------------------------------------------------

def um(value):
    return f"{value:g}e-6"


def cmim_array(name, values):
    return [
        f"* {name}: {values['m']} cap_cmim in parallel, w = {values['w']:g} um, l = {values['l']:g} um",
        f".subckt {name} top bot",
        f"XC top bot cap_cmim w={um(values['w'])} l={um(values['l'])} m={values['m']}",
        ".ends",
    ]


def rppd_array(name, values):
    segments = values["n"]
    nets = ["a", *(f"n{index}" for index in range(1, segments)), "b"]
    return [
        f"* {name}: {segments} rppd in series, each {values['m']} in parallel, "
        f"w = {values['w']:g} um, l = {values['l']:g} um",
        f".subckt {name} a b gnd",
        *(f"XR{index} {nets[index]} {nets[index + 1]} gnd rppd "
          f"w={um(values['w'])} l={um(values['l'])} m={values['m']} b=0"
          for index in range(segments)),
        ".ends",
    ]


def damped_bypass(name, size):
    capacitor_values, resistor_values = bypass_arrays(size)
    capacitor = child_name("cmim_array", capacitor_values, name)
    resistor = child_name("rppd_array", resistor_values, name)
    node = BYPASS[size]["node"] if size in BYPASS else "supply node"
    return [
        *cmim_array(capacitor, capacitor_values),
        "",
        *rppd_array(resistor, resistor_values),
        "",
        f"* {name}: damped bypass of the {node}",
        f".subckt {name} node gnd",
        f"XR node mid gnd {resistor}",
        f"XC mid gnd {capacitor}",
        ".ends",
    ]


def schematic(primitive, size):
    name = cell_name(primitive, size)
    if primitive == "cmim_array":
        lines = cmim_array(name, size_values(primitive, size))
    elif primitive == "rppd_array":
        lines = rppd_array(name, size_values(primitive, size))
    else:
        lines = damped_bypass(name, size)
    return "\n".join(lines) + "\n"
