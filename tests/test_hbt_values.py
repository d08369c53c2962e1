# ==========================================================================
# test_hbt_values.py   element values of the unit cell in the kit models
# ==========================================================================

import re

import pytest

from murpacells import spice
from murpacells.layout import hbt_params

RB2_MAX = 50.0


def resistance(folder, corner, width, length):
    deck = "\n".join([
        "* rppd resistance",
        f".lib cornerRES.lib res_{corner}",
        f"XR a 0 0 rppd w={width}e-6 l={length}e-6 b=0 m=1",
        "I1 0 a 1m",
        ".control", "op", "print v(a)*1000", ".endc", ".end", ""])
    try:
        output = spice.run(deck, folder, timeout=120)
    except spice.SpiceError as error:
        pytest.fail(str(error))
    match = re.search(r"v\(a\)\*1000 = (\S+)", output)
    if not match:
        pytest.fail(f"no resistance in the ngspice output:\n{output[-1500:]}")
    return float(match[1])


@pytest.mark.parametrize("corner", ["typ", "wcs", "bcs"])
@pytest.mark.parametrize("nx", sorted(hbt_params.SIZES.values()))
def test_cascode_feed_is_at_most_50_ohm(tmp_path, corner, nx):
    values = hbt_params.unit_cell(nx)
    ohms = resistance(tmp_path, corner, values["rb2_w"], values["rb2_l"])
    assert 10.0 < ohms <= RB2_MAX
