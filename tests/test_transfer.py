import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.transfer import TransferError, figures, settling_time, worst_linearity_pct

STEP_NS = 0.05
RESETS_NS = [(0, 5), (20, 25), (70, 75), (95, 100), (860, 1001)]
SHORT_NS = (13, 16)
LONG_NS = (33, 63)
EXPOSED_NS = (83, 87)
HALF_NS = [(108 + 20 * k, 112 + 20 * k) for k in range(32)]
READS_NS = [(750, 850), (870, 970)]
END_NS = 1000
DARK_V = 0.33
DARK_DROP_V = 0.018


def synthetic(short_gain=0.1275, long_gain=0.125, exposed_extra=0.003, half_drop=0.02,
              bends=None, tau=10e-9, second_tau=None, column_step=0.5, swap=False):
    """A transfer table with known steps, as the deck writes it."""
    ns = np.arange(0, END_NS + STEP_NS / 2, STEP_NS)
    table = {"time": ns * 1e-9}

    reset_b = np.full(ns.size, 1.8)
    for first, last in RESETS_NS:
        reset_b[(ns >= first) & (ns < last)] = 0.0
    table["rn_reset_b"] = reset_b

    first_pulse, second_pulse = ((6, 19.5), (33, 36)) if swap else (SHORT_NS, LONG_NS)
    shots = [first_pulse, second_pulse, EXPOSED_NS] + HALF_NS
    acc = np.zeros(ns.size)
    for first, last in shots:
        acc[(ns >= first) & (ns < last)] = 1.2
    table["acc_gate"] = acc

    select = np.zeros(ns.size)
    for first, last in READS_NS:
        select[(ns >= first) & (ns < last)] = 1.8
    table["select"] = select

    gains = {first_pulse: long_gain if swap else short_gain, second_pulse: short_gain if swap else long_gain}
    for pixel in range(16):
        level = DARK_V - 0.015 * pixel
        table[f"in{pixel}"] = np.full(ns.size, level)
        readout = np.full(ns.size, 1.8)
        for index, (first, last) in enumerate(shots):
            if index < 2:
                drop = DARK_DROP_V + gains[(first, last)] * (DARK_V - level)
            elif index == 2:
                drop = DARK_DROP_V + (exposed_extra if pixel == 0 else 0.0)
            else:
                drop = half_drop
                if bends and pixel in bends:
                    drop += bends[pixel] * (index - 3)
            segment_end = min([start for start, _ in RESETS_NS if start > last] + [END_NS + 1])
            readout[(ns >= (first + last) / 2) & (ns < segment_end)] -= drop
        table[f"rn{pixel}"] = readout
        column = np.zeros(ns.size)
        for (first, last), final, constant in zip(READS_NS, (0.2 + 0.01 * pixel, 1.0 + 0.01 * pixel),
                                                  (tau, second_tau or tau)):
            inside = (ns >= first) & (ns < last)
            column[inside] = final - column_step * np.exp(-(ns[inside] - first) * 1e-9 / constant)
        table[f"col{pixel}"] = column
    return table


def test_gain_error_known():
    results = figures(synthetic())
    assert results["gain_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert results["transfer_gain"] == pytest.approx(0.125, rel=1e-3)
    assert results["dark_step_mv"] == pytest.approx(18.0, abs=0.01)


def test_gain_error_either_side():
    lower = figures(synthetic(short_gain=0.1225))["gain_error_pct"]
    assert lower == pytest.approx(2.0, abs=0.01)


def test_swapped_pulses_fail():
    with pytest.raises(TransferError):
        figures(synthetic(swap=True))


def test_overexposure_sign():
    assert figures(synthetic(exposed_extra=0.003))["overexposure_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures(synthetic(exposed_extra=-0.002))["overexposure_mv"] == pytest.approx(-2.0, abs=1e-6)


def test_straight_accumulation():
    results = figures(synthetic())
    assert results["linearity32_pct"] == pytest.approx(0.0, abs=1e-6)
    assert results["rn_swing32_v"] == pytest.approx(32 * 0.02, rel=1e-6)


def test_bent_accumulation_worst_pixel():
    bent = figures(synthetic(bends={3: -1e-4}))["linearity32_pct"]
    shots = np.arange(1, 33)
    levels = 1.8 - np.cumsum(0.02 - 1e-4 * (shots - 1))
    slope, offset = np.polyfit(shots, levels, 1)
    expected = 100 * np.max(np.abs(levels - slope * shots - offset)) / 0.4
    assert bent == pytest.approx(expected, rel=1e-6)
    assert 1.0 < bent < 3.0


def test_worst_pixel_in_both_orders():
    shots = np.arange(1, 33)
    straight = 1.8 - 0.02 * shots
    bowed = straight + 0.004 * np.sin(np.pi * (shots - 1) / 31)
    assert worst_linearity_pct([straight, bowed]) == worst_linearity_pct([bowed, straight])
    assert worst_linearity_pct([straight, bowed]) > 0.5


def expected_settle(tau, step=0.5):
    """Time to enter the 1 mV band around the level read 1 ns before select falls."""
    residual = abs(step) * np.exp(-(READS_NS[0][1] - READS_NS[0][0] - 1) * 1e-9 / tau)
    return tau * np.log(abs(step) / (1e-3 + residual))


def test_settling_known():
    table = synthetic(tau=10e-9, column_step=0.5)
    expected = expected_settle(10e-9)
    assert expected == pytest.approx(10e-9 * np.log(500), abs=0.3e-9)
    settle = settling_time(table["time"], table["select"], table["col4"])
    assert settle == pytest.approx(expected, abs=0.2e-9)
    assert figures(table)["settle_ns"] == pytest.approx(1e9 * expected, abs=0.2)


def test_settling_from_above():
    table = synthetic(tau=5e-9, column_step=-0.8)
    expected = expected_settle(5e-9, -0.8)
    assert settling_time(table["time"], table["select"], table["col2"]) == pytest.approx(expected, abs=0.2e-9)


def test_settling_worst_read_in_both_orders():
    slow_first = synthetic(tau=10e-9, second_tau=5e-9)
    slow_second = synthetic(tau=5e-9, second_tau=10e-9)
    expected = 1e9 * expected_settle(10e-9)
    assert figures(slow_first)["settle_ns"] == pytest.approx(expected, abs=0.2)
    assert figures(slow_second)["settle_ns"] == pytest.approx(expected, abs=0.2)


def test_settling_worst_column_in_both_orders():
    fast = synthetic(tau=5e-9)
    slow = synthetic(tau=10e-9)
    mixed = dict(fast)
    mixed["col0"], mixed["col9"] = slow["col0"], slow["col9"]
    assert figures(mixed)["settle_ns"] == pytest.approx(1e9 * expected_settle(10e-9), abs=0.2)
    mixed = dict(slow)
    mixed["col0"], mixed["col9"] = fast["col0"], fast["col9"]
    assert figures(mixed)["settle_ns"] == pytest.approx(1e9 * expected_settle(10e-9), abs=0.2)


def test_unsettled_column_fails():
    with pytest.raises(TransferError):
        figures(synthetic(second_tau=200e-9))


def test_missing_read_fails():
    table = synthetic()
    table["select"] = np.where(table["time"] > 860e-9, 0.0, table["select"])
    with pytest.raises(TransferError):
        figures(table)


def test_missing_pulse_fails():
    table = synthetic()
    table["acc_gate"] = np.where(table["time"] > 700e-9, 0.0, table["acc_gate"])
    with pytest.raises(TransferError):
        figures(table)


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run_main(folder):
    return subprocess.run([sys.executable, "-m", "measure.transfer"], env={"SIGNOFF_DIR": str(folder), "PATH": ""},
                          capture_output=True, text=True, cwd=Path(__file__).parent.parent)


def test_main_prints_figures(tmp_path):
    write_table(tmp_path / "transfer.txt", synthetic())
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["gain_error_pct"]) == pytest.approx(2.0, abs=0.01)
    assert "linearity32_pct" in printed and "overexposure_mv" in printed


def test_main_missing_file_fails(tmp_path):
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_main_garbled_file_fails(tmp_path):
    write_table(tmp_path / "transfer.txt", synthetic())
    text = (tmp_path / "transfer.txt").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "transfer.txt").write_text("\n".join(text) + "\n")
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_main_missing_column_fails(tmp_path):
    table = synthetic()
    del table["col7"]
    write_table(tmp_path / "transfer.txt", table)
    assert run_main(tmp_path).returncode != 0
