# ==========================================================================
# test_hbt_params.py   unit cell sizes, kit name and schematic
# ==========================================================================

import tomllib
from pathlib import Path

import pytest

from murpacells import kit
from murpacells.layout import hbt_params


@pytest.mark.parametrize("nx", [0, 11, -1, 4.0, "10"])
def test_emitter_count_out_of_range_fails(nx):
    with pytest.raises(hbt_params.SizeError, match="Nx = 1 to 10"):
        hbt_params.unit_cell(nx)


@pytest.mark.parametrize("nx", [1, 10])
def test_emitter_count_at_the_limits_passes(nx):
    assert hbt_params.unit_cell(nx)["nx"] == nx


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        hbt_params.unit_cell(10, kit_name="nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.root("nokit")


ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("size", ["xl", "nx0", "nx11", "nx04", "nx", "nx1.5", "NX3", 4, None])
def test_unknown_size_fails(size):
    with pytest.raises(hbt_params.SizeError, match="nx1 to nx10|Nx = 1 to 10"):
        hbt_params.cell_name(size)


@pytest.mark.parametrize("size, nx", [("s", 4), ("m", 7), ("l", 10), ("nx1", 1), ("nx10", 10)])
def test_size_names_give_their_emitter_count(size, nx):
    assert hbt_params.emitter_count(size) == nx
    assert hbt_params.cell_name(size) == f"hbt_cell_{size}"


def test_signoff_holds_every_emitter_count():
    """The generator accepts Nx = 1 to 10, and each count must be a signed-off cell."""
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    cells = [cell for cell in config["library"]["cells"] if cell.startswith("hbt_cell_")]
    counts = sorted(hbt_params.emitter_count(cell.removeprefix("hbt_cell_")) for cell in cells)
    assert counts == list(range(1, 11))


def test_sizes_scale_with_the_emitter_count():
    small, large = hbt_params.unit_cell(4), hbt_params.unit_cell(10)
    assert small["cs"] < large["cs"] and small["cb"] < large["cb"]
    assert small["rs_l"] > large["rs_l"]
    assert large["cs"] == hbt_params.CS_SIDE and large["cb"] == hbt_params.CB_SIDE


def test_schematic_has_top_plates_first_and_every_port():
    text = hbt_params.schematic("hbt_cell_l", hbt_params.unit_cell(10))
    assert ".subckt hbt_cell_l in out vcas gnd" in text
    lines = {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("X")}
    assert lines["XCs"][:2] == ["b1", "in"]
    assert lines["XCb"][:2] == ["cb", "b2"]
    assert lines["XQ1"][:4] == ["c1", "b1", "gnd", "gnd"]
    assert lines["XQ2"][:4] == ["out", "b2", "c1", "gnd"]
    assert text.rstrip().endswith(".ends")
