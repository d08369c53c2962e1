# ==========================================================================
# test_hbt_params.py   unit cell sizes, kit name and schematic
# ==========================================================================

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


def test_unknown_size_fails():
    with pytest.raises(hbt_params.SizeError, match="sizes s, m, l"):
        hbt_params.cell_name("xl")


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
