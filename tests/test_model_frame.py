import numpy as np
import pytest

from measure import model_decks, model_frame


def write_model(path, levels, skip=None, extra=""):
    lines = []
    for pixel in range(16):
        for shot in range(17):
            if (pixel, shot) != skip:
                lines.append(f"vrn {pixel} {shot} {levels[pixel, shot]:.6f}")
    path.write_text("# model frame\n" + "\n".join(lines) + "\n" + extra)


def frame_levels(drop):
    return np.array([[1.81 - drop[pixel] * shot / 16 for shot in range(17)] for pixel in range(16)])


def test_model_frame_is_read_beside_the_records_other_lines(tmp_path):
    levels = frame_levels(np.linspace(0.3, 0.7, 16))
    write_model(tmp_path / "model_frame.txt", levels,
                extra="charge 3 4.1e-15\nacc_width 3.93e-09\ntap 20 5.7e-09\ncol 3 1.02\nstatus 1 0\n")
    assert np.allclose(model_frame.read_model(tmp_path / "model_frame.txt"), levels, atol=1e-6)


def test_missing_duplicate_or_garbled_model_frame_fails(tmp_path):
    levels = frame_levels(np.full(16, 0.4))
    path = tmp_path / "model_frame.txt"
    with pytest.raises(model_frame.FrameError):
        model_frame.read_model(path)
    write_model(path, levels, skip=(7, 16))
    with pytest.raises(model_frame.FrameError):
        model_frame.read_model(path)
    write_model(path, levels, extra="vrn 3 4 1.7\n")
    with pytest.raises(model_frame.FrameError):
        model_frame.read_model(path)
    write_model(path, levels, extra="col 3 1.1 0.2\n")
    with pytest.raises(model_frame.FrameError):
        model_frame.read_model(path)
    write_model(path, levels, extra="colour 3 1.1\n")
    with pytest.raises(model_frame.FrameError):
        model_frame.read_model(path)
    write_model(path, levels, extra="vrn 3 17 1.1\n")
    with pytest.raises(model_frame.FrameError):
        model_frame.read_model(path)


def test_error_is_the_worst_pixel_after_the_last_shot_in_both_orders():
    transistors = frame_levels(np.full(16, 0.5))
    model = transistors.copy()
    model[4, -1] += 0.006
    model[11, -1] -= 0.010
    model[2, 8] += 0.050
    error, pixel = model_frame.error_pct(model, transistors)
    assert error == pytest.approx(2.5) and pixel == 11
    error, pixel = model_frame.error_pct(transistors, model)
    assert error == pytest.approx(2.5) and pixel == 11
    model[11, -1] = transistors[11, -1]
    assert model_frame.error_pct(model, transistors) == (pytest.approx(1.5), 4)


def test_error_needs_equal_frames():
    with pytest.raises(model_frame.FrameError):
        model_frame.error_pct(np.zeros((16, 17)), np.zeros((15, 17)))


def test_read_times_follow_the_row_bench():
    times = model_frame.read_times(73, 4e-9)
    assert len(times) == 17
    assert times[0] == pytest.approx(75 * 4e-9) and times[16] == pytest.approx(155 * 4e-9)


def test_template_values_must_match_its_names(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\n.include @HEADER@\nv1 a 0 @LEVEL@\n")
    assert "v1 a 0 1.2" in model_decks.render(template, {"HEADER": "h.spice", "LEVEL": 1.2})
    with pytest.raises(model_decks.DeckError):
        model_decks.render(template, {"HEADER": "h.spice"})
    with pytest.raises(model_decks.DeckError):
        model_decks.render(template, {"HEADER": "h.spice", "LEVEL": 1, "OTHER": 2})


def test_extracted_row_is_told_from_the_schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pixel_row pd0 vss\nX0 xpixel0_rn acc_g xpixel0_in vss nfet\n.ends\n")
    assert model_decks.extracted(netlist)
    assert model_decks.pixel_node(3, "rn", True) == "xrow.xpixel3_rn"
    netlist.write_text(".subckt pixel_row pd0 vss\nxpixel0 pd0 vss pixel\n.ends\n")
    assert not model_decks.extracted(netlist)
    assert model_decks.pixel_node(3, "rn", False) == "xrow.xpixel3.rn"
    netlist.write_text(".subckt bias ibias vbn vdd vss\n.ends\n")
    with pytest.raises(model_decks.DeckError):
        model_decks.extracted(netlist)


def test_simulator_log_with_an_error_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: deck\nError: no such vector v(x)\n")
    with pytest.raises(model_decks.DeckError):
        model_decks.check_log(log)
    log.write_text("Circuit: deck\nTotal analysis time (seconds) = 3.2\n")
    model_decks.check_log(log)
    with pytest.raises(model_decks.DeckError):
        model_decks.check_log(tmp_path / "none.log")


def test_levels_are_read_after_each_shot_and_a_short_run_fails():
    tref, frame = 4e-9, 73
    time = np.arange(0, (frame + 82) * tref + 100e-12, 50e-12)
    # RN falls by 25 mV at every acc, 2.5 cycles into each shot
    steps = np.floor((time / tref - frame - 2 - 2.5) / 5) + 1
    table = {"time": time}
    for pixel in range(16):
        table[f"rn{pixel}"] = 1.81 - 0.025 * np.clip(steps, 0, 16) * (1 + pixel / 16)
    levels = model_frame.levels(table, frame, tref)
    assert levels.shape == (16, 17)
    assert levels[0, 0] == pytest.approx(1.81)
    assert levels[0, 16] == pytest.approx(1.81 - 0.4)
    assert levels[15, 1] == pytest.approx(1.81 - 0.025 * 31 / 16)
    short = {name: values[time < (frame + 80) * tref] for name, values in table.items()}
    with pytest.raises(model_frame.FrameError):
        model_frame.levels(short, frame, tref)
