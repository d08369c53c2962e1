# ==========================================================================
# test_hand_checks.py   bench figures against hand calculations
# ==========================================================================

import math
import re
from pathlib import Path

import pytest

from murpacells import spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "build" / "benches" / "hbt_cell.spice"
CELLS = [ROOT / "build" / "netlists" / f"hbt_cell_{size}.spice" for size in "sml"]

TYPICAL = [".lib cornerHBT.lib hbt_typ", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
           ".param vdd=3.5", ".temp 27"]


def run_bench(folder, extra=()):
    """The signoff deck with typical models and the schematics, run once in ngspice."""
    for path in [DECK, *CELLS]:
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run make first")

    body = DECK.read_text().splitlines()[1:]
    body[body.index(".endc"):body.index(".endc")] = list(extra)
    deck = ["* hbt_cell hand check", *TYPICAL, *(f".include {path}" for path in CELLS), *body]
    try:
        output = spice.run("\n".join(deck) + "\n", folder)
    except spice.SpiceError as error:
        pytest.fail(str(error))
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", output):
        parts = [float(part) for part in value.split(",")]
        figures[name] = complex(*parts) if len(parts) == 2 else parts[0]
    return figures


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
    figures = run_bench(tmp_path, ["print s_5_5 s_5_6 s_6_5 s_6_6"])
    s11, s12, s21, s22 = (figures[name] for name in ("s_5_5", "s_5_6", "s_6_5", "s_6_6"))
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    assert figures["k_l"] == pytest.approx(k, rel=1e-3)
    assert figures["s21_l_db"] == pytest.approx(20 * math.log10(abs(s21)), abs=1e-3)
