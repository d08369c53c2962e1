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

# shunt inductors of the driver, the first of each kind is the one resized
INDUCTORS = ("XLin1", "XLout1", "XLi", "XLo")
FACTORS   = (0.5, 0.7, 1.4, 2.0)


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
            f".lib cornerMOSlv.lib mos_{mos}", f".param vdd={vdd}", f".temp {temp}",
            f".include {BUILD / 'models' / 'passives.lib'}"]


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


def finer_step(body):
    """The deck with its maximum time step halved, on the same output grid."""
    lines = [line.replace("let max_step        = step", "let max_step        = step/2") for line in body]
    if lines == body:
        raise StudyError("the deck has no 'let max_step = step' line to halve")
    return lines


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
    lines = ["load_ohm corner op1db_dbm psat_dbm gain_db pae_peak_pct"]
    for (corner, load), found in results.items():
        lines.append(row(f"{load:g} {corner}", found, ("op1db_dbm", "psat_dbm", "gain_db", "pae_peak_pct")))
    for corner, (y_in, y_out) in admittances.items():
        lines.append(f"# {corner}: core input {1 / y_in.real:.1f} ohm parallel {y_in.imag / (2 * math.pi * F0) * 1e15:.0f} fF, "
                     f"output {1 / y_out.real:.1f} ohm parallel {y_out.imag / (2 * math.pi * F0) * 1e15:.0f} fF")
    return lines


def inductors(driver, folder, jobs):
    tasks, sizes = {}, {}
    for corner in ("tt", "slow"):
        tasks[("none", 1.0, corner)] = (lambda corner=corner: figures_of("sparams", corner, driver,
                                                                         folder / f"inductor_none_{corner}"))
    refused = {}
    for name in INDUCTORS:
        for factor in FACTORS:
            try:
                resized, sizes[(name, factor)] = resize_inductor(driver, name, factor)
            except StudyError as error:
                refused[(name, factor, "-")] = {"error": str(error)}
                continue
            for corner in ("tt", "slow"):
                tasks[(name, factor, corner)] = (lambda corner=corner, resized=resized, key=f"{name}_{factor:g}_{corner}":
                                                 figures_of("sparams", corner, resized, folder / f"inductor_{key}"))
    results = parallel(jobs, tasks)
    results.update(refused)
    lines = ["inductor factor d_um corner s21_db s11_db s22_db mu_min"]
    for (name, factor, corner), found in results.items():
        size = sizes.get((name, factor))
        label = f"{name} {factor:g} {size * 1e6:.1f}" if size else f"{name} {factor:g} -"
        lines.append(row(f"{label} {corner}", found, ("s21_db", "s11_db", "s22_db", "mu_min")))
    return lines


def cells(driver, folder, jobs):
    counts = {6: [], 4: ["x5", "x6"], 3: ["x4", "x5", "x6"], 2: ["x3", "x4", "x5", "x6"]}
    tasks = {(count, corner): (lambda corner=corner, netlist=drop_cells(driver, names), key=f"{count}_{corner}":
                               figures_of("compression", corner, netlist, folder / f"cells_{key}"))
             for count, names in counts.items() for corner in ("tt", "slow")}
    results = parallel(jobs, tasks)
    lines = ["cells corner op1db_dbm gain_db psat_dbm pae_peak_pct"]
    for (count, corner), found in results.items():
        lines.append(row(f"{count} {corner}", found, ("op1db_dbm", "gain_db", "psat_dbm", "pae_peak_pct")))
    return lines


def one_db_steps(body):
    """The compression deck with 1 dB steps between its levels, as first planned."""
    lines = [line.replace("let level_step_db   = 2", "let level_step_db   = 1") for line in body]
    if lines == body:
        raise StudyError("the deck has no 'let level_step_db = 2' line")
    return lines


def both(*edits):
    def edit(body):
        for one in edits:
            body = one(body)
        return body
    return edit


def timing(driver, folder, jobs):
    runs = {
        ("compression", "2dB", "1.79ps", "tt"):   None,
        ("compression", "2dB", "0.89ps", "tt"):   finer_step,
        ("compression", "1dB", "1.79ps", "tt"):   one_db_steps,
        ("compression", "1dB", "0.89ps", "tt"):   both(one_db_steps, finer_step),
        ("compression", "2dB", "1.79ps", "slow"): None,
        ("compression", "1dB", "1.79ps", "slow"): one_db_steps,
        ("twotone_ci", "1dB", "1.79ps", "tt"):    None,
        ("twotone_ci", "1dB", "0.89ps", "tt"):    finer_step,
    }
    tasks = {key: (lambda key=key, edit=edit: figures_of(key[0], key[3], driver, folder / "_".join(key), edit))
             for key, edit in runs.items()}
    results = parallel(jobs, tasks)
    lines = ["bench steps grid corner seconds op1db_dbm gain_db p2t_out_dbm pae_peak_pct pae_2t_pct"]
    for key, found in results.items():
        lines.append(row(" ".join(key), found, ("seconds", "op1db_dbm", "gain_db", "p2t_out_dbm",
                                                 "pae_peak_pct", "pae_2t_pct")))
    return lines


def row(label, found, names):
    if "error" in found:
        return f"{label} error: {found['error']}"
    return label + " " + " ".join(f"{found[name].real:.3f}" if name in found else "-" for name in names)


def ensure(folder):
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

SWEEPS = {"loadpull": loadpull, "inductors": inductors, "cells": cells, "timing": timing}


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
