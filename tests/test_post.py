import math

import pytest

from measure.post import LogError, analysis_seconds, run


def test_prints_every_figure_from_the_run_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    seen = []

    def compute(folder):
        seen.append(folder)
        return {"gain_db": 40.0, "offset_ps": -2.5e-3}

    assert run("bench", compute) == 0
    assert seen == [tmp_path]
    assert capsys.readouterr().out.splitlines() == ["gain_db = 40", "offset_ps = -0.0025"]


def test_missing_folder_variable_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run("bench", lambda folder: {"gain_db": 1.0}) == 2
    printed = capsys.readouterr()
    assert printed.out == "" and "bench: SIGNOFF_DIR is not set" in printed.err


def test_measurement_error_fails_without_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def compute(folder):
        raise ValueError("no edge in v(out)")

    assert run("bench", compute) == 1
    printed = capsys.readouterr()
    assert printed.out == "" and "bench: no edge in v(out)" in printed.err


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite_figure_fails_before_any_print(tmp_path, monkeypatch, capsys, bad):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for figures in ({"good": 1.0, "bad": bad}, {"bad": bad, "good": 1.0}):
        assert run("bench", lambda folder: figures) == 1
        printed = capsys.readouterr()
        assert printed.out == "" and "bad is not finite" in printed.err


def test_other_errors_are_not_swallowed(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def compute(folder):
        raise KeyError("v(out)")

    with pytest.raises(KeyError):
        run("bench", compute)


def test_analysis_time(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\nTotal analysis time (seconds) = 612.5\n")
    assert analysis_seconds(log) == 612.5
    log.write_text("Total analysis time (seconds) = soon\n")
    with pytest.raises(LogError):
        analysis_seconds(log)
    with pytest.raises(LogError):
        analysis_seconds(tmp_path / "absent.log")
