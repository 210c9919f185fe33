from ..grids import routing_grid
from . import technology as tech

# The first track sits 20 nm in from the cell edge and the first row 200 nm up, as on sky130.
TRACK_OFFSET_X = 20
TRACK_OFFSET_Y = 200
PLACEMENT_RESOLUTION = 5


def track_x(m):
    return TRACK_OFFSET_X + m * tech.TRACK_PITCH


def track_y(n):
    return TRACK_OFFSET_Y + n * tech.TRACK_PITCH


def routing_grids(templates):
    """Metal1 runs vertically and Metal2 horizontally on the same tracks."""
    # Wire ends reach past the last track by a via pad's endcap.
    metal1 = ("metal1", tech.MET1_WIDTH, tech.VIA // 2 + tech.MET1_VIA1_ENCLOSURE[1])
    metal2 = ("metal2", tech.MET2_WIDTH, tech.VIA // 2 + tech.METN_VIA_ENCLOSURE[1])
    grid = routing_grid("m1m2", tech.TRACK_PITCH, (TRACK_OFFSET_X, TRACK_OFFSET_Y), metal1, metal2,
                        templates["via1"])
    return {"m1m2": grid}
