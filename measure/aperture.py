"""Effective aperture of a pixel from the light scans of the aperture bench."""

import sys

import numpy as np

from measure.dll import crossings
from measure.post import analysis_seconds, run
from measure.table import read_table

# scan name: pixel, switch gate, edge direction of the captured charge
SCANS = {
    "open": (7, "start", True),
    "close": (8, "stop", False),
    "bright_close": (9, "stop", False),
}
COLUMNS = ["time", "v(vdd)", "v(trig)"] + [
    name for pixel in (7, 8, 9)
    for name in (f"v(light{pixel})", f"v(start{pixel})", f"v(stop{pixel})", f"in{pixel}")
]

# IN is read before the earliest probe and after the latest one, while Stop is still low
BEFORE_NS = 2.2
AFTER_NS = 6.0
PROBE_HALF_BASE_NS = 0.03

# the two samples at each end of a scan must agree within this share of the step
END_AGREEMENT = 0.05


class MeasureError(ValueError):
    pass


def _at(time, signal, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant * 1e9:.3f} ns lies outside the record")
    return float(np.interp(instant, time, signal))


def _first_fall(time, signal, threshold, after, before):
    falls = crossings(time, signal, threshold, rising=False)
    falls = falls[(falls > after) & (falls < before)]
    if falls.size == 0:
        raise MeasureError("a switch gate did not fall within its shot")
    return float(falls[0])


def triggers(table):
    time = table["time"]
    half = float(np.median(table["v(vdd)"])) / 2
    found = crossings(time, table["v(trig)"], half)
    if found.size == 0:
        raise MeasureError("no trigger in the record")
    ends = np.append(found[1:], time[-1])
    if np.any(ends - found < AFTER_NS * 1e-9):
        raise MeasureError("a shot ends before IN is read")
    return found, ends


def shots(table, pixel):
    """One row a shot of one pixel: trigger, probe delay, captured IN step, Start and Stop edges after the trigger."""
    time = table["time"]
    half = float(np.median(table["v(vdd)"])) / 2
    rows = []
    for trigger, end in zip(*triggers(table)):
        inside = (time >= trigger) & (time < end)
        light = table[f"v(light{pixel})"][inside]
        if not light.max() > 0:
            raise MeasureError(f"pixel {pixel} has no light in the shot at {trigger * 1e9:.3f} ns")
        delay = float(time[inside][np.argmax(light)] - trigger)
        if not BEFORE_NS + PROBE_HALF_BASE_NS < delay * 1e9 < AFTER_NS - PROBE_HALF_BASE_NS:
            raise MeasureError(f"a probe {delay * 1e9:.3f} ns after the trigger overlaps a reading of IN")

        before = _at(time, table[f"in{pixel}"], trigger + BEFORE_NS * 1e-9)
        after = _at(time, table[f"in{pixel}"], trigger + AFTER_NS * 1e-9)
        start = _first_fall(time, table[f"v(start{pixel})"], half, trigger, end) - trigger
        stop = _first_fall(time, table[f"v(stop{pixel})"], half, trigger, end) - trigger
        rows.append((trigger, delay, before - after, start, stop))
    return np.array(rows)


def edge(delays, captured, rising):
    """Half-level delay of one edge scan, normalised between the flat levels at its two ends."""
    delays = np.asarray(delays, dtype=float)
    captured = np.asarray(captured, dtype=float)
    if delays.shape != captured.shape or delays.size < 6:
        raise MeasureError("an edge scan needs six or more delays, each with one value")
    if not np.all(np.isfinite(delays)) or not np.all(np.isfinite(captured)):
        raise MeasureError("an edge scan holds a value that is not finite")
    if np.any(np.diff(delays) <= 0):
        raise MeasureError("the delays are not in increasing order")

    first, last = captured[:2], captured[-2:]
    low, high = (first, last) if rising else (last, first)
    step = high.mean() - low.mean()
    if not step > 0:
        raise MeasureError(f"the scan does not {'rise' if rising else 'fall'} from one end to the other")
    if np.ptp(low) > END_AGREEMENT * step or np.ptp(high) > END_AGREEMENT * step:
        raise MeasureError("an end of the scan is not flat, so the scan does not cover the whole edge")
    level = (captured - low.mean()) / step

    rises = crossings(delays, level, 0.5, rising=True)
    falls = crossings(delays, level, 0.5, rising=False)
    wanted, other = (rises, falls) if rising else (falls, rises)
    if wanted.size != 1 or other.size != 0:
        raise MeasureError(f"{rises.size} rising and {falls.size} falling half-level crossings in one edge scan")
    return float(wanted[0]), float(low.mean()), float(step)


def window(opening, closing, start, stop):
    """Aperture figures against the gate edges, all in s after the trigger."""
    if not closing > opening:
        raise MeasureError("the aperture closes before it opens")
    if not stop > start:
        raise MeasureError("Stop falls before Start")
    centre = (opening + closing) / 2
    return {
        "aperture_open_ns": 1e9 * opening,
        "aperture_close_ns": 1e9 * closing,
        "aperture_centre_ns": 1e9 * centre,
        "aperture_width_ns": 1e9 * (closing - opening),
        "start_fall_ns": 1e9 * start,
        "stop_fall_ns": 1e9 * stop,
        "open_offset_ps": 1e12 * (opening - start),
        "close_offset_ps": 1e12 * (closing - stop),
        "offset_ps": 1e12 * (centre - (start + stop) / 2),
    }


def fall_duration(time, signal, high, low, after):
    first = _first_fall(time, signal, high, after, time[-1])
    return _first_fall(time, signal, low, first, time[-1]) - first


def figures(table):
    time = table["time"]
    supply = float(np.median(table["v(vdd)"]))
    found = {}
    for name, (pixel, gate, rising) in SCANS.items():
        rows = shots(table, pixel)
        trigger, delays, captured, starts, stops = rows.T
        edges = starts if gate == "start" else stops

        # the line's timing moves from shot to shot at some corners, so each probe is placed
        # against its own shot's gate edge
        relative = delays - edges
        order = np.argsort(relative, kind="stable")
        offset, dark, step = edge(relative[order], captured[order], rising)
        last = int(np.argmax(delays))
        found[name] = {
            "pixel": pixel, "offset": offset, "spread": float(np.ptp(edges)),
            "start": float(np.mean(starts)), "stop": float(np.mean(stops)), "step": step, "dark": dark,
            "trigger": trigger[last], "at": edges[last] + offset,
        }

    # pixel 7's own gate edges, with each edge's offset from the pixel that scanned it
    start, stop = found["open"]["start"], found["open"]["stop"]
    opening = start + found["open"]["offset"]
    result = window(opening, stop + found["close"]["offset"], start, stop)
    bright = window(opening, stop + found["bright_close"]["offset"], start, stop)
    result["bright_close_offset_ps"] = bright["close_offset_ps"]
    result["bright_offset_ps"] = bright["offset_ps"]
    result["bright_width_ns"] = bright["aperture_width_ns"]

    # gate and IN levels at the half-level instants, on the shot with the latest probe, which comes after them
    for name, gate in (("open", "start"), ("close", "stop"), ("bright_close", "stop")):
        scan = found[name]
        pixel, instant = scan["pixel"], scan["trigger"] + scan["at"]
        result[f"{gate}_at_{name}_v"] = _at(time, table[f"v({gate}{pixel})"], instant)
        result[f"in_at_{name}_v"] = _at(time, table[f"in{pixel}"], instant)
        result[f"{name}_step_mv"] = 1e3 * scan["step"]

    last = found["open"]["trigger"]
    for gate in ("start", "stop"):
        signal = table[f"v({gate}7)"]
        result[f"{gate}_80_20_ps"] = 1e12 * fall_duration(time, signal, 0.8 * supply, 0.2 * supply, last)
        result[f"{gate}_09_05_ps"] = 1e12 * fall_duration(time, signal, 0.9, 0.5, last)
    result["edge_spread_ps"] = 1e12 * max(scan["spread"] for scan in found.values())
    result["shots"] = len(shots(table, 7))
    return result


def main():
    def compute(folder):
        result = figures(read_table(folder / "aperture.dat", COLUMNS))
        result["analysis_s"] = analysis_seconds(folder / "run.log")
        return result

    return run("aperture", compute)


if __name__ == "__main__":
    sys.exit(main())
