# ==========================================================================
# sizes.py   named and numbered sizes of the generators
# ==========================================================================

import re

from murpacells import kit


class SizeError(ValueError):
    pass


def served(primitive, kit_name):
    if kit_name != kit.KIT:
        raise kit.KitError(f"kit {kit_name!r} is not served; {primitive} is drawn for {kit.KIT} only")


def named_only(primitive, size, table):
    """Values of a size that the generator knows by name alone."""
    if not isinstance(size, str) or size not in table:
        raise SizeError(f"{primitive} comes in sizes {', '.join(table)}, not {size!r}")
    return table[size]


def numbered(primitive, size, named, fewest, most, unit):
    """Count of a named size, or of one written nN with N from fewest to most."""
    if size in named:
        return named[size]
    match = re.fullmatch(r"n(0|[1-9][0-9]*)", str(size))
    if not match:
        raise SizeError(f"{primitive} comes in sizes {', '.join(named)} or n{fewest} to n{most}, not {size!r}")
    number = int(match[1])
    if not fewest <= number <= most:
        raise SizeError(f"{primitive} takes {fewest} to {most} {unit}, not {number}")
    return number


# --------------------------------------------------------------------------
# Sizes spelled by their values, such as w5_d60p1
# --------------------------------------------------------------------------

class Field:
    """One value of a size: its key in the cell name, range, grid and default."""

    def __init__(self, key, low, high, unit="um", grid=0.005, default=None, integer=False):
        self.key, self.low, self.high, self.unit = key, low, high, unit
        self.grid, self.default, self.integer = grid, default, integer


TOKEN = re.compile(r"([a-z]+)((?:0|[1-9][0-9]*)(?:p[0-9]*[1-9])?)")


def spelled(value):
    """A value as a cell name writes it, with p for the decimal point."""
    text = f"{round(value, 6):.6f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


def checked(primitive, field, value):
    """The value itself, or a SizeError naming the field's range or grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
        raise SizeError(f"{primitive}: {field.key} must be a number, not {value!r}")
    if not field.low - 1e-9 <= value <= field.high + 1e-9:
        raise SizeError(f"{primitive}: {field.key} takes {field.low:g} to {field.high:g} {field.unit}, not {value:g}")
    steps = value / field.grid
    if abs(steps - round(steps)) > 1e-6:
        raise SizeError(f"{primitive}: {field.key} = {value:g} {field.unit} is off the {field.grid:g} {field.unit} grid")
    return int(round(value)) if field.integer else round(round(steps) * field.grid, 6)


def size_name(primitive, fields, values):
    """The size part of a cell name, each field that is not at its default."""
    tokens = []
    for field in fields:
        value = checked(primitive, field, values[field.key])
        if field.default is None or value != field.default:
            tokens.append(field.key + spelled(value))
    return "_".join(tokens)


def parsed(primitive, size, fields):
    """Values of a size written as key-value tokens, in the fields' order."""
    if not isinstance(size, str) or not size:
        raise SizeError(f"{primitive}: no size in {size!r}")
    by_key = {field.key: field for field in fields}
    values = {}
    for token in size.split("_"):
        match = TOKEN.fullmatch(token)
        if not match or match[1] not in by_key:
            keys = ", ".join(field.key for field in fields)
            raise SizeError(f"{primitive}: {token!r} in {size!r} is not a key ({keys}) with a value such as 60p1")
        if match[1] in values:
            raise SizeError(f"{primitive}: {match[1]} is given twice in {size!r}")
        values[match[1]] = float(match[2].replace("p", "."))

    for field in fields:
        if field.key not in values:
            if field.default is None:
                raise SizeError(f"{primitive}: the size {size!r} gives no {field.key}")
            values[field.key] = field.default
        values[field.key] = checked(primitive, field, values[field.key])

    canonical = size_name(primitive, fields, values)
    if canonical != size:
        raise SizeError(f"{primitive}: the size {size!r} is spelled {canonical!r}")
    return values
