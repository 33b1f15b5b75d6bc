import shutil
from pathlib import Path

import pytest

from flow import figures
from flow.figures import FlowError

CASES = Path(__file__).parent / "cases" / "flow"


def work_area(tmp_path, route="route_clean", slow="timing_slow", fast="timing_fast"):
    logs = tmp_path / "logs" / figures.STAGES
    reports = tmp_path / "reports" / figures.STAGES
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / f"{route}.log", logs / "5_2_route.log")
    shutil.copy(CASES / f"{route}.rpt", reports / "5_route_drc.rpt")
    (reports / "drt_antennas.log").write_text("")
    shutil.copy(CASES / f"{slow}.log", tmp_path / "timing_slow.log")
    shutil.copy(CASES / f"{fast}.log", tmp_path / "timing_fast.log")
    return tmp_path


def text(name):
    return (CASES / name).read_text()


# router and antenna counts

def test_route_count_is_the_last_pass():
    assert figures.route_violations(text("route_clean.log"), "") == 0
    assert figures.route_violations(text("route_dirty.log"), text("route_dirty.rpt")) == 2


def test_route_count_must_match_report():
    with pytest.raises(FlowError, match="report lists 2"):
        figures.route_violations(text("route_clean.log"), text("route_dirty.rpt"))


def test_unfinished_route_fails():
    with pytest.raises(FlowError, match="never completed"):
        figures.route_violations(text("route_unfinished.log"), "")


def test_antenna_count_is_the_last_check():
    assert figures.antenna_violations(text("route_dirty.log")) == 1
    assert figures.antenna_violations(text("route_clean.log")) == 0


def test_missing_antenna_check_fails():
    with pytest.raises(FlowError, match="no antenna check"):
        figures.antenna_violations(text("route_unfinished.log"))


def test_violations_add_router_and_antenna(tmp_path):
    result = figures.figures(work_area(tmp_path, route="route_dirty"))
    assert (result["route_drc"], result["antenna_nets"], result["violations"]) == (2, 1, 3)


# slack per corner and worst of the two

def test_setup_and_hold_kept_apart():
    assert figures.corner_slacks(text("timing_slow.log"), "slow") == (0.3125, 0.875)


def test_negative_slack_keeps_its_sign():
    assert figures.corner_slacks(text("timing_negative.log"), "slow") == (-0.0625, -0.0156)


def test_worst_of_the_corners_in_both_orders(tmp_path):
    result = figures.figures(work_area(tmp_path / "a"))
    assert (result["setup_slack_ns"], result["hold_slack_ns"]) == (0.3125, 0.1875)

    # same values under the other corner's library names
    swapped = work_area(tmp_path / "b")
    (swapped / "timing_slow.log").write_text(
        text("timing_fast.log").replace("ff_n40C_1v95", "ss_100C_1v60"))
    (swapped / "timing_fast.log").write_text(
        text("timing_slow.log").replace("ss_100C_1v60", "ff_n40C_1v95"))
    result = figures.figures(swapped)
    assert (result["setup_slack_ns"], result["hold_slack_ns"]) == (0.3125, 0.1875)


def test_wrong_library_for_the_corner_fails():
    with pytest.raises(FlowError, match="timed with"):
        figures.corner_slacks(text("timing_fast.log"), "slow")


@pytest.mark.parametrize("case", ["timing_unconstrained", "timing_no_hold", "timing_warning"])
def test_unusable_timing_log_fails(case):
    corner = "fast" if case == "timing_no_hold" else "slow"
    with pytest.raises(FlowError):
        figures.corner_slacks(text(f"{case}.log"), corner)


# missing reports

def test_missing_report_fails(tmp_path, capsys):
    work = work_area(tmp_path)
    (work / "reports" / figures.STAGES / "5_route_drc.rpt").unlink()
    assert figures.main([str(work)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_missing_corner_log_fails(tmp_path):
    work = work_area(tmp_path)
    (work / "timing_fast.log").unlink()
    with pytest.raises(FlowError, match="cannot read"):
        figures.figures(work)


def test_main_prints_figures(tmp_path, capsys):
    assert figures.main([str(work_area(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "violations = 0" in lines
    assert "setup_slack_ns = 0.3125" in lines
    assert "hold_slack_ns = 0.1875" in lines
