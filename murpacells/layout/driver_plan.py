# ==========================================================================
# driver_plan.py   driver floorplan read from its schematic
# ==========================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

from murpacells import passives
from murpacells.extract import Device, ExtractError, read_netlist

# --------------------------------------------------------------------------
# Floorplan rules (um)
# --------------------------------------------------------------------------

# The inductor2 PCell draws a nofill marker that reaches MARKER_MARGIN past
# its turns on three sides, and the kit's GFil.i refuses a merged nofill
# area wider than 400 um. Neighbouring spirals therefore stand with their
# markers MARKER_GAP apart, never merged.
MARKER_MARGIN = 30.0
MARKER_FEEDS  = 60.0
MARKER_GAP    = 5.0
PCELL_GRID    = 0.01

SI = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class PlanError(Exception):
    pass


# --------------------------------------------------------------------------
# Schematic
# --------------------------------------------------------------------------

@dataclass
class Spiral:
    name: str
    la: str
    lb: str
    w: float                # um
    s: float
    d: float
    nr: int

    @property
    def outer(self):
        """TopMetal2 extent across flats, um."""
        return self.d + 2 * self.nr * self.w + 2 * (self.nr - 1) * self.s

    @property
    def marker(self):
        """Width of the PCell's IND and nofill marker, um."""
        return self.d + 2 * self.nr * (self.w + self.s + PCELL_GRID) - 2 * self.s + MARKER_FEEDS

    def geometry(self):
        """(w, s, d, nr_r) in m, as murpacells.passives takes it."""
        return (self.w * 1e-6, self.s * 1e-6, self.d * 1e-6, self.nr)


def number(text, where):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([munpf]?)", text.strip().lower())
    if not match:
        raise PlanError(f"{where}: {text!r} is not a number")
    return float(match[1]) * SI[match[2]]


def read_driver(path, name="driver"):
    """Devices of the driver's subcircuit, by instance name, with numeric parameters."""
    path = Path(path)
    try:
        _, circuits = read_netlist(path.read_text())
    except OSError as error:
        raise PlanError(f"{path}: {error.strerror}") from None
    except ExtractError as error:
        raise PlanError(f"{path}: {error}") from None
    found = [circuit for circuit in circuits if circuit.name.lower() == name]
    if len(found) != 1:
        raise PlanError(f"{path}: {len(found)} subcircuits named {name}, one is needed")

    devices = {}
    for element in found[0].elements:
        values = {}
        for word in element.tail:
            key, _, value = word.partition("=")
            values[key.lower()] = number(value, f"{path}: {element.name} {key}")
        devices[element.name] = Device(element.name, [node.lower() for node in element.nodes],
                                       element.model.lower(), values)
    return devices


def spirals(devices):
    """Every inductor2 of the driver, in instance order."""
    found = []
    for device in devices.values():
        if device.model != "inductor2":
            continue
        missing = [key for key in ("w", "s", "d", "nr_r") if key not in device.values]
        if missing or len(device.nodes) != 3:
            raise PlanError(f"{device.name}: inductor2 needs LA LB SUB and w, s, d, nr_r")
        values = device.values
        found.append(Spiral(device.name, device.nodes[0], device.nodes[1], round(values["w"] * 1e6, 4),
                            round(values["s"] * 1e6, 4), round(values["d"] * 1e6, 4), int(values["nr_r"])))
    return found


def shunts(devices, net, other):
    """The spirals from net to other, in instance order."""
    return [spiral for spiral in spirals(devices) if {spiral.la, spiral.lb} == {net, other}]


# --------------------------------------------------------------------------
# Spacing of the spirals
# --------------------------------------------------------------------------

def pitch(row):
    """Centre pitch of a row of spirals whose markers stand MARKER_GAP apart."""
    if not row:
        raise PlanError("no spiral in the row")
    return max(spiral.marker for spiral in row) + MARKER_GAP


def coupling(first, second, centres):
    """Mutual inductance over each self-inductance, for two spirals centres apart (um)."""
    gap = (centres - (first.outer + second.outer) / 2) * 1e-6
    if gap <= 0:
        raise PlanError(f"{first.name} and {second.name} overlap at {centres:g} um")
    mutual = passives.spiral_mutual(first.geometry(), second.geometry(), gap)
    return (mutual / passives.spiral_inductance(*first.geometry()),
            mutual / passives.spiral_inductance(*second.geometry()))


def spacing_table(devices, core_in, core_out, bias, supply):
    """
    (first, second, gap, M / L1, M / L2) for neighbours in each row of shunt
    spirals. Both rows stand at the segment pitch, which the wider row sets.
    """
    rows = []
    both = (shunts(devices, core_in, bias), shunts(devices, core_out, supply))
    step = pitch(both[0] + both[1])
    for row in both:
        for first, second in zip(row, row[1:]):
            ratio = coupling(first, second, step)
            rows.append((first.name, second.name, step - (first.outer + second.outer) / 2, *ratio))
    return rows


def main():
    import argparse
    import sys
    parser = argparse.ArgumentParser(description="Spacing of the driver's spirals.")
    parser.add_argument("netlist", nargs="?", default="build/netlists/driver.spice")
    args = parser.parse_args()
    try:
        devices = read_driver(args.netlist)
        rows = spacing_table(devices, "core_in", "core_out", "vb", "vcc")
    except PlanError as error:
        print(f"driver_plan: {error}", file=sys.stderr)
        return 1
    for first, second, gap, one, two in rows:
        print(f"{first:8s} {second:8s} gap {gap:7.2f} um   M/L {one * 100:+.2f} % {two * 100:+.2f} %")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
