#!/usr/bin/env python3
"""Layout of dco_core on IHP SG13G2, drawn with the kit's PCells to the device sizes of the schematic's netlist."""

import argparse
import math
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path += [str(KIT_KLAYOUT / "python"), str(KIT_KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

NETLIST = Path("build/netlist/dco_core.spice")
BANDS = 8
BITS = 7

# each stage's output, input and next stage's input
STAGES = [("n1", "fb", "a2"), ("n2", "a2", "a3"), ("n3", "a3", "fb")]

PORTS = (["en"] + [f"band_sel{band}" for band in range(BANDS)] + [f"fine{bit}" for bit in range(BITS)]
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
# and fb from the columns to the banks: the fine bank below it, the tracking bank, the dco_clk
# buffer and the tracking drivers above it.
RAIL = 1.6                  # vdd and vss rails, Metal1 to Metal3
STRIP_PITCH = 0.51          # source/drain pitch of a 0.13 um gate with contacted fingers
COLUMN_MARGIN = 0.5         # first column from the strip, and half the gap between columns
INVERTER_X0 = 1.2           # first band inverter
INVERTER_PITCH = 1.1
STRIP_WIDTH = 11.0          # left strip
BANK_GAP = 2.0              # ring to banks, with the supply straps
BIT_GAP = 0.8
DRIVER_GAP = 0.8            # left of each tracking driver, room for an output spine
PAIR_GAP = 0.25             # predriver to dummy, on one gate line

BUS_WIDTH = 0.3
LINE_WIDTH = 0.24           # band gate lines
LINE_PITCH = 0.48
SPINE_WIDTH = 0.3
JOG_WIDTH = 0.2             # a band gate's Metal3 from its contact to its line
STRAP = 0.26
MIN_AREA = 0.144            # Metal2 to Metal4
MIN_STRIP = 0.6             # a drain strip's Metal1, for its minimum area
GATE_END = 0.18             # a PCell gate past its diffusion

# bands of each row, bottom up
N_ROWS = [(0, 1, 3, 7), (2, 4, 5, 6)]
P_ROWS = [(0,), (1, 2, 3, 7, 4, 5, 6)]
BAND_GAP = 0.25             # diffusion to diffusion within a row
ROW_LIFT = 0.35             # a strap to the diffusion of the row above it
BAR_CLEARANCE = 0.83        # a device's top to the strap above, past its gate contact's Metal2 pad
JOG_CLEARANCE = 0.46        # a spine's centre to a gate jog's

SLOT1 = RAIL + 0.2          # NMOS driver, pSD.j clear of the tap's implant
VSS_RAIL = (0.0, RAIL)
PTAP = (0.2, RAIL - 0.2)


# widest shortfall of a drawn MOS against the schematic, half of LVS's tolerance
GRID_SHORTFALL = 0.005


def nm(value):
    return int(round(value * 1000))


def snap(value):
    """Nearest point of the kit's 5 nm grid."""
    return round(value * 200) / 200


def on_grid(value, step=0.005):
    return abs(value / step - round(value / step)) < 1e-6


def strip_x(index):
    """Centre of the index-th source/drain strip of a wide-finger device at the column's origin."""
    return snap(0.15 + STRIP_PITCH * index)


def wire_extent(y0, y1, width):
    """Ends of a vertical wire from y0 to y1 with room for a cut at each end, never under the minimum area."""
    low, high = min(y0, y1) - 0.15, max(y0, y1) + 0.15
    short = max(0.0, MIN_AREA / width + 0.01 - (high - low)) / 2
    return math.floor((low - short) * 200 + 1e-6) / 200, math.ceil((high + short) * 200 - 1e-6) / 200


def fail(message):
    raise SystemExit(f"layout/dco_core.py: {message}")


# schematic netlist

class Mos(NamedTuple):
    name: str
    kind: str
    w: float
    l: float
    ng: int
    schematic_w: float

    @property
    def finger(self):
        return round(self.w / self.ng, 6)

    @property
    def pitch(self):
        """Source/drain pitch, wider under 0.3 um where the contact pad sets it."""
        return round(self.l + (0.38 if self.finger >= 0.3 else 0.44), 6)

    @property
    def width(self):
        return round(self.ng * self.pitch + 0.3, 6)

    @property
    def height(self):
        """Diffusion height, a contact's at least, where the PCell widens a narrow finger."""
        return max(self.finger, 0.3)


UNITS = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}


def microns(text):
    """A SPICE length such as 16.515u or 1.07e-6 in um."""
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([a-z]?)", text.lower())
    if not match or match.group(2) not in UNITS:
        fail(f"cannot read the length {text}")
    return round(float(match.group(1)) * UNITS[match.group(2)], 6)


class Netlist:
    """The elements of the schematic's dco_core, found by their terminals. Each must be drawn once."""

    def __init__(self, path):
        if not path.exists():
            fail(f"{path} is missing (make netlists writes it)")
        self.path = path
        lines = []
        for raw in path.read_text().splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        self.elements = {}
        inside = False
        for line in lines:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                inside = fields[1] == "dco_core"
            elif keyword == ".ends":
                inside = False
            elif inside and not fields[0].startswith("C_wire_"):
                nodes = [field for field in fields[1:] if "=" not in field]
                params = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
                self.elements[fields[0]] = (nodes[-1], nodes[:-1], params)
        if not self.elements:
            fail(f"{path} holds no dco_core subcircuit")
        self.drawn = set()
        self.snapped = []

    def take(self, model, wanted, description, optional=False):
        names = [name for name, (element_model, terminals, _) in self.elements.items()
                 if element_model == model and wanted(terminals)]
        if not names and optional:
            return None, None
        if not names:
            fail(f"{self.path} has no {description}")
        if len(names) > 1:
            fail(f"{self.path} has {len(names)} of {description} ({', '.join(names)})")
        name = names[0]
        params = self.elements[name][2]
        if params.get("m", "1") != "1":
            fail(f"{name}, {description}, has m={params['m']}, but the layout draws one device")
        self.drawn.add(name)
        return name, params

    def mos(self, kind, gate, ends, optional=False):
        """The MOS of this kind whose gate is gate and whose drain and source are the two ends."""
        model = f"sg13_lv_{kind}"
        description = f"{model} with gate {gate} between {ends[0]} and {ends[1]}"
        name, params = self.take(model, lambda t: t[1] == gate and sorted((t[0], t[2])) == sorted(ends), description,
                                 optional)
        if name is None:
            return None
        w, ng = microns(params["w"]), int(params.get("ng", "1"))
        # The PCell floors a finger off the 5 nm grid. We draw that finger, and LVS takes it within its 1 %.
        finger = math.floor(w / ng * 200 + 1e-6) / 200
        if (w - finger * ng) / w > GRID_SHORTFALL:
            fail(f"{name}, {description}, has fingers of {w}/{ng} um, over {GRID_SHORTFALL:.1%} above the 5 nm grid")
        mos = Mos(name, kind, round(finger * ng, 6), microns(params["l"]), ng, w)
        if mos.w != w:
            self.snapped.append(mos)
        if not on_grid(mos.l):
            fail(f"{name}, {description}, is {mos.l} um long, off the kit's 5 nm grid")
        # The PCell draws no contacts on such a finger.
        if mos.finger < 0.3 and not on_grid(mos.finger, 0.01):
            fail(f"{name}, {description}, has fingers of {mos.finger} um, under 0.3 um and no multiple of 10 nm")
        return mos

    def resistor(self, model, ends):
        description = f"{model} between {ends[0]} and {ends[1]}"
        name, params = self.take(model, lambda t: sorted(t[:2]) == sorted(ends), description)
        w, l = microns(params["w"]), microns(params["l"])
        if params.get("b", "0") != "0":
            fail(f"{name}, {description}, has b={params['b']}, but the layout draws it straight")
        if not (on_grid(w) and on_grid(l)):
            fail(f"{name}, {description}, is {w} by {l} um, off the kit's 5 nm grid")
        return w, l

    def check_drawn(self):
        missing = sorted(set(self.elements) - self.drawn)
        if missing:
            fail(f"{self.path} holds elements that the layout does not draw ({', '.join(missing)})")


class Sizes(NamedTuple):
    ring: list          # NMOS bottom up and PMOS left to right, by stage
    bands: list         # band paths by stage, kind and band
    inverters: list     # band inverters by band and kind
    r1: tuple           # w and l
    fine: list          # varactors on a2 and a3 and the switches, by bit
    track: list         # varactor on fb and the switches, by bit
    drivers: list       # input inverter, predriver and dummy gates of each tracking bit
    buffer: dict        # devices by inverter output and kind
    snapped: list       # devices drawn narrower than the schematic, on the grid


def read_sizes(path):
    netlist = Netlist(path)
    mos = netlist.mos
    ring = [{"nmos": [mos("nmos", "en_d", ("s1", "vss")), mos("nmos", "fb", ("n1", "s1"))],
             "pmos": [mos("pmos", "en_d", ("n1", "vdd")), mos("pmos", "fb", ("n1", "vdd"))]}]
    for node, node_in, _ in STAGES[1:]:
        ring.append({"nmos": [mos("nmos", node_in, (node, "vss"))], "pmos": [mos("pmos", node_in, (node, "vdd"))]})
    bands = [{"nmos": [mos("nmos", f"band_sel{band}", (node, node_out)) for band in range(BANDS)],
              "pmos": [mos("pmos", f"band_n{band}", (node, node_out)) for band in range(BANDS)]}
             for node, _, node_out in STAGES]
    inverters = [{"nmos": mos("nmos", f"band_sel{band}", (f"band_n{band}", "vss")),
                  "pmos": mos("pmos", f"band_sel{band}", (f"band_n{band}", "vdd"))} for band in range(BANDS)]
    r1 = netlist.resistor("rppd", ("en", "en_d"))
    fine = [{"a2": mos("nmos", "a2", (f"fine_s{bit}",) * 2), "a3": mos("nmos", "a3", (f"fine_s{bit}",) * 2),
             "nmos": mos("nmos", f"fine{bit}", (f"fine_s{bit}", "vss")),
             "pmos": mos("pmos", f"fine{bit}", (f"fine_s{bit}", "vdd"))} for bit in range(BITS)]
    track = [{"fb": mos("nmos", "fb", (f"track_s{bit}",) * 2),
              "nmos": mos("nmos", f"track_p{bit}", (f"track_s{bit}", "vss")),
              "pmos": mos("pmos", f"track_p{bit}", (f"track_s{bit}", "vdd"))} for bit in range(BITS)]
    drivers = []
    for bit in range(BITS):
        pairs = {}
        for stage, gate, out in (("input", f"track{bit}", f"track_i{bit}"),
                                 ("predriver", f"track_i{bit}", f"track_p{bit}")):
            pairs[stage] = {"nmos": mos("nmos", gate, (out, "vss")), "pmos": mos("pmos", gate, (out, "vdd"))}
        dummy = {"nmos": mos("nmos", f"track_i{bit}", ("vss", "vss"), optional=True),
                 "pmos": mos("pmos", f"track_i{bit}", ("vdd", "vdd"), optional=True)}
        pairs["dummy"] = dummy if all(dummy.values()) else None
        drivers.append(pairs)
    buffer = {net: {kind: mos(kind, gate, (net, supply)) for kind, supply in (("nmos", "vss"), ("pmos", "vdd"))}
              for net, gate in (("fb_n", "fb"), ("dco_clk", "fb_n"))}
    netlist.check_drawn()
    singles = [device for pair in inverters + list(buffer.values()) for device in pair.values()]
    for device in singles:
        if device.ng != 1:
            fail(f"{device.name} has {device.ng} fingers, but the band inverters and the buffer are drawn with one")
    return Sizes(ring, bands, inverters, r1, fine, track, drivers, buffer, netlist.snapped)


# floor plan

def clear_strip(mos, x, spines):
    """First even strip of a device at x that a gate jog can rise from without meeting a spine."""
    for index in range(0, mos.ng + 1, 2):
        centre = x + 0.15 + index * mos.pitch
        if all(abs(centre - spine) >= JOG_CLEARANCE - 1e-6 for spine in spines):
            return index
    return None


class BandSide:
    """The band paths of one kind in a column, with their rows, straps, places, gate contacts and lines.

    Every stage's device of a band sits at the same place, so the columns match. A band's gate
    is contacted over one even strip, whose Metal1 ends at the diffusion, and a Metal3 jog lifts
    it to the band's Metal4 line.
    """

    def __init__(self, kind, rows, devices, first_strap, spines, line_floor):
        if sorted(band for bands in rows for band in bands) != list(range(BANDS)):
            fail(f"the {kind} band rows {rows} do not hold every band once")
        self.kind, self.rows = kind, rows
        self.straps, self.row_ys, self.places = [first_strap], [], {}
        self.contacts = [{} for _ in devices]
        self.span = 0.0
        for bands in rows:
            y = snap(self.straps[-1] + ROW_LIFT)
            x = 0.0
            for band in bands:
                while True:
                    picks = [clear_strip(stage[band], x, spines) for stage in devices]
                    if None not in picks:
                        break
                    x = snap(x + 0.005)
                self.places[band] = x
                for contacts, index in zip(self.contacts, picks):
                    contacts[band] = index
                x = snap(x + max(stage[band].width for stage in devices))
                self.span = max(self.span, x)
                x = snap(x + BAND_GAP)
            height = max(stage[band].finger for stage in devices for band in bands)
            self.row_ys.append(y)
            self.straps.append(snap(y + height + BAR_CLEARANCE))
        self.bars = [{band: snap(self.row_ys[row] + stage[band].finger + 0.3)
                      for row, bands in enumerate(rows) for band in bands} for stage in devices]
        highest = {band: max(bars[band] for bars in self.bars) for band in range(BANDS)}
        self.lines = self.spread(highest, line_floor, self.straps[-1] - 0.3)
        for stage, contacts in enumerate(self.contacts):
            self.check_jogs(devices[stage], contacts, self.bars[stage])

    def spread(self, bars, low, high):
        """One line a band, as near its bar as LINE_PITCH allows, between low and high."""
        order = sorted(bars, key=bars.get)
        lines, previous = {}, None
        for band in order:
            lines[band] = previous = bars[band] if previous is None else max(bars[band], previous + LINE_PITCH)
        ceiling = high
        for band in reversed(order):
            lines[band] = ceiling = snap(min(lines[band], ceiling))
            ceiling -= LINE_PITCH
        if lines[order[0]] < low:
            fail(f"the {self.kind} band gate lines need {len(order) * LINE_PITCH:.2f} um and have {high - low:.2f}")
        return lines

    def contact_x(self, mos, band, contact):
        return self.places[band] + 0.15 + contact * mos.pitch

    def check_jogs(self, devices, contacts, bars):
        jogs = [(band, self.contact_x(devices[band], band, contacts[band]),
                 wire_extent(bars[band], self.lines[band], JOG_WIDTH)) for band in range(BANDS)]
        for index, (band, x, (low, high)) in enumerate(jogs):
            for other, other_x, (other_low, other_high) in jogs[index + 1:]:
                if abs(x - other_x) < JOG_WIDTH + 0.21 and low < other_high + 0.21 and other_low < high + 0.21:
                    fail(f"the {self.kind} gate jogs of bands {band} and {other} meet")

    def row_of(self, band):
        return next(row for row, bands in enumerate(self.rows) if band in bands)

    def to_n(self, strap):
        """Straps alternate between the stage's n and a nodes, n next to the driver."""
        if self.kind == "nmos":
            return strap % 2 == 0
        return (len(self.rows) - strap) % 2 == 0


class Plan:
    """Every height of the core and the places inside a column, from the device sizes."""

    def __init__(self, sizes):
        ring = sizes.ring
        n_drivers = [stage["nmos"][0] for stage in ring]
        series = ring[0]["nmos"][1]
        p_drivers = [device for stage in ring for device in stage["pmos"]]
        nand_p = ring[0]["pmos"]
        self.spines = {"gate": strip_x(3), "n": strip_x(9), "out": strip_x(15), "fb": strip_x(23)}
        self.s1_jumpers = (strip_x(12), strip_x(min(27, series.ng - 3)))
        self.nand_p_offset = snap((nand_p[0].ng + 2) * nand_p[0].pitch)

        # ring heights, bottom to top
        self.slot2 = snap(SLOT1 + max(device.finger for device in n_drivers) + 0.95)
        self.n_drain_y = snap(SLOT1 + min(device.finger for device in n_drivers) / 2)
        self.n_gate_y = snap(SLOT1 + min(device.finger for device in n_drivers) + 0.335)
        middle = snap(self.slot2 + series.finger / 2)
        self.s1_high, self.n1_y = middle - 0.375, middle + 0.375
        n_strap0 = snap(self.slot2 + series.finger + 0.9)
        spines = list(self.spines.values())
        self.n = BandSide("nmos", N_ROWS, [stage["nmos"] for stage in sizes.bands], n_strap0, spines,
                          n_strap0 + ROW_LIFT + 0.25)
        self.n_top = snap(self.n.straps[-1] + 0.5)
        top = self.n_top
        self.nwell_bottom = top + 0.35
        self.bus_y = {"a2": top + 0.85, "a3": top + 1.95, "fb": top + 3.05}
        self.shield_y = (top - 0.2, top + 4.1)
        self.p = BandSide("pmos", P_ROWS, [stage["pmos"] for stage in sizes.bands], snap(top + 3.95), spines,
                          top + 4.55)
        self.p_row0 = self.p.row_ys[0]
        self.p_driver = snap(self.p.straps[-1] + 0.95)
        self.p_drain_y = snap(self.p_driver + min(device.finger for device in p_drivers) / 2)
        self.p_gate_y = snap(self.p_driver - 0.335)
        vdd = snap(self.p_driver + max(device.finger for device in p_drivers) + 0.25)
        self.vdd_rail = (vdd, vdd + RAIL)
        self.ntap = (vdd + 0.2, vdd + RAIL - 0.2)
        self.psd_top = vdd + 0.07
        self.nwell_top = vdd + RAIL + 0.25

        drivers = [device.width for stage in ring for device in stage["nmos"] + stage["pmos"][:1]]
        self.span = snap(max(drivers + [self.nand_p_offset + nand_p[1].width, self.n.span, self.p.span,
                                        self.spines["fb"] + 0.15]))
        self.column_pitch = snap(self.span + 2 * COLUMN_MARGIN)

        # band inverters, in a row across the channel's height in the left strip
        self.inv_n = top - 0.4
        self.inv_gate = snap(self.inv_n + max(pair["nmos"].finger for pair in sizes.inverters) + 0.5)
        self.inv_p = snap(self.inv_gate + 0.55)
        self.inv_vdd = snap(self.inv_p + max(pair["pmos"].finger for pair in sizes.inverters) + 0.25)

        # fine bank below the channel
        fine_n = max(bit["nmos"].finger for bit in sizes.fine)
        fine_p = max(bit["pmos"].finger for bit in sizes.fine)
        self.fine_p_y = snap(SLOT1 + fine_n + 0.635)  # its gates meet the NMOS gates' bar, nwell between
        self.fine_well = snap(SLOT1 + fine_n + 0.315)
        fine_vdd = snap(self.fine_p_y + fine_p + 0.365)
        self.fine_vdd = (fine_vdd, fine_vdd + 0.6)
        self.fine_well_top = fine_vdd + 0.75
        self.a2_y = snap(self.fine_well_top + 0.35)
        self.a3_y = snap(self.a2_y + max(bit["a2"].finger for bit in sizes.fine) + 0.9)
        if self.a3_y + max(bit["a3"].finger for bit in sizes.fine) + 0.6 > self.shield_y[0]:
            fail("the fine bank's varactors reach into the channel")

        # tracking bank above the channel, its drivers in the same row past the dco_clk buffer
        pairs = sizes.track + [pair for bit in sizes.drivers for pair in bit.values() if pair]
        self.track_p_y = snap(vdd - 0.25 - max(pair["pmos"].finger for pair in pairs))
        self.track_n_top = snap(self.track_p_y - 0.635)
        self.track_well = snap(self.track_n_top + 0.315)
        track_vss = snap(self.track_n_top - max(pair["nmos"].height for pair in pairs) - 0.9)
        self.track_vss = (track_vss, track_vss + 0.6)
        self.fb_y = snap(self.shield_y[1] + 0.585)
        if self.fb_y + max(bit["fb"].finger for bit in sizes.track) + 0.6 > track_vss:
            fail("the tracking bank's varactors reach its vss line")

        # Every bit's predriver and dummy share a slot as wide as the widest bit's, and their gate line
        # spans it, so each track_i carries the same wire as well as the same gates.
        self.driver_slot = max(pair_width(bit["predriver"])
                               + (PAIR_GAP + pair_width(bit["dummy"]) if bit["dummy"] else 0) for bit in sizes.drivers)
        self.driver_width = snap(2 * DRIVER_GAP + self.driver_slot + max(pair_width(bit["input"]) for bit in sizes.drivers))
        self.track_widths = [max(bit["fb"].width, pair_width(bit)) for bit in sizes.track]

        # track_p lines on Metal4 between the varactors and the switches' gate bars
        first = snap(self.fb_y + max(bit["fb"].finger for bit in sizes.track) + 0.4)
        self.track_p_lines = [snap(first + LINE_PITCH * bit) for bit in range(BITS)]
        if self.track_p_lines[-1] + 0.6 > self.track_n_top:
            fail("the track_p lines reach the tracking bank's gate bars")

        # dco_clk buffer, right of the tracking bank
        self.buffer_vss = (self.shield_y[1] + 0.5, self.shield_y[1] + 1.1)
        self.buffer_n_top = snap(self.buffer_vss[1] + 0.4 + max(pair["nmos"].finger for pair in sizes.buffer.values()))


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
        low, high = wire_extent(y0, y1, width)
        self.box(layer, x - width / 2, low, x + width / 2, high)

    def strap_cuts(self, y, xs):
        """A Via1 on every strip at a strap. Strips of two rows that meet closer than two cuts
        allow share one cut under a Metal1 bar."""
        groups = []
        for x in sorted(xs):
            if groups and x - groups[-1][-1] < 0.41:
                groups[-1].append(x)
            else:
                groups.append([x])
        for group in groups:
            self.centred("Via1", group[0], y, 0.19, 0.19)
            self.box("Metal1", group[0] - 0.105, y - 0.145, group[-1] + 0.105, y + 0.145)

    def strap(self, y, xs):
        self.box("Metal2", min(xs) - 0.145, y - STRAP / 2, max(xs) + 0.145, y + STRAP / 2)

    def line(self, layer, x0, x1, y, width):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)


class Device:
    """A placed MOS PCell: its strips (source/drain Metal1) and gates, from the PCell's own shapes."""

    def __init__(self, canvas, mos, x, y):
        cell = canvas.pcell(mos.kind, w=f"{mos.w:.3f}u", l=f"{mos.l:.3f}u", ng=mos.ng)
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
        if len(self.strips) != mos.ng + 1 or len(self.gates) != mos.ng:
            raise RuntimeError(f"{mos.name} with {mos.ng} fingers drew {len(self.strips)} strips, {len(self.gates)} gates")
        self.canvas = canvas
        self.top = max(top for _, _, top in self.strips)
        self.right = self.strips[-1][0] + 0.15
        if abs(self.right - x - mos.width) > 0.0005:
            raise RuntimeError(f"{mos.name} drew {self.right - x:.3f} um of diffusion, the plan {mos.width:.3f}")

    def gate_bar(self, above, reach=(), end=None):
        """Poly bar joining the gates on one side, contacted at every gate under a Metal1 strap.

        The strap also runs to every x in reach. A bar above at end reaches down to gates that stop
        short of it. Returns the bar's centre line y.
        """
        canvas = self.canvas
        if above:
            end = max(g[3] for g in self.gates) if end is None else end
            y0, y1 = min(g[3] for g in self.gates) - 0.03, end + 0.34
            centre = end + 0.155
        else:
            end = min(g[2] for g in self.gates)
            y0, y1 = end - 0.34, end + 0.03
            centre = end - 0.155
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


# ring columns

def draw_band_path(canvas, mos, x, y, contact, line_y, down_y, up_y):
    """One band path device: even strips run to the strap at down_y, odd strips to up_y.

    A poly bar over the gates' upper ends is contacted once, above the even strip numbered
    contact, and a Metal3 jog lifts it to the band's gate line at line_y. Returns the strip x
    positions on each strap.
    """
    device = Device(canvas, mos, x, y)
    down, up = [], []
    for index, (centre, _, _) in enumerate(device.strips):
        device.extend(index, down_y if index % 2 == 0 else up_y)
        (down if index % 2 == 0 else up).append(centre)

    # The contact's Metal1 reaches its minimum area by growing sideways, so it stays clear of the strip below.
    contact_x = device.strips[contact][0]
    bar_y = snap(device.top + 0.3)
    canvas.box("GatPoly", min(device.gates[0][0] - 0.085, contact_x - 0.15), device.top + 0.15,
               max(device.gates[-1][1] + 0.085, contact_x + 0.15), device.top + 0.45)
    canvas.centred("Cont", contact_x, bar_y, 0.16, 0.16)
    canvas.centred("Metal1", contact_x, bar_y, 0.43, 0.21)
    canvas.centred("Via1", contact_x, bar_y, 0.19, 0.19)
    canvas.pad("Metal2", contact_x, bar_y)
    canvas.via2(contact_x, bar_y)
    canvas.spine(contact_x, bar_y, line_y, width=JOG_WIDTH)
    canvas.via3(contact_x, line_y)
    return down, up


def draw_column(canvas, plan, sizes, stage):
    """One ring stage with its drivers, band paths and spines.

    Returns its bus taps, the x of each band gate jog and, in the NAND's column, where en_d lands.
    """
    xd = STRIP_WIDTH + COLUMN_MARGIN + stage * plan.column_pitch
    spine = {name: xd + x for name, x in plan.spines.items()}
    node_n, node_in, node_out = STAGES[stage]
    ring = sizes.ring[stage]
    nand = stage == 0

    # NMOS driver
    n_drain_y = plan.n_drain_y
    if nand:
        m4 = Device(canvas, ring["nmos"][0], xd, SLOT1)
        m3 = Device(canvas, ring["nmos"][1], xd, plan.slot2)
        for index in range(0, len(m4.strips), 2):
            m4.extend(index, VSS_RAIL[1] - 0.1)
        s1_low, s1_high, n1_y = n_drain_y, plan.s1_high, plan.n1_y
        jumpers = [xd + x for x in plan.s1_jumpers]
        for index, (x, _, _) in enumerate(m4.strips):
            if index % 2:
                canvas.via1(x, s1_low)
        for index, (x, _, _) in enumerate(m3.strips):
            canvas.via1(x, s1_high if index % 2 == 0 else n1_y)
        canvas.strap(s1_low, [s[0] for s in m4.strips[1::2]] + jumpers)
        canvas.strap(s1_high, [s[0] for s in m3.strips[0::2]] + jumpers)
        canvas.strap(n1_y, [s[0] for s in m3.strips[1::2]] + [spine["n"]])
        for x in jumpers:
            canvas.via2(x, s1_low)
            canvas.via2(x, s1_high)
            canvas.spine(x, s1_low, s1_high)
        canvas.label("Metal3", "s1", jumpers[0], (s1_low + s1_high) / 2)
        en_low = m4.gate_bar(above=True, reach=[spine["gate"]])
        fb_low = m3.gate_bar(above=True, reach=[spine["fb"]])
        gate_taps = {"en_d": [en_low], "fb": [fb_low]}
        n_taps = [n1_y]
    else:
        driver = Device(canvas, ring["nmos"][0], xd, SLOT1)
        for index, (x, _, _) in enumerate(driver.strips):
            if index % 2 == 0:
                driver.extend(index, VSS_RAIL[1] - 0.1)
            else:
                canvas.via1(x, n_drain_y)
        canvas.strap(n_drain_y, [s[0] for s in driver.strips[1::2]] + [spine["n"]])
        gate_taps = {node_in: [driver.gate_bar(above=True, reach=[spine["gate"]])]}
        n_taps = [n_drain_y]

    # PMOS driver
    p_drain_y = plan.p_drain_y
    if nand:
        m1 = Device(canvas, ring["pmos"][0], xd, plan.p_driver)
        m2 = Device(canvas, ring["pmos"][1], xd + plan.nand_p_offset, plan.p_driver)
        p_devices = [m1, m2]
        gate_taps["en_d"].append(m1.gate_bar(above=False, reach=[spine["gate"]]))
        gate_taps["fb"].append(m2.gate_bar(above=False, reach=[spine["fb"]]))
    else:
        driver = Device(canvas, ring["pmos"][0], xd, plan.p_driver)
        p_devices = [driver]
        gate_taps[node_in].append(driver.gate_bar(above=False, reach=[spine["gate"]]))
    drains = []
    for device in p_devices:
        for index, (x, _, _) in enumerate(device.strips):
            if index % 2 == 0:
                device.extend(index, plan.vdd_rail[0] + 0.1)
            else:
                canvas.via1(x, p_drain_y)
                drains.append(x)
    canvas.strap(p_drain_y, drains + [spine["n"]])
    n_taps.append(p_drain_y)

    # band paths, their straps and gate jogs
    out_taps, jogs = [], {}
    for side in (plan.n, plan.p):
        straps = {}
        devices = sizes.bands[stage][side.kind]
        for band in range(BANDS):
            row = side.row_of(band)
            contact = side.contacts[stage][band]
            down, up = draw_band_path(canvas, devices[band], xd + side.places[band], side.row_ys[row], contact,
                                      side.lines[band], side.straps[row], side.straps[row + 1])
            straps.setdefault(row, []).extend(down)
            straps.setdefault(row + 1, []).extend(up)
            jogs[side.kind, band] = xd + side.contact_x(devices[band], band, contact)
        for index, xs in straps.items():
            y = side.straps[index]
            x = spine["n"] if side.to_n(index) else spine["out"]
            canvas.strap_cuts(y, xs)
            canvas.strap(y, xs + [x])
            canvas.via2(x, y)
            (n_taps if side.to_n(index) else out_taps).append(y)

    # spines, of the same heights in every column
    gate_span = (plan.n_gate_y, plan.p_gate_y)
    canvas.spine(spine["n"], n_drain_y, p_drain_y)
    canvas.spine(spine["gate"], *gate_span)
    if nand:
        canvas.spine(spine["fb"], *gate_span)
    for net, ys in gate_taps.items():
        x = spine["fb"] if (nand and net == "fb") else spine["gate"]
        for y in ys:
            canvas.via1(x, y, m1_vertical=False)
            canvas.pad("Metal2", x, y)
            canvas.via2(x, y)
    bus_out = plan.bus_y[node_out]
    canvas.spine(spine["out"], min(out_taps + [bus_out]), max(out_taps + [bus_out]))
    for y in n_taps:
        canvas.via2(spine["n"], y)
    canvas.label("Metal3", node_n, spine["n"], (plan.n_top + plan.p_row0) / 2)

    in_x = spine["fb"] if nand else spine["gate"]
    canvas.via3(in_x, plan.bus_y[node_in])
    canvas.via3(spine["out"], bus_out)
    taps = {node_in: in_x, node_out: spine["out"]}
    en_d = (spine["gate"], gate_taps["en_d"][0]) if nand else None
    return taps, jogs, en_d


# left strip

def draw_band_inverters(canvas, plan, sizes, line_end):
    """The eight band inverters side by side, band_sel in from below, band_n out above.

    Each band's N line runs from the left edge, where it is the port, past its inverter's input
    spine; its P line starts at the inverter's output spine.
    """
    for band, pair in enumerate(sizes.inverters):
        x = INVERTER_X0 + INVERTER_PITCH * band
        n = Device(canvas, pair["nmos"], x, plan.inv_n)
        p = Device(canvas, pair["pmos"], snap(x + (pair["nmos"].pitch - pair["pmos"].pitch) / 2), plan.inv_p)
        gate_x = (n.gates[0][0] + n.gates[0][1]) / 2
        if abs(gate_x - (p.gates[0][0] + p.gates[0][1]) / 2) > 1e-6:
            raise RuntimeError("band inverter gates out of line")
        canvas.box("GatPoly", n.gates[0][0], n.gates[0][3], n.gates[0][1], p.gates[0][2])
        canvas.box("GatPoly", x + 0.03, plan.inv_gate - 0.15, n.gates[0][1], plan.inv_gate + 0.15)
        canvas.centred("Cont", x + 0.18, plan.inv_gate, 0.16, 0.16)
        canvas.centred("Metal1", x + 0.18, plan.inv_gate, 0.3, 0.3)
        n.extend(0, plan.inv_n - 0.4)
        p.extend(0, plan.inv_vdd + 0.15)
        drain_xs = (n.strips[1][0], p.strips[1][0])
        drain = (min(drain_xs) - 0.09, max(drain_xs) + 0.09)
        canvas.box("Metal1", drain[0], n.strips[1][1], drain[1], p.strips[1][2])
        canvas.label("Metal1", f"band_n{band}", sum(drain) / 2, (plan.inv_n + plan.inv_p) / 2 + 0.15)

        # input down to the band's N line, output up to its P line
        in_x, out_x, out_y = x + 0.18, sum(drain) / 2, plan.inv_p + 0.1
        n_y, p_y = plan.n.lines[band], plan.p.lines[band]
        canvas.stack(in_x, plan.inv_gate, 3)
        canvas.stack(out_x, out_y, 3, m1_vertical=True)
        canvas.spine(in_x, n_y, plan.inv_gate)
        canvas.spine(out_x, out_y, p_y)
        canvas.via3(in_x, n_y)
        canvas.line("Metal4", 0.0, line_end["nmos", band], n_y, LINE_WIDTH)
        canvas.via3(out_x, p_y)
        canvas.line("Metal4", out_x - 0.15, line_end["pmos", band], p_y, LINE_WIDTH)
        canvas.label("Metal4", f"band_sel{band}", 0.2, n_y)

    # local supply lines, tied to the rails by Metal3 straps at the left edge
    right = INVERTER_X0 + INVERTER_PITCH * BANDS
    vss_y, vdd_y = plan.inv_n - 0.4, plan.inv_vdd + 0.15
    canvas.box("Metal1", 0.3, vss_y - 0.15, right, vss_y + 0.15)
    canvas.box("Metal1", 0.3, vdd_y - 0.15, right, vdd_y + 0.15)
    canvas.box("Metal3", 0.35, VSS_RAIL[0], 0.65, vss_y + 0.15)
    canvas.box("Metal3", 0.35, vdd_y - 0.15, 0.65, plan.vdd_rail[1])
    canvas.stack(0.5, vss_y, 3)
    canvas.stack(0.5, vdd_y, 3)


def draw_r1(canvas, r1, en_d_x, en_d_y):
    w, l = r1
    r1_x = 0.8
    r1_y = en_d_y - l - 0.28
    centre = snap(r1_x + w / 2)
    canvas.place(canvas.pcell("rppd", w=f"{w:.3f}u", l=f"{l:.3f}u"), r1_x, r1_y)
    top_terminal = r1_y + l + 0.28
    bottom_terminal = r1_y - 0.28
    canvas.via1(centre, top_terminal, m1_vertical=False)
    canvas.box("Metal2", centre - 0.145, top_terminal - 0.13, en_d_x + 0.19, top_terminal + 0.13)
    canvas.label("Metal2", "en_d", r1_x + 1.5, top_terminal)
    canvas.via1(centre, bottom_terminal, m1_vertical=False)
    canvas.box("Metal2", 0.0, bottom_terminal - 0.13, centre + 0.145, bottom_terminal + 0.13)
    canvas.label("Metal2", "en", 0.2, bottom_terminal)


# banks

def bit_ranges(x0, widths):
    """Start of each bit's range, left to right, and the end of the last."""
    starts = []
    for width in widths:
        starts.append(x0)
        x0 = snap(x0 + width + BIT_GAP)
    return starts, x0


def pair_width(pair):
    return max(pair["nmos"].width, pair["pmos"].width)


def stub_xs(base, varactor):
    """Where a bit's varactor bar is tied to its bus, one stub for every 32 fingers and at least one."""
    count = max(1, varactor.ng // 32)
    step = snap(varactor.ng / count * varactor.pitch)
    return [snap(base + step * index) for index in range(count)]


def draw_bank_switch(canvas, bit, x, n_top, p_y, vss_y, vdd_y, x_s, x_in):
    """A bank's inverter, NMOS under PMOS with its gates meeting the NMOS gates' bar.

    Even strips go to the supplies, odd strips to a strap each onto x_s, or to the supplies too
    where x_s is None. Returns the NMOS gate bar's y and both straps' y.
    """
    n_mos, p_mos = bit["nmos"], bit["pmos"]
    nmos = Device(canvas, n_mos, x, n_top - n_mos.height)
    pmos = Device(canvas, p_mos, snap(x + (n_mos.pitch - p_mos.pitch) / 2), p_y)
    if [round(g[0] + g[1], 4) for g in nmos.gates] != [round(g[0] + g[1], 4) for g in pmos.gates]:
        raise RuntimeError(f"{n_mos.name} and {p_mos.name} gates out of line")
    n_mid = snap(n_top - n_mos.height / 2)
    p_mid = snap(p_y + p_mos.finger / 2)
    step = 2 if x_s else 1
    for index in range(0, len(nmos.strips), step):
        nmos.extend(index, vss_y)
    for index in range(0, len(pmos.strips), step):
        pmos.extend(index, vdd_y)
    if x_s:
        for index in range(1, len(nmos.strips), 2):
            nmos.extend(index, n_top - MIN_STRIP)
        for index in range(1, len(pmos.strips), 2):
            pmos.extend(index, p_y + MIN_STRIP)
        nmos.strap_strips(n_mid, range(1, len(nmos.strips), 2), [x_s])
        pmos.strap_strips(p_mid, range(1, len(pmos.strips), 2), [x_s])
    return nmos.gate_bar(above=True, reach=[x_in], end=snap(n_top + GATE_END)), n_mid, p_mid


def draw_fine_bank(canvas, plan, sizes, x0):
    """Fine bank, below the channel: inverters on the vss rail and their own vdd line, then the
    varactors on a2 and a3 next to the channel. Returns the bank's right end and its bus taps."""
    starts, end = bit_ranges(x0, [max(device.width for device in bit.values()) for bit in sizes.fine])
    taps = {"a2": [], "a3": []}
    for bit, (devices, x) in enumerate(zip(sizes.fine, starts)):
        net_s, net_in = f"fine_s{bit}", f"fine{bit}"
        x_s, x_in = x + 0.3, x + 0.9
        bar, n_mid, p_mid = draw_bank_switch(canvas, devices, x, plan.fine_p_y - 0.635, plan.fine_p_y,
                                             VSS_RAIL[1] - 0.1, plan.fine_vdd[0] + 0.1, x_s, x_in)
        canvas.stack(x_in, bar, 4)
        canvas.box("Metal4", x_in - 0.15, 0.0, x_in + 0.15, bar + 0.19)
        canvas.label("Metal4", net_in, x_in, 0.2)

        # varactors: every strip on the switched node, the bars on the buses
        mids = [n_mid, p_mid]
        for net, y, base in (("a2", plan.a2_y, x_in), ("a3", plan.a3_y, x_s)):
            varactor = Device(canvas, devices[net], x, y)
            mid = snap(y + devices[net].finger / 2)
            mids.append(mid)
            varactor.strap_strips(mid, range(devices[net].ng + 1), [x_s])
            stubs = stub_xs(base, devices[net])
            bar_y = varactor.gate_bar(above=True, reach=stubs)
            for stub in stubs:
                canvas.stack(stub, bar_y, 3)
                canvas.spine(stub, bar_y, plan.bus_y[net])
                canvas.via3(stub, plan.bus_y[net])
            taps[net] += stubs
        canvas.spine(x_s, min(mids), max(mids))
        for y in mids:
            canvas.via2(x_s, y)
        canvas.label("Metal3", net_s, x_s, (mids[1] + mids[2]) / 2)
    return end - BIT_GAP, taps


def draw_track_bank(canvas, plan, sizes, x0):
    """Tracking bank, above the channel: varactors on fb next to it, then a row of switches under the
    vdd rail over their own vss line. Bit 6 comes first, so the lightest track_p lines are the shortest.
    Returns the bank's right end, its bus taps and where each switch's track_p line starts."""
    order = list(reversed(range(BITS)))
    starts, end = bit_ranges(x0, [plan.track_widths[bit] for bit in order])
    taps = {"fb": []}
    line_starts = {}
    row = (plan.track_n_top, plan.track_p_y, plan.track_vss[1] - 0.1, plan.vdd_rail[0] + 0.1)
    for bit, x in zip(order, starts):
        devices = sizes.track[bit]
        net_s = f"track_s{bit}"
        x_s = x + 0.3
        varactor = devices["fb"]
        fb = Device(canvas, varactor, x, plan.fb_y)
        fb_mid = snap(plan.fb_y + varactor.finger / 2)
        stubs = stub_xs(x_s, varactor)

        # switch, its gates down to the bit's track_p line
        x_p = snap(x + pair_width(devices) + 0.5)
        bar, tn_mid, tp_mid = draw_bank_switch(canvas, devices, x, *row, x_s, x_p)
        line_y = plan.track_p_lines[bit]
        canvas.stack(x_p, bar, 3)
        canvas.spine(x_p, line_y, bar)
        canvas.via3(x_p, line_y)
        line_starts[bit] = x_p

        fb.strap_strips(fb_mid, range(varactor.ng + 1), [x_s])
        fb_bar = fb.gate_bar(above=False, reach=stubs)
        for stub in stubs:
            canvas.stack(stub, fb_bar, 3)
            canvas.spine(stub, fb_bar, plan.bus_y["fb"])
            canvas.via3(stub, plan.bus_y["fb"])
        taps["fb"] += stubs
        canvas.spine(x_s, fb_mid, tp_mid)
        for y in (fb_mid, tn_mid, tp_mid):
            canvas.via2(x_s, y)
        canvas.label("Metal3", net_s, x_s, (fb_mid + tn_mid) / 2)
    return end - BIT_GAP, taps, line_starts


def draw_track_drivers(canvas, plan, sizes, x0, line_starts):
    """Each tracking bit's predriver, dummy gates and input inverter, bit 0 first, in the switches' row.
    track<k> lands on the input from the top edge, and track_p<k> runs on its line to the switch.
    Returns the block's right end."""
    row = (plan.track_n_top, plan.track_p_y, plan.track_vss[1] - 0.1, plan.vdd_rail[0] + 0.1)
    for bit, drivers in enumerate(sizes.drivers):
        x_p = snap(x0 + bit * plan.driver_width + DRIVER_GAP)
        x_i = snap(x_p + plan.driver_slot + DRIVER_GAP)
        x_in = snap(x_i + pair_width(drivers["input"]) / 2)
        out_p, out_i = x_p - 0.3, x_i - 0.3
        _, pn_mid, pp_mid = draw_bank_switch(canvas, drivers["predriver"], x_p, *row, out_p, out_i)
        bar, in_mid, ip_mid = draw_bank_switch(canvas, drivers["input"], x_i, *row, out_i, x_in)
        if drivers["dummy"]:
            x_d = snap(x_p + plan.driver_slot - pair_width(drivers["dummy"]))
            draw_bank_switch(canvas, drivers["dummy"], x_d, *row, None, out_i)
        for net, x_out, n_mid, p_mid in ((f"track_p{bit}", out_p, pn_mid, pp_mid),
                                         (f"track_i{bit}", out_i, in_mid, ip_mid)):
            canvas.spine(x_out, n_mid, p_mid, "Metal2", STRAP)
            canvas.label("Metal2", net, x_out, p_mid)
        canvas.via1(out_i, bar, m1_vertical=False)

        # track_p down to its line
        line_y = plan.track_p_lines[bit]
        canvas.via2(out_p, pn_mid)
        canvas.spine(out_p, line_y, pn_mid)
        canvas.via3(out_p, line_y)
        canvas.line("Metal4", line_starts[bit] - 0.15, out_p + 0.15, line_y, LINE_WIDTH)

        canvas.stack(x_in, bar, 4)
        canvas.box("Metal4", x_in - 0.15, bar - 0.19, x_in + 0.15, plan.nwell_top)
        canvas.label("Metal4", f"track{bit}", x_in, plan.nwell_top - 0.2)
    return snap(x0 + BITS * plan.driver_width)


def draw_buffer(canvas, plan, sizes, x0, out_x):
    """fb to fb_n to dco_clk, two inverters over their own vss and vdd lines; dco_clk leaves on
    Metal4 at out_x. Returns the buffer's right end, its vdd line and its fb tap."""
    t = plan.buffer_n_top
    p_bottom = t + 0.635
    xs = {"fb_n": x0, "dco_clk": x0 + 1.6}
    drains = {}
    bars = {}
    tops = []
    for net, x in xs.items():
        n_mos, p_mos = sizes.buffer[net]["nmos"], sizes.buffer[net]["pmos"]
        n = Device(canvas, n_mos, x, t - n_mos.finger)
        p = Device(canvas, p_mos, x, p_bottom)
        n.extend(0, plan.buffer_vss[1] - 0.1)
        tops.append(p_bottom + p_mos.finger)
        n_mid, p_mid = snap(t - n_mos.finger / 2), snap(p_bottom + p_mos.finger / 2)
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
    canvas.spine(stub_x, bars["fb_n"], plan.bus_y["fb"])
    canvas.via3(stub_x, plan.bus_y["fb"])
    gate2_x = xs["dco_clk"] - 0.25
    canvas.via1(gate2_x, bars["dco_clk"], m1_vertical=False)
    canvas.box("Metal2", drains["fb_n"][0] - 0.13, bars["dco_clk"] - 0.13, gate2_x + 0.19, bars["dco_clk"] + 0.13)
    drain_x, n_mid, p_mid, _ = drains["dco_clk"]
    out_y = snap((n_mid + p_mid) / 2)
    # dco_clk drops into the channel on fb's track past its end, clear of the track_p lines
    bus_y = plan.bus_y["fb"]
    canvas.via2(drain_x, out_y)
    canvas.spine(drain_x, bus_y, out_y)
    canvas.via3(drain_x, bus_y)
    canvas.line("Metal4", drain_x - 0.15, out_x, bus_y, BUS_WIDTH)
    canvas.label("Metal4", "dco_clk", out_x - 0.2, bus_y)
    right = xs["dco_clk"] + 1.2
    return right, vdd_line, stub_x


def draw(canvas, plan, sizes):
    x_ring = STRIP_WIDTH
    ring_right = x_ring + 3 * plan.column_pitch
    columns = [draw_column(canvas, plan, sizes, stage) for stage in range(3)]
    taps = {net: [column[0][net] for column in columns if net in column[0]] for net in plan.bus_y}

    # band gate lines run from the strip to the last column's jog
    line_end = {key: max(column[1][key] for column in columns) + 0.15 for key in columns[0][1]}
    draw_band_inverters(canvas, plan, sizes, line_end)
    draw_r1(canvas, sizes.r1, *columns[0][2])

    # banks, with the straps that tie their supply lines to the rails at both ends
    straps_left = {"vdd": ring_right + 0.6, "vss": ring_right + 1.2}
    bank_x = ring_right + BANK_GAP + 0.3
    fine_right, fine_taps = draw_fine_bank(canvas, plan, sizes, bank_x)
    track_right, track_taps, line_starts = draw_track_bank(canvas, plan, sizes, bank_x)
    buffer_x = track_right + 2.0
    buffer_strap = buffer_x + 3.4
    drivers_x = snap(buffer_strap + 0.8)
    drivers_right = draw_track_drivers(canvas, plan, sizes, drivers_x, line_starts)
    core_right = snap(max(fine_right, drivers_right) + 2.0)
    straps_right = {"vdd": core_right - 1.2, "vss": core_right - 0.5}
    buffer_right, buffer_vdd, buffer_tap = draw_buffer(canvas, plan, sizes, buffer_x, core_right)
    for net, xs in list(fine_taps.items()) + list(track_taps.items()) + [("fb", [buffer_tap])]:
        taps[net] += xs

    # each bus runs from its first tap to its last
    for net, y in plan.bus_y.items():
        canvas.line("Metal4", min(taps[net]) - 0.15, max(taps[net]) + 0.15, y, BUS_WIDTH)
        canvas.label("Metal4", net, max(taps[net]) - 0.5, y)

    # The outer buses get a vss shield at the spacing of the middle one's neighbours, so all three
    # see the same wire. Shields between the buses would cost each of them 30 fF more.
    ties = (x_ring - 0.5, straps_right["vss"])
    for y in plan.shield_y:
        canvas.line("Metal4", ties[0] - 0.15, ties[1] + 0.15, y, 0.2)
        for x in ties:
            canvas.via3(x, y)
    canvas.box("Metal3", ties[0] - 0.15, VSS_RAIL[0], ties[0] + 0.15, plan.shield_y[-1] + 0.15)

    # supply lines inside the banks and their straps
    fine_vdd, track_vss, buffer_vss = plan.fine_vdd, plan.track_vss, plan.buffer_vss
    fine_vdd_y = sum(fine_vdd) / 2
    track_vss_y = sum(track_vss) / 2
    buffer_vss_y = sum(buffer_vss) / 2
    vss_rail, vdd_rail = VSS_RAIL, plan.vdd_rail
    canvas.box("Metal1", straps_left["vdd"] - 0.3, fine_vdd[0], straps_right["vdd"] + 0.3, fine_vdd[1])
    canvas.box("Metal1", straps_left["vss"] - 0.3, track_vss[0], track_right + 1.1, track_vss[1])
    canvas.box("Metal1", drivers_x - 0.5, track_vss[0], straps_right["vss"] + 0.3, track_vss[1])
    canvas.box("Metal1", track_right + 0.6, buffer_vss[0], straps_right["vss"] + 0.3, buffer_vss[1])
    canvas.box("Metal1", buffer_x - 0.5, buffer_vdd[0], buffer_strap + 0.3, buffer_vdd[1])
    canvas.box("Metal1", track_right + 0.6, buffer_vss[1], track_right + 1.1, track_vss[0])
    for x, y0, y1, taps_y in ((straps_left["vdd"], fine_vdd_y, vdd_rail[1], [fine_vdd_y]),
                              (straps_left["vss"], vss_rail[0], track_vss_y, [track_vss_y]),
                              (straps_right["vdd"], fine_vdd_y, vdd_rail[1], [fine_vdd_y]),
                              (straps_right["vss"], vss_rail[0], track_vss_y, [buffer_vss_y, track_vss_y]),
                              (buffer_strap, sum(buffer_vdd) / 2, vdd_rail[1], [sum(buffer_vdd) / 2])):
        canvas.box("Metal3", x - 0.15, max(vss_rail[0], min(y0, *taps_y) - 0.2), x + 0.15,
                   min(vdd_rail[1], max(y1, *taps_y) + 0.2))
        for y in taps_y:
            canvas.stack(x, y, 3)

    # rails, Metal1 to Metal3 with two rows of cuts, and the substrate and well ties under them
    for net, (y0, y1) in (("vss", vss_rail), ("vdd", vdd_rail)):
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
    canvas.box("Activ", tie_left, plan.ntap[0], tie_right, plan.ntap[1])
    x = 0.5
    while x < core_right - 0.5:
        canvas.centred("Cont", x, sum(PTAP) / 2, 0.16, 0.16)
        if tie_left + 0.2 < x < tie_right - 0.2:
            canvas.centred("Cont", x, sum(plan.ntap) / 2, 0.16, 0.16)
        x += 0.5

    # taps under the banks' own lines
    for (y0, y1), x0, x1, kind in ((fine_vdd, bank_x, fine_right, "n"), (track_vss, bank_x, track_right, "p"),
                                   (track_vss, drivers_x, drivers_right, "p"),
                                   (buffer_vss, buffer_x - 0.8, buffer_right, "p"),
                                   (buffer_vdd, buffer_x - 0.4, buffer_right, "n")):
        canvas.box("Activ", x0, y0 + 0.1, x1, y1 - 0.1)
        if kind == "p":
            canvas.box("pSD", x0 - 0.03, y0 + 0.07, x1 + 0.03, y1 - 0.07)
        x = x0 + 0.25
        while x < x1 - 0.2:
            canvas.centred("Cont", x, (y0 + y1) / 2, 0.16, 0.16)
            x += 0.5

    # wells and implant
    fine_p_top = plan.fine_p_y + max(bit["pmos"].finger for bit in sizes.fine)
    canvas.box("NWell", INVERTER_X0 - 0.5, plan.nwell_bottom, ring_right, plan.nwell_top)
    canvas.box("NWell", ring_right - 1.0, plan.track_well, core_right, plan.nwell_top)
    canvas.box("NWell", bank_x - 0.6, plan.fine_well, fine_right + 0.6, plan.fine_vdd[1] + 0.15)
    canvas.box("NWell", buffer_x - 1.1, plan.buffer_n_top + 0.315, buffer_right + 0.6, buffer_vdd[1] + 0.25)
    canvas.box("pSD", x_ring + 0.2, plan.p_row0 - 0.4, ring_right - 0.2, plan.psd_top)
    canvas.box("pSD", bank_x - 0.2, plan.track_p_y - 0.3, track_right + 0.2, plan.psd_top)
    canvas.box("pSD", drivers_x - 0.2, plan.track_p_y - 0.3, drivers_right + 0.2, plan.psd_top)
    canvas.box("pSD", bank_x - 0.2, plan.fine_p_y - 0.3, fine_right + 0.2, fine_p_top + 0.3)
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
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="the schematic's netlist, for every device size")
    parser.add_argument("--png", type=Path, help="also write a picture of the layout")
    arguments = parser.parse_args()
    sizes = read_sizes(arguments.netlist)
    plan = Plan(sizes)
    canvas = Canvas("dco_core")
    draw(canvas, plan, sizes)
    canvas.layout.flatten(canvas.top.cell_index(), -1, True)
    arguments.gds.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(arguments.gds))
    box = canvas.top.dbbox()
    print(f"dco_core: {box.width():.2f} x {box.height():.2f} um, written to {arguments.gds}")
    for side in (plan.n, plan.p):
        rows = "; ".join(" ".join(f"{band}@{side.places[band]:.2f}" for band in bands) for bands in side.rows)
        print(f"{side.kind} band rows, bottom up (band@x): {rows}")
    for mos in sizes.snapped:
        print(f"{mos.name} drawn {mos.w:g} um over {mos.ng}, schematic {mos.schematic_w:g} um "
              f"({100 * (mos.w / mos.schematic_w - 1):+.2f} %)")
    if arguments.png:
        render(arguments.gds, arguments.png)


if __name__ == "__main__":
    main()
