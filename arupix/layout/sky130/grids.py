import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid

from . import technology as tech

# The first track sits 20 nm in from the cell edge so that the storage-node column falls on a track.
TRACK_OFFSET_X = 20
TRACK_OFFSET_Y = 200
PLACEMENT_RESOLUTION = 10


def track_x(m):
    return TRACK_OFFSET_X + m * tech.TRACK_PITCH


def track_y(n):
    return TRACK_OFFSET_Y + n * tech.TRACK_PITCH


def placement_grid():
    step = PLACEMENT_RESOLUTION
    return PlacementGrid(name="placement",
                         vgrid=OneDimGrid(name="placement_x", scope=[0, step], elements=[0]),
                         hgrid=OneDimGrid(name="placement_y", scope=[0, step], elements=[0]))


def _routing_grid(name, vertical, horizontal, width_vertical, width_horizontal, via):
    pitch = tech.TRACK_PITCH
    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=f"{name}_x", scope=[0, pitch], elements=[TRACK_OFFSET_X]),
        hgrid=OneDimGrid(name=f"{name}_y", scope=[0, pitch], elements=[TRACK_OFFSET_Y]),
        vwidth=CircularMapping([width_vertical]),
        hwidth=CircularMapping([width_horizontal]),
        vextension=CircularMapping([width_vertical // 2]),
        hextension=CircularMapping([width_horizontal // 2]),
        vlayer=CircularMapping([[vertical, "drawing"]], dtype=object),
        hlayer=CircularMapping([[horizontal, "drawing"]], dtype=object),
        pin_vlayer=CircularMapping([[vertical, "pin"]], dtype=object),
        pin_hlayer=CircularMapping([[horizontal, "pin"]], dtype=object),
        viamap=CircularMappingArray(np.array([[via]]), dtype=object),
        primary_grid="vertical",
    )


def routing_grids(templates):
    """Met1 runs vertically and met2 horizontally on the same tracks; met3 only meets met2 at via2 drops."""
    return {
        "m1m2": _routing_grid("m1m2", "met1", "met2", tech.MET1_WIDTH, tech.MET2_WIDTH, templates["via1"]),
        "m3m2": _routing_grid("m3m2", "met3", "met2", tech.MET3_WIDTH, tech.MET2_WIDTH, templates["via2"]),
    }
