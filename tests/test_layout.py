import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from arupix import ROOT

from arupix.design import load_design
from arupix.errors import ArupixError
from arupix.layout import build_layout
from arupix.layout.sky130.grids import track_x, track_y
from arupix.layout.sky130.pixel import ROW_LINES, PixelBuilder, unit_extents
from arupix.layout.sky130.technology import LAYERS, NWELL, TRACK_PITCH, nm
from arupix.netlist import render_pixel

DESIGN = "designs/faps_sky130.sized.yaml"
PITCH_UM = 25.0

# Copies of the sized design with other unit counts
VARIANTS = [
    "tests/cases/layout_min1.yaml",
    "tests/cases/layout_min3.yaml",
    "tests/cases/layout_load_6_2_3.yaml",
    "tests/cases/layout_mw1_3.yaml",
]
UNFIT = [
    ("tests/cases/layout_mbt1_4.yaml", "transistors.MBT1.units"),
    ("tests/cases/layout_mw1_4.yaml", "transistors.MW1.units"),
]


def planted_fault(name, folder):
    """A copy of the sized design file with the fault's patch applied."""
    copy = Path(folder) / "project"
    (copy / "designs").mkdir(parents=True)
    shutil.copyfile(ROOT / DESIGN, copy / DESIGN)
    with open(ROOT / "tests" / "faults" / f"{name}.patch") as patch:
        subprocess.run(["patch", "-s", "-p1", "-d", str(copy)], stdin=patch, check=True)
    return copy / DESIGN


def build(path, folder):
    design = load_design(path)
    gds, report = build_layout(design, folder)
    layout = kdb.Layout()
    layout.read(str(gds))
    return design, layout, layout.cell(design.cell), report


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build(DESIGN, tmp_path_factory.mktemp("build"))


@pytest.fixture(scope="module", params=[DESIGN] + VARIANTS)
def variant(request, tmp_path_factory):
    return build(request.param, tmp_path_factory.mktemp("variant"))


def region(layout, cell, name, purpose="drawing"):
    index = layout.find_layer(*LAYERS[name][purpose])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def texts(layout, cell, name, purpose):
    index = layout.find_layer(*LAYERS[name][purpose])
    if index is None:
        return {}
    return {shape.text.string: shape.text for shape in cell.shapes(index).each() if shape.is_text()}


def test_top_cell_and_pitch(built):
    design, layout, cell, _ = built
    assert layout.top_cell().name == design.cell
    box = cell.dbbox()
    assert box.width() <= PITCH_UM and box.height() <= PITCH_UM


def test_every_port_is_labelled_on_metal(built):
    design, layout, cell, _ = built
    for port in design.ports:
        placed = [(name, texts(layout, cell, name, purpose)[port])
                  for name in ("met1", "met2") for purpose in ("label", "pin")
                  if port in texts(layout, cell, name, purpose)]
        assert placed, f"{port} has no label"
        for name, text in placed:
            point = kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
            assert not region(layout, cell, name).interacting(kdb.Region(point)).is_empty(), port


def test_no_nwell_and_every_gate_is_n_type(built):
    _, layout, cell, _ = built
    assert layout.find_layer(*NWELL) is None or cell.bbox_per_layer(layout.find_layer(*NWELL)).empty()
    gates = region(layout, cell, "diff") & region(layout, cell, "poly")
    assert not gates.is_empty()
    assert (gates - region(layout, cell, "nsdm")).is_empty()
    assert (gates & region(layout, cell, "psdm")).is_empty()
    assert (gates - region(layout, cell, "hvi")).is_empty()


def test_sizes_follow_the_design(variant):
    design, layout, cell, _ = variant
    gates = (region(layout, cell, "diff") & region(layout, cell, "poly")).merged()
    drawn = sorted((box.height(), box.width()) for box in (polygon.bbox() for polygon in gates.each()))
    wanted = sorted((nm(unit.w_um), nm(unit.l_um)) for unit in design.transistors)
    assert drawn == wanted

    plates = sorted((box.width(), box.height()) for box in
                    (polygon.bbox() for polygon in region(layout, cell, "capm").each()))
    assert plates == sorted((nm(c.w_um), nm(c.l_um)) for c in design.capacitors)

    diode = region(layout, cell, "diff") & region(layout, cell, "diode")
    assert diode.area() == pytest.approx(design.diodes[0].area_um2 * 1e6)
    assert diode.perimeter() == pytest.approx(design.diodes[0].perimeter_um * 1e3)


def test_report_lists_the_fallback(built):
    report = built[3]
    text = report.read_text()
    assert "klayout.db fallback" in text
    assert text.strip().endswith("none") or "| reason |" in text


def test_no_row_line_crosses_the_front_end(built):
    _, layout, cell, _ = built
    rings = [polygon.bbox() for polygon in region(layout, cell, "tap").each()
             if polygon.bbox().width() > 3000 and polygon.bbox().height() > 3000]
    injection = [polygon.bbox() for polygon in region(layout, cell, "capm").each()
                 if polygon.bbox().width() < 2000]
    assert len(rings) == 1 and len(injection) == 1
    bottom = min(rings[0].bottom, injection[0].bottom)
    top = max(rings[0].top, injection[0].top)
    band = kdb.Box(0, bottom, cell.bbox().right, top)
    pins = region(layout, cell, "met2", "pin")
    crossing = [polygon.bbox() for polygon in pins.each() if polygon.bbox().overlaps(band)]
    assert crossing == []


@pytest.mark.parametrize("path", [DESIGN] + VARIANTS)
def test_trim_units_sit_on_their_lines(path):
    builder = PixelBuilder(load_design(path))
    builder.build()
    for group, line in (("MBT0", "TRIM0"), ("MBT1", "TRIM1")):
        units = [unit for unit in builder.units.values() if unit.group == group]
        assert units and all(unit.gate_row == ROW_LINES[line] for unit in units), group
    groups = {unit.group for unit in builder.units.values()}
    assert {"MBI", "MIN", "MW1", "MIR", "MRD"} <= groups


@pytest.mark.parametrize("path, field", UNFIT)
def test_a_design_that_does_not_fit_names_its_field(path, field, tmp_path):
    with pytest.raises(ArupixError, match=f"field '{field}'"):
        build_layout(load_design(path), tmp_path)


def test_one_input_unit_changes_only_the_input_pair(built, tmp_path):
    design, layout, cell, _ = built
    _, fault_layout, fault_cell, _ = build(planted_fault("min_half_width", tmp_path), tmp_path / "fault")

    # A box one track round the two MIN units and their implants, up to the row above PD
    builder = PixelBuilder(design)
    builder.build()
    inputs = [unit for unit in builder.units.values() if unit.group == "MIN"]
    assert len(inputs) == 2
    units = [unit for unit in design.transistors if unit.group == "MIN"]
    bottom = min(low for unit in units for low, _ in unit_extents(unit).values())
    box = kdb.Box(track_x(min(unit.source_track for unit in inputs) - 1),
                  min(track_y(unit.gate_row) for unit in inputs) + bottom,
                  track_x(max(unit.drain_track for unit in inputs) + 1),
                  track_y(max(unit.gate_row for unit in inputs) + 1))
    assert box.width() <= 8 * TRACK_PITCH and box.height() <= 6 * TRACK_PITCH

    inside = kdb.Region(box)
    changed = kdb.Region()
    for name, purposes in LAYERS.items():
        for purpose in purposes:
            difference = region(layout, cell, name, purpose) ^ region(fault_layout, fault_cell, name, purpose)
            assert (difference - inside).is_empty(), f"{name}/{purpose} differs outside the input pair"
            changed += difference
    assert not changed.is_empty()


def test_one_input_unit_changes_only_the_input_lines_of_the_netlist(tmp_path):
    def devices(path):
        return [line for line in render_pixel(load_design(path)).splitlines() if not line.startswith("*")]

    def inputs(lines):
        return [line.split()[1:] for line in lines if line.split()[0].startswith("XMIN")]

    def others(lines):
        return [line for line in lines if not line.split()[0].startswith("XMIN")]

    clean, fault = devices(DESIGN), devices(planted_fault("min_half_width", tmp_path))
    assert others(clean) == others(fault)
    assert len(inputs(clean)) == 2 and inputs(fault) == inputs(clean)[:1]
