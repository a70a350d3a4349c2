import os

import pya

# device sizes, um (must follow circuits/)

PAIR = dict(w=108, l=0.13, ng=48, unit_fingers=6)
CASCODE = dict(w=50, l=0.13, ng=25)
BLEEDER = dict(w=16.8, l=0.5, ng=8)
CROSS_CAP = dict(w=31.6, l=31.6)
BLEEDER_CAP = dict(w=25.8, l=25.8)
PAIR_GATE_FEED = dict(w=0.5, l=38)
BLEEDER_GATE_FEED = dict(w=0.5, l=38)
LOAD = dict(w=2, l=87.7)
M5_REPLICA = dict(w=2.1, l=0.5, ng=1)

# bias devices: name, model, size, nets (mos: d g s; resistor: a b; cap: top bottom)
BIAS = [
    ("xclamp", "nmos", dict(w=2, l=0.13, ng=1), ("iref", "enb", "vss")),
    ("xmref", "nmos", dict(w=4, l=1, ng=2), ("iref", "iref", "vss")),
    ("xmnp", "nmos", dict(w=4, l=1, ng=2), ("pg", "iref", "vss")),
    ("xmcb", "nmos", dict(w=1, l=0.13, ng=1), ("vcas", "vcas", "ycas")),
    ("xrcb", "rppd", dict(w=2, l=9.5), ("ycas", "ysw")),
    ("xscb", "nmos", dict(w=4, l=0.13, ng=2), ("ysw", "en", "vss")),
    ("xrs1", "rppd", dict(w=2, l=4.95), ("source1", "vss")),
    ("xmrep1", "nmos", dict(w=5.4, l=0.13, ng=2), ("vbn", "vbn", "source1")),
    ("xmrep2", "nmos", dict(w=5.4, l=0.13, ng=2), ("bleed", "vbn", "source2")),
    ("xrs2", "rppd", dict(w=2, l=4.95), ("source2", "vss")),
    ("xsvbn", "nmos", dict(w=1, l=0.13, ng=1), ("vbn", "enb", "vss")),
    ("xmnb", "nmos", dict(w=40, l=1, ng=4), ("nb", "nb", "vss")),
    ("xmnbm", "nmos", dict(w=40, l=1, ng=4), ("vbp", "nb", "vss")),
    ("xsnb", "nmos", dict(w=1, l=0.13, ng=1), ("nb", "enb", "vss")),
    ("xinvn", "nmos", dict(w=1, l=0.13, ng=1), ("enb", "en", "vss")),
    ("xinvp", "pmos", dict(w=2, l=0.13, ng=1), ("enb", "en", "vdd")),
    ("xspg", "pmos", dict(w=2, l=0.13, ng=1), ("pg", "en", "vdd")),
    ("xmpref", "pmos", dict(w=40, l=1, ng=4), ("pg", "pg", "vdd")),
    ("xmprep", "pmos", dict(w=66, l=1, ng=6), ("vbn", "pg", "vdd")),
    ("xmpcas", "pmos", dict(w=80, l=1, ng=8), ("vcas", "pg", "vdd")),
    ("xmpb", "pmos", dict(w=14, l=1, ng=7), ("bleed", "bleed", "vdd")),
    ("xmpbm", "pmos", dict(w=7.88, l=1, ng=4), ("nb", "bleed", "vdd")),
    ("xsbleed", "pmos", dict(w=2, l=0.13, ng=1), ("bleed", "en", "vdd")),
    ("xsvbp", "pmos", dict(w=2, l=0.13, ng=1), ("vbp", "en", "vdd")),
    ("xsvcas", "pmos", dict(w=2, l=0.13, ng=1), ("vcas", "en", "vdd")),
    ("xcvbn", "cmim", dict(w=20, l=20), ("vbn", "vss")),
    ("xcvbp", "cmim", dict(w=20, l=20), ("vdd", "vbp")),
    ("xcvcas", "cmim", dict(w=30, l=30), ("vcas", "vss")),
]

# labels of inner nets, as the extracted netlist names them
INNER = {"gp": "xpair.gp", "gn": "xpair.gn", "g5": "xbleeder.g5", "g6": "xbleeder.g6",
         "source1": "xbias.source1", "source2": "xbias.source2", "bleed": "xbias.bleed",
         "nb": "xbias.nb", "pg": "xbias.pg", "enb": "xbias.enb",
         "ycas": "xbias.ycas"}
PORTS = ["inp", "inn", "outp", "outn", "blp", "bln", "iref", "en", "vdd", "vss"]
MIRROR = {"inp": "inn", "xp": "xn", "gp": "gn", "g5": "g6", "outp": "outn", "blp": "bln"}
MIRROR.update({value: key for key, value in MIRROR.items()})

# track widths, um
WIDE = 2.0
RF = 1.0
NARROW = 0.6
TRACK_SPACE = 0.6
PIN = 0.5
RF_PIN = 0.8
FEEDTHROUGH = 1.4

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25), "tm1": (126, 25)}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4"}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("lna_core")
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
text_layer = {name: layout.layer(*pair) for name, pair in TEXT.items()}


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via_array(cell, name, x1, y1, x2, y2, size=0.19, space=0.29, margin=0.05, side=None):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    side = margin if side is None else side
    columns = max(1, int((x2 - x1 - 2 * side + space) / (size + space) + 1e-6))
    rows = max(1, int((y2 - y1 - 2 * margin + space) / (size + space) + 1e-6))
    x0 = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
    y0 = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * (size + space)
            y = y0 + row * (size + space)
            rect(cell, name, x, y, x + size, y + size)


def stack(cell, x1, y1, x2, y2, low, high):
    names = METALS[METALS.index(low):METALS.index(high) + 1]
    for name in names:
        rect(cell, name, x1, y1, x2, y2)
    for name in names[:-1]:
        via_array(cell, VIAS[name], x1, y1, x2, y2)


def snap(value):
    return round(value * 200) / 200


def pcell(cell, name, params, trans=pya.DTrans()):
    device = layout.create_cell(name, "SG13_dev", {key: value for key, value in params.items()})
    cell.insert(pya.DCellInstArray(device.cell_index(), trans))
    return device


def shapes_of(cell, name):
    boxes = []
    iterator = cell.begin_shapes_rec(layer[name])
    while not iterator.at_end():
        boxes.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return boxes


class Part:
    """a wrapper cell with its pins (terminal -> (x, y)) on metal3"""

    def __init__(self, cell, pins, nets, width=PIN):
        self.cell = cell
        self.pins = pins
        self.nets = nets
        self.width = width
        self.box = cell.dbbox()
        self.twin = None

    def mirror(self):
        """the same cell for the other half, with the other side's nets"""
        twin = Part(self.cell, self.pins, {key: MIRROR.get(net, net) for key, net in self.nets.items()}, self.width)
        self.twin = twin
        return twin


# mos wrapper: gate bar below, source bar on the lower half, drain bar on the upper half

def mos(name, model, w, l, ng, nets, rf=False):
    cell = layout.create_cell(name)
    finger = snap(w / ng)
    device = pcell(cell, model, {"w": f"{w}u", "l": f"{l}u", "ng": ng})
    strips = sorted({(round(box.left, 3), round(box.right, 3)) for box in shapes_of(device, "m1")
                     if abs(box.height() - finger) < 1e-3})
    gates = sorted({(round(box.left, 3), round(box.right, 3)) for box in shapes_of(device, "poly")
                    if box.height() > finger})
    active = max(shapes_of(device, "activ"), key=lambda box: box.area())
    width = RF_PIN if rf else PIN

    # gate bar
    left, right = gates[0][0], gates[-1][1]
    if right - left < 0.4:
        middle = (left + right) / 2
        left, right = middle - 0.2, middle + 0.2
    rect(cell, "poly", left, -0.6, right, -0.15)
    count = max(1, int((right - left - 0.24 + 0.24) / 0.4))
    start = (left + right) / 2 - (count * 0.16 + (count - 1) * 0.24) / 2
    for index in range(count):
        x = start + index * 0.4
        rect(cell, "cont", x, -0.455, x + 0.16, -0.295)
    rect(cell, "m1", left - 0.05, -0.55, right + 0.05, -0.22)
    gate_x = (left + right) / 2
    stack(cell, gate_x - 0.3, -0.55, gate_x + 0.3, -0.22, "m1", "m3")

    # source and drain bars
    margin = 0.05
    height = min(finger / 2 - margin - 0.15, 1.0)
    bars = {"s": (margin, margin + height), "d": (finger - margin - height, finger - margin)}
    source_x = active.left - 0.3 - width / 2
    drain_x = active.right + 0.3 + width / 2
    for terminal, (y1, y2) in bars.items():
        own = [strip for index, strip in enumerate(strips) if (index % 2 == 0) == (terminal == "s")]
        for x1, x2 in own:
            middle = (x1 + x2) / 2
            rect(cell, "m1", middle - 0.105, y1, middle + 0.105, y2)
            via_array(cell, "v1", middle - 0.105, y1, middle + 0.105, y2, side=0.01)
        if terminal == "s":
            x1, x2 = source_x - width / 2, (own[-1][0] + own[-1][1]) / 2 + 0.15
            pin_x = source_x
        else:
            x1, x2 = (own[0][0] + own[0][1]) / 2 - 0.15, drain_x + width / 2
            pin_x = drain_x
        rect(cell, "m2", x1, y1, x2, y2)
        stack(cell, pin_x - width / 2, y1, pin_x + width / 2, y2, "m2", "m3")
    pins = {"d": (drain_x, (bars["d"][0] + bars["d"][1]) / 2), "g": (gate_x, -0.385),
            "s": (source_x, (bars["s"][0] + bars["s"][1]) / 2)}
    return Part(cell, pins, dict(zip("dgs", nets)), width)


# resistor wrapper, bar along x, pins at both heads

def resistor(name, model, w, l, nets, rf=False):
    cell = layout.create_cell(name)
    params = {"w": f"{w}u", "l": f"{l}u"}
    if model == "rppd":
        params["b"] = 0
    device = pcell(cell, model, params, pya.DTrans(pya.DTrans.R90))
    heads = sorted(shapes_of(device, "m1"), key=lambda box: box.left)
    heads = [box.transformed(pya.DTrans(pya.DTrans.R90)) for box in heads]
    heads.sort(key=lambda box: box.left)
    width = RF_PIN if rf else PIN
    pins = {}
    for terminal, head in zip("ab", heads):
        rect(cell, "m1", head.left, head.bottom, head.right, head.top)
        x = head.center().x
        y1, y2 = head.center().y - 0.25, head.center().y + 0.25
        stack(cell, x - width / 2, y1, x + width / 2, y2, "m1", "m3")
        pins[terminal] = (x, head.center().y)
    return Part(cell, pins, dict(zip("ab", nets)), width)


def mos_part(name, model, size, nets, rf=False):
    return mos(name, model, size["w"], size["l"], size["ng"], nets, rf)


# placement helpers

def transformed(part, trans):
    return {terminal: trans * pya.DPoint(*point) for terminal, point in part.pins.items()}


class Row:
    """devices side by side; pins hang towards the channel"""

    def __init__(self, facing):
        self.facing = facing
        self.items = []

    def turn(self, mirror):
        if self.facing == "down":
            return pya.DTrans.M90 if mirror else pya.DTrans.R0
        return pya.DTrans.R180 if mirror else pya.DTrans.M0

    def columns(self, part, x, mirror):
        turn = self.turn(mirror)
        trans = pya.DTrans(pya.DVector(x - part.box.transformed(turn).left, 0)) * turn
        return [((trans * pya.DPoint(*point)).x, part.width) for point in part.pins.values()]

    def width(self, part):
        return part.box.width()

    def add(self, part, x, mirror=False):
        self.items.append((part, x, mirror))

    def shift(self, dx):
        self.items = [(part, x + dx, mirror) for part, x, mirror in self.items]


def clear(columns, taken):
    return all(abs(x - other) > (width + other_width) / 2 + 0.6 for x, width in columns for other, other_width in taken)


def fill(row, parts, start, taken=(), leftwards=False, gap=1.5):
    """places parts one after another from start, keeping their pins off the taken columns"""
    cursor = start
    for part in parts:
        while True:
            x = cursor - row.width(part) if leftwards else cursor
            columns = row.columns(part, x, False)
            if clear(columns, taken):
                break
            cursor += -0.1 if leftwards else 0.1
        row.add(part, x)
        cursor = x - gap if leftwards else x + row.width(part) + gap
    return cursor


def mirrored(row):
    """adds the mirror image of every part, with the other side's nets"""
    for part, x, mirror in list(row.items):
        twin = part.twin
        if twin is not None:
            row.add(twin, -(x + row.width(part)), True)


class Channel:
    """horizontal metal4 tracks, one a net; a track of None is extra space"""

    def __init__(self, name, tracks, split=()):
        self.name = name
        self.tracks = tracks
        self.split = set(split)
        count = len([net for net, _ in tracks if net is not None])
        self.height = sum(width for _, width in tracks) + TRACK_SPACE * (count + 1)
        self.reach = {net: [] for net, _ in tracks if net is not None}
        self.y = {}

    def place(self, bottom):
        self.bottom = bottom
        y = bottom + self.height - TRACK_SPACE
        for net, width in self.tracks:
            if net is None:
                y -= width
                continue
            self.y[net] = (y - width, y)
            y -= width + TRACK_SPACE
        self.top = bottom + self.height

    def center(self, net):
        return sum(self.y[net]) / 2

    def draw(self):
        for net, (y1, y2) in self.y.items():
            reach = self.reach[net]
            groups = [[x for x in reach if x < 0], [x for x in reach if x >= 0]] if net in self.split else [reach]
            for group in groups:
                if group:
                    rect(top, "m4", min(group) - 0.3, y1, max(group) + 0.3, y2)


drops = []


def drop(channel, net, x, y, width):
    drops.append((channel, net, x, y, width))


def wire(channel, net, x, y, width):
    """metal3 from a pin to its track, with vias at the track"""
    y1, y2 = channel.y[net]
    rect(top, "m3", x - width / 2, min(y, y1), x + width / 2, max(y, y2))
    via_array(top, "v3", x - width / 2, y1, x + width / 2, y2)
    channel.reach[net] += [x - width / 2, x + width / 2]


def place_row(row, edge, channel):
    """places a row against edge, the side that faces its channel"""
    for part, x, mirror in row.items:
        turn = row.turn(mirror)
        box = part.box.transformed(turn)
        shift = edge - box.bottom if row.facing == "down" else edge - box.top
        trans = pya.DTrans(pya.DVector(x - box.left, shift)) * turn
        top.insert(pya.DCellInstArray(part.cell.cell_index(), trans))
        for terminal, point in transformed(part, trans).items():
            drop(channel, part.nets[terminal], point.x, point.y, part.width)


def tap_strip(kind, x1, x2, y, net, channel, pin_xs):
    """a tap strip along x with its bottom edge at y, tied to its track"""
    width = 0.78 if kind == "ptap1" else 1.0
    length = snap(x2 - x1)
    pcell(top, kind, {"w": f"{width}u", "l": f"{length}u"}, pya.DTrans(pya.DVector(x1, y + width)) * pya.DTrans.R270)
    for x in pin_xs:
        stack(top, x - PIN / 2, y + width / 2 - 0.25, x + PIN / 2, y + width / 2 + 0.25, "m1", "m3")
        drop(channel, net, x, y + width / 2, PIN)
    return y + width


def riser(net, x, lower, upper, width=PIN):
    y1 = lower.y[net][0]
    y2 = upper.y[net][1]
    rect(top, "m3", x - width / 2, y1, x + width / 2, y2)
    for channel in (lower, upper):
        a, b = channel.y[net]
        via_array(top, "v3", x - width / 2, a, x + width / 2, b)
        channel.reach[net] += [x - width / 2, x + width / 2]


def capacitor(name, size, nets, channel, x, mirror=False, bottom=None):
    """a cmim over a channel; bottom plate and top plate reach their tracks"""
    cell = layout.create_cell(name)
    pcell(cell, "cmim", {"w": f"{size['w']}u", "l": f"{size['l']}u"})
    top_net, bottom_net = nets
    y = channel.bottom + channel.height / 2 - size["l"] / 2 if bottom is None else bottom + 0.6
    sign = -1 if mirror else 1
    trans = pya.DTrans(pya.DVector(x, y)) * (pya.DTrans.M90 if mirror else pya.DTrans.R0)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    plate = pya.DBox(-0.6, -0.6, size["w"] + 0.6, size["l"] + 0.6).transformed(trans)
    near = plate.right if not mirror else plate.left
    far = plate.left if not mirror else plate.right

    # bottom plate tab on the far side
    y1, y2 = channel.y[bottom_net]
    tab = far - sign * 1.5
    rect(top, "m5", far, y1, tab, y2)
    via_array(top, "v4", far, y1, tab, y2)
    channel.reach[bottom_net] += [far, tab]

    # top plate through an island on the near side
    middle = channel.center(top_net)
    island = near + sign * 1.5
    island_end = island + sign * 2.0
    rect(top, "m5", island, middle - 1.0, island_end, middle + 1.0)
    via_array(top, "tv1", island, middle - 1.0, island_end, middle + 1.0, size=0.42, space=0.42, margin=0.1)
    rect(top, "tm1", near - sign * 2.0, middle - 1.5, island_end + sign * 0.5, middle + 1.5)
    y1, y2 = channel.y[top_net]
    via_array(top, "v4", island, y1, island_end, y2)
    channel.reach[top_net] += [island, island_end]
    return plate


def label(name, net, x, y):
    top.shapes(text_layer[name]).insert(pya.DText(net, x, y))


# parts

def pair_units():
    units = PAIR["ng"] // PAIR["unit_fingers"]
    size = dict(w=PAIR["w"] / units, l=PAIR["l"], ng=PAIR["unit_fingers"])
    first = mos_part("pair_unit", "nmos", size, ("xp", "gp", "inp"), rf=True)
    second = Part(first.cell, first.pins, dict(d="xn", g="gn", s="inn"), first.width)
    dummy = mos_part("pair_dummy", "nmos", size, ("vss", "vss", "vss"))
    return [first if side == "A" else second for side in ("ABBA" * units)[:2 * units]], dummy


def bias_parts():
    nmos, pmos, caps = [], [], []
    for name, model, size, nets in BIAS:
        if model in ("nmos", "pmos"):
            (nmos if model == "nmos" else pmos).append(mos_part(name, model, size, nets))
        elif model == "cmim":
            caps.append((name, size, nets))
        else:
            nmos.append(resistor(name, model, size["w"], size["l"], nets))
    return nmos, pmos, caps


# rows, left to right

bias_nmos, bias_pmos, bias_caps = bias_parts()
bias_top = Row("down")
end = fill(bias_top, bias_nmos, 0.0)
taken = [column for part, x, mirror in bias_top.items for column in bias_top.columns(part, x, mirror)]
bias_bottom = Row("up")
end = max(end, fill(bias_bottom, bias_pmos, 0.0, taken))
for row in (bias_top, bias_bottom):
    row.shift(-end / 2)

# m1 and m2 in abba order across the row, so both centroids sit on the axis
units, dummy = pair_units()
pair_feed = resistor("xrg1", "rppd", PAIR_GATE_FEED["w"], PAIR_GATE_FEED["l"], ("vbn", "gp"))
pair_feed.mirror()
dummy.twin = dummy
pair = Row("up")
half = len(units) // 2
fill(pair, list(reversed(units[:half])) + [dummy], -2.5, leftwards=True, gap=0.6)
pitch = pair.width(units[0]) + 0.6
for index, part in enumerate(units[half:]):
    pair.add(part, 2.5 + index * pitch, True)
for part, x, _ in pair.items[half:half + 1]:
    pair.add(part.twin, -(x + pair.width(part)), True)

cascode = mos_part("xm3", "nmos", CASCODE, ("outp", "vcas", "xp"), rf=True)
cascode.mirror()
load = resistor("xrl1", "rsil", LOAD["w"], LOAD["l"], ("vdd", "outp"), rf=True)
load.mirror()
lower = Row("up")
fill(lower, [cascode, load], -FEEDTHROUGH - 2.0, leftwards=True)
mirrored(lower)

bleeder = mos_part("xm5", "pmos", BLEEDER, ("xp", "g5", "vdd"), rf=True)
bleeder.mirror()
replica = mos_part("xmp5rep", "pmos", M5_REPLICA, ("vbp", "vbp", "vdd"))
bleeder_feed = resistor("xrg5", "rppd", BLEEDER_GATE_FEED["w"], BLEEDER_GATE_FEED["l"], ("vbp", "g5"))
bleeder_feed.mirror()
upper = Row("down")
taken = [column for part, x, mirror in lower.items for column in lower.columns(part, x, mirror)]
taken += [(-FEEDTHROUGH, RF_PIN), (FEEDTHROUGH, RF_PIN)]
fill(upper, [bleeder, replica, bleeder_feed], -FEEDTHROUGH - 2.0, taken, leftwards=True)
mirrored(upper)


# channels

def spaced(tracks, space):
    result = []
    for track in tracks:
        result += [(None, space), track] if result else [track]
    return result


def tracks(nets):
    widths = {"vdd": WIDE, "vss": WIDE}
    widths.update({net: RF for net in ("inp", "inn", "xp", "xn", "outp", "outn")})
    return [(net, widths.get(net, NARROW)) for net in nets]


bias_channel = Channel("bias", tracks(["vdd", "en", "enb", "pg", "bleed", "nb", "vbp", "vcas", "ycas", "ysw", "vbn", "source1", "source2", "iref", "vss"]))
pair_channel = Channel("pair", spaced(tracks(["xp", "inp", "gn"]), 1.0) + [(None, 3.0)]
                       + spaced(tracks(["gp", "inn", "xn"]), 1.0) + tracks(["vbn", "vss"]), split=["vbn", "vss"])
upper_channel = Channel("upper", tracks(["g5", "g6", "vbp", "vdd", "xp", "xn", "outp", "outn", "vcas", "vss", "blp", "bln"]))


def height(row):
    return max(part.box.height() for part, _, _ in row.items)


def row_span(row):
    return min(x for _, x, _ in row.items), max(x + row.width(part) for part, x, _ in row.items)


# bottom to top

def span(*rows):
    edges = [row_span(row) for row in rows]
    return min(left for left, _ in edges), max(right for _, right in edges)


# taps of facing rows drop at different distances beyond both rows
y = 0.0
left, right = span(bias_bottom, bias_top)
well_bottom = y
y = tap_strip("ntap1", left - 4.5, right + 4.5, y, "vdd", bias_channel, [left - 3.5, right + 3.5]) + 1.0
bias_bottom_edge = y + height(bias_bottom)
bias_channel.place(bias_bottom_edge + 1.0)
rect(top, "nwell", left - 3.5, well_bottom - 0.5, right + 3.5, bias_bottom_edge + 0.6)
place_row(bias_bottom, bias_bottom_edge, bias_channel)

y = bias_channel.top + 1.0
place_row(bias_top, y, bias_channel)
bias_tap_bottom = y + height(bias_top) + 1.0
y = tap_strip("ptap1", left - 3.0, right + 3.0, bias_tap_bottom, "vss", bias_channel, [left - 2.0, right + 2.0])

# pair inside its ring
y += 3.0
left, right = row_span(pair)
ring_left, ring_right = left - 2.5, right + 2.5
ring_bottom = y
y = tap_strip("ptap1", ring_left, ring_right, y, "vss", pair_channel, []) + 1.5
pair_edge = y + height(pair)
y = pair_edge + 1.5
ring_top = tap_strip("ptap1", ring_left, ring_right, y, "vss", pair_channel, [ring_left + 0.4, ring_right - 0.4])
for x in (ring_left, ring_right - 0.78):
    pcell(top, "ptap1", {"w": "0.78u", "l": f"{snap(y - ring_bottom - 0.78)}u"}, pya.DTrans(pya.DVector(x, ring_bottom + 0.78)))
pair_channel.place(ring_top + 1.0)
place_row(pair, pair_edge, pair_channel)

# ring tied down to the bias taps
for x in (ring_left + 4.0, ring_right - 5.0):
    rect(top, "m1", x, bias_tap_bottom + 0.2, x + 1.0, ring_bottom + 0.6)

# gate feeds just outside the ring, under the cross-coupling caps
feeds = Row("up")
feeds.add(pair_feed, ring_left - 1.0 - feeds.width(pair_feed))
mirrored(feeds)
place_row(feeds, pair_edge, pair_channel)

# cascodes and loads
# the taps of these two rows reach vss and vdd from opposite sides, past no pin of the other row
y = pair_channel.top + 1.0
left, right = row_span(lower)
y = tap_strip("ptap1", left - 3.0, right + 3.0, y, "vss", upper_channel, [left - 2.0, right + 2.0]) + 1.0
lower_edge = y + height(lower)
upper_channel.place(lower_edge + 1.0)
place_row(lower, lower_edge, upper_channel)

# bleeders in their well
y = upper_channel.top + 1.0
place_row(upper, y, upper_channel)
left, right = row_span(upper)
y = y + height(upper) + 1.0
well_top = tap_strip("ntap1", left - 4.5, right + 4.5, y, "vdd", upper_channel, [left - 3.5, right + 3.5])
rect(top, "nwell", left - 3.5, upper_channel.top + 0.4, right + 3.5, well_top + 0.5)

# xp and xn up from the pair to the cascodes
for net, x in (("xp", -FEEDTHROUGH), ("xn", FEEDTHROUGH)):
    riser(net, x, pair_channel, upper_channel, RF_PIN)

# caps over the channels
plates = []
left, right = row_span(upper)
x = left - 5.0 - BLEEDER_CAP["w"] - 0.6
plates.append(capacitor("xcb1", BLEEDER_CAP, ("g5", "blp"), upper_channel, x))
plates.append(capacitor("xcb2", BLEEDER_CAP, ("g6", "bln"), upper_channel, -x, mirror=True))

# cross-coupling caps beside the ring, over their own tracks and the gate feeds
x = ring_left - 2.0 - CROSS_CAP["w"] - 0.6
y = pair_channel.top - CROSS_CAP["l"] - 1.2
plates.append(capacitor("xcc1", CROSS_CAP, ("gp", "inn"), pair_channel, x, bottom=y))
plates.append(capacitor("xcc2", CROSS_CAP, ("gn", "inp"), pair_channel, -x, mirror=True, bottom=y))
x = min(row_span(bias_top)[0], row_span(bias_bottom)[0]) + 2.0
for name, size, nets in bias_caps:
    plates.append(capacitor(name, size, nets, bias_channel, x))
    x += size["w"] + 9.0

# supplies and bias up the left side, vbn on both sides
x = min([box.left for box in plates] + [row_span(feeds)[0], row_span(lower)[0] - 3.0]) - 4.0
for net, lower_channel, higher_channel, width in (
        ("vbn", bias_channel, pair_channel, PIN), ("vss", bias_channel, upper_channel, PIN),
        ("vcas", bias_channel, upper_channel, PIN), ("vbp", bias_channel, upper_channel, PIN),
        ("vdd", bias_channel, upper_channel, WIDE)):
    x -= 1.5 + width / 2
    riser(net, x, lower_channel, higher_channel, width)
    if net == "vbn":
        riser(net, -x, lower_channel, higher_channel, width)

for item in drops:
    wire(*item)
for channel in (bias_channel, pair_channel, upper_channel):
    channel.draw()

# labels on the tracks
named = set()
for channel in (upper_channel, pair_channel, bias_channel):
    for net, (y1, y2) in channel.y.items():
        if net in named or not channel.reach[net]:
            continue
        label("m4", INNER.get(net, net), min(channel.reach[net]) + 0.2, (y1 + y2) / 2)
        named.add(net)
missing = set(PORTS) - named
if missing:
    raise SystemExit(f"unlabelled ports: {sorted(missing)}")

layout.write(os.environ.get("GDS", "build/gds/lna_core.gds"))
