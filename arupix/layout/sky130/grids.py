from ..grids import routing_grid
from . import technology as tech

# The first track sits 20 nm in from the cell edge so that the storage-node column falls on a track.
TRACK_OFFSET_X = 20
TRACK_OFFSET_Y = 200
PLACEMENT_RESOLUTION = 10


def track_x(m):
    return TRACK_OFFSET_X + m * tech.TRACK_PITCH


def track_y(n):
    return TRACK_OFFSET_Y + n * tech.TRACK_PITCH


def _routing_grid(name, vertical, horizontal, width_vertical, width_horizontal, via):
    return routing_grid(name, tech.TRACK_PITCH, (TRACK_OFFSET_X, TRACK_OFFSET_Y),
                        (vertical, width_vertical, width_vertical // 2),
                        (horizontal, width_horizontal, width_horizontal // 2), via)


def routing_grids(templates):
    """Met1 runs vertically and met2 horizontally on the same tracks; met3 only meets met2 at via2 drops."""
    return {
        "m1m2": _routing_grid("m1m2", "met1", "met2", tech.MET1_WIDTH, tech.MET2_WIDTH, templates["via1"]),
        "m3m2": _routing_grid("m3m2", "met3", "met2", tech.MET3_WIDTH, tech.MET2_WIDTH, templates["via2"]),
    }
