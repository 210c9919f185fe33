import klayout.db as kdb
import pytest

from arupix.design import load_design
from arupix.layout import build_layout
from arupix.layout.technology import LAYERS, NWELL, nm

DESIGN = "designs/faps_sky130.sized.yaml"
PITCH_UM = 25.0


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    design = load_design(DESIGN)
    gds, report = build_layout(design, tmp_path_factory.mktemp("build"))
    layout = kdb.Layout()
    layout.read(str(gds))
    return design, layout, layout.cell(design.cell), report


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


def test_sizes_follow_the_design(built):
    design, layout, cell, _ = built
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
