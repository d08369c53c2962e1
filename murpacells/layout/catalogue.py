# ==========================================================================
# catalogue.py   off-grid primitive sizes held by signoff
# ==========================================================================

import argparse
import re
import sys
from pathlib import Path

from murpacells.layout import bypass_params, passive_params, shield_params
from murpacells.layout.sizes import SizeError

GENERATORS = {
    "inductor":      passive_params,
    "topmetal_line": passive_params,
    "guard_ring":    shield_params,
    "ground_shield": shield_params,
    "cmim_array":    bypass_params,
    "rppd_array":    bypass_params,
    "damped_bypass": bypass_params,
}

# kit device of a schematic line, the primitive that draws it, and the
# schematic parameter behind each of the primitive's keys
DEVICES = {
    "inductor2": ("inductor",   {"w": "w", "s": "s", "d": "d", "nr": "nr_r"}),
    "cap_cmim":  ("cmim_array", {"w": "w", "l": "l", "m": "m"}),
    "rppd":      ("rppd_array", {"w": "w", "l": "l", "m": "m"}),
}

SI = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "k": 1e3, "meg": 1e6}


class CatalogueError(Exception):
    pass


# --------------------------------------------------------------------------
# Off-grid cells
# --------------------------------------------------------------------------

def off_grid():
    """Every off-grid cell name, in the generators' order."""
    cells = []
    for primitive, params in GENERATORS.items():
        for size in params.OFF_GRID[primitive]:
            cells.append(params.cell_name(primitive, size))
    return cells


# --------------------------------------------------------------------------
# Sizes that a schematic's kit devices ask for
# --------------------------------------------------------------------------

def number(text, where):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[munpfk])?", text.strip().lower())
    if not match:
        raise CatalogueError(f"{where}: {text!r} is not a number")
    return float(match[1]) * SI[match[2] or ""]


def device_cells(netlist_path, subckts=None):
    """Cell name for every inductor2, cap_cmim and rppd line of a netlist, or of its named subcircuits."""
    path = Path(netlist_path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CatalogueError(f"{path}: {error.strerror}") from None

    joined = []
    for number_of_line, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number_of_line, line))

    cells, inside, seen = {}, None, set()
    for number_of_line, line in joined:
        words = line.split()
        if words[:1] == [".subckt"] and len(words) > 1:
            inside = words[1]
            seen.add(inside)
            continue
        if words[:1] == [".ends"]:
            inside = None
            continue
        if not words or words[0][0] not in "Xx" or (subckts is not None and inside not in subckts):
            continue
        bare = [word for word in words if "=" not in word]
        if bare[-1] not in DEVICES:
            continue

        where = f"{path}:{number_of_line}"
        primitive, keys = DEVICES[bare[-1]]
        given = dict(word.split("=", 1) for word in words if "=" in word)
        values = {}
        for key, parameter in keys.items():
            if parameter not in given:
                raise CatalogueError(f"{where}: {words[0]} has no {parameter}")
            value = number(given[parameter], where)
            values[key] = round(value * 1e6, 6) if parameter in ("w", "s", "d", "l") else value
        params = GENERATORS[primitive]
        for field in params.FIELDS[primitive]:
            if field.key not in values and field.default is not None:
                values[field.key] = field.default
        try:
            cells[f"{inside}.{words[0]}"] = params.cell_name(primitive, params.size_of(primitive, values))
        except SizeError as error:
            raise CatalogueError(f"{where}: {error}") from None

    missing = sorted(set(subckts or ()) - seen)
    if missing:
        raise CatalogueError(f"{path}: no .subckt {', '.join(missing)}")
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(description="Off-grid cells of the primitives.")
    parser.add_argument("--netlist", help="print the cells that this netlist's kit devices ask for")
    parser.add_argument("--subckt", action="append", help="only the devices of this subcircuit (repeatable)")
    args = parser.parse_args(argv)
    try:
        if args.netlist:
            cells = sorted(set(device_cells(args.netlist, args.subckt).values()))
        else:
            cells = off_grid()
    except (CatalogueError, SizeError) as error:
        print(f"catalogue: {error}", file=sys.stderr)
        return 1
    print(" ".join(cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
