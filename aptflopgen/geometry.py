"""Rectangles in integer nanometres, the spacing planes of the router, and polygon helpers."""

from collections import defaultdict

import gdstk
import numpy as np

FREE = -1


def rect(x0, y0, x1, y1):
    return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def centred(x, y, width, height):
    return (x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)


def area(box):
    return (box[2] - box[0]) * (box[3] - box[1])


def too_close(a, b, space):
    """Closer than space, corners taken square, as the spacing planes take them."""
    return a[0] < b[2] + space and a[2] > b[0] - space and a[1] < b[3] + space and a[3] > b[1] - space


def to_polygon(box, layer, datatype):
    x0, y0, x1, y1 = box
    return gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer, datatype=datatype)


class Plane:
    """Rectangles of one layer for spacing queries. Shapes of one group may touch;
    the owner is the net that drew a shape, or STATIC. Shapes are filed in square
    bins so that a query reads only the shapes near it; they keep the order they
    were added in."""

    BIN = 640

    def __init__(self, name):
        self.name = name
        self.shapes = []            # (box, group, owner), None once removed
        self.bins = defaultdict(list)
        self.by_owner = defaultdict(list)
        self.removed = 0

    def add(self, box, group, owner):
        index = len(self.shapes)
        self.shapes.append((tuple(box), group, owner))
        self.by_owner[owner].append(index)
        size = self.BIN
        for column in range(box[0] // size, box[2] // size + 1):
            for row in range(box[1] // size, box[3] // size + 1):
                self.bins[column, row].append(index)

    def remove_owner(self, owner):
        for index in self.by_owner.pop(owner, ()):
            self.shapes[index] = None
            self.removed += 1
        if self.removed > len(self.shapes) // 2:
            kept = [shape for shape in self.shapes if shape is not None]
            self.shapes, self.bins, self.by_owner, self.removed = [], defaultdict(list), defaultdict(list), 0
            for box, group, shape_owner in kept:
                self.add(box, group, shape_owner)

    def clashes(self, box, space, group):
        """Owners of shapes of other groups closer than space to box, corners taken square;
        an owner may come more than once."""
        x0, y0, x1, y1 = box[0] - space, box[1] - space, box[2] + space, box[3] + space
        size = self.BIN
        found = []
        shapes = self.shapes
        bins = self.bins
        for column in range(x0 // size, x1 // size + 1):
            for row in range(y0 // size, y1 // size + 1):
                for index in bins.get((column, row), ()):
                    shape = shapes[index]
                    if shape is None:
                        continue
                    (a0, b0, a1, b1), other_group, owner = shape
                    if a0 < x1 and a1 > x0 and b0 < y1 and b1 > y0 and other_group != group:
                        found.append(owner)
        return found

    def boxes_of(self, owner):
        return [self.shapes[index][0] for index in self.by_owner.get(owner, ())]

    def entries(self):
        return [shape for shape in self.shapes if shape is not None]


def polygons_to_boxes(polygons):
    """Rectilinear polygons as non-overlapping rectangles, by horizontal slabs."""
    boxes = []
    for polygon in polygons:
        points = np.round(polygon.points * 1000).astype(np.int64)
        ys = sorted(set(points[:, 1].tolist()))
        edges = []
        count = len(points)
        for index in range(count):
            (xa, ya), (xb, yb) = points[index], points[(index + 1) % count]
            if xa == xb and ya != yb:
                edges.append((int(xa), min(ya, yb), max(ya, yb)))
            elif xa != xb and ya != yb:
                raise ValueError("polygon is not rectilinear")
        slabs = []
        for low, high in zip(ys, ys[1:]):
            middle = (low + high) / 2
            crossings = sorted(x for x, y0, y1 in edges if y0 < middle < y1)
            for left, right in zip(crossings[0::2], crossings[1::2]):
                slabs.append((left, low, right, high))
        slabs.sort()
        merged = []
        for box in slabs:
            if merged and merged[-1][0] == box[0] and merged[-1][2] == box[2] and merged[-1][3] == box[1]:
                merged[-1] = (box[0], merged[-1][1], box[2], box[3])
            else:
                merged.append(box)
        boxes.extend(merged)
    return boxes


def merge_boxes(boxes):
    if not boxes:
        return []
    polygons = [to_polygon(box, 0, 0) for box in boxes]
    return gdstk.boolean(polygons, [], "or", precision=1e-3)


def close_gaps(boxes, space):
    """Union of boxes with notches and gaps under space filled."""
    if not boxes:
        return []
    half = space / 2000
    merged = merge_boxes(boxes)
    grown = gdstk.offset(merged, half, join="miter", tolerance=2, precision=1e-3)
    closed = gdstk.offset(grown, -half, join="miter", tolerance=2, precision=1e-3)
    return gdstk.boolean(closed, merged, "or", precision=1e-3)


def snap_polygons(polygons, grid):
    snapped = []
    for polygon in polygons:
        points = np.round(polygon.points * 1000 / grid) * grid / 1000
        snapped.append(gdstk.Polygon(points, polygon.layer, polygon.datatype))
    return snapped


def covered(box, boxes):
    """True when box lies inside the union of boxes."""
    inside = [other for other in boxes
              if other[0] < box[2] and other[2] > box[0] and other[1] < box[3] and other[3] > box[1]]
    if any(other[0] <= box[0] and other[1] <= box[1] and other[2] >= box[2] and other[3] >= box[3]
           for other in inside):
        return True
    if not inside:
        return False
    rest = gdstk.boolean([to_polygon(box, 0, 0)], [to_polygon(other, 0, 0) for other in inside], "not",
                         precision=1e-3)
    return sum(polygon.area() for polygon in rest) < 1e-9
