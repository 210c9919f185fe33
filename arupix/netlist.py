from pathlib import Path

import jinja2

from . import ROOT

TEMPLATES = Path(__file__).resolve().parent / "templates"


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render_pixel(design):
    template = environment().get_template(f"faps_pixel_{design.kit.name}.spice.j2")
    source = Path(design.path)
    if source.is_absolute() and source.is_relative_to(ROOT):
        source = source.relative_to(ROOT)
    return template.render(design=design, source=source.as_posix())


def write_cells(design, folder):
    """The pixel and its VRST replica bias in one file, as signoff hands a bench its cells."""
    from .bias import render_bias
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    path.write_text(render_pixel(design) + render_bias(design.reference_bias, design.kit, design.path))
    return path


def write_pixel(design, build_dir):
    folder = Path(build_dir) / design.kit.signoff_kit
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{design.cell}.spice"
    path.write_text(render_pixel(design))
    return path
