# ==========================================================================
# study.py   driver design sweeps on the schematic
# ==========================================================================

import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from murpacells import passives, spice
from murpacells.rf import spectrum

ROOT    = Path(__file__).resolve().parents[1]
BUILD   = ROOT / "build"
F0      = 28e9
PERIOD  = 1 / F0

# name: HBT, resistor and capacitor corner, MOS corner, vcc, temperature
CORNERS = {
    "tt":   ("typ", "tt", 3.5,   27),
    "slow": ("wcs", "ss", 3.325, 85),
    "fast": ("bcs", "ff", 3.675, -40),
}

# the simulator options of signoff/driver.toml
OPTIONS = "rshunt=1e9 vntol=1e-5"

# Crossings the ranges allow: name, HBT and MOS corner, resistor and capacitor
# corner, vcc, temperature
CROSSINGS = {
    "slow_cold":      ("wcs", "ss", "wcs", 3.325, -40),
    "fast_hot":       ("bcs", "ff", "bcs", 3.325, 85),
    "slow_fast_rc":   ("wcs", "ss", "bcs", 3.5,   27),
    "fast_slow_rc":   ("bcs", "ff", "wcs", 3.5,   27),
}

# Each resonator design is resized in all three segments at once. The
# resonators take two more factors near 1 to show where the peak leaves f0.
FACTORS    = (0.5, 0.7, 1.4, 2.0)
RESONATORS = (0.5, 0.7, 0.85, 1.2, 1.4, 2.0)
INDUCTORS  = {
    "XLi":      (("XLi",),                       FACTORS),
    "XLin1-3":  (("XLin1", "XLin2", "XLin3"),    RESONATORS),
    "XLout1-3": (("XLout1", "XLout2", "XLout3"), RESONATORS),
    "XLo":      (("XLo",),                       FACTORS),
}

# S21 sweep that finds the resonance
SWEEP_START  = 10e9
SWEEP_STOP   = 60e9
SWEEP_POINTS = 501
SWEEP_FILE   = "s21.data"


class StudyError(Exception):
    pass


# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

def header(corner):
    try:
        hbt, mos, vdd, temp = CORNERS[corner]
    except KeyError:
        raise StudyError(f"no corner {corner!r}; the corners are {', '.join(CORNERS)}") from None
    return [f".lib cornerHBT.lib hbt_{hbt}", f".lib cornerRES.lib res_{hbt}", f".lib cornerCAP.lib cap_{hbt}",
            f".lib cornerMOSlv.lib mos_{mos}", f".lib cornerMOShv.lib mos_{mos}", f".param vdd={vdd}",
            f".temp {temp}", f".option {OPTIONS}", f".include {BUILD / 'models' / 'passives.lib'}"]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing: run make first")
    return path.read_text()


def bench_deck(bench, corner, driver, edit=None):
    """A signoff deck of the driver's bench with the corner's models and the given driver netlist."""
    body = read(BUILD / "benches" / f"{bench}.spice").splitlines()
    if edit:
        body = edit(body)
    return "\n".join([f"* {bench} study at {corner}", *header(corner), driver, *body[1:]]) + "\n"


MAX_STEP = "let max_step        = step/1.5"


def max_step(divisor):
    """An edit that sets the deck's maximum time step to the output grid over divisor."""
    def edit(body):
        if sum(line.strip() == MAX_STEP for line in body) != 1:
            raise StudyError(f"the deck has no single '{MAX_STEP}' line to change")
        return [(f"let max_step        = step/{divisor}" if line.strip() == MAX_STEP else line) for line in body]
    return edit


half_step, finer_step, coarser_step = max_step(2), max_step(4), max_step(1)


def s21_sweep(body):
    """The sparams deck that also writes |S21| over a linear sweep to SWEEP_FILE."""
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise StudyError(f"the deck has {len(ends)} '.endc' lines, not one, to put the S21 sweep before")
    starts = [index for index, line in enumerate(body) if line.strip().lower() == ".control"]
    if len(starts) != 1 or starts[0] > ends[0]:
        raise StudyError("the deck has no single '.control' line ahead of its '.endc'")

    sweep = [f"sp lin {SWEEP_POINTS} {SWEEP_START:g} {SWEEP_STOP:g} 1",
             "let s21_mag = mag(s_2_1)",
             "set wr_singlescale",
             "set wr_vecnames",
             f"wrdata {SWEEP_FILE} s21_mag"]
    return one_thread([*body[:ends[0]], *sweep, *body[ends[0]:]])


def resonance(path):
    """Frequency of the largest |S21| in a wrdata file of frequency and s21_mag."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing: the S21 sweep wrote nothing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["frequency", "s21_mag"]:
        raise StudyError(f"{path} does not start with the columns 'frequency s21_mag'")

    points = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            frequency, magnitude = (float(field) for field in fields)
        except ValueError:
            raise StudyError(f"{path}, line {number}: '{' '.join(fields)}' is not a frequency and a magnitude") from None
        if not (math.isfinite(frequency) and math.isfinite(magnitude)):
            raise StudyError(f"{path}, line {number}: not a finite number")
        points.append((frequency, magnitude))
    if len(points) < 3:
        raise StudyError(f"{path} holds {len(points)} points, too few to find a peak")
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise StudyError(f"{path}: the frequencies do not rise")

    peak = max(range(len(points)), key=lambda index: points[index][1])
    if peak in (0, len(points) - 1):
        raise StudyError(f"the largest S21 lies at the end of the sweep ({points[peak][0] / 1e9:g} GHz), "
                         "so the resonance may lie outside it")
    return points[peak][0]


# --------------------------------------------------------------------------
# Driver netlist edits
# --------------------------------------------------------------------------

def instance_line(netlist, name):
    found = [line for line in netlist.splitlines() if line.split() and line.split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise StudyError(f"the driver netlist holds {len(found)} instances named {name}, not one")
    return found[0]


def parameter(line, name):
    match = re.search(rf"\b{name}=(\S+)", line)
    if not match:
        raise StudyError(f"no {name}= on '{line.strip()}'")
    return float(match[1])


def diameter_for(factor, w, s, d, nr_r):
    """Inner diameter that gives factor times the spiral inductance of d, by bisection."""
    target = factor * passives.spiral_inductance(w, s, d, nr_r)
    low = passives.minimum_diameter(w, s, nr_r)
    high = 20 * d
    if passives.spiral_inductance(w, s, low, nr_r) > target or passives.spiral_inductance(w, s, high, nr_r) < target:
        raise StudyError(f"no diameter between {low * 1e6:.1f} and {high * 1e6:.0f} um gives {factor:g} times "
                         f"the inductance of d = {d * 1e6:.1f} um")
    for _ in range(60):
        middle = (low + high) / 2
        if passives.spiral_inductance(w, s, middle, nr_r) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def resize_inductor(netlist, name, factor):
    line = instance_line(netlist, name)
    w, s, d = (parameter(line, key) for key in ("w", "s", "d"))
    nr_r = int(parameter(line, "nr_r"))
    d_new = diameter_for(factor, w, s, d, nr_r)
    return netlist.replace(line, re.sub(r"\bd=\S+", f"d={d_new:.4e}", line)), d_new


def resize_inductors(netlist, names, factor):
    """Every named inductor resized by the factor, all of one design, with their new diameter."""
    designs = {tuple(parameter(instance_line(netlist, name), key) for key in ("w", "s", "d", "nr_r")) for name in names}
    if len(designs) != 1:
        raise StudyError(f"{', '.join(names)} are not all of one design")
    for name in names:
        netlist, d_new = resize_inductor(netlist, name, factor)
    return netlist, d_new


def drop_cells(netlist, names):
    """The driver netlist without the named unit cells."""
    for name in names:
        netlist = netlist.replace(instance_line(netlist, name) + "\n", "")
    return netlist


# --------------------------------------------------------------------------
# Core load-pull
# --------------------------------------------------------------------------

LOADPULL_LEVELS = [-25] + list(range(-18, 4, 2))


def core_netlist(driver):
    """Subcircuit core(in out vcc bias vcas gnd): the driver's unit cells and segment resistors only."""
    body = driver.split(".subckt driver", 1)
    if len(body) != 2:
        raise StudyError("the netlist holds no .subckt driver")
    inside, after = body[1].split(".ends", 1)
    kept = [line for line in inside.splitlines()[1:] if re.match(r"(?i)^(x\d+|xrs[a-z])\s", line)]
    if not any(line.lower().startswith("xrs") for line in kept):
        raise StudyError("the driver holds no segment resistor XRs*")
    text = "\n".join(kept).replace(" core_in ", " in ").replace(" core_out ", " out ")
    return f"{body[0]}\n.subckt core in out vcc bias vcas gnd\n{text}\n.ends\n{after.split(chr(10), 1)[-1]}"


def core_admittance(driver, corner, folder):
    """Input and output admittance of the core at f0, biased as in the benches."""
    deck = [f"* core admittance at {corner}", *header(corner), core_netlist(driver), BIAS,
            "Lfi bias in 1u", "Lfo vcc out 1u", "Vi pi 0 dc 0 ac 1 portnum 1 z0 50", "Ci pi in 1",
            "Vo po 0 dc 0 ac 1 portnum 2 z0 50", "Co po out 1",
            ".control", "set num_threads = 1", f"sp lin 1 {F0:g} {F0:g} 1",
            "let y11 = (1 - s_1_1)/(1 + s_1_1)/50", "let y22 = (1 - s_2_2)/(1 + s_2_2)/50",
            "print y11 y22", ".endc", ".end"]
    figures = spice.figures(spice.run("\n".join(deck) + "\n", folder))
    try:
        return figures["y11"], figures["y22"]
    except KeyError:
        raise StudyError(f"the admittance run at {corner} printed no y11 or y22") from None


BIAS = """xdut in out vcc bias vcas 0 core
Vcc vcc 0 {vdd}
Vcas vcas 0 1.9
Ibias 0 ref 8m
XQr ref ref 0 0 npn13G2 Nx=10
Rbias ref bias 0.1
Cbias ref 0 1u"""


def loadpull_deck(driver, corner, load, y_in, y_out):
    """Stepped drive into the core, each side resonated by an ideal inductor, the load a resistor."""
    omega = 2 * math.pi * F0
    if y_in.imag <= 0 or y_out.imag <= 0:
        raise StudyError("the core's input and output must be capacitive at f0 to be resonated by an inductor")
    l_in, l_out = 1 / (omega * y_in.imag), 1 / (omega * y_out.imag)
    source = 1 / y_in.real
    dwell, window = 308 * PERIOD, 14 * PERIOD
    corners, start = [], 0.0
    for index, pin in enumerate(LOADPULL_LEVELS):
        amplitude = 2 * math.sqrt(2 * source * 1e-3 * 10 ** (pin / 10))
        corners += [(start + (40 * PERIOD / 20 if index else 0), amplitude), (start + dwell + window, amplitude)]
        start += dwell + window
    pwl = " ".join(f"{t:.9e} {v:.6e}" for t, v in corners)
    step = PERIOD / 20
    deck = [f"* core load-pull at {corner}, {load:g} ohm", *header(corner), core_netlist(driver), BIAS,
            f"Lri bias in {l_in:.4e}", f"Lro vcc out {l_out:.4e}", "Cdi src in 1n", "Cdo out load 1n",
            f"Rl load 0 {load:g}", f"Rs drive src {source:.3f}",
            f"Vamp amp 0 pwl({pwl})", f"Bdrive drive 0 v = v(amp)*sin({2 * math.pi * F0!r}*time)",
            ".control", "set num_threads = 1", "set wr_singlescale", "set wr_vecnames",
            f"tran {step!r} {start:.9e} 0 {step!r}", "linearize v(load) v(vcc) i(vcc)",
            "wrdata loadpull.wave v(load) v(vcc) i(vcc)", ".endc", ".end"]
    schedule = "\n".join(f"{pin} {index * (dwell + window) + dwell:.12e} {window:.12e}"
                         for index, pin in enumerate(LOADPULL_LEVELS))
    return "\n".join(deck) + "\n", schedule + "\n"


def loadpull_point(driver, corner, load, admittances, folder):
    folder.mkdir(parents=True, exist_ok=True)
    deck, schedule = loadpull_deck(driver, corner, load, *admittances)
    (folder / "loadpull.sched").write_text(schedule)
    spice.run(deck, folder, timeout=3600)
    waveforms = spectrum.read_waveforms(folder / "loadpull.wave")
    levels = spectrum.compression_levels(waveforms, spectrum.read_schedule(folder / "loadpull.sched"),
                                         "v(load)", [("v(vcc)", "i(vcc)", -1)], load=load)
    try:
        return spectrum.compression_figures(levels)
    except spectrum.SpectrumError as error:
        return {"error": str(error)}


STABILITY_SWEEP = "sp dec 100 0.1e9 100e9 1"
WIDE_START      = 1e6


def one_thread(body):
    """The deck with ngspice held to one thread, which the sparams bench does not set."""
    starts = [index for index, line in enumerate(body) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise StudyError(f"the deck has {len(starts)} '.control' lines, not one, to hold ngspice to one thread")
    return [*body[:starts[0] + 1], "set num_threads = 1", *body[starts[0] + 1:]]


def wide_sweep(body):
    """The sparams deck with its mu sweep started at WIDE_START instead of 0.1 GHz."""
    found = [index for index, line in enumerate(body) if line.strip() == STABILITY_SWEEP]
    if len(found) != 1:
        raise StudyError(f"the deck has no single '{STABILITY_SWEEP}' line to widen")
    return [*body[:found[0]], f"sp dec 100 {WIDE_START:g} 100e9 1", *body[found[0] + 1:]]


# --------------------------------------------------------------------------
# Sweeps
# --------------------------------------------------------------------------

def figures_of(bench, corner, driver, folder, edit=None):
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    output = spice.run(bench_deck(bench, corner, driver, edit), folder, timeout=3600)
    found = spice.figures(output)
    found["seconds"] = time.monotonic() - started
    return found


def parallel(jobs, tasks):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(task) for key, task in tasks.items()}
        results = {}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except (spice.SpiceError, StudyError, spectrum.SpectrumError) as error:
                results[key] = {"error": str(error).splitlines()[0]}
        return results


def loadpull(driver, folder, jobs, loads=(30, 40, 48, 55, 65)):
    corners = ("tt", "slow")
    admittances = {corner: core_admittance(driver, corner, ensure(folder / f"admittance_{corner}")) for corner in corners}
    tasks = {(corner, load): (lambda corner=corner, load=load: loadpull_point(
                 driver, corner, load, admittances[corner], folder / f"loadpull_{corner}_{load}"))
             for corner in corners for load in loads}
    results = parallel(jobs, tasks)
    lines = ["load_ohm corner op1db_dbm gain_db pae_1db_pct"]
    for (corner, load), found in results.items():
        lines.append(row(f"{load:g} {corner}", found, ("op1db_dbm", "gain_db", "pae_1db_pct")))
    for corner, (y_in, y_out) in admittances.items():
        lines.append(f"# {corner}: core input {1 / y_in.real:.1f} ohm parallel {y_in.imag / (2 * math.pi * F0) * 1e15:.0f} fF, "
                     f"output {1 / y_out.real:.1f} ohm parallel {y_out.imag / (2 * math.pi * F0) * 1e15:.0f} fF")
    return lines


def sparams_case(corner, driver, folder):
    """The sparams figures with the resonance frequency, or the reason it is missing."""
    # Remove the sweep of an earlier run in the same folder, so that a run that writes none fails.
    (folder / SWEEP_FILE).unlink(missing_ok=True)
    found = figures_of("sparams", corner, driver, folder, s21_sweep)
    try:
        found["f_peak_ghz"] = resonance(folder / SWEEP_FILE) / 1e9
    except StudyError as error:
        found["f_peak_error"] = str(error)
    return found


def inductors(driver, folder, jobs, corners=("tt", "slow", "fast")):
    cases, sizes, refused = {("design", 1.0): driver}, {}, {}
    for label, (names, factors) in INDUCTORS.items():
        for factor in factors:
            try:
                cases[(label, factor)], sizes[(label, factor)] = resize_inductors(driver, names, factor)
            except StudyError as error:
                refused[(label, factor, "-")] = {"error": str(error)}

    tasks = {(label, factor, corner): (lambda corner=corner, netlist=netlist, key=f"{label}_{factor:g}_{corner}":
                                       sparams_case(corner, netlist, folder / f"inductor_{key}"))
             for (label, factor), netlist in cases.items() for corner in corners}
    results = parallel(jobs, tasks)
    results.update(refused)

    names = ("s21_db", "s11_db", "s22_db", "mu_min", "f_peak_ghz")
    lines = [f"{'inductor':<10} {'factor':>6} {'d_um':>6} {'corner':<6} " + " ".join(f"{name:>10}" for name in names)]
    for (label, factor, corner), found in sorted(results.items(), key=lambda item: case_order(item[0])):
        size = sizes.get((label, factor))
        diameter = f"{size * 1e6:.1f}" if size else "-"
        head = f"{label:<10} {factor:>6g} {diameter:>6} {corner:<6}"
        if "error" in found:
            lines.append(f"{head} error: {found['error']}")
            continue
        line = head + " " + " ".join(f"{found[name].real:>10.3f}" if name in found else f"{'-':>10}" for name in names)
        if "f_peak_error" in found:
            line += f" error: {found['f_peak_error']}"
        lines.append(line)
    return lines


def case_order(key):
    label, factor, corner = key
    cases = ["design", *INDUCTORS]
    corners = [*CORNERS, "-"]
    return cases.index(label), factor, corners.index(corner)


def cells(driver, folder, jobs):
    counts = {6: [], 4: ["x5", "x6"], 3: ["x4", "x5", "x6"], 2: ["x3", "x4", "x5", "x6"]}
    tasks = {(count, corner): (lambda corner=corner, netlist=drop_cells(driver, names), key=f"{count}_{corner}":
                               figures_of("compression", corner, netlist, folder / f"cells_{key}"))
             for count, names in counts.items() for corner in ("tt", "slow")}
    results = parallel(jobs, tasks)
    lines = ["cells corner op1db_dbm gain_db pae_1db_pct"]
    for (count, corner), found in results.items():
        lines.append(row(f"{count} {corner}", found, ("op1db_dbm", "gain_db", "pae_1db_pct")))
    return lines


STEP_LINES = {"let level_step_db   = 2.5": "let level_step_db   = 1",
              "let levels          = 7.5/level_step_db + 2": "let levels          = 8/level_step_db + 2"}


def one_db_steps(body):
    """The compression deck with 1 dB steps from its first driven level, as first planned."""
    for line in STEP_LINES:
        if sum(text.strip() == line for text in body) != 1:
            raise StudyError(f"the deck has no single '{line}' line")
    return [STEP_LINES.get(line.strip(), line) for line in body]


def timing(driver, folder, jobs):
    runs = {
        ("compression", "2.5dB", "1.19ps", "tt"):    None,
        ("compression", "2.5dB", "1.79ps", "tt"):    coarser_step,
        ("compression", "2.5dB", "0.89ps", "tt"):    half_step,
        ("compression", "2.5dB", "0.45ps", "tt"):    finer_step,
        ("compression", "1dB", "1.19ps", "tt"):      one_db_steps,
        ("compression", "2.5dB", "1.19ps", "slow"):  None,
        ("compression", "2.5dB", "0.89ps", "slow"):  half_step,
        ("compression", "2.5dB", "1.19ps", "fast"):  None,
        ("compression", "2.5dB", "1.79ps", "fast"):  coarser_step,
        ("compression", "2.5dB", "0.89ps", "fast"):  half_step,
        ("efficiency", "2dB", "1.19ps", "tt"):       None,
        ("efficiency", "2dB", "0.89ps", "tt"):       half_step,
        ("twotone_ci", "2dB", "1.19ps", "tt"):       None,
        ("twotone_ci", "2dB", "0.89ps", "tt"):       half_step,
    }
    tasks = {key: (lambda key=key, edit=edit: figures_of(key[0], key[3], driver, folder / "_".join(key), edit))
             for key, edit in runs.items()}
    results = parallel(jobs, tasks)
    names = ("seconds", "op1db_dbm", "gain_db", "pae_1db_pct", "pae_peak_pct", "psat_dbm", "p2t_out_dbm", "pae_2t_pct")
    lines = ["bench steps grid corner " + " ".join(names)]
    for key, found in results.items():
        lines.append(row(" ".join(key), found, names))
    return lines


def stability(driver, folder, jobs, corners=("tt", "slow", "fast")):
    tasks = {}
    for corner in corners:
        tasks[(corner, "0.1-100GHz")] = lambda corner=corner: figures_of(
            "sparams", corner, driver, folder / f"{corner}_band", one_thread)
        tasks[(corner, "1MHz-100GHz")] = lambda corner=corner: figures_of(
            "sparams", corner, driver, folder / f"{corner}_wide", lambda body: one_thread(wide_sweep(body)))
    results = parallel(jobs, tasks)
    names = ("mu_min", "f_mu_min_ghz", "s21_db", "s11_db")
    lines = ["corner sweep " + " ".join(names)]
    for key, found in results.items():
        lines.append(row(" ".join(key), found, names))
    return lines


BIAS_PRINTS = """let ib2_ma = 1000*(@q.xdut.x1.xq2.qnpn13g2[ib] + @q.xdut.x2.xq2.qnpn13g2[ib] + @q.xdut.x3.xq2.qnpn13g2[ib] + @q.xdut.x4.xq2.qnpn13g2[ib] + @q.xdut.x5.xq2.qnpn13g2[ib] + @q.xdut.x6.xq2.qnpn13g2[ib])
let ic1_ma = 1000*@q.xdut.x1.xq1.qnpn13g2[ic]
let irep_ma = 1000*(@q.xdut.xbias.xqr1.qnpn13g2[ic] + @q.xdut.xbias.xqr2.qnpn13g2[ic] + @q.xdut.xbias.xqr3.qnpn13g2[ic] + @q.xdut.xbias.xqr4.qnpn13g2[ic])
let dt_q1_k = v(xdut.x1.xq1.t)
let dt_q2_k = v(xdut.x1.xq2.t)
let dt_replica_k = v(xdut.xbias.xqr1.t)
print ib2_ma ic1_ma irep_ma dt_q1_k dt_q2_k dt_replica_k""".splitlines()
BIAS_NAMES = ("iq_ma", "vcas_v", "vb_v", "ib2_ma", "ic1_ma", "irep_ma", "dt_q1_k", "dt_q2_k", "dt_replica_k")
REGULATOR = ("XQs1 ", "XQs2 ")


def bias_prints(body):
    """The quiescent deck with the device currents and temperatures, which need the schematic's names."""
    found = [index for index, line in enumerate(body) if line.startswith("print iq_ma")]
    if len(found) != 1:
        raise StudyError("the quiescent deck has no single 'print iq_ma' line")
    return [*body[:found[0] + 1], *BIAS_PRINTS, *body[found[0] + 1:]]


def crossing_header(case):
    hbt, mos, passive, vdd, temp = CROSSINGS[case]
    return [f".lib cornerHBT.lib hbt_{hbt}", f".lib cornerRES.lib res_{passive}", f".lib cornerCAP.lib cap_{passive}",
            f".lib cornerMOSlv.lib mos_{mos}", f".lib cornerMOShv.lib mos_{mos}", f".param vdd={vdd}",
            f".temp {temp}", f".option {OPTIONS}", f".include {BUILD / 'models' / 'passives.lib'}"]


def crossing_figures(case, driver, folder):
    folder.mkdir(parents=True, exist_ok=True)
    body = bias_prints(read(BUILD / "benches" / "quiescent.spice").splitlines())
    deck = "\n".join([f"* quiescent study at {case}", *crossing_header(case), driver, *body[1:]]) + "\n"
    return spice.figures(spice.run(deck, folder, timeout=600))


def without_regulator(driver):
    lines = driver.splitlines()
    kept = [line for line in lines if not line.startswith(REGULATOR)]
    if len(lines) - len(kept) != len(REGULATOR):
        raise StudyError("the bias cell has no XQs1 and XQs2 to take out")
    return "\n".join(kept) + "\n"


def bias(driver, folder, jobs):
    tasks = {}
    for corner in CORNERS:
        tasks[(corner, "regulated")] = lambda corner=corner: figures_of(
            "quiescent", corner, driver, folder / corner, bias_prints)
    tasks[("fast", "no_regulator")] = lambda: figures_of(
        "quiescent", "fast", without_regulator(driver), folder / "fast_open", bias_prints)
    for case in CROSSINGS:
        tasks[(case, "regulated")] = lambda case=case: crossing_figures(case, driver, folder / case)
    results = parallel(jobs, tasks)
    lines = ["case regulator " + " ".join(BIAS_NAMES)]
    for key, found in results.items():
        lines.append(row(" ".join(key), found, BIAS_NAMES))
    return lines


# Q2 base current, regulator current and cascode node under drive, from the devices deck
Q2_BASES  = " + ".join(f"@q.xdut.x{cell}.xq2.qnpn13g2[ib]" for cell in range(1, 7))
SHUNTS    = "@q.xdut.xbias.xqs1.qnpn13g2[ic] + @q.xdut.xbias.xqs2.qnpn13g2[ic]"
DRIVE_TAG = "drive_level"
PAST_1DB  = 5               # dB past the input 1 dB point


def drive_prints(regulated):
    """An edit of the devices deck that echoes, for every level, the window means of the Q2 base
    current, the regulator's current and the cascode node, with the level's gain drop."""
    saves = Q2_BASES.replace(" + ", " ") + (" " + SHUNTS.replace(" + ", " ") if regulated else "")
    shunt = f"1000*({SHUNTS})" if regulated else "0*ib2_run"
    lines = [
        "* window means under drive",
        f"let ib2_run = 1000*({Q2_BASES})",
        f"let ireg_run = {shunt}",
        "let k = 0",
        "while k lt levels",
        "  let first = k*segment_steps + dwell_steps",
        "  let last = first + window_steps - 1",
        "  let pin_level = pin_dbm[$&k]",
        "  let drop_level = drop_db[$&k]",
        "  let ib2_level = mean(ib2_run[$&first,$&last])",
        "  let ireg_level = mean(ireg_run[$&first,$&last])",
        "  let vcas_level = vcas_mean_v[$&k]",
        f"  echo {DRIVE_TAG} $&pin_level $&drop_level $&ib2_level $&ireg_level $&vcas_level",
        "  let k = k + 1",
        "end",
    ]

    def edit(body):
        saves_at = [index for index, line in enumerate(body) if line.startswith("save v(rf_out)")]
        ends = [index for index, line in enumerate(body) if line.strip().lower() == ".endc"]
        if len(saves_at) != 1 or len(ends) != 1 or ends[0] < saves_at[0]:
            raise StudyError("the devices deck has no single 'save v(rf_out)' line ahead of a single '.endc'")
        save, end = saves_at[0], ends[0]
        return [*body[:save + 1], f"save {saves}", *body[save + 1:end], *lines, *body[end:]]
    return edit


def drive_table(output):
    """(pin_dbm, drop_db, ib2_ma, ireg_ma, vcas_v) of every level that the deck echoed."""
    table = []
    for line in output.splitlines():
        if not line.startswith(DRIVE_TAG):
            continue
        fields = line.split()[1:]
        try:
            values = tuple(float(field) for field in fields)
        except ValueError:
            values = ()
        if len(values) != 5 or not all(math.isfinite(value) for value in values):
            raise StudyError(f"'{line.strip()}' is not '{DRIVE_TAG} pin drop ib2 ireg vcas'")
        table.append(values)
    if len(table) < 2:
        raise StudyError(f"the devices deck echoed {len(table)} '{DRIVE_TAG}' lines, where the study needs every level")
    return table


def at_input(table, pin):
    """The table's columns linearly interpolated at an input power, which must lie within the levels."""
    for below, above in zip(table, table[1:]):
        if below[0] <= pin <= above[0]:
            fraction = (pin - below[0]) / (above[0] - below[0])
            return tuple(low + fraction * (high - low) for low, high in zip(below, above))
    raise StudyError(f"{pin:.2f} dBm lies outside the levels from {table[0][0]:.2f} to {table[-1][0]:.2f} dBm")


def one_db_input(table):
    """Input power at which the gain has dropped 1 dB, between the first level that reaches it and the one below,
    as the devices deck takes it."""
    crossing = next((index for index, values in enumerate(table) if index >= 1 and values[1] >= 1), None)
    if crossing is None:
        raise StudyError("the gain never drops by 1 dB")
    if crossing == 1:
        raise StudyError("the first driven level already lies past the 1 dB point")
    below, above = table[crossing - 1], table[crossing]
    return below[0] + (1 - below[1]) / (above[1] - below[1]) * (above[0] - below[0])


def drive_points(table):
    """Reference level, input 1 dB point and PAST_1DB past it, each with its interpolated columns or the
    reason that it has none."""
    points = [("reference", table[0])]
    try:
        pin_1db = one_db_input(table)
    except StudyError as error:
        return [*points, ("1dB", str(error))]
    for name, pin in (("1dB", pin_1db), (f"1dB+{PAST_1DB}", pin_1db + PAST_1DB)):
        try:
            points.append((name, at_input(table, pin)))
        except StudyError as error:
            points.append((name, str(error)))
    return points


def drive_case(corner, driver, folder, regulated):
    folder.mkdir(parents=True, exist_ok=True)
    output = spice.run(bench_deck("devices", corner, driver, drive_prints(regulated)), folder, timeout=3600)
    return drive_table(output)


def drive_row(label, values):
    pin, drop, ib2, ireg, vcas = values
    return f"{label} {pin:.2f} {drop:.3f} {ib2:.3f} {ireg:.3f} {vcas:.4f}"


def drive(driver, folder, jobs):
    cases = {("tt", "regulated"): (driver, True), ("fast", "regulated"): (driver, True),
             ("fast", "no_regulator"): (without_regulator(driver), False)}
    tasks = {key: (lambda key=key, netlist=netlist, regulated=regulated:
                   drive_case(key[0], netlist, folder / "_".join(key), regulated))
             for key, (netlist, regulated) in cases.items()}
    lines = ["corner regulator point pin_dbm drop_db ib2_ma ireg_ma vcas_v"]
    for key, table in parallel(jobs, tasks).items():
        label = " ".join(key)
        if isinstance(table, dict):
            lines.append(f"{label} error: {table['error']}")
            continue
        lines += [drive_row(f"{label} level", values) for values in table]
        for name, values in drive_points(table):
            lines.append(f"{label} {name} error: {values}" if isinstance(values, str)
                         else drive_row(f"{label} {name}", values))
    return lines


# Damping resistors, each replaced in turn by a metal short: instance name and
# the subcircuit that holds it
DAMPING = {
    "Rd":     ("XRd", "hbt_cell_l"),
    "Rb2":    ("XRb2", "hbt_cell_l"),
    "Rs":     ("XRs", "hbt_cell_l"),
    "Rsa-c":  (("XRsa", "XRsb", "XRsc"), "driver"),
    "Rbb":    ("XRbb", "driver"),
    "Rbv":    ("XRbv", "driver"),
    "Rx":     ("XRx", "bias"),
    "xbc R":  ("XR", "damped_bypass_s"),
    "xbb R":  ("XR", "damped_bypass_m"),
    "xbv R":  ("XR", "damped_bypass_l"),
}
SHORT      = "1e-3"        # ohm, the metal short
CB_EXTRA   = "20p"         # H, in series with each Cb


def subcircuit_span(lines, name):
    starts = [index for index, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{re.escape(name)}\s", line)]
    if len(starts) != 1:
        raise StudyError(f"the netlist holds {len(starts)} definitions of {name}, not one")
    end = next((index for index in range(starts[0], len(lines)) if re.match(r"(?i)\.ends\b", lines[index])), None)
    if end is None:
        raise StudyError(f"the subcircuit {name} has no .ends")
    return starts[0], end


def short_elements(netlist, names, cell):
    """The netlist with each named two-terminal element of the cell replaced by a metal short."""
    names = (names,) if isinstance(names, str) else names
    lines = netlist.splitlines()
    start, end = subcircuit_span(lines, cell)
    for name in names:
        found = [index for index in range(start, end) if lines[index].split()[:1] == [name]]
        if len(found) != 1:
            raise StudyError(f"{cell} holds {len(found)} elements named {name}, not one")
        words = lines[found[0]].split()
        lines[found[0]] = f"R{name[1:]}_short {words[1]} {words[2]} {SHORT}"
    return "\n".join(lines) + "\n"


def cb_inductance(netlist, inductance=CB_EXTRA, cell="hbt_cell_l"):
    """The netlist with an inductor in series with the unit cell's Cb, at the Q2 base."""
    lines = netlist.splitlines()
    start, end = subcircuit_span(lines, cell)
    found = [index for index in range(start, end) if lines[index].split()[:3] == ["XCb", "cb", "b2"]]
    if len(found) != 1:
        raise StudyError(f"{cell} has no single 'XCb cb b2' line")
    words = lines[found[0]].split()
    lines[found[0]] = " ".join([words[0], words[1], "b2_series", *words[3:]])
    lines.insert(found[0] + 1, f"Lcb_series b2_series b2 {inductance}")
    return "\n".join(lines) + "\n"


def damping(driver, folder, jobs, corners=("tt", "slow", "fast")):
    variants = {"design": driver, "20 pH per Cb": cb_inductance(driver)}
    for label, (names, cell) in DAMPING.items():
        variants[f"{label} shorted"] = short_elements(driver, names, cell)
    tasks = {}
    for label, netlist in variants.items():
        for corner in corners:
            slug = re.sub(r"\W+", "_", label)
            tasks[(corner, label)] = lambda corner=corner, netlist=netlist, slug=slug: figures_of(
                "sparams", corner, netlist, folder / f"{corner}_{slug}", one_thread)
    results = parallel(jobs, tasks)
    names = ("mu_min", "f_mu_min_ghz", "s21_db")
    lines = ["corner case " + " ".join(names)]
    for (corner, label), found in results.items():
        lines.append(row(f"{corner} {label.replace(' ', '_')}", found, names))
    return lines


def row(label, found, names):
    if "error" in found:
        return f"{label} error: {found['error']}"
    formats = {"mu_min": ".4f", "f_mu_min_ghz": ".4g"}
    return label + " " + " ".join(f"{found[name].real:{formats.get(name, '.3f')}}" if name in found else "-"
                                  for name in names)


def ensure(folder):
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

SWEEPS = {"loadpull": loadpull, "inductors": inductors, "cells": cells, "timing": timing, "stability": stability,
          "bias": bias, "damping": damping, "drive": drive}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m murpacells.study",
                                     description="Run a design sweep of the driver on its schematic and print its table.")
    parser.add_argument("sweep", choices=sorted(SWEEPS))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each (default: 2)")
    parser.add_argument("-o", "--output", type=Path, help="also write the table to this file")
    arguments = parser.parse_args(argv)

    folder = BUILD / "study" / arguments.sweep
    try:
        driver = read(BUILD / "netlists" / "driver.spice")
        lines = SWEEPS[arguments.sweep](driver, folder, arguments.jobs)
    except (StudyError, spice.SpiceError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1

    stamp = time.strftime("%Y-%m-%d")
    text = "\n".join([f"# python3 -m murpacells.study {arguments.sweep}, run on {stamp}", *lines]) + "\n"
    print(text, end="")
    if arguments.output:
        arguments.output.parent.mkdir(parents=True, exist_ok=True)
        arguments.output.write_text(text)
    return 0 if not any(" error: " in line and "no diameter" not in line for line in lines) else 1


if __name__ == "__main__":
    sys.exit(main())
