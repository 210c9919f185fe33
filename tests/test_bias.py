import hashlib

import klayout.db as kdb
import pytest
import yaml

from arupix import ROOT
from arupix.bias import PORTS, parse_bias, render_bias
from arupix.cli import main
from arupix.design import load_design
from arupix.errors import FieldError
from arupix.kits import KITS
from arupix.layout import build_layout
from arupix.layout.sky130.bias import build_bias_layout, folds
from arupix.layout.sky130.technology import LAYERS, nm

CASE = "tests/cases/vrst_bias.yaml"
PIXEL_DIGEST = "tests/cases/faps_pixel_layers.sha256"
KIT = KITS["sky130A"]


def case_data():
    return yaml.safe_load((ROOT / CASE).read_text())


def with_mirror(units, w_um, l_um):
    data = case_data()
    for group in ("MPR", "MPO"):
        data["vrst_bias"][group].update(units=units, w_um=w_um, l_um=l_um)
    return data


def region(layout, cell, name, purpose="drawing"):
    index = layout.find_layer(*LAYERS[name][purpose])
    return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))


def layer_digest(path):
    """Hash of every layer's merged shapes and texts, blind to the GDS header's time stamp."""
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    digest = hashlib.sha256()
    for info in sorted(layout.layer_infos(), key=lambda info: (info.layer, info.datatype)):
        index = layout.find_layer(info)
        shapes = kdb.Region(cell.begin_shapes_rec(index)).merged()
        texts = [str(shape.text) for shape in cell.shapes(index).each() if shape.is_text()]
        digest.update(f"{info.layer}/{info.datatype}\n".encode())
        digest.update("\n".join(sorted(str(polygon) for polygon in shapes.each()) + sorted(texts)).encode())
    return digest.hexdigest()


# PARSING
def test_example_gives_one_unit_per_instance():
    bias = parse_bias(case_data(), CASE, KIT)
    assert [unit.name for unit in bias.units] == ["MR_0", "MR_1", "MPR_0", "MPR_1", "MPO_0", "MPO_1"]
    assert {unit.body for unit in bias.group("MR")} == {"GND"}
    assert {unit.body for unit in bias.group("MPO")} == {"VDD"}


def drop(section, group, key=None):
    if key is None:
        del section[group]
    else:
        del section[group][key]


ERRORS = [
    ("missing group", lambda section: drop(section, "MPO"), "vrst_bias.MPO"),
    ("missing field", lambda section: drop(section, "MR", "gate"), "vrst_bias.MR.gate"),
    ("unknown group", lambda section: section.update(MX=dict(section["MR"])), "vrst_bias.MX"),
    ("unknown kind", lambda section: section["MR"].update(kind="cmos"), "vrst_bias.MR.kind"),
    ("wrong kind", lambda section: section["MPR"].update(kind="nmos"), "vrst_bias.MPR.kind"),
    ("zero units", lambda section: section["MPR"].update(units=0), "vrst_bias.MPR.units"),
    ("fractional units", lambda section: section["MPO"].update(units=1.5), "vrst_bias.MPO.units"),
    ("width not a number", lambda section: section["MPR"].update(w_um="wide"), "vrst_bias.MPR.w_um"),
    ("width below minimum", lambda section: section["MPR"].update(w_um=0.3), "vrst_bias.MPR.w_um"),
    ("length below minimum", lambda section: section["MR"].update(l_um=0.15), "vrst_bias.MR.l_um"),
    ("net not a port", lambda section: section["MPO"].update(drain="OUT"), "vrst_bias.MPO.drain"),
    ("group not a mapping", lambda section: section.update(MR=[1, 2]), "vrst_bias.MR"),
]


@pytest.mark.parametrize("change, field", [(change, field) for _, change, field in ERRORS],
                         ids=[name for name, _, _ in ERRORS])
def test_bad_field_is_named(change, field):
    data = case_data()
    change(data["vrst_bias"])
    with pytest.raises(FieldError) as raised:
        parse_bias(data, CASE, KIT)
    assert raised.value.field == field


@pytest.mark.parametrize("section", [None, "MR MPR MPO", ["MR"]], ids=["missing", "text", "list"])
def test_missing_or_garbled_section(section):
    data = case_data()
    if section is None:
        del data["vrst_bias"]
    else:
        data["vrst_bias"] = section
    with pytest.raises(FieldError) as raised:
        parse_bias(data, CASE, KIT)
    assert raised.value.field == "vrst_bias"


# NETLIST
def test_netlist_has_each_unit_as_its_own_instance():
    bias = parse_bias(case_data(), CASE, KIT)
    lines = render_bias(bias, KIT, ROOT / CASE).splitlines()
    assert lines[0].startswith("* vrst_bias on sky130A, rendered by arupix from tests/cases/vrst_bias.yaml")
    assert lines[1] == ".subckt vrst_bias " + " ".join(PORTS)
    devices = [line.split() for line in lines if line.startswith("X")]
    assert [device[0] for device in devices] == [f"X{unit.name}" for unit in bias.units]
    wanted = {"MR": ["VRST", "VRST", "GND", "GND", KIT.nmos, "w=1.0", "l=0.5"],
              "MPR": ["IREF", "IREF", "VDD", "VDD", KIT.pmos, "w=2.0", "l=2.0"],
              "MPO": ["VRST", "IREF", "VDD", "VDD", KIT.pmos, "w=2.0", "l=2.0"]}
    for device in devices:
        assert device[1:] == wanted[device[0][1:].split("_")[0]]
    assert not any("m=" in line for line in lines)


# LAYOUT
MIRRORS = {"example": None, "one unit": (1, 2.0, 2.0), "four units of 4/4": (4, 4.0, 4.0)}


@pytest.fixture(scope="module", params=list(MIRRORS))
def drawn(request, tmp_path_factory):
    mirror = MIRRORS[request.param]
    data = case_data() if mirror is None else with_mirror(*mirror)
    bias = parse_bias(data, CASE, KIT)
    gds, report = build_bias_layout(bias, tmp_path_factory.mktemp("bias"))
    layout = kdb.Layout()
    layout.read(str(gds))
    return bias, layout, layout.cell(bias.cell), report


def test_mirror_folds_only_with_equal_pairs():
    assert folds(parse_bias(case_data(), CASE, KIT))
    assert folds(parse_bias(with_mirror(4, 4.0, 4.0), CASE, KIT))
    assert not folds(parse_bias(with_mirror(1, 2.0, 2.0), CASE, KIT))
    data = case_data()
    data["vrst_bias"]["MPO"]["l_um"] = 1.0
    assert not folds(parse_bias(data, CASE, KIT))


def test_every_port_is_labelled_on_met2(drawn):
    bias, layout, cell, _ = drawn
    for purpose in ("label", "pin"):
        index = layout.find_layer(*LAYERS["met2"][purpose])
        texts = {shape.text.string: shape.text for shape in cell.shapes(index).each() if shape.is_text()}
        assert sorted(texts) == sorted(bias.ports)
        for text in texts.values():
            point = kdb.Region(kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            assert not region(layout, cell, "met2").interacting(point).is_empty()


def test_gates_follow_the_design(drawn):
    bias, layout, cell, _ = drawn
    gates = (region(layout, cell, "diff") & region(layout, cell, "poly")).merged()
    well = region(layout, cell, "nwell")
    for kind, implant in (("nmos", "nsdm"), ("pmos", "psdm")):
        units = [unit for unit in bias.units if unit.kind == kind]
        placed = gates.interacting(well) if kind == "pmos" else gates.not_interacting(well)
        drawn_sizes = sorted((box.height(), box.width()) for box in (polygon.bbox() for polygon in placed.each()))
        assert drawn_sizes == sorted((nm(unit.w_um), nm(unit.l_um)) for unit in units)
        assert (placed - region(layout, cell, implant)).is_empty()
    assert (well - region(layout, cell, "hvi")).is_empty()
    assert (gates - region(layout, cell, "hvi")).is_empty()


def test_one_well_with_its_taps(drawn):
    _, layout, cell, report = drawn
    well = region(layout, cell, "nwell").merged()
    assert well.count() == 1
    taps = region(layout, cell, "tap")
    assert not (taps & well & region(layout, cell, "nsdm")).is_empty()
    assert not (taps - well & region(layout, cell, "psdm")).is_empty()
    assert report.read_text().strip().endswith("none")


# PIXEL AND BUILD
def test_pixel_layout_is_unchanged(tmp_path):
    """Update the stored digest only with a deliberate change of the pixel's layout."""
    gds, _ = build_layout(load_design(ROOT / "designs/faps_sky130.sized.yaml"), tmp_path)
    assert layer_digest(gds) == (ROOT / PIXEL_DIGEST).read_text().strip()


def test_build_writes_the_bias_views(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert main(["build", "specs/faps_sky130.yaml", "--design", CASE, "--build", str(tmp_path)]) == 0
    for name in ("vrst_bias.spice", "vrst_bias.gds", "vrst_bias.layout.md", "faps_pixel.gds"):
        assert (tmp_path / "sky130" / name).exists()


def test_a_design_without_the_section_is_refused_by_name(tmp_path, monkeypatch, capsys):
    data = yaml.safe_load((ROOT / CASE).read_text())
    del data["vrst_bias"]
    design = tmp_path / "design.yaml"
    design.write_text(yaml.safe_dump(data))
    monkeypatch.chdir(ROOT)
    assert main(["build", "specs/faps_sky130.yaml", "--design", str(design), "--no-layout", "--build",
                 str(tmp_path)]) == 2
    assert "vrst_bias" in capsys.readouterr().err
    assert not (tmp_path / "sky130" / "vrst_bias.spice").exists()


def test_the_reference_current_is_read_and_checked():
    from arupix.design import parse_design
    data = yaml.safe_load((ROOT / CASE).read_text())
    assert parse_design(data, "case").bias["reference_current_ua"] == 28.7
    for value, message in ((None, "missing"), ("high", "must be a number"), (0.05, "must be from 0.1")):
        broken = yaml.safe_load((ROOT / CASE).read_text())
        if value is None:
            del broken["bias"]["reference_current_ua"]
        else:
            broken["bias"]["reference_current_ua"] = value
        with pytest.raises(FieldError, match=message) as caught:
            parse_design(broken, "case")
        assert "bias.reference_current_ua" in str(caught.value)
