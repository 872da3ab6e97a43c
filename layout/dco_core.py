#!/usr/bin/env python3
"""Layout of dco_core on IHP SG13G2, drawn with the kit's PCells: python3 layout/dco_core.py OUT.gds [--png PNG]"""

import argparse
import itertools
import os
import sys
from pathlib import Path

KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path += [str(KIT_KLAYOUT / "python"), str(KIT_KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# Device sizes of the resized core on the 5 nm grid: kind, width of one finger (um), fingers, length (um)
RING = {
    "M1": ("pmos", 1.65, 2, 0.13),    # NAND, en_d
    "M2": ("pmos", 1.65, 22, 0.13),   # NAND, fb
    "M3": ("nmos", 1.65, 22, 0.13),   # NAND, fb, n1 to s1
    "M4": ("nmos", 1.65, 22, 0.13),   # NAND, en_d, s1 to vss
    "M5": ("pmos", 1.65, 22, 0.13),   # stage 2
    "M6": ("nmos", 1.65, 11, 0.13),
    "M7": ("pmos", 1.65, 22, 0.13),   # stage 3
    "M8": ("nmos", 1.65, 11, 0.13),
}
# rppd: the kit's shortest body is 0.5 um (Rppd.e)
R1 = {"w": 1.0, "l": 0.5}

# band paths: one transmission-gate unit per finger, N and P widths, and units per band and stage
BAND_UNIT = {"nmos": 0.21, "pmos": 0.42}
BAND_UNITS = [67, 19, 12, 7, 4, 3, 2, 6]
BAND_INVERTER = {"nmos": 0.15, "pmos": 0.3}

# fine and tracking banks: bit k has 2**k units, each a MOS varactor on every loaded node and one
# inverter finger of each kind driving the varactors' source and drain
BITS = 7
FINE = {"varactor": (0.8, 0.56), "nmos": 1.65, "pmos": 1.65}
TRACK = {"varactor": (0.51, 0.28), "nmos": 0.825, "pmos": 0.825}

# dco_clk buffer, two inverters: gate width of each kind
BUFFER = {"fb_n": {"nmos": 1.2, "pmos": 0.6}, "dco_clk": {"nmos": 2.0, "pmos": 1.2}}

PORTS = (["en"] + [f"band_sel{band}" for band in range(8)] + [f"fine{bit}" for bit in range(BITS)]
         + [f"track{bit}" for bit in range(BITS)] + ["dco_clk", "vdd", "vss"])

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "NWell": (31, 0),
}
PIN_LAYERS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}
TEXT_LAYERS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}

# Floor plan (um). From the left: a strip with R1 and the band inverters, the three ring stages
# as equal columns, then the fine and tracking banks. A channel across the middle carries a2, a3
# and fb from the columns to the banks: the fine bank below it, the tracking bank and the dco_clk
# buffer above it.
RAIL = 1.6                  # vdd and vss rails, Metal1 to Metal3
STRIP_PITCH = 0.51          # source/drain pitch of a 0.13 um gate with contacted fingers
COLUMN_MARGIN = 1.5         # band gate stacks at each column's left edge
STACK_OFFSET = 0.9          # a margin's gate stack from the rows
INVERTER_X0 = 1.2           # first band inverter
INVERTER_PITCH = 1.1
STRIP_WIDTH = 11.0          # left strip
BANK_GAP = 2.0              # ring to banks, with the supply straps
BIT_GAP = 0.8

N_ROW_PITCH = 1.2
P_ROW_PITCH = 1.45
BUS_WIDTH = 0.3
LINE_WIDTH = 0.24           # band gate lines
SPINE_WIDTH = 0.3
STRAP = 0.26


def nm(value):
    return int(round(value * 1000))


def snap(value):
    """Nearest point of the kit's 5 nm grid."""
    return round(value * 200) / 200


def strip_x(index):
    """Centre of the index-th source/drain strip of a wide-finger device at the column's origin."""
    return 0.15 + STRIP_PITCH * index


# spine positions in each column, on the driver strip grid
SPINE_GATE = strip_x(3)     # a_k into the inverters, en_d in the NAND column
SPINE_FB = strip_x(22)      # fb into the NAND
SPINE_N = strip_x(8)
SPINE_OUT = strip_x(16)
S1_JUMPERS = (strip_x(12), strip_x(min(27, RING["M3"][2] - 3)))
NAND_P_OFFSET = (RING["M1"][2] + 2) * STRIP_PITCH


def row_pitch(kind):
    """Finger pitch of a band path row: under 0.3 um the contact pad sets it."""
    return 0.57 if BAND_UNIT[kind] < 0.3 else STRIP_PITCH


def device_span():
    """Widest row of a column, from its first strip's left edge."""
    nand_p = NAND_P_OFFSET + RING["M2"][2] * STRIP_PITCH + 0.3
    drivers = max(fingers * STRIP_PITCH + 0.3 for _, _, fingers, _ in RING.values())
    return max(nand_p, drivers)


def row_capacity(kind):
    return int((device_span() - 0.3) / row_pitch(kind) + 1e-9)


def pack_band_rows(units, capacity):
    """Band path units in rows of one device, at most two bands a row.

    The first band of a row takes its gates from the row's left end, the second from its right
    end. A band too large for one row fills rows of its own and shares them with small bands.
    Returns the rows as lists of (band, units), as few rows as the search finds.
    """
    bands = [band for band, count in enumerate(units) if count > 0]
    large = [band for band in bands if units[band] > capacity]
    small = sorted((band for band in bands if units[band] <= capacity), key=lambda band: -units[band])
    least = {band: -(-units[band] // capacity) for band in large}
    for total in range(sum(least.values()), sum(least.values()) + len(bands) + 1):
        for spread in itertools.product(range(3), repeat=len(large)):
            rows_of = {band: least[band] + add for band, add in zip(large, spread)}
            free_rows = total - sum(rows_of.values())
            if free_rows < 0:
                continue
            shared = [band for band in large for _ in range(rows_of[band])]
            rows = _place_small(units, capacity, small, shared, free_rows)
            if rows is not None:
                return rows
    raise ValueError("band paths do not pack")


def _place_small(units, capacity, small, shared, free_rows):
    """Small bands into the free right ends of shared rows and into free rows, by search."""
    partners = [None] * len(shared)
    rows = [[] for _ in range(free_rows)]

    def large_fits():
        for band in set(shared):
            room = sum(capacity - (units[p] if p is not None else 0)
                       for b, p in zip(shared, partners) if b == band)
            if room < units[band]:
                return False
        return True

    def search(index):
        if index == len(small):
            return large_fits()
        band = small[index]
        for slot in range(len(shared)):
            if partners[slot] is None and units[band] < capacity:
                partners[slot] = band
                if large_fits() and search(index + 1):
                    return True
                partners[slot] = None
        for row in rows:
            if len(row) < 2 and sum(units[b] for b in row) + units[band] <= capacity:
                row.append(band)
                if search(index + 1):
                    return True
                row.pop()
                if not row:
                    break
        return False

    if not search(0):
        return None
    result = []
    for band in sorted(set(shared)):
        slots = [slot for slot, owner in enumerate(shared) if owner == band]
        shares = {slot: capacity - (units[partners[slot]] if partners[slot] is not None else 0) for slot in slots}
        excess = sum(shares.values()) - units[band]
        while excess > 0:
            widest = max(slots, key=lambda slot: shares[slot])
            shares[widest] -= 1
            excess -= 1
        for slot in slots:
            partner = partners[slot]
            result.append([(band, shares[slot])] + ([(partner, units[partner])] if partner is not None else []))
    result += [[(band, units[band]) for band in row] for row in rows if row]
    return result


# Rows get shorter upwards: a row's gate wire to the right margin passes over the bar side,
# where only a longer row's strips could reach down to meet it. Index 0 is the bottom row.
N_ROWS = sorted(pack_band_rows(BAND_UNITS, row_capacity("nmos")), key=lambda row: -sum(n for _, n in row))
P_ROWS = sorted(pack_band_rows(BAND_UNITS, row_capacity("pmos")), key=lambda row: -sum(n for _, n in row))
SPAN = device_span()
COLUMN_PITCH = snap(SPAN + 2.6)

# heights, bottom to top
VSS_RAIL = (0.0, RAIL)
PTAP = (0.2, RAIL - 0.2)
SLOT1 = RAIL + 0.2          # NMOS driver, pSD.j clear of the tap's implant
SLOT2 = SLOT1 + 2.6         # the NAND's series NMOS
N_STRAP0 = SLOT2 + 2.55     # the strap under the first N row, clear of the slot-2 gate pad
N_ROW0 = N_STRAP0 + 0.3
N_TOP = N_ROW0 + N_ROW_PITCH * len(N_ROWS)
NWELL_BOTTOM = N_TOP + 0.35
BUS_Y = {"a2": N_TOP + 0.85, "a3": N_TOP + 1.95, "fb": N_TOP + 3.05}
SHIELD_Y = (N_TOP - 0.2, N_TOP + 4.1)
P_ROW0 = N_TOP + 4.3        # the first P row's lower line clear of the upper shield
P_DRIVER = P_ROW0 + P_ROW_PITCH * len(P_ROWS) + 0.5
VDD_RAIL = (P_DRIVER + 1.9, P_DRIVER + 1.9 + RAIL)
NTAP = (VDD_RAIL[0] + 0.2, VDD_RAIL[1] - 0.2)
PSD_TOP = VDD_RAIL[0] + 0.07
NWELL_TOP = VDD_RAIL[1] + 0.25

# gate lines of the band rows, Metal4, below (N) and above (P) each row's gate bar
N_LINE = {"left": 0.55, "right": 0.02}
P_LINE = {"left": 1.2, "right": 0.24}

# band inverters, in a row across the channel's height in the left strip
INV_N = N_TOP - 0.4
INV_P = INV_N + 1.2
INV_GATE = INV_N + 0.65

# fine bank rows, below the channel
FN_Y = SLOT1
FP_Y = FN_Y + FINE["nmos"] + 0.635  # its gates meet the NMOS gates' bar, nwell between
FINE_WELL = FN_Y + FINE["nmos"] + 0.315
FINE_VDD = (FP_Y + FINE["pmos"] + 0.365, FP_Y + FINE["pmos"] + 0.965)
FINE_WELL_TOP = FINE_VDD[1] + 0.15
A2_Y = FINE_WELL_TOP + 0.35
A3_Y = A2_Y + FINE["varactor"][0] + 0.9

# tracking bank rows, above the channel
TP_Y = VDD_RAIL[0] - 0.25 - TRACK["pmos"]
TN_Y = TP_Y - 0.635 - TRACK["nmos"]
TRACK_WELL = TN_Y + TRACK["nmos"] + 0.315
TRACK_VSS = (TN_Y - 0.9, TN_Y - 0.3)
FB_Y = SHIELD_Y[1] + 0.585

# dco_clk buffer, right of the tracking bank
BUFFER_VSS = (SHIELD_Y[1] + 0.5, SHIELD_Y[1] + 1.1)
BUFFER_N_TOP = BUFFER_VSS[1] + 0.4 + max(widths["nmos"] for widths in BUFFER.values())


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

    def stack(self, x, y, top, m1_vertical=False):
        """Metal1 up to metal number top at one point, with a pad on each metal between."""
        self.via1(x, y, m1_vertical)
        for level in range(2, top):
            self.pad(f"Metal{level}", x, y)
            self.centred(f"Via{level}", x, y, 0.19, 0.19)

    def spine(self, x, y0, y1, layer="Metal3", width=SPINE_WIDTH):
        """A vertical wire from y0 to y1 with room for a cut at each end, never under the minimum area."""
        low, high = min(y0, y1) - 0.15, max(y0, y1) + 0.15
        short = max(0.0, 0.5 - (high - low)) / 2
        self.box(layer, x - width / 2, low - short, x + width / 2, high + short)

    def strap(self, y, xs):
        self.box("Metal2", min(xs) - 0.145, y - STRAP / 2, max(xs) + 0.145, y + STRAP / 2)

    def line(self, layer, x0, x1, y, width):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)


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
        self.right = self.strips[-1][0] + 0.15

    def gate_bar(self, above, reach=()):
        """Poly bar joining the gates on one side, contacted at every gate under a Metal1 strap.

        The strap also runs to every x in reach. Returns the bar's centre line y.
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
        left = min([xs[0] - 0.13] + [x - 0.145 for x in reach])
        right = max([xs[-1] + 0.13] + [x + 0.145 for x in reach])
        canvas.box("Metal1", left, centre - 0.105, right, centre + 0.105)
        return centre

    def extend(self, index, y):
        """Carry strip index's Metal1 to y."""
        x, bottom, top = self.strips[index]
        self.canvas.box("Metal1", x - 0.08, min(bottom, y), x + 0.08, max(top, y))

    def strap_strips(self, y, indices, reach=()):
        """A Metal2 strap at y over the given strips, with a cut on each, also running to reach."""
        xs = [self.strips[index][0] for index in indices]
        for x in xs:
            self.canvas.via1(x, y)
        self.canvas.strap(y, xs + list(reach))
        return xs


# band path rows

def band_row(canvas, kind, row, x, y, down_y, up_y, stacks, line_ys):
    """One row of band path units: even strips to the strap at down_y, odd strips to up_y.

    The row's first band takes its gates from a bar over its fingers that ends in a contact left
    of the row, the second band from a bar ending right of the row. Each bar's Metal1 runs to
    its margin's stack, which lifts it to that side's gate line. Returns the strip x positions
    on each strap.
    """
    fingers = sum(count for _, count in row)
    device = Device(canvas, kind, BAND_UNIT[kind], fingers, 0.13, x, y)
    bar_bottom = device.top + 0.15
    bar_y = bar_bottom + 0.15
    split = row[0][1]
    for side, gates in (("left", device.gates[:split]), ("right", device.gates[split:])):
        if not gates:
            continue
        if side == "left":
            contact_x = x - 0.35
            canvas.box("GatPoly", contact_x - 0.15, bar_bottom, gates[-1][1], bar_bottom + 0.30)
            canvas.box("Metal1", stacks[side] - 0.145, bar_y - 0.105, contact_x + 0.13, bar_y + 0.105)
        else:
            contact_x = device.right + 0.35
            canvas.box("GatPoly", gates[0][0], bar_bottom, contact_x + 0.15, bar_bottom + 0.30)
            canvas.box("Metal1", contact_x - 0.13, bar_y - 0.105, stacks[side] + 0.145, bar_y + 0.105)
        canvas.centred("Cont", contact_x, bar_y, 0.16, 0.16)
        stack_x = stacks[side]
        canvas.centred("Via1", stack_x, bar_y, 0.19, 0.19)
        canvas.pad("Metal2", stack_x, bar_y)
        canvas.via2(stack_x, bar_y)
        canvas.spine(stack_x, bar_y, line_ys[side])
        canvas.via3(stack_x, line_ys[side])
    down, up = [], []
    for index, (strip_centre, _, _) in enumerate(device.strips):
        target = down_y if index % 2 == 0 else up_y
        device.extend(index, target)
        canvas.via1(strip_centre, target)
        (down if index % 2 == 0 else up).append(strip_centre)
    return down, up


def n_row_y(row):
    return N_ROW0 + N_ROW_PITCH * row


def p_row_y(row):
    return P_ROW0 + P_ROW_PITCH * row


def n_strap_y(index):
    """Strap under N row index (index 0 is the one above the driver)."""
    return N_STRAP0 if index == 0 else n_row_y(index - 1) + 0.70


def p_strap_y(index):
    return p_row_y(index - 1) + 1.0


def band_lines():
    """Every band row's gate lines: (kind, band, y, side), bottom row first."""
    lines = []
    for index, row in enumerate(N_ROWS):
        for (band, _), side in zip(row, ("left", "right")):
            lines.append(("nmos", band, snap(n_row_y(index) + N_LINE[side]), side))
    for index, row in enumerate(P_ROWS):
        for (band, _), side in zip(row, ("left", "right")):
            lines.append(("pmos", band, snap(p_row_y(index) + P_LINE[side]), side))
    return lines


def stack_xs(xd):
    return {"left": xd - STACK_OFFSET, "right": xd + SPAN + STACK_OFFSET}


def draw_column(canvas, stage, x0):
    """One ring stage: driver, band paths and spines. Returns where en_d lands."""
    xd = x0 + COLUMN_MARGIN
    stacks = stack_xs(xd)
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
        canvas.label("Metal3", "s1", xd + S1_JUMPERS[0], (s1_low + s1_high) / 2)
        en_low = m4.gate_bar(above=True, reach=[xd + SPINE_GATE])
        fb_low = m3.gate_bar(above=True, reach=[xd + SPINE_FB])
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
        gate_taps = {node_in: [driver.gate_bar(above=True, reach=[xd + SPINE_GATE])]}
        n_taps = [n_drain_y]

    # PMOS driver
    p_drain_y = P_DRIVER + RING["M2"][1] / 2
    if nand:
        m1 = Device(canvas, "pmos", *RING["M1"][1:], xd, P_DRIVER)
        m2 = Device(canvas, "pmos", *RING["M2"][1:], xd + NAND_P_OFFSET, P_DRIVER)
        p_devices = [m1, m2]
        gate_taps["en_d"].append(m1.gate_bar(above=False, reach=[xd + SPINE_GATE]))
        gate_taps["fb"].append(m2.gate_bar(above=False, reach=[xd + SPINE_FB]))
    else:
        name = "M5" if stage == 1 else "M7"
        driver = Device(canvas, "pmos", *RING[name][1:], xd, P_DRIVER)
        p_devices = [driver]
        gate_taps[node_in].append(driver.gate_bar(above=False, reach=[xd + SPINE_GATE]))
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

    # band paths
    n_straps, p_straps = {}, {}
    for kind, rows, row_y, strap_y, offsets, straps in (("nmos", N_ROWS, n_row_y, n_strap_y, N_LINE, n_straps),
                                                        ("pmos", P_ROWS, p_row_y, p_strap_y, P_LINE, p_straps)):
        for index, row in enumerate(rows):
            lines = {side: snap(row_y(index) + offsets[side]) for side in offsets}
            down, up = band_row(canvas, kind, row, xd, row_y(index), strap_y(index), strap_y(index + 1), stacks, lines)
            straps.setdefault(index, []).extend(down)
            straps.setdefault(index + 1, []).extend(up)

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
        to_n = (len(P_ROWS) - index) % 2 == 0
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
    canvas.label("Metal3", node_n, xd + SPINE_N, (N_TOP + P_ROW0) / 2)

    in_x = xd + (SPINE_FB if nand else SPINE_GATE)
    canvas.via3(in_x, BUS_Y[node_in])
    canvas.via3(xd + SPINE_OUT, BUS_Y[node_out])
    return {"en_d": xd + SPINE_GATE, "en_d_y": gate_taps.get("en_d", [None])[0]}


# left strip

def draw_band_inverters(canvas, lines, line_end):
    """The eight band inverters side by side, band_sel in from below, band_n out above.

    Each band's N row lines end at its inverter's input spine and its P row lines at its output
    spine; one N line of each band runs on to the left edge for the port.
    """
    for band in range(8):
        x = INVERTER_X0 + INVERTER_PITCH * band
        n = Device(canvas, "nmos", BAND_INVERTER["nmos"], 1, 0.13, x, INV_N)
        p = Device(canvas, "pmos", BAND_INVERTER["pmos"], 1, 0.13, x + 0.03, INV_P)
        gate_x = (n.gates[0][0] + n.gates[0][1]) / 2
        if abs(gate_x - (p.gates[0][0] + p.gates[0][1]) / 2) > 1e-6:
            raise RuntimeError("band inverter gates out of line")
        canvas.box("GatPoly", n.gates[0][0], n.gates[0][3], n.gates[0][1], p.gates[0][2])
        canvas.box("GatPoly", x + 0.03, INV_GATE - 0.15, n.gates[0][1], INV_GATE + 0.15)
        canvas.centred("Cont", x + 0.18, INV_GATE, 0.16, 0.16)
        canvas.centred("Metal1", x + 0.18, INV_GATE, 0.3, 0.3)
        n.extend(0, INV_N - 0.4)
        p.extend(0, INV_P + 0.7)
        drain = (x + 0.60, x + 0.81)
        canvas.box("Metal1", drain[0], n.strips[1][1], drain[1], p.strips[1][2])
        canvas.label("Metal1", f"band_n{band}", sum(drain) / 2, (INV_N + INV_P) / 2 + 0.15)

        # input down to the band's N lines, output up to its P lines
        in_x, out_x, out_y = x + 0.18, sum(drain) / 2, INV_P + 0.1
        canvas.stack(in_x, INV_GATE, 3)
        canvas.stack(out_x, out_y, 3, m1_vertical=True)
        n_ys = [y for kind, b, y, _ in lines if kind == "nmos" and b == band]
        p_ys = [y for kind, b, y, _ in lines if kind == "pmos" and b == band]
        canvas.spine(in_x, min(n_ys), INV_GATE)
        canvas.spine(out_x, out_y, max(p_ys))
        for y in n_ys:
            canvas.via3(in_x, y)
            canvas.line("Metal4", 0.0 if y == n_ys[0] else in_x - 0.15, line_end[y], y, LINE_WIDTH)
        for y in p_ys:
            canvas.via3(out_x, y)
            canvas.line("Metal4", out_x - 0.15, line_end[y], y, LINE_WIDTH)
        canvas.label("Metal4", f"band_sel{band}", 0.2, n_ys[0])

    # local supply lines, tied to the rails by Metal3 straps at the left edge
    right = INVERTER_X0 + INVERTER_PITCH * 8
    canvas.box("Metal1", 0.3, INV_N - 0.55, right, INV_N - 0.25)
    canvas.box("Metal1", 0.3, INV_P + 0.55, right, INV_P + 0.85)
    canvas.box("Metal3", 0.35, VSS_RAIL[0], 0.65, INV_N - 0.25)
    canvas.box("Metal3", 0.35, INV_P + 0.55, 0.65, VDD_RAIL[1])
    canvas.stack(0.5, INV_N - 0.4, 3)
    canvas.stack(0.5, INV_P + 0.7, 3)


def draw_r1(canvas, en_d_x, en_d_y):
    r1_x = 0.8
    r1_y = en_d_y - 0.78
    canvas.place(canvas.pcell("rppd", w=f"{R1['w']}u", l=f"{R1['l']}u"), r1_x, r1_y)
    top_terminal = r1_y + 0.78
    bottom_terminal = r1_y - 0.28
    canvas.via1(r1_x + 0.5, top_terminal, m1_vertical=False)
    canvas.box("Metal2", r1_x + 0.355, top_terminal - 0.13, en_d_x + 0.19, top_terminal + 0.13)
    canvas.label("Metal2", "en_d", r1_x + 1.5, top_terminal)
    canvas.via1(r1_x + 0.5, bottom_terminal, m1_vertical=False)
    canvas.box("Metal2", 0.0, bottom_terminal - 0.13, r1_x + 0.645, bottom_terminal + 0.13)
    canvas.label("Metal2", "en", 0.2, bottom_terminal)


# banks

def bit_ranges(x0, widths):
    """Start of each bit's range, left to right, and the end of the last."""
    starts = []
    for width in widths:
        starts.append(x0)
        x0 = snap(x0 + width + BIT_GAP)
    return starts, x0


def stub_xs(base, units, pitch):
    """Where a bit's varactor bar is tied to its bus: one stub for every 32 units, at least one."""
    count = max(1, units // 32)
    step = snap(units / count * pitch)
    return [snap(base + step * index) for index in range(count)]


def draw_fine_bank(canvas, x0):
    """Fine bank, below the channel: inverters on the vss rail and their own vdd line, then the
    varactors on a2 and a3 next to the channel. Returns the bank's right end."""
    varactor, length = FINE["varactor"]
    pitch = snap(length + 0.38)
    widths = [2 ** bit * pitch + 0.3 for bit in range(BITS)]
    starts, end = bit_ranges(x0, widths)
    fn_mid = snap(FN_Y + FINE["nmos"] / 2)
    fp_mid = snap(FP_Y + FINE["pmos"] / 2)
    a2_mid = snap(A2_Y + varactor / 2)
    a3_mid = snap(A3_Y + varactor / 2)
    for bit, x in enumerate(starts):
        units = 2 ** bit
        net_s, net_in = f"fine_s{bit}", f"fine{bit}"
        x_s, x_in = x + 0.3, x + 0.9
        fn = Device(canvas, "nmos", FINE["nmos"], units, 0.13, x, FN_Y)
        fp = Device(canvas, "pmos", FINE["pmos"], units, 0.13, x, FP_Y)
        a2 = Device(canvas, "nmos", varactor, units, length, x, A2_Y)
        a3 = Device(canvas, "nmos", varactor, units, length, x, A3_Y)
        a2_stubs = stub_xs(x_in, units, pitch)
        a3_stubs = stub_xs(x_s, units, pitch)

        # inverter: sources to the supplies, drains strapped, gates on one bar between the rows
        strap_inverter(fn, fp, units, VSS_RAIL[1] - 0.1, FINE_VDD[0] + 0.1, fn_mid, fp_mid, x_s)
        bar = fn.gate_bar(above=True, reach=[x_in])
        canvas.stack(x_in, bar, 4)
        canvas.box("Metal4", x_in - 0.15, 0.0, x_in + 0.15, bar + 0.19)
        canvas.label("Metal4", net_in, x_in, 0.2)

        # varactors: every strip on the switched node, the bars on the buses
        a2.strap_strips(a2_mid, range(units + 1), [x_s])
        a3.strap_strips(a3_mid, range(units + 1), [x_s])
        bars = {"a2": a2.gate_bar(above=True, reach=a2_stubs),
                "a3": a3.gate_bar(above=True, reach=a3_stubs)}
        for net, xs in (("a2", a2_stubs), ("a3", a3_stubs)):
            for stub in xs:
                canvas.stack(stub, bars[net], 3)
                canvas.spine(stub, bars[net], BUS_Y[net])
                canvas.via3(stub, BUS_Y[net])
        canvas.spine(x_s, fn_mid, a3_mid)
        for y in (fn_mid, fp_mid, a2_mid, a3_mid):
            canvas.via2(x_s, y)
        canvas.label("Metal3", net_s, x_s, (fp_mid + a2_mid) / 2)
    return end - BIT_GAP, starts


def strap_inverter(nmos, pmos, units, vss_y, vdd_y, n_mid, p_mid, x_s):
    """A bank bit's inverter: even strips to the supplies, odd strips strapped to the switched node."""
    for index in range(0, units + 1, 2):
        nmos.extend(index, vss_y)
        pmos.extend(index, vdd_y)
    nmos.strap_strips(n_mid, range(1, units + 1, 2), [x_s])
    pmos.strap_strips(p_mid, range(1, units + 1, 2), [x_s])


def draw_track_bank(canvas, x0):
    """Tracking bank, above the channel: varactors on fb next to it, inverters under the vdd rail
    with their own vss line. Returns the bank's right end."""
    varactor, length = TRACK["varactor"]
    pitch = snap(length + 0.38)
    widths = [2 ** bit * pitch + 0.3 for bit in range(BITS)]
    starts, end = bit_ranges(x0, widths)
    fb_mid = snap(FB_Y + varactor / 2)
    tn_mid = snap(TN_Y + TRACK["nmos"] / 2)
    tp_mid = snap(TP_Y + TRACK["pmos"] / 2)
    for bit, x in enumerate(starts):
        units = 2 ** bit
        net_s, net_in = f"track_s{bit}", f"track{bit}"
        x_s, x_in = x + 0.3, x + 0.9
        fb = Device(canvas, "nmos", varactor, units, length, x, FB_Y)
        tn = Device(canvas, "nmos", TRACK["nmos"], units, 0.13, x, TN_Y)
        tp = Device(canvas, "pmos", TRACK["pmos"], units, 0.13, x, TP_Y)
        stubs = stub_xs(x_s, units, pitch)

        strap_inverter(tn, tp, units, TRACK_VSS[1] - 0.1, VDD_RAIL[0] + 0.1, tn_mid, tp_mid, x_s)
        bar = tn.gate_bar(above=True, reach=[x_in])
        canvas.stack(x_in, bar, 4)
        canvas.box("Metal4", x_in - 0.15, bar - 0.19, x_in + 0.15, NWELL_TOP)
        canvas.label("Metal4", net_in, x_in, NWELL_TOP - 0.2)

        fb.strap_strips(fb_mid, range(units + 1), [x_s])
        fb_bar = fb.gate_bar(above=False, reach=stubs)
        for stub in stubs:
            canvas.stack(stub, fb_bar, 3)
            canvas.spine(stub, fb_bar, BUS_Y["fb"])
            canvas.via3(stub, BUS_Y["fb"])
        canvas.spine(x_s, fb_mid, tp_mid)
        for y in (fb_mid, tn_mid, tp_mid):
            canvas.via2(x_s, y)
        canvas.label("Metal3", net_s, x_s, (fb_mid + tn_mid) / 2)
    return end - BIT_GAP, starts


def draw_buffer(canvas, x0, out_x):
    """fb to fb_n to dco_clk, two inverters over their own vss and vdd lines; dco_clk leaves on
    Metal4 at out_x. Returns the buffer's right end."""
    t = snap(BUFFER_N_TOP)
    p_bottom = t + 0.635
    xs = {"fb_n": x0, "dco_clk": x0 + 1.6}
    drains = {}
    bars = {}
    tops = []
    for net, x in xs.items():
        n_width, p_width = BUFFER[net]["nmos"], BUFFER[net]["pmos"]
        n = Device(canvas, "nmos", n_width, 1, 0.13, x, t - n_width)
        p = Device(canvas, "pmos", p_width, 1, 0.13, x, p_bottom)
        n.extend(0, BUFFER_VSS[1] - 0.1)
        tops.append(p_bottom + p_width)
        n_mid, p_mid = snap(t - n_width / 2), snap(p_bottom + p_width / 2)
        drain_x = n.strips[1][0]
        canvas.via1(drain_x, n_mid)
        canvas.via1(drain_x, p_mid)
        canvas.box("Metal2", drain_x - 0.13, n_mid - 0.19, drain_x + 0.13, p_mid + 0.19)
        drains[net] = (drain_x, n_mid, p_mid, p)
        bars[net] = n.gate_bar(above=True, reach=[x - 0.5] if net == "fb_n" else [x - 0.25])
        if net not in PORTS:
            canvas.label("Metal2", net, drain_x, snap((n_mid + p_mid) / 2))
    vdd_y0 = snap(max(tops) + 0.465)
    vdd_line = (vdd_y0, vdd_y0 + 0.6)
    for net in xs:
        drains[net][3].extend(0, vdd_line[0] + 0.1)

    # fb from its bus, fb_n across to the second gate, dco_clk out
    stub_x = xs["fb_n"] - 0.5
    canvas.stack(stub_x, bars["fb_n"], 3)
    canvas.spine(stub_x, bars["fb_n"], BUS_Y["fb"])
    canvas.via3(stub_x, BUS_Y["fb"])
    gate2_x = xs["dco_clk"] - 0.25
    canvas.via1(gate2_x, bars["dco_clk"], m1_vertical=False)
    canvas.box("Metal2", drains["fb_n"][0] - 0.13, bars["dco_clk"] - 0.13, gate2_x + 0.19, bars["dco_clk"] + 0.13)
    drain_x, n_mid, p_mid, _ = drains["dco_clk"]
    out_y = snap((n_mid + p_mid) / 2)
    canvas.via2(drain_x, out_y)
    canvas.pad("Metal3", drain_x, out_y)
    canvas.via3(drain_x, out_y)
    canvas.line("Metal4", drain_x - 0.15, out_x, out_y, 0.3)
    canvas.label("Metal4", "dco_clk", out_x - 0.2, out_y)
    right = xs["dco_clk"] + 1.2
    return right, vdd_line


def draw(canvas):
    x_ring = STRIP_WIDTH
    ring_right = x_ring + 3 * COLUMN_PITCH
    columns = [draw_column(canvas, stage, x_ring + stage * COLUMN_PITCH) for stage in range(3)]

    # band gate lines run from the strip to the last column's stack on their side
    lines = band_lines()
    last_stacks = stack_xs(x_ring + 2 * COLUMN_PITCH + COLUMN_MARGIN)
    line_end = {y: last_stacks[side] + 0.15 for _, _, y, side in lines}
    draw_band_inverters(canvas, lines, line_end)
    draw_r1(canvas, columns[0]["en_d"], columns[0]["en_d_y"])

    # banks, with the straps that tie their supply lines to the rails at both ends
    straps_left = {"vdd": ring_right + 0.6, "vss": ring_right + 1.2}
    bank_x = ring_right + BANK_GAP + 0.3
    fine_right, _ = draw_fine_bank(canvas, bank_x)
    track_right, _ = draw_track_bank(canvas, bank_x)
    buffer_x = track_right + 2.0
    core_right = snap(max(fine_right, buffer_x + 3.0) + 2.0)
    straps_right = {"vdd": core_right - 1.2, "vss": core_right - 0.5}
    buffer_right, buffer_vdd = draw_buffer(canvas, buffer_x, core_right)

    # buses, from the first column to the end of the banks
    for net, y in BUS_Y.items():
        canvas.line("Metal4", x_ring + COLUMN_MARGIN, core_right - 0.3, y, BUS_WIDTH)
        canvas.label("Metal4", net, core_right - 1.5, y)

    # The outer buses get a vss shield at the spacing of the middle one's neighbours, so all three
    # see the same wire. Shields between the buses would cost each of them 30 fF more.
    ties = (x_ring - 0.5, straps_right["vss"])
    for y in SHIELD_Y:
        canvas.line("Metal4", ties[0] - 0.15, ties[1] + 0.15, y, 0.2)
        for x in ties:
            canvas.via3(x, y)
    canvas.box("Metal3", ties[0] - 0.15, VSS_RAIL[0], ties[0] + 0.15, SHIELD_Y[-1] + 0.15)

    # supply lines inside the banks and their straps
    fine_vdd_y = sum(FINE_VDD) / 2
    track_vss_y = sum(TRACK_VSS) / 2
    buffer_vss_y = sum(BUFFER_VSS) / 2
    canvas.box("Metal1", straps_left["vdd"] - 0.3, FINE_VDD[0], straps_right["vdd"] + 0.3, FINE_VDD[1])
    canvas.box("Metal1", straps_left["vss"] - 0.3, TRACK_VSS[0], track_right + 1.1, TRACK_VSS[1])
    canvas.box("Metal1", track_right + 0.6, BUFFER_VSS[0], straps_right["vss"] + 0.3, BUFFER_VSS[1])
    canvas.box("Metal1", buffer_x - 0.5, buffer_vdd[0], straps_right["vdd"] + 0.3, buffer_vdd[1])
    canvas.box("Metal1", track_right + 0.6, BUFFER_VSS[1], track_right + 1.1, TRACK_VSS[0])
    for x, y0, y1, taps in ((straps_left["vdd"], fine_vdd_y, VDD_RAIL[1], [fine_vdd_y]),
                            (straps_left["vss"], VSS_RAIL[0], track_vss_y, [track_vss_y]),
                            (straps_right["vdd"], fine_vdd_y, VDD_RAIL[1], [fine_vdd_y, sum(buffer_vdd) / 2]),
                            (straps_right["vss"], VSS_RAIL[0], SHIELD_Y[-1], [buffer_vss_y])):
        canvas.box("Metal3", x - 0.15, max(VSS_RAIL[0], min(y0, *taps) - 0.2), x + 0.15, min(VDD_RAIL[1], max(y1, *taps) + 0.2))
        for y in taps:
            canvas.stack(x, y, 3)
    canvas.box("Metal3", straps_right["vss"] - 0.15, SHIELD_Y[-1], straps_right["vss"] + 0.15, buffer_vss_y)

    # rails, Metal1 to Metal3 with two rows of cuts, and the substrate and well ties under them
    for net, (y0, y1) in (("vss", VSS_RAIL), ("vdd", VDD_RAIL)):
        for metal in ("Metal1", "Metal2", "Metal3"):
            canvas.box(metal, 0.0, y0, core_right, y1)
        for row_y in ((y0 + y1) / 2 - 0.35, (y0 + y1) / 2 + 0.35):
            x = 0.4
            while x < core_right - 0.3:
                canvas.centred("Via1", x, row_y, 0.19, 0.19)
                canvas.centred("Via2", x + 0.25, row_y, 0.19, 0.19)
                x += 0.5
        canvas.label("Metal2", net, 0.3, (y0 + y1) / 2)
    canvas.box("Activ", 0.3, PTAP[0], core_right - 0.3, PTAP[1])
    canvas.box("pSD", 0.27, PTAP[0] - 0.03, core_right - 0.27, PTAP[1] + 0.03)
    tie_left, tie_right = INVERTER_X0 - 0.1, core_right - 0.6
    canvas.box("Activ", tie_left, NTAP[0], tie_right, NTAP[1])
    x = 0.5
    while x < core_right - 0.5:
        canvas.centred("Cont", x, sum(PTAP) / 2, 0.16, 0.16)
        if tie_left + 0.2 < x < tie_right - 0.2:
            canvas.centred("Cont", x, sum(NTAP) / 2, 0.16, 0.16)
        x += 0.5

    # taps under the banks' own lines
    for (y0, y1), x0, x1, kind in ((FINE_VDD, bank_x, fine_right, "n"), (TRACK_VSS, bank_x, track_right, "p"),
                                   (BUFFER_VSS, buffer_x - 0.8, buffer_right, "p"),
                                   (buffer_vdd, buffer_x - 0.4, buffer_right, "n")):
        canvas.box("Activ", x0, y0 + 0.1, x1, y1 - 0.1)
        if kind == "p":
            canvas.box("pSD", x0 - 0.03, y0 + 0.07, x1 + 0.03, y1 - 0.07)
        x = x0 + 0.25
        while x < x1 - 0.2:
            canvas.centred("Cont", x, (y0 + y1) / 2, 0.16, 0.16)
            x += 0.5

    # wells and implant
    canvas.box("NWell", INVERTER_X0 - 0.5, NWELL_BOTTOM, ring_right, NWELL_TOP)
    canvas.box("NWell", ring_right - 1.0, TRACK_WELL, core_right, NWELL_TOP)
    canvas.box("NWell", bank_x - 0.6, FINE_WELL, fine_right + 0.6, FINE_VDD[1] + 0.15)
    canvas.box("NWell", buffer_x - 1.1, snap(BUFFER_N_TOP) + 0.315, buffer_right + 0.6, buffer_vdd[1] + 0.25)
    canvas.box("pSD", x_ring + 0.6, P_ROW0 - 0.4, ring_right - 0.2, PSD_TOP)
    canvas.box("pSD", bank_x - 0.2, TP_Y - 0.3, track_right + 0.2, PSD_TOP)
    canvas.box("pSD", bank_x - 0.2, FP_Y - 0.3, fine_right + 0.2, FP_Y + FINE["pmos"] + 0.3)
    return core_right


def render(gds, png):
    """A picture of the layout in the kit's colours, without text."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KIT_KLAYOUT / "tech" / "sg13g2.lyp"))
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    width = 1800
    view.save_image_with_options(str(png), width, int(width * box.height() / box.width()), 0, 0, 0, box, False)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--png", type=Path, help="also write a picture of the layout")
    arguments = parser.parse_args()
    canvas = Canvas("dco_core")
    draw(canvas)
    canvas.layout.flatten(canvas.top.cell_index(), -1, True)
    arguments.gds.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(arguments.gds))
    box = canvas.top.dbbox()
    print(f"dco_core: {box.width():.2f} x {box.height():.2f} um, written to {arguments.gds}")
    print(f"band rows: N {N_ROWS}, P {P_ROWS}")
    if arguments.png:
        render(arguments.gds, arguments.png)


if __name__ == "__main__":
    main()
