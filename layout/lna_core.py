import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import circuits  # noqa: E402

CORE = os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "circuits", "lna_core.spice")
PAIR_DUMMY_FINGERS = 4

# the two halves of every rf net, mirrored about x = 0 (p on the left)
PAIRS = [("inp", "inn"), ("xp", "xn"), ("gp", "gn"), ("g5", "g6"), ("s5", "s6"),
         ("outp", "outn"), ("blp", "bln")]
MIRROR = {p: n for p, n in PAIRS}
MIRROR.update({n: p for p, n in PAIRS})

# track widths, um
WIDE = 2.0
RF = 1.0
NARROW = 0.6
TRACK_SPACE = 0.6
PIN = 0.5
RF_PIN = 1.3           # three via columns, six vias on a 1 um track
FEEDTHROUGH = 3.5       # xp and xn rise from the pair to the cascode at -/+ this
CROSSOVER = 1.0         # inp and inn cross at the axis within -/+ (this + RF_PIN)
RF_CLEARANCE = 5.0      # bias block below the rf part's lowest shape
RISER_PITCH = 1.6
INFINITE = 1e9
LATCHUP = 19.0          # LU.a: p+ active within 20 um of a well tie
NTAP_END = 0.1          # Cnt.b of 0.18 um less the 0.08 um that a 1 um ntap1 keeps inside its width

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25), "tm1": (126, 25)}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4"}

# fast-corner currents, mA (op bench, extracted)
I1 = 1.7
I5 = 0.98
IL = 0.79
# the most that a change of layer of these nets carries, for the risers and the crossover
NET_CURRENT = {"inp": I1, "inn": I1, "xp": I1, "xn": I1, "s5": I5, "s6": I5, "outp": IL, "outn": IL,
               "vdd": I5 + IL}

# mA per via at 105 C (SG13G2 process specification, section 2.15, "Maximum Current Densities")
VIA_LIMIT = {"v1": 0.4, "v2": 0.4, "v3": 0.4, "v4": 0.4}
VIA_NAMES = {"v1": "via1", "v2": "via2", "v3": "via3", "v4": "via4"}


class LayoutError(Exception):
    """a drawing that would not match its schematic or rules (klayout exits 0 on SystemExit)"""


# devices as circuits/ holds them

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "rsil": "rsil", "cap_cmim": "cmim"}
TERMINALS = {"nmos": 4, "pmos": 4, "rppd": 3, "rsil": 3, "cmim": 2}


class Device:
    """one element of a block, with its nets named as in the core (body apart)"""

    def __init__(self, block, name, kind, size, nets, body):
        self.block = block
        self.name = name
        self.key = f"{block}.{name}"
        self.kind = kind
        self.size = size
        self.nets = nets
        self.body = body


def microns(key, params, name):
    value = params.get(name)
    if not isinstance(value, float):
        raise LayoutError(f"{key}: no numeric {name}")
    return round(value * 1e6, 4)


def read_device(block, element, nets):
    key = f"{block}.{element.name}"
    kind = MODELS.get(element.model)
    if kind is None:
        raise LayoutError(f"{key}: no drawing for model {element.model}")
    if len(nets) != TERMINALS[kind]:
        raise LayoutError(f"{key}: {len(nets)} terminals for {element.model}")
    params = element.params
    if params.get("m", 1.0) != 1.0:
        raise LayoutError(f"{key}: m = {params['m']}, give it as fingers or as devices of its own")
    size = {"w": microns(key, params, "w"), "l": microns(key, params, "l")}
    if kind in ("nmos", "pmos"):
        fingers = params.get("ng", 1.0)
        if not isinstance(fingers, float) or fingers != int(fingers) or fingers < 1:
            raise LayoutError(f"{key}: ng = {fingers}")
        size["ng"] = int(fingers)
        return Device(block, element.name, kind, size, tuple(nets[:3]), nets[3])
    if kind == "cmim":
        return Device(block, element.name, kind, size, tuple(nets), None)
    if params.get("b", 0.0) != 0.0:
        raise LayoutError(f"{key}: bent resistors are not drawn")
    return Device(block, element.name, kind, size, tuple(nets[:2]), nets[2])


def read_core(path):
    """the core's nets, ports, net labels and devices"""
    try:
        subcircuits = circuits.read(path)
    except (OSError, circuits.CircuitError) as error:
        raise LayoutError(f"{path}: {error}")
    core = subcircuits.get("lna_core")
    if core is None:
        raise LayoutError(f"{path}: no subcircuit lna_core")
    nets = list(core.ports)
    blocks = []
    for instance in core.elements:
        block = subcircuits.get(instance.model)
        if block is None or len(block.ports) != len(instance.nodes):
            raise LayoutError(f"{instance.name}: no subcircuit {instance.model} of {len(instance.nodes)} ports")
        blocks.append((instance.name, block, dict(zip(block.ports, instance.nodes))))
        nets += [node for node in instance.nodes if node not in nets]

    # an inner net keeps its own name unless the core or another block has it too
    owners = {}
    for name, block, ports in blocks:
        for element in block.elements:
            for node in element.nodes:
                if node not in ports:
                    owners.setdefault(node, set()).add(name)
    labels = {net: net for net in nets}
    devices = {}
    for name, block, ports in blocks:
        for element in block.elements:
            mapped = []
            for node in element.nodes:
                if node in ports:
                    mapped.append(ports[node])
                    continue
                net = f"{name}.{node}" if node in nets or len(owners[node]) > 1 else node
                labels[net] = f"{name}.{node}"
                mapped.append(net)
            device = read_device(name, element, mapped)
            devices[device.key] = device
    return nets, list(core.ports), labels, devices


CORE_NETS, PORTS, LABELS, DEVICES = read_core(CORE)
drawn = set()


def device(block, name):
    key = f"{block}.{name}"
    if key not in DEVICES:
        raise LayoutError(f"{key} is not in {CORE}")
    return DEVICES[key]


def net_label(net):
    """the name that the extracted netlist gives a net of the layout"""
    return LABELS[net]


layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("lna_core")
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
probes = pya.Layout()       # pcells measured here stay out of the gds
probes.technology_name = "sg13g2"
probes.dbu = layout.dbu
text_layer = {name: layout.layer(*pair) for name, pair in TEXT.items()}


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def snap(value):
    return round(value * 200) / 200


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
    return columns * rows


def stack(cell, x1, y1, x2, y2, low, high):
    names = METALS[METALS.index(low):METALS.index(high) + 1]
    for name in names:
        rect(cell, name, x1, y1, x2, y2)
    return {VIAS[name]: via_array(cell, VIAS[name], x1, y1, x2, y2) for name in names[:-1]}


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
        self.well = None
        self.device = None
        self.vias = {}          # terminal -> [(via, count, share of the current)]
        self.current = 0.0

    def mirror(self, other=None):
        """the same cell for the other half, whose device must be this one's mirror image"""
        nets = {key: MIRROR.get(net, net) for key, net in self.nets.items()}
        own = self.device
        if other is not None:
            if own.kind in ("nmos", "pmos"):
                same = nets == dict(zip("dgs", other.nets)) and other.body == MIRROR.get(own.body, own.body)
            else:
                same = sorted(nets.values()) == sorted(other.nets) and other.body == own.body
            if other.kind != own.kind or other.size != own.size or not same:
                raise LayoutError(f"{other.key} is no mirror image of {own.key}")
            drawn.add(other.key)
        twin = Part(self.cell, self.pins, nets, self.width)
        twin.well = MIRROR.get(self.well, self.well)
        twin.device = other
        twin.vias = self.vias
        twin.current = self.current
        self.twin = twin
        return twin


def contact_end(length):
    """space from the end of a 1 um ntap1 of this length to its last contact"""
    probe = probes.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": f"{snap(length)}u"})
    iterator = probe.begin_shapes_rec(probes.layer(*LAYERS["cont"]))
    last = -INFINITE
    while not iterator.at_end():
        last = max(last, iterator.shape().dbbox().transformed(iterator.dtrans()).top)
        iterator.next()
    return length - last


def ntap(cell, x, y, length):
    """a vertical ntap1 of 1 um (NBL.a) with its lower left active corner at x, y; returns its metal1"""
    pcell(cell, "ntap1", {"w": "1u", "l": f"{snap(length)}u"}, pya.DTrans(pya.DVector(x, y)))
    return pya.DBox(x + 0.08, y + 0.11, x + 0.92, y + length - 0.11)


# mos wrapper: gate bar below, source bar on the lower half, drain bar on the upper half.
# a pmos gets a well of its own with an ntap beside its source, tied to the source bar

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
    tap = None
    if model == "pmos":
        tap_x = snap(source_x - width / 2 - 0.6 - 1.0)
        length = max(finger, 1.0)
        far = active.right - tap_x > LATCHUP
        if far:
            # a second tap along the far side, which the first one meets (NBL.b). the
            # first one's end contacts shift with its length, so it is lengthened until
            # they keep Cnt.b to the second one's first row
            y = snap(max(finger + 0.9, length + 0.6))
            while contact_end(y) < NTAP_END - 1e-6:
                y = snap(y + 0.05)
            length = y
            pcell(cell, "ntap1", {"w": "1u", "l": f"{snap(active.right - tap_x)}u"},
                  pya.DTrans(pya.DVector(tap_x, y + 1.0)) * pya.DTrans(pya.DTrans.R270))
        tap = ntap(cell, tap_x, 0.0, length)
        nwell = shapes_of(device, "nwell")[0]
        well_top = max(nwell.top, length + 0.31)
        if far:
            rect(cell, "m1", tap.left, tap.top - 0.1, tap.right, y + 0.92)
            well_top = y + 1.0 + 0.31
        rect(cell, "nwell", tap_x - 0.31, -0.9, max(nwell.right, active.right + 0.31), well_top)
    vias = {}
    for terminal, (y1, y2) in bars.items():
        own = [strip for index, strip in enumerate(strips) if (index % 2 == 0) == (terminal == "s")]
        counts = []
        for x1, x2 in own:
            middle = (x1 + x2) / 2
            rect(cell, "m1", middle - 0.105, y1, middle + 0.105, y2)
            counts.append(via_array(cell, "v1", middle - 0.105, y1, middle + 0.105, y2, side=0.01))
        if terminal == "s":
            x1, x2 = source_x - width / 2, (own[-1][0] + own[-1][1]) / 2 + 0.15
            pin_x = source_x
            if tap is not None:
                x1 = tap.left
                via_array(cell, "v1", tap.left, max(y1, tap.bottom), tap.right, min(y2, tap.top))
        else:
            x1, x2 = (own[0][0] + own[0][1]) / 2 - 0.15, drain_x + width / 2
            pin_x = drain_x
        rect(cell, "m2", x1, y1, x2, y2)
        pin = stack(cell, pin_x - width / 2, y1, pin_x + width / 2, y2, "m2", "m3")

        # a strip between two fingers carries both fingers' current
        vias[terminal] = [("v1", min(counts), min(1.0, 2.0 / ng)), ("v2", pin["v2"], 1.0)]
    pins = {"d": (drain_x, (bars["d"][0] + bars["d"][1]) / 2), "g": (gate_x, -0.385),
            "s": (source_x, (bars["s"][0] + bars["s"][1]) / 2)}
    part = Part(cell, pins, dict(zip("dgs", nets)), width)
    part.well = nets[2] if model == "pmos" else None
    part.vias = vias
    return part


# resistor wrapper, bar along x, pins at both heads. over a well, optionally tied to
# the first head by an ntap along the bar's upper side

def resistor(name, model, w, l, nets, rf=False, well=None, tie=False):
    cell = layout.create_cell(name)
    params = {"w": f"{w}u", "l": f"{l}u"}
    if model == "rppd":
        params["b"] = 0
    device = pcell(cell, model, params, pya.DTrans(pya.DTrans.R90))
    heads = [box.transformed(pya.DTrans(pya.DTrans.R90)) for box in shapes_of(device, "m1")]
    heads.sort(key=lambda box: box.left)
    width = RF_PIN if rf else PIN
    pins = {}
    vias = {}
    for terminal, head in zip("ab", heads):
        rect(cell, "m1", head.left, head.bottom, head.right, head.top)
        x = head.center().x
        half = max(0.25, min(head.height() / 2, 1.0))
        y1, y2 = head.center().y - half, head.center().y + half
        head_vias = stack(cell, x - width / 2, y1, x + width / 2, y2, "m1", "m3")
        vias[terminal] = [(via, count, 1.0) for via, count in head_vias.items()]
        pins[terminal] = (x, head.center().y)
    if well:
        body = device.dbbox().transformed(pya.DTrans(pya.DTrans.R90))
        top_edge = body.top + 0.5
        if tie:
            # ntap1 along the bar, drawn vertical and turned
            length = snap(body.width())
            y = snap(body.top + 0.6)
            pcell(cell, "ntap1", {"w": "1u", "l": f"{length}u"},
                  pya.DTrans(pya.DVector(body.left, y + 1.0)) * pya.DTrans(pya.DTrans.R270))
            head = heads[0]
            rect(cell, "m1", head.left, head.bottom, head.right, y + 0.9)
            top_edge = y + 1.0 + 0.31
        rect(cell, "nwell", body.left - 0.5, body.bottom - 0.5, body.right + 0.5, top_edge)
    part = Part(cell, pins, dict(zip("ab", nets)), width)
    part.well = well or None
    part.vias = vias
    return part


def cell_name(item):
    return item.key.replace(".", "_")


def mos_part(item, rf=False, current=0.0):
    if item.kind == "nmos" and item.body != "vss":
        raise LayoutError(f"{item.key}: an nmos body on {item.body}, not vss")
    if item.kind == "pmos" and item.body != item.nets[2]:
        raise LayoutError(f"{item.key}: a pmos body on {item.body}, not on its own source")
    part = mos(cell_name(item), item.kind, item.size["w"], item.size["l"], item.size["ng"], item.nets, rf)
    part.device = item
    part.current = current
    drawn.add(item.key)
    return part


def resistor_part(item, inner=None, rf=False, current=0.0):
    """a resistor with inner at its second head; a vdd body is a well, tied when a head is on vdd"""
    nets = item.nets
    if inner is not None:
        if inner not in nets:
            raise LayoutError(f"{item.key}: no terminal on {inner}")
        nets = (nets[0] if nets[1] == inner else nets[1], inner)
    if item.body == "vss":
        well, tie = None, False
    elif item.body == "vdd":
        if nets[1] == "vdd" and nets[0] != "vdd" and inner is None:
            nets = nets[::-1]
        well, tie = "vdd", nets[0] == "vdd"
    else:
        raise LayoutError(f"{item.key}: a resistor body on {item.body}")
    part = resistor(cell_name(item), item.kind, item.size["w"], item.size["l"], nets, rf, well, tie)
    part.device = item
    part.current = current
    drawn.add(item.key)
    return part


# placement helpers

def transformed(part, trans):
    return {terminal: trans * pya.DPoint(*point) for terminal, point in part.pins.items()}


class Row:
    """devices side by side; pins hang towards the channel"""

    def __init__(self, facing, channel=None):
        self.facing = facing
        self.channel = channel
        self.items = []
        self.placed = []

    def turn(self, mirror):
        if self.facing == "down":
            return pya.DTrans.M90 if mirror else pya.DTrans.R0
        return pya.DTrans.R180 if mirror else pya.DTrans.M0

    def columns(self, part, x, mirror):
        """(x, width, y1, y2) of each pin's drop; y within the channel, whose tracks keep their order"""
        turn = self.turn(mirror)
        trans = pya.DTrans(pya.DVector(x - part.box.transformed(turn).left, 0)) * turn
        result = []
        for terminal, point in part.pins.items():
            x = (trans * pya.DPoint(*point)).x
            if self.channel is None:
                result.append((x, part.width, -INFINITE, INFINITE))
                continue
            y1, y2 = self.channel.band(part.nets[terminal], x)
            result.append((x, part.width, y1, INFINITE) if self.facing == "down" else (x, part.width, -INFINITE, y2))
        return result

    def all_columns(self):
        return [column for part, x, mirror in self.items for column in self.columns(part, x, mirror)]

    def width(self, part):
        return part.box.width()

    def add(self, part, x, mirror=False):
        self.items.append((part, x, mirror))

    def shift(self, dx):
        self.items = [(part, x + dx, mirror) for part, x, mirror in self.items]

    def span(self):
        return (min(x for _, x, _ in self.items),
                max(x + self.width(part) for part, x, _ in self.items))

    def height(self):
        return max(part.box.height() for part, _, _ in self.items)


def clear(columns, taken):
    """no drop of columns meets one of taken"""
    return all(abs(x - other) > (width + other_width) / 2 + 0.6 or y1 > other_y2 + 0.6 or other_y1 > y2 + 0.6
               for x, width, y1, y2 in columns for other, other_width, other_y1, other_y2 in taken)


def well_gap(previous, part):
    """1.5 um between parts, and room between wells of different nets (NW.b1, NBL.c)"""
    if previous is None or not (previous.well or part.well):
        return 1.5
    return 2.0 if previous.well == part.well else 3.5


def fill(row, parts, start, taken=(), leftwards=False, gap=None):
    """places parts one after another from start, keeping their pins off the taken columns"""
    cursor = start
    previous = None
    for part in parts:
        if previous is not None:
            space = well_gap(previous, part) if gap is None else gap
            cursor += -space if leftwards else space
        previous = part
        while True:
            x = cursor - row.width(part) if leftwards else cursor
            columns = row.columns(part, x, False)
            if clear(columns, taken):
                break
            cursor += -0.1 if leftwards else 0.1
        row.add(part, x)
        cursor = x if leftwards else x + row.width(part)
    return cursor


def mirrored(row):
    """adds the mirror image of every part, with the other side's nets"""
    for part, x, mirror in list(row.items):
        twin = part.twin
        if twin is not None:
            row.add(twin, -(x + row.width(part)), True)


class Channel:
    """horizontal metal4 tracks. a track holds one net across, or the p half of a
    pair left of the axis and its n half right of it; None is extra space"""

    def __init__(self, name, tracks):
        self.name = name
        self.slots = []
        self.gaps = []
        for nets, width in tracks:
            if nets is None:
                self.gaps.append((len(self.slots), width))
                continue
            left, right = (nets, nets) if isinstance(nets, str) else nets
            self.slots.append((left, right, width))
        self.height = (sum(width for _, _, width in self.slots) + sum(width for _, width in self.gaps)
                       + TRACK_SPACE * (len(self.slots) + 1))
        self.reach = {}
        self.y = []

    def place(self, bottom):
        """the first track on top"""
        self.bottom = bottom
        self.y = []
        gaps = dict(self.gaps)
        y = bottom + self.height - TRACK_SPACE
        for index, (_, _, width) in enumerate(self.slots):
            y -= gaps.get(index, 0.0)
            self.y.append((y - width, y))
            y -= width + TRACK_SPACE
        self.top = bottom + self.height

    def slot(self, net, x):
        """the track of net on the side of x, and that side (0: across)"""
        for index, (left, right, _) in enumerate(self.slots):
            if left == right == net:
                return index, 0
            if (left if x < 0 else right) == net:
                return index, -1 if x < 0 else 1
        raise LayoutError(f"channel {self.name}: no track of {net} at x = {x:.2f}")

    def band(self, net, x):
        return self.y[self.slot(net, x)[0]]

    def nets(self):
        return [net for left, right, _ in self.slots for net in dict.fromkeys((left, right))]

    def holds(self, net):
        return net in self.nets()

    def center(self, net, x):
        return sum(self.band(net, x)) / 2

    def touch(self, net, x1, x2):
        key = self.slot(net, (x1 + x2) / 2)
        self.reach.setdefault(key, []).extend([x1, x2])

    def draw(self):
        for (index, side), reach in self.reach.items():
            y1, y2 = self.y[index]
            x1, x2 = min(reach) - 0.3, max(reach) + 0.3
            if (side < 0 and x2 > -0.3) or (side > 0 and x1 < 0.3):
                raise LayoutError(f"channel {self.name}: a half track crosses the axis ({x1:.2f}, {x2:.2f})")
            rect(top, "m4", x1, y1, x2, y2)

    def tracks(self):
        """(net, x1, x2, y1, y2) of every drawn track"""
        result = []
        for (index, side), reach in self.reach.items():
            left, right, _ = self.slots[index]
            net = left if side <= 0 else right
            result.append((net, min(reach) - 0.3, max(reach) + 0.3, *self.y[index]))
        return result


drops = []
vias_drawn = []     # (net, via, count, current in mA, place) at every change of layer that carries current


def count(net, via, number, current, place):
    if current > 0:
        vias_drawn.append((net, via, number, current, place))


def drop(channel, net, x, y, width, current=0.0, place=""):
    drops.append((channel, net, x, y, width, current, place))


def wire(channel, net, x, y, width, current, place):
    """metal3 from a pin to its track, with vias at the track"""
    y1, y2 = channel.band(net, x)
    rect(top, "m3", x - width / 2, min(y, y1), x + width / 2, max(y, y2))
    number = via_array(top, "v3", x - width / 2, y1, x + width / 2, y2)
    count(net, "v3", number, current, f"{place} onto its track")
    channel.touch(net, x - width / 2, x + width / 2)


def place_row(row, edge, channel):
    """places a row against edge, the side that faces its channel"""
    for part, x, mirror in row.items:
        turn = row.turn(mirror)
        box = part.box.transformed(turn)
        shift = edge - box.bottom if row.facing == "down" else edge - box.top
        trans = pya.DTrans(pya.DVector(x - box.left, shift)) * turn
        top.insert(pya.DCellInstArray(part.cell.cell_index(), trans))
        row.placed.append((part, part.box.transformed(trans)))
        for terminal, point in transformed(part, trans).items():
            net = part.nets[terminal]
            place = f"{part.device.key if part.device else part.cell.name} {terminal}"
            current = part.current if terminal != "g" else 0.0
            for via, number, share in part.vias.get(terminal, []):
                count(net, via, number, current * share, place + (", finger strip" if share < 1 else ""))
            drop(channel, net, point.x, point.y, part.width, current, place)


def tap_strip(kind, x1, x2, y, net, channel, pin_xs):
    """a tap strip along x with its bottom edge at y, tied to its track"""
    width = 0.78 if kind == "ptap1" else 1.0
    length = snap(x2 - x1)
    pcell(top, kind, {"w": f"{width}u", "l": f"{length}u"}, pya.DTrans(pya.DVector(x1, y + width)) * pya.DTrans.R270)
    for x in pin_xs:
        stack(top, x - PIN / 2, y + width / 2 - 0.25, x + PIN / 2, y + width / 2 + 0.25, "m1", "m3")
        drop(channel, net, x, y + width / 2, PIN)
    return y + width


def riser(net, x, channels, width=PIN):
    """metal3 up through channels, with vias at the net's track in each"""
    bands = [channel.band(net, x) for channel in channels]
    rect(top, "m3", x - width / 2, min(b[0] for b in bands), x + width / 2, max(b[1] for b in bands))
    for channel, (y1, y2) in zip(channels, bands):
        number = via_array(top, "v3", x - width / 2, y1, x + width / 2, y2)
        count(net, "v3", number, NET_CURRENT.get(net, 0.0), f"riser at x = {x:.2f} in the {channel.name} channel")
        channel.touch(net, x - width / 2, x + width / 2)


def capacitor(item, channel, x, mirror=False, bottom=None):
    """a cmim over a channel; bottom plate and top plate reach their tracks"""
    name, size = item.key, item.size
    cell = layout.create_cell(cell_name(item))
    pcell(cell, "cmim", {"w": f"{size['w']}u", "l": f"{size['l']}u"})
    top_net, bottom_net = item.nets
    drawn.add(item.key)
    sign = -1 if mirror else 1
    ends = (x + sign * (size["w"] + 2.1), x - sign * 2.1)
    bands = [channel.band(top_net, ends[0]), channel.band(bottom_net, ends[1])]

    def covers(y):
        centre = sum(bands[0]) / 2
        return y + 1.6 <= centre <= y + size["l"] - 1.6 and y <= bands[1][0] and bands[1][1] <= y + size["l"]

    if bottom is not None:
        y = bottom + 0.6
    else:
        # centred on the channel, or else on its two tracks
        y = snap(channel.bottom + channel.height / 2 - size["l"] / 2)
        if not covers(y):
            middle = (min(band[0] for band in bands) + max(band[1] for band in bands)) / 2
            y = snap(middle - size["l"] / 2)
    if not covers(y):
        raise LayoutError(f"{name}: its tracks are not both under its plate")
    trans = pya.DTrans(pya.DVector(x, y)) * (pya.DTrans.M90 if mirror else pya.DTrans.R0)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    plate = pya.DBox(-0.6, -0.6, size["w"] + 0.6, size["l"] + 0.6).transformed(trans)
    near = plate.right if not mirror else plate.left
    far = plate.left if not mirror else plate.right

    # bottom plate tab on the far side
    tab = far - sign * 1.5
    y1, y2 = channel.band(bottom_net, tab)
    rect(top, "m5", far, y1, tab, y2)
    via_array(top, "v4", far, y1, tab, y2)
    channel.touch(bottom_net, min(far, tab), max(far, tab))

    # top plate through an island on the near side
    island = near + sign * 1.5
    island_end = island + sign * 2.0
    middle = channel.center(top_net, island)
    rect(top, "m5", island, middle - 1.0, island_end, middle + 1.0)
    via_array(top, "tv1", island, middle - 1.0, island_end, middle + 1.0, size=0.42, space=0.42, margin=0.1)
    rect(top, "tm1", near - sign * 2.0, middle - 1.5, island_end + sign * 0.5, middle + 1.5)
    y1, y2 = channel.band(top_net, island)
    via_array(top, "v4", island, y1, island_end, y2)
    channel.touch(top_net, min(island, island_end), max(island, island_end))
    return pya.DBox(plate.left, plate.bottom, plate.right, plate.top) + pya.DBox(
        min(near - sign * 2.0, island_end + sign * 0.5), middle - 1.5,
        max(near - sign * 2.0, island_end + sign * 0.5), middle + 1.5)


def crossover(channel, main, cross):
    """inp and inn change sides at the axis: the main track's p half (left) goes on
    to the cross track's right half over metal5, the n half to its left half under
    metal3, each the other's image turned by 180 degrees"""
    p, n = main
    c, w = CROSSOVER, RF_PIN
    ya = channel.band(p, -c - w)
    yb = channel.band(p, c + w)
    if channel.band(n, c + w) != ya or channel.band(n, -c - w) != yb or cross != (n, p):
        raise LayoutError("crossover: the main and cross tracks do not match")
    # p: main left -> metal5 -> cross right
    up = via_array(top, "v4", -c - w, ya[0], -c, ya[1])
    rect(top, "m5", -c - w, ya[0], c + w, ya[1])
    rect(top, "m5", c, min(ya[0], yb[0]), c + w, max(ya[1], yb[1]))
    down = via_array(top, "v4", c, yb[0], c + w, yb[1])
    count(p, "v4", min(up, down), NET_CURRENT.get(p, 0.0), "crossover")
    channel.touch(p, -c - w, -c)
    channel.touch(p, c, c + w)
    # n: main right -> metal3 -> cross left
    down = via_array(top, "v3", c, ya[0], c + w, ya[1])
    rect(top, "m3", -c - w, ya[0], c + w, ya[1])
    rect(top, "m3", -c - w, min(ya[0], yb[0]), -c, max(ya[1], yb[1]))
    up = via_array(top, "v3", -c - w, yb[0], -c, yb[1])
    count(n, "v3", min(up, down), NET_CURRENT.get(n, 0.0), "crossover")
    channel.touch(n, c, c + w)
    channel.touch(n, -c - w, -c)


def label(name, net, x, y):
    top.shapes(text_layer[name]).insert(pya.DText(net, x, y))


def well_over(boxes):
    """one well over the placed boxes of parts (their own wells, joined)"""
    box = boxes[0]
    for other in boxes[1:]:
        box = box + other
    rect(top, "nwell", box.left, box.bottom, box.right, box.top)


# parts

def bias_parts(items):
    nmos, pmos, caps = [], [], []
    for item in items:
        if item.kind == "nmos":
            nmos.append(mos_part(item))
        elif item.kind == "pmos":
            pmos.append(mos_part(item))
        elif item.kind == "cmim":
            caps.append(item)
        elif item.body == "vdd" and "vdd" not in item.nets:
            raise LayoutError(f"{item.key}: a well on vdd with no head on vdd to tie it")
        else:
            part = resistor_part(item)
            (pmos if part.well else nmos).append(part)
    return nmos, pmos, caps


def sense_feeds(items):
    """the bias's resistors from inp and inn, which are drawn beside the pair"""
    if not items:
        return None, None
    p = [item for item in items if "inp" in item.nets]
    n = [item for item in items if "inn" in item.nets]
    if len(items) != 2 or len(p) != 1 or len(n) != 1 or p[0].kind not in ("rppd", "rsil") or "inn" in p[0].nets:
        raise LayoutError(f"{', '.join(item.key for item in items)}: beside the pair, one resistor "
                          "from each input is drawn")
    return p[0], n[0]


def channel_order(nets, caps):
    """the caps' nets in the middle, each beside its partner where it can be, the rest around them"""
    middle = []
    for item in caps:
        for net, partner in (item.nets, item.nets[::-1]):
            if net in middle:
                continue
            if partner in middle:
                middle.insert(middle.index(partner) + 1, net)
            else:
                middle.append(net)
    others = [net for net in nets if net not in middle]
    half = len(others) // 2
    return others[:half] + middle + others[half:]


# channels

def pair_of(net):
    return (net, MIRROR[net])


def tracks(entries):
    """(net or pair, width): supplies wide, the nets that carry I1, IL or I5 at rf width"""
    widths = {"vdd": WIDE, "vss": WIDE}
    widths.update({net: RF for pair in ("inp", "xp", "outp", "s5") for net in pair_of(pair)})
    return [(entry, widths.get(entry if isinstance(entry, str) or entry is None else entry[0], NARROW))
            for entry in entries]


bias_devices = [item for item in DEVICES.values() if item.block == "xbias"]
feed_p, feed_n = sense_feeds([item for item in bias_devices if {"inp", "inn"} & set(item.nets)])
bias_devices = [item for item in bias_devices if item not in (feed_p, feed_n)]
sense_net = None if feed_p is None else [net for net in feed_p.nets if net != "inp"][0]
bias_all = ["vss"]
for item in bias_devices:
    bias_all += [net for net in item.nets if net not in bias_all]
bias_channel = Channel("bias", tracks(channel_order(bias_all, [item for item in bias_devices
                                                               if item.kind == "cmim"])))
# the quiet sense track keeps the inputs' two tracks apart
pair_channel = Channel("pair", tracks([pair_of("xp"), ("inn", "inp"), sense_net, pair_of("inp"), "vbn",
                                       pair_of("gp"), "vss"]))
upper_channel = Channel("upper", tracks([pair_of("blp"), "vbp", pair_of("g5"), pair_of("s5"), pair_of("xp"),
                                         "vcas", "vdd", pair_of("outp"), "vss"]))
for channel in (bias_channel, pair_channel, upper_channel):
    channel.place(0.0)      # for the order of the tracks while the rows are filled


# rf part, mirrored about x = 0: the p side's devices on the left

xm1 = device("xpair", "xm1")
m1 = mos_part(xm1, rf=True, current=I1)
m1.mirror(device("xpair", "xm2"))
finger = xm1.size["w"] / xm1.size["ng"]
dummy = mos("pair_dummy", "nmos", finger * PAIR_DUMMY_FINGERS, xm1.size["l"], PAIR_DUMMY_FINGERS, ("vss",) * 3)
dummy.mirror()
pair_feed = resistor_part(device("xpair", "xrg1"), inner=m1.nets["g"])
pair_feed.mirror(device("xpair", "xrg2"))
outside = [pair_feed]
if feed_p is not None:
    sense = resistor_part(feed_p, inner=m1.nets["s"], rf=True)
    sense.mirror(feed_n)
    outside.append(sense)
pair = Row("up", pair_channel)
ring_edge = fill(pair, [dummy, m1, dummy], -2.5, leftwards=True, gap=0.6)
ring_left = ring_edge - 2.5
fill(pair, outside, ring_left - 2.0, leftwards=True)
mirrored(pair)

cascode = mos_part(device("xcascode", "xm3"), rf=True, current=IL)
cascode.mirror(device("xcascode", "xm4"))
load = resistor_part(device("xload", "xrl1"), rf=True, current=IL)
load.mirror(device("xload", "xrl2"))
lower = Row("up", upper_channel)
feedthrough = [(-FEEDTHROUGH, RF_PIN, -INFINITE, INFINITE), (FEEDTHROUGH, RF_PIN, -INFINITE, INFINITE)]
fill(lower, [cascode, load], -FEEDTHROUGH - 2.0, leftwards=True)
mirrored(lower)

bleeder = mos_part(device("xbleeder", "xm5"), rf=True, current=I5)
bleeder.mirror(device("xbleeder", "xm6"))
degeneration = resistor_part(device("xbleeder", "xr5"), rf=True, current=I5)
degeneration.mirror(device("xbleeder", "xr6"))
bleeder_feed = resistor_part(device("xbleeder", "xrg1"))
bleeder_feed.mirror(device("xbleeder", "xrg2"))
upper = Row("down", upper_channel)
fill(upper, [bleeder, degeneration, bleeder_feed], -FEEDTHROUGH - 2.0, lower.all_columns() + feedthrough,
     leftwards=True)
mirrored(upper)

# bias block: nmos and vss resistors face down, pmos and wells face up, one channel between
bias_nmos, bias_pmos, bias_caps = bias_parts(bias_devices)
bias_top = Row("down", bias_channel)
end = fill(bias_top, bias_nmos, 0.0)
bias_bottom = Row("up", bias_channel)
end = max(end, fill(bias_bottom, bias_pmos, 0.0, bias_top.all_columns()))
for row in (bias_top, bias_bottom):
    row.shift(-end / 2)


# bottom to top: bias block, pair in its ring, cascodes and loads, bleeders

y = 0.0
bias_bottom_edge = y + bias_bottom.height()
bias_channel.place(bias_bottom_edge + 1.0)
place_row(bias_bottom, bias_bottom_edge, bias_channel)

y = bias_channel.top + 1.0
place_row(bias_top, y, bias_channel)
left, right = span_bias = (min(bias_top.span()[0], bias_bottom.span()[0]), max(bias_top.span()[1], bias_bottom.span()[1]))
bias_tap_bottom = y + bias_top.height() + 1.0
bias_tap_top = tap_strip("ptap1", left - 3.0, right + 3.0, bias_tap_bottom, "vss", bias_channel,
                         [left - 2.0, right + 2.0])

# the pair's caps, centred on the pair channel, may hang below the ring
cross = [device("xpair", "xcc1"), device("xpair", "xcc2")]
below = max(item.size["l"] for item in cross) / 2 + 0.6 - (2 * 0.78 + 3.0 + pair.height() + 1.0 + pair_channel.height / 2)
ring_bottom = bias_tap_top + RF_CLEARANCE + max(0.0, below)
ring_right = -ring_left
y = tap_strip("ptap1", ring_left, ring_right, ring_bottom, "vss", pair_channel, []) + 1.5
pair_edge = y + pair.height()
y = pair_edge + 1.5
ring_top = tap_strip("ptap1", ring_left, ring_right, y, "vss", pair_channel, [ring_left + 0.4, ring_right - 0.4])
for x in (ring_left, ring_right - 0.78):
    pcell(top, "ptap1", {"w": "0.78u", "l": f"{snap(y - ring_bottom - 0.78)}u"}, pya.DTrans(pya.DVector(x, ring_bottom + 0.78)))
pair_channel.place(ring_top + 1.0)
place_row(pair, pair_edge, pair_channel)
crossover(pair_channel, ("inp", "inn"), ("inn", "inp"))

# cascodes and loads, their tap below them
y = pair_channel.top + 1.0
left, right = lower.span()
y = tap_strip("ptap1", left - 3.0, right + 3.0, y, "vss", upper_channel, [left - 2.0, right + 2.0]) + 1.0
lower_edge = y + lower.height()
upper_channel.place(lower_edge + 1.0)
place_row(lower, lower_edge, upper_channel)

# bleeders, each in its own well; degeneration and gate feed over the supply's well
y = upper_channel.top + 1.0
place_row(upper, y, upper_channel)
for sign in (-1, 1):
    well_over([box for part, box in upper.placed
               if part.cell in (degeneration.cell, bleeder_feed.cell) and sign * box.center().x > 0])

# xp and xn up from the pair to the cascodes and bleeders
for net, x in (("xp", -FEEDTHROUGH), ("xn", FEEDTHROUGH)):
    riser(net, x, [pair_channel, upper_channel], RF_PIN)

# caps over the channel ends
plates = []
left, right = upper.span()
for item, sign in ((device("xbleeder", "xcb1"), 1), (device("xbleeder", "xcb2"), -1)):
    x = left - 5.0 - item.size["w"] - 0.6
    plates.append(capacitor(item, upper_channel, sign * x, mirror=sign < 0))

# cross-coupling caps over the gate feeds, beside the ring
for item, sign in zip(cross, (1, -1)):
    x = ring_left - 3.0 - item.size["w"] - 0.6
    plates.append(capacitor(item, pair_channel, sign * x, mirror=sign < 0))

# the caps sit on the 5 nm grid, which may take up to half a step off the clearance
if min(box.bottom for box in plates) < bias_tap_top + RF_CLEARANCE - 0.005:
    raise LayoutError("the rf caps come within the coupling halo of the bias block")

x = span_bias[0] + 2.0
for item in bias_caps:
    plates.append(capacitor(item, bias_channel, x))
    x += item.size["w"] + 9.0

# bias nets up both sides, mirrored, outside everything
edge = max([abs(box.left) for box in plates] + [abs(box.right) for box in plates]
           + [abs(value) for row in (pair, lower, upper, bias_top, bias_bottom) for value in row.span()]) + 4.0
risers = [net for net in bias_channel.nets() if pair_channel.holds(net) or upper_channel.holds(net)]
x = edge

# the pair's nets innermost, the supply outermost
for net in sorted(risers, key=lambda net: (upper_channel.holds(net), not pair_channel.holds(net), net == "vdd")):
    channels = [channel for channel in (bias_channel, pair_channel, upper_channel) if channel.holds(net)]
    width = WIDE if net == "vdd" else PIN
    x += RISER_PITCH / 2 + width / 2
    for sign in (-1, 1):
        riser(net, sign * x, channels, width)
    x += width / 2

for item in drops:
    wire(*item)
for channel in (bias_channel, pair_channel, upper_channel):
    channel.draw()

# labels on the tracks, each half of a pair on its own half
named = set()
for channel in (upper_channel, pair_channel, bias_channel):
    for net, x1, x2, y1, y2 in sorted(channel.tracks(), key=lambda track: track[1]):
        if net in named:
            continue
        label("m4", net_label(net), x1 + 0.2, (y1 + y2) / 2)
        named.add(net)
missing = set(PORTS) - named
if missing:
    raise LayoutError(f"unlabelled ports: {sorted(missing)}")
missing = set(DEVICES) - drawn
if missing:
    raise LayoutError(f"devices of {CORE} not drawn: {sorted(missing)}")

# vias against the current they carry
least = {}
for net, via, number, current, place in vias_drawn:
    key = (net, via)
    if key not in least or (number, -current) < (least[key][0], -least[key][1]):
        least[key] = (number, current, place)
short = [f"{net} {VIA_NAMES[via]} at {place}: {number} vias for {current:.2f} mA"
         for net, via, number, current, place in vias_drawn if number * VIA_LIMIT[via] < current]
gds = os.environ.get("GDS", "build/gds/lna_core.gds")
with open(os.path.splitext(gds)[0] + "_vias.txt", "w") as summary:
    summary.write(f"{'net':6} {'layer':8} {'vias':>5} {'current_ma':>11} {'limit_ma':>9}  place\n")
    for (net, via), (number, current, place) in sorted(least.items()):
        summary.write(f"{net:6} {VIA_NAMES[via]:8} {number:5d} {current:11.3f} {number * VIA_LIMIT[via]:9.2f}  "
                      f"{place}\n")
if short:
    raise LayoutError("too few vias for the current: " + "; ".join(short))

if os.environ.get("LAYOUT_DEBUG"):
    for name, row in (("pair", pair), ("lower", lower), ("upper", upper), ("bias_top", bias_top),
                      ("bias_bottom", bias_bottom)):
        print(name, [round(value, 2) for value in row.span()], round(row.height(), 2))
    print("box", top.dbbox())

layout.write(gds)
