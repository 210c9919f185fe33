import importlib

from ..errors import FieldError


def kit_layout(kit):
    """The layout technology package of a kit: templates, grids, layer map, the plate slot and the builders."""
    return importlib.import_module(f"{__name__}.{kit.layout}")


def build_layout(design, build_dir):
    return kit_layout(design.kit).build_layout(design, build_dir)


def drawable(design):
    """Whether the kit's pixel builder draws this design, which it refuses by a FieldError where a group does not
    fit the floorplan."""
    try:
        kit_layout(design.kit).PixelBuilder(design).build()
    except FieldError:
        return False
    return True
