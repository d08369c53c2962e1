# ==========================================================================
# filament.py   filament solve of TopMetal2 trace cross-sections
# ==========================================================================

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from murpacells.layout import passive_params
from murpacells.passives import FREQUENCY, MU_0, PERIMETER, PassiveError, read_layers, read_stack, slab_of

LENGTH            = 100e-6
TABLE_WIDTHS      = (5e-6, 10e-6)
TABLE_FREQUENCIES = (0.1e9, 1e9, 28e9)

# Metal1 to Metal3 return plates, tied together by the shield's via patches
SHIELD_METALS = ("Metal1", "Metal2", "Metal3")
SHIELD_WIDTH  = passive_params.SHIELD_WIDTH * 1e-6
SHIELD_RATIO  = 3

# The perfect-conductor solve leaves a uniform current in the trace's
# outermost filaments, so L_int converges only linearly in their size. The
# trace therefore starts at delta / 24. The return plates start at delta / 3,
# because their mesh moves the trace's R and L_int by under 0.01 %.
SURFACE = 1 / 24            # trace's outermost side over the skin depth
RETURN  = 8                 # return plates' outermost side over the trace's
GROWTH  = 1.3
CORE    = 0.5e-6            # largest side, m
CLOSE   = 3                 # pairs nearer than this many sides use the exact GMD
LIMIT   = 4000              # filaments


class FilamentError(PassiveError):
    pass


def checked(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise FilamentError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise FilamentError(f"{name} = {value!r} is not a positive finite number")
    return value


def skin_depth(resistivity, frequency):
    return math.sqrt(resistivity / (math.pi * frequency * MU_0))


# --------------------------------------------------------------------------
# Cross-section from the kit's ITF
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Layer:
    name: str
    bottom: float           # m above the bottom of Metal1
    thickness: float        # m
    resistivity: float      # ohm m


@dataclass(frozen=True)
class Section:
    trace: Layer            # TopMetal2
    plates: tuple           # Metal1 to Metal3


def read_section(path=None):
    """
    Heights follow the ITF's stacking. The layers are listed from the top,
    and each conductor sits at the bottom of the dielectric listed just
    above it, so only the dielectrics add height.
    """
    stack = read_stack(path)
    source = stack.source
    layers = read_layers(source)
    names = [(kind, name) for kind, name, _ in layers]
    for name in ("TopMetal2",) + SHIELD_METALS:
        if names.count(("CONDUCTOR", name)) != 1:
            raise FilamentError(f"{source.name}: {names.count(('CONDUCTOR', name))} CONDUCTOR {name} entries, "
                                "exactly one is needed")
    first, last = names.index(("CONDUCTOR", "TopMetal2")), names.index(("CONDUCTOR", "Metal1"))
    if first > last:
        raise FilamentError(f"{source.name}: TopMetal2 is listed below Metal1")

    bottoms, height = {}, 0.0
    for kind, name, fields in reversed(layers[first:last + 1]):
        if kind == "CONDUCTOR":
            bottoms[name] = height
        elif kind == "DIELECTRIC":
            if "THICKNESS" not in fields:
                raise FilamentError(f"{source.name}: DIELECTRIC {name} has no THICKNESS")
            height += checked(f"{source.name}: THICKNESS of {name}", fields["THICKNESS"]) * 1e-6

    plates = []
    for name in SHIELD_METALS:
        fields = layers[names.index(("CONDUCTOR", name))][2]
        for key in ("THICKNESS", "RPSQ"):
            if key not in fields:
                raise FilamentError(f"{source.name}: CONDUCTOR {name} has no {key}")
        thickness = checked(f"{source.name}: THICKNESS of {name}", fields["THICKNESS"]) * 1e-6
        sheet = checked(f"{source.name}: RPSQ of {name}", fields["RPSQ"])
        plates.append(Layer(name, bottoms[name], thickness, sheet * thickness))

    top = stack.top
    thickness = checked(f"{source.name}: THICKNESS of TopMetal2", top.thickness * 1e6) * 1e-6
    sheet = checked(f"{source.name}: RPSQ of TopMetal2", top.sheet)
    return Section(Layer(top.name, bottoms["TopMetal2"], thickness, sheet * thickness), tuple(plates))


def shield_width(width):
    """The line cell's 28 um, or three trace widths where that is wider."""
    return max(SHIELD_WIDTH, SHIELD_RATIO * checked("trace width", width))


# --------------------------------------------------------------------------
# Conductors and filaments
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Conductor:
    name: str
    left: float             # m
    bottom: float           # m
    width: float            # m
    thickness: float        # m
    resistivity: float      # ohm m
    group: int              # 0 carries +I, 1 returns it

    @property
    def box(self):
        return self.left, self.bottom, self.left + self.width, self.bottom + self.thickness


def conductors(section, width, shielded=False, plate_width=None):
    width = checked("trace width", width)
    trace = section.trace
    found = [Conductor(trace.name, -width / 2, trace.bottom, width, trace.thickness, trace.resistivity, 0)]
    if shielded:
        span = shield_width(width) if plate_width is None else checked("shield width", plate_width)
        found += [Conductor(plate.name, -span / 2, plate.bottom, span, plate.thickness, plate.resistivity, 1)
                  for plate in section.plates]
    return found


def check_conductors(items):
    for item in items:
        for key in ("left", "bottom"):
            if not math.isfinite(getattr(item, key)):
                raise FilamentError(f"conductor {item.name}: {key} = {getattr(item, key)!r} is not finite")
        for key in ("width", "thickness", "resistivity"):
            checked(f"conductor {item.name}: {key}", getattr(item, key))
        if item.group not in (0, 1):
            raise FilamentError(f"conductor {item.name}: group {item.group!r} is neither 0 nor 1")
    if not any(item.group == 0 for item in items):
        raise FilamentError("no conductor carries the trace's current")

    for index, first in enumerate(items):
        for second in items[index + 1:]:
            x0, y0, x1, y1 = first.box
            u0, v0, u1, v1 = second.box
            if min(x1, u1) > max(x0, u0) and min(y1, v1) > max(y0, v0):
                raise FilamentError(f"conductors {first.name} and {second.name} overlap")


def divide(length, first, growth=GROWTH, core=CORE, limit=LIMIT):
    """
    Sides graded from both faces of a span, from first up to core. The
    sequence is scaled down to fit the span, so no side exceeds first at
    the faces or core inside.
    """
    sides = [min(first, core)]
    while len(sides) < limit:
        half = np.array(sides)
        odd = np.concatenate([half, half[-2::-1]])
        if odd.sum() >= length:
            return odd * (length / odd.sum())
        even = np.concatenate([half, half[::-1]])
        if even.sum() >= length:
            return even * (length / even.sum())
        sides.append(min(sides[-1] * growth, core))
    raise FilamentError(f"a span of {length * 1e6:.4g} um needs more than {limit} filaments")


@dataclass(frozen=True)
class Mesh:
    x: np.ndarray           # centres, m
    y: np.ndarray
    a: np.ndarray           # sides, m
    b: np.ndarray
    resistivity: np.ndarray
    group: np.ndarray

    @property
    def count(self):
        return len(self.x)


def centres(start, sides):
    cuts = start + np.concatenate([[0.0], np.cumsum(sides)])
    return (cuts[:-1] + cuts[1:]) / 2


def mesh(items, frequency, surface=SURFACE, core=CORE, limit=LIMIT):
    frequency = checked("grading frequency", frequency)
    surface, core = checked("surface fraction", surface), checked("core side", core)
    check_conductors(items)

    parts, total = [], 0
    for item in items:
        fraction = surface if item.group == 0 else surface * RETURN
        first = min(fraction * skin_depth(item.resistivity, frequency), core)
        across = divide(item.width, first, core=core, limit=limit)
        down = divide(item.thickness, first, core=core, limit=limit)
        total += len(across) * len(down)
        if total > limit:
            raise FilamentError(f"{total} filaments up to {item.name} exceed the limit of {limit}")
        x, y = np.meshgrid(centres(item.left, across), centres(item.bottom, down))
        a, b = np.meshgrid(across, down)
        parts.append((x.ravel(), y.ravel(), a.ravel(), b.ravel(), np.full(x.size, item.resistivity),
                      np.full(x.size, item.group)))
    return Mesh(*(np.concatenate(column) for column in zip(*parts)))


def grading_frequency(frequencies):
    """
    The highest frequency solved, and never below 28 GHz, because the
    perfect-conductor solve needs the fine surface at every frequency.
    """
    return max(max(frequencies), FREQUENCY)


# --------------------------------------------------------------------------
# Partial inductance
# --------------------------------------------------------------------------

def parallel_mutual(length, distance):
    """Two parallel filaments of equal length at a distance (Grover)."""
    ratio = distance / length
    return MU_0 * length / (2 * math.pi) * (np.arcsinh(1 / ratio) - np.sqrt(1 + ratio ** 2) + ratio)


def corner_term(x, y):
    """A fourth integral of ln r, whose corner sums give the GMD of two rectangles."""
    x, y = np.abs(x), np.abs(y)
    square = x * x + y * y
    with np.errstate(divide="ignore", invalid="ignore"):
        logarithm = np.where(square > 0, np.log(np.where(square > 0, square, 1.0)), 0.0)
        over_x = np.where(x > 0, np.arctan(y / np.where(x > 0, x, 1.0)), math.pi / 2)
        over_y = np.where(y > 0, np.arctan(x / np.where(y > 0, y, 1.0)), math.pi / 2)
    return ((x * x * y * y / 8 - x ** 4 / 48 - y ** 4 / 48) * logarithm
            + x ** 3 * y / 6 * over_x + x * y ** 3 / 6 * over_y - 25 / 48 * x * x * y * y)


def log_distance(dx, dy, a1, b1, a2, b2):
    """ln of the exact geometric mean distance of two parallel rectangles a by b, centres dx and dy apart."""
    total = 0.0
    for sign_x, u in ((1, dx + (a1 + a2) / 2), (-1, dx + (a1 - a2) / 2), (-1, dx - (a1 - a2) / 2),
                      (1, dx - (a1 + a2) / 2)):
        for sign_y, v in ((1, dy + (b1 + b2) / 2), (-1, dy + (b1 - b2) / 2), (-1, dy - (b1 - b2) / 2),
                          (1, dy - (b1 + b2) / 2)):
            total = total + sign_x * sign_y * corner_term(u, v)
    return total / (a1 * b1 * a2 * b2)


def inductance_matrix(grid, length=LENGTH):
    """
    Adjacent filaments can be far from square, and there the centre
    distance no longer stands in for their GMD, so a mutual term can exceed
    a self term. Pairs nearer than CLOSE sides therefore take the exact GMD
    of two rectangles, and the others the centre distance with its
    second-order term. Both are worked in um to keep the corner sums well
    scaled.
    """
    length = checked("filament length", length)
    x, y, a, b = (value * 1e6 for value in (grid.x, grid.y, grid.a, grid.b))
    dx, dy = x[:, None] - x[None, :], y[:, None] - y[None, :]
    square = dx * dx + dy * dy
    np.fill_diagonal(square, 1.0)
    spread = (a * a - b * b) / 12
    logarithm = np.log(square) / 2 + (spread[:, None] + spread[None, :]) * (dy * dy - dx * dx) / (2 * square ** 2)

    reach = np.maximum(a, b)
    near = np.argwhere(square < (CLOSE * np.maximum(reach[:, None], reach[None, :])) ** 2)
    near = near[near[:, 0] != near[:, 1]]
    for chunk in np.array_split(near, max(1, len(near) // 200000)):
        i, j = chunk[:, 0], chunk[:, 1]
        logarithm[i, j] = log_distance(dx[i, j], dy[i, j], a[i], b[i], a[j], b[j])

    distance = np.exp(logarithm)
    np.fill_diagonal(distance, 0.2235 * (a + b))
    return parallel_mutual(length, distance * 1e-6)


# --------------------------------------------------------------------------
# Solve
# --------------------------------------------------------------------------

def filament_resistance(grid, length=LENGTH):
    return grid.resistivity * length / (grid.a * grid.b)


def solve(grid, matrix, frequency, length=LENGTH, perfect=False):
    """
    Filament currents for 1 A into the trace and, where there is a return
    group, 1 A back through it, with one voltage drop across every filament
    of a group. perfect sets the trace's own filament resistances to zero.
    """
    frequency = checked("frequency", frequency)
    resistance = filament_resistance(grid, length)
    if perfect:
        resistance = np.where(grid.group == 0, 0.0, resistance)
    impedance = 2j * math.pi * frequency * matrix
    impedance[np.diag_indices_from(impedance)] += resistance

    groups = sorted(set(grid.group.tolist()))
    incidence = np.stack([(grid.group == group).astype(float) for group in groups], axis=1)
    response = np.linalg.solve(impedance, incidence)
    drive = np.array([1.0 if group == 0 else -1.0 for group in groups])
    drops = np.linalg.solve(incidence.T @ response, drive)
    return response @ drops


def dc_currents(grid):
    """Each group shares its current by conductance."""
    conductance = grid.a * grid.b / grid.resistivity
    currents = np.zeros(grid.count)
    for group, sign in ((0, 1.0), (1, -1.0)):
        member = grid.group == group
        if member.any():
            currents[member] = sign * conductance[member] / conductance[member].sum()
    return currents


def dc_perfect_currents(grid, matrix):
    """The trace's magnetostatic share, with the return group held at its DC share."""
    currents = dc_currents(grid)
    trace = grid.group == 0
    block = matrix[np.ix_(trace, trace)]
    coupled = matrix[np.ix_(trace, ~trace)] @ currents[~trace]
    unit = np.linalg.solve(block, np.ones(trace.sum()))
    offset = np.linalg.solve(block, coupled)
    currents[trace] = (1 + offset.sum()) / unit.sum() * unit - offset
    return currents


def energy(matrix, currents):
    """I^H L I, the loop or partial self-inductance at 1 A."""
    return float(np.real(np.conj(currents) @ matrix @ currents))


# --------------------------------------------------------------------------
# One-face slab
# --------------------------------------------------------------------------

def slab(depth, resistivity, frequency):
    """(k a) coth(k a), k = (1 + j) / delta, by the inductor model's own form."""
    return complex(slab_of((depth / skin_depth(resistivity, frequency)) ** 2))


def fitted_depth(target, resistivity, frequency):
    """The depth a at which Re{k a coth k a} equals target, by bisection."""
    if not target > 1:
        raise FilamentError(f"R / R_dc = {target:.4g} leaves no depth to fit")
    delta = skin_depth(resistivity, frequency)
    low, high = 0.0, (target + 1) * delta
    for _ in range(100):
        middle = (low + high) / 2
        if slab(middle, resistivity, frequency).real < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# --------------------------------------------------------------------------
# Trace figures
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Figures:
    width: float            # m
    thickness: float        # m
    resistivity: float      # ohm m
    shielded: bool
    frequency: float        # Hz
    resistance: float       # trace filaments only, ohm/m
    internal: float         # H/m
    internal_dc: float      # H/m
    inductance: float       # loop, or partial self when isolated, H/m
    count: int              # filaments

    @property
    def resistance_dc(self):
        return self.resistivity / (self.width * self.thickness)

    @property
    def ratio(self):
        return self.resistance / self.resistance_dc

    def form(self, depth=None):
        """R / R_dc and L_int in H/m of Z = R_dc (k a) coth(k a), with a = t unless given."""
        depth = self.thickness if depth is None else depth
        value = slab(depth, self.resistivity, self.frequency)
        return value.real, self.resistance_dc * value.imag / (2 * math.pi * self.frequency)

    def form_dc(self, depth=None):
        """mu0 a^2 / (3 w t), which is mu0 t / 3w at a = t."""
        depth = self.thickness if depth is None else depth
        return MU_0 * depth ** 2 / (3 * self.width * self.thickness)


def trace_figures(width, frequencies, shielded=False, section=None, length=LENGTH, surface=SURFACE, core=CORE,
                  limit=LIMIT, plate_width=None):
    """Figures of one trace at each frequency, all on one mesh."""
    frequencies = [checked("frequency", frequency) for frequency in np.atleast_1d(frequencies)]
    if not frequencies:
        raise FilamentError("no frequency given")
    section = section or read_section()
    items = conductors(section, width, shielded, plate_width)
    grid = mesh(items, grading_frequency(frequencies), surface, core, limit)
    matrix = inductance_matrix(grid, length)

    uniform, static = dc_currents(grid), dc_perfect_currents(grid, matrix)
    internal_dc = (energy(matrix, uniform) - energy(matrix, static)) / length
    trace = grid.group == 0
    resistance = filament_resistance(grid, length)

    found = []
    for frequency in frequencies:
        currents = solve(grid, matrix, frequency, length)
        perfect = solve(grid, matrix, frequency, length, perfect=True)
        total = energy(matrix, currents)
        found.append(Figures(
            width=items[0].width, thickness=items[0].thickness, resistivity=items[0].resistivity,
            shielded=bool(shielded), frequency=frequency,
            resistance=float(np.sum(np.abs(currents[trace]) ** 2 * resistance[trace])) / length,
            internal=(total - energy(matrix, perfect)) / length, internal_dc=internal_dc,
            inductance=total / length, count=grid.count))
    return found


@dataclass(frozen=True)
class Comparison:
    ratio: float            # R / R_dc of the solve
    internal: float         # L_int of the solve, H/m
    face_ratio: float       # R / R_dc of the one-face slab
    face_internal: float    # L_int of the one-face slab, H/m
    figures: Figures

    @property
    def resistance_factor(self):
        return self.face_ratio / self.ratio

    @property
    def internal_factor(self):
        return self.face_internal / self.internal


def compare(width, frequency, shielded=False, section=None, **options):
    """The solve against the one-face slab for one trace at one frequency."""
    figures = trace_figures(width, [frequency], shielded, section, **options)[0]
    face_ratio, face_internal = figures.form()
    return Comparison(figures.ratio, figures.internal, face_ratio, face_internal, figures)


# --------------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------------

def study(section=None, **options):
    section = section or read_section()
    return {(width, shielded): trace_figures(width, TABLE_FREQUENCIES, shielded, section, **options)
            for width in TABLE_WIDTHS for shielded in (False, True)}


def kind(width, shielded):
    return f"{width * 1e6:>4.0f}  {'shield' if shielded else 'isolated':<8}"


def table(results):
    rows = ["Trace per unit length, filament solve against the one-face slab",
            f"{'w um':>4}  {'return':<8}  {'f GHz':>5}  {'R/Rdc':>6}  {'R/Rdc':>6}  {'Lint':>7}  {'Lint':>7}  "
            f"{'R':>6}  {'Lint':>6}  {'filaments':>9}",
            f"{'':>4}  {'':<8}  {'':>5}  {'solve':>6}  {'face':>6}  {'solve':>7}  {'face':>7}  "
            f"{'face/':>6}  {'face/':>6}",
            f"{'':>4}  {'':<8}  {'':>5}  {'':>6}  {'':>6}  {'pH/mm':>7}  {'pH/mm':>7}  {'solve':>6}  {'solve':>6}"]
    for (width, shielded), found in results.items():
        first = found[0]
        solved, face = first.internal_dc * 1e9, first.form_dc() * 1e9
        rows.append(f"{kind(width, shielded)}  {'DC':>5}  {1:>6.3f}  {1:>6.3f}  {solved:>7.2f}  {face:>7.2f}  "
                    f"{1:>6.3f}  {face / solved:>6.3f}  {first.count:>9}")
        for figures in found:
            ratio, internal = figures.form()
            rows.append(f"{kind(width, shielded)}  {figures.frequency * 1e-9:>5.1f}  {figures.ratio:>6.3f}  "
                        f"{ratio:>6.3f}  {figures.internal * 1e9:>7.2f}  {internal * 1e9:>7.2f}  "
                        f"{ratio / figures.ratio:>6.3f}  {internal / figures.internal:>6.3f}  {figures.count:>9}")
    return "\n".join(rows) + "\n"


def perimeter_share(figures):
    """The depth fitted to the solve's R over the all-perimeter depth w t / 2 (w + t)."""
    depth = fitted_depth(figures.ratio, figures.resistivity, figures.frequency)
    return depth / PERIMETER.depth(figures.width, figures.thickness)


def depth_table(results):
    top = max(TABLE_FREQUENCIES)
    lower = [frequency for frequency in TABLE_FREQUENCIES if frequency < top]
    rows = [f"Depth a fitted to the solve's R at {top * 1e-9:g} GHz, the fitted slab over the solve below it "
            "(a_p = w t / 2 (w + t))",
            f"{'w um':>4}  {'return':<8}  {'a um':>5}  {'a/t':>5}  {'a/a_p':>5}"
            + "".join(f"  {f'R {f * 1e-9:g}G':>6}  {f'Lint {f * 1e-9:g}G':>9}" for f in lower) + f"  {'Lint DC':>7}"]
    for (width, shielded), found in results.items():
        fitted = next(figures for figures in found if figures.frequency == top)
        depth = fitted_depth(fitted.ratio, fitted.resistivity, top)
        row = (f"{kind(width, shielded)}  {depth * 1e6:>5.3f}  {depth / fitted.thickness:>5.3f}  "
               f"{perimeter_share(fitted):>5.3f}")
        for figures in found:
            if figures.frequency in lower:
                ratio, internal = figures.form(depth)
                row += f"  {ratio / figures.ratio:>6.3f}  {internal / figures.internal:>9.3f}"
        rows.append(row + f"  {fitted.form_dc(depth) / fitted.internal_dc:>7.3f}")
    return "\n".join(rows) + "\n"


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m murpacells.filament",
                                     description="Compare the filament solve of TopMetal2 traces with the "
                                                 "one-face slab of the inductor model.")
    parser.add_argument("--table", action="store_true", help="print R and L_int of both, then the fitted depths")
    parser.add_argument("--depth", action="store_true", help="print the fitted depths only")
    parser.add_argument("--itf", help="ITF file (default: the kit's sg13g2_typ.itf)")
    arguments = parser.parse_args(argv)
    if not (arguments.table or arguments.depth):
        parser.error("nothing to do: give --table or --depth")

    try:
        results = study(read_section(arguments.itf))
        text = (table(results) + "\n" if arguments.table else "") + depth_table(results)
    except PassiveError as error:
        print(f"filament: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
