from pathlib import Path

from ..export import fallback_section, write_cell
from . import technology
from .bias import build_bias_layout
from .pixel import PixelBuilder
from .technology import CAP_SLOT_UM, LAYERS
from .templates import nmos_tracks


def diffusion(w_um, l_um):
    """(area um2, perimeter um) of an end column and of one side of a shared column of a unit."""
    tech = technology
    drain_tracks, _ = nmos_tracks({"w": tech.nm(w_um), "l": tech.nm(l_um)})
    width = tech.nm(w_um)
    inner = drain_tracks * tech.TRACK_PITCH // 2 - tech.nm(l_um) // 2
    end = inner + tech.CONT // 2 + tech.ACTIV_CONT_ENCLOSURE
    return ((round(width * end * 1e-6, 6), round(2 * (width + end) * 1e-3, 6)),
            (round(width * inner * 1e-6, 6), round((width + 2 * inner) * 1e-3, 6)))


def write_report(path, design, builder, gds):
    width, length = CAP_SLOT_UM
    lines = [
        f"# {design.cell} layout",
        "",
        f"The layout of {design.cell} on {design.kit.name} was drawn from {Path(design.path).as_posix()} "
        f"and written to {gds.name} with top cell {design.cell}.",
        "Devices, MIM cells, islands, stacks and grid vias are laygo2 template instances, and the routing is "
        "laygo2 wires on the routing grid. The Metal3 sheet, the Metal5 plate, the thick gate oxide, the Metal4 "
        "jogs of the storage nodes and of PD, the injection route, the Via2 and Via4 cuts off the grid and the "
        "gate ties of the base load units are laygo2 rectangles off the routing grid. klayout.db only wrote "
        "the GDS.",
        "",
        f"The memory capacitor slot is {width:g} x {length:g} um.",
        "",
    ]
    lines += fallback_section(builder.report.fallback)
    Path(path).write_text("\n".join(lines))


def build_layout(design, build_dir):
    return write_cell(design, PixelBuilder, build_dir, LAYERS, write_report)
