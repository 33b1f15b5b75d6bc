import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = (ROOT / "benches" / "row.sp").read_text()
CELL = (ROOT / "spice" / "streak_row.sp").read_text()
PIXEL_ROW = (ROOT / "spice" / "pixel_row.sp").read_text()

# the bench is the streak_row cell flattened into its top level, with ground for vss
GROUND = {"vss": "0"}


def statements(text):
    lines = []
    for line in text.lower().splitlines():
        line = line.split(";")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.split() for line in lines]


def netlist(text):
    """Subcircuit definitions and top-level instances: {name: (ports, {instance: (nets, cell)})}."""
    cells, top, inside = {}, {}, None
    for words in statements(text):
        if words[0] == ".subckt":
            inside = words[1]
            cells[inside] = (words[2:], {})
        elif words[0] == ".ends":
            inside = None
        elif words[0].startswith("x"):
            words = [word for word in words if "=" not in word]
            instances = cells[inside][1] if inside else top
            instances[words[0]] = (words[1:-1], words[-1])
    return cells, top


def wiring_faults(bench, cell_text=CELL, pixel_row=PIXEL_ROW):
    cells, _ = netlist(cell_text)
    cells.update(netlist(pixel_row)[0])
    _, top = netlist(bench)
    ports, instances = cells["streak_row"]
    faults = []
    forward = {port: GROUND.get(port, port) for port in ports}
    backward = {net: port for port, net in forward.items()}
    reached = set()

    for name, (cell_nets, kind) in instances.items():
        if name not in top:
            faults.append(f"{name} is not instanced at the bench's top level")
            continue
        bench_nets, bench_kind = top[name]
        if bench_kind != kind:
            faults.append(f"{name} is a {bench_kind} in the bench and a {kind} in streak_row")
            continue
        width = len(cells[kind][0])
        if not len(cell_nets) == len(bench_nets) == width:
            faults.append(f"{name} has {len(bench_nets)} nets in the bench, {len(cell_nets)} in streak_row and {kind} has {width} ports")
            continue
        for port, cell_net, bench_net in zip(cells[kind][0], cell_nets, bench_nets):
            reached.add(cell_net)
            if forward.setdefault(cell_net, bench_net) != bench_net:
                faults.append(f"{name} port {port}: {bench_net} in the bench, where streak_row's {cell_net} is {forward[cell_net]}")
            elif backward.setdefault(bench_net, cell_net) != cell_net:
                faults.append(f"{name} port {port}: {bench_net} carries streak_row's {backward[bench_net]} and {cell_net}")

    for port in ports:
        if port not in reached:
            faults.append(f"streak_row port {port} reaches no instance")
    return faults


def within(text, instance, old, new):
    """The text with the first old after the line that starts instance replaced by new."""
    start = re.search(rf"^{instance} ", text, re.MULTILINE).start()
    head, tail = text[:start], text[start:]
    assert old in tail
    return head + tail.replace(old, new, 1)


def test_bench_wires_the_product_cell():
    assert wiring_faults(BENCH) == []


def test_renamed_inner_net_is_the_same_wiring():
    bench = within(BENCH, "xcontrol", " vbn ", " bias_n ")
    bench = within(bench, "xrow", " vbn", " bias_n")
    assert wiring_faults(bench) == []


@pytest.mark.parametrize("instance, old, new", [
    ("xrow", "start5 start6", "start6 start5"),
    ("xcontrol", "stop14 stop15", "stop15 stop14"),
    ("xcontrol", "trig win0 win1", "trig win1 win0"),
    ("xrow", "acc_g rst_b", "rst_b acc_g"),
    ("xrow", "vrpd vdd 0", "vrpd 0 vdd"),
])
def test_swapped_nets_fail(instance, old, new):
    faults = wiring_faults(within(BENCH, instance, old, new))
    assert faults and all(any(net in fault for net in old.split()) for fault in faults)


def test_swap_in_the_cell_fails():
    assert wiring_faults(BENCH, cell_text=within(CELL, "xrow", "start5 start6", "start6 start5"))


def test_missing_connection_fails():
    faults = wiring_faults(within(BENCH, "xrow", " stop9 ", " "))
    assert faults[0] == "xrow has 70 nets in the bench, 71 in streak_row and pixel_row has 71 ports"
    assert wiring_faults(within(BENCH, "xcontrol", " sel_g ", " nc_sel "))


def test_missing_instance_fails():
    start = BENCH.index("\nxrow ")
    end = BENCH.index("pixel_row\n", start) + len("pixel_row\n")
    faults = wiring_faults(BENCH[:start + 1] + BENCH[end:])
    assert "xrow is not instanced at the bench's top level" in faults
