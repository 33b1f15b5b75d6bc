"""Entry point shared by the benches' post scripts."""

import math
import os
import sys
from pathlib import Path


class LogError(ValueError):
    pass


def analysis_seconds(log):
    """CPU time of the transient, as ngspice's rusage prints it."""
    log = Path(log)
    if not log.is_file():
        raise LogError(f"{log}: no simulator log")
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith("Total analysis time (seconds) ="):
            try:
                return float(line.split("=", 1)[1])
            except ValueError:
                break
    raise LogError(f"{log}: no analysis time")


def run(name, compute):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = compute(Path(folder))
    except ValueError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    # signoff judges every printed line, so a bad figure stops the whole print
    for figure, value in figures.items():
        if not math.isfinite(value):
            print(f"{name}: {figure} is not finite", file=sys.stderr)
            return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0
