from pathlib import Path

import numpy as np
import klayout.db as kdb
import laygo2.util.transform as transform
from laygo2.object.physical import Pin, Rect, Text, VirtualInstance


class Exporter:
    """Writes laygo2 objects, flattened, into one klayout.db cell."""

    def __init__(self, cellname, layers):
        self.layers = layers
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(cellname)
        self._indices = {}

    def layer(self, name, purpose="drawing"):
        key = self.layers[name][purpose]
        if key not in self._indices:
            self._indices[key] = self.layout.layer(*key)
        return self._indices[key]

    def box(self, name, purpose, x0, y0, x1, y1):
        self.cell.shapes(self.layer(name, purpose)).insert(
            kdb.Box(int(min(x0, x1)), int(min(y0, y1)), int(max(x0, x1)), int(max(y0, y1))))

    def text(self, name, purpose, label, x, y):
        self.cell.shapes(self.layer(name, purpose)).insert(kdb.Text(label, kdb.Trans(int(x), int(y))))

    def _corners(self, obj, origin, orientation):
        corners = np.sort(np.asarray(obj.xy), axis=0)
        if isinstance(obj, Rect):
            corners = corners + np.array([[-obj.hextension, -obj.vextension],
                                          [obj.hextension, obj.vextension]])
        placed = origin + corners @ transform.Mt(orientation).T
        return np.sort(placed, axis=0)

    def add(self, obj, origin=np.array([0, 0]), orientation="R0"):
        if isinstance(obj, VirtualInstance):
            offset = origin + np.asarray(obj.xy) @ transform.Mt(orientation).T
            combined = obj.transform if orientation == "R0" else transform.combine(obj.transform, orientation)
            for element in obj.native_elements.values():
                self.add(element, offset, combined)
        elif isinstance(obj, Pin):
            (x0, y0), (x1, y1) = self._corners(obj, origin, orientation)
            name = obj.layer[0]
            self.box(name, "pin", x0, y0, x1, y1)
            self.text(name, "pin", obj.netname, (x0 + x1) / 2, (y0 + y1) / 2)
            self.text(name, "label", obj.netname, (x0 + x1) / 2, (y0 + y1) / 2)
        elif isinstance(obj, Text):
            x, y = origin + np.asarray(obj.xy) @ transform.Mt(orientation).T
            self.text(obj.layer[0], obj.layer[1], obj.text, x, y)
        elif isinstance(obj, Rect):
            (x0, y0), (x1, y1) = self._corners(obj, origin, orientation)
            if x1 > x0 and y1 > y0:
                self.box(obj.layer[0], obj.layer[1], x0, y0, x1, y1)
        elif isinstance(obj, (list, tuple, np.ndarray)):
            for item in obj:
                self.add(item, origin, orientation)

    def add_design(self, design):
        for element in design.elements.values():
            self.add(element)

    def merge(self):
        """Merge each layer's boxes into polygons so that abutting pieces read as one shape."""
        for index in self._indices.values():
            shapes = self.cell.shapes(index)
            region = kdb.Region(shapes)
            texts = [shape.text for shape in shapes.each() if shape.is_text()]
            shapes.clear()
            shapes.insert(region.merged())
            for text in texts:
                shapes.insert(text)

    def write(self, path):
        self.merge()
        self.layout.write(str(path))


def write_layout(layout, cellname, folder, layers):
    """The laygo2 design of one cell, merged and written as folder/CELL.gds with the kit's layer map."""
    exporter = Exporter(cellname, layers)
    exporter.add_design(layout)
    gds = Path(folder) / f"{cellname}.gds"
    exporter.write(gds)
    return gds


def write_cell(design, builder_class, build_dir, layers, write_report):
    """Builds one cell and writes its GDS and layout report into the kit's folder under build_dir."""
    folder = Path(build_dir) / design.kit.signoff_kit
    folder.mkdir(parents=True, exist_ok=True)
    builder = builder_class(design)
    gds = write_layout(builder.build(), design.cell, folder, layers)
    report = folder / f"{design.cell}.layout.md"
    write_report(report, design, builder, gds)
    return gds, report


def fallback_section(fallback):
    """Report lines naming the shapes that klayout.db drew in place of laygo2."""
    lines = ["## Drawn by the klayout.db fallback", ""]
    if fallback:
        lines += ["| shape | reason |", "|---|---|"]
        lines += [f"| {shape} | {reason} |" for shape, reason in fallback]
    else:
        lines.append("none")
    return lines + [""]
