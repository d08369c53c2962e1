# ==========================================================================
# test_shield_params.py   guard ring and shield sizes, slits, layouts
# ==========================================================================

import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from murpacells import checks, kit, rings
from murpacells.layout import shield_params as params
from common import needs_slit, region

ROOT = Path(__file__).resolve().parents[1]
PRIMITIVES = list(params.PRIMITIVES)
CELLS = [f"{primitive}_{size}" for primitive in PRIMITIVES for size in "sml"]
DBU = 0.001


# --------------------------------------------------------------------------
# Named sizes
# --------------------------------------------------------------------------

def test_unknown_primitive_fails():
    with pytest.raises(params.SizeError, match="no shield primitive 'guard_rings'"):
        params.cell_name("guard_rings", "s")


@pytest.mark.parametrize("primitive", PRIMITIVES)
@pytest.mark.parametrize("size", ["s", "x10_y10_w0p8", "x20_y50"])
def test_unknown_kit_fails(primitive, size):
    with pytest.raises(kit.KitError, match="nokit"):
        params.size_values(primitive, size, kit_name="nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        params.cell_name(primitive, size, kit_name="nokit")


@pytest.mark.parametrize("primitive", PRIMITIVES)
@pytest.mark.parametrize("size", ["s", "m", "l"])
def test_size_names_give_their_cells(primitive, size):
    assert params.cell_name(primitive, size) == f"{primitive}_{size}"


def test_named_sizes_keep_their_values():
    assert params.size_values("guard_ring", "s") == {"x": 10.0, "y": 10.0, "w": 0.8}
    assert params.size_values("guard_ring", "m") == {"x": 30.0, "y": 30.0, "w": 2.4}
    assert params.size_values("guard_ring", "l") == {"x": 60.0, "y": 60.0, "w": 4.8}
    assert params.size_values("ground_shield", "s") == {"x": 20.0, "y": 50.0, "t": 10.0}
    assert params.size_values("ground_shield", "m") == {"x": 40.0, "y": 100.0, "t": 10.0}
    assert params.size_values("ground_shield", "l") == {"x": 80.0, "y": 200.0, "t": 10.0}


def test_rings_have_the_same_squares_on_every_side():
    """Width in proportion to the opening: 13.5 squares of centre line a side, 0.8 um at the unit cell's size."""
    assert params.RING["s"]["w"] == 0.8
    for values in params.RING.values():
        assert (values["x"] + values["w"]) / values["w"] == pytest.approx(13.5)


def test_named_values_spell_their_own_cells():
    assert params.size_of("guard_ring", params.RING["m"]) == "x30_y30_w2p4"
    assert params.size_of("ground_shield", params.SHIELD["l"]) == "x80_y200"
    assert params.size_values("guard_ring", "x30_y30_w2p4") == params.RING["m"]


# --------------------------------------------------------------------------
# Spelled sizes: each end of each field
# --------------------------------------------------------------------------

# a size with one field at the given value, the others where every rule holds
BASE = {"guard_ring": {"x": 10.0, "y": 10.0, "w": 1.0}, "ground_shield": {"x": 30.0, "y": 100.0, "t": 2.0}}

ENDS = [
    ("guard_ring", "x", 0.71, 0.705), ("guard_ring", "x", 200.0, 200.005),
    ("guard_ring", "y", 0.71, 0.705), ("guard_ring", "y", 200.0, 200.005),
    ("guard_ring", "w", 0.3, 0.295), ("guard_ring", "w", 10.0, 10.005),
    ("ground_shield", "x", 2.0, 1.99), ("ground_shield", "x", 120.0, 120.01),
    ("ground_shield", "y", 2.0, 1.995), ("ground_shield", "y", 250.0, 250.005),
    ("ground_shield", "t", 2.0, 1.99), ("ground_shield", "t", 25.0, 25.01),
]


def spelled(primitive, **values):
    """The cell name's size part, written here without sizes.size_name."""
    full = dict(BASE[primitive], **values)
    tokens = []
    for field in params.FIELDS[primitive]:
        if full[field.key] != field.default:
            tokens.append(field.key + f"{full[field.key]:.3f}".rstrip("0").rstrip(".").replace(".", "p"))
    return "_".join(tokens)


def partner(primitive, key, value):
    """Other fields that let a value at the end of its own range pass every cross rule."""
    if primitive == "guard_ring" and key in "xy" and value < 1:
        return {"y" if key == "x" else "x": 10.0}
    if primitive == "ground_shield" and key == "x" and value < 2.5:
        return {"t": 2.0, "y": 100.0}
    if primitive == "ground_shield" and key == "t":
        return {"x": 120.0}
    return {}


@pytest.mark.parametrize("primitive, key, inside, outside", ENDS)
def test_each_end_passes_just_inside(primitive, key, inside, outside):
    size = spelled(primitive, **partner(primitive, key, inside), **{key: inside})
    assert params.size_values(primitive, size)[key] == pytest.approx(inside)
    assert params.cell_name(primitive, size) == f"{primitive}_{size}"


@pytest.mark.parametrize("primitive, key, inside, outside", ENDS)
def test_each_end_fails_just_outside(primitive, key, inside, outside):
    size = spelled(primitive, **partner(primitive, key, inside), **{key: outside})
    field = next(field for field in params.FIELDS[primitive] if field.key == key)
    with pytest.raises(params.SizeError, match=f"{key} takes {field.low:g} to {field.high:g} um, not {outside:g}"):
        params.cell_name(primitive, size)
    with pytest.raises(params.SizeError, match=f"{key} takes"):
        params.size_of(primitive, dict(BASE[primitive], **partner(primitive, key, inside), **{key: outside}))


@pytest.mark.parametrize("primitive", PRIMITIVES)
@pytest.mark.parametrize("size", ["xl", "", None, 1, "S", " s", "s ", "n1", "x10", "x10_y10_w", "x10_y10_w0p8_",
                                  "X10_y10_w1", "x1e1_y10_w1", "x-1_y10_w1", "x010_y10_w1", "x10_y10_w0p",
                                  "x10_y10_w0.8", "x10_y10_w1_q1", "x10_x10_y10_w1"])
def test_garbled_size_fails(primitive, size):
    with pytest.raises(params.SizeError, match=primitive):
        params.cell_name(primitive, size)


@pytest.mark.parametrize("primitive, size, canonical", [
    ("guard_ring", "x10p0_y10_w1", None),
    ("guard_ring", "y10_x10_w1", "x10_y10_w1"),
    ("guard_ring", "w1_x10_y10", "x10_y10_w1"),
    ("ground_shield", "x20_y50_t10", "x20_y50"),
    ("ground_shield", "y50_x20", "x20_y50"),
    ("ground_shield", "t5_x20_y50", "x20_y50_t5"),
])
def test_non_canonical_spelling_fails(primitive, size, canonical):
    message = f"is spelled '{canonical}'" if canonical else "is not a key"
    with pytest.raises(params.SizeError, match=message):
        params.cell_name(primitive, size)


@pytest.mark.parametrize("primitive, size, grid", [
    ("guard_ring", "x10p001_y10_w1", "0.005"), ("guard_ring", "x10_y10_w0p8025", "0.005"),
    ("ground_shield", "x20p005_y50", "0.01"), ("ground_shield", "x20_y50p001", "0.005"),
    ("ground_shield", "x20_y50_t5p005", "0.01"),
])
def test_off_grid_value_fails(primitive, size, grid):
    with pytest.raises(params.SizeError, match=f"off the {grid} um grid"):
        params.cell_name(primitive, size)


@pytest.mark.parametrize("primitive, values, message", [
    ("guard_ring", {"x": 10.0, "y": 10.0}, "give no w"),
    ("guard_ring", {"x": 10.0, "y": 10.0, "w": 1.0, "t": 1.0}, "no key t"),
    ("guard_ring", {"x": "10", "y": 10.0, "w": 1.0}, "x must be a number"),
    ("guard_ring", {"x": float("nan"), "y": 10.0, "w": 1.0}, "x must be a number"),
    ("ground_shield", {"x": 20.0, "y": True}, "y must be a number"),
    ("ground_shield", [20.0, 50.0], "must be a dict"),
])
def test_garbled_values_fail(primitive, values, message):
    with pytest.raises(params.SizeError, match=message):
        params.size_of(primitive, values)


def test_values_round_trip_and_default_line():
    assert params.size_of("ground_shield", {"x": 35.6, "y": 100, "t": 25}) == "x35p6_y100_t25"
    assert params.size_of("ground_shield", {"x": 120, "y": 30}) == "x120_y30"
    assert params.size_values("ground_shield", "x120_y30")["t"] == params.LINE_WIDTH
    assert params.size_of("guard_ring", {"w": 0.3, "y": 1.21, "x": 0.71}) == "x0p71_y1p21_w0p3"


# --------------------------------------------------------------------------
# Rules across fields
# --------------------------------------------------------------------------

@pytest.mark.parametrize("size", ["x0p71_y1p21_w0p3", "x1p21_y0p71_w0p3", "x0p9_y0p9_w1"])
def test_psd_hole_just_large_enough_passes(size):
    assert params.cell_name("guard_ring", size)


@pytest.mark.parametrize("size, least", [("x0p71_y1p205_w0p3", "1.21"), ("x1p205_y0p71_w0p3", "1.21"),
                                         ("x0p895_y0p9_w1", "0.91"), ("x0p9_y0p895_w1", "0.91")])
def test_psd_hole_just_too_small_fails(size, least):
    with pytest.raises(params.SizeError, match=rf"under the 0.25 um2 of pSD.l, .* takes {least} to 200 um"):
        params.cell_name("guard_ring", size)


@pytest.mark.parametrize("size", ["x30_y100_t25", "x2_y250_t2", "x35p6_y100_t25", "x120_y30_t25",
                                  "x40_y30p005_t25", "x40_y30_t25"])
def test_line_just_fits_passes(size):
    assert params.cell_name("ground_shield", size)


@pytest.mark.parametrize("size, widest", [("x24p99_y100_t25", "24.99"), ("x35p59_y100_t25", "24.99"),
                                          ("x31_y100_t20p5", "20.4"), ("x40_y30p005_t25p01", "25")])
def test_line_past_its_room_fails(size, widest):
    with pytest.raises(params.SizeError, match=f"t takes 2 to {widest} um"):
        params.cell_name("ground_shield", size)


def test_short_or_narrow_plates_carry_no_slit():
    assert params.slits(120, 30) == [] and params.slits(30, 500) == []
    assert params.slits(120, 30.005) and params.slits(30.01, 500)


# --------------------------------------------------------------------------
# Off-grid cells
# --------------------------------------------------------------------------

def test_off_grid_cells_hold_each_end():
    for primitive in PRIMITIVES:
        sizes = [params.size_values(primitive, size) for size in params.OFF_GRID[primitive]]
        for field in params.FIELDS[primitive]:
            drawn = [values[field.key] for values in sizes]
            assert min(drawn) == field.low or primitive == "guard_ring" and field.key == "y", field.key
            assert max(drawn) == field.high, field.key
        assert len(set(params.OFF_GRID[primitive])) == len(params.OFF_GRID[primitive]) <= 4


# --------------------------------------------------------------------------
# Schematics, symbol and bench
# --------------------------------------------------------------------------

@pytest.mark.parametrize("size", ["s", "m", "l"])
def test_schematics_hold_ports_and_no_device(size):
    for primitive, ports in (("guard_ring", "gnd"), ("ground_shield", "gnd line")):
        lines = [line for line in params.schematic(primitive, size).splitlines() if not line.startswith("*")]
        assert lines == [f".subckt {primitive}_{size} {ports}", ".ends"]


def test_symbol_pins_follow_the_schematic():
    text = (ROOT / "xschem" / "ground_shield.sym").read_text()
    pins = sorted((int(number), name) for name, number in re.findall(r"name=(\w+) dir=inout sim_pinnumber=(\d+)", text))
    ports = params.schematic("ground_shield", "m").splitlines()[1].split()[2:]
    assert [name for _, name in pins] == ports


def test_bench_divides_by_each_drawn_line_length():
    text = (ROOT / "xschem" / "tb" / "ground_shield.sch").read_text()
    lengths = dict(re.findall(r"let c_(\w)_af_per_um = 1e18\*imag\(-i\(v\1\)\)/\(2\*pi\*1e9\)/([\d.]+)", text))
    assert {size: float(length) for size, length in lengths.items()} == \
        {size: params.line(values["x"], values["y"], values["t"])[3] for size, values in params.SHIELD.items()}


# --------------------------------------------------------------------------
# Slits against the kit's rules Slt.a to Slt.h
# --------------------------------------------------------------------------

@pytest.mark.parametrize("width, flagged", [(29.9, False), (30.0, False), (30.1, True)])
def test_slit_check_flags_just_past_30_um(width, flagged):
    assert needs_slit(region([(0, 0, width, 100)])) == flagged


SWEEP = [(width, length) for width in (2, 20, 30, 30.01, 31, 35.6, 40, 57, 80, 120)
         for length in (2, 10, 30, 30.005, 50, 100, 137, 200, 500)]


def widest_line(width, length):
    return min(25.0, params.line_room(width) if params.slit(width, length) else width)


@pytest.mark.parametrize("width, length", SWEEP)
def test_slits_meet_the_rules(width, length):
    slits = params.slits(width, length)
    plate = region([(0, 0, width, length)])
    left = plate - region(slits)
    assert not needs_slit(left)
    for x0, y0, x1, y1 in slits:
        assert 2.8 <= min(x1 - x0, y1 - y0) and max(x1 - x0, y1 - y0) <= 20
        assert min(x0, y0, width - x1, length - y1) >= 1.0


@pytest.mark.parametrize("width, length", SWEEP)
def test_slits_keep_out_of_the_line_and_the_vias(width, length):
    slits = region(params.slits(width, length))
    footprint = region([params.line(width, length, widest_line(width, length))])
    assert (footprint & slits).is_empty()
    strips = region([(x0, 0, x1, length) for x0, x1 in params.via_strips(width, length)])
    assert (strips & slits.sized(round(params.VIA_CLEARANCE / DBU) - 1)).is_empty()
    assert footprint.area() == (footprint & strips).area()


# --------------------------------------------------------------------------
# Drawn cells, generated in the test's folder
# --------------------------------------------------------------------------

def generate(primitive, size, folder):
    command = ["klayout", "-zz", "-rd", f"primitive={primitive}", "-rd", f"size={size}",
               "-rd", f"root={ROOT}", "-rd", f"out={folder}", "-r", str(ROOT / "murpacells" / "layout" / "shield.py")]
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=300,
                              env=dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path())))
    except FileNotFoundError:
        pytest.fail("klayout is not installed")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("shield")
    for cell in CELLS:
        primitive, size = cell.rsplit("_", 1)
        done = generate(primitive, size, folder)
        if done.returncode != 0:
            pytest.fail(f"{cell}: {done.stdout}{done.stderr}")
    return folder


def read(folder, cell):
    layout = db.Layout()
    layout.read(str(folder / "build" / "gds" / f"{cell}.gds"))
    top = layout.top_cells()[0]

    def layer(number, datatype=0):
        index = layout.find_layer(number, datatype)
        return db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()

    def texts(number):
        return [text.string for text in db.Texts(top.begin_shapes_rec(layout.find_layer(number, 25))).each()]

    return layer, texts


@pytest.mark.parametrize("size, message", [
    ("xl", "'xl' in 'xl' is not a key (x, y, w)"),
    ("x0p705_y10_w1", "x takes 0.71 to 200 um, not 0.705"),
])
def test_generator_refuses_other_sizes(tmp_path, size, message):
    done = generate("guard_ring", size, tmp_path)
    assert done.returncode != 0
    assert message in done.stdout + done.stderr
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("size", ["s", "m", "l"])
def test_guard_ring_is_closed_on_every_layer(drawn, size):
    layer, texts = read(drawn, f"guard_ring_{size}")
    for number in (1, 14, 8):
        polygons = list(layer(number).each())
        assert [polygon.holes() for polygon in polygons] == [1], number
    contacts = list(layer(6).sized(200).merged().each())
    assert [polygon.holes() for polygon in contacts] == [1]
    assert layer(6).space_check(200).is_empty()
    assert texts(8) == ["gnd"]


@pytest.mark.parametrize("size", ["s", "m", "l"])
def test_guard_ring_far_point_is_a_quarter_of_the_loop(drawn, size):
    squares, far = rings.far_point(rings.read_ring(drawn / "build" / "gds" / f"guard_ring_{size}.gds"))
    values = params.RING[size]
    assert squares == pytest.approx(13.5)
    assert far == pytest.approx((values["x"] / 2, values["y"] + values["w"] / 2))


@pytest.mark.parametrize("size", ["s", "m", "l"])
def test_shield_plates_are_slit_and_the_line_is_solid(drawn, size):
    layer, texts = read(drawn, f"ground_shield_{size}")
    values = params.SHIELD[size]
    line = layer(134)
    assert line.area() * DBU ** 2 == pytest.approx(values["t"] * values["y"])

    shield = None
    for number in (8, 10, 30):
        metal = layer(number) - layer(number, 24)
        assert not needs_slit(metal), number
        shield = metal if shield is None else shield & metal
    assert (line & shield).area() / line.area() >= 0.95
    assert (line & shield).area() == line.area()

    slits = layer(8, 24) + layer(10, 24) + layer(30, 24)
    for number in (19, 29):
        assert not layer(number).is_empty()
        assert (layer(number) & slits.sized(299)).is_empty(), number
    assert texts(134) == ["line"] and texts(8) == ["gnd"]


# --------------------------------------------------------------------------
# Off-grid cells as built under build/gds
# --------------------------------------------------------------------------

OFF_GRID = [(primitive, size) for primitive in PRIMITIVES for size in params.OFF_GRID[primitive]]


def built(primitive, size):
    cell = params.cell_name(primitive, size)
    gds, spice = ROOT / "build" / "gds" / f"{cell}.gds", ROOT / "build" / "netlists" / f"{cell}.spice"
    for path in (gds, spice):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run make layouts first")
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    assert [top.name for top in tops] == [cell]

    def layer(number, datatype=0):
        index = layout.find_layer(number, datatype)
        return db.Region(tops[0].begin_shapes_rec(index)).merged() if index is not None else db.Region()

    return layer, gds, spice


def box(region):
    found = region.bbox()
    return tuple(round(value * DBU, 4) for value in (found.left, found.bottom, found.right, found.top))


@pytest.mark.parametrize("primitive, size", OFF_GRID)
def test_drawn_size_agrees_with_the_name(primitive, size):
    layer, _, _ = built(primitive, size)
    values = params.size_values(primitive, size)
    if primitive == "guard_ring":
        x, y, width = values["x"], values["y"], values["w"]
        metal, = layer(8).each()
        assert box(layer(8)) == (-width, -width, x + width, y + width)
        hole = db.Region(db.Polygon(list(metal.each_point_hole(0))))
        assert metal.holes() == 1 and box(hole) == (0.0, 0.0, x, y)
        assert (layer(1) ^ layer(8)).is_empty()
        assert layer(6).space_check(200).is_empty()
        return

    x, y, line_width = values["x"], values["y"], values["t"]
    for number in (8, 10, 30):
        assert box(layer(number)) == (0.0, 0.0, x, y), number
        assert layer(number, 24).count() == len(params.slits(x, y)), number
    assert box(layer(134)) == (round((x - line_width) / 2, 4), 0.0, round((x + line_width) / 2, 4), y)
    assert layer(134).area() * DBU ** 2 == pytest.approx(line_width * y)


@pytest.mark.parametrize("primitive, size", OFF_GRID)
def test_off_grid_cells_pass_the_layout_and_net_checks(primitive, size):
    _, gds, spice = built(primitive, size)
    lines, passed = checks.check_layout(gds)
    assert passed, lines
    lines, passed = checks.check_nets(gds, spice)
    assert passed, lines
