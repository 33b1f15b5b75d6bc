"""Tap timing of the mirror line at the pixel switch gates.

Tap k (1 to 16) is the falling vdd/2 crossing of the Start gate of pixel k-1,
and tap k (17 to 20) the falling crossing of the Stop gate of pixel k-5, all
after the one trigger of the run. The ideal step is the reference period over
16. DNL is the largest |step - T/16| over the 19 steps, in percent of T/16.
INL is the largest |t_k - line_k| in taps, where the line has the slope T/16
and passes through the mean tap number and mean tap time. The offset is the
line's time at tap 0, counted in taps from the rising edge of go, and the
launch delay is go against trig. The launch offset t0 is the line's time at
tap 0 after trig, so pixel i is stamped t0 + (i + 1 + w/2) T/16.

The master line error at the launch (the rising crossing of go) is the mean
over the 8 cycles before it, from measure.dll.launch_error, and is printed as
line_error_ps in magnitude. A line more than 40 ps off fails the run.
analysis_s is the simulator's analysis time from run.log.
"""

import sys

import numpy as np

from measure.dll import crossings, launch_error
from measure.post import analysis_seconds, run
from measure.table import read_table

TAPS = 20
GO = "v(xcontrol.go)"
LINE_IN = "v(xcontrol.xdll.line_in)"
LINE_OUT = "v(xcontrol.xdll.xline.t16)"
COLUMNS = ["time", "v(vdd)", "v(ref_clk)", "v(trig)", GO, LINE_IN, LINE_OUT]


class MeasureError(ValueError):
    pass


def tap_columns():
    return [f"v(start{k})" for k in range(16)] + [f"v(stop{k})" for k in range(12, 16)]


def first_fall(time, signal, threshold, after):
    falls = crossings(time, signal, threshold, rising=False)
    falls = falls[falls > after]
    if falls.size == 0:
        raise MeasureError("a switch gate never fell after the trigger")
    return float(falls[0])


def linearity(times, period):
    times = np.asarray(times, dtype=float)
    if times.size != TAPS:
        raise MeasureError(f"{times.size} taps, expected {TAPS}")
    step = period / 16
    steps = np.diff(times)
    if np.any(steps <= 0):
        raise MeasureError("taps out of order")
    dnl = 100.0 * float(np.max(np.abs(steps - step))) / step
    numbers = np.arange(1, TAPS + 1)
    line = times.mean() + (numbers - numbers.mean()) * step
    inl = float(np.max(np.abs(times - line))) / step
    origin = times.mean() - numbers.mean() * step
    return dnl, inl, origin


def figures(table):
    time = table["time"]
    threshold = table["v(vdd)"] / 2
    references = crossings(time, table["v(ref_clk)"], threshold)
    if references.size < 3:
        raise MeasureError("too few reference edges for a period")
    period = float(np.median(np.diff(references)))
    triggers = crossings(time, table["v(trig)"], threshold)
    if triggers.size != 1:
        raise MeasureError(f"{triggers.size} trigger edges, expected one")
    trigger = float(triggers[0])
    launches = crossings(time, table[GO], threshold)
    launches = launches[launches > trigger]
    if launches.size == 0:
        raise MeasureError("go never rose after the trigger")
    launch = float(launches[0])

    times = [first_fall(time, table[name], threshold, trigger) for name in tap_columns()]
    dnl, inl, origin = linearity(times, period)
    values = {"dnl_pct": dnl, "inl_taps": inl,
              "offset_taps": (origin - launch) / (period / 16),
              "launch_ps": 1e12 * (launch - trigger),
              "t0_ns": 1e9 * (origin - trigger),
              "line_error_ps": 1e12 * abs(launch_error(time, table[LINE_IN], table[LINE_OUT],
                                                       threshold, launch))}
    values["offset_whole_taps"] = float(round(values["offset_taps"]))
    for number, value in enumerate(times, start=1):
        values[f"tap{number}_ps"] = 1e12 * (value - trigger)
    return values


def measure(folder):
    values = figures(read_table(folder / "taps.dat", COLUMNS + tap_columns()))
    values["analysis_s"] = analysis_seconds(folder / "run.log")
    return values


def main():
    return run("taps", measure)


if __name__ == "__main__":
    sys.exit(main())
