"""Figures of the whole-row bench, from the record that benches/row.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

from measure import capture, power, sequencer_power
from measure.dll import launch_error
from measure.linefit import line_error
from measure.post import analysis_seconds, run
from measure.table import read_table

PIXELS = 16
TAPS_PER_PERIOD = 16
SHOTS = 16
WINDOW_TAPS = 4
FULL_SIGNAL_V = 0.4

# trig to the time stamp of pixel i is TIME_OFFSET_NS + (i + 1 + w/2) * T/16, where the offset is
# the launch offset t0 of the taps bench at tt (0.932 ns), fixed by the design
TIME_OFFSET_NS = 0.93
PULSE_PEAK_NS = 3.0

LIBERTY = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"


class RecordError(ValueError):
    pass


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no record")

    record = {"start": {}, "stop": {}, "vrn": {}, "acc": {}, "col": {}}
    shapes = {
        "tref": 1, "vdd": 1, "trigger": 1, "start": 2, "stop": 2, "vrn": 4, "acc": 3,
        "col": 3, "status": 4, "supply": 4, "vctrl": 1, "request": 1,
    }
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        key, values = fields[0], fields[1:]
        if key not in shapes:
            raise RecordError(f"{path}:{number}: unknown record {key}")
        if len(values) != shapes[key]:
            raise RecordError(f"{path}:{number}: {key} wants {shapes[key]} values")
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {line.strip()}") from None
        if not all(np.isfinite(numbers)):
            raise RecordError(f"{path}:{number}: non-finite value")

        if key in ("start", "stop", "col", "acc"):
            record[key][int(numbers[0])] = numbers[1:] if len(numbers) > 2 else numbers[1]
        elif key == "vrn":
            record[key][(int(numbers[0]), int(numbers[1]))] = numbers[2:]
        else:
            record[key] = numbers if len(numbers) > 1 else numbers[0]

    missing = [key for key in shapes if key not in record or (isinstance(record[key], dict) and not record[key])]
    if missing:
        raise RecordError(f"{path}: missing {', '.join(missing)}")
    expected = {
        "start": set(range(PIXELS)),
        "stop": set(range(PIXELS)),
        "col": set(range(PIXELS)),
        "acc": set(range(PIXELS)),
        "vrn": {(pixel, shot) for pixel in range(PIXELS) for shot in range(SHOTS + 1)},
    }
    for key, keys in expected.items():
        if set(record[key]) != keys:
            raise RecordError(f"{path}: {key} is incomplete")
    return record


def tap_times_ns(record):
    """Trig to each pixel switch edge, taps 1 to 20."""
    trigger = record["trigger"]
    if trigger <= 0:
        raise RecordError("the trigger edge was not found")
    edges = [record["start"][pixel] for pixel in range(PIXELS)]
    edges += [record["stop"][pixel] for pixel in range(PIXELS - WINDOW_TAPS, PIXELS)]
    taps = (np.array(edges) - trigger) * 1e9
    if np.any(taps <= 0):
        raise RecordError("a pixel switch edge was not found after the trigger")
    return taps


def window_error_taps(record, window_taps=WINDOW_TAPS):
    """Worst distance of a pixel's Stop edge from its Start edge against the pin setting, in taps."""
    trigger = record["trigger"]
    tap = record["tref"] / TAPS_PER_PERIOD
    errors = []
    for pixel in range(PIXELS):
        start, stop = record["start"][pixel], record["stop"][pixel]
        if min(start, stop) <= trigger:
            raise RecordError(f"a switch edge of pixel {pixel} was not found after the trigger")
        errors.append(abs((stop - start) / tap - window_taps))
    return max(errors)


def line_error_ps(record, line):
    """Master line error at the dark frame request, mean of the 8 cycles before it, in ps."""
    error = launch_error(line["time"], line["line_in"], line["line_out"], record["vdd"] / 2, record["request"])
    return 1e12 * abs(error)


def figures(record, supplies, sequencer):
    """Figures of the frame; sequencer holds the routed sequencer's power over the same window (mW)."""
    tref = record["tref"]
    supply = record["vdd"]
    if not 1e-9 < tref < 20e-9:
        raise RecordError(f"reference period {tref} s is out of range")

    ready_dark, ready_light, missed_dark, missed_light = record["status"]
    if min(ready_dark, ready_light) < supply / 2:
        raise RecordError("a frame never reached ready")
    if max(missed_dark, missed_light) > supply / 2:
        raise RecordError("a shot did not fire")

    dark = np.array([[record["vrn"][(pixel, shot)][0] for shot in range(SHOTS + 1)] for pixel in range(PIXELS)])
    light = np.array([[record["vrn"][(pixel, shot)][1] for shot in range(SHOTS + 1)] for pixel in range(PIXELS)])
    if np.any(dark < 0) or np.any(light < 0):
        raise RecordError("a readout node sample was not measured")
    signal = (light[:, 0] - light[:, -1]) - (dark[:, 0] - dark[:, -1])
    peak_pixel = int(np.argmax(signal))

    columns = np.array([record["col"][pixel] for pixel in range(PIXELS)])
    if np.any(columns < 0):
        raise RecordError("a column was not measured")
    profile = capture.profile(columns[:, 0], columns[:, 1])
    times = capture.time_axis(TIME_OFFSET_NS, WINDOW_TAPS, tref * 1e9)
    fwhm = capture.fwhm_ns(times, profile)
    peak = capture.peak_time_ns(times, profile)

    drain, source = record["acc"][peak_pixel]
    start, stop, vacc, vrpd = record["supply"]
    rails = [(supply, supplies["i(vsupply)"]), (vacc, supplies["i(vacc_rail)"]), (vrpd, supplies["i(vrpd_rail)"])]

    analog = power.average_power_mw(supplies["time"], rails, start, stop)
    if not sequencer.get("total", 0) > 0:
        raise RecordError("no power of the sequencer")

    result = {
        "fwhm_ns": fwhm,
        "peak_error_taps": capture.peak_error_taps(peak, PULSE_PEAK_NS, tref * 1e9),
        "signal_mv": 1e3 * signal[peak_pixel],
        "linearity_pct": line_error(np.arange(SHOTS + 1), light[peak_pixel], FULL_SIGNAL_V),
        "power_mw": analog + sequencer["total"],
        "power_analog_mw": analog,
        "power_sequencer_mw": sequencer["total"],
        "power_sequencer_registers_mw": sequencer["sequential"],
        "power_sequencer_logic_mw": sequencer["combinational"],
        "power_sequencer_clock_mw": sequencer["clock"],
        "power_vdd_mw": power.rail_power_mw(supplies["time"], *rails[0], start, stop),
        "power_vacc_mw": power.rail_power_mw(supplies["time"], *rails[1], start, stop),
        "power_vrpd_mw": power.rail_power_mw(supplies["time"], *rails[2], start, stop),
        "acc_vds_mv": 1e3 * (drain - source),
        "peak_pixel": peak_pixel,
        "peak_ns": peak,
        "vctrl_v": record["vctrl"],
        "window_error_taps": window_error_taps(record),
    }
    for tap, time in enumerate(tap_times_ns(record), start=1):
        result[f"tap{tap}_ps"] = 1e3 * time
    for shot in range(SHOTS + 1):
        result[f"vrn_shot{shot}_v"] = light[peak_pixel, shot]
    for pixel in range(PIXELS):
        result[f"pixel{pixel}_mv"] = 1e3 * profile[pixel]
    return result


def main():
    def compute(folder):
        supplies = read_table(folder / "supply.txt", ["time", "i(vsupply)", "i(vacc_rail)", "i(vrpd_rail)"])
        record = read_record(folder / "row.txt")
        start, stop = record["supply"][:2]
        liberty = sequencer_power.corner_library(LIBERTY)
        sequencer = sequencer_power.sequencer_power_mw(folder / "sequencer.vcd", start, stop, record["tref"], liberty)
        result = figures(record, supplies, sequencer)
        result["line_error_ps"] = line_error_ps(record, read_table(folder / "line.txt", ["time", "line_in", "line_out"]))
        result["analysis_s"] = analysis_seconds(folder / "run.log")
        return result

    return run("row", compute)


if __name__ == "__main__":
    sys.exit(main())
