import copy

import klayout.db as kdb
import pytest
import yaml

from arupix import ROOT
from arupix.bias import parse_bias
from arupix.design import load_design
from arupix.errors import FieldError
from arupix.kits import KITS
from arupix.layout import build_layout
from arupix.layout.sg13g2.bias import BiasBuilder, build_bias_layout, folds
from arupix.layout.sg13g2.drc import run_decks
from arupix.layout.sg13g2.technology import LAYERS, nm
from test_bias import layer_digest

DESIGN = "designs/faps_sg13g2.sized.yaml"
PIXEL_DIGEST = "tests/cases/faps_pixel_sg13g2_layers.sha256"
KIT = KITS["ihp-sg13g2"]


def design_data():
    return yaml.safe_load((ROOT / DESIGN).read_text())


def variant(changes):
    data = copy.deepcopy(design_data())
    for group, values in changes.items():
        data["vrst_bias"][group].update(values)
    return parse_bias(data, "variant.yaml", KIT)


def region(layout, cell, name, purpose="drawing"):
    index = layout.find_layer(*LAYERS[name][purpose])
    return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))


MIRRORS = {"design": {}, "one unit": {"MPR": {"units": 1}, "MPO": {"units": 1}},
           "unequal lengths": {"MPO": {"l_um": 1.0}}}


@pytest.fixture(scope="module", params=list(MIRRORS))
def drawn(request, tmp_path_factory):
    bias = variant(MIRRORS[request.param])
    gds, report = build_bias_layout(bias, tmp_path_factory.mktemp("bias"))
    layout = kdb.Layout()
    layout.read(str(gds))
    return bias, layout, layout.cell(bias.cell), report


# THE COMMITTED DESIGN
def test_the_design_is_drawn_folded(tmp_path):
    bias = load_design(ROOT / DESIGN).reference_bias
    assert folds(bias)
    gds, report = build_bias_layout(bias, tmp_path)
    assert gds == tmp_path / "ihp-sg13g2" / "vrst_bias.gds"
    assert "This layout is folded." in report.read_text()


def test_every_port_is_labelled_on_metal2(drawn):
    bias, layout, cell, _ = drawn
    for purpose in ("label", "pin"):
        index = layout.find_layer(*LAYERS["metal2"][purpose])
        texts = {shape.text.string: shape.text for shape in cell.shapes(index).each() if shape.is_text()}
        assert sorted(texts) == sorted(bias.ports)
        for text in texts.values():
            point = kdb.Region(kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            assert not region(layout, cell, "metal2").interacting(point).is_empty()


def test_gates_follow_the_design(drawn):
    bias, layout, cell, _ = drawn
    gates = (region(layout, cell, "activ") & region(layout, cell, "gatpoly")).merged()
    well = region(layout, cell, "nwell")
    for kind in ("nmos", "pmos"):
        units = [unit for unit in bias.units if unit.kind == kind]
        placed = gates.interacting(well) if kind == "pmos" else gates.not_interacting(well)
        sizes = sorted((box.height(), box.width()) for box in (polygon.bbox() for polygon in placed.each()))
        assert sizes == sorted((nm(unit.w_um), nm(unit.l_um)) for unit in units)
    pmos = gates & well
    assert (pmos - region(layout, cell, "psd")).is_empty()
    assert (gates - pmos & region(layout, cell, "psd")).is_empty()
    assert (gates - region(layout, cell, "thickgateox")).is_empty()


def test_the_well_holds_only_the_pmos_and_its_taps(drawn):
    bias, layout, cell, report = drawn
    well = region(layout, cell, "nwell").merged()
    assert well.count() == 1
    activ, psd, poly = region(layout, cell, "activ"), region(layout, cell, "psd"), region(layout, cell, "gatpoly")
    inside = activ.interacting(well)
    assert (inside - well).is_empty()
    pmos = inside.interacting(poly)
    taps = inside.not_interacting(poly)
    assert (pmos - psd).is_empty()
    assert not taps.is_empty() and (taps & psd).is_empty()
    mirror = [unit for unit in bias.units if unit.kind == "pmos"]
    assert (pmos & poly).merged().count() == len(mirror)
    assert report.read_text().strip().endswith("none")


# DESIGNS THAT DO NOT FIT
@pytest.mark.parametrize("changes, field", [
    ({"MPO": {"units": 8, "w_um": 4.0, "l_um": 4.0}}, "vrst_bias.MPO.units"),
    ({"MPR": {"units": 1, "l_um": 13.0}, "MPO": {"units": 1, "l_um": 13.0}}, "vrst_bias.MPR.l_um"),
    ({"MPR": {"w_um": 9.0}, "MPO": {"w_um": 9.0}}, "vrst_bias.MPR.w_um"),
    ({"MR": {"w_um": 20.0}}, "vrst_bias.MR.w_um"),
    ({"MPO": {"drain": "IREF"}}, "vrst_bias.MPO.drain"),
], ids=["mirror too wide", "mirror too long", "mirror too high", "replica too high", "another circuit"])
def test_a_design_that_does_not_fit_is_refused_by_name(changes, field):
    with pytest.raises(FieldError) as raised:
        BiasBuilder(variant(changes)).build()
    assert raised.value.field == field


# THE PIXEL
def test_pixel_layout_is_unchanged(tmp_path):
    """Update the stored digest only with a deliberate change of the pixel's layout."""
    gds, _ = build_layout(load_design(ROOT / DESIGN), tmp_path)
    assert layer_digest(gds) == (ROOT / PIXEL_DIGEST).read_text().strip()



# THE KIT'S DECKS
def test_the_design_is_clean_under_the_kit_decks(tmp_path):
    bias = load_design(ROOT / DESIGN).reference_bias
    gds, _ = build_bias_layout(bias, tmp_path)
    rules, found = run_decks(gds, bias.cell, tmp_path / "drc")
    assert {"NW.c1", "NW.d1", "NW.e1", "pSD.i1", "TGO.c"} <= set(rules)
    assert found == {}
