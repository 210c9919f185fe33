from pathlib import Path

from .export import fallback_section, write_layout
from .pixel import PixelBuilder


def write_report(path, design, builder, gds):
    lines = [
        f"# {design.cell} layout",
        "",
        f"The layout of {design.cell} on {design.kit.name} was drawn from {Path(design.path).as_posix()} "
        f"and written to {gds.name} with top cell {design.cell}.",
        "Devices, MIM cells, islands and grid vias are laygo2 template instances, and the routing is laygo2 "
        "wires on the routing grid. The capacitor bottom plates, the met4 tabs, shields and strap, the plate "
        "vias, the gate ties of the base load units and the thick-oxide marker are laygo2 rectangles off the "
        "routing grid. klayout.db only wrote the GDS.",
        "",
    ]
    lines += fallback_section(builder.report.fallback)
    Path(path).write_text("\n".join(lines))


def build_layout(design, build_dir):
    if design.kit.name == "ihp-sg13g2":
        from .sg13g2 import build_layout as build_sg13g2
        return build_sg13g2(design, build_dir)
    folder = Path(build_dir) / design.kit.signoff_kit
    folder.mkdir(parents=True, exist_ok=True)
    builder = PixelBuilder(design)
    gds = write_layout(builder.build(), design.cell, folder)
    report = folder / f"{design.cell}.layout.md"
    write_report(report, design, builder, gds)
    return gds, report
