"""Whole-row light frame of the model bench on the transistors, the model's frame, and their agreement."""

from pathlib import Path

import numpy as np

from measure.dll import crossings, launch_error

PIXELS = 16
SHOTS = 16
SHOT_CYCLES = 5
FULL_SIGNAL_V = 0.4
ACC_GATE_LEVEL_V = 0.6


class FrameError(ValueError):
    pass


def columns():
    names = ["time", "v(vdd)", "v(trig)", "v(acc)", "v(acc_g)", "v(xcontrol.xdll.line_in)", "v(xcontrol.xdll.xline.t16)"]
    names += [f"rn{pixel}" for pixel in range(PIXELS)] + [f"in{pixel}" for pixel in range(PIXELS)]
    return names + [f"v(start{pixel})" for pixel in range(PIXELS)] + [f"v(stop{pixel})" for pixel in range(PIXELS)]


def read_times(frame, tref):
    """Instants at which RN is read: before the first shot and after each of the 16, as in the row bench."""
    return [(frame + 2 + SHOT_CYCLES * shot) * tref for shot in range(SHOTS + 1)]


def levels(table, frame, tref):
    time = table["time"]
    reads = read_times(frame, tref)
    if reads[-1] > time[-1]:
        raise FrameError(f"the run ends at {time[-1] * 1e9:.2f} ns, before the last read at {reads[-1] * 1e9:.2f} ns")
    return np.array([[float(np.interp(instant, time, table[f"rn{pixel}"])) for instant in reads]
                     for pixel in range(PIXELS)])


def figures(table, frame, tref):
    """V_RN per pixel and shot, and the frame's own timing for comparison with the block runs."""
    time = table["time"]
    half = float(np.median(table["v(vdd)"])) / 2
    triggers = crossings(time, table["v(trig)"], half)
    first = (frame + 2.5) * tref + 1e-9
    near = triggers[np.abs(triggers - first) < 0.2e-9]
    if near.size != 1:
        raise FrameError(f"{near.size} trigger edges near the first shot's at {first * 1e9:.3f} ns")
    trigger = float(near[0])

    starts, stops = [], []
    for pixel in range(PIXELS):
        for name, found in ((f"v(start{pixel})", starts), (f"v(stop{pixel})", stops)):
            falls = crossings(time, table[name], half, rising=False)
            falls = falls[(falls > trigger) & (falls < trigger + SHOT_CYCLES * tref)]
            if falls.size == 0:
                raise FrameError(f"{name} did not fall in the first shot")
            found.append(float(falls[0]) - trigger)

    rises = crossings(time, table["v(acc_g)"], ACC_GATE_LEVEL_V, rising=True)
    falls = crossings(time, table["v(acc_g)"], ACC_GATE_LEVEL_V, rising=False)
    widths = []
    for rise in rises[rises > trigger]:
        later = falls[falls > rise]
        if later.size:
            widths.append(float(later[0] - rise))
    if len(widths) != SHOTS:
        raise FrameError(f"{len(widths)} acc gate pulses in the frame, expected {SHOTS}")

    error = launch_error(time, table["v(xcontrol.xdll.line_in)"], table["v(xcontrol.xdll.xline.t16)"], half, trigger)
    return {
        "vrn": levels(table, frame, tref),
        "start": starts,
        "stop": stops,
        "acc_width": float(np.mean(widths)),
        "line_error": float(error),
    }


# record lines of the model's frame testbench other than vrn, each with its count of values
OTHER_LINES = {"charge": 2, "acc_width": 1, "tap": 2, "col": 2, "status": 2}


def read_model(path):
    """V_RN of the model's frame from its record: 'vrn PIXEL SHOT VOLTS' for each pixel and shot 0 to
    16, beside the record's other lines, which are checked for their form only."""
    path = Path(path)
    if not path.is_file():
        raise FrameError(f"{path}: no model frame")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if fields[0] in OTHER_LINES:
            if len(fields) != OTHER_LINES[fields[0]] + 1:
                raise FrameError(f"{path}:{number}: {fields[0]} wants {OTHER_LINES[fields[0]]} values")
            try:
                [float(field) for field in fields[1:]]
            except ValueError:
                raise FrameError(f"{path}:{number}: not a number in {line.strip()}") from None
            continue
        if len(fields) != 4 or fields[0] != "vrn":
            raise FrameError(f"{path}:{number}: not a line of the model's record: {line.strip()}")
        try:
            pixel, shot, value = int(fields[1]), int(fields[2]), float(fields[3])
        except ValueError:
            raise FrameError(f"{path}:{number}: not a number in {line.strip()}") from None
        if not (0 <= pixel < PIXELS and 0 <= shot <= SHOTS) or not np.isfinite(value):
            raise FrameError(f"{path}:{number}: pixel, shot or value out of range")
        if (pixel, shot) in found:
            raise FrameError(f"{path}:{number}: pixel {pixel} shot {shot} given twice")
        found[(pixel, shot)] = value
    missing = [(pixel, shot) for pixel in range(PIXELS) for shot in range(SHOTS + 1) if (pixel, shot) not in found]
    if missing:
        raise FrameError(f"{path}: {len(missing)} pixel and shot pairs missing, the first pixel {missing[0][0]} shot {missing[0][1]}")
    return np.array([[found[(pixel, shot)] for shot in range(SHOTS + 1)] for pixel in range(PIXELS)])


def error_pct(model, transistors):
    """Largest |V_RN model - V_RN transistors| after the last shot, in percent of full signal, and its pixel."""
    model, transistors = np.asarray(model, dtype=float), np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.shape[0] != PIXELS:
        raise FrameError("the model and transistor frames differ in shape")
    difference = np.abs(model[:, -1] - transistors[:, -1])
    worst = int(np.argmax(difference))
    return 100.0 * float(difference[worst]) / FULL_SIGNAL_V, worst
