# ==========================================================================
# extract.py   kpex extraction of inductor cells, line-aware driver netlist
# ==========================================================================

import argparse
import ast
import gzip
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from murpacells import kit, passives
from murpacells.layout import array_params, hbt_params

ROOT    = Path(__file__).resolve().parent.parent
VENV    = ROOT / "build" / "venv-kpex"
TIMEOUT = 600               # s, for one kpex run

# kpex names the substrate below every conductor VSUBS in its CSV
SUBSTRATE = "VSUBS"

# Schematic devices as kpex's copy of the kit's LVS deck reads them: the
# element letter and the class that its inductor extractor gives
LVS_DEVICES = {"inductor2": ("L", "inductor")}
LENGTHS     = {"w", "s", "d"}

# kpex 0.6.12 has no SPICE mapping for these LVS classes, so it stops with
# exit status 1 after its CSV is written. The project writes their lines.
OWN_CLASSES = {lvs_class for _, lvs_class in LVS_DEVICES.values()}

# spiral pins and the metals that feed them
IND         = (27, 0)
IND_PIN     = (27, 2)
IND_TEXT    = (27, 25)
FEED_METALS = {"TopMetal2": (134, 0), "TopMetal1": (126, 0)}
TEXT        = 25

LVSDB_START   = b"#%lvsdb-klayout"
CSV_HEADER    = "Device;Net1;Net2;Capacitance [fF];Resistance [Ω]"
LOG_RECORD    = re.compile(r"^\[\d{4}-\d\d-\d\d [\d:,]+\] \[(\w+)\]\s+(.*)$")
UNMAPPED      = re.compile(r"^\s*- (\S+) \(\d+ devices?\): no mapping$")
MAPPING_ERROR = "The device model mappings of the tech info are missing or invalid"


class ExtractError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    values: dict


@dataclass
class Schematic:
    cell: str
    ports: list
    devices: list

    def net(self, name):
        """The schematic's own spelling of a net that LVS may have upper-cased."""
        known = {node.lower(): node for device in self.devices for node in device.nodes}
        known.update({port.lower(): port for port in self.ports})
        return known.get(name.lower())


@dataclass
class Layout:
    nets: dict              # layout net to schematic net
    devices: list           # (schematic device, schematic nets by terminal, parameters)
    substrate: str


@dataclass
class Feed:
    port: str
    metal: str
    squares: float
    ohms: float


@dataclass
class Extraction:
    cell: str
    path: Path
    devices: int
    capacitance: float      # F
    feeds: list = field(default_factory=list)
    seconds: float = 0.0


# --------------------------------------------------------------------------
# Schematic
# --------------------------------------------------------------------------

def read_schematic(path, cell):
    """Ports and devices of .subckt CELL in a SPICE schematic."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractError(f"{path}: {getattr(error, 'strerror', None) or error}") from None

    lines = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    heads = [index for index, line in enumerate(lines)
             if line.split()[0].lower() == ".subckt" and len(line.split()) > 1 and line.split()[1] == cell]
    if len(heads) != 1:
        raise ExtractError(f"{path}: {len(heads)} .subckt {cell} lines, exactly one is needed")
    ports = [word for word in lines[heads[0]].split()[2:] if "=" not in word]
    if not ports:
        raise ExtractError(f"{path}: .subckt {cell} has no port")

    devices = []
    for line in lines[heads[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        devices.append(read_device(path, line))
    else:
        raise ExtractError(f"{path}: .subckt {cell} has no .ends")
    if not devices:
        raise ExtractError(f"{path}: .subckt {cell} holds no device")
    return Schematic(cell, ports, devices)


def read_device(path, line):
    words = line.split()
    bare = [word for word in words[1:] if "=" not in word]
    if words[0][0].upper() != "X" or len(bare) < 2:
        raise ExtractError(f"{path}: line not understood: {line}")
    model = bare[-1]
    if model not in LVS_DEVICES:
        raise ExtractError(f"{path}: {words[0]} is a {model}, and extract handles only "
                           f"{', '.join(sorted(LVS_DEVICES))}")
    values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return Device(words[0], bare[:-1], model, values)


def lvs_schematic(schematic):
    """The schematic in the element form that kpex's LVS reader turns into devices."""
    lines = [f"* {schematic.cell} for kpex's LVS", f".subckt {schematic.cell} {' '.join(schematic.ports)}"]
    for device in schematic.devices:
        letter, lvs_class = LVS_DEVICES[device.model]
        values = " ".join(f"{key}={value}" for key, value in device.values.items())
        lines.append(f"{letter}{device.name} {' '.join(device.nodes)} {lvs_class} {values}")
    return "\n".join(lines + [".ends", ""])


# --------------------------------------------------------------------------
# kpex run
# --------------------------------------------------------------------------

def kpex_version(venv):
    found = sorted((Path(venv) / "lib").glob("python3*/site-packages/klayout_pex-*.dist-info"))
    if len(found) != 1:
        raise ExtractError(f"{venv}: {len(found)} klayout-pex installations, exactly one is needed")
    return found[0].name[len("klayout_pex-"):-len(".dist-info")]


def log_errors(text):
    """Messages of kpex's ERROR and CRITICAL records, with their continuation lines."""
    records = []
    for line in text.splitlines():
        match = LOG_RECORD.match(line)
        if match:
            records.append([match[1], match[2]])
        elif records:
            records[-1][1] += "\n" + line
    return [message for level, message in records if level in ("ERROR", "CRITICAL")]


def unmapped_only(errors):
    """Whether every error is kpex's missing SPICE mapping of a class that the project writes."""
    if not errors:
        return False
    for message in errors:
        head, *items = message.splitlines()
        if not head.startswith(MAPPING_ERROR) or not items:
            return False
        for item in items:
            match = UNMAPPED.match(item)
            if not match or match[1] not in OWN_CLASSES:
                return False
    return True


def run_kpex(gds, schematic_path, cell, folder, venv, timeout=TIMEOUT):
    """Run kpex's 2.5D engine in CC mode; the paths of its LVS database and CSV netlist."""
    kpex = Path(venv) / "bin" / "kpex"
    if not kpex.is_file():
        raise ExtractError(f"no kpex at {kpex}; 'make kpex' makes its venv")
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    command = [str(kpex), "extract", "--pdk", kit.KIT, "--gds", str(Path(gds).resolve()),
               "--schematic", str(Path(schematic_path).resolve()), "--cell", cell,
               "--2.5D", "--mode", "CC", "--out-dir", str(folder), "--threads", "1"]
    environment = dict(os.environ, PDK_ROOT=str(kit.root().parent), PDK=kit.KIT, COLUMNS="160")
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"kpex did not finish within {timeout} s") from None
    except OSError as error:
        raise ExtractError(f"cannot run {kpex} ({error.strerror})") from None

    run = folder / f"{Path(gds).stem}__{cell}"
    log = run / "kpex.log"
    errors = log_errors(log.read_text(errors="replace")) if log.is_file() else []
    if done.returncode != 0 and not unmapped_only(errors):
        said = "\n".join(errors[:3]) or "\n".join((done.stdout + done.stderr).strip().splitlines()[-10:])
        raise ExtractError(f"kpex exited with status {done.returncode}:\n{said}")

    lvsdb, table = run / f"{cell}.lvsdb.gz", run / f"{cell}_k25d_pex_netlist.csv"
    for path in (lvsdb, table):
        if not path.is_file():
            raise ExtractError(f"kpex wrote no {path.name} (see {log})")
    return lvsdb, table


# --------------------------------------------------------------------------
# LVS cross-reference
# --------------------------------------------------------------------------

MATCHED = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)


def read_lvs(path, schematic):
    """Schematic names of the layout's nets and devices, from kpex's LVS database."""
    path = Path(path)
    try:
        with (gzip.open(path) if path.suffix == ".gz" else path.open("rb")) as file:
            start = file.read(len(LVSDB_START))
    except (OSError, EOFError) as error:
        raise ExtractError(f"{path}: {getattr(error, 'strerror', None) or error}") from None
    if start != LVSDB_START:
        raise ExtractError(f"{path}: not a KLayout LVS database")

    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as error:
        raise ExtractError(f"{path}: unreadable LVS database ({str(error).splitlines()[0]})") from None
    xref = lvs.xref()
    pairs = list(xref.each_circuit_pair()) if xref else []
    top = [pair for pair in pairs if pair.first() and pair.first().name == schematic.cell]
    if len(top) != 1:
        raise ExtractError(f"{path}: kpex's LVS compared no circuit {schematic.cell}")
    if any(pair.status() not in MATCHED for pair in pairs):
        raise ExtractError(f"kpex's LVS of {schematic.cell} does not match the schematic (see {path})")

    nets = {}
    for pair in xref.each_net_pair(top[0]):
        layout, reference = pair.first(), pair.second()
        if layout is None:
            continue
        name = schematic.net(reference.expanded_name()) if reference else None
        if name is None:
            raise ExtractError(f"layout net {layout.expanded_name()} of {schematic.cell} has no schematic net")
        nets[layout.expanded_name()] = name

    named = {device.name.lower(): device for device in schematic.devices}
    devices = []
    for pair in xref.each_device_pair(top[0]):
        layout, reference = pair.first(), pair.second()
        wanted = named.get(reference.expanded_name().lower()) if reference else None
        if layout is None or wanted is None:
            raise ExtractError(f"kpex's LVS of {schematic.cell} left a device unpaired")
        terminals = [nets[layout.net_for_terminal(terminal.id()).expanded_name()]
                     for terminal in layout.device_class().terminal_definitions()]
        values = {definition.name.lower(): layout.parameter(definition.id())
                  for definition in layout.device_class().parameter_definitions()}
        devices.append((wanted, terminals, values))
    if len(devices) != len(schematic.devices):
        raise ExtractError(f"kpex's LVS paired {len(devices)} of the {len(schematic.devices)} devices of {schematic.cell}")
    return Layout(nets, devices, substrate_net(lvs, nets, schematic.cell))


def substrate_net(lvs, nets, cell):
    """The net that the substrate is tied to, found as kpex finds it, on the pwell_sub layer."""
    region = lvs.layer_by_name("pwell_sub") if "pwell_sub" in lvs.layer_names() else None
    if region is None or region.is_empty():
        raise ExtractError(f"{cell} has no tied substrate in kpex's LVS, so its caps to VSUBS have no net")
    points = list(next(iter(region.each())).decompose_trapezoids()[0].each_point())
    centre = db.Point(sum(point.x for point in points) // len(points), sum(point.y for point in points) // len(points))
    net = lvs.probe_net(region, centre)
    if net is None or net.expanded_name() not in nets:
        raise ExtractError(f"{cell}: the substrate is on no net of the schematic")
    return nets[net.expanded_name()]


# --------------------------------------------------------------------------
# Capacitance
# --------------------------------------------------------------------------

def read_capacitances(path, nets, substrate):
    """Wiring capacitance between schematic nets, F, from kpex's CSV netlist."""
    path = Path(path)
    try:
        rows = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractError(f"{path}: {getattr(error, 'strerror', None) or error}") from None
    if not rows or rows[0].strip() != CSV_HEADER:
        raise ExtractError(f"{path}: not kpex's CSV netlist (its first line is not '{CSV_HEADER}')")

    names = dict(nets, **{SUBSTRATE: substrate})
    found = {}
    for number, row in enumerate(rows[1:], 2):
        fields = row.strip().split(";")
        if len(fields) != 5 or not re.fullmatch(r"C\d+", fields[0]) or fields[4]:
            raise ExtractError(f"{path} line {number}: not a capacitor of the CC mode: {row.strip()}")
        try:
            femtofarads = float(fields[3])
        except ValueError:
            raise ExtractError(f"{path} line {number}: {fields[3]!r} is not a capacitance") from None
        ends = [names.get(net) for net in fields[1:3]]
        if None in ends:
            raise ExtractError(f"{path} line {number}: net {fields[1 + ends.index(None)]} is not in kpex's LVS netlist")
        if femtofarads < 0:
            raise ExtractError(f"{path} line {number}: negative capacitance {femtofarads} fF")
        if ends[0] != ends[1]:
            pair = tuple(sorted(ends))
            found[pair] = found.get(pair, 0.0) + femtofarads * 1e-15
    return found


# --------------------------------------------------------------------------
# Feed resistance
# --------------------------------------------------------------------------

def sheet_resistances():
    try:
        stack = passives.read_stack()
    except passives.PassiveError as error:
        raise ExtractError(f"no sheet resistance for the feeds: {error}") from None
    return {"TopMetal2": stack.top.sheet, "TopMetal1": stack.lower.sheet}


def feeds(gds, schematic, sheets):
    """Resistance of each port's feed, from its label to the centre of the inductor2 pin."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ExtractError(f"{gds}: unreadable GDS ({str(error).splitlines()[0]})") from None
    top = layout.cell(schematic.cell)
    if top is None:
        raise ExtractError(f"{gds}: no cell {schematic.cell}")

    def shapes(pair):
        return db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()

    def texts(pair):
        return list(db.Texts(top.begin_shapes_rec(layout.layer(*pair))).each())

    marker = shapes(IND)
    pins = [pin.bbox() for pin in shapes(IND_PIN).each()
            if any(pin.bbox().contains(text.position()) for text in texts(IND_TEXT))]
    if not pins:
        raise ExtractError(f"{gds}: no labelled inductor2 pin")

    found = []
    for pin in pins:
        touching = []
        for metal, pair in FEED_METALS.items():
            for polygon in (shapes(pair) - marker).interacting(db.Region(pin)).each():
                touching.append((metal, polygon))
        where = f"inductor2 pin at ({pin.center().x * layout.dbu:g}, {pin.center().y * layout.dbu:g})"
        if len(touching) != 1 or not touching[0][1].is_box():
            raise ExtractError(f"{gds}: the {where} is not fed by one straight bar of TopMetal1 or TopMetal2")
        metal, bar = touching[0][0], touching[0][1].bbox()

        labels = {text.string for text in texts((FEED_METALS[metal][0], TEXT)) if bar.contains(text.position())}
        ports = {schematic.net(label) for label in labels} & set(schematic.ports)
        if len(ports) != 1 or len(labels) != 1:
            raise ExtractError(f"{gds}: the feed of the {where} carries {len(labels)} labels, one port label is needed")
        label = next(text for text in texts((FEED_METALS[metal][0], TEXT)) if bar.contains(text.position()))

        centre = pin.center()
        if abs(centre.y - bar.center().y) > abs(centre.x - bar.center().x):
            length, width = abs(label.position().y - centre.y), bar.width()
        else:
            length, width = abs(label.position().x - centre.x), bar.height()
        squares = length / width
        found.append(Feed(ports.pop(), metal, squares, squares * sheets[metal]))
    return found


# --------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------

def metres(value):
    return f"{round(value, 6):g}e-6"


def netlist(schematic, layout, capacitances, feed_list, version):
    """SPICE text of the extracted cell, with the schematic's ports, names and models."""
    pinned = {}
    for feed in feed_list:
        on_port = [device for device, terminals, _ in layout.devices if feed.port in terminals]
        if len(on_port) != 1:
            raise ExtractError(f"{schematic.cell}: port {feed.port} feeds {len(on_port)} inductor2, one is needed")
        pinned[feed.port] = f"{feed.port}__{on_port[0].name}"

    lines = [f"* {schematic.cell}, extracted by kpex {version} (2.5D engine, CC) through murpacells.extract",
             "* feed resistance from the kit's TopMetal sheet resistance, since kpex models no R across IND pins",
             f".subckt {schematic.cell} {' '.join(schematic.ports)}"]
    for device, terminals, values in layout.devices:
        written = []
        for key in device.values:
            if key.lower() not in values:
                raise ExtractError(f"{schematic.cell}: kpex's LVS gives {device.name} no {key}")
            value = values[key.lower()]
            written.append(f"{key}={metres(value) if key.lower() in LENGTHS else f'{value:g}'}")
        nodes = [pinned.get(net, net) for net in terminals]
        lines.append(f"{device.name} {' '.join(nodes)} {device.model} {' '.join(written)}")
    for number, feed in enumerate(feed_list, 1):
        lines.append(f"Rfeed{number} {feed.port} {pinned[feed.port]} {feed.ohms:.6g}")
    for number, ((first, second), farads) in enumerate(sorted(capacitances.items()), 1):
        lines.append(f"Cw{number} {first} {second} {farads:.6g}")
    return "\n".join(lines + [f".ends {schematic.cell}", ""])


# --------------------------------------------------------------------------
# Extraction of one cell
# --------------------------------------------------------------------------

def extract(cell, gds, schematic_path, output, folder, venv=VENV, timeout=TIMEOUT):
    """Extract one cell with kpex and write its netlist to output."""
    started = time.monotonic()
    output = Path(output)
    output.unlink(missing_ok=True)

    gds = Path(gds)
    if not gds.is_file():
        raise ExtractError(f"{gds}: no such GDS file")
    schematic = read_schematic(schematic_path, cell)
    if not Path(venv).is_dir():
        raise ExtractError(f"no kpex venv at {venv}")
    version = kpex_version(venv)
    sheets = sheet_resistances()

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for_lvs = folder / f"{cell}.lvs.spice"
    for_lvs.write_text(lvs_schematic(schematic))
    lvsdb, table = run_kpex(gds, for_lvs, cell, folder / "run", venv, timeout)

    layout = read_lvs(lvsdb, schematic)
    capacitances = read_capacitances(table, layout.nets, layout.substrate)
    feed_list = feeds(gds, schematic, sheets)
    text = netlist(schematic, layout, capacitances, feed_list, version)

    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_suffix(".partial")
    partial.write_text(text)
    partial.replace(output)
    return Extraction(cell, output, len(layout.devices), sum(capacitances.values()), feed_list,
                      time.monotonic() - started)


# --------------------------------------------------------------------------
# Line-aware netlist
# --------------------------------------------------------------------------

UNIT_PREFIX   = "hbt_cell_"
UNIT_DRAWN    = array_params.UNIT
LINE_MODEL    = "topmetal2_line"
SPIRAL_MODEL  = "inductor2"
CELL_ARRAY    = Path(__file__).resolve().parent / "layout" / "cell_array.py"

# Segments stand two UC pitches plus SEGMENT_GAP apart. Lout (144.3 um across
# flats in driver.spice) is wider than two pitches, and the gap lets the three
# stand side by side over their own segments with 7.7 um between them.
SEGMENT_GAP   = 60.0            # um

# hbt_cell_l on npn13G2 Nx = 10, as drawn in build/gds/hbt_cell_l.gds (um)
GND_PLATE     = (27.35, 4.77)   # Metal3 and Metal4 under the gnd label, length and width
EMITTER_STRIP = 18.5            # Q1 emitter on Metal2, centred on the plate
EMITTER_VIAS  = 171             # Via2 from the strip to the plate
BASE_STACK    = (18.6, 2.2)     # Q2 base, Metal1 to Metal5, length and width
BASE_VIAS     = 156             # cuts in each of Via1 to Via4 of that stack
STACK_VIAS    = ("Via1", "Via2", "Via3", "Via4")

# nodes of each element letter, X lines apart
ELEMENT_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2,
                 "e": 4, "g": 4, "m": 4, "t": 4, "j": 3, "k": 0}
TOKEN         = re.compile(r"[^\s{]*\{[^}]*\}\S*|\S+")


@dataclass
class Element:
    name: str
    nodes: list
    model: str              # subcircuit or model of an X line, else empty
    tail: list              # value and parameters
    lines: range            # physical lines of the element

    def text(self):
        return " ".join([self.name, *self.nodes, *([self.model] if self.model else []), *self.tail])


@dataclass
class Circuit:
    name: str
    ports: list
    head: int               # physical line of .subckt
    end: int                # physical line of .ends
    elements: list

    def nets(self):
        return {port.lower() for port in self.ports} | {node.lower() for element in self.elements
                                                        for node in element.nodes}


@dataclass
class UnitCell:
    circuit: Circuit
    ports: dict             # in, out and gnd to their port index
    q1: Element
    bypass: Element         # Cb
    base: str               # Q2 base net
    q1_base: str


@dataclass
class Segment:
    net: str                # input net after the segment's Rs
    cells: list
    resistor: Element
    shunt_in: Element
    shunt_out: Element


@dataclass
class Driver:
    circuit: Circuit
    ground: str
    input: str
    output: str
    segments: list
    units: dict             # UC definitions by lower-case name


@dataclass(frozen=True)
class Branch:
    henry: float
    ohms: float


@dataclass(frozen=True)
class Level:
    bottom: float           # m above the lowest dielectric
    thickness: float        # m
    sheet: float            # ohm per square


@dataclass
class LineAware:
    text: str
    segments: int
    cells: int
    inserted: int


# --------------------------------------------------------------------------
# Line-aware netlist: driver structure
# --------------------------------------------------------------------------

def read_element(words, lines, where):
    name, letter = words[0], words[0][0].lower()
    if letter == "x":
        bare = []
        for word in words[1:]:
            if "=" in word:
                break
            bare.append(word)
        tail = words[1 + len(bare):]
        if len(bare) < 2 or any("=" not in word for word in tail):
            raise ExtractError(f"{where}: instance not understood: {' '.join(words)}")
        return Element(name, bare[:-1], bare[-1], tail, lines)

    count = ELEMENT_NODES.get(letter)
    if count is None or len(words) < count + 2 or any("=" in word for word in words[1:count + 1]):
        raise ExtractError(f"{where}: element not understood: {' '.join(words)}")
    return Element(name, words[1:count + 1], "", words[count + 1:], lines)


def read_netlist(text):
    """Physical lines and subcircuits of a SPICE netlist."""
    lines = text.splitlines()
    logical = []
    for index, line in enumerate(lines):
        content = line.split(";")[0].strip()
        if not content or content.startswith("*"):
            continue
        if content.startswith("+"):
            if not logical:
                raise ExtractError(f"line {index + 1}: continuation with no line before it")
            logical[-1][1] = index + 1
            logical[-1][2] += " " + content[1:]
        else:
            logical.append([index, index + 1, content])

    circuits, current = [], None
    for first, last, content in logical:
        words = TOKEN.findall(re.sub(r"\s*=\s*", "=", content))
        keyword = words[0].lower()
        where = f"line {first + 1}"
        if keyword == ".subckt":
            if current is not None:
                raise ExtractError(f"{where}: .subckt inside .subckt {current.name}")
            if len(words) < 2 or "=" in words[1]:
                raise ExtractError(f"{where}: .subckt without a name")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = Circuit(words[1], ports, first, -1, [])
        elif keyword == ".ends":
            if current is None:
                raise ExtractError(f"{where}: .ends without .subckt")
            current.end = first
            circuits.append(current)
            current = None
        elif current is not None and not keyword.startswith("."):
            current.elements.append(read_element(words, range(first, last), where))
    if current is not None:
        raise ExtractError(f".subckt {current.name} has no .ends")
    return lines, circuits


def read_unit_cell(circuit):
    """Q1, Q2's base and Cb of a UC, found by how they connect."""
    lowered = [port.lower() for port in circuit.ports]
    missing = [role for role in ("in", "out", "gnd") if role not in lowered]
    if missing:
        raise ExtractError(f".subckt {circuit.name} has no port {', '.join(missing)}")
    ports = {role: lowered.index(role) for role in ("in", "out", "gnd")}

    devices = [element for element in circuit.elements if element.model.lower().startswith("npn")]
    for device in devices:
        if len(device.nodes) < 3:
            raise ExtractError(f"{circuit.name}: {device.name} has {len(device.nodes)} nodes, an npn has at least 3")
    upper = [device for device in devices if device.nodes[0].lower() == "out"]
    if len(upper) != 1:
        raise ExtractError(f"{circuit.name}: {len(upper)} npn with the collector on out, one (Q2) is needed")
    lower = [device for device in devices if device.nodes[0].lower() == upper[0].nodes[2].lower()]
    if len(lower) != 1:
        raise ExtractError(f"{circuit.name}: {len(lower)} npn with the collector on Q2's emitter, one (Q1) is needed")
    q1, base = lower[0], upper[0].nodes[1]
    if q1.nodes[2].lower() != "gnd":
        raise ExtractError(f"{circuit.name}: the emitter of {q1.name} is on {q1.nodes[2]}, not on gnd")

    caps = [element for element in circuit.elements
            if element.model.lower().startswith("cap_cmim") and base.lower() in map(str.lower, element.nodes)]
    if len(caps) != 1:
        raise ExtractError(f"{circuit.name}: {len(caps)} cap_cmim on the Q2 base {base}, one (Cb) is needed")
    return UnitCell(circuit, ports, q1, caps[0], base, q1.nodes[1])


def terminal(cell, unit, role):
    return cell.nodes[unit.ports[role]].lower()


def shunts(circuit, net, ground):
    """inductor2 instances with one end on net and the other on neither net nor ground."""
    found = []
    for element in circuit.elements:
        if element.model.lower() != SPIRAL_MODEL:
            continue
        if len(element.nodes) != 3:
            raise ExtractError(f"{element.name}: inductor2 takes LA LB SUB, not {len(element.nodes)} nodes")
        ends = [node.lower() for node in element.nodes[:2]]
        if net in ends and ends[1 - ends.index(net)] not in (net, ground, "0"):
            found.append(element)
    return found


def read_driver(circuits):
    """The driver's segments, common nets and UC definitions."""
    definitions = {circuit.name.lower(): circuit for circuit in circuits}
    drivers = [circuit for circuit in circuits
               if any(element.model.lower().startswith(UNIT_PREFIX) for element in circuit.elements)]
    if len(drivers) != 1:
        raise ExtractError(f"{len(drivers)} subcircuits hold {UNIT_PREFIX}* UCs, exactly one is needed")
    circuit = drivers[0]
    cells = [element for element in circuit.elements if element.model.lower().startswith(UNIT_PREFIX)]

    # UC definitions
    units = {}
    for cell in cells:
        key = cell.model.lower()
        if key not in definitions:
            raise ExtractError(f"{cell.name}: the netlist holds no .subckt {cell.model}")
        if key != UNIT_DRAWN:
            raise ExtractError(f"{cell.name} is a {cell.model}, and the UC paths are drawn for {UNIT_DRAWN} only")
        units.setdefault(key, read_unit_cell(definitions[key]))
        if len(cell.nodes) != len(units[key].circuit.ports):
            raise ExtractError(f"{cell.name} has {len(cell.nodes)} nodes, and {cell.model} has "
                               f"{len(units[key].circuit.ports)} ports")
    unit = units[UNIT_DRAWN]

    grounds = {terminal(cell, unit, "gnd") for cell in cells}
    if len(grounds) != 1:
        raise ExtractError(f"the UCs are on {len(grounds)} ground nets ({', '.join(sorted(grounds))})")
    ground = grounds.pop()

    # segments by input net, in instance order
    groups = {}
    for cell in cells:
        groups.setdefault(terminal(cell, unit, "in"), []).append(cell)
    for net, members in groups.items():
        names = ", ".join(cell.name for cell in members)
        if len(members) != 2:
            raise ExtractError(f"the segment on {net} has {len(members)} UC{'s' * (len(members) != 1)} ({names}), "
                               "exactly two are needed")
        outputs = sorted({terminal(cell, unit, "out") for cell in members})
        if len(outputs) != 1:
            raise ExtractError(f"the UCs of the segment on {net} ({names}) are on different outputs ({', '.join(outputs)})")
    outputs = sorted({terminal(cell, unit, "out") for cell in cells})
    if len(outputs) != 1:
        raise ExtractError(f"the segments are on different outputs ({', '.join(outputs)})")
    output = outputs[0]

    # the common input is the one net that every segment's resistor comes from
    cell_names = {cell.name for cell in cells}
    others = [element for element in circuit.elements if element.name not in cell_names]

    def joined(net):
        found = set()
        for element in others:
            nodes = {node.lower() for node in element.nodes}
            if net in nodes:
                found |= nodes
        return found - {net, ground, "0"}

    common = set.intersection(*(joined(net) for net in groups))
    if len(common) != 1:
        raise ExtractError(f"the segment inputs ({', '.join(groups)}) share {len(common)} nets through their "
                           "resistors, one common input is needed")
    input_net = common.pop()

    shunts_in, shunts_out = shunts(circuit, input_net, ground), shunts(circuit, output, ground)
    for net, found in ((input_net, shunts_in), (output, shunts_out)):
        if len(found) != len(groups):
            raise ExtractError(f"{len(found)} inductor2 from {net} to a net other than {ground}, "
                               f"one for each of the {len(groups)} segments is needed")

    segments = []
    for index, (net, members) in enumerate(groups.items()):
        resistors = [element for element in others
                     if {net, input_net} <= {node.lower() for node in element.nodes}]
        if len(resistors) != 1:
            raise ExtractError(f"{len(resistors)} elements between {input_net} and {net}, one is needed")
        segments.append(Segment(net, members, resistors[0], shunts_in[index], shunts_out[index]))
    return Driver(circuit, ground, input_net, output, segments, units)


# --------------------------------------------------------------------------
# Line-aware netlist: line and path values
# --------------------------------------------------------------------------

def drawn_constant(path, name):
    """A module-level number of a layout generator, read from its source: importing one draws its cell."""
    path = Path(path)
    try:
        tree = ast.parse(path.read_text())
    except (OSError, SyntaxError) as error:
        raise ExtractError(f"{path}: {getattr(error, 'strerror', None) or error}") from None
    for node in tree.body:
        if isinstance(node, ast.Assign) and [getattr(target, "id", None) for target in node.targets] == [name]:
            try:
                return float(ast.literal_eval(node.value))
            except (ValueError, TypeError):
                break
    raise ExtractError(f"{path.name} sets no number {name}")


def feed_lines(cells_per_segment=2):
    """
    (length, width) in um of the line from a segment's node to each of its
    UCs and of the line from a common node to each segment. Each common node
    is placed midway between its branches, so neighbours are one pitch apart
    as drawn, but the outer segments also come one segment pitch apart where
    the floorplan has two.
    """
    landing = drawn_constant(CELL_ARRAY, "LANDING")
    unit_arm = (array_params.PITCH / 2, max(array_params.feed_width(1), landing))
    segment_pitch = cells_per_segment * array_params.PITCH + SEGMENT_GAP
    segment_arm = (segment_pitch / 2, max(array_params.feed_width(cells_per_segment), landing))
    return unit_arm, segment_arm


def stack_levels():
    """Each conductor's height, thickness and sheet resistance, and each via's resistance, from the kit's ITF."""
    try:
        layers = passives.read_layers(passives.itf_path())
    except passives.PassiveError as error:
        raise ExtractError(f"no layer stack for the UC paths: {error}") from None

    # ITF sets a conductor on the dielectric listed after it
    levels, vias = {}, {}
    for index, (kind, name, fields) in enumerate(layers):
        if kind == "CONDUCTOR" and {"THICKNESS", "RPSQ"} <= fields.keys():
            below = [values.get("THICKNESS", 0.0) for other, _, values in layers[index + 1:] if other == "DIELECTRIC"]
            levels[name] = Level(sum(below) * 1e-6, fields["THICKNESS"] * 1e-6, fields["RPSQ"])
        elif kind == "VIA" and "RPV" in fields:
            vias[name] = fields["RPV"]
    missing = [name for name in ("Metal1", "Metal3", "Metal4", "Metal5") if name not in levels]
    missing += [name for name in STACK_VIAS if name not in vias]
    if missing:
        raise ExtractError(f"the kit's ITF gives no {', '.join(missing)}")
    return levels, vias


def cell_branches():
    """Q1's emitter to gnd and Cb to the Q2 base of the drawn UC, as (emitter, bypass)."""
    levels, vias = stack_levels()
    metal1, metal3, metal4, metal5 = (levels[name] for name in ("Metal1", "Metal3", "Metal4", "Metal5"))
    um = 1e-6

    # Q1 emitter: the fingers feed the plate evenly along the strip, so the
    # strip's share of each half counts at a third, as for the resistance of
    # a tapped bar. The two plate ends, where the array's ground meets it, are
    # in parallel. Metal3 and Metal4 form one bar, and the narrow Metal2 strip
    # beside them is left out.
    reach = GND_PLATE[0] / 2 - EMITTER_STRIP / 2 + EMITTER_STRIP / 6
    width = GND_PLATE[1]
    thickness = metal4.bottom + metal4.thickness - metal3.bottom
    sheet = 1 / (1 / metal3.sheet + 1 / metal4.sheet)
    emitter = Branch(passives.bar_inductance(reach * um, width * um, thickness) / 2,
                     sheet * reach / width / 2 + vias["Via2"] / EMITTER_VIAS)

    # Cb to the Q2 base: up the stack, centre of Metal1 to centre of Metal5,
    # then through Cb's Metal5 plate to the north and to the south, where the
    # current falls to zero across each half.
    side = hbt_params.unit_cell(array_params.EMITTERS)["cb"]
    height = metal5.bottom + metal5.thickness / 2 - metal1.bottom - metal1.thickness / 2
    spread = (side - BASE_STACK[1]) / 2
    stack = passives.bar_inductance(height, BASE_STACK[0] * um, BASE_STACK[1] * um)
    plate = passives.bar_inductance(spread * um, side * um, metal5.thickness) / 3 / 2
    ohms = sum(vias[name] for name in STACK_VIAS) / BASE_VIAS + metal5.sheet * spread / side / 3 / 2
    return emitter, Branch(stack + plate, ohms)


# --------------------------------------------------------------------------
# Line-aware netlist: writing
# --------------------------------------------------------------------------

def segment_in(number):
    return f"segin_{number}"


def segment_out(number):
    return f"segout_{number}"


def cell_in(cell):
    return f"in_{cell.name.lower()}"


def cell_out(cell):
    return f"out_{cell.name.lower()}"


def moved(element, net, new, positions=None):
    """A copy of element with its one terminal on net moved to new."""
    positions = range(len(element.nodes)) if positions is None else positions
    found = [index for index in positions if element.nodes[index].lower() == net]
    if len(found) != 1:
        raise ExtractError(f"{element.name} has {len(found)} terminals on {net}, one is needed")
    nodes = list(element.nodes)
    nodes[found[0]] = new
    return Element(element.name, nodes, element.model, element.tail, element.lines)


def check_free(circuit, nets, names):
    taken = sorted(set(nets) & circuit.nets())
    taken += sorted({name.lower() for name in names} & {element.name.lower() for element in circuit.elements})
    if taken:
        raise ExtractError(f".subckt {circuit.name} already has {taken[0]}")


def line(name, first, second, ground, length, width):
    return f"{name} {first} {second} {ground} {LINE_MODEL} l={metres(length)} w={metres(width)}"


def build_line_aware(text):
    """The driver netlist with its TopMetal2 feeds and the UC's emitter and Cb paths inserted."""
    lines, circuits = read_netlist(text)
    driver = read_driver(circuits)
    circuit, ground = driver.circuit, driver.ground
    (unit_length, unit_width), (segment_length, segment_width) = feed_lines()
    emitter, bypass = cell_branches()
    replaced, before = {}, {}

    def replace(element):
        replaced[element.lines.start] = (element.lines.stop, element.text())

    # driver: segment nodes, own UC nets and their lines
    cells = [cell for segment in driver.segments for cell in segment.cells]
    nets = [name(number) for number in range(1, len(driver.segments) + 1) for name in (segment_in, segment_out)]
    nets += [name(cell) for cell in cells for name in (cell_in, cell_out)]
    added = [f"* TopMetal2 feeds: {unit_length:g} um to each UC (half the {array_params.PITCH:g} um UC pitch), "
             f"{segment_length:g} um to each segment (half of 2 x {array_params.PITCH:g} um + {SEGMENT_GAP:g} um)"]
    names = []
    for number, segment in enumerate(driver.segments, 1):
        unit = driver.units[segment.cells[0].model.lower()]
        inner, outer = segment_in(number), segment_out(number)
        replace(moved(segment.resistor, driver.input, inner))
        replace(moved(segment.shunt_in, driver.input, inner, (0, 1)))
        replace(moved(segment.shunt_out, driver.output, outer, (0, 1)))
        added.append(line(f"Xarm_in{number}", driver.input, inner, ground, segment_length, segment_width))
        names.append(f"Xarm_in{number}")
        for cell in segment.cells:
            replace(moved(moved(cell, segment.net, cell_in(cell), [unit.ports["in"]]),
                          driver.output, cell_out(cell), [unit.ports["out"]]))
            added.append(line(f"Xfeed_in_{cell.name.lower()}", segment.net, cell_in(cell), ground,
                              unit_length, unit_width))
            added.append(line(f"Xfeed_out_{cell.name.lower()}", cell_out(cell), outer, ground,
                              unit_length, unit_width))
            names += [f"Xfeed_in_{cell.name.lower()}", f"Xfeed_out_{cell.name.lower()}"]
        added.append(line(f"Xarm_out{number}", outer, driver.output, ground, segment_length, segment_width))
        names.append(f"Xarm_out{number}")
    check_free(circuit, nets, names)
    before[circuit.head] = ["* line-aware form of the driver, written by murpacells.extract line"]
    before[circuit.end] = added

    # UC: Q1 emitter and Cb through their paths
    for unit in driver.units.values():
        check_free(unit.circuit, ("e1", "e1_r", "b2c", "b2c_r"), ("Le1", "Re1", "Lcb", "Rcb"))
        base = unit.base
        replace(moved(unit.q1, "gnd", "e1", [2]))
        replace(moved(unit.bypass, base.lower(), "b2c"))
        before[unit.circuit.end] = [
            f"* Q1 emitter to gnd, Metal3 and Metal4 plate to both ends: "
            f"{emitter.henry * 1e12:.3g} pH, {emitter.ohms * 1e3:.3g} mOhm",
            f"Le1 e1 e1_r {emitter.henry:.4g}",
            f"Re1 e1_r gnd {emitter.ohms:.4g}",
            f"* Cb to the Q2 base, Metal1 to Metal5 stack and Cb's plate: "
            f"{bypass.henry * 1e12:.3g} pH, {bypass.ohms * 1e3:.3g} mOhm",
            f"Lcb b2c b2c_r {bypass.henry:.4g}",
            f"Rcb b2c_r {base} {bypass.ohms:.4g}",
        ]

    written, index = [], 0
    while index < len(lines):
        written += before.get(index, [])
        if index in replaced:
            index, new = replaced[index]
            written.append(new)
        else:
            written.append(lines[index])
            index += 1
    inserted = len(names) + 4 * len(driver.units)
    return LineAware("\n".join(written) + "\n", len(driver.segments), len(cells), inserted)


def line_aware(text):
    """The line-aware form of a driver netlist, as SPICE text."""
    return build_line_aware(text).text


def pulse_pairs(text):
    """
    The antiphase pulse pairs (name, node, node) of the line-aware form of a
    driver netlist, as ngspice names the nodes inside the driver's instance.
    text is the netlist that line_aware reads.
    """
    _, circuits = read_netlist(text)
    driver = read_driver(circuits)
    letters = [chr(ord("a") + index) for index in range(len(driver.segments))]
    pairs = []
    for letter, segment in zip(letters, driver.segments):
        first, second = segment.cells
        base = driver.units[first.model.lower()].q1_base.lower()
        pairs.append((f"base_{letter}", f"{first.name.lower()}.{base}", f"{second.name.lower()}.{base}"))
    for letter, segment in zip(letters, driver.segments):
        pairs.append((f"collector_{letter}", cell_out(segment.cells[0]), cell_out(segment.cells[1])))
    for kind, name in (("input", segment_in), ("output", segment_out)):
        for index in range(len(letters) - 1):
            pairs.append((f"{kind}_{letters[index]}{letters[index + 1]}", name(index + 1), name(index + 2)))
    return pairs


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def line_main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m murpacells.extract line",
                                     description="Write the line-aware form of a driver netlist.")
    parser.add_argument("input", type=Path, metavar="IN")
    parser.add_argument("output", type=Path, metavar="OUT")
    arguments = parser.parse_args(argv)

    output = arguments.output
    output.unlink(missing_ok=True)
    try:
        try:
            text = arguments.input.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise ExtractError(f"{arguments.input}: {getattr(error, 'strerror', None) or error}") from None
        done = build_line_aware(text)
    except (ExtractError, kit.KitError) as error:
        print(f"line: FAIL, {error}", file=sys.stderr)
        return 1

    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_suffix(".partial")
    partial.write_text(done.text)
    partial.replace(output)
    print(f"{output}: {done.segments} segments, {done.cells} UCs, {done.inserted} elements inserted")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["line"]:
        return line_main(argv[1:])

    parser = argparse.ArgumentParser(prog="python3 -m murpacells.extract",
                                     description="Extract cells that hold inductor2 with kpex, into build/extracted/.",
                                     epilog="python3 -m murpacells.extract line IN OUT writes the line-aware "
                                            "form of a driver netlist instead.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--venv", type=Path, default=VENV, help="the kpex venv (default build/venv-kpex)")
    arguments = parser.parse_args(argv)

    failed = 0
    for cell in arguments.cells:
        build = Path("build")
        try:
            done = extract(cell, build / "gds" / f"{cell}.gds", build / "netlists" / f"{cell}.spice",
                           build / "extracted" / f"{cell}.spice", build / "kpex" / cell, arguments.venv)
        except (ExtractError, kit.KitError) as error:
            print(f"{cell}: FAIL, {error}")
            failed += 1
            continue
        feed_text = ", ".join(f"{feed.port} {feed.ohms * 1e3:.1f} mOhm" for feed in done.feeds)
        print(f"{cell}: {done.path}, {done.devices} device{'s' * (done.devices != 1)}, "
              f"{done.capacitance * 1e15:.3f} fF of wiring, feeds {feed_text}, {done.seconds:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
