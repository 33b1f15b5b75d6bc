import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import aperture
from measure.table import TableError

CASES = Path(__file__).parent / "cases"
VDD = 1.8
SHOT = 16e-9
FIRST = 2e-9

# probe delays of benches/aperture.sp, gate edges after the trigger, and the 80 ps ramps of the synthetic aperture
OFFSETS = np.round(np.arange(27) * 0.03, 2) * 1e-9
SCANNED = {7: 2.40e-9, 8: 3.79e-9, 9: 4.10e-9}
START = {7: 2.94e-9, 8: 3.19e-9, 9: 3.44e-9}
STOP = {7: 3.93e-9, 8: 4.18e-9, 9: 4.43e-9}
RAMP = 80e-12
STEP_V = 0.05
DARK_V = 0.01


def ramp(time, edge, rising, width=40e-12):
    level = np.clip((time - edge) / width + 0.5, 0, 1)
    return level if rising else 1 - level


def captured(delay, edge, rising):
    level = np.clip((delay - edge) / RAMP + 0.5, 0, 1)
    return STEP_V * (level if rising else 1 - level)


def bench_table(open_ps=-40.0, close_ps=60.0, bright_ps=110.0, offsets=OFFSETS, dark=None, stop7=STOP[7], jitter=None):
    stops = {**STOP, 7: stop7}
    shots = len(offsets)
    time = np.round(np.arange(0, FIRST + shots * SHOT - SHOT / 2, 5e-12), 15)
    table = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(trig)": np.zeros_like(time)}
    for pixel in (7, 8, 9):
        for name in ("light", "start", "stop"):
            table[f"v({name}{pixel})"] = np.zeros_like(time) if name == "light" else np.full_like(time, VDD)
        table[f"in{pixel}"] = np.full_like(time, 0.4)

    aperture_edges = {7: (START[7] + open_ps * 1e-12, True), 8: (STOP[8] + close_ps * 1e-12, False),
                      9: (STOP[9] + bright_ps * 1e-12, False)}
    for shot, offset in enumerate(offsets):
        trigger = FIRST + shot * SHOT
        moved = 0.0 if jitter is None else jitter[shot]
        inside = (time >= trigger - 1e-9) & (time < trigger + SHOT - 1e-9)
        local = time[inside] - trigger
        table["v(trig)"][inside] = VDD * (ramp(local, 0, True) - ramp(local, 2e-9, True))
        for pixel in (7, 8, 9):
            delay = SCANNED[pixel] + offset
            table[f"v(light{pixel})"][inside] = np.clip(1 - np.abs(local - delay) / 30e-12, 0, None) * 0.05
            for name, edge in (("start", START[pixel]), ("stop", stops[pixel])):
                table[f"v({name}{pixel})"][inside] = VDD * (ramp(local, edge + moved, False) + ramp(local, 9e-9, True))
            edge, rising = aperture_edges[pixel]
            level = DARK_V + captured(delay, edge + moved, rising)
            if dark is not None:
                level += dark(pixel, shot)
            table[f"in{pixel}"][inside] = 0.4 - level * ramp(local, 5e-9, True) * ramp(local, 9.5e-9, False)
    return table


def test_trapezoid_edges_within_2ps():
    values = aperture.figures(bench_table())
    assert values["open_offset_ps"] == pytest.approx(-40, abs=2)
    assert values["close_offset_ps"] == pytest.approx(60, abs=2)
    assert values["bright_close_offset_ps"] == pytest.approx(110, abs=2)
    assert values["aperture_open_ns"] == pytest.approx(2.94 - 0.04, abs=0.002)
    assert values["aperture_close_ns"] == pytest.approx(3.93 + 0.06, abs=0.002)
    assert values["aperture_width_ns"] == pytest.approx(0.99 + 0.10, abs=0.002)
    assert values["offset_ps"] == pytest.approx(10, abs=2)
    assert values["bright_offset_ps"] == pytest.approx(35, abs=2)
    assert values["start_fall_ns"] == pytest.approx(2.94, abs=0.001)
    assert values["stop_fall_ns"] == pytest.approx(3.93, abs=0.001)
    assert values["close_step_mv"] == pytest.approx(1e3 * STEP_V, rel=0.01)
    assert values["shots"] == len(OFFSETS)


def test_edges_of_the_typical_run():
    values = aperture.figures(bench_table(open_ps=-199, close_ps=-122, bright_ps=-28))
    assert values["open_offset_ps"] == pytest.approx(-199, abs=2)
    assert values["close_offset_ps"] == pytest.approx(-122, abs=2)
    assert values["bright_close_offset_ps"] == pytest.approx(-28, abs=2)
    assert values["offset_ps"] == pytest.approx(-160.5, abs=2)
    assert values["bright_offset_ps"] == pytest.approx(-113.5, abs=2)


def test_line_moving_from_shot_to_shot():
    # the whole line, and each aperture with its gates, moves by up to 40 ps between shots
    jitter = np.random.default_rng(7).uniform(-20e-12, 20e-12, len(OFFSETS))
    values = aperture.figures(bench_table(open_ps=-160, close_ps=-65, bright_ps=75, jitter=jitter))
    assert values["open_offset_ps"] == pytest.approx(-160, abs=2)
    assert values["close_offset_ps"] == pytest.approx(-65, abs=2)
    assert values["bright_close_offset_ps"] == pytest.approx(75, abs=2)
    assert values["edge_spread_ps"] == pytest.approx(1e12 * np.ptp(jitter), abs=1)


def test_offset_sign_follows_the_aperture():
    early = aperture.figures(bench_table(open_ps=-80, close_ps=-60, bright_ps=-60))
    late = aperture.figures(bench_table(open_ps=60, close_ps=100, bright_ps=100))
    assert early["offset_ps"] == pytest.approx(-70, abs=2)
    assert late["offset_ps"] == pytest.approx(80, abs=2)


def test_gate_level_at_the_half_level_instant():
    # the aperture opens at the start gate's vdd/2 crossing and closes a quarter of a 40 ps gate ramp after the stop gate's
    values = aperture.figures(bench_table(open_ps=0, close_ps=10, bright_ps=0))
    assert values["start_at_open_v"] == pytest.approx(VDD / 2, abs=0.02)
    assert values["stop_at_close_v"] == pytest.approx(VDD / 4, abs=0.02)


def test_edge_of_a_linear_ramp():
    delays = SCANNED[7] + OFFSETS
    for edge in (2.57e-9, 2.796e-9, 3.01e-9):
        assert aperture.edge(delays, captured(delays, edge, True), True)[0] == pytest.approx(edge, abs=2e-12)
        assert aperture.edge(delays, captured(delays, edge, False), False)[0] == pytest.approx(edge, abs=2e-12)


def test_reversed_curve_fails():
    delays = SCANNED[7] + OFFSETS
    with pytest.raises(aperture.MeasureError):
        aperture.edge(delays, captured(delays, 2.80e-9, False), True)
    with pytest.raises(aperture.MeasureError):
        aperture.edge(delays, captured(delays, 2.80e-9, True), False)
    with pytest.raises(aperture.MeasureError):
        aperture.edge(delays[::-1], captured(delays, 2.80e-9, True)[::-1], True)


def test_swapped_edges_fail():
    with pytest.raises(aperture.MeasureError):
        aperture.window(3.99e-9, 2.90e-9, 2.94e-9, 3.93e-9)
    with pytest.raises(aperture.MeasureError):
        aperture.window(2.90e-9, 3.99e-9, 3.93e-9, 2.94e-9)
    # pixel 7's Stop only 60 ps after its Start, so the close offset of pixel 8 lands before the open
    with pytest.raises(aperture.MeasureError, match="closes before it opens"):
        aperture.figures(bench_table(open_ps=-40, close_ps=-122, bright_ps=0, stop7=3.00e-9))


@pytest.mark.parametrize("pixel", [7, 8, 9])
@pytest.mark.parametrize("shot", [0, 1, len(OFFSETS) - 2, len(OFFSETS) - 1])
def test_scan_end_inside_the_edge_fails(pixel, shot):
    # one end sample of one scan moved by a fifth of the step, at the dark and at the plateau end
    table = bench_table(dark=lambda lit, index: 0.2 * STEP_V if (lit, index) == (pixel, shot) else 0.0)
    with pytest.raises(aperture.MeasureError, match="not flat"):
        aperture.figures(table)


def test_pixel_without_light_fails():
    table = bench_table()
    table["v(light8)"][:] = 0
    with pytest.raises(aperture.MeasureError):
        aperture.figures(table)


def test_missing_and_garbled_records_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert aperture.main() == 1
    assert "no such table" in capsys.readouterr().err

    for case in ("aperture_garbled.dat", "aperture_short_row.dat", "aperture_no_in9.dat"):
        shutil.copy(CASES / case, tmp_path / "aperture.dat")
        assert aperture.main() == 1
        with pytest.raises(TableError):
            aperture.read_table(tmp_path / "aperture.dat", aperture.COLUMNS)
