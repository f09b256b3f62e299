"""Rectangles in integer nanometres, the spacing planes of the router, and polygon helpers."""

import numpy as np
import gdstk

FREE = -1


def rect(x0, y0, x1, y1):
    return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def centred(x, y, width, height):
    return (x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)


def area(box):
    return (box[2] - box[0]) * (box[3] - box[1])


def to_polygon(box, layer, datatype):
    x0, y0, x1, y1 = box
    return gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer, datatype=datatype)


class Plane:
    """Rectangles of one layer for spacing queries. Shapes of one group may touch;
    the owner is the net that drew a shape, or STATIC."""

    def __init__(self, name, capacity=1024):
        self.name = name
        self.boxes = np.zeros((capacity, 4), dtype=np.int64)
        self.groups = np.zeros(capacity, dtype=np.int64)
        self.owners = np.zeros(capacity, dtype=np.int64)
        self.count = 0

    def add(self, box, group, owner):
        if self.count == len(self.owners):
            self.boxes = np.concatenate([self.boxes, np.zeros_like(self.boxes)])
            self.groups = np.concatenate([self.groups, np.zeros_like(self.groups)])
            self.owners = np.concatenate([self.owners, np.zeros_like(self.owners)])
        self.boxes[self.count] = box
        self.groups[self.count] = group
        self.owners[self.count] = owner
        self.count += 1

    def remove_owner(self, owner):
        live = self.owners[:self.count] != owner
        kept = int(live.sum())
        self.boxes[:kept] = self.boxes[:self.count][live]
        self.groups[:kept] = self.groups[:self.count][live]
        self.owners[:kept] = self.owners[:self.count][live]
        self.count = kept

    def clashes(self, box, space, group):
        """Owners of shapes of other groups closer than space to box, corners taken square."""
        boxes = self.boxes[:self.count]
        hit = ((boxes[:, 0] < box[2] + space) & (boxes[:, 2] > box[0] - space)
               & (boxes[:, 1] < box[3] + space) & (boxes[:, 3] > box[1] - space)
               & (self.groups[:self.count] != group))
        return self.owners[:self.count][hit]

    def boxes_of(self, owner):
        boxes = self.boxes[:self.count][self.owners[:self.count] == owner]
        return [tuple(int(value) for value in row) for row in boxes]

    def entries(self):
        return [(tuple(int(value) for value in self.boxes[index]), int(self.groups[index]), int(self.owners[index]))
                for index in range(self.count)]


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
