#!/usr/bin/env python3
"""Layout of dco_core on IHP SG13G2, drawn with the kit's PCells: python3 layout/dco_core.py OUT.gds"""

import argparse
import os
import sys
from pathlib import Path

KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path += [str(KIT_KLAYOUT / "python"), str(KIT_KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# Device sizes, following cells/dco_core.sch: kind, width of one finger (um), fingers, length (um)
RING = {
    "M1": ("pmos", 1.65, 10, 0.13),   # NAND, en_d
    "M2": ("pmos", 1.65, 20, 0.13),   # NAND, fb
    "M3": ("nmos", 1.65, 30, 0.13),   # NAND, fb, n1 to s1
    "M4": ("nmos", 1.65, 30, 0.13),   # NAND, en_d, s1 to vss
    "M5": ("pmos", 1.65, 20, 0.13),   # stage 2
    "M6": ("nmos", 1.65, 10, 0.13),
    "M7": ("pmos", 1.65, 20, 0.13),   # stage 3
    "M8": ("nmos", 1.65, 10, 0.13),
}
# rppd: the schematic's 0.45 um is below the kit's shortest body (Rppd.e), which the PCell draws anyway
R1 = {"w": 1.0, "l": 0.5}

# Band paths: one transmission-gate unit per finger, N and P widths, and units per band and stage
BAND_UNIT = {"nmos": 0.28, "pmos": 0.56}
BAND_UNITS = {0: 71}

# Ports of the drawn part. The ring nodes and band_n0 stay ports until the rest of the core is drawn.
PORTS = ["en", "band_sel0", "band_n0", "n1", "n2", "n3", "a2", "a3", "fb", "vdd", "vss"]

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "NWell": (31, 0),
}
PIN_LAYERS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}
TEXT_LAYERS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}

# Floor plan (um). The three stages are equal columns side by side. In each column the driver's NMOS
# sits on the vss rail and its PMOS under the vdd rail, the band paths fill the rows between them,
# and a channel across the middle carries a2, a3 and fb to every column and on to the banks.
LEFT_STRIP = 3.0            # en and R1
COLUMN_PITCH = 18.7
MARGIN = 1.5                # band gate lines at each column's left edge
BANK_WIDTH = 80.0           # fine and tracking banks, right of the ring
N_ROW_FINGERS = 28
P_ROW_FINGERS = 32
BAND_ROWS = 5               # band path rows on each side; band 0 takes three

# heights, bottom to top
VSS_RAIL = (0.0, 1.0)
PTAP = (0.2, 0.8)
SLOT1 = 1.2                 # NMOS driver, pSD.j clear of the tap's implant
SLOT2 = 3.8                 # the NAND's series NMOS
N_ROW0 = 6.65
N_ROW_PITCH = 1.2
N_STRAP0 = 6.35             # the strap under the first N row, clear of the slot-2 gate pad
NWELL_BOTTOM = 13.0
BUS_Y = {"a2": 13.5, "a3": 14.6, "fb": 15.7}
SHIELD_Y = (12.45, 16.75)
P_ROW0 = 16.0
P_ROW_PITCH = 1.45
P_DRIVER = 23.75
VDD_RAIL = (25.65, 26.65)
NTAP = (25.85, 26.45)
PSD_TOP = 25.72
NWELL_TOP = 26.9

STRIP_PITCH = 0.51          # source/drain pitch of a 0.13 um gate with contacted fingers
NAND_P_OFFSET = 12 * STRIP_PITCH


def strip_x(index):
    """Centre of the index-th source/drain strip of a wide-finger device at the column's origin."""
    return 0.15 + STRIP_PITCH * index


# spine positions in each column, on the driver strip grid
SPINE_GATE = strip_x(3)     # a_k into the inverters, en_d in the NAND column
SPINE_FB = strip_x(22)      # fb into the NAND
SPINE_N = strip_x(8)
SPINE_OUT = strip_x(16)
S1_JUMPERS = (strip_x(12), strip_x(27))
SPINE_WIDTH = 0.3
BUS_WIDTH = 0.3
STRAP = 0.26


def nm(value):
    return int(round(value * 1000))


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pins = {name: self.layout.layer(*spec) for name, spec in PIN_LAYERS.items()}
        self.texts = {name: self.layout.layer(*spec) for name, spec in TEXT_LAYERS.items()}
        self.cells = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.top.shapes(self.index[layer]).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, metal, net, x, y):
        """A port gets its text and a pin shape on the pin layer, any other net a text alone."""
        if net in PORTS:
            self.top.shapes(self.pins[metal]).insert(db.Box(nm(x - 0.1), nm(y - 0.1), nm(x + 0.1), nm(y + 0.1)))
        layers = self.pins if net in PORTS else self.texts
        self.top.shapes(layers[metal]).insert(db.Text(net, db.Trans(nm(x), nm(y))))

    def pcell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(kind, "SG13_dev", params)
        return self.cells[key]

    def place(self, cell, x, y):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(x), nm(y))))

    # cuts and their landing pads
    def via1(self, x, y, m1_vertical=True):
        self.centred("Via1", x, y, 0.19, 0.19)
        if m1_vertical:
            self.centred("Metal1", x, y, 0.21, 0.29)
        else:
            self.centred("Metal1", x, y, 0.29, 0.21)

    def via2(self, x, y):
        self.centred("Via2", x, y, 0.19, 0.19)

    def via3(self, x, y):
        self.centred("Via3", x, y, 0.19, 0.19)

    def pad(self, metal, x, y):
        self.centred(metal, x, y, 0.38, 0.38)

    def spine(self, x, y0, y1, layer="Metal3", width=SPINE_WIDTH):
        self.box(layer, x - width / 2, min(y0, y1) - 0.15, x + width / 2, max(y0, y1) + 0.15)

    def strap(self, y, xs):
        self.box("Metal2", min(xs) - 0.145, y - STRAP / 2, max(xs) + 0.145, y + STRAP / 2)


class Device:
    """A placed MOS PCell: its strips (source/drain Metal1) and gates, from the PCell's own shapes."""

    def __init__(self, canvas, kind, finger, fingers, length, x, y):
        cell = canvas.pcell(kind, w=f"{finger * fingers:.3f}u", l=f"{length:.2f}u", ng=fingers)
        canvas.place(cell, x, y)
        strips, gates = set(), set()
        for shape in cell.begin_shapes_rec(canvas.index["Metal1"]):
            box = shape.shape().box.transformed(shape.trans())
            strips.add((box.left, box.bottom, box.right, box.top))
        for shape in cell.begin_shapes_rec(canvas.index["GatPoly"]):
            box = shape.shape().box.transformed(shape.trans())
            gates.add((box.left, box.bottom, box.right, box.top))
        scale = canvas.layout.dbu
        self.strips = [(x + (l + r) / 2 * scale, y + b * scale, y + t * scale) for l, b, r, t in sorted(strips)]
        self.gates = [(x + l * scale, x + r * scale, y + b * scale, y + t * scale) for l, b, r, t in sorted(gates)]
        if len(self.strips) != fingers + 1 or len(self.gates) != fingers:
            raise RuntimeError(f"{kind} with {fingers} fingers drew {len(self.strips)} strips, {len(self.gates)} gates")
        self.canvas = canvas
        self.top = max(top for _, _, top in self.strips)

    def gate_bar(self, above):
        """Poly bar joining the gates on one side, contacted at every gate under a Metal1 strap.

        Returns the bar's centre line y.
        """
        canvas = self.canvas
        if above:
            end = max(g[3] for g in self.gates)
            y0, y1 = end - 0.03, end + 0.34
        else:
            end = min(g[2] for g in self.gates)
            y0, y1 = end - 0.34, end + 0.03
        centre = (y0 + y1) / 2
        canvas.box("GatPoly", self.gates[0][0] - 0.085, y0, self.gates[-1][1] + 0.085, y1)
        xs = [(g[0] + g[1]) / 2 for g in self.gates]
        for x in xs:
            canvas.centred("Cont", x, centre, 0.16, 0.16)
        canvas.box("Metal1", xs[0] - 0.13, centre - 0.105, xs[-1] + 0.13, centre + 0.105)
        return centre

    def extend(self, index, y):
        """Carry strip index's Metal1 to y."""
        x, bottom, top = self.strips[index]
        self.canvas.box("Metal1", x - 0.08, min(bottom, y), x + 0.08, max(top, y))


def tg_row(canvas, kind, fingers, x, y, down_y, up_y, gate_line_x):
    """One row of band path units: even strips to the strap at down_y, odd strips to up_y.

    The gate bar runs above the row and meets its band's gate line at the row's left end.
    Returns the strip x positions on each strap and the bar's y.
    """
    device = Device(canvas, kind, BAND_UNIT[kind], fingers, 0.13, x, y)
    contact_x = x - 0.35
    bar_bottom = device.top + 0.15
    bar_y = bar_bottom + 0.15
    canvas.box("GatPoly", contact_x - 0.15, bar_bottom, device.gates[-1][1], bar_bottom + 0.30)
    canvas.centred("Cont", contact_x, bar_y, 0.16, 0.16)
    canvas.box("Metal1", gate_line_x - 0.145, bar_y - 0.105, contact_x + 0.13, bar_y + 0.105)
    canvas.centred("Via1", gate_line_x, bar_y, 0.19, 0.19)
    canvas.pad("Metal2", gate_line_x, bar_y)
    canvas.via2(gate_line_x, bar_y)
    down, up = [], []
    for index, (strip_centre, _, _) in enumerate(device.strips):
        target = down_y if index % 2 == 0 else up_y
        device.extend(index, target)
        canvas.via1(strip_centre, target)
        (down if index % 2 == 0 else up).append(strip_centre)
    return down, up, bar_y


def split_rows(units, capacity):
    rows = []
    while units > 0:
        rows.append(min(units, capacity))
        units -= rows[-1]
    return rows


def n_row_y(row):
    return N_ROW0 + N_ROW_PITCH * row


def p_row_y(row):
    return P_ROW0 + P_ROW_PITCH * row


def n_strap_y(index):
    """Strap under N row index (index 0 is the one above the driver)."""
    return N_STRAP0 if index == 0 else n_row_y(index - 1) + 0.70


def p_strap_y(index):
    return p_row_y(index - 1) + 1.0


def draw_column(canvas, stage, x0):
    """One ring stage: driver, band paths and spines. Returns where the gate lines and en_d land."""
    xd = x0 + MARGIN
    node_in = {0: "fb", 1: "a2", 2: "a3"}[stage]
    node_n = f"n{stage + 1}"
    node_out = {0: "a2", 1: "a3", 2: "fb"}[stage]
    nand = stage == 0

    # NMOS driver
    n_drain_y = SLOT1 + RING["M4"][1] / 2
    if nand:
        m4 = Device(canvas, "nmos", *RING["M4"][1:], xd, SLOT1)
        m3 = Device(canvas, "nmos", *RING["M3"][1:], xd, SLOT2)
        for index in range(0, len(m4.strips), 2):
            m4.extend(index, VSS_RAIL[1] - 0.1)
        s1_low, s1_high, n1_y = n_drain_y, SLOT2 + 0.45, SLOT2 + 1.2
        for index, (x, _, _) in enumerate(m4.strips):
            if index % 2:
                canvas.via1(x, s1_low)
        for index, (x, _, _) in enumerate(m3.strips):
            canvas.via1(x, s1_high if index % 2 == 0 else n1_y)
        canvas.strap(s1_low, [s[0] for s in m4.strips[1::2]] + [xd + x for x in S1_JUMPERS])
        canvas.strap(s1_high, [s[0] for s in m3.strips[0::2]] + [xd + x for x in S1_JUMPERS])
        canvas.strap(n1_y, [s[0] for s in m3.strips[1::2]] + [xd + SPINE_N])
        for x in S1_JUMPERS:
            canvas.via2(xd + x, s1_low)
            canvas.via2(xd + x, s1_high)
            canvas.spine(xd + x, s1_low, s1_high)
        en_low = m4.gate_bar(above=True)
        fb_low = m3.gate_bar(above=True)
        gate_taps = {"en_d": [en_low], "fb": [fb_low]}
        n_taps = [n1_y]
    else:
        name = "M6" if stage == 1 else "M8"
        driver = Device(canvas, "nmos", *RING[name][1:], xd, SLOT1)
        for index, (x, _, _) in enumerate(driver.strips):
            if index % 2 == 0:
                driver.extend(index, VSS_RAIL[1] - 0.1)
            else:
                canvas.via1(x, n_drain_y)
        canvas.strap(n_drain_y, [s[0] for s in driver.strips[1::2]] + [xd + SPINE_N])
        gate_taps = {node_in: [driver.gate_bar(above=True)]}
        n_taps = [n_drain_y]

    # PMOS driver
    p_drain_y = P_DRIVER + RING["M2"][1] / 2
    if nand:
        m1 = Device(canvas, "pmos", *RING["M1"][1:], xd, P_DRIVER)
        m2 = Device(canvas, "pmos", *RING["M2"][1:], xd + NAND_P_OFFSET, P_DRIVER)
        p_devices = [m1, m2]
        gate_taps["en_d"].append(m1.gate_bar(above=False))
        gate_taps["fb"].append(m2.gate_bar(above=False))
    else:
        name = "M5" if stage == 1 else "M7"
        driver = Device(canvas, "pmos", *RING[name][1:], xd, P_DRIVER)
        p_devices = [driver]
        gate_taps[node_in].append(driver.gate_bar(above=False))
    drains = []
    for device in p_devices:
        for index, (x, _, _) in enumerate(device.strips):
            if index % 2 == 0:
                device.extend(index, VDD_RAIL[0] + 0.1)
            else:
                canvas.via1(x, p_drain_y)
                drains.append(x)
    canvas.strap(p_drain_y, drains + [xd + SPINE_N])
    n_taps.append(p_drain_y)

    # band paths: N rows up from the driver, P rows down from the driver
    band_line_x = xd - 0.90
    n_straps, p_straps = {}, {}
    n_bars, p_bars = [], []
    for band, units in BAND_UNITS.items():
        for row, fingers in enumerate(split_rows(units, N_ROW_FINGERS)):
            down, up, bar = tg_row(canvas, "nmos", fingers, xd, n_row_y(row), n_strap_y(row), n_strap_y(row + 1),
                                   band_line_x)
            n_straps.setdefault(row, []).extend(down)
            n_straps.setdefault(row + 1, []).extend(up)
            n_bars.append(bar)
        for offset, fingers in enumerate(split_rows(units, P_ROW_FINGERS)):
            row = BAND_ROWS - 1 - offset
            down, up, bar = tg_row(canvas, "pmos", fingers, xd, p_row_y(row), p_strap_y(row), p_strap_y(row + 1),
                                   band_line_x)
            p_straps.setdefault(row, []).extend(down)
            p_straps.setdefault(row + 1, []).extend(up)
            p_bars.append(bar)
    canvas.spine(band_line_x, min(n_bars), max(n_bars), width=0.2)
    canvas.spine(band_line_x, min(p_bars), max(p_bars), width=0.2)

    # straps alternate between the stage's n and a nodes, n next to each driver
    out_taps = []
    for index, xs in n_straps.items():
        y = n_strap_y(index)
        spine = SPINE_N if index % 2 == 0 else SPINE_OUT
        canvas.strap(y, xs + [xd + spine])
        canvas.via2(xd + spine, y)
        (n_taps if index % 2 == 0 else out_taps).append(y)
    for index, xs in p_straps.items():
        y = p_strap_y(index)
        to_n = (BAND_ROWS - index) % 2 == 0
        spine = SPINE_N if to_n else SPINE_OUT
        canvas.strap(y, xs + [xd + spine])
        canvas.via2(xd + spine, y)
        (n_taps if to_n else out_taps).append(y)

    # spines, of the same heights in every column
    gate_span = (SLOT1 + RING["M4"][1] + 0.335, P_DRIVER - 0.335)
    canvas.spine(xd + SPINE_N, n_drain_y, p_drain_y)
    canvas.spine(xd + SPINE_GATE, *gate_span)
    if nand:
        canvas.spine(xd + SPINE_FB, *gate_span)
    for net, ys in gate_taps.items():
        x = xd + (SPINE_FB if (nand and net == "fb") else SPINE_GATE)
        for y in ys:
            canvas.via1(x, y, m1_vertical=False)
            canvas.pad("Metal2", x, y)
            canvas.via2(x, y)
    canvas.spine(xd + SPINE_OUT, min(out_taps + [BUS_Y[node_out]]), max(out_taps + [BUS_Y[node_out]]))
    for y in n_taps:
        canvas.via2(xd + SPINE_N, y)
    canvas.label("Metal3", node_n, xd + SPINE_N, (NWELL_BOTTOM + P_ROW0) / 2)

    in_x = xd + (SPINE_FB if nand else SPINE_GATE)
    canvas.via3(in_x, BUS_Y[node_in])
    canvas.via3(xd + SPINE_OUT, BUS_Y[node_out])
    return {"band_line_x": band_line_x, "n_bars": n_bars, "p_bars": p_bars,
            "en_d": xd + SPINE_GATE, "en_d_y": gate_taps.get("en_d", [None])[0]}


def draw(canvas):
    ring_right = LEFT_STRIP + 3 * COLUMN_PITCH
    core_right = ring_right + BANK_WIDTH
    columns = [draw_column(canvas, stage, LEFT_STRIP + stage * COLUMN_PITCH) for stage in range(3)]

    # buses
    for net, y in BUS_Y.items():
        canvas.box("Metal4", LEFT_STRIP + MARGIN, y - BUS_WIDTH / 2, core_right, y + BUS_WIDTH / 2)
        canvas.label("Metal4", net, core_right - 1.5, y)

    # The outer buses get a vss shield at the spacing of the middle one's neighbours, so all three
    # see the same wire. Shields between the buses would cost each of them 30 fF more.
    ties = (LEFT_STRIP - 0.5, core_right - 0.4)
    for y in SHIELD_Y:
        canvas.box("Metal4", ties[0] - 0.15, y - 0.1, ties[1] + 0.15, y + 0.1)
        for x in ties:
            canvas.via3(x, y)
    for x in ties:
        canvas.box("Metal3", x - 0.15, VSS_RAIL[0], x + 0.15, SHIELD_Y[-1] + 0.15)

    # band gate lines across the columns
    for net, side in (("band_sel0", "n_bars"), ("band_n0", "p_bars")):
        bars = columns[0][side]
        y = (min(bars) + max(bars)) / 2
        canvas.box("Metal4", 0.0, y - 0.15, columns[-1]["band_line_x"] + 0.15, y + 0.15)
        for column in columns:
            canvas.via3(column["band_line_x"], y)
        canvas.label("Metal4", net, 0.3, y)

    # R1 and en
    column = columns[0]
    r1_x = 0.8
    r1_y = column["en_d_y"] - 0.78
    canvas.place(canvas.pcell("rppd", w=f"{R1['w']}u", l=f"{R1['l']}u"), r1_x, r1_y)
    top_terminal = r1_y + 0.78
    bottom_terminal = r1_y - 0.28
    canvas.via1(r1_x + 0.5, top_terminal, m1_vertical=False)
    canvas.box("Metal2", r1_x + 0.355, top_terminal - 0.13, column["en_d"] + 0.19, top_terminal + 0.13)
    canvas.via1(r1_x + 0.5, bottom_terminal, m1_vertical=False)
    canvas.box("Metal2", 0.0, bottom_terminal - 0.13, r1_x + 0.645, bottom_terminal + 0.13)
    canvas.label("Metal2", "en", 0.2, bottom_terminal)

    # supply rails, Metal1 to Metal3, with the substrate and well ties under them
    for net, (y0, y1) in (("vss", VSS_RAIL), ("vdd", VDD_RAIL)):
        for metal in ("Metal1", "Metal2", "Metal3"):
            canvas.box(metal, 0.0, y0, core_right, y1)
        x = 0.4
        while x < core_right - 0.3:
            canvas.centred("Via1", x, (y0 + y1) / 2, 0.19, 0.19)
            canvas.centred("Via2", x + 0.25, (y0 + y1) / 2, 0.19, 0.19)
            x += 0.5
        canvas.label("Metal2", net, 0.3, (y0 + y1) / 2)
    canvas.box("Activ", 0.3, PTAP[0], ring_right - 0.3, PTAP[1])
    canvas.box("pSD", 0.27, PTAP[0] - 0.03, ring_right - 0.27, PTAP[1] + 0.03)
    tie_left, tie_right = LEFT_STRIP + 0.6, ring_right - 0.6
    canvas.box("Activ", tie_left, NTAP[0], tie_right, NTAP[1])
    x = 0.5
    while x < ring_right - 0.5:
        canvas.centred("Cont", x, sum(PTAP) / 2, 0.16, 0.16)
        if tie_left + 0.2 < x < tie_right - 0.2:
            canvas.centred("Cont", x, sum(NTAP) / 2, 0.16, 0.16)
        x += 0.5

    # well and implant over the PMOS half of the ring
    canvas.box("NWell", LEFT_STRIP + 0.3, NWELL_BOTTOM, ring_right, NWELL_TOP)
    canvas.box("pSD", LEFT_STRIP + 0.6, P_ROW0 - 0.4, ring_right - 0.2, PSD_TOP)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    arguments = parser.parse_args()
    canvas = Canvas("dco_core")
    draw(canvas)
    canvas.layout.flatten(canvas.top.cell_index(), -1, True)
    arguments.gds.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(arguments.gds))
    box = canvas.top.dbbox()
    print(f"dco_core: {box.width():.2f} x {box.height():.2f} um, written to {arguments.gds}")


if __name__ == "__main__":
    main()
