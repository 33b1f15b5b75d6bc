"""Model bench: block runs, the fit, one whole-row light frame on the transistors and the model's frame.

Run by signoff as a command bench in $SIGNOFF_DIR. --reuse DIR reads the runs that an earlier bench
left in DIR and fits and compares again without ngspice. --fit-only stops after the parameter file.
--equations-only compares the frame with the model's equations as measure.model_fit evaluates them,
and prints no vrn_error_pct.
"""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import model_decks, model_fit, model_frame, model_line, model_pixel
from measure.post import analysis_seconds
from measure.table import read_table

TREF_S = 4e-9
SETTINGS = "model_bench.txt"


class BenchError(ValueError):
    pass


def write_settings(folder, settings):
    text = "".join(f"{name} {value}\n" for name, value in settings.items())
    (folder / SETTINGS).write_text(text)


def read_settings(folder):
    path = folder / SETTINGS
    if not path.is_file():
        raise BenchError(f"{path}: no settings of the earlier run")
    settings = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise BenchError(f"{path}:{number}: want a name and a value")
        settings[fields[0]] = fields[1]
    for name in ("corner", "settle_cycles", "extracted"):
        if name not in settings:
            raise BenchError(f"{path}: no {name}")
    return settings


def gate_vectors():
    return [f"v(start{pixel})" for pixel in range(model_line.PIXELS)] + [f"v(stop{pixel})" for pixel in range(model_line.PIXELS)]


def run_line(folder, header, netlist, flat):
    saves, lets, names = model_decks.node_lines(["in"], flat)
    vectors = gate_vectors() + [f"v(xcontrol.tap{tap})" for tap in range(1, model_line.TAPS + 1)]
    probes = model_line.schedule()
    model_line.write_schedule(folder / "line_probes.txt", probes)
    text = model_decks.render(model_decks.BENCHES / "model_line.sp", {
        "HEADER": header, "NETLIST": netlist, "SPICE": model_decks.SPICE, "COSIM": model_decks.cosim_copy(folder),
        "PROBES": model_line.sources(probes),
        "SAVES": saves + "\n.save " + " ".join(vectors), "LETS": lets, "WRITES": names + " " + " ".join(vectors)})
    model_decks.run(folder, "model_line", text)


def run_pixel(folder, header, netlist, flat, vctrl):
    saves, lets, names = model_decks.node_lines(["rn", "in"], flat)
    vectors = [f"v(col{pixel})" for pixel in range(model_pixel.PIXELS)]
    gates, controls, light = model_pixel.stimulus()
    text = model_decks.render(model_decks.BENCHES / "model_pixel.sp", {
        "HEADER": header, "NETLIST": netlist, "VCTRL": f"{vctrl:.6f}", "GATE_SOURCES": gates, "CONTROLS": controls,
        "LIGHT": light, "TSTOP": f"{1e9 * model_pixel.stop_time():.3f}n",
        "SAVES": saves + "\n.save " + " ".join(vectors), "LETS": lets, "WRITES": names + " " + " ".join(vectors)})
    model_decks.run(folder, "model_pixel", text)


def run_frame(folder, header, netlist, flat):
    saves, lets, names = model_decks.node_lines(["rn", "in"], flat)
    vectors = gate_vectors()
    text = model_decks.render(model_decks.BENCHES / "model_frame.sp", {
        "HEADER": header, "NETLIST": netlist, "SPICE": model_decks.SPICE, "COSIM": model_decks.cosim_copy(folder),
        "PHOTO_PEAK": f"{model_fit.LIGHT['peak']:.6g}", "LIGHT_DELAY": f"{model_fit.LIGHT['delay']:.6g}",
        "LIGHT_FWHM": f"{model_fit.LIGHT['fwhm']:.6g}",
        "SAVES": saves + "\n.save " + " ".join(vectors), "LETS": lets, "WRITES": names + " " + " ".join(vectors)})
    model_decks.run(folder, "model_frame", text)


def run_model(folder, settle_cycles):
    """The model's own frame, through the model's make target."""
    command = ["make", "-s", "model-frame", f"PARAMS={folder / 'params.txt'}", f"OUT={folder / 'model_frame.txt'}",
               f"MODEL_BUILD={folder / 'model-build'}",
               f"ARGS=+settle_cycles={settle_cycles} +light_peak_a={model_fit.LIGHT['peak']:.6g} "
               f"+light_fwhm_s={model_fit.LIGHT['fwhm']:.6g} +light_delay_s={model_fit.LIGHT['delay']:.6g}"]
    (folder / "model_frame.txt").unlink(missing_ok=True)
    with open(folder / "model_make.log", "w") as log:
        done = subprocess.run(command, cwd=model_decks.ROOT, stdin=subprocess.DEVNULL, stdout=log,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"make model-frame exit {done.returncode}, see {folder / 'model_make.log'}")
    return model_frame.read_model(folder / "model_frame.txt")


def fit_figures(line, pixel, params, settle_cycles):
    width = model_fit.frame_acc_width(params, settle_cycles)
    transfers = [model_fit.transfer_at(params, index, width) for index in range(model_fit.PIXELS)]
    darks = [dark + params[f"feedthrough_v_{index}"] for index, (dark, _) in enumerate(transfers)]
    gains = [gain for _, gain in transfers]
    return {
        "model_t0_ns": 1e9 * params["t0_s"],
        "model_line_delay_min_ns": 1e9 * params["line_delay_min_s"],
        "model_loop_gain": params["loop_gain"],
        "model_line_error_ps": 1e12 * params["line_error_s"],
        "model_tap_inl_max_taps": max(abs(params[f"tap_inl_{tap}"]) for tap in range(1, 21)),
        "model_start_delay_ps": 1e12 * float(np.mean(line["start_delay"])),
        "model_stop_delay_ps": 1e12 * float(np.mean(line["stop_delay"])),
        "model_edge_spread_ps": 1e12 * line["edge_spread"],
        "model_fired_delay_ps": 1e12 * params["fired_delay_s"],
        "model_open_offset_ps": 1e12 * params["open_offset_s"],
        "model_close_offset_dim_ps": 1e12 * params["close_offset_dim_s"],
        "model_close_offset_bright_ps": 1e12 * params["close_offset_bright_s"],
        "model_aperture_halves_ps": 1e12 * line["aperture_halves"],
        "model_in_open_v": params["in_open_v"],
        "model_in_dim_v": params["in_dim_v"],
        "model_in_bright_v": params["in_bright_v"],
        "model_in_start_dark_v": line["in_start_dark"],
        "model_in_stop_dark_v": line["in_stop_dark"],
        "model_c_window_ff": 1e15 * params["c_window_f"],
        "model_vctrl_v": line["vctrl"],
        "model_acc_rise_delay_ps": 1e12 * params["acc_rise_delay_s"],
        "model_acc_fall_delay_ps": 1e12 * params["acc_fall_delay_s"],
        "model_acc_gate_delay_ps": 1e12 * params["acc_gate_delay_s"],
        "model_acc_short_ns": 1e9 * params["acc_short_s"],
        "model_acc_long_ns": 1e9 * params["acc_long_s"],
        "model_acc_width_ns": 1e9 * width,
        "model_dark_step_mv": 1e3 * max(darks),
        "model_dark_step_least_mv": 1e3 * min(darks),
        "model_feedthrough_mv": 1e3 * max(params[f"feedthrough_v_{index}"] for index in range(16)),
        "model_gain_mv_per_fc": 1e-12 * float(np.mean(gains)),
        "model_rn_slope_mv_per_v": 1e3 * params["rn_slope"],
        "model_gain2_short_mv_per_fc2": 1e-27 * params["gain2_short"],
        "model_gain2_long_mv_per_fc2": 1e-27 * params["gain2_long"],
        "model_follower_gain": params["follower_gain"],
        "model_follower_offset_v": params["follower_offset_v"],
        "model_rn_reset_v": float(np.mean([params[f"rn_reset_v_{index}"] for index in range(16)])),
    }


def bench(folder, reuse, fit_only, equations_only=False):
    if reuse:
        settings = read_settings(folder)
        settle_cycles = int(settings["settle_cycles"])
    else:
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        settle = os.environ.get("SIGNOFF_SETTLE_CYCLES")
        if not header or not netlist or not settle:
            raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_SETTLE_CYCLES must be set")
        for path in (header, netlist):
            if not Path(path).is_file():
                raise BenchError(f"{path} is missing")
        settle_cycles = int(settle)
        flat = model_decks.extracted(netlist)
        settings = {"corner": os.environ.get("SIGNOFF_CORNER", "unknown"), "settle_cycles": settle_cycles,
                    "extracted": int(flat)}
        write_settings(folder, settings)

    # every simulation runs before any reading, so a run that fails to read still leaves its data for --reuse
    first_trigger = (5 + settle_cycles + model_fit.START_CYCLES + 0.5) * TREF_S + model_fit.TRIGGER_AFTER_EDGE_S
    if not reuse:
        run_line(folder, header, netlist, flat)
        locked = read_table(folder / "line.dat", ["time", "v(xcontrol.vctrl)"])
        run_pixel(folder, header, netlist, flat, model_line.locked_vctrl(locked, first_trigger))
        if not fit_only:
            run_frame(folder, header, netlist, flat)
    line = model_line.figures(read_table(folder / "line.dat", model_line.columns()),
                              model_line.read_schedule(folder / "line_probes.txt"), first_trigger, TREF_S)
    pixel = model_pixel.figures(read_table(folder / "pixel.dat", model_pixel.columns()))

    params = model_fit.fit(line, pixel)
    model_fit.write_params(folder / "params.txt", params, settings["corner"])
    figures = fit_figures(line, pixel, params, settle_cycles)
    figures["model_line_analysis_s"] = analysis_seconds(folder / "model_line.log")
    figures["model_pixel_analysis_s"] = analysis_seconds(folder / "model_pixel.log")
    if fit_only:
        return figures

    frame = 5 + settle_cycles
    transistors = model_frame.figures(read_table(folder / "frame.dat", model_frame.columns()), frame, TREF_S)
    equations = model_fit.frame(params, settle_cycles)
    model = equations if equations_only else run_model(folder, settle_cycles)

    vrn = transistors["vrn"]
    error, worst = model_frame.error_pct(model, vrn)
    equation_error, equation_worst = model_frame.error_pct(equations, vrn)
    drops = vrn[:, 0] - vrn[:, -1]
    peak = int(np.argmax(drops))
    if not equations_only:
        figures.update({"vrn_error_pct": error, "vrn_error_pixel": worst,
                        "model_peak_drop_model_mv": 1e3 * (model[peak, 0] - model[peak, -1])})
    figures.update({
        "model_equations_error_pct": equation_error,
        "model_equations_error_pixel": equation_worst,
        "model_peak_pixel": peak,
        "model_peak_drop_tran_mv": 1e3 * drops[peak],
        "model_peak_drop_equations_mv": 1e3 * (equations[peak, 0] - equations[peak, -1]),
        "model_frame_acc_width_ns": 1e9 * transistors["acc_width"],
        "model_frame_line_error_ps": 1e12 * transistors["line_error"],
        "model_frame_analysis_s": analysis_seconds(folder / "model_frame.log"),
    })
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model")
    parser.add_argument("--reuse", metavar="DIR", help="fit and compare the runs left in DIR, without ngspice")
    parser.add_argument("--fit-only", action="store_true", help="stop after the parameter file")
    parser.add_argument("--equations-only", action="store_true",
                        help="compare the frame with the model's equations evaluated here, without the model")
    options = parser.parse_args(arguments)

    if options.reuse:
        folder = Path(options.reuse).resolve()
        if not folder.is_dir():
            print(f"model: {folder} is not a folder", file=sys.stderr)
            return 2
    else:
        if not os.environ.get("SIGNOFF_DIR"):
            print("model: SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        figures = bench(folder, options.reuse is not None, options.fit_only, options.equations_only)
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
    # the judged figure first
    for name in sorted(figures, key=lambda name: not name.startswith("vrn_error")):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
