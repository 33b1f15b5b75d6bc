import numpy as np
import pytest

from measure.linefit import fit_line, line_error
from measure.table import TableError, read_table


def test_line_recovered():
    shots = np.arange(1, 17)
    slope, offset = fit_line(shots, 1.8 - 0.025 * shots)
    assert slope == pytest.approx(-0.025, rel=1e-9)
    assert offset == pytest.approx(1.8, rel=1e-9)


def test_bow_measured():
    shots = np.arange(1, 17, dtype=float)
    bow = 0.004 * np.sin(np.pi * (shots - 1) / 15)
    error = line_error(shots, 1.8 - 0.025 * shots + bow, 0.4)
    assert 0.45 < error < 0.75


def test_bow_sign_ignored():
    shots = np.arange(1, 17, dtype=float)
    bow = 0.004 * np.sin(np.pi * (shots - 1) / 15)
    up = line_error(shots, 1.8 - 0.025 * shots + bow, 0.4)
    down = line_error(shots, 1.8 - 0.025 * shots - bow, 0.4)
    assert up == pytest.approx(down, rel=1e-9)


def test_bad_inputs():
    with pytest.raises(ValueError):
        fit_line([1, 2], [1, 2])
    with pytest.raises(ValueError):
        line_error([1, 2, 3], [1, np.nan, 3], 1)
    with pytest.raises(ValueError):
        line_error([1, 2, 3], [1, 2, 3], 0)


def test_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a)\n 0 1\n 1e-9 2\n")
    table = read_table(good, ["time", "v(a)"])
    assert table["v(a)"].tolist() == [1, 2]
    with pytest.raises(TableError):
        read_table(good, ["v(b)"])
    with pytest.raises(TableError):
        read_table(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(a)\n 0 1\n 1e-9 nan\n")
    with pytest.raises(TableError):
        read_table(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" time v(a)\n 0\n")
    with pytest.raises(TableError):
        read_table(short)
