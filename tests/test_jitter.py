import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.jitter import JitterError, density_at, jitter, read_results, read_spectrum

ROOT = Path(__file__).parent.parent

RESULTS = """vctrl 0.8
delay 1e-10 3.5e-10 2e-9 2.2e-9
slope 1e10 -5e9
trip 0.89
op 0.89 0.9
capacitance {current}
"""


def fields(capacitance_f=4e-15):
    current = -capacitance_f * 2 * math.pi * 10e9
    return read_results(RESULTS.format(current=current))


def flat_spectrum(current_density):
    frequency = np.logspace(7, 11, 41)
    return frequency, np.full(frequency.size, current_density * 1e3)


def test_known_jitter():
    frequency, density = flat_spectrum(2e-12)
    figures = jitter(fields(), frequency, density, 1.8)
    voltage = math.sqrt((2e-12) ** 2 * 250e-12 / 2) / 4e-15
    expected = math.sqrt(2) * voltage / 5e9
    assert figures["stage_rise_ps"] == pytest.approx(250, rel=1e-9)
    assert figures["stage_fall_ps"] == pytest.approx(200, rel=1e-9)
    assert figures["stage_c_ff"] == pytest.approx(4, rel=1e-9)
    assert figures["stage_noise_pa"] == pytest.approx(2, rel=1e-9)
    assert figures["stage_jitter_fs"] == pytest.approx(1e15 * expected, rel=1e-9)
    assert figures["line_jitter_ps"] == pytest.approx(4e12 * expected, rel=1e-9)


def test_jitter_scales_with_current_and_capacitance():
    frequency, density = flat_spectrum(2e-12)
    base = jitter(fields(), frequency, density, 1.8)["stage_jitter_fs"]
    frequency, density = flat_spectrum(4e-12)
    assert jitter(fields(), frequency, density, 1.8)["stage_jitter_fs"] == pytest.approx(2 * base, rel=1e-9)
    frequency, density = flat_spectrum(2e-12)
    assert jitter(fields(8e-15), frequency, density, 1.8)["stage_jitter_fs"] == pytest.approx(base / 2, rel=1e-9)


def test_slower_edge_sets_the_jitter():
    frequency, density = flat_spectrum(2e-12)
    slow_fall = jitter(fields(), frequency, density, 1.8)["stage_jitter_fs"]
    swapped = read_results(RESULTS.format(current=-4e-15 * 2 * math.pi * 10e9).replace("slope 1e10 -5e9", "slope 5e9 -1e10"))
    assert jitter(swapped, frequency, density, 1.8)["stage_jitter_fs"] == pytest.approx(slow_fall, rel=1e-9)


def test_density_read_at_stage_frequency():
    frequency = np.logspace(7, 11, 401)
    density = 1e3 * 1e-12 * np.sqrt(1 + 1e8 / frequency)
    wanted = 1 / (2 * math.pi * 250e-12)
    assert density_at(frequency, density, wanted) == pytest.approx(1e-9 * math.sqrt(1 + 1e8 / wanted), rel=1e-3)


def test_wrong_slope_sign_fails():
    frequency, density = flat_spectrum(2e-12)
    wrong = read_results(RESULTS.format(current=-1e-4).replace("slope 1e10 -5e9", "slope -1e10 5e9"))
    with pytest.raises(JitterError):
        jitter(wrong, frequency, density, 1.8)


def test_output_off_the_switching_point_fails():
    frequency, density = flat_spectrum(2e-12)
    off = read_results(RESULTS.format(current=-1e-4).replace("op 0.89 0.9", "op 0.89 1.7"))
    with pytest.raises(JitterError):
        jitter(off, frequency, density, 1.8)


def test_missing_edge_fails():
    frequency, density = flat_spectrum(2e-12)
    missing = read_results(RESULTS.format(current=-1e-4).replace("delay 1e-10", "delay -1"))
    with pytest.raises(JitterError):
        jitter(missing, frequency, density, 1.8)


def test_missing_and_garbled_lines_fail():
    with pytest.raises(JitterError):
        read_results(RESULTS.format(current=-1e-4).replace("trip 0.89\n", ""))
    with pytest.raises(JitterError):
        read_results(RESULTS.format(current=-1e-4).replace("vctrl 0.8", "vctrl 0.8x"))
    with pytest.raises(JitterError):
        read_results(RESULTS.format(current=-1e-4).replace("slope 1e10 -5e9", "slope 1e10"))


def test_spectrum_checks():
    with pytest.raises(JitterError):
        read_spectrum(" frequency onoise_spectrum\n 1e7 1e-9\n")
    with pytest.raises(JitterError):
        read_spectrum(" frequency onoise_spectrum\n 1e8 1e-9\n 1e7 1e-9\n")
    with pytest.raises(JitterError):
        read_spectrum(" frequency onoise_spectrum\n 1e7 1e-9\n 1e8 abc\n")
    frequency, density = read_spectrum(" frequency onoise_spectrum\n 1e7 1e-9\n 1e8 2e-9\n")
    with pytest.raises(JitterError):
        density_at(frequency, density, 1e9)


def test_missing_files_fail(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.jitter"], cwd=ROOT, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "missing" in result.stderr
