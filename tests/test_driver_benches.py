# ==========================================================================
# test_driver_benches.py   driver benches against the FFT recomputation
# ==========================================================================

import io
import re
from contextlib import redirect_stdout
from pathlib import Path

import numpy as np
import pytest

from murpacells import benches, spice
from murpacells.rf import spectrum

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"

TYPICAL = [".lib cornerHBT.lib hbt_typ", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
           ".lib cornerMOSlv.lib mos_tt", ".lib cornerMOShv.lib mos_tt", ".param vdd=3.5", ".temp 27",
           ".option rshunt=1e9 vntol=1e-5"]

# each source at its own terminal, as the benches count them
SUPPLIES = ["--supply", "v(vcc_feed)", "i(vcc)", "--supply", "v(iref_feed)", "i(viref)"]

DB_TOLERANCE  = 0.2         # dB
PAE_TOLERANCE = 1.0         # percentage points


# --------------------------------------------------------------------------
# Bench runs at tt
# --------------------------------------------------------------------------

def run_deck(folder, deck, driver=None):
    """The signoff deck with typical models and the driver netlist (or a stand-in), run once in ngspice."""
    deck_path = ROOT / "build" / "benches" / f"{deck}.spice"
    netlist = ROOT / "build" / "netlists" / "driver.spice"
    passives = ROOT / "build" / "models" / "passives.lib"
    for path in (deck_path, passives) if driver else (deck_path, netlist, passives):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run make first")

    body = deck_path.read_text().splitlines()
    text = [f"* {deck} recomputation check", *TYPICAL, f".include {passives}", driver or netlist.read_text(), *body[1:]]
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
        code = spectrum.main([command, str(waveforms), "--schedule", str(schedule), "--output", "out_v", *SUPPLIES, *extra])
    if code != 0:
        pytest.fail(f"spectrum {command} failed on the files of the {bench} bench")
    return spice.figures(printed.getvalue())


# The driver itself runs these decks in signoff at every corner, so the recomputation
# reads a stand-in's files here. One driver run of the three decks took 11 minutes.
@pytest.fixture(scope="module")
def compression(tmp_path_factory):
    folder = tmp_path_factory.mktemp("compression")
    return run_deck(folder, "compression", standin(ceiling=4.5)), recompute(folder, "compression", "compression")


@pytest.fixture(scope="module")
def efficiency(tmp_path_factory):
    folder = tmp_path_factory.mktemp("efficiency")
    return run_deck(folder, "efficiency", standin(draw=0.18)), recompute(folder, "efficiency", "efficiency")


@pytest.fixture(scope="module")
def twotone(tmp_path_factory):
    folder = tmp_path_factory.mktemp("twotone_ci")
    return (run_deck(folder, "twotone_ci", standin()),
            recompute(folder, "twotone", "twotone", ["--spacing", "1e9"]))


@pytest.mark.parametrize("name, tolerance", [
    ("op1db_dbm", DB_TOLERANCE),
    ("gain_db", DB_TOLERANCE),
    ("pae_1db_pct", PAE_TOLERANCE),
])
def test_compression_against_spectrum(compression, name, tolerance):
    bench, recomputed = compression
    assert name in bench, f"the compression bench printed no {name}"
    assert bench[name] == pytest.approx(recomputed[name], abs=tolerance)


@pytest.mark.parametrize("name, tolerance", [
    ("pae_peak_pct", PAE_TOLERANCE),
    ("pin_pae_peak_dbm", 1e-6),
    ("psat_dbm", DB_TOLERANCE),
])
def test_efficiency_against_spectrum(efficiency, name, tolerance):
    bench, recomputed = efficiency
    assert name in bench, f"the efficiency bench printed no {name}"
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
    Every HBT's VCE, the highest of each kind and of all, and the cascode shift, printed
    and written to the data file, on a stand-in with Q2 above Q1.
    """
    printed = run_deck(tmp_path, "devices", standin(core_v=3.3))
    names = ["vce_peak_v", "q1_vce_peak_v", "q2_vce_peak_v", "vcas_shift_mv"]
    for name in names + [f"vce_q{kind}_x{cell}_v" for kind in (1, 2) for cell in range(1, 7)]:
        assert name in printed, f"the devices bench printed no {name}"
    assert printed["q1_vce_peak_v"] == max(printed[f"vce_q1_x{cell}_v"] for cell in range(1, 7))
    assert printed["q2_vce_peak_v"] == max(printed[f"vce_q2_x{cell}_v"] for cell in range(1, 7))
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
# Power bookkeeping of the decks
# --------------------------------------------------------------------------

TERM = re.compile(r"\s*-\s*v\(([\w.]+)\)\s*\*\s*i\(([\w.]+)\)")


def supply_terms(deck):
    """(node, source) of every term of supply_w, each of the form - v(NODE)*i(SOURCE)."""
    lines = [line for line in deck.splitlines() if re.match(r"let\s+supply_w\s*=", line)]
    if len(lines) != 1:
        raise ValueError(f"the deck defines supply_w {len(lines)} times, not once")
    rest, terms = lines[0].split("=", 1)[1], []
    while rest.strip():
        match = TERM.match(rest)
        if not match:
            raise ValueError(f"supply_w has a term that is not '- v(node)*i(source)': {rest.strip()!r}")
        terms.append((match[1].lower(), match[2].lower()))
        rest = rest[match.end():]
    return terms


def top_elements(deck):
    """Name -> nets of every element at the top level, and the body and ports of every subcircuit."""
    elements, subcircuits, inside = {}, {}, None
    for line in deck.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower()
            subcircuits[inside] = ([word.lower() for word in words[2:] if "=" not in word], {})
        elif words[0].lower() == ".ends":
            inside = None
        elif words[0][0].lower() in "vixrlcb" and not words[0].startswith("."):
            nets = [word.lower() for word in words[1:] if "=" not in word]
            (subcircuits[inside][1] if inside else elements)[words[0].lower()] = nets
    return elements, subcircuits


def source_nodes(deck, source):
    """Top-level nets at the terminals of a source named as ngspice's i() names it."""
    elements, subcircuits = top_elements(deck)
    parts = source.split(".")
    if len(parts) == 1:
        if parts[0] not in elements:
            raise ValueError(f"no source {source} at the top level")
        return set(elements[parts[0]][:2])
    if len(parts) != 3 or parts[0] != "v" or parts[1] not in elements:
        raise ValueError(f"cannot resolve {source}")
    nets = elements[parts[1]]
    ports, body = subcircuits[nets[-1]]
    mapping = dict(zip(ports, nets[:-1]))
    return {mapping[node] for node in body[f"v{parts[2][1:]}" if parts[2].startswith("v") else parts[2]][:2] if node in mapping}


def check_bookkeeping(deck):
    """Every bond-wire feed has its source counted, at the source's terminal and not on the chip side."""
    elements, _ = top_elements(deck)
    feeds = [nets for name, nets in elements.items() if name.startswith("x") and nets[-1] == "bondwire"]
    if not feeds:
        raise ValueError("the deck has no bond-wire feed")
    terms = supply_terms(deck)
    for node, source in terms:
        if node not in source_nodes(deck, source):
            raise ValueError(f"v({node}) is not a terminal of the source {source}")
        if node in {nets[1] for nets in feeds}:
            raise ValueError(f"v({node}) is the chip side of a bond-wire feed")
    counted = {node for node, _ in terms}
    missing = [nets[0] for nets in feeds if nets[0] not in counted]
    if missing:
        raise ValueError(f"no supply_w term for the feed from {', '.join(missing)}")


@pytest.mark.parametrize("deck", ["compression", "efficiency", "twotone_ci", "twotone_full"])
def test_pae_counts_every_source_at_its_own_terminal(deck):
    path = ROOT / "build" / "benches" / f"{deck}.spice"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run make first")
    check_bookkeeping(path.read_text())


@pytest.mark.parametrize("old, new, message", [
    ("-v(vcc_feed)*i(vcc)", "-v(vcc)*i(vcc)", "not a terminal of the source vcc"),
    ("- v(iref_feed)*i(viref)", "", "no supply_w term for the feed from iref_feed"),
    ("- v(iref_feed)*i(viref)", "- v(iref_feed)*i(viref)*2", "is not '- v(node)*i(source)'"),
    ("*i(vcc)", "*i(vdd)", "no source vdd"),
    ("let supply_w", "let supply", "supply_w 0 times"),
])
def test_bookkeeping_check_fails_on_a_bad_deck(old, new, message):
    deck = (ROOT / "build" / "benches" / "compression.spice").read_text()
    assert deck.count(old) >= 1
    with pytest.raises(ValueError, match=re.escape(message)):
        check_bookkeeping(deck.replace(old, new, 1))


# --------------------------------------------------------------------------
# Benches on a behavioural stand-in driver
# --------------------------------------------------------------------------

STANDIN = CASES / "standin_driver.spice"
GAIN    = 2 * 10 ** 0.75          # 15 dB of power gain into 50 ohm

# The benches sample 20 points a period, on which the harmonics of a memoryless stage
# fold onto the fundamental, so the hand figures take the same samples.
THETA   = np.arange(20) * 2 * np.pi / 20


def standin(**values):
    parameters = {"gain": GAIN, "soft": 0, "knee": 0.2, "ceiling": 2.0, "draw": 0, "core_v": 4.0}
    for cell in range(1, 7):
        parameters.update({f"level_x{cell}": 0.6, f"swing_x{cell}": 0})
    parameters.update(values)
    return "\n".join([*(f".param {name}={value!r}" for name, value in parameters.items()), STANDIN.read_text()])


def standin_levels(deck):
    """Drive levels of a bench, read from the schedule it wrote, and the stand-in's output at each."""
    return [float(line.split()[0]) for line in deck.read_text().splitlines() if line.strip()]


def fundamental_dbm(shape, pin_dbm):
    """Output power of the stand-in at the fundamental into 50 ohm, from 20 samples a period."""
    vin = np.sqrt(100 * 1e-3 * 10 ** (pin_dbm / 10))
    amplitude = 2 * np.mean(shape(vin * np.sin(THETA)) * np.sin(THETA)) / 2
    return 10 * np.log10(amplitude ** 2 / 100 / 1e-3)


def tanh_shape(ceiling=2.0):
    return lambda x: ceiling * np.tanh(GAIN * x / ceiling)


def soft_shape(knee=0.2):
    return lambda x: GAIN * x / (1 + (x / knee) ** 2) ** 0.25


@pytest.mark.parametrize("levels, core_v, swing, expected", [
    ((0.6, 0.7, 0.8, 0.9, 1.0, 1.3), 1.5, 0.0, (1.3, 0.9)),
    ((1.3, 1.0, 0.9, 0.8, 0.7, 0.6), 4.0, 0.0, (1.3, 3.4)),
    ((0.6, 0.6, 0.6, 0.6, 0.6, 0.6), 1.0, 0.9, (1.5, 1.3)),
])
def test_devices_picks_the_highest_vce(tmp_path, levels, core_v, swing, expected):
    """Q1 highest at either end of the row, Q2 highest at either end, and an instantaneous peak on x4."""
    values = {f"level_x{cell}": level for cell, level in enumerate(levels, start=1)}
    printed = run_deck(tmp_path, "devices", standin(core_v=core_v, swing_x4=swing, **values))

    for cell, level in enumerate(levels, start=1):
        extra = swing if cell == 4 else 0
        assert printed[f"vce_q1_x{cell}_v"] == pytest.approx(level + extra, abs=0.01)
        assert printed[f"vce_q2_x{cell}_v"] == pytest.approx(core_v - level + extra, abs=0.01)
    q1, q2 = expected
    assert printed["q1_vce_peak_v"] == pytest.approx(q1, abs=0.01)
    assert printed["q2_vce_peak_v"] == pytest.approx(q2, abs=0.01)
    assert printed["vce_peak_v"] == pytest.approx(max(q1, q2), abs=0.01)


def test_devices_without_a_probed_cell_fails(tmp_path):
    """A driver that lacks the sixth cell leaves v(xdut.x6.c1) undefined, which must fail the run."""
    driver = standin().replace("x6 gnd standin_cell level={level_x6} swing={swing_x6}\n", "")
    assert driver != standin()
    with pytest.raises(pytest.fail.Exception, match=r"(?s)ngspice failed.*x6"):
        run_deck(tmp_path, "devices", driver)


def test_pae_still_rising_withholds_only_the_peak(tmp_path):
    """
    A stand-in whose gain falls 0.5 dB per dB past its knee gains PAE up to the last level.
    The efficiency bench must withhold pae_peak_pct and still print psat_dbm, and the
    compression bench must still print op1db_dbm on the same stand-in.
    """
    driver = standin(soft=1)
    efficiency_folder, compression_folder = tmp_path / "efficiency", tmp_path / "compression"
    efficiency_folder.mkdir(), compression_folder.mkdir()

    printed = run_deck(efficiency_folder, "efficiency", driver)
    pins = standin_levels(efficiency_folder / "efficiency.sched")
    assert "pae_peak_pct" not in printed
    assert printed["psat_dbm"] == pytest.approx(fundamental_dbm(soft_shape(), pins[-1]), abs=0.05)

    printed = run_deck(compression_folder, "compression", driver)
    pins = standin_levels(compression_folder / "compression.sched")
    gains = [fundamental_dbm(soft_shape(), pin) - pin for pin in pins]
    drops = [gains[0] - gain for gain in gains]
    above = next(index for index, drop in enumerate(drops) if drop >= 1)
    fraction = (1 - drops[above - 1]) / (drops[above] - drops[above - 1])
    outputs = [gain + pin for gain, pin in zip(gains, pins)]
    assert printed["op1db_dbm"] == pytest.approx(outputs[above - 1] + fraction * (outputs[above] - outputs[above - 1]),
                                                 abs=0.05)


def test_pae_peak_and_sag_by_hand(tmp_path):
    """
    A tanh stand-in that draws 40 mA plus 0.18 A/V^2 times v(rf_in)^2 from vcc peaks in PAE
    inside the sweep. PAE counts 3.5 V at the source's terminal and the 100 uA of iref
    at v(iref_feed), and the sag is that current's rise through the 0.1 ohm of the
    bond wire.
    """
    printed = run_deck(tmp_path, "efficiency", standin(draw=0.18))
    pins = standin_levels(tmp_path / "efficiency.sched")
    iref_v = float(np.mean(spectrum.read_waveforms(tmp_path / "efficiency.wave").column("v(iref_feed)")))

    values = []
    for pin in pins:
        available = 1e-3 * 10 ** (pin / 10)
        current = 0.04 + 0.18 * 100 * available / 2
        pdc = 3.5 * current + iref_v * 100e-6
        values.append(100 * (1e-3 * 10 ** (fundamental_dbm(tanh_shape(), pin) / 10) - available) / pdc)
    peak = values.index(max(values))
    assert 0 < peak < len(pins) - 1
    assert printed["pae_peak_pct"] == pytest.approx(values[peak], rel=0.01)
    assert printed["pin_pae_peak_dbm"] == pytest.approx(pins[peak], abs=1e-6)

    rise = 0.18 * 100 * 1e-3 * (10 ** (pins[-1] / 10) - 10 ** (pins[0] / 10)) / 2
    assert printed["vcc_sag_mv"] == pytest.approx(1000 * 0.1 * rise, rel=0.05)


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
    assert "xdut rf_in rf_out vcc iref GND driver" in deck
    assert not any("CACE" in line for line in deck)
