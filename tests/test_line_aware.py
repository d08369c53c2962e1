# ==========================================================================
# test_line_aware.py   line-aware driver netlist and its pulse pairs
# ==========================================================================

import math
import re
from collections import deque
from pathlib import Path

import klayout.db as db
import pytest

from murpacells import extract, kit, passives, spice
from murpacells.layout import array_params, hbt_params

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases" / "extract"
DRIVER   = ROOT / "build" / "netlists" / "driver.spice"
PASSIVES = ROOT / "build" / "models" / "passives.lib"
UNIT_GDS = ROOT / "build" / "gds" / "hbt_cell_l.gds"
MODELS   = [("cornerHBT.lib", "hbt_typ"), ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"),
            ("cornerMOSlv.lib", "mos_tt")]

PAIR_NAMES = ["base_a", "base_b", "base_c", "collector_a", "collector_b", "collector_c",
              "input_ab", "input_bc", "output_ab", "output_bc"]


def need(path):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run make first")
    return path


def read(path):
    return need(path).read_text()


@pytest.fixture(scope="module", params=["case", "driver"])
def netlists(request):
    """(schematic, line-aware) text of the hand-written case and of the real driver netlist."""
    text = read(CASES / "line_driver.spice" if request.param == "case" else DRIVER)
    return text, extract.line_aware(text)


# --------------------------------------------------------------------------
# The test's own netlist reader and graph
# --------------------------------------------------------------------------

def subcircuits(text):
    """{name: (ports, [(element, nodes, model, parameters)])} of every .subckt, in lower case."""
    lines = []
    for line in text.lower().splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    circuits, current = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            current = circuits[words[1]] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and not words[0].startswith("."):
            bare = [word for word in words[1:] if "=" not in word]
            rest = [word for word in words[1:] if "=" in word]
            if words[0][0] == "x":
                current[1].append((words[0], bare[:-1], bare[-1], rest))
            else:
                current[1].append((words[0], bare[:2], "", bare[2:] + rest))
    return circuits


def driver_of(circuits):
    found = [name for name, (_, elements) in circuits.items()
             if any(model.startswith("hbt_cell_") for _, _, model, _ in elements)]
    assert len(found) == 1
    return found[0]


def flat(circuits, name, prefix="", nets=None):
    """(element, nodes) of a subcircuit in ngspice's flat names, its defined subcircuits expanded."""
    nets = nets or {}
    ports, elements = circuits[name]
    found = []
    for element, nodes, model, _ in elements:
        mapped = [nets.get(node, prefix + node) for node in nodes]
        if model in circuits:
            found += flat(circuits, model, f"{prefix}{element}.", dict(zip(circuits[model][0], mapped)))
        else:
            found.append((prefix + element, mapped))
    return found


def distance(elements, first, second, ground, shorted=()):
    """Fewest elements from first to second, ground left out, with the shorted elements' ends merged."""
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for name, nodes in elements:
        if name in shorted:
            ends = [node for node in nodes if node != ground]
            for node in ends[1:]:
                parent[root(node)] = root(ends[0])

    touching = {}
    for index, (name, nodes) in enumerate(elements):
        if name not in shorted:
            for node in {root(node) for node in nodes if node != ground}:
                touching.setdefault(node, []).append(index)

    start, goal = root(first), root(second)
    steps, queue = {start: 0}, deque([start])
    while queue:
        node = queue.popleft()
        if node == goal:
            return steps[node]
        for index in touching.get(node, []):
            for other in {root(node) for node in elements[index][1] if node != ground}:
                if other not in steps:
                    steps[other] = steps[node] + 1
                    queue.append(other)
    return math.inf


def structure(text):
    """Driver name, ground, UC instances with their input net, and the line-aware graph pieces."""
    circuits = subcircuits(text)
    driver = driver_of(circuits)
    cells = [(element, nodes) for element, nodes, model, _ in circuits[driver][1] if model.startswith("hbt_cell_")]
    return circuits, driver, cells


# --------------------------------------------------------------------------
# Pulse pairs
# --------------------------------------------------------------------------

def test_pulse_pairs_of_the_case():
    pairs = extract.pulse_pairs(read(CASES / "line_driver.spice"))
    assert pairs == [
        ("base_a", "xa1.b1", "xa2.b1"), ("base_b", "xb1.b1", "xb2.b1"), ("base_c", "xc1.b1", "xc2.b1"),
        ("collector_a", "out_xa1", "out_xa2"), ("collector_b", "out_xb1", "out_xb2"),
        ("collector_c", "out_xc1", "out_xc2"),
        ("input_ab", "segin_1", "segin_2"), ("input_bc", "segin_2", "segin_3"),
        ("output_ab", "segout_1", "segout_2"), ("output_bc", "segout_2", "segout_3"),
    ]


def test_pulse_pairs_straddle_inserted_elements(netlists):
    """
    Each pair is two nets of the line-aware netlist joined through it, and
    shorting the inserted lines and inductors brings the two closer, so the
    nearest path between them runs through at least one of them.
    """
    schematic, line_aware = netlists
    pairs = extract.pulse_pairs(schematic)
    assert [name for name, _, _ in pairs] == PAIR_NAMES

    before, after = subcircuits(schematic), subcircuits(line_aware)
    driver = driver_of(after)
    elements = flat(after, driver)
    inserted = {name for name, _ in elements} - {name for name, _ in flat(before, driver)}
    nodes = {node for _, element_nodes in elements for node in element_nodes}
    for name, first, second in pairs:
        assert first != second, name
        assert {first, second} <= nodes, name
        joined = distance(elements, first, second, "gnd")
        assert joined < math.inf, name
        assert distance(elements, first, second, "gnd", inserted) < joined, name


def test_inserted_elements_are_not_shorted(netlists):
    schematic, line_aware = netlists
    before, after = subcircuits(schematic), subcircuits(line_aware)
    driver = driver_of(after)
    old = {name for name, _ in flat(before, driver)}
    inserted = [(name, nodes) for name, nodes in flat(after, driver) if name not in old]
    assert len(inserted) == 2 * 3 + 2 * 6 + 4 * 6
    for name, nodes in inserted:
        assert nodes[0] != nodes[1], name


def test_every_uc_has_its_own_nets(netlists):
    schematic, line_aware = netlists
    _, _, old_cells = structure(schematic)
    circuits, driver, cells = structure(line_aware)
    assert [name for name, _ in cells] == [name for name, _ in old_cells]

    uses = {}
    for element, nodes, _, _ in circuits[driver][1]:
        for node in set(nodes):
            uses.setdefault(node, []).append(element)
    for name, nodes in cells:
        assert nodes[:2] == [f"in_{name}", f"out_{name}"]
        for net in nodes[:2]:
            feeds = [element for element in uses[net] if element != name]
            assert len(feeds) == 1 and feeds[0].startswith("xfeed_"), (name, net, uses[net])


# --------------------------------------------------------------------------
# Nothing lost, nothing but the stated terminals moved
# --------------------------------------------------------------------------

def split_from(new, cell_inputs):
    """The schematic net that a net of the line-aware form was split from."""
    if new.startswith("segin_"):
        return "core_in"
    if new.startswith(("segout_", "out_")):
        return "core_out"
    if new.startswith("in_"):
        return cell_inputs[new[3:]]
    return {"e1": "gnd", "b2c": "b2"}.get(new)


def test_element_count_rises_by_the_inserted_count(netlists):
    schematic, line_aware = netlists
    before, after = subcircuits(schematic), subcircuits(line_aware)
    _, driver, cells = structure(schematic)
    segments = len({nodes[0] for _, nodes in cells})
    assert segments == 3
    assert before.keys() == after.keys()
    for name in before:
        rise = len(after[name][1]) - len(before[name][1])
        expected = {driver: 2 * segments + 2 * len(cells), "hbt_cell_l": 4}.get(name, 0)
        assert rise == expected, name


def test_nothing_of_the_schematic_is_lost(netlists):
    schematic, line_aware = netlists
    before, after = subcircuits(schematic), subcircuits(line_aware)
    _, _, cells = structure(schematic)
    cell_inputs = {name: nodes[0] for name, nodes in cells}

    moved = {}
    for circuit, (ports, elements) in before.items():
        assert after[circuit][0] == ports
        now = {element: (nodes, model, rest) for element, nodes, model, rest in after[circuit][1]}
        for element, nodes, model, rest in elements:
            assert element in now, (circuit, element)
            new_nodes, new_model, new_rest = now[element]
            assert (new_model, sorted(new_rest)) == (model, sorted(rest)), (circuit, element)
            assert len(new_nodes) == len(nodes), (circuit, element)
            for position, (old, new) in enumerate(zip(nodes, new_nodes)):
                if old != new:
                    assert split_from(new, cell_inputs) == old, (circuit, element, old, new)
                    moved.setdefault(circuit, []).append((element, position))

    # Rs, the input and the output shunt of each segment, in and out of each UC
    driver = driver_of(before)
    on_cells = [element for element, _ in moved[driver] if element in cell_inputs]
    assert len(moved[driver]) - len(on_cells) == 3 * 3
    assert sorted(on_cells) == sorted(2 * list(cell_inputs))
    assert sorted(moved["hbt_cell_l"]) == [("xcb", 1), ("xq1", 2)]


def test_moved_terminals_of_the_case():
    schematic = read(CASES / "line_driver.spice")
    after = subcircuits(extract.line_aware(schematic))
    nodes = {element: nodes for element, nodes, _, _ in after["driver"][1]}
    assert nodes["xrsa"] == ["segin_1", "seg_a", "gnd"]
    assert nodes["xrsc"] == ["seg_c", "segin_3", "gnd"]
    assert nodes["xlin2"] == ["vbias", "segin_2", "gnd"]
    assert nodes["xlout2"] == ["vcc", "segout_2", "gnd"]
    assert nodes["xlout3"] == ["segout_3", "vcc", "gnd"]
    assert nodes["xco"] == ["core_out", "rf_out"]
    assert nodes["xci"] == ["rf_in", "core_in"]
    assert nodes["xarm_in2"] == ["core_in", "segin_2", "gnd"]
    assert nodes["xfeed_in_xb1"] == ["seg_b", "in_xb1", "gnd"]
    assert nodes["xfeed_out_xc2"] == ["out_xc2", "segout_3", "gnd"]
    assert nodes["xarm_out1"] == ["segout_1", "core_out", "gnd"]


# --------------------------------------------------------------------------
# ngspice
# --------------------------------------------------------------------------

def simulate(folder, body, control, monkeypatch):
    models = kit.root() / "libs.tech" / "ngspice" / "models"
    deck = ["* line-aware check", *(f".lib {models / name} {section}" for name, section in MODELS), ".temp 27",
            f".include {PASSIVES}", *body, ".control", "set num_threads = 1", *control, ".endc", ".end"]
    need(PASSIVES)
    monkeypatch.setenv("OPENBLAS_NUM_THREADS", "1")
    try:
        return spice.figures(spice.run("\n".join(deck) + "\n", folder))
    except spice.SpiceError as error:
        pytest.fail(str(error))


def feed_line(text, name):
    match = re.search(rf"(?im)^{name}\s.*\btopmetal2_line\s+l=(\S+)\s+w=(\S+)\s*$", text)
    assert match, name
    return float(match[1]), float(match[2])


def test_case_has_an_operating_point(tmp_path, monkeypatch):
    """
    One .op with ideal supplies. The collector current of a UC flows through
    its own output feed only, so the drop from segout_1 to out_xa1 is that
    current, a sixth of the supply's, times the line's R_dc.
    """
    text = extract.line_aware(read(CASES / "line_driver.spice"))
    body = [text, "Xdut rf_in rf_out vcc vbias vcasc 0 driver", "Vcc vcc 0 3.5", "Vbias vbias 0 0.85",
            "Vcasc vcasc 0 1.9", "Rin rf_in 0 50", "Rout rf_out 0 50"]
    control = ["op", "let icc = -i(vcc)", "let drop = v(xdut.segout_1) - v(xdut.out_xa1)",
               "let emitter = v(xdut.xa1.e1)", "print icc drop emitter"]
    figures = simulate(tmp_path, body, control, monkeypatch)

    assert 10e-3 < figures["icc"] < 200e-3
    length, width = feed_line(text, "Xfeed_out_xa1")
    resistance = passives.read_stack().top.sheet * length / width
    assert figures["drop"] == pytest.approx(figures["icc"] / 6 * resistance, rel=0.01)
    assert figures["emitter"] > 0


def test_feed_inductance_against_grover(tmp_path, monkeypatch):
    """
    The feed to each UC is half the 46 um UC pitch, 23 um, at the landing's
    2.4 um (one UC's 9 mA needs only the 2 um least width). Grover's bar with
    w + t = 2.4 + 3.0 = 5.4 um gives
    2e-7 x 23e-6 x (ln(46 / 5.4) + 0.5 + 0.2235 x 5.4 / 23)
    = 4.6e-12 x (2.1422 + 0.5 + 0.0525) = 12.40 pH,
    which the line in the netlist must read at 10 MHz.
    """
    text = extract.line_aware(read(CASES / "line_driver.spice"))
    length, width = feed_line(text, "Xfeed_in_xa1")
    assert (length, width) == (pytest.approx(23e-6), pytest.approx(2.4e-6))

    body = [f"XT a 0 0 topmetal2_line l={length:g} w={width:g}", "I1 0 a dc 1 ac 1"]
    figures = simulate(tmp_path, body, ["ac lin 1 10e6 10e6", "let z = v(a)", "print z"], monkeypatch)
    assert figures["z"].imag / (2 * math.pi * 10e6) == pytest.approx(12.40e-12, rel=0.02)


def test_emitter_inductance_by_hand():
    """
    Half the 27.35 um plate is 13.675 um, of which the strip covers 9.25 um
    at a third: 4.425 + 3.083 = 7.508 um. The plate is 4.77 um wide and
    1.03 + 0.49 = 1.52 um from the bottom of Metal3 to the top of Metal4, so
    w + t = 6.29 um and one half is
    2e-7 x 7.508e-6 x (ln(15.017 / 6.29) + 0.5 + 0.2235 x 6.29 / 7.508)
    = 1.5017e-12 x (0.8702 + 0.5 + 0.1872) = 2.339 pH, 1.169 pH for both.
    """
    emitter, _ = extract.cell_branches()
    assert emitter.henry == pytest.approx(1.169e-12, rel=0.005)
    text = extract.line_aware(read(CASES / "line_driver.spice"))
    assert re.search(r"(?m)^Le1 e1 e1_r 1\.169e-12$", text)


# --------------------------------------------------------------------------
# Drawn geometry behind the constants
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn():
    need(UNIT_GDS)
    layout = db.Layout()
    layout.read(str(UNIT_GDS))
    top = layout.cell("hbt_cell_l")
    assert top is not None

    def region(number, datatype=0):
        return db.Region(top.begin_shapes_rec(layout.layer(number, datatype))).merged()

    def text_position(number, string):
        for shape in top.shapes(layout.layer(number, 25)).each():
            if shape.is_text() and shape.text.string == string:
                return db.Box(shape.text.position(), shape.text.position()).enlarged(1, 1)
        pytest.fail(f"hbt_cell_l has no {string} label")

    def under(number, box):
        found = [polygon.bbox() for polygon in region(number).interacting(db.Region(box)).each()]
        assert len(found) == 1
        return found[0].to_dtype(layout.dbu)

    devices = [instance for instance in top.each_inst() if instance.cell.name == "npn13G2"]
    upper = next(instance for instance in devices if instance.dcplx_trans.is_mirror())
    pins = sorted((box for box in (shape.bbox() for shape in upper.cell.shapes(layout.layer(8, 2)).each())),
                  key=lambda box: box.bottom)
    base_pin = pins[0].transformed(upper.cplx_trans)
    emitter = db.Region(upper.cell.begin_shapes_rec(layout.layer(10, 0))).bbox().to_dtype(layout.dbu)

    plate = under(30, text_position(30, "gnd"))
    stack = under(30, base_pin)
    stack_box = stack.to_itype(layout.dbu)
    return {
        "plate": plate,
        "plate4": under(50, text_position(30, "gnd")),
        "emitter": emitter,
        "plate_vias": (db.Region(top.begin_shapes_rec(layout.layer(29, 0))) & db.Region(plate.to_itype(layout.dbu))).count(),
        "stack": stack,
        "stack_vias": [(db.Region(top.begin_shapes_rec(layout.layer(number, 0))) & db.Region(stack_box)).count()
                       for number in (19, 29, 49, 66)],
        "mim": [polygon.bbox().to_dtype(layout.dbu) for polygon in region(36).interacting(db.Region(stack_box)).each()],
    }


def test_emitter_plate_as_drawn(drawn):
    plate, emitter = drawn["plate"], drawn["emitter"]
    assert (plate.width(), plate.height()) == (pytest.approx(extract.GND_PLATE[0]), pytest.approx(extract.GND_PLATE[1]))
    assert drawn["plate4"] == plate
    assert emitter.width() == pytest.approx(extract.EMITTER_STRIP)
    assert emitter.center().x == pytest.approx(plate.center().x)
    assert drawn["plate_vias"] == extract.EMITTER_VIAS


def test_base_stack_as_drawn(drawn):
    stack = drawn["stack"]
    assert (stack.width(), stack.height()) == (pytest.approx(extract.BASE_STACK[0]), pytest.approx(extract.BASE_STACK[1]))
    assert drawn["stack_vias"] == [extract.BASE_VIAS] * 4
    assert len(drawn["mim"]) == 1
    mim = drawn["mim"][0]
    side = hbt_params.unit_cell(array_params.EMITTERS)["cb"]
    assert (mim.width(), mim.height()) == (pytest.approx(side), pytest.approx(side))
    assert mim.contains(stack.p1) and mim.contains(stack.p2)


def test_segment_pitch_holds_the_output_spirals():
    """The segment gap is set so that the output shunt spirals of the driver stand side by side."""
    circuits, driver, _ = structure(read(DRIVER))
    outlines = []
    for _, nodes, model, rest in circuits[driver][1]:
        if model == "inductor2" and "core_out" in nodes[:2] and "gnd" not in nodes[:2]:
            values = dict(word.split("=") for word in rest)
            outlines.append(passives.spiral_geometry(float(values["w"]), float(values["s"]), float(values["d"]),
                                                     int(values["nr_r"])).outer)
    assert len(outlines) == 3
    assert max(outlines) <= (2 * array_params.PITCH + extract.SEGMENT_GAP) * 1e-6


# --------------------------------------------------------------------------
# Failures
# --------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("line_no_uc.spice", r"0 subcircuits hold hbt_cell_\* UCs"),
    ("line_two_drivers.spice", r"2 subcircuits hold hbt_cell_\* UCs"),
    ("line_one_uc.spice", r"the segment on seg_c has 1 UC \(xc1\), exactly two"),
    ("line_three_ucs.spice", r"the segment on seg_b has 3 UCs \(xb1, xb2, xb3\), exactly two"),
    ("line_split_output.spice", r"segment on seg_b \(xb1, xb2\) are on different outputs \(core_out, core_out2\)"),
    ("line_garbled.spice", r"line 9: instance not understood: XRsb core_in$"),
    ("line_short_instance.spice", "xb2 has 2 nodes, and hbt_cell_l has 4 ports"),
    ("line_no_ends.spice", r"\.subckt hbt_cell_l has no \.ends"),
    ("line_no_definition.spice", r"the netlist holds no \.subckt hbt_cell_l"),
    ("line_two_shunts.spice", "2 inductor2 from core_in .* one for each of the 3 segments"),
])
def test_bad_netlist_fails(case, message):
    text = read(CASES / case)
    with pytest.raises(extract.ExtractError, match=message):
        extract.line_aware(text)
    with pytest.raises(extract.ExtractError, match=message):
        extract.pulse_pairs(text)


def test_taken_net_fails():
    with pytest.raises(extract.ExtractError, match=r"\.subckt driver already has segin_2"):
        extract.line_aware(read(CASES / "line_taken_net.spice"))


def test_line_aware_netlist_is_refused_a_second_time():
    once = extract.line_aware(read(CASES / "line_driver.spice"))
    with pytest.raises(extract.ExtractError, match="the emitter of XQ1 is on e1, not on gnd"):
        extract.line_aware(once)


@pytest.mark.parametrize("source, message", [
    ("LANDING = 2.4\n", None),
    ("LANDING = 2 * STACK\n", "sets no number LANDING"),
    ("STACK = 2.4\n", "sets no number LANDING"),
    ("LANDING = (\n", "cell_array.py"),
])
def test_drawn_constant(tmp_path, source, message):
    path = tmp_path / "cell_array.py"
    path.write_text(source)
    if message is None:
        assert extract.drawn_constant(path, "LANDING") == 2.4
    else:
        with pytest.raises(extract.ExtractError, match=message):
            extract.drawn_constant(path, "LANDING")


def test_drawn_constant_of_a_missing_file(tmp_path):
    with pytest.raises(extract.ExtractError, match="No such file"):
        extract.drawn_constant(tmp_path / "cell_array.py", "LANDING")


@pytest.mark.parametrize("text, message", [
    ("+ XRsa core_in seg_a gnd rppd\n", "line 1: continuation with no line before it"),
    (".subckt\n.ends\n", r"line 1: \.subckt without a name"),
    (".ends\n", r"line 1: \.ends without \.subckt"),
    (".subckt a x\n.subckt b y\n.ends\n.ends\n", r"line 2: \.subckt inside \.subckt a"),
    (".subckt a x\nR1 x\n.ends\n", "line 2: element not understood: R1 x"),
    (".subckt a x\n1R x y 5\n.ends\n", "line 2: element not understood"),
    (".subckt a x y\nx1 x y cell w=1 z\n.ends\n", "line 2: instance not understood"),
])
def test_garbled_lines_fail(text, message):
    with pytest.raises(extract.ExtractError, match=message):
        extract.read_netlist(text)


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def test_command_writes_the_line_aware_netlist(tmp_path, capsys):
    output = tmp_path / "line" / "driver.spice"
    assert extract.main(["line", str(CASES / "line_driver.spice"), str(output)]) == 0
    assert output.read_text() == extract.line_aware(read(CASES / "line_driver.spice"))
    assert "3 segments, 6 UCs, 22 elements inserted" in capsys.readouterr().out


@pytest.mark.parametrize("source", ["line_garbled.spice", "absent.spice"])
def test_command_fails_and_leaves_no_netlist(tmp_path, capsys, source):
    output = tmp_path / "driver.spice"
    output.write_text("* stale netlist of an earlier run\n")
    assert extract.main(["line", str(CASES / source), str(output)]) == 1
    assert "line: FAIL" in capsys.readouterr().err
    assert not output.exists()


def test_cell_command_is_unchanged(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert extract.main(["inductor_s", "--venv", str(tmp_path / "no-venv")]) == 1
    assert "inductor_s: FAIL, build/gds/inductor_s.gds: no such GDS file" in capsys.readouterr().out
