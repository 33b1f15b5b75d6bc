"""Lock figures of the DLL bench.

The master line delay of cycle k is the k-th rising crossing of the line
output minus the k-th rising crossing of the line input, both at vdd/2.
Pairing by count holds because the line starts shorter than one period and
passes every edge. Lock is the first cycle after which every delay stays
within 40 ps of the period. A line that is still outside that window over
the last 32 cycles has no lock figure, and its other figures are printed.
The loop gain per cycle is 1 minus the median ratio of successive delay
errors while the error lies between 60 ps and a quarter period, and is left
out when fewer than three cycles qualify. The supply current is the mean drawn from vdd over the last
32 cycles.
"""

import os
import sys
from pathlib import Path

import numpy as np

from measure.table import TableError, read_table

LOCK_WINDOW = 40e-12
TAIL_CYCLES = 32
COLUMNS = ["v(vdd)", "v(dll_en)", "v(vctrl)", "v(xdll.line_in)", "v(xdll.xline.t16)", "v(xdll.fb)", "i(vdd)"]


class MeasureError(ValueError):
    pass


def crossings(time, signal, threshold, rising=True):
    """Times where signal crosses threshold in one direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - np.asarray(threshold, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise ValueError("crossings need two or more samples of equal count")
    if rising:
        index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    else:
        index = np.nonzero((signal[:-1] > 0) & (signal[1:] <= 0))[0]
    before, after = signal[index], signal[index + 1]
    fraction = before / (before - after)
    return time[index] + fraction * (time[index + 1] - time[index])


def line_delays(time, line_in, line_out, threshold):
    starts = crossings(time, line_in, threshold)
    ends = crossings(time, line_out, threshold)
    count = min(len(starts), len(ends))
    if count < TAIL_CYCLES + 2:
        raise MeasureError(f"only {count} line edges")
    if np.any(ends[:count] <= starts[:count]):
        raise MeasureError("a line output edge comes before its input edge")
    return starts[:count], ends[:count] - starts[:count]


def lock_cycles(starts, delays, period, enable_time):
    error = np.abs(delays - period)
    outside = np.nonzero(error > LOCK_WINDOW)[0]
    if outside.size and outside[-1] >= len(delays) - TAIL_CYCLES:
        return None
    first = outside[-1] + 1 if outside.size else 0
    return max(0.0, float(np.ceil((starts[first] - enable_time) / period - 1e-6)))


def loop_gain(delays, period):
    error = delays - period
    ratios = []
    for now, after in zip(error[:-1], error[1:]):
        if 60e-12 < abs(now) < period / 4 and now * after > 0:
            ratios.append(after / now)
    if len(ratios) < 3:
        return None
    return 1.0 - float(np.median(ratios))


def duty(time, signal, threshold, period, after):
    rises = crossings(time, signal, threshold)
    falls = crossings(time, signal, threshold, rising=False)
    highs = []
    for rise in rises[rises > after]:
        later = falls[falls > rise]
        if later.size:
            highs.append(later[0] - rise)
    if not highs:
        raise MeasureError("no high phase on the master output")
    return 100.0 * float(np.median(highs)) / period


def supply_current(time, current, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no samples for the supply current")
    charge = np.trapezoid(current[inside], time[inside])
    return -charge / (time[inside][-1] - time[inside][0])


def figures(table):
    time = table["time"]
    threshold = table["v(vdd)"] / 2
    starts, delays = line_delays(time, table["v(xdll.line_in)"], table["v(xdll.xline.t16)"], threshold)
    period = float(np.median(np.diff(starts)))
    enables = crossings(time, table["v(dll_en)"], threshold)
    if enables.size != 1:
        raise MeasureError(f"{enables.size} enable edges, expected one")
    tail = delays[-TAIL_CYCLES:]
    values = {
        "lock_cycles": lock_cycles(starts, delays, period, enables[0]),
        "line_periods": float(np.mean(delays[-8:])) / period,
        "phase_error_ps": 1e12 * float(np.max(np.abs(tail - period))),
        "vctrl_v": float(table["v(vctrl)"][-1]),
        "duty_pct": duty(time, table["v(xdll.fb)"], threshold, period, starts[-TAIL_CYCLES]),
        "loop_gain": loop_gain(delays, period),
        "supply_ua": 1e6 * supply_current(time, table["i(vdd)"], starts[-TAIL_CYCLES], starts[-1]),
    }
    return {name: value for name, value in values.items() if value is not None}


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        table = read_table(Path(directory) / "dll.dat", ["time"] + COLUMNS)
        values = figures(table)
    except (TableError, MeasureError, ValueError) as error:
        print(f"dll: {error}", file=sys.stderr)
        return 1
    if "lock_cycles" not in values:
        print("dll: the line is outside the lock window over the last cycles, no lock figure", file=sys.stderr)
    if "loop_gain" not in values:
        print("dll: too few settling cycles for a loop gain", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
