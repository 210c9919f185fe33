import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from arupix import ROOT

from arupix.design import load_design, parse_design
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
    "tests/cases/layout_min4_load_2_8.yaml",
    "tests/cases/layout_min_1_2_0_6_load_3_33.yaml",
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


# FLOORPLAN LIMITS OF THE INPUT PAIR AND THE LOAD
def resized(min_units=2, min_w=1.0, min_l=0.5, load_l=3.0):
    """The sized design with MIN, its replica and the load resized."""
    data = load_design(DESIGN).raw
    transistors = dict(data["transistors"])
    transistors["MIN"] = transistors["MIN"] | {"units": min_units, "w_um": min_w, "l_um": min_l}
    for group in ("MBI", "MBT0", "MBT1"):
        transistors[group] = transistors[group] | {"l_um": load_l}
    replica = dict(data["vrst_bias"])
    replica["MR"] = replica["MR"] | {"units": min_units, "w_um": min_w, "l_um": min_l}
    return parse_design(data | {"transistors": transistors, "vrst_bias": replica}, "resized")


@pytest.mark.parametrize("inside, past, field", [
    ({"min_w": 1.39}, {"min_w": 1.4}, "transistors.MIN.w_um"),
    ({"min_l": 1.49}, {"min_l": 1.5}, "transistors.MIN.units"),
    ({"min_units": 4}, {"min_units": 5}, "transistors.MIN.units"),
    ({"load_l": 3.33}, {"load_l": 3.34}, "transistors.MBT1.units"),
])
def test_the_floorplan_draws_up_to_its_limit_and_names_the_field_past_it(inside, past, field):
    PixelBuilder(resized(**inside)).build()
    with pytest.raises(ArupixError, match=f"field '{field}'"):
        PixelBuilder(resized(**past)).build()


def test_four_input_units_share_their_columns_with_the_input_switch():
    builder = PixelBuilder(load_design("tests/cases/layout_min4_load_2_8.yaml"))
    builder.build()
    inputs = sorted((unit for unit in builder.units.values() if unit.group == "MIN"), key=lambda unit: unit.source_track)
    switch = next(unit for unit in builder.units.values() if unit.group == "MW2")
    assert len(inputs) == 4
    assert [unit.source_track for unit in inputs] == [20, 22, 24, 26]
    assert switch.source_track == inputs[-1].drain_track


def test_the_replica_follows_four_input_units(tmp_path):
    from arupix.layout import kit_layout
    design = load_design("tests/cases/layout_min4_load_2_8.yaml")
    bias = design.reference_bias
    gds, _ = kit_layout(design.kit).build_bias_layout(bias, tmp_path)
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(bias.cell)
    gates = (region(layout, cell, "diff") & region(layout, cell, "poly")).merged()
    nmos = gates - region(layout, cell, "nwell")
    drawn = sorted((box.height(), box.width()) for box in (polygon.bbox() for polygon in nmos.each()))
    assert drawn == [(nm(1.0), nm(0.5))] * 4


# GATE CONTACT OF AN ODD TRACK COUNT
@pytest.mark.parametrize("length_um", [0.5, 0.6, 0.75, 0.78, 0.8, 1.0, 1.2])
def test_the_gate_contact_keeps_its_poly_enclosure(length_um):
    from arupix.layout.sky130.templates import draw_nmos
    geometry = draw_nmos({"w": nm(1.0), "l": nm(length_um)})
    poly = kdb.Region()
    for shape in geometry.shapes.values():
        if shape.layer[0] == "poly":
            (x0, y0), (x1, y1) = shape.xy
            poly.insert(kdb.Box(int(x0), int(y0), int(x1), int(y1)))
    (x0, y0), (x1, y1) = geometry.shapes["gate_licon"].xy
    contact = kdb.Box(int(x0), int(y0), int(x1), int(y1))
    along = kdb.Region(contact.enlarged(80, 50))
    across = kdb.Region(contact.enlarged(50, 80))
    assert (along - poly).is_empty() or (across - poly).is_empty()


def test_a_short_gate_off_its_contact_draws_past_the_enclosure_without_its_head():
    from arupix.layout.sky130.templates import draw_nmos
    geometry = draw_nmos({"w": nm(1.0), "l": nm(0.6)})
    (x0, _), (x1, _) = geometry.shapes["poly"].xy
    (contact_left, _), _ = geometry.shapes["gate_licon"].xy
    assert "gate_head" in geometry.shapes and contact_left < x0
    assert "gate_head" not in draw_nmos({"w": nm(1.0), "l": nm(0.5)}).shapes
