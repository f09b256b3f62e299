"""LEF abstract and pin access of a cell, read back from its drawn GDS."""

from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from .geometry import area, polygons_to_boxes
from .island import BACKUP
from .netlist import SUPPLIES

# Vertical Metal2 tracks of the platform (make_tracks.tcl, Metal2 x pitch and offset)
TRACK_PITCH = 420
TRACK_OFFSET = 0

SUPPLY_USE = {"power": "POWER", "ground": "GROUND"}
SIGNAL_DIRECTION = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
LEF_LAYERS = (("metal1", "Metal1"), ("via1", "Via1"), ("metal2", "Metal2"))


class LefError(Exception):
    pass


@dataclass
class Shapes:
    metal1: list = field(default_factory=list)
    via1: list = field(default_factory=list)
    metal2: list = field(default_factory=list)


@dataclass
class DrawnCell:
    """Rectangles in nm, per labelled net and for the unlabelled rest."""
    name: str
    width: int
    height: int
    nets: dict
    internal: Shapes
    labels: dict
    gate_area: dict


@dataclass(frozen=True)
class Access:
    span: int
    interval: tuple


# Reading the layout

def load_top(gds_path, name):
    path = Path(gds_path)
    if not path.is_file():
        raise LefError(f"{path}: no such GDS file")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except (OSError, ValueError) as error:
        raise LefError(f"{path}: not a readable GDS file ({error})") from error
    for cell in library.cells:
        if cell.name == name:
            return cell
    raise LefError(f"{path}: no top cell {name}")


def layer_polygons(top, rules, name):
    layer, datatype = rules.layers[name]
    return top.get_polygons(layer=layer, datatype=datatype)


def to_boxes(polygons, what):
    try:
        boxes = polygons_to_boxes(polygons)
    except ValueError as error:
        raise LefError(f"{what}: {error}") from error
    return [box for box in boxes if box[0] < box[2] and box[1] < box[3]]


def overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def holds(box, x, y):
    return box[0] <= x <= box[2] and box[1] <= y <= box[3]


def pieces(polygons, what):
    """Connected pieces of one layer, each as its rectangles."""
    if not polygons:
        return []
    merged = gdstk.boolean(polygons, [], "or", precision=1e-3)
    found = []
    for polygon in merged:
        boxes = to_boxes([polygon], what)
        if boxes:
            found.append(sorted(boxes))
    return found


class Joins:
    def __init__(self, count):
        self.parent = list(range(count))

    def find(self, item):
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a != b:
            self.parent[max(a, b)] = min(a, b)


def read_boundary(top, rules, path):
    polygons = layer_polygons(top, rules, "boundary")
    if not polygons:
        raise LefError(f"{path}: cell {top.name} has no boundary (prBoundary)")
    boxes = to_boxes(polygons, f"{top.name} boundary")
    x0, y0 = min(box[0] for box in boxes), min(box[1] for box in boxes)
    x1, y1 = max(box[2] for box in boxes), max(box[3] for box in boxes)
    if (x0, y0) != (0, 0) or y1 != rules.row_height:
        raise LefError(f"{path}: boundary of {top.name} is ({x0}, {y0})-({x1}, {y1}) nm, "
                       f"not a row from the origin {rules.row_height} nm high")
    if x1 <= 0 or x1 % rules.site_width:
        raise LefError(f"{path}: boundary of {top.name} is {x1} nm wide, not whole {rules.site_width} nm sites")
    return x1, y1


def read_labels(top, rules, cell, path):
    """{port: [(metal, x, y)]} from the labels on Metal1.text and Metal2.text."""
    labels = {}
    for metal in ("metal1", "metal2"):
        layer, texttype = rules.layers[f"{metal}_text"]
        for label in top.get_labels(layer=layer, texttype=texttype):
            x, y = (int(round(value * 1000)) for value in label.origin)
            labels.setdefault(label.text, []).append((metal, x, y))
    for name in sorted(labels):
        if name not in cell.ports:
            raise LefError(f"{path}: label {name} names no port of {cell.name}")
    for port in cell.ports:
        if port not in labels:
            raise LefError(f"{path}: port {port} of {cell.name} has no label on Metal1.text or Metal2.text")
    return labels


def read_cell(gds_path, cell, rules):
    top = load_top(gds_path, cell.name)
    width, height = read_boundary(top, rules, gds_path)
    labels = read_labels(top, rules, cell, gds_path)

    metal1 = pieces(layer_polygons(top, rules, "metal1"), f"{cell.name} Metal1")
    metal2 = pieces(layer_polygons(top, rules, "metal2"), f"{cell.name} Metal2")
    cuts = to_boxes(layer_polygons(top, rules, "via1"), f"{cell.name} Via1")

    # nodes: Metal1 pieces, then Metal2 pieces, then cuts
    joins = Joins(len(metal1) + len(metal2) + len(cuts))
    first_metal2 = len(metal1)
    first_cut = first_metal2 + len(metal2)
    for index, cut in enumerate(cuts):
        for offset, layer in ((0, metal1), (first_metal2, metal2)):
            for piece, boxes in enumerate(layer):
                if any(overlap(cut, box) for box in boxes):
                    joins.join(first_cut + index, offset + piece)

    # nets from the labels
    owner = {}
    for name in sorted(labels):
        for metal, x, y in labels[name]:
            layer, offset, shown = (metal1, 0, "Metal1") if metal == "metal1" else (metal2, first_metal2, "Metal2")
            hits = [offset + piece for piece, boxes in enumerate(layer) if any(holds(box, x, y) for box in boxes)]
            if not hits:
                raise LefError(f"{gds_path}: label {name} at ({x / 1000:g}, {y / 1000:g}) is on no {shown}")
            for piece in hits:
                root = joins.find(piece)
                other = owner.setdefault(root, name)
                if other != name:
                    raise LefError(f"{gds_path}: labels {other} and {name} are on one connected net")

    nets = {name: Shapes() for name in cell.ports}
    internal = Shapes()

    def target(node):
        name = owner.get(joins.find(node))
        return nets[name] if name else internal

    for piece, boxes in enumerate(metal1):
        target(piece).metal1.extend(boxes)
    for piece, boxes in enumerate(metal2):
        target(first_metal2 + piece).metal2.extend(boxes)
    for index, cut in enumerate(cuts):
        target(first_cut + index).via1.append(cut)
    for shapes in list(nets.values()) + [internal]:
        for boxes in (shapes.metal1, shapes.via1, shapes.metal2):
            boxes.sort()

    # gates reached through Cont, GatPoly and the unlabelled Metal1 between them
    poly = pieces(layer_polygons(top, rules, "gatpoly"), f"{cell.name} GatPoly")
    contacts = to_boxes(layer_polygons(top, rules, "cont"), f"{cell.name} Cont")
    first_poly = first_cut + len(cuts)
    first_contact = first_poly + len(poly)
    reach = Joins(first_contact + len(contacts))
    for node in range(first_poly):
        reach.join(node, joins.find(node))
    for index, contact in enumerate(contacts):
        for offset, layer in ((0, metal1), (first_poly, poly)):
            for piece, boxes in enumerate(layer):
                if any(overlap(contact, box) for box in boxes):
                    reach.join(first_contact + index, offset + piece)
    gates = gate_areas(poly, layer_polygons(top, rules, "activ"), cell.name)
    gate_area = {}
    for name in nets:
        roots = {reach.find(root) for root, owned in owner.items() if owned == name}
        gate_area[name] = sum(value for piece, value in enumerate(gates) if reach.find(first_poly + piece) in roots)

    return DrawnCell(cell.name, width, height, nets, internal, labels, gate_area)


def gate_areas(poly, activ, name):
    found = []
    for boxes in poly:
        shapes = [gdstk.rectangle((box[0] / 1000, box[1] / 1000), (box[2] / 1000, box[3] / 1000)) for box in boxes]
        gates = gdstk.boolean(shapes, activ, "and", precision=1e-3) if activ else []
        found.append(sum(area(box) for box in to_boxes(gates, f"{name} gates")))
    return found


# LEF text

def um(value):
    sign = "-" if value < 0 else ""
    whole, fraction = divmod(abs(int(value)), 1000)
    return f"{sign}{whole}" + (f".{fraction:03d}".rstrip("0") if fraction else "")


def square_um(value):
    return f"{value / 1e6:.6f}".rstrip("0").rstrip(".")


def layer_lines(shapes, indent):
    lines = []
    for attribute, layer in LEF_LAYERS:
        boxes = sorted(getattr(shapes, attribute))
        if not boxes:
            continue
        lines.append(f"{indent}LAYER {layer} ;")
        lines += [f"{indent}  RECT {' '.join(um(value) for value in box)} ;" for box in boxes]
    return lines


def pin_lines(drawn, cell, port):
    direction = cell.directions.get(port)
    shapes = drawn.nets[port]
    if not shapes.metal1:
        raise LefError(f"{cell.name}: pin {port} has no Metal1")
    lines = [f"  PIN {port}"]
    if direction in SUPPLY_USE:
        lines += ["    DIRECTION INOUT ;", f"    USE {SUPPLY_USE[direction]} ;", "    SHAPE ABUTMENT ;"]
    elif direction in SIGNAL_DIRECTION:
        lines += [f"    DIRECTION {SIGNAL_DIRECTION[direction]} ;", "    USE SIGNAL ;"]
        if drawn.gate_area.get(port):
            lines += ["    ANTENNAMODEL OXIDE1 ;",
                      f"      ANTENNAGATEAREA {square_um(drawn.gate_area[port])} LAYER Metal1 ;"]
    else:
        raise LefError(f"{cell.name}: pin {port} has direction {direction!r}")
    lines += ["    PORT"] + layer_lines(shapes, "      ") + ["    END", f"  END {port}"]
    return lines


def lef_text(drawn, cell, rules):
    if drawn.height != rules.row_height:
        raise LefError(f"{cell.name}: height {drawn.height} nm is not the row height {rules.row_height} nm")
    lines = [
        f"# {cell.name}, generated by aptflopgen from its cell description and drawn layout; do not edit",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {um(drawn.width)} BY {um(drawn.height)} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]
    for port in cell.ports:
        lines += pin_lines(drawn, cell, port)
    blockages = layer_lines(drawn.internal, "    ")
    if blockages:
        lines += ["  OBS"] + blockages + ["  END"]
    lines += [f"END {cell.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


# Intervals of grid points, as sorted disjoint closed (low, high) pairs

def snap_up(value, grid):
    return -(-value // grid) * grid


def snap_down(value, grid):
    return value // grid * grid


def closed(low, high, grid):
    low, high = snap_up(low, grid), snap_down(high, grid)
    return [(low, high)] if low <= high else []


def without(intervals, low, high, grid):
    """Intervals less the grid points strictly between low and high."""
    cut_low, cut_high = snap_up(low + 1, grid), snap_down(high - 1, grid)
    if cut_low > cut_high:
        return intervals
    kept = []
    for start, end in intervals:
        if end < cut_low or start > cut_high:
            kept.append((start, end))
            continue
        if start < cut_low:
            kept.append((start, cut_low - grid))
        if end > cut_high:
            kept.append((cut_high + grid, end))
    return kept


def meet(first, second):
    found = []
    for a_low, a_high in first:
        for b_low, b_high in second:
            low, high = max(a_low, b_low), min(a_high, b_high)
            if low <= high:
                found.append((low, high))
    return sorted(found)


def join(intervals, grid):
    """Union, with runs that meet at neighbouring grid points made one."""
    merged = []
    for low, high in sorted(intervals):
        if merged and low <= merged[-1][1] + grid:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return merged


def longest_run(intervals, grid):
    """The widest contiguous run, the leftmost of equals, or None."""
    best = None
    for low, high in join(intervals, grid):
        if best is None or high - low > best[1] - best[0]:
            best = (low, high)
    return best


# Pin access

def covered_columns(boxes, y, half):
    """x runs where the pin's Metal1 covers y - half to y + half without a gap."""
    near = [box for box in boxes if box[1] <= y + half and box[3] >= y - half]
    edges = sorted({value for box in near for value in (box[0], box[2])})
    runs = []
    for left, right in zip(edges, edges[1:]):
        spans = sorted((box[1], box[3]) for box in near if box[0] <= left and box[2] >= right)
        reach = y - half
        for low, high in spans:
            if low > reach:
                break
            reach = max(reach, high)
        if reach < y + half:
            continue
        if runs and runs[-1][1] == left:
            runs[-1] = (runs[-1][0], right)
        else:
            runs.append((left, right))
    return runs


# Corners count square, as in the router's planes, so a landing diagonal to
# another shape is refused a little earlier than a Euclidean DRC would.
def free_at(base, blocks, y, grid):
    """Base less every keepout (pad centres strictly inside break a space) open at row y."""
    for x0, y0, x1, y1 in blocks:
        if y0 < y < y1:
            base = without(base, x0, x1, grid)
    return base


def landing_rows(drawn, port, rules):
    """Rows where some rule lets go, each with its legal landing x and its free Metal2 slide."""
    grid = rules.grid
    own = drawn.nets[port]
    half_cut = rules.via1_size // 2
    if not own.metal1:
        raise LefError(f"{drawn.name}: pin {port} has no Metal1")
    sizes = (rules.via1_size, rules.via1_m1_long, rules.via1_m1_short, rules.via1_m2_long, rules.via1_m2_short)
    if any(size % (2 * grid) for size in sizes):
        raise LefError(f"Via1 cut and pad sizes {sizes} nm do not centre on the {grid} nm grid")
    if drawn.width <= 0:
        raise LefError(f"{drawn.name}: no width for the Metal2 slide of pin {port}")

    # other nets' shapes, with the Metal1 space each one asks for
    other_metal1, other_metal2, other_cuts = [], [], []
    for name, shapes in list(drawn.nets.items()) + [("", drawn.internal)]:
        if name == port:
            continue
        for box in shapes.metal1:
            wide = name in SUPPLIES and min(box[2] - box[0], box[3] - box[1]) > rules.m1_wide_width
            other_metal1.append((box, rules.m1_space_wide if wide else rules.m1_space))
        other_metal2 += [(box, rules.m2_space) for box in shapes.metal2]
        other_cuts += [(box, rules.via1_space) for box in shapes.via1]

    left = min(box[0] for box in own.metal1)
    right = max(box[2] for box in own.metal1)

    def keepouts(entries, half_width, half_height, near=True):
        blocks = [(box[0] - space - half_width, box[1] - space - half_height,
                   box[2] + space + half_width, box[3] + space + half_height) for box, space in entries]
        return [block for block in blocks if not near or block[2] > left and block[0] < right]

    # both orientations of each pad
    metal1_pads = []
    for half_width, half_height in ((rules.via1_m1_long // 2, rules.via1_m1_short // 2),
                                    (rules.via1_m1_short // 2, rules.via1_m1_long // 2)):
        inside = closed(rules.margin_metal1 + half_width, drawn.width - rules.margin_metal1 - half_width, grid)
        metal1_pads.append((keepouts(other_metal1, half_width, half_height), inside))
    metal2_pads = [keepouts(other_metal2, rules.via1_m2_long // 2, rules.via1_m2_short // 2),
                   keepouts(other_metal2, rules.via1_m2_short // 2, rules.via1_m2_long // 2)]
    cut_blocks = keepouts(other_cuts, half_cut, half_cut)

    # slide of the vertical Metal2 pad across the whole cell
    slide_blocks = keepouts(other_metal2, rules.via1_m2_short // 2, rules.via1_m2_long // 2, near=False)
    cell_span = closed(0, drawn.width, grid)

    # Only rows where some rule lets go are tried, because between two of them
    # rules can only set in and both the legal set and the slide shrink.
    edges = {box[side] + sign * half_cut for box in own.metal1 for side in (1, 3) for sign in (-1, 1)}
    for blocks in [pad[0] for pad in metal1_pads] + metal2_pads + [cut_blocks, slide_blocks]:
        edges.update(value for block in blocks for value in (block[1], block[3]))
    low = min(box[1] for box in own.metal1) + half_cut
    high = max(box[3] for box in own.metal1) - half_cut
    rows = {snap_up(edge, grid) for edge in edges}

    found = []
    for y in sorted(row for row in rows if low <= row <= high):
        base = []
        for start, end in covered_columns(own.metal1, y, half_cut):
            base += closed(start + half_cut, end - half_cut, grid)
        base = free_at(base, cut_blocks, y, grid)
        if not base:
            continue
        metal1_free = []
        for blocks, inside in metal1_pads:
            metal1_free += free_at(meet(base, inside), blocks, y, grid)
        metal2_free = []
        for blocks in metal2_pads:
            metal2_free += free_at(base, blocks, y, grid)
        legal = meet(join(metal1_free, grid), join(metal2_free, grid))
        if legal:
            found.append((y, join(legal, grid), free_at(cell_span, slide_blocks, y, grid)))
    return found


def landing_columns(drawn, port, rules):
    """Every grid x with a legal Via1 landing on the pin at some y."""
    return join([run for _, legal, _ in landing_rows(drawn, port, rules) for run in legal], rules.grid)


def pin_access(drawn, port, rules):
    best = None
    for _, legal, slide in landing_rows(drawn, port, rules):
        reached = [run for run in slide if meet([run], legal)]
        run = longest_run(reached, rules.grid)
        if run and (best is None or run[1] - run[0] > best[1] - best[0]):
            best = run
    if best is None:
        return Access(0, None)
    return Access(best[1] - best[0], best)


def signal_ports(cell):
    return [port for port in cell.ports if cell.directions.get(port) not in SUPPLY_USE]


def access(drawn, cell, rules):
    found = {port: pin_access(drawn, port, rules) for port in signal_ports(cell)}
    short = [port for port, result in found.items() if result.span < TRACK_PITCH]
    if short:
        detail = ", ".join(f"{port} {found[port].span} nm" for port in short)
        raise LefError(f"{cell.name}: Via1 access span under the {TRACK_PITCH} nm Metal2 pitch on {detail}")
    return found


# Metal2 use

def clear_tracks(drawn, rules):
    if drawn.width <= 0:
        raise LefError(f"{drawn.name}: no width to place tracks in")
    reach = rules.m2_width // 2 + rules.m2_space
    boxes = [box for shapes in list(drawn.nets.values()) + [drawn.internal] for box in shapes.metal2]
    tracks = range(TRACK_OFFSET, drawn.width, TRACK_PITCH)
    clear = sum(1 for x in tracks if all(max(box[0] - x, x - box[2]) >= reach for box in boxes))
    return clear, len(tracks)


def band_intrusions(drawn, rules):
    """(net, box) of each Metal2 rectangle other than the VDDR strip's net that reaches into the band
    along the VSS edge, where a retention cell stacked across the rail lays its strip."""
    found = []
    for name, shapes in sorted(drawn.nets.items()) + [("internal", drawn.internal)]:
        if name == BACKUP:
            continue
        found += [(name, box) for box in shapes.metal2 if box[1] < rules.metal2_band]
    return found


def metal2_split(drawn):
    horizontal = vertical = 0
    for shapes in list(drawn.nets.values()) + [drawn.internal]:
        for box in shapes.metal2:
            if box[3] - box[1] > box[2] - box[0]:
                vertical += area(box)
            else:
                horizontal += area(box)
    return horizontal, vertical
