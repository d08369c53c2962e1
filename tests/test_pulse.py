# ==========================================================================
# test_pulse.py   pulse_line command bench on stub netlists
# ==========================================================================

import math
import re

import numpy as np
import pytest

from murpacells import extract, pulse
from murpacells.rf import ringdown

TEMPLATE = """\
* pulse_line testbench
**.subckt pulse_line
Vcc vcc GND {vdd}
Vref iref GND 0.9
Rsrc rf_in GND 50 m=1
xdut rf_in rf_out vcc iref GND driver
Rload rf_out GND 50 m=1
**** begin user architecture code

.control
*@ pulse_line
print pulse_slots
.endc

**** end user architecture code
**.ends
.GLOBAL GND
.end
"""

HEADER = """\
* run at tt
.option seed=1
.temp 27
.param vdd=1.2
"""

# Six unit cells in three segments, as far as the pulse pairs see them
STUB_NETLIST = """\
.subckt uc in out vcc gnd
Lb in b1 50p
Rb b1 gnd 1k
Lc c1 out 50p
Rc c1 vcc 100
.ends
.subckt driver rf_in rf_out vcc iref gnd
x1 rf_in rf_out vcc gnd uc
x2 rf_in rf_out vcc gnd uc
x3 rf_in rf_out vcc gnd uc
.ends
"""

STUB_PAIRS = [
    ("base_a", "x1.b1", "x2.b1"),
    ("collector_a", "x1.c1", "x2.c1"),
    ("input_ab", "x2.b1", "x3.b1"),
]

# Two parallel RLC tanks at 28 GHz, linked through 5 kohm each to a 100 ohm resistor
TANKS = """\
.subckt tank p gnd
Rlink p t 5k
Ltank t gnd 0.5n
Ctank t gnd 64.6f
Rtank t gnd 2.3k
{extra}
.ends
.subckt driver rf_in rf_out vcc iref gnd
x1 n1 gnd tank
x2 n2 gnd tank
Rcouple1 n1 mid 50
Rcouple2 mid n2 50
.ends
"""

TANK_PAIRS = [("tank", "x1.t", "x2.t"), ("link", "x1.t", "mid")]

# A negative conductance of 0.8 mS outweighs the 0.63 mS of the odd mode's loads.
NEGATIVE = "Gneg t gnd t gnd -0.8m"

# One parallel RLC tank between a and g, whose envelope falls as exp(-t/tau)
LONE_TANK = """\
.subckt driver rf_in rf_out vcc iref gnd
Vground g gnd 0
Ltank a g {inductance!r}
Ctank a g {capacitance!r}
Rtank a g {resistance!r}
.ends
"""

TANK_CAPACITANCE = 50e-15     # F
TANK_TAU         = 1e-9       # s, about -20 dB from the first window to the late one


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """Signoff's environment for one run, with a line_aware that changes nothing."""
    def setup(netlist=STUB_NETLIST, pairs=STUB_PAIRS, template=TEMPLATE, header=HEADER):
        paths = {"netlist": tmp_path / "cells.spice", "header": tmp_path / "header.spice",
                 "template": tmp_path / "pulse_line.spice", "folder": tmp_path / "run"}
        paths["netlist"].write_text(netlist)
        paths["header"].write_text(header)
        paths["template"].write_text(template)
        monkeypatch.setattr(extract, "line_aware", lambda text: text, raising=False)
        monkeypatch.setattr(extract, "pulse_pairs", lambda text: pairs)
        monkeypatch.setenv("SIGNOFF_NETLIST", str(paths["netlist"]))
        monkeypatch.setenv("SIGNOFF_HEADER", str(paths["header"]))
        monkeypatch.setenv("SIGNOFF_DIR", str(paths["folder"]))
        monkeypatch.setenv("SIGNOFF_CORNER", "tt")
        monkeypatch.setenv("SIGNOFF_SEED", "1")
        return paths
    return setup


def run(template, capsys):
    code = pulse.main([str(template)])
    out, err = capsys.readouterr()
    return code, out, err


def lone_tank(frequency, tau, capacitance=TANK_CAPACITANCE):
    inductance = 1 / ((2 * math.pi * frequency) ** 2 * capacitance)
    return LONE_TANK.format(inductance=inductance, capacitance=capacitance, resistance=tau / (2 * capacitance))


def tank_voltage(time, frequency, tau, capacitance=TANK_CAPACITANCE):
    """Voltage of the lone tank from the start of the bench's pulse, by superposing four ramp responses."""
    omega = 2 * math.pi * frequency
    sigma = 1 / tau
    damped = math.sqrt(omega ** 2 - sigma ** 2)

    def ramp(t):
        t = np.maximum(t, 0.0)
        ring = np.exp(-sigma * t) * (np.cos(damped * t) + sigma / damped * np.sin(damped * t))
        return np.where(t > 0, (1 - ring) / (capacitance * omega ** 2), 0.0)

    edge, width = ringdown.PULSE_EDGE, ringdown.PULSE_WIDTH
    slope = ringdown.PULSE_AMPLITUDE / edge
    return slope * (ramp(time) - ramp(time - edge) - ramp(time - edge - width) + ramp(time - 2 * edge - width))


def hand_ringdown_db(frequency, tau):
    step = 0.01e-12
    first = np.arange(0, ringdown.FIRST_WINDOW + step / 2, step)
    end = ringdown.SLOT - ringdown.PULSE_DELAY
    late = np.arange(end - ringdown.LATE_WINDOW, end + step / 2, step)
    peak = np.max(np.abs(tank_voltage(first, frequency, tau)))
    return 20 * math.log10(np.max(np.abs(tank_voltage(late, frequency, tau))) / peak)


def figures(out):
    table = {}
    for line in out.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"stdout line {line!r} is not a figure"
        table[match[1]] = float(match[2])
    return table


# --------------------------------------------------------------------------
# Generated deck
# --------------------------------------------------------------------------

def test_generated_deck():
    text = pulse.deck(TEMPLATE, "pulse_line", "/run/header.spice", "line.spice", STUB_PAIRS)
    lines = text.splitlines()

    assert lines[0].startswith("* pulse_line")
    assert lines[1:3] == ['.include "/run/header.spice"', '.include "line.spice"']
    assert lines[-1] == ".end" and lines.count(".end") == 1
    assert "*@ pulse_line" not in text
    assert "xdut rf_in rf_out vcc iref GND driver" in lines

    # one source per pair between its own flat nodes, each in its own slot
    sources = [line.split() for line in lines if line.startswith("Ipulse_")]
    assert [words[:3] for words in sources] == [
        ["Ipulse_base_a", "xdut.x1.b1", "xdut.x2.b1"],
        ["Ipulse_collector_a", "xdut.x1.c1", "xdut.x2.c1"],
        ["Ipulse_input_ab", "xdut.x2.b1", "xdut.x3.b1"],
    ]
    delays = [float(words[5]) for words in sources]
    assert delays == pytest.approx([index * ringdown.SLOT + ringdown.PULSE_DELAY for index in range(3)])
    assert all(words[3] == "PULSE(0" and float(words[4]) == ringdown.PULSE_AMPLITUDE for words in sources)
    last = max(index for index, line in enumerate(lines) if line.startswith("Ipulse_"))
    assert lines.index("Rload rf_out GND 50 m=1") < last < lines.index(".control")

    # control block: the generated lines in place of the marker, the template's print after them
    control = lines[lines.index(".control"):lines.index(".endc") + 1]
    assert "set num_threads = 1" in control
    assert control.index("let pulse_slots = 3") < control.index("print pulse_slots")
    assert "let slot_start_s = vector(3)*3e-09 + 2e-10" in control
    assert "let slot_stop_s = (vector(3) + 1)*3e-09" in control
    assert "wrdata pulse_line.sched slot_stop_s" in control
    assert "tran 2.5e-13 9e-09 0 5e-13" in control
    assert control.index("linearize") > control.index("tran 2.5e-13 9e-09 0 5e-13")
    assert [line for line in control if line.startswith("let vd_")] == [
        "let vd_base_a = v(xdut.x1.b1) - v(xdut.x2.b1)",
        "let vd_collector_a = v(xdut.x1.c1) - v(xdut.x2.c1)",
        "let vd_input_ab = v(xdut.x2.b1) - v(xdut.x3.b1)",
    ]
    assert "wrdata pulse_line.wave vd_base_a vd_collector_a vd_input_ab" in control


@pytest.mark.parametrize("old, new, message", [
    ("*@ pulse_line\n", "", "appears 0 times"),
    ("*@ pulse_line\n", "*@ pulse_line\n*@ pulse_line\n", "appears 2 times"),
    ("*@ pulse_line\n", "", "outside the .control block"),
    (".endc\n", "", "not closed by .endc"),
    ("xdut rf_in", "xamp rf_in", "0 instances xdut"),
])
def test_bad_template_fails(bench, capsys, old, new, message):
    template = TEMPLATE.replace(old, new)
    if message.startswith("outside"):
        template = template.replace("**.ends\n", "**.ends\n*@ pulse_line\n")
    paths = bench(template=template)
    code, out, err = run(paths["template"], capsys)
    assert code == 1 and not out
    assert err.startswith("pulse: ") and message in err
    assert not (paths["folder"] / "pulse_line.sp").exists()


@pytest.mark.parametrize("variable", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"])
def test_missing_environment_fails(bench, capsys, monkeypatch, variable):
    paths = bench()
    monkeypatch.delenv(variable)
    code, out, err = run(paths["template"], capsys)
    assert code == 1 and not out and f"{variable} not set" in err


@pytest.mark.parametrize("name", ["netlist", "header", "template"])
def test_missing_file_fails(bench, capsys, name):
    paths = bench()
    paths[name].unlink()
    code, out, err = run(paths["template"], capsys)
    assert code == 1 and not out and "No such file" in err


def test_netlist_that_line_aware_refuses_fails(bench, capsys, monkeypatch):
    paths = bench()

    def refuse(text):
        raise extract.ExtractError("no unit cell in the driver")

    monkeypatch.setattr(extract, "line_aware", refuse)
    code, out, err = run(paths["template"], capsys)
    assert code == 1 and not out and "no unit cell in the driver" in err


# --------------------------------------------------------------------------
# Pulse pairs against the netlist
# --------------------------------------------------------------------------

@pytest.mark.parametrize("pair, message", [
    (("base_a", "x1.in", "x2.b1"), "in is a port of uc"),
    (("base_a", "x4.b1", "x2.b1"), "driver holds no instance x4"),
    (("base_a", "x1.b7", "x2.b1"), "no element of uc connects to a node b7"),
    (("base_a", "x1.b1.q", "x2.b1"), "uc holds no instance b1"),
    (("base_a", "x1.b1", "X1.B1"), "both ends are"),
    (("Base_A", "x1.b1", "x2.b1"), "lower-case word"),
])
def test_bad_pair_fails(bench, capsys, pair, message):
    paths = bench(pairs=[pair])
    code, out, err = run(paths["template"], capsys)
    assert code == 1 and not out and message in err


def test_pair_named_twice_fails(bench, capsys):
    paths = bench(pairs=STUB_PAIRS + [STUB_PAIRS[0]])
    code, out, err = run(paths["template"], capsys)
    assert code == 1 and "base_a is named twice" in err


def test_unknown_cell_fails(bench, capsys):
    paths = bench(netlist=STUB_NETLIST.replace("gnd uc\n", "gnd unit\n", 1))
    code, out, err = run(paths["template"], capsys)
    assert code == 1 and "x1 is an instance of unit, which the line-aware netlist does not define" in err


# --------------------------------------------------------------------------
# Runs of ngspice
# --------------------------------------------------------------------------

def test_damped_tanks_decay(bench, capsys):
    paths = bench(netlist=TANKS.format(extra=""), pairs=TANK_PAIRS)
    code, out, err = run(paths["template"], capsys)
    assert code == 0, err
    table = figures(out)
    assert list(table) == ["ringdown_tank_db", "ringdown_link_db", "ringdown_db", "first_peak_least_mv", "pulse_pairs"]
    assert table["ringdown_tank_db"] < -40 and table["ringdown_link_db"] < -40
    assert table["ringdown_db"] == max(table["ringdown_tank_db"], table["ringdown_link_db"])
    assert table["first_peak_least_mv"] > ringdown.FLOOR * 1e3
    assert table["pulse_pairs"] == 2

    # the files of the run, all in the run's own folder
    folder = paths["folder"]
    assert (folder / "line.spice").read_text() == TANKS.format(extra="")
    assert "Ipulse_tank xdut.x1.t xdut.x2.t" in (folder / "pulse_line.sp").read_text()
    assert "pulse_slots = 2" in (folder / "pulse_line.log").read_text()
    slots = np.loadtxt(folder / "pulse_line.sched", ndmin=2)
    assert slots == pytest.approx(np.array([[0.2e-9, 3e-9], [3.2e-9, 6e-9]]), rel=1e-9)
    assert (folder / "pulse_line.wave").read_text().split()[:3] == ["time", "vd_tank", "vd_link"]


def test_negative_resistance_does_not_decay(bench, capsys):
    paths = bench(netlist=TANKS.format(extra=NEGATIVE), pairs=TANK_PAIRS[:1])
    code, out, err = run(paths["template"], capsys)
    assert code == 0, err
    table = figures(out)
    assert table["ringdown_tank_db"] > 10
    assert table["ringdown_db"] == table["ringdown_tank_db"]


# --------------------------------------------------------------------------
# Integration settings against a tank of known Q
# --------------------------------------------------------------------------

@pytest.mark.parametrize("frequency", [60e9, 28e9])
def test_tank_reads_its_own_decay(bench, capsys, frequency):
    paths = bench(netlist=lone_tank(frequency, TANK_TAU), pairs=[("tank", "a", "g")])
    code, out, err = run(paths["template"], capsys)
    assert code == 0, err
    expected = hand_ringdown_db(frequency, TANK_TAU)
    assert -26 < expected < -18
    assert figures(out)["ringdown_tank_db"] == pytest.approx(expected, abs=1.0)


def test_tank_decay_off_by_more_than_a_decibel_shows(bench, capsys):
    """With tau 8 % short the tank falls 1.7 dB further over the slot than the hand figure for the nominal tau."""
    shorter = TANK_TAU * 0.92
    paths = bench(netlist=lone_tank(28e9, shorter), pairs=[("tank", "a", "g")])
    code, out, err = run(paths["template"], capsys)
    assert code == 0, err
    measured = figures(out)["ringdown_tank_db"]
    assert measured == pytest.approx(hand_ringdown_db(28e9, shorter), abs=1.0)
    assert measured < hand_ringdown_db(28e9, TANK_TAU) - 1.0


def test_damped_integration_shows_on_the_tank(bench, capsys):
    """xmu below 0.5 damps the trapezoidal rule, and the tank then decays faster than by hand."""
    template = TEMPLATE.replace("**** begin user architecture code\n", "**** begin user architecture code\n.option xmu=0.45\n")
    paths = bench(netlist=lone_tank(60e9, TANK_TAU), pairs=[("tank", "a", "g")], template=template)
    code, out, err = run(paths["template"], capsys)
    assert code == 0, err
    assert figures(out)["ringdown_tank_db"] < hand_ringdown_db(60e9, TANK_TAU) - 1.0


def test_failed_simulation_fails(bench, capsys):
    paths = bench(netlist=TANKS.format(extra=""), pairs=TANK_PAIRS,
                  template=TEMPLATE.replace("*@ pulse_line\n", "*@ pulse_line\nlet broken = v(nonode)\n"))
    code, out, err = run(paths["template"], capsys)
    assert code == 1 and not out and "ngspice reported" in err


def test_stale_output_is_not_read(bench, capsys):
    paths = bench(netlist=TANKS.format(extra=""), pairs=TANK_PAIRS,
                  template=TEMPLATE.replace("*@ pulse_line\n", "*@ pulse_line\nshell rm pulse_line.wave\n"))
    paths["folder"].mkdir()
    (paths["folder"] / "pulse_line.wave").write_text("stale\n")
    code, out, err = run(paths["template"], capsys)
    assert code == 1 and not out and "wrote no pulse_line.wave" in err
