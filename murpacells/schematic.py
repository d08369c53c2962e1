# ==========================================================================
# schematic.py   xschem cell schematic to self-contained subcircuit
# ==========================================================================

import argparse
import re
import sys
from pathlib import Path

from murpacells import benches

# Subcircuits that the kit's model files or build/models/passives.lib hold
LIBRARY = {
    "cap_cmim", "cap_rfcmim", "rppd", "rsil", "rhigh",
    "npn13G2", "npn13G2l", "npn13G2v",
    "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
    "inductor2", "topmetal2_line",
}
LIBRARY_LOWER = {name.lower() for name in LIBRARY}

SUBCKT = re.compile(r"(?im)^\s*\.subckt\s+(\S+)")


class SchematicError(Exception):
    pass


# --------------------------------------------------------------------------
# Netlist reading
# --------------------------------------------------------------------------

def statements(text):
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def instances(text):
    """Instance name -> (nets, subcircuit, parameters) for every X line."""
    found = {}
    for statement in statements(text):
        if statement[0] not in "xX":
            continue
        words = statement.split()
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise SchematicError(f"'{statement}' names no nets and subcircuit")
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        found[words[0]] = (positional[:-1], positional[-1], parameters)
    return found


def defined(text):
    return {name.lower() for name in SUBCKT.findall(text)}


# --------------------------------------------------------------------------
# Netlisting with xschem
# --------------------------------------------------------------------------

def netlist(schematic):
    schematic = Path(schematic).resolve()
    if not schematic.is_file():
        raise SchematicError(f"{schematic}: no such schematic")

    try:
        text = benches.run_xschem(schematic, schematic.parent, tcl="set top_is_subckt 1; ", strict=True)
    except benches.BenchError as error:
        raise SchematicError(str(error)) from None

    if schematic.stem.lower() not in defined(text):
        raise SchematicError(f"{schematic.name}: xschem wrote no .subckt {schematic.stem}")
    return text


# --------------------------------------------------------------------------
# Subcircuits of the cells it instantiates
# --------------------------------------------------------------------------

def wanted(text):
    have = defined(text) | LIBRARY_LOWER
    return sorted({cell for _, cell, _ in instances(text).values() if cell.lower() not in have})


def assemble(text, netlists):
    netlists = Path(netlists)
    parts = [text.rstrip() + "\n"]
    appended = set()
    pending = wanted(text)

    while pending:
        cell = pending.pop(0)
        if cell.lower() in appended:
            continue
        path = netlists / f"{cell}.spice"
        if not path.is_file():
            raise SchematicError(f"no netlist {path} for the subcircuit {cell}")
        body = path.read_text()
        if cell.lower() not in defined(body):
            raise SchematicError(f"{path} holds no .subckt {cell}")
        appended.add(cell.lower())
        parts.append(body.rstrip() + "\n")
        pending += [name for name in wanted(body) if name.lower() not in appended]

    return "\n".join(parts)


def build(schematic, netlists):
    return assemble(netlist(schematic), netlists)


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m murpacells.schematic", description="Netlist a cell schematic as a subcircuit and append the subcircuits it instantiates.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--schematic", type=Path, help="default xschem/CELL.sch")
    parser.add_argument("--netlists", type=Path, default=Path("build/netlists"))
    parser.add_argument("-o", "--output", type=Path, required=True)
    arguments = parser.parse_args(argv)

    schematic = arguments.schematic or Path("xschem") / f"{arguments.cell}.sch"
    if schematic.stem != arguments.cell:
        print(f"schematic: {schematic} would be netlisted as {schematic.stem}, not {arguments.cell}", file=sys.stderr)
        return 1

    try:
        text = build(schematic, arguments.netlists)
    except SchematicError as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 1

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
