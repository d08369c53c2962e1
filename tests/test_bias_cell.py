# ==========================================================================
# test_bias_cell.py   bias cell netlist reading, widths and drawn GDS
# ==========================================================================

import math
from pathlib import Path

import klayout.db as db
import pytest

from murpacells.layout import bias_cell
from murpacells.layout.bias_cell import BiasError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bias_cell"
GDS = ROOT / "build" / "gds" / "driver_bias.gds"
NETLIST = ROOT / "build" / "netlists" / "driver_bias.spice"


def reference():
    return (CASES / "bias.spice").read_text()


def replaced(old, new):
    text = reference()
    assert old in text
    return text.replace(old, new)


# --------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------

def test_reference_reads_every_device():
    devices = bias_cell.read_bias(reference())

    assert len(devices) == 26
    assert devices["Mp2"].params == {"w": pytest.approx(40e-6), "l": pytest.approx(1e-6), "ng": 4, "m": 13}
    assert devices["Qs1"].nodes == {"c": "vcas", "b": "s", "e": "gnd", "sub": "gnd"}
    assert devices["Cx"].nodes == {"top": "xc", "bot": "gnd"}


def test_reference_fills_the_floorplan():
    rows = bias_cell.floorplan(bias_cell.read_bias(reference()))
    placed = [name for _, items in rows for _, names, _ in items for name in names]

    assert len(placed) == 25
    assert [names for kind, names, _ in rows[2][1] if kind == "pair"] == [
        ("Qr1", "Rr1"), ("Qr2", "Rr2"), ("Qr3", "Rr3"), ("Qr4", "Rr4")]


def test_continuation_line_is_joined():
    devices = bias_cell.read_bias(replaced("XQf2 vcc x vb gnd npn13G2 Nx=4", "XQf2 vcc x vb gnd npn13G2\n+ Nx=4"))
    assert devices["Qf2"].params["Nx"] == 4


@pytest.mark.parametrize("line, message", [
    ("XQf2 vcc x vb gnd npn13G2 Nx=4", "the schematic has no XQf2, which the floorplan places"),
    ("XCx xc gnd cap_cmim w=20e-6 l=20e-6 m=1", "the schematic has no XCx"),
    ("XMp1 nd1 nd1 vcc vcc sg13_hv_pmos w=40u l=1u ng=4 m=2", "the schematic has no XMp1"),
    ("XQs1 vcas s gnd gnd npn13G2 Nx=10\nXQs2 vcas s gnd gnd npn13G2 Nx=10", "the schematic has no Qs1"),
])
def test_missing_device_fails(line, message):
    with pytest.raises(BiasError, match=message):
        bias_cell.floorplan(bias_cell.read_bias(replaced(line + "\n", "")))


def test_mos_pair_on_two_gates_fails():
    text = replaced("XMp2 x nd1 vcc", "XMp2 x x vcc")
    with pytest.raises(BiasError, match="Mp1 and Mp2 share a gate bar"):
        bias_cell.floorplan(bias_cell.read_bias(text))


def test_unplaced_device_fails():
    text = replaced(".ends", "XQz vcc x vb gnd npn13G2 Nx=1\n.ends")
    with pytest.raises(BiasError, match="the floorplan has no place for XQz"):
        bias_cell.floorplan(bias_cell.read_bias(text))


def test_replica_without_its_resistor_fails():
    text = replaced("XRr3 vloc br3 gnd rppd w=1e-6 l=20e-6 m=1 b=0\n", "")
    with pytest.raises(BiasError, match="Qr and Rr do not pair up"):
        bias_cell.floorplan(bias_cell.read_bias(text))


@pytest.mark.parametrize("old, new, message", [
    ("l=34e-6", "l=3x4e-6", "XRf1 l: value '3x4e-6' is not a number"),
    ("XQk nd1 vtap nk gnd npn13G2", "XQk nd1 vtap nk npn13G2", "XQk: npn13G2 takes 4 nodes, the line has 3"),
    ("w=40u l=1u ng=4 m=2", "w=40u l=1u m=2", "XMp1: sg13_hv_pmos has no ng"),
    ("npn13G2 Nx=10", "npn13G2V Nx=10", "model 'npn13G2V' is not one that the bias cell draws"),
    ("XRx x xc gnd rppd w=10e-6 l=0.5e-6 m=1", "XRx x xc gnd rppd w=10e-6 l=0.5e-6 m=2", "only m = 1 is drawn"),
    ("XR2 s gnd gnd rhigh w=1e-6 l=4e-6 m=1 b=0", "XR2 s gnd gnd rhigh w=1e-6 l=4e-6 m=1 b=1", "only b = 0"),
    ("ng=2 m=4", "ng=2 m=4.5", "m = 4.5 is not a whole number"),
    ("XRfeed vcc vcas", "Rfeed vcc vcas", "only kit devices"),
    ("XQrc x vcas cr gnd npn13G2 Nx=4", "XQrc x vcas cr gnd npn13G2 Nx=4\nXQrc x vcas cr gnd npn13G2 Nx=4",
     "XQrc is placed twice"),
])
def test_garbled_line_fails(old, new, message):
    with pytest.raises(BiasError, match=message):
        bias_cell.read_bias(replaced(old, new))


@pytest.mark.parametrize("old, new, message", [
    (".subckt bias vcc iref vb vcas gnd", ".subckt bias vcc iref vb gnd", "has ports vcc iref vb gnd"),
    (".subckt bias ", ".subckt biasx ", "the netlist holds no .subckt bias"),
    (".ends", "", ".subckt bias has no .ends"),
])
def test_garbled_subcircuit_fails(old, new, message):
    with pytest.raises(BiasError, match=message):
        bias_cell.read_bias(replaced(old, new))


def test_empty_netlist_fails():
    with pytest.raises(BiasError, match="no .subckt bias"):
        bias_cell.read_bias("")


def test_schematic_renames_and_keeps_the_lines():
    text = bias_cell.schematic(reference())
    lines = text.splitlines()
    source = [line for line in reference().splitlines()[2:-1] if not line.startswith("*")]

    assert lines[1] == ".subckt driver_bias vcc iref vb vcas gnd"
    assert lines[2:-1] == source
    assert lines[-1] == ".ends"


# --------------------------------------------------------------------------
# Currents, widths and the MOS order
# --------------------------------------------------------------------------

def test_width_just_inside_and_past_the_density():
    assert bias_cell.width_for(2 * 0.29) == 0.29
    assert bias_cell.width_for(2 * 0.29 + 0.01) == 0.295
    assert bias_cell.width_for(7.0) == 3.5
    assert bias_cell.width_for(7.0, density=bias_cell.J_METAL1) == 7.0


@pytest.mark.parametrize("current", [-1.0, float("nan"), None])
def test_width_of_a_bad_current_fails(current):
    with pytest.raises((BiasError, TypeError)):
        bias_cell.width_for(current)


def test_cuts_just_inside_and_past():
    assert bias_cell.cuts(0.29, 0.29) == 1
    assert bias_cell.cuts(0.28, 0.29) == 0
    assert bias_cell.cuts(0.77, 0.29) == 2
    assert bias_cell.cuts(0.76, 0.29) == 1


def test_cut_width_just_inside_and_past():
    assert bias_cell.cut_width(0.4, 0.29) == 0.29
    assert bias_cell.cut_width(0.41, 0.29) == 0.77
    assert bias_cell.cut_width(0.8, 0.29) == 0.77


def test_columns_just_inside_and_past():
    assert bias_cell.columns(1.9, 0.8, 0.3) == 2
    assert bias_cell.columns(1.89, 0.8, 0.3) == 1


@pytest.mark.parametrize("nodes", [("vcas", "vtap"), ("vtap", "vcas")])
def test_resistor_current_takes_the_lesser_end_in_either_order(nodes):
    line = f"XR1a {nodes[0]} {nodes[1]} gnd rppd w=1e-6 l=11e-6 m=1 b=0"
    device = bias_cell.read_device(line, line)
    assert bias_cell.terminal_current(device, "a") == bias_cell.NET_MA["vtap"]


@pytest.mark.parametrize("nodes", [("vcc", "vb"), ("vb", "vcc")])
def test_npn_current_takes_the_lesser_net_in_either_order(nodes):
    line = f"XQf2 {nodes[0]} x {nodes[1]} gnd npn13G2 Nx=4"
    device = bias_cell.read_device(line, line)
    assert bias_cell.terminal_current(device, "c") == bias_cell.NET_MA["vb"]


def test_npn_current_is_bounded_by_its_emitters():
    line = "XQr1 cr br1 gnd gnd npn13G2 Nx=1"
    device = bias_cell.read_device(line, line)
    assert bias_cell.terminal_current(device, "c") == pytest.approx(0.9)
    assert bias_cell.terminal_current(device, "b") == pytest.approx(0.9 / bias_cell.BETA_MIN)


@pytest.mark.parametrize("counts", [(2, 13), (13, 2)])
def test_least_used_device_sits_in_the_middle_in_either_order(counts):
    text = replaced("nd1 vcc vcc sg13_hv_pmos w=40u l=1u ng=4 m=2", f"nd1 vcc vcc sg13_hv_pmos w=40u l=1u ng=4 m={counts[0]}")
    text = text.replace("XMp2 x nd1 vcc vcc sg13_hv_pmos w=40u l=1u ng=4 m=13",
                        f"XMp2 x nd1 vcc vcc sg13_hv_pmos w=40u l=1u ng=4 m={counts[1]}")
    devices = bias_cell.read_bias(text)
    units = bias_cell.mos_units(devices, ("Mp1", "Mp2"))
    names = [name for name, _ in units]
    centre = "Mp1" if counts[0] < counts[1] else "Mp2"

    assert len(units) == 15
    assert names[6:9].count(centre) == 2
    assert names[:6] == names[9:]


def test_tap_reach_just_inside_and_past_the_latchup_rule():
    assert bias_cell.tap_reach(("Mn1", "Mn2"), 2.0, 21.0) == pytest.approx(20.0)
    with pytest.raises(BiasError, match="Mn1 and Mn2: the Activ reaches 20.005 um"):
        bias_cell.tap_reach(("Mn1", "Mn2"), 2.0, 21.005)


@pytest.mark.parametrize("top", [float("nan"), None])
def test_tap_reach_of_a_garbled_extent_fails(top):
    with pytest.raises((BiasError, TypeError)):
        bias_cell.tap_reach(("Mn1",), 0.0, top)


@pytest.mark.parametrize("sources", [("gnd", "nk"), ("nk", "gnd")])
def test_substrate_tap_takes_the_grounded_source_in_either_order(sources):
    text = replaced("XMn1 iref iref gnd gnd", f"XMn1 iref iref {sources[0]} gnd")
    text = text.replace("XMn2 nk iref gnd gnd", f"XMn2 nk iref {sources[1]} gnd")
    devices = bias_cell.read_bias(text)
    assert bias_cell.substrate_sources(devices, ("Mn1", "Mn2")) == ["Mn1" if sources[0] == "gnd" else "Mn2"]


def test_substrate_tap_with_no_grounded_source_fails():
    text = replaced("XMn1 iref iref gnd gnd", "XMn1 iref iref nk gnd")
    text = text.replace("XMn2 nk iref gnd gnd", "XMn2 nk iref nk gnd")
    with pytest.raises(BiasError, match="no source is on gnd"):
        bias_cell.substrate_sources(bias_cell.read_bias(text), ("Mn1", "Mn2"))


# --------------------------------------------------------------------------
# Drawn cell
# --------------------------------------------------------------------------

def beyond_taps(layout, cell):
    """Parts of N+ and P+ Activ farther than LATCHUP from a tap of their own kind.

    N+ Activ outside NWell against p+ substrate taps, P+ Activ in NWell
    against n+ well taps. Each tap grows by a 64-gon inscribed in a circle
    of LATCHUP, exact along the axes and at most 0.12 % short between them.
    """
    grab = lambda number, datatype=0: db.Region(cell.begin_shapes_rec(layout.layer(number, datatype)))
    activ, psd, nsd_block, nwell = grab(1), grab(14), grab(7), grab(31)
    outside = db.Region(cell.bbox().enlarged(db.Vector(1000, 1000))) - nwell - grab(46, 21)
    n_plus, p_plus = activ - psd - nsd_block, activ & psd
    radius = bias_cell.LATCHUP / layout.dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(math.pi * k / 32)), round(radius * math.sin(math.pi * k / 32)))
                         for k in range(64)])
    grown = lambda taps: taps.merged().minkowski_sum(circle)
    far = (n_plus & outside) - grown(p_plus & outside)
    far += (p_plus & nwell) - grown(n_plus & nwell)
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in far.merged().each()]


def synthetic(reach):
    """An N+ Activ 1 x 5 um and a p+ tap 1 um wide, reach um east of the Activ's west edge."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    box = lambda number, *corners: cell.shapes(layout.layer(number, 0)).insert(db.DBox(*corners))
    box(1, 0, 0, 1, 5)
    box(1, reach, 0, reach + 1, 5)
    box(14, reach - 0.2, -0.2, reach + 1.2, 5.2)
    return layout, cell


def test_tap_reach_helper_just_inside_and_past():
    assert beyond_taps(*synthetic(19.99)) == []
    assert len(beyond_taps(*synthetic(20.01))) == 1


def test_tap_reach_helper_holds_a_corner_to_the_circle():
    """A 1 um N+ square whose far corner is 20.1 um from a tap's corner, 14.21 um along each axis."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    box = lambda number, *corners: cell.shapes(layout.layer(number, 0)).insert(db.DBox(*corners))
    box(1, 0, 0, 1, 1)
    box(1, 14.213, 14.213, 15.213, 15.213)
    box(14, 14.013, 14.013, 15.413, 15.413)
    assert len(beyond_taps(layout, cell)) == 1


def test_drawn_activ_lies_within_the_latchup_reach_of_a_tap():
    layout, tops = drawn()
    assert beyond_taps(layout, tops[0]) == []
    for name in ("nmos", "pmosHV"):
        assert any(cell.name.startswith(name) for cell in layout.each_cell()), f"the bias cell draws no {name}"


def drawn():
    if not GDS.is_file():
        pytest.fail(f"{GDS} is missing: draw driver_bias first")
    layout = db.Layout()
    layout.read(str(GDS))
    return layout, layout.top_cells()


def test_drawn_cell_has_its_ports_on_metal5():
    layout, tops = drawn()
    assert [cell.name for cell in tops] == ["driver_bias"]
    texts = {}
    for shape in tops[0].shapes(layout.layer(67, 25)).each():
        if shape.is_text():
            texts[shape.text.string] = shape.dtext
    assert sorted(texts) == sorted(bias_cell.PORTS)

    box = tops[0].dbbox()
    assert texts["vb"].y > box.center().y and texts["vcas"].y > box.center().y
    assert all(texts[port].y < box.center().y for port in ("vcc", "iref", "gnd"))


def test_drawn_cell_has_no_topmetal2():
    layout, tops = drawn()
    assert tops[0].begin_shapes_rec(layout.layer(134, 0)).at_end()


def test_standalone_schematic_matches_driver_netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: draw driver_bias first")
    driver = (ROOT / "build" / "netlists" / "driver.spice").read_text()
    assert NETLIST.read_text() == bias_cell.schematic(driver)
