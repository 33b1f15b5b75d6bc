import numpy as np
import pytest

from measure.capture import (CaptureError, fwhm_ns, main, peak_error_taps, peak_time_ns, profile, read_readings,
                             time_axis)

PERIOD = 4.0
TAP = PERIOD / 16
OFFSET = 0.3
WINDOW = 4


def gaussian(times, peak, width):
    sigma = width / (2 * np.sqrt(2 * np.log(2)))
    return np.exp(-0.5 * ((times - peak) / sigma) ** 2)


def frames(peak=3.0, width=2.0, amplitude=0.4):
    times = time_axis(OFFSET, WINDOW, PERIOD)
    dark = 1.2 + 0.01 * np.arange(16)
    return dark, dark - amplitude * gaussian(times, peak, width)


def test_time_axis():
    times = time_axis(1.0, 2, 4.0)
    assert times[0] == pytest.approx(1.5)
    assert times[15] == pytest.approx(5.25)
    assert np.diff(times) == pytest.approx(np.full(15, 0.25))
    assert time_axis(0.0, 4, 4.0)[0] - time_axis(0.0, 1, 4.0)[0] == pytest.approx(0.375)


@pytest.mark.parametrize("width", [2.0, 3.0])
def test_gaussian_recovered(width):
    dark, light = frames(peak=3.1, width=width)
    times = time_axis(OFFSET, WINDOW, PERIOD)
    signal = profile(dark, light)
    assert signal.max() == pytest.approx(0.4, rel=0.02)
    assert fwhm_ns(times, signal) == pytest.approx(width, rel=0.03)
    assert peak_time_ns(times, signal) == pytest.approx(3.1, abs=0.05)


def test_one_tap_shift():
    times = time_axis(OFFSET, WINDOW, PERIOD)
    early = profile(*frames(peak=2.9))
    late = profile(*frames(peak=2.9 + TAP))
    assert (peak_time_ns(times, late) - peak_time_ns(times, early)) / TAP == pytest.approx(1.0, abs=0.05)

    shifted = np.roll(early, 1)
    assert (peak_time_ns(times, shifted) - peak_time_ns(times, early)) / TAP == pytest.approx(1.0, abs=1e-9)


def test_peak_error_both_sides():
    assert peak_error_taps(3.5, 3.0, PERIOD) == pytest.approx(2.0)
    assert peak_error_taps(3.0, 3.5, PERIOD) == pytest.approx(2.0)
    assert peak_error_taps(3.125, 3.0, 2.0) == pytest.approx(1.0)


def test_largest_bump_chosen_in_both_orders():
    times = time_axis(OFFSET, WINDOW, PERIOD)
    big, small = gaussian(times, 2.0, 1.0), 0.5 * gaussian(times, 4.5, 1.0)
    assert peak_time_ns(times, big + small) == pytest.approx(2.0, abs=0.05)
    big, small = gaussian(times, 4.5, 1.0), 0.5 * gaussian(times, 2.0, 1.0)
    assert peak_time_ns(times, big + small) == pytest.approx(4.5, abs=0.05)


def test_swapped_frames_fail():
    dark, light = frames()
    with pytest.raises(CaptureError):
        fwhm_ns(time_axis(OFFSET, WINDOW, PERIOD), profile(light, dark))


@pytest.mark.parametrize("peak", [0.6, 5.0])
def test_profile_cut_by_row_end_fails(peak):
    times = time_axis(OFFSET, WINDOW, PERIOD)
    with pytest.raises(CaptureError):
        fwhm_ns(times, profile(*frames(peak=peak, width=3.0)))


def test_bad_inputs_fail():
    dark, light = frames()
    with pytest.raises(CaptureError):
        profile(dark[:15], light[:15])
    light[4] = np.nan
    with pytest.raises(CaptureError):
        profile(dark, light)
    with pytest.raises(CaptureError):
        time_axis(0.0, 5, 4.0)


def write_readings(path, dark, light, skip=None, garble=None):
    lines = ["Circuit: row", "tref_ns = 4"]
    for frame, values in (("dark", dark), ("light", light)):
        for pixel, value in enumerate(values):
            name = f"{frame}{pixel}"
            if name == skip:
                continue
            lines.append(f"{name:<20}=  {'failed' if name == garble else f'{value:.6e}'}")
    path.write_text("\n".join(lines) + "\n")


def test_command(tmp_path, monkeypatch, capsys):
    dark, light = frames(peak=3.0)
    write_readings(tmp_path / "run.log", dark, light)
    read_dark, read_light = read_readings(tmp_path / "run.log")
    assert read_dark == pytest.approx(dark, rel=1e-6)
    assert read_light == pytest.approx(light, rel=1e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    options = ["--period-ns", "4", "--window-taps", "4", "--offset-ns", str(OFFSET), "--truth-ns", "3.25"]
    assert main(options) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["fwhm_ns"]) == pytest.approx(2.0, rel=0.03)
    assert float(printed["peak_ns"]) == pytest.approx(3.0, abs=0.05)
    assert float(printed["peak_error_taps"]) == pytest.approx(1.0, abs=0.2)


@pytest.mark.parametrize("fault", ["missing", "garbled", "twice", "no file"])
def test_command_fails_on_bad_readings(tmp_path, fault):
    dark, light = frames()
    path = tmp_path / "run.log"
    if fault == "missing":
        write_readings(path, dark, light, skip="light7")
    elif fault == "garbled":
        write_readings(path, dark, light, garble="dark3")
    elif fault == "twice":
        write_readings(path, dark, light)
        path.write_text(path.read_text() + "dark0 = 1.2\n")
    options = ["--readings", str(path), "--period-ns", "4", "--window-taps", "4", "--offset-ns", "0", "--truth-ns", "3"]
    assert main(options) == 1
