"""Locked-line run of the model bench: probe schedule, and the timing and aperture read from line.dat."""

from dataclasses import dataclass

import numpy as np

from measure.dll import crossings, launch_error, line_delays

PIXELS = 16
TAPS = 20
WINDOW_TAPS = 4
SHOTS = 4
SHOT_CYCLES = 5
TREF_S = 4e-9

# shot 0 is dark, shots 1 to 3 carry the probes
SCAN_SHOTS = (1, 2, 3)
ROLES = {
    "open": (0, 3, 6, 9, 12, 15),
    "dim": (1, 4, 7, 10, 13),
    "bright": (2, 5, 8, 11, 14),
}
# a probe of 1.5 fC kicks IN by 47 mV and put both close offsets 11 ps later than one of 0.5 fC at tt
PROBE_C = 0.5e-15
PROBE_FWHM_S = 30e-12
PEDESTAL_C = 8e-15
PEDESTAL_FWHM_S = 100e-12

# gate edges after the trigger in the row bench at tt (extracted row), where each scan is centred on
# the half-charge point of the aperture bench at tt; the corners move the edges by -150 to +170 ps
FIRST_START_S = 1.306e-9
TAP_S = 0.249e-9
STOP_AFTER_START_S = 0.985e-9
CENTRES_S = {"open": -0.20e-9, "dim": -0.12e-9, "bright": -0.03e-9}
SPAN_S = 0.40e-9
PEDESTAL_BEFORE_STOP_S = 0.70e-9

# readings after the trigger and before the acc of the shot; the last Start returns only 0.3 ns
# before acc rises at ss_cold and kicks IN of its pixel up by 4 mV
OPEN_LEVEL_AFTER_START_S = 0.5e-9
IN_BEFORE_GATE_S = 0.3e-9
SETTLED_BAND_V = 1e-3
SETTLED_BEFORE_S = 0.2e-9

# acc_g is read at half of the 1.2 V vacc rail
ACC_GATE_LEVEL_V = 0.6

END_AGREEMENT = 0.10
MONOTONE_SCATTER = 0.15


class LineError(ValueError):
    pass


@dataclass(frozen=True)
class Probe:
    shot: int
    pixel: int
    role: str
    delay: float
    charge: float
    fwhm: float


def role_of(pixel):
    for role, pixels in ROLES.items():
        if pixel in pixels:
            return role
    raise LineError(f"pixel {pixel} has no role")


def nominal_edge(pixel, role):
    start = FIRST_START_S + pixel * TAP_S
    return start if role == "open" else start + STOP_AFTER_START_S


def schedule():
    """Every probe and pedestal of the run, delays after the trigger of its shot."""
    probes = []
    for role, pixels in ROLES.items():
        count = len(pixels) * len(SCAN_SHOTS)
        offsets = np.linspace(-SPAN_S, SPAN_S, count)
        for slot, pixel in enumerate(pixels):
            edge = nominal_edge(pixel, role)
            for index, shot in enumerate(SCAN_SHOTS):
                offset = offsets[len(SCAN_SHOTS) * slot + index]
                if role == "bright":
                    probes.append(Probe(shot, pixel, "pedestal", edge - PEDESTAL_BEFORE_STOP_S, PEDESTAL_C,
                                        PEDESTAL_FWHM_S))
                probes.append(Probe(shot, pixel, role, edge + CENTRES_S[role] + offset, PROBE_C, PROBE_FWHM_S))
    return sorted(probes, key=lambda probe: (probe.pixel, probe.shot, probe.delay))


def sources(probes):
    """One PWL current source a pixel, a triangle for each probe, in the deck's time parameters."""
    lines = []
    for pixel in range(PIXELS):
        own = sorted((probe for probe in probes if probe.pixel == pixel), key=lambda probe: (probe.shot, probe.delay))
        if not own:
            continue
        points = ["0 0"]
        last = 0.0
        for probe in own:
            centre = probe.shot * SHOT_CYCLES * TREF_S + probe.delay
            if centre - probe.fwhm <= last:
                raise LineError(f"probes of pixel {pixel} overlap")
            last = centre + probe.fwhm
            peak = probe.charge / probe.fwhm
            for shift, level in ((-probe.fwhm, 0.0), (0.0, peak), (probe.fwhm, 0.0)):
                points.append(f"{{trig0 + {probe.shot}*shot + {1e9 * (probe.delay + shift):.4f}n}} {level:.6g}")
        lines.append(f"iprobe{pixel} pd{pixel} 0 pwl(" + "\n+ ".join(points) + ")")
    return "\n".join(lines)


def write_schedule(path, probes):
    with open(path, "w") as out:
        for probe in probes:
            out.write(f"probe {probe.shot} {probe.pixel} {probe.role} {probe.delay:.6e} {probe.charge:.6e} {probe.fwhm:.6e}\n")


def read_schedule(path):
    probes = []
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise LineError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 7 or fields[0] != "probe":
            raise LineError(f"{path}:{number}: not a probe line")
        try:
            probes.append(Probe(int(fields[1]), int(fields[2]), fields[3], float(fields[4]), float(fields[5]),
                                float(fields[6])))
        except ValueError:
            raise LineError(f"{path}:{number}: not a number in {line}") from None
    if not probes:
        raise LineError(f"{path}: no probes")
    return probes


def columns():
    names = ["time", "v(vdd)", "v(trig)", "v(acc)", "v(acc_g)", "v(fired)", "v(xcontrol.vctrl)",
             "v(xcontrol.xdll.line_in)", "v(xcontrol.xdll.xline.t16)"]
    names += [f"in{pixel}" for pixel in range(PIXELS)]
    names += [f"v(start{pixel})" for pixel in range(PIXELS)] + [f"v(stop{pixel})" for pixel in range(PIXELS)]
    return names + [f"v(xcontrol.tap{tap})" for tap in range(1, TAPS + 1)]


def first_after(time, signal, level, after, rising, before=None):
    found = crossings(time, signal, level, rising=rising)
    found = found[found > after]
    if before is not None:
        found = found[found < before]
    if found.size == 0:
        raise LineError(f"no {'rising' if rising else 'falling'} crossing after {after * 1e9:.3f} ns")
    return float(found[0])


def at(time, signal, instant):
    if not time[0] <= instant <= time[-1]:
        raise LineError(f"{instant * 1e9:.3f} ns lies outside the record")
    return float(np.interp(instant, time, signal))


def shot_triggers(time, trigger, half, first_trigger, tref):
    """Trigger of each shot, each within 0.2 ns of its place in the schedule."""
    found = crossings(time, trigger, half)
    shots = []
    for shot in range(SHOTS):
        expected = first_trigger + shot * SHOT_CYCLES * tref
        near = found[np.abs(found - expected) < 0.2e-9]
        if near.size != 1:
            raise LineError(f"shot {shot}: {near.size} trigger edges near {expected * 1e9:.3f} ns")
        shots.append(float(near[0]))
    return shots


def monotone(values, rising):
    """Least-squares nondecreasing (or nonincreasing) fit by pooling adjacent violators."""
    values = np.asarray(values, dtype=float)
    sign = 1.0 if rising else -1.0
    blocks = []
    for value in sign * values:
        blocks.append([value, 1])
        while len(blocks) > 1 and blocks[-2][0] > blocks[-1][0]:
            value_b, count_b = blocks.pop()
            value_a, count_a = blocks.pop()
            blocks.append([(value_a * count_a + value_b * count_b) / (count_a + count_b), count_a + count_b])
    fitted = np.concatenate([np.full(count, value) for value, count in blocks])
    return sign * fitted


def edge(offsets, captured, rising):
    """Offset of the hard edge that is equivalent to one scan, normalised between the two points at
    each end, and the scan's low level and step.

    captured rises with the offset for an opening edge and falls for a closing one. The equivalent
    edge is the mean of the edge's spread, which the half-charge point matches only for a symmetric
    edge."""
    offsets = np.asarray(offsets, dtype=float)
    captured = np.asarray(captured, dtype=float)
    if offsets.shape != captured.shape or offsets.size < 6:
        raise LineError("a scan needs six or more probes, each with one reading")
    if not np.all(np.isfinite(offsets)) or not np.all(np.isfinite(captured)):
        raise LineError("a scan holds a value that is not finite")
    order = np.argsort(offsets, kind="stable")
    offsets, captured = offsets[order], captured[order]
    if np.any(np.diff(offsets) <= 0):
        raise LineError("two probes of a scan sit at the same offset")

    first, last = captured[:2], captured[-2:]
    low, high = (first, last) if rising else (last, first)
    step = high.mean() - low.mean()
    if not step > 0:
        raise LineError(f"the scan does not {'rise' if rising else 'fall'} from one end to the other")
    if np.ptp(low) > END_AGREEMENT * step or np.ptp(high) > END_AGREEMENT * step:
        raise LineError("an end of the scan is not flat, so the scan does not cover the whole edge")
    level = (captured - low.mean()) / step
    fitted = monotone(level, rising)
    if np.max(np.abs(level - fitted)) > MONOTONE_SCATTER:
        raise LineError("the scan is not monotonic within its scatter")

    # a hard edge here keeps the same charge from steady light as the scan's soft edge
    kept = np.clip(fitted, 0, 1)
    kept = 0.5 * (kept[1:] + kept[:-1])
    crossing = offsets[0] + float(np.sum((1 - kept if rising else kept) * np.diff(offsets)))
    return float(crossing), float(low.mean()), float(step)


def halves(offsets, captured, rising):
    """Largest shift of the equivalent edge when the scan keeps every other probe, in s."""
    order = np.argsort(offsets, kind="stable")
    offsets, captured = np.asarray(offsets)[order], np.asarray(captured)[order]
    whole = edge(offsets, captured, rising)[0]
    return max(abs(edge(offsets[start::2], captured[start::2], rising)[0] - whole) for start in (0, 1))


def locked_vctrl(table, first_trigger):
    """Starver level over the shots, for the pixel runs' copy of the last Stop gate."""
    inside = table["time"] > first_trigger
    if np.count_nonzero(inside) < 10:
        raise LineError("the line run ends before its first shot")
    return float(np.mean(table["v(xcontrol.vctrl)"][inside]))


def settling_gain(delays, final, tref):
    """Loop gain per cycle, 1 less the median ratio of successive distances from the lock point.

    Only distances between 60 ps and a quarter period count: the loop is slow while the line is
    far short, and the last picoseconds are lost in the step ceiling's scatter."""
    distance = np.asarray(delays, dtype=float) - final
    ratios = [after / now for now, after in zip(distance[:-1], distance[1:]) if 60e-12 < abs(now) < tref / 4]
    if len(ratios) < 3:
        raise LineError(f"only {len(ratios)} cycles of the lock lie between 60 ps and a quarter period from lock")
    return 1.0 - float(np.median(ratios))


def figures(table, probes, first_trigger, tref):
    """Everything the fit takes from the line run, in SI units."""
    time = table["time"]
    supply = float(np.median(table["v(vdd)"]))
    half = supply / 2
    triggers = shot_triggers(time, table["v(trig)"], half, first_trigger, tref)

    # lock trace
    line_in, line_out = table["v(xcontrol.xdll.line_in)"], table["v(xcontrol.xdll.xline.t16)"]
    starts, delays = line_delays(time, line_in, line_out, half)
    enable = 5 * tref
    before = delays[starts < enable]
    if before.size == 0:
        raise LineError("no master line cycle before the enable")
    error = launch_error(time, line_in, line_out, half, triggers[0])
    gain = settling_gain(delays[starts < triggers[0]], tref + error, tref)
    line_delay = tref + error

    # taps and gate edges of every shot
    ends = triggers[1:] + [float(time[-1])]
    taps = np.zeros((SHOTS, TAPS))
    starts_at = np.zeros((SHOTS, PIXELS))
    stops_at = np.zeros((SHOTS, PIXELS))
    for shot, (trigger, end) in enumerate(zip(triggers, ends)):
        for tap in range(TAPS):
            taps[shot, tap] = first_after(time, table[f"v(xcontrol.tap{tap + 1})"], half, trigger, True, end) - trigger
        for pixel in range(PIXELS):
            starts_at[shot, pixel] = first_after(time, table[f"v(start{pixel})"], half, trigger, False, end) - trigger
            stops_at[shot, pixel] = first_after(time, table[f"v(stop{pixel})"], half, trigger, False, end) - trigger
    if np.any(np.diff(taps, axis=1) <= 0):
        raise LineError("mirror taps out of order")
    mean_taps = taps.mean(axis=0)
    numbers = np.arange(1, TAPS + 1)
    tap = line_delay / 16
    t0 = float(np.mean(mean_taps - numbers * tap))
    inl = (mean_taps - t0) / tap - numbers
    # a pedestal moves its own Stop edge, so each pixel's Stop delay comes from its shots without one
    start_delay = (starts_at - taps[:, :PIXELS]).mean(axis=0)
    stop_delays = stops_at - taps[:, WINDOW_TAPS:WINDOW_TAPS + PIXELS]
    lit = np.zeros((SHOTS, PIXELS), dtype=bool)
    for probe in probes:
        if probe.role == "pedestal":
            lit[probe.shot, probe.pixel] = True
    stop_delay = np.array([stop_delays[~lit[:, pixel], pixel].mean() for pixel in range(PIXELS)])

    # fired and acc gate edges
    fired, acc_rise, acc_fall = [], [], []
    for shot, (trigger, end) in enumerate(zip(triggers, ends)):
        tap20 = trigger + taps[shot, TAPS - 1]
        fired.append(first_after(time, table["v(fired)"], half, tap20, True, end) - tap20)
        rise = first_after(time, table["v(acc)"], half, trigger, True, end)
        fall = first_after(time, table["v(acc)"], half, rise, False, end)
        acc_rise.append(first_after(time, table["v(acc_g)"], ACC_GATE_LEVEL_V, rise - 1e-9, True, end) - rise)
        acc_fall.append(first_after(time, table["v(acc_g)"], ACC_GATE_LEVEL_V, fall - 1e-9, False, end) - fall)
    if min(acc_rise) < 0:
        raise LineError("the acc gate rose before acc, so acc waited for the last stop gate")

    # IN of every pixel just before the acc gate rises, as the pixel runs read it, and settled
    reads = np.zeros((SHOTS, PIXELS))
    for shot, (trigger, end) in enumerate(zip(triggers, ends)):
        instant = first_after(time, table["v(acc_g)"], ACC_GATE_LEVEL_V, trigger, True, end) - IN_BEFORE_GATE_S
        for pixel in range(PIXELS):
            reads[shot, pixel] = at(time, table[f"in{pixel}"], instant)
            earlier = at(time, table[f"in{pixel}"], instant - SETTLED_BEFORE_S)
            if abs(reads[shot, pixel] - earlier) > SETTLED_BAND_V:
                raise LineError(f"IN of pixel {pixel} still moves before the acc of shot {shot}")
    dark = reads[0]

    # aperture scans against the gate edges that the model places in each shot, the shot's own tap
    # and the pixel's delay, so that a bright pixel's earlier Stop edge counts in its close offset
    scans = {}
    for role, rising in (("open", True), ("dim", False), ("bright", False)):
        offsets, captured = [], []
        for probe in (probe for probe in probes if probe.role == role):
            if role == "open":
                edge_at = taps[probe.shot, probe.pixel] + start_delay[probe.pixel]
            else:
                edge_at = taps[probe.shot, probe.pixel + WINDOW_TAPS] + stop_delay[probe.pixel]
            offsets.append(probe.delay - edge_at)
            captured.append(dark[probe.pixel] - reads[probe.shot, probe.pixel])
        offset, low, step = edge(offsets, captured, rising)
        scans[role] = {"offset": offset, "low": low, "step": step, "halves": halves(offsets, captured, rising)}

    # IN levels on the model's scale, from the dark level mid-window and the pedestal's drop
    dim_pixels = ROLES["dim"]
    open_level = float(np.mean([at(time, table[f"in{pixel}"], triggers[0] + starts_at[0, pixel] + OPEN_LEVEL_AFTER_START_S)
                                for pixel in dim_pixels]))
    window_capacitance = PEDESTAL_C / scans["bright"]["low"]
    in_dim = open_level - 0.5 * PROBE_C / window_capacitance
    in_bright = open_level - (PEDESTAL_C + 0.5 * PROBE_C) / window_capacitance
    stop_level = float(np.mean([at(time, table[f"in{pixel}"], triggers[0] + stops_at[0, pixel]) for pixel in dim_pixels]))
    start_level = float(np.mean([at(time, table[f"in{pixel}"], triggers[0] + starts_at[0, pixel]) for pixel in dim_pixels]))

    return {
        "vdd": supply,
        "tref": tref,
        "line_delay_min": float(before[-1]),
        "loop_gain": float(gain),
        "line_error": float(error),
        "t0": t0,
        "tap_inl": [float(value) for value in inl],
        "taps": [float(value) for value in mean_taps],
        "start_delay": [float(value) for value in start_delay],
        "stop_delay": [float(value) for value in stop_delay],
        "edge_spread": float(max(np.ptp(starts_at, axis=0).max(), np.ptp(stops_at, axis=0).max())),
        "fired_delay": float(np.mean(fired)),
        "acc_rise_delay": float(np.mean(acc_rise)),
        "acc_fall_delay": float(np.mean(acc_fall)),
        "open_offset": scans["open"]["offset"],
        "close_offset_dim": scans["dim"]["offset"],
        "close_offset_bright": scans["bright"]["offset"],
        "aperture_halves": max(scan["halves"] for scan in scans.values()),
        "probe_step": float(np.mean([scans[role]["step"] for role in ("open", "dim")])),
        "in_open": open_level,
        "in_dim": in_dim,
        "in_bright": in_bright,
        "in_start_dark": start_level,
        "in_stop_dark": stop_level,
        "c_window": window_capacitance,
        "in_dark": [float(value) for value in dark],
        "vctrl": locked_vctrl(table, triggers[0]),
    }
