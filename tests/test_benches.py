# ==========================================================================
# test_benches.py   tests of the testbench to deck converter
# ==========================================================================

from pathlib import Path

import pytest

from murpacells import benches

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"


def read(name):
    return (CASES / name).read_text()


# --------------------------------------------------------------------------
# Conversion
# --------------------------------------------------------------------------

def test_good_netlist_converts():
    before = read("good.spice").splitlines()
    after = benches.convert(read("good.spice"), "small").splitlines()

    assert after[0] == "* small testbench"
    assert "Vcc_s vcc_s GND {vdd}" in after
    assert "echo $&iq_s_ma > small.data" in after
    assert not any("CACE" in line for line in after)

    dropped = [line for line in before[1:] if line not in after]
    assert dropped == [
        "Vcc_s vcc_s GND CACE{vdd}",
        ".lib cornerHBT.lib hbt_CACE{hbt}",
        ".lib cornerRES.lib res_CACE{res}",
        ".temp CACE{temperature}",
        ".include CACE{DUT_path}",
        "echo $&iq_s_ma > CACE{simpath}/CACE{filename}_CACE{N}.data",
    ]
    assert len(after) == len(before) - 4


@pytest.mark.parametrize("case, message", [
    ("unknown_placeholder.spice", r"CACE\{vcas\} has no signoff form"),
    ("no_control.spice", "no .control block"),
    ("no_figure.spice", "prints no figure"),
])
def test_bad_netlist_fails(case, message):
    with pytest.raises(benches.BenchError, match=message):
        benches.convert(read(case), "small")


@pytest.mark.parametrize("old, new, message", [
    ("Vcas vcas GND 1.9", "Vcas vcas GND CACE[CACE{vdd}/2]", r"CACE\["),
    ("Vcc_s vcc_s GND CACE{vdd}", "Vcc_s vcc_s GND 3.5", "no supply placeholder"),
    (".lib cornerRES.lib res_CACE{res}", ".lib own.lib typical", "not a kit corner file"),
    ("CACE{filename}_CACE{N}.data", "result.data", r"CACE\{simpath\}"),
])
def test_edited_netlist_fails(old, new, message):
    text = read("good.spice")
    assert old in text
    with pytest.raises(benches.BenchError, match=message):
        benches.convert(text.replace(old, new), "small")


def test_empty_netlist_fails():
    with pytest.raises(benches.BenchError, match="empty"):
        benches.convert("", "small")


# --------------------------------------------------------------------------
# Netlisting with xschem
# --------------------------------------------------------------------------

def test_missing_testbench_fails(tmp_path, capsys):
    output = tmp_path / "absent.spice"
    assert benches.main([str(CASES / "absent.sch"), "-o", str(output)]) != 0
    assert "no such testbench" in capsys.readouterr().err
    assert not output.exists()


def test_missing_symbol_fails():
    with pytest.raises(benches.BenchError, match=r"no symbol for x1 \(nosuch_cell\)"):
        benches.netlist(CASES / "missing_symbol.sch")


def test_real_testbench_converts(tmp_path):
    output = tmp_path / "hbt_cell.spice"
    assert benches.main([str(ROOT / "xschem" / "tb" / "hbt_cell.sch"), "-o", str(output)]) == 0
    deck = output.read_text().splitlines()

    assert deck[0] == "* hbt_cell testbench"
    for size in "sml":
        assert f"x{size} in_{size} out_{size} vcas GND hbt_cell_{size}" in deck
        assert f"Vcc_{size} vcc_{size} GND {{vdd}}" in deck
    assert not any("CACE" in line or line.startswith((".lib", ".temp")) for line in deck)
    assert "sp lin 1 28e9 28e9 1" in deck


# --------------------------------------------------------------------------
# Markers that a command bench expands at run time
# --------------------------------------------------------------------------

def test_run_time_marker_is_kept():
    bench = (CASES / "good.spice").read_text().replace("op\n", "*@ pulse_line\nop\n", 1)
    deck = benches.convert(bench, "small").splitlines()
    assert deck.count("*@ pulse_line") == 1
    assert deck.index("*@ pulse_line") > deck.index(".control")


@pytest.mark.parametrize("old, new, message", [
    (".control\n", "*@ pulse_line\n.control\n", "outside the .control block"),
    ("op\n", "*@ pulse_lines\nop\n", "is not '\\*@ lv_stress INSTANCE'"),
    ("op\n", "*@ pulse_line extra\nop\n", "is not '\\*@ lv_stress INSTANCE'"),
])
def test_bad_run_time_marker_fails(old, new, message):
    bench = (CASES / "good.spice").read_text().replace(old, new, 1)
    with pytest.raises(benches.BenchError, match=message):
        benches.convert(bench, "small")
