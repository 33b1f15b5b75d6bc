import math

import numpy as np
import pytest

from measure import model_fit

PIXELS = 16


def line_record():
    return {
        "tref": 4e-9, "line_delay_min": 1.9e-9, "loop_gain": 0.12, "line_error": 25e-12, "t0": 0.7e-9,
        "fired_delay": 0.65e-9, "open_offset": -0.23e-9, "close_offset_dim": -0.13e-9,
        "close_offset_bright": -0.05e-9, "in_dim": 0.36, "in_bright": 0.14, "in_open": 0.38,
        "c_window": 35e-15, "acc_rise_delay": 0.33e-9, "acc_fall_delay": 0.26e-9,
        "tap_inl": [0.0] * 20, "start_delay": [0.35e-9] * PIXELS, "stop_delay": [0.34e-9] * PIXELS,
        "in_dark": [0.329] * PIXELS,
    }


def pixel_record(dark=(18e-3, 21e-3), gain=(3.5e12, 3.6e12), feedthrough=(10e-3, 9.6e-3), in_slope=0.1,
                 dark_in=0.329, slope_rn=0.0):
    """Synthetic shots: the step before the acc gate falls is dark + gain * charge less the feedthrough,
    and IN falls by the charge over 35 fF."""
    shots = []
    for width_set in (0, 1):
        for pixel in range(PIXELS):
            rn = 1.8
            for shot in range(16):
                charge = 0.0 if shot in (3, 7, 11, 15) else (pixel + 1) / 16 * 8e-15
                total = dark[width_set] + gain[width_set] * charge + slope_rn * (rn - 1.5)
                shots.append({"set": width_set, "shot": shot, "pixel": pixel, "charge": charge,
                              "step": total - feedthrough[width_set], "feedthrough": feedthrough[width_set],
                              "rn": rn, "in": dark_in - gain[width_set] * charge / in_slope})
                rn -= total
    return {
        "shots": shots, "acc_widths": [2.93e-9, 4.93e-9], "copy_delay": 0.92e-9,
        "rn_reset": [1.81] * PIXELS,
        "follower": [(level, 0.87 * level - 0.54) for level in np.linspace(1.1, 1.5, 32)],
    }


def test_fit_gives_the_synthetic_transfer():
    params = model_fit.fit(line_record(), pixel_record())
    feedthrough = (10e-3 + 9.6e-3) / 2
    assert params["feedthrough_v_5"] == pytest.approx(feedthrough)
    # each width keeps its own total, dark step plus feedthrough
    assert params["dark_short_v_5"] + feedthrough == pytest.approx(18e-3)
    assert params["dark_long_v_5"] + feedthrough == pytest.approx(21e-3)
    assert params["gain_short_0"] == pytest.approx(3.5e12)
    assert params["gain_long_15"] == pytest.approx(3.6e12)
    assert params["acc_short_s"] < params["acc_long_s"]
    assert params["acc_gate_delay_s"] == pytest.approx(0.92e-9 - 0.34e-9)
    assert params["follower_gain"] == pytest.approx(0.87)
    assert params["follower_offset_v"] == pytest.approx(-0.54)
    assert params["tap_inl_20"] == 0.0 and "tap_inl_21" not in params


def test_dark_step_follows_the_line_runs_dark_level():
    line = line_record()
    line["in_dark"] = [0.319] * PIXELS
    params = model_fit.fit(line, pixel_record(in_slope=0.1))
    feedthrough = (10e-3 + 9.6e-3) / 2
    # IN 10 mV lower on the real gates at 0.1 V of step per volt of IN: 1 mV more step
    assert params["dark_short_v_3"] + feedthrough == pytest.approx(19e-3)


def test_rn_slope_is_found_and_zero_without_one():
    assert model_fit.rn_slope(pixel_record(slope_rn=2e-3)["shots"]) == pytest.approx(2e-3, rel=0.05)
    assert abs(model_fit.rn_slope(pixel_record()["shots"])) < 1e-9


def test_transfer_needs_dark_and_lit_shots():
    rows = [row for row in pixel_record()["shots"] if row["set"] == 0 and row["pixel"] == 2]
    for row in rows:
        row["charge"] = 1e-15
    with pytest.raises(model_fit.FitError):
        model_fit.transfer(rows)


def test_missing_shot_fails():
    pixel = pixel_record()
    pixel["shots"] = pixel["shots"][:-1]
    with pytest.raises(model_fit.FitError):
        model_fit.fit(line_record(), pixel)


def test_bright_run_above_the_dim_one_fails():
    line = line_record()
    line["in_bright"] = 0.37
    with pytest.raises(model_fit.FitError):
        model_fit.fit(line, pixel_record())


def test_follower_needs_a_range_of_rn():
    with pytest.raises(model_fit.FitError):
        model_fit.follower([(1.2, 0.5), (1.21, 0.51), (1.22, 0.52)])


def test_parameter_file_round_trip(tmp_path):
    params = model_fit.fit(line_record(), pixel_record())
    path = tmp_path / "params.txt"
    model_fit.write_params(path, params, "tt")
    assert path.read_text().startswith("#")
    back = model_fit.read_params(path)
    assert set(back) == set(params)
    assert back["c_window_f"] == pytest.approx(35e-15)


def test_garbled_or_missing_parameter_file_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("t0_s 7e-10\nloop_gain\n")
    with pytest.raises(model_fit.FitError):
        model_fit.read_params(path)
    path.write_text("t0_s seven\n")
    with pytest.raises(model_fit.FitError):
        model_fit.read_params(path)
    with pytest.raises(model_fit.FitError):
        model_fit.read_params(tmp_path / "none.txt")


def test_acc_width_waits_for_the_later_of_acc_and_the_last_stop():
    params = {"acc_rise_delay_s": 0.3e-9, "acc_fall_delay_s": 0.2e-9, "acc_gate_delay_s": 0.5e-9}
    # acc first: the gate opens on the last stop
    assert model_fit.acc_width(params, 10e-9, 8e-9, 12e-9) == pytest.approx(12.2e-9 - 10.5e-9)
    # last stop first: the gate opens on acc
    assert model_fit.acc_width(params, 6e-9, 8e-9, 12e-9) == pytest.approx(12.2e-9 - 8.3e-9)


DARK = {"peak": 0.0, "fwhm": 2e-9, "delay": 3e-9}


def test_dark_frame_falls_by_the_interpolated_step():
    params = model_fit.fit(line_record(), pixel_record())
    levels = model_fit.frame(params, 68, light=DARK)
    width = 4e-9 + params["acc_fall_delay_s"] - params["acc_rise_delay_s"]
    share = math.log(width / params["acc_short_s"]) / math.log(params["acc_long_s"] / params["acc_short_s"])
    step = 18e-3 + share * 3e-3
    assert levels[7, 0] == pytest.approx(1.81)
    assert levels[7, 0] - levels[7, 16] == pytest.approx(16 * step, rel=1e-9)


def test_light_adds_the_charge_of_the_aperture():
    params = model_fit.fit(line_record(), pixel_record())
    trigger = (5 + 68 + 2 + 0.5) * 4e-9 + 1e-9
    tap = (4e-9 + 25e-12) / 16
    opening, closing, charge = model_fit.aperture(params, 5, trigger)
    assert opening == pytest.approx(trigger + 0.7e-9 + 6 * tap + 0.35e-9 - 0.23e-9, abs=1e-15)
    stop = trigger + 0.7e-9 + 10 * tap + 0.34e-9
    assert stop - 0.13e-9 < closing < stop - 0.05e-9
    sigma = 2e-9 / 2.3548
    centre = trigger + 3e-9
    expected = 6.7e-6 * sigma * math.sqrt(math.pi / 2) * (
        math.erf((closing - centre) / (sigma * math.sqrt(2))) - math.erf((opening - centre) / (sigma * math.sqrt(2))))
    assert charge == pytest.approx(expected, rel=1e-6)
    dark = model_fit.frame(params, 68, light=DARK)
    lit = model_fit.frame(params, 68)
    extra = (dark[5, 16] - lit[5, 16]) / 16
    width = 4e-9 + params["acc_fall_delay_s"] - params["acc_rise_delay_s"]
    share = math.log(width / params["acc_short_s"]) / math.log(params["acc_long_s"] / params["acc_short_s"])
    assert extra == pytest.approx((3.5e12 + share * 0.1e12) * charge, rel=1e-6)


def test_the_pixel_under_the_pulse_peak_collects_the_most():
    params = model_fit.fit(line_record(), pixel_record())
    tap = (4e-9 + 25e-12) / 16
    # light peaking at the middle of pixel 9's window
    light = dict(model_fit.LIGHT, delay=0.7e-9 + 12 * tap + (0.35e-9 - 0.23e-9 + 0.34e-9 - 0.09e-9) / 2)
    charges = [model_fit.aperture(params, pixel, 1e-6, light=light)[2] for pixel in range(PIXELS)]
    assert int(np.argmax(charges)) == 9
    assert charges[8] == pytest.approx(charges[10], rel=0.05)
    assert charges[9] > 1.02 * charges[8]


def test_row_gain_finds_a_bend_in_the_transfer():
    pixel = pixel_record()
    for row in pixel["shots"]:
        if row["set"] == 0:
            row["step"] -= 1e25 * row["charge"] ** 2
    linear, quadratic = model_fit.row_gain(pixel["shots"], 0, 0.0, pixel["rn_reset"])
    assert linear == pytest.approx(3.5e12, rel=1e-6)
    assert quadratic == pytest.approx(-1e25, rel=1e-6)
    params = model_fit.fit(line_record(), pixel)
    assert params["gain_short_9"] == pytest.approx(3.5e12, rel=1e-6)
    assert params["gain2_short"] == pytest.approx(-1e25, rel=1e-6)
    assert params["gain2_long"] == pytest.approx(0.0, abs=1e20)
    # the frame's equations bend the gain with each pixel's own charge
    trigger = model_fit.shot_times(params, 68, 0)[0]
    charge = model_fit.aperture(params, 9, trigger)[2]
    short = model_fit.transfer_at(params, 9, params["acc_short_s"], charge=charge)[1]
    assert short == pytest.approx(3.5e12 - 1e25 * charge, rel=1e-6)


def test_steps_are_taken_back_to_the_reset_level_and_shrink_with_rn():
    params = model_fit.fit(line_record(), pixel_record(slope_rn=2e-3))
    assert params["rn_slope"] == pytest.approx(2e-3, rel=0.05)
    feedthrough = (10e-3 + 9.6e-3) / 2
    # the synthetic steps grow 2 mV per volt of RN above 1.5 V, and the reset level is 1.81 V
    assert params["dark_short_v_12"] + feedthrough == pytest.approx(18e-3 + 2e-3 * 0.31, abs=2e-5)
    levels = model_fit.frame(params, 68, light=DARK)
    steps = levels[12, :-1] - levels[12, 1:]
    assert steps[0] - steps[5] == pytest.approx(params["rn_slope"] * (levels[12, 0] - levels[12, 5]), rel=1e-6)
