import math

import numpy as np
import pytest

from measure import model_line


def ramp_scan(centre, width, rising, count=18, span=0.8e-9, step=0.043):
    """Captured IN step of a probe against its offset, a linear ramp of the given width about centre."""
    offsets = np.linspace(centre - span / 2, centre + span / 2, count)
    kept = np.clip((offsets - centre) / width + 0.5, 0, 1)
    return offsets, step * (kept if rising else 1 - kept)


def test_symmetric_edge_is_found_at_its_centre():
    offsets, captured = ramp_scan(-0.2e-9, 0.2e-9, rising=True)
    offset, low, step = model_line.edge(offsets, captured, rising=True)
    assert offset == pytest.approx(-0.2e-9, abs=2e-12)
    assert low == pytest.approx(0.0, abs=1e-9)
    assert step == pytest.approx(0.043)


def test_closing_edge_and_opening_edge_do_not_swap():
    offsets, captured = ramp_scan(-0.13e-9, 0.15e-9, rising=False)
    assert model_line.edge(offsets, captured, rising=False)[0] == pytest.approx(-0.13e-9, abs=2e-12)
    with pytest.raises(model_line.LineError):
        model_line.edge(offsets, captured, rising=True)


def test_a_long_early_tail_moves_the_equivalent_edge_early():
    offsets = np.linspace(-0.6e-9, 0.2e-9, 33)
    kept = np.where(offsets < -0.25e-9, 0.3 * np.clip((offsets + 0.55e-9) / 0.3e-9, 0, 1),
                    np.clip(0.3 + (offsets + 0.25e-9) / 0.1e-9 * 0.7, 0, 1))
    offset = model_line.edge(offsets, kept, rising=True)[0]
    # equal charge from steady light: the area left of the hard edge equals the area kept before it
    grid = np.linspace(-0.6e-9, 0.2e-9, 20001)
    expected = -0.6e-9 + np.trapezoid(1 - np.interp(grid, offsets, kept), grid)
    assert offset == pytest.approx(expected, abs=1e-12)
    half = np.interp(0.5, kept, offsets)
    assert offset < half - 20e-12


def test_scan_that_misses_an_end_fails():
    offsets = np.linspace(-0.4e-9, 0.4e-9, 18)
    captured = 0.043 * np.clip((offsets - 0.3e-9) / 0.2e-9 + 0.5, 0, 1)
    with pytest.raises(model_line.LineError):
        model_line.edge(offsets, captured, rising=True)


def test_garbled_scan_fails():
    offsets, captured = ramp_scan(-0.2e-9, 0.2e-9, rising=True)
    captured[9] = 0.0
    captured[8] = 0.043
    captured[10] = 0.0
    with pytest.raises(model_line.LineError):
        model_line.edge(offsets, captured, rising=True)
    captured[3] = float("nan")
    with pytest.raises(model_line.LineError):
        model_line.edge(offsets, captured, rising=True)
    with pytest.raises(model_line.LineError):
        model_line.edge(offsets[:5], captured[:5], rising=True)


def test_halves_of_a_fine_scan_agree():
    offsets, captured = ramp_scan(-0.2e-9, 0.2e-9, rising=True, count=36)
    assert model_line.halves(offsets, captured, rising=True) < 3e-12


def test_settling_gain_of_a_geometric_lock():
    final = 4.027e-9
    delays = final - 1.2e-9 * (1 - 0.15) ** np.arange(40)
    assert model_line.settling_gain(delays, final, 4e-9) == pytest.approx(0.15, abs=1e-9)


def test_settling_gain_needs_a_settling():
    with pytest.raises(model_line.LineError):
        model_line.settling_gain(np.full(40, 4.02e-9), 4.02e-9, 4e-9)


def test_schedule_covers_every_scan_without_overlap():
    probes = model_line.schedule()
    roles = [probe.role for probe in probes]
    assert roles.count("open") == 18 and roles.count("dim") == 15 and roles.count("bright") == 15
    assert roles.count("pedestal") == 15
    assert not [probe for probe in probes if probe.shot == 0]
    text = model_line.sources(probes)
    assert text.count("iprobe") == 16
    # every pedestal comes before its own shot's probe
    for probe in probes:
        if probe.role == "pedestal":
            own = [other for other in probes if other.pixel == probe.pixel and other.shot == probe.shot
                   and other.role == "bright"]
            assert len(own) == 1 and own[0].delay - probe.delay > 2 * model_line.PEDESTAL_FWHM_S


def test_overlapping_probes_fail():
    probes = [model_line.Probe(1, 3, "open", 1e-9, 1.5e-15, 30e-12),
              model_line.Probe(1, 3, "open", 1.03e-9, 1.5e-15, 30e-12)]
    with pytest.raises(model_line.LineError):
        model_line.sources(probes)


def test_schedule_file_round_trip_and_garbled(tmp_path):
    probes = model_line.schedule()
    path = tmp_path / "line_probes.txt"
    model_line.write_schedule(path, probes)
    back = model_line.read_schedule(path)
    assert [(probe.shot, probe.pixel, probe.role) for probe in back] == [(probe.shot, probe.pixel, probe.role) for probe in probes]
    assert all(math.isclose(a.delay, b.delay, rel_tol=1e-6) for a, b in zip(back, probes))
    path.write_text("probe 1 2 open x 1e-15 3e-11\n")
    with pytest.raises(model_line.LineError):
        model_line.read_schedule(path)
    with pytest.raises(model_line.LineError):
        model_line.read_schedule(tmp_path / "none.txt")


def wave(time, highs, low=0.0, high=1.8, ramp=40e-12):
    """A signal high over each (rise, fall) interval, with linear edges."""
    points = [(time[0], low)]
    for rise, fall in sorted(highs):
        points += [(rise - ramp / 2, low), (rise + ramp / 2, high), (fall - ramp / 2, high), (fall + ramp / 2, low)]
    points.append((time[-1], low))
    at, level = zip(*points)
    return np.interp(time, at, level)


def synthetic_line(settle=60, t0=0.70e-9, error=25e-12, gain=0.15, minimum=1.9e-9):
    tref = 4e-9
    first_edge = 5 + settle + 2
    first_trigger = (first_edge + 0.5) * tref + 1e-9
    time = np.arange(0, (first_edge + 18.5) * tref + 0.7e-9, 10e-12)
    probes = model_line.schedule()
    lock = tref + error
    table = {"time": time, "v(vdd)": np.full(time.size, 1.8), "v(xcontrol.vctrl)": np.full(time.size, 0.825)}

    # master line: minimum delay until the enable, then a geometric approach to its lock point
    inputs, outputs, delay = [], [], minimum
    for cycle in range(int(time[-1] / tref) - 1):
        start = (cycle + 0.5) * tref
        inputs.append((start, start + tref / 2))
        outputs.append((start + delay, start + delay + tref / 2))
        if start > 5 * tref:
            delay += gain * (lock - delay)
    table["v(xcontrol.xdll.line_in)"] = wave(time, inputs)
    table["v(xcontrol.xdll.xline.t16)"] = wave(time, outputs)

    inl = 0.02 * np.sin(np.arange(1, 21))
    triggers = [first_trigger + shot * 20e-9 for shot in range(-1, 4)]
    table["v(trig)"] = wave(time, [(trigger, trigger + 2e-9) for trigger in triggers])
    taps = {k: [] for k in range(1, 21)}
    starts = {p: [] for p in range(16)}
    stops = {p: [] for p in range(16)}
    acc, gate, fired = [], [], []
    levels = {p: [(time[0], 0.4)] for p in range(16)}
    pedestal = {(probe.shot, probe.pixel) for probe in probes if probe.role == "pedestal"}
    for shot, trigger in enumerate(triggers[1:]):
        tap_at = {k: trigger + t0 + (k + inl[k - 1]) * lock / 16 for k in range(1, 21)}
        for k, when in tap_at.items():
            taps[k].append((when, trigger + 12e-9))
        rise = trigger - 1e-9 + 2 * tref + 160e-12
        acc.append((rise, rise + tref))
        gate.append((rise + 0.33e-9, rise + tref + 0.27e-9))
        fired.append((tap_at[20] + 0.65e-9, trigger + 13e-9))
        for pixel in range(16):
            start = tap_at[pixel + 1] + 0.35e-9
            stop = tap_at[pixel + 5] + 0.34e-9 - (10e-12 if (shot, pixel) in pedestal else 0)
            starts[pixel].append((start, trigger + 12e-9))
            stops[pixel].append((stop, trigger + 13e-9))
            kept = 0.0
            for probe in probes:
                if probe.shot != shot or probe.pixel != pixel:
                    continue
                if probe.role == "pedestal":
                    kept += 0.225 / model_line.PEDESTAL_C * probe.charge
                elif probe.role == "open":
                    kept += 0.0145 * np.clip((probe.delay - (start - trigger) + 0.24e-9) / 0.2e-9 + 0.5, 0, 1)
                else:
                    centre = -0.14e-9 if probe.role == "dim" else -0.06e-9
                    kept += 0.0145 * (1 - np.clip((probe.delay - (stop - trigger) - centre) / 0.2e-9 + 0.5, 0, 1))
            levels[pixel] += [(start - 20e-12, 0.4), (start + 20e-12, 0.384), (stop + 0.3e-9, 0.384),
                              (stop + 0.35e-9, 0.33 - kept), (rise + tref, 0.33 - kept), (rise + tref + 0.1e-9, 0.4)]
    for k in range(1, 21):
        table[f"v(xcontrol.tap{k})"] = wave(time, taps[k])
    for pixel in range(16):
        table[f"v(start{pixel})"] = 1.8 - wave(time, starts[pixel])
        table[f"v(stop{pixel})"] = 1.8 - wave(time, stops[pixel])
        at, level = zip(*levels[pixel])
        table[f"in{pixel}"] = np.interp(time, at, level)
    table["v(acc)"] = wave(time, acc)
    table["v(acc_g)"] = wave(time, gate, high=1.2)
    table["v(fired)"] = wave(time, fired)
    return table, probes, first_trigger, inl


def test_line_run_figures_of_a_synthetic_record():
    table, probes, first_trigger, inl = synthetic_line()
    found = model_line.figures(table, probes, first_trigger, 4e-9)
    assert found["line_error"] == pytest.approx(25e-12, abs=1e-12)
    assert found["line_delay_min"] == pytest.approx(1.9e-9, abs=1e-12)
    assert found["loop_gain"] == pytest.approx(0.15, abs=0.01)
    assert found["t0"] == pytest.approx(0.70e-9, abs=1e-12)
    assert np.allclose(found["tap_inl"], inl - inl.mean(), atol=0.002)
    assert np.allclose(found["start_delay"], 0.35e-9, atol=1e-12)
    # the pedestal's earlier Stop edges are left out of the Stop delays
    assert np.allclose(found["stop_delay"], 0.34e-9, atol=1e-12)
    assert found["fired_delay"] == pytest.approx(0.65e-9, abs=1e-12)
    assert found["acc_rise_delay"] == pytest.approx(0.33e-9, abs=2e-12)
    assert found["acc_fall_delay"] == pytest.approx(0.27e-9, abs=2e-12)
    assert found["open_offset"] == pytest.approx(-0.24e-9, abs=4e-12)
    assert found["close_offset_dim"] == pytest.approx(-0.14e-9, abs=4e-12)
    # the bright pixels' Stop edges came 10 ps early, which the close offset keeps
    assert found["close_offset_bright"] == pytest.approx(-0.07e-9, abs=4e-12)
    assert found["c_window"] == pytest.approx(8e-15 / 0.225, rel=1e-3)
    assert found["in_open"] == pytest.approx(0.384, abs=1e-4)
    assert found["in_dim"] > found["in_bright"]
    assert np.allclose(found["in_dark"], 0.33, atol=1e-4)


def test_line_run_with_a_missing_shot_fails():
    table, probes, first_trigger, _ = synthetic_line()
    with pytest.raises(model_line.LineError):
        model_line.figures(table, probes, first_trigger + 0.5e-9, 4e-9)
