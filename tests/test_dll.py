import numpy as np
import pytest

from measure import dll
from measure.table import TableError, read_table

PERIOD = 4e-9
VDD = 1.8


def square(time, edges, width, ramp=50e-12):
    level = np.zeros_like(time)
    for edge in edges:
        up = np.clip((time - edge) / ramp + 0.5, 0, 1)
        down = np.clip((time - edge - width) / ramp + 0.5, 0, 1)
        level += VDD * (up - down)
    return level


def bench_table(delays, enable_time=10e-9, duty=0.5):
    cycles = len(delays)
    time = np.arange(0, (cycles + 2) * PERIOD, 5e-12)
    starts = PERIOD * (1 + np.arange(cycles))
    ends = starts + np.asarray(delays)
    return {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(dll_en)": np.where(time > enable_time, VDD, 0.0),
        "v(vctrl)": np.full_like(time, 0.9),
        "v(xdll.line_in)": square(time, starts, PERIOD / 2),
        "v(xdll.xline.t16)": square(time, ends, PERIOD / 2),
        "v(xdll.fb)": square(time, ends + 100e-12, duty * PERIOD),
        "v(xdll.guard)": np.full_like(time, VDD),
        "i(vdd)": -200e-6 * (1 + np.sin(2 * np.pi * time / PERIOD)),
        "v(xdll.upb)": VDD - square(time, ends + 200e-12, 110e-12, ramp=20e-12),
        "v(xdll.dn)": square(time, ends + 205e-12, 100e-12, ramp=20e-12),
        "v(xdll.xpump.up_gate)": VDD - square(time, ends + 300e-12, 140e-12, ramp=20e-12),
        "v(xdll.xpump.down_gate)": square(time, ends + 310e-12, 150e-12, ramp=20e-12),
    }


def settling(start_error, gain, cycles=120):
    error = start_error * (1 - gain) ** np.arange(cycles)
    return PERIOD + error


def test_crossing_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert dll.crossings(time, [0, 0, 2, 2], 0.5) == pytest.approx([1.25])
    assert dll.crossings(time, [2, 2, 0, 0], 0.5, rising=False) == pytest.approx([1.75])


def test_settling_loop():
    values = dll.figures(bench_table(settling(-1.5e-9, 0.1)))
    assert values["loop_gain"] == pytest.approx(0.1, abs=0.01)
    assert values["line_periods"] == pytest.approx(1.0, abs=1e-3)
    assert values["phase_error_ps"] < 5
    # error falls below 40 ps after ln(1500/40)/0.1 = 35 cycles, enable at cycle 2.5
    assert 31 <= values["lock_cycles"] <= 35
    assert values["duty_pct"] == pytest.approx(50, abs=0.5)
    assert values["supply_ua"] == pytest.approx(200, rel=0.01)


def test_late_line_measured():
    delays = settling(+1.0e-9, 0.2)
    delays[-5] = PERIOD + 30e-12
    values = dll.figures(bench_table(delays))
    assert values["phase_error_ps"] == pytest.approx(30, abs=1)
    assert values["loop_gain"] == pytest.approx(0.2, abs=0.02)


def test_largest_tail_error_in_both_orders():
    delays = settling(-1e-9, 0.2)
    delays[-10], delays[-3] = PERIOD - 12e-12, PERIOD + 25e-12
    assert dll.figures(bench_table(delays))["phase_error_ps"] == pytest.approx(25, abs=1)
    delays[-10], delays[-3] = PERIOD - 25e-12, PERIOD + 12e-12
    assert dll.figures(bench_table(delays))["phase_error_ps"] == pytest.approx(25, abs=1)


def test_duty_swap_caught():
    values = dll.figures(bench_table(settling(-1e-9, 0.2), duty=0.3))
    assert values["duty_pct"] == pytest.approx(30, abs=0.5)


def test_two_period_line_not_locked():
    values = dll.figures(bench_table(np.full(80, 2 * PERIOD + 5e-12)))
    assert "lock_cycles" not in values
    assert "loop_gain" not in values
    assert values["line_periods"] == pytest.approx(2.0, abs=0.01)
    assert values["phase_error_ps"] == pytest.approx(4005, abs=5)


def test_unlocked_line_still_measured():
    # 1.5 ns short, closing 1 % a cycle, still 0.68 ns short after 80 cycles
    values = dll.figures(bench_table(settling(-1.5e-9, 0.01, cycles=80)))
    assert "lock_cycles" not in values
    assert "loop_gain" not in values
    assert values["line_periods"] == pytest.approx(1 - 0.69e-9 / PERIOD, abs=0.01)
    assert values["phase_error_ps"] == pytest.approx(1.5e3 * 0.99 ** 48, rel=0.02)


@pytest.mark.parametrize("offset", [-90e-12, 90e-12])
def test_gain_from_settling_to_an_offset(offset):
    # the ratio test around the period gave about 0 for such a loop
    delays = PERIOD + offset - 1.5e-9 * (1 - 0.25) ** np.arange(100)
    values = dll.figures(bench_table(delays))
    assert values["loop_gain"] == pytest.approx(0.25, abs=0.01)
    assert values["phase_error_ps"] == pytest.approx(90, abs=1)
    assert "lock_cycles" not in values


def test_ringing_loop_gain_above_one():
    values = dll.figures(bench_table(settling(-1.5e-9, 1.5)))
    assert values["loop_gain"] == pytest.approx(1.5, abs=0.02)


def test_guard_trips_counted():
    table = bench_table(settling(-1e-9, 0.2))
    table["v(xdll.guard)"] = square(table["time"], [0.0, 100e-9], 50e-9)
    assert dll.figures(table)["guard_trips"] == 2


def write_bench(folder, table, log="Total analysis time (seconds) = 412.5\n"):
    names = ["time"] + dll.COLUMNS
    rows = np.column_stack([table[name] for name in names])[::4]
    with open(folder / "dll.dat", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")
    if log is not None:
        (folder / "run.log").write_text(log)


def test_unlocked_line_printed_without_lock(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, bench_table(settling(-1.5e-9, 0.01, cycles=80)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dll.main([]) == 0
    printed = capsys.readouterr()
    assert "line_periods = " in printed.out
    assert "phase_error_ps = " in printed.out
    assert "lock_cycles" not in printed.out
    assert "no lock figure" in printed.err


def test_reset_pulse_is_the_overlap():
    # up on for 140 ps from 300 ps after the line edge, down for 150 ps from 310 ps: 130 ps together
    values = dll.figures(bench_table(settling(-1e-9, 0.2)))
    assert values["pump_overlap_ps"] == pytest.approx(130, abs=2)
    # detector outputs: up for 110 ps, down for 100 ps from 5 ps later, both inside the up pulse
    assert values["reset_ps"] == pytest.approx(100, abs=2)


def test_reset_pulse_follows_the_later_switch():
    table = bench_table(settling(-1e-9, 0.2))
    time, ends = table["time"], PERIOD * (1 + np.arange(120)) + settling(-1e-9, 0.2)
    table["v(xdll.xpump.down_gate)"] = square(time, ends + 360e-12, 150e-12, ramp=20e-12)
    assert dll.figures(table)["pump_overlap_ps"] == pytest.approx(80, abs=2)


def test_reset_pulse_of_an_inverted_gate():
    # an up gate of the wrong sense meets the down window only over its last 20 ps
    table = bench_table(settling(-1e-9, 0.2))
    table["v(xdll.xpump.up_gate)"] = VDD - table["v(xdll.xpump.up_gate)"]
    assert dll.figures(table)["pump_overlap_ps"] == pytest.approx(20, abs=2)


def test_reset_pulse_without_overlap_fails():
    table = bench_table(settling(-1e-9, 0.2))
    table["v(xdll.xpump.down_gate)"] = np.zeros_like(table["time"])
    with pytest.raises(dll.MeasureError):
        dll.figures(table)


def test_analysis_time_printed(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, bench_table(settling(-1e-9, 0.2)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dll.main([]) == 0
    assert "analysis_s = 412.5\n" in capsys.readouterr().out


@pytest.mark.parametrize("log", [None, "no time here\n", "Total analysis time (seconds) = fast\n"])
def test_analysis_time_missing_fails(tmp_path, monkeypatch, log):
    write_bench(tmp_path, bench_table(settling(-1e-9, 0.2)), log=log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dll.main([]) != 0


def test_missing_and_garbled(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dll.main([]) != 0
    (tmp_path / "dll.dat").write_text("time v(vdd)\n0 1.8\n1e-9 nan-ish\n")
    assert dll.main([]) != 0
    with pytest.raises(TableError):
        read_table(tmp_path / "dll.dat")


def step_table(before, after, slow=12e-9, cycles_before=20, cycles_after=120):
    """Reference at slow, then at PERIOD; each of four segments takes a quarter of the line delay."""
    starts = list(slow * (1 + np.arange(cycles_before)))
    starts += list(starts[-1] + PERIOD * (1 + np.arange(cycles_after)))
    starts = np.array(starts)
    delays = np.concatenate([np.broadcast_to(before, (cycles_before,)), after])
    time = np.arange(0, starts[-1] + 3 * slow, 5e-12)
    table = {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(dll_en)": np.where(time > 5e-9, VDD, 0.0),
        "v(vctrl)": np.full_like(time, 0.8),
        "v(xdll.guard)": np.full_like(time, VDD),
    }
    for index, name in enumerate(dll.SEGMENTS):
        table[name] = square(time, starts + delays * index / 4, PERIOD / 2)
    return table, starts


def test_step_relock_counted_from_step():
    after = PERIOD + 3 * PERIOD * 0.8 ** np.arange(120)
    table, starts = step_table(3 * PERIOD, after)
    values = dll.step_figures(table)
    assert values["periods_before_step"] == pytest.approx(1.0, abs=0.01)
    assert values["line_periods"] == pytest.approx(1.0, abs=0.005)
    # 12 ns above the period closes below 40 ps after ln(300)/ln(1.25) = 25.6 cycles
    assert 25 <= values["lock_cycles"] <= 27
    assert values["loop_gain"] == pytest.approx(0.2, abs=0.01)


def test_step_edge_left_out_of_the_slow_line():
    # the edge at the step is cut short by the guard's restart and has no meaningful delay
    after = PERIOD + 3 * PERIOD * 0.8 ** np.arange(120)
    before = np.full(20, 3 * PERIOD)
    before[-1] = 2.2 * PERIOD
    table, starts = step_table(before, after)
    values = dll.step_figures(table)
    assert values["periods_before_step"] == pytest.approx(1.0, abs=0.01)
    assert values["guard_trips_before_step"] == 0


def test_step_stuck_on_three_periods():
    table, starts = step_table(3 * PERIOD, np.full(120, 3 * PERIOD + 10e-12))
    values = dll.step_figures(table)
    assert "lock_cycles" not in values
    assert values["line_periods"] == pytest.approx(3.0, abs=0.01)


def test_step_without_a_step_fails():
    table, starts = step_table(PERIOD, np.full(120, PERIOD), slow=PERIOD)
    with pytest.raises(dll.MeasureError):
        dll.step_figures(table)


def test_step_arguments(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dll.main(["--step"]) != 0
    assert dll.main(["--stop"]) != 0


def launch_table(delays, period=PERIOD):
    cycles = len(delays)
    time = np.arange(0, (cycles + 3) * period, 5e-12)
    starts = period * (1 + np.arange(cycles))
    return time, square(time, starts, period / 2), square(time, starts + np.asarray(delays), period / 2)


def test_launch_error_of_a_long_line():
    time, line_in, line_out = launch_table([PERIOD + 20e-12] * 30)
    error = dll.launch_error(time, line_in, line_out, VDD / 2, at=25 * PERIOD)
    assert error == pytest.approx(20e-12, abs=0.5e-12)


def test_launch_error_keeps_its_sign():
    time, line_in, line_out = launch_table([PERIOD - 30e-12] * 30)
    error = dll.launch_error(time, line_in, line_out, VDD / 2, at=25 * PERIOD)
    assert error == pytest.approx(-30e-12, abs=0.5e-12)


def test_launch_error_reads_only_the_cycles_before_the_launch():
    # 10 ps for the first 20 cycles, 30 ps after; the launch after output edge 28 sees 8 of the latter
    delays = [PERIOD + 10e-12] * 20 + [PERIOD + 30e-12] * 10
    time, line_in, line_out = launch_table(delays)
    at = 29.5 * PERIOD
    assert dll.launch_error(time, line_in, line_out, VDD / 2, at=at) == pytest.approx(30e-12, abs=0.5e-12)
    # a launch four cycles earlier averages four of each
    at = 25.5 * PERIOD
    assert dll.launch_error(time, line_in, line_out, VDD / 2, at=at) == pytest.approx(20e-12, abs=0.5e-12)


def test_launch_error_fails_off_lock():
    time, line_in, line_out = launch_table([PERIOD + 45e-12] * 30)
    with pytest.raises(dll.MeasureError, match="off at the launch"):
        dll.launch_error(time, line_in, line_out, VDD / 2, at=25 * PERIOD)
    time, line_in, line_out = launch_table([PERIOD - 45e-12] * 30)
    with pytest.raises(dll.MeasureError, match="off at the launch"):
        dll.launch_error(time, line_in, line_out, VDD / 2, at=25 * PERIOD)


def test_launch_error_needs_cycles_before_the_launch():
    time, line_in, line_out = launch_table([PERIOD] * 30)
    with pytest.raises(dll.MeasureError):
        dll.launch_error(time, line_in, line_out, VDD / 2, at=5 * PERIOD)
    with pytest.raises(dll.MeasureError):
        dll.launch_error(time, line_in, np.zeros_like(time), VDD / 2, at=25 * PERIOD)
