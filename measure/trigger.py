"""Trigger figures of one frame of three shots: normal, early and late.

Shot k starts at the k-th rising crossing of arm and lasts five reference
periods. A shot counts the rising crossings of go from one period before its
start to four periods after it, and fired is read from its start to four
periods after it. The readout step of a pixel in a shot is its RN level two
periods after the shot start (when acc rises) minus its level 3.9 periods
after it (once acc has fallen). The late transfer error is the largest
difference of a pixel's step between the late and the normal shot, in mV and
in percent of that pixel's step on the normal shot, which must be positive.

Acc is taken as open above ACC_OPEN, and a Stop gate as open above vdd/4,
because the Stop switch of a bright pixel (IN near 0.1 V) still conducts at
vdd/2. The photodiode reset returns when Start rises through vdd/2, and the
Stop level at that moment is printed. A reset that returns through a Stop
switch that is still on pulls IN up toward vrpd, so the IN hold figure is the
largest rise of IN from the reset's return until acc rises at the row
driver's input, before the Acc gate moves. Stop waits from the fall of its
own Start gate until its selected tap (tap j + 5) rises through vdd/4.

The master line error at the frame request (the rising crossing of frame) is
the mean over the 8 cycles before it, from measure.dll.launch_error, and is
printed as line_error_ps in magnitude. A line more than 40 ps off fails the
run. analysis_s is the simulator's analysis time from run.log.
"""

import sys

import numpy as np

from measure.dll import crossings, launch_error
from measure.post import analysis_seconds, run
from measure.table import read_table

PIXELS = (12, 13, 14, 15)
SHOTS = 3
SHOT_CYCLES = 5
ACC_OPEN = 0.4
GRID = 1e-12
GO = "v(xcontrol.go)"
VCTRL = "v(xcontrol.vctrl)"
LINE_IN = "v(xcontrol.xdll.line_in)"
LINE_OUT = "v(xcontrol.xdll.xline.t16)"


class MeasureError(ValueError):
    pass


def columns():
    names = ["time", "v(vdd)", "v(ref_clk)", "v(trig)", "v(frame)", "v(arm)", GO, "v(acc)",
             "v(acc_g)", "v(fired)", "v(missed)", VCTRL, LINE_IN, LINE_OUT]
    names += [tap_column(tap) for tap in range(17, 21)]
    for pixel in PIXELS:
        names += [f"v(start{pixel})", f"v(stop{pixel})", f"in{pixel}", f"rn{pixel}"]
    return names


def tap_column(tap):
    return f"v(xcontrol.tap{tap})"


def first_crossing(time, signal, threshold, after, before, rising):
    edges = crossings(time, signal, threshold, rising=rising)
    edges = edges[(edges > after) & (edges < before)]
    if edges.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {threshold:.3g} V "
                           f"between {after * 1e9:.3f} and {before * 1e9:.3f} ns")
    return float(edges[0])


def level(time, signal, at):
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"{at * 1e9:.3f} ns lies outside the run")
    return float(np.interp(at, time, signal))


def overlap(time, acc_gate, stops, start, end):
    grid = np.arange(start, end, GRID)
    if grid.size == 0:
        return 0.0
    acc_open = np.interp(grid, time, acc_gate) > ACC_OPEN
    stop_open = np.zeros_like(acc_open)
    for stop, threshold in stops:
        stop_open |= np.interp(grid, time, stop) > threshold
    return float(np.count_nonzero(acc_open & stop_open)) * GRID


def figures(table):
    time = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    half = vdd / 2
    references = crossings(time, table["v(ref_clk)"], half)
    if references.size < 3:
        raise MeasureError("too few reference edges for a period")
    period = float(np.median(np.diff(references)))

    shots = crossings(time, table["v(arm)"], half)
    if shots.size != SHOTS:
        raise MeasureError(f"{shots.size} shots, expected {SHOTS}")
    if np.any(np.abs(np.diff(shots) - SHOT_CYCLES * period) > 0.1 * period):
        raise MeasureError("shots are not five reference periods apart")
    if shots[-1] + 3.9 * period > time[-1]:
        raise MeasureError("the run ends before the last transfer")

    requests = crossings(time, table["v(frame)"], half)
    if requests.size != 1:
        raise MeasureError(f"{requests.size} frame requests, expected one")
    line_error = launch_error(time, table[LINE_IN], table[LINE_OUT], half, float(requests[0]))

    launches = crossings(time, table[GO], half)
    counts = [int(np.count_nonzero((launches > shot - period) & (launches < shot + 4 * period)))
              for shot in shots]

    steps = np.zeros((SHOTS, len(PIXELS)))
    for k, shot in enumerate(shots):
        for index, pixel in enumerate(PIXELS):
            readout = table[f"rn{pixel}"]
            steps[k, index] = (level(time, readout, shot + 2 * period)
                               - level(time, readout, shot + 3.9 * period))

    stops = [(table[f"v(stop{pixel})"], vdd / 4) for pixel in PIXELS]
    overlaps = [overlap(time, table["v(acc_g)"], stops, shot - period, shot + 4 * period)
                for shot in shots]

    if np.any(steps[0] <= 0):
        raise MeasureError("a pixel of the normal shot moved no charge onto RN")

    normal = shots[0]
    end = normal + 4 * period
    acc_start = first_crossing(time, table["v(acc)"], half, normal, end, rising=True)
    holds, lows, resets = [], [], []
    for pixel in PIXELS:
        stop = table[f"v(stop{pixel})"]
        sample = table[f"in{pixel}"]
        opened = first_crossing(time, table[f"v(start{pixel})"], half, normal, end, rising=False)
        reset = first_crossing(time, table[f"v(start{pixel})"], half, opened, end, rising=True)
        resets.append(level(time, stop, reset))
        held = (time > reset) & (time < acc_start)
        before = level(time, sample, reset)
        highest = max([before, level(time, sample, acc_start)] + list(sample[held]))
        holds.append(highest - before)
        selected = first_crossing(time, table[tap_column(pixel + 5)], vdd / 4, normal, end,
                                  rising=True)
        inside = (time >= opened) & (time <= selected)
        waiting = stop[inside]
        if waiting.size == 0:
            lows.append(min(level(time, stop, opened), level(time, stop, selected)))
        else:
            lows.append(min(float(waiting.min()), level(time, stop, opened),
                            level(time, stop, selected)))

    early = shots[1]
    inside_early = (time > early) & (time < early + 4 * period)
    missed_end = float(table["v(missed)"][-1])

    return {
        "tref_ns": period * 1e9,
        "vctrl_v": float(np.mean(table[VCTRL])),
        "line_error_ps": 1e12 * abs(line_error),
        "normal_launches": counts[0],
        "early_launches": counts[1],
        "late_launches": counts[2],
        "early_fired": int(np.max(table["v(fired)"][inside_early]) > half),
        "missed": int(missed_end > half),
        "normal_step_mv": 1e3 * float(np.max(steps[0])),
        "late_step_mv": 1e3 * float(np.max(steps[2])),
        "early_step_mv": 1e3 * float(np.max(np.abs(steps[1]))),
        "late_transfer_error_mv": 1e3 * float(np.max(np.abs(steps[2] - steps[0]))),
        "late_transfer_error_pct": 100 * float(np.max(np.abs(steps[2] - steps[0]) / steps[0])),
        "acc_stop_overlap_ps": 1e12 * max(overlaps),
        "in_hold_mv": 1e3 * max(holds),
        "reset_stop_v": max(resets),
        "stop_droop_mv": 1e3 * (vdd - min(lows)),
    }


def measure(folder):
    values = figures(read_table(folder / "trigger.dat", columns()))
    values["analysis_s"] = analysis_seconds(folder / "run.log")
    return values


def main():
    return run("trigger", measure)


if __name__ == "__main__":
    sys.exit(main())
