"""Average supply power over a time window, from ngspice source currents."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.table import TableError, read_table


class PowerError(ValueError):
    pass


def _window_mean(time, value, start, stop):
    """Time average of a piecewise-linear signal between start and stop."""
    if not stop > start:
        raise PowerError(f"the window {start:g} to {stop:g} is empty")
    if np.any(np.diff(time) <= 0):
        raise PowerError("the time axis does not increase")
    if start < time[0] or stop > time[-1]:
        raise PowerError(f"the window {start:g} to {stop:g} is outside the run ({time[0]:g} to {time[-1]:g})")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (stop - start))


def average_power_mw(time, currents, start, stop):
    """Power delivered by the supplies, in mW.

    currents holds (supply voltage, branch current) pairs. ngspice gives a
    source's branch current as negative while the source delivers power.
    """
    time = np.asarray(time, dtype=float)
    if not currents:
        raise PowerError("no supply current given")
    total = 0.0
    for volts, current in currents:
        current = np.asarray(current, dtype=float)
        if current.shape != time.shape:
            raise PowerError("a current and the time axis differ in length")
        if not (np.all(np.isfinite(current)) and np.isfinite(volts)):
            raise PowerError("a current or a supply voltage is not finite")
        total += -volts * _window_mean(time, current, start, stop)
    if total < 0:
        raise PowerError(f"the supplies absorb {-1e3 * total:.4g} mW on average: wrong current column or sign")
    return 1e3 * total


def rail_power_mw(time, volts, current, start, stop):
    """Power that one supply delivers, in mW; negative where it absorbs."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if current.shape != time.shape:
        raise PowerError("a current and the time axis differ in length")
    if not (np.all(np.isfinite(current)) and np.isfinite(volts)):
        raise PowerError("a current or a supply voltage is not finite")
    return -1e3 * volts * _window_mean(time, current, start, stop)


def _supply(text):
    """'i(vvdd)=1.8', or 'i(vvdd)=vdd' for the corner's supply."""
    column, _, volts = text.rpartition("=")
    if not column:
        raise PowerError(f"supply {text!r} needs the form COLUMN=VOLTS")
    if volts == "vdd":
        volts = os.environ.get("SIGNOFF_VDD", "")
        if not volts:
            raise PowerError(f"supply {text!r} takes vdd from SIGNOFF_VDD, which is not set")
    try:
        return column, float(volts)
    except ValueError:
        raise PowerError(f"supply {text!r}: {volts!r} is not a voltage") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.power", description=__doc__)
    parser.add_argument("--table", required=True, help="wrdata table, relative to $SIGNOFF_DIR unless absolute")
    parser.add_argument("--supply", action="append", required=True, help="COLUMN=VOLTS, VOLTS being a number or vdd")
    parser.add_argument("--start", type=float, required=True, help="window start, s")
    parser.add_argument("--stop", type=float, required=True, help="window end, s")
    args = parser.parse_args(argv)

    try:
        supplies = [_supply(text) for text in args.supply]
        path = Path(args.table)
        if not path.is_absolute():
            if not os.environ.get("SIGNOFF_DIR"):
                raise PowerError("a relative table needs SIGNOFF_DIR")
            path = Path(os.environ["SIGNOFF_DIR"]) / path
        table = read_table(path, ["time", *(column for column, _ in supplies)])
        power = average_power_mw(table["time"], [(volts, table[column]) for column, volts in supplies], args.start, args.stop)
    except (PowerError, TableError) as problem:
        print(f"power: {problem}", file=sys.stderr)
        return 1

    print(f"power_mw = {power:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
