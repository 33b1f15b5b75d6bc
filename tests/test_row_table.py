from pathlib import Path

import pytest

from measure import row_table

CASE = Path(__file__).parent / "cases" / "row_post.log"


def rows(text, header):
    block = text.split(header + "\n", 1)[1].split("\n\n", 1)[0]
    return {int(line.split()[0]): float(line.split()[1]) for line in block.splitlines()}


def test_table_shows_every_figure_in_place(capsys):
    assert row_table.main([CASE]) == 0
    text = capsys.readouterr().out
    taps = rows(text, "tap  trig to edge (ps)")
    assert sorted(taps) == list(range(1, 21))
    assert taps[1] == 550.0 and taps[11] == 3050.0 and taps[20] == 5300.0
    pixels = rows(text, "pixel  profile (mV)")
    assert sorted(pixels) == list(range(16))
    assert pixels[5] == 319.0 and pixels[15] == 8.7
    shots = rows(text, "shot  V_RN of pixel 5 (V)")
    assert sorted(shots) == list(range(17))
    assert shots[0] == 1.8 and shots[16] == pytest.approx(1.3212)
    assert "FWHM        2.137 ns" in text
    assert "peak error  0.004 taps" in text
    assert "signal      398.8 mV (pixel 5)" in text


def test_values_follow_their_names(tmp_path):
    text = open(CASE).read()
    text = text.replace("tap3_ps = 1050", "tap3_ps = 1950").replace("tap18_ps = 4800", "tap18_ps = 1050")
    (tmp_path / "post.log").write_text(text)
    figures = row_table.read_figures(tmp_path / "post.log")
    assert figures["tap3_ps"] == 1950 and figures["tap18_ps"] == 1050


def test_other_lines_are_left_alone(tmp_path):
    text = "row: a note on stderr\n" + open(CASE).read() + "line_error_ps = 12\n"
    (tmp_path / "post.log").write_text(text)
    assert row_table.read_figures(tmp_path / "post.log")["fwhm_ns"] == pytest.approx(2.13736)


@pytest.mark.parametrize("name", ["tap20_ps", "pixel0_mv", "vrn_shot16_v", "signal_mv", "peak_pixel"])
def test_missing_figure_fails(tmp_path, name, capsys):
    lines = [line for line in open(CASE).read().splitlines() if not line.startswith(name + " ")]
    (tmp_path / "post.log").write_text("\n".join(lines) + "\n")
    assert row_table.main([str(tmp_path / "post.log")]) == 1
    printed = capsys.readouterr()
    assert printed.out == "" and name in printed.err


@pytest.mark.parametrize("line", ["tap7_ps = 17o0", "fwhm_ns = nan", "pixel3_mv = 262.374", "peak_pixel = 16", "peak_pixel = 4.5"])
def test_garbled_output_fails(tmp_path, line, capsys):
    text = open(CASE).read()
    name = line.split()[0]
    if name != "pixel3_mv":
        text = "\n".join(item for item in text.splitlines() if not item.startswith(name + " "))
    (tmp_path / "post.log").write_text(text + "\n" + line + "\n")
    assert row_table.main([str(tmp_path / "post.log")]) == 1
    assert capsys.readouterr().out == ""


def test_no_post_output_fails(tmp_path, capsys):
    assert row_table.main([str(tmp_path / "post.log")]) == 1
    (tmp_path / "post.log").write_text("")
    assert row_table.main([str(tmp_path / "post.log")]) == 1
    assert row_table.main([]) == 2
    assert capsys.readouterr().out == ""


def test_cut_output_fails(tmp_path):
    text = open(CASE).read()
    (tmp_path / "post.log").write_text(text[: len(text) // 2])
    with pytest.raises(row_table.TableError, match="no value"):
        row_table.read_figures(tmp_path / "post.log")
