"""Lock figures of the DLL bench.

The master line delay of cycle k is the k-th rising crossing of the line
output minus the k-th rising crossing of the line input, both at vdd/2.
Pairing by count holds because the line starts shorter than one period and
passes every edge. Lock is the first cycle after which every delay stays
within 40 ps of the period. A line that is still outside that window over
the last 32 cycles has no lock figure, and its other figures are printed.
The loop gain per cycle is 1 minus the median ratio of successive distances
from the final delay (the mean of the last 8), taken while the distance lies
between 60 ps and a quarter period. It is left out when the last 32 delays
span more than 40 ps, because the loop has not settled, or when fewer than
three cycles qualify. The supply current is the mean drawn from vdd over the
last 32 cycles. guard_trips counts the falls of the harmonic guard's output.
The reset pulse is the time in one period that the phase detector asserts UP
(upb below vdd/2) and DN (dn above vdd/2) together, and the pump overlap the
time that both output switches conduct (the up switch gate below vdd/2, the
down switch gate above), each the median over the last 32 cycles. analysis_s
is the transient's CPU time from the simulator log.

A bench that launches the mirror line or starts a frame after its wait reads
the line at that moment with launch_error: each line input edge is paired with
the output edge nearest one period later, and the error is the mean delay
less the period over the last 8 cycles whose output edge comes before the
launch. A line more than 40 ps off fails the run, because its taps or frame
would judge an unlocked line.

With --step the table is that of the reference step bench. The line delay is
then chained through taps 4, 8 and 12, each segment paired with the first edge
after its input edge, because a line of three periods holds several edges at
once. The step is the first reference edge after which the period falls below
the mean of the first and last periods, and lock is counted from it.
"""

import sys

import numpy as np

from measure.post import analysis_seconds, run
from measure.table import read_table

LOCK_WINDOW = 40e-12
TAIL_CYCLES = 32
COLUMNS = ["v(vdd)", "v(dll_en)", "v(vctrl)", "v(xdll.line_in)", "v(xdll.xline.t16)", "v(xdll.fb)", "v(xdll.guard)", "i(vdd)",
           "v(xdll.upb)", "v(xdll.dn)", "v(xdll.xpump.up_gate)", "v(xdll.xpump.down_gate)"]
SEGMENTS = ["v(xdll.line_in)", "v(xdll.xline.t4)", "v(xdll.xline.t8)", "v(xdll.xline.t12)", "v(xdll.xline.t16)"]
STEP_COLUMNS = ["v(vdd)", "v(dll_en)", "v(vctrl)", "v(xdll.guard)"] + SEGMENTS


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
    tail = delays[-TAIL_CYCLES:]
    if np.ptp(tail) > LOCK_WINDOW:
        return None
    error = delays - float(np.mean(delays[-8:]))
    ratios = []
    for now, after in zip(error[:-1], error[1:]):
        if 60e-12 < abs(now) < period / 4:
            ratios.append(after / now)
    if len(ratios) < 3:
        return None
    return 1.0 - float(np.median(ratios))


def launch_error(time, line_in, line_out, threshold, at, cycles=8):
    """Mean master line delay error in s over the cycles just before at, signed."""
    starts = crossings(time, line_in, threshold)
    ends = crossings(time, line_out, threshold)
    if starts.size < cycles + 1 or ends.size == 0:
        raise MeasureError("too few master line edges before the launch")
    period = float(np.median(np.diff(starts)))
    errors = []
    for start in starts:
        nearest = ends[np.argmin(np.abs(ends - start - period))]
        if nearest < at and abs(nearest - start - period) < period / 2:
            errors.append(nearest - start - period)
    if len(errors) < cycles:
        raise MeasureError(f"only {len(errors)} master line cycles before the launch")
    error = float(np.mean(errors[-cycles:]))
    if abs(error) > LOCK_WINDOW:
        raise MeasureError(f"the master line is {1e12 * error:.1f} ps off at the launch")
    return error


def chained_delays(time, segments, threshold):
    edges = [crossings(time, signal, threshold) for signal in segments]
    starts, delays = [], []
    for start in edges[0]:
        now = start
        for later in edges[1:]:
            following = later[later > now]
            if following.size == 0:
                break
            now = following[0]
        else:
            starts.append(start)
            delays.append(now - start)
    if len(starts) < TAIL_CYCLES + 2:
        raise MeasureError(f"only {len(starts)} chained line edges")
    return np.array(starts), np.array(delays)


def step_edge(starts):
    periods = np.diff(starts)
    if periods.size < 2 * TAIL_CYCLES:
        raise MeasureError("too few reference edges around the step")
    before, after = float(np.median(periods[:8])), float(np.median(periods[-TAIL_CYCLES:]))
    if after > 0.9 * before:
        raise MeasureError("the reference period does not fall in the run")
    index = int(np.nonzero(periods < (before + after) / 2)[0][0])
    return index, after


def settling(starts, delays, period, since):
    tail = delays[-TAIL_CYCLES:]
    return {
        "lock_cycles": lock_cycles(starts, delays, period, since),
        "line_periods": float(np.mean(delays[-8:])) / period,
        "phase_error_ps": 1e12 * float(np.max(np.abs(tail - period))),
        "loop_gain": loop_gain(delays, period),
    }


def falls(time, signal, threshold):
    return int(crossings(time, signal, threshold, rising=False).size)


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


def on_intervals(time, gate, threshold, high):
    """(start, end) of each interval in which a switch gate is on."""
    opens = crossings(time, gate, threshold, rising=high)
    closes = crossings(time, gate, threshold, rising=not high)
    intervals = []
    for start in opens:
        later = closes[closes > start]
        if later.size:
            intervals.append((start, later[0]))
    return intervals


def reset_pulse(time, up_gate, down_gate, threshold, after):
    """Median time per cycle that an active-low up signal and an active-high down signal are both on, in s."""
    up = [interval for interval in on_intervals(time, up_gate, threshold, high=False) if interval[0] > after]
    down = on_intervals(time, down_gate, threshold, high=True)
    overlaps = []
    for up_start, up_end in up:
        both = sum(max(0.0, min(up_end, down_end) - max(up_start, down_start)) for down_start, down_end in down)
        if both > 0:
            overlaps.append(both)
    if len(overlaps) < TAIL_CYCLES // 2:
        raise MeasureError(f"up and down are on together in only {len(overlaps)} cycles of the tail")
    return float(np.median(overlaps))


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
    values = settling(starts, delays, period, enables[0])
    values.update({
        "vctrl_v": float(table["v(vctrl)"][-1]),
        "duty_pct": duty(time, table["v(xdll.fb)"], threshold, period, starts[-TAIL_CYCLES]),
        "supply_ua": 1e6 * supply_current(time, table["i(vdd)"], starts[-TAIL_CYCLES], starts[-1]),
        "guard_trips": falls(time, table["v(xdll.guard)"], threshold),
        "reset_ps": 1e12 * reset_pulse(time, table["v(xdll.upb)"], table["v(xdll.dn)"], threshold, starts[-TAIL_CYCLES]),
        "pump_overlap_ps": 1e12 * reset_pulse(time, table["v(xdll.xpump.up_gate)"], table["v(xdll.xpump.down_gate)"],
                                              threshold, starts[-TAIL_CYCLES]),
    })
    return {name: value for name, value in values.items() if value is not None}


def step_figures(table):
    time = table["time"]
    threshold = table["v(vdd)"] / 2
    starts, delays = chained_delays(time, [table[name] for name in SEGMENTS], threshold)
    index, period = step_edge(starts)
    step = float(starts[index])
    values = settling(starts[index + 1:], delays[index + 1:], period, step)
    values.update({
        "periods_before_step": float(np.mean(delays[index - 8:index])) / float(np.median(np.diff(starts[:index]))),
        "vctrl_v": float(table["v(vctrl)"][-1]),
        "guard_trips_before_step": falls(time[time < step], table["v(xdll.guard)"][time < step], threshold[time < step]),
        "guard_trips": falls(time, table["v(xdll.guard)"], threshold),
    })
    return {name: value for name, value in values.items() if value is not None}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    step = arguments == ["--step"]
    if arguments and not step:
        print(f"dll: unknown arguments {' '.join(arguments)}", file=sys.stderr)
        return 2

    def compute(folder):
        if step:
            values = step_figures(read_table(folder / "dll_step.dat", ["time"] + STEP_COLUMNS))
        else:
            values = figures(read_table(folder / "dll.dat", ["time"] + COLUMNS))
        values["analysis_s"] = analysis_seconds(folder / "run.log")
        if "lock_cycles" not in values:
            print("dll: the line is outside the lock window over the last cycles, no lock figure", file=sys.stderr)
        if "loop_gain" not in values:
            print("dll: no loop gain, the line has not settled or too few cycles settle", file=sys.stderr)
        return values

    return run("dll", compute)


if __name__ == "__main__":
    sys.exit(main())
