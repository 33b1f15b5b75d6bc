"""Read noise at the column: .noise of the follower and sink plus the sampled kTC terms.

ngspice devices are silent in transient, so the figure is an estimate from small-signal
noise around the readout operating point, not a noise transient of the clocked pixel."""

import math
import os
import sys

import numpy as np

from measure.post import run
from measure.table import read_table

BOLTZMANN = 1.380649e-23


class NoiseError(ValueError):
    pass


def capacitance(table, source):
    """Capacitance seen by a 1 V ac source, from the magnitude of its current."""
    frequency = table["frequency"]
    current = table["current_a"]
    if frequency.size != 1 or not frequency[0] > 0:
        raise NoiseError(f"{source}: expected one positive frequency")
    value = float(current[0] / (2 * math.pi * frequency[0]))
    if not value > 0:
        raise NoiseError(f"{source}: capacitance is not positive")
    return value


def integrated_v2(frequency, density):
    """Integral of a noise density (V per root hertz) squared over frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("noise frequencies must rise")
    power = density ** 2
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency)))


def read_noise(temperature_c, c_rn, c_in, frequency, output_density, input_density):
    """Total rms noise at the column and its parts, in volts."""
    if not (c_rn > 0 and c_in > 0):
        raise NoiseError("capacitances must be positive")
    kelvin = temperature_c + 273.15
    if not kelvin > 0:
        raise NoiseError("temperature below absolute zero")
    if not input_density[0] > 0:
        raise NoiseError("no input-referred noise at the lowest frequency")
    gain = float(output_density[0] / input_density[0])
    follower = integrated_v2(frequency, output_density)
    rn_reset = BOLTZMANN * kelvin / c_rn * gain ** 2
    in_sample = BOLTZMANN * kelvin * c_in / c_rn ** 2 * gain ** 2
    total = follower + rn_reset + in_sample
    return {
        "read_noise_mv": 1e3 * math.sqrt(total),
        "follower_noise_mv": 1e3 * math.sqrt(follower),
        "ktc_rn_mv": 1e3 * math.sqrt(rn_reset),
        "ktc_in_mv": 1e3 * math.sqrt(in_sample),
        "follower_gain": gain,
        "c_rn_ff": 1e15 * c_rn,
        "c_in_ff": 1e15 * c_in,
    }


def main():
    def compute(folder):
        temperature = os.environ.get("SIGNOFF_TEMP")
        if temperature is None:
            raise NoiseError("SIGNOFF_TEMP is not set")
        c_rn = capacitance(read_table(folder / "noise_crn.txt", ["frequency", "current_a"]), "noise_crn.txt")
        c_in = capacitance(read_table(folder / "noise_cin.txt", ["frequency", "current_a"]), "noise_cin.txt")
        density = read_table(folder / "noise_density.txt", ["frequency", "onoise_spectrum", "inoise_spectrum"])
        return read_noise(float(temperature), c_rn, c_in, density["frequency"],
                          density["onoise_spectrum"], density["inoise_spectrum"])

    return run("noise", compute)


if __name__ == "__main__":
    sys.exit(main())
