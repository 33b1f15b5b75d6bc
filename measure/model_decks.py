"""Decks of the model bench, written from the templates in benches/ and run one at a time."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SPICE = ROOT / "spice"
PIXELS = 16
MARKER = re.compile(r"@([A-Z_]+)@")


class DeckError(ValueError):
    pass


def render(template, values):
    """Template text with every @NAME@ replaced, failing on a name left over or never used."""
    text = Path(template).read_text()
    wanted = set(MARKER.findall(text))
    missing = wanted - set(values)
    if missing:
        raise DeckError(f"{template}: no value for {', '.join(sorted(missing))}")
    unused = set(values) - wanted
    if unused:
        raise DeckError(f"{template}: {', '.join(sorted(unused))} not in the template")
    return MARKER.sub(lambda match: str(values[match.group(1)]), text)


def extracted(netlist):
    """True where the netlist holds the extracted pixel row, whose inner nets are flattened."""
    text = Path(netlist).read_text()
    if ".subckt pixel_row " not in text:
        raise DeckError(f"{netlist}: no pixel_row")
    return "xpixel0_rn" in text


def pixel_node(pixel, net, flat):
    return f"xrow.xpixel{pixel}_{net}" if flat else f"xrow.xpixel{pixel}.{net}"


def node_lines(nets, flat, pixels=range(PIXELS)):
    """Save line, let lines and the vector list for the pixels' inner nets, as rn0 and in0 in the tables."""
    probes = [(f"{net}{pixel}", pixel_node(pixel, net, flat)) for net in nets for pixel in pixels]
    saves = "\n".join(f".save v({node})" for _, node in probes)
    lets = "\n".join(f"let {name} = v({node})" for name, node in probes)
    return saves, lets, " ".join(name for name, _ in probes)


def cosim_copy(folder):
    """The sequencer's co-simulation wrapper with its compiled model named by absolute path."""
    model = ROOT / "build" / "rtl" / "sequencer.vvp"
    if not model.is_file():
        raise DeckError(f"{model} is missing (make sequencer-cosim)")
    text = (SPICE / "sequencer_cosim.sp").read_text()
    if "$ROOT/build/rtl/sequencer.vvp" not in text:
        raise DeckError("spice/sequencer_cosim.sp no longer names $ROOT/build/rtl/sequencer.vvp")
    copy = Path(folder) / "sequencer_cosim.sp"
    copy.write_text(text.replace("$ROOT/build/rtl/sequencer.vvp", str(model)))
    return copy


def run(folder, name, text):
    """Write NAME.sp into the folder and run it, failing on any simulator error."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    environment = dict(os.environ)
    done = subprocess.run(["ngspice", "-b", str(deck), "-o", str(log)], cwd=folder, env=environment,
                          stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise DeckError(f"{name}: ngspice exit {done.returncode}, see {log}")
    check_log(log)
    return log


# lines that void a run; ngspice keeps going after several of them
FAILURES = re.compile(r"(?i)^(error|.*\berror\b:|.*no such vector|.*singular matrix|.*timestep too small"
                      r"|.*simulation\(s\) aborted|.*measure.*failed)")


def check_log(log):
    log = Path(log)
    if not log.is_file():
        raise DeckError(f"{log}: no simulator log")
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
        if FAILURES.match(line.strip()):
            raise DeckError(f"{log}:{number}: {line.strip()}")
