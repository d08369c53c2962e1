# ==========================================================================
# test_driver_layout.py   driver floorplan, spiral spacing and drawn ports
# ==========================================================================

from pathlib import Path

import klayout.db as db
import pytest

from murpacells.layout import core, driver, driver_plan

ROOT    = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlists" / "driver.spice"
GDS     = ROOT / "build" / "gds"
CASES   = ROOT / "tests" / "cases" / "driver_layout"


@pytest.fixture(scope="module")
def devices():
    return driver_plan.read_driver(NETLIST)


# --------------------------------------------------------------------------
# Reading the schematic
# --------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(driver_plan.PlanError, match="No such file"):
        driver_plan.read_driver(tmp_path / "none.spice")


def test_missing_subcircuit_fails():
    with pytest.raises(driver_plan.PlanError, match="0 subcircuits named driver"):
        driver_plan.read_driver(CASES / "no_driver.spice")


def test_spiral_without_a_size_fails():
    devices = driver_plan.read_driver(CASES / "spiral_without_d.spice")
    with pytest.raises(driver_plan.PlanError, match="XL1: inductor2 needs"):
        driver_plan.spirals(devices)


def test_garbled_value_fails():
    with pytest.raises(driver_plan.PlanError, match="XL1 w: '5x' is not a number"):
        driver_plan.read_driver(CASES / "spiral_garbled_w.spice")


def test_shunt_spirals_of_the_driver(devices):
    lins = driver_plan.shunts(devices, "core_in", "vb")
    louts = driver_plan.shunts(devices, "core_out", "vcc")
    assert [spiral.name for spiral in lins] == ["XLin1", "XLin2", "XLin3"]
    assert [(spiral.w, spiral.d) for spiral in louts] == [(10.0, 124.3)] * 3


def test_devices_between_takes_the_terminal_order(devices):
    assert driver.devices_between(devices, "cap_cmim", "rf_in", "core_in").name == "XCi"
    with pytest.raises(driver.DriverError, match="0 cap_cmim from core_in to rf_in"):
        driver.devices_between(devices, "cap_cmim", "core_in", "rf_in")


def test_bypasses_of_each_node(devices):
    found = driver.bypasses(devices, ("vb", "vcc", "vcas"))
    assert [[device.name for device in item] for item in found["vb"]] == [["xbb"], ["XRbb", "XCbb"]]
    assert [[device.name for device in item] for item in found["vcas"]] == [["xbc"]]
    with pytest.raises(driver.DriverError, match="no bypass on iref"):
        driver.bypasses(devices, ("iref",))


# --------------------------------------------------------------------------
# Spiral spacing
# --------------------------------------------------------------------------

def test_marker_width_against_the_drawn_pcell():
    layout = db.Layout()
    layout.read(str(GDS / "inductor_w10_d124p3.gds"))
    marker = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(27, 0))).bbox()
    spiral = driver_plan.Spiral("L", "a", "b", 10.0, 2.1, 124.3, 1)
    assert spiral.marker == pytest.approx(marker.width() * layout.dbu, abs=0.01)


def test_pitch_is_the_widest_marker_and_the_gap(devices):
    row = driver_plan.shunts(devices, "core_out", "vcc")
    assert driver_plan.pitch(row) == pytest.approx(204.32 + driver_plan.MARKER_GAP, abs=0.01)
    with pytest.raises(driver_plan.PlanError, match="no spiral"):
        driver_plan.pitch([])


def test_coupling_of_overlapping_spirals_fails(devices):
    lout = driver_plan.shunts(devices, "core_out", "vcc")[0]
    with pytest.raises(driver_plan.PlanError, match="overlap"):
        driver_plan.coupling(lout, lout, lout.outer)
    touching = driver_plan.coupling(lout, lout, lout.outer + 0.01)[0]
    spaced = driver_plan.coupling(lout, lout, driver_plan.pitch([lout]))[0]
    assert touching < 0 and spaced < 0
    assert abs(touching) > 5 * abs(spaced)


def test_coupling_at_the_drawn_pitch_stays_small(devices):
    rows = driver_plan.spacing_table(devices, "core_in", "core_out", "vb", "vcc")
    assert len(rows) == 4
    for first, second, gap, one, two in rows:
        assert gap > 60.0
        assert abs(one) < 0.02 and abs(two) < 0.02


# --------------------------------------------------------------------------
# Drawn driver
# --------------------------------------------------------------------------

def read(cell):
    path = GDS / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make driver first")
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(cell)


def labels(layout, cell):
    found = {}
    for shape in cell.shapes(layout.layer(134, 25)).each():
        if shape.is_text():
            found[shape.text_string] = (shape.dtext.x, shape.dtext.y)
    return found


@pytest.mark.parametrize("cell", ["driver", "driver_shrunk", "driver_resized"])
def test_ports_are_labelled_on_topmetal2_at_their_edges(cell):
    layout, top = read(cell)
    box = top.dbbox()
    found = labels(layout, top)
    assert {"rf_in", "rf_out", "vcc", "iref", "gnd"} <= found.keys()
    assert found["rf_in"][0] - box.left < 10.0
    assert box.right - found["rf_out"][0] < 10.0
    for name in ("vcc", "iref", "gnd"):
        assert found[name][1] - box.bottom < 10.0


@pytest.mark.parametrize("cell, spirals", [("driver", 8), ("driver_shrunk", 8), ("driver_resized", 8)])
def test_spiral_markers_never_merge(cell, spirals):
    layout, top = read(cell)
    markers = db.Region(top.begin_shapes_rec(layout.layer(27, 0))).merged()
    assert markers.count() == spirals
    for polygon in markers.each():
        assert polygon.bbox().width() * layout.dbu <= 400.0


# --------------------------------------------------------------------------
# Widths against the mean current in saturation
# --------------------------------------------------------------------------

def drive_current():
    circuit = core.read_core(NETLIST.read_text())
    return circuit, circuit.emitters * len(circuit.cells()) * driver.DRIVE_EMITTER


def test_supply_and_ground_trunks_carry_the_drive_current():
    _, total = drive_current()
    assert total == pytest.approx(126.0)
    for width in (driver.VCC_BUS, driver.TRUNK):
        assert width * driver.J_TOPMETAL1 >= total
    assert driver.GND_TRUNK * driver.J_SHIELD >= total


@pytest.mark.xfail(strict=True, reason="murpacells:miss:core-drive-current, sized for the current at rest")
def test_core_joins_carry_the_drive_current():
    circuit, total = drive_current()
    cell = total / len(circuit.cells())
    rest = core.cell_current(circuit)
    side = core.riser_side(rest)
    assert core.join_height(rest, side) * core.J_METAL["Metal3"] >= cell
    assert core.cut_count("TopMetal1", "TopMetal2", side, side) * core.I_CUT["TopVia2"] >= cell
