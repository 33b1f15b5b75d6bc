import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.noise import NoiseError, capacitance, integrated_v2, read_noise

ROOT = Path(__file__).parent.parent
FREQUENCY = np.logspace(3, 10, 141)


def test_white_density_integrates():
    assert integrated_v2(FREQUENCY, np.full(FREQUENCY.size, 1e-8)) == pytest.approx(1e-16 * (1e10 - 1e3), rel=1e-9)


def test_single_pole_integrates():
    corner = 1e6
    density = 1e-8 / np.sqrt(1 + (np.logspace(0, 12, 2000) / corner) ** 2)
    expected = 1e-16 * corner * math.pi / 2
    assert integrated_v2(np.logspace(0, 12, 2000), density) == pytest.approx(expected, rel=0.01)


def test_ktc_terms_known():
    flat = np.full(FREQUENCY.size, 1e-12)
    results = read_noise(85.0, 100e-15, 12.5e-15, FREQUENCY, 0.8 * flat, flat)
    assert results["follower_gain"] == pytest.approx(0.8, rel=1e-9)
    assert results["ktc_rn_mv"] == pytest.approx(0.1779, abs=2e-4)
    assert results["ktc_in_mv"] == pytest.approx(0.0629, abs=2e-4)


def test_capacitances_not_interchangeable():
    flat = np.full(FREQUENCY.size, 1e-12)
    right = read_noise(85.0, 100e-15, 12.5e-15, FREQUENCY, 0.8 * flat, flat)["read_noise_mv"]
    swapped = read_noise(85.0, 12.5e-15, 100e-15, FREQUENCY, 0.8 * flat, flat)["read_noise_mv"]
    assert swapped > 2 * right


def test_total_adds_in_power():
    density = np.full(FREQUENCY.size, 1e-8)
    results = read_noise(85.0, 100e-15, 12.5e-15, FREQUENCY, density, density / 0.8)
    parts = [results["follower_noise_mv"], results["ktc_rn_mv"], results["ktc_in_mv"]]
    assert results["read_noise_mv"] == pytest.approx(math.sqrt(sum(p * p for p in parts)), rel=1e-9)
    assert results["follower_noise_mv"] == pytest.approx(1.0, rel=1e-4)


def test_hotter_is_noisier():
    flat = np.full(FREQUENCY.size, 1e-12)
    hot = read_noise(85.0, 100e-15, 12.5e-15, FREQUENCY, flat, flat)["ktc_rn_mv"]
    cold = read_noise(-40.0, 100e-15, 12.5e-15, FREQUENCY, flat, flat)["ktc_rn_mv"]
    assert hot / cold == pytest.approx(math.sqrt(358.15 / 233.15), rel=1e-6)


def test_capacitance_from_current():
    table = {"frequency": np.array([1e5]), "current_a": np.array([2 * math.pi * 1e5 * 100e-15])}
    assert capacitance(table, "test") == pytest.approx(100e-15, rel=1e-9)


def test_bad_inputs_fail():
    with pytest.raises(NoiseError):
        capacitance({"frequency": np.array([1e5, 2e5]), "current_a": np.array([1e-8, 2e-8])}, "test")
    with pytest.raises(NoiseError):
        integrated_v2(FREQUENCY[::-1], np.ones(FREQUENCY.size))
    with pytest.raises(NoiseError):
        read_noise(85.0, 0.0, 12.5e-15, FREQUENCY, np.ones(FREQUENCY.size), np.ones(FREQUENCY.size))


def write_case(folder, garble=False):
    (folder / "noise_crn.txt").write_text(" frequency current_a\n 1.0e+05 6.2831853e-08\n")
    (folder / "noise_cin.txt").write_text(" frequency current_a\n 1.0e+05 7.8539816e-09\n")
    lines = [" frequency onoise_spectrum inoise_spectrum"]
    lines += [f" {f:.6e} 8.0e-09 1.0e-08" for f in FREQUENCY]
    if garble:
        lines[50] = " 1.0e+06 8.0e-09"
    (folder / "noise_density.txt").write_text("\n".join(lines) + "\n")


def run_main(folder, temperature="85"):
    env = {"SIGNOFF_DIR": str(folder), "PATH": ""}
    if temperature is not None:
        env["SIGNOFF_TEMP"] = temperature
    return subprocess.run([sys.executable, "-m", "measure.noise"], env=env, capture_output=True, text=True, cwd=ROOT)


def test_main_prints_figure(tmp_path):
    write_case(tmp_path)
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["c_rn_ff"]) == pytest.approx(100.0, rel=1e-6)
    assert float(printed["c_in_ff"]) == pytest.approx(12.5, rel=1e-6)
    assert float(printed["follower_noise_mv"]) == pytest.approx(0.8, rel=1e-4)


def test_main_missing_file_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "noise_cin.txt").unlink()
    result = run_main(tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_main_garbled_file_fails(tmp_path):
    write_case(tmp_path, garble=True)
    result = run_main(tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_main_without_temperature_fails(tmp_path):
    write_case(tmp_path)
    result = run_main(tmp_path, temperature=None)
    assert result.returncode != 0 and result.stdout == ""
