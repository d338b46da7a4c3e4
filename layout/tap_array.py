import os
import re
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "circuits", "tap_array.spice")
GDS = os.path.join(ROOT, "build", "gds", "tap_array.gds")

# LAYERS
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
LABEL = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25)}
CONT, GATPOLY, NWELL = (6, 0), (5, 0), (31, 0)

# PITCHES
# A wire that lands on a via is the 0.19 um cut with 0.05 um round it.
WIRE = 0.29
TRACK = 0.7
RISER = 0.7
NPN_STEP = 1.85                      # each further emitter of an npn13G2
NPN_PITCH = 5.8                      # Nx=1 pitch with neighbouring substrate rings merged
MARGIN = 0.6
RESISTOR_GAP = 0.4                   # EXTBlock and pSD of neighbouring resistors, 0.31 at least

# TAPS
# Rows from the bus side outwards. A pair (npn, resistor) is a tail with its emitter resistor
# standing under it on a ground rail. The delay line runs past the top edge.
INPUT_ROWS = [
    [("xqtfpa", "xrtfpa"), ("xqtfpb", "xrtfpb")],
    [("xqtfpc", "xrtfpc"), ("xqtfpd", "xrtfpd")],
    [("xqtfna", "xrtfna"), ("xqtfnb", "xrtfnb")],
    [("xqtfnc", "xrtfnc"), ("xqtfnd", "xrtfnd")],
]
TOP_ROW = [("xqt0p", "xrt0p"), ("xqt0n", "xrt0n"), "xqcp", "xqcn", "xqfp", "xqfn"]
BIT4_ROWS = [
    [("xqt4pa", "xrt4pa"), ("xqt4pb", "xrt4pb")],
    [("xqt4na", "xrt4na"), ("xqt4nb", "xrt4nb")],
    [("xqt3p", "xrt3p"), ("xqt3n", "xrt3n")],
    [("xqt2p", "xrt2p"), ("xqt2n", "xrt2n"), ("xqt1p", "xrt1p"), ("xqt1n", "xrt1n")],
]
BIT5_ROWS = [
    [("xqt5pa", "xrt5pa"), ("xqt5pb", "xrt5pb")],
    [("xqt5pc", "xrt5pc"), ("xqt5pd", "xrt5pd")],
    [("xqt5na", "xrt5na"), ("xqt5nb", "xrt5nb")],
    [("xqt5nc", "xrt5nc"), ("xqt5nd", "xrt5nd")],
]
PLANS = {
    "tap_array_quarter": {
        "bits": 5,
        "lanes": [["xrd0a"], ["xrd0b"], ["xrd1a", "xrd2"], ["xrd1b", "xrd3", "xrd4"]],
        "tails": BIT4_ROWS,
    },
    "tap_array_half": {
        "bits": 5,
        "lanes": [["xrd0a", "xrd1"], ["xrd0b", "xrd2", "xrd3"], ["xrd4"]],
        "tails": BIT4_ROWS,
    },
    "tap_array_full": {
        "bits": 5,
        "lanes": [["xrd0", "xrd1", "xrd2"], ["xrd3", "xrd4"]],
        "tails": BIT4_ROWS,
    },
    "tap_array_six": {
        "bits": 6,
        "lanes": [["xrd0a", "xrd1"], ["xrd0b", "xrd2", "xrd3"], ["xrd4", "xrd5"]],
        "tails": BIT5_ROWS + BIT4_ROWS,
    },
}

# TOP LEVEL
# The upper row holds taps 0 to 3 from the left. The lower row is mirrored and holds tap 6, the
# sum_buffer's slot, tap 5 and tap 4.
UPPER = ["xtap0", "xtap1", "xtap2", "xtap3"]
LOWER = ["xtap6", None, "xtap5", "xtap4"]
SHARED = ["gnd", "vcc", "vdd", "fbias", "vtrickle", "vcas"]
# Signal risers keep the neighbouring columns free.
QUIET = {"xp", "xn", "fp", "fn"}
POWER_WIDTH = {"gnd": 2.0, "vcc": 2.0, "vdd": 1.0}
BUS_WIDTH = 3.0
BUS_SPACE = 2.0


def schematic():
    """Devices of each subcircuit: name -> (nodes, model, parameters)."""
    text = re.sub(r"\n\+", " ", open(SCHEMATIC).read())
    cells, current = {}, None
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if line.startswith(".subckt"):
            words = line.split()
            current = cells.setdefault(words[1], {"ports": words[2:], "devices": {}})["devices"]
        elif line.startswith(".ends"):
            current = None
        elif current is not None and line[:1] == "x":
            words = line.split()
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            current[words[0]] = (nodes[:-1], nodes[-1], params)
    return cells


def microns(value):
    return float(value.rstrip("u"))


def grid(value):
    """The kit's 5 nm drawing grid."""
    return round(value / 0.005) * 0.005


class Block:
    """One cell, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, spec, x0, y0, x1, y1):
        x0, y0, x1, y1 = (grid(v) for v in (x0, y0, x1, y1))
        self.cell.shapes(self.layout.layer(*spec)).insert(
            pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def via(self, level, x, y, columns=1, rows=1):
        """Cuts from metal level to level + 1 with 0.05 um of both metals round the array."""
        pitch = 0.41
        width = 0.19 + (columns - 1) * pitch
        height = 0.19 + (rows - 1) * pitch
        for i in range(columns):
            for j in range(rows):
                cx = x - width / 2 + 0.095 + i * pitch
                cy = y - height / 2 + 0.095 + j * pitch
                self.box(VIA[level], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
        for metal in (level, level + 1):
            self.box(METAL[metal], x - width / 2 - 0.05, y - height / 2 - 0.05,
                     x + width / 2 + 0.05, y + height / 2 + 0.05)

    def stack(self, bottom, top, x, y, columns=1, rows=1):
        for level in range(bottom, top):
            self.via(level, x, y, columns, rows)

    def vwire(self, metal, x, y0, y1, width=WIRE):
        self.box(METAL[metal], x - width / 2, min(y0, y1) - 0.145, x + width / 2, max(y0, y1) + 0.145)

    def hwire(self, metal, y, x0, x1, width=WIRE):
        self.box(METAL[metal], min(x0, x1) - 0.145, y - width / 2, max(x0, x1) + 0.145, y + width / 2)

    def place(self, cell_index, x, y, rotation=0, mirror=False):
        self.cell.insert(pya.DCellInstArray(cell_index, pya.DTrans(rotation, mirror, pya.DVector(grid(x), grid(y)))))

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[metal])).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


class Kit:
    def __init__(self, layout):
        self.layout = layout
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            sys.exit("SG13_dev not found: KLAYOUT_PATH must hold the kit's klayout folder")
        self.variants = {}

    def __call__(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            pcell = self.library.layout().pcell_id(name)
            self.variants[key] = self.layout.add_pcell_variant(self.library, pcell, params)
        return self.variants[key]


class Tap(Block):
    """Rows of devices, each with a channel of Metal3 tracks above it.

    Every pin rises on Metal2 to its net's track in the channel above its row. A net that reaches
    more than one channel, or leaves the tap, gets its own Metal4 riser. The quad's collectors drop
    to the bus side (y = 0) and the ports leave at the top edge.
    """

    def __init__(self, layout, kit, name, devices):
        super().__init__(layout, name)
        self.kit = kit
        self.devices = devices
        self.tracks = {}
        self.feet_x = {}
        self.bus = []
        self.rails = []
        self.risers = {}
        self.width = 0.0
        self.height = 0.0

    # DEVICES
    def nx(self, name):
        return int(self.devices[name][2].get("Nx", 1))

    def npn(self, name, x, y, turned=False):
        collector, base, emitter = self.devices[name][0][:3]
        span = NPN_STEP * (self.nx(name) - 1)
        cell = self.kit("npn13G2", Nx=self.nx(name))
        if turned:
            self.place(cell, x + span, y, rotation=2)
            return [(base, x - 0.6, y + 1.14, "m1"), (emitter, x + 0.5, y + 0.5, "m2")], \
                   (collector, x + span / 2, y - 1.13)
        self.place(cell, x, y)
        stub = x + 0.975 + span
        self.box(METAL[1], stub - 0.1, y - 1.26, stub + 0.9, y - 1.02)
        return [(collector, x - 0.73, y + 1.13, "m1"), (base, stub + 0.6, y - 1.14, "m1"),
                (emitter, x + 0.5, y + 0.5, "m2")], None

    def resistor(self, name):
        nodes, _, params = self.devices[name]
        return nodes[0], nodes[1], microns(params["w"]), microns(params["l"]), \
            self.kit("rppd", w=params["w"], l=params["l"], b="0")

    # ROWS
    def npn_row(self, y, items, turned=False):
        """Returns the feet that rise to the next channel and the row's top."""
        tails = [item[1] for item in items if not isinstance(item, str)]
        longest = max((self.resistor(r)[3] for r in tails), default=0.0)
        # Resistor poly 0.9 um from the npn's TRANS, and its EXTBlock 0.31 um from the npn's pSD.
        resistor_top = -4.35
        resistor_bottom = resistor_top - longest
        rail = resistor_bottom - 1.25
        origin = y + (1.1 - rail if tails else (3.78 if turned else 3.33) + 0.1)
        feet, x, ties = [], 3.35 + MARGIN, [MARGIN + 0.4]
        for item in items:
            name, tail = (item, None) if isinstance(item, str) else item
            span = NPN_STEP * (self.nx(name) - 1)
            up, down = self.npn(name, x, origin, turned)
            feet += up if not tail else up[:2]
            if down:
                self.bus.append(down)
            if tail:
                _, _, width, length, cell = self.resistor(tail)
                centre = x + span / 2
                body = origin + resistor_bottom
                self.place(cell, centre - width / 2, body)
                self.via(1, centre, body + length + 0.28)
                self.box(METAL[2], centre - WIRE / 2, body + length + 0.135, centre + WIRE / 2, origin - 0.4)
                self.box(METAL[1], centre - width / 2 + 0.02, origin + rail, centre + width / 2 - 0.02, body - 0.13)
                ties.append(x + span + NPN_PITCH / 2)
            x += NPN_PITCH + span
        right = x - NPN_PITCH + 3.35
        self.width = max(self.width, right + MARGIN)
        if tails:
            self.box(METAL[1], MARGIN, origin + rail - 0.5, right, origin + rail + 0.5)
            self.rails.append(origin + rail)
            for tx in ties:
                if tx + 0.78 < right:
                    self.place(self.kit("ptap1", w="0.78u", l="0.78u"), tx, origin + rail - 0.39)
        return feet, origin + (3.33 if turned else 3.78)

    def lane(self, y, names):
        """Degeneration resistors laid along x, heads at both ends."""
        feet, x, widest = [], MARGIN, 0.0
        for name in names:
            first, second, width, length, cell = self.resistor(name)
            self.place(cell, x + 0.61 + length, y + 0.2, rotation=1)
            feet += [(first, x + 0.33, y + 0.2 + width / 2, "m1"),
                     (second, x + length + 0.89, y + 0.2 + width / 2, "m1")]
            x += length + 1.22 + RESISTOR_GAP
            widest = max(widest, width)
        self.width = max(self.width, x - RESISTOR_GAP + MARGIN)
        return feet, y + widest + 0.4

    def mos_row(self, y):
        """The follower tail switch, its PMOS in a well tied to vdd beside the NMOS."""
        feet = []
        pmos_d, pmos_g, pmos_s, _ = self.devices["xmfbp"][0]
        nmos_d, nmos_g, nmos_s, _ = self.devices["xmfbn"][0]
        p = self.devices["xmfbp"][2]
        n = self.devices["xmfbn"][2]
        px, py = 3.6, y + 1.0
        self.place(self.kit("pmos", w=p["w"], l=p["l"], ng=p["ng"]), px, py)
        finger = microns(p["w"]) / int(p["ng"])
        for i, net in enumerate([pmos_s, pmos_d, pmos_s]):
            sx = px + 0.15 + 0.51 * i
            self.box(METAL[1], sx - 0.08, py + finger - 0.1, sx + 0.08, py + finger + 0.5)
            self.box(METAL[1], sx - 0.145, py + finger + 0.305, sx + 0.145, py + finger + 0.595)
            feet.append((net, sx, py + finger + 0.45, "m1"))
        self.gate(px, py, 0.34, 0.98, feet, pmos_g)
        self.place(self.kit("ntap1", w="1u", l="1u"), px - 3.0, py + 1.0)
        self.box(NWELL, px - 3.3, py - 0.31, px + 1.63, py + finger + 0.31)
        feet.append((self.devices["xmfbp"][0][3], px - 2.5, py + 1.5, "m1"))
        nx = px + 5.0
        self.place(self.kit("nmos", w=n["w"], l=n["l"], ng=n["ng"]), nx, py)
        nfinger = microns(n["w"])
        for i, net in enumerate([nmos_d, nmos_s]):
            sx = nx + 0.15 + 0.51 * i
            self.box(METAL[1], sx - 0.08, py + nfinger - 0.1, sx + 0.08, py + nfinger + 0.5)
            self.box(METAL[1], sx - 0.145, py + nfinger + 0.305, sx + 0.145, py + nfinger + 0.595)
            feet.append((net, sx, py + nfinger + 0.45, "m1"))
        self.gate(nx, py, 0.255, 0.555, feet, nmos_g)
        self.place(self.kit("ptap1", w="0.78u", l="0.78u"), nx + 2.5, py)
        feet.append((self.devices["xmfbn"][0][3], nx + 2.89, py + 0.39, "m1"))
        self.width = max(self.width, nx + 3.5 + MARGIN)
        return feet, py + finger + 0.7

    def gate(self, x, y, left, right, feet, net):
        """Poly bar under the fingers with one contact, led out to the left on Metal1."""
        middle = (left + right) / 2
        self.box(GATPOLY, x + left, y - 0.75, x + right, y - 0.18)
        self.box(CONT, x + middle - 0.08, y - 0.62, x + middle + 0.08, y - 0.46)
        self.box(METAL[1], x - 1.2, y - 0.67, x + middle + 0.13, y - 0.41)
        feet.append((net, x - 0.9, y - 0.54, "m1"))

    # CHANNELS
    def channel(self, y, feet):
        nets = []
        for net, *_ in feet:
            if net not in nets:
                nets.append(net)
        track = {net: y + 0.45 + TRACK * i for i, net in enumerate(nets)}
        for net, x, foot, kind in feet:
            if kind == "m1":
                self.via(1, x, foot)
                self.box(METAL[2], x - WIRE / 2, foot - 0.145, x + WIRE / 2, track[net] + 0.145)
            else:
                self.box(METAL[2], x - WIRE / 2, foot, x + WIRE / 2, track[net] + 0.145)
            self.via(2, x, track[net])
            self.feet_x.setdefault(net, []).append(x)
        for net in nets:
            xs = [x for n, x, *_ in feet if n == net]
            self.tracks.setdefault(net, []).append([track[net], min(xs), max(xs)])
        return y + 0.9 + TRACK * (len(nets) - 1) + 0.6

    # RISERS
    def draw_risers(self, ports):
        columns = [MARGIN + 0.5 + RISER * i for i in range(int((self.width - 2 * MARGIN - 1.0) / RISER) + 1)]
        taken = set()
        nets = [net for net in self.tracks if len(self.tracks[net]) > 1 or net in ports]
        nets.sort(key=lambda net: (net != "gnd", -len(self.tracks[net])))
        for net in nets:
            xs = sorted(self.feet_x[net])
            want = xs[len(xs) // 2]
            spread = 1 if net in QUIET or net in POWER_WIDTH else 0
            free = [i for i in range(spread, len(columns) - spread)
                    if not any(j in taken for j in range(i - spread, i + spread + 1))]
            if not free:
                sys.exit(f"{self.cell.name}: no riser column left for {net}")
            i = min(free, key=lambda k: abs(columns[k] - want))
            taken.add(i)
            if spread:
                taken.update((i - 1, i + 1))
            x = columns[i]
            self.risers[net] = x
            ys = [t[0] for t in self.tracks[net]]
            top = self.height if net in ports else max(ys)
            bottom = min(ys)
            if net == "gnd":
                bottom = min(bottom, min(self.rails))
                for rail in self.rails:
                    self.stack(1, 4, x, rail, columns=2, rows=2)
            self.vwire(4, x, bottom, top, 1.0 if net == "gnd" else WIRE)
            for t in self.tracks[net]:
                self.via(3, x, t[0])
                t[1], t[2] = min(t[1], x), max(t[2], x)
        # sref runs the whole width in the quad channel and meets the next tap's.
        for t in self.tracks["sref"]:
            t[1], t[2] = 0.145, self.width - 0.145
        for net, spans in self.tracks.items():
            for y, x0, x1 in spans:
                middle = (x0 + x1) / 2
                self.hwire(3, y, min(x0, middle - 0.3), max(x1, middle + 0.3))

    def build(self, plan, ports):
        feet, top = self.npn_row(0.3, ["xqqb", "xqqa", "xqqc", "xqqd"], turned=True)
        y = self.channel(top + 0.6, feet)
        bits = plan["bits"]
        for side in "pn":
            feet, top = self.npn_row(y, [f"xqs{k}{side}" for k in range(bits)])
            y = self.channel(top + 0.6, feet)
        for names in plan["lanes"]:
            feet, top = self.lane(y, names)
            y = self.channel(top + 0.6, feet)
        for items in plan["tails"] + INPUT_ROWS + [TOP_ROW]:
            feet, top = self.npn_row(y, items)
            y = self.channel(top + 0.6, feet)
        feet, top = self.mos_row(y)
        y = self.channel(top + 0.6, feet)
        self.height = y + 0.5
        for _, x, yc in self.bus:
            self.via(1, x, yc)
            self.box(METAL[2], x - WIRE / 2, 0.0, x + WIRE / 2, yc + 0.145)
        self.draw_risers(ports)


def build():
    cells = schematic()
    layout = pya.Layout()
    layout.dbu = 0.001
    kit = Kit(layout)
    array = cells["tap_array"]["devices"]
    inputs = cells["tap_array_input"]["devices"]

    taps = {}
    for kind, plan in PLANS.items():
        devices = dict(cells[kind]["devices"])
        devices.update(inputs)
        tap = Tap(layout, kit, kind, devices)
        tap.build(plan, [p for p in cells[kind]["ports"] if p not in ("sump", "sumn", "sref")])
        taps[kind] = tap
    pitch = max(t.width for t in taps.values()) + 1.0
    sref_local = {tap.tracks["sref"][0][0] for tap in taps.values()}
    assert len(sref_local) == 1, "the quad channel differs between taps"
    sref_local = sref_local.pop()

    top = Block(layout, "tap_array")
    upper_height = max(taps[array[name][1]].height for name in UPPER)
    lower_height = max(taps[array[name][1]].height for name in LOWER if name)
    bus_low = 0.0
    sumn_y = bus_low + 1.0 + BUS_WIDTH / 2
    sump_y = sumn_y + BUS_WIDTH + BUS_SPACE
    bus_high = sump_y + BUS_WIDTH / 2 + 1.0
    lane_start = -26.0
    bus_line = {"sump": sump_y, "sumn": sumn_y}
    for net, y in bus_line.items():
        top.hwire(5, y, 0.0, 4 * pitch, BUS_WIDTH)
        top.label(5, net, 2 * pitch, y)

    placed = []
    for slot, name in enumerate(UPPER):
        placed.append((name, slot * pitch, bus_high, False))
    for slot, name in enumerate(LOWER):
        if name:
            placed.append((name, slot * pitch, bus_low, True))

    # LANES
    # Shared lines run the whole row, each tap's own lines from the left end to the tap.
    lane_y = {}
    for row, mirrored in (("upper", False), ("lower", True)):
        names = [n for n in (UPPER if not mirrored else LOWER) if n]
        edge = bus_high + upper_height + 1.0 if not mirrored else bus_low - lower_height - 1.0
        step = -1 if mirrored else 1
        y = edge
        for net in SHARED:
            width = POWER_WIDTH.get(net, WIRE)
            y += step * (width / 2 + 0.6)
            lane_y[(row, net)] = y
            y += step * (width / 2 + 0.3)
        for name in names:
            for port in array[name][0]:
                if port not in SHARED + ["sump", "sumn", "sref"] and not re.match(r"x\d[pn]$", port):
                    y += step * TRACK
                    lane_y[(row, port)] = y
        lane_y[(row, "edge")] = y + step * 1.0

    for name, x, y, mirrored in placed:
        nodes, kind, _ = array[name]
        tap = taps[kind]
        row = "lower" if mirrored else "upper"
        top.place(tap.cell.cell_index(), x, y, mirror=mirrored)
        sign = -1 if mirrored else 1
        local = dict(zip(cells[kind]["ports"], nodes))
        for net, bx, _ in tap.bus:
            line = bus_line[local[net]]
            top.vwire(2, x + bx, y, line)
            top.stack(2, 5, x + bx, line, columns=2, rows=2)
        for port, rx in tap.risers.items():
            if port not in local:
                continue
            outer = y + sign * tap.height
            width = 1.0 if port == "gnd" else WIRE
            net = local[port]
            if re.match(r"x\d[pn]$", net):
                end = lane_y[(row, "edge")]
                top.vwire(4, x + rx, outer, end, width)
                top.label(4, net, x + rx, end)
                continue
            end = lane_y[(row, net)]
            top.vwire(4, x + rx, outer, end, width)
            top.via(3, x + rx, end, columns=2 if net in POWER_WIDTH else 1)
            if net not in SHARED:
                top.hwire(3, end, lane_start, x + rx)
                top.label(3, net, lane_start, end)

    for row in ("upper", "lower"):
        for net in SHARED:
            top.hwire(3, lane_y[(row, net)], lane_start + 2.0, 4 * pitch, POWER_WIDTH.get(net, WIRE))

    # JOINS
    # The two rows' shared lines meet at the left end, past the bus.
    for i, net in enumerate(SHARED):
        x = -2.0 - 3.0 * i
        width = POWER_WIDTH.get(net, WIRE)
        top.vwire(4, x, lane_y[("lower", net)], lane_y[("upper", net)], max(width, WIRE))
        for row in ("upper", "lower"):
            top.via(3, x, lane_y[(row, net)], rows=3 if net in POWER_WIDTH else 1)
        top.label(3, net, x, lane_y[("upper", net)])
    x = -2.0 - 3.0 * len(SHARED)
    upper_sref, lower_sref = bus_high + sref_local, bus_low - sref_local
    for y in (upper_sref, lower_sref):
        top.hwire(3, y, x, 4 * pitch - 1.0 - 0.29)
        top.via(3, x, y)
    top.vwire(4, x, lower_sref, upper_sref)
    top.label(3, "sref", x, upper_sref)

    straps = [x + bx for name, x, y, mirrored in placed for _, bx, _ in taps[array[name][1]].bus]
    load(top, kit, array, pitch, bus_low, bus_line, lane_y, straps)

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    box = top.cell.dbbox()
    print(f"tap_array: {box.width():.1f} um by {box.height():.1f} um, tap pitch {pitch:.2f} um, written {GDS}")


def load(top, kit, array, pitch, bus_low, bus_line, lane_y, straps):
    """The shared load as a common-centroid quad in the sum_buffer's slot, under the bus."""
    fingers = {"ul": "xrloadpa", "ur": "xrloadna", "ll": "xrloadnb", "lr": "xrloadpb"}
    longest = max(microns(array[name][2]["l"]) for name in fingers.values())
    width = microns(array["xrloadpa"][2]["w"])
    left = pitch + (pitch - 2 * width - 1.6) / 2

    # Both rows' supply heads face each other on one bar.
    bar = bus_low - 1.5 - longest - 0.55
    top.box(METAL[1], left, bar - 0.62, left + 2 * width + 1.6, bar + 0.42)
    centre = left + width + 0.8
    top.stack(1, 4, centre, bar, columns=2, rows=2)
    top.vwire(4, centre, bar, lane_y[("lower", "vcc")], 1.0)
    top.via(3, centre, lane_y[("lower", "vcc")], columns=2, rows=3)

    for corner, name in fingers.items():
        params = array[name][2]
        length = microns(params["l"])
        x = left if corner[1] == "l" else left + width + 1.6
        if corner[0] == "u":
            y = bar + 0.55
            head, lead = y + length + 0.28, x + width / 2 - 2.0
        else:
            y = bar - 0.55 - length
            head, lead = y - 0.28, x + width / 2 + 2.0
        top.place(kit("rppd", w=params["w"], l=params["l"], b="0"), x, y)
        # Clear of the quad collectors' via stacks at the bus.
        while any(abs(lead - s) < 1.6 for s in straps):
            lead += 0.5 if corner[0] == "l" else -0.5
        net = array[name][0][1]
        top.stack(1, 4, lead, head, columns=4)
        top.vwire(4, lead, head, bus_line[net], 1.0)
        top.via(4, lead, bus_line[net], columns=2, rows=2)


if __name__ == "__main__":
    build()
