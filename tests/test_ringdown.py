# ==========================================================================
# test_ringdown.py   ring-down figures from synthetic difference voltages
# ==========================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from murpacells.rf import ringdown

CASES  = Path(__file__).parent / "cases" / "ringdown"
ROOT   = Path(__file__).parent.parent
STEP   = 0.25e-12
F      = 28e9
PERIOD = 1 / F
OMEGA  = 2 * math.pi * F


# --------------------------------------------------------------------------
# Synthetic files
# --------------------------------------------------------------------------

def crest(tau):
    """Time of the first crest of exp(-t/tau) sin(wt) and its height per unit amplitude."""
    at = math.atan(OMEGA * tau) / OMEGA
    if at < 0:
        at += PERIOD / 2
    return at, math.exp(-at / tau) * abs(math.sin(OMEGA * at))


def ring(tau, amplitude=0.05, offset=0.0):
    def signal(t):
        return offset + np.where(t >= 0, amplitude * np.exp(-t / tau) * np.sin(OMEGA * t), 0.0)
    return signal


def slots_for(count, length=ringdown.SLOT):
    return [(index * length + ringdown.PULSE_DELAY, (index + 1) * length) for index in range(count)]


def write_case(folder, signals, slots, name="case", end=None):
    """One column vd_<pair> for each signal, which starts at the pulse of its own slot."""
    end = end if end is not None else max(stop for _, stop in slots)
    time = np.arange(round(end / STEP) + 1) * STEP
    names = ["time"] + [f"vd_{pair}" for pair in signals]
    columns = [time] + [signal(time - start) for signal, (start, _) in zip(signals.values(), slots)]
    wave = folder / f"{name}.wave"
    header = " " + "".join(f"{column:<18}" for column in names).rstrip()
    np.savetxt(wave, np.column_stack(columns), fmt="% .10e", header=header, comments="")
    schedule = folder / f"{name}.sched"
    schedule.write_text("".join(f" {start!r}  {stop!r}\n" for start, stop in slots))
    return wave, schedule


def run(arguments, capsys):
    code = ringdown.main([str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in out.splitlines())}


# --------------------------------------------------------------------------
# Hand-computed decay
# --------------------------------------------------------------------------

# d = exp(-t/tau) sin(wt) has its crests where tan(wt) = w tau, every half period, and every
# crest has the same |sin|, so two crests k half periods apart differ by exp(-k T / (2 tau)).
# The first window holds the first crest t1. The slot ends 500 ps after the crest t1 + 64 T,
# so that crest opens the late window and is its largest point:
#   ringdown_db = 20 log10(exp(-64 T / tau)) = -(20 / ln 10) 64 T / tau
# which is -49.63 dB at tau = 400 ps and -24.81 dB at 800 ps.
TAU = 400e-12


def hand_figure(tau):
    return -20 / math.log(10) * 64 * PERIOD / tau


def hand_slot(tau):
    start = ringdown.PULSE_DELAY
    at, _ = crest(tau)
    return start, start + at + 64 * PERIOD + ringdown.LATE_WINDOW


@pytest.mark.parametrize("tau", [TAU, 2 * TAU])
def test_hand_computed_decay(tmp_path, capsys, tau):
    wave, schedule = write_case(tmp_path, {"base_a": ring(tau)}, [hand_slot(tau)])
    code, out, err = run([wave, schedule], capsys)
    assert code == 0, err
    table = figures(out)
    assert table["ringdown_base_a_db"] == pytest.approx(hand_figure(tau), abs=0.2)
    assert table["ringdown_db"] == table["ringdown_base_a_db"]
    assert table["first_peak_least_mv"] == pytest.approx(50 * crest(tau)[1], rel=2e-3)
    assert table["pulse_pairs"] == 1
    assert list(table) == ["ringdown_base_a_db", "ringdown_db", "first_peak_least_mv", "pulse_pairs"]


def test_factor_two_in_tau_is_caught(tmp_path):
    wave, schedule = write_case(tmp_path, {"base_a": ring(2 * TAU)}, [hand_slot(TAU)])
    figure = ringdown.figures_of(wave, schedule)["ringdown_db"]
    assert abs(figure - hand_figure(TAU)) > 0.2


def test_growing_ring_reads_positive(tmp_path):
    wave, schedule = write_case(tmp_path, {"collector_a": ring(-1e-9, amplitude=0.01)}, slots_for(1))
    figure = ringdown.figures_of(wave, schedule)["ringdown_db"]
    assert figure > 15


def test_steady_ring_reads_zero(tmp_path):
    wave, schedule = write_case(tmp_path, {"collector_a": ring(1e3)}, slots_for(1))
    assert ringdown.figures_of(wave, schedule)["ringdown_db"] == pytest.approx(0, abs=0.01)


# --------------------------------------------------------------------------
# Floor of the first peak
# --------------------------------------------------------------------------

@pytest.mark.parametrize("peak_mv, excited", [(0.99, False), (1.01, True)])
def test_first_peak_floor(tmp_path, capsys, peak_mv, excited):
    amplitude = peak_mv * 1e-3 / crest(TAU)[1]
    wave, schedule = write_case(tmp_path, {"input_ab": ring(TAU, amplitude)}, slots_for(1))
    code, out, err = run([wave, schedule], capsys)
    if excited:
        assert code == 0, err
        assert figures(out)["first_peak_least_mv"] == pytest.approx(peak_mv, rel=2e-3)
    else:
        assert code == 1 and not out
        assert err.startswith("ringdown: ") and "input_ab excited nothing" in err


def test_silent_pair_among_others_fails(tmp_path):
    signals = {"base_a": ring(TAU), "base_b": ring(TAU, amplitude=0.0), "base_c": ring(TAU)}
    wave, schedule = write_case(tmp_path, signals, slots_for(3))
    with pytest.raises(ringdown.RingdownError, match="base_b excited nothing"):
        ringdown.figures_of(wave, schedule)


# --------------------------------------------------------------------------
# Worst and least over the pairs
# --------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("base_a", "output_ab"), ("output_ab", "base_a")])
def test_worst_pair_in_either_order(tmp_path, order):
    rings = {"base_a": (TAU, 0.05), "output_ab": (2 * TAU, 0.02)}
    signals = {pair: ring(*rings[pair]) for pair in order}
    wave, schedule = write_case(tmp_path, signals, slots_for(2))
    table = ringdown.figures_of(wave, schedule)

    assert list(table)[:2] == [f"ringdown_{pair}_db" for pair in order]
    assert table["ringdown_output_ab_db"] > table["ringdown_base_a_db"] + 10
    assert table["ringdown_db"] == table["ringdown_output_ab_db"]
    assert table["first_peak_least_mv"] == pytest.approx(20 * crest(2 * TAU)[1], rel=2e-3)
    assert table["pulse_pairs"] == 2


# --------------------------------------------------------------------------
# Baseline
# --------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [0.005, -0.03])
def test_offset_before_the_pulse_changes_nothing(tmp_path, offset):
    plain = ringdown.figures_of(*write_case(tmp_path, {"base_a": ring(TAU)}, [hand_slot(TAU)], "plain"))
    shifted = ringdown.figures_of(*write_case(tmp_path, {"base_a": ring(TAU, offset=offset)}, [hand_slot(TAU)], "shifted"))
    assert shifted["ringdown_db"] == pytest.approx(plain["ringdown_db"], abs=1e-6)
    assert shifted["first_peak_least_mv"] == pytest.approx(plain["first_peak_least_mv"], rel=1e-6)


def test_offset_alone_is_no_pulse(tmp_path):
    wave, schedule = write_case(tmp_path, {"base_a": lambda t: np.full_like(t, 0.05)}, slots_for(1))
    with pytest.raises(ringdown.RingdownError, match="excited nothing"):
        ringdown.figures_of(wave, schedule)


# --------------------------------------------------------------------------
# Bad inputs
# --------------------------------------------------------------------------

def test_missing_files_fail(tmp_path, capsys):
    wave, schedule = write_case(tmp_path, {"base_a": ring(TAU)}, slots_for(1))
    for arguments in ([tmp_path / "none.wave", schedule], [wave, tmp_path / "none.sched"]):
        code, out, err = run(arguments, capsys)
        assert code == 1 and not out and err.startswith("ringdown: ") and "No such file" in err


@pytest.mark.parametrize("case, message", [
    ("garbled.wave", "'2.5O00000000e-03' is not a finite number"),
    ("nan.wave", "'nan' is not a finite number"),
    ("uneven.wave", "not uniform"),
])
def test_bad_waveforms_fail(tmp_path, capsys, case, message):
    schedule = tmp_path / "one.sched"
    schedule.write_text("0 1e-9\n")
    code, out, err = run([CASES / case, schedule], capsys)
    assert code == 1 and not out and message in err


def test_garbled_schedule_fails(tmp_path, capsys):
    wave, _ = write_case(tmp_path, {"base_a": ring(TAU), "base_b": ring(TAU)}, slots_for(2))
    code, out, err = run([wave, CASES / "garbled.sched"], capsys)
    assert code == 1 and not out and "line 2" in err and "not 'slot_start_s slot_stop_s'" in err


@pytest.mark.parametrize("rows", [1, 3])
def test_row_count_mismatch_fails(tmp_path, capsys, rows):
    wave, schedule = write_case(tmp_path, {"base_a": ring(TAU), "base_b": ring(TAU)}, slots_for(2))
    schedule.write_text("".join(f"{start!r} {stop!r}\n" for start, stop in slots_for(rows)))
    code, out, err = run([wave, schedule], capsys)
    assert code == 1 and not out and f"{rows} slots for the 2 pairs" in err


def test_empty_schedule_fails(tmp_path, capsys):
    wave, schedule = write_case(tmp_path, {"base_a": ring(TAU)}, slots_for(1))
    schedule.write_text("# no slot\n")
    code, out, err = run([wave, schedule], capsys)
    assert code == 1 and "holds no slot" in err


@pytest.mark.parametrize("slot, window", [
    ((ringdown.PULSE_DELAY, ringdown.SLOT + 2 * STEP), "late window"),
    ((0.5 * ringdown.BASELINE, ringdown.SLOT), "baseline window"),
])
def test_slot_outside_the_data_fails(tmp_path, capsys, slot, window):
    wave, schedule = write_case(tmp_path, {"base_a": ring(TAU)}, [slot], end=ringdown.SLOT)
    code, out, err = run([wave, schedule], capsys)
    assert code == 1 and not out and f"{window} of base_a" in err and "outside the data" in err


def test_other_vector_fails(tmp_path, capsys):
    wave, schedule = write_case(tmp_path, {"base_a": ring(TAU)}, slots_for(1))
    wave.write_text(wave.read_text().replace("vd_base_a", "v(out)", 1))
    code, out, err = run([wave, schedule], capsys)
    assert code == 1 and "holds v(out), where every vector after time must be" in err


@pytest.mark.parametrize("extra, passes", [(-STEP, False), (STEP, True)])
def test_shortest_slot(tmp_path, extra, passes):
    start = ringdown.PULSE_DELAY
    slot = (start, start + ringdown.FIRST_WINDOW + ringdown.LATE_WINDOW + extra)
    wave, schedule = write_case(tmp_path, {"base_a": ring(TAU)}, [slot], end=ringdown.SLOT)
    if passes:
        assert ringdown.figures_of(wave, schedule)["pulse_pairs"] == 1
    else:
        with pytest.raises(ringdown.RingdownError, match="leaves no room"):
            ringdown.figures_of(wave, schedule)


def test_overlapping_slots_fail(tmp_path):
    first, second = slots_for(2)
    slots = [first, (first[1] - 10e-12, second[1])]
    wave, schedule = write_case(tmp_path, {"base_a": ring(TAU), "base_b": ring(TAU)}, slots)
    with pytest.raises(ringdown.RingdownError, match="slot 2: its pulse"):
        ringdown.figures_of(wave, schedule)


# --------------------------------------------------------------------------
# Module as a command
# --------------------------------------------------------------------------

def test_command_line(tmp_path):
    wave, schedule = write_case(tmp_path, {"base_a": ring(TAU)}, [hand_slot(TAU)])
    done = subprocess.run([sys.executable, "-m", "murpacells.rf.ringdown", str(wave), str(schedule)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "pulse_pairs = 1" in done.stdout.splitlines()

    done = subprocess.run([sys.executable, "-m", "murpacells.rf.ringdown", str(tmp_path / "none.wave"), str(schedule)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and not done.stdout and done.stderr.startswith("ringdown: ")
