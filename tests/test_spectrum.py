# ==========================================================================
# test_spectrum.py   FFT recomputation of compression and two-tone figures
# ==========================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from murpacells.rf import spectrum

CASES   = Path(__file__).parent / "cases" / "spectrum"
ROOT    = Path(__file__).parent.parent
F0      = 28e9
STEP    = 1 / (20 * F0)         # 20 points per period
LOAD    = 50.0
VCC     = 3.5
VREF    = 0.9                   # iref pin, 100 uA drawn
GAIN    = 10 ** (15 / 20)       # small-signal voltage gain
SWING   = 2.8                   # V, limit of the tanh stage
SUPPLIES = ["--supply", "v(vcc)", "i(vcc)", "--drawn", "v(iref)", "i(iref)"]


# --------------------------------------------------------------------------
# Synthetic waveform files
# --------------------------------------------------------------------------

def write_waveforms(path, time, columns):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    names = ["time"] + list(columns)
    table = np.column_stack([time] + list(columns.values()))
    header = " " + "".join(f"{name:<16}" for name in names).rstrip()
    np.savetxt(path, table, fmt="% .8e", delimiter=" ", header=header, comments="")
    return path


def write_schedule(path, levels):
    lines = ["# pin_dbm  window_start_s  window_length_s"]
    lines += [f"{pin!r}  {start!r}  {length!r}" for pin, start, length in levels]
    path.write_text("\n".join(lines) + "\n")
    return path


def supply_columns(time, current):
    """Supply vectors for a drawn current, with ripple that a whole window averages out."""
    ripple = 0.005 * np.cos(4 * np.pi * F0 * time)
    return {"v(vcc)": np.full_like(time, VCC), "i(vcc)": -(current + ripple),
            "v(iref)": np.full_like(time, VREF), "i(iref)": np.full_like(time, 1e-4)}


def stepped(folder, pins, window, dwell, output, current, name="stepped"):
    """Each level held for a dwell and then one window, the output a function of time and level."""
    segment = round((dwell + window) / STEP)
    lead = round(dwell / STEP)
    time = np.arange(len(pins) * segment + 1) * STEP
    level = np.minimum(np.arange(len(time)) // segment, len(pins) - 1)
    pin = np.asarray(pins)[level]
    columns = {"v(rf_out)": output(time, pin)}
    columns.update(supply_columns(time, current(pin)))
    waveforms = write_waveforms(folder / f"{name}.dat", time, columns)
    schedule = write_schedule(folder / f"{name}.sched",
                              [(p, (index * segment + lead) * STEP, window) for index, p in enumerate(pins)])
    return waveforms, schedule


def dbm(watts):
    return 10 * np.log10(watts / 1e-3)


def pae(pout_dbm, pin_dbm, current):
    return 100 * 1e-3 * (10 ** (pout_dbm / 10) - 10 ** (pin_dbm / 10)) / (VCC * current + VREF * 1e-4)


def run(arguments, capsys):
    code = spectrum.main([str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in out.splitlines() if "=" in line)}


def bisect(function, low, high, target):
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if function(middle) < target else (low, middle)
    return (low + high) / 2


# --------------------------------------------------------------------------
# tanh limiter, fundamental by Gauss-Legendre quadrature
# --------------------------------------------------------------------------

NODES, WEIGHTS = np.polynomial.legendre.leggauss(96)
THETA = (NODES + 1) * np.pi / 4


def fundamental(u):
    """Peak fundamental of tanh(u sin theta), from a quarter period."""
    return 4 / np.pi * np.sum(WEIGHTS * np.pi / 4 * np.tanh(u * np.sin(THETA)) * np.sin(THETA))


def drive(pin_dbm):
    """Peak voltage of a 50 ohm source of this available power into a matched input."""
    return np.sqrt(2 * LOAD * 1e-3 * 10 ** (np.asarray(pin_dbm) / 10))


def limiter_pout(pin_dbm):
    u = GAIN * drive(pin_dbm) / SWING
    return dbm((SWING * fundamental(u)) ** 2 / (2 * LOAD))


def limiter_current(pin_dbm):
    return 0.045 + 0.03 * np.tanh(GAIN * drive(pin_dbm) / SWING)


def limiter(time, pin):
    return SWING * np.tanh(GAIN * drive(pin) * np.cos(2 * np.pi * F0 * time) / SWING)


def limiter_op1db(reference_pin):
    """Output power where the gain is 1 dB below its value at the reference level."""
    reference = limiter_pout(reference_pin) - reference_pin
    pin = bisect(lambda pin: reference - (limiter_pout(pin) - pin), reference_pin, 40.0, 1.0)
    return limiter_pout(pin), pin


def compression_pins(offset=0.37):
    """The CI levels: a reference 15 dB below the input 1 dB point, then 1 dB steps from -6 to +4 dB."""
    _, pin_1db = limiter_op1db(-60)
    centre = pin_1db + offset
    return [centre - 15] + [centre + step for step in range(-6, 5)]


# --------------------------------------------------------------------------
# Cubic stage y = a1 x + a3 x^3 under two tones
# --------------------------------------------------------------------------

A1 = GAIN
A3 = -0.064154 * GAIN / (LOAD * 0.5e-3)      # IMD3 near -25 dBc at -3 dBm of two-tone input


def tone_input(pin_dbm):
    """Peak voltage of each of two equal tones whose powers sum to pin_dbm."""
    return np.sqrt(LOAD * 1e-3 * 10 ** (np.asarray(pin_dbm) / 10))


def cubic(x):
    return A1 * x + A3 * x ** 3


def tone_out(a, b):
    """Output amplitude at the tone of input a, with b at the other tone."""
    return A1 * a + A3 * (0.75 * a ** 3 + 1.5 * a * b ** 2)


def product_out(a, b):
    """Output amplitude at 2 fa - fb."""
    return 0.75 * A3 * a ** 2 * b


def cubic_products(a, b):
    """Lower and upper IM3 in dBc of the mean tone power, a at the lower tone."""
    carrier = (tone_out(a, b) ** 2 + tone_out(b, a) ** 2) / 2
    return (10 * np.log10(product_out(a, b) ** 2 / carrier), 10 * np.log10(product_out(b, a) ** 2 / carrier))


def cubic_imd3(pin_dbm):
    a = tone_input(pin_dbm)
    return max(cubic_products(a, a))


def cubic_pout(pin_dbm):
    a = tone_input(pin_dbm)
    return dbm(2 * tone_out(a, a) ** 2 / (2 * LOAD))


def cubic_current(pin_dbm):
    return 0.045 + 2.0 * tone_input(pin_dbm) ** 2


def cubic_p2t():
    pin = bisect(cubic_imd3, -30, 5, -25.0)
    return cubic_pout(pin), pin, pae(cubic_pout(pin), pin, cubic_current(pin))


def two_tones(spacing, ratio_db=0.0, phase=0.0):
    """Output of the cubic stage for tones at f0 -+ spacing / 2, the lower one ratio_db stronger."""
    def output(time, pin):
        a = tone_input(pin)
        lower = a * 10 ** (ratio_db / 40) * np.cos(2 * np.pi * (F0 - spacing / 2) * time)
        upper = a * 10 ** (-ratio_db / 40) * np.cos(2 * np.pi * (F0 + spacing / 2) * time + phase)
        return cubic(lower + upper)
    return output


def twotone_pins(step, offset=0.23):
    """Levels over 6 dB around the input where IMD3 is -25 dBc."""
    centre = bisect(cubic_imd3, -30, 5, -25.0) + offset
    return [centre - 3 + step * index for index in range(round(6 / step) + 1)]


# --------------------------------------------------------------------------
# Compression
# --------------------------------------------------------------------------

def test_limiter_op1db(tmp_path, capsys):
    pins = compression_pins()
    waveforms, schedule = stepped(tmp_path, pins, 0.5e-9, 0.25e-9, limiter, limiter_current)
    code, out, err = run(["compression", waveforms, "--schedule", schedule, *SUPPLIES], capsys)
    assert code == 0, err
    found = figures(out)

    op1db, pin_1db = limiter_op1db(pins[0])
    assert abs(found["op1db_dbm"] - op1db) < 0.05
    assert abs(found["gain_db"] - (limiter_pout(pins[0]) - pins[0])) < 1e-4
    assert abs(found["pae_1db_pct"] - pae(op1db, pin_1db, limiter_current(pin_1db))) < 0.1


@pytest.mark.parametrize("offset", [0.0, 0.25, 0.5, 0.75])
def test_limiter_op1db_between_levels(tmp_path, offset):
    """Interpolation error over the 1 dB steps, wherever the 1 dB point falls between them."""
    pins = compression_pins(offset)
    waveforms, schedule = stepped(tmp_path, pins, 0.5e-9, 0.25e-9, limiter, limiter_current)
    supplies = [("v(vcc)", "i(vcc)", -1)]
    levels = spectrum.compression_levels(spectrum.read_waveforms(waveforms), spectrum.read_schedule(schedule),
                                         "v(rf_out)", supplies)
    op1db, _ = limiter_op1db(pins[0])
    assert abs(spectrum.compression_figures(levels)["op1db_dbm"] - op1db) < 0.05


def test_linear_stage_never_compresses(tmp_path, capsys):
    pins = compression_pins()
    linear = lambda time, pin: GAIN * drive(pin) * np.cos(2 * np.pi * F0 * time)
    waveforms, schedule = stepped(tmp_path, pins, 0.5e-9, 0.25e-9, linear, limiter_current)
    code, out, err = run(["compression", waveforms, "--schedule", schedule, *SUPPLIES], capsys)
    assert code != 0 and not out and "never falls 1 dB" in err


@pytest.mark.parametrize("past, brackets", [(0.02, True), (-0.02, False)])
def test_last_level_at_the_1db_point(tmp_path, capsys, past, brackets):
    reference = compression_pins()[0]
    _, pin_1db = limiter_op1db(reference)
    pins = [reference] + [pin_1db + past - step for step in (3, 2, 1, 0)]
    waveforms, schedule = stepped(tmp_path, pins, 0.5e-9, 0.25e-9, limiter, limiter_current)
    code, out, err = run(["compression", waveforms, "--schedule", schedule, *SUPPLIES], capsys)
    if brackets:
        assert code == 0, err
        assert abs(figures(out)["op1db_dbm"] - limiter_op1db(reference)[0]) < 0.05
    else:
        assert code != 0 and not out and "never falls 1 dB" in err


@pytest.mark.parametrize("past, brackets", [(-0.02, True), (0.02, False)])
def test_first_step_at_the_1db_point(tmp_path, capsys, past, brackets):
    reference = compression_pins()[0]
    _, pin_1db = limiter_op1db(reference)
    pins = [reference] + [pin_1db + past + step for step in (0, 1, 2, 3)]
    waveforms, schedule = stepped(tmp_path, pins, 0.5e-9, 0.25e-9, limiter, limiter_current)
    code, out, err = run(["compression", waveforms, "--schedule", schedule, *SUPPLIES], capsys)
    if brackets:
        assert code == 0, err
        assert abs(figures(out)["op1db_dbm"] - limiter_op1db(reference)[0]) < 0.05
    else:
        assert code != 0 and not out and "below the stepped range" in err


def test_hand_computed_case(capsys):
    """good.dat holds gains of 15, 14.8, 14.5, 13.8 and 13 dB at 8 points per period."""
    code, out, err = run(["compression", CASES / "good.dat", "--schedule", CASES / "good.sched",
                          "--supply", "v(vcc)", "i(vcc)", "--levels"], capsys)
    assert code == 0, err
    found = figures(out)
    assert found["op1db_dbm"] == pytest.approx(12.5 + 0.3 * 0.5 / 0.7, abs=1e-4)
    assert found["gain_db"] == pytest.approx(15.0, abs=1e-4)
    below, above = (100 * (10 ** (pout / 10) - 10 ** (pin / 10)) / 140 for pout, pin in ((12.5, -2), (12.8, -1)))
    assert found["pae_1db_pct"] == pytest.approx(below + 0.5 / 0.7 * (above - below), abs=1e-3)
    assert len([line for line in out.splitlines() if "=" not in line]) == 6


# --------------------------------------------------------------------------
# Efficiency past its peak
# --------------------------------------------------------------------------

def efficiency_pins(top):
    """The compression levels, then 1 dB steps up to top dB above the input 1 dB point."""
    pins = compression_pins(0.0)
    return pins + [pins[-1] + step for step in range(1, top - 3)]


@pytest.mark.parametrize("top, given", [(12, True), (11, False)])
def test_limiter_pae_peak(tmp_path, capsys, top, given):
    """The limiter's PAE is highest 11 dB above its input 1 dB point, so a sweep that ends there withholds it."""
    pins = efficiency_pins(top)
    waveforms, schedule = stepped(tmp_path, pins, 0.5e-9, 0.25e-9, limiter, limiter_current)
    code, out, err = run(["efficiency", waveforms, "--schedule", schedule, *SUPPLIES], capsys)
    found = figures(out)

    values = [pae(limiter_pout(pin), pin, limiter_current(pin)) for pin in pins]
    assert found["psat_dbm"] == pytest.approx(max(limiter_pout(pin) for pin in pins), abs=0.01)
    if given:
        assert code == 0, err
        assert values.index(max(values)) == len(pins) - 2
        assert found["pae_peak_pct"] == pytest.approx(max(values), abs=0.05)
        assert found["pin_pae_peak_dbm"] == pytest.approx(pins[-2], abs=1e-4)
    else:
        assert code != 0 and "pae_peak_pct" not in found
        assert "highest at the last level" in err


def levels_of(values):
    return [spectrum.CompressionLevel(pin, pin + 10, 10, 0.1, value, -300) for pin, value in enumerate(values)]


@pytest.mark.parametrize("values, peak", [([1, 20, 25, 3], 2), ([1, 25, 20, 3], 1)])
def test_pae_peak_picks_the_greater_in_either_order(values, peak):
    figures, withheld = spectrum.efficiency_figures(levels_of(values))
    assert withheld is None
    assert figures["pae_peak_pct"] == 25 and figures["pin_pae_peak_dbm"] == peak
    assert figures["psat_dbm"] == 13


@pytest.mark.parametrize("values, edge", [([30, 20, 25, 3], "first"), ([1, 20, 25, 26], "last")])
def test_pae_peak_at_an_end_is_withheld(values, edge):
    figures, withheld = spectrum.efficiency_figures(levels_of(values))
    assert figures == {"psat_dbm": 13}
    assert f"highest at the {edge} level" in withheld


def test_pae_counts_each_source_at_its_own_terminal(tmp_path):
    """
    The chip side of the supply feed sags by 0.2 V over the sweep while the source's
    terminal stays at 3.5 V. PAE must take the terminal, and the sagging node would
    read up to 6 % of PAE high.
    """
    pins = [-10.0, -3.0, -1.0, 1.0]
    segment, lead, window = 420, 140, 0.5e-9
    time = np.arange(len(pins) * segment + 1) * STEP
    level = np.minimum(np.arange(len(time)) // segment, len(pins) - 1)
    current = 0.04 + 0.01 * level
    columns = {"v(rf_out)": limiter(time, np.asarray(pins)[level]),
               "v(vcc)": VCC - 0.2 * level / (len(pins) - 1), "v(vcc_feed)": np.full_like(time, VCC),
               "i(vcc)": -current}
    waveforms = write_waveforms(tmp_path / "sag.dat", time, columns)
    schedule = write_schedule(tmp_path / "sag.sched", [(pin, (index * segment + lead) * STEP, window)
                                                       for index, pin in enumerate(pins)])
    read = spectrum.read_waveforms(waveforms), spectrum.read_schedule(schedule)
    terminal, node = ([level.pae_pct for level in spectrum.compression_levels(*read, "v(rf_out)", [(name, "i(vcc)", -1)])]
                      for name in ("v(vcc_feed)", "v(vcc)"))

    for index, pin in enumerate(pins):
        expected = 100e-3 * (10 ** (limiter_pout(pin) / 10) - 10 ** (pin / 10)) / (VCC * (0.04 + 0.01 * index))
        assert terminal[index] == pytest.approx(expected, rel=1e-3)
    assert node[-1] / terminal[-1] == pytest.approx(3.5 / 3.3, rel=1e-3)


# --------------------------------------------------------------------------
# Two-tone
# --------------------------------------------------------------------------

@pytest.mark.parametrize("spacing, step, dwell", [(1e9, 1.0, 1e-9), (100e6, 0.5, 2e-9)])
def test_cubic_twotone(tmp_path, capsys, spacing, step, dwell):
    pins = twotone_pins(step)
    waveforms, schedule = stepped(tmp_path, pins, 2 / spacing, dwell, two_tones(spacing), cubic_current)
    code, out, err = run(["twotone", waveforms, "--schedule", schedule, "--spacing", spacing,
                          *SUPPLIES, "--levels"], capsys)
    assert code == 0, err
    found = figures(out)

    p2t, pin_2t, pae_2t = cubic_p2t()
    assert abs(found["p2t_out_dbm"] - p2t) < 0.1
    assert abs(found["pin_2t_dbm"] - pin_2t) < 0.1
    assert abs(found["pae_2t_pct"] - pae_2t) < 0.1

    levels = spectrum.twotone_levels(spectrum.read_waveforms(waveforms), spectrum.read_schedule(schedule),
                                     "v(rf_out)", [("v(vcc)", "i(vcc)", -1)], spacing)
    for level in levels:
        assert abs(level.imd3_dbc - cubic_imd3(level.pin_dbm)) < 0.1
        assert abs(level.pout_dbm - cubic_pout(level.pin_dbm)) < 0.1
        assert level.leak_dbc < -100


def ramped(folder, pins, phase, spacing=100e6, window=20e-9, rate=0.1e9):
    """A drive that rises 0.1 dB/ns through every window, each window's level taken at its centre."""
    first = pins[0] - rate * window / 2
    time = np.arange(round((pins[-1] - pins[0]) / rate / STEP) + round(window / STEP) + 1) * STEP
    columns = {"v(rf_out)": two_tones(spacing, phase=phase)(time, first + rate * time)}
    columns.update(supply_columns(time, cubic_current(first + rate * time)))
    waveforms = write_waveforms(folder / "ramped.dat", time, columns)
    schedule = write_schedule(folder / "ramped.sched", [(pin, (pin - pins[0]) / rate, window) for pin in pins])
    return spectrum.twotone_levels(spectrum.read_waveforms(waveforms), spectrum.read_schedule(schedule),
                                   "v(rf_out)", [("v(vcc)", "i(vcc)", -1)], spacing)


def test_ramp_leaks_into_im3(tmp_path):
    """The 20 ns window of a 0.1 dB/ns ramp spreads each tone over its neighbouring bins.

    Over four phases of the upper tone, the level whose true IMD3 is -24.5 dBc reads -26.3 to
    -22.5 dBc, the bins that a steady drive leaves empty hold -24 to -37 dBc, and p2t moves by
    up to 1 dB. In the stepped files of test_cubic_twotone those bins stay below -100 dBc.
    """
    pins = twotone_pins(0.5)
    near = min(range(len(pins)), key=lambda index: abs(cubic_imd3(pins[index]) + 25))
    errors, moves = [], []
    for phase in np.arange(4) * np.pi / 2:
        levels = ramped(tmp_path, pins, phase)
        errors.append(levels[near].imd3_dbc - cubic_imd3(pins[near]))
        moves.append(spectrum.twotone_figures(levels)["p2t_out_dbm"] - cubic_p2t()[0])
        assert all(-40 < level.leak_dbc < -20 for level in levels)

    assert max(errors) - min(errors) > 3.0
    assert max(abs(error) for error in errors) > 1.5
    assert max(abs(move) for move in moves) > 0.5


@pytest.mark.parametrize("ratio_db, worse", [(3.0, "lower"), (-3.0, "upper")])
def test_unequal_tones_pick_the_worse_product(tmp_path, ratio_db, worse):
    spacing = 1e9
    pins = twotone_pins(1.0)
    waveforms, schedule = stepped(tmp_path, pins, 2 / spacing, 1e-9, two_tones(spacing, ratio_db), cubic_current)
    levels = spectrum.twotone_levels(spectrum.read_waveforms(waveforms), spectrum.read_schedule(schedule),
                                     "v(rf_out)", [("v(vcc)", "i(vcc)", -1)], spacing)
    for level in levels:
        a = tone_input(level.pin_dbm)
        lower, upper = cubic_products(a * 10 ** (ratio_db / 40), a * 10 ** (-ratio_db / 40))
        assert abs(level.im3_lower_dbc - lower) < 0.01 and abs(level.im3_upper_dbc - upper) < 0.01
        stronger, weaker = (level.im3_lower_dbc, level.im3_upper_dbc)[::1 if worse == "lower" else -1]
        assert stronger > weaker + 2.5
        assert level.imd3_dbc == stronger


@pytest.mark.parametrize("past, brackets", [(0.02, True), (-0.02, False)])
def test_last_level_at_minus_25_dbc(tmp_path, capsys, past, brackets):
    spacing = 1e9
    top = bisect(cubic_imd3, -30, 5, -25.0 + past)
    pins = [top - step for step in (3, 2, 1, 0)]
    waveforms, schedule = stepped(tmp_path, pins, 2 / spacing, 1e-9, two_tones(spacing), cubic_current)
    code, out, err = run(["twotone", waveforms, "--schedule", schedule, "--spacing", spacing, *SUPPLIES], capsys)
    if brackets:
        assert code == 0, err
        assert abs(figures(out)["p2t_out_dbm"] - cubic_p2t()[0]) < 0.1
    else:
        assert code != 0 and not out and "never reaches -25 dBc" in err


@pytest.mark.parametrize("below, fails", [(0.02, False), (-0.02, True)])
def test_first_level_at_minus_25_dbc(tmp_path, capsys, below, fails):
    spacing = 1e9
    bottom = bisect(cubic_imd3, -30, 5, -25.0 - below)
    pins = [bottom + step for step in (0, 1, 2, 3)]
    waveforms, schedule = stepped(tmp_path, pins, 2 / spacing, 1e-9, two_tones(spacing), cubic_current)
    code, out, err = run(["twotone", waveforms, "--schedule", schedule, "--spacing", spacing, *SUPPLIES], capsys)
    if fails:
        assert code != 0 and not out and "already" in err
    else:
        assert code == 0, err


# --------------------------------------------------------------------------
# Inputs that must fail
# --------------------------------------------------------------------------

GOOD = ["compression", CASES / "good.dat", "--schedule", CASES / "good.sched", "--supply", "v(vcc)", "i(vcc)"]


@pytest.mark.parametrize("waveforms, message", [
    ("garbled.dat",        "line 38: '-1.333x2143e+00' is not a finite number"),
    ("short_row.dat",      "line 46: 3 values where the header names 4"),
    ("truncated.dat",      "past the last row at 3.03571e-10 s, so the file is truncated"),
    ("non_uniform.dat",    "the time grid is not uniform"),
    ("headless.dat",       "the first line must name the vectors"),
    ("no_singlescale.dat", "unless wr_singlescale is set"),
    ("missing.dat",        "No such file"),
])
def test_bad_waveform_file_fails(capsys, waveforms, message):
    code, out, err = run(["compression", CASES / waveforms, *GOOD[2:]], capsys)
    assert code != 0 and not out and message in err


@pytest.mark.parametrize("schedule, message", [
    ("fractional.sched", "holds 1.875000 periods of f0 (28 GHz), not a whole number"),
    ("off_grid.sched",   "lasts 16.5000 steps"),
    ("missing.sched",    "No such file"),
])
def test_bad_window_fails(capsys, schedule, message):
    code, out, err = run([*GOOD[:3], CASES / schedule, *GOOD[4:]], capsys)
    assert code != 0 and not out and message in err


@pytest.mark.parametrize("text, message", [
    ("-10 0 7.142857142857143e-11\n-3 7.142857142857143e-11\n", "is not 'pin_dbm"),
    ("-10 0 7.142857142857143e-11\n-3 7.1428571e-11 seventy\n", "is not 'pin_dbm"),
    ("-10 0 7.142857142857143e-11\n-10 7.142857142857143e-11 7.142857142857143e-11\n", "the levels must rise"),
    ("# nothing but a comment\n-10 0 7.142857142857143e-11\n", "at least one step"),
    ("-10 0 7.142857142857143e-11\n-3 1e-12 7.142857142857143e-11\n", "does not start on the"),
])
def test_garbled_schedule_fails(tmp_path, capsys, text, message):
    schedule = tmp_path / "garbled.sched"
    schedule.write_text(text)
    code, out, err = run([*GOOD[:3], schedule, *GOOD[4:]], capsys)
    assert code != 0 and not out and message in err


@pytest.mark.parametrize("arguments, message", [
    (["--supply", "v(vcc)", "i(vdd)"],                         "no vector 'i(vdd)'"),
    (["--supply", "v(vcc)", "i(vcc)", "--output", "v(out)"],   "no vector 'v(out)'"),
    (["--drawn", "v(vcc)", "i(vcc)"],                          "so PAE has no meaning"),
    ([],                                                       "no supply"),
])
def test_missing_column_or_supply_fails(capsys, arguments, message):
    code, out, err = run([*GOOD[:4], *arguments], capsys)
    assert code != 0 and not out and message in err


def test_not_a_finite_number_fails(tmp_path, capsys):
    lines = (CASES / "good.dat").read_text().splitlines()
    lines[20] = lines[20].replace("3.50000000e+00", "nan", 1)
    path = tmp_path / "nan.dat"
    path.write_text("\n".join(lines) + "\n")
    code, out, err = run(["compression", path, *GOOD[2:]], capsys)
    assert code != 0 and not out and "line 21: 'nan' is not a finite number" in err


def test_twotone_refuses_a_window_of_f0_periods(capsys):
    """The 2-period window of good.dat holds 1.96 periods of 27.5 GHz, so twotone must refuse it."""
    code, out, err = run(["twotone", CASES / "good.dat", *GOOD[2:], "--spacing", 1e9], capsys)
    assert code != 0 and not out and "periods of the lower tone" in err


@pytest.mark.parametrize("waveforms, schedule, message", [
    ("truncated.dat", "good.sched",    "so the file is truncated"),
    ("garbled.dat",   "good.sched",    "is not a finite number"),
    ("good.dat",      "missing.sched", "No such file"),
])
def test_efficiency_of_a_bad_input_fails(capsys, waveforms, schedule, message):
    code, out, err = run(["efficiency", CASES / waveforms, "--schedule", CASES / schedule, *GOOD[4:]], capsys)
    assert code != 0 and not out and message in err


@pytest.mark.parametrize("arguments, code", [(GOOD, 0), (["compression", CASES / "truncated.dat", *GOOD[2:]], 1)])
def test_exit_code_of_the_module(arguments, code):
    done = subprocess.run([sys.executable, "-m", "murpacells.rf.spectrum", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == code, done.stderr
    assert ("op1db_dbm = 12.7143" in done.stdout) == (code == 0)
