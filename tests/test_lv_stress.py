# ==========================================================================
# test_lv_stress.py   tests of the generated sg13_lv stress probes
# ==========================================================================

import re
from itertools import combinations
from pathlib import Path

import pytest

from murpacells import benches, spice

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"

MOS_LIB   = ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"
TOLERANCE = 1e-3            # V
LV_LIMIT  = 1.65            # V

# the hierarchy case as ngspice flattens it under xdut
HIERARCHY = [
    ("xdut.xbias.xm1",       "sg13_lv_nmos", ("xdut.tap", "rf_in", "xdut.xbias.src", "0")),
    ("xdut.xbias.xleg1.xm1", "sg13_lv_pmos", ("xdut.tap", "xdut.xbias.xleg1.gate", "vcc", "vcc")),
    ("xdut.xbias.xleg2.xm1", "sg13_lv_pmos", ("rf_in", "xdut.xbias.xleg2.gate", "vcc", "vcc")),
    ("xdut.xsink.xm2",       "sg13_lv_nmos", ("rf_out", "xdut.tap", "0", "0")),
]

# printed figure of each net of the hierarchy case
NET_FIGURES = {
    "xdut.tap": "tap_v", "xdut.xbias.src": "src_v", "xdut.xbias.xleg1.gate": "gate1_v",
    "xdut.xbias.xleg2.gate": "gate2_v", "rf_in": "in_v", "rf_out": "out_v", "vcc": "vcc_v",
}


def read(name):
    return (CASES / name).read_text()


@pytest.fixture(autouse=True)
def one_thread(monkeypatch):
    monkeypatch.setenv("OPENBLAS_NUM_THREADS", "1")


def simulate(folder, bench, lv_netlist, parameters):
    """Converted testbench with the kit's MOS models and the LVS netlist, run once in ngspice."""
    deck = benches.convert(bench, "lv_case", lv_netlist=lv_netlist).splitlines()
    text = [deck[0], MOS_LIB, *(f".param {name}={value}" for name, value in parameters.items()), lv_netlist, *deck[1:]]
    return spice.figures(spice.run("\n".join(text) + "\n", folder))


def count_lv(text, cell):
    """sg13_lv instances under one cell, counted per definition and multiplied up."""
    joined = re.sub(r"\n\+", " ", text)
    bodies = {name.lower(): body for name, body in re.findall(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", joined)}

    def count(name):
        total = 0
        for line in bodies[name].splitlines():
            names = [word.lower() for word in line.split() if "=" not in word]
            if not names or names[0][0] not in "xm":
                continue
            if any(re.fullmatch(r"sg13_lv_[np]mos", word) for word in names[1:]):
                total += 1
            elif names[0][0] == "x" and names[-1] in bodies:
                total += count(names[-1])
        return total

    return count(cell.lower())


# --------------------------------------------------------------------------
# Probe list
# --------------------------------------------------------------------------

def test_hierarchy_probe_list():
    probes = benches.lv_probes(read("lv_bench.spice"), "xdut", read("lv_hierarchy.spice"))

    assert [(probe.name, probe.model, probe.nets) for probe in probes] == HIERARCHY
    assert len(probes) == count_lv(read("lv_hierarchy.spice"), "lv_top") == 4


def test_deck_prints_the_count():
    deck = benches.convert(read("lv_bench.spice"), "lv_case", lv_netlist=read("lv_hierarchy.spice")).splitlines()

    assert "echo lv_devices = 4" in deck
    assert "let lv_pairs[3] = vecmax(abs(v(xdut.tap)))" in deck
    assert not any("*@" in line or "v(0)" in line or "v(gnd)" in line for line in deck)


def test_mos_prefix_and_model_case():
    lv_netlist = read("lv_hierarchy.spice").replace("XM2 b a gnd gnd sg13_lv_nmos", "M2 b a gnd gnd Sg13_Lv_Nmos")
    probes = benches.lv_probes(read("lv_bench.spice"), "xdut", lv_netlist)

    assert (probes[-1].name, probes[-1].model, probes[-1].nets) == ("m.xdut.xsink.m2", "sg13_lv_nmos", ("rf_out", "xdut.tap", "0", "0"))


def test_gnd_port_is_ground():
    bench = read("lv_bench.spice").replace("xdut rf_in rf_out vcc GND lv_top", "xdut rf_in rf_out vcc vneg lv_top")
    probes = {probe.name: probe.nets for probe in benches.lv_probes(bench, "xdut", read("lv_hierarchy.spice"))}

    # lv_bias passes vss on as ground, lv_sink names its port gnd
    assert probes["xdut.xbias.xm1"][3] == "vneg"
    assert probes["xdut.xsink.xm2"][2:] == ("0", "0")


# --------------------------------------------------------------------------
# ngspice runs
# --------------------------------------------------------------------------

@pytest.mark.parametrize("save", [False, True])
def test_hierarchy_in_ngspice(tmp_path, save):
    bench = read("lv_bench.spice")
    if save:
        bench = bench.replace("set num_threads = 1\n", "set num_threads = 1\nsave rf_out\n")
    found = simulate(tmp_path, bench, read("lv_hierarchy.spice"), {"vdd": 1.2})

    volts = {net: found[figure] for net, figure in NET_FIGURES.items()} | {"0": 0.0}
    expected = {name: max(abs(volts[first] - volts[second]) for first, second in combinations(nets, 2))
                for name, _, nets in HIERARCHY}
    assert found["lv_devices"] == 4
    assert found["lv_stress_v"] == pytest.approx(max(expected.values()), abs=TOLERANCE)
    for name, value in expected.items():
        assert found["lv_" + name.replace(".", "_") + "_v"] == pytest.approx(value, abs=TOLERANCE)


# terminals of lv_pair_bench: the NMOS gate sits at vdd/2 = 0.6 V
QUIET = {"nd_op": 0.3, "nd_tran": 0.3, "ns": 0.3, "nb": 0.3, "pd": 0.3, "pg": 0.3, "ps": 0.3, "pb": 0.3}
PMOS_DRAIN_LOW  = {"pd": 0.1, "pg": 0.9, "ps": 1.5, "pb": 1.2}
PMOS_DRAIN_HIGH = {"pd": 1.5, "pg": 0.9, "ps": 0.1, "pb": 1.2}


def pair_case(**terminals):
    return {"vdd": 1.2, **QUIET, **terminals}


@pytest.mark.parametrize("terminals, nmos, pmos", [
    (pair_case(nd_op=1.3, nd_tran=1.3, ns=0.2, nb=0.0), 1.3, 0.0),
    (pair_case(**PMOS_DRAIN_LOW), 0.3, 1.4),
    (pair_case(**PMOS_DRAIN_HIGH), 0.3, 1.4),
])
def test_pair_voltages(tmp_path, terminals, nmos, pmos):
    found = simulate(tmp_path, read("lv_pair_bench.spice"), read("lv_pair.spice"), terminals)

    assert found["lv_devices"] == 2
    assert found["lv_xdut_xm1_v"] == pytest.approx(nmos, abs=TOLERANCE)
    assert found["lv_xdut_xm2_v"] == pytest.approx(pmos, abs=TOLERANCE)
    assert found["lv_stress_v"] == pytest.approx(max(nmos, pmos), abs=TOLERANCE)


@pytest.mark.parametrize("drain, past", [(1.651, True), (1.649, False)])
def test_limit_edges(tmp_path, drain, past):
    terminals = pair_case(nd_op=drain, nd_tran=drain, ns=0.0, nb=0.0)
    found = simulate(tmp_path, read("lv_pair_bench.spice"), read("lv_pair.spice"), terminals)

    assert found["lv_stress_v"] == pytest.approx(drain, abs=TOLERANCE)
    assert (found["lv_stress_v"] > LV_LIMIT) is past


@pytest.mark.parametrize("op, tran", [(1.5, 0.9), (0.9, 1.5)])
def test_maximum_survives_later_plots(tmp_path, op, tran):
    terminals = pair_case(nd_op=op, nd_tran=tran, ns=0.0, nb=0.0)
    found = simulate(tmp_path, read("lv_pair_bench.spice"), read("lv_pair.spice"), terminals)

    assert found["op_nd_v"] == pytest.approx(op, abs=TOLERANCE)
    assert found["tran_nd_v"] == pytest.approx(tran, abs=TOLERANCE)
    assert found["lv_stress_v"] == pytest.approx(max(op, tran), abs=TOLERANCE)


# the op and the tran marker each print their own plot's peak as well
OWN_PEAKS = {"op\n*@ lv_stress xdut\n": "op\n*@ lv_stress xdut lv_stress_op_v\n",
             "10n\n*@ lv_stress xdut\n": "10n\n*@ lv_stress xdut lv_stress_tran_v\n"}


def own_peak_bench():
    bench = read("lv_pair_bench.spice")
    for old, new in OWN_PEAKS.items():
        assert old in bench
        bench = bench.replace(old, new)
    return bench


@pytest.mark.parametrize("op, tran", [(1.5, 0.9), (0.9, 1.5)])
def test_each_plot_prints_its_own_peak(tmp_path, op, tran):
    terminals = pair_case(nd_op=op, nd_tran=tran, ns=0.0, nb=0.0)
    found = simulate(tmp_path, own_peak_bench(), read("lv_pair.spice"), terminals)

    assert found["lv_stress_op_v"] == pytest.approx(op, abs=TOLERANCE)
    assert found["lv_stress_tran_v"] == pytest.approx(tran, abs=TOLERANCE)
    assert found["lv_stress_v"] == pytest.approx(max(op, tran), abs=TOLERANCE)


def test_own_peak_leaves_the_maxima_alone():
    named = benches.convert(own_peak_bench(), "lv_case", lv_netlist=read("lv_pair.spice")).splitlines()
    plain = benches.convert(read("lv_pair_bench.spice"), "lv_case", lv_netlist=read("lv_pair.spice")).splitlines()
    extra = ["let lv_plot = 0", "let lv_pairs[0] = lv_plot", "let lv_plot = vecmax(lv_pairs)"]

    assert "echo lv_stress_op_v = $&lv_plot" in named
    assert "echo lv_stress_tran_v = $&lv_plot" in named
    assert [line for line in named if line not in extra and not line.startswith("echo lv_stress_")] == \
           [line for line in plain if not line.startswith("echo lv_stress_")]


def test_print_with_nothing_probed_fails(tmp_path):
    bench = read("lv_pair_bench.spice").replace("*@ lv_stress xdut\n", "if 0\n*@ lv_stress xdut\nend\n")
    with pytest.raises(spice.SpiceError, match="no plot was probed"):
        simulate(tmp_path, bench, read("lv_pair.spice"), pair_case())


# --------------------------------------------------------------------------
# Conversion errors
# --------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("*@ lv_stress xdut", "*@ lv_stress xnone", "no instance xnone"),
    ("*@ lv_stress xdut", "*@ lv_stress Rload", "not a subcircuit instance"),
    ("*@ lv_stress xdut", "*@ lv_stress", "is not '\\*@ lv_stress INSTANCE'"),
    ("*@ lv_stress xdut", "*@ lv_strain xdut", "is not '\\*@ lv_stress INSTANCE'"),
    ("*@ lv_stress_print\n", "", "no '\\*@ lv_stress_print'"),
    ("op\n", "op\n*@ lv_stress_print\n", "before any lv_stress marker"),
    ("*@ lv_stress_print", "*@ lv_stress xsink\n*@ lv_stress_print", "more than one instance"),
    (".control\n", "*@ lv_stress xdut\n.control\n", "outside the .control block"),
    ("GND lv_top", "GND lv_other", "no .subckt lv_other"),
    ("*@ lv_stress xdut", "*@ lv_stress xdut lv-peak", "'lv-peak' is not a figure name"),
    ("*@ lv_stress xdut", "*@ lv_stress xdut 2nd_v", "'2nd_v' is not a figure name"),
    ("*@ lv_stress xdut", "*@ lv_stress xdut peak_v extra_v", "is not '\\*@ lv_stress INSTANCE'"),
    ("*@ lv_stress xdut", "*@ lv_stress xdut lv_stress_v", "lv_stress_v is printed by lv_stress_print"),
    ("*@ lv_stress xdut", "*@ lv_stress xdut lv_xdut_xsink_xm2_v", "lv_xdut_xsink_xm2_v is printed by lv_stress_print"),
    ("*@ lv_stress xdut", "*@ lv_stress xdut peak_v\n*@ lv_stress xdut peak_v", "line 12: the figure peak_v is printed by line 11 too"),
])
def test_bad_testbench_fails(old, new, message):
    bench = read("lv_bench.spice")
    assert old in bench
    with pytest.raises(benches.BenchError, match=message):
        benches.convert(bench.replace(old, new), "lv_case", lv_netlist=read("lv_hierarchy.spice"))


@pytest.mark.parametrize("old, new, message", [
    ("xleg2 ref supply lv_leg", "xleg2 ref supply lv_nothere", "subcircuit lv_nothere of xleg2 is not defined"),
    ("xsink tap out vss lv_sink", "xsink tap out lv_sink", "connects 2 nets to the 3 ports of lv_sink"),
    ("w=1u l=0.13u ng=1 m=1\nR1 src", "w={1u l=0.13u ng=1 m=1\nR1 src", "cannot read"),
    ("R2 supply tap 20k", "R2 supply tap 20k\n%% stray text", "line 12: cannot read"),
    ("\n.ends\n\n.subckt lv_leg", "\n\n.subckt lv_leg", "inside .subckt lv_bias"),
])
def test_bad_lvs_netlist_fails(old, new, message):
    lv_netlist = read("lv_hierarchy.spice")
    assert old in lv_netlist
    with pytest.raises(benches.BenchError, match=message):
        benches.convert(read("lv_bench.spice"), "lv_case", lv_netlist=lv_netlist.replace(old, new))


def test_garbled_device_line_fails():
    with pytest.raises(benches.BenchError, match="line 14: the sg13_lv_nmos device xm2 has 3 nets"):
        benches.convert(read("lv_bench.spice"), "lv_case", lv_netlist=read("lv_garbled.spice"))


def test_no_lv_device_fails():
    lv_netlist = re.sub(r"(?i)sg13_lv_", "sg13_hv_", read("lv_hierarchy.spice"))
    with pytest.raises(benches.BenchError, match="no sg13_lv device under xdut"):
        benches.convert(read("lv_bench.spice"), "lv_case", lv_netlist=lv_netlist)


def test_marker_without_lvs_netlist_fails():
    with pytest.raises(benches.BenchError, match="needs the LVS netlist"):
        benches.convert(read("lv_bench.spice"), "lv_case")


def test_lvs_netlist_without_marker_fails():
    with pytest.raises(benches.BenchError, match="no '\\*@ lv_stress INSTANCE' marker"):
        benches.convert(read("good.spice"), "small", lv_netlist=read("lv_hierarchy.spice"))


def test_missing_lvs_netlist_fails(tmp_path, capsys):
    output = tmp_path / "lv_case.spice"
    assert benches.main([str(CASES / "absent.sch"), "-o", str(output), "--lv-netlist", str(CASES / "absent.spice")]) != 0
    assert "no such LVS netlist" in capsys.readouterr().err
    assert not output.exists()


# --------------------------------------------------------------------------
# Real powerup testbench
# --------------------------------------------------------------------------

DRIVER = ROOT / "build" / "netlists" / "driver.spice"


def powerup_deck(folder):
    schematic = ROOT / "xschem" / "tb" / "powerup.sch"
    for path in (schematic, DRIVER):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing")

    output = folder / "powerup.spice"
    assert benches.main([str(schematic), "-o", str(output), "--lv-netlist", str(DRIVER)]) == 0
    return output.read_text()


def test_powerup_counts_every_driver_device(tmp_path):
    deck = powerup_deck(tmp_path)

    printed = re.findall(r"(?m)^echo lv_devices = (\d+)$", deck)
    instance = re.search(r"(?m)^(x\S+)\s.*\sdriver\s*$", deck, re.IGNORECASE)
    assert printed, "the powerup deck prints no lv_devices"
    assert instance, "the powerup deck places no driver"
    assert {int(count) for count in printed} == {count_lv(DRIVER.read_text(), "driver")}


def test_powerup_probes_both_ramp_orders(tmp_path):
    deck = powerup_deck(tmp_path).splitlines()
    analyses = [(number, line.split()[0]) for number, line in enumerate(deck) if re.match(r"(op|dc|tran)\b", line)]
    ramps = [number for number, kind in analyses if kind == "tran"]
    vcc_first = deck.index("echo lv_stress_vcc_first_v = $&lv_plot")
    iref_first = deck.index("echo lv_stress_iref_first_v = $&lv_plot")

    assert [kind for _, kind in analyses] == ["op", "dc", "tran", "tran"]
    assert ramps[0] < vcc_first < ramps[1] < iref_first
