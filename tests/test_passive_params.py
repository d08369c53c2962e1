# ==========================================================================
# test_passive_params.py   inductor and topmetal_line cell sizes
# ==========================================================================

import os
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from murpacells import kit, passives
from murpacells.layout import passive_params as params
from murpacells.layout.sizes import SizeError
from common import needs_slit, region

ROOT = Path(__file__).resolve().parents[1]
DBU  = 0.001


def accepted(primitive, size):
    assert params.cell_name(primitive, size) == f"{primitive}_{size}"
    return params.size_values(primitive, size)


def refused(primitive, size, message):
    with pytest.raises(SizeError, match=message):
        params.cell_name(primitive, size)


# --------------------------------------------------------------------------
# Named sizes
# --------------------------------------------------------------------------

def test_named_inductors_keep_their_values():
    assert [params.size_values("inductor", size) for size in "sml"] == [
        {"w": 5.0, "s": 2.1, "d": 45.0, "nr": 1},
        {"w": 5.0, "s": 2.1, "d": 92.0, "nr": 1},
        {"w": 5.0, "s": 2.1, "d": 60.0, "nr": 2},
    ]


def test_named_lines_keep_their_values():
    assert [params.size_values("topmetal_line", size) for size in "sml"] == [
        {"l": length, "w": 10.0, "tm": 2} for length in (50.0, 100.0, 200.0)]
    assert params.shield_width(params.LINE_WIDTH) == params.SHIELD_WIDTH


@pytest.mark.parametrize("primitive", params.PRIMITIVES)
@pytest.mark.parametrize("size", ["s", "m", "l"])
def test_named_sizes_give_their_cells(primitive, size):
    assert params.cell_name(primitive, size) == f"{primitive}_{size}"


def test_signoff_holds_every_named_size():
    cells = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["library"]["cells"]
    for primitive in params.PRIMITIVES:
        assert {f"{primitive}_{size}" for size in "sml"} <= set(cells)


@pytest.mark.parametrize("size, target", [("s", 100e-12), ("m", 250e-12), ("l", 500e-12)])
def test_inductors_span_what_the_resonators_need(size, target):
    values = params.size_values("inductor", size)
    geometry = (values["w"] * 1e-6, values["s"] * 1e-6, values["d"] * 1e-6, values["nr"])
    assert passives.inductor2(*geometry).inductance == pytest.approx(target, rel=0.1)


# --------------------------------------------------------------------------
# Inductor ranges, one grid step past each end
# --------------------------------------------------------------------------

@pytest.mark.parametrize("size", [
    "w2_d60", "w29p99_d200", "w5_s2p11_d60", "w5_s6_d60", "w2_d14p76", "w5_d200", "w5_d100_nr5",
])
def test_inductor_ends_are_accepted(size):
    accepted("inductor", size)


@pytest.mark.parametrize("size, message", [
    ("w1p99_d60",    "w takes 2 to 29.99 um, not 1.99"),
    ("w30_d200",     "w takes 2 to 29.99 um, not 30"),
    ("w5_s2p09_d60", "s takes 2.1 to 6 um, not 2.09"),
    ("w5_s6p01_d60", "s takes 2.1 to 6 um, not 6.01"),
    ("w2_d14p75",    "d takes 14.76 to 200 um, not 14.75"),
    ("w5_d200p01",   "d takes 14.76 to 200 um, not 200.01"),
    ("w5_d60_nr0",   "nr takes 1 to 5 turns, not 0"),
    ("w5_d100_nr6",  "nr takes 1 to 5 turns, not 6"),
])
def test_inductor_past_an_end_fails(size, message):
    refused("inductor", size, message)


def test_diameter_follows_the_kit_minimum():
    assert params.least_diameter({"w": 5.0, "s": 2.1, "nr": 1}) == 29.25
    accepted("inductor", "w5_d29p25")
    refused("inductor", "w5_d29p24", r"d takes 29.25 to 200 um for w = 5 um, s = 2.1 um and nr = 1, not 29.24")
    accepted("inductor", "w5_d84p76_nr3")
    refused("inductor", "w5_d84p75_nr3", "d takes 84.76 to 200 um for w = 5 um")


def test_diameter_keeps_the_marker_within_400_um():
    """GFil.i: the PCell's nofill marker spans d + 2 nr (w + s + 0.01) - 2 s + 60 um."""
    accepted("inductor", "w12p31_d200_nr5")
    refused("inductor", "w12p32_d200_nr5", "d takes 180.435 to 199.9 um for w = 12.32 um, s = 2.1 um and nr = 5, not 200")
    accepted("inductor", "w12p32_d199p9_nr5")


def test_geometry_with_no_diameter_in_range_fails():
    refused("inductor", "w25_d200_nr2", "need d of 2[0-9.]+ um at least, over the 200 um that fits")


# --------------------------------------------------------------------------
# Line ranges
# --------------------------------------------------------------------------

@pytest.mark.parametrize("size", ["l10_w2", "l500", "l50_w2", "l50_w26", "l50_tm1", "l26_w26"])
def test_line_ends_are_accepted(size):
    accepted("topmetal_line", size)


@pytest.mark.parametrize("size, message", [
    ("l9p99_w2",   "l takes 10 to 500 um, not 9.99"),
    ("l500p01",    "l takes 10 to 500 um, not 500.01"),
    ("l50_w1p99",  "w takes 2 to 26 um, not 1.99"),
    ("l50_w26p01", "w takes 2 to 26 um, not 26.01"),
    ("l50_tm0",    r"tm takes 1 to 2 \(TopMetal n\), not 0"),
    ("l50_tm3",    r"tm takes 1 to 2 \(TopMetal n\), not 3"),
    ("l25p99_w26", "l takes 26 to 500 um for w = 26 um, not 25.99"),
])
def test_line_past_an_end_fails(size, message):
    refused("topmetal_line", size, message)


# --------------------------------------------------------------------------
# Spelling
# --------------------------------------------------------------------------

@pytest.mark.parametrize("primitive, size, message", [
    ("inductor",      "w5p0_d60p1",     "not a key"),
    ("inductor",      "d60p1_w5",       "is spelled 'w5_d60p1'"),
    ("inductor",      "w5_s2p1_d60p1",  "is spelled 'w5_d60p1'"),
    ("inductor",      "w5_d60p1_nr1",   "is spelled 'w5_d60p1'"),
    ("inductor",      "w5_d60p10",      "not a key"),
    ("inductor",      "w05_d60",        "not a key"),
    ("topmetal_line", "w12_l50",        "is spelled 'l50_w12'"),
    ("topmetal_line", "l50_w10",        "is spelled 'l50'"),
    ("topmetal_line", "l50_tm2",        "is spelled 'l50'"),
])
def test_other_spellings_fail(primitive, size, message):
    refused(primitive, size, message)


@pytest.mark.parametrize("primitive", params.PRIMITIVES)
@pytest.mark.parametrize("size, message", [
    ("xl", "not a key"), ("S", "not a key"), ("w5_dx", "not a key"), ("w5__d60", "not a key"),
    ("w5_d60_", "not a key"), ("W5_d60", "not a key"), ("w5_d60.1", "not a key"), ("", "no size"),
    (None, "no size"), (1, "no size"), ("w5_w5_d60", "twice|not a key"),
])
def test_garbled_sizes_fail(primitive, size, message):
    refused(primitive, size, message)


def test_missing_value_fails():
    refused("inductor", "w5", "gives no d")
    refused("topmetal_line", "w12", "gives no l")


@pytest.mark.parametrize("primitive, size", [("inductor", "s"), ("inductor", "w5_d60p1"),
                                             ("topmetal_line", "m"), ("topmetal_line", "l100_w12p01")])
def test_unknown_kit_fails(primitive, size):
    with pytest.raises(kit.KitError, match="nokit"):
        params.size_values(primitive, size, kit_name="nokit")


def test_unknown_primitive_fails():
    with pytest.raises(SizeError, match="no passive primitive 'spiral'"):
        params.size_values("spiral", "s")
    with pytest.raises(SizeError, match="no passive primitive 'spiral'"):
        params.size_of("spiral", {"w": 5.0})


# --------------------------------------------------------------------------
# Sizes from values
# --------------------------------------------------------------------------

@pytest.mark.parametrize("primitive, values, size", [
    ("inductor",      {"w": 5.0, "s": 2.1, "d": 60.1, "nr": 1},   "w5_d60p1"),
    ("inductor",      {"w": 5, "s": 2.5, "d": 100, "nr": 3.0},    "w5_s2p5_d100_nr3"),
    ("inductor",      {"nr": 1, "d": 124.3, "s": 2.1, "w": 10.0}, "w10_d124p3"),
    ("topmetal_line", {"l": 50.0, "w": 10.0, "tm": 2},            "l50"),
    ("topmetal_line", {"l": 10, "w": 2, "tm": 1},                 "l10_w2_tm1"),
])
def test_values_give_the_canonical_size(primitive, values, size):
    assert params.size_of(primitive, values) == size
    assert params.size_values(primitive, size) == values


@pytest.mark.parametrize("primitive, values, message", [
    ("inductor",      {"w": 5.0, "s": 2.1, "d": 60.1},               "no nr"),
    ("inductor",      {"w": 5.0, "s": 2.1, "d": 29.24, "nr": 1},     "d takes 29.25 to 200 um"),
    ("inductor",      {"w": 5.005, "s": 2.1, "d": 60.1, "nr": 1},    "off the 0.01 um grid"),
    ("inductor",      {"w": "5", "s": 2.1, "d": 60.1, "nr": 1},      "must be a number"),
    ("inductor",      {"w": 5.0, "s": 2.1, "d": 60.1, "nr": 1.5},    "off the 1 turns grid"),
    ("topmetal_line", {"l": 20.0, "w": 25.0, "tm": 2},               "l takes 25 to 500 um"),
    ("topmetal_line", {"l": 20.0, "w": 12.0, "tm": float("nan")},    "must be a number"),
])
def test_bad_values_fail(primitive, values, message):
    with pytest.raises(SizeError, match=message):
        params.size_of(primitive, values)


# --------------------------------------------------------------------------
# Off-grid list
# --------------------------------------------------------------------------

DRIVER = ["w5_d60p1", "w10_d124p3", "w5_d69p3", "w10_d86p5", "w10_d69p3"]


def test_off_grid_holds_the_driver_inductors():
    assert set(DRIVER) <= set(params.OFF_GRID["inductor"])


@pytest.mark.parametrize("primitive", params.PRIMITIVES)
def test_off_grid_holds_the_smallest_and_largest(primitive):
    sizes = [params.size_values(primitive, size) for size in params.OFF_GRID[primitive]]
    for field in params.FIELDS[primitive]:
        found = [values[field.key] for values in sizes]
        assert min(found) == field.low and max(found) == field.high, field.key


@pytest.mark.parametrize("primitive", params.PRIMITIVES)
def test_off_grid_sizes_are_canonical(primitive):
    for size in params.OFF_GRID[primitive]:
        assert params.size_of(primitive, params.size_values(primitive, size)) == size


# --------------------------------------------------------------------------
# Schematics
# --------------------------------------------------------------------------

def test_inductor_schematic_has_the_kit_pin_order():
    text = params.schematic("inductor", "m")
    assert ".subckt inductor_m la lb gnd" in text
    device = next(line.split() for line in text.splitlines() if line.startswith("XL"))
    assert device[1:5] == ["la", "lb", "gnd", "inductor2"]
    assert "d=92e-6" in device and "nr_r=1" in device


def test_spelled_inductor_schematic_carries_its_values():
    text = params.schematic("inductor", "w12p31_d200_nr5")
    assert ".subckt inductor_w12p31_d200_nr5 la lb gnd" in text
    device = next(line.split() for line in text.splitlines() if line.startswith("XL"))
    assert device[5:] == ["w=12.31e-6", "s=2.1e-6", "d=200e-6", "nr_r=5"]


@pytest.mark.parametrize("size, metal", [("l", "TopMetal2"), ("l10_w2_tm1", "TopMetal1")])
def test_line_schematic_joins_its_ends(size, metal):
    lines = params.schematic("topmetal_line", size).splitlines()
    assert f".subckt topmetal_line_{size} a b gnd" in lines
    assert "*.joined a b" in lines
    assert metal in lines[0]
    assert not any(line.strip() for line in lines if not line.startswith(("*", ".")))


def test_schematic_refuses_a_bad_size():
    with pytest.raises(SizeError):
        params.schematic("inductor", "w5_d20")


# --------------------------------------------------------------------------
# Line shield slits
# --------------------------------------------------------------------------

@pytest.mark.parametrize("width, slit", [(12.0, False), (12.01, True), (26.0, True)])
def test_shield_is_slit_past_30_um(width, slit):
    assert params.shield_width(width) == pytest.approx(width + 18)
    assert bool(params.shield_slits(width, 100.0)) == slit


@pytest.mark.parametrize("width", [2.0, 10.0, 12.0, 12.01, 13.0, 17.37, 22.0, 26.0])
@pytest.mark.parametrize("length", [26.0, 31.0, 100.0, 500.0])
def test_shield_slits_meet_the_rules_and_miss_the_line(width, length):
    half = params.shield_width(width) / 2
    slits = params.shield_slits(width, length)
    assert not needs_slit(region([(0, -half, length, half)]) - region(slits))
    assert (region([(0, -width / 2, length, width / 2)]) & region(slits)).is_empty()
    strips = region([(0, low, length, high) for low, high in params.shield_strips(width)])
    assert (strips & region(slits).sized(299)).is_empty()
    for x0, y0, x1, y1 in slits:
        assert 2.8 <= min(x1 - x0, y1 - y0) and max(x1 - x0, y1 - y0) <= 20


# --------------------------------------------------------------------------
# Drawn off-grid cells, from build/gds
# --------------------------------------------------------------------------

def read(cell):
    path = ROOT / "build" / "gds" / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make layouts draws it")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    assert top.name == cell

    def layer(number, datatype=0):
        index = layout.find_layer(number, datatype)
        return db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()

    def texts(number):
        index = layout.find_layer(number, 25)
        return sorted(text.string for text in db.Texts(top.begin_shapes_rec(index)).each()) if index is not None else []

    return layer, texts


def um(value):
    return value * DBU


@pytest.mark.parametrize("size", params.OFF_GRID["inductor"])
def test_drawn_inductor_has_its_size(size):
    values = params.size_values("inductor", size)
    w, s, d, turns = values["w"], values["s"], values["d"], values["nr"]
    layer, texts = read(f"inductor_{size}")

    # outer extent across flats, in which the PCell widens every space by 10 nm
    spiral = layer(134) & layer(27)
    outer = d + 2 * turns * w + 2 * (turns - 1) * (s + 0.01)
    assert um(spiral.bbox().width()) == pytest.approx(outer, abs=0.006)

    pin_metal = 134 if turns == 1 else 126
    pins = sorted(layer(pin_metal, 2).each(), key=lambda pin: pin.bbox().left)
    assert len(pins) == 2
    assert [um(pin.bbox().width()) for pin in pins] == [pytest.approx(w), pytest.approx(w)]
    if turns <= 2:
        assert um(pins[1].bbox().left - pins[0].bbox().right) == pytest.approx(s)

    geometry = passives.spiral_geometry(w * 1e-6, s * 1e-6, d * 1e-6, turns)
    assert layer(133).count() == geometry.landings * geometry.vias
    assert texts(pin_metal) == ["la", "lb"] and texts(8) == ["gnd"]


@pytest.mark.parametrize("size", params.OFF_GRID["topmetal_line"])
def test_drawn_line_has_its_size(size):
    values = params.size_values("topmetal_line", size)
    length, width = values["l"], values["w"]
    metal, other = (134, 126) if values["tm"] == 2 else (126, 134)
    layer, texts = read(f"topmetal_line_{size}")

    line = layer(metal)
    assert line.count() == 1 and layer(other).is_empty()
    assert (um(line.bbox().width()), um(line.bbox().height())) == (pytest.approx(length), pytest.approx(width))

    shield = layer(8) & layer(10) & layer(30)
    assert um(shield.bbox().height()) == pytest.approx(params.shield_width(width))
    for number in (8, 10, 30):
        assert not needs_slit(layer(number) - layer(number, 24)), number
        assert (line & layer(number, 24)).is_empty()
    assert texts(metal) == ["a", "b"] and texts(8) == ["gnd"]


# --------------------------------------------------------------------------
# Generator
# --------------------------------------------------------------------------

def generate(primitive, size, folder):
    command = ["klayout", "-zz", "-rd", f"primitive={primitive}", "-rd", f"size={size}", "-rd", f"root={ROOT}",
               "-rd", f"out={folder}", "-r", str(ROOT / "murpacells" / "layout" / "passive.py")]
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=300,
                              env=dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path()), TMPDIR=str(folder)))
    except FileNotFoundError:
        pytest.fail("klayout is not installed")


@pytest.mark.parametrize("primitive, size, message", [
    ("inductor", "w5_d20", "d takes 29.25 to 200 um"),
    ("topmetal_line", "l50_w10", "is spelled 'l50'"),
])
def test_generator_refuses_a_bad_size(tmp_path, primitive, size, message):
    done = generate(primitive, size, tmp_path)
    assert done.returncode != 0
    assert message in done.stdout + done.stderr
    assert not (tmp_path / "build").exists()
