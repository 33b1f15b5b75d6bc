import numpy as np
import pytest

from measure import model_pixel

PIXELS = 16
STEP_S = 50e-12


def synthetic(dark=20e-3, gain=3.5e12, feedthrough=10e-3, rise_delay=0.33e-9, fall_delay=0.26e-9,
              copy_delay=0.9e-9, drop_gate_shot=False):
    """A record shaped like pixel.dat: acc and acc_g pulses on the bench's timeline, RN falling by
    dark + gain * charge in each shot, the feedthrough when the gate falls, and columns following RN."""
    time = np.arange(0, model_pixel.stop_time(), STEP_S)
    table = {"time": time, "v(vdd)": np.full(time.size, 1.8)}
    acc = np.zeros(time.size)
    gate = np.zeros(time.size)
    tap20 = np.zeros(time.size)
    select = np.zeros(time.size)
    rn = np.full((PIXELS, time.size), 1.81)
    node_in = np.full((PIXELS, time.size), 0.33)

    def high(signal, begin, end, level=1.8):
        signal[(time >= begin) & (time < end)] = level

    for width_set, (set_start, width) in enumerate(zip(model_pixel.set_starts(), model_pixel.ACC_WIDTHS_S)):
        for shot, begin in enumerate(model_pixel.shot_starts(set_start)):
            rise = begin + model_pixel.ACC_RISE_S + 50e-12
            high(acc, rise, rise + width)
            high(tap20, begin + model_pixel.TAP20_RISE_S, begin + model_pixel.TAP20_FALL_S)
            high(gate, rise + rise_delay, rise + width + fall_delay, 1.2)
            for pixel in range(PIXELS):
                charge = model_pixel.charge(pixel, shot)
                transfer = rise + rise_delay + 1e-9
                later = time < set_start + model_pixel.RELEASE_BEFORE_S + 16 * model_pixel.SHOT_S + 2e-9
                if width_set == len(model_pixel.ACC_WIDTHS_S) - 1:
                    later = time < model_pixel.read_start() + model_pixel.READ_S + 2e-9
                rn[pixel, (time >= transfer) & later] -= dark - feedthrough + gain * charge
                rn[pixel, (time >= rise + width + fall_delay) & later] -= feedthrough
                node_in[pixel, (time > begin + 2e-9) & (time < rise)] = 0.33 - charge / 35e-15
    read = model_pixel.read_start()
    high(select, read, read + model_pixel.READ_S)
    begin = model_pixel.gate_shot_start()
    rise = begin + model_pixel.ACC_RISE_S + 50e-12
    tap = rise + model_pixel.GATE_SHOT_TAP20_AFTER_ACC_S
    high(acc, rise, rise + model_pixel.GATE_SHOT_ACC_S)
    high(tap20, tap, begin + model_pixel.TAP20_FALL_S)
    if not drop_gate_shot:
        high(gate, tap + copy_delay, rise + model_pixel.GATE_SHOT_ACC_S + fall_delay, 1.2)

    table.update({"v(acc)": acc, "v(tap20)": tap20, "v(acc_g)": gate, "v(rst_b)": np.zeros(time.size),
                  "v(sel)": select, "v(start_src)": np.zeros(time.size), "v(stop_src)": np.zeros(time.size)})
    for pixel in range(PIXELS):
        table[f"rn{pixel}"] = rn[pixel]
        table[f"in{pixel}"] = node_in[pixel]
        table[f"v(col{pixel})"] = np.where(select > 0.9, 0.87 * rn[pixel] - 0.54, 0.0)
    return table


def test_steps_widths_and_delays_of_a_synthetic_run():
    found = model_pixel.figures(synthetic())
    rows = {(row["set"], row["shot"], row["pixel"]): row for row in found["shots"]}
    lit = rows[(0, 0, 15)]
    assert lit["step"] + lit["feedthrough"] == pytest.approx(20e-3 + 3.5e12 * 8e-15, abs=1e-6)
    assert lit["feedthrough"] == pytest.approx(10e-3, abs=1e-6)
    dark = rows[(1, 3, 15)]
    assert dark["charge"] == 0 and dark["step"] + dark["feedthrough"] == pytest.approx(20e-3, abs=1e-6)
    assert found["acc_widths"][0] == pytest.approx(model_pixel.ACC_WIDTHS_S[0] - 0.07e-9, abs=STEP_S)
    assert found["acc_widths"][1] == pytest.approx(model_pixel.ACC_WIDTHS_S[1] - 0.07e-9, abs=STEP_S)
    assert found["acc_rise_delay"] == pytest.approx(0.33e-9, abs=STEP_S)
    assert found["copy_delay"] == pytest.approx(0.9e-9, abs=STEP_S)
    assert found["rn_reset"][4] == pytest.approx(1.81)
    gain, offset = np.polyfit(*np.array(found["follower"]).T, 1)
    assert gain == pytest.approx(0.87) and offset == pytest.approx(-0.54)


def test_charges_rise_along_the_row_and_skip_the_dark_shots():
    assert model_pixel.charge(0, 0) < model_pixel.charge(15, 0)
    assert model_pixel.charge(15, 0) == pytest.approx(8e-15)
    assert all(model_pixel.charge(9, shot) == 0 for shot in model_pixel.DARK_SHOTS)


def test_missing_acc_gate_pulse_fails():
    with pytest.raises(model_pixel.PixelError):
        model_pixel.figures(synthetic(drop_gate_shot=True))


def test_stimulus_holds_every_source():
    gates, controls, light = model_pixel.stimulus()
    assert gates.startswith("vstart start_src 0 pwl(") and "vstop stop_src 0 pwl(" in gates
    for name in ("vtap20 tap20", "vacc acc", "vrn_rst rn_rst", "vsel sel"):
        assert name in controls
    assert light.count("ilight") == 16
