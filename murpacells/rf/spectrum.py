# ==========================================================================
# spectrum.py   compression, efficiency and two-tone figures by FFT
# ==========================================================================

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

F0          = 28e9          # Hz
LOAD        = 50.0          # ohm
DROP        = 1.0           # dB of gain compression at OP1dB
IMD3_LIMIT  = -25.0         # dBc at p2t

# A window that misses a whole number of periods by e leaks about e/2 of a tone into the
# IM3 bins, which moves a -25 dBc product by 0.08 dB at e = 1e-3, so the limit is ten times tighter.
PERIOD_TOLERANCE = 1e-4     # periods of a tone
GRID_TOLERANCE   = 1e-3     # steps
PRINTED          = 1e-8     # relative resolution of the time that wrdata prints
SAMPLE_TOLERANCE = 0.01     # steps, for the start and length of a window
FLOOR_WATTS      = 1e-33    # an exactly empty bin reads -300 dBm


class SpectrumError(Exception):
    pass


# --------------------------------------------------------------------------
# Waveform file written by wrdata
# --------------------------------------------------------------------------

@dataclass
class Waveforms:
    path: Path
    names: list             # lower case, time first
    data: np.ndarray        # one row per time point
    step: float             # s

    @property
    def start(self):
        return self.data[0, 0]

    @property
    def end(self):
        return self.data[-1, 0]

    def column(self, name):
        try:
            return self.data[:, self.names.index(name.lower())]
        except ValueError:
            raise SpectrumError(f"{self.path}: no vector {name!r}; the file holds {', '.join(self.names[1:])}") from None


def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpectrumError(f"cannot read the {what} {path}: {error}") from None


def read_waveforms(path):
    path = Path(path)
    lines = read_text(path, "waveform file").splitlines()

    # header of vector names
    numbered = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise SpectrumError(f"{path}: the file is empty")
    _, header = numbered[0]
    names = [name.lower() for name in header.split()]
    if names[0] != "time":
        raise SpectrumError(f"{path}: the first line must name the vectors, starting with time "
                            f"(wrdata with wr_vecnames set), not {header.strip()[:60]!r}")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SpectrumError(f"{path}: the header names {', '.join(repeated)} more than once; wrdata writes a "
                            "time column for every vector unless wr_singlescale is set")
    if len(names) < 2:
        raise SpectrumError(f"{path}: the header names no vector besides time")

    # rows of numbers
    rows = []
    for number, line in numbered[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise SpectrumError(f"{path}, line {number}: {len(fields)} values where the header names {len(names)}")
        rows.append(fields)
    if len(rows) < 2:
        raise SpectrumError(f"{path}: fewer than two rows of data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        data = None
    if data is None or not np.all(np.isfinite(data)):
        for (number, _), fields in zip(numbered[1:], rows):
            for field in fields:
                try:
                    value = float(field)
                except ValueError:
                    value = None
                if value is None or not math.isfinite(value):
                    raise SpectrumError(f"{path}, line {number}: {field!r} is not a finite number")
        raise SpectrumError(f"{path}: the rows do not form a table of numbers")

    # uniform time grid
    time = data[:, 0]
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0:
        raise SpectrumError(f"{path}: time does not rise from the first row to the last")
    grid = time[0] + step * np.arange(len(time))
    miss = np.abs(time - grid) - (GRID_TOLERANCE * step + PRINTED * np.abs(time))
    if np.any(miss > 0):
        steps = np.diff(time)
        raise SpectrumError(f"{path}: the time grid is not uniform, its steps run from {steps.min():.6g} s to "
                            f"{steps.max():.6g} s (linearize the vectors before wrdata)")

    return Waveforms(path, names, data, step)


# --------------------------------------------------------------------------
# Schedule of drive levels
# --------------------------------------------------------------------------

@dataclass
class Level:
    pin_dbm: float
    start: float            # s
    length: float           # s


def read_schedule(path):
    path = Path(path)
    levels = []
    for number, line in enumerate(read_text(path, "schedule").splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(fields) != 3 or len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise SpectrumError(f"{path}, line {number}: {line.strip()!r} is not 'pin_dbm window_start_s window_length_s'")
        pin, start, length = values
        if start < 0 or length <= 0:
            raise SpectrumError(f"{path}, line {number}: a window needs a start of at least 0 s and a positive length")
        levels.append(Level(pin, start, length))

    if len(levels) < 2:
        raise SpectrumError(f"{path}: a reference level and at least one step are needed, but the schedule "
                            f"holds {len(levels)}")
    for before, after in zip(levels, levels[1:]):
        if after.pin_dbm <= before.pin_dbm:
            raise SpectrumError(f"{path}: the levels must rise, but {after.pin_dbm:g} dBm follows {before.pin_dbm:g} dBm")
    return levels


# --------------------------------------------------------------------------
# Spectrum of one window
# --------------------------------------------------------------------------

def window_rows(waveforms, level):
    """Rows of a window, cut exactly on the grid."""
    first = (level.start - waveforms.start) / waveforms.step
    count = level.length / waveforms.step
    where = f"{waveforms.path}: the window at {level.start:.6g} s"
    if abs(first - round(first)) > SAMPLE_TOLERANCE:
        raise SpectrumError(f"{where} does not start on the {waveforms.step:.6g} s time grid")
    if abs(count - round(count)) > SAMPLE_TOLERANCE:
        raise SpectrumError(f"{where} lasts {count:.4f} steps of {waveforms.step:.6g} s, not a whole number")
    first, count = round(first), round(count)
    if first < 0:
        raise SpectrumError(f"{where} starts before the first row at {waveforms.start:.6g} s")
    if first + count > len(waveforms.data):
        raise SpectrumError(f"{where} runs to {level.start + level.length:.6g} s, past the last row at "
                            f"{waveforms.end:.6g} s, so the file is truncated")
    return slice(first, first + count)


def tone_bin(frequency, count, waveforms, level, name):
    periods = frequency * count * waveforms.step
    if abs(periods - round(periods)) > PERIOD_TOLERANCE:
        raise SpectrumError(f"{waveforms.path}: the window at {level.start:.6g} s holds {periods:.6f} periods of "
                            f"{name} ({frequency / 1e9:g} GHz), not a whole number")
    if not 0 < round(periods) < count / 2:
        raise SpectrumError(f"{waveforms.path}: {name} ({frequency / 1e9:g} GHz) is not below half the sample "
                            f"rate of the {waveforms.step:.6g} s grid")
    return round(periods)


def peak_amplitudes(values):
    """Peak amplitude at every DFT bin of a rectangular window, 2|X|/N."""
    return 2 * np.abs(np.fft.rfft(values)) / len(values)


def dbm(watts):
    return 10 * math.log10(max(watts, FLOOR_WATTS) / 1e-3)


def watts(amplitude, load):
    return amplitude ** 2 / (2 * load)


def dc_power(waveforms, rows, supplies):
    """Mean power delivered by the supplies over the window, in W."""
    total = 0.0
    for voltage, current, sign in supplies:
        total += sign * float(np.mean(waveforms.column(voltage)[rows] * waveforms.column(current)[rows]))
    return total


def leakage_dbc(amplitudes, bins, reference):
    """Largest bin that holds no product of a steady drive, relative to the reference amplitude."""
    if not bins:
        return float("nan")
    return 20 * math.log10(max(max(amplitudes[bins]) / reference, 1e-15))


def added_efficiency(pout_dbm, pin_dbm, pdc, waveforms, level):
    if pdc <= 0:
        raise SpectrumError(f"{waveforms.path}: the supplies deliver {pdc * 1e3:.4g} mW in the window at "
                            f"{level.start:.6g} s, so PAE has no meaning (check the sign of each current)")
    return 100 * (10 ** (pout_dbm / 10) - 10 ** (pin_dbm / 10)) * 1e-3 / pdc


# --------------------------------------------------------------------------
# Crossing of a limit between two levels
# --------------------------------------------------------------------------

def crossing(values, limit):
    """First pair of levels whose values rise through the limit, and the fraction of the way to the second."""
    if values[0] >= limit:
        return None, None
    for index in range(1, len(values)):
        if values[index] >= limit:
            below, above = values[index - 1], values[index]
            return index, (limit - below) / (above - below)
    return None, None


def between(first, second, fraction):
    return first + fraction * (second - first)


# --------------------------------------------------------------------------
# Compression
# --------------------------------------------------------------------------

@dataclass
class CompressionLevel:
    pin_dbm: float
    pout_dbm: float
    gain_db: float
    pdc_w: float
    pae_pct: float
    leak_dbc: float


def compression_levels(waveforms, schedule, output, supplies, f0=F0, load=LOAD):
    levels = []
    out = waveforms.column(output)
    for level in schedule:
        rows = window_rows(waveforms, level)
        count = rows.stop - rows.start
        tone = tone_bin(f0, count, waveforms, level, "f0")
        amplitudes = peak_amplitudes(out[rows])

        pout = dbm(watts(amplitudes[tone], load))
        pdc = dc_power(waveforms, rows, supplies)
        pae = added_efficiency(pout, level.pin_dbm, pdc, waveforms, level)
        leak = leakage_dbc(amplitudes, [k for k in (tone - 1, tone + 1) if k > 0], amplitudes[tone])
        levels.append(CompressionLevel(level.pin_dbm, pout, pout - level.pin_dbm, pdc, pae, leak))
    return levels


def compression_figures(levels):
    reference = levels[0].gain_db
    drops = [reference - level.gain_db for level in levels]
    index, fraction = crossing(drops, DROP)
    if index is None:
        worst = max(range(len(levels)), key=lambda number: drops[number])
        raise SpectrumError(f"the gain never falls {DROP:g} dB below the reference of {reference:.3f} dB within "
                            f"the stepped range (at most {drops[worst]:.3f} dB, at {levels[worst].pin_dbm:g} dBm in)")
    # The reference sits 9 dB below the steps, so a crossing before the first step is out of range.
    if index == 1:
        raise SpectrumError(f"the gain already falls {drops[1]:.3f} dB below the reference at the first step "
                            f"({levels[1].pin_dbm:g} dBm in), so the 1 dB point lies below the stepped range")
    below, above = levels[index - 1], levels[index]
    return {
        "op1db_dbm":   between(below.pout_dbm, above.pout_dbm, fraction),
        "gain_db":     reference,
        "pae_1db_pct": between(below.pae_pct, above.pae_pct, fraction),
    }


# --------------------------------------------------------------------------
# Efficiency past its peak
# --------------------------------------------------------------------------

def efficiency_figures(levels):
    """Peak PAE with its drive and the largest output power, and the reason for withholding
    the peak (None when it is given). The peak is withheld where the highest PAE sits at the
    first or last level, since the sweep may then miss the maximum."""
    peak = max(range(len(levels)), key=lambda number: levels[number].pae_pct)
    figures = {
        "pae_peak_pct":     levels[peak].pae_pct,
        "pin_pae_peak_dbm": levels[peak].pin_dbm,
        "psat_dbm":         max(level.pout_dbm for level in levels),
    }
    if peak in (0, len(levels) - 1):
        edge = "first" if peak == 0 else "last"
        return {"psat_dbm": figures["psat_dbm"]}, (
            f"PAE is highest at the {edge} level ({levels[peak].pae_pct:.2f} % at {levels[peak].pin_dbm:g} dBm in), "
            "so the sweep may miss its maximum and pae_peak_pct is withheld")
    return figures, None


# --------------------------------------------------------------------------
# Two-tone
# --------------------------------------------------------------------------

@dataclass
class TwoToneLevel:
    pin_dbm: float
    lower_dbm: float
    upper_dbm: float
    pout_dbm: float         # both tones together
    im3_lower_dbc: float
    im3_upper_dbc: float
    imd3_dbc: float         # the worse product
    pdc_w: float
    pae_pct: float
    leak_dbc: float


def twotone_levels(waveforms, schedule, output, supplies, spacing, f0=F0, load=LOAD):
    levels = []
    out = waveforms.column(output)
    for level in schedule:
        rows = window_rows(waveforms, level)
        count = rows.stop - rows.start
        lower = tone_bin(f0 - spacing / 2, count, waveforms, level, "the lower tone")
        upper = tone_bin(f0 + spacing / 2, count, waveforms, level, "the upper tone")
        if 2 * lower - upper <= 0 or 2 * upper - lower >= count / 2:
            raise SpectrumError(f"{waveforms.path}: the IM3 products of the window at {level.start:.6g} s "
                                "fall outside the spectrum of the grid")
        amplitudes = peak_amplitudes(out[rows])

        # Refer both products to the mean tone power, so that unequal tones rank them by their own size.
        tones = [watts(amplitudes[k], load) for k in (lower, upper)]
        carrier = sum(tones) / 2
        products = [dbm(watts(amplitudes[k], load)) - dbm(carrier) for k in (2 * lower - upper, 2 * upper - lower)]
        pout = dbm(sum(tones))

        # A steady drive fills only the comb lower + j (upper - lower), so the bins off it show leakage.
        gap = upper - lower
        quiet = [k for k in range(2 * lower - upper, 2 * upper - lower + 1) if (k - lower) % gap]
        leak = leakage_dbc(amplitudes, quiet, math.sqrt(2 * load * carrier))

        pdc = dc_power(waveforms, rows, supplies)
        pae = added_efficiency(pout, level.pin_dbm, pdc, waveforms, level)
        levels.append(TwoToneLevel(level.pin_dbm, dbm(tones[0]), dbm(tones[1]), pout, products[0], products[1],
                                   max(products), pdc, pae, leak))
    return levels


def twotone_figures(levels):
    index, fraction = crossing([level.imd3_dbc for level in levels], IMD3_LIMIT)
    if index is None:
        if levels[0].imd3_dbc >= IMD3_LIMIT:
            raise SpectrumError(f"IMD3 is already {levels[0].imd3_dbc:.2f} dBc at the first level "
                                f"({levels[0].pin_dbm:g} dBm in), above {IMD3_LIMIT:g} dBc")
        raise SpectrumError(f"IMD3 never reaches {IMD3_LIMIT:g} dBc within the stepped range "
                            f"({levels[-1].imd3_dbc:.2f} dBc at the last level, {levels[-1].pin_dbm:g} dBm in)")
    below, above = levels[index - 1], levels[index]
    return {
        "p2t_out_dbm": between(below.pout_dbm, above.pout_dbm, fraction),
        "pin_2t_dbm":  between(below.pin_dbm, above.pin_dbm, fraction),
        "pae_2t_pct":  between(below.pae_pct, above.pae_pct, fraction),
    }


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

HELP = """\
schedule file:
  One line per drive level, in rising order, '#' starts a comment:

      pin_dbm  window_start_s  window_length_s

  pin_dbm is the available power of the 50 ohm source. For twotone it is the
  power of both tones together, so each tone carries 3 dB less. The first
  level is the small-signal reference of the gain.

waveform file:
  ngspice wrdata of linearized vectors with wr_singlescale and wr_vecnames
  set. The first line names the vectors (time first), and every further line
  holds one number for each.

measurement:
  Each window is cut on the time grid and must hold a whole number of periods
  of every tone (within 1e-4 of a period). Tones are read from the DFT bins of
  the rectangular window, Vpeak = 2|X[k]|/N and P = Vpeak^2 / (2 R), with R
  the load. IM3 products are in dBc of the mean power of the two tones, and
  IMD3 is the higher of the two. The leak column of --levels is the largest
  bin near the tones that a steady drive leaves empty.

supplies:
  --supply V I   I is the branch current of the voltage source, as ngspice
                 writes i(vcc): positive into the source's + node, so a
                 source that delivers power has I < 0 and delivers -V*I
  --drawn V I    I is the current that the circuit draws from the node, so
                 the source delivers +V*I
  V must be the source's own terminal (v(vcc_feed) in the driver benches),
  never a node behind the supply feed, whose sag would read as saved power.
  PAE = (Pout - Pin) / Pdc, where Pdc is the sum over the supplies of the
  mean of their power over the window.

efficiency:
  pae_peak_pct is the highest PAE of the levels. It is withheld, with exit
  code 1, where that level is the first or the last of the sweep.

example:
  python3 -m murpacells.rf.spectrum compression compression.wave \\
      --schedule compression.sched --output out_v --supply 'v(vcc_feed)' 'i(vcc)'
"""


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m murpacells.rf.spectrum", epilog=HELP,
                                     formatter_class=argparse.RawDescriptionHelpFormatter,
                                     description="Recompute the compression, efficiency and two-tone figures from ngspice waveforms.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("compression", "op1db_dbm, gain_db and pae_1db_pct"),
                       ("efficiency", "pae_peak_pct, pin_pae_peak_dbm and psat_dbm"),
                       ("twotone", "p2t_out_dbm, pin_2t_dbm and pae_2t_pct")):
        command = commands.add_parser(name, help=text, description=f"Print {text}.", epilog=HELP,
                                      formatter_class=argparse.RawDescriptionHelpFormatter)
        command.add_argument("waveforms", metavar="FILE", help="wrdata file")
        command.add_argument("--schedule", required=True, metavar="FILE", help="drive levels and their windows")
        command.add_argument("--output", default="v(rf_out)", metavar="VECTOR",
                             help="output voltage across the load (default: v(rf_out))")
        command.add_argument("--supply", action="append", nargs=2, default=[], metavar=("V", "I"),
                             help="supply voltage and the branch current of its source")
        command.add_argument("--drawn", action="append", nargs=2, default=[], metavar=("V", "I"),
                             help="supply voltage and the current drawn from it")
        command.add_argument("--f0", type=float, default=F0, metavar="HZ", help="centre frequency (default: 28e9)")
        command.add_argument("--load", type=float, default=LOAD, metavar="OHM", help="load resistance (default: 50)")
        command.add_argument("--levels", action="store_true", help="print a table of every level first")
        if name == "twotone":
            command.add_argument("--spacing", type=float, required=True, metavar="HZ", help="tone spacing d")
    return parser.parse_args(argv)


def print_table(levels):
    names = list(levels[0].__dataclass_fields__)
    print(" ".join(f"{name.replace('pdc_w', 'pdc_mw'):>13}" for name in names))
    for level in levels:
        print(" ".join(f"{getattr(level, name) * (1e3 if name == 'pdc_w' else 1):13.4f}" for name in names))


def main(argv=None):
    arguments = parse_arguments(argv)
    supplies = [(voltage, current, -1) for voltage, current in arguments.supply]
    supplies += [(voltage, current, +1) for voltage, current in arguments.drawn]

    withheld = None
    try:
        if not supplies:
            raise SpectrumError("no supply: give --supply or --drawn at least once, as PAE needs the DC power")
        if not (arguments.f0 > 0 and arguments.load > 0):
            raise SpectrumError("--f0 and --load must be positive")
        schedule = read_schedule(arguments.schedule)
        waveforms = read_waveforms(arguments.waveforms)
        for name in [arguments.output] + [name for supply in supplies for name in supply[:2]]:
            waveforms.column(name)
        if arguments.command in ("compression", "efficiency"):
            levels = compression_levels(waveforms, schedule, arguments.output, supplies, arguments.f0, arguments.load)
            if arguments.command == "compression":
                figures = compression_figures(levels)
            else:
                figures, withheld = efficiency_figures(levels)
        else:
            if not 0 < arguments.spacing < arguments.f0:
                raise SpectrumError("--spacing must be positive and below f0")
            levels = twotone_levels(waveforms, schedule, arguments.output, supplies, arguments.spacing,
                                    arguments.f0, arguments.load)
            figures = twotone_figures(levels)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    if arguments.levels:
        print_table(levels)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    if withheld:
        print(f"spectrum: {withheld}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
