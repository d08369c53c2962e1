# ==========================================================================
# benches.py   xschem testbench to signoff deck converter
# ==========================================================================

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from murpacells import kit

PLACEHOLDER = re.compile(r"CACE(\{[^}\n]*\}|\[[^\]\n]*\])")
CORNER_LIB = re.compile(r"(?i)^\.lib\s+['\"]?(?:\S*/)?corner(?:HBT|RES|CAP|MOSlv|MOShv|DIO)\.lib['\"]?\s+\S+\s*$")
DATA_FILE = re.compile(r"CACE\{simpath\}/CACE\{filename\}_CACE\{N\}(\.\w+)")
FIGURE = re.compile(r"(?i)^(print|meas|measure)\s+\S|^echo\b.*\b\w+\s*=\s*\S")
CONDITION = re.compile(r"^(\w+)=(\S+)$")

# placeholders that the conversion maps itself
OWN = ("vdd", "simpath", "filename", "N", "DUT_path")


class BenchError(Exception):
    pass


# --------------------------------------------------------------------------
# Conversion
# --------------------------------------------------------------------------

def convert(netlist, name, conditions=None):
    conditions = conditions or {}
    lines = netlist.splitlines()
    if not lines:
        raise BenchError(f"{name}: the netlist is empty")
    for condition in conditions:
        if condition in OWN:
            raise BenchError(f"{name}: CACE{{{condition}}} is set by the conversion, not by a condition")
        if f"CACE{{{condition}}}" not in netlist:
            raise BenchError(f"{name}: the testbench has no CACE{{{condition}}}, so the condition {condition} would change nothing")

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

        if "CACE{vdd}" in line:
            supply = True
            line = line.replace("CACE{vdd}", "{vdd}")
        line = DATA_FILE.sub(lambda match: name + match[1], line)

        left = PLACEHOLDER.findall(line)
        if left:
            raise BenchError(f"{name}, line {number}: CACE placeholder {', '.join('CACE' + one for one in left)} has no signoff form")

        if word == ".control":
            control = seen_control = True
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
    arguments = parser.parse_args(argv)

    try:
        conditions = parse_conditions(arguments.condition)
        deck = convert(netlist(arguments.schematic), arguments.schematic.stem, conditions)
    except BenchError as error:
        print(f"benches: {error}", file=sys.stderr)
        return 1

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(deck)
    return 0


if __name__ == "__main__":
    sys.exit(main())
