"""Table of the whole-row figures, read from the post output of one run of the row bench."""

import math
import re
import sys
from pathlib import Path

TAPS = 20
PIXELS = 16
SHOTS = 16
FIGURE = re.compile(r"(\w+) = (.*)")


class TableError(ValueError):
    pass


def wanted():
    names = [f"tap{tap}_ps" for tap in range(1, TAPS + 1)]
    names += [f"pixel{pixel}_mv" for pixel in range(PIXELS)]
    names += ["fwhm_ns", "peak_error_taps", "signal_mv", "peak_pixel"]
    names += [f"vrn_shot{shot}_v" for shot in range(SHOTS + 1)]
    return names


def read_figures(path):
    """The figures that the post printed as 'name = value', every one that the table needs."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no post output")
    names = set(wanted())
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE.fullmatch(line.strip())
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise TableError(f"{path}:{number}: {match[1]} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise TableError(f"{path}:{number}: {match[1]} is not a number: {match[2]}") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: {match[1]} is not finite")
        found[match[1]] = value
    if missing := [name for name in wanted() if name not in found]:
        shown = ", ".join(missing[:6]) + (f" and {len(missing) - 6} more" if len(missing) > 6 else "")
        raise TableError(f"{path}: no value for {shown}")
    peak = found["peak_pixel"]
    if peak != int(peak) or not 0 <= peak < PIXELS:
        raise TableError(f"{path}: peak_pixel {peak} is not a pixel of the row")
    return found


def table(figures):
    lines = ["tap  trig to edge (ps)"]
    lines += [f"{tap:>3}  {figures[f'tap{tap}_ps']:8.1f}" for tap in range(1, TAPS + 1)]

    lines += ["", "pixel  profile (mV)"]
    lines += [f"{pixel:>5}  {figures[f'pixel{pixel}_mv']:7.1f}" for pixel in range(PIXELS)]

    peak = int(figures["peak_pixel"])
    lines += [
        "",
        f"FWHM        {figures['fwhm_ns']:.3f} ns",
        f"peak error  {figures['peak_error_taps']:.3f} taps",
        f"signal      {figures['signal_mv']:.1f} mV (pixel {peak})",
        "",
        f"shot  V_RN of pixel {peak} (V)",
    ]
    lines += [f"{shot:>4}  {figures[f'vrn_shot{shot}_v']:.4f}" for shot in range(SHOTS + 1)]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m measure.row_table RUN_FOLDER/post.log", file=sys.stderr)
        return 2
    try:
        figures = read_figures(argv[0])
    except TableError as error:
        print(f"row_table: {error}", file=sys.stderr)
        return 1
    print(table(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
