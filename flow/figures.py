import re
import sys
from pathlib import Path

STAGES = Path("sky130hd/sequencer/base")
CORNERS = {"slow": "sky130_fd_sc_hd__ss_", "fast": "sky130_fd_sc_hd__ff_"}

ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$", re.M)
ROUTE_ENTRY = re.compile(r"^\s*violation type:", re.M)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.M)
ANTENNA_PINS = re.compile(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", re.M)
LIBERTY = re.compile(r"^liberty = (\S+)\s*$", re.M)
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
PROBLEM = re.compile(r"^(\[ERROR|\[WARNING|Error|Warning)", re.M)


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


def route_violations(log, report):
    """Violations left by the detailed router, from its last pass in the log and from its report."""
    if not ROUTE_DONE.search(log):
        raise FlowError("the detailed router never completed")
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise FlowError("no violation count from the detailed router")
    count = int(counts[-1])
    listed = len(ROUTE_ENTRY.findall(report))
    if listed != count:
        raise FlowError(f"the router logged {count} violations and its report lists {listed}")
    return count


def antenna_violations(log):
    """Nets that break the antenna rule in the last check of the routed design."""
    nets = ANTENNA_NETS.findall(log)
    pins = ANTENNA_PINS.findall(log)
    if not nets or not pins:
        raise FlowError("no antenna check after detailed routing")
    net_count, pin_count = int(nets[-1]), int(pins[-1])
    if (net_count == 0) != (pin_count == 0):
        raise FlowError(f"antenna check reports {net_count} nets but {pin_count} pins")
    return net_count


def parse_slack(text):
    if text in ("INF", "-INF") or not re.fullmatch(r"-?\d+(\.\d+)?(e-?\d+)?", text):
        raise FlowError(f"slack {text!r} is not a timed figure")
    return float(text)


def corner_slacks(log, corner):
    """Worst setup and hold slack in ns from one corner's timing log."""
    problems = PROBLEM.findall(log)
    if problems:
        line = next(line for line in log.splitlines() if PROBLEM.match(line))
        raise FlowError(f"{corner} corner: {line.strip()}")
    liberty = LIBERTY.findall(log)
    if len(liberty) != 1 or not liberty[0].startswith(CORNERS[corner]):
        raise FlowError(f"{corner} corner: timed with {liberty or 'no library'}")
    slacks = {}
    for kind, value in SLACK.findall(log):
        if kind in slacks:
            raise FlowError(f"{corner} corner: two {kind} slacks")
        slacks[kind] = parse_slack(value)
    if set(slacks) != {"max", "min"}:
        raise FlowError(f"{corner} corner: setup or hold slack missing")
    return slacks["max"], slacks["min"]


def figures(work):
    work = Path(work)
    route_log = read(work / "logs" / STAGES / "5_2_route.log")
    route_report = read(work / "reports" / STAGES / "5_route_drc.rpt")
    read(work / "reports" / STAGES / "drt_antennas.log")

    route = route_violations(route_log, route_report)
    antenna = antenna_violations(route_log)
    result = {"route_drc": route, "antenna_nets": antenna, "violations": route + antenna}

    setups, holds = [], []
    for corner in CORNERS:
        setup, hold = corner_slacks(read(work / f"timing_{corner}.log"), corner)
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
        setups.append(setup)
        holds.append(hold)
    result["setup_slack_ns"] = min(setups)
    result["hold_slack_ns"] = min(holds)
    return result


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m flow.figures WORK_DIR", file=sys.stderr)
        return 2
    try:
        result = figures(argv[0])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
