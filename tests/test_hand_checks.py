# ==========================================================================
# test_hand_checks.py   bench figures against hand calculations
# ==========================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from murpacells import kit

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "build" / "benches" / "hbt_cell.spice"
CELLS = [ROOT / "build" / "netlists" / f"hbt_cell_{size}.spice" for size in "sml"]

TYPICAL = [".lib cornerHBT.lib hbt_typ", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
           ".param vdd=3.5", ".temp 27"]


def run_bench(folder):
    """The signoff deck with typical models and the schematics, run once in ngspice."""
    for path in [DECK, *CELLS]:
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run make first")

    body = DECK.read_text().splitlines()[1:]
    deck = ["* hbt_cell hand check", *TYPICAL, *(f".include {path}" for path in CELLS), *body]
    (folder / "bench.spice").write_text("\n".join(deck) + "\n")
    shutil.copy(kit.root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")

    done = subprocess.run(["ngspice", "-b", "bench.spice"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK=kit.KIT), timeout=300)
    if done.returncode != 0 or "rror" in done.stdout + done.stderr:
        pytest.fail(f"ngspice failed:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", done.stdout)}


def reference_current(size):
    match = re.search(rf"(?m)^Iref_{size}\s+\S+\s+\S+\s+([\d.]+)m\s*$", DECK.read_text())
    if not match:
        pytest.fail(f"no reference current for size {size} in the deck")
    return float(match[1])


def test_quiescent_current_against_mirror_ratio(tmp_path):
    """
    The replica has the same emitter count as Q1, so to first order the cell
    mirrors the reference current 1:1. The base current across Rs (about 7 mV)
    takes some off and the hotter Q1 gives some back; 15 % covers both and
    still catches a factor of two or a lost mirror.
    """
    figures = run_bench(tmp_path)
    for size in "sml":
        hand = reference_current(size)
        assert figures[f"iq_{size}_ma"] == pytest.approx(hand, rel=0.15), size
