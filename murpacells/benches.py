# ==========================================================================
# benches.py   xschem testbench to signoff deck converter
# ==========================================================================

import argparse
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

from murpacells import kit

PLACEHOLDER = re.compile(r"CACE(\{[^}\n]*\}|\[[^\]\n]*\])")
CORNER_LIB = re.compile(r"(?i)^\.lib\s+['\"]?(?:\S*/)?corner(?:HBT|RES|CAP|MOSlv|MOShv|DIO)\.lib['\"]?\s+\S+\s*$")
DATA_FILE = re.compile(r"CACE\{simpath\}/CACE\{filename\}_CACE\{N\}(\.\w+)")
FIGURE = re.compile(r"(?i)^(print|meas|measure)\s+\S|^echo\b.*\b\w+\s*=\s*\S")
CONDITION = re.compile(r"^(\w+)=(\S+)$")
MARKER = re.compile(r"^\*@\s*(.*)$")
FIGURE_NAME = re.compile(r"^[A-Za-z_]\w*$")

# markers that a command bench expands at run time, kept as they are
RUN_TIME = {"pulse_line"}
LV_MODEL = re.compile(r"(?i)^sg13_lv_(nmos|pmos)$")
SAVE = re.compile(r"(?i)^\.?save\s+(?!all\s*$)\S")
WORD = re.compile(r"(?:\{[^{}]*\}|'[^']*'|[^\s{}']+)+")

# ngspice reads both names as ground, inside a subcircuit too
GROUND = "0"
GROUND_NAMES = ("0", "gnd")

# placeholders that the conversion maps itself
OWN = ("vdd", "simpath", "filename", "N", "DUT_path")


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Probe:
    name: str               # flat instance name, as ngspice flattens it
    model: str              # lower case
    nets: tuple             # flat d g s b, with ground as 0


# --------------------------------------------------------------------------
# Conversion
# --------------------------------------------------------------------------

def convert(netlist, name, conditions=None, lv_netlist=None, lv_name="LVS netlist"):
    conditions = conditions or {}
    lines = netlist.splitlines()
    if not lines:
        raise BenchError(f"{name}: the netlist is empty")
    for condition in conditions:
        if condition in OWN:
            raise BenchError(f"{name}: CACE{{{condition}}} is set by the conversion, not by a condition")
        if f"CACE{{{condition}}}" not in netlist:
            raise BenchError(f"{name}: the testbench has no CACE{{{condition}}}, so the condition {condition} would change nothing")

    probes = lv_plan(lines, name, lv_netlist, lv_name)

    kept = [f"* {name} testbench"]
    control = False
    seen_control = False
    figures = 0
    supply = False

    for number, line in enumerate(lines[1:], start=2):
        for condition, value in conditions.items():
            line = line.replace(f"CACE{{{condition}}}", value)
        word = line.split()[0].lower() if line.split() else ""

        # models, temperature and cells come from signoff
        if word == ".lib":
            if not CORNER_LIB.match(line.strip()):
                raise BenchError(f"{name}, line {number}: '{line.strip()}' is not a kit corner file, and signoff refuses a .lib of the deck's own")
            continue
        if word == ".temp":
            continue
        if word in (".include", ".inc") and "CACE{DUT_path}" in line:
            continue

        marker = MARKER.match(line.strip())
        if marker and marker[1].split() and marker[1].split()[0] in RUN_TIME:
            if not control:
                raise BenchError(f"{name}, line {number}: the marker '{line.strip()}' is outside the .control block")
            kept.append(line)
            continue
        if marker:
            if not control:
                raise BenchError(f"{name}, line {number}: the marker '{line.strip()}' is outside the .control block")
            fields = marker[1].split()
            expanded = lv_stress_lines(probes, *fields[2:]) if fields[0] == "lv_stress" else lv_print_lines(probes)
            figures += sum(1 for one in expanded if FIGURE.match(one.strip()))
            kept += expanded
            continue

        if "CACE{vdd}" in line:
            supply = True
            line = line.replace("CACE{vdd}", "{vdd}")
        line = DATA_FILE.sub(lambda match: name + match[1], line)

        left = PLACEHOLDER.findall(line)
        if left:
            raise BenchError(f"{name}, line {number}: CACE placeholder {', '.join('CACE' + one for one in left)} has no signoff form")

        if word == ".control":
            kept.append(line)
            if probes and not seen_control:
                kept += lv_start_lines(probes, any(SAVE.match(one.strip()) for one in lines))
            control = seen_control = True
            continue
        elif word == ".endc":
            control = False
        elif control and FIGURE.match(line.strip()):
            figures += 1

        kept.append(line)

    if not seen_control:
        raise BenchError(f"{name}: the testbench has no .control block")
    if control:
        raise BenchError(f"{name}: the .control block is not closed by .endc")
    if not figures:
        raise BenchError(f"{name}: the control block prints no figure as 'name = number'")
    if not supply:
        raise BenchError(f"{name}: no supply placeholder CACE{{vdd}}, so signoff cannot feed the cells from {{vdd}}")

    return "\n".join(kept) + "\n"


# --------------------------------------------------------------------------
# Netlist reading
# --------------------------------------------------------------------------

@dataclass
class Cell:
    ports: list
    body: list              # (line number, words) of every element


def statements(text, source, first=1):
    """(line number, text) of every statement, continuations joined and comments dropped."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=first):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise BenchError(f"{source}, line {number}: a continuation line with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:].strip())
        else:
            joined.append((number, stripped))
    return joined


def words(statement, source, number):
    # 'w = 1u' and 'w={a + b}' are one word each
    statement = re.sub(r"\s*=\s*", "=", statement)
    found = WORD.findall(statement)
    if "".join(found) != re.sub(r"\s+", "", statement) or not found:
        raise BenchError(f"{source}, line {number}: cannot read '{statement}'")
    return found


def positional(tokens):
    return [token for token in tokens[1:] if "=" not in token and token.lower() != "params:"]


def element(tokens, source, number):
    """(instance, nets, subcircuit or model) of an X or M line, None for any other element."""
    letter = tokens[0][0].lower()
    nets = positional(tokens)
    if letter == "m":
        if len(nets) < 5:
            raise BenchError(f"{source}, line {number}: the MOS line '{' '.join(tokens)}' has no four nets and model")
        return tokens[0].lower(), nets[:4], nets[4]
    if letter == "x":
        if len(nets) < 2:
            raise BenchError(f"{source}, line {number}: the instance line '{' '.join(tokens)}' has no nets and subcircuit")
        return tokens[0].lower(), nets[:-1], nets[-1]
    return None


def read_cells(text, source):
    """Subcircuits by lower-case name, and the .global nets."""
    cells = {}
    shared = set()
    open_cell = None

    for number, statement in statements(text, source):
        tokens = words(statement, source, number)
        keyword = tokens[0].lower()

        if keyword == ".subckt":
            if open_cell:
                raise BenchError(f"{source}, line {number}: .subckt inside .subckt {open_cell[0]}")
            if len(tokens) < 2:
                raise BenchError(f"{source}, line {number}: .subckt with no name")
            cell = tokens[1].lower()
            if cell in cells:
                raise BenchError(f"{source}, line {number}: the subcircuit {cell} is defined twice")
            open_cell = (cell, Cell([net.lower() for net in positional(tokens[1:])], []))
        elif keyword == ".ends":
            if not open_cell:
                raise BenchError(f"{source}, line {number}: .ends with no open .subckt")
            cells[open_cell[0]] = open_cell[1]
            open_cell = None
        elif keyword == ".global":
            shared |= {net.lower() for net in tokens[1:]}
        elif keyword.startswith("."):
            continue
        elif keyword[0].isalpha():
            element(tokens, source, number)
            if open_cell:
                open_cell[1].body.append((number, tokens))
        else:
            raise BenchError(f"{source}, line {number}: cannot read '{statement}'")

    if open_cell:
        raise BenchError(f"{source}: the subcircuit {open_cell[0]} is not closed by .ends")
    return cells, shared


def find_instance(lines, instance, name):
    """Nets and subcircuit of one top-level instance of the testbench; lines[0] is the title."""
    depth = 0
    control = False
    for number, statement in statements("\n".join(lines[1:]), name, first=2):
        keyword = statement.split()[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0 and keyword == instance:
            _, nets, cell = element(words(statement, name, number), name, number)
            return nets, cell
    raise BenchError(f"{name}: the testbench has no instance {instance}")


# --------------------------------------------------------------------------
# sg13_lv stress probes
# --------------------------------------------------------------------------

def lv_probes(bench, instance, lv_netlist, name="testbench", lv_name="LVS netlist"):
    """Every sg13_lv device in the hierarchy under one instance of the testbench, with flat nets."""
    # schematic imports this module, so its list of kit subcircuits is read here
    from murpacells.schematic import LIBRARY_LOWER

    instance = instance.lower()
    if instance[0] != "x":
        raise BenchError(f"{name}: {instance} is not a subcircuit instance")
    nets, cell = find_instance(bench.splitlines(), instance, name)
    cells, shared = read_cells(lv_netlist, lv_name)
    if cell.lower() not in cells:
        raise BenchError(f"{lv_name}: no .subckt {cell}, the cell of {instance}")

    def top(net):
        net = net.lower()
        return GROUND if net in GROUND_NAMES else net

    found = []

    def walk(cell, actual, path, above):
        definition = cells[cell]
        if len(actual) != len(definition.ports):
            raise BenchError(f"{lv_name}: {path} connects {len(actual)} nets to the {len(definition.ports)} ports of {cell}")
        connected = dict(zip(definition.ports, actual))

        # a port named gnd is ground in ngspice whatever the parent connects, so ground wins
        def flat(net):
            net = net.lower()
            if net in GROUND_NAMES:
                return GROUND
            if net in connected:
                return connected[net]
            if net in shared:
                return net
            return f"{path}.{net}"

        for number, tokens in definition.body:
            parsed = element(tokens, lv_name, number)
            if parsed is None:
                continue
            inner, inner_nets, model = parsed
            if LV_MODEL.match(model):
                if len(inner_nets) != 4:
                    raise BenchError(f"{lv_name}, line {number}: the {model} device {inner} has {len(inner_nets)} nets, not d g s b")
                flat_name = f"{path}.{inner}" if inner[0] == "x" else f"{inner[0]}.{path}.{inner}"
                found.append(Probe(flat_name, model.lower(), tuple(flat(net) for net in inner_nets)))
            elif inner[0] == "m":
                continue
            elif model.lower() in cells:
                if model.lower() in above:
                    raise BenchError(f"{lv_name}, line {number}: {model} instantiates itself through {' '.join(above)}")
                walk(model.lower(), [flat(net) for net in inner_nets], f"{path}.{inner}", above + [model.lower()])
            elif model.lower() not in LIBRARY_LOWER:
                raise BenchError(f"{lv_name}, line {number}: the subcircuit {model} of {inner} is not defined")

    walk(cell.lower(), [top(net) for net in nets], instance, [cell.lower()])
    if not found:
        raise BenchError(f"{lv_name}: no sg13_lv device under {instance} ({cell})")
    return found


def lv_variable(probe):
    return "lv_" + re.sub(r"\W", "_", probe.name) + "_v"


def lv_plan(lines, name, lv_netlist, lv_name):
    """Probes for the lv_stress markers of a testbench, after checking the markers."""
    instances = set()
    plot_figures = {}
    printed = False
    for number, line in enumerate(lines[1:], start=2):
        marker = MARKER.match(line.strip())
        if not marker:
            continue
        fields = marker[1].split()
        if len(fields) == 1 and fields[0] in RUN_TIME:
            continue
        if len(fields) in (2, 3) and fields[0] == "lv_stress":
            instances.add(fields[1].lower())
            if len(fields) == 3:
                if not FIGURE_NAME.match(fields[2]):
                    raise BenchError(f"{name}, line {number}: '{fields[2]}' is not a figure name")
                if fields[2] in plot_figures:
                    raise BenchError(f"{name}, line {number}: the figure {fields[2]} is printed by line {plot_figures[fields[2]]} too")
                plot_figures[fields[2]] = number
        elif fields == ["lv_stress_print"]:
            if not instances:
                raise BenchError(f"{name}, line {number}: lv_stress_print comes before any lv_stress marker")
            printed = True
        else:
            raise BenchError(f"{name}, line {number}: '{line.strip()}' is not '*@ lv_stress INSTANCE' or '*@ lv_stress_print'")

    if not instances:
        if lv_netlist is not None:
            raise BenchError(f"{name}: an LVS netlist is given but the testbench has no '*@ lv_stress INSTANCE' marker")
        return []
    if lv_netlist is None:
        raise BenchError(f"{name}: the lv_stress marker needs the LVS netlist (--lv-netlist)")
    if len(instances) > 1:
        raise BenchError(f"{name}: the lv_stress markers name more than one instance ({', '.join(sorted(instances))})")
    if not printed:
        raise BenchError(f"{name}: lv_stress markers with no '*@ lv_stress_print'")

    probes = lv_probes("\n".join(lines), instances.pop(), lv_netlist, name, lv_name)
    variables = [lv_variable(probe) for probe in probes]
    if len(set(variables)) != len(variables):
        raise BenchError(f"{name}: two sg13_lv devices share one figure name")
    for figure, number in plot_figures.items():
        if figure in ("lv_stress_v", "lv_devices", *variables):
            raise BenchError(f"{name}, line {number}: the figure {figure} is printed by lv_stress_print")
    return probes


def lv_start_lines(probes, saving):
    lines = ["* lv_stress running maxima, -1 until a plot is probed"]
    lines += [f"set {lv_variable(probe)} = -1" for probe in probes]

    # A testbench that saves chosen vectors would drop the probed nets from its plots.
    if saving:
        nets = sorted({net for probe in probes for net in probe.nets if net != GROUND})
        lines.append("save " + " ".join(nets))
    return lines


def lv_pair(first, second):
    if first == second:
        return "0"
    if GROUND in (first, second):
        return f"vecmax(abs(v({first if second == GROUND else second})))"
    return f"vecmax(abs(v({first}) - v({second})))"


def lv_stress_lines(probes, figure=None):
    """Control lines that fold the greatest terminal pair voltage of the current plot into each device's maximum,
    and print the greatest of the current plot alone under figure, if one is named."""

    # A let vector belongs to its plot, and op, tran and linearize each start a new one, so
    # every maximum is carried in a set variable through $&, which keeps six significant digits.
    lines = [f"* lv_stress, {len(probes)} sg13_lv devices", "let lv_pairs = vector(7)"]
    if figure:
        lines.append("let lv_plot = 0")
    for probe in probes:
        variable = lv_variable(probe)
        lines.append(f"* {probe.name} {probe.model} {' '.join(probe.nets)}")
        lines.append(f"let lv_pairs[0] = ${variable}")
        for index, (first, second) in enumerate(combinations(probe.nets, 2), start=1):
            lines.append(f"let lv_pairs[{index}] = {lv_pair(first, second)}")
        lines += ["let lv_peak = vecmax(lv_pairs)", f"set {variable} = $&lv_peak"]
        if figure:
            lines += ["let lv_pairs[0] = lv_plot", "let lv_plot = vecmax(lv_pairs)"]
    if figure:
        lines.append(f"echo {figure} = $&lv_plot")
    return lines


def lv_print_lines(probes):
    lines = ["* lv_stress figures", f"let lv_each = vector({len(probes)})"]
    lines += [f"let lv_each[{index}] = ${lv_variable(probe)}" for index, probe in enumerate(probes)]
    lines += [
        "let lv_peak = vecmax(lv_each)",
        "if lv_peak lt 0",
        "echo lv_stress error: no plot was probed before lv_stress_print",
        "else",
        f"echo lv_devices = {len(probes)}",
        "echo lv_stress_v = $&lv_peak",
    ]
    lines += [f"echo {lv_variable(probe)} = ${lv_variable(probe)}" for probe in probes]
    return lines + ["end"]


# --------------------------------------------------------------------------
# Netlisting with xschem
# --------------------------------------------------------------------------

def xschemrc():
    try:
        path = kit.xschemrc()
    except kit.KitError as error:
        raise BenchError(str(error)) from None
    if not path.is_file():
        raise BenchError(f"the kit's xschemrc is missing ({path}); set PDK_ROOT")
    return path


def run_xschem(schematic, symbols, tcl="", strict=False):
    """Netlist one schematic with the kit's xschemrc and the project's symbols, and return the text."""
    schematic = Path(schematic).resolve()

    # xschem may exit 1 without a netlist where HOME has no .xschem
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, PDK=kit.KIT)

    with tempfile.TemporaryDirectory(prefix="xschem-") as folder:
        output = Path(folder) / f"{schematic.stem}.spice"
        log = Path(folder) / "xschem.log"
        command = [
            "xschem", "-n", "-s", "-q", "-x",
            "--rcfile", str(xschemrc()),
            "--tcl", f"set undo_type memory; {tcl}append XSCHEM_LIBRARY_PATH :{symbols}",
            "-o", folder, "-N", output.name, "-l", str(log),
            str(schematic),
        ]
        try:
            done = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=120)
        except FileNotFoundError:
            raise BenchError("xschem is not installed") from None
        except subprocess.TimeoutExpired:
            raise BenchError(f"{schematic.name}: xschem did not finish within 120 s") from None

        messages = log.read_text(errors="replace") if log.is_file() else ""
        problems = [line for line in (messages + done.stderr).splitlines() if line.startswith("Error")]
        if done.returncode != 0 or (strict and problems):
            raise BenchError(f"{schematic.name}: xschem exited with {done.returncode}: " + ("; ".join(problems) or done.stderr.strip() or "no message"))
        if not output.is_file():
            raise BenchError(f"{schematic.name}: xschem wrote no netlist")

        text = output.read_text()

    missing = re.findall(r"(?m)^\*\s+(\S+)\s+-\s+(\S+)\s+IS MISSING", text)
    if missing:
        raise BenchError(f"{schematic.name}: xschem found no symbol for " + ", ".join(f"{instance} ({symbol})" for instance, symbol in missing))
    return text


def netlist(schematic):
    schematic = Path(schematic).resolve()
    if not schematic.is_file():
        raise BenchError(f"{schematic}: no such testbench")

    # Project symbols sit one folder above the testbenches (xschem/ above xschem/tb/)
    return run_xschem(schematic, schematic.parent.parent)


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def parse_conditions(pairs):
    conditions = {}
    for pair in pairs:
        match = CONDITION.match(pair)
        if not match:
            raise BenchError(f"--condition {pair!r} is not NAME=VALUE")
        if match[1] in conditions:
            raise BenchError(f"--condition {match[1]} is given twice")
        conditions[match[1]] = match[2]
    return conditions


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m murpacells.benches", description="Netlist an xschem testbench and write the deck that signoff reads.")
    parser.add_argument("schematic", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--condition", action="append", default=[], metavar="NAME=VALUE",
                        help="value of a CACE condition placeholder CACE{NAME} (repeatable)")
    parser.add_argument("--lv-netlist", type=Path, metavar="PATH",
                        help="LVS schematic netlist of the cell that '*@ lv_stress INSTANCE' probes")
    arguments = parser.parse_args(argv)

    try:
        conditions = parse_conditions(arguments.condition)
        lv_netlist = None
        if arguments.lv_netlist:
            if not arguments.lv_netlist.is_file():
                raise BenchError(f"{arguments.lv_netlist}: no such LVS netlist")
            lv_netlist = arguments.lv_netlist.read_text()
        deck = convert(netlist(arguments.schematic), arguments.schematic.stem, conditions,
                       lv_netlist, str(arguments.lv_netlist))
    except BenchError as error:
        print(f"benches: {error}", file=sys.stderr)
        return 1

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(deck)
    return 0


if __name__ == "__main__":
    sys.exit(main())
