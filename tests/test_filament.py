# ==========================================================================
# test_filament.py   filament solve against hand checks and bad input
# ==========================================================================

import math
import re

import numpy as np
import pytest

from murpacells import filament, passives
from test_passives import edited_itf

WIDTH = 10e-6


@pytest.fixture(scope="module")
def section():
    return filament.read_section()


@pytest.fixture(scope="module")
def at_28_ghz(section):
    return {shielded: filament.compare(WIDTH, passives.FREQUENCY, shielded, section) for shielded in (False, True)}


def within(value, reference, tolerance):
    return abs(value / reference - 1) <= tolerance


# --------------------------------------------------------------------------
# Cross-section from the ITF
# --------------------------------------------------------------------------

def test_section_from_the_itf(section):
    """
    Metal1 0.42 um at 110 mOhm, Metal2 and Metal3 0.49 um at 88 mOhm, each
    at the bottom of the dielectric above it. Metal3's top lies 7.71 um
    under TopMetal2, as in KLayout's 2.5D stack.
    """
    plates = {plate.name: plate for plate in section.plates}
    assert [plates[name].bottom * 1e6 for name in filament.SHIELD_METALS] == pytest.approx([0.0, 0.92, 1.95])
    assert plates["Metal1"].resistivity == pytest.approx(0.110 * 0.42e-6)
    assert plates["Metal3"].resistivity == pytest.approx(0.088 * 0.49e-6)
    metal3 = plates["Metal3"]
    assert (section.trace.bottom - metal3.bottom - metal3.thickness) * 1e6 == pytest.approx(7.71)
    assert section.trace.thickness == pytest.approx(3e-6) and section.trace.resistivity == pytest.approx(3.3e-8)


def test_missing_itf_fails(tmp_path):
    with pytest.raises(passives.PassiveError, match="cannot read the ITF file"):
        filament.read_section(tmp_path / "nokit.itf")


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^(CONDUCTOR Metal2 .*) RPSQ=0\.088", r"\g<1>", "CONDUCTOR Metal2 has no RPSQ"),
    (r"^(CONDUCTOR Metal3\s*\{THICKNESS=)0\.490", r"\g<1>nan", "THICKNESS of Metal3 = nan"),
    (r"^(CONDUCTOR TopMetal2\s*\{THICKNESS=)3\.0", r"\g<1>0", "THICKNESS of TopMetal2 = 0.0"),
    (r"^(DIELECTRIC ox2\s*\{THICKNESS=)1\.03", r"\g<1>1.O3", "THICKNESS=1.O3 of ox2 is not a number"),
    (r"^CONDUCTOR Metal1 .*\n", "", "0 CONDUCTOR Metal1 entries"),
])
def test_garbled_itf_fails(tmp_path, pattern, replacement, message):
    with pytest.raises(passives.PassiveError, match=re.escape(message)):
        filament.read_section(edited_itf(tmp_path, pattern, replacement))


def test_itf_with_overlapping_plates_fails(tmp_path):
    """ox1 thinned to 0.3 um puts the bottom of Metal2 inside the 0.42 um of Metal1."""
    path = edited_itf(tmp_path, r"^(DIELECTRIC ox1\s*\{THICKNESS=)0\.920", r"\g<1>0.300")
    with pytest.raises(filament.FilamentError, match="Metal1 and Metal2 overlap"):
        filament.trace_figures(WIDTH, [passives.FREQUENCY], True, filament.read_section(path))


def test_command_reports_a_missing_itf(tmp_path, capsys):
    assert filament.main(["--table", "--itf", str(tmp_path / "nokit.itf")]) == 1
    assert "cannot read the ITF file" in capsys.readouterr().err


# --------------------------------------------------------------------------
# Inductance formulas
# --------------------------------------------------------------------------

def test_mutual_against_a_hand_calculation():
    """
    l = 100 um, d = 10 um: 2e-7 l (asinh 10 - sqrt 1.01 + 0.1)
    = 2e-11 (2.99822 - 1.00499 + 0.1) = 41.865 pH.
    """
    assert filament.parallel_mutual(100e-6, 10e-6) == pytest.approx(41.865e-12, rel=1e-4)


def test_exact_gmd_of_a_square_and_of_distant_rectangles():
    """A square's GMD is 0.44705 of its side, and far apart the GMD is the centre distance."""
    assert math.exp(filament.log_distance(0.0, 0.0, 1.0, 1.0, 1.0, 1.0)) == pytest.approx(0.44705, abs=1e-5)
    assert math.exp(filament.log_distance(20.0, 3.0, 1.0, 1.0, 0.5, 0.2)) == pytest.approx(math.hypot(20, 3), rel=1e-3)


# --------------------------------------------------------------------------
# Hand case far below the skin frequency
# --------------------------------------------------------------------------

def test_bar_at_1_mhz_against_the_sheet_resistance_and_grover(section):
    """
    10 squares at 11 mOhm give 0.110 ohm over 100 um, and Grover's bar gives
    65.25 pH. The solve lies 0.14 % above Grover, so the solve's own values
    scaled by 1.006 and 1.021 lie just past the two tolerances.
    """
    figures = filament.trace_figures(WIDTH, [1e6], False, section)[0]
    resistance = figures.resistance * filament.LENGTH
    inductance = figures.inductance * filament.LENGTH
    hand = section.trace.resistivity * filament.LENGTH / (WIDTH * section.trace.thickness)
    grover = passives.bar_inductance(filament.LENGTH, WIDTH, section.trace.thickness)
    assert hand == pytest.approx(0.110) and grover == pytest.approx(65.25e-12, rel=1e-3)

    assert within(resistance, hand, 0.005)
    assert within(inductance, grover, 0.02)
    assert not within(resistance * 1.006, hand, 0.005)
    assert not within(inductance * 1.021, grover, 0.02)
    assert figures.internal == pytest.approx(figures.internal_dc, rel=1e-4)


# --------------------------------------------------------------------------
# Skin and proximity at 28 GHz
# --------------------------------------------------------------------------

def test_isolated_trace_lies_under_the_one_face_slab(at_28_ghz):
    """The field of an isolated trace reaches every face, so its R stays under the slab's 5.49 R_dc."""
    isolated = at_28_ghz[False]
    assert isolated.face_ratio == pytest.approx(5.49, abs=0.01)
    assert 1 < isolated.ratio < isolated.face_ratio
    assert isolated.resistance_factor == pytest.approx(isolated.face_ratio / isolated.ratio)


def test_shield_raises_the_trace_resistance(at_28_ghz):
    assert at_28_ghz[True].ratio > at_28_ghz[False].ratio
    assert at_28_ghz[True].figures.inductance < at_28_ghz[False].figures.inductance


def test_fitted_depth_of_the_slab_is_the_thickness(section):
    trace = section.trace
    target = filament.slab(trace.thickness, trace.resistivity, passives.FREQUENCY).real
    assert filament.fitted_depth(target, trace.resistivity, passives.FREQUENCY) == pytest.approx(trace.thickness)
    with pytest.raises(filament.FilamentError, match="no depth to fit"):
        filament.fitted_depth(1.0, trace.resistivity, passives.FREQUENCY)


def test_wide_trace_close_over_a_plane_approaches_the_one_face_slab():
    """
    A 1 um trace 0.3 um over a 1 um plate carries its current on the face
    towards the plate, where the slab holds exactly. Its DC internal
    inductance reads 0.875 (w = 20 um) and 0.936 (w = 40 um) of mu0 t l / 3w,
    an edge term that halves as w doubles, so the extrapolation to a wide trace,
    2 r40 - r20, lies within 3 % of 1. R at 28 GHz of the 40 um trace lies
    within 10 % of the slab's.
    """
    resistivity = 3.3e-8
    ratios = {}
    for width in (20e-6, 40e-6):
        section = filament.Section(filament.Layer("TopMetal2", 1.3e-6, 1e-6, resistivity),
                                   (filament.Layer("Metal3", 0.0, 1e-6, resistivity),))
        dc, high = filament.trace_figures(width, [1e6, passives.FREQUENCY], True, section, plate_width=width + 4e-6,
                                          limit=6000)
        ratios[width] = dc.internal_dc / (passives.MU_0 * 1e-6 / (3 * width))
        face_ratio, _ = high.form()
    assert 0.8 < ratios[20e-6] < ratios[40e-6] < 1
    assert 2 * ratios[40e-6] - ratios[20e-6] == pytest.approx(1, abs=0.03)
    assert within(high.ratio, face_ratio, 0.10)


@pytest.mark.parametrize("kind, shielded", [("spiral", False), ("line", True)])
def test_model_forms_follow_the_solve(section, kind, shielded):
    """The inductor model's depth shares lie within 2 % of the solve's at 28 GHz, for w = 5 and 10 um."""
    stored = passives.FORMS[kind].perimeter
    for width in filament.TABLE_WIDTHS:
        figures = filament.trace_figures(width, [passives.FREQUENCY], shielded, section)[0]
        share = filament.perimeter_share(figures)
        print(kind, f"{width * 1e6:g} um", f"{share:.4f}")
        assert share == pytest.approx(stored, rel=0.02)


# --------------------------------------------------------------------------
# Grading and the values it picks
# --------------------------------------------------------------------------

def test_mesh_grading_at_28_ghz(section):
    """Trace faces at delta / 24 (0.0228 um), plate faces at delta / 3, no side over 0.5 um."""
    grid = filament.mesh(filament.conductors(section, WIDTH, True), passives.FREQUENCY)
    sides = np.minimum(grid.a, grid.b)
    for group, fraction, layers in ((0, filament.SURFACE, [section.trace]), (1, 1 / 3, section.plates)):
        finest = min(filament.skin_depth(layer.resistivity, passives.FREQUENCY) for layer in layers)
        assert sides[grid.group == group].min() <= fraction * finest * (1 + 1e-9)
    assert np.maximum(grid.a, grid.b).max() <= filament.CORE * (1 + 1e-9)
    assert grid.count <= filament.LIMIT


@pytest.mark.parametrize("frequencies, expected", [
    ((1e9, 40e9), 40e9), ((40e9, 1e9), 40e9), ((1e9, 5e9), 28e9), ((5e9, 1e9), 28e9),
])
def test_grading_frequency_in_either_order(frequencies, expected):
    assert filament.grading_frequency(frequencies) == expected


@pytest.mark.parametrize("width, expected", [(5e-6, 28e-6), (12e-6, 36e-6)])
def test_shield_width_either_side_of_the_drawn_28_um(width, expected):
    assert filament.shield_width(width) == pytest.approx(expected)


@pytest.mark.parametrize("first, core", [(0.2e-6, 0.5e-6), (0.8e-6, 0.5e-6)])
def test_divide_keeps_under_the_face_and_core_sides(first, core):
    sides = filament.divide(3e-6, first, core=core)
    assert sides.sum() == pytest.approx(3e-6)
    assert sides[0] <= min(first, core) * (1 + 1e-9) and sides[-1] == pytest.approx(sides[0])
    assert sides.max() <= core * (1 + 1e-9)


# --------------------------------------------------------------------------
# Bad input
# --------------------------------------------------------------------------

def trace(**changes):
    values = dict(name="TopMetal2", left=-5e-6, bottom=10.15e-6, width=10e-6, thickness=3e-6, resistivity=3.3e-8,
                  group=0)
    values.update(changes)
    return filament.Conductor(**values)


@pytest.mark.parametrize("width, frequency, message", [
    (-5e-6, 28e9, "trace width = -5e-06"),
    (0.0, 28e9, "trace width = 0.0"),
    (float("nan"), 28e9, "trace width = nan"),
    (WIDTH, float("nan"), "frequency = nan"),
    (WIDTH, -1e9, "frequency = -1000000000.0"),
    (WIDTH, float("inf"), "frequency = inf"),
])
def test_bad_width_or_frequency_fails(section, width, frequency, message):
    with pytest.raises(filament.FilamentError, match=re.escape(message)):
        filament.trace_figures(width, [frequency], False, section)


@pytest.mark.parametrize("changes, message", [
    ({"thickness": 0.0}, "thickness = 0.0"),
    ({"width": float("nan")}, "width = nan"),
    ({"left": float("nan")}, "left = nan"),
    ({"resistivity": -1.0}, "resistivity = -1.0"),
])
def test_bad_conductor_fails(changes, message):
    with pytest.raises(filament.FilamentError, match=re.escape(message)):
        filament.mesh([trace(**changes)], passives.FREQUENCY)


def test_overlapping_conductors_fail():
    plate = trace(name="Metal3", left=-14e-6, bottom=11e-6, width=28e-6, thickness=0.49e-6, group=1)
    with pytest.raises(filament.FilamentError, match="TopMetal2 and Metal3 overlap"):
        filament.mesh([trace(), plate], passives.FREQUENCY)


def test_too_many_filaments_fail(section):
    with pytest.raises(filament.FilamentError, match="exceed the limit of 100"):
        filament.trace_figures(WIDTH, [passives.FREQUENCY], False, section, limit=100)
    with pytest.raises(filament.FilamentError, match="more than 4000 filaments"):
        filament.mesh([trace(width=1.0)], passives.FREQUENCY)


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def test_command_prints_both_tables(capsys):
    assert filament.main(["--table"]) == 0
    out = capsys.readouterr().out
    solved, depths = out.split("\n\n")
    rows = [line.split() for line in solved.splitlines()[4:]]
    assert len(rows) == 16 and all(len(row) == 10 for row in rows)
    assert [row[2] for row in rows[:4]] == ["DC", "0.1", "1.0", "28.0"]
    rows = [line.split() for line in depths.splitlines()[2:]]
    assert len(rows) == 4 and all(len(row) == 10 for row in rows)
