# ==========================================================================
# test_study.py   netlist edits and decks of the design sweeps
# ==========================================================================

import math
import tomllib
from pathlib import Path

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


@pytest.mark.parametrize("edit, line", [(study.half_step, "let max_step        = step/2"),
                                        (study.finer_step, "let max_step        = step/4"),
                                        (study.coarser_step, "let max_step        = step/1")])
def test_step_edit_changes_the_step_only(edit, line):
    body = ["* title", "let step            = 1/(20*f0)", "let max_step        = step/1.5", "tran ..."]
    assert edit(body) == ["* title", "let step            = 1/(20*f0)", line, "tran ..."]


@pytest.mark.parametrize("body", [["* title", "let max_step        = step"],
                                  ["let max_step        = step/1.5", "let max_step        = step/1.5"]])
def test_step_edit_without_one_step_line_fails(body):
    with pytest.raises(study.StudyError, match="no single"):
        study.finer_step(body)


def test_one_db_steps_edit():
    body = ["* compression", "let level_step_db   = 2.5", "let levels          = 7.5/level_step_db + 2", "tran ..."]
    assert study.one_db_steps(body) == ["* compression", "let level_step_db   = 1",
                                        "let levels          = 8/level_step_db + 2", "tran ..."]
    with pytest.raises(study.StudyError, match="no single 'let levels"):
        study.one_db_steps(body[:2])
    with pytest.raises(study.StudyError, match="no single 'let level_step_db"):
        study.one_db_steps(["let level_step_db   = 2", *body[2:]])


def test_inductive_core_cannot_be_resonated():
    with pytest.raises(study.StudyError, match="capacitive"):
        study.loadpull_deck(NETLIST, "tt", 48, complex(1 / 300, -0.01), complex(1 / 250, 0.02))


# --------------------------------------------------------------------------
# Resonator designs resized together
# --------------------------------------------------------------------------

THREE = NETLIST.replace("XLout1 core_out vcc gnd inductor2 w=10e-6 s=2.1e-6 d=124.3e-6 nr_r=1 m=1\n",
                        "".join(f"XLout{index} core_out vcc gnd inductor2 w=10e-6 s=2.1e-6 d=124.3e-6 nr_r=1 m=1\n"
                                for index in (1, 2, 3)))
OUTPUTS = ("XLout1", "XLout2", "XLout3")


def test_every_instance_of_a_design_is_resized():
    resized, d = study.resize_inductors(THREE, OUTPUTS, 0.5)
    _, alone = study.resize_inductor(THREE, "XLout1", 0.5)
    assert d == alone
    for name in OUTPUTS:
        assert f"d={d:.4e}" in study.instance_line(resized, name)
    assert study.instance_line(resized, "XLin1") == study.instance_line(THREE, "XLin1")


@pytest.mark.parametrize("changed", ["XLout2 core_out vcc gnd inductor2 w=10e-6 s=2.1e-6 d=124.4e-6",
                                     "XLout3 core_out vcc gnd inductor2 w=10e-6 s=2.2e-6 d=124.3e-6"])
def test_instances_of_two_designs_fail(changed):
    netlist = THREE.replace(changed.split()[0] + " core_out vcc gnd inductor2 w=10e-6 s=2.1e-6 d=124.3e-6", changed)
    assert netlist != THREE
    with pytest.raises(study.StudyError, match="one design"):
        study.resize_inductors(netlist, OUTPUTS, 0.5)


@pytest.mark.parametrize("names", [(), ("XLout1", "XLout2", "XLout4")])
def test_missing_or_no_instances_fail(names):
    with pytest.raises(study.StudyError):
        study.resize_inductors(THREE, names, 0.5)


# --------------------------------------------------------------------------
# S21 sweep and resonance
# --------------------------------------------------------------------------

CASES = Path(__file__).parent / "cases" / "study"
BODY  = ["* sparams testbench", "Vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50", ".control", "sp lin 1 28e9 28e9 1",
         "print s21_db", ".endc", ".end"]


def test_s21_sweep_adds_the_sweep_at_the_end_of_the_control_block():
    edited = study.s21_sweep(BODY)
    assert edited[:3] == BODY[:3]
    assert edited[3] == "set num_threads = 1"
    assert edited[4:6] == BODY[3:5]
    assert edited[-2:] == BODY[-2:]
    assert "sp lin 501 1e+10 6e+10 1" in edited
    assert f"wrdata {study.SWEEP_FILE} s21_mag" == edited[-3]


@pytest.mark.parametrize("body", [[line for line in BODY if line != ".endc"],
                                  [line for line in BODY if line != ".control"],
                                  BODY[:-1] + [".control", ".endc", ".end"],
                                  ["* sparams testbench", ".endc", ".control", ".end"]])
def test_s21_sweep_without_one_control_block_fails(body):
    with pytest.raises(study.StudyError):
        study.s21_sweep(body)


def sweep_file(folder, magnitudes, start=10e9, step=0.1e9, header=" frequency       s21_mag        "):
    path = folder / "s21.data"
    rows = [f" {start + index * step:.8e}  {value:.8e} " for index, value in enumerate(magnitudes)]
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


def test_resonance_of_an_ngspice_sweep():
    assert study.resonance(CASES / "design_tt.txt") == pytest.approx(27.4e9)


@pytest.mark.parametrize("magnitudes, peak", [([1, 2, 5, 2, 4, 3, 1], 2), ([1, 3, 4, 2, 5, 2, 1], 4)])
def test_resonance_takes_the_larger_of_two_peaks(tmp_path, magnitudes, peak):
    assert study.resonance(sweep_file(tmp_path, magnitudes)) == pytest.approx(10e9 + peak * 0.1e9)


@pytest.mark.parametrize("magnitudes, peak", [([1, 5, 4, 3, 2], 1), ([2, 3, 4, 5, 1], 3), ([1, 2, 1], 1)])
def test_resonance_next_to_an_end_is_found(tmp_path, magnitudes, peak):
    assert study.resonance(sweep_file(tmp_path, magnitudes)) == pytest.approx(10e9 + peak * 0.1e9)


@pytest.mark.parametrize("magnitudes", [[5, 4, 3, 2, 1], [1, 2, 3, 4, 5]])
def test_resonance_at_an_end_of_the_sweep_fails(tmp_path, magnitudes):
    with pytest.raises(study.StudyError, match="end of the sweep"):
        study.resonance(sweep_file(tmp_path, magnitudes))


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(study.StudyError, match="missing"):
        study.resonance(tmp_path / "s21.data")


@pytest.mark.parametrize("text", ["",
                                  "\n\n",
                                  " frequency       s21_mag\n",
                                  "1.0e10 0.1\n1.1e10 0.5\n1.2e10 0.2\n",
                                  " frequency  s21_db\n1.0e10 0.1\n1.1e10 0.5\n1.2e10 0.2\n",
                                  " frequency  s21_mag\n1.0e10 0.1\n1.1e10 0.5\n1.2e10\n",
                                  " frequency  s21_mag\n1.0e10 0.1\n1.1e10 0.5 0.0\n1.2e10 0.2\n",
                                  " frequency  s21_mag\n1.0e10 0.1\n1.1e10 half\n1.2e10 0.2\n",
                                  " frequency  s21_mag\n1.0e10 0.1\n1.1e10 nan\n1.2e10 0.2\n",
                                  " frequency  s21_mag\n1.0e10 0.1\n1.1e10 0.5\n",
                                  " frequency  s21_mag\n1.0e10 0.1\n1.2e10 0.5\n1.1e10 0.2\n",
                                  " frequency  s21_mag\n1.0e10 0.1\n1.0e10 0.5\n1.1e10 0.2\n"])
def test_empty_or_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "s21.data"
    path.write_text(text)
    with pytest.raises(study.StudyError):
        study.resonance(path)


# --------------------------------------------------------------------------
# Inductor sweep table
# --------------------------------------------------------------------------

def fake_run(magnitudes):
    def run(bench, corner, driver, folder, edit=None):
        assert bench == "sparams" and edit is study.s21_sweep
        folder.mkdir(parents=True, exist_ok=True)
        if magnitudes:
            sweep_file(folder, magnitudes)
        return {"s21_db": 15.0, "s11_db": -20.0, "s22_db": -8.0, "mu_min": 1.02}
    return run


def test_case_reads_its_resonance(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "figures_of", fake_run([1, 2, 5, 2, 1]))
    assert study.sparams_case("tt", THREE, tmp_path)["f_peak_ghz"] == pytest.approx(10.2)


def test_case_does_not_read_an_earlier_sweep(tmp_path, monkeypatch):
    sweep_file(tmp_path, [1, 2, 5, 2, 1])
    monkeypatch.setattr(study, "figures_of", fake_run(None))
    found = study.sparams_case("tt", THREE, tmp_path)
    assert "f_peak_ghz" not in found and "missing" in found["f_peak_error"]


@pytest.mark.parametrize("magnitudes, failed", [([1, 2, 5, 2, 1], False), ([5, 4, 3, 2, 1], True)])
def test_table_marks_a_missing_resonance_as_an_error(tmp_path, monkeypatch, magnitudes, failed):
    monkeypatch.setattr(study, "figures_of", fake_run(magnitudes))
    monkeypatch.setattr(study, "INDUCTORS", {"XLout1-3": (OUTPUTS, (0.5, 2.0))})
    lines = study.inductors(THREE, tmp_path, 1, corners=("tt", "slow"))
    assert [line.split()[:4] for line in lines[1:]] == [
        ["design", "1", "-", "tt"], ["design", "1", "-", "slow"],
        ["XLout1-3", "0.5", "69.3", "tt"], ["XLout1-3", "0.5", "69.3", "slow"],
        ["XLout1-3", "2", "221.8", "tt"], ["XLout1-3", "2", "221.8", "slow"]]
    assert all((" error: " in line) == failed for line in lines[1:])
    assert all(line.split()[4] == "15.000" for line in lines[1:])


# --------------------------------------------------------------------------
# Stability sweep from 1 MHz
# --------------------------------------------------------------------------

def test_wide_sweep_changes_the_mu_sweep_only():
    body = ["* sparams", "sp lin 1 28e9 28e9 1", study.STABILITY_SWEEP, "let mu_min = vecmin(mu)"]
    assert study.wide_sweep(body) == ["* sparams", "sp lin 1 28e9 28e9 1", "sp dec 100 1e+06 100e9 1",
                                      "let mu_min = vecmin(mu)"]


@pytest.mark.parametrize("body", [["sp dec 100 1e9 100e9 1"], [study.STABILITY_SWEEP] * 2, []])
def test_wide_sweep_without_one_mu_sweep_fails(body):
    with pytest.raises(study.StudyError, match="no single"):
        study.wide_sweep(body)


def test_mu_keeps_four_decimals():
    assert study.row("tt wide", {"mu_min": complex(1.01234, 0), "f_mu_min_ghz": complex(0.001, 0)},
                     ("mu_min", "f_mu_min_ghz")) == "tt wide 1.0123 0.001"


def test_one_thread_goes_after_the_control_line():
    body = ["* sparams", ".control", "sp lin 1 28e9 28e9 1", ".endc"]
    assert study.one_thread(body) == ["* sparams", ".control", "set num_threads = 1", "sp lin 1 28e9 28e9 1", ".endc"]


@pytest.mark.parametrize("body", [["* sparams", ".endc"], [".control", ".control", ".endc"]])
def test_one_thread_without_one_control_line_fails(body):
    with pytest.raises(study.StudyError, match="control"):
        study.one_thread(body)


# --------------------------------------------------------------------------
# Bias study
# --------------------------------------------------------------------------

def test_bias_prints_follow_the_quiescent_figures():
    body = ["* quiescent testbench", "op", "print iq_ma vcas_v vb_v", ".endc"]
    edited = study.bias_prints(body)
    assert edited[:3] == body[:3]
    assert edited[3].startswith("let ib2_ma") and edited[-1] == ".endc"


@pytest.mark.parametrize("body", [["op", ".endc"], ["print iq_ma", "print iq_ma vcas_v"]])
def test_bias_prints_need_one_print_line(body):
    with pytest.raises(study.StudyError, match="single 'print iq_ma'"):
        study.bias_prints(body)


def test_regulator_is_taken_out():
    driver = ".subckt bias vcas s gnd\nXQs1 vcas s gnd gnd npn13G2 Nx=10\nXQs2 vcas s gnd gnd npn13G2 Nx=10\nXR2 s gnd gnd rhigh\n.ends\n"
    assert study.without_regulator(driver) == ".subckt bias vcas s gnd\nXR2 s gnd gnd rhigh\n.ends\n"
    with pytest.raises(study.StudyError, match="no XQs1 and XQs2"):
        study.without_regulator(driver.replace("XQs2", "XQt2"))


# --------------------------------------------------------------------------
# Drive study
# --------------------------------------------------------------------------

def echoed(rows):
    return "\n".join(["ngspice banner"] + [f"drive_level {' '.join(str(value) for value in row)}" for row in rows])


# pin, drop, ib2, ireg, vcas: the drop crosses 1 dB halfway from -4 to -2 dBm
LEVELS = [(-16.5, 0.0, -0.5, 20.0, 1.50), (-6.0, 0.2, -0.8, 20.5, 1.50), (-4.0, 0.6, -1.6, 21.0, 1.49),
          (-2.0, 1.4, -3.2, 22.0, 1.48), (0.0, 2.6, -6.0, 24.0, 1.46), (2.0, 4.0, -9.0, 26.0, 1.44)]


def test_drive_points_by_hand():
    points = study.drive_points(study.drive_table(echoed(LEVELS)))
    assert [name for name, _ in points] == ["reference", "1dB", "1dB+5"]
    pin, _, ib2, ireg, vcas = points[1][1]
    assert pin == pytest.approx(-3.0) and ib2 == pytest.approx(-2.4) and ireg == pytest.approx(21.5)
    assert vcas == pytest.approx(1.485)
    pin, _, ib2, ireg, _ = points[2][1]
    assert pin == pytest.approx(2.0) and ib2 == pytest.approx(-9.0) and ireg == pytest.approx(26.0)


def test_first_crossing_is_taken():
    levels = [*LEVELS[:3], (-2.0, 1.01, -3.2, 22.0, 1.48), (0.0, 0.8, -6.0, 24.0, 1.46), (2.0, 1.5, -9.0, 26.0, 1.44)]
    assert study.one_db_input(study.drive_table(echoed(levels))) == pytest.approx(-4 + 2 * 0.4 / 0.41)


def test_point_just_past_the_last_level_has_no_values():
    levels = [*LEVELS[:-1], (1.99, 4.0, -9.0, 26.0, 1.44)]
    name, values = study.drive_points(study.drive_table(echoed(levels)))[-1]
    assert name == "1dB+5" and "outside the levels" in values
    with pytest.raises(study.StudyError, match="outside the levels"):
        study.at_input(study.drive_table(echoed(levels)), 2.0)


@pytest.mark.parametrize("levels, message", [
    ([(row[0], 0.5, *row[2:]) for row in LEVELS], "never drops by 1 dB"),
    ([LEVELS[0], (-6.0, 1.0, -0.8, 20.5, 1.50), *LEVELS[2:]], "already lies past"),
])
def test_drive_without_a_driven_crossing_fails(levels, message):
    table = study.drive_table(echoed(levels))
    with pytest.raises(study.StudyError, match=message):
        study.one_db_input(table)
    assert [name for name, _ in study.drive_points(table)] == ["reference", "1dB"]
    assert message in study.drive_points(table)[1][1]


@pytest.mark.parametrize("output", [
    "no echo at all",
    echoed(LEVELS[:1]),
    echoed(LEVELS) + "\ndrive_level -1 0.5 nan 20 1.5",
    echoed(LEVELS) + "\ndrive_level -1 0.5 -2 20",
    echoed(LEVELS) + "\ndrive_level -1 0.5 -2 twenty 1.5",
])
def test_missing_or_garbled_drive_output_fails(output):
    with pytest.raises(study.StudyError):
        study.drive_table(output)


def test_drive_edit_saves_and_echoes():
    body = ["* devices", "save v(rf_out) v(vcc)", "tran 1p 1n", "print vce_peak_v", ".endc", ".end"]
    edited = study.drive_prints(True)(body)
    assert edited[:2] == body[:2] and edited[2].startswith("save @q.xdut.x1.xq2.qnpn13g2[ib]")
    assert "xqs1" in edited[2] and edited[-2:] == [".endc", ".end"]
    assert any(line.strip().startswith("echo drive_level") for line in edited)
    assert "xqs1" not in study.drive_prints(False)(body)[2]
    with pytest.raises(study.StudyError, match="single 'save v\\(rf_out\\)'"):
        study.drive_prints(True)(["save v(vcc)", ".endc"])


def test_study_header_loads_both_mos_libraries():
    lines = study.header("fast")
    assert ".lib cornerMOSlv.lib mos_ff" in lines and ".lib cornerMOShv.lib mos_ff" in lines
    assert f".option {study.OPTIONS}" in lines


def test_study_options_are_signoffs():
    configuration = tomllib.loads((Path(__file__).resolve().parents[1] / "signoff" / "driver.toml").read_text())
    assert configuration["spice"]["options"] == study.OPTIONS


# --------------------------------------------------------------------------
# Damping study
# --------------------------------------------------------------------------

CELL = """.subckt hbt_cell_l in out vcas gnd
XRb2 vcas b2  gnd rppd w=6e-6 l=0.5e-6 m=1 b=0
XCb  cb  b2   cap_cmim w=25e-6 l=25e-6 m=1
XRd  cb  gnd  gnd rppd w=10e-6 l=0.5e-6 m=1 b=0
.ends
.subckt driver a b gnd
XRsa a b gnd rppd w=11.1e-6 l=0.5e-6 m=1 b=0
.ends
"""


def test_damping_resistor_is_shorted_in_its_own_cell():
    shorted = study.short_elements(CELL, "XRd", "hbt_cell_l").splitlines()
    assert "RRd_short cb gnd 1e-3" in shorted
    assert not any(line.startswith("XRd ") for line in shorted)
    assert "XRsa a b gnd rppd w=11.1e-6 l=0.5e-6 m=1 b=0" in shorted


@pytest.mark.parametrize("names, cell, message", [
    ("XRq", "hbt_cell_l", "0 elements named XRq"),
    ("XRsa", "hbt_cell_l", "0 elements named XRsa"),
    ("XRd", "bias", "0 definitions of bias"),
])
def test_short_of_a_missing_element_fails(names, cell, message):
    with pytest.raises(study.StudyError, match=message):
        study.short_elements(CELL, names, cell)


def test_cb_gets_its_series_inductance():
    lines = study.cb_inductance(CELL).splitlines()
    assert "XCb cb b2_series cap_cmim w=25e-6 l=25e-6 m=1" in lines
    assert lines.index("Lcb_series b2_series b2 20p") == lines.index("XCb cb b2_series cap_cmim w=25e-6 l=25e-6 m=1") + 1
    assert not any(line.split()[:3] == ["XCb", "cb", "b2"] for line in lines)
    with pytest.raises(study.StudyError, match="no single 'XCb cb b2' line"):
        study.cb_inductance(CELL.replace("XCb  cb  b2", "XCb  cb  b3"))
