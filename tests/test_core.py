# ==========================================================================
# test_core.py   driver core netlist, sizes and drawn cell
# ==========================================================================

import math
from pathlib import Path

import klayout.db as db
import pytest

from murpacells import checks
from murpacells.layout import array_params
from murpacells.layout import core

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "core"
GDS = ROOT / "build" / "gds" / f"{core.CELL}.gds"
NETLIST = ROOT / "build" / "netlists" / "driver.spice"


def case(name):
    return core.read_core((CASES / f"{name}.spice").read_text())


# --------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------

def test_driver_gives_three_segments_of_two():
    circuit = case("driver")
    assert (circuit.input, circuit.output, circuit.vcas, circuit.ground) == ("core_in", "core_out", "vcas", "gnd")
    assert circuit.emitters == 10
    assert [segment.net for segment in circuit.segments] == ["seg_a", "seg_b", "seg_c"]
    assert [segment.resistor.name for segment in circuit.segments] == ["XRsa", "XRsb", "XRsc"]
    assert [[cell.name for cell in segment.cells] for segment in circuit.segments] == [
        ["x1", "x2"], ["x3", "x4"], ["x5", "x6"]]
    assert sorted(spiral.name for spiral in circuit.spirals) == [
        "XLin1", "XLin2", "XLin3", "XLout1", "XLout2", "XLout3"]


def test_shrunk_driver_keeps_its_pitch_with_two_segments():
    circuit = case("shrunk")
    assert [[cell.name for cell in segment.cells] for segment in circuit.segments] == [["x1", "x2"], ["x3", "x4"]]
    assert len(circuit.spirals) == 6
    assert core.segment_pitch(circuit) == core.segment_pitch(case("driver"))
    assert core.segment_centres(circuit) == [0.0, core.segment_pitch(circuit)]


def test_continued_lines_read_as_one():
    circuit = case("continued")
    resistor = circuit.segments[0].resistor
    assert resistor.nodes == ["core_in", "seg_a", "gnd"]
    assert resistor.values["b"] == "0"
    assert resistor.text.count("\n") == 2
    assert resistor.text in core.schematic(circuit, (CASES / "driver.spice").read_text())


def test_parallel_resistor_reads_its_units():
    resistor = case("parallel").segments[1].resistor
    assert core.parameter(resistor, "m") == 3
    assert core.parameter(resistor, "w") == pytest.approx(3e-6)


@pytest.mark.parametrize("name, message", [
    ("no_resistor", "0 rppd on the segment net seg_b, one series resistor is needed"),
    ("garbled_instance", r"line \d+: instance not understood: x3 hbt_cell_l"),
    ("no_unit", "the netlist holds no .subckt hbt_cell_l"),
    ("bad_spiral", "XLout2: '1z4.3e-6' is not a number"),
    ("spiral_no_d", "XLout2: inductor2 has no d"),
    ("two_inputs", r"the segment resistors come from 2 nets \(core_in, core_x\)"),
    ("stray", "XCx also on the segment net seg_b"),
    ("bent", r"XRsa: bent rppd \(b > 0\) is not drawn"),
    ("wrong_unit", "x4 is a hbt_cell_m, and the core is drawn from hbt_cell_l only"),
    ("no_ends", ".subckt hbt_cell_l has no .ends"),
    ("split_output", r"the unit cells' out is on 2 nets \(core_out, core_out2\)"),
    ("no_spiral", "no inductor2 on core_in or core_out"),
])
def test_broken_netlist_fails(name, message):
    with pytest.raises(core.CoreError, match=message):
        case(name)


def test_empty_netlist_fails():
    with pytest.raises(core.CoreError, match="0 subcircuits hold hbt_cell_"):
        core.read_core("")


# --------------------------------------------------------------------------
# Segment pitch
# --------------------------------------------------------------------------

def test_marker_is_the_pcells_drawn_width():
    # IND of the kit's inductor2 PCell, drawn on this machine at these sizes
    assert core.Spiral("Lout", 10.0, 2.1, 124.3, 1).marker() == pytest.approx(204.32)
    assert core.Spiral("Lin", 5.0, 2.1, 60.1, 1).marker() == pytest.approx(130.12)


@pytest.mark.parametrize("name, widest", [("driver", 204.32), ("wide_input", 230.12)])
def test_pitch_follows_the_widest_marker_in_either_row(name, widest):
    assert core.segment_pitch(case(name)) == pytest.approx(widest + core.SPIRAL_GAP)


def test_pitch_is_never_less_than_the_cells_need():
    circuit = case("driver")
    floor = 2 * array_params.PITCH + core.SEGMENT_SPACE
    small = floor - core.SPIRAL_GAP - core.MARKER_RIM
    circuit.spirals = [core.Spiral("L", 1.0, 0.0, small + 0.01, 0)]
    assert core.segment_pitch(circuit) == pytest.approx(floor + 0.01)
    circuit.spirals = [core.Spiral("L", 1.0, 0.0, small - 0.01, 0)]
    assert core.segment_pitch(circuit) == pytest.approx(floor)


# --------------------------------------------------------------------------
# Sizes against the current-density limits
# --------------------------------------------------------------------------

@pytest.mark.parametrize("current, side", [(5.6, 2.4), (5.61, 3.0), (12.6, 3.0), (12.61, 3.8), (22.4, 3.8)])
def test_riser_grows_at_each_cut_limit(current, side):
    assert core.riser_side(current) == side


@pytest.mark.parametrize("current", [22.41, -1.0, float("nan")])
def test_riser_past_its_room_fails(current):
    with pytest.raises(core.CoreError, match="riser"):
        core.riser_side(current)


@pytest.mark.parametrize("current, height", [(6.0, 3.0), (9.0, 4.5), (9.01, 4.6)])
def test_metal3_join_carries_the_cell_current(current, height):
    assert core.join_height(current, 3.0) == height


@pytest.mark.parametrize("current, width", [(10.0, 3.0), (10.01, 3.9)])
def test_topvia2_pad_carries_the_cell_current(current, width):
    assert core.pad_width(current, 3.0, 3.5) == width


def test_topvia2_pad_in_a_narrow_feed_fails():
    with pytest.raises(core.CoreError, match="no TopVia2 pad in a 1.5 um feed"):
        core.pad_width(1.0, 3.0, 1.5)


def test_feed_and_bus_widths_follow_the_cell_count():
    six, four = case("driver"), case("shrunk")
    assert core.cell_current(six) == pytest.approx(9.0)
    assert core.feed_width(six) == 3.5
    assert core.feed_width(four) == 2.5
    assert core.bus_height(six) == 3.5
    assert core.bus_height(four) == 2.5


# --------------------------------------------------------------------------
# Path sums
# --------------------------------------------------------------------------

def test_path_sums_within_tolerance_pass():
    sums = {"x1": 100.0, "x2": 100.0 + core.PATH_TOLERANCE}
    assert core.check_paths(sums) == sums


@pytest.mark.parametrize("sums", [{"x1": 100.0, "x2": 100.011}, {"x1": 100.011, "x2": 100.0}])
def test_path_sums_past_tolerance_fail_in_either_order(sums):
    longest = max(sums, key=sums.get)
    with pytest.raises(core.CoreError, match=rf"spread 0.011 um \({longest} 100.011"):
        core.check_paths(sums)


def test_no_path_fails():
    with pytest.raises(core.CoreError, match="no unit cell path"):
        core.check_paths({})


# --------------------------------------------------------------------------
# Schematic
# --------------------------------------------------------------------------

def test_schematic_holds_the_drivers_own_lines():
    netlist = (CASES / "driver.spice").read_text()
    text = core.schematic(case("driver"), netlist[netlist.index("* hbt_cell_l:"):])
    assert ".subckt driver_core core_in core_out vcas gnd" in text
    for line in ("XRsa core_in seg_a gnd rppd w=11.1e-6 l=0.5e-6 m=1 b=0", "x6 seg_c core_out vcas gnd hbt_cell_l"):
        assert line in text.splitlines()
    assert text.count(" hbt_cell_l\n") == 6
    assert text.count(".subckt hbt_cell_l ") == 1


def test_schematic_without_the_unit_cell_fails():
    with pytest.raises(core.CoreError, match="no .subckt hbt_cell_l"):
        core.schematic(case("driver"), "* empty\n")


# --------------------------------------------------------------------------
# Drawn cell
# --------------------------------------------------------------------------

def drawn():
    for path in (GDS, NETLIST):
        if not path.is_file():
            pytest.fail(f"{path} is missing: build it before the tests")
    layout = db.Layout()
    layout.read(str(GDS))
    return layout, core.read_core(NETLIST.read_text())


def texts(layout, top, number):
    return {shape.text.string: (shape.text.x * layout.dbu, shape.text.y * layout.dbu)
            for shape in top.shapes(layout.layer(number, 25)).each() if shape.is_text()}


def test_drawn_core_places_every_unit_cell_at_its_segment():
    layout, circuit = drawn()
    tops = layout.top_cells()
    assert [top.name for top in tops] == [core.CELL]
    unit = layout.cell(core.UNIT)
    origins = sorted(round(instance.dcplx_trans.disp.x, 3) for instance in tops[0].each_inst()
                     if instance.cell_index == unit.cell_index())
    assert len(origins) == len(circuit.cells())

    # the unit cells of a segment sit one array pitch apart, segments one segment pitch apart
    groups, start = [], 0
    for segment in circuit.segments:
        groups.append(origins[start:start + len(segment.cells)])
        start += len(segment.cells)
    for group in groups:
        assert [later - earlier for earlier, later in zip(group, group[1:])] == \
            pytest.approx([array_params.PITCH] * (len(group) - 1))
    middles = [sum(group) / len(group) for group in groups]
    assert [later - earlier for earlier, later in zip(middles, middles[1:])] == \
        pytest.approx([core.segment_pitch(circuit)] * (len(groups) - 1))


def test_drawn_core_names_its_ports_and_probes():
    layout, circuit = drawn()
    top = layout.top_cells()[0]
    assert {circuit.input, circuit.output} <= set(texts(layout, top, 134))
    assert circuit.vcas in texts(layout, top, 50)
    assert circuit.ground in texts(layout, top, 30)
    assert {f"{cell.name}_c1" for cell in circuit.cells()} <= set(texts(layout, top, 50))
    assert {segment.net for segment in circuit.segments} <= set(texts(layout, top, 134))


def test_drawn_core_passes_the_layout_check():
    drawn()
    lines, passed = checks.check_layout(GDS)
    assert passed, "\n".join(lines)
    assert f"{2 * len(core.read_core(NETLIST.read_text()).cells())} npn13G2 ringed" in lines[-1]


def test_drawn_feeds_are_as_wide_as_their_current():
    layout, circuit = drawn()
    top = layout.top_cells()[0]
    lines = db.Region(top.begin_shapes_rec(layout.layer(134, 0))).merged()
    labels = texts(layout, top, 134)
    width = core.feed_width(circuit)
    for port in (circuit.input, circuit.output):
        x, y = labels[port]
        point = db.Region(db.Box(round(x / layout.dbu), round(y / layout.dbu),
                                 round(x / layout.dbu) + 1, round(y / layout.dbu) + 1))
        found = lines.interacting(point)
        assert found.count() == 1
        height = min(edge.length() for edge in found.edges()) * layout.dbu
        assert height == pytest.approx(width)
        assert math.floor(height * array_params.J_TOPMETAL2) >= core.cell_current(circuit) * len(circuit.cells())


def test_plain_element_values_are_read_past():
    circuits = core.read_netlist((CASES / "plain_values.spice").read_text())
    elements = {element.name: element for element in circuits["hbt_cell_l"].elements}
    assert elements["Rb2"].nodes == ["vcas", "b2"] and elements["Rb2"].values == {}
    assert core.parameter(elements["XRs"], "w") == pytest.approx(1e-6)
