from pathlib import Path

import numpy as np
import pytest

from measure import trigger
from measure.table import TableError, read_table

PERIOD = 4e-9
VDD = 1.8
STEP = PERIOD / 16
SHOTS = (10e-9, 30e-9, 50e-9)
PIXELS = trigger.PIXELS
CASES = Path(__file__).parent / "cases"


def ramp(time, edge, rising, width=40e-12):
    level = np.clip((time - edge) / width + 0.5, 0, 1)
    return level if rising else 1 - level


def pulse(time, rise, fall, high=VDD):
    return high * (ramp(time, rise, True) - ramp(time, fall, True))


def square(time, first, delay=0.0):
    wave = np.zeros_like(time)
    for edge in np.arange(first, time[-1], PERIOD):
        wave += pulse(time, edge + delay, edge + delay + PERIOD / 2)
    return wave


def frame(launches=(1.5e-9, None, 4e-9), steps=None, acc_delay=None, droop=None, hold=None,
          early_reset=None, end=68e-9, line_error=10e-12):
    """A frame requested at 0 whose figures are known: taps 250 ps apart from each launch."""
    steps = steps or {}
    acc_delay = acc_delay or {}
    droop = droop or {}
    hold = hold or {}
    early_reset = early_reset or {}
    time = np.arange(-40e-9, end, 5e-12)
    table = {"time": time, "v(vdd)": np.full_like(time, VDD), trigger.VCTRL: np.full_like(time, 1.0)}
    table["v(ref_clk)"] = square(time, -39.5e-9)
    table[trigger.LINE_IN] = square(time, -39.3e-9)
    table[trigger.LINE_OUT] = square(time, -39.3e-9, PERIOD + line_error)
    table["v(frame)"] = VDD * ramp(time, 0.0, True)
    for name in ["v(trig)", "v(arm)", trigger.GO, "v(acc)", "v(acc_g)", "v(fired)", "v(missed)"]:
        table[name] = np.zeros_like(time)
    for tap in range(17, 21):
        table[trigger.tap_column(tap)] = np.zeros_like(time)
    for pixel in PIXELS:
        table[f"v(start{pixel})"] = np.full_like(time, VDD)
        table[f"v(stop{pixel})"] = np.full_like(time, VDD)
        table[f"in{pixel}"] = np.full_like(time, 0.4)
        table[f"rn{pixel}"] = np.full_like(time, 1.6)

    for k, (shot, launch) in enumerate(zip(SHOTS, launches)):
        table["v(arm)"] += pulse(time, shot, shot + 3 * PERIOD)
        table["v(acc)"] += pulse(time, shot + 2 * PERIOD, shot + 3 * PERIOD)
        if launch is None:
            continue
        go = shot + launch
        back = shot + 3 * PERIOD + 0.2e-9
        table["v(trig)"] += pulse(time, go - 0.3e-9, go + 2e-9)
        table[trigger.GO] += pulse(time, go, back)
        for tap in range(17, 21):
            table[trigger.tap_column(tap)] += pulse(time, go + tap * STEP, back + tap * STEP)
        table["v(fired)"] += pulse(time, go + 20 * STEP + 0.1e-9, back + 20 * STEP)
        gated = max(2 * PERIOD + 0.1e-9, launch + 20 * STEP + 0.2e-9)
        acc_open = shot + (2 * PERIOD + acc_delay[k] if k in acc_delay else gated)
        table["v(acc_g)"] += pulse(time, acc_open, shot + 3 * PERIOD, high=1.2)
        for index, pixel in enumerate(PIXELS):
            opened = go + (pixel + 1) * STEP
            closed = go + (pixel + 5) * STEP + 0.05e-9
            reset = closed + 0.1e-9 - early_reset.get((k, pixel), 0.0)
            table[f"v(start{pixel})"] -= pulse(time, opened, reset)
            dip = droop.get((k, pixel), 0.0)
            if dip:
                table[f"v(stop{pixel})"] -= pulse(time, opened + 0.1e-9, closed - 0.2e-9, high=dip)
            table[f"v(stop{pixel})"] -= pulse(time, closed, back + (pixel + 5) * STEP)
            change = hold.get((k, pixel), 0.0)
            if change:
                table[f"in{pixel}"] += pulse(time, reset + 0.1e-9, shot + 2.5 * PERIOD, high=change)
            table[f"rn{pixel}"] -= steps.get((k, pixel), 0.02) * ramp(time, acc_open + 0.3e-9, True,
                                                                      width=0.5e-9)
    table["v(missed)"] = VDD * ramp(time, SHOTS[1] + 3 * PERIOD, True)
    return table


def test_known_frame():
    values = trigger.figures(frame(steps={(2, 13): 0.021}, droop={(0, 14): 0.1},
                                   hold={(0, 12): 0.003}))
    assert values["tref_ns"] == pytest.approx(4, abs=0.01)
    assert values["normal_launches"] == 1
    assert values["early_launches"] == 0
    assert values["late_launches"] == 1
    assert values["early_fired"] == 0
    assert values["missed"] == 1
    assert values["normal_step_mv"] == pytest.approx(20, abs=0.05)
    assert values["late_step_mv"] == pytest.approx(21, abs=0.05)
    assert values["early_step_mv"] == pytest.approx(0, abs=0.01)
    assert values["late_transfer_error_mv"] == pytest.approx(1, abs=0.05)
    assert values["late_transfer_error_pct"] == pytest.approx(5, abs=0.1)
    assert values["acc_stop_overlap_ps"] == pytest.approx(0, abs=1)
    assert values["in_hold_mv"] == pytest.approx(3, abs=0.05)
    assert values["stop_droop_mv"] == pytest.approx(100, abs=1)
    assert values["vctrl_v"] == pytest.approx(1.0)
    assert values["line_error_ps"] == pytest.approx(10, abs=0.5)


def test_line_error_in_magnitude():
    assert trigger.figures(frame(line_error=-30e-12))["line_error_ps"] == pytest.approx(30, abs=0.5)
    assert trigger.figures(frame(line_error=30e-12))["line_error_ps"] == pytest.approx(30, abs=0.5)


def test_unlocked_line_fails():
    for error in (42e-12, -42e-12):
        with pytest.raises(ValueError):
            trigger.figures(frame(line_error=error))


def test_frame_request_counted_once():
    table = frame()
    table["v(frame)"] = np.zeros_like(table["time"])
    with pytest.raises(trigger.MeasureError):
        trigger.figures(table)
    table["v(frame)"] = pulse(table["time"], -30e-9, -20e-9) + VDD * ramp(table["time"], 0.0, True)
    with pytest.raises(trigger.MeasureError):
        trigger.figures(table)


def test_transfer_error_worst_in_both_orders():
    first = trigger.figures(frame(steps={(2, 12): 0.026, (2, 15): 0.022}))
    last = trigger.figures(frame(steps={(2, 12): 0.022, (2, 15): 0.026}))
    assert first["late_transfer_error_mv"] == pytest.approx(6, abs=0.05)
    assert last["late_transfer_error_mv"] == pytest.approx(6, abs=0.05)
    assert first["late_transfer_error_pct"] == pytest.approx(30, abs=0.2)
    assert last["late_transfer_error_pct"] == pytest.approx(30, abs=0.2)


def test_percent_against_each_pixel_own_step():
    # 2 mV off a 10 mV step weighs more than 3 mV off a 20 mV step
    values = trigger.figures(frame(steps={(0, 12): 0.010, (2, 12): 0.012, (2, 15): 0.023}))
    assert values["late_transfer_error_mv"] == pytest.approx(3, abs=0.05)
    assert values["late_transfer_error_pct"] == pytest.approx(20, abs=0.2)


def test_dark_normal_shot_fails():
    with pytest.raises(trigger.MeasureError):
        trigger.figures(frame(steps={(0, 13): 0.0}))


def test_smaller_late_step_counts():
    values = trigger.figures(frame(steps={(2, 14): 0.015}))
    assert values["late_transfer_error_mv"] == pytest.approx(5, abs=0.05)
    assert values["late_step_mv"] == pytest.approx(20, abs=0.05)


def test_acc_over_a_high_stop():
    # the late launch at 4 ns puts stop15 through vdd/2 at 9.05 ns and acc opens 150 ps before it
    # acc crosses 0.4 V 7 ps before its mid-point and stop crosses vdd/4 10 ps after its own, hence 167 ps
    late = 4e-9 + 20 * STEP + 0.05e-9 - 2 * PERIOD - 0.15e-9
    values = trigger.figures(frame(acc_delay={2: late}))
    assert values["acc_stop_overlap_ps"] == pytest.approx(167, abs=2)


def test_overlap_worst_shot_in_both_orders():
    late = 4e-9 + 20 * STEP + 0.05e-9 - 2 * PERIOD
    normal = frame(launches=(4e-9, None, 4e-9), acc_delay={0: late - 0.2e-9, 2: late - 0.1e-9})
    swapped = frame(launches=(4e-9, None, 4e-9), acc_delay={0: late - 0.1e-9, 2: late - 0.2e-9})
    assert trigger.figures(normal)["acc_stop_overlap_ps"] == pytest.approx(217, abs=2)
    assert trigger.figures(swapped)["acc_stop_overlap_ps"] == pytest.approx(217, abs=2)


def test_early_launch_counted():
    values = trigger.figures(frame(launches=(1.5e-9, 0.5e-9, 4e-9)))
    assert values["early_launches"] == 1
    assert values["early_fired"] == 1


def test_droop_worst_pixel_in_both_orders():
    first = trigger.figures(frame(droop={(0, 12): 0.3, (0, 15): 0.1}))
    last = trigger.figures(frame(droop={(0, 12): 0.1, (0, 15): 0.3}))
    assert first["stop_droop_mv"] == pytest.approx(300, abs=1)
    assert last["stop_droop_mv"] == pytest.approx(300, abs=1)


def test_falling_in_is_no_reset_leak():
    values = trigger.figures(frame(hold={(0, 15): -0.005}))
    assert values["in_hold_mv"] == pytest.approx(0, abs=0.01)


def test_hold_worst_pixel_in_both_orders():
    first = trigger.figures(frame(hold={(0, 12): 0.004, (0, 15): 0.002}))
    last = trigger.figures(frame(hold={(0, 12): 0.002, (0, 15): 0.004}))
    assert first["in_hold_mv"] == pytest.approx(4, abs=0.05)
    assert last["in_hold_mv"] == pytest.approx(4, abs=0.05)


def test_reset_over_a_high_stop():
    values = trigger.figures(frame())
    assert values["reset_stop_v"] == pytest.approx(0, abs=0.01)
    # start returns 0.3 ns early, 0.25 ns before stop 14 begins to fall
    values = trigger.figures(frame(early_reset={(0, 14): 0.3e-9}))
    assert values["reset_stop_v"] == pytest.approx(VDD, abs=0.01)


def test_two_shots_fail():
    table = frame()
    table["v(arm)"] = np.minimum(table["v(arm)"], VDD * (table["time"] < 45e-9))
    with pytest.raises(trigger.MeasureError):
        trigger.figures(table)


def test_short_run_fails():
    with pytest.raises(trigger.MeasureError):
        trigger.figures(frame(end=63e-9))


def test_normal_shot_without_launch_fails():
    with pytest.raises(trigger.MeasureError):
        trigger.figures(frame(launches=(None, None, 4e-9)))


def write(table, path, drop=None):
    names = [name for name in trigger.columns() if name != drop]
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9g}" for x in row) for row in rows[::4]))


def test_missing_column_fails(tmp_path):
    write(frame(), tmp_path / "trigger.dat", drop="v(stop15)")
    with pytest.raises(TableError):
        read_table(tmp_path / "trigger.dat", trigger.columns())


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "trigger.dat").write_text("time v(vdd)\n0 1.8\n1e-9 nonsense\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trigger.main() == 1
    assert "trigger:" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trigger.main() == 1


def test_file_round_trip(tmp_path, monkeypatch, capsys):
    write(frame(), tmp_path / "trigger.dat")
    (tmp_path / "run.log").write_text((CASES / "rusage_run.log").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trigger.main() == 0
    printed = capsys.readouterr().out.splitlines()
    assert "missed = 1" in printed
    assert "analysis_s = 487.312" in printed


def test_missing_analysis_time_fails(tmp_path, monkeypatch, capsys):
    write(frame(), tmp_path / "trigger.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trigger.main() == 1
    (tmp_path / "run.log").write_text((CASES / "rusage_no_time.log").read_text())
    assert trigger.main() == 1
    assert capsys.readouterr().out == ""
