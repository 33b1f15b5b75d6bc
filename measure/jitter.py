"""Timing jitter of a delay stage, estimated from .noise at its switching point.

The output inverter's own noise current into the output, with its input and output held at
their switching levels, is integrated over one stage delay onto the output capacitance, and
the voltage error is turned into time by the output slope of an edge at the same control
level. The density is read at the frequency of one stage delay, above the flicker corner. The
inner node carries the same load as the output, so the first inverter is taken alike and the
stage's variance is twice the output's. Stages are taken as uncorrelated, and the loop
corrects nothing within one pass of the line."""

import math
import os
import sys

import numpy as np

from measure.post import analysis_seconds, run

STAGES = 16
SENSE_OHMS = 1e3
CAPACITANCE_HZ = 10e9


class JitterError(ValueError):
    pass


def read_results(text):
    """Fields of jitter.txt by their first word, each a list of floats."""
    fields = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            fields[words[0]] = [float(word) for word in words[1:]]
        except ValueError:
            raise JitterError(f"line {number}: unreadable value in {line!r}") from None
    wanted = {"vctrl": 1, "delay": 4, "slope": 2, "trip": 1, "op": 2, "capacitance": 1}
    for name, count in wanted.items():
        if name not in fields:
            raise JitterError(f"no {name} line")
        if len(fields[name]) != count:
            raise JitterError(f"{name}: expected {count} values, got {len(fields[name])}")
    return fields


def read_spectrum(text):
    """Frequencies and noise densities of wrdata's two columns, after its header line."""
    rows = []
    for number, line in enumerate(text.splitlines()[1:], 2):
        words = line.split()
        if not words:
            continue
        try:
            rows.append((float(words[0]), float(words[1])))
        except (ValueError, IndexError):
            raise JitterError(f"spectrum line {number}: unreadable {line!r}") from None
    if len(rows) < 2:
        raise JitterError("the noise spectrum has fewer than two points")
    frequency = np.array([row[0] for row in rows])
    density = np.array([row[1] for row in rows])
    if np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise JitterError("the noise spectrum must rise in frequency and be positive")
    return frequency, density


def density_at(frequency, density, wanted):
    """Density at one frequency, interpolated on log scales."""
    if not frequency[0] <= wanted <= frequency[-1]:
        raise JitterError(f"{wanted:.3g} Hz lies outside the noise spectrum")
    return float(np.exp(np.interp(np.log(wanted), np.log(frequency), np.log(density))))


def jitter(fields, frequency, density, vdd):
    """Stage delay, noise and jitter, and the jitter at the end of the line."""
    rise_in, rise_out, fall_in, fall_out = fields["delay"]
    if min(rise_in, rise_out, fall_in, fall_out) < 0:
        raise JitterError("an edge of the stage was not found")
    delay = rise_out - rise_in
    if not delay > 0:
        raise JitterError("the stage delay is not positive")
    rise_slope, fall_slope = fields["slope"]
    if not (rise_slope > 0 and fall_slope < 0):
        raise JitterError("edge slopes have the wrong sign")
    level = fields["op"][1]
    if abs(level - vdd / 2) > 0.1 * vdd:
        raise JitterError(f"output at {level:.3f} V is not near vdd/2 at the switching point")
    capacitance = -fields["capacitance"][0] / (2 * math.pi * CAPACITANCE_HZ)
    if not capacitance > 0:
        raise JitterError("the output capacitance is not positive")
    current = density_at(frequency, density, 1 / (2 * math.pi * delay)) / SENSE_OHMS
    voltage = math.sqrt(current ** 2 * delay / 2) / capacitance
    stage = math.sqrt(2) * voltage / min(rise_slope, -fall_slope)
    return {
        "jitter_vctrl_v": fields["vctrl"][0],
        "stage_rise_ps": 1e12 * delay,
        "stage_fall_ps": 1e12 * (fall_out - fall_in),
        "stage_c_ff": 1e15 * capacitance,
        "stage_noise_pa": 1e12 * current,
        "stage_jitter_fs": 1e15 * stage,
        "line_jitter_ps": 1e12 * stage * math.sqrt(STAGES),
    }


def compute(folder):
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise JitterError("SIGNOFF_VDD is not set to a number") from None
    results = folder / "jitter.txt"
    spectrum = folder / "jitter_noise.txt"
    for path in (results, spectrum):
        if not path.is_file():
            raise JitterError(f"{path}: missing")
    frequency, density = read_spectrum(spectrum.read_text())
    figures = jitter(read_results(results.read_text()), frequency, density, vdd)
    figures["analysis_s"] = analysis_seconds(folder / "run.log")
    return figures


if __name__ == "__main__":
    sys.exit(run("jitter", compute))
