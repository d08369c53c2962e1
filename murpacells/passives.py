# ==========================================================================
# passives.py   lumped models of inductor2 and TopMetal2 lines
# ==========================================================================

import argparse
import math
import numbers
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from murpacells import kit

ITF       = Path("libs.tech") / "parasitics" / "itf" / "sg13g2_typ.itf"
MU_0      = 4e-7 * math.pi
EPSILON_0 = 8.8541878128e-12
FREQUENCY = 28e9
BAND      = (0.1e9, 100e9)

# Process specification, section 2.13 (Resistances, Line Width Deltas,
# Temperature Coefficients): TC1 of each thick metal in 1/K, at TNOM in C,
# and the bulk resistivity RSBLK (50 ohm cm) in ohm m.
TC1                   = {"TopMetal2": 3800e-6, "TopMetal1": 3700e-6}
TNOM                  = 27.0
SUBSTRATE_RESISTIVITY = 0.5

# inductor2 PCell limits and drawing (inductors_code.py of the kit)
W_MIN   = 2e-6
S_MIN   = 2.1e-6
FEED    = 30e-6                         # feed from the pin centre to the outer turn
ABSENT_PATH = 1e-3                      # ohm, least value of the TopMetal1 and TopVia2 resistors
GRID    = 0.005                         # um, the grid of GridFix
OCTAGON = 8 * math.tan(math.pi / 8)     # perimeter over width across flats

# Current-sheet coefficients of the octagon: S. S. Mohan, M. del Mar
# Hershenson, S. P. Boyd and T. H. Lee, "Simple Accurate Expressions for
# Planar Spiral Inductances", IEEE J. Solid-State Circuits 34(10), 1999
C1, C2, C3, C4 = 1.07, 2.29, 0.00, 0.19

# Internal impedance of the trace: a slab of depth a with the field on one
# face, Z = R_dc (ka) coth(ka), k = (1 + j) / delta. The ladder below is fitted
# once by fit_ladder() to that impedance in u = f / f_a, where f_a is the
# frequency at which delta equals a. Each section (r, u) is a resistor of
# r R_dc across an inductor that hands over to it at u f_a. The span of u
# covers 0.01 to 100 GHz at -40 to 85 C on TopMetal1 and TopMetal2 for every
# depth that FORMS gives.
LADDER = (
    (2.05264, 5.01187),
    (3.03272, 23.2631),
    (7.76661, 107.978),
    (9.71945, 501.187),
    (82.4076, 2326.31),
)
SECTIONS     = 5
FIT_SPAN     = (1e-4, 150.0)
FIT_POINTS   = 401
INTERNAL_DC  = 2.0 / 3.0        # Im{x coth x} / u as u goes to 0, x = (1 + j) sqrt(u)
TEMPERATURES = (-40.0, 85.0)

# grid of the printed table
TABLE_W  = (3e-6, 5e-6, 8e-6)
TABLE_D  = (40e-6, 60e-6, 90e-6, 130e-6)
TABLE_NR = (1, 2, 3)


class PassiveError(Exception):
    pass


# --------------------------------------------------------------------------
# Layer stack from the kit's ITF
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Metal:
    name: str
    thickness: float        # m
    sheet: float            # ohm per square
    width_min: float        # m
    oxide: float            # sum of thickness / ER of every dielectric below, m
    tc1: float

    @property
    def resistivity(self):
        return self.sheet * self.thickness

    @property
    def skin_frequency(self):
        """The frequency at which the skin depth equals the thickness."""
        return self.resistivity / (math.pi * MU_0 * self.thickness ** 2)

    def depth_frequency(self, depth, temperature=TNOM):
        """The frequency at which the skin depth equals depth, at a temperature."""
        return self.resistivity * (1 + self.tc1 * (temperature - TNOM)) / (math.pi * MU_0 * depth ** 2)

    @property
    def plate(self):
        """Parallel-plate capacitance to the substrate per area, F/m2."""
        return EPSILON_0 / self.oxide


@dataclass(frozen=True)
class Stack:
    top: Metal              # TopMetal2
    lower: Metal            # TopMetal1
    via: float              # ohm per TopVia2
    source: Path


LAYER   = re.compile(r"(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}\s*(\$.*)?$")
NUMERIC = {"THICKNESS", "ER", "RPSQ", "WMIN", "SMIN", "AREA", "RPV"}


def itf_path():
    try:
        return kit.root() / ITF
    except kit.KitError as error:
        raise PassiveError(str(error)) from None


def read_layers(path):
    """Every DIELECTRIC, CONDUCTOR and VIA of an ITF file, top first."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PassiveError(f"cannot read the ITF file {path} ({error.strerror})") from None

    layers = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in ("DIELECTRIC", "CONDUCTOR", "VIA"):
            continue
        match = LAYER.match(line.strip())
        if not match:
            raise PassiveError(f"{path.name} line {number}: cannot read '{line.strip()}'")
        kind, name, body = match[1], match[2], match[3]
        fields = {}
        for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", body):
            if key in NUMERIC:
                try:
                    fields[key] = float(value)
                except ValueError:
                    raise PassiveError(f"{path.name} line {number}: {key}={value} of {name} is not a number") from None
        layers.append((kind, name, fields))
    if not layers:
        raise PassiveError(f"{path.name}: no layers")
    return layers


def read_metal(layers, name, source):
    found = [index for index, (kind, layer, _) in enumerate(layers) if kind == "CONDUCTOR" and layer == name]
    if len(found) != 1:
        raise PassiveError(f"{source.name}: {len(found)} CONDUCTOR {name} entries, exactly one is needed")
    index = found[0]
    fields = layers[index][2]
    for key in ("THICKNESS", "RPSQ", "WMIN"):
        if key not in fields:
            raise PassiveError(f"{source.name}: CONDUCTOR {name} has no {key}")

    # ITF lists the stack from the top, so the oxide under a metal follows it
    below = [values for kind, _, values in layers[index + 1:] if kind == "DIELECTRIC"]
    if not below:
        raise PassiveError(f"{source.name}: no DIELECTRIC below {name}")
    oxide = 0.0
    for values in below:
        if "THICKNESS" not in values or "ER" not in values:
            raise PassiveError(f"{source.name}: a DIELECTRIC below {name} has no THICKNESS or ER")
        oxide += values["THICKNESS"] / values["ER"] * 1e-6

    return Metal(name, fields["THICKNESS"] * 1e-6, fields["RPSQ"], fields["WMIN"] * 1e-6, oxide, TC1[name])


def read_stack(path=None):
    path = Path(path) if path is not None else itf_path()
    layers = read_layers(path)
    vias = [fields for kind, name, fields in layers if kind == "VIA" and name == "TopVia2"]
    if len(vias) != 1 or "RPV" not in vias[0]:
        raise PassiveError(f"{path.name}: no single VIA TopVia2 with RPV")
    return Stack(read_metal(layers, "TopMetal2", path), read_metal(layers, "TopMetal1", path), vias[0]["RPV"], path)


# --------------------------------------------------------------------------
# inductor2 geometry
# --------------------------------------------------------------------------

def grid_fix(value):
    """GridFix of the kit's utility_functions.py, in um."""
    return math.floor(value / GRID + 0.001) * GRID


def minimum_diameter(w, s, nr_r):
    """inductor_minD of the kit's utility_functions.py, with the grid that inductor2 passes it, in m."""
    w, s = w * 1e6, s * 1e6
    root = math.sqrt(2)
    if nr_r == 1:
        d = grid_fix((s + w + w) * (1 + root) / 2 + 0.01 * 2) * 2
    elif nr_r == 2:
        d = grid_fix((grid_fix(w / root + s / 2) + grid_fix(s * 0.4143) + 0.02 + w) * 2 * (1 + root) + 0.01)
    else:
        d = grid_fix(((grid_fix(w / root + s / 2) + grid_fix(s * 0.4143)) * 2 + 2 * s + 4 * w) * (1 + root))
    return d * 1e-6


def check_spiral(w, s, d, nr_r):
    if isinstance(nr_r, bool) or not isinstance(nr_r, numbers.Real) or nr_r != int(nr_r):
        raise PassiveError(f"inductor2: nr_r = {nr_r} is not a whole number of turns")
    if nr_r < 1:
        raise PassiveError(f"inductor2: nr_r = {nr_r} is below 1")
    if w < W_MIN * (1 - 1e-9):
        raise PassiveError(f"inductor2: w = {w * 1e6:.4g} um is below the PCell's minimum of {W_MIN * 1e6:g} um")
    if s < S_MIN * (1 - 1e-9):
        raise PassiveError(f"inductor2: s = {s * 1e6:.4g} um is below the PCell's minimum of {S_MIN * 1e6:g} um")
    least = minimum_diameter(w, s, int(nr_r))
    if d < least * (1 - 1e-9):
        raise PassiveError(f"inductor2: d = {d * 1e6:.4g} um is below the PCell's minimum of {least * 1e6:.4g} um "
                           f"for w = {w * 1e6:.4g} um, s = {s * 1e6:.4g} um and nr_r = {int(nr_r)}")


@dataclass(frozen=True)
class Spiral:
    outer: float            # TopMetal2 extent across flats, m
    top: float              # centre-line length on TopMetal2, m
    lower: float            # centre-line length on TopMetal1, m
    landings: int           # TopVia2 arrays in the current path
    vias: int               # TopVia2 in each array


def spiral_geometry(w, s, d, nr_r):
    """
    Centre-line lengths of the drawn spiral. Turn k (0 innermost) runs at
    d + w + 2 k (w + s) across flats. The pins sit FEED below the outer turn,
    and the inner turn is open between the two feeds. With more than one
    turn the feeds run under the turns on TopMetal1 to the inner turn, and
    each of the nr_r - 1 crossings puts one path on TopMetal1.
    """
    check_spiral(w, s, d, nr_r)
    nr_r = int(nr_r)
    root = math.sqrt(2)
    via_x = w / root + s / 2 + 0.4143 * s
    gap = w + s if nr_r <= 2 else 2 * via_x + 2 * s + 3 * w
    feed = FEED + (nr_r - 1) * (w + s) + w / 2
    crossing = 2 * via_x + w + (root - 1) * (w + s)
    turns = nr_r * (d + w) + nr_r * (nr_r - 1) * (w + s)

    top = OCTAGON * turns - gap + (nr_r - 1) * ((root - 1) * (w + s) - 2 * via_x - w)
    if nr_r == 1:
        top, lower, landings = top + 2 * feed, 0.0, 0
    else:
        lower, landings = 2 * feed + (nr_r - 1) * crossing, 2 * nr_r

    # floor(x + 0.5) stands in for the kit's round(), which takes exact halves to even
    per_side = math.floor((w * 1e6 + 0.06) / 1.96)
    outer = d + 2 * nr_r * w + 2 * (nr_r - 1) * s
    return Spiral(outer, top, lower, landings, per_side ** 2)


def spiral_inductance(w, s, d, nr_r):
    """Current-sheet inductance of an octagonal spiral (Mohan et al. 1999), d_in = d."""
    outer = spiral_geometry(w, s, d, nr_r).outer
    mean = (d + outer) / 2
    fill = (outer - d) / (outer + d)
    return MU_0 * nr_r ** 2 * mean * C1 / 2 * (math.log(C2 / fill) + C3 * fill + C4 * fill ** 2)


# --------------------------------------------------------------------------
# Mutual inductance of two spirals side by side
# --------------------------------------------------------------------------

def octagon_turns(w, s, d, nr_r, centre=(0.0, 0.0), pieces=64):
    """Short straight pieces (start, end) along each turn's centre line, as regular octagons."""
    starts, ends = [], []
    for turn in range(int(nr_r)):
        flats = d + w + 2 * turn * (w + s)
        radius = flats / 2 / math.cos(math.pi / 8)
        corners = [(centre[0] + radius * math.cos(math.pi / 8 + k * math.pi / 4),
                    centre[1] + radius * math.sin(math.pi / 8 + k * math.pi / 4)) for k in range(9)]
        for (x0, y0), (x1, y1) in zip(corners, corners[1:]):
            for k in range(pieces):
                starts.append((x0 + (x1 - x0) * k / pieces, y0 + (y1 - y0) * k / pieces))
                ends.append((x0 + (x1 - x0) * (k + 1) / pieces, y0 + (y1 - y0) * (k + 1) / pieces))
    return np.array(starts), np.array(ends)


def neumann(first, second):
    """
    Mutual inductance of two closed paths of short straight pieces, by the
    Neumann double sum mu0 / 4 pi sum dl1 . dl2 / r at the pieces' midpoints.
    The paths must not touch: the sum has no self term.
    """
    (a0, a1), (b0, b1) = first, second
    da, db = a1 - a0, b1 - b0
    ma, mb = (a0 + a1) / 2, (b0 + b1) / 2
    distance = np.hypot(ma[:, None, 0] - mb[None, :, 0], ma[:, None, 1] - mb[None, :, 1])
    if distance.min() <= 0:
        raise PassiveError("the two paths touch, and the Neumann sum has no self term")
    dot = da[:, None, 0] * db[None, :, 0] + da[:, None, 1] * db[None, :, 1]
    return MU_0 / (4 * math.pi) * float((dot / distance).sum())


def spiral_mutual(first, second, gap):
    """
    Mutual inductance (H) of two inductor2 spirals, each (w, s, d, nr_r) in m,
    side by side with gap between their outer turns across flats. Each turn
    is a closed octagon on its centre line and every turn carries the same
    current, which neglects the feeds and the gap of the open turn.
    """
    outer = [spiral_geometry(*geometry).outer for geometry in (first, second)]
    offset = (outer[0] + outer[1]) / 2 + gap
    return neumann(octagon_turns(*first), octagon_turns(*second, centre=(offset, 0.0)))


# --------------------------------------------------------------------------
# Straight bar
# --------------------------------------------------------------------------

def check_line(length, width, metal):
    if width < metal.width_min * (1 - 1e-9):
        raise PassiveError(f"{metal.name} line: w = {width * 1e6:.4g} um is below WMIN = {metal.width_min * 1e6:g} um")
    if length < width * (1 - 1e-9):
        raise PassiveError(f"{metal.name} line: l = {length * 1e6:.4g} um is shorter than its width, "
                           "where the bar formula does not hold")


def bar_inductance(length, width, thickness):
    """
    Partial self-inductance of a straight bar of rectangular section
    (F. W. Grover, Inductance Calculations):
    mu0 l / 2 pi (ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l).
    """
    side = width + thickness
    return MU_0 / (2 * math.pi) * length * (math.log(2 * length / side) + 0.5 + 0.2235 * side / length)


# --------------------------------------------------------------------------
# Internal impedance and its ladder
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Form:
    """Depth a of the slab that stands for a trace: the thickness, or a share of area over perimeter."""
    name: str
    perimeter: float        # 0 for the one-face slab, else a / (w t / 2 (w + t))

    def depth(self, width, thickness):
        if not self.perimeter:
            return thickness
        return self.perimeter * width * thickness / (2 * (width + thickness))

    def expression(self, width, thickness):
        """The depth as a SPICE expression of the width parameter."""
        if not self.perimeter:
            return number(thickness)
        return f"{number(self.perimeter * thickness / 2)}*{width}/({width} + {number(thickness)})"


# The filament solve of murpacells.filament puts R at 28 GHz 1.9 to 2.4 times
# under the one-face slab, for w = 5 and 10 um, isolated or over the shield.
# Its R is met by a depth of 1.35 to 1.40 times the all-perimeter depth
# w t / 2 (w + t): 1.36 for an isolated trace (spirals) and 1.39 over the
# Metal1 to Metal3 shield (lines).
ONE_FACE  = Form("one face", 0.0)
PERIMETER = Form("all perimeter", 1.0)
FORMS    = {"spiral": Form("perimeter, isolated", 1.36), "line": Form("perimeter, over the shield", 1.39)}


def slab_of(u):
    """x coth x with x = (1 + j) sqrt(u), u = f / f_a, the slab's Z / R_dc."""
    x = (1 + 1j) * np.sqrt(u)
    return x / np.tanh(x)


def slab_ratio(frequency, metal, depth, temperature=TNOM):
    """Z / R_dc of the slab of depth a on a metal, at a temperature."""
    u = np.asarray(frequency, dtype=float) / metal.depth_frequency(depth, temperature)
    if not np.all(np.isfinite(u)) or np.any(u <= 0):
        raise PassiveError("the slab impedance needs positive, finite frequencies")
    return slab_of(u)


def ladder_ratio(frequency, metal, depth, temperature=TNOM, ladder=LADDER):
    """Impedance of the ladder over R_dc: 1 plus each section r R_dc in parallel with its inductor."""
    u = np.asarray(frequency, dtype=float) / metal.depth_frequency(depth, temperature)
    total = np.ones_like(u, dtype=complex)
    for share, corner in ladder:
        step = 1j * u / corner
        total = total + share * step / (1 + step)
    return total


def internal_dc(metal, depth):
    """DC internal inductance per ohm of R_dc, mu0 a^2 / 3 rho in H/ohm (mu0 t l / 3w for a = t)."""
    return INTERNAL_DC / (2 * math.pi * metal.depth_frequency(depth))


def worst_deviation(frequencies, metal, depth, temperature=TNOM, ladder=LADDER):
    """(frequency, part, relative error) where the ladder lies furthest from the slab, part 'R' or 'X'."""
    frequencies = np.asarray(frequencies, dtype=float)
    ladder_z = ladder_ratio(frequencies, metal, depth, temperature, ladder)
    slab_z = slab_ratio(frequencies, metal, depth, temperature)
    worst = None
    for part, errors in (("R", ladder_z.real / slab_z.real - 1), ("X", ladder_z.imag / slab_z.imag - 1)):
        index = int(np.argmax(np.abs(errors)))
        if worst is None or abs(errors[index]) > abs(worst[2]):
            worst = (float(frequencies[index]), part, float(errors[index]))
    return worst


def fit_sections(corners, span=FIT_SPAN):
    """
    Section shares for fixed corners, by least squares on the relative errors
    of R and X, reweighted towards minimax. The DC internal inductance is held
    exactly: sum r / u = 2/3.
    """
    corners = np.asarray(corners, dtype=float)
    points = np.logspace(math.log10(span[0]), math.log10(span[1]), FIT_POINTS)
    target = slab_of(points)
    step = 1j * points[:, None] / corners[None, :]
    basis = step / (1 + step)
    matrix = np.vstack([basis.real / target.real[:, None], basis.imag / target.imag[:, None]])
    wanted = np.concatenate([(target.real - 1) / target.real, np.ones(len(points))])
    held = (1 / corners)[None, :]
    weight = np.ones(len(wanted))
    for _ in range(40):
        weighted = matrix * weight[:, None]
        system = np.block([[2 * weighted.T @ weighted, held.T], [held, np.zeros((1, 1))]])
        right = np.concatenate([2 * weighted.T @ (wanted * weight), [INTERNAL_DC]])
        try:
            shares = np.linalg.solve(system, right)[:-1]
        except np.linalg.LinAlgError:
            return None, math.inf
        error = matrix @ shares - wanted
        weight = weight * np.sqrt(np.abs(error) + 1e-12)
        weight = weight / weight.max()
    return shares, float(np.abs(error).max())


def fit_ladder(candidates=None, span=FIT_SPAN):
    """
    The ladder of SECTIONS sections with the least worst error among corner sets
    spaced evenly in log frequency. Returns (ladder, worst relative error).
    """
    if candidates is None:
        candidates = [first * ratio ** np.arange(SECTIONS) for first in np.logspace(-1, 1.5, 26)
                      for ratio in np.logspace(0.3, 1.3, 31)]
    best = None
    for corners in candidates:
        shares, worst = fit_sections(corners, span)
        if shares is None or (shares <= 0).any():
            continue
        if best is None or worst < best[1]:
            best = (tuple((float(share), float(corner)) for share, corner in zip(shares, corners)), worst)
    if best is None:
        raise PassiveError("no corner set gives a ladder with positive elements")
    return best


def fit_span(stack=None, widths=(W_MIN, 30e-6)):
    """The span of u that 0.01 to 100 GHz covers at -40 and 85 C, on both metals, for each form and width."""
    stack = stack or read_stack()
    lows, highs = [], []
    for metal in (stack.top, stack.lower):
        for form in FORMS.values():
            for width in widths:
                depth = form.depth(width, metal.thickness)
                lows.append(0.01e9 / metal.depth_frequency(depth, TEMPERATURES[1]))
                highs.append(100e9 / metal.depth_frequency(depth, TEMPERATURES[0]))
    return min(lows), max(highs)


# --------------------------------------------------------------------------
# Lumped models
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Model:
    inductance: float       # H, current-sheet or bar formula
    metals: tuple           # (Metal, R_dc at TNOM, slab depth) for each metal of the path
    contact: float          # TopVia2 arrays, ohm
    capacitance: float      # oxide capacitance at each end, F
    substrate: float        # substrate resistance at each end, ohm
    bar: bool = False       # the formula is a partial inductance at DC, so it holds the internal part

    def resistance_dc(self, temperature=TNOM):
        return sum(ohms * (1 + metal.tc1 * (temperature - TNOM)) for metal, ohms, _ in self.metals) + self.contact

    @property
    def internal_inductance_dc(self):
        return sum(ohms * internal_dc(metal, depth) for metal, ohms, depth in self.metals)

    @property
    def series_inductance(self):
        """
        The external inductance in series with the ladder. A bar's partial
        inductance already holds the DC internal part, which the ladder adds
        again, so it is taken off.
        """
        return self.inductance - (self.internal_inductance_dc if self.bar else 0.0)

    def branch(self, frequency, temperature, ratio):
        """The series branch with each metal's internal impedance taken from ratio."""
        frequency = np.asarray(frequency, dtype=float)
        total = self.contact + 2j * math.pi * frequency * self.series_inductance
        for metal, ohms, depth in self.metals:
            scale = 1 + metal.tc1 * (temperature - TNOM)
            total = total + ohms * scale * ratio(frequency, metal, depth, temperature)
        return total

    def series_impedance(self, frequency, temperature=TNOM):
        return self.branch(frequency, temperature, ladder_ratio)

    def slab_impedance(self, frequency, temperature=TNOM):
        """The closed form that the ladder follows, with the external inductance."""
        return self.branch(frequency, temperature, slab_ratio)

    def shunt_admittance(self, frequency):
        omega = 2 * math.pi * np.asarray(frequency, dtype=float)
        return 1 / (self.substrate + 1 / (1j * omega * self.capacitance))

    def input_impedance(self, frequency):
        """Impedance at the first pin with the second pin and SUB grounded."""
        return 1 / (1 / self.series_impedance(frequency) + self.shunt_admittance(frequency))

    def resistance(self, frequency):
        return self.series_impedance(frequency).real

    def total_inductance(self, frequency):
        return self.series_impedance(frequency).imag / (2 * math.pi * np.asarray(frequency, dtype=float))

    def quality(self, frequency):
        impedance = self.series_impedance(frequency)
        return impedance.imag / impedance.real

    def port_quality(self, frequency):
        """Q at the first pin with the second pin and SUB grounded, shunt path included."""
        impedance = self.input_impedance(frequency)
        return impedance.imag / impedance.real


def model_error(model, frequency, impedance, temperature=TNOM):
    """
    Relative error of a series impedance against the model's closed form:
    (R error, L error), L being the external plus the internal inductance.
    """
    impedance = complex(impedance)
    if not (math.isfinite(impedance.real) and math.isfinite(impedance.imag)) or impedance.real <= 0:
        raise PassiveError(f"series impedance {impedance} at {frequency:g} Hz is not a lossy inductor")
    closed = complex(model.slab_impedance(frequency, temperature))
    return impedance.real / closed.real - 1, impedance.imag / closed.imag - 1


def check_model(model, frequency, impedance, temperature=TNOM, tolerance=0.02):
    """Raise unless R and L each lie within tolerance of the closed form."""
    for part, error in zip(("R", "L"), model_error(model, frequency, impedance, temperature)):
        if abs(error) > tolerance:
            raise PassiveError(f"{part} at {frequency:g} Hz and {temperature:g} C lies {error:+.2%} from the "
                               f"closed form, beyond {tolerance:.0%}")


def spreading(area):
    """Spreading resistance of a disc of the given area into the bulk, rho / 4a."""
    return SUBSTRATE_RESISTIVITY / (4 * math.sqrt(area / math.pi))


def inductor2(w=2e-6, s=2.1e-6, d=15.48e-6, nr_r=1, stack=None):
    stack = stack or read_stack()
    geometry = spiral_geometry(w, s, d, nr_r)
    form = FORMS["spiral"]
    # the absent TopMetal1 path and vias of nr_r = 1 carry ABSENT_PATH, as in the subcircuit
    lower = max(stack.lower.sheet * geometry.lower / w, ABSENT_PATH)
    metals = ((stack.top, stack.top.sheet * geometry.top / w, form.depth(w, stack.top.thickness)),
              (stack.lower, lower, form.depth(w, stack.lower.thickness)))
    contact = max(geometry.landings * stack.via / geometry.vias if geometry.landings else 0.0, ABSENT_PATH)
    capacitance = w * (geometry.top * stack.top.plate + geometry.lower * stack.lower.plate) / 2
    substrate = spreading(w * (geometry.top + geometry.lower) / 2)
    return Model(spiral_inductance(w, s, d, nr_r), metals, contact, capacitance, substrate)


def topmetal2_line(length=50e-6, width=10e-6, stack=None):
    stack = stack or read_stack()
    metal = stack.top
    check_line(length, width, metal)
    depth = FORMS["line"].depth(width, metal.thickness)
    return Model(bar_inductance(length, width, metal.thickness), ((metal, metal.sheet * length / width, depth),),
                 0.0, width * length * metal.plate / 2, spreading(width * length / 2), bar=True)


# --------------------------------------------------------------------------
# SPICE library
# --------------------------------------------------------------------------

def number(value):
    return f"{value:.7g}"


def ladder_lines(metal, ohms, depth, first, card, end=None):
    """
    R_dc and the sections of one metal's ladder from node first, ending at node
    end where given. Each inductor is r mu0 a^2 / (2 u rho) per ohm of R_dc,
    with the depth a a parameter of the subcircuit.
    """
    nodes = [str(first + index) for index in range(len(LADDER) + 2)]
    if end:
        nodes[-1] = end
    lines = [f"R{first} {nodes[0]} {nodes[1]} {card} r={{{ohms}}}"]
    for (share, corner), start, stop in zip(LADDER, nodes[1:], nodes[2:]):
        henry = share * MU_0 / (2 * corner * metal.resistivity)
        lines += [f"R{start} {start} {stop} {card} r={{{number(share)}*{ohms}}}",
                  f"L{start} {start} {stop} {{{number(henry)}*{depth}*{depth}*{ohms}}}"]
    return lines, nodes[-1]


def model_cards(stack):
    return [f".model passives_{metal.name.lower()} r tc1={number(metal.tc1)} tnom={number(TNOM)}"
            for metal in (stack.top, stack.lower)]


def shunt_lines(first, second, node):
    return [f"C{node} {first} {node} {{cend}}",
            f"R{node} {node} SUB {{rsub}}",
            f"C{node + 1} {second} {node + 1} {{cend}}",
            f"R{node + 1} {node + 1} SUB {{rsub}}"]


def inductor2_subckt(stack):
    top, lower = stack.top, stack.lower
    root = math.sqrt(2)
    lines = [
        ".subckt inductor2 LA LB SUB w=2e-6 s=2.1e-6 d=15.48e-6 nr_r=1",
        "* centre lines of the drawn spiral",
        f".param via_x    = {{w*{number(1 / root)} + {number(0.5 + 0.4143)}*s}}",
        ".param gap      = {nr_r < 2.5 ? w + s : 2*via_x + 2*s + 3*w}",
        f".param feed     = {{{number(FEED)} + (nr_r - 1)*(w + s) + 0.5*w}}",
        f".param crossing = {{2*via_x + w + {number(root - 1)}*(w + s)}}",
        ".param turns    = {nr_r*(d + w) + nr_r*(nr_r - 1)*(w + s)}",
        f".param spiral   = {{{number(OCTAGON)}*turns - gap + (nr_r - 1)*({number(root - 1)}*(w + s) - 2*via_x - w)}}",
        ".param top      = {nr_r < 1.5 ? spiral + 2*feed : spiral}",
        ".param lower    = {nr_r < 1.5 ? 0 : 2*feed + (nr_r - 1)*crossing}",
        ".param per_side = {floor((w*1e6 + 0.06)/1.96)}",
        f".param contact  = {{nr_r < 1.5 ? 0 : 2*nr_r*{number(stack.via)}/(per_side*per_side)}}",
        "* current-sheet inductance",
        ".param outer    = {d + 2*nr_r*w + 2*(nr_r - 1)*s}",
        ".param fill     = {(outer - d)/(outer + d)}",
        f".param lsheet   = {{{number(MU_0 * C1 / 4)}*nr_r*nr_r*(d + outer)"
        f"*(ln({number(C2)}/fill) + {number(C3)}*fill + {number(C4)}*fill*fill)}}",
        "* resistance and shunt path",
        f".param rtop     = {{{number(top.sheet)}*top/w}}",
        f".param rlower   = {{{number(lower.sheet)}*lower/w}}",
        "* slab depth of each metal; the current-sheet inductance is the external part",
        f".param dtop     = {{{FORMS['spiral'].expression('w', top.thickness)}}}",
        f".param dlower   = {{{FORMS['spiral'].expression('w', lower.thickness)}}}",
        f".param cend     = {{({number(top.plate)}*top + {number(lower.plate)}*lower)*w/2}}",
        f".param rsub     = {{{number(SUBSTRATE_RESISTIVITY / 4 * math.sqrt(2 * math.pi))}/sqrt((top + lower)*w)}}",
        "* nr_r = 1 has no TopMetal1 or TopVia2. Their resistors are held at 1 mohm, because at 1 nohm",
        "* the ladder's inductors of 1e-21 H left Newton unable to settle their currents.",
        f".param rlow     = {{max(rlower, {number(ABSENT_PATH)})}}",
        "L1 LA 10 {lsheet}",
    ]
    ladder, node = ladder_lines(top, "rtop", "dtop", 10, "passives_topmetal2")
    lines += ladder
    ladder, node = ladder_lines(lower, "rlow", "dlower", int(node), "passives_topmetal1")
    lines += ladder
    lines += [f"R{node} {node} LB {{max(contact, {number(ABSENT_PATH)})}}"]
    return lines + shunt_lines("LA", "LB", 40) + [".ends inductor2"]


def topmetal2_line_subckt(stack):
    metal = stack.top
    lines = [
        ".subckt topmetal2_line A B SUB l=50e-6 w=10e-6",
        f".param side     = {{w + {number(metal.thickness)}}}",
        f".param lbar     = {{{number(MU_0 / (2 * math.pi))}*l*(ln(2*l/side) + 0.5 + 0.2235*side/l)}}",
        f".param rdc      = {{{number(metal.sheet)}*l/w}}",
        f".param depth    = {{{FORMS['line'].expression('w', metal.thickness)}}}",
        "* the bar's partial inductance holds the DC internal part, which the ladder adds again",
        f".param lseries  = {{lbar - {number(MU_0 / (3 * metal.resistivity))}*depth*depth*rdc}}",
        f".param cend     = {{{number(metal.plate)}*l*w/2}}",
        f".param rsub     = {{{number(SUBSTRATE_RESISTIVITY / 4 * math.sqrt(2 * math.pi))}/sqrt(l*w)}}",
        "L1 A 10 {lseries}",
    ]
    ladder, _ = ladder_lines(metal, "rdc", "depth", 10, "passives_topmetal2", end="B")
    return lines + ladder + shunt_lines("A", "B", 40) + [".ends topmetal2_line"]


def spice_library(stack=None):
    stack = stack or read_stack()
    lines = [
        "* passives.lib   lumped models of inductor2 and TopMetal2 lines",
        f"* written by python3 -m murpacells.passives from {stack.source}",
        "",
        *model_cards(stack),
        "",
        *inductor2_subckt(stack),
        "",
        *topmetal2_line_subckt(stack),
    ]
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
# Table and figure
# --------------------------------------------------------------------------

def table(stack=None):
    stack = stack or read_stack()
    rows = [f"{'nr_r':>4}  {'w um':>5}  {'d um':>6}  {'d_out um':>8}  {'L pH':>7}  {'R_dc ohm':>8}  "
            f"{'R 28G ohm':>9}  {'Q 28G':>6}  {'Q1 28G':>6}"]
    for nr_r in TABLE_NR:
        for w in TABLE_W:
            for d in TABLE_D:
                if d < minimum_diameter(w, S_MIN, nr_r):
                    continue
                model = inductor2(w, S_MIN, d, nr_r, stack)
                outer = spiral_geometry(w, S_MIN, d, nr_r).outer
                rows.append(f"{nr_r:>4}  {w * 1e6:>5.0f}  {d * 1e6:>6.0f}  {outer * 1e6:>8.1f}  "
                            f"{model.total_inductance(FREQUENCY) * 1e12:>7.1f}  {model.resistance_dc():>8.3f}  "
                            f"{model.resistance(FREQUENCY):>9.3f}  {model.quality(FREQUENCY):>6.2f}  "
                            f"{model.port_quality(FREQUENCY):>6.2f}")
    return "\n".join(rows) + "\n"


def plot(path, stack=None, w=5e-6):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise PassiveError("matplotlib is not installed (pip install matplotlib==3.10.8)") from None

    stack = stack or read_stack()
    figure, (upper, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 6.5))
    for nr_r in TABLE_NR:
        diameters = np.linspace(minimum_diameter(w, S_MIN, nr_r), 150e-6, 60)
        models = [inductor2(w, S_MIN, d, nr_r, stack) for d in diameters]
        upper.plot(diameters * 1e6, [model.total_inductance(FREQUENCY) * 1e12 for model in models],
                   label=f"nr_r = {nr_r}")
        line, = bottom.plot(diameters * 1e6, [model.quality(FREQUENCY) for model in models], label=f"nr_r = {nr_r}")
        bottom.plot(diameters * 1e6, [model.port_quality(FREQUENCY) for model in models], linestyle="--",
                    color=line.get_color())
    bottom.plot([], [], color="black", linestyle="--", label="LB and SUB grounded")
    upper.set_ylabel("L at 28 GHz (pH)")
    bottom.set_ylabel("Q at 28 GHz")
    bottom.set_xlabel("d (um)")
    upper.set_title(f"inductor2, w = {w * 1e6:g} um, s = {S_MIN * 1e6:g} um")
    for axes in (upper, bottom):
        axes.grid(True, alpha=0.4)
        axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m murpacells.passives",
                                     description="Write the SPICE library of inductor2 and TopMetal2 lines, "
                                                 "or print and draw the inductor figures.")
    parser.add_argument("-o", "--output", help="SPICE library to write (build/models/passives.lib)")
    parser.add_argument("--table", action="store_true", help="print L, R and Q at 28 GHz over a grid of sizes")
    parser.add_argument("--plot", metavar="FILE.png", help="draw L and Q against d at w = 5 um")
    parser.add_argument("--fit", action="store_true", help="refit the skin ladder and print it")
    parser.add_argument("--itf", help="ITF file (default: the kit's sg13g2_typ.itf)")
    arguments = parser.parse_args(argv)
    if not (arguments.output or arguments.table or arguments.plot or arguments.fit):
        parser.error("nothing to do: give -o, --table, --plot or --fit")

    try:
        stack = read_stack(arguments.itf)
        if arguments.output:
            output = Path(arguments.output)
            output.parent.mkdir(parents=True, exist_ok=True)
            output.write_text(spice_library(stack))
        if arguments.table:
            print(table(stack), end="")
        if arguments.plot:
            plot(arguments.plot, stack)
        if arguments.fit:
            low, high = fit_span(stack)
            print(f"u needed from 0.01 to 100 GHz at {TEMPERATURES[0]:g} to {TEMPERATURES[1]:g} C: {low:.3g} to {high:.3g}")
            ladder, worst = fit_ladder()
            for share, corner in ladder:
                print(f"r = {share:.4g}  u = {corner:.4g}")
            print(f"worst relative error of R and X over u = {FIT_SPAN[0]:g} to {FIT_SPAN[1]:g}: {worst:.4f}")
    except PassiveError as error:
        print(f"passives: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
