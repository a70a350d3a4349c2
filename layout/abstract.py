import os

import pya

source = os.environ.get("GDS", "build/gds/lna_core.gds")
target = os.environ.get("LEF", "build/lef/lna_core.lef")
schematic = os.environ.get("SPICE", "circuits/lna_core.spice")
cell_name = "lna_core"

# port: direction, use
PORTS = {
    "inp": ("INPUT", "SIGNAL"),
    "inn": ("INPUT", "SIGNAL"),
    "outp": ("OUTPUT", "SIGNAL"),
    "outn": ("OUTPUT", "SIGNAL"),
    "blp": ("INPUT", "SIGNAL"),
    "bln": ("INPUT", "SIGNAL"),
    "iref": ("INPUT", "SIGNAL"),
    "en": ("INPUT", "SIGNAL"),
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
}

# lef name: drawing, text
METALS = {
    "Metal1": ((8, 0), (8, 25)),
    "Metal2": ((10, 0), (10, 25)),
    "Metal3": ((30, 0), (30, 25)),
    "Metal4": ((50, 0), (50, 25)),
    "Metal5": ((67, 0), (67, 25)),
    "TopMetal1": ((126, 0), (126, 25)),
    "TopMetal2": ((134, 0), (134, 25)),
}


class AbstractError(Exception):
    """a layout whose ports cannot be written as pins"""


def subckt_ports(path, name):
    with open(path) as deck:
        for line in deck:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
                return words[2:]
    raise AbstractError(f"{path}: no .subckt {name}")


def um(value):
    return f"{value * layout.dbu:.3f}"


def rects(region):
    """the region as rectangles (the layout is manhattan)"""
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region(pya.Polygon.TD_htrapezoids).each():
        if not polygon.is_box():
            raise AbstractError(f"a shape that is no rectangle: {polygon}")
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


def write_rects(lines, region, indent):
    for box in rects(region):
        lines.append(f"{indent}RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;")


layout = pya.Layout()
layout.read(source)
top = layout.cell(cell_name)
if top is None:
    raise AbstractError(f"{source}: no cell {cell_name}")

ports = subckt_ports(schematic, cell_name)
if set(ports) != set(PORTS):
    raise AbstractError(f"ports of {schematic} differ from the direction table: {sorted(set(ports) ^ set(PORTS))}")

metal = {}
for name, (drawing, _) in METALS.items():
    index = layout.find_layer(*drawing)
    if index is not None:
        region = pya.Region(top.begin_shapes_rec(index)).merged()
        if not region.is_empty():
            metal[name] = region

# pins: the merged metal under each port's label
pins = {}
for name, (_, text) in METALS.items():
    index = layout.find_layer(*text)
    if index is None:
        continue
    shapes = top.shapes(index)
    for shape in shapes.each():
        if not shape.is_text() or shape.text_string not in PORTS:
            continue
        port = shape.text_string
        if port in pins:
            raise AbstractError(f"{port}: labelled more than once")
        point = shape.text_pos
        under = pya.Region([polygon for polygon in metal.get(name, pya.Region()).each() if polygon.inside(point)])
        if under.is_empty():
            raise AbstractError(f"{port}: label on {name} at {point} lies on no metal")
        pins[port] = (name, under)

missing = [port for port in ports if port not in pins]
if missing:
    raise AbstractError(f"ports with no label in the top cell: {missing}")

# a pin under the label of another net would be a short
for port, (name, region) in pins.items():
    index = layout.find_layer(*METALS[name][1])
    for shape in top.shapes(index).each():
        if shape.is_text() and shape.text_string != port and any(polygon.inside(shape.text_pos) for polygon in region.each()):
            raise AbstractError(f"{port} and {shape.text_string} are labelled on the same metal")

box = top.bbox()
lines = [
    "VERSION 5.8 ;",
    'BUSBITCHARS "[]" ;',
    'DIVIDERCHAR "/" ;',
    "",
    f"MACRO {cell_name}",
    "  CLASS BLOCK ;",
    f"  FOREIGN {cell_name} ;",
    f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;",
    f"  SIZE {um(box.width())} BY {um(box.height())} ;",
    "  SYMMETRY X Y ;",
]

for port in ports:
    direction, use = PORTS[port]
    name, region = pins[port]
    lines += [
        f"  PIN {port}",
        f"    DIRECTION {direction} ;",
        f"    USE {use} ;",
        "    PORT",
        f"      LAYER {name} ;",
    ]
    write_rects(lines, region, "        ")
    lines += ["    END", f"  END {port}"]

lines.append("  OBS")
for name, region in metal.items():
    rest = region.dup()
    for pin_name, pin_region in pins.values():
        if pin_name == name:
            rest -= pin_region
    if rest.is_empty():
        continue
    lines.append(f"    LAYER {name} ;")
    write_rects(lines, rest, "      ")
lines += ["  END", f"END {cell_name}", "", "END LIBRARY", ""]

os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
with open(target, "w") as lef:
    lef.write("\n".join(lines))
