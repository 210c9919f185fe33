import pytest
import yaml

from arupix.design import load_design, review_problems
from arupix.errors import FieldError
from arupix.netlist import render_pixel
from arupix.spec import load_spec, parse_spec

SPEC = "specs/faps_sky130.yaml"


def spec_data():
    with open(SPEC) as handle:
        return yaml.safe_load(handle)


def test_default_spec_reads():
    assert load_spec(SPEC).cells == 10


def test_missing_field_is_named():
    data = spec_data()
    del data["pitch_um"]
    with pytest.raises(FieldError, match="pitch_um"):
        parse_spec(data)


def test_value_just_past_bound_is_named():
    data = spec_data()
    data["cells"] = 11
    with pytest.raises(FieldError, match="cells"):
        parse_spec(data)


def test_unknown_kit_is_named():
    data = spec_data()
    data["kit"] = "nokit"
    with pytest.raises(FieldError, match="nokit"):
        parse_spec(data)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.yaml"
    path.write_text("kit: [sky130A\n")
    with pytest.raises(FieldError, match="YAML"):
        load_spec(path)


def test_schematic_is_nmos_only_without_multiplier():
    design = load_design("designs/faps_sky130.sized.yaml")
    assert review_problems(design) == []
    netlist = render_pixel(design)
    devices = [line for line in netlist.splitlines() if line.startswith("X")]
    # transistor units, MIM plates and the diode
    assert len(devices) == 27 + 11 + 1
    assert "pfet" not in netlist and "nwell" not in netlist
    assert not any(" m=" in line for line in devices)


def test_hold_capacitor_is_required_and_bounded():
    data = spec_data()
    del data["column"]["hold_capacitance_ff"]
    with pytest.raises(FieldError, match="column.hold_capacitance_ff"):
        parse_spec(data)
    data = spec_data()
    data["column"]["hold_capacitance_ff"] = 49.9
    with pytest.raises(FieldError, match="column.hold_capacitance_ff"):
        parse_spec(data)
    data = spec_data()
    data["column"]["resistance"] = 1.0
    with pytest.raises(FieldError, match="column.resistance"):
        parse_spec(data)


def test_the_reset_after_the_burst_is_required_and_bounded():
    data = spec_data()
    del data["burst"]["reset_after_burst_ns"]
    with pytest.raises(FieldError, match="burst.reset_after_burst_ns"):
        parse_spec(data)
    data = spec_data()
    data["burst"]["reset_after_burst_ns"] = 50.1
    with pytest.raises(FieldError, match="burst.reset_after_burst_ns"):
        parse_spec(data)
    data["burst"]["reset_after_burst_ns"] = 50.0
    assert parse_spec(data).burst["reset_after_burst_ns"] == 50.0


def test_sizing_crossings_are_a_list_of_names():
    data = spec_data()
    assert parse_spec(data).sizing_crossings == tuple(data["sizing_crossings"])
    del data["sizing_crossings"]
    assert parse_spec(data).sizing_crossings == ()
    data["sizing_crossings"] = "fs_cold_low_supply_high_cap"
    with pytest.raises(FieldError, match="field 'sizing_crossings'"):
        parse_spec(data)
    data["sizing_crossings"] = ["fs_cold_low_supply_high_cap", 3]
    with pytest.raises(FieldError, match=r"sizing_crossings\[1\]"):
        parse_spec(data)


def test_the_column_sink_is_required_and_drawable_in_the_kit():
    data = spec_data()
    del data["column"]["sink_w_um"]
    with pytest.raises(FieldError, match="column.sink_w_um"):
        parse_spec(data)
    data = spec_data()
    data["column"]["sink_w_um"] = 0.41
    with pytest.raises(FieldError, match="column.sink_w_um': 0.41 is below the least 0.42"):
        parse_spec(data)
    data["column"]["sink_w_um"] = 0.42
    data["column"]["sink_l_um"] = 0.49
    with pytest.raises(FieldError, match="column.sink_l_um': 0.49 is below the least 0.5"):
        parse_spec(data)
