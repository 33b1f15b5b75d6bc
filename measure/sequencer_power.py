"""Power of the routed sequencer over a window of its co-simulated activity.

The co-simulation runs the flow's routed netlist beside the sequencer that
drives the row and records every net of it in a VCD. The window of that record
is cut out, and OpenSTA reads it onto the routed design with its extracted
parasitics and the kit's Liberty nearest to the corner.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ROUTED = ROOT / "build" / "sequencer" / "results" / "sky130hd" / "sequencer" / "base"
SCRIPT = Path(__file__).with_suffix(".tcl")
SCOPE = "sequencer_cosim/routed"
GROUPS = ("Sequential", "Combinational", "Clock", "Total")
TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class SequencerPowerError(ValueError):
    pass


def _timescale(header):
    match = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", header)
    if not match:
        raise SequencerPowerError("the activity record has no timescale")
    return int(match.group(1)) * TIME_UNITS[match.group(2)]


def trim_vcd(text, start, stop):
    """The record between start and stop (s): every value at start, then the changes up to stop."""
    if not stop > start:
        raise SequencerPowerError(f"the window {start:g} to {stop:g} s is empty")
    head, marker, body = text.partition("$enddefinitions")
    if not marker:
        raise SequencerPowerError("the activity record has no $enddefinitions")
    _, end, body = body.partition("$end")
    if not end:
        raise SequencerPowerError("the activity record's definitions are not closed")
    unit = _timescale(head)
    codes = list(dict.fromkeys(re.findall(r"\$var\s+\S+\s+\d+\s+(\S+)\s", head)))
    if not codes:
        raise SequencerPowerError("the activity record declares no signal")
    first, last = round(start / unit), round(stop / unit)

    values = {}
    changes = []
    now = None
    reached = False
    for number, line in enumerate(body.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line.startswith("#"):
            try:
                now = int(line[1:])
            except ValueError:
                raise SequencerPowerError(f"activity record line {number}: bad time {line!r}") from None
            if now >= last:
                reached = True
                break
            continue
        if now is None:
            raise SequencerPowerError(f"activity record line {number}: a value before the first time")
        if line[0] in "01xzXZ":
            code, value = line[1:], line[0]
        elif line[0] in "bBrR":
            value, _, code = line.partition(" ")
        else:
            raise SequencerPowerError(f"activity record line {number}: cannot read {line!r}")
        if code not in codes:
            raise SequencerPowerError(f"activity record line {number}: undeclared signal {code!r}")
        if now <= first:
            values[code] = value
        else:
            changes.append((now, code, value))
    if not reached:
        raise SequencerPowerError("the activity record ends before the window does")
    missing = [code for code in codes if code not in values]
    if missing:
        raise SequencerPowerError(f"{len(missing)} signals have no value at the window's start")

    def line(code, value):
        return value + code if len(value) == 1 else f"{value} {code}"

    out = [head.rstrip(), "$enddefinitions $end", f"#{first}", "$dumpvars"]
    out += [line(code, values[code]) for code in codes]
    out.append("$end")
    time = first
    for when, code, value in changes:
        if when != time:
            out.append(f"#{when}")
            time = when
        out.append(line(code, value))
    out.append(f"#{last}")
    return "\n".join(out) + "\n"


def libraries(folder):
    """The kit's Liberty corners in folder: {path: (process, volts, celsius)}."""
    found = {}
    for path in Path(folder).glob("sky130_fd_sc_hd__*.lib"):
        match = re.fullmatch(r"sky130_fd_sc_hd__(tt|ss|ff)_(n?)(\d+)C_(\d)v(\d\d)\.lib", path.name)
        if match:
            process, minus, degrees, volts, hundredths = match.groups()
            found[path] = (process, int(volts) + int(hundredths) / 100, -int(degrees) if minus else int(degrees))
    return found


def nearest_library(found, process, volts, celsius):
    """The library of the same process nearest in temperature, then in supply."""
    matching = [(abs(temp - celsius), abs(supply - volts), str(path)) for path, (kind, supply, temp) in found.items()
                if kind == process]
    if not matching:
        raise SequencerPowerError(f"the kit has no sky130_fd_sc_hd Liberty for process {process}")
    return Path(min(matching)[2])


def parse_report(text):
    """Group totals of report_power, in W."""
    groups = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in GROUPS and len(fields) == 6 and fields[5].endswith("%"):
            try:
                groups[fields[0]] = float(fields[4])
            except ValueError:
                raise SequencerPowerError(f"cannot read the power report line {line.strip()!r}") from None
    missing = [group for group in GROUPS if group not in groups]
    if missing:
        raise SequencerPowerError(f"the power report has no {', '.join(missing)} line")
    match = re.search(r"Annotated (\d+) pin activities", text)
    if not match or int(match.group(1)) == 0:
        raise SequencerPowerError("the activity record annotated no pin of the routed design")
    return groups


def sequencer_power_mw(vcd, start, stop, period, liberty, routed=ROUTED, scope=SCOPE):
    """Power of the routed sequencer over the window, in mW, with its parts."""
    vcd = Path(vcd)
    if not vcd.is_file():
        raise SequencerPowerError(f"{vcd}: no activity record")
    design = {"SEQUENCER_ODB": Path(routed) / "6_final.odb", "SEQUENCER_SPEF": Path(routed) / "6_final.spef"}
    for path in design.values():
        if not path.is_file():
            raise SequencerPowerError(f"{path}: the routed sequencer is missing (make sequencer-netlist)")
    if not period > 0:
        raise SequencerPowerError(f"clock period {period:g} s is not positive")

    with tempfile.TemporaryDirectory() as folder:
        window = Path(folder) / "window.vcd"
        window.write_text(trim_vcd(vcd.read_text(errors="replace"), start, stop))
        environment = dict(os.environ, SEQUENCER_LIBERTY=str(liberty), SEQUENCER_VCD=str(window),
                           SEQUENCER_SCOPE=scope, SEQUENCER_PERIOD_NS=f"{period * 1e9:.6f}",
                           **{name: str(path) for name, path in design.items()})
        try:
            result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                                    capture_output=True, text=True, env=environment, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as problem:
            raise SequencerPowerError(f"openroad did not run: {problem}") from None
    if result.returncode != 0 or re.search(r"^\[?ERROR", result.stdout + result.stderr, re.M):
        raise SequencerPowerError(f"openroad failed: {(result.stdout + result.stderr).strip()[-400:]}")
    groups = parse_report(result.stdout)
    return {name.lower(): 1e3 * value for name, value in groups.items()}


def corner_library(folder):
    """The Liberty for the corner that signoff names in the environment."""
    if not Path(folder).is_dir():
        raise SequencerPowerError(f"{folder}: no Liberty folder; PDK_ROOT must name the kit")
    try:
        process = os.environ["SIGNOFF_PROCESS"]
        volts = float(os.environ["SIGNOFF_VDD"])
        celsius = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as name:
        raise SequencerPowerError(f"{name.args[0]} is not set") from None
    except ValueError:
        raise SequencerPowerError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    return nearest_library(libraries(folder), process, volts, celsius)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.sequencer_power", description=__doc__)
    parser.add_argument("--vcd", required=True, help="activity record of a co-simulated run")
    parser.add_argument("--start", type=float, required=True, help="window start, s")
    parser.add_argument("--stop", type=float, required=True, help="window end, s")
    parser.add_argument("--period", type=float, default=4e-9, help="reference period, s")
    parser.add_argument("--liberty", required=True, help="Liberty of the corner")
    args = parser.parse_args(argv)
    try:
        parts = sequencer_power_mw(args.vcd, args.start, args.stop, args.period, args.liberty)
    except SequencerPowerError as problem:
        print(f"sequencer_power: {problem}", file=sys.stderr)
        return 1
    for name, value in parts.items():
        print(f"sequencer_{name}_mw = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
