"""Net charge of the charge pump per reference period at held vctrl levels.

Each level holds one pump on vctrl through 100 ohm and 10 pF. Its phase
detector takes one reference edge a period on both inputs, each through a
stage on the held level, so UP and DN are the detector's own reset pulses with
the edges that the line gives at that level. The net charge into vctrl is the
integral of the holding source current over the last period. Two more pumps
at the same level run with UP alone and DN alone held on, and the pump current
I_cp is the mean of their currents. A chain of stages on the same level gives
the stage delay, and a level belongs to the lock range when 16 stages take
between 4 and 12 ns, widened by 10% at both ends. offset_ps is the largest
|net charge / I_cp| over the levels in the lock range.
"""

import sys

import numpy as np

from measure.dll import crossings
from measure.post import run
from measure.table import read_table

LEVELS = [round(0.6 + 0.04 * k, 2) for k in range(11)]
STAGES = 16
RANGE = (4e-9 / 1.1, 12e-9 * 1.1)


class MeasureError(ValueError):
    pass


def columns():
    names = ["v(vdd)", "v(edge_source)"]
    for k in range(len(LEVELS)):
        names += [f"i(vhold{k})", f"i(vup{k})", f"i(vdown{k})", f"v(c{k}a)", f"v(c{k}c)"]
    return names


def last_period(time, edges):
    if edges.size < 2:
        raise MeasureError("fewer than two reference edges, no period")
    period = float(edges[-1] - edges[-2])
    if time[-1] - period < time[0]:
        raise MeasureError("the run is shorter than one period")
    return time[-1] - period, time[-1], period


def charge(time, current, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no samples in the measured period")
    return float(np.trapezoid(current[inside], time[inside]))


def stage_delay(time, first, third, threshold):
    """Delay of one stage from two stages of the chain, or None when the edge has not arrived."""
    starts = crossings(time, first, threshold)
    ends = crossings(time, third, threshold)
    if starts.size == 0 or ends.size == 0:
        return None
    start = starts[-1]
    later = ends[ends > start]
    if later.size:
        return float(later[0] - start) / 2
    earlier = starts[starts < ends[-1]]
    if earlier.size == 0:
        return None
    return float(ends[-1] - earlier[-1]) / 2


def level_figures(time, hold, up, down, start, end):
    period = end - start
    i_up = charge(time, up, start, end) / period
    i_down = -charge(time, down, start, end) / period
    if i_up <= 0 or i_down <= 0:
        raise MeasureError(f"pump currents of the wrong sign (up {i_up:.3g} A, down {i_down:.3g} A)")
    i_cp = (i_up + i_down) / 2
    net = charge(time, hold, start, end)
    return {
        "i_cp_ua": 1e6 * i_cp,
        "mismatch_pct": 100 * (i_up - i_down) / i_cp,
        "net_fc": 1e15 * net,
        "offset_ps": 1e12 * net / i_cp,
    }


def figures(table):
    time = table["time"]
    threshold = table["v(vdd)"] / 2
    start, end, period = last_period(time, crossings(time, table["v(edge_source)"], threshold))
    values = {"period_ns": 1e9 * period}
    worst = None
    lines = []
    for k, level in enumerate(LEVELS):
        stage = stage_delay(time, table[f"v(c{k}a)"], table[f"v(c{k}c)"], threshold)
        lines.append(None if stage is None else STAGES * stage)
        if stage is None or not RANGE[0] <= STAGES * stage <= RANGE[1]:
            continue
        result = level_figures(time, table[f"i(vhold{k})"], table[f"i(vup{k})"], table[f"i(vdown{k})"], start, end)
        values[f"level{k}_vctrl_v"] = level
        values[f"level{k}_line_ns"] = 1e9 * STAGES * stage
        for name, value in result.items():
            values[f"level{k}_{name}"] = value
        if worst is None or abs(result["offset_ps"]) > abs(worst["offset_ps"]):
            worst = result
    if worst is None:
        raise MeasureError("no held level puts the line between 4 and 12 ns")
    if lines[0] is not None and lines[0] <= RANGE[1]:
        raise MeasureError(f"the lowest level gives a {1e9 * lines[0]:.2f} ns line, so the levels miss the long end of the range")
    if lines[-1] is None or lines[-1] >= RANGE[0]:
        raise MeasureError("the highest level does not reach the short end of the range")
    values["offset_ps"] = abs(worst["offset_ps"])
    values["i_cp_ua"] = worst["i_cp_ua"]
    return values


def main():
    return run("pump", lambda folder: figures(read_table(folder / "pump.dat", ["time"] + columns())))


if __name__ == "__main__":
    sys.exit(main())
