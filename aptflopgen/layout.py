"""A cell's layout: rails, taps, wells, implants, devices, routes, pins, labels and boundary."""

import datetime
import time
from collections import defaultdict
from dataclasses import dataclass, field

import gdstk

from . import devices as primitives, island
from .devices import ACTIV_OWNER, Feature, contact_features, metal_checks, poly_contact_features, wire_feature
from .geometry import close_gaps, merge_boxes, polygons_to_boxes, rect, to_polygon
from .netlist import SUPPLIES, DescriptionError
from .place import PlaceError, place
from .route import Candidate, Grid, RouteError, Router, SELF, Terminal, can_stand_together

POLY_GROUP = 10_000
STRIP_GROUP = -7
FIXED_TIME = datetime.datetime(2000, 1, 1)
OFFSET_PAD_COST = 300
PAD_ROUNDS = 1
ROUTING_ROUNDS = 480


@dataclass
class GateObject:
    group: int
    net: str
    slot: int
    length: int
    line: tuple          # (bottom, top) of the drawn gate line
    kind: str            # "full", "pmos" or "nmos"


@dataclass
class CellLayout:
    cell: object
    width: int
    shapes: dict = field(default_factory=lambda: defaultdict(list))    # layer -> gdstk polygons
    metal: dict = field(default_factory=dict)    # (layer, net) -> rectangles
    labels: dict = field(default_factory=dict)   # port -> (x, y)
    report: dict = field(default_factory=dict)


class Frame:
    """Slot and track coordinates of one cell."""

    def __init__(self, rules, slots):
        self.rules = rules
        self.pitch = rules.column_pitch
        self.origin = max(rules.margin_activ + rules.diffusion_end,
                          rules.psd_enclose_pactiv - rules.psd_overhang_side + rules.diffusion_end,
                          rules.margin_metal1 + rules.m1_width // 2,
                          rules.margin_cont + rules.cont_size // 2)
        last = self.origin + (slots - 1) * self.pitch
        needed = last + max(rules.margin_activ + rules.diffusion_end, rules.margin_metal1 + rules.m1_width // 2)
        self.width = -(-needed // rules.site_width) * rules.site_width
        self.columns = []
        column = 0
        while self.origin + column * self.pitch + rules.m1_width // 2 + rules.margin_metal1 <= self.width:
            self.columns.append(self.origin + column * self.pitch)
            column += 1
        height = rules.row_height
        first = rules.nmos_bottom + rules.diffusion_end
        low = rules.rail_top + rules.m1_space_wide + rules.m1_width // 2
        high = height + rules.rail_bottom - rules.m1_space_wide - rules.m1_width // 2
        start = first - ((first - low) // rules.track_pitch) * rules.track_pitch
        self.rows = list(range(start, high + 1, rules.track_pitch))

    def x(self, slot):
        return self.origin + slot * self.pitch


def device_bottom(rules, device):
    return rules.nmos_bottom if device.kind == "nmos" else rules.pmos_top - device.width


def device_top(rules, device):
    return rules.nmos_bottom + device.width if device.kind == "nmos" else rules.pmos_top


def check_sizes(rules, cell):
    """Device sizes that the row can draw, checked before placing."""
    for device in cell.devices:
        limit = rules.nmos_width_limit if device.kind == "nmos" else rules.pmos_width_limit
        if device.width > limit:
            article = "an" if device.kind == "nmos" else "a"
            raise DescriptionError(f"{device.name} is {device.width} nm wide, over the {limit} nm "
                                   f"that the row leaves {article} {device.kind.upper()}")
        if device.width < rules.activ_width:
            raise DescriptionError(f"{device.name} is {device.width} nm wide, under Act.a ({rules.activ_width} nm)")
        if device.length < rules.gate_length:
            raise DescriptionError(f"{device.name} is {device.length} nm long, under Gat.a ({rules.gate_length} nm)")


def gate_objects(rules, placement):
    objects = []
    endcap = rules.poly_endcap
    for slot in sorted(set(placement.upper) | set(placement.lower)):
        upper = placement.upper.get(slot)
        lower = placement.lower.get(slot)
        if upper and lower and upper.device.gate == lower.device.gate:
            if upper.device.length != lower.device.length:
                raise RouteError(upper.device.gate, f"gates of unequal length share slot {slot}")
            objects.append(GateObject(POLY_GROUP + len(objects), upper.device.gate, slot, upper.device.length,
                                      (rules.nmos_bottom - endcap, rules.pmos_top + endcap), "full"))
            continue
        if lower:
            top = device_top(rules, lower.device) + endcap
            objects.append(GateObject(POLY_GROUP + len(objects), lower.device.gate, slot, lower.device.length,
                                      (rules.nmos_bottom - endcap, top), "nmos"))
        if upper:
            bottom = device_bottom(rules, upper.device) - endcap
            objects.append(GateObject(POLY_GROUP + len(objects), upper.device.gate, slot, upper.device.length,
                                      (bottom, rules.pmos_top + endcap), "pmos"))
        if upper and lower:
            gap = objects[-1].line[0] - objects[-2].line[1]
            if gap < rules.poly_space:
                raise RouteError(upper.device.gate, f"split gate at slot {slot} leaves {gap} nm between its halves")
    return objects


def line_box(gate, frame):
    half = gate.length // 2
    x = frame.x(gate.slot)
    return rect(x - half, gate.line[0], x + half, gate.line[1])


def diffusion_pieces(placement, kind):
    """Slots of one row that form one contacted piece of diffusion, with its net."""
    row = placement.row(kind)
    slots = sorted({slot + side for slot in row for side in (-1, 1)})
    pieces = []
    for slot in slots:
        net = placement.diffusion_net(kind, slot)
        joined = (pieces and pieces[-1][0] == net and pieces[-1][1][-1] == slot - 2
                  and (slot - 1) not in row and (slot - 3) in row and (slot + 1) in row)
        if joined:
            pieces[-1][1].append(slot)
        else:
            pieces.append((net, [slot]))
    return pieces


def build(cell, rules, pad_rounds=PAD_ROUNDS, rounds=ROUTING_ROUNDS, seed=None, progress=None):
    started = time.process_time()
    seed = cell.route_seed if seed is None else seed
    check_sizes(rules, cell)
    placement = place(cell)
    frame = Frame(rules, placement.slots)
    width = frame.width
    height = rules.row_height

    # diffusion
    activ = {}
    for kind, row in (("pmos", placement.upper), ("nmos", placement.lower)):
        boxes = primitives.diffusion_boxes(
            rules, row, frame.x, lambda device: device_bottom(rules, device), lambda device: device_top(rules, device))
        boxes += primitives.joined_gaps(
            rules, row, frame.x, lambda device: device_bottom(rules, device), lambda device: device_top(rules, device),
            None)
        activ[kind] = boxes

    gates = gate_objects(rules, placement)

    # router and its fixed shapes
    grid = Grid(frame.columns, [0] + frame.rows + [height], {0: "VSS", len(frame.rows) + 1: "VDD"})
    nets = sorted(cell.nets() | set(cell.ports))
    pins = [port for port in cell.ports if port not in SUPPLIES]
    taps = primitives.tap_shapes(rules, width)
    rails = primitives.rail_boxes(rules, width)
    router = Router(rules, grid, nets, {}, width, pins)
    router.progress = progress
    for boxes in activ.values():
        for box in boxes:
            router.add_fixed("activ", box, ACTIV_OWNER)
    for box in taps["activ"]:
        router.add_fixed("activ", box, ACTIV_OWNER)
    for index, box in enumerate(taps["cont"]):
        router.add_fixed("cont", box, 500_000 + index)
    for gate in gates:
        router.add_fixed("poly", line_box(gate, frame), gate.group)
    for net, box in rails.items():
        router.add_rail(net, box)
    # Every cell keeps its other Metal2 Mn.b from the VDDR strip that a retention cell stacked
    # across the VSS rail lays on this edge (design review row 26)
    router.add_fixed("m2", island.strip(rules, width), STRIP_GROUP)

    terminals = make_terminals(cell, rules, frame, placement, activ, gates, router)
    check_split_gates(terminals)
    router.terminals = terminals
    order = [net for net in SUPPLIES if net in terminals]
    order += sorted((net for net in terminals if net not in SUPPLIES),
                    key=lambda net: (-len(terminals[net]), net))
    router.run(order, pad_rounds, rounds, seed)

    add_contacts(router, rules, frame)
    fill_area(router, rules)

    layout = CellLayout(cell, width)
    draw(layout, rules, frame, router, activ, gates, taps, rails, placement)
    statistics = router.statistics
    layout.report = {
        "sites": width // rules.site_width,
        "route_seed": seed,
        "width_um": width / 1000,
        "area_um2": width * height / 1e6,
        "breaks": placement.breaks,
        "pad_rounds": statistics.pad_rounds,
        "routing_rounds": statistics.routing_rounds,
        "searches": statistics.searches,
        "route_cpu_s": round(time.process_time() - started, 1),
        "landings_um": {pin: (x / 1000, y / 1000) for pin, (x, y) in sorted(router.landings.items())},
    }
    return layout


def check_split_gates(terminals):
    """Each split gate slot needs one pair of pads that can stand together."""
    by_slot = defaultdict(list)
    for net, items in terminals.items():
        for terminal in items:
            if terminal.slot is not None:
                by_slot[terminal.slot].append(terminal)
    for slot, pair in sorted(by_slot.items()):
        if len(pair) != 2:
            continue
        if not any(can_stand_together(first, second)
                   for first in pair[0].candidates for second in pair[1].candidates):
            nets = " and ".join(sorted(terminal.net for terminal in pair))
            raise PlaceError(f"split gate at slot {slot} ({nets}) has no legal pad pair")


def make_terminals(cell, rules, frame, placement, activ, gates, router):
    found = defaultdict(list)

    # diffusion pieces
    for kind in ("pmos", "nmos"):
        for net, slots in diffusion_pieces(placement, kind):
            if net is None:
                continue
            candidates = []
            for slot in slots:
                x = frame.x(slot)
                column = slot
                for row, y in enumerate(frame.rows, start=1):
                    if not primitives.contact_in_diffusion(rules, x, y, activ[kind]):
                        continue
                    features = contact_features(rules, x, y, router.net_id[net], 0)
                    if router.blocked(features, router.net_id[net]) & {primitives.STATIC}:
                        continue
                    candidates.append(Candidate(("m1", column, row), features))
            if not candidates:
                raise RouteError(net, f"diffusion at slots {slots} has no contact row")
            found[net].append(Terminal(net, f"{kind} diffusion at {slots}", candidates))

    # gates
    for gate in gates:
        gate_x = frame.x(gate.slot)
        candidates = []
        for offset in (0, -1, 1):
            column = gate.slot + offset
            if not 0 <= column < len(frame.columns):
                continue
            x = frame.x(column)
            for row, y in enumerate(frame.rows, start=1):
                features = poly_contact_features(rules, gate_x, gate.length, gate.line, x, y,
                                                 router.net_id[gate.net], gate.group, 0)
                if router.blocked(features, router.net_id[gate.net]) & {primitives.STATIC, SELF}:
                    continue
                cost = OFFSET_PAD_COST if offset else 0
                candidates.append(Candidate(("m1", column, row), features, cost))
        if not candidates:
            raise RouteError(gate.net, f"gate at slot {gate.slot} has no room for a contact")
        split = gate.slot if gate.kind != "full" else None
        found[gate.net].append(Terminal(gate.net, f"gate at slot {gate.slot}", candidates, split))

    # only nets that leave their diffusion need routing
    terminals = {}
    for net, items in found.items():
        if len(items) > 1 or net in cell.ports:
            terminals[net] = items
    return terminals


def add_contacts(router, rules, frame):
    """More contacts up and down each contacted diffusion column, while they fit."""
    for (net, index), candidate in sorted(router.chosen.items(), key=lambda item: item[0]):
        terminal = router.terminals[net][index]
        if "diffusion" not in terminal.name:
            continue
        net_id = router.net_id[net]
        _, column, row = candidate.node
        by_row = {other.node[2]: other for other in terminal.candidates if other.node[1] == column}
        for direction in (1, -1):
            current = row
            while True:
                step = current + 2 * direction
                if step not in by_row:
                    break
                x = frame.columns[column]
                y0, y1 = router.grid.ys[current], router.grid.ys[step]
                features = by_row[step].features + [wire_feature(rules, "m1", x, y0, x, y1, net_id)]
                if router.blocked(features, net_id):
                    break
                router.commit(net, features)
                current = step


def fill_area(router, rules):
    """Grow Metal1 and Metal2 pieces under the least area along free tracks."""
    for layer, least in (("m1", rules.m1_area), ("m2", rules.m2_area)):
        for net in router.net_names:
            net_id = router.net_id[net]
            for _ in range(6):
                boxes = router.boxes(layer, net_id)
                if layer == "m1" and net in SUPPLIES:
                    break
                small = [polygon for polygon in merge_boxes(boxes) if polygon.area() * 1e6 < least]
                if not small:
                    break
                for polygon in small:
                    if not grow_piece(router, rules, layer, net, polygon, least):
                        (x0, y0), _ = polygon.bounding_box()
                        raise RouteError(net, f"a {layer} piece at ({x0:.3f}, {y0:.3f}) is under the least "
                                              "area and cannot grow")
            else:
                raise RouteError(net, f"{layer} pieces still under the least area after six growth steps")


def grow_piece(router, rules, layer, net, polygon, least):
    """First stretch the piece's box just enough on one side, then try a track step."""
    net_id = router.net_id[net]
    (x0, y0), (x1, y1) = polygon.bounding_box()
    box = rect(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))
    short = least - round(polygon.area() * 1e6)
    checks = metal_checks(rules, layer)
    for side in range(4):
        length = box[3] - box[1] if side < 2 else box[2] - box[0]
        step = rules.snap_up(-(-short // length))
        grown = [(box[0] - step, box[1], box[0], box[3]), (box[2], box[1], box[2] + step, box[3]),
                 (box[0], box[1] - step, box[2], box[1]), (box[0], box[3], box[2], box[3] + step)][side]
        feature = Feature(layer, grown, net_id, checks)
        if not router.blocked([feature], net_id) - {SELF}:
            router.commit(net, [feature])
            return True
    grid = router.grid
    nodes = [(column, row) for column, x in enumerate(grid.xs) for row, y in enumerate(grid.ys)
             if box[0] <= x <= box[2] and box[1] <= y <= box[3] and row not in grid.rails]
    for column, row in nodes:
        for step_column, step_row in ((0, 1), (0, -1), (1, 0), (-1, 0)):
            other_column, other_row = column + step_column, row + step_row
            if not (0 <= other_column < len(grid.xs) and 0 <= other_row < len(grid.ys)):
                continue
            if other_row in grid.rails:
                continue
            feature = wire_feature(rules, layer, grid.xs[column], grid.ys[row],
                                   grid.xs[other_column], grid.ys[other_row], net_id)
            if router.blocked([feature], net_id):
                continue
            router.commit(net, [feature])
            return True
    return False


def poly_shapes(router):
    """Each gate's line with its pads, notches under Gat.b filled."""
    groups = defaultdict(list)
    for box, group, _ in router.planes["poly"].entries() + router.wires["poly"].entries():
        groups[group].append(box)
    polygons = []
    for group in sorted(groups):
        polygons += close_gaps(groups[group], router.rules.poly_space)
    return merge_boxes(polygons_to_boxes(polygons))


def draw(layout, rules, frame, router, activ, gates, taps, rails, placement):
    shapes = layout.shapes
    layers = rules.layers
    width = layout.width
    height = rules.row_height

    def put(name, polygons):
        layer, datatype = layers[name]
        for polygon in polygons:
            polygon.layer, polygon.datatype = layer, datatype
            shapes[name].append(polygon)

    put("activ", merge_boxes(activ["pmos"] + activ["nmos"] + taps["activ"]))

    put("gatpoly", poly_shapes(router))

    cuts = list(taps["cont"]) + [box for box, _, _ in router.entries("cont")]
    put("cont", [to_polygon(box, 0, 0) for box in cuts])
    put("via1", [to_polygon(box, 0, 0) for box, _, _ in router.entries("via1")])

    wells = primitives.well_shapes(rules, width)
    put("nwell", [to_polygon(box, 0, 0) for box in wells["nwell"]])
    put("psd", merge_boxes(wells["psd"] + taps["psd"]))

    for plane, layer, space in (("m1", "metal1", rules.m1_space), ("m2", "metal2", rules.m2_space)):
        for net in router.net_names:
            net_id = router.net_id[net]
            boxes = router.boxes(plane, net_id)
            if plane == "m1" and net in rails:
                boxes.append(rails[net])
            if not boxes:
                continue
            polygons = close_gaps(boxes, space)
            filled = polygons_to_boxes(polygons)
            for box in filled:
                feature = Feature(plane, box, net_id, metal_checks(rules, plane))
                if router.blocked([feature], net_id) - {SELF}:
                    raise RouteError(net, f"closing a gap on {layer} comes too near another net at {box}")
            layout.metal[(layer, net)] = filled
            put(layer, polygons)

    put("boundary", [to_polygon(rect(0, 0, width, height), 0, 0)])

    # labels and pin shapes
    for port in layout.cell.ports:
        if port in rails:
            box = rails[port]
            layout.labels[port] = ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
            put("metal1_pin", [to_polygon(box, 0, 0)])
            continue
        if port not in router.landings:
            raise RouteError(port, "port has no Via1 landing")
        layout.labels[port] = router.landings[port]
        put("metal1_pin", [to_polygon(box, 0, 0) for box in layout.metal[("metal1", port)]])


def write_gds(layout, rules, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(layout.cell.name)
    for name, polygons in layout.shapes.items():
        for polygon in polygons:
            top.add(polygon)
    layer, texttype = rules.layers["metal1_text"]
    for port, (x, y) in layout.labels.items():
        top.add(gdstk.Label(port, (x / 1000, y / 1000), layer=layer, texttype=texttype))
    library.write_gds(str(path), timestamp=FIXED_TIME)
