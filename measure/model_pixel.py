"""Pixel runs of the model bench: stimulus of the ideal gates and light, and the steps read from pixel.dat."""

import numpy as np

from measure.dll import crossings

PIXELS = 16
SHOTS = 16
NS = 1e-9

# two sets of 16 shots, one acc width each, close about the frame's own gated width of about 4 ns,
# because the step is concave in ln T: widths of 3 and 5 ns put the lit steps at 3.93 ns 0.2 to
# 0.4 mV a shot low at tt
ACC_WIDTHS_S = (3.6e-9, 4.4e-9)
SET_START_S = 10e-9
RELEASE_BEFORE_S = 8e-9
SHOT_S = 20e-9
READ_S = 64e-9
RESET_S = 20e-9

# in each shot, after its start
START_FALL_S = 1.0e-9
GATE_FALL_S = 0.5e-9
LIGHT_START_S = 1.8e-9
LIGHT_FLAT_S = 0.5e-9
LIGHT_EDGE_S = 50e-12
STOP_FALL_S = 2.6e-9
START_RISE_S = 3.5e-9
TAP20_RISE_S = 5.0e-9
ACC_RISE_S = 8.11e-9
TAP20_FALL_S = 14.0e-9
STOP_RISE_S = 14.5e-9
EDGE_S = 100e-12

# charge per lit shot of pixel p is (p + 1)/16 of the largest, about 1.3 times the in-window charge
# of the peak pixel at full signal; every fourth shot is dark for the whole row
LARGEST_CHARGE_C = 8e-15
DARK_SHOTS = (3, 7, 11, 15)

# acc gate delay: tap 20 rises this long after acc, in one shot after the second set
GATE_SHOT_TAP20_AFTER_ACC_S = 2e-9
GATE_SHOT_ACC_S = 6e-9

ACC_GATE_LEVEL_V = 0.6
BEFORE_S = 0.3e-9
SPLIT_BEFORE_FALL_S = 0.2e-9
AFTER_FALL_S = 0.5e-9
COLUMN_BEFORE_END_S = 1e-9
QUIET_S = 0.5e-9
# select and the RN reset rise after the quiet instant that ends the last shot of a set, because
# both move RN
SELECT_AFTER_S = 2e-9


class PixelError(ValueError):
    pass


def charge(pixel, shot):
    return 0.0 if shot in DARK_SHOTS else (pixel + 1) / PIXELS * LARGEST_CHARGE_C


def set_starts():
    length = RELEASE_BEFORE_S + SHOTS * SHOT_S + RESET_S
    return [SET_START_S + index * length for index in range(len(ACC_WIDTHS_S))]


def read_start():
    return set_starts()[-1] + RELEASE_BEFORE_S + SHOTS * SHOT_S + SELECT_AFTER_S


def shot_starts(set_start):
    return [set_start + RELEASE_BEFORE_S + shot * SHOT_S for shot in range(SHOTS)]


def gate_shot_start():
    return read_start() + READ_S + RESET_S


def stop_time():
    return gate_shot_start() + SHOT_S


class Wave:
    """Piecewise-linear level of one source, built edge by edge."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def go(self, when, level, edge=EDGE_S):
        last_time, last_level = self.points[-1]
        if when <= last_time:
            raise PixelError(f"edges out of order at {when * 1e9:.3f} ns")
        self.points.append((when, last_level))
        self.points.append((when + edge, level))

    def pwl(self, name, plus, minus):
        body = " ".join(f"{1e9 * time:.4f}n {value}" for time, value in self.points)
        return f"{name} {plus} {minus} pwl({body})"


def stimulus():
    """Gate, control and light sources of the run, as deck lines."""
    supply = "{vdd}"
    start = Wave(supply)
    stop = Wave(supply)
    tap20 = Wave(0)
    acc = Wave(0)
    reset = Wave(supply)
    select = Wave(0)
    light = [Wave(0) for _ in range(PIXELS)]

    def shot(begin, acc_rise, acc_width, tap20_rise, number=None):
        start.go(begin + START_FALL_S, 0, GATE_FALL_S)
        if number is not None:
            for pixel in range(PIXELS):
                current = charge(pixel, number) / (LIGHT_FLAT_S + LIGHT_EDGE_S)
                if current > 0:
                    light[pixel].go(begin + LIGHT_START_S, f"{current:.6g}", LIGHT_EDGE_S)
                    light[pixel].go(begin + LIGHT_START_S + LIGHT_EDGE_S + LIGHT_FLAT_S, 0, LIGHT_EDGE_S)
        stop.go(begin + STOP_FALL_S, 0, GATE_FALL_S)
        start.go(begin + START_RISE_S, supply)
        if tap20_rise < acc_rise:
            tap20.go(begin + tap20_rise, supply)
            acc.go(begin + acc_rise, supply)
        else:
            acc.go(begin + acc_rise, supply)
            tap20.go(begin + tap20_rise, supply)
        acc.go(begin + acc_rise + acc_width, 0)
        tap20.go(begin + TAP20_FALL_S, 0)
        stop.go(begin + STOP_RISE_S, supply)

    # the columns are read once, after the last set, because a read leaves the follower's source
    # recharging for hundreds of ns and lowered every step of a later set by about 0.3 mV at tt
    for set_start, width in zip(set_starts(), ACC_WIDTHS_S):
        reset.go(set_start, 0)
        for number, begin in enumerate(shot_starts(set_start)):
            shot(begin, ACC_RISE_S, width, TAP20_RISE_S, number)
        if set_start != set_starts()[-1]:
            reset.go(set_start + RELEASE_BEFORE_S + SHOTS * SHOT_S + SELECT_AFTER_S, supply)
    select.go(read_start(), supply)
    select.go(read_start() + READ_S, 0)
    reset.go(read_start() + READ_S + 2e-9, supply)

    begin = gate_shot_start()
    shot(begin, ACC_RISE_S, GATE_SHOT_ACC_S, ACC_RISE_S + GATE_SHOT_TAP20_AFTER_ACC_S)

    gates = [start.pwl("vstart", "start_src", "0"), stop.pwl("vstop", "stop_src", "0")]
    controls = [tap20.pwl("vtap20", "tap20", "0"), acc.pwl("vacc", "acc", "0"), reset.pwl("vrn_rst", "rn_rst", "0"),
                select.pwl("vsel", "sel", "0")]
    sources = [wave.pwl(f"ilight{pixel}", f"pd{pixel}", "0") for pixel, wave in enumerate(light)
               if len(wave.points) > 1]
    return "\n".join(gates), "\n".join(controls), "\n".join(sources)


def columns():
    names = ["time", "v(vdd)", "v(acc)", "v(tap20)", "v(acc_g)", "v(rst_b)", "v(sel)", "v(start_src)", "v(stop_src)"]
    names += [f"rn{pixel}" for pixel in range(PIXELS)] + [f"in{pixel}" for pixel in range(PIXELS)]
    return names + [f"v(col{pixel})" for pixel in range(PIXELS)]


def pulses(time, signal, level):
    rises = crossings(time, signal, level, rising=True)
    falls = crossings(time, signal, level, rising=False)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            raise PixelError(f"a pulse rising at {rise * 1e9:.3f} ns never falls")
        found.append((float(rise), float(later[0])))
    return found


def at(time, signal, instant):
    if not time[0] <= instant <= time[-1]:
        raise PixelError(f"{instant * 1e9:.3f} ns lies outside the record")
    return float(np.interp(instant, time, signal))


def figures(table):
    """Per-shot steps of every pixel, widths, delays and column reads, in SI units."""
    time = table["time"]
    half = float(np.median(table["v(vdd)"])) / 2
    gates = pulses(time, table["v(acc_g)"], ACC_GATE_LEVEL_V)
    accs = pulses(time, table["v(acc)"], half)
    expected = SHOTS * len(ACC_WIDTHS_S) + 1
    if len(gates) != expected or len(accs) != expected:
        raise PixelError(f"{len(gates)} acc gate and {len(accs)} acc pulses, expected {expected}")

    # each step runs from a quiet instant of its shot, with every gate high, to the same instant of the next
    shots = []
    begins = [begin for set_start in set_starts() for begin in shot_starts(set_start)]
    for number, (rise, fall) in enumerate(gates[:-1]):
        width_set, shot = divmod(number, SHOTS)
        begin = begins[number]
        if not begin < rise < fall < begin + SHOT_S:
            raise PixelError(f"the acc gate pulse of shot {shot} in set {width_set} lies outside its shot")
        for pixel in range(PIXELS):
            rn = table[f"rn{pixel}"]
            before = at(time, rn, begin + QUIET_S)
            split = at(time, rn, fall - SPLIT_BEFORE_FALL_S)
            after = at(time, rn, fall + AFTER_FALL_S)
            following = at(time, rn, begin + SHOT_S + QUIET_S)
            shots.append({
                "set": width_set, "shot": shot, "pixel": pixel, "charge": charge(pixel, shot),
                "step": before - following - (split - after), "feedthrough": split - after, "rn": before,
                "in": at(time, table[f"in{pixel}"], rise - BEFORE_S),
            })

    widths, rise_delays, fall_delays = [[] for _ in ACC_WIDTHS_S], [], []
    for number, ((rise, fall), (acc_rise, acc_fall)) in enumerate(zip(gates[:-1], accs[:-1])):
        widths[number // SHOTS].append(fall - rise)
        rise_delays.append(rise - acc_rise)
        fall_delays.append(fall - acc_fall)

    # tap 20 comes after acc in the last shot, so the gate waits for the copy of the last stop gate
    gate_rise = gates[-1][0]
    tap20 = crossings(time, table["v(tap20)"], half, rising=True)
    tap20 = tap20[tap20 < gate_rise]
    if tap20.size == 0 or not accs[-1][0] < tap20[-1]:
        raise PixelError("tap 20 did not rise after acc in the gate shot")
    copy_delay = gate_rise - float(tap20[-1])

    reset_levels = np.zeros((len(ACC_WIDTHS_S), PIXELS))
    for width_set, set_start in enumerate(set_starts()):
        first = shot_starts(set_start)[0]
        for pixel in range(PIXELS):
            reset_levels[width_set, pixel] = at(time, table[f"rn{pixel}"], first + QUIET_S)

    reads = pulses(time, table["v(sel)"], half)
    if len(reads) != 1:
        raise PixelError(f"{len(reads)} column reads, expected one")
    follower = []
    for _, end in reads:
        instant = end - COLUMN_BEFORE_END_S
        for pixel in range(PIXELS):
            follower.append((at(time, table[f"rn{pixel}"], instant), at(time, table[f"v(col{pixel})"], instant)))

    return {
        "shots": shots,
        "acc_widths": [float(np.median(width)) for width in widths],
        "width_spread": float(max(np.ptp(width) for width in widths)),
        "acc_rise_delay": float(np.mean(rise_delays)),
        "acc_fall_delay": float(np.mean(fall_delays)),
        "copy_delay": float(copy_delay),
        "rn_reset": [float(value) for value in reset_levels.mean(axis=0)],
        "follower": follower,
    }
