# ==========================================================================
# test_driver_benches.py   driver benches against the FFT recomputation
# ==========================================================================

import io
from contextlib import redirect_stdout
from pathlib import Path

import pytest

from murpacells import benches, spice
from murpacells.rf import spectrum

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"

TYPICAL = [".lib cornerHBT.lib hbt_typ", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
           ".lib cornerMOSlv.lib mos_tt", ".param vdd=3.5", ".temp 27"]

SUPPLIES = ["--supply", "v(vcc)", "i(vcc)", "--supply", "v(vcas_feed)", "i(vcas)",
            "--supply", "v(bias)", "i(v.xbias.vsense)"]

DB_TOLERANCE  = 0.2         # dB
PAE_TOLERANCE = 1.0         # percentage points


# --------------------------------------------------------------------------
# Bench runs at tt
# --------------------------------------------------------------------------

def run_deck(folder, deck):
    """The signoff deck with typical models and the driver netlist, run once in ngspice."""
    deck_path = ROOT / "build" / "benches" / f"{deck}.spice"
    driver = ROOT / "build" / "netlists" / "driver.spice"
    passives = ROOT / "build" / "models" / "passives.lib"
    for path in (deck_path, driver, passives):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run make first")

    body = deck_path.read_text().splitlines()
    text = [f"* {deck} recomputation check", *TYPICAL, f".include {passives}", driver.read_text(), *body[1:]]
    try:
        return spice.figures(spice.run("\n".join(text) + "\n", folder, timeout=1200))
    except spice.SpiceError as error:
        pytest.fail(str(error))


def recompute(folder, bench, command, extra=()):
    """Figures of murpacells.rf.spectrum from the files that the bench wrote, named after its testbench."""
    waveforms, schedule = folder / f"{bench}.wave", folder / f"{bench}.sched"
    for path in (waveforms, schedule):
        if not path.is_file():
            pytest.fail(f"the {bench} bench wrote no {path.name}")

    printed = io.StringIO()
    with redirect_stdout(printed):
        code = spectrum.main([command, str(waveforms), "--schedule", str(schedule), *SUPPLIES, *extra])
    if code != 0:
        pytest.fail(f"spectrum {command} failed on the files of the {bench} bench")
    return spice.figures(printed.getvalue())


@pytest.fixture(scope="module")
def compression(tmp_path_factory):
    folder = tmp_path_factory.mktemp("compression")
    return run_deck(folder, "compression"), recompute(folder, "compression", "compression")


@pytest.fixture(scope="module")
def twotone(tmp_path_factory):
    folder = tmp_path_factory.mktemp("twotone_ci")
    return run_deck(folder, "twotone_ci"), recompute(folder, "twotone", "twotone", ["--spacing", "1e9"])


@pytest.mark.parametrize("name, tolerance", [
    ("op1db_dbm", DB_TOLERANCE),
    ("gain_db", DB_TOLERANCE),
    ("pae_peak_pct", PAE_TOLERANCE),
])
def test_compression_against_spectrum(compression, name, tolerance):
    bench, recomputed = compression
    assert name in bench, f"the compression bench printed no {name}"
    assert bench[name] == pytest.approx(recomputed[name], abs=tolerance)


@pytest.mark.parametrize("name, tolerance", [
    ("p2t_out_dbm", DB_TOLERANCE),
    ("pae_2t_pct", PAE_TOLERANCE),
])
def test_twotone_against_spectrum(twotone, name, tolerance):
    bench, recomputed = twotone
    assert name in bench, f"the twotone bench printed no {name}"
    assert bench[name] == pytest.approx(recomputed[name], abs=tolerance)


def test_devices_bench_prints_and_writes_its_figures(tmp_path):
    """
    Every HBT's VCE, Q1's alone and the cascode shift, printed and written to
    the data file in the same order, with Q2 above Q1 as a cascode must be.
    """
    printed = run_deck(tmp_path, "devices")
    names = ["vce_peak_v", "q1_vce_peak_v", "q2_vce_peak_v", "vcas_shift_mv"]
    for name in names:
        assert name in printed, f"the devices bench printed no {name}"
    assert printed["vce_peak_v"] == max(printed["q1_vce_peak_v"], printed["q2_vce_peak_v"])
    assert 0 < printed["q1_vce_peak_v"] < printed["q2_vce_peak_v"]

    data = tmp_path / "devices.data"
    assert data.is_file(), "the devices bench wrote no data file"
    written = [float(field) for field in data.read_text().split()]
    assert written == pytest.approx([printed[name] for name in names], rel=1e-5)


def test_twotone_prints_its_spacing(twotone):
    bench, _ = twotone
    assert bench.get("spacing_hz") == 1e9


# --------------------------------------------------------------------------
# Conditions of the converter
# --------------------------------------------------------------------------

def read(name):
    return (CASES / name).read_text()


def test_condition_is_substituted():
    after = benches.convert(read("condition.spice"), "small", {"spacing": "1e9"}).splitlines()
    assert "let spacing_hz = 1e9" in after
    assert "Bdrive src GND V = v(amp)*sin(6.283185307179586*(28e9-1e9/2)*time)" in after
    assert not any("CACE" in line for line in after)


@pytest.mark.parametrize("conditions, message", [
    ({}, r"CACE\{spacing\} has no signoff form"),
    ({"width": "2"}, r"no CACE\{width\}"),
    ({"spacing": "1e9", "width": "2"}, r"no CACE\{width\}"),
    ({"spacing": "1e9", "vdd": "3.3"}, r"CACE\{vdd\} is set by the conversion"),
])
def test_missing_or_stray_condition_fails(conditions, message):
    with pytest.raises(benches.BenchError, match=message):
        benches.convert(read("condition.spice"), "small", conditions)


@pytest.mark.parametrize("argument", ["spacing", "spacing=", "=1e9", "spacing=1 e9", "spa-cing=1e9"])
def test_garbled_condition_fails(tmp_path, capsys, argument):
    output = tmp_path / "twotone.spice"
    schematic = ROOT / "xschem" / "tb" / "twotone.sch"
    assert benches.main([str(schematic), "--condition", argument, "-o", str(output)]) != 0
    assert "is not NAME=VALUE" in capsys.readouterr().err
    assert not output.exists()


def test_repeated_condition_fails(tmp_path, capsys):
    output = tmp_path / "twotone.spice"
    schematic = ROOT / "xschem" / "tb" / "twotone.sch"
    arguments = [str(schematic), "--condition", "spacing=1e9", "--condition", "spacing=100e6", "-o", str(output)]
    assert benches.main(arguments) != 0
    assert "given twice" in capsys.readouterr().err
    assert not output.exists()


def test_twotone_testbench_needs_its_spacing(tmp_path, capsys):
    output = tmp_path / "twotone.spice"
    assert benches.main([str(ROOT / "xschem" / "tb" / "twotone.sch"), "-o", str(output)]) != 0
    assert r"CACE{spacing} has no signoff form" in capsys.readouterr().err
    assert not output.exists()


@pytest.mark.parametrize("spacing", ["1e9", "100e6"])
def test_twotone_testbench_converts(tmp_path, spacing):
    output = tmp_path / "twotone.spice"
    schematic = ROOT / "xschem" / "tb" / "twotone.sch"
    assert benches.main([str(schematic), "--condition", f"spacing={spacing}", "-o", str(output)]) == 0
    deck = output.read_text().splitlines()

    assert deck[0] == "* twotone testbench"
    assert f"let spacing_hz         = {spacing}" in deck
    assert "xdut rf_in rf_out vcc iref vcas GND driver" in deck
    assert not any("CACE" in line for line in deck)
