import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid


def placement_grid(resolution):
    return PlacementGrid(name="placement",
                         vgrid=OneDimGrid(name="placement_x", scope=[0, resolution], elements=[0]),
                         hgrid=OneDimGrid(name="placement_y", scope=[0, resolution], elements=[0]))


def routing_grid(name, pitch, offset, vertical, horizontal, via):
    """Square routing grid with its first track and row at offset. Vertical and horizontal are each the
    layer, the wire width and the wire end extension."""
    vertical_layer, vertical_width, vertical_extension = vertical
    horizontal_layer, horizontal_width, horizontal_extension = horizontal
    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=f"{name}_x", scope=[0, pitch], elements=[offset[0]]),
        hgrid=OneDimGrid(name=f"{name}_y", scope=[0, pitch], elements=[offset[1]]),
        vwidth=CircularMapping([vertical_width]),
        hwidth=CircularMapping([horizontal_width]),
        vextension=CircularMapping([vertical_extension]),
        hextension=CircularMapping([horizontal_extension]),
        vlayer=CircularMapping([[vertical_layer, "drawing"]], dtype=object),
        hlayer=CircularMapping([[horizontal_layer, "drawing"]], dtype=object),
        pin_vlayer=CircularMapping([[vertical_layer, "pin"]], dtype=object),
        pin_hlayer=CircularMapping([[horizontal_layer, "pin"]], dtype=object),
        viamap=CircularMappingArray(np.array([[via]]), dtype=object),
        primary_grid="vertical",
    )
