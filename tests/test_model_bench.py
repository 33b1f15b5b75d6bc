import pytest

from measure import model


def test_reuse_of_a_missing_folder_or_one_without_settings_fails(tmp_path, capsys):
    assert model.main(["--reuse", str(tmp_path / "none")]) == 2
    assert model.main(["--reuse", str(tmp_path)]) == 1
    assert "no settings" in capsys.readouterr().err


def test_bench_without_its_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) == 2


def test_bench_without_the_kit_header_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_settings_round_trip_and_garbled(tmp_path):
    model.write_settings(tmp_path, {"corner": "tt", "settle_cycles": 68, "extracted": 1})
    assert model.read_settings(tmp_path) == {"corner": "tt", "settle_cycles": "68", "extracted": "1"}
    (tmp_path / model.SETTINGS).write_text("corner tt\nsettle_cycles\n")
    with pytest.raises(model.BenchError):
        model.read_settings(tmp_path)
    (tmp_path / model.SETTINGS).write_text("corner tt\n")
    with pytest.raises(model.BenchError):
        model.read_settings(tmp_path)
