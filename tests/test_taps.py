from pathlib import Path

import numpy as np
import pytest

from measure import taps

PERIOD = 4e-9
STEP = PERIOD / 16
VDD = 1.8
CASES = Path(__file__).parent / "cases"


def ramp(time, edge, rising, width=40e-12):
    level = np.clip((time - edge) / width + 0.5, 0, 1)
    return VDD * (level if rising else 1 - level)


def square(time, first, delay=0.0):
    wave = np.zeros_like(time)
    for edge in np.arange(first, time[-1], PERIOD):
        wave += ramp(time, edge + delay, True) - ramp(time, edge + delay + PERIOD / 2, True)
    return wave


def bench_table(tap_times, trigger=2e-9, launch=2.3e-9, line_error=10e-12):
    """Output from 40 ns before the trigger, with the master line off by line_error."""
    time = np.arange(-40e-9, 14e-9, 5e-12)
    table = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    table["v(ref_clk)"] = square(time, -39.5e-9)
    table[taps.LINE_IN] = square(time, -39.3e-9)
    table[taps.LINE_OUT] = square(time, -39.3e-9, PERIOD + line_error)
    table["v(trig)"] = ramp(time, trigger, True)
    table[taps.GO] = ramp(time, launch, True)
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
    assert values["line_error_ps"] == pytest.approx(10, abs=0.5)


def test_line_error_in_magnitude():
    assert taps.figures(bench_table(ideal(), line_error=-25e-12))["line_error_ps"] == pytest.approx(25, abs=0.5)
    assert taps.figures(bench_table(ideal(), line_error=25e-12))["line_error_ps"] == pytest.approx(25, abs=0.5)
    assert taps.figures(bench_table(ideal(), line_error=0.0))["line_error_ps"] < 0.5


def test_unlocked_line_fails():
    for error in (45e-12, -45e-12):
        with pytest.raises(ValueError):
            taps.figures(bench_table(ideal(), line_error=error))


def test_line_needs_cycles_before_the_launch():
    table = bench_table(ideal())
    early = table["time"] < -10e-9
    table = {name: values[~early] for name, values in table.items()}
    with pytest.raises(ValueError):
        taps.figures(table)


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


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(path, rows, fmt="%.7e", header=" ".join(names), comments="")


def test_run_folder_with_analysis_time(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_table(tmp_path / "taps.dat", bench_table(ideal()))
    (tmp_path / "run.log").write_text((CASES / "rusage_run.log").read_text())
    assert taps.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["analysis_s"]) == 487.312
    assert float(printed["line_error_ps"]) == pytest.approx(10, abs=0.5)


def test_missing_analysis_time_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_table(tmp_path / "taps.dat", bench_table(ideal()))
    assert taps.main() != 0
    (tmp_path / "run.log").write_text((CASES / "rusage_no_time.log").read_text())
    assert taps.main() != 0
    assert capsys.readouterr().out == ""


def test_missing_and_garbled(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert taps.main() != 0
    (tmp_path / "taps.dat").write_text("time v(vdd) v(ref_clk)\n0 1.8 0\n")
    assert taps.main() != 0
