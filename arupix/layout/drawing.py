import math

import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

# Coordinates are integers in nanometres, the kits' GDS database unit.
NM_PER_UM = 1000


def nm(value_um):
    return int(round(value_um * NM_PER_UM))


def snap(value, grid=5):
    return int(grid * math.floor(value / grid + 0.5))


def contact_count(span, size, space, enclosure):
    return max(1, (span - 2 * enclosure + space) // (size + space))


def contact_row(start, stop, size, space, enclosure):
    """Lower edges of evenly centred cuts across the span from start to stop."""
    count = contact_count(stop - start, size, space, enclosure)
    used = count * size + (count - 1) * space
    first = snap(start + (stop - start - used) / 2)
    return [first + index * (size + space) for index in range(count)]


def rectangle(layer, x0, y0, x1, y1, purpose="drawing", netname=None):
    return Rect(xy=[[int(x0), int(y0)], [int(x1), int(y1)]], layer=[layer, purpose], netname=netname)


def square(layer, x, y, size):
    half = size // 2
    return rectangle(layer, x - half, y - half, x + half, y + half)


def pad(layer, x, y, enclosure, size):
    ex, ey = enclosure if isinstance(enclosure, tuple) else (enclosure, enclosure)
    half = size // 2
    return rectangle(layer, x - half - ex, y - half - ey, x + half + ex, y + half + ey)


def pin(rect, name):
    return Pin(xy=rect.xy.copy(), layer=list(rect.layer), netname=name, params={"direction": "inout"})


class Geometry:
    """Shapes, pins and bounding box of one template drawing."""

    def __init__(self):
        self.shapes = {}
        self.pins = {}
        self.bbox = None

    def add(self, name, shape):
        self.shapes[name] = shape
        return shape

    def add_pin(self, name, shape):
        self.pins[name] = pin(shape, name)
        self.shapes[f"pin_{name}"] = shape
        return shape

    def fit_bbox(self, layers=None):
        boxes = [shape.xy for shape in self.shapes.values()
                 if layers is None or shape.layer[0] in layers]
        corners = np.concatenate(boxes)
        self.bbox = np.array([corners.min(axis=0), corners.max(axis=0)])


class DrawnTemplate(UserDefinedTemplate):
    """A laygo2 template whose bbox, pins and instance all come from one drawing function."""

    def __init__(self, name, draw, cellname=None):
        self.draw = draw
        self.cellname = cellname or name
        UserDefinedTemplate.__init__(self, bbox_func=self._bbox_of, pins_func=self._pins_of,
                                     generate_func=self._generate_of, name=name)

    def _bbox_of(self, params):
        return self.draw(params).bbox

    def _pins_of(self, params):
        return self.draw(params).pins

    def _generate_of(self, name=None, shape=None, pitch=None, transform="R0", params=None):
        geometry = self.draw(params)
        size = geometry.bbox[1] - geometry.bbox[0]
        return VirtualInstance(name=name, libname="arupix", cellname=self.cellname,
                               xy=np.array([0, 0]), native_elements=geometry.shapes,
                               shape=shape, pitch=pitch if pitch is not None else size,
                               unit_size=size, pins=geometry.pins, transform=transform,
                               params=params)
