# ==========================================================================
# test_study.py   netlist edits and decks of the design sweeps
# ==========================================================================

import math

import pytest

from murpacells import passives, study

NETLIST = """* stand-in
.subckt hbt_cell_l in out vcas gnd
XQ1 c1 b1 gnd gnd npn13G2 Nx=10
.ends
.subckt driver rf_in rf_out vcc iref vcas gnd
XLin1 core_in iref gnd inductor2 w=5e-6 s=2.1e-6 d=60.1e-6 nr_r=1 m=1
XRsa core_in seg_a gnd rppd w=11.1e-6 l=0.5e-6 m=1 b=0
x1 seg_a core_out vcas gnd hbt_cell_l
x2 seg_a core_out vcas gnd hbt_cell_l
XLout1 core_out vcc gnd inductor2 w=10e-6 s=2.1e-6 d=124.3e-6 nr_r=1 m=1
.ends
.subckt damped_bypass_s node gnd
XC node gnd cap_cmim w=25e-6 l=25e-6 m=1
.ends
"""


# --------------------------------------------------------------------------
# Inductor resizing
# --------------------------------------------------------------------------

@pytest.mark.parametrize("factor", [0.5, 0.7, 1.4, 2.0])
def test_resized_inductor_has_the_factor(factor):
    resized, d = study.resize_inductor(NETLIST, "XLout1", factor)
    before = passives.spiral_inductance(10e-6, 2.1e-6, 124.3e-6, 1)
    assert passives.spiral_inductance(10e-6, 2.1e-6, d, 1) == pytest.approx(factor * before, rel=1e-3)
    assert f"d={d:.4e}" in study.instance_line(resized, "XLout1")
    assert study.instance_line(resized, "XLin1") == study.instance_line(NETLIST, "XLin1")


def test_factor_below_the_least_diameter_fails():
    least = passives.minimum_diameter(5e-6, 2.1e-6, 1)
    factor = 0.99 * passives.spiral_inductance(5e-6, 2.1e-6, least, 1) / passives.spiral_inductance(5e-6, 2.1e-6, 60.1e-6, 1)
    with pytest.raises(study.StudyError, match="no diameter"):
        study.resize_inductor(NETLIST, "XLin1", factor)


def test_factor_just_above_the_least_diameter_resizes():
    least = passives.minimum_diameter(5e-6, 2.1e-6, 1)
    factor = 1.01 * passives.spiral_inductance(5e-6, 2.1e-6, least, 1) / passives.spiral_inductance(5e-6, 2.1e-6, 60.1e-6, 1)
    _, d = study.resize_inductor(NETLIST, "XLin1", factor)
    assert least < d < 60.1e-6


@pytest.mark.parametrize("name", ["XLo", "xlin"])
def test_missing_instance_fails(name):
    with pytest.raises(study.StudyError, match="not one"):
        study.resize_inductor(NETLIST, name, 2.0)


def test_instance_without_diameter_fails():
    with pytest.raises(study.StudyError, match="no d="):
        study.resize_inductor(NETLIST.replace("d=124.3e-6 ", ""), "XLout1", 2.0)


# --------------------------------------------------------------------------
# Unit-cell count and core
# --------------------------------------------------------------------------

def test_dropped_cells_leave_the_others():
    fewer = study.drop_cells(NETLIST, ["x2"])
    assert "x2 seg_a" not in fewer
    assert "x1 seg_a core_out vcas gnd hbt_cell_l" in fewer
    with pytest.raises(study.StudyError):
        study.drop_cells(NETLIST, ["x3"])


def test_core_keeps_cells_resistors_and_subcircuits():
    core = study.core_netlist(NETLIST)
    assert ".subckt core in out vcc bias vcas gnd" in core
    assert "XRsa in seg_a gnd rppd" in core
    assert "x2 seg_a out vcas gnd hbt_cell_l" in core
    assert "XLin1" not in core and "XLout1" not in core
    assert ".subckt hbt_cell_l" in core and ".subckt damped_bypass_s" in core
    assert ".subckt driver" not in core


@pytest.mark.parametrize("netlist", ["* nothing\n", NETLIST.replace("XRsa", "Rsa")])
def test_core_of_a_garbled_netlist_fails(netlist):
    with pytest.raises(study.StudyError):
        study.core_netlist(netlist)


def test_loadpull_deck_resonates_both_sides():
    y_in, y_out = complex(1 / 300, 2 * math.pi * 28e9 * 400e-15), complex(1 / 250, 2 * math.pi * 28e9 * 160e-15)
    deck, schedule = study.loadpull_deck(NETLIST, "slow", 48, y_in, y_out)
    l_in = float(next(line for line in deck.splitlines() if line.startswith("Lri")).split()[-1])
    assert l_in == pytest.approx(1 / ((2 * math.pi * 28e9) ** 2 * 400e-15), rel=1e-3)
    assert "Rl load 0 48" in deck and ".lib cornerHBT.lib hbt_wcs" in deck and ".temp 85" in deck
    assert len(schedule.splitlines()) == len(study.LOADPULL_LEVELS)


# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

def test_unknown_corner_fails():
    with pytest.raises(study.StudyError, match="no corner"):
        study.header("nokit")


def test_finer_step_halves_the_step_only():
    body = ["* title", "let step            = 1/(20*f0)", "let max_step        = step", "tran ..."]
    assert study.finer_step(body) == ["* title", "let step            = 1/(20*f0)", "let max_step        = step/2", "tran ..."]
    with pytest.raises(study.StudyError):
        study.finer_step(body[:2])


def test_inductive_core_cannot_be_resonated():
    with pytest.raises(study.StudyError, match="capacitive"):
        study.loadpull_deck(NETLIST, "tt", 48, complex(1 / 300, -0.01), complex(1 / 250, 0.02))
