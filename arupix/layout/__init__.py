import importlib


def kit_layout(kit):
    """The layout technology package of a kit: templates, grids, layer map, the plate slot and the builders."""
    return importlib.import_module(f"{__name__}.{kit.layout}")


def build_layout(design, build_dir):
    return kit_layout(design.kit).build_layout(design, build_dir)
