import os
from pathlib import Path

import pytest

from measure import sequencer_power
from measure.sequencer_power import SequencerPowerError, nearest_library, parse_report, trim_vcd

HEADER = """$timescale 1ps $end
$scope module sequencer_cosim $end
$scope module routed $end
$var wire 1 ! clk $end
$var wire 1 " q $end
$var wire 3 # count [2:0] $end
$upscope $end
$upscope $end
$enddefinitions $end
"""


def clock_record(period_ps=4000, cycles=100, start_ps=0, scope_lines=None):
    """A clock from start_ps, q toggling on every rising edge, count stepping every fourth."""
    lines = [HEADER.rstrip() if scope_lines is None else scope_lines.rstrip(), "#0", "$dumpvars", "0!", "0\"", "b0 #", "$end"]
    q, count = 0, 0
    for cycle in range(cycles):
        rise = start_ps + cycle * period_ps + period_ps // 2
        q ^= 1
        lines += [f"#{rise}", "1!", f"{q}\""]
        if cycle % 4 == 3:
            count = (count + 1) % 8
            lines.append(f"b{count:b} #")
        lines += [f"#{start_ps + (cycle + 1) * period_ps}", "0!"]
    return "\n".join(lines) + "\n"


def changes(text, code):
    body = text.partition("$enddefinitions $end")[2]
    return [line for line in body.splitlines() if line.endswith(code) and not line.startswith("$")]


def times(text):
    return [int(line[1:]) for line in text.partition("$enddefinitions $end")[2].splitlines() if line.startswith("#")]


# the window of the record

def test_window_keeps_the_changes_inside_it():
    window = trim_vcd(clock_record(), 21e-9, 61e-9)
    # ten periods: ten rising and ten falling clock edges, after the value at the start
    assert len(changes(window, "!")) == 1 + 20
    assert len(changes(window, "\"")) == 1 + 10
    assert times(window)[0] == 21000
    assert times(window)[-1] == 61000
    assert min(times(window)) == 21000


def test_window_starts_from_the_values_reached():
    window = trim_vcd(clock_record(), 22e-9, 30e-9)
    body = window.partition("$dumpvars")[2].partition("$end")[0].strip().splitlines()
    # at 22 ns the clock is high, q has toggled six times, count stepped once at 14 ns
    assert body == ["1!", "0\"", "b1 #"]


def test_longer_window_holds_twice_the_edges():
    short = trim_vcd(clock_record(), 101e-9, 141e-9)
    long = trim_vcd(clock_record(), 101e-9, 181e-9)
    assert len(changes(long, "!")) - 1 == 2 * (len(changes(short, "!")) - 1)


def test_window_needs_an_ordered_span_inside_the_record():
    record = clock_record(cycles=10)
    with pytest.raises(SequencerPowerError):
        trim_vcd(record, 30e-9, 20e-9)
    with pytest.raises(SequencerPowerError):
        trim_vcd(record, 20e-9, 60e-9)


def test_garbled_records_fail():
    record = clock_record(cycles=10)
    with pytest.raises(SequencerPowerError):
        trim_vcd(record.replace("$timescale 1ps $end", ""), 1e-9, 20e-9)
    with pytest.raises(SequencerPowerError):
        trim_vcd(record.replace("$enddefinitions $end", ""), 1e-9, 20e-9)
    with pytest.raises(SequencerPowerError):
        trim_vcd(record.replace("#6000\n", "#6k\n"), 1e-9, 20e-9)
    with pytest.raises(SequencerPowerError):
        trim_vcd(record.replace("0!\n", "0%\n", 1), 1e-9, 20e-9)
    with pytest.raises(SequencerPowerError):
        trim_vcd(record.replace("0!\n", "?!\n", 1), 1e-9, 20e-9)


# library of the corner

def kit(tmp_path):
    for name in ["tt_025C_1v80", "tt_100C_1v80", "ss_n40C_1v60", "ss_n40C_1v28", "ss_100C_1v60", "ss_100C_1v40",
                 "ff_n40C_1v95", "ff_n40C_1v76", "ff_100C_1v95", "ff_100C_1v65"]:
        (tmp_path / f"sky130_fd_sc_hd__{name}.lib").write_text("")
    (tmp_path / "sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib").write_text("")
    return sequencer_power.libraries(tmp_path)


@pytest.mark.parametrize("process, volts, celsius, name", [
    ("tt", 1.8, 27, "tt_025C_1v80"),
    ("ss", 1.62, -40, "ss_n40C_1v60"),
    ("ss", 1.62, 85, "ss_100C_1v60"),
    ("ff", 1.98, -40, "ff_n40C_1v95"),
    ("ff", 1.98, 85, "ff_100C_1v95"),
])
def test_nearest_library_of_each_corner(tmp_path, process, volts, celsius, name):
    assert nearest_library(kit(tmp_path), process, volts, celsius).name == f"sky130_fd_sc_hd__{name}.lib"


def test_nearest_library_in_either_order(tmp_path):
    found = kit(tmp_path)
    backwards = dict(reversed(list(found.items())))
    for libraries in (found, backwards):
        assert nearest_library(libraries, "ss", 1.45, 100).name == "sky130_fd_sc_hd__ss_100C_1v40.lib"
        assert nearest_library(libraries, "ss", 1.55, 100).name == "sky130_fd_sc_hd__ss_100C_1v60.lib"


def test_unknown_process_fails(tmp_path):
    with pytest.raises(SequencerPowerError):
        nearest_library(kit(tmp_path), "sf", 1.8, 27)


def test_corner_from_the_environment(tmp_path, monkeypatch):
    kit(tmp_path)
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    monkeypatch.setenv("SIGNOFF_VDD", "1.98")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert sequencer_power.corner_library(tmp_path).name == "sky130_fd_sc_hd__ff_n40C_1v95.lib"
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(SequencerPowerError):
        sequencer_power.corner_library(tmp_path)


# the power report

REPORT = """Annotated 1156 pin activities.
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           4.246293e-04 1.067891e-05 4.559737e-10 4.353087e-04  41.1%
Combinational        1.097906e-04 1.267928e-04 9.718022e-10 2.365844e-04  22.3%
Clock                2.285904e-04 1.587674e-04 6.347670e-11 3.873578e-04  36.6%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                7.630104e-04 2.962391e-04 1.491252e-09 1.059251e-03 100.0%
                            72.0%        28.0%         0.0%
"""


def test_report_groups():
    groups = parse_report(REPORT)
    assert groups["Total"] == pytest.approx(1.059251e-3)
    assert groups["Sequential"] == pytest.approx(4.353087e-4)
    assert groups["Clock"] == pytest.approx(3.873578e-4)
    assert groups["Combinational"] == pytest.approx(2.365844e-4)


def test_report_without_total_or_activity_fails():
    with pytest.raises(SequencerPowerError):
        parse_report("\n".join(line for line in REPORT.splitlines() if not line.startswith("Total")))
    with pytest.raises(SequencerPowerError):
        parse_report(REPORT.replace("Annotated 1156", "Annotated 0"))
    with pytest.raises(SequencerPowerError):
        parse_report(REPORT.replace("Annotated 1156 pin activities.\n", ""))
    with pytest.raises(SequencerPowerError):
        parse_report(REPORT.replace("1.059251e-03", "1.05925le-03"))


# the routed design, which make builds before the tests

def routed_power(tmp_path, period_ps, scope_lines=None):
    record = tmp_path / "sequencer.vcd"
    record.write_text(clock_record(period_ps=period_ps, cycles=60, scope_lines=scope_lines))
    liberty = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    return sequencer_power.sequencer_power_mw(record, 10 * period_ps * 1e-12, 50 * period_ps * 1e-12,
                                              period_ps * 1e-12, liberty)


def test_power_of_the_routed_design_follows_the_clock(tmp_path):
    fast = routed_power(tmp_path, 4000)
    slow = routed_power(tmp_path, 8000)
    assert 0.01 < fast["total"] < 5
    assert fast["total"] == pytest.approx(2 * slow["total"], rel=0.02)
    assert fast["sequential"] + fast["combinational"] + fast["clock"] == pytest.approx(fast["total"], rel=1e-3)


def test_record_of_another_scope_fails(tmp_path):
    with pytest.raises(SequencerPowerError):
        routed_power(tmp_path, 4000, HEADER.replace("module routed", "module elsewhere"))


def test_missing_design_or_record_fails(tmp_path):
    with pytest.raises(SequencerPowerError):
        sequencer_power.sequencer_power_mw(tmp_path / "none.vcd", 0, 1e-8, 4e-9, "x.lib")
    record = tmp_path / "sequencer.vcd"
    record.write_text(clock_record())
    with pytest.raises(SequencerPowerError):
        sequencer_power.sequencer_power_mw(record, 0, 1e-7, 4e-9, "x.lib", routed=tmp_path)
