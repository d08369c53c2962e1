# ==========================================================================
# test_catalogue.py   off-grid cells and the driver's device sizes
# ==========================================================================

import tomllib
from pathlib import Path

import pytest

from murpacells.layout import catalogue

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "catalogue"
DRIVER = ROOT / "build" / "netlists" / "driver.spice"


# --------------------------------------------------------------------------
# Off-grid list
# --------------------------------------------------------------------------

def test_off_grid_names_are_unique_and_spelled_by_their_values():
    cells = catalogue.off_grid()
    assert len(cells) == len(set(cells))
    for cell in cells:
        primitive = next(name for name in catalogue.GENERATORS if cell.startswith(name + "_"))
        params = catalogue.GENERATORS[primitive]
        size = cell[len(primitive) + 1:]
        assert params.size_of(primitive, params.size_values(primitive, size)) == size


def test_every_generator_has_off_grid_sizes():
    for primitive, params in catalogue.GENERATORS.items():
        assert len(params.OFF_GRID[primitive]) >= 2, primitive


def test_signoff_holds_every_off_grid_cell():
    cells = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["library"]["cells"]
    assert set(catalogue.off_grid()) <= set(cells)


def test_off_grid_inductors_carry_their_extraction():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    extracted = {cell["name"]: cell.get("extracted") for cell in config["cell"]}
    for cell in catalogue.off_grid():
        if cell.startswith("inductor_"):
            assert extracted.get(cell) == f"build/extracted/{cell}.spice"


# --------------------------------------------------------------------------
# Device sizes of a schematic
# --------------------------------------------------------------------------

def test_devices_map_to_their_cells():
    cells = catalogue.device_cells(CASES / "devices.spice")
    assert cells == {
        "top.XL1":   "inductor_w5_d60p1",
        "top.XC1":   "cmim_array_w10p9_l10p9",
        "top.XR1":   "rppd_array_w20_l0p5_m10",
        "inner.XR2": "rppd_array_w1_l34",
    }


def test_devices_of_named_subcircuits_only():
    assert list(catalogue.device_cells(CASES / "devices.spice", ["inner"])) == ["inner.XR2"]


def test_missing_subcircuit_fails():
    with pytest.raises(catalogue.CatalogueError, match="no .subckt driver"):
        catalogue.device_cells(CASES / "devices.spice", ["top", "driver"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(catalogue.CatalogueError, match="No such file"):
        catalogue.device_cells(tmp_path / "none.spice")


@pytest.mark.parametrize("line, message", [
    ("XL1 a b gnd inductor2 w=5e-6 s=2.1e-6 nr_r=1", "has no d"),
    ("XL1 a b gnd inductor2 w=5x s=2.1e-6 d=60e-6 nr_r=1", "'5x' is not a number"),
    ("XC1 a b cap_cmim w=10u l=10u m=two", "'two' is not a number"),
])
def test_garbled_device_fails(tmp_path, line, message):
    path = tmp_path / "garbled.spice"
    path.write_text(f".subckt top a b gnd\n{line}\n.ends\n")
    with pytest.raises(catalogue.CatalogueError, match=message):
        catalogue.device_cells(path)


def test_size_out_of_range_fails(tmp_path):
    path = tmp_path / "wide.spice"
    path.write_text(".subckt top a b gnd\nXL1 a b gnd inductor2 w=31e-6 s=2.1e-6 d=200e-6 nr_r=1\n.ends\n")
    with pytest.raises(catalogue.CatalogueError, match="w takes"):
        catalogue.device_cells(path)


@pytest.mark.parametrize("text, value", [("60.1e-6", 60.1e-6), ("10.9u", 10.9e-6), ("2MEG", 2e6), ("16", 16.0)])
def test_numbers_in_spice_units(text, value):
    assert catalogue.number(text, "here") == pytest.approx(value)


# --------------------------------------------------------------------------
# The driver's schematic
# --------------------------------------------------------------------------

def named(primitive, values):
    params = catalogue.GENERATORS[primitive]
    return any(params.size_values(primitive, size) == values for size in ("s", "m", "l"))


def test_driver_sizes_are_off_grid_cells_or_named_sizes():
    held = set(catalogue.off_grid())
    for device, cell in catalogue.device_cells(DRIVER, ["driver", "bias"]).items():
        primitive = next(name for name in catalogue.GENERATORS if cell.startswith(name + "_"))
        size = cell[len(primitive) + 1:]
        values = catalogue.GENERATORS[primitive].size_values(primitive, size)
        assert cell in held or named(primitive, values), f"{device} asks for {cell}"


def test_driver_resonators_are_held():
    cells = catalogue.device_cells(DRIVER, ["driver"])
    assert cells["driver.XLin1"] == "inductor_w5_d60p1"
    assert cells["driver.XLout1"] == "inductor_w10_d124p3"
    assert {"inductor_w5_d60p1", "inductor_w10_d124p3"} <= set(catalogue.off_grid())


def test_main_prints_the_off_grid_cells(capsys):
    assert catalogue.main([]) == 0
    assert capsys.readouterr().out.split() == catalogue.off_grid()


def test_main_fails_on_a_missing_netlist(tmp_path, capsys):
    assert catalogue.main(["--netlist", str(tmp_path / "none.spice")]) == 1
    assert "catalogue:" in capsys.readouterr().err
