import numpy as np
import pytest

from measure.power import PowerError, average_power_mw, main


def square_current(high=-2e-3, period=20e-9, cycles=4):
    """Supply current that is high for the first half of every period, with 10 ps edges."""
    time = [0.0]
    current = [high]
    for cycle in range(cycles):
        start = cycle * period
        time += [start + period / 2, start + period / 2 + 10e-12, start + period - 10e-12, start + period]
        current += [high, 0.0, 0.0, high]
    return np.array(time), np.array(current)


def test_constant_current():
    time = np.linspace(0, 100e-9, 11)
    assert average_power_mw(time, [(1.8, np.full(11, -1e-3))], 10e-9, 90e-9) == pytest.approx(1.8, rel=1e-9)


def test_duty_cycle_and_window():
    time, current = square_current()
    assert average_power_mw(time, [(1.8, current)], 0, 80e-9) == pytest.approx(1.8, rel=2e-3)
    assert average_power_mw(time, [(1.8, current)], 20e-9, 30e-9) == pytest.approx(3.6, rel=2e-3)
    assert average_power_mw(time, [(1.8, current)], 30e-9, 40e-9) == pytest.approx(0.0, abs=5e-3)


def test_uneven_steps_weighted_by_time():
    time = np.array([0, 1e-9, 1.001e-9, 1.002e-9, 1.003e-9, 10e-9])
    current = np.array([-1e-3, -1e-3, -5e-3, -5e-3, -1e-3, -1e-3])
    assert average_power_mw(time, [(1.0, current)], 0, 10e-9) == pytest.approx(1.0, rel=2e-3)


def test_supplies_add_in_either_order():
    time = np.linspace(0, 10e-9, 3)
    core, rail = (1.8, np.full(3, -1e-3)), (1.2, np.full(3, -0.5e-3))
    assert average_power_mw(time, [core, rail], 0, 10e-9) == pytest.approx(2.4, rel=1e-9)
    assert average_power_mw(time, [rail, core], 0, 10e-9) == pytest.approx(2.4, rel=1e-9)


def test_bad_inputs_fail():
    time = np.linspace(0, 10e-9, 3)
    with pytest.raises(PowerError):
        average_power_mw(time, [(1.8, np.full(3, 1e-3))], 0, 10e-9)
    with pytest.raises(PowerError):
        average_power_mw(time, [(1.8, np.full(3, -1e-3))], 0, 20e-9)
    with pytest.raises(PowerError):
        average_power_mw(time, [(1.8, np.full(3, -1e-3))], 5e-9, 5e-9)
    with pytest.raises(PowerError):
        average_power_mw(time, [(1.8, np.array([-1e-3, np.nan, -1e-3]))], 0, 10e-9)
    with pytest.raises(PowerError):
        average_power_mw(time[::-1], [(1.8, np.full(3, -1e-3))], 0, 10e-9)
    with pytest.raises(PowerError):
        average_power_mw(time, [], 0, 10e-9)


def write_table(path, time, current):
    rows = [" time i(vvdd) v(out)"] + [f" {t:.10e} {i:.10e} 0" for t, i in zip(time, current)]
    path.write_text("\n".join(rows) + "\n")


def test_command(tmp_path, monkeypatch, capsys):
    time, current = square_current()
    write_table(tmp_path / "supply.txt", time, current)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert main(["--table", "supply.txt", "--supply", "i(vvdd)=vdd", "--start", "0", "--stop", "80e-9"]) == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "power_mw"
    assert float(value) == pytest.approx(1.62, rel=2e-3)


@pytest.mark.parametrize("fault", ["no file", "garbled", "no column", "no vdd"])
def test_command_fails_on_bad_input(tmp_path, monkeypatch, fault):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    path = tmp_path / "supply.txt"
    supply = "i(vvdd)=1.8"
    if fault != "no file":
        write_table(path, *square_current())
    if fault == "garbled":
        path.write_text(path.read_text().replace("0.0000000000e+00", "nan", 1))
    elif fault == "no column":
        supply = "i(vacc)=1.8"
    elif fault == "no vdd":
        supply = "i(vvdd)=vdd"
    assert main(["--table", "supply.txt", "--supply", supply, "--start", "0", "--stop", "80e-9"]) == 1
