import numpy as np
import pytest

from measure import row

TREF = 4e-9
TAP_NS = 0.25
CENTRE_NS = row.TIME_OFFSET_NS + 10.5 * TAP_NS
REQUEST = 0.4e-6


def write_record(path, peak_ns=3.0, fwhm=2.13, step=0.025, bow=0.0, missed=0.0, skip=None, garble=None, stops=None):
    times = row.TIME_OFFSET_NS + (np.arange(16) + 1 + 2) * TAP_NS
    sigma = fwhm / 2.3548
    weight = np.exp(-0.5 * ((times - peak_ns) / sigma) ** 2)
    trigger = 1e-6
    lines = [f"tref {TREF}", "vdd 1.8", f"trigger {trigger}"]
    for pixel in range(16):
        lines.append(f"start {pixel} {trigger + (pixel + 1) * TAP_NS * 1e-9 + 0.3e-9}")
    for pixel in range(16):
        taps = pixel + 5 + (stops or {}).get(pixel, 0)
        lines.append(f"stop {pixel} {trigger + taps * TAP_NS * 1e-9 + 0.3e-9}")
    for pixel in range(16):
        for shot in range(17):
            dark = 1.8 - 0.005 * shot
            bend = bow * np.sin(np.pi * shot / 16) * weight[pixel]
            light = dark - step * weight[pixel] * shot + bend
            lines.append(f"vrn {pixel} {shot} {dark} {light}")
    for pixel in range(16):
        lines.append(f"acc {pixel} 0.9 0.45")
    for pixel in range(16):
        dark = 1.0
        lines.append(f"col {pixel} {dark} {dark - 0.8 * 16 * step * weight[pixel]}")
    lines.append(f"status 1.8 1.8 0 {missed}")
    lines.append(f"supply {trigger} {trigger + 320e-9} 1.2 0.4")
    lines.append("vctrl 1.1")
    lines.append(f"request {REQUEST}")
    if skip:
        lines = [line for line in lines if not line.startswith(skip)]
    if garble:
        lines[5] = garble
    path.write_text("\n".join(lines) + "\n")
    return path


def supplies(milliamps=0.5):
    time = np.linspace(0.9e-6, 1.4e-6, 101)
    return {
        "time": time,
        "i(vsupply)": np.full_like(time, -milliamps * 1e-3),
        "i(vacc_rail)": np.full_like(time, -10e-6),
        "i(vrpd_rail)": np.full_like(time, 1e-6),
    }


SEQUENCER = {"total": 0.1, "sequential": 0.05, "combinational": 0.02, "clock": 0.03}


def test_known_frame(tmp_path):
    result = row.figures(row.read_record(write_record(tmp_path / "row.txt")), supplies(), SEQUENCER)
    assert result["fwhm_ns"] == pytest.approx(2.13, rel=0.08)
    assert result["peak_error_taps"] < 0.2
    assert result["signal_mv"] == pytest.approx(400, rel=0.05)
    assert result["linearity_pct"] < 0.01
    assert result["power_analog_mw"] == pytest.approx(0.9 + 0.012 - 0.0004, rel=1e-3)
    assert result["power_mw"] == pytest.approx(0.9 + 0.012 - 0.0004 + 0.1, rel=1e-3)
    assert result["power_sequencer_mw"] == pytest.approx(0.1)
    assert result["power_sequencer_clock_mw"] == pytest.approx(0.03)
    assert result["power_vdd_mw"] == pytest.approx(0.9, rel=1e-3)
    assert result["power_vacc_mw"] == pytest.approx(0.012, rel=1e-3)
    assert result["power_vrpd_mw"] == pytest.approx(-0.0004, rel=1e-3)
    assert result["acc_vds_mv"] == pytest.approx(450)
    assert result["tap1_ps"] == pytest.approx(550)
    assert result["tap20_ps"] == pytest.approx(5300)


def test_peak_moves_one_tap(tmp_path):
    early = row.figures(row.read_record(write_record(tmp_path / "a.txt", peak_ns=2.75)), supplies(), SEQUENCER)
    late = row.figures(row.read_record(write_record(tmp_path / "b.txt", peak_ns=3.25)), supplies(), SEQUENCER)
    assert early["peak_ns"] == pytest.approx(2.75, abs=0.06)
    assert late["peak_ns"] == pytest.approx(3.25, abs=0.06)
    assert early["peak_error_taps"] == pytest.approx(1, abs=0.25)
    assert late["peak_error_taps"] == pytest.approx(1, abs=0.25)


def test_width_follows_pulse(tmp_path):
    wide = row.figures(row.read_record(write_record(tmp_path / "row.txt", peak_ns=CENTRE_NS, fwhm=2.6)), supplies(), SEQUENCER)
    assert wide["fwhm_ns"] == pytest.approx(2.6, rel=0.08)


def test_bow_counts_against_line(tmp_path):
    for bow in (0.008, -0.008):
        result = row.figures(row.read_record(write_record(tmp_path / "row.txt", bow=bow)), supplies(), SEQUENCER)
        assert 1.0 < result["linearity_pct"] < 1.5


def test_peak_pixel_is_the_largest(tmp_path):
    for peak_ns in (CENTRE_NS - 0.4, CENTRE_NS + 0.4):
        result = row.figures(row.read_record(write_record(tmp_path / "row.txt", peak_ns=peak_ns)), supplies(), SEQUENCER)
        stamps = row.TIME_OFFSET_NS + (np.arange(16) + 3) * TAP_NS
        assert result["peak_pixel"] == int(np.argmin(np.abs(stamps - peak_ns)))


def test_missed_shot_fails(tmp_path):
    with pytest.raises(row.RecordError):
        row.figures(row.read_record(write_record(tmp_path / "row.txt", missed=1.8)), supplies(), SEQUENCER)


def test_unmeasured_edge_fails(tmp_path):
    path = write_record(tmp_path / "row.txt", garble="start 2 -1")
    with pytest.raises(row.RecordError):
        row.figures(row.read_record(path), supplies(), SEQUENCER)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(row.RecordError):
        row.read_record(tmp_path / "absent.txt")
    with pytest.raises(row.RecordError):
        row.read_record(write_record(tmp_path / "a.txt", skip="col"))
    with pytest.raises(row.RecordError):
        row.read_record(write_record(tmp_path / "b.txt", garble="start 2 banana"))
    with pytest.raises(row.RecordError):
        row.read_record(write_record(tmp_path / "c.txt", garble="vrn 1 2 3"))


def test_window_error_of_a_true_row(tmp_path):
    result = row.figures(row.read_record(write_record(tmp_path / "row.txt")), supplies(), SEQUENCER)
    assert result["window_error_taps"] == pytest.approx(0, abs=1e-6)
    nudged = row.figures(row.read_record(write_record(tmp_path / "row.txt", stops={3: 0.1})), supplies(), SEQUENCER)
    assert nudged["window_error_taps"] == pytest.approx(0.1, abs=1e-6)


def test_window_error_of_a_swapped_stop(tmp_path):
    # pixel 5 with its last two stop inputs swapped closes after 3 taps
    result = row.figures(row.read_record(write_record(tmp_path / "row.txt", stops={5: -1})), supplies(), SEQUENCER)
    assert result["window_error_taps"] == pytest.approx(1, abs=1e-6)
    assert result["fwhm_ns"] == pytest.approx(2.13, rel=0.08)


def test_window_error_takes_the_worst_pixel_in_either_order(tmp_path):
    first = row.figures(row.read_record(write_record(tmp_path / "a.txt", stops={5: -1, 11: 0.5})), supplies(), SEQUENCER)
    second = row.figures(row.read_record(write_record(tmp_path / "b.txt", stops={5: 0.5, 11: -1})), supplies(), SEQUENCER)
    assert first["window_error_taps"] == pytest.approx(1, abs=1e-6)
    assert second["window_error_taps"] == pytest.approx(1, abs=1e-6)


def test_window_error_of_stop_before_start(tmp_path):
    result = row.figures(row.read_record(write_record(tmp_path / "row.txt", stops={2: -8})), supplies(), SEQUENCER)
    assert result["window_error_taps"] == pytest.approx(8, abs=1e-6)


def test_missing_or_unmeasured_pixel_fails_the_window(tmp_path):
    with pytest.raises(row.RecordError, match="stop is incomplete"):
        row.read_record(write_record(tmp_path / "a.txt", skip="stop 7 "))
    with pytest.raises(row.RecordError, match="start is incomplete"):
        row.read_record(write_record(tmp_path / "b.txt", skip="start 0 "))
    record = row.read_record(write_record(tmp_path / "c.txt"))
    record["stop"][4] = -1.0
    with pytest.raises(row.RecordError, match="pixel 4"):
        row.window_error_taps(record)


def write_line(path, error, cycles=20, garble=False):
    time = np.arange(REQUEST - cycles * TREF, REQUEST + TREF, 5e-12)
    starts = REQUEST - TREF * (cycles - 0.3 - np.arange(cycles + 1))

    def square(edges):
        level = np.zeros_like(time)
        for edge in edges:
            level += 1.8 * (np.clip((time - edge) / 50e-12 + 0.5, 0, 1) - np.clip((time - edge - TREF / 2) / 50e-12 + 0.5, 0, 1))
        return level

    rows = ["time line_in line_out"]
    rows += [f"{t:.9e} {a:.6e} {b:.6e}" for t, a, b in zip(time, square(starts), square(starts + TREF + error))]
    if garble:
        rows[40] = "1e-9 0.9"
    path.write_text("\n".join(rows) + "\n")


def run_folder(tmp_path, error):
    write_record(tmp_path / "row.txt")
    write_line(tmp_path / "line.txt", error)
    table = supplies()
    rows = ["time i(vsupply) i(vacc_rail) i(vrpd_rail)"]
    rows += [" ".join(f"{table[name][index]:.9e}" for name in table) for index in range(len(table["time"]))]
    (tmp_path / "supply.txt").write_text("\n".join(rows) + "\n")
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 1234.5\n")
    return tmp_path


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")


@pytest.fixture
def sequencer(monkeypatch, corner):
    """The sequencer's power stands in for OpenSTA, and keeps the window that the post asks for."""
    asked = []

    def power(record, start, stop, period, liberty):
        asked.append((record.name, start, stop, period, liberty.name))
        return SEQUENCER

    monkeypatch.setattr(row.sequencer_power, "sequencer_power_mw", power)
    return asked


def test_post_adds_the_sequencer_over_the_supply_window(tmp_path, monkeypatch, capsys, sequencer):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, 0)))
    assert row.main() == 0
    figures = printed(capsys)
    assert sequencer == [("sequencer.vcd", 1e-6, 1e-6 + 320e-9, TREF, "sky130_fd_sc_hd__tt_025C_1v80.lib")]
    assert float(figures["power_mw"]) == pytest.approx(float(figures["power_analog_mw"]) + 0.1, rel=1e-5)
    assert float(figures["power_sequencer_registers_mw"]) == pytest.approx(0.05)


def test_post_fails_without_the_sequencer_record(tmp_path, monkeypatch, capsys, corner):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, 0)))
    assert row.main() == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("error", [-25e-12, 12e-12])
def test_post_prints_the_line_error_at_the_request(tmp_path, monkeypatch, capsys, sequencer, error):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, error)))
    assert row.main() == 0
    figures = printed(capsys)
    assert float(figures["line_error_ps"]) == pytest.approx(abs(error) * 1e12, abs=0.5)
    assert float(figures["window_error_taps"]) == pytest.approx(0, abs=1e-6)
    assert float(figures["analysis_s"]) == pytest.approx(1234.5)


def test_post_fails_on_a_line_off_lock(tmp_path, monkeypatch, capsys, sequencer):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, 45e-12)))
    assert row.main() == 1
    assert capsys.readouterr().out == ""


def test_post_fails_without_a_good_line_table(tmp_path, monkeypatch, capsys, sequencer):
    folder = run_folder(tmp_path, 0)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    write_line(folder / "line.txt", 0, garble=True)
    assert row.main() == 1
    (folder / "line.txt").unlink()
    assert row.main() == 1
    write_line(folder / "line.txt", 0, cycles=5)
    assert row.main() == 1
    assert capsys.readouterr().out == ""
