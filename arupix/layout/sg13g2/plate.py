from laygo2.object.database import Design
from laygo2.object.physical import Rect

from ..grids import placement_grid
from . import technology as tech
from .grids import PLACEMENT_RESOLUTION
from .pixel import CELL_SIZE, island_x, sheet, strap_box
from .templates import template_library

CELL = "cap_slot"


def plate_cell(strap_space=tech.TOPMETAL1_SPACE, width=tech.CAP_SLOT[0], rows=2):
    """Two columns of plates at the slot size on one GND Metal5 plate, with their islands and pads.

    The plates keep the Metal5 enclosure to the cell edges and their pads face each other across the
    channel. The strap of each row sits strap_space below the strap of the row above, as close as the
    pixel's strap plan lets them come.
    """
    templates = template_library()
    grid = placement_grid(PLACEMENT_RESOLUTION)
    layout = Design(name=CELL, libname="arupix")
    length = tech.CAP_SLOT[1]
    enclosure = tech.MET5_MIM_ENCLOSURE
    height = rows * (length + tech.MIM_SPACE) - tech.MIM_SPACE + 2 * enclosure

    def place(template, name, x, y, params=None):
        instance = templates[template].generate(name=name, params=params)
        layout.place(inst=instance, grid=grid, mn=[x // PLACEMENT_RESOLUTION, y // PLACEMENT_RESOLUTION])

    holes = []
    straps = [enclosure + (rows - 1) * (length + tech.MIM_SPACE)]
    for _ in range(rows - 1):
        straps.insert(0, straps[0] - strap_space - tech.TOPMETAL1_WIDTH)
    for row in range(rows):
        plate_y = enclosure + row * (length + tech.MIM_SPACE)
        strap = max(straps[row], plate_y)
        for left, plate_x in ((True, enclosure), (False, CELL_SIZE - enclosure - width)):
            place("cmim", f"C{row}{'L' if left else 'R'}", plate_x, plate_y,
                  params={"w": width, "l": length, "top": strap_box(left, width, strap - plate_y)})
            x = island_x(left, plate_x, width)
            y = strap + tech.TOPMETAL1_WIDTH // 2
            place("island", f"island{row}{'L' if left else 'R'}", x, y)
            hole = tech.ISLAND // 2 + tech.ISLAND_GAP
            holes.append((x - hole, y - hole, x + hole, y + hole))
    for box in sheet((0, 0, CELL_SIZE, height), holes):
        layout.append(Rect(xy=[list(box[:2]), list(box[2:])], layer=["metal5", "drawing"]))
    return layout
