import klayout.db as kdb
import pytest
import yaml

from arupix import ROOT
from arupix.design import load_design, parse_design
from arupix.errors import ArupixError
from arupix.layout import build_layout
from arupix.layout.export import write_layout
from arupix.layout.sg13g2 import drc
from arupix.layout.sg13g2.drc import DeckError, read_report, run_decks
from arupix.layout.sg13g2.plate import CELL, plate_cell
from arupix.layout.sg13g2.technology import CAP_SLOT, CAP_SLOT_UM, LAYERS, NWELL, nm
from arupix.netlist import render_pixel

DESIGN = "tests/cases/faps_sg13g2_first.yaml"
PITCH_UM = 25.0
LOADS = {("transistors", group, key): value for group in ("MBI", "MBT0", "MBT1")
         for key, value in (("w_um", 0.3), ("l_um", 2.5))}
# Rules that bind the plate, its island and its pad, which the decks must declare
SLOT_RULES = {"MIM.a", "MIM.b", "MIM.c", "MIM.d", "MIM.e", "MIM.f", "MIM.h", "TM1.a", "TM1.b", "TV1.a", "TV1.c",
              "TV1.d", "M5.b"}


def variant(name, changes):
    data = yaml.safe_load((ROOT / DESIGN).read_text())
    for (section, group, key), value in changes.items():
        data[section][group][key] = value
    return parse_design(data, f"{name}.yaml")


def build(design, folder):
    gds, report = build_layout(design, folder)
    layout = kdb.Layout()
    layout.read(str(gds))
    return design, layout, layout.cell(design.cell), gds, report


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build(load_design(ROOT / DESIGN), tmp_path_factory.mktemp("build"))


@pytest.fixture(scope="module")
def loads(tmp_path_factory):
    return build(variant("loads", LOADS), tmp_path_factory.mktemp("loads"))


def region(layout, cell, name, purpose="drawing"):
    index = layout.find_layer(*LAYERS[name][purpose])
    return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))


def texts(layout, cell, name, purpose):
    index = layout.find_layer(*LAYERS[name][purpose])
    if index is None:
        return {}
    return {shape.text.string: shape.text for shape in cell.shapes(index).each() if shape.is_text()}


# THE PIXEL
def test_top_cell_and_pitch(built):
    design, layout, cell, _, _ = built
    assert layout.top_cell().name == design.cell
    box = cell.dbbox()
    assert box.width() <= PITCH_UM and box.height() <= PITCH_UM


def test_every_port_is_labelled_on_metal(built):
    design, layout, cell, _, _ = built
    for port in design.ports:
        placed = [(name, texts(layout, cell, name, purpose)[port])
                  for name in ("metal1", "metal2") for purpose in ("label", "pin")
                  if port in texts(layout, cell, name, purpose)]
        assert len(placed) == 2, f"{port} lacks its pin or label text"
        for name, text in placed:
            point = kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
            assert not region(layout, cell, name).interacting(kdb.Region(point)).is_empty(), port


def test_no_nwell_and_every_gate_is_thick_oxide_nmos(built):
    _, layout, cell, _, _ = built
    assert layout.find_layer(*NWELL) is None or cell.bbox_per_layer(layout.find_layer(*NWELL)).empty()
    gates = region(layout, cell, "activ") & region(layout, cell, "gatpoly")
    assert not gates.is_empty()
    assert (gates & region(layout, cell, "psd")).is_empty()
    assert (gates - region(layout, cell, "thickgateox")).is_empty()


@pytest.mark.parametrize("case", ["built", "loads"])
def test_sizes_follow_the_design(case, request):
    design, layout, cell, _, _ = request.getfixturevalue(case)
    gates = (region(layout, cell, "activ") & region(layout, cell, "gatpoly")).merged()
    drawn = sorted((box.height(), box.width()) for box in (polygon.bbox() for polygon in gates.each()))
    assert drawn == sorted((nm(unit.w_um), nm(unit.l_um)) for unit in design.transistors)

    plates = sorted((box.width(), box.height()) for box in
                    (polygon.bbox() for polygon in region(layout, cell, "mim").each()))
    assert plates == sorted((nm(c.w_um), nm(c.l_um)) for c in design.capacitors)


def test_the_diode_is_a_dantenna_in_a_closed_tap_ring(built):
    design, layout, cell, _, _ = built
    diode = region(layout, cell, "activ") & region(layout, cell, "diode")
    assert diode.area() == pytest.approx(design.diodes[0].area_um2 * 1e6)
    assert diode.perimeter() == pytest.approx(design.diodes[0].perimeter_um * 1e3)
    for name in ("psd", "thickgateox", "nwell"):
        assert (diode & region(layout, cell, name)).is_empty(), name
    taps = (region(layout, cell, "activ") & region(layout, cell, "psd")).merged()
    rings = [polygon for polygon in taps.each() if polygon.holes() == 1]
    assert len(rings) == 1
    hole = kdb.Region(kdb.Polygon(list(rings[0].each_point_hole(0))))
    assert diode.inside(hole).area() == diode.area()


def test_the_plates_fill_the_slot(built):
    design, *_ = built
    assert CAP_SLOT_UM == (9.33, 4.28)
    assert {(c.w_um, c.l_um) for c in design.capacitors if c.group == "CM"} == {CAP_SLOT_UM}


def test_the_schematic_names_the_kit_devices(built):
    lines = render_pixel(built[0]).splitlines()
    assert lines[0].startswith("* faps_pixel on ihp-sg13g2")
    assert "XMIN_0 NI PD GND GND sg13_hv_nmos w=1.0u l=0.5u" in lines
    assert "XCM0 S0 GND cap_cmim w=9.33u l=4.28u" in lines
    assert "XD1 GND PD dantenna w=2u l=2u" in lines


def test_report_lists_the_fallback(built):
    text = built[4].read_text()
    assert "klayout.db fallback" in text
    assert text.strip().endswith("none") or "| reason |" in text


UNFIT = [
    ({("transistors", "MIN", "units"): 3}, "transistors.MIN.units"),
    ({("transistors", "MS", "w_um"): 2.0}, "transistors.MS.w_um"),
    ({("transistors", "MS", "l_um"): 0.6}, "transistors.MS.l_um"),
    ({("capacitors", "CM", "w_um"): 9.5}, "capacitors.CM"),
]


@pytest.mark.parametrize("changes, field", UNFIT)
def test_a_design_that_does_not_fit_names_its_field(changes, field, tmp_path):
    with pytest.raises(ArupixError, match=f"field '{field}'"):
        build_layout(variant("unfit", changes), tmp_path)


# THE KIT'S DECKS
@pytest.mark.parametrize("case", ["built", "loads"])
def test_the_pixel_is_clean_under_the_kit_decks(case, request, tmp_path):
    design, _, _, gds, _ = request.getfixturevalue(case)
    rules, found = run_decks(gds, design.cell, tmp_path)
    assert SLOT_RULES <= set(rules)
    assert found == {}


def test_the_plate_cell_is_clean_under_the_kit_decks(tmp_path):
    gds = write_layout(plate_cell(), CELL, tmp_path, LAYERS)
    rules, found = run_decks(gds, CELL, tmp_path / "drc")
    assert SLOT_RULES <= set(rules)
    assert found == {}


@pytest.mark.parametrize("changes", [{"width": CAP_SLOT[0] + 20}, {"strap_space": 1540}])
def test_a_wider_plate_or_closer_straps_break_the_pad_space(changes, tmp_path):
    gds = write_layout(plate_cell(**changes), CELL, tmp_path, LAYERS)
    _, found = run_decks(gds, CELL, tmp_path / "drc", names=("back",))
    assert set(found) == {"TM1.b"}


def test_the_decks_fail_without_klayout(monkeypatch, tmp_path):
    monkeypatch.setattr(drc.shutil, "which", lambda name: None)
    with pytest.raises(DeckError, match="klayout"):
        run_decks(tmp_path / "none.gds", CELL, tmp_path)


def test_an_unreadable_or_foreign_report_fails(tmp_path):
    garbled = tmp_path / "garbled.lyrdb"
    garbled.write_text("<report-database><top-cell>")
    with pytest.raises(DeckError, match="cannot be read"):
        read_report(garbled, CELL)
    with pytest.raises(DeckError, match="cannot be read"):
        read_report(tmp_path / "missing.lyrdb", CELL)
    foreign = tmp_path / "foreign.lyrdb"
    foreign.write_text("<report-database><top-cell>other</top-cell><items/></report-database>")
    with pytest.raises(DeckError, match="no report on the cell"):
        read_report(foreign, CELL)
