# ==========================================================================
# test_hand_checks.py   bench figures against hand calculations
# ==========================================================================

import math
import re
from pathlib import Path

import numpy as np
import pytest

from murpacells import spice
from murpacells.layout import bypass_params
from common import kit_term

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "build" / "benches" / "hbt_cell.spice"

TYPICAL = [".lib cornerHBT.lib hbt_typ", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
           ".param vdd=3.5", ".temp 27"]


def run_bench(folder, bench="hbt_cell", cells=None, extra=(), edit=None):
    """A signoff deck with typical models and the schematics, run once in ngspice."""
    deck_path = ROOT / "build" / "benches" / f"{bench}.spice"
    cells = cells or [f"{bench}_{size}" for size in "sml"]
    paths = [ROOT / "build" / "netlists" / f"{cell}.spice" for cell in cells]
    for path in [deck_path, *paths]:
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run make first")

    netlists = "\n".join(path.read_text() for path in paths)
    if edit:
        netlists = edit(netlists)
    body = deck_path.read_text().splitlines()[1:]
    body[body.index(".endc"):body.index(".endc")] = list(extra)
    deck = [f"* {bench} hand check", *TYPICAL, netlists, *body]
    try:
        return spice.figures(spice.run("\n".join(deck) + "\n", folder))
    except spice.SpiceError as error:
        pytest.fail(str(error))


def reference_current(size):
    match = re.search(rf"(?m)^Iref_{size}\s+\S+\s+\S+\s+([\d.]+)m\s*$", DECK.read_text())
    if not match:
        pytest.fail(f"no reference current for size {size} in the deck")
    return float(match[1])


def test_quiescent_current_against_mirror_ratio(tmp_path):
    """
    The replica has the same emitter count as Q1, so to first order the cell
    mirrors the reference current 1:1. The base current's drop across Rs
    takes some off and the hotter Q1 gives some back; 15 % covers both and
    still catches a factor of two or a lost mirror.
    """
    figures = run_bench(tmp_path)
    for size in "sml":
        hand = reference_current(size)
        assert figures[f"iq_{size}_ma"] == pytest.approx(hand, rel=0.15), size


def test_stability_factor_against_numpy(tmp_path):
    """Rollett's K of the large cell, recomputed from the complex S-parameters."""
    figures = run_bench(tmp_path, extra=["print s_5_5 s_5_6 s_6_5 s_6_6"])
    s11, s12, s21, s22 = (figures[name] for name in ("s_5_5", "s_5_6", "s_6_5", "s_6_6"))
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    assert figures["k_l"] == pytest.approx(k, rel=1e-3)
    assert figures["s21_l_db"] == pytest.approx(20 * math.log10(abs(s21)), abs=1e-3)


# --------------------------------------------------------------------------
# Bypass primitives against the kit's model terms
# --------------------------------------------------------------------------

def capacitance(units):
    """cap_cmim of CMIM_SIDE squared: area term of cap_typ and perimeter term of cmim_core."""
    area = kit_term("cornerCAP.lib", r"(?m)^\.param\s+cap_carea\s*=\s*([\d.eE+-]+)\s*$", "cap_typ")
    perimeter = kit_term("capacitors_mod.lib", r"(?i)\.model\s+cmim_core\s+C\s*\(.*CJSW=([\d.eE+-]+)")
    side = bypass_params.CMIM_SIDE
    return units ** 2 * (area * side * side + perimeter * 4 * side)


def series_resistance():
    """The ohmic term in series with each cap_cmim."""
    return kit_term("capacitors_mod.lib", r"(?ms)\.subckt cap_cmim .*?^R1\s+PLUS\s+1\s+r=([\d.]+)m") * 1e-3


def resistance(segments):
    """rppd of RPPD_W by RPPD_L: sheet term of res_typ and two heads of rzspec / w."""
    sheet = kit_term("cornerRES.lib", r"(?m)^\s*\.param\s+rsh_rppd\s*=\s*([\d.]+)\s*$", "res_typ")
    head = kit_term("resistors_mod.lib", r"(?ms)\.subckt rppd .*?\+rzspec=([\d.eE+-]+)") * 1e6
    return segments * (sheet * bypass_params.RPPD_L / bypass_params.RPPD_W + 2 * head / bypass_params.RPPD_W)


def test_capacitance_against_area_and_perimeter_terms(tmp_path):
    """0.9415 pF a unit: 937.5 fF of area and 4 fF of perimeter."""
    figures = run_bench(tmp_path, "cmim_array")
    for size, units in bypass_params.SIZES.items():
        assert figures[f"c_{size}_pf"] * 1e-12 == pytest.approx(capacitance(units), rel=0.005), size


def test_q_against_the_series_resistance(tmp_path):
    """Parallel units keep one unit's RC, so every size has the same Q on the schematic."""
    figures = run_bench(tmp_path, "cmim_array")
    for size, units in bypass_params.SIZES.items():
        hand = 1 / (2 * math.pi * 28e9 * series_resistance() / units ** 2 * capacitance(units))
        assert figures[f"q_{size}"] == pytest.approx(hand, rel=0.01), size


def test_resistance_against_sheet_and_head_terms(tmp_path):
    """10.0 ohm a segment: 6.5 ohm of sheet and 1.75 ohm at each head."""
    figures = run_bench(tmp_path, "rppd_array")
    for size, segments in bypass_params.SIZES.items():
        assert figures[f"r_{size}_ohm"] == pytest.approx(resistance(segments), rel=0.01), size


# --------------------------------------------------------------------------
# Damped bypass on the bond-wire feed, against a lumped hand model
# --------------------------------------------------------------------------

FREQUENCIES = np.logspace(8, 11, 301)


def node_impedance(frequency, resistor, units):
    """The bypass in parallel with the bond wire, the decoupling capacitor and the damped feed."""
    omega = 2j * np.pi * frequency
    feed = 1 / (1 / 10 + 1 / (omega * 1e-6))
    decoupling = 0.05 + omega * 0.3e-9 + 1 / (omega * 100e-12)
    board = 1 / (1 / feed + 1 / decoupling)
    wire = board + 0.1 + omega * 1e-9
    bypass = resistor + series_resistance() / units ** 2 + 1 / (omega * capacitance(units))
    return np.abs(1 / (1 / wire + 1 / bypass))


def short_the_resistors(netlists):
    return re.sub(r"(?m)^XR(\d+) (\S+) (\S+) gnd rppd .*$", r"RS\1 \2 \3 1m", netlists)


@pytest.mark.parametrize("damped", [True, False])
def test_node_impedance_against_the_hand_model(tmp_path, damped):
    """
    With its resistor the node peaks about 10 % above R. Shorted, each size
    peaks above 200 ohm, so the figure tells a damped bypass from a bare one.
    """
    cells = [f"damped_bypass_{size}" for size in bypass_params.BYPASS]
    figures = run_bench(tmp_path, "damped_bypass", cells, edit=None if damped else short_the_resistors)
    for size, values in bypass_params.BYPASS.items():
        resistor = resistance(values["segments"]) if damped else 1e-3 * values["segments"]
        curve = node_impedance(FREQUENCIES, resistor, values["units"])
        assert figures[f"zpk_{size}_ohm"] == pytest.approx(curve.max(), rel=0.03), size
        assert figures[f"z28_{size}_ohm"] == pytest.approx(node_impedance(28e9, resistor, values["units"]), rel=0.03), size
        if damped:
            assert curve.max() < 1.25 * resistor, size
        else:
            assert curve.max() > 200, size


# --------------------------------------------------------------------------
# Spread between the cells of an array, against numpy
# --------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["X0", "X1"])
def test_spread_against_numpy(tmp_path, cell):
    """
    A 5 ohm feed in front of one cell of cell_array_s, either one, gives a
    spread that the bench and numpy, from the same two node voltages, agree on.
    """
    unit = "hbt_cell_l_cell_array_s"

    def feed(netlists):
        line = f"{cell} in out vcas gnd {unit}"
        if line not in netlists:
            pytest.fail(f"no line '{line}' in cell_array_s")
        return netlists.replace(line, f"{cell} far out vcas gnd {unit}\nRfar in far 5")

    cells = [f"cell_array_{size}" for size in "sml"]
    extra = ["let first = v(xs.x0.c1)", "let second = v(xs.x1.c1)", "print first second"]
    figures = run_bench(tmp_path, "cell_array", cells, extra=extra, edit=feed)
    ratio = figures["second"] / figures["first"]
    amplitude = abs(20 * math.log10(abs(ratio)))
    phase = abs(math.degrees(np.angle(ratio)))
    assert amplitude > 0.05 and phase > 0.5
    assert figures["amp_spread_s_db"] == pytest.approx(amplitude, rel=1e-3)
    assert figures["ph_spread_s_deg"] == pytest.approx(phase, rel=1e-3)
