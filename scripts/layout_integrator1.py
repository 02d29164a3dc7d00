import os

import klayout.db as db

OUT = "build/layout/integrator1.gds"

# DEVICE SIZES (nm), as in the schematic
MOS = {  # name: (w, l, ng); a device drawn in pieces gets the same w and ng in each piece
    "XMB": (8000, 1000, 1), "XMT": (32000, 1000, 4), "XMBN": (8000, 1000, 1), "XMBC": (8000, 1000, 1),
    "XM1A": (120000, 2000, 12), "XM1B": (120000, 2000, 12),  # two pieces each, common centroid
    "XMCA": (8000, 1000, 2), "XMCB": (8000, 1000, 2),  # two pieces each
    "XMLA": (12000, 6000, 2), "XMLB": (12000, 6000, 2), "XMKA": (8000, 4000, 2), "XMKB": (8000, 4000, 2),
    "XMNN": (24000, 6000, 4), "XMNC": (1000, 1000, 1),
    "XM2A": (48000, 2000, 12), "XM2B": (48000, 2000, 12),
    "XMP2A": (64000, 2000, 8), "XMP2B": (64000, 2000, 8),  # four pieces each, for the latch-up tap spacing
    "XMSLA": (10000, 130, 2), "XMSLB": (10000, 130, 2),
    "XMET": (16000, 1000, 2), "XME1": (20000, 500, 2), "XME2": (20000, 500, 2),
    "XMD1": (16000, 4000, 4), "XMD2": (16000, 4000, 4),
    "XMRO": (20000, 130, 4), "XMRV": (10000, 130, 2), "TIE": (500, 130, 1),
}
SWITCH = {"f0": 500, "f1": 500, "f2": 1000, "f3": 2000, "sl": 20000, "s0": 1000, "s1": 1500, "s2": 3000, "s3": 6000}
RES = {  # name: (w, l, bars)
    "RIP": (1000, 48095, 8), "RIN": (1000, 48095, 8), "RTAP": (1000, 38420, 2), "RTAN": (1000, 38420, 2),
    "RTB": (2000, 14230, 1), "RTVP": (500, 45950, 16), "RTVN": (500, 45950, 16),
    "RSA": (500, 48385, 8), "RSB": (500, 48385, 8), "RZA": (1000, 11600, 1), "RZB": (1000, 11600, 1),
    "RZSA": (1000, 31000, 1), "RZSB": (1000, 31000, 1),
}
UNIT = 10910  # C1 unit capacitor
MILLER = 36500
SLOW_MILLER = 28000
FEEDFORWARD = 14090

# C1 array: slices in fill order with their unit counts, filled column by column
SLICES = [("sl", 78), ("f", 26), ("s3", 24), ("f2", 4), ("f3", 8), ("s2", 12), ("f1", 2), ("s1", 6),
          ("s0", 3), ("f0", 1)]
ROWS = 14
COLUMNS = 12
PITCH_X = 13110
PITCH_Y = 12000

LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0),
    "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0), "m3.pin": (30, 2), "m3.text": (30, 25),
}
# below layer, its half sizes, above layer, its half sizes
VIAS = {
    "v1": ("m1", (105, 145), "m2", (145, 100)),
    "v2": ("m2", (105, 145), "m3", (145, 100)),
    "v3": ("m3", (145, 100), "m4", (105, 145)),
    "v4": ("m4", (105, 145), "m5", (145, 100)),
}
TRACK = 900
SPINE = 1500
PORTS = ("inp inn resp resn vgp vgn outp outn fbp fbn fast fastb trim0 trim1 trim2 trim3 t0b t1b t2b t3b "
         "s0 s1 s2 s3 s0b s1b s2b s3b reset vcm ibias vdd vss").split()


def um(value):
    return f"{value / 1000:.3f}u"


class Block:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.cells = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params).cell_index()
        self.top.insert(db.CellInstArray(self.cells[key], db.Trans(x, y)))

    def via(self, name, x, y):
        below, (bx, by), above, (ax, ay) = VIAS[name]
        self.box(name, x - 95, y - 95, x + 95, y + 95)
        self.box(below, x - bx, y - by, x + bx, y + by)
        self.box(above, x - ax, y - ay, x + ax, y + ay)

    def stack(self, bottom, top, x, y):
        self.pcell("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1}, x, y)

    def vwire(self, layer, x, y1, y2):
        self.box(layer, x - 100, min(y1, y2) - 100, x + 100, max(y1, y2) + 100)

    def hwire(self, layer, y, x1, x2):
        self.box(layer, min(x1, x2) - 100, y - 100, max(x1, x2) + 100, y + 100)

    def label(self, net, x, y):
        self.box("m3.pin", x - 100, y - 100, x + 100, y + 100)
        self.top.shapes(self.index["m3.text"]).insert(db.Text(net, db.Trans(x, y)))


# DEVICES
# Each returns its pins as (terminal, x, y) on Metal2, the next free x and its top.

def mos(blk, kind, w, l, ng, x0, y0):
    blk.pcell("nmos" if kind == "n" else "pmos", {"w": um(w), "l": um(l), "ng": ng}, x0, y0)
    finger = w // ng
    stripe = [x0 + 150 + k * (l + 380) for k in range(ng + 1)]
    middle = y0 + finger // 2
    top = y0 + finger

    # sources joined below the channel
    sources = stripe[0::2]
    for x in sources:
        blk.box("m1", x - 80, y0 - 450, x + 80, y0)
    blk.box("m1", sources[0] - 80, y0 - 450, sources[-1] + 80, y0 - 190)
    blk.via("v1", stripe[0], middle)

    # drains on Metal2
    drains = stripe[1::2]
    for x in drains:
        blk.via("v1", x, middle)
    if len(drains) > 1:
        blk.hwire("m2", middle, drains[0], drains[-1])

    # gates joined above
    left = x0 + 340
    right = left + (ng - 1) * (l + 380) + l
    if right - left < 300:
        left, right = (left + right) // 2 - 150, (left + right) // 2 + 150
    blk.box("poly", left, top + 150, right, top + 480)
    count = max(1, (right - left + 60) // 360)
    start = (left + right) // 2 - (count - 1) * 180
    for k in range(count):
        blk.box("cont", start + k * 360 - 80, top + 250, start + k * 360 + 80, top + 410)
    gate = stripe[-1] + 500
    blk.box("m1", start - 130, top + 200, gate + 145, top + 460)
    blk.via("v1", gate, top + 330)
    return [("s", stripe[0], middle), ("d", stripe[1], middle), ("g", gate, top + 330)], stripe[-1] + 900, top + 480


def resistor(blk, w, l, x0, y0):
    blk.pcell("rppd", {"w": um(w), "l": um(l), "b": 0}, x0, y0)
    blk.box("m1", x0 - 600, y0 - 430, x0 + 20, y0 - 130)
    blk.via("v1", x0 - 450, y0 - 280)
    blk.via("v1", x0 + w // 2, y0 + l + 280)
    return [("a", x0 - 450, y0 - 280), ("b", x0 + w // 2, y0 + l + 280)], x0 + w + 1000, y0 + l + 430


def tap(blk, kind, x0, y0):
    blk.pcell("ntap1" if kind == "p" else "ptap1", {"w": "1u", "l": "1u"}, x0, y0)
    blk.via("v1", x0 + 500, y0 + 500)
    return [("t", x0 + 500, y0 + 500)], x0 + 1800, y0 + 1000


def capacitor(blk, w, x0, y0):
    """A lone MIM with both plates brought up to Metal4 above it."""
    blk.pcell("cmim", {"w": um(w), "l": um(w)}, x0, y0)
    top = y0 + w
    blk.box("m5", x0 - 600, top, x0 + 1000, top + 3000)
    blk.via("v4", x0 + 200, top + 2500)
    blk.box("tm1", x0 + w - 2000, y0 + w // 2, x0 + w - 300, top + 4500)
    blk.stack("Metal4", "TopMetal1", x0 + w - 1000, top + 3500)
    return [("top", x0 + w - 1000, top + 3500), ("bottom", x0 + 200, top + 2500)], x0 + w + 4000


class Channel:
    """Metal3 tracks above a row, one a net. Stubs rise to them on Metal2, drops fall on Metal4."""

    def __init__(self, y0):
        self.y0 = y0
        self.stubs = []
        self.drops = []

    def nets(self):
        order = []
        for net, _, _ in sorted(self.stubs + self.drops, key=lambda pin: pin[1]):
            if net not in order:
                order.append(net)
        return order

    def track(self, net):
        return self.y0 + self.nets().index(net) * TRACK

    def top(self):
        return self.y0 + len(self.nets()) * TRACK

    def draw(self, blk, spines):
        for net in self.nets():
            y = self.track(net)
            xs = [x for name, x, _ in self.stubs + self.drops if name == net]
            if net in spines:
                xs.append(spines[net])
                blk.via("v3", spines[net], y)
            blk.hwire("m3", y, min(xs), max(max(xs), min(xs) + 600))
        for net, x, y in self.stubs:
            blk.vwire("m2", x, y, self.track(net))
            blk.via("v2", x, self.track(net))
        for net, x, y in self.drops:
            blk.vwire("m4", x, y, self.track(net))
            blk.via("v3", x, self.track(net))


def row(blk, kind, items, y0):
    """Places devices left to right with a body tap at least every 12 um."""
    x, top, pins, since = 0, y0 + 1000, [], 12001
    for name, size, nets in items:
        if kind in "np" and since > 12000:
            found, x, _ = tap(blk, kind, x, y0)
            pins.append(("vdd" if kind == "p" else "vss", found[0][1], found[0][2]))
            since = 0
        start = x
        if kind == "r":
            found, x, height = resistor(blk, *size, x, y0)
        else:
            found, x, height = mos(blk, kind, *size, x, y0)
        since += x - start
        top = max(top, height)
        pins += [(nets[terminal], px, py) for terminal, px, py in found]
    if kind in "np":
        found, x, _ = tap(blk, kind, x, y0)
        pins.append(("vdd" if kind == "p" else "vss", found[0][1], found[0][2]))
    if kind == "p":
        blk.box("nwell", -2500, y0 - 2000, x + 2500, top + 310)
    return pins, x, top


# NETLIST BY ROW

def resistors():
    items = []

    def chain(name, first, last, prefix):
        w, l, bars = RES[name]
        nodes = [first] + [f"{prefix}{k}" for k in range(1, bars)] + [last]
        return [(f"{name}{k + 1}", (w, l), {"a": nodes[k], "b": nodes[k + 1]}) for k in range(bars)]

    def interleave(a, b):
        return [item for pair in zip(a, b) for item in pair]

    items += interleave(chain("RSA", "fbp", "cms", "sa"), chain("RSB", "fbn", "cms", "sb"))
    items += interleave(chain("RIP", "inp", "vgp", "ip"), chain("RIN", "inn", "vgn", "in"))
    items += interleave(chain("RTAP", "resp", "tp", "ta"), chain("RTAN", "resn", "tn", "tb"))
    items += chain("RTB", "tp", "tn", "")
    items += interleave(chain("RTVP", "tp", "vgp", "vp"), chain("RTVN", "tn", "vgn", "vn"))
    items += interleave(chain("RZA", "d1a", "za", ""), chain("RZB", "d1b", "zb", ""))
    items += interleave(chain("RZSA", "d1a", "rsa", ""), chain("RZSB", "d1b", "rsb", ""))
    return items


def device(name, d, g, s, size=None):
    return (name, size or MOS[name], {"d": d, "g": g, "s": s})


def nmos_row():
    items = [
        device("XMNN", "vbn", "vbn", "vss"),
        device("XMNC", "vbc", "vbc", "vss"),
        device("XMCA", "d1a", "vbc", "ca"), device("XMCB", "d1b", "vbc", "cb"),
        device("XMCB", "d1b", "vbc", "cb"), device("XMCA", "d1a", "vbc", "ca"),
    ]
    # loads interdigitated, fixed and CM-controlled halves of both sides
    loads = [("XMLA", "ca", "vbn"), ("XMLB", "cb", "vbn"), ("XMKA", "ca", "cmc"), ("XMKB", "cb", "cmc")]
    for name, drain, gate in loads + loads[::-1]:
        items.append(device(name, drain, gate, "vss"))
    items += [
        device("XMD1", "cmc", "cmc", "vss"), device("XMD2", "cmd", "cmd", "vss"),
        device("XM2A", "outn", "d1a", "vss"), device("XM2B", "outp", "d1b", "vss"),
        device("XMRO", "outp", "reset", "outn"), device("XMRV", "vgp", "reset", "vgn"),
        device("XMSLA", "zsa", "fastb", "rsa"), device("XMSLB", "zsb", "fastb", "rsb"),
        device("XMTLA", "zsa", "fast", "outn", MOS["TIE"]), device("XMTLB", "zsb", "fast", "outp", MOS["TIE"]),
    ]
    return items


def pmos_row():
    return [
        device("XMB", "ibias", "ibias", "vdd"), device("XMBN", "vbn", "ibias", "vdd"),
        device("XMBC", "vbc", "ibias", "vdd"), device("XMT", "tail", "ibias", "vdd"),
        device("XM1A", "d1a", "vgp", "tail"), device("XM1B", "d1b", "vgn", "tail"),
        device("XM1B", "d1b", "vgn", "tail"), device("XM1A", "d1a", "vgp", "tail"),
        device("XMET", "etail", "ibias", "vdd"),
        device("XME1", "cmc", "cms", "etail"), device("XME2", "cmd", "vcm", "etail"),
        device("XMP2A", "outn", "ibias", "vdd"), device("XMP2B", "outp", "ibias", "vdd"),
        device("XMP2B", "outp", "ibias", "vdd"), device("XMP2A", "outn", "ibias", "vdd"),
        device("XMP2A", "outn", "ibias", "vdd"), device("XMP2B", "outp", "ibias", "vdd"),
        device("XMP2B", "outp", "ibias", "vdd"), device("XMP2A", "outn", "ibias", "vdd"),
    ]


def switch_row():
    items = []
    for side in "pn":
        for slice_name, width in SWITCH.items():
            if slice_name == "sl":
                on, off = "fastb", "fast"
            elif slice_name.startswith("f"):
                on, off = f"trim{slice_name[1]}", f"t{slice_name[1]}b"
            else:
                on, off = slice_name, f"{slice_name}b"
            fingers = max(1, width // 5000)
            top = f"{slice_name}_{side}"
            items.append(device("XMS", top, on, f"vg{side}", (width, 130, fingers)))
            items.append(device("XMT", top, off, f"fb{side}", MOS["TIE"]))
    return items


# C1 ARRAY

def columns():
    """Segments (slice, first row, rows) of each column of one side, filled in order."""
    cells = [name for name, count in SLICES for _ in range(count)]
    cells += ["spare"] * (ROWS * COLUMNS - len(cells))
    result = []
    for column in range(COLUMNS):
        segments = []
        for row_index, name in enumerate(cells[column * ROWS:(column + 1) * ROWS]):
            if segments and segments[-1][0] == name:
                segments[-1][2] += 1
            else:
                segments.append([name, row_index, 1])
        result.append(segments)
    return result


def array(blk, x0, y0):
    """Units in 2 * COLUMNS + 2 columns and ROWS + 2 rows, the outer ring shorted dummies.

    The left half of the inner columns is one side, the right half the other. Returns the Metal4 drops."""
    drops = []
    count_x, count_y = 2 * COLUMNS + 2, ROWS + 2
    xs = [x0 + c * PITCH_X for c in range(count_x)]
    ys = [y0 + r * PITCH_Y for r in range(count_y)]
    top_y = ys[-1] + UNIT
    bus = {"fbp": top_y + 2500, "fbn": top_y + 3200}
    stack_y = y0 - 5000

    for c, x in enumerate(xs):
        for y in ys:
            blk.pcell("cmim", {"w": um(UNIT), "l": um(UNIT)}, x, y)

        # bottom plates: one Metal5 strip a column, the dummy columns joined to their neighbours
        side = "fbp" if c <= COLUMNS else "fbn"
        left = x - 600 if c > 0 else x - 1600
        right = x + UNIT + 600 if c < count_x - 1 else x + UNIT + 1600
        if c == 0:
            right = xs[1] - 600
        if c == count_x - 1:
            left = xs[-2] + UNIT + 600
        blk.box("m5", left, y0 - 1600, right, bus[side] + 300)
        blk.via("v4", x + UNIT // 2, bus[side])

        # dummies: top plate shorted to the strip through TopVia1 outside the MIM
        if c in (0, count_x - 1):
            outward = -1 if c == 0 else 1
            edge = x if c == 0 else x + UNIT
            for y in ys:
                blk.box("tm1", edge - outward * 500, y + 2000, edge + outward * 1900, y + UNIT - 2000)
                via = edge + outward * 1210
                blk.box("tv1", via - 210, y + UNIT // 2 - 210, via + 210, y + UNIT // 2 + 210)
            continue
        blk.box("tm1", x + 2000, ys[-1] + UNIT - 500, x + UNIT - 2000, top_y + 1900)
        blk.box("tv1", x + UNIT // 2 - 210, top_y + 1000, x + UNIT // 2 + 210, top_y + 1420)
        blk.box("tm1", x + 2000, y0 - 1900, x + UNIT - 2000, y0 + 500)
        blk.box("tv1", x + UNIT // 2 - 210, y0 - 1420, x + UNIT // 2 + 210, y0 - 1000)

        # active units: top plates of a segment joined, each segment down to Metal4 on its own TopMetal2 track
        letter = side[-1]
        for slot, (name, first, rows) in enumerate(columns()[(c - 1) % COLUMNS]):
            bottom = ys[1 + first]
            last = ys[first + rows] if name != "spare" else ys[-1]
            blk.box("tm1", x + 415, bottom + 415, x + UNIT - 415, last + UNIT - 415)
            if name == "spare":
                continue
            net = f"vg{letter}" if name == "f" else f"{name}_{letter}"
            track = x + 1500 + slot * 4000
            middle = bottom + UNIT // 2
            blk.box("tv2", track - 450, middle - 450, track + 450, middle + 450)
            blk.box("tm2", track - 1000, stack_y, track + 1000, middle + 950)
            blk.stack("Metal4", "TopMetal2", track, stack_y)
            drops.append((net, track, stack_y))

    # bottom plate buses, brought down outside the array
    left, right = xs[0] - 3000, xs[-1] + UNIT + 3000
    blk.hwire("m4", bus["fbp"], left, xs[COLUMNS] + UNIT // 2)
    blk.vwire("m4", left, bus["fbp"], stack_y)
    blk.hwire("m4", bus["fbn"], xs[COLUMNS + 1] + UNIT // 2, right)
    blk.vwire("m4", right, bus["fbn"], stack_y)
    drops += [("fbp", left, stack_y), ("fbn", right, stack_y)]
    return drops


# BLOCK

def capacitors(blk, channel, x):
    """Miller and feed-forward capacitors beside the resistors, their plates up into its channel."""
    for top_net, bottom_net, size in (("za", "outn", MILLER), ("zb", "outp", MILLER),
                                      ("zsa", "outn", SLOW_MILLER), ("zsb", "outp", SLOW_MILLER),
                                      ("fbp", "cms", FEEDFORWARD), ("fbn", "cms", FEEDFORWARD)):
        found, x = capacitor(blk, size, x, channel.y0 - 6000 - size)
        nets = {"top": top_net, "bottom": bottom_net}
        channel.drops += [(nets[terminal], px, py) for terminal, px, py in found]


def build():
    blk = Block("integrator1")
    channels = []
    y = 0
    for kind, items in (("r", resistors()), ("n", nmos_row()), ("p", pmos_row()), ("n", switch_row())):
        pins, right, top = row(blk, kind, items, y)
        channel = Channel(top + 800)
        channel.stubs = pins
        if kind == "r":
            capacitors(blk, channel, right + 6000)
        channels.append(channel)
        y = channel.top() + 2500

    # C1 array above the switches
    channels[-1].drops = array(blk, 2000, y + 6000)

    # spines for nets that appear in more than one channel, left of the rows
    spread = {}
    for index, channel in enumerate(channels):
        for net in channel.nets():
            spread.setdefault(net, []).append(index)
    shared = sorted(net for net, found in spread.items() if len(found) > 1)
    spines = {net: -4000 - k * SPINE for k, net in enumerate(shared)}
    for channel in channels:
        channel.draw(blk, spines)
    for net, x in spines.items():
        ys = [channels[index].track(net) for index in spread[net]]
        blk.vwire("m4", x, min(ys), max(ys))

    # port labels on the first track of each port
    for net in PORTS:
        channel = channels[spread[net][0]]
        pins = [px for name, px, _ in channel.stubs + channel.drops if name == net]
        blk.label(net, min(pins), channel.track(net))

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    blk.layout.write(OUT)


build()
