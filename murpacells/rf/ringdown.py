# ==========================================================================
# ringdown.py   odd-mode ring-down after antiphase current pulses
# ==========================================================================

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from murpacells.rf import spectrum

# --------------------------------------------------------------------------
# Pulse bench, read by murpacells.pulse as well
# --------------------------------------------------------------------------

SLOT            = 3e-9          # s, one pair's share of the run
PULSE_DELAY     = 0.2e-9        # s, from the start of a slot to its pulse
PULSE_AMPLITUDE = 1e-3          # A
PULSE_EDGE      = 5e-12         # s, rise and fall
PULSE_WIDTH     = 10e-12        # s, flat top
STEP            = 0.5e-12       # s, largest time step and output grid

# --------------------------------------------------------------------------
# Ring-down windows
# --------------------------------------------------------------------------

BASELINE        = 20e-12        # s, just before the pulse
FIRST_WINDOW    = 100e-12       # s, from the pulse
LATE_WINDOW     = 500e-12       # s, up to the end of the slot
FLOOR           = 1e-3          # V, least first peak that counts as excited
QUIET           = 1e-15         # V, an exactly silent late window reads this
SAMPLE_TOLERANCE = 0.01         # steps, for the edges of a window

PREFIX = "vd_"


class RingdownError(Exception):
    pass


# --------------------------------------------------------------------------
# Input files
# --------------------------------------------------------------------------

@dataclass
class Slot:
    start: float                # s, the pulse
    stop: float                 # s


def read_waveforms(path):
    try:
        waveforms = spectrum.read_waveforms(path)
    except spectrum.SpectrumError as error:
        raise RingdownError(str(error)) from None

    others = [name for name in waveforms.names[1:] if not name.startswith(PREFIX) or name == PREFIX]
    if others:
        raise RingdownError(f"{path}: the file holds {', '.join(others)}, where every vector after time must be "
                            f"a difference voltage {PREFIX}<pair>")
    return waveforms


def read_schedule(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RingdownError(f"cannot read the schedule {path}: {error}") from None

    slots = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(fields) != 2 or len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise RingdownError(f"{path}, line {number}: {line.strip()!r} is not 'slot_start_s slot_stop_s'")
        slots.append(Slot(*values))

    if not slots:
        raise RingdownError(f"{path}: the schedule holds no slot")
    return slots


def check_slots(slots, path):
    for index, slot in enumerate(slots, start=1):
        if slot.stop - slot.start < FIRST_WINDOW + LATE_WINDOW:
            raise RingdownError(f"{path}, slot {index}: {(slot.stop - slot.start) * 1e12:.1f} ps from the pulse to "
                                f"the end leaves no room for the {FIRST_WINDOW * 1e12:g} ps first window and the "
                                f"{LATE_WINDOW * 1e12:g} ps late window")
    for index, (before, after) in enumerate(zip(slots, slots[1:]), start=2):
        if after.start < before.stop:
            raise RingdownError(f"{path}, slot {index}: its pulse at {after.start:.6g} s comes before the end of "
                                f"the slot above at {before.stop:.6g} s")


# --------------------------------------------------------------------------
# Ring-down of one pair
# --------------------------------------------------------------------------

@dataclass
class Ringdown:
    pair: str
    baseline: float             # V
    first: float                # V, peak of the difference in the first window
    late: float                 # V, peak of the difference in the late window
    db: float


def window_rows(waveforms, begin, end, what, pair):
    """Rows from begin to end, both ends taken within a hundredth of a step."""
    low = math.ceil((begin - waveforms.start) / waveforms.step - SAMPLE_TOLERANCE)
    high = math.floor((end - waveforms.start) / waveforms.step + SAMPLE_TOLERANCE)
    if low < 0 or high > len(waveforms.data) - 1:
        raise RingdownError(f"{waveforms.path}: the {what} of {pair} from {begin:.6g} s to {end:.6g} s lies "
                            f"outside the data, which runs from {waveforms.start:.6g} s to {waveforms.end:.6g} s")
    if high - low < 1:
        raise RingdownError(f"{waveforms.path}: the {what} of {pair} holds fewer than two points of the "
                            f"{waveforms.step:.6g} s grid")
    return slice(low, high + 1)


def ringdown(waveforms, pair, slot):
    values = waveforms.data[:, waveforms.names.index(PREFIX + pair)]

    # The pulse itself starts at the slot start, so the baseline stops one point short of it.
    before = window_rows(waveforms, slot.start - BASELINE, slot.start, "baseline window", pair)
    before = slice(before.start, before.stop - 1)
    first = window_rows(waveforms, slot.start, slot.start + FIRST_WINDOW, "first window", pair)
    late = window_rows(waveforms, slot.stop - LATE_WINDOW, slot.stop, "late window", pair)

    baseline = float(np.mean(values[before]))
    first_peak = float(np.max(np.abs(values[first] - baseline)))
    late_peak = float(np.max(np.abs(values[late] - baseline)))
    if first_peak < FLOOR:
        raise RingdownError(f"{waveforms.path}: the pulse on {pair} excited nothing, its first peak is "
                            f"{first_peak * 1e3:.4g} mV, below the floor of {FLOOR * 1e3:g} mV")
    return Ringdown(pair, baseline, first_peak, late_peak, 20 * math.log10(max(late_peak, QUIET) / first_peak))


def measure(waveforms, slots, path):
    pairs = [name[len(PREFIX):] for name in waveforms.names[1:]]
    if len(slots) != len(pairs):
        raise RingdownError(f"{path}: {len(slots)} slots for the {len(pairs)} pairs of {waveforms.path} "
                            f"({', '.join(pairs)})")
    check_slots(slots, path)
    return [ringdown(waveforms, pair, slot) for pair, slot in zip(pairs, slots)]


def figures(results):
    table = {f"ringdown_{result.pair}_db": result.db for result in results}
    table["ringdown_db"] = max(result.db for result in results)
    table["first_peak_least_mv"] = min(result.first for result in results) * 1e3
    table["pulse_pairs"] = len(results)
    return table


def figures_of(wave_path, schedule_path):
    slots = read_schedule(schedule_path)
    waveforms = read_waveforms(wave_path)
    return figures(measure(waveforms, slots, schedule_path))


def print_figures(table, file=None):
    for name, value in table.items():
        text = f"{value:d}" if isinstance(value, int) else f"{value:.4f}"
        print(f"{name} = {text}", file=file or sys.stdout)


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

HELP = f"""\
waveform file:
  ngspice wrdata of linearized vectors with wr_singlescale and wr_vecnames
  set. The first line names time and then one difference voltage
  {PREFIX}<pair> = v(a) - v(b) for every pair.

schedule file:
  One line per pair, in the order of the columns, '#' starts a comment:

      slot_start_s  slot_stop_s

  The pulse starts at slot_start_s.

measurement:
  The baseline is the mean difference over the {BASELINE * 1e12:g} ps before the pulse.
  first is the peak of the difference from it over {FIRST_WINDOW * 1e12:g} ps from the
  pulse, late the peak over the last {LATE_WINDOW * 1e12:g} ps of the slot, and
  ringdown_<pair>_db = 20 log10(late / first). A first peak under
  {FLOOR * 1e3:g} mV is an error. ringdown_db is the greatest figure over the pairs.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m murpacells.rf.ringdown", epilog=HELP,
                                     formatter_class=argparse.RawDescriptionHelpFormatter,
                                     description="Print the ring-down of every pulse pair from ngspice waveforms.")
    parser.add_argument("waveforms", metavar="WAVE", help="wrdata file of the difference voltages")
    parser.add_argument("schedule", metavar="SCHEDULE", help="slot of every pair")
    arguments = parser.parse_args(argv)

    try:
        table = figures_of(arguments.waveforms, arguments.schedule)
    except RingdownError as error:
        print(f"ringdown: {error}", file=sys.stderr)
        return 1

    print_figures(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
