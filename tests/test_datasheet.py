import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import datasheet
from measure.datasheet import DatasheetError, Run, read_figures, tap_inl, worst

ROOT = Path(__file__).parent.parent
VALUES = """row,where,value,unit,netlist
pump_offset,tt,3.0,ps,schematic
pump_offset,ss_cold,19.8,ps,schematic
dll_phase_error_mismatch,ss_hot tref_ns=4 sample 1,-12.0,ps,schematic
dll_phase_error_mismatch,ss_hot tref_ns=4 sample 2,35.5,ps,schematic
model_agreement,tt,,% of full signal,schematic
"""


def make_run(folder, values=VALUES, name="signoff run of abc1234, 2026-12-21 00:00 UTC"):
    spec = folder / "streak_row" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(values)
    if name is not None:
        (folder / "run.txt").write_text(name + "\n")
    for corner, offset in [("tt", 2.99), ("ss_cold", 19.8)]:
        (spec / "pump" / corner).mkdir(parents=True)
        (spec / "pump" / corner / "post.log").write_text(f"period_ns = 12\noffset_ps = {offset}\n")
    (spec / "model" / "tt").mkdir(parents=True)
    (spec / "model" / "tt" / "command.log").write_text("model: fitting\nvrn_error_pct = 1.51\n")
    (spec / "taps" / "tt").mkdir(parents=True)
    (spec / "taps" / "tt" / "post.log").write_text("t0_ns = 0.9304\ntap1_ps = 1191.5\ntap20_ps = 5920.1\n")
    (spec / "row" / "tt").mkdir(parents=True)
    (spec / "row" / "tt" / "post.log").write_text("power_mw = 1.9\npower_analog_mw = 1.78\npower_sequencer_mw = 0.12\n"
                                                  "power_vdd_mw = 1.77\n")
    (spec / "dll" / "tt_tref_ns_4").mkdir(parents=True)
    (spec / "dll" / "tt_tref_ns_4" / "post.log").write_text("supply_ua = 850\n")
    return folder


def limits(folder):
    path = folder / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nparams = {settle_cycles = 68}\n'
                    '[[corner]]\nname = "ss_hot"\nparams = {settle_cycles = 94}\n')
    return path


def test_figures_and_views_written(tmp_path):
    run = Run(make_run(tmp_path / "run"))
    doc = tmp_path / "doc"
    doc.mkdir()
    datasheet.write(run, limits(tmp_path), doc)
    text = (doc / "datasheet.md").read_text()
    assert "signoff run of abc1234" in text
    assert "| pump net charge on coincident edges, over I_cp | 2.99 (schematic) | 19.8 (schematic) | missing |" in text
    assert "| t0, trigger to tap 0 (ns) | 0.9304 (schematic) | missing |" in text
    assert "68 cycles, 0.272 us" in text
    assert "94 cycles, 0.376 us" in text
    assert "35.5 (schematic) (ss_hot tref_ns=4 sample 2)" in text
    assert "| 1.51 (model against extracted) | missing |" in text
    assert "| DLL with its master line, phase detector and pump | 1.53 (schematic) |" in text
    assert "| mirror line, launch, window selects, row drivers and pixel row on vdd | 0.24 (extracted) |" in text
    assert "| sequencer | 0.12 (routed) |" in text
    assert "| sequencer clock gates and clock nets | missing |" in text
    assert "| whole IP | 1.9 (extracted and routed) |" in text


def test_figures_not_made_are_missing(tmp_path):
    run = Run(make_run(tmp_path / "run"))
    doc = tmp_path / "doc"
    doc.mkdir()
    made = datasheet.write(run, limits(tmp_path), doc)
    text = (doc / "datasheet.md").read_text()
    assert not any(made.values())
    assert "| master line, 16 stages (ps rms) | missing | missing | missing | missing | missing |" in text
    assert "| V_RN drop of the peak pixel, model (mV) | missing |" in text
    assert "Captured profile against the light pulse at tt (row bench, extracted). missing" in text


def test_worst_by_magnitude_in_both_orders(tmp_path):
    run = Run(make_run(tmp_path / "a"))
    assert worst(run, "dll_phase_error_mismatch") == ("ss_hot tref_ns=4 sample 2", 35.5)
    swapped = VALUES.replace("-12.0", "-40.0")
    run = Run(make_run(tmp_path / "b", swapped))
    assert worst(run, "dll_phase_error_mismatch") == ("ss_hot tref_ns=4 sample 1", -40.0)
    assert worst(run, "model_agreement") == (None, None)


def test_tap_inl_known_answer():
    taps = 1000 + 250 * np.arange(1, 21, dtype=float)
    taps[9] += 50
    inl, slope = tap_inl(taps)
    assert slope == pytest.approx(250, rel=0.01)
    assert inl[9] == pytest.approx(0.19, abs=0.01)
    assert abs(inl[0]) < 0.02


def test_run_without_name_fails(tmp_path):
    with pytest.raises(DatasheetError):
        Run(make_run(tmp_path / "run", name=None))


def test_garbled_tables_fail(tmp_path):
    with pytest.raises(DatasheetError):
        Run(make_run(tmp_path / "a", VALUES.replace("3.0,ps", "3.0x,ps")))
    with pytest.raises(DatasheetError):
        Run(make_run(tmp_path / "b", VALUES.replace("row,where", "line,where")))
    log = tmp_path / "post.log"
    log.write_text("offset_ps = 1.2.3\n")
    with pytest.raises(DatasheetError):
        read_figures(log)


def test_command_fails_without_run(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.datasheet", "--run", str(tmp_path / "none"),
                             "--doc", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "run.txt" in result.stderr
