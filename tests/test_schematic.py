# ==========================================================================
# test_schematic.py   tests of the cell schematic netlister
# ==========================================================================

import re
from pathlib import Path

import pytest

from murpacells import schematic

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "schematic"
NETLISTS = CASES / "netlists"
DRIVER = ROOT / "xschem" / "driver.sch"


@pytest.fixture(scope="module")
def driver():
    return schematic.netlist(DRIVER)


def body(text, cell):
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b[^\n]*\n(.*?)^\.ends", text)
    assert match, f"no .subckt {cell}"
    return match[1]


def number(value):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", value)
    assert match, f"{value} is not a number"
    return float(match[1]) * scale.get(match[2], 1)


def differences(found, expected):
    found = {name.lower(): entry for name, entry in found.items()}
    expected = {name.lower(): entry for name, entry in expected.items()}
    problems = [f"{name} is missing" for name in expected.keys() - found.keys()]
    problems += [f"{name} is extra" for name in found.keys() - expected.keys()]
    for name in expected.keys() & found.keys():
        (nets, cell, parameters), (want_nets, want_cell, want_parameters) = found[name], expected[name]
        if [net.lower() for net in nets] != [net.lower() for net in want_nets]:
            problems.append(f"{name} joins {nets}, not {want_nets}")
        if cell != want_cell:
            problems.append(f"{name} is {cell}, not {want_cell}")
        if parameters.keys() != want_parameters.keys():
            problems.append(f"{name} has {sorted(parameters)}, not {sorted(want_parameters)}")
        for key in parameters.keys() & want_parameters.keys():
            if number(parameters[key]) != pytest.approx(number(want_parameters[key]), rel=1e-9):
                problems.append(f"{name} has {key}={parameters[key]}, not {want_parameters[key]}")
    return problems


# --------------------------------------------------------------------------
# The driver schematic
# --------------------------------------------------------------------------

def test_driver_ports_in_order(driver):
    assert re.search(r"(?im)^\.subckt driver rf_in rf_out vcc iref gnd\s*$", driver)


def test_driver_holds_the_listing(driver):
    found = schematic.instances(body(driver, "driver"))
    expected = schematic.instances((CASES / "driver_listing.spice").read_text())
    assert len(expected) == 27
    assert differences(found, expected) == []


def test_bias_holds_the_listing(driver):
    found = schematic.instances(body(driver, "bias"))
    expected = schematic.instances((CASES / "bias_listing.spice").read_text())
    assert len(expected) == 26
    assert differences(found, expected) == []


def test_bias_listing_check_catches_an_edit(driver):
    text = body(driver, "bias").replace("XQs2 vcas s gnd gnd npn13G2 Nx=10", "XQs2 vcas s gnd gnd npn13G2 Nx=8", 1)
    expected = schematic.instances((CASES / "bias_listing.spice").read_text())
    assert any("xqs2 has nx=8" in problem.lower() for problem in differences(schematic.instances(text), expected))


@pytest.mark.parametrize("old, new, message", [
    ("d=124.3e-6", "d=124.4e-6", "xlout1 has d=124.4e-6"),
    ("XCo core_out rf_out", "XCo core_out rf_in", "xco joins"),
    ("XRsc core_in seg_c", "XRsc core_in seg_b", "xrsc joins"),
    ("x4 seg_b core_out vcas gnd hbt_cell_l", "x4 seg_b core_out vcas gnd hbt_cell_m", "x4 is hbt_cell_m"),
    ("xbc vcas gnd damped_bypass_s\n", "", "xbc is missing"),
    ("m=16", "m=16 b=0", "has ['b', 'l', 'm', 'w']"),
])
def test_listing_check_catches_an_edit(driver, old, new, message):
    text = body(driver, "driver")
    assert old in text
    edited = schematic.instances(text.replace(old, new, 1))
    expected = schematic.instances((CASES / "driver_listing.spice").read_text())
    assert any(message in problem for problem in differences(edited, expected))


def test_driver_names_its_subcircuits(driver):
    assert schematic.wanted(driver) == ["damped_bypass_l", "damped_bypass_m", "damped_bypass_s", "hbt_cell_l"]
    assert "bias" in schematic.defined(driver)


# --------------------------------------------------------------------------
# Appending subcircuits
# --------------------------------------------------------------------------

def test_driver_assembles(driver):
    text = schematic.assemble(driver, NETLISTS)
    assert schematic.defined(text) >= {"driver", "hbt_cell_l", "damped_bypass_s", "damped_bypass_m", "damped_bypass_l"}
    assert text.lower().count(".subckt hbt_cell_l ") == 1
    assert schematic.wanted(text) == []
    assert not re.search(r"(?im)^\.end\s*$", text)


def test_nested_subcircuit_is_appended():
    top = ".subckt top a gnd\nxb a gnd damped_bypass_nested\nxc a gnd damped_bypass_nested\n.ends\n"
    text = schematic.assemble(top, NETLISTS)
    assert schematic.defined(text) == {"top", "damped_bypass_nested", "rppd_array_nested"}
    assert text.lower().count(".subckt rppd_array_nested ") == 1


def test_missing_subcircuit_fails(driver, tmp_path):
    for name in ("damped_bypass_s", "damped_bypass_m", "damped_bypass_l"):
        (tmp_path / f"{name}.spice").write_text((NETLISTS / f"{name}.spice").read_text())
    with pytest.raises(schematic.SchematicError, match="no netlist .*hbt_cell_l.spice for the subcircuit hbt_cell_l"):
        schematic.assemble(driver, tmp_path)


def test_netlist_of_another_subcircuit_fails(tmp_path):
    (tmp_path / "wrong_name.spice").write_text((NETLISTS / "wrong_name.spice").read_text())
    with pytest.raises(schematic.SchematicError, match="holds no .subckt wrong_name"):
        schematic.assemble(".subckt top a gnd\nx1 a gnd wrong_name\n.ends\n", tmp_path)


def test_instance_without_nets_fails():
    with pytest.raises(schematic.SchematicError, match="names no nets"):
        schematic.instances("x1 hbt_cell_l\n")


# --------------------------------------------------------------------------
# Netlisting with xschem
# --------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("absent.sch", "no such schematic"),
    ("missing_symbol.sch", r"no symbol for x1 \(nosuch_cell\)"),
    ("shorted.sch", "Net shorted"),
])
def test_bad_schematic_fails(case, message):
    with pytest.raises(schematic.SchematicError, match=message):
        schematic.netlist(CASES / case)


def test_command_line_writes_the_cell(tmp_path):
    output = tmp_path / "driver.spice"
    assert schematic.main(["--cell", "driver", "--schematic", str(DRIVER), "--netlists", str(NETLISTS), "-o", str(output)]) == 0
    assert "driver" in schematic.defined(output.read_text())


def test_command_line_missing_schematic_fails(tmp_path, capsys):
    output = tmp_path / "absent.spice"
    assert schematic.main(["--cell", "absent", "--schematic", str(CASES / "absent.sch"), "--netlists", str(NETLISTS), "-o", str(output)]) != 0
    assert "no such schematic" in capsys.readouterr().err
    assert not output.exists()


def test_command_line_missing_subcircuit_fails(tmp_path, capsys):
    output = tmp_path / "driver.spice"
    assert schematic.main(["--cell", "driver", "--schematic", str(DRIVER), "--netlists", str(tmp_path), "-o", str(output)]) != 0
    assert "no netlist" in capsys.readouterr().err
    assert not output.exists()


def test_command_line_cell_must_match_schematic(tmp_path, capsys):
    output = tmp_path / "top.spice"
    assert schematic.main(["--cell", "top", "--schematic", str(DRIVER), "--netlists", str(NETLISTS), "-o", str(output)]) != 0
    assert "not top" in capsys.readouterr().err
