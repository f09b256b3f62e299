"""Small drawn cells for the LEF and pin access tests, written as GDS on request."""

import datetime

import gdstk

from aptflopgen.geometry import merge_boxes, to_polygon
from aptflopgen.netlist import Cell, nmos, pmos

WIDTH = 2880
HEIGHT = 3780
RAILS = {"VDD": (0, 3560, WIDTH, 4000), "VSS": (0, -220, WIDTH, 220)}


def centre(box):
    return ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)


def buffer_cell(name, inputs, outputs=()):
    """A description whose ports are the given pins and the rails."""
    devices = []
    columns = []
    for index, port in enumerate(inputs):
        drain = outputs[index] if index < len(outputs) else f"x{index}"
        devices += [pmos(f"P{index}", drain, port, "VDD", 420), nmos(f"N{index}", drain, port, "VSS", 420)]
        columns.append((f"P{index}", f"N{index}"))
    directions = {port: "input" for port in inputs}
    directions.update({port: "output" for port in outputs})
    directions.update(VDD="power", VSS="ground")
    return Cell(name, list(inputs) + list(outputs) + ["VDD", "VSS"], directions, devices, columns)


def write_cell(path, rules, name, metal1, via1=(), metal2=(), labels=None, other=None, width=WIDTH,
               boundary=True):
    """metal1 and metal2 map a net (None when unlabelled) to its rectangles in nm."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(name)

    def put(layer, polygons):
        number, datatype = rules.layers[layer]
        for polygon in polygons:
            polygon.layer, polygon.datatype = number, datatype
            top.add(polygon)

    for layer, nets in (("metal1", metal1), ("metal2", metal2 or {})):
        for net, boxes in nets.items():
            put(layer, merge_boxes(boxes))
            if layer == "metal1" and net:
                put("metal1_pin", merge_boxes(boxes))
    put("via1", [to_polygon(box, 0, 0) for box in via1])
    for layer, boxes in (other or {}).items():
        put(layer, merge_boxes(boxes))
    if boundary:
        put("boundary", [to_polygon((0, 0, width, HEIGHT), 0, 0)])
    number, texttype = rules.layers["metal1_text"]
    for port, (x, y) in (labels or {}).items():
        top.add(gdstk.Label(port, (x / 1000, y / 1000), layer=number, texttype=texttype))
    library.write_gds(str(path), timestamp=datetime.datetime(2000, 1, 1))
    return path


def rail_labels():
    return {net: centre(box) for net, box in RAILS.items()}


# A with Metal1 alone, Z with its own Via1 and Metal2, an unlabelled net on Metal2
DEMO_A = (240, 800, 1300, 1300)
DEMO_Z = (1900, 800, 2160, 3000)
DEMO_Z_CUT = (1935, 2505, 2125, 2695)
DEMO_Z_METAL2 = (1900, 2455, 2600, 2745)
DEMO_VDD_STUB = (300, 2800, 560, 3560)
DEMO_INNER = (1400, 1600, 1700, 2000)
DEMO_INNER_CUT = (1455, 1705, 1645, 1895)
DEMO_INNER_METAL2 = (1400, 1650, 1700, 1950)

# gate of A, 130 nm by 500 nm over Activ, reached through one contact
DEMO_POLY = [(950, 930, 1180, 1170), (1000, 500, 1130, 3000)]
DEMO_CONT = (985, 970, 1145, 1130)
DEMO_ACTIV = (700, 2000, 1500, 2500)


def demo(path, rules, **changes):
    cell = buffer_cell("apt_lef_demo", ["A"], ["Z"])
    labels = rail_labels()
    labels.update(A=(400, 1000), Z=(2030, 1500))
    labels.update(changes.pop("labels", {}))
    write_cell(path, rules, cell.name,
               metal1={"VDD": [RAILS["VDD"], DEMO_VDD_STUB], "VSS": [RAILS["VSS"]], "A": [DEMO_A],
                       "Z": [DEMO_Z], None: [DEMO_INNER]},
               via1=[DEMO_Z_CUT, DEMO_INNER_CUT],
               metal2={"Z": [DEMO_Z_METAL2], None: [DEMO_INNER_METAL2]},
               labels=labels,
               other={"gatpoly": DEMO_POLY, "cont": [DEMO_CONT], "activ": [DEMO_ACTIV]},
               **changes)
    return cell


def bar(path, rules, boxes, metal2=(), extra_metal1=(), inner=()):
    """Pin B on the given Metal1 rectangles, labelled on the first."""
    cell = buffer_cell("apt_lef_bar", ["B"])
    labels = rail_labels()
    labels["B"] = centre(boxes[0])
    metal1 = {"VDD": [RAILS["VDD"]], "VSS": [RAILS["VSS"]] + list(extra_metal1), "B": list(boxes)}
    if inner:
        metal1[None] = list(inner)
    write_cell(path, rules, cell.name, metal1=metal1, metal2={None: list(metal2)} if metal2 else None,
               labels=labels)
    return cell


def landing_pin(x, y=1890):
    """A router pin, a 160 nm Metal1 wire under a 210 nm by 290 nm Via1 landing pad centred on (x, y)."""
    return [(x - 105, y - 145, x + 105, y + 145), (x - 80, 800, x + 80, y - 145)]


def fence(left, right):
    """Vertical Metal2 of another net ending at left and starting at right."""
    return [(left - 200, 400, left, 3400), (right, 400, right + 200, 3400)]


def crossed(path, rules):
    """Pin C carries its own Metal2 right over pin B."""
    cell = buffer_cell("apt_lef_crossed", ["B", "C"])
    pin_b = (1000, 1700, 2000, 2000)
    pin_c = (240, 600, 500, 3000)
    labels = rail_labels()
    labels.update(B=centre(pin_b), C=centre(pin_c))
    write_cell(path, rules, cell.name,
               metal1={"VDD": [RAILS["VDD"]], "VSS": [RAILS["VSS"]], "B": [pin_b], "C": [pin_c]},
               via1=[(275, 1755, 465, 1945)],
               metal2={"C": [(240, 1705, 2600, 1995)]},
               labels=labels)
    return cell
