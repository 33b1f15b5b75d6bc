import numpy as np
import pytest

from measure import pump
from measure.table import TableError

PERIOD = 12e-9
VDD = 1.8
STEP = 5e-12
LEVELS = len(pump.LEVELS)


def square(time, edges, width, ramp=50e-12):
    level = np.zeros_like(time)
    for edge in edges:
        up = np.clip((time - edge) / ramp + 0.5, 0, 1)
        down = np.clip((time - edge - width) / ramp + 0.5, 0, 1)
        level += VDD * (up - down)
    return level


def pulses(time, start, width, current):
    level = np.zeros_like(time)
    for period in range(3):
        edge = start + period * PERIOD
        level += current * (np.clip((time - edge) / 20e-12, 0, 1) - np.clip((time - edge - width) / 20e-12, 0, 1))
    return level


def pump_table(lines, late_ps, current=50e-6):
    """lines: line delay of each level in s (None for a chain that never switches);
    late_ps: how much longer DN stays on than UP at each level."""
    time = np.arange(0, 3 * PERIOD + STEP / 2, STEP)
    edges = 1e-9 + PERIOD * np.arange(3)
    table = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(edge_source)": square(time, edges, PERIOD / 2)}
    for k, line in enumerate(lines):
        if line is None:
            table[f"v(c{k}a)"] = np.zeros_like(time)
            table[f"v(c{k}c)"] = np.zeros_like(time)
        else:
            stage = line / pump.STAGES
            table[f"v(c{k}a)"] = square(time, edges + stage, PERIOD / 2)
            table[f"v(c{k}c)"] = square(time, edges + 3 * stage, PERIOD / 2)
        late = late_ps[k] * 1e-12
        table[f"i(vhold{k})"] = pulses(time, 2e-9, 150e-12, current) - pulses(time, 2e-9, 150e-12 + late, current)
        table[f"i(vup{k})"] = np.full_like(time, current)
        table[f"i(vdown{k})"] = np.full_like(time, -current)
    return table


def standard_lines():
    # levels 0 to 3 too slow, 4 to 7 within 4 to 12 ns, 8 to 10 too fast
    slow = [None, 40e-9, 25e-9, 15e-9]
    inside = [12e-9, 8e-9, 6e-9, 4e-9]
    fast = [3e-9, 2.5e-9, 2e-9]
    return slow + inside + fast


def test_known_offset_and_current():
    late = [0.0] * LEVELS
    late[5] = 10.0
    values = pump.figures(pump_table(standard_lines(), late))
    assert values["offset_ps"] == pytest.approx(10.0, abs=0.2)
    assert values["i_cp_ua"] == pytest.approx(50.0, rel=1e-3)
    assert values["level5_net_fc"] == pytest.approx(-0.5, abs=0.01)
    assert values["level5_line_ns"] == pytest.approx(8.0, abs=0.01)
    assert values["period_ns"] == pytest.approx(12.0, abs=1e-3)


def test_worst_level_in_both_orders():
    late = [0.0] * LEVELS
    late[4], late[7] = 5.0, -15.0
    assert pump.figures(pump_table(standard_lines(), late))["offset_ps"] == pytest.approx(15.0, abs=0.2)
    late[4], late[7] = -15.0, 5.0
    assert pump.figures(pump_table(standard_lines(), late))["offset_ps"] == pytest.approx(15.0, abs=0.2)


def test_levels_outside_the_range_left_out():
    late = [100.0] * 4 + [5.0] * 4 + [100.0] * 3
    values = pump.figures(pump_table(standard_lines(), late))
    assert values["offset_ps"] == pytest.approx(5.0, abs=0.2)
    assert "level3_offset_ps" not in values
    assert "level8_offset_ps" not in values


def test_offset_scales_with_current():
    late = [0.0] * LEVELS
    late[6] = 10.0
    values = pump.figures(pump_table(standard_lines(), late, current=100e-6))
    assert values["offset_ps"] == pytest.approx(10.0, abs=0.2)
    assert values["level6_net_fc"] == pytest.approx(-1.0, abs=0.02)


def test_range_not_spanned_fails():
    lines = standard_lines()
    lines[0:4] = [11e-9] * 4
    with pytest.raises(pump.MeasureError):
        pump.figures(pump_table(lines, [0.0] * LEVELS))
    lines = standard_lines()
    lines[8:] = [5e-9] * 3
    with pytest.raises(pump.MeasureError):
        pump.figures(pump_table(lines, [0.0] * LEVELS))


def test_wrong_current_sign_fails():
    table = pump_table(standard_lines(), [0.0] * LEVELS)
    table["i(vup5)"] = -table["i(vup5)"]
    with pytest.raises(pump.MeasureError):
        pump.figures(table)


def test_missing_and_garbled(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pump.main() != 0
    (tmp_path / "pump.dat").write_text("time v(vdd)\n0 1.8\n1e-9 x\n")
    assert pump.main() != 0
    (tmp_path / "pump.dat").write_text("time v(vdd)\n0 1.8\n1e-9 1.8\n")
    assert pump.main() != 0


def test_written_table_read_back(tmp_path, monkeypatch, capsys):
    late = [0.0] * LEVELS
    late[4] = 15.0
    table = pump_table(standard_lines(), late)
    names = ["time"] + pump.columns()
    with open(tmp_path / "pump.dat", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([table[name] for name in names]), fmt="%.9e")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pump.main() == 0
    assert "offset_ps = 15" in capsys.readouterr().out
