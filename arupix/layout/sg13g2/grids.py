import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid

from . import technology as tech

# The first track sits 20 nm in from the cell edge and the first row 200 nm up, as on sky130.
TRACK_OFFSET_X = 20
TRACK_OFFSET_Y = 200
PLACEMENT_RESOLUTION = 5


def track_x(m):
    return TRACK_OFFSET_X + m * tech.TRACK_PITCH


def track_y(n):
    return TRACK_OFFSET_Y + n * tech.TRACK_PITCH


def placement_grid():
    step = PLACEMENT_RESOLUTION
    return PlacementGrid(name="placement",
                         vgrid=OneDimGrid(name="placement_x", scope=[0, step], elements=[0]),
                         hgrid=OneDimGrid(name="placement_y", scope=[0, step], elements=[0]))


def routing_grids(templates):
    """Metal1 runs vertically and Metal2 horizontally on the same tracks."""
    pitch = tech.TRACK_PITCH
    width1, width2 = tech.MET1_WIDTH, tech.MET2_WIDTH
    grid = RoutingGrid(
        name="m1m2",
        vgrid=OneDimGrid(name="m1m2_x", scope=[0, pitch], elements=[TRACK_OFFSET_X]),
        hgrid=OneDimGrid(name="m1m2_y", scope=[0, pitch], elements=[TRACK_OFFSET_Y]),
        vwidth=CircularMapping([width1]),
        hwidth=CircularMapping([width2]),
        # Wire ends reach past the last track by a via pad's endcap.
        vextension=CircularMapping([tech.VIA // 2 + tech.MET1_VIA1_ENCLOSURE[1]]),
        hextension=CircularMapping([tech.VIA // 2 + tech.METN_VIA_ENCLOSURE[1]]),
        vlayer=CircularMapping([["metal1", "drawing"]], dtype=object),
        hlayer=CircularMapping([["metal2", "drawing"]], dtype=object),
        pin_vlayer=CircularMapping([["metal1", "pin"]], dtype=object),
        pin_hlayer=CircularMapping([["metal2", "pin"]], dtype=object),
        viamap=CircularMappingArray(np.array([[templates["via1"]]]), dtype=object),
        primary_grid="vertical",
    )
    return {"m1m2": grid}
