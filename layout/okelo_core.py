# ---------------------------------------------------------------------------
# okelo_core.py : drawn analog core blocks on SKY130
# ---------------------------------------------------------------------------
"""Draw the analog core blocks with klayout.db and write one GDS per block.

    $PYTHON_EXE layout/okelo_core.py build/gds

Devices stand in rows. Each row has a channel of met2 tracks below it, which
its sources and drains reach on met1, and one above it, which its gates
reach. Nets that leave a channel run on vertical met3 spines at the left,
where every port is labelled; the capacitors lie left of the spines and
reach them on met3 or met4. All sizes are in um.
"""

import sys
from pathlib import Path

import klayout.db as db

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "met3_label": (70, 5), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "npc": (95, 20), "capm": (89, 44), "urpm": (79, 20), "rpm": (86, 20),
    "polyres": (66, 13),
}

# via: cut layer, cut size, lower metal and its pad, upper metal and its pad
VIA = {
    "met1": ("via1", 0.15, "met1", 0.32, "met2", 0.32),
    "met2": ("via2", 0.20, "met2", 0.37, "met3", 0.40),
    "met3": ("via3", 0.20, "met3", 0.40, "met4", 0.40),
    "met4": ("via4", 0.80, "met4", 1.20, "met5", 1.60),
}
METALS = ["met1", "met2", "met3", "met4", "met5"]

TRACK = 0.6         # pitch of met2 tracks in a channel
SPINE = 1.0         # pitch of met3 spines
GAP = 1.0           # from a row's diffusion to its first track, both sides
DEVICE_GAP = 1.2    # between devices placed one after another
RING_GAP = 2.0      # between stacked rings
SPINE_X = 41.0      # first spine of the integrator
ROW_X = 84.0        # left side of every guard ring of the integrator


def snap(value):
    return round(value / 0.005) * 0.005


class Block:
    """One cell under construction, with the channels and spines of its nets."""

    def __init__(self, layout, name):
        self.cell = layout.create_cell(name)
        self.layout = layout
        self.channels = {}   # channel name -> {net: track y}
        self.pins = {}       # (channel, net) -> [x of every stub]
        self.spines = {}     # net -> spine x
        self.risers = {}     # net -> [y of every via on its spine]
        self.rows = {}       # row name -> y of its diffusion

    # -- primitives ---------------------------------------------------------

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.layout.layer(*LAYER[layer])).insert(
            db.Box(round(snap(x1) * 1000), round(snap(y1) * 1000), round(snap(x2) * 1000), round(snap(y2) * 1000)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, lower, upper):
        """A stack of vias from metal lower up to metal upper, centred on (x, y)."""
        for metal in METALS[METALS.index(lower):METALS.index(upper)]:
            cut, size, below, pad_below, above, pad_above = VIA[metal]
            self.square(cut, x, y, size)
            self.square(below, x, y, pad_below)
            self.square(above, x, y, pad_above)

    def wire(self, layer, points, width):
        """Straight pieces between successive points, each horizontal or vertical."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def label(self, net, x, y):
        self.cell.shapes(self.layout.layer(*LAYER["met3_label"])).insert(
            db.Text(net, round(snap(x) * 1000), round(snap(y) * 1000)))

    # -- channels and spines ------------------------------------------------

    def channel(self, name, y, nets, step):
        """Tracks of a channel: the first net at y, the next ones step further on."""
        self.channels[name] = {net: y + i * step for i, net in enumerate(nets)}

    def stub(self, channel, net, x, y):
        """met1 from (x, y) to the net's track in the channel, with a via onto it."""
        assert net in self.channels[channel], f"{net} has no track in {channel}"
        track = self.channels[channel][net]
        self.box("met1", x - 0.13, y, x + 0.13, track + (0.16 if track > y else -0.16))
        self.square("via1", x, track, 0.15)
        self.pins.setdefault((channel, net), []).append(x)

    def tracks(self):
        """Every track from its spine (if the net has one) to its last stub."""
        homes = {}
        for channel, net in self.pins:
            homes.setdefault(net, []).append(channel)
        local = [net for net, where in homes.items() if len(where) > 1 and net not in self.spines]
        assert not local, f"nets in several channels without a spine: {local}"
        for (channel, net), xs in self.pins.items():
            y = self.channels[channel][net]
            left = self.spines.get(net, min(xs))
            self.box("met2", left - 0.2, y - 0.16, max(xs) + 0.16, y + 0.16)
            if net in self.spines:
                self.riser(net, y, "met2")

    def riser(self, net, y, metal):
        """A via from metal onto the net's spine at height y."""
        x = self.spines[net]
        self.via(x, y, *sorted((metal, "met3"), key=METALS.index))
        self.risers.setdefault(net, []).append(y)

    def draw_spines(self, ports, supplies=()):
        """Each spine between its lowest and highest via, the supplies over the whole height; ports labelled."""
        everywhere = [y for ys in self.risers.values() for y in ys]
        for net, x in self.spines.items():
            low, high = min(self.risers[net]), max(max(self.risers[net]), min(self.risers[net]) + 1.0)
            if net in supplies:
                low, high = min(everywhere), max(everywhere)
            self.box("met3", x - 0.2, low - 0.2, x + 0.2, high + 0.2)
            if net in ports:
                self.label(net, x, high)
        missing = [net for net in ports if net not in self.spines]
        assert not missing, f"ports without a spine: {missing}"

    # -- devices ------------------------------------------------------------

    def mos(self, x, y, kind, w, l, gates, cols, row, lvt=False):
        """A MOSFET of len(gates) fingers in one diffusion from (x, y) up by w.

        cols names the net of each source or drain column, left to right; each
        column reaches the channel below the row and each gate the one above.
        """
        n = len(gates)
        assert len(cols) == n + 1
        pitch, width = l + 0.29, n * l + (n + 1) * 0.29
        self.box("diff", x, y, x + width, y + w)
        self.box("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x + width + 0.125, y + w + 0.125)
        if lvt:
            self.box("lvtn", x - 0.18, y - 0.18, x + width + 0.18, y + w + 0.18)

        def column(count, step):
            """Bottoms of count contacts at step, centred on the diffusion."""
            first = y + snap((w - (count - 1) * step - 0.17) / 2)
            return [first + k * step for k in range(count)]

        licons = column(int((w - 0.29) / 0.34 + 1e-6) + 1, 0.34)
        mcons = column(int((w - 0.29) / 0.36 + 1e-6) + 1, 0.36)
        for i, net in enumerate(cols):
            c = x + 0.145 + i * pitch
            for bottom in licons:
                self.box("licon", c - 0.085, bottom, c + 0.085, bottom + 0.17)
            for bottom in mcons:
                self.box("mcon", c - 0.085, bottom, c + 0.085, bottom + 0.17)
            self.box("li", c - 0.085, min(licons[0] - 0.08, mcons[0]), c + 0.085, max(licons[-1] + 0.25, mcons[-1] + 0.17))
            self.stub(row + ".below", net, c, mcons[-1] + 0.23)
        for j, net in enumerate(gates):
            g = x + 0.29 + j * pitch + l / 2
            half = max(l / 2, 0.135)
            self.box("poly", g - l / 2, y - 0.13, g + l / 2, y + w + 0.54)
            self.box("poly", g - half, y + w + 0.21, g + half, y + w + 0.54)
            self.box("licon", g - 0.085, y + w + 0.29, g + 0.085, y + w + 0.46)
            self.box("li", g - 0.165, y + w + 0.21, g + 0.165, y + w + 0.54)
            self.box("mcon", g - 0.085, y + w + 0.29, g + 0.085, y + w + 0.46)
            self.stub(row + ".above", net, g, y + w + 0.23)
        self.box("npc", x + 0.29 + l / 2 - 0.185, y + w + 0.19, x + 0.29 + (n - 1) * pitch + l / 2 + 0.185, y + w + 0.56)

    def ring(self, x1, y1, x2, y2, kind, net, channel):
        """Guard ring of p taps (substrate) or n taps (in an nwell) just inside the box.

        Its left side meets the net's track in the channel with a via.
        """
        band = 0.41

        def strip(layer, horizontal, start, end, centre, half):
            if horizontal:
                self.box(layer, start, centre - half, end, centre + half)
            else:
                self.box(layer, centre - half, start, centre + half, end)

        for horizontal, start, end, centre in ((True, x1, x2, y1 + band / 2), (True, x1, x2, y2 - band / 2),
                                               (False, y1, y2, x1 + band / 2), (False, y1, y2, x2 - band / 2)):
            strip("tap", horizontal, start, end, centre, band / 2)
            strip("psdm" if kind == "p" else "nsdm", horizontal, start - 0.125, end + 0.125, centre, band / 2 + 0.125)
            strip("li", horizontal, start, end, centre, 0.085)
            strip("met1", horizontal, start, end, centre, 0.16)
            for k in range(int(end - start - 1.0)):
                strip("licon", horizontal, start + 0.6 + k, start + 0.77 + k, centre, 0.085)
                strip("mcon", horizontal, start + 0.6 + k, start + 0.77 + k, centre, 0.085)
        if kind == "n":
            self.box("nwell", x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)
        self.square("via1", x1 + band / 2, self.channels[channel][net], 0.15)
        self.pins.setdefault((channel, net), []).append(x1 + band / 2)

    def resistors(self, x, y, pitch, kind, width, segments, channel):
        """Poly resistor segments standing side by side, bodies from y upwards.

        segments lists (length, bottom net, top net). Neighbours that share a
        net at an end are joined there on met1; the ends whose net is in the
        channel below are taken down to it.
        """
        implant = "urpm" if kind == "xhigh" else "rpm"
        half = width / 2
        ends = []
        for i, (length, bottom, top) in enumerate(segments):
            c = x + i * pitch
            self.box("poly", c - half, y - 2.08, c + half, y + length + 2.08)
            self.box("polyres", c - half, y, c + half, y + length)
            for sign, base, net in ((-1, y, bottom), (1, y + length, top)):
                self.box("licon", c - 0.095, base, c + 0.095, base + sign * 2.0)
                self.box("li", c - max(half, 0.175), base - sign * 0.08, c + max(half, 0.175), base + sign * 2.08)
                for k in range(5):
                    self.box("mcon", c - 0.085, base + sign * (0.1 + k * 0.36), c + 0.085, base + sign * (0.27 + k * 0.36))
                self.box("met1", c - 0.13, base + sign * 0.04, c + 0.13, base + sign * 1.77)
                ends.append((c, base + sign * 0.9, net))
                if net in self.channels[channel] and sign < 0:
                    self.stub(channel, net, c, base - 1.7)
        for (c1, y1, net1), (c2, y2, net2) in zip(ends, ends[2:]):
            if net1 == net2 and abs(y1 - y2) < 1e-6:
                self.box("met1", c1, y1 - 0.3, c2, y1 + 0.3)
        x1, x2 = x - half, x + (len(segments) - 1) * pitch + half
        y1, y2 = y - 2.08, y + max(length for length, _, _ in segments) + 2.08
        self.box(implant, x1 - 0.46, y1 - 0.2, x2 + 0.46, y2 + 0.2)
        self.box("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
        self.box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)

    def mim(self, x, y, w, l):
        """cap_mim_m3_1 of w by l from (x, y): the top plate on met4; the met3 plate is the caller's."""
        self.box("capm", x, y, x + w, y + l)
        self.box("met4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
        nx, ny = int((w - 0.7) / 0.8) + 1, int((l - 0.7) / 0.8) + 1
        x0, y0 = x + snap((w - (nx - 1) * 0.8) / 2), y + snap((l - (ny - 1) * 0.8) / 2)
        for i in range(nx):
            for j in range(ny):
                self.square("via3", x0 + i * 0.8, y0 + j * 0.8, 0.2)


def series(name, first, last, count, length):
    """count equal segments of a resistor from first to last, ends at the bottom when count is even."""
    nets = [first] + [f"{name}_{k}" for k in range(1, count)] + [last]
    return [(length, nets[k], nets[k + 1]) if k % 2 == 0 else (length, nets[k + 1], nets[k]) for k in range(count)]


# ---------------------------------------------------------------------------
# charge_integrator
# ---------------------------------------------------------------------------

INTEGRATOR_PORTS = ["SUM", "SENSE", "QOUT", "QSENSE", "VSUM", "VCL", "VBN", "VBP", "VBH",
                    "RNG", "RNGB", "RSTI", "RSTIB", "RSTC", "RSTM", "RSTMB", "FRZ", "FRZB", "VDD", "VSS"]

# met3 spines, left to right: SUM between the two supplies, which run the
# whole height and shield it from QOUT and the rest
INTEGRATOR_SPINES = [
    "QOUT", "VSS", "SUM", "VDD", "SENSE", "QSENSE", "VSUM", "VCL", "VBN", "VBP", "VBH",
    "RNG", "RNGB", "RSTI", "RSTIB", "RSTC", "RSTM", "RSTMB", "FRZ", "FRZB",
    "first", "drive", "zero", "cut", "plate", "pbias", "mirror", "rstlate", "hsense", "hsum",
    "hleft", "htail", "hcas", "hturn", "hright", "hold", "hnsrc", "hpsrc",
    "tap1", "tap2", "tap3", "tap4", "tap5", "tap6", "tap7", "tap8", "tap9"]

TAPS = [f"tap{k}" for k in range(1, 10)]

# rows: name, diffusion bottom y (None stacks the row on the ring below),
# kind, nets of the channel below (nearest first), nets of the channel above
# (nearest first), right side of its ring (None ends it past its last device).
# SUM runs between VSS and the quiet mirror node, because 3.7 fF to rstlate
# put 7 fC on it at every reset's release. The bank's plate runs between
# pbias and QOUT: beside rstlate it took 12 to 14 fC at each release. rstlate
# has no track among the nmos row's sources and drains, where it met tap1.
# The holder row's SUM track lies next to its VDD track, and the quiet pbias
# is the top track of the pmos row: SUM once ran on the holder's lowest
# track, above FRZ on the pmos row's top one, and took 0.36 fF from it.
# The script checks that rings and devices keep apart when sizes change.
INTEGRATOR_ROWS = [
    ("nmos", None, "n", ["VSS", "SUM", "mirror", "first", "cut", "zero", "VCL", "pbias", "plate", "QOUT"] + TAPS,
     ["mirror", "first", "VBN", "RNG", "RNGB", "RSTI", "RSTC", "RSTM", "RSTMB", "rstlate"], None),
    ("nholder", None, "n", ["VSS", "hleft", "hcas", "hturn", "QSENSE", "hsense", "hnsrc", "rstlate"], ["hleft", "htail", "RSTI", "FRZB"], None),
    ("nunits", None, "n", ["VSS", "hright", "hold", "hnsrc"], ["hright", "VSS"], 402.0),
    ("pmos", None, "p", ["VDD", "SUM", "mirror", "tail", "first", "pbias", "plate", "QOUT", "rstlate", "QSENSE",
                       "hsense", "hpsrc"],
     ["SENSE", "VSUM", "VBP", "drive", "RNG", "RSTI", "RSTIB", "FRZ", "pbias"], None),
    ("holder", None, "p", ["VDD", "SUM", "hleft", "htail", "hright", "hstack"], ["hsense", "hsum", "VBH", "hold", "hleft"], None),
    ("punits", None, "p", ["VDD", "hturn", "hold", "hpsrc"], ["hturn", "VDD"], 402.0),
    ("hcap", None, "p", ["VDD"], ["hold"], None),
]

UNITS_N = ["VSS", "VSS"] + ["hright", "VSS"] * 4     # dummy, then eight units
UNITS_P = ["VDD", "VDD"] + ["hturn", "VDD"] * 4

# devices: name(s), row, x, kind, w, l, gates, columns, lvt
INTEGRATOR_DEVICES = [
    # OTA and switches, NMOS
    ("xm4 xm5", "nmos", 86.0, "n", 2, 0.5, ["mirror", "mirror"], ["mirror", "VSS", "first"], True),
    ("xm6", "nmos", 89.0, "n", 4, 0.5, ["first", "first"], ["QOUT", "VSS", "QOUT"], True),
    ("xm9", "nmos", 92.0, "n", 5, 2, ["VBN"], ["pbias", "VSS"], False),
    ("xm10", "nmos", 96.0, "n", 5, 0.15, ["RNG"], ["plate", "SUM"], False),
    ("xm11", "nmos", 98.0, "n", 0.42, 0.15, ["RNGB"], ["plate", "QOUT"], False),
    ("xm13", "nmos", 100.0, "n", 0.84, 0.15, ["RSTI"], ["QOUT", "SUM"], False),
    ("xm14", "nmos", 102.0, "n", 0.42, 0.15, ["rstlate"], ["SUM", "SUM"], False),
    ("xm16", "nholder", None, "n", 0.42, 0.15, ["RSTI"], ["rstlate", "VSS"], False),
    ("xh11", "nholder", None, "n", 0.42, 0.15, ["RSTI"], ["QSENSE", "hsense"], False),
    ("xh8", "nholder", None, "n", 0.42, 0.15, ["FRZB"], ["hnsrc", "VSS"], False),
] + [
    (f"xs{k}", "nmos", 108.0 + 4 * k, "n", 1.04, 0.15, ["RSTI"], [f"tap{k}", "QOUT"], False) for k in range(1, 10)
] + [
    (f"xd{k}", "nmos", 110.0 + 4 * k, "n", 0.42, 0.15, ["rstlate"], [f"tap{k}", f"tap{k}"], False) for k in range(1, 10)
] + [
    # reset clamps
    ("xmc1", "nmos", None, "n", 10, 0.15, ["RSTC"], ["QOUT", "VCL"], False),
    ("xmc2", "nmos", None, "n", 10, 0.15, ["RSTC"], ["SUM", "VCL"], False),
    ("xmc3", "nmos", None, "n", 1, 0.15, ["RSTC"], ["first", "mirror"], False),
    ("xmc4", "nmos", None, "n", 4, 0.15, ["RSTM"], ["zero", "VCL"], False),
    ("xmc5", "nmos", None, "n", 8, 0.15, ["RSTMB"], ["first", "cut"], False),
    ("xh13", "nholder", None, "n", 8, 4, ["htail"], ["hcas", "hturn"], False),
    # holder mirror pair, xh5 outside xh6, between dummies whose three terminals share a net
    ("xh5 xh6", "nholder", None, "n", 8, 16, ["hleft"] * 6, ["hleft", "hleft", "VSS", "hcas", "VSS", "hleft", "hleft"], False),
    # holder NMOS units: dummy, xn1..xn8 | xn17 | xn9..xn16, dummy
    ("xn1-8", "nunits", 86.0, "n", 4, 16, ["VSS"] + ["hright"] * 8, UNITS_N, False),
    ("xn17", "nunits", 234.5, "n", 4, 16, ["hright"], ["hold", "hnsrc"], False),
    ("xn9-16", "nunits", 252.7, "n", 4, 16, ["hright"] * 8 + ["VSS"], UNITS_N[::-1], False),
    # OTA and switches, PMOS
    ("xm1 xm2", "pmos", 86.0, "p", 10, 0.5, ["SENSE", "VSUM", "VSUM", "SENSE"], ["mirror", "tail", "first", "tail", "mirror"], True),
    ("xm3", "pmos", 91.0, "p", 12.5, 2, ["VBP", "VBP"], ["tail", "VDD", "tail"], True),
    ("xm7", "pmos", 97.0, "p", 10, 0.5, ["drive", "drive"], ["QOUT", "VDD", "QOUT"], True),
    ("xm8", "pmos", 100.0, "p", 2, 0.5, ["pbias"], ["pbias", "VDD"], True),
    ("xm12", "pmos", 102.5, "p", 0.42, 0.5, ["RNG"], ["plate", "QOUT"], True),
    ("xm15", "pmos", 105.0, "p", 0.84, 0.15, ["RSTI"], ["rstlate", "VDD"], False),
    ("xh12", "pmos", 107.0, "p", 0.42, 0.15, ["RSTIB"], ["QSENSE", "hsense"], False),
    ("xh7", "pmos", 109.0, "p", 0.42, 0.15, ["FRZ"], ["hpsrc", "VDD"], False),
    ("xm17", "pmos", 111.0, "p", 0.84, 0.15, ["RSTIB"], ["QOUT", "SUM"], False),
    ("xm18", "pmos", 113.0, "p", 0.42, 0.15, ["RSTI"], ["SUM", "SUM"], False),
    # holder PMOS: output source, input pair ABBA, tail stack
    ("xh10", "holder", 86.0, "p", 0.42, 20, ["hold"], ["SUM", "VDD"], True),
    ("xh1 xh2", "holder", 108.5, "p", 8, 16, ["hleft", "hsense", "hsum", "hsum", "hsense", "hleft"],
     ["hleft", "hleft", "htail", "hright", "htail", "hleft", "hleft"], True),
    ("xh3 xh4", "holder", None, "p", 0.42, 20, ["VBH", "VBH"], ["htail", "hstack", "VDD"], True),
    # holder PMOS units: dummy, xp1..xp8 | xp17 | xp9..xp16, dummy
    ("xp1-8", "punits", 86.0, "p", 6, 16, ["VDD"] + ["hturn"] * 8, UNITS_P, False),
    ("xp17", "punits", 234.5, "p", 6, 16, ["hturn"], ["hold", "hpsrc"], False),
    ("xp9-16", "punits", 252.7, "p", 6, 16, ["hturn"] * 8 + ["VDD"], UNITS_P[::-1], False),
    # hold capacitor, a row of its own: twelve 20 um fingers keep every point
    # of its diffusion within reach of the ring's taps
    ("xh9", "hcap", None, "p", 20, 20, ["hold"] * 12, ["VDD"] * 13, True),
]

# resistors, left to right: the compensation zero xrz (res_high_po, two
# segments), the output bias xrg (four), then one array of 0.35 um xhigh_po
# segments from x = RES_X: xr12 (26, ending at SUM), the shunt xr1..xr10 (six
# each) and xr11 (26). Bodies stand from y = RES_Y; SUM's two ends meet.
RES_Z_X, RES_X, RES_Y, RES_PITCH = 86.0, 91.0, 14.75, 1.2
RES_CHANNEL = ["VSS", "cut", "zero", "drive", "pbias", "SUM"] + TAPS + ["QOUT", "QSENSE", "hsense", "hsum"]
BIAS_R = series("xrg", "drive", "pbias", 4, 33.9)
SHUNT = sum((series(f"xr{k}", (["SUM"] + TAPS)[k - 1], (TAPS + ["QOUT"])[k - 1], 6, 51.95) for k in range(1, 11)), [])
XR11 = series("xr11", "QSENSE", "hsense", 26, 52.115)
XR12 = series("xr12", "hsum", "SUM", 26, 52.115)
RES_ARRAY = BIAS_R + XR12 + SHUNT + XR11

# capacitors: xcf in the centre of a 3 x 3 array whose other eight are dummies
# (both plates on QOUT), inside a frame of four plates that make xcb; xcx and
# xcc below it.
CF = 6.37                   # each dummy, and the array's pitch
CF_UNIT = 5.61              # xcf, 66 fF, with its wiring about 76 fF
CF_GAP = 1.4                # between the array's units, and from the array to the frame
FRAME = 5.02                # frame width: 2 t (4 h + 2 t - 2) = 24.02^2 with h the hole's half side
MIM_X, MIM_Y = 19.0, 55.0   # centre of xcf


def draw_rows(top, rows, devices, left, floor=None):
    """Channels, devices and guard rings of each row, checked to keep apart.

    A row's y of None stacks it on the ring below, and a right side of None
    ends its ring just past its last device. A device's x of None puts it just
    right of the one before. floor is a ring already drawn below the rows.
    Returns the rings of the rows.
    """
    rings, wells = ([floor], [False]) if floor else ([], [])
    placed = []
    for name, y, kind, below, above, right in rows:
        members = [d for d in devices if d[1] == name]
        tallest = max(w for _, _, _, _, w, _, _, _, _ in members)
        x, edges = left + 1.6, []
        for _, _, at, polarity, w, l, gates, cols, lvt in members:
            x = snap(at if at is not None else x)
            edges.append((x, x + len(gates) * l + (len(gates) + 1) * 0.29))
            placed.append((x, name, polarity, w, l, gates, cols, lvt))
            x = edges[-1][1] + DEVICE_GAP
        if y is None:
            y = snap(rings[-1][3] + RING_GAP + 0.95 + (len(below) - 1) * TRACK + GAP)
        right = right if right is not None else snap(max(b for _, b in edges) + 1.6)
        top.channel(name + ".below", y - GAP, below, -TRACK)
        top.channel(name + ".above", y + tallest + GAP, above, TRACK)
        rings.append((left, y - GAP - (len(below) - 1) * TRACK - 0.95, right, y + tallest + GAP + (len(above) - 1) * TRACK + 0.95))
        wells.append(kind == "p")
        spans = [left + 0.5] + [edge for span in sorted(edges) for edge in span] + [right - 0.5]
        assert all(b - a >= 1.0 - 1e-6 for a, b in zip(spans[::2], spans[1::2])), f"devices of row {name} overlap"
        top.rows[name] = y
    assert all(b[1] - a[3] >= (2.0 if both else 1.2) - 1e-6 for a, b, both in zip(rings, rings[1:], map(all, zip(wells, wells[1:])))), \
        "rows overlap"

    for x, row, kind, w, l, gates, cols, lvt in placed:
        top.mos(x, top.rows[row], kind, w, l, gates, cols, row, lvt)
    if floor:
        rings = rings[1:]
    for (name, _, kind, _, _, _), ring in zip(rows, rings):
        top.ring(*ring, "p" if kind == "n" else "n", "VSS" if kind == "n" else "VDD", name + ".below")
    return rings


def draw_integrator(layout):
    top = Block(layout, "charge_integrator")
    top.spines = {net: SPINE_X + i * SPINE for i, net in enumerate(INTEGRATOR_SPINES)}

    # resistors under the rows, in a ring of their own
    top.channel("res", RES_Y - 3.0, RES_CHANNEL, -TRACK)
    resistor_ring = (ROW_X, 0.0, RES_X + len(RES_ARRAY) * RES_PITCH + 1.5, 71.0)
    draw_rows(top, INTEGRATOR_ROWS, INTEGRATOR_DEVICES, ROW_X, resistor_ring)
    top.resistors(RES_Z_X, RES_Y, 2.0, "high", 1.0, series("xrz", "cut", "zero", 2, 3.0), "res")
    top.resistors(RES_X, RES_Y, RES_PITCH, "xhigh", 0.35, RES_ARRAY, "res")
    top.ring(*resistor_ring, "p", "VSS", "res")

    draw_capacitors(top)
    top.tracks()
    top.draw_spines(INTEGRATOR_PORTS, ("VDD", "VSS"))
    return top.cell


def draw_capacitors(top):
    cx, cy = MIM_X, MIM_Y
    pitch = CF + CF_GAP
    hole = 1.5 * CF + CF_GAP + CF_GAP          # half side of the hole in the frame
    outer = hole + FRAME
    # shared QOUT plate with a tab on the right for its via
    top.box("met3", cx - outer - 0.3, cy - outer - 0.3, cx + outer + 0.3, cy + outer + 0.3)
    top.box("met3", cx + outer, cy - 12.0, cx + outer + 1.8, cy - 10.0)
    top.via(cx + outer + 1.2, cy - 11.0, "met3", "met4")
    top.wire("met4", [(cx + outer + 1.2, cy - 11.0), (top.spines["QOUT"], cy - 11.0)], 1.0)
    top.riser("QOUT", cy - 11.0, "met4")
    # xcf and its dummies; each dummy's top plate drops to the plate beside it
    for i in (-1, 0, 1):
        for j in (-1, 0, 1):
            size = CF_UNIT if (i, j) == (0, 0) else CF
            x, y = cx + i * pitch - size / 2, cy + j * pitch - size / 2
            top.mim(x, y, size, size)
            if (i, j) != (0, 0):
                dx, dy = (i, 0) if j == 0 else (0, j)      # outwards, away from xcf
                tx, ty = cx + i * pitch + dx * (CF + CF_GAP) / 2, cy + j * pitch + dy * (CF + CF_GAP) / 2
                top.wire("met4", [(cx + i * pitch, cy + j * pitch), (tx, ty)], 0.6)
                top.via(tx, ty, "met3", "met4")
    # xcf's top plate leaves on met5 for SUM
    top.via(cx, cy, "met4", "met5")
    top.wire("met5", [(cx, cy), (top.spines["SUM"], cy)], 1.6)
    top.via(top.spines["SUM"], cy, "met3", "met5")
    top.risers.setdefault("SUM", []).append(cy)
    # xcb: four plates in a frame, joined on met4 at the corners
    for x1, y1, x2, y2 in ((-outer, hole, outer, outer), (-outer, -outer, outer, -hole),
                           (-outer, -hole + 1.0, -hole, hole - 1.0), (hole, -hole + 1.0, outer, hole - 1.0)):
        top.mim(cx + x1, cy + y1, x2 - x1, y2 - y1)
    for sx in (-1, 1):
        for sy in (-1, 1):
            top.box("met4", cx + sx * (outer - 0.2), cy + sy * (hole - 1.2), cx + sx * (hole + 0.2), cy + sy * (hole + 0.2))
    top.wire("met4", [(cx + outer - 0.5, cy + 11.0), (top.spines["plate"], cy + 11.0)], 1.0)
    top.riser("plate", cy + 11.0, "met4")
    # xcx (first over drive) and xcc (zero over QOUT), each on its own met3 plate
    for x, y, size, top_net, bottom_net in ((cx - 7.85, 19.5, 15.7, "first", "drive"), (cx - 7.0, 2.0, 14.0, "zero", "QOUT")):
        top.box("met3", x - 0.3, y - 0.3, x + size + 0.3, y + size + 0.3)
        top.box("met3", x + size, y + 0.5, x + size + 2.0, y + 2.5)
        top.mim(x, y, size, size)
        top.via(x + size + 1.4, y + 1.5, "met3", "met4")
        top.wire("met4", [(x + size + 1.4, y + 1.5), (top.spines[bottom_net], y + 1.5)], 1.0)
        top.riser(bottom_net, y + 1.5, "met4")
        top.wire("met4", [(x + size - 0.5, y + size - 2.0), (top.spines[top_net], y + size - 2.0)], 1.0)
        top.riser(top_net, y + size - 2.0, "met4")


# ---------------------------------------------------------------------------
# input_mirror
# ---------------------------------------------------------------------------

MIRROR_PORTS = ["ANODE", "SENSE", "SLOW", "FAST", "VAN", "VBN", "VBP", "VBH",
                "RNG", "RNGB", "ENI", "ENB", "VDD", "VSS"]
UNUSED_PORTS = ["VBN", "RNGB"]

# met3 spines, left to right: GATE meets the capacitor's met3 plate, SLOW runs
# between the two supplies
MIRROR_SPINES = [
    "GATE", "SENSE", "ANODE", "VSS", "SLOW", "VDD", "FAST", "VAN", "VBN", "VBP", "VBH",
    "RNG", "RNGB", "ENI", "ENB",
    "DI", "DS", "DFA", "DFB", "CGI", "DR", "VCF", "VRF", "VCG", "VRG", "MIR", "SWF", "SRS"]

MIRROR_SPINE_X = 62.0
MIRROR_ROW_X = MIRROR_SPINE_X + len(MIRROR_SPINES) * SPINE + 2.0

# NMOS units, left to right, in one diffusion: a the input xmi, b the bright
# fast copy xmfb, f the sensitive fast copy xmfa1, s the slow copy xms1, d a
# dummy. Each unit is drawn as two 4 um fingers about its own drain, so that
# any unit can stand beside any other on a shared source. The order mirrors
# about the middle, with s and f on either side of it and a dummy against the
# odd b.
N_UNITS = "d" + "ab" * 7 + "a" + "ds" + "f" + "ba" * 8 + "d"
N_DRAIN = {"a": "DI", "b": "DFB", "f": "DFA", "s": "DS", "d": "VSS"}
N_GATE = {"d": "VSS"}

# PMOS units, left to right, each a diffusion of two fingers about its drain:
# q the standing current xmq, f the fast return xmrf, d a dummy, and in the
# middle the slow return xmrs as one longer finger
P_UNITS = "d" + "fq" * 4 + "s" + "qf" * 3 + "q" + "d"
P_PAIR = {"q": ["VDD", "ANODE", "VDD"], "f": ["SWF", "FAST", "SWF"], "d": ["VDD"] * 3}
P_GATE = {"q": "VBH", "f": "VBP", "d": "VDD"}

# rows, bottom to top, as for the integrator; None stacks a row on the one
# below and ends its ring past its last device
MIRROR_ROWS = [
    ("nunits", 5.0, "n", ["VSS", "DI", "DFB", "DS", "DFA"], ["GATE", "VSS"], None),
    ("nmos", None, "n", ["VSS", "DI", "ANODE", "DS", "SLOW", "CGI", "DR", "DFA", "FAST", "DFB", "VRF", "VCF", "VRG", "VCG",
                         "MIR", "GATE"],
     ["CGI", "DR", "ENI", "VCF", "VCG", "VRF", "VRG", "RNG", "ENB", "MIR"], None),
    ("pmos", None, "p", ["VDD", "TAIL", "MIR", "GATE", "CGI", "VCF", "SW2", "VCG", "SWF", "SRS"],
     ["VBP", "SENSE", "VAN", "MIR", "VBH", "RNG", "ENB"], None),
    ("punits", None, "p", ["VDD", "ANODE", "FAST", "SWF", "SLOW", "SRS"], ["VBP", "VBH", "VDD"], None),
]

# devices as for the integrator; an x of None places a device right of the one before
MIRROR_DEVICES = [
    # mirror units
    ("xmi xms1 xmfa1 xmfb", "nunits", None, "n", 4, 1,
     [N_GATE.get(unit, "GATE") for unit in N_UNITS for _ in range(2)],
     [net for unit in N_UNITS for net in ("VSS", N_DRAIN[unit])] + ["VSS"], False),
    # input cascode and its bias stack
    ("xmic", "nmos", None, "n", 8, 0.5, ["CGI"] * 32, ["DI", "ANODE"] * 16 + ["DI"], True),
    ("xmcr", "nmos", None, "n", 1, 0.5, ["CGI"], ["DR", "CGI"], True),
    ("xmcb", "nmos", None, "n", 8, 1, ["DR"] * 5, ["VSS", "DR"] * 3, True),
    # fast cascodes and their bias diodes
    ("xmfca", "nmos", None, "n", 4, 0.5, ["VCF"], ["DFA", "FAST"], True),
    ("xmfcb", "nmos", None, "n", 7.5, 0.5, ["VCG"] * 8, ["DFB", "FAST"] * 4 + ["DFB"], True),
    ("xmbc1", "nmos", None, "n", 8, 0.5, ["VCF"] * 8, ["VRF", "VCF"] * 4 + ["VRF"], True),
    ("xmbd1", "nmos", None, "n", 8, 1, ["VRF"] * 8, ["VSS", "VRF"] * 4 + ["VSS"], True),
    ("xmbc2", "nmos", None, "n", 8, 0.5, ["VCG"] * 8, ["VRG", "VCG"] * 4 + ["VRG"], True),
    ("xmbd2", "nmos", None, "n", 8, 1, ["VRG"] * 8, ["VSS", "VRG"] * 4 + ["VSS"], True),
    ("xmbr2", "nmos", None, "n", 1, 0.15, ["RNG"], ["VCG", "VSS"], False),
    # servo load
    ("xmam xman", "nmos", None, "n", 2, 1, ["MIR", "MIR"], ["MIR", "VSS", "GATE"], False),
    # power-down clamps
    ("xmdf", "nmos", None, "n", 1, 0.15, ["ENB"], ["VSS", "VCF"], False),
    ("xmdh", "nmos", None, "n", 1, 0.15, ["ENB"], ["VCG", "VSS"], False),
    # servo amplifier: tail, then the input pair ABBA between shorted dummies
    ("xmat", "pmos", None, "p", 1.5, 2, ["VBH"], ["TAIL", "VDD"], True),
    ("xmaa xmab", "pmos", None, "p", 2, 1, ["MIR", "SENSE", "VAN", "VAN", "SENSE", "MIR"],
     ["MIR", "MIR", "TAIL", "GATE", "TAIL", "MIR", "MIR"], True),
    # input cascode bias
    ("xmcp", "pmos", None, "p", 1.25, 2, ["VBH"], ["CGI", "VDD"], True),
    # fast cascode bias
    ("xmbp1", "pmos", None, "p", 2, 2, ["VBP"], ["VCF", "VDD"], True),
    ("xmbs2", "pmos", None, "p", 2, 0.15, ["RNG"], ["VDD", "SW2"], False),
    ("xmbp2", "pmos", None, "p", 2, 2, ["VBP"], ["SW2", "VCG"], True),
] + [
    # The range switch is four single fingers, since 0.15 um fingers side by
    # side would bring their gate contacts too close.
    ("xmsf", "pmos", None, "p", 2, 0.15, ["RNG"], ["VDD", "SWF"], False) for _ in range(4)
] + [
    # slow copy switch, two single lvt fingers as xmsf
    ("xmsc", "nmos", None, "n", 5, 0.15, ["ENI"], ["DS", "SLOW"], True) for _ in range(2)
] + [
    # power-down switch of the slow return, two single fingers as xmsf
    ("xmse", "pmos", None, "p", 2, 0.15, ["ENB"], ["VDD", "SRS"], False) for _ in range(2)
] + [
    ("xmrs", "punits", None, "p", 1.5, 2.3, ["VBH"], ["SRS", "SLOW"], True) if unit == "s" else
    ("xmq xmrf", "punits", None, "p", 1.5, 2, [P_GATE[unit]] * 2, P_PAIR[unit], True)
    for unit in P_UNITS
]

# xcc1, left of the spines, with its met3 plate on GATE and its top plate on SENSE
CC = 60.0
CC_X = 0.0


def draw_mirror(layout):
    top = Block(layout, "input_mirror")
    top.spines = {net: MIRROR_SPINE_X + i * SPINE for i, net in enumerate(MIRROR_SPINES)}
    rings = draw_rows(top, MIRROR_ROWS, MIRROR_DEVICES, MIRROR_ROW_X)
    bottom, height = rings[0][1], rings[-1][3] - rings[0][1]

    # xcc1 beside the rows' middle
    y = snap(bottom + (height - CC) / 2)
    top.box("met3", CC_X - 0.3, y - 0.3, CC_X + CC + 0.3, y + CC + 0.3)
    top.mim(CC_X, y, CC, CC)
    top.box("met3", CC_X + CC, y + CC / 2 - 1.0, top.spines["GATE"] + 0.2, y + CC / 2 + 1.0)
    top.risers.setdefault("GATE", []).append(y + CC / 2)
    top.wire("met4", [(CC_X + CC - 0.5, y + CC - 5.0), (top.spines["SENSE"], y + CC - 5.0)], 1.0)
    top.riser("SENSE", y + CC - 5.0, "met4")

    # ports that no device uses still get a labelled piece of spine
    for net in UNUSED_PORTS:
        top.risers.setdefault(net, []).append(rings[-1][3] - 1.0)

    top.tracks()
    top.draw_spines(MIRROR_PORTS, ("VDD", "VSS"))
    return top.cell


def main(arguments):
    folder = Path(arguments[0] if arguments else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    for draw in (draw_integrator, draw_mirror):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        path = folder / f"{cell.name}.gds"
        layout.write(str(path), db.SaveLayoutOptions())
        print(f"{path}: {cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um")


if __name__ == "__main__":
    main(sys.argv[1:])
