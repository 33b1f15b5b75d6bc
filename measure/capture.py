"""Captured pulse profile of the pixel row: FWHM, peak time and peak error."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

PIXELS = 16
TAPS_PER_PERIOD = 16


class CaptureError(ValueError):
    pass


def _pixels(values, what):
    values = np.asarray(values, dtype=float)
    if values.shape != (PIXELS,):
        raise CaptureError(f"{what} needs {PIXELS} pixel values, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise CaptureError(f"{what} holds a value that is not finite")
    return values


def time_axis(offset_ns, window_taps, period_ns):
    """Centre of each pixel's window after the trigger, in ns."""
    if not period_ns > 0:
        raise CaptureError("the reference period must be positive")
    if window_taps not in (1, 2, 3, 4):
        raise CaptureError(f"the window is 1 to 4 taps, not {window_taps}")
    tap = period_ns / TAPS_PER_PERIOD
    return offset_ns + (np.arange(PIXELS) + 1 + window_taps / 2) * tap


def profile(dark, light):
    """Dark-subtracted signal of each pixel. V_RN and the columns fall with light, so signal is dark less light."""
    return _pixels(dark, "the dark frame") - _pixels(light, "the light frame")


def _peak_index(signal):
    peak = int(np.argmax(signal))
    if not signal[peak] > 0:
        raise CaptureError("the profile has no positive peak (dark and light swapped, or no light)")
    return peak


def fwhm_ns(times, signal):
    """Full width at half maximum, from half-maximum crossings interpolated between pixels."""
    times = _pixels(times, "the time axis")
    signal = _pixels(signal, "the profile")
    peak = _peak_index(signal)
    half = signal[peak] / 2

    below = np.flatnonzero(signal[:peak] < half)
    if below.size == 0:
        raise CaptureError("the profile does not fall below half maximum before its peak")
    left = below[-1]
    rising = times[left] + (half - signal[left]) * (times[left + 1] - times[left]) / (signal[left + 1] - signal[left])

    below = np.flatnonzero(signal[peak + 1:] < half)
    if below.size == 0:
        raise CaptureError("the profile does not fall below half maximum after its peak")
    right = peak + 1 + below[0]
    falling = times[right - 1] + (half - signal[right - 1]) * (times[right] - times[right - 1]) / (signal[right] - signal[right - 1])

    return float(falling - rising)


def peak_time_ns(times, signal):
    """Vertex of the parabola through the largest pixel and its two neighbours."""
    times = _pixels(times, "the time axis")
    signal = _pixels(signal, "the profile")
    peak = _peak_index(signal)
    if peak in (0, PIXELS - 1):
        raise CaptureError(f"the largest pixel is pixel {peak}, at the end of the row")
    curve, slope, _ = np.polyfit(times[peak - 1:peak + 2], signal[peak - 1:peak + 2], 2)
    if not curve < 0:
        raise CaptureError("the three pixels around the peak do not bend downwards")
    return float(-slope / (2 * curve))


def peak_error_taps(peak_ns, truth_ns, period_ns):
    if not period_ns > 0:
        raise CaptureError("the reference period must be positive")
    return abs(peak_ns - truth_ns) / (period_ns / TAPS_PER_PERIOD)


def read_readings(path):
    """The pixel values printed as 'dark0 = ...' to 'light15 = ...' lines, in volts."""
    path = Path(path)
    if not path.is_file():
        raise CaptureError(f"{path}: no such file")
    names = {f"{frame}{pixel}" for frame in ("dark", "light") for pixel in range(PIXELS)}
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if not match or match[1].lower() not in names:
            continue
        name = match[1].lower()
        if name in found:
            raise CaptureError(f"{path}:{number}: {name} is given twice")
        try:
            found[name] = float(match[2])
        except ValueError:
            raise CaptureError(f"{path}:{number}: {name} is not a number: {match[2]}") from None
        if not math.isfinite(found[name]):
            raise CaptureError(f"{path}:{number}: {name} is not finite")
    if missing := sorted(names - found.keys()):
        raise CaptureError(f"{path}: no value for {', '.join(missing)}")
    dark = [found[f"dark{pixel}"] for pixel in range(PIXELS)]
    light = [found[f"light{pixel}"] for pixel in range(PIXELS)]
    return np.array(dark), np.array(light)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.capture", description=__doc__)
    parser.add_argument("--readings", help="file with dark0..dark15 and light0..light15 lines (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--period-ns", type=float, required=True, help="reference period")
    parser.add_argument("--window-taps", type=int, required=True, help="window length w in taps")
    parser.add_argument("--offset-ns", type=float, required=True, help="fixed launch offset t0 after the trigger")
    parser.add_argument("--truth-ns", type=float, required=True, help="pulse peak after the trigger")
    args = parser.parse_args(argv)

    try:
        if args.readings:
            readings = Path(args.readings)
        elif os.environ.get("SIGNOFF_DIR"):
            readings = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        else:
            raise CaptureError("give --readings or set SIGNOFF_DIR")
        dark, light = read_readings(readings)
        times = time_axis(args.offset_ns, args.window_taps, args.period_ns)
        signal = profile(dark, light)
        width = fwhm_ns(times, signal)
        peak = peak_time_ns(times, signal)
        error = peak_error_taps(peak, args.truth_ns, args.period_ns)
    except CaptureError as problem:
        print(f"capture: {problem}", file=sys.stderr)
        return 1

    print(f"fwhm_ns = {width:.6g}")
    print(f"peak_ns = {peak:.6g}")
    print(f"peak_error_taps = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
