# ==========================================================================
# pulse.py   pulse_line command bench, ring-down on the line-aware netlist
# ==========================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from murpacells import extract
from murpacells.rf import ringdown
from murpacells.rf.ringdown import PULSE_AMPLITUDE, PULSE_DELAY, PULSE_EDGE, PULSE_WIDTH, SLOT, STEP

NAME      = "pulse_line"
MARKER    = "*@ pulse_line"
INSTANCE  = "xdut"
DIGITS    = 10              # numdgt of wrdata

ENVIRONMENT = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR")
ERROR_LINE  = re.compile(r"(?im)^\s*error\b.*$")
ABORTED     = re.compile(r"(?im)^.*(simulation\(s\) aborted|timestep too small).*$")
PAIR_NAME   = re.compile(r"[a-z][a-z0-9_]*")


class PulseError(Exception):
    pass


# --------------------------------------------------------------------------
# Subcircuits of the line-aware netlist
# --------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case as ngspice reads them."""
    lines = []
    for line in text.splitlines():
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def positional(words):
    """Words up to the first parameter."""
    kept = []
    for word in words:
        if "=" in word or word == "params:":
            break
        kept.append(word)
    return kept


def subcircuits(text):
    """Ports and element lines of every .subckt, by name."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1:
            current = {"ports": positional(words[2:]), "elements": []}
            found[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif current is not None and not words[0].startswith("."):
            current["elements"].append(words)
    return found


def instance_cell(words):
    """Subcircuit name of an X line, the last word before its parameters."""
    kept = positional(words)
    return kept[-1] if len(kept) > 1 else None


def check_node(cells, top, path):
    """A flat node name must reach a node inside a subcircuit, not a port of one.

    ngspice names a port after the net that it meets one level up, so a source on the port's own
    flat name meets nothing and silently makes a new node of its own."""
    flat = f"{INSTANCE}.{path}"
    parts = path.lower().split(".")
    cell = top
    for part in parts[:-1]:
        element = next((words for words in cells[cell]["elements"] if words[0] == part), None)
        if element is None or not part.startswith("x"):
            raise PulseError(f"{flat}: {cell} holds no instance {part}")
        cell = instance_cell(element)
        if cell not in cells:
            raise PulseError(f"{flat}: {part} is an instance of {cell}, which the line-aware netlist does not define")

    node = parts[-1]
    if node in cells[cell]["ports"]:
        raise PulseError(f"{flat}: {node} is a port of {cell}, and ngspice names that node after the net it "
                         "meets one level up, so a source there would meet nothing")
    if not any(node in positional(words[1:]) for words in cells[cell]["elements"]):
        raise PulseError(f"{flat}: no element of {cell} connects to a node {node}")


def check_pairs(pairs, cells, top):
    if not pairs:
        raise PulseError("murpacells.extract.pulse_pairs found no pair")
    names = set()
    for pair in pairs:
        if len(pair) != 3:
            raise PulseError(f"pulse pair {pair!r} is not (name, node a, node b)")
        name, first, second = pair
        if not PAIR_NAME.fullmatch(name):
            raise PulseError(f"pulse pair {name!r}: ngspice writes vector names in lower case, so the name must "
                             "be a lower-case word")
        if name in names:
            raise PulseError(f"pulse pair {name} is named twice")
        names.add(name)
        if first.lower() == second.lower():
            raise PulseError(f"pulse pair {name}: both ends are {first}")
        for path in (first, second):
            check_node(cells, top, path)


# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------

def split_template(text, name):
    """Circuit lines and control block of a converted testbench, without its title and .end."""
    lines = text.splitlines()
    if not lines:
        raise PulseError(f"{name}: the template is empty")

    circuit, control, blocks = [], [], 0
    inside = False
    for line in lines[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            if inside:
                raise PulseError(f"{name}: a .control block opens inside another")
            inside = True
            blocks += 1
        if inside:
            control.append(line)
        elif word != ".end":
            circuit.append(line)
        if word == ".endc":
            if not inside:
                raise PulseError(f"{name}: .endc closes no .control block")
            inside = False

    if blocks != 1:
        raise PulseError(f"{name}: the template holds {blocks} .control blocks, where the bench needs exactly one")
    if inside:
        raise PulseError(f"{name}: the .control block is not closed by .endc")
    markers = sum(line.strip() == MARKER for line in lines)
    inner = sum(line.strip() == MARKER for line in control)
    if markers != 1:
        raise PulseError(f"{name}: the marker line '{MARKER}' appears {markers} times, where it must appear once")
    if inner != 1:
        raise PulseError(f"{name}: the marker line '{MARKER}' lies outside the .control block")
    return circuit, control


def driver_cell(circuit, name):
    instances = [line.split() for line in circuit if line.split()[:1] and line.split()[0].lower() == INSTANCE]
    if len(instances) != 1:
        raise PulseError(f"{name}: the template holds {len(instances)} instances {INSTANCE}, where it needs one")
    cell = instance_cell([word.lower() for word in instances[0]])
    if cell is None:
        raise PulseError(f"{name}: the {INSTANCE} line names no subcircuit")
    return cell


def slot_start(index):
    return index * SLOT + PULSE_DELAY


def sources(pairs):
    return [f"Ipulse_{pair} {INSTANCE}.{first} {INSTANCE}.{second} "
            f"PULSE(0 {PULSE_AMPLITUDE:.12g} {slot_start(index):.12g} {PULSE_EDGE:.12g} {PULSE_EDGE:.12g} {PULSE_WIDTH:.12g} 1)"
            for index, (pair, first, second) in enumerate(pairs)]


def control_lines(pairs):
    count = len(pairs)
    nodes = list(dict.fromkeys(f"v({INSTANCE}.{node})" for _, first, second in pairs for node in (first, second)))
    names = [f"vd_{pair}" for pair, _, _ in pairs]
    lines = [
        "* generated by murpacells.pulse",
        "set num_threads = 1",
        "",
        "* schedule, one slot per pair, the pulse as its start",
        "setplot new",
        f"let slot_start_s = vector({count})*{SLOT:.12g} + {PULSE_DELAY:.12g}",
        f"let slot_stop_s = (vector({count}) + 1)*{SLOT:.12g}",
        "setscale slot_start_s",
        f"set numdgt = {DIGITS}",
        "set wr_singlescale",
        "unset wr_vecnames",
        f"wrdata {NAME}.sched slot_stop_s",
        "",
        "* pulses",
        "save " + " ".join(nodes),
        # At the largest step of 0.5 ps a 60 GHz tank reads its decay over a slot
        # within 0.4 dB, and at 1 ps 1.4 dB short. The print step is half of it,
        # because with the two equal one 3 ns slot of the driver ran past 400 s.
        f"tran {STEP / 2:.12g} {count * SLOT:.12g} 0 {STEP:.12g}",
        "linearize",
    ]
    lines += [f"let vd_{pair} = v({INSTANCE}.{first}) - v({INSTANCE}.{second})" for pair, first, second in pairs]
    lines += [
        "set wr_vecnames",
        f"wrdata {NAME}.wave " + " ".join(names),
        f"let pulse_slots = {count}",
    ]
    return lines


def deck(template, name, header, line_netlist, pairs):
    circuit, control = split_template(template, name)
    generated = control_lines(pairs)
    control = [new for line in control for new in (generated if line.strip() == MARKER else [line])]
    lines = [f"* {NAME} testbench, antiphase pulses on the line-aware netlist",
             f'.include "{header}"', f'.include "{line_netlist}"']
    lines += circuit + [""] + sources(pairs) + [""] + control + [".end"]
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
# Run
# --------------------------------------------------------------------------

def environment():
    missing = [variable for variable in ENVIRONMENT if not os.environ.get(variable)]
    if missing:
        raise PulseError(f"{', '.join(missing)} not set; signoff sets them for a command bench")
    return [Path(os.environ[variable]).resolve() for variable in ENVIRONMENT]


def read(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PulseError(f"cannot read the {what} {path}: {error}") from None


def line_aware(text):
    try:
        return extract.line_aware(text), list(extract.pulse_pairs(text))
    except extract.ExtractError as error:
        raise PulseError(f"murpacells.extract cannot build the line-aware netlist: {error}") from None


def simulate(folder):
    outputs = [folder / f"{NAME}.wave", folder / f"{NAME}.sched"]
    for output in outputs:
        output.unlink(missing_ok=True)

    # OpenBLAS starts its own threads beside ngspice's, so both are held to one.
    variables = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", f"{NAME}.sp"], cwd=folder, env=variables,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise PulseError("ngspice is not installed") from None
    log = done.stdout + done.stderr
    (folder / f"{NAME}.log").write_text(log)

    where = folder / f"{NAME}.log"
    if done.returncode != 0:
        raise PulseError(f"ngspice exited with {done.returncode}, see {where}")
    problems = ERROR_LINE.findall(log) + [match[0] for match in ABORTED.finditer(log)]
    if problems:
        raise PulseError(f"ngspice reported '{problems[0].strip()}', see {where}")
    for output in outputs:
        if not output.is_file():
            raise PulseError(f"ngspice wrote no {output.name}, see {where}")
    return outputs


def run(template_path):
    netlist_path, header_path, folder = environment()
    template = read(template_path, "template")
    text, pairs = line_aware(read(netlist_path, "netlist"))
    read(header_path, "header")

    name = Path(template_path).stem
    circuit, _ = split_template(template, name)
    check_pairs(pairs, subcircuits(text), driver_cell(circuit, name))

    folder.mkdir(parents=True, exist_ok=True)
    line_netlist = folder / "line.spice"
    line_netlist.write_text(text)
    (folder / f"{NAME}.sp").write_text(deck(template, name, header_path, line_netlist.name, pairs))

    wave, schedule = simulate(folder)
    try:
        results = ringdown.measure(ringdown.read_waveforms(wave), ringdown.read_schedule(schedule), schedule)
    except ringdown.RingdownError as error:
        raise PulseError(str(error)) from None
    measured = [result.pair for result in results]
    expected = [pair for pair, _, _ in pairs]
    if measured != expected:
        raise PulseError(f"{wave}: the columns name {', '.join(measured)}, where the pairs are {', '.join(expected)}")
    return ringdown.figures(results)


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m murpacells.pulse",
                                     description="Run the antiphase pulse bench on the line-aware netlist and print the ring-down figures.")
    parser.add_argument("template", type=Path, help=f"converted testbench with the marker line '{MARKER}' in its control block")
    arguments = parser.parse_args(argv)

    try:
        table = run(arguments.template)
    except PulseError as error:
        print(f"pulse: {error}", file=sys.stderr)
        return 1

    ringdown.print_figures(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
