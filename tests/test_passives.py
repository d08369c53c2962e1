# ==========================================================================
# test_passives.py   inductor2 and line models against hand checks
# ==========================================================================

import json
import math
import os
import re
import subprocess

import numpy as np
import pytest

from murpacells import filament, kit, passives, spice

DEFAULT = (2e-6, 2.1e-6, 15.48e-6, 1)
DRIVER_SPIRALS = [(5e-6, 2.1e-6, 69.3e-6, 1), (10e-6, 2.1e-6, 124.3e-6, 1)]
OMEGA = 2 * math.pi * passives.FREQUENCY


@pytest.fixture(scope="module")
def stack():
    return passives.read_stack()


def kit_text(relative):
    path = kit.root() / relative
    if not path.is_file():
        pytest.fail(f"the kit has no {relative}")
    return path.read_text()


def pcell_default(name, pattern):
    """A static parameter of the inductor2 PCell, as the kit's code gives it."""
    folder = "libs.tech/klayout/python/sg13g2_pycell_lib/ihp"
    match = re.search(pattern, kit_text(f"{folder}/{name}"))
    if not match:
        pytest.fail(f"{name}: no match for {pattern}")
    return float(match[1])


# --------------------------------------------------------------------------
# ngspice on the written library
# --------------------------------------------------------------------------

def simulate(folder, stack, elements, control):
    library = folder / "passives.lib"
    library.write_text(passives.spice_library(stack))
    deck = ["* passives check", f".include {library}", *elements, ".control", *control, ".endc", ".end"]
    try:
        return spice.figures(spice.run("\n".join(deck) + "\n", folder))
    except spice.SpiceError as error:
        pytest.fail(str(error))


def instance(name, nodes, geometry):
    if len(geometry) == 2:
        return f"X{name} {nodes} topmetal2_line l={geometry[0]:g} w={geometry[1]:g}"
    w, s, d, nr_r = geometry
    return f"X{name} {nodes} inductor2 w={w:g} s={s:g} d={d:g} nr_r={nr_r}"


def model(geometry, stack):
    if len(geometry) == 2:
        return passives.topmetal2_line(*geometry, stack=stack)
    return passives.inductor2(*geometry, stack=stack)


def input_impedances(folder, stack, geometries, frequency):
    """Impedance at LA (or A) with the far pin and SUB grounded, by an AC run of each geometry."""
    elements, control = [], [f"ac lin 1 {frequency:g} {frequency:g}"]
    for index, geometry in enumerate(geometries):
        elements += [instance(index, f"n{index} 0 0", geometry), f"I{index} 0 n{index} dc 1 ac 1"]
        control += [f"let z{index} = v(n{index})", f"print z{index}"]
    figures = simulate(folder, stack, elements, control)
    return [figures[f"z{index}"] for index in range(len(geometries))]


# --------------------------------------------------------------------------
# The ITF
# --------------------------------------------------------------------------

def test_stack_from_the_itf(stack):
    """
    3 um of TopMetal2 at 11 mOhm and 2 um of TopMetal1 at 18 mOhm. Below
    TopMetal2 lie 2.784 um of oxide scaled by ER, so the plate term is
    3.18 aF/um2.
    """
    assert stack.top.thickness == pytest.approx(3e-6) and stack.top.sheet == pytest.approx(0.011)
    assert stack.lower.thickness == pytest.approx(2e-6) and stack.lower.sheet == pytest.approx(0.018)
    assert stack.via == pytest.approx(1.1)
    assert stack.top.oxide == pytest.approx(2.784e-6, rel=1e-3)
    assert stack.top.plate * 1e6 == pytest.approx(3.18, rel=1e-3)


def edited_itf(folder, pattern, replacement):
    text = kit_text(passives.ITF)
    edited, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        pytest.fail(f"the kit's ITF has {count} matches for {pattern}")
    path = folder / "edited.itf"
    path.write_text(edited)
    return path


def test_missing_itf_fails(tmp_path):
    with pytest.raises(passives.PassiveError, match="cannot read the ITF file"):
        passives.read_stack(tmp_path / "nokit.itf")


def test_garbled_itf_fails(tmp_path):
    path = edited_itf(tmp_path, r"^(CONDUCTOR TopMetal2\s*\{THICKNESS=)3\.0", r"\g<1>3.O")
    with pytest.raises(passives.PassiveError, match="THICKNESS=3.O of TopMetal2 is not a number"):
        passives.read_stack(path)


def test_unreadable_itf_line_fails(tmp_path):
    path = edited_itf(tmp_path, r"^(DIELECTRIC ox5\s*\{THICKNESS=1.34\s+ER=4.1\s*)\}", r"\g<1>")
    with pytest.raises(passives.PassiveError, match="cannot read"):
        passives.read_stack(path)


def test_itf_without_topmetal2_fails(tmp_path):
    path = edited_itf(tmp_path, r"^CONDUCTOR TopMetal2 .*\n", "")
    with pytest.raises(passives.PassiveError, match="0 CONDUCTOR TopMetal2 entries"):
        passives.read_stack(path)


def test_command_reports_a_missing_itf(tmp_path, capsys):
    assert passives.main(["--table", "--itf", str(tmp_path / "nokit.itf")]) == 1
    assert "cannot read the ITF file" in capsys.readouterr().err


# --------------------------------------------------------------------------
# Geometry limits
# --------------------------------------------------------------------------

@pytest.mark.parametrize("w, s, nr_r, message", [
    (1.99e-6, 2.1e-6, 1, "w = 1.99 um is below"),
    (2e-6, 2.09e-6, 1, "s = 2.09 um is below"),
    (2e-6, 2.1e-6, 0, "nr_r = 0 is below 1"),
    (2e-6, 2.1e-6, 1.5, "nr_r = 1.5 is not a whole number"),
])
def test_spiral_past_a_limit_fails(stack, w, s, nr_r, message):
    with pytest.raises(passives.PassiveError, match=message):
        passives.inductor2(w, s, 100e-6, nr_r, stack)


@pytest.mark.parametrize("nr_r", [1, 2, 3])
def test_diameter_just_below_the_minimum_fails(stack, nr_r):
    least = passives.minimum_diameter(5e-6, 2.1e-6, nr_r)
    passives.inductor2(5e-6, 2.1e-6, least, nr_r, stack)
    with pytest.raises(passives.PassiveError, match="d = .* is below the PCell's minimum"):
        passives.inductor2(5e-6, 2.1e-6, least - 0.01e-6, nr_r, stack)


def test_line_past_a_limit_fails(stack):
    passives.topmetal2_line(2e-6, 2e-6, stack)
    with pytest.raises(passives.PassiveError, match="w = 1.99 um is below WMIN"):
        passives.topmetal2_line(50e-6, 1.99e-6, stack)
    with pytest.raises(passives.PassiveError, match="shorter than its width"):
        passives.topmetal2_line(9.9e-6, 10e-6, stack)


def test_series_inductance_stays_positive_at_the_smallest_sizes(stack):
    """A line's DC internal inductance is taken off its bar inductance; l = w = 2 um leaves the least."""
    assert passives.topmetal2_line(2e-6, 2e-6, stack).series_inductance > 0.05e-12
    for nr_r in (1, 2, 3):
        least = passives.minimum_diameter(2e-6, 2.1e-6, nr_r)
        assert passives.inductor2(2e-6, 2.1e-6, least, nr_r, stack).series_inductance > 10e-12


# --------------------------------------------------------------------------
# The drawn PCell
# --------------------------------------------------------------------------

DRAWN = [(2, 2.1, 15.48, 1), (5, 2.1, 40, 1), (5, 2.1, 60, 2), (8, 2.5, 90, 2), (5, 2.1, 100, 3), (3, 2.1, 80, 5)]
CLAMPED = [(2, 2.1, 1, 1), (5, 2.1, 1, 2), (5, 2.1, 1, 3), (3, 2.5, 1, 4)]

PROBE = """
import json
import pya

LAYERS = {"top": (134, 0), "lower": (126, 0), "vias": (133, 0)}
layout = pya.Layout()
layout.technology_name = "sg13g2"
results = []
for w, s, d, nr_r in CASES:
    cell = layout.create_cell("inductor2", "SG13_dev", {"w": f"{w}u", "s": f"{s}u", "d": f"{d}u", "nr_r": nr_r})
    if cell is None:
        raise SystemExit("no inductor2 in SG13_dev")
    entry = {}
    for name, (layer, datatype) in LAYERS.items():
        region = pya.Region(cell.begin_shapes_rec(layout.layer(layer, datatype))).merged()
        entry[name] = [region.area() * layout.dbu ** 2, region.bbox().width() * layout.dbu, region.count()]
    results.append(entry)
print("RESULT " + json.dumps(results))
"""


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """TopMetal2, TopMetal1 and TopVia2 of each PCell: area in um2, x extent in um, shape count."""
    folder = tmp_path_factory.mktemp("pcell")
    script = folder / "probe.py"
    script.write_text(f"CASES = {DRAWN + CLAMPED!r}\n" + PROBE)
    try:
        done = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True, timeout=300,
                              env=dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path())))
    except FileNotFoundError:
        pytest.fail("klayout is not installed")
    except subprocess.TimeoutExpired:
        pytest.fail("klayout did not finish within 300 s")
    match = re.search(r"(?m)^RESULT (.*)$", done.stdout)
    if done.returncode != 0 or not match:
        pytest.fail(f"klayout failed:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    return dict(zip(DRAWN + CLAMPED, json.loads(match[1])))


@pytest.mark.parametrize("case", DRAWN)
def test_outer_diameter_against_the_drawn_pcell(drawn, case):
    """d_out = d + 2 nr w + 2 (nr - 1) s. The PCell widens each space by 10 nm, which the model leaves out."""
    w, s, d, nr_r = case
    geometry = passives.spiral_geometry(w * 1e-6, s * 1e-6, d * 1e-6, nr_r)
    assert drawn[case]["top"][1] == pytest.approx(geometry.outer * 1e6, abs=0.02 * (nr_r - 1) + 0.005)


@pytest.mark.parametrize("case", CLAMPED)
def test_minimum_diameter_against_the_drawn_pcell(drawn, case):
    """The PCell draws a d below its minimum at the minimum, so the drawn extent gives inductor_minD."""
    w, s, _, nr_r = case
    inner = drawn[case]["top"][1] - 2 * nr_r * w - 2 * (nr_r - 1) * (s + 0.01)
    assert inner == pytest.approx(passives.minimum_diameter(w * 1e-6, s * 1e-6, nr_r) * 1e6, abs=0.006)


@pytest.mark.parametrize("case", DRAWN)
def test_path_lengths_against_the_drawn_pcell(drawn, case):
    """
    Drawn area over w against the centre lines. The TopMetal2 area also holds
    the via pads and corners (under 3 %). The TopMetal1 area also holds the
    1 um of feed below each pin centre and half a width past every via centre.
    """
    w, s, d, nr_r = case
    geometry = passives.spiral_geometry(w * 1e-6, s * 1e-6, d * 1e-6, nr_r)
    assert drawn[case]["top"][0] / w == pytest.approx(geometry.top * 1e6, rel=0.03)
    ends = 0 if nr_r == 1 else 2 * (1 + w / 2) + (nr_r - 1) * w
    assert drawn[case]["lower"][0] / w == pytest.approx(geometry.lower * 1e6 + ends, rel=0.01, abs=0.01)
    assert drawn[case]["vias"][2] == geometry.landings * geometry.vias


# --------------------------------------------------------------------------
# Hand checks of the default geometry
# --------------------------------------------------------------------------

def test_default_geometry_is_the_pcells():
    assert pcell_default("inductor2_code.py", r"DMIN\s*=\s*'([\d.]+)u'") * 1e-6 == pytest.approx(DEFAULT[2])


def test_inductance_against_lestim(stack):
    """
    35.24 pH from the current-sheet expression against the PCell's 33.303 pH,
    5.8 % apart. 10 % still catches a factor of 2 or a lost turn term.
    """
    estimate = pcell_default("inductors_code.py", r"defL\s*=\s*'([\d.]+)pH'") * 1e-12
    assert passives.inductor2(*DEFAULT, stack=stack).inductance == pytest.approx(estimate, rel=0.10)


def test_dc_resistance_against_the_sheet_resistance(stack):
    """
    The centre line is an octagon of 17.48 um across flats (57.92 um), less
    the 4.1 um between the feeds, and two feeds of 31 um: 115.82 um, or
    57.91 squares of 2 um at 11 mOhm, 0.637 ohm. The PCell's rEstim of
    577.7 mOhm lies 9 % under it.
    """
    octagon = 8 * math.tan(math.pi / 8) * 17.48
    squares = (octagon - 4.1 + 2 * 31.0) / 2.0
    hand = squares * stack.top.sheet
    assert hand == pytest.approx(0.637, abs=0.001)
    figure = passives.inductor2(*DEFAULT, stack=stack).resistance_dc()
    assert figure == pytest.approx(hand, rel=0.01)
    estimate = pcell_default("inductors_code.py", r"defR\s*=\s*'([\d.]+)m'") * 1e-3
    assert figure == pytest.approx(estimate, rel=0.15)


def test_dc_resistance_against_the_drawn_area(drawn, stack):
    """The drawn TopMetal2 area over w squared, times the sheet resistance, within 3 %."""
    area = drawn[(2, 2.1, 15.48, 1)]["top"][0]
    figure = passives.inductor2(*DEFAULT, stack=stack).resistance_dc()
    assert figure == pytest.approx(area / 2.0 ** 2 * stack.top.sheet, rel=0.03)


def test_internal_inductance_at_dc_against_the_slab(stack):
    """mu0 a^2 l / 3 w t for the slab of depth a, which is mu0 t l / 3 w for the one-face slab."""
    for geometry in (DEFAULT, DRIVER_SPIRALS[0], (100e-6, 10e-6)):
        built = model(geometry, stack)
        metal, ohms, depth = built.metals[0]
        width = geometry[-1] if len(geometry) == 2 else geometry[0]
        length = ohms * width / metal.sheet
        hand = passives.MU_0 * depth ** 2 * length / (3 * width * metal.thickness)
        assert built.internal_inductance_dc == pytest.approx(hand, rel=1e-6), geometry
    top = stack.top
    assert passives.internal_dc(top, top.thickness) * top.sheet * 100 / 10 == pytest.approx(
        passives.MU_0 * top.thickness * 100e-6 / (3 * 10e-6), rel=1e-9)


@pytest.mark.parametrize("geometry", [DEFAULT, (5e-6, 2.1e-6, 40e-6, 1)])
def test_q_at_28_ghz_against_omega_l_over_r(tmp_path, stack, geometry):
    """Q of the series branch in ngspice against omega L / R, with L and R of the Python model."""
    impedance = series_impedances(tmp_path, stack, [geometry], [passives.FREQUENCY])[(0, 0)]
    built = passives.inductor2(*geometry, stack=stack)
    hand = OMEGA * built.total_inductance(passives.FREQUENCY) / built.resistance(passives.FREQUENCY)
    assert impedance.imag / impedance.real == pytest.approx(hand, rel=0.01)


@pytest.mark.parametrize("geometry", [DEFAULT, (5e-6, 2.1e-6, 40e-6, 1)])
def test_port_q_at_28_ghz_against_python(tmp_path, stack, geometry):
    """Q at LA with LB and SUB grounded, which holds the shunt path at LA."""
    impedance = input_impedances(tmp_path, stack, [geometry], passives.FREQUENCY)[0]
    built = passives.inductor2(*geometry, stack=stack)
    assert impedance.imag / impedance.real == pytest.approx(built.port_quality(passives.FREQUENCY), rel=0.01)


# --------------------------------------------------------------------------
# Straight TopMetal2 line
# --------------------------------------------------------------------------

def test_line_against_grover_and_the_sheet_resistance(tmp_path, stack):
    """
    100 um by 10 um: 10 squares at 11 mOhm give 0.110 ohm, and Grover's bar
    with w + t = 13 um gives 2e-7 l (ln(200 / 13) + 0.5 + 0.029) = 65.25 pH,
    which the line must read at 10 MHz, where the current is still uniform.
    """
    length, width, thickness = 100e-6, 10e-6, stack.top.thickness
    grover = 2e-7 * length * (math.log(2 * length / (width + thickness)) + 0.5 + 0.2235 * (width + thickness) / length)
    assert grover == pytest.approx(65.25e-12, rel=1e-3)

    elements = [instance("T", "a 0 0", (length, width)), "I1 0 a dc 1 ac 1"]
    control = ["op", "let r_dc = v(a)", "print r_dc", "ac lin 1 10e6 10e6", "let z = v(a)", "print z"]
    figures = simulate(tmp_path, stack, elements, control)
    assert figures["r_dc"] == pytest.approx(10 * stack.top.sheet, rel=1e-3)
    assert figures["z"].imag / (2 * math.pi * 10e6) == pytest.approx(grover, rel=0.02)


# --------------------------------------------------------------------------
# Internal impedance and its ladder
# --------------------------------------------------------------------------

WIDTHS = (2e-6, 5e-6, 10e-6, 30e-6)


def test_ladder_follows_the_slab(stack):
    """R and X within 2 % from 0.01 to 100 GHz at -40, 27 and 85 C, for each form, metal and width."""
    frequencies = np.logspace(7, 11, 401)
    worst = (0, "", 0.0)
    for metal in (stack.top, stack.lower):
        for form in set(passives.FORMS.values()):
            for width in WIDTHS:
                for temperature in (-40, 27, 85):
                    depth = form.depth(width, metal.thickness)
                    found = passives.worst_deviation(frequencies, metal, depth, temperature)
                    if abs(found[2]) > abs(worst[2]):
                        worst = found
    print(f"worst ladder error {worst[2]:+.4f} in {worst[1]} at {worst[0]:.3g} Hz")
    assert abs(worst[2]) < 0.02


def test_slab_at_low_frequency_is_r_dc_and_the_internal_inductance(stack):
    """x coth x = 1 + j 2u/3 for small u, so R = R_dc and X / omega = mu0 a^2 / 3 rho per ohm."""
    metal = stack.top
    ratio = complex(passives.slab_ratio(1e5, metal, metal.thickness))
    assert ratio.real == pytest.approx(1, abs=1e-6)
    henry = ratio.imag / (2 * math.pi * 1e5)
    assert henry == pytest.approx(passives.MU_0 * metal.thickness ** 2 / (3 * metal.resistivity), rel=1e-4)


def test_slab_at_high_frequency_has_equal_r_and_x(stack):
    """Far above f_a the slab is a surface impedance: R = X = R_dc a / delta."""
    metal = stack.top
    frequency = 1e4 * metal.skin_frequency
    ratio = complex(passives.slab_ratio(frequency, metal, metal.thickness))
    depth = math.sqrt(metal.resistivity / (math.pi * frequency * passives.MU_0))
    assert ratio.real == pytest.approx(metal.thickness / depth, rel=1e-6)
    assert ratio.imag == pytest.approx(metal.thickness / depth, rel=1e-6)


@pytest.mark.parametrize("frequency", [0.0, -1e9, float("nan"), float("inf")])
def test_slab_refuses_a_bad_frequency(stack, frequency):
    with pytest.raises(passives.PassiveError, match="positive, finite"):
        passives.slab_ratio([1e9, frequency], stack.top, stack.top.thickness)


def test_worst_deviation_in_either_order(stack):
    metal, depth = stack.top, stack.top.thickness
    frequencies = [0.01e9, 5e9, 100e9]
    ladder_z = passives.ladder_ratio(frequencies, metal, depth)
    slab_z = passives.slab_ratio(frequencies, metal, depth)
    errors = np.concatenate([ladder_z.real / slab_z.real - 1, ladder_z.imag / slab_z.imag - 1])
    assert len(set(np.round(np.abs(errors), 10))) == 6
    index = int(np.argmax(np.abs(errors)))
    for order in (frequencies, frequencies[::-1]):
        frequency, part, error = passives.worst_deviation(order, metal, depth)
        assert frequency == frequencies[index % 3]
        assert part == "RX"[index // 3]
        assert error == pytest.approx(errors[index])


def test_worst_deviation_picks_x_over_a_smaller_r_error(stack):
    """A ladder with its DC inductance doubled is off in X by 100 % at low frequency and little in R."""
    doubled = tuple((share, corner / 2) for share, corner in passives.LADDER)
    _, part, error = passives.worst_deviation([0.01e9, 0.1e9], stack.top, stack.top.thickness, ladder=doubled)
    assert part == "X" and error == pytest.approx(1.0, abs=0.01)


def test_stored_ladder_is_the_fit():
    ladder, worst = passives.fit_ladder()
    assert worst < 0.02
    assert np.array(ladder) == pytest.approx(np.array(passives.LADDER), rel=2e-3)


def test_ladder_holds_the_dc_internal_inductance():
    assert sum(share / corner for share, corner in passives.LADDER) == pytest.approx(2 / 3, rel=1e-6)


def test_fit_span_covers_the_corners_and_forms(stack):
    low, high = passives.fit_span(stack)
    assert passives.FIT_SPAN[0] <= low and high <= passives.FIT_SPAN[1]


def test_fit_picks_the_better_corners_in_either_order():
    better = np.array([corner for _, corner in passives.LADDER])
    worse = better * 1.6
    assert passives.fit_sections(worse)[1] > passives.fit_sections(better)[1]
    for candidates in ([better, worse], [worse, better]):
        ladder, _ = passives.fit_ladder(candidates)
        assert [corner for _, corner in ladder] == pytest.approx(better)


def test_fit_without_a_positive_ladder_fails():
    with pytest.raises(passives.PassiveError, match="no corner set"):
        passives.fit_ladder([np.array([1.0, 1.01, 1.02, 1.03, 1.04])])


# --------------------------------------------------------------------------
# SPICE against the closed form
# --------------------------------------------------------------------------

SLAB_GEOMETRIES = [*DRIVER_SPIRALS, (5e-6, 2.1e-6, 60e-6, 2), (100e-6, 10e-6), (50e-6, 3e-6)]


def series_impedances(folder, stack, geometries, frequencies, temperature=27):
    """Series branch of each model, -1 / Y12: LA driven, LB held at 0 V, SUB grounded."""
    elements, control = [], [f"option temp={temperature}"]
    for index, geometry in enumerate(geometries):
        elements += [instance(index, f"a{index} b{index} 0", geometry),
                     f"VA{index} a{index} 0 dc 0 ac 1", f"VB{index} b{index} 0 dc 0"]
    for step, frequency in enumerate(frequencies):
        control.append(f"ac lin 1 {frequency:g} {frequency:g}")
        control += [f"let z{index}_{step} = 1/i(vb{index})" for index in range(len(geometries))]
        control += [f"print z{index}_{step}" for index in range(len(geometries))]
    figures = simulate(folder, stack, elements, control)
    return {(index, step): figures[f"z{index}_{step}"] for index in range(len(geometries))
            for step in range(len(frequencies))}


SLAB_FREQUENCIES = (0.01e9, 0.1e9, 1e9, 10e9, 28e9, 100e9)


@pytest.mark.parametrize("temperature", [27, -40, 85])
def test_spice_model_against_the_closed_form(tmp_path, stack, temperature):
    """R within 2 % and L within 2 % of the external inductance plus the internal one, at six frequencies."""
    figures = series_impedances(tmp_path, stack, SLAB_GEOMETRIES, SLAB_FREQUENCIES, temperature)
    for (index, step), impedance in figures.items():
        geometry, frequency = SLAB_GEOMETRIES[index], SLAB_FREQUENCIES[step]
        built = model(geometry, stack)
        errors = passives.model_error(built, frequency, impedance, temperature)
        print(geometry, f"{frequency:g}", f"R {errors[0]:+.4f}  L {errors[1]:+.4f}")
        passives.check_model(built, frequency, impedance, temperature)


@pytest.mark.parametrize("part", ["R", "L"])
@pytest.mark.parametrize("scale", [1.0201, 0.9799])
def test_check_model_fails_just_past_two_percent(stack, part, scale):
    built = passives.inductor2(*DRIVER_SPIRALS[0], stack=stack)
    closed = complex(built.slab_impedance(28e9))
    inside = 1.0199 if scale > 1 else 0.9801
    for factor, fails in ((inside, False), (scale, True)):
        impedance = complex(closed.real * factor, closed.imag) if part == "R" else \
            complex(closed.real, closed.imag * factor)
        if fails:
            with pytest.raises(passives.PassiveError, match=f"^{part} at"):
                passives.check_model(built, 28e9, impedance)
        else:
            passives.check_model(built, 28e9, impedance)


@pytest.mark.parametrize("impedance", [complex("nan"), complex(0, 1), complex(-1, 1), complex(1, float("inf"))])
def test_check_model_refuses_a_garbled_figure(stack, impedance):
    built = passives.inductor2(*DRIVER_SPIRALS[0], stack=stack)
    with pytest.raises(passives.PassiveError, match="not a lossy inductor"):
        passives.check_model(built, 28e9, impedance)


# --------------------------------------------------------------------------
# SPICE against Python
# --------------------------------------------------------------------------

GEOMETRIES = [DEFAULT, (5e-6, 2.1e-6, 60e-6, 2), (3e-6, 2.5e-6, 90e-6, 3), (50e-6, 10e-6), (200e-6, 4e-6)]


@pytest.mark.parametrize("frequency", [0.1e9, 1e9, 10e9, 28e9, 100e9])
def test_spice_impedance_follows_python(tmp_path, stack, frequency):
    figures = input_impedances(tmp_path, stack, GEOMETRIES, frequency)
    for geometry, impedance in zip(GEOMETRIES, figures):
        hand = complex(model(geometry, stack).input_impedance(frequency))
        assert impedance.real == pytest.approx(hand.real, rel=0.01), geometry
        assert impedance.imag == pytest.approx(hand.imag, rel=0.01), geometry


def test_spice_shunt_path_follows_python(tmp_path, stack):
    """Both pins driven together, so only the two shunt paths carry current."""
    elements, control = [], [f"ac lin 1 {passives.FREQUENCY:g} {passives.FREQUENCY:g}"]
    for index, geometry in enumerate(GEOMETRIES):
        elements += [instance(index, f"m{index} m{index} 0", geometry), f"V{index} m{index} 0 dc 0 ac 1"]
        control += [f"let y{index} = -i(v{index})", f"print y{index}"]
    figures = simulate(tmp_path, stack, elements, control)
    for index, geometry in enumerate(GEOMETRIES):
        hand = complex(2 * model(geometry, stack).shunt_admittance(passives.FREQUENCY))
        assert figures[f"y{index}"].real == pytest.approx(hand.real, rel=0.01), geometry
        assert figures[f"y{index}"].imag == pytest.approx(hand.imag, rel=0.01), geometry


def test_spice_resistance_follows_tc1(tmp_path, stack):
    """The corner temperatures -40, 27 and 85 C move R_dc by TC1 of each metal; the vias stay put."""
    elements = []
    for index, geometry in enumerate(GEOMETRIES):
        elements += [instance(index, f"n{index} 0 0", geometry), f"I{index} 0 n{index} dc 1"]
    control = []
    for temperature in (-40, 27, 85):
        label = f"{abs(temperature)}{'c' if temperature < 0 else 'h'}"
        control += [f"option temp={temperature}", "op"]
        for index in range(len(GEOMETRIES)):
            control += [f"let r{index}_{label} = v(n{index})", f"print r{index}_{label}"]
    figures = simulate(tmp_path, stack, elements, control)
    for temperature in (-40, 27, 85):
        label = f"{abs(temperature)}{'c' if temperature < 0 else 'h'}"
        for index, geometry in enumerate(GEOMETRIES):
            hand = model(geometry, stack).resistance_dc(temperature)
            assert figures[f"r{index}_{label}"] == pytest.approx(hand, rel=1e-3), (geometry, temperature)


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def test_command_writes_library_table_and_plot(tmp_path, capsys):
    library, figure = tmp_path / "models" / "passives.lib", tmp_path / "inductor2.png"
    assert passives.main(["-o", str(library), "--table", "--plot", str(figure)]) == 0
    text = library.read_text()
    assert text.startswith("* passives.lib")
    assert ".subckt inductor2 LA LB SUB w=2e-6 s=2.1e-6 d=15.48e-6 nr_r=1" in text
    assert ".subckt topmetal2_line A B SUB l=50e-6 w=10e-6" in text
    assert figure.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    rows = [line.split() for line in capsys.readouterr().out.splitlines()[1:]]
    assert len(rows) > 10 and all(len(row) == 9 for row in rows)


# --------------------------------------------------------------------------
# Mutual inductance of two spirals
# --------------------------------------------------------------------------

LOUT = (10e-6, 2.1e-6, 124.3e-6, 1)
LIN  = (5e-6, 2.1e-6, 60.1e-6, 1)


def straight(x, length, pieces=400):
    starts = np.array([[x, length * k / pieces] for k in range(pieces)])
    return starts, starts + np.array([0.0, length / pieces])


def test_neumann_sum_against_grover_for_parallel_filaments():
    computed = passives.neumann(straight(0.0, 100e-6), straight(20e-6, 100e-6))
    assert computed == pytest.approx(filament.parallel_mutual(100e-6, 20e-6), rel=1e-3)


def test_neumann_sum_refuses_touching_paths():
    with pytest.raises(passives.PassiveError, match="touch"):
        passives.neumann(straight(0.0, 100e-6), straight(0.0, 100e-6))


def test_spiral_mutual_far_apart_is_two_coplanar_dipoles():
    # regular octagon of the centre line, area 2 sqrt(2) R^2 with R its corner radius
    gap = 3e-3
    radius = (LOUT[2] + LOUT[0]) / 2 / math.cos(math.pi / 8)
    area = 2 * math.sqrt(2) * radius ** 2
    distance = gap + passives.spiral_geometry(*LOUT).outer
    dipoles = -passives.MU_0 * area * area / (4 * math.pi * distance ** 3)
    assert passives.spiral_mutual(LOUT, LOUT, gap) == pytest.approx(dipoles, rel=0.01)


def test_spiral_mutual_is_the_same_in_both_orders_and_falls_with_the_gap():
    assert passives.spiral_mutual(LOUT, LIN, 60e-6) == pytest.approx(passives.spiral_mutual(LIN, LOUT, 60e-6), rel=1e-9)
    near, far = (abs(passives.spiral_mutual(LOUT, LOUT, gap)) for gap in (30e-6, 60e-6))
    assert far < near
