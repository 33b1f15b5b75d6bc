"""Datasheet of the streak row from the tables and run folders that the last signoff run left.

Every figure is read from that run and tagged with its view. A figure that the run did not
make is written as missing."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from measure import transfer
from measure.table import TableError, read_table

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
PIXELS = 16
TAPS = 20
TREF_NS = 4.0
PULSE_PEAK_NS = 3.0
PULSE_FWHM_NS = 2.0
FULL_SIGNAL_MV = 400.0

# benches whose circuit holds the pixel row extracted from its layout
EXTRACTED = {"row", "transfer", "model"}
VIEW_NOTE = {
    "extracted": "pixel row extracted from its layout (capacitance only), other blocks from their schematics",
    "schematic": "every block from its schematic",
    "model": "the real-number model",
    "layout": "the drawn pixel row",
    "routed": "the sequencer's routed netlist, its parasitics and Liberty",
    "extracted and routed": "the extracted view of the analog blocks with the routed view of the sequencer",
}
MISSING = "missing"


class DatasheetError(ValueError):
    pass


def view(bench):
    return "extracted" if bench in EXTRACTED else "schematic"


def read_figures(path):
    """name = number lines of a post.log; an unreadable line of that form fails."""
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
    return figures


class Run:
    """Figures of one signoff run, by bench and run folder."""

    def __init__(self, folder, config="streak_row"):
        self.folder = Path(folder)
        self.spec = self.folder / config / "spec"
        label = self.folder / "run.txt"
        if not label.is_file():
            raise DatasheetError(f"{label}: missing, so the run cannot be named")
        self.name = label.read_text().strip()
        if not self.name:
            raise DatasheetError(f"{label}: empty")
        values = self.spec / "values.csv"
        if not values.is_file():
            raise DatasheetError(f"{values}: missing")
        self.rows = read_values(values)
        self._cache = {}

    def figures(self, bench, point):
        key = (bench, point)
        if key not in self._cache:
            # a deck bench's figures come from its post script, a command bench's from the command
            folder = self.spec / bench / point
            log = next((folder / name for name in ("post.log", "command.log") if (folder / name).is_file()), None)
            self._cache[key] = read_figures(log) if log else None
        return self._cache[key]

    def figure(self, bench, point, name):
        figures = self.figures(bench, point)
        if figures is None:
            return None
        return figures.get(name)

    def points(self, bench):
        folder = self.spec / bench
        if not folder.is_dir():
            return []
        return sorted(path.name for path in folder.iterdir()
                      if (path / "post.log").is_file() or (path / "command.log").is_file())


def read_values(path):
    """Rows of values.csv: row name to a list of (where, value, unit, netlist)."""
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected columns {reader.fieldnames}")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"]) if record["value"] != "" else None
            except ValueError:
                raise DatasheetError(f"{path}:{number}: {record['value']!r} is not a number") from None
            rows.setdefault(record["row"], []).append((record["where"], value, record["unit"], record["netlist"]))
    return rows


def number(value, digits=3):
    if value is None:
        return MISSING
    if value == 0:
        return "0"
    return f"{value:.{digits}g}"


def cell(value, bench, digits=3, tag=None):
    if value is None:
        return MISSING
    return f"{number(value, digits)} ({tag or view(bench)})"


def settle_cycles(limits):
    corners = tomllib.loads(Path(limits).read_text()).get("corner", [])
    found = {corner["name"]: corner.get("params", {}).get("settle_cycles") for corner in corners}
    return {name: found.get(name) for name in CORNERS}


def tap_inl(taps_ps):
    """INL of each tap in taps, against the straight line through all of them."""
    taps = np.arange(1, len(taps_ps) + 1)
    slope, offset = np.polyfit(taps, taps_ps, 1)
    return (np.asarray(taps_ps) - (slope * taps + offset)) / slope, slope


def worst(run, row):
    values = [(where, value) for where, value, _, _ in run.rows.get(row, []) if value is not None]
    if not values:
        return None, None
    return max(values, key=lambda item: abs(item[1]))


def spread(run, row):
    values = [value for _, value, _, _ in run.rows.get(row, []) if value is not None]
    if len(values) < 2:
        return None
    return float(np.std(values, ddof=1))


def plot_profile(run, out):
    import matplotlib.pyplot as plt

    figures = run.figures("row", "tt")
    if figures is None or any(f"pixel{p}_mv" not in figures for p in range(PIXELS)):
        return False
    profile = np.array([figures[f"pixel{p}_mv"] for p in range(PIXELS)])
    if any(f"tap{k}_ps" not in figures for k in range(1, TAPS + 1)):
        return False
    taps = np.array([figures[f"tap{k}_ps"] for k in range(1, TAPS + 1)]) * 1e-3
    centres = (taps[:PIXELS] + taps[4:PIXELS + 4]) / 2
    time = np.linspace(0, 8, 400)
    sigma = PULSE_FWHM_NS / 2.3548
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.plot(centres, profile, "o-", label="captured, dark-subtracted column")
    axes.plot(time, profile.max() * np.exp(-0.5 * ((time - PULSE_PEAK_NS) / sigma) ** 2), "--", label="light pulse, scaled")
    axes.set_xlabel("time after the trigger (ns), window centres at the gates")
    axes.set_ylabel("signal (mV)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    return True


def plot_vrn(run, out):
    import matplotlib.pyplot as plt

    figures = run.figures("row", "tt")
    if figures is None or any(f"vrn_shot{s}_v" not in figures for s in range(17)):
        return False
    vrn = [figures[f"vrn_shot{s}_v"] for s in range(17)]
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.plot(range(17), vrn, "o-")
    axes.set_xlabel("shot")
    axes.set_ylabel("V_RN of the peak pixel (V)")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    return True


def plot_taps(run, out):
    import matplotlib.pyplot as plt

    figures = run.figures("taps", "tt")
    if figures is None or any(f"tap{k}_ps" not in figures for k in range(1, TAPS + 1)):
        return False
    taps_ps = np.array([figures[f"tap{k}_ps"] for k in range(1, TAPS + 1)])
    inl, _ = tap_inl(taps_ps)
    figure, first = plt.subplots(figsize=(5, 3), dpi=100)
    first.plot(range(1, TAPS + 1), taps_ps, "o-", label="tap time")
    first.set_xlabel("tap")
    first.set_ylabel("time after the trigger (ps)")
    second = first.twinx()
    second.plot(range(1, TAPS + 1), inl, "s--", color="tab:red", label="INL")
    second.set_ylabel("INL (taps)")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    return True


def plot_transfer(run, out):
    import matplotlib.pyplot as plt

    path = run.spec / "transfer" / "tt" / "transfer.txt"
    if not path.is_file():
        return False
    names = ["time", "acc_gate", "rn_reset_b"] + [f"rn{p}" for p in range(PIXELS)] + [f"in{p}" for p in range(PIXELS)]
    try:
        table = read_table(path, names)
    except TableError as problem:
        raise DatasheetError(f"{path}: {problem}") from None
    time = table["time"]
    groups = transfer.segments(time, table["acc_gate"], table["rn_reset_b"])
    short, long = groups[0][0], groups[1][0]
    inputs = [transfer.sample(time, table[f"in{p}"], long[0] - transfer.BEFORE_S) for p in range(PIXELS)]
    short_drops = [1e3 * transfer.drops(time, table[f"rn{p}"], short) for p in range(PIXELS)]
    long_drops = [1e3 * transfer.drops(time, table[f"rn{p}"], long) for p in range(PIXELS)]
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.plot(inputs, short_drops, "o-", label=f"Acc {1e9 * (short[1] - short[0]):.1f} ns")
    axes.plot(inputs, long_drops, "s--", label=f"Acc {1e9 * (long[1] - long[0]):.1f} ns")
    axes.set_xlabel("IN before the transfer (V)")
    axes.set_ylabel("RN step of one shot (mV)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    return True


def corner_table(run, header, rows):
    """rows: (label, bench, point pattern with {corner}, figure, scale, digits[, view tag])."""
    lines = ["| " + " | ".join([header] + CORNERS) + " |", "|" + "---|" * (len(CORNERS) + 1)]
    for label, bench, pattern, name, scale, digits, *tag in rows:
        values = []
        for corner in CORNERS:
            value = run.figure(bench, pattern.format(corner=corner), name)
            values.append(cell(None if value is None else value * scale, bench, digits, *tag))
        lines.append("| " + " | ".join([label] + values) + " |")
    return lines


def write(run, limits, doc):
    doc = Path(doc)
    plots = {
        "datasheet_profile.png": plot_profile,
        "datasheet_vrn.png": plot_vrn,
        "datasheet_taps.png": plot_taps,
        "datasheet_transfer.png": plot_transfer,
    }
    made = {name: maker(run, doc / name) for name, maker in plots.items()}
    settle = settle_cycles(limits)
    lines = [
        "# adaptive-streak-row datasheet",
        "",
        "The streak row holds 16 time-gated pixels that accumulate the charge of repeated light pulses "
        "on their readout nodes, behind a DLL of 16 current-starved stages that sets 250 ps a tap at a "
        "4 ns reference. This page is written by `make datasheet` from the last signoff run, "
        f"{run.name}. Each figure gives its view in parentheses:",
        "",
        "| View | Circuit simulated |",
        "|---|---|",
    ]
    lines += [f"| {name} | {text} |" for name, text in VIEW_NOTE.items()]
    lines += ["", "## Main curves", ""]
    captions = {
        "datasheet_profile.png": "Captured profile against the light pulse at tt (row bench, extracted).",
        "datasheet_vrn.png": "V_RN of the peak pixel after each shot of the light frame at tt (row bench, extracted).",
        "datasheet_taps.png": "Tap times after the trigger and their INL at tt (taps bench, schematic).",
        "datasheet_transfer.png": "RN step of one shot against IN at two Acc widths at tt (transfer bench, extracted).",
    }
    for name, caption in captions.items():
        if made[name]:
            lines += [f"![{caption}]({name})", "", caption, ""]
        else:
            lines += [f"{caption} {MISSING}: the run left no figures for it.", ""]
    lines += ["![Drawn pixel row](pixel_row.png)", "",
              "The drawn pixel row (layout, from `make layout-picture`).", ""]

    lines += ["## Timing", ""]
    lines += corner_table(run, "Figure", [
        ("t0, trigger to tap 0 (ns)", "taps", "{corner}", "t0_ns", 1, 4),
        ("first window opens, tap 1 (ns)", "taps", "{corner}", "tap1_ps", 1e-3, 4),
        ("last window closes, tap 20 (ns)", "taps", "{corner}", "tap20_ps", 1e-3, 4),
        ("lock from enable at 4 ns, vctrl starting at vdd (cycles)", "dll", "{corner}_tref_ns_4", "lock_cycles", 1, 3),
    ])
    waits = [f"{settle[c]} cycles, {number(settle[c] * TREF_NS / 1e3, 3)} us" if settle[c] else MISSING for c in CORNERS]
    lines += ["| wait after enable before the first frame, vctrl starting at vdd (locked corners' settle_cycles) | " + " | ".join(waits) + " |", ""]
    lines += ["Both lock figures start from vctrl at vdd, which it reaches once dll_en has been held low while vdd "
              "ramps up and for 2 us after.", ""]
    lines += ["The capture range after the trigger runs from the first window's opening to the last one's "
              "closing, taken at the pixel switch gates. The aperture of each pixel opens and closes before "
              "its gate edges (design notes, \"Aperture of a pixel\"), by the offsets that the model bench prints.", ""]
    lines += corner_table(run, "Aperture (model bench fit)", [
        ("open offset (ps)", "model", "{corner}", "model_open_offset_ps", 1, 3),
        ("close offset, dim pixel (ps)", "model", "{corner}", "model_close_offset_dim_ps", 1, 3),
        ("close offset, bright pixel (ps)", "model", "{corner}", "model_close_offset_bright_ps", 1, 3),
    ])

    lines += ["", "## Budgets", "", "### Static phase error", ""]
    mismatch_where, mismatch = worst(run, "dll_phase_error_mismatch")
    lines += corner_table(run, "Term (ps)", [
        ("pump net charge on coincident edges, over I_cp", "pump", "{corner}", "offset_ps", 1, 3),
        ("line error at 4 ns, nominal", "dll", "{corner}_tref_ns_4", "phase_error_ps", 1, 3),
        ("line error at 12 ns, nominal", "dll", "{corner}_tref_ns_12", "phase_error_ps", 1, 3),
        ("phase detector reset pulse", "dll", "{corner}_tref_ns_4", "reset_ps", 1, 3),
    ])
    lines += ["",
              f"Under fixed-seed mismatch at ss_hot and 4 ns the worst line error is {cell(mismatch, 'dll')}"
              f" ({mismatch_where or MISSING}), with a spread of {cell(spread(run, 'dll_phase_error_mismatch'), 'dll')} ps"
              " (one sigma over the samples). The paths of the phase detector are not measured apart from the "
              f"loop, so their share is {MISSING}.", ""]

    lines += ["### Tap mismatch", ""]
    for row, text in [("taps_inl_mismatch", "INL under mismatch (taps)"), ("taps_dnl_mismatch", "DNL under mismatch (%)"),
                      ("taps_inl", "INL, nominal (taps)"), ("taps_dnl", "DNL, nominal (%)")]:
        where, value = worst(run, row)
        lines.append(f"- {text}: worst {cell(value, 'taps')} at {where or MISSING}, spread {cell(spread(run, row), 'taps')}.")
    lines += ["", "### Transfer nonlinearity", ""]
    for row, text, bench in [("accumulation_linearity", "peak pixel V_RN over 16 shots, line error (% of full signal)", "row"),
                             ("transfer_gain", "transfer slope at a 3 ns Acc pulse against 30 ns (%)", "transfer"),
                             ("stretch_32_shots", "V_RN over 32 half shots, line error (% of full signal)", "transfer")]:
        where, value = worst(run, row)
        lines.append(f"- {text}: worst {cell(value, bench)} at {where or MISSING}.")

    lines += ["", "### Noise", ""]
    lines += corner_table(run, "Term (mV rms at the column)", [
        ("kTC of RN", "noise", "{corner}_temp_85", "ktc_rn_mv", 1, 3),
        ("kTC of IN", "noise", "{corner}_temp_85", "ktc_in_mv", 1, 3),
        ("follower and sink", "noise", "{corner}_temp_85", "follower_noise_mv", 1, 3),
        ("read noise, total", "noise", "{corner}_temp_85", "read_noise_mv", 1, 3),
    ])
    lines += ["", "### Jitter", ""]
    lines += corner_table(run, "Term", [
        ("stage jitter (fs rms)", "jitter", "{corner}", "stage_jitter_fs", 1, 3),
        ("master line, 16 stages (ps rms)", "jitter", "{corner}", "line_jitter_ps", 1, 3),
    ])
    lines += ["", "The jitter is an estimate from .noise of one stage at its switching point, the noise current "
              "integrated over one stage delay and turned into time by the edge slope.", ""]

    lines += ["## Power at tt, 4 ns reference and 50 MHz shots", ""]
    dll_ua = run.figure("dll", "tt_tref_ns_4", "supply_ua")
    dll_mw = None if dll_ua is None else 1.8 * dll_ua * 1e-3
    vdd_mw = run.figure("row", "tt", "power_vdd_mw")
    rest = None if dll_mw is None or vdd_mw is None else vdd_mw - dll_mw

    def row_figure(name, tag=None):
        return cell(run.figure("row", "tt", name), "row", tag=tag)

    lines += ["| Block | Power (mW) |", "|---|---|",
              f"| DLL with its master line, phase detector and pump | {cell(dll_mw, 'dll')} |",
              f"| mirror line, launch, window selects, row drivers and pixel row on vdd | {cell(rest, 'row')} |",
              f"| Acc gate rail (vacc) | {row_figure('power_vacc_mw')} |",
              f"| photodiode reset rail (vrpd) | {row_figure('power_vrpd_mw')} |",
              f"| analog blocks | {row_figure('power_analog_mw')} |",
              f"| sequencer registers | {row_figure('power_sequencer_registers_mw', 'routed')} |",
              f"| sequencer logic | {row_figure('power_sequencer_logic_mw', 'routed')} |",
              f"| sequencer clock gates and clock nets | {row_figure('power_sequencer_clock_mw', 'routed')} |",
              f"| sequencer | {row_figure('power_sequencer_mw', 'routed')} |",
              f"| whole IP | {row_figure('power_mw', 'extracted and routed')} |", ""]
    lines += ["The DLL figure comes from the dll bench at 4 ns, its supply current at the corner's 1.8 V, and the "
              "second line is the row bench's vdd power less it. The sequencer's figures are OpenSTA's power of the "
              "flow's routed netlist with its extracted parasitics and the typical Liberty (sky130_fd_sc_hd__tt_025C_1v80), "
              "over the same 16 shots, with the activity of that netlist co-simulated beside the sequencer that drives "
              "the row.", ""]

    lines += ["## Model", ""]
    lines += corner_table(run, "Figure", [
        ("V_RN after 16 shots, model against transistors (% of full signal)", "model", "{corner}", "vrn_error_pct", 1, 3,
         "model against extracted"),
        ("V_RN drop of the peak pixel, transistors (mV)", "model", "{corner}", "model_peak_drop_tran_mv", 1, 4),
        ("V_RN drop of the peak pixel, model (mV)", "model", "{corner}", "model_peak_drop_model_mv", 1, 4, "model"),
    ])
    lines += ["", "The model bench fits the model's parameters from block runs at each corner and compares its V_RN "
              "after the 16th shot of a light frame with one whole-row run on the transistors.", ""]
    doc.joinpath("datasheet.md").write_text("\n".join(lines))
    return made


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.datasheet", description=__doc__)
    parser.add_argument("--run", default="build/signoff", help="folder of the signoff run, holding run.txt")
    parser.add_argument("--limits", default="signoff/streak_row.limits.toml")
    parser.add_argument("--doc", default="doc")
    args = parser.parse_args(argv)
    try:
        made = write(Run(args.run), args.limits, args.doc)
    except (DatasheetError, transfer.TransferError, OSError) as problem:
        print(f"datasheet: {problem}", file=sys.stderr)
        return 1
    for name, done in made.items():
        print(f"datasheet: {name} {'written' if done else MISSING}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
