import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "boundary": (235, 4),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

PITCH = 8.4
PIXEL_HEIGHT = 13.0
SINK_HEIGHT = 6.6
PIXELS = 16
COLUMN_X = 3.6

# contact and gate geometry
CUT = 0.17
CUT_PITCH = 0.34
DIFF_END = 0.285
DIFF_INNER = 0.28
ENDCAP = 0.13
GATE_CONTACT_GAP = 0.245


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(index).insert(box)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABELS[layer])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def cut(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    # stacked contacts, centred on (x, y)
    def li_met1(self, x, y):
        self.cut("mcon", x, y, CUT)
        self.rect("li", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.rect("met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def met1_met2(self, x, y):
        self.cut("via", x, y, 0.15)
        self.rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.rect("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def li_met2(self, x, y):
        self.li_met1(x, y)
        self.met1_met2(x, y)

    def met2_met3(self, x, y):
        self.cut("via2", x, y, 0.2)
        self.rect("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.rect("met3", x - 0.185, y - 0.185, x + 0.185, y + 0.185)

    def met3_met4(self, x, y):
        self.cut("via3", x, y, 0.2)
        self.rect("met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        self.rect("met4", x - 0.19, y - 0.19, x + 0.19, y + 0.19)

    def poly_contact(self, x, y, upright=False):
        self.cut("licon", x, y, CUT)
        self.rect("poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        self.rect("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        if upright:
            self.rect("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        else:
            self.rect("li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)

    # contacts between the diffusion edges x0 and x1, bottom edge at y
    def licon_row(self, x0, x1, y):
        span = x1 - x0 - 0.12
        count = int((span - CUT) / CUT_PITCH + 1e-9) + 1
        width = CUT + (count - 1) * CUT_PITCH
        first = snap(x0 + (x1 - x0 - width) / 2)
        for index in range(count):
            x = first + index * CUT_PITCH
            self.rect("licon", x, y, x + CUT, y + CUT)
        strip = (first - 0.08, y, first + width + 0.08, y + CUT)
        self.rect("li", *strip)
        return strip

    # gates run along x and are stacked upwards from (x0, y0); returns the li strip of every
    # source and drain row and the y span of every gate
    def mos(self, x0, y0, width, lengths, implant):
        height = 2 * DIFF_END + sum(lengths) + DIFF_INNER * (len(lengths) - 1)
        x1 = x0 + width
        self.rect("diff", x0, y0, x1, y0 + height)
        rows, gates = [], []
        y = y0
        rows.append(self.licon_row(x0, x1, y + 0.06))
        y += DIFF_END
        for index, length in enumerate(lengths):
            gates.append((y, y + length))
            self.rect("poly", x0 - ENDCAP, y, x1 + ENDCAP, y + length)
            y += length
            rows.append(self.licon_row(x0, x1, y + 0.055))
            y += DIFF_INNER if index < len(lengths) - 1 else DIFF_END
        if implant:
            self.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + height + 0.125)
        return rows, gates

    # poly contact beyond the diffusion edge x_edge, side -1 left or +1 right
    def gate_contact(self, gate, x_edge, side, y=None, extra=0.0, upright=False):
        x = x_edge + side * (GATE_CONTACT_GAP + CUT / 2 + 0.01 + extra)
        if y is None:
            y = (gate[0] + gate[1]) / 2
        self.poly_contact(x, y, upright)
        self.rect("poly", x_edge, gate[0], x, gate[1])
        return x, y


def draw_pixel(layout):
    pixel = Drawing(layout, "pixel")
    d = pixel
    top = PIXEL_HEIGHT
    rn_x, in_x, col_x = 7.9, 2.7, COLUMN_X

    # substrate tap under the vss rail
    d.rect("met1", 0, 0, PITCH, 0.5)
    d.rect("psdm", 0, 0, PITCH, 0.66)
    d.rect("tap", 0.3, 0.125, PITCH - 0.3, 0.535)
    d.licon_row(0.3, PITCH - 0.3, 0.245)
    for index in range(8):
        d.li_met1(0.7 + index, 0.33)

    # photodiode switches and charge transfer, beside the c_in island to keep in short
    d.rect("nsdm", 0, 0.66, PITCH, 2.2)
    rows, gates = d.mos(1.0, 0.81, 0.84, [0.15, 0.15], None)
    stop_x, stop_y = d.gate_contact(gates[0], 1.0, -1, y=gates[0][0] - 0.1)
    start_x, start_y = d.gate_contact(gates[1], 1.84, +1, y=gates[1][0] + 0.1)
    d.li_met2(stop_x, stop_y)
    d.li_met2(start_x, start_y)
    pd_x = 1.42
    d.li_met2(pd_x, rows[1][1] + 0.085)
    d.rect("li", 1.1, rows[2][1], 1.4, 2.435)
    d.li_met1(1.25, 2.35)
    in_left = rows[0]

    rows, gates = d.mos(3.0, 0.81, 2.5, [0.35], None)
    x, y = d.gate_contact(gates[0], 5.5, +1)
    d.rect("li", x - 0.165, y - 0.085, x + 0.165, 2.935)
    d.li_met1(x, 2.85)
    d.rect("li", in_left[0], 0.6, in_left[2], in_left[3])
    d.rect("li", in_left[0], 0.6, 3.4, 0.77)
    d.rect("li", rows[0][0], 0.6, 3.4, rows[0][3])
    d.rect("li", in_x - 0.085, 0.6, in_x + 0.085, 1.085)
    d.li_met2(in_x, 1.0)
    d.li_met1(4.5, rows[1][1] + 0.085)
    d.rect("met1", 4.355, rows[1][1] - 0.06, rn_x + 0.16, rows[1][3] + 0.06)
    d.met1_met2(rn_x, rows[1][1] + 0.085)

    # readout node reset in its own nwell
    d.rect("nwell", 2.7, 3.2, 7.3, 5.35)
    rows, gates = d.mos(6.2, 3.45, 0.84, [0.35], "psdm")
    x, y = d.gate_contact(gates[0], 6.2, -1)
    d.rect("li", x - 0.085, y, x + 0.085, 4.335)
    d.li_met1(x, 4.25)
    d.rect("li", rows[0][0], rows[0][1], rn_x + 0.085, rows[0][3])
    d.li_met2(rn_x, rows[0][1] + 0.085)
    d.rect("li", 6.4, rows[1][1], 6.8, 4.935)
    d.li_met1(6.6, 4.85)
    d.rect("tap", 2.9, 4.5, 4.6, 4.91)
    d.rect("nsdm", 2.775, 4.375, 4.725, 5.035)
    d.licon_row(2.9, 4.6, 4.62)
    for x in (3.2, 3.75, 4.3):
        d.li_met1(x, 4.705)

    # select, four fingers of 4 um, and follower
    d.rect("nsdm", 0, 5.55, PITCH, 8.0)
    d.rect("lvtn", 0.3, 5.57, 7.9, 7.94)
    rows, gates = d.mos(0.6, 5.75, 4.0, [0.15] * 4, None)
    d.rect("poly", 4.73, gates[0][0], 5.13, gates[3][1])
    d.poly_contact(4.965, gates[3][1] - 0.165)
    d.rect("li", 4.8, gates[3][1] - 0.25, 5.13, 8.235)
    d.li_met1(4.965, 8.15)
    for row in (rows[0], rows[2], rows[4]):
        d.rect("li", 0.2, row[1], row[2], row[3])
    d.rect("li", 0.2, rows[0][1], 0.4, rows[4][3])
    d.li_met1(col_x, rows[1][1] + 0.085)
    d.li_met1(col_x, rows[3][1] + 0.085)
    d.rect("met1", col_x - 0.145, rows[1][1] + 0.085, col_x + 0.145, rows[3][1] + 0.085)
    d.met1_met2(col_x, rows[1][1] + 0.085)
    d.rect("met2", col_x - 0.16, 0, col_x + 0.16, rows[1][1] + 0.245)

    rows, gates = d.mos(5.6, 5.75, 2.0, [0.5], None)
    d.rect("li", 0.2, rows[0][1], rows[0][2], rows[0][3])
    x, y = d.gate_contact(gates[0], 7.6, +1)
    d.rect("poly", 7.6, gates[0][0], rn_x + 0.165, gates[0][1])
    d.li_met2(rn_x, y)
    rn_top = y + 0.16
    d.li_met2(6.0, rows[1][1] + 0.085)
    d.rect("met2", 5.84, 4.85, 6.16, rows[1][1] + 0.085)
    d.met1_met2(6.0, 4.85)

    # row lines
    d.rect("met1", 0, 2.2, PITCH, 2.5)
    d.rect("met1", 0, 2.7, PITCH, 3.0)
    d.rect("met1", 0, 4.1, PITCH, 4.4)
    d.rect("met1", 0, 4.65, PITCH, 5.05)
    d.rect("met1", 0, 8.0, PITCH, 8.3)

    # capacitor plate, islands and top plates
    d.rect("met3", 0, 1.85, PITCH, top)
    d.met2_met3(4.36, 2.05)
    d.rect("met2", 4.2, 0.14, 4.52, 2.2)
    d.met1_met2(4.36, 0.3)
    for x, y in ((in_x, 0.34), (rn_x, 0.34)):
        d.rect("met3", x - 0.26, 0.08, x + 0.26, 0.6)
        d.met2_met3(x, y)
        d.met3_met4(x, y)
    d.rect("met2", in_x - 0.16, 0.155, in_x + 0.16, 1.16)
    d.rect("met2", rn_x - 0.16, 0.155, rn_x + 0.16, rn_top)

    c_in = (0.5, 1.99, 2.7, 4.19)
    c_rn = (0.5, 5.03, 7.9, 12.43)
    # each top plate is reached by one via3 in its corner next to the island, because magic counts
    # met4 over a capacitor as wiring capacitance to its bottom plate
    d.rect("capm", *c_in)
    d.rect("capm", *c_rn)
    d.cut("via3", 2.43, 2.23, 0.2)
    d.cut("via3", 7.6, 5.33, 0.2)
    d.rect("met4", 2.265, 2.065, in_x + 0.165, 2.395)
    d.rect("met4", in_x - 0.165, 0.175, in_x + 0.165, 2.395)
    d.rect("met4", 7.435, 5.165, rn_x + 0.165, 5.495)
    d.rect("met4", rn_x - 0.165, 0.175, rn_x + 0.165, 5.495)

    # ports from above
    # start is led up 1.3 um away from pd with a shield between, because 0.8 fF between the two
    # lines pulled in down by 40 mV when start fell with stop still on
    start_line = 2.9
    d.rect("met2", start_x - 0.16, start_y - 0.16, start_line + 0.16, start_y + 0.16)
    for x, y in ((start_line, start_y), (pd_x, 1.385), (stop_x, stop_y)):
        d.rect("met2", x - 0.16, y, x + 0.16, top)

    # shield tied to the plate above c_rn
    shield = (pd_x + start_line) / 2
    d.rect("met2", shield - 0.16, 2.2, shield + 0.16, top - 0.1)
    d.cut("via2", shield, top - 0.3, 0.2)

    d.rect("boundary", 0, 0, PITCH, top)
    ports = {"start": start_line, "pd": pd_x, "stop": stop_x, "col": col_x}
    return pixel, ports


def draw_sink(layout):
    sink = Drawing(layout, "column_sink")
    d = sink
    bottom = -SINK_HEIGHT

    # switch and sink, vss row on top strapped to the pixel tap
    d.rect("nsdm", 0, -3.5, PITCH, 0)
    rows, gates = d.mos(1.0, -2.15, 4.0, [0.15, 1.0], None)
    sel_x, sel_y = d.gate_contact(gates[0], 1.0, -1, y=gates[0][0] - 0.1)
    d.li_met2(sel_x, sel_y)
    vbn_x, vbn_y = d.gate_contact(gates[1], 5.0, +1)
    d.li_met2(vbn_x, vbn_y)
    for x in (1.6, 3.5, 4.6):
        d.rect("li", x - 0.15, rows[2][1], x + 0.15, 0.415)
    d.li_met2(COLUMN_X, rows[0][1] + 0.085)
    d.rect("met2", COLUMN_X - 0.16, bottom, COLUMN_X + 0.16, 0)

    # column clamp
    rows, gates = d.mos(1.0, -3.2, 1.0, [0.15], None)
    d.rect("li", rows[1][0], rows[1][1], COLUMN_X + 0.16, rows[1][3])
    d.li_met2(COLUMN_X, rows[1][1] + 0.085)
    clamp_x, clamp_y = d.gate_contact(gates[0], 1.0, -1, upright=True)
    d.li_met1(clamp_x, clamp_y)
    d.rect("met1", clamp_x - 0.145, -3.45, clamp_x + 0.145, clamp_y)
    d.rect("met1", clamp_x - 0.145, -3.45, 6.355, -3.25)
    d.rect("li", 1.35, -6.355, 1.65, rows[0][3])

    # inverter for the clamp gate
    rows, gates = d.mos(6.0, -2.15, 0.42, [0.15], None)
    inverter_x, y = d.gate_contact(gates[0], 6.42, +1, extra=0.05)
    d.li_met2(inverter_x, y)
    d.rect("met2", inverter_x - 0.16, -4.35, inverter_x + 0.16, y)
    d.rect("li", rows[1][0], rows[1][1], rows[1][2], 0.415)
    d.rect("li", rows[0][0], -4.1, rows[0][2], rows[0][3])
    d.li_met1(6.21, -3.35)

    d.rect("nwell", 0, -5.3, PITCH, -3.6)
    rows, gates = d.mos(6.0, -4.7, 0.84, [0.15], "psdm")
    x, y = d.gate_contact(gates[0], 6.84, +1)
    d.li_met1(x, -4.35)
    d.rect("li", 6.4, -4.985, 6.7, rows[0][3])
    d.li_met1(6.55, -4.9)
    d.rect("tap", 2.4, -5.1, 4.4, -4.69)
    d.rect("nsdm", 2.275, -5.225, 4.525, -4.565)
    d.licon_row(2.4, 4.4, -4.98)
    for x in (2.8, 3.4, 4.0):
        d.li_met1(x, -4.895)

    # row lines
    d.rect("met1", 0, -4.0, PITCH, -3.7)
    d.rect("met1", 0, -4.5, PITCH, -4.2)
    d.rect("met1", 0, -5.1, PITCH, -4.7)
    d.met1_met2(sel_x, -4.35)
    d.rect("met2", sel_x - 0.16, -4.35, sel_x + 0.16, sel_y)
    d.met1_met2(inverter_x, -4.35)
    d.met1_met2(vbn_x, -3.85)
    d.rect("met2", vbn_x - 0.16, -3.85, vbn_x + 0.16, vbn_y)

    # substrate tap under the vss rail
    d.rect("met1", 0, bottom, PITCH, bottom + 0.66)
    d.rect("psdm", 0, bottom, PITCH, bottom + 0.66)
    d.rect("tap", 0.3, bottom + 0.125, PITCH - 0.3, bottom + 0.535)
    d.licon_row(0.3, PITCH - 0.3, bottom + 0.245)
    for index in range(8):
        d.li_met1(0.7 + index, bottom + 0.33)

    d.rect("boundary", 0, bottom, PITCH, 0)
    return sink


def draw_row(layout, pixel, ports, sink):
    row = Drawing(layout, "pixel_row")
    width = (PIXELS + 2) * PITCH
    for index in range(PIXELS + 2):
        row.cell.insert(db.DCellInstArray(pixel.cell.cell_index(), db.DTrans(index * PITCH, 0)))
    for index in range(PIXELS):
        row.cell.insert(db.DCellInstArray(sink.cell.cell_index(), db.DTrans((index + 1) * PITCH, 0)))

    # sink row lines carried under the dummies, joined to the pixel row lines at both ends
    bottom = -SINK_HEIGHT
    for x0 in (0, width - PITCH):
        for y0, y1 in ((-4.0, -3.7), (-4.5, -4.2), (-5.1, -4.7), (bottom, bottom + 0.66)):
            row.rect("met1", x0, y0, x0 + PITCH, y1)
        for x, low, high in ((5.0, -4.35, 8.15), (6.7, -4.9, 4.85), (7.2, bottom + 0.33, 0.33)):
            row.met1_met2(x0 + x, low)
            row.met1_met2(x0 + x, high)
            row.rect("met2", x0 + x - 0.16, low, x0 + x + 0.16, high)

    # dummy pixels, pd, start and stop tied to the plate
    for x0 in (0, width - PITCH):
        for name in ("start", "pd", "stop"):
            row.cut("via2", x0 + ports[name], PIXEL_HEIGHT - 0.3, 0.2)

    for index in range(PIXELS):
        x0 = (index + 1) * PITCH
        for name in ("start", "pd", "stop"):
            row.label("met2", f"{name}{index}", x0 + ports[name], PIXEL_HEIGHT - 0.1)
        row.label("met2", f"col{index}", x0 + ports["col"], bottom + 0.1)
    for name, y in (("acc_g", 2.85), ("rst_b", 4.25), ("sel_g", 8.15), ("vrpd", 2.35), ("vdd", 4.85),
                    ("vss", 0.33), ("vbn", -3.85)):
        row.label("met1", name, 0.1, y)
    return row


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/pixel_row.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    pixel, ports = draw_pixel(layout)
    sink = draw_sink(layout)
    draw_row(layout, pixel, ports, sink)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))


if __name__ == "__main__":
    main()
