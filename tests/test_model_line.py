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
