import numpy as np
import pytest

from measure import taps

PERIOD = 4e-9
STEP = PERIOD / 16
VDD = 1.8


def ramp(time, edge, rising, width=40e-12):
    level = np.clip((time - edge) / width + 0.5, 0, 1)
    return VDD * (level if rising else 1 - level)


def bench_table(tap_times, trigger=2e-9, launch=2.3e-9):
    time = np.arange(0, 14e-9, 5e-12)
    table = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    clock = np.zeros_like(time)
    for edge in np.arange(0.5e-9, 14e-9, PERIOD):
        clock += ramp(time, edge, True) - ramp(time, edge + PERIOD / 2, True)
    table["v(ref_clk)"] = clock
    table["v(trig)"] = ramp(time, trigger, True)
    table["v(go)"] = ramp(time, launch, True)
    for name, edge in zip(taps.tap_columns(), tap_times):
        table[name] = ramp(time, edge, False)
    return table


def ideal(offset=2.3e-9 + 3 * STEP):
    return offset + STEP * np.arange(1, 21)


def test_ideal_taps():
    values = taps.figures(bench_table(ideal()))
    assert values["dnl_pct"] < 1
    assert values["inl_taps"] < 0.01
    assert values["offset_taps"] == pytest.approx(3, abs=0.02)
    assert values["launch_ps"] == pytest.approx(300, abs=1)
    assert values["tap1_ps"] == pytest.approx(300 + 4 * 250, abs=1)
    assert values["t0_ns"] == pytest.approx(1.05, abs=0.002)


def test_offset_follows_the_line_not_tap_one():
    # tap 1 late by half a step moves the fitted origin by a fortieth of that, not by half a step
    times = ideal()
    times[0] += 0.5 * STEP
    values = taps.figures(bench_table(times))
    assert values["t0_ns"] == pytest.approx(1.05 + 0.5 * 0.25 / 20, abs=0.003)
    later = taps.figures(bench_table(ideal() + 0.4e-9, trigger=2.4e-9, launch=2.7e-9))
    assert later["t0_ns"] == pytest.approx(1.05, abs=0.002)


def test_one_long_step():
    times = ideal()
    times[10:] += 0.25 * STEP
    values = taps.figures(bench_table(times))
    assert values["dnl_pct"] == pytest.approx(25, abs=1)
    # the step sits mid-line, so the line passes half way and both sides err by an eighth
    assert values["inl_taps"] == pytest.approx(0.125, abs=0.01)


def test_slow_line_bows():
    # 10% slow taps drift 0.95 tap from the middle at the ends
    times = 2.3e-9 + 1.1 * STEP * np.arange(1, 21)
    values = taps.figures(bench_table(times))
    assert values["dnl_pct"] == pytest.approx(10, abs=0.5)
    assert values["inl_taps"] == pytest.approx(0.95, abs=0.02)


def test_worst_step_in_both_orders():
    times = ideal()
    times[5:] += 0.1 * STEP
    times[15:] -= 0.3 * STEP
    assert taps.figures(bench_table(times))["dnl_pct"] == pytest.approx(30, abs=1)
    times = ideal()
    times[5:] -= 0.3 * STEP
    times[15:] += 0.1 * STEP
    assert taps.figures(bench_table(times))["dnl_pct"] == pytest.approx(30, abs=1)


def test_swapped_taps_rejected():
    times = ideal()
    times[[3, 4]] = times[[4, 3]]
    with pytest.raises(taps.MeasureError):
        taps.figures(bench_table(times))


def test_silent_gate_rejected():
    table = bench_table(ideal())
    table["v(stop13)"] = np.full_like(table["time"], VDD)
    with pytest.raises(taps.MeasureError):
        taps.figures(table)


def test_missing_and_garbled(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert taps.main() != 0
    (tmp_path / "taps.dat").write_text("time v(vdd) v(ref_clk)\n0 1.8 0\n")
    assert taps.main() != 0
