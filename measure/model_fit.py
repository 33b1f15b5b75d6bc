"""Parameters of the row model from the block runs, and the model's equations evaluated for one frame."""

import math
from pathlib import Path

import numpy as np

PIXELS = 16
TAPS = 20
WINDOW_TAPS = 4
SHOTS = 16
SHOT_CYCLES = 5

# the light of the row bench and of the frame run, the same on every photodiode; the model takes it
# from its testbench, not from the parameter file
LIGHT = {"peak": 6.70e-6, "fwhm": 2e-9, "delay": 3e-9}

# frame timing of the sequencer at a five-cycle shot period: the trigger comes 1 ns after the
# edge that raises window, and its outputs cross vdd/2 this long after their reference edge
TRIGGER_AFTER_EDGE_S = 1e-9
LOGIC_DELAY_S = 160e-12
START_CYCLES = 2
ACC_CYCLE = 2

SIGMA_PER_FWHM = 1 / (2 * math.sqrt(2 * math.log(2)))


class FitError(ValueError):
    pass


def _pixel_shots(shots, width_set, pixel):
    rows = [row for row in shots if row["set"] == width_set and row["pixel"] == pixel]
    if len(rows) != SHOTS:
        raise FitError(f"pixel {pixel} has {len(rows)} shots in set {width_set}, expected {SHOTS}")
    return rows


def transfer(rows, slope=0.0, reference=0.0):
    """Dark step and IN slope of one pixel at one acc width, from its dark and lit shots.

    Each step is the whole fall of RN across the shot, taken back to RN at reference by the row's
    RN slope. The IN slope is the step's change per volt of IN before acc, read between the dark
    and the lit shots."""
    charges = np.array([row["charge"] for row in rows])
    totals = np.array([row["step"] + row["feedthrough"] - slope * (row["rn"] - reference) for row in rows])
    levels = np.array([row["in"] for row in rows])
    dark, lit = charges == 0, charges > 0
    if not dark.any() or not lit.any():
        raise FitError("a pixel needs both dark and lit shots")
    if np.ptp(charges[lit]) > 0:
        raise FitError("the lit shots of a pixel must carry one charge")
    step_dark, step_lit = totals[dark].mean(), totals[lit].mean()
    in_dark, in_lit = levels[dark].mean(), levels[lit].mean()
    if not in_dark > in_lit:
        raise FitError("IN did not fall with light")
    return step_dark, (step_lit - step_dark) / (in_dark - in_lit)


def row_gain(shots, width_set, slope, resets):
    """Linear and quadratic terms of the step against the collected charge, common to the row, from
    every pixel's lit shots less its own dark step."""
    charges, signals = [], []
    for pixel in range(PIXELS):
        rows = _pixel_shots(shots, width_set, pixel)
        totals = np.array([row["step"] + row["feedthrough"] - slope * (row["rn"] - resets[pixel]) for row in rows])
        dark = np.array([row["charge"] == 0 for row in rows])
        for row, total in zip(rows, totals):
            if row["charge"] > 0:
                charges.append(row["charge"])
                signals.append(total - totals[dark].mean())
    charges, signals = np.array(charges), np.array(signals)
    if np.unique(charges).size < 3:
        raise FitError("the row gain needs three or more charges")
    # in fC, so that both columns have like sizes
    scaled = charges / 1e-15
    terms, *_ = np.linalg.lstsq(np.column_stack([scaled, scaled ** 2]), signals, rcond=None)
    return float(terms[0]) / 1e-15, float(terms[1]) / 1e-30


def rn_slope(shots):
    """Change of the step per volt of RN, common to the row and both widths, from each pixel's dark
    shots and its lit shots, each about their own mean."""
    residual, level = [], []
    for chosen_set in sorted({row["set"] for row in shots}):
        for pixel in range(PIXELS):
            rows = _pixel_shots(shots, chosen_set, pixel)
            for kind in (True, False):
                chosen = [row for row in rows if (row["charge"] > 0) == kind]
                if len(chosen) < 2:
                    continue
                steps = np.array([row["step"] + row["feedthrough"] for row in chosen])
                rn = np.array([row["rn"] for row in chosen])
                residual.extend(steps - steps.mean())
                level.extend(rn - rn.mean())
    level, residual = np.array(level), np.array(residual)
    if not np.any(level != 0):
        raise FitError("RN never moves, so its slope is unknown")
    return float(np.dot(level, residual) / np.dot(level, level))


def follower(reads):
    reads = np.asarray(reads, dtype=float)
    if reads.ndim != 2 or reads.shape[1] != 2 or reads.shape[0] < 3 or np.ptp(reads[:, 0]) < 0.1:
        raise FitError("the column reads span less than 100 mV of RN")
    gain, offset = np.polyfit(reads[:, 0], reads[:, 1], 1)
    return float(gain), float(offset)


def fit(line, pixel):
    """Parameter file entries, in the names and SI units of the model's parameter table."""
    params = {
        "tref_s": line["tref"],
        "line_delay_min_s": line["line_delay_min"],
        "loop_gain": line["loop_gain"],
        "line_error_s": line["line_error"],
        "t0_s": line["t0"],
        "fired_delay_s": line["fired_delay"],
        "open_offset_s": line["open_offset"],
        "close_offset_dim_s": line["close_offset_dim"],
        "close_offset_bright_s": line["close_offset_bright"],
        "in_dim_v": line["in_dim"],
        "in_bright_v": line["in_bright"],
        "in_open_v": line["in_open"],
        "c_window_f": line["c_window"],
        "acc_rise_delay_s": line["acc_rise_delay"],
        "acc_fall_delay_s": line["acc_fall_delay"],
        "acc_gate_delay_s": pixel["copy_delay"] - line["stop_delay"][PIXELS - 1],
    }
    if len(line["tap_inl"]) != TAPS:
        raise FitError(f"{len(line['tap_inl'])} taps, expected {TAPS}")
    for tap, value in enumerate(line["tap_inl"], start=1):
        params[f"tap_inl_{tap}"] = value
    for name in ("start_delay", "stop_delay"):
        if len(line[name]) != PIXELS:
            raise FitError(f"{len(line[name])} values of {name}, expected {PIXELS}")
        for index, value in enumerate(line[name]):
            params[f"{name}_{index}"] = value
    if not params["in_dim_v"] > params["in_bright_v"]:
        raise FitError("the bright aperture run did not pull IN below the dim one")

    widths = pixel["acc_widths"]
    if len(widths) != 2 or not 0 < widths[0] < widths[1]:
        raise FitError("the pixel runs need a short and a long acc width")
    params["acc_short_s"], params["acc_long_s"] = widths

    # the feedthrough is the mean of both widths, each width's dark step keeps its own total, and
    # every step is taken back to the pixel's reset level by one RN slope for the row
    shots = pixel["shots"]
    if len(pixel["rn_reset"]) != PIXELS:
        raise FitError("an RN reset level is missing")
    slope = rn_slope(shots)
    params["rn_slope"] = slope
    for index in range(PIXELS):
        rows = [_pixel_shots(shots, width_set, index) for width_set in (0, 1)]
        feedthrough = float(np.mean([row["feedthrough"] for width_rows in rows for row in width_rows]))
        params[f"feedthrough_v_{index}"] = feedthrough
        reset = pixel["rn_reset"][index]
        for width_set, name in ((0, "short"), (1, "long")):
            dark, in_slope = transfer(rows[width_set], slope, reset)
            dark_in = np.mean([row["in"] for row in rows[width_set] if row["charge"] == 0])
            # the line run's IN stands for the frame's, because its gates are the real drivers
            params[f"dark_{name}_v_{index}"] = float(dark + in_slope * (dark_in - line["in_dark"][index]) - feedthrough)
        params[f"rn_reset_v_{index}"] = reset

    # the gain curve is the row's, because each pixel's lit shots hold one charge of their own: a
    # line through a pixel's dark and lit shots put the brightest pixels' steps 0.4 mV a shot low
    # at ss_cold
    for width_set, name in ((0, "short"), (1, "long")):
        linear, quadratic = row_gain(shots, width_set, slope, pixel["rn_reset"])
        for index in range(PIXELS):
            params[f"gain_{name}_{index}"] = linear
        params[f"gain2_{name}"] = quadratic

    params["follower_gain"], params["follower_offset_v"] = follower(pixel["follower"])

    for name, value in params.items():
        if not math.isfinite(value):
            raise FitError(f"{name} is not finite")
    return params


def write_params(path, params, corner):
    lines = [f"# row model parameters from the block runs at {corner}"]
    lines += [f"{name} {value:.9g}" for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no parameter file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise FitError(f"{path}:{number}: want a name and a value")
        try:
            params[fields[0]] = float(fields[1])
        except ValueError:
            raise FitError(f"{path}:{number}: not a number in {line}") from None
    return params


def _light_charge(light, begin, end, centre):
    sigma = light["fwhm"] * SIGMA_PER_FWHM
    scale = light["peak"] * sigma * math.sqrt(math.pi / 2)
    return scale * (math.erf((end - centre) / (sigma * math.sqrt(2))) - math.erf((begin - centre) / (sigma * math.sqrt(2))))


def aperture(params, pixel, trigger, window_taps=WINDOW_TAPS, light=LIGHT):
    """Opening, closing and collected charge of one pixel in one lit shot."""
    tref = params["tref_s"]
    tap = (tref + params["line_error_s"]) / 16

    def tap_time(number):
        return trigger + params["t0_s"] + (number + params[f"tap_inl_{number}"]) * tap

    opening = tap_time(pixel + 1) + params[f"start_delay_{pixel}"] + params["open_offset_s"]
    stop = tap_time(pixel + 1 + window_taps) + params[f"stop_delay_{pixel}"]
    centre = trigger + light["delay"]
    dim, bright = params["in_dim_v"], params["in_bright_v"]
    closing = stop + params["close_offset_dim_s"]
    for _ in range(50):
        charge = _light_charge(light, opening, closing, centre)
        level = params["in_open_v"] - charge / params["c_window_f"]
        share = (level - dim) / (bright - dim)
        later = stop + params["close_offset_dim_s"] + share * (params["close_offset_bright_s"] - params["close_offset_dim_s"])
        if abs(later - closing) < 1e-15:
            return opening, later, _light_charge(light, opening, later, centre)
        closing = later
    raise FitError(f"the aperture of pixel {pixel} does not settle")


def acc_width(params, last_stop, acc_rise, acc_fall):
    opened = max(acc_rise + params["acc_rise_delay_s"], last_stop + params["acc_gate_delay_s"])
    return acc_fall + params["acc_fall_delay_s"] - opened


def shot_times(params, settle_cycles, shot):
    """Trigger, acc rise and last Stop edge of one shot of the row bench's frame: requested
    settle_cycles after the enable, five-cycle shots at the reference period of the block runs."""
    tref = params["tref_s"]
    edge = (5 + settle_cycles + START_CYCLES + SHOT_CYCLES * shot + 0.5) * tref
    trigger = edge + TRIGGER_AFTER_EDGE_S
    tap = (tref + params["line_error_s"]) / 16
    last = PIXELS + WINDOW_TAPS
    last_stop = trigger + params["t0_s"] + (last + params[f"tap_inl_{last}"]) * tap + params[f"stop_delay_{PIXELS - 1}"]
    return trigger, edge + ACC_CYCLE * tref + LOGIC_DELAY_S, last_stop


def frame_acc_width(params, settle_cycles, shot=0):
    _, acc_rise, last_stop = shot_times(params, settle_cycles, shot)
    return acc_width(params, last_stop, acc_rise, acc_rise + params["tref_s"])


def transfer_at(params, pixel, width, level=None, charge=0.0):
    """Dark step before the acc gate falls and gain of one pixel at an acc gate width, interpolated
    in ln T between the two pixel runs, at an RN level (its reset level when none is given) and a
    collected charge."""
    short, long = params["acc_short_s"], params["acc_long_s"]
    share = math.log(width / short) / math.log(long / short)
    dark = params[f"dark_short_v_{pixel}"] + share * (params[f"dark_long_v_{pixel}"] - params[f"dark_short_v_{pixel}"])
    gain = params[f"gain_short_{pixel}"] + share * (params[f"gain_long_{pixel}"] - params[f"gain_short_{pixel}"])
    if level is not None:
        dark += params.get("rn_slope", 0.0) * (level - params[f"rn_reset_v_{pixel}"])
    bend = params.get("gain2_short", 0.0) + share * (params.get("gain2_long", 0.0) - params.get("gain2_short", 0.0))
    return dark, gain + bend * charge


def frame(params, settle_cycles, shots=SHOTS, light=LIGHT):
    """V_RN of every pixel before the first shot and after each shot of the row bench's light frame."""
    levels = np.zeros((PIXELS, shots + 1))
    for pixel in range(PIXELS):
        levels[pixel, 0] = params[f"rn_reset_v_{pixel}"]
    for shot in range(shots):
        trigger, _, _ = shot_times(params, settle_cycles, shot)
        width = frame_acc_width(params, settle_cycles, shot)
        for pixel in range(PIXELS):
            _, _, charge = aperture(params, pixel, trigger, light=light)
            dark, gain = transfer_at(params, pixel, width, levels[pixel, shot], charge)
            levels[pixel, shot + 1] = levels[pixel, shot] - (dark + gain * charge + params[f"feedthrough_v_{pixel}"])
    return levels
