# ==========================================================================
# test_bypass_params.py   bypass array sizes, schematics and drawn cells
# ==========================================================================

import math
import tomllib
from pathlib import Path

import pytest

from murpacells import kit
from murpacells.layout import bypass_params
from murpacells.layout.sizes import SizeError, spelled
from common import kit_term

ROOT = Path(__file__).resolve().parents[1]
ARRAYS = ["cmim_array", "rppd_array"]
PRIMITIVES = [*ARRAYS, "damped_bypass"]

# a size inside every range, the base for moving one field at a time
MIDDLE = {
    "cmim_array":    {"w": 10.0, "l": 10.0, "m": 4},
    "rppd_array":    {"w": 10.0, "l": 10.0, "m": 2, "n": 2},
    "damped_bypass": {"c": 2.0, "r": 30.0},
}

# kit device sizes of the driver's schematic
DRIVER = {
    "cmim_array": ["w10p9_l10p9", "w8p8_l8p8", "w20_l20", "w25_l25_m16"],
    "rppd_array": ["w11p1_l0p5", "w20_l0p5_m10", "w1_l20", "w1_l34", "w1_l11", "w1_l12", "w1_l10p1", "w10_l0p5"],
}


def spelled_size(primitive, values):
    fields = bypass_params.FIELDS[primitive]
    return "_".join(field.key + spelled(values[field.key]) for field in fields
                    if field.default is None or values[field.key] != field.default)


def field_ends():
    return [(primitive, field) for primitive, fields in bypass_params.FIELDS.items() for field in fields]


# --------------------------------------------------------------------------
# Field ranges
# --------------------------------------------------------------------------

@pytest.mark.parametrize("primitive, field", field_ends(), ids=lambda item: getattr(item, "key", item))
def test_each_end_is_accepted_and_one_step_past_it_fails(primitive, field):
    for inside, outside in ((field.low, field.low - field.grid), (field.high, field.high + field.grid)):
        values = dict(MIDDLE[primitive], **{field.key: inside})
        size = spelled_size(primitive, values)
        assert bypass_params.size_values(primitive, size)[field.key] == pytest.approx(inside)
        assert bypass_params.cell_name(primitive, size) == f"{primitive}_{size}"

        values[field.key] = outside
        with pytest.raises(SizeError, match=rf"{field.key} takes {field.low:g} to {field.high:g} {field.unit}, not {outside:g}$"):
            bypass_params.size_values(primitive, spelled_size(primitive, values))
        with pytest.raises(SizeError, match=rf"{field.key} takes"):
            bypass_params.size_of(primitive, values)


@pytest.mark.parametrize("primitive, field", field_ends(), ids=lambda item: getattr(item, "key", item))
def test_value_off_the_grid_fails(primitive, field):
    values = dict(MIDDLE[primitive], **{field.key: MIDDLE[primitive][field.key] + field.grid / 2})
    with pytest.raises(SizeError, match=rf"{field.key} = .* is off the"):
        bypass_params.size_of(primitive, values)


@pytest.mark.parametrize("size", ["w1p14_l1p145", "w1p145_l1p14"])
def test_smallest_mim_area_holds_in_either_order(size):
    values = bypass_params.size_values("cmim_array", size)
    assert values["w"] * values["l"] >= bypass_params.MIM_AREA


@pytest.mark.parametrize("size", ["w1p14_l1p14", "w1p14_l1p14_m16"])
def test_mim_under_the_smallest_area_fails(size):
    with pytest.raises(SizeError, match=r"1\.14 x 1\.14 um is 1\.2996 um2, under the 1\.3 um2 of rule MIM\.f"):
        bypass_params.size_values("cmim_array", size)
    with pytest.raises(SizeError, match="MIM.f"):
        bypass_params.size_of("cmim_array", {"w": 1.14, "l": 1.14})


# --------------------------------------------------------------------------
# Garbled and non-canonical sizes, kit
# --------------------------------------------------------------------------

@pytest.mark.parametrize("primitive", PRIMITIVES)
@pytest.mark.parametrize("size", ["xl", "n3", "N2", "2x2", "w10_lx", "w10_l10_q1", "c2_r30_", "_c2", "w-1_l5",
                                  "W10_L10", "w10 l10", "", None, 2, ["w10", "l10"]])
def test_garbled_size_fails(primitive, size):
    with pytest.raises(SizeError):
        bypass_params.size_values(primitive, size)
    with pytest.raises(SizeError):
        bypass_params.cell_name(primitive, size)


@pytest.mark.parametrize("primitive, size, canonical", [
    ("cmim_array",    "l10_w10",            "w10_l10"),
    ("cmim_array",    "w10_l10_m1",         "w10_l10"),
    ("cmim_array",    "m4_w10_l10",         "w10_l10_m4"),
    ("rppd_array",    "w20_l0p5_n3_m2",     "w20_l0p5_m2_n3"),
    ("rppd_array",    "w20_l0p5_m1_n1",     "w20_l0p5"),
    ("damped_bypass", "r30_c2",             "c2_r30"),
])
def test_keys_out_of_order_or_at_default_name_the_canonical_size(primitive, size, canonical):
    with pytest.raises(SizeError, match=f"is spelled '{canonical}'"):
        bypass_params.size_values(primitive, size)
    assert bypass_params.size_values(primitive, canonical)


@pytest.mark.parametrize("primitive, size", [
    ("cmim_array",    "w5p0_l5"),
    ("cmim_array",    "w10p90_l10p9"),
    ("cmim_array",    "w010_l10"),
    ("rppd_array",    "w20_l0p500"),
    ("damped_bypass", "c2p0_r30"),
])
def test_trailing_or_leading_zeros_fail(primitive, size):
    with pytest.raises(SizeError, match="is not a key"):
        bypass_params.size_values(primitive, size)


@pytest.mark.parametrize("primitive, size", [("cmim_array", "w10_l10_m2.5"), ("cmim_array", "w10_l10_m2p5"),
                                             ("rppd_array", "w20_l0p5_n1p5")])
def test_fractional_count_fails(primitive, size):
    with pytest.raises(SizeError):
        bypass_params.size_values(primitive, size)


def test_key_given_twice_fails():
    with pytest.raises(SizeError, match="w is given twice"):
        bypass_params.size_values("cmim_array", "w10_w10_l10")


def test_size_without_a_required_key_fails():
    with pytest.raises(SizeError, match="gives no l"):
        bypass_params.size_values("cmim_array", "w10")
    with pytest.raises(SizeError, match="no value for r"):
        bypass_params.size_of("damped_bypass", {"c": 2.0})


def test_unknown_key_and_primitive_fail():
    with pytest.raises(SizeError, match="has no key d"):
        bypass_params.size_of("cmim_array", {"w": 10, "l": 10, "d": 3})
    with pytest.raises(SizeError, match="no bypass primitive"):
        bypass_params.size_values("mim_array", "s")
    with pytest.raises(SizeError, match="no bypass primitive"):
        bypass_params.size_of("mim_array", {"w": 10})


@pytest.mark.parametrize("primitive", PRIMITIVES)
@pytest.mark.parametrize("size", ["s", "w10_l10", "c2_r30"])
def test_unknown_kit_fails(primitive, size):
    with pytest.raises(kit.KitError, match="nokit"):
        bypass_params.size_values(primitive, size, kit_name="nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        bypass_params.cell_name(primitive, size, kit_name="nokit")


def test_unknown_kit_fails_for_the_bypass_arrays():
    with pytest.raises(kit.KitError, match="nokit"):
        bypass_params.bypass_arrays("c2_r30", kit_name="nokit")


# --------------------------------------------------------------------------
# Named sizes and size_of
# --------------------------------------------------------------------------

@pytest.mark.parametrize("size, units, segments", [("s", 1, 1), ("m", 4, 2), ("l", 16, 4)])
def test_named_array_sizes_keep_their_values(size, units, segments):
    assert bypass_params.size_values("cmim_array", size) == {"w": 25.0, "l": 25.0, "m": units}
    assert bypass_params.size_values("rppd_array", size) == {"w": 20.0, "l": 0.5, "m": 1, "n": segments}
    for primitive in PRIMITIVES:
        assert bypass_params.cell_name(primitive, size) == f"{primitive}_{size}"


@pytest.mark.parametrize("size, units, segments, c, r", [
    ("s", 1,  4, 0.9415, 40.0),
    ("m", 4,  2, 3.766,  20.0),
    ("l", 16, 1, 15.064, 10.0),
])
def test_named_bypass_sizes_keep_their_arrays(size, units, segments, c, r):
    capacitor, resistor = bypass_params.bypass_arrays(size)
    assert capacitor == {"w": 25.0, "l": 25.0, "m": units}
    assert resistor == {"w": 20.0, "l": 0.5, "m": 1, "n": segments}
    assert bypass_params.size_values("damped_bypass", size) == {"c": c, "r": r}


@pytest.mark.parametrize("primitive, values, size", [
    ("cmim_array",    {"w": 25, "l": 25, "m": 9},           "w25_l25_m9"),
    ("cmim_array",    {"w": 10.9, "l": 10.9},               "w10p9_l10p9"),
    ("cmim_array",    {"w": 25e0, "l": 25.0, "m": 16.0},    "w25_l25_m16"),
    ("rppd_array",    {"w": 20, "l": 0.5, "n": 3},          "w20_l0p5_n3"),
    ("rppd_array",    {"w": 20, "l": 0.5, "m": 10},         "w20_l0p5_m10"),
    ("damped_bypass", {"c": 2.2, "r": 35},                  "c2p2_r35"),
])
def test_size_of_spells_the_canonical_size(primitive, values, size):
    assert bypass_params.size_of(primitive, values) == size
    expected = {field.key: values.get(field.key, field.default) for field in bypass_params.FIELDS[primitive]}
    assert bypass_params.size_values(primitive, size) == pytest.approx(expected)


def test_numbered_sizes_are_renamed_to_their_values():
    assert bypass_params.size_values("cmim_array", "w25_l25_m9") == {"w": 25.0, "l": 25.0, "m": 9}
    assert bypass_params.size_values("rppd_array", "w20_l0p5_n3") == {"w": 20.0, "l": 0.5, "m": 1, "n": 3}
    for primitive in ARRAYS:
        with pytest.raises(SizeError):
            bypass_params.cell_name(primitive, "n3")


def test_signoff_cells_of_the_bypass_primitives_are_accepted():
    """Fails while signoff/primitives.toml still names a size the generator no longer takes."""
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    rejected = []
    for cell in config["library"]["cells"]:
        primitive = next((name for name in PRIMITIVES if cell.startswith(name + "_")), None)
        if primitive is None:
            continue
        try:
            bypass_params.cell_name(primitive, cell.removeprefix(primitive + "_"))
        except SizeError:
            rejected.append(cell)
    assert rejected == []


# --------------------------------------------------------------------------
# Off-grid cells
# --------------------------------------------------------------------------

@pytest.mark.parametrize("primitive", PRIMITIVES)
def test_off_grid_sizes_are_canonical_and_distinct(primitive):
    listed = bypass_params.OFF_GRID[primitive]
    assert len(set(listed)) == len(listed)
    for size in listed:
        values = bypass_params.size_values(primitive, size)
        assert bypass_params.size_of(primitive, values) == size


@pytest.mark.parametrize("primitive", PRIMITIVES)
def test_off_grid_holds_the_smallest_and_largest_values(primitive):
    fields = bypass_params.FIELDS[primitive]
    values = [bypass_params.size_values(primitive, size) for size in bypass_params.OFF_GRID[primitive]]
    assert {field.key: field.high for field in fields} in values

    lowest = {field.key: field.low for field in fields}
    if primitive == "cmim_array":
        lowest["l"] = math.ceil(bypass_params.MIM_AREA / lowest["w"] / 0.005) * 0.005
    assert any(all(entry[key] == pytest.approx(value) for key, value in lowest.items()) for entry in values)


@pytest.mark.parametrize("primitive", ARRAYS)
def test_off_grid_holds_the_driver_sizes(primitive):
    assert set(DRIVER[primitive]) <= set(bypass_params.OFF_GRID[primitive])


def test_driver_netlist_sizes_are_all_accepted():
    path = ROOT / "build" / "netlists" / "driver.spice"
    if not path.is_file():
        pytest.fail("build/netlists/driver.spice is missing: run make driver first")
    primitives = {"cap_cmim": "cmim_array", "rppd": "rppd_array"}
    found = 0
    for line in path.read_text().splitlines():
        words = line.split()
        bare = [word for word in words if "=" not in word]
        if not words or not words[0].upper().startswith("X") or bare[-1] not in primitives:
            continue
        given = dict(word.split("=", 1) for word in words if "=" in word)
        values = {key: round(float(given[key]) * 1e6, 6) for key in ("w", "l")}
        values["m"] = int(given.get("m", 1))
        bypass_params.size_of(primitives[bare[-1]], values)
        found += 1
    assert found > 10


# --------------------------------------------------------------------------
# Schematics
# --------------------------------------------------------------------------

def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


@pytest.mark.parametrize("size, units, width", [("s", 1, "25e-6"), ("w25_l25_m9", 9, "25e-6"), ("l", 16, "25e-6"),
                                                ("w30_l12p5_m7", 7, "30e-6")])
def test_cmim_array_schematic_has_top_plate_first(size, units, width):
    text = bypass_params.schematic("cmim_array", size)
    assert f".subckt cmim_array_{size} top bot" in text
    (device,) = instances(text)
    assert device[1:4] == ["top", "bot", "cap_cmim"]
    assert f"w={width}" in device and f"m={units}" in device


@pytest.mark.parametrize("size, segments, parallel", [("s", 1, 1), ("m", 2, 1), ("w20_l0p5_n3", 3, 1), ("l", 4, 1),
                                                      ("w20_l0p5_m10", 1, 10), ("w9p32_l43p17_m14_n6", 6, 14)])
def test_rppd_array_schematic_is_one_series_chain(size, segments, parallel):
    text = bypass_params.schematic("rppd_array", size)
    assert f".subckt rppd_array_{size} a b gnd" in text
    chain = instances(text)
    assert len(chain) == segments
    assert chain[0][1] == "a" and chain[-1][2] == "b"
    for first, second in zip(chain, chain[1:]):
        assert first[2] == second[1]
    assert all(device[3:5] == ["gnd", "rppd"] and f"m={parallel}" in device for device in chain)


@pytest.mark.parametrize("size", ["s", "m", "l", "c2p2_r35", "c0p5_r1"])
def test_damped_bypass_puts_the_resistor_at_the_node(size):
    capacitor_values, resistor_values = bypass_params.bypass_arrays(size)
    text = bypass_params.schematic("damped_bypass", size)
    lines = text.splitlines()
    top = lines.index(f".subckt damped_bypass_{size} node gnd")
    resistor, capacitor = (line.split() for line in lines[top + 1:top + 3])
    assert resistor[1:4] == ["node", "mid", "gnd"]
    assert resistor[4] == f"rppd_array_{bypass_params.size_of('rppd_array', resistor_values)}_damped_bypass_{size}"
    assert capacitor[1:3] == ["mid", "gnd"]
    assert capacitor[3] == f"cmim_array_{bypass_params.size_of('cmim_array', capacitor_values)}_damped_bypass_{size}"
    assert f".subckt {resistor[4]} a b gnd" in text
    assert f".subckt {capacitor[3]} top bot" in text


def test_damping_falls_as_the_capacitance_rises():
    """Each named size pairs more capacitance with fewer segments, so R stays near sqrt(L / C)."""
    for values in bypass_params.BYPASS.values():
        assert values["units"] ** 2 * values["segments"] ** 2 == 16


# --------------------------------------------------------------------------
# damped_bypass values against the kit's model figures
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def figures():
    return {
        "area": kit_term("cornerCAP.lib", r"(?m)^\.param\s+cap_carea\s*=\s*([\d.eE+-]+)\s*$", "cap_typ") * 1e12,
        "edge": kit_term("capacitors_mod.lib", r"(?i)\.model\s+cmim_core\s+C\s*\(.*CJSW=([\d.eE+-]+)") * 1e12,
        "sheet": kit_term("cornerRES.lib", r"(?m)^\s*\.param\s+rsh_rppd\s*=\s*([\d.]+)\s*$", "res_typ"),
        "end": kit_term("resistors_mod.lib", r"(?ms)\.subckt rppd .*?\+rzspec=([\d.eE+-]+)") * 1e6,
    }


def drawn(figures, capacitor, resistor):
    c = capacitor["m"] * (figures["area"] * capacitor["w"] * capacitor["l"]
                          + figures["edge"] * 2 * (capacitor["w"] + capacitor["l"]))
    r = resistor["n"] * (figures["sheet"] * resistor["l"] + 2 * figures["end"]) / resistor["w"] / resistor["m"]
    return c, r


def test_model_figures_are_the_kits(figures):
    assert bypass_params.CAP_AREA == pytest.approx(figures["area"], rel=1e-9)
    assert bypass_params.CAP_EDGE == pytest.approx(figures["edge"], rel=1e-9)
    assert bypass_params.RPPD_SHEET == pytest.approx(figures["sheet"], rel=1e-9)
    assert bypass_params.RPPD_END == pytest.approx(figures["end"], rel=1e-9)


def bypass_sweep():
    fields = {field.key: field for field in bypass_params.FIELDS["damped_bypass"]}
    c, r = fields["c"], fields["r"]
    for step in range(round((c.high - c.low) / c.grid) + 1):
        yield round(c.low + step * c.grid, 6), 30.0
    for step in range(round((r.high - r.low) / r.grid) + 1):
        yield 2.0, round(r.low + step * r.grid, 6)


def test_every_bypass_size_draws_within_two_percent(figures):
    worst = []
    for c, r in bypass_sweep():
        size = bypass_params.size_of("damped_bypass", {"c": c, "r": r})
        capacitor, resistor = bypass_params.bypass_arrays(size)
        bypass_params.size_of("cmim_array", capacitor)
        bypass_params.size_of("rppd_array", resistor)
        assert capacitor["w"] == capacitor["l"] <= bypass_params.CMIM_SIDE
        assert resistor["w"] == bypass_params.RPPD_W and resistor["n"] == 1
        drawn_c, drawn_r = drawn(figures, capacitor, resistor)
        worst.append((abs(drawn_c / c - 1), abs(drawn_r / r - 1), size))
    assert max(entry[0] for entry in worst) < 0.02
    assert max(entry[1] for entry in worst) < 0.02


@pytest.mark.parametrize("c, units", [(0.94, 1), (0.95, 2), (1.88, 2), (1.89, 3), (15.06, 16)])
def test_bypass_takes_the_fewest_units_of_25_um(c, units):
    capacitor, _ = bypass_params.bypass_arrays(bypass_params.size_of("damped_bypass", {"c": c, "r": 30}))
    assert capacitor["m"] == units


@pytest.mark.parametrize("r, parallel", [(10.0, 1), (9.9, 2), (5.0, 2), (4.9, 3), (1.0, 10), (500.0, 1)])
def test_bypass_takes_the_fewest_resistors_in_parallel(r, parallel):
    _, resistor = bypass_params.bypass_arrays(bypass_params.size_of("damped_bypass", {"c": 2, "r": r}))
    assert resistor["m"] == parallel
    assert resistor["l"] >= bypass_params.RPPD_L


# --------------------------------------------------------------------------
# Drawn cells in build/gds
# --------------------------------------------------------------------------

MIM, POLYRES = (36, 0), (128, 0)


def drawn_cells():
    return [(primitive, size) for primitive in PRIMITIVES for size in ["s", "m", "l", *bypass_params.OFF_GRID[primitive]]]


def shapes(cell, layer):
    """Sorted (width, height) of each merged shape of a layer, and whether all are rectangles."""
    import klayout.db as db

    layout = cell.layout()
    region = db.Region()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == layer:
            region += db.Region(cell.begin_shapes_rec(index))
    region.merge()
    boxes = [polygon.bbox() for polygon in region.each()]
    sides = sorted((round(box.width() * layout.dbu, 4), round(box.height() * layout.dbu, 4)) for box in boxes)
    return sides, all(polygon.is_box() for polygon in region.each())


@pytest.mark.parametrize("primitive, size", drawn_cells())
def test_drawn_cell_agrees_with_its_name(primitive, size, figures):
    import klayout.db as db

    name = bypass_params.cell_name(primitive, size)
    gds = ROOT / "build" / "gds" / f"{name}.gds"
    netlist = ROOT / "build" / "netlists" / f"{name}.spice"
    for path in (gds, netlist):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: draw the cell first")
    assert netlist.read_text() == bypass_params.schematic(primitive, size)

    layout = db.Layout()
    layout.read(str(gds))
    (top,) = layout.top_cells()
    assert top.name == name

    if primitive == "damped_bypass":
        capacitor, resistor = bypass_params.bypass_arrays(size)
    else:
        values = bypass_params.size_values(primitive, size)
        capacitor = values if primitive == "cmim_array" else None
        resistor = values if primitive == "rppd_array" else None

    plates, boxes = shapes(top, MIM)
    bodies, bars = shapes(top, POLYRES)
    assert boxes and bars
    if capacitor:
        assert plates == [(capacitor["w"], capacitor["l"])] * capacitor["m"]
    else:
        assert plates == []
    if resistor:
        assert bodies == [(resistor["w"], resistor["l"])] * (resistor["m"] * resistor["n"])
    else:
        assert bodies == []

    if primitive == "damped_bypass":
        values = bypass_params.size_values(primitive, size)
        c, r = drawn(figures, capacitor, resistor)
        assert c == pytest.approx(values["c"], rel=0.02)
        assert r == pytest.approx(values["r"], rel=0.02)
