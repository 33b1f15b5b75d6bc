import math
import shutil
import subprocess
from pathlib import Path

import pytest

from model import record_table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "model_params_ideal.txt"
NOMINAL = CASES / "model_params_nominal.txt"
SOURCES = [ROOT / "model" / "streak_row_model.sv", ROOT / "model" / "frame_tb.sv", ROOT / "rtl" / "sequencer.sv",
           ROOT / "rtl" / "clock_gate.sv"]
PIXELS = 16
SHOTS = 16

# the ideal row of tests/cases/model_params_ideal.txt
T0 = 0.93e-9
STEP = 4e-9 / 16
OPEN_OFFSET = -0.2e-9
ACC_WIDTH = 4e-9 - 0.2e-9 + 0.1e-9
ACC_GATE_DELAY = 0.5e-9
ACC_FALL_DELAY = 0.1e-9
OUTPUT_DELAY = 0.16e-9
DARK_SHORT = [(10 + 0.1 * p) * 1e-3 for p in range(PIXELS)]
DARK_LONG = [(20 + 0.1 * p) * 1e-3 for p in range(PIXELS)]
GAIN_SHORT = [(3.80 + 0.01 * p) * 1e12 for p in range(PIXELS)]
FEEDTHROUGH = [(8 - 0.1 * p) * 1e-3 for p in range(PIXELS)]
RESET = [1.8 - 0.001 * p for p in range(PIXELS)]


def sigma(fwhm):
    return fwhm / (2 * math.sqrt(2 * math.log(2)))


def start_edge(pixel):
    return T0 + (pixel + 1) * STEP


def stop_edge(pixel, taps=4):
    return T0 + (pixel + 1 + taps) * STEP


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    build = tmp_path_factory.mktemp("model")
    image = build / "frame_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "frame_tb", "-o", str(image), *map(str, SOURCES)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    return image


def parameters(tmp_path, base=IDEAL, **values):
    """The base file with later lines that override some of its values."""
    path = tmp_path / f"params{len(list(tmp_path.glob('params*')))}.txt"
    lines = [f"{name} {value!r}" for name, value in values.items()]
    path.write_text(base.read_text() + "\n".join(lines) + "\n")
    return path


def read_frame(path):
    frame = {"vrn": {}, "charge": {}, "tap": {}, "col": {}}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[0] == "vrn":
            frame["vrn"][int(fields[1]), int(fields[2])] = float(fields[3])
        elif fields[0] in ("charge", "tap", "col"):
            frame[fields[0]][int(fields[1])] = float(fields[2])
        elif fields[0] == "acc_width":
            frame["acc_width"] = float(fields[1])
        elif fields[0] == "status":
            frame["status"] = (int(fields[1]), int(fields[2]))
    return frame


def simulate(bench, tmp_path, params, *args):
    out = tmp_path / f"frame{len(list(tmp_path.glob('frame*')))}.txt"
    command = ["vvp", "-n", str(bench), f"+out={out}", *args]
    if params is not None:
        command.append(f"+params={params}")
    return subprocess.run(command, capture_output=True, text=True, timeout=60), out


def run(bench, tmp_path, params=IDEAL, *args):
    result, out = simulate(bench, tmp_path, params, *args)
    assert result.returncode == 0, result.stdout + result.stderr
    frame = read_frame(out)
    frame["figures"] = {line.split(" = ")[0]: float(line.split(" = ")[1])
                        for line in result.stdout.splitlines() if " = " in line}
    return frame


def steps(frame, pixel):
    return [frame["vrn"][pixel, shot - 1] - frame["vrn"][pixel, shot] for shot in range(1, SHOTS + 1)]


def test_flat_light_gives_charge_in_proportion_to_the_window(bench, tmp_path):
    peak = 1e-6
    charges = {}
    for taps in (1, 2, 3, 4):
        frame = run(bench, tmp_path, IDEAL, f"+window={taps}", "+light_fwhm_s=1e-3", f"+light_peak_a={peak}")
        charges[taps] = frame["charge"]
        for pixel in range(PIXELS):
            assert frame["charge"][pixel] == pytest.approx(peak * taps * STEP, rel=1e-4)
    for taps in (2, 3, 4):
        for pixel in range(PIXELS):
            assert charges[taps][pixel] / charges[1][pixel] == pytest.approx(taps, rel=1e-4)


def test_narrow_pulse_inside_the_aperture_gives_its_whole_charge(bench, tmp_path):
    peak, fwhm = 6.7e-6, 20e-12
    centre = 0.5 * (start_edge(7) + stop_edge(7)) + OPEN_OFFSET
    frame = run(bench, tmp_path, IDEAL, f"+light_fwhm_s={fwhm}", f"+light_peak_a={peak}", f"+light_delay_s={centre!r}")
    whole = peak * sigma(fwhm) * math.sqrt(2 * math.pi)
    assert frame["charge"][7] == pytest.approx(whole, rel=1e-9)
    assert frame["charge"][0] < 1e-12 * whole
    assert frame["charge"][11] < 1e-12 * whole


def test_pulse_on_an_aperture_edge_gives_half_its_charge(bench, tmp_path):
    peak, fwhm = 6.7e-6, 20e-12
    whole = peak * sigma(fwhm) * math.sqrt(2 * math.pi)
    light = [f"+light_fwhm_s={fwhm}", f"+light_peak_a={peak}"]

    at_gate = run(bench, tmp_path, IDEAL, *light, f"+light_delay_s={start_edge(7)!r}")
    assert at_gate["charge"][7] == pytest.approx(whole, rel=1e-6)

    opening = run(bench, tmp_path, IDEAL, *light, f"+light_delay_s={start_edge(7) + OPEN_OFFSET!r}")
    assert opening["charge"][7] == pytest.approx(0.5 * whole, rel=1e-6)

    closing = run(bench, tmp_path, IDEAL, *light, f"+light_delay_s={stop_edge(7) + OPEN_OFFSET!r}")
    assert closing["charge"][7] == pytest.approx(0.5 * whole, rel=1e-6)


def test_close_offset_follows_in_at_the_stop_edge(bench, tmp_path):
    current, capacitance = 5e-6, 32e-15
    dim, bright, in_dim, in_bright, in_open = -0.1e-9, 0.1e-9, 0.33, 0.13, 0.35
    params = parameters(tmp_path, close_offset_dim_s=dim, close_offset_bright_s=bright, in_dim_v=in_dim,
                        in_bright_v=in_bright, in_open_v=in_open, c_window_f=capacitance)
    frame = run(bench, tmp_path, params, "+light_fwhm_s=1e-3", f"+light_peak_a={current}")

    # flat light makes the fixed point linear: Q = I (W + s (V_open - Q/C - V_dim))
    slope = (bright - dim) / (in_bright - in_dim)
    width = 4 * STEP + dim - OPEN_OFFSET
    expected = current * (width + slope * (in_open - in_dim)) / (1 + current * slope / capacitance)
    assert expected > current * width
    for pixel in range(PIXELS):
        assert frame["charge"][pixel] == pytest.approx(expected, rel=1e-7)


def test_acc_width_and_late_trigger(bench, tmp_path):
    normal = run(bench, tmp_path, IDEAL, "+lit=0")
    assert normal["acc_width"] == pytest.approx(ACC_WIDTH, abs=1e-15)

    # tap 20 after acc has risen: the gate opens behind the row driver's copy of the last Stop
    late = run(bench, tmp_path, IDEAL, "+lit=0", "+trigger_ns=3.5")
    opening = 3.5e-9 + T0 + 20 * STEP + ACC_GATE_DELAY
    closing = 3 * 4e-9 + OUTPUT_DELAY + ACC_FALL_DELAY
    assert late["acc_width"] == pytest.approx(closing - opening, abs=1e-15)


def test_trigger_after_the_window_does_not_launch(bench, tmp_path):
    # window is high in shot cycle 0 only, from the edge plus the sequencer's 0.16 ns to one period later
    inside, outside = 4.1, 4.2
    seen = run(bench, tmp_path, IDEAL, "+lit=0", f"+trigger_ns={inside}")
    assert seen["status"] == (1, 0)
    assert seen["figures"]["model_transfers"] == SHOTS

    missed = run(bench, tmp_path, IDEAL, "+lit=0", f"+trigger_ns={outside}")
    assert missed["status"] == (1, 1)
    assert missed["figures"]["model_transfers"] == 0
    for pixel in range(PIXELS):
        assert missed["vrn"][pixel, SHOTS] == missed["vrn"][pixel, 0]


def test_fired_follows_tap_20_by_its_delay(bench, tmp_path):
    # a trigger 3.5 ns into shot cycle 0 puts tap 20 at 9.43 ns, and fired is sampled at 12 ns
    before, after = 2.5e-9, 2.7e-9
    assert 3.5e-9 + T0 + 20 * STEP + before < 12e-9 < 3.5e-9 + T0 + 20 * STEP + after
    seen = run(bench, tmp_path, parameters(tmp_path, fired_delay_s=before), "+lit=0", "+trigger_ns=3.5")
    assert seen["status"] == (1, 0)
    late = run(bench, tmp_path, parameters(tmp_path, fired_delay_s=after), "+lit=0", "+trigger_ns=3.5")
    assert late["status"] == (1, 1)
    assert late["figures"]["model_transfers"] == SHOTS


def test_dark_steps_at_the_fitted_widths(bench, tmp_path):
    width = run(bench, tmp_path, IDEAL, "+lit=0")["acc_width"]

    at_short = run(bench, tmp_path, parameters(tmp_path, acc_short_s=width, acc_long_s=10 * width), "+lit=0")
    at_long = run(bench, tmp_path, parameters(tmp_path, acc_short_s=width / 10, acc_long_s=width), "+lit=0")
    between = run(bench, tmp_path, parameters(tmp_path, acc_short_s=width / 2, acc_long_s=2 * width), "+lit=0")
    for pixel in range(PIXELS):
        for step in steps(at_short, pixel):
            assert step == pytest.approx(DARK_SHORT[pixel] + FEEDTHROUGH[pixel], abs=1e-12)
        for step in steps(at_long, pixel):
            assert step == pytest.approx(DARK_LONG[pixel] + FEEDTHROUGH[pixel], abs=1e-12)
        # the frame's width halfway in ln(T_acc) between the two runs
        middle = 0.5 * (DARK_SHORT[pixel] + DARK_LONG[pixel]) + FEEDTHROUGH[pixel]
        for step in steps(between, pixel):
            assert step == pytest.approx(middle, abs=1e-12)


def test_lit_step_adds_the_gain_times_the_charge(bench, tmp_path):
    width = run(bench, tmp_path, IDEAL, "+lit=0")["acc_width"]
    frame = run(bench, tmp_path, parameters(tmp_path, acc_short_s=width, acc_long_s=10 * width))
    for pixel in range(PIXELS):
        expected = DARK_SHORT[pixel] + GAIN_SHORT[pixel] * frame["charge"][pixel] + FEEDTHROUGH[pixel]
        assert frame["charge"][pixel] > 0
        for step in steps(frame, pixel):
            assert step == pytest.approx(expected, abs=1e-12)


def test_missed_trigger_leaves_rn_unchanged_for_that_shot(bench, tmp_path):
    frame = run(bench, tmp_path, IDEAL, "+missed=3")
    for pixel in range(PIXELS):
        assert frame["vrn"][pixel, 3] == frame["vrn"][pixel, 2]
        assert frame["vrn"][pixel, 4] < frame["vrn"][pixel, 3]
        assert frame["vrn"][pixel, 2] < frame["vrn"][pixel, 1]
    assert frame["status"] == (1, 1)
    assert frame["figures"]["model_transfers"] == SHOTS - 1
    assert run(bench, tmp_path, IDEAL)["status"] == (1, 0)


def test_lock_and_tap_times(bench, tmp_path):
    line_error, inl = -5e-12, 0.1
    frame = run(bench, tmp_path, parameters(tmp_path, line_error_s=line_error, tap_inl_5=inl), "+lit=0")
    # 2 ns from minimum delay, a quarter removed each cycle: 2000 ps x 0.75^14 is the first within 40 ps
    assert frame["figures"]["model_lock_cycles"] == 14
    delay = 4e-9 + line_error
    for tap in range(1, 21):
        expected = T0 + (tap + (inl if tap == 5 else 0)) * delay / 16
        assert frame["tap"][tap] == pytest.approx(expected, abs=1e-15)


def test_reset_level_and_columns(bench, tmp_path):
    frame = run(bench, tmp_path, IDEAL)
    for pixel in range(PIXELS):
        assert frame["vrn"][pixel, 0] == pytest.approx(RESET[pixel], abs=1e-12)
        assert frame["col"][pixel] == pytest.approx(0.75 * frame["vrn"][pixel, SHOTS] - 0.4, abs=1e-12)


def test_nominal_values_without_a_parameter_file(bench, tmp_path):
    frame = run(bench, tmp_path, None)
    signal = frame["figures"]["model_signal_peak_mv"]
    assert 300 < signal < 500
    assert frame["figures"]["model_peak_pixel"] in (5, 6, 7)
    assert frame["status"] == (1, 0)


@pytest.mark.parametrize("case", ["unknown", "garbled", "extra_field", "pixel_range", "leading_zero", "equal_widths"])
def test_bad_parameter_file_stops_the_model(bench, tmp_path, case):
    result, out = simulate(bench, tmp_path, CASES / f"model_params_{case}.txt")
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr
    assert not out.exists() or "status" not in out.read_text()


def test_missing_parameter_file_stops_the_model(bench, tmp_path):
    result, _ = simulate(bench, tmp_path, tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "cannot open parameter file" in result.stdout + result.stderr


def test_frame_before_lock_stops_the_bench(bench, tmp_path):
    # the ideal line locks 14 edges after the enable, and the frame request comes 5 + 5 cycles in
    result, _ = simulate(bench, tmp_path, IDEAL, "+settle_cycles=5")
    assert result.returncode != 0
    assert "has not locked" in result.stdout + result.stderr


@pytest.mark.parametrize("argument", ["+light_peak_a=6.7u", "+shots=16x", "+window=5", "+tref_ns="])
def test_bad_plusarg_stops_the_bench(bench, tmp_path, argument):
    result, _ = simulate(bench, tmp_path, IDEAL, argument)
    assert result.returncode != 0


def make(tmp_path, *arguments):
    return subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), f"MODEL_BUILD={tmp_path}", *arguments],
                          capture_output=True, text=True, timeout=120)


def test_make_targets_fail_on_a_missing_parameter_file(tmp_path):
    frame = make(tmp_path, "model-frame", f"PARAMS={tmp_path / 'absent.txt'}")
    assert frame.returncode != 0 and "not found" in frame.stderr
    record = make(tmp_path, "model-missed", f"PARAMS={tmp_path / 'absent.txt'}")
    assert record.returncode != 0 and "not found" in record.stderr


def test_make_missed_record_on_the_nominal_test_file(tmp_path):
    result = make(tmp_path, "model-missed", f"PARAMS={NOMINAL}")
    assert result.returncode == 0, result.stdout + result.stderr
    row = next(line for line in result.stdout.splitlines() if line.startswith("missed"))
    fields = row.split()
    assert fields[-2:] == ["1", "1"]
    assert int(fields[1]) == SHOTS


# record table

RECORD = CASES / "model_record_two_shots.txt"


def test_record_table_reads_drops_and_peak(capsys):
    record = record_table.read_record(RECORD)
    assert record["shots"] == 2
    assert record["drops"][9] == pytest.approx(0.050)
    assert record["drops"][3] == pytest.approx(0.030)
    assert record["peak"] == 9
    assert (record["ready"], record["missed"]) == (1, 0)
    assert record_table.main([str(RECORD)]) == 0
    assert "two_shots" in capsys.readouterr().out


def test_record_table_peak_in_either_order(tmp_path):
    text = RECORD.read_text().replace("vrn 9 2 1.750", "vrn 9 2 1.790").replace("vrn 3 2 1.770", "vrn 3 2 1.740")
    swapped = tmp_path / "swapped.txt"
    swapped.write_text(text)
    record = record_table.read_record(swapped)
    assert record["peak"] == 3
    assert record["drops"][3] == pytest.approx(0.060)


@pytest.mark.parametrize("edit", [
    ("vrn 5 1 1.795", "vrn 5 1 1.79x"),
    ("status 1 0", ""),
    ("vrn 12 2 1.790\n", ""),
    ("acc_width", "acc_widths"),
])
def test_record_table_rejects_a_broken_record(tmp_path, edit):
    broken = tmp_path / "broken.txt"
    broken.write_text(RECORD.read_text().replace(*edit))
    assert broken.read_text() != RECORD.read_text()
    with pytest.raises(record_table.RecordError):
        record_table.read_record(broken)
    assert record_table.main([str(broken)]) == 1


def test_record_table_rejects_a_missing_file(tmp_path):
    assert record_table.main([str(tmp_path / "absent.txt")]) == 1



def test_steps_shrink_with_rn_and_the_gain_bends_with_charge(bench, tmp_path):
    width = run(bench, tmp_path, IDEAL, "+lit=0")["acc_width"]
    fitted = {"acc_short_s": width, "acc_long_s": 10 * width}

    # dark: each step is k_RN (V_RN - V_reset) smaller, so V_RN - V_reset follows u <- u (1 - k) - step
    slope = 0.01
    dark = run(bench, tmp_path, parameters(tmp_path, rn_slope=slope, **fitted), "+lit=0")
    for pixel in (0, 9):
        level = 0.0
        for shot in range(1, SHOTS + 1):
            level = level * (1 - slope) - (DARK_SHORT[pixel] + FEEDTHROUGH[pixel])
            assert dark["vrn"][pixel, shot] - RESET[pixel] == pytest.approx(level, abs=1e-12)

    # flat light: the photocharge moves RN by (G + G2 Q) Q at the short width
    peak, bend = 1e-6, 1e25
    light = ["+light_fwhm_s=1e-3", f"+light_peak_a={peak}"]
    plain = run(bench, tmp_path, parameters(tmp_path, **fitted), *light)
    bent = run(bench, tmp_path, parameters(tmp_path, gain2_short=bend, gain2_long=2 * bend, **fitted), *light)
    for pixel in (3, 12):
        charge = plain["charge"][pixel]
        assert bent["charge"][pixel] == pytest.approx(charge, rel=1e-12)
        extra = [b - a for a, b in zip(steps(plain, pixel), steps(bent, pixel))]
        assert extra == pytest.approx([bend * charge ** 2] * SHOTS, rel=1e-9)
