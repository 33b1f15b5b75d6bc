"""Transfer bench: per-shot gain at two Acc widths, overexposure, 32 half shots and column settling."""

import sys

import numpy as np

from measure.linefit import fit_line, line_error
from measure.post import run
from measure.table import read_table

PIXELS = 16
FULL_SIGNAL_V = 0.4
SHOT_SIGNAL_V = FULL_SIGNAL_V / 16
SEGMENT_SHOTS = [1, 1, 1, 32]
BEFORE_S = 0.3e-9
AFTER_S = 0.5e-9
SETTLE_BAND_V = 1e-3
READS = 2
FINAL_BEFORE_S = 1e-9
FLAT_WINDOW_S = 10e-9
FLAT_BAND_V = 0.2e-3


class TransferError(ValueError):
    pass


def pulses(time, values, open_end=False):
    """(start, end) of every high interval, judged at half the largest value."""
    level = 0.5 * float(np.max(values))
    if not level > 0:
        raise TransferError("a control signal never rises")
    above = values > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    starts, ends = [], []
    if above[0]:
        starts.append(time[0])
    for index in edges:
        v0, v1 = values[index], values[index + 1]
        t = time[index] + (level - v0) * (time[index + 1] - time[index]) / (v1 - v0)
        (starts if v1 > v0 else ends).append(t)
    if above[-1]:
        if not open_end:
            raise TransferError(f"pulse from {starts[-1]:.4g} s never ends")
        ends.append(time[-1])
    return list(zip(starts, ends))


def segments(time, acc_gate, reset_b):
    """Acc pulses grouped by the floating interval of the readout node that holds them."""
    floating = pulses(time, reset_b, open_end=True)
    acc = pulses(time, acc_gate)
    groups = [[pulse for pulse in acc if first < pulse[0] and pulse[1] < last] for first, last in floating]
    counts = [len(group) for group in groups]
    if counts != SEGMENT_SHOTS:
        raise TransferError(f"acc pulses per reset {counts}, expected {SEGMENT_SHOTS}")
    if sum(counts) != len(acc):
        raise TransferError("an acc pulse falls outside the floating intervals")
    short, long = groups[0][0], groups[1][0]
    if not (short[1] - short[0]) < 0.5 * (long[1] - long[0]):
        raise TransferError("the first acc pulse must be the short one")
    return groups


def sample(time, values, when):
    return float(np.interp(when, time, values))


def drops(time, readout, pulse):
    """Fall of the readout node across one acc pulse."""
    return sample(time, readout, pulse[0] - BEFORE_S) - sample(time, readout, pulse[1] + AFTER_S)


def slope_in_band(inputs, short_drops, long_drops):
    """Slopes of drop against the sampled input, over pixels between 10% and 90% signal.

    The band is judged on the long pulse, relative to the darkest pixel."""
    inputs, short_drops, long_drops = (np.asarray(a, dtype=float) for a in (inputs, short_drops, long_drops))
    dark = int(np.argmax(inputs))
    signal = long_drops - long_drops[dark]
    band = (signal >= 0.1 * SHOT_SIGNAL_V) & (signal <= 0.9 * SHOT_SIGNAL_V)
    if np.count_nonzero(band) < 3:
        raise TransferError(f"{np.count_nonzero(band)} pixels between 10% and 90% signal, need 3")
    short_slope, _ = fit_line(inputs[band], short_drops[band])
    long_slope, _ = fit_line(inputs[band], long_drops[band])
    return short_slope, long_slope


def gain_error_pct(short_slope, long_slope):
    if long_slope == 0:
        raise TransferError("no transfer with the long acc pulse")
    return 100.0 * abs(short_slope / long_slope - 1.0)


def worst_linearity_pct(levels):
    """Largest line error over pixels, levels[pixel][shot] taken after each shot."""
    errors = []
    for trace in levels:
        shots = np.arange(1, len(trace) + 1)
        errors.append(line_error(shots, trace, FULL_SIGNAL_V))
    return max(errors)


def settling_time(time, select, column):
    """Longest time from a select edge until the column stays within 1 mV of its level at the end of that read.

    The level is taken just before select falls, because the column is discharged once it does."""
    reads = pulses(time, select, open_end=True)
    if len(reads) != READS:
        raise TransferError(f"{len(reads)} select pulses, expected {READS}")
    worst = 0.0
    for start, end in reads:
        final_time = end - FINAL_BEFORE_S
        final = sample(time, column, final_time)
        if abs(final - sample(time, column, final_time - FLAT_WINDOW_S)) > FLAT_BAND_V:
            raise TransferError(f"a column still moves at the end of the read from {start:.4g} s")
        inside = (time > start) & (time <= final_time)
        outside = inside & (np.abs(column - final) > SETTLE_BAND_V)
        if np.any(outside):
            last = np.nonzero(outside)[0][-1]
            worst = max(worst, float(time[last + 1] - start))
    return worst


def figures(table):
    time = table["time"]
    groups = segments(time, table["acc_gate"], table["rn_reset_b"])
    rn = [table[f"rn{pixel}"] for pixel in range(PIXELS)]
    node_in = [table[f"in{pixel}"] for pixel in range(PIXELS)]

    short, long, exposed = groups[0][0], groups[1][0], groups[2][0]
    inputs = [sample(time, node_in[pixel], long[0] - BEFORE_S) for pixel in range(PIXELS)]
    short_drops = [drops(time, rn[pixel], short) for pixel in range(PIXELS)]
    long_drops = [drops(time, rn[pixel], long) for pixel in range(PIXELS)]
    short_slope, long_slope = slope_in_band(inputs, short_drops, long_drops)

    overexposure = drops(time, rn[0], exposed) - drops(time, rn[1], exposed)

    levels = [[sample(time, rn[pixel], pulse[1] + AFTER_S) for pulse in groups[3]] for pixel in range(PIXELS)]

    settle = max(settling_time(time, table["select"], table[f"col{pixel}"]) for pixel in range(PIXELS))

    return {
        "gain_error_pct": gain_error_pct(short_slope, long_slope),
        "linearity32_pct": worst_linearity_pct(levels),
        "overexposure_mv": 1e3 * overexposure,
        "transfer_gain": -long_slope,
        "dark_step_mv": 1e3 * short_drops[0],
        "in_dark_v": inputs[0],
        "rn_swing32_v": max(sample(time, rn[pixel], groups[3][0][0] - BEFORE_S) - levels[pixel][-1] for pixel in range(PIXELS)),
        "settle_ns": 1e9 * settle,
    }


def main():
    columns = ["time", "acc_gate", "rn_reset_b", "select"]
    for prefix in ("rn", "in", "col"):
        columns += [f"{prefix}{pixel}" for pixel in range(PIXELS)]
    return run("transfer", lambda folder: figures(read_table(folder / "transfer.txt", columns)))


if __name__ == "__main__":
    sys.exit(main())
