from pathlib import Path

import pytest

from arupix.cli import main
from arupix.couplings import line_couplings, measure_couplings
from arupix.errors import ArupixError

CASES = Path(__file__).resolve().parent / "cases"
PIXEL = CASES / "couplings_pixel.spice"


def aggressors(victim):
    return [coupling.net for coupling in victim.aggressors]


def test_hand_calculation_at_full_rail():
    pd = measure_couplings(PIXEL, cells=1)[0]
    assert pd.net == "pd"
    assert pd.aggressors[0].net == "SAMPLE1"
    assert pd.aggressors[0].capacitance_f == pytest.approx(1.14e-15)
    assert pd.aggressors[0].electrons == pytest.approx(23481, rel=1e-3)
    assert pd.ground_capacitance_f == pytest.approx(2e-15)


def test_both_terminal_orders_are_summed():
    pd = measure_couplings(PIXEL, cells=1)[0]
    assert aggressors(pd) == ["SAMPLE1", "RST", "ni"]
    assert pd.aggressors[1].capacitance_f == pytest.approx(0.5e-15)


def test_victims_count_as_aggressors_and_ties_go_by_name():
    _, ow, s0 = measure_couplings(PIXEL, cells=1)
    assert aggressors(ow) == ["COL", "s0", "WRITE_INPUT"]
    assert aggressors(s0) == ["SAMPLE0", "nl", "ow"]
    assert s0.ground_capacitance_f == pytest.approx(30e-15)


@pytest.mark.parametrize("name", ["couplings_larger_first.spice", "couplings_larger_last.spice"])
def test_largest_aggressor_first_in_either_file_order(name):
    pd = measure_couplings(CASES / name, cells=1)[0]
    assert aggressors(pd) == ["SAMPLE0", "RST"]


def test_supplies_are_never_aggressors():
    victims = measure_couplings(PIXEL, cells=1, top=10)
    listed = {coupling.net for victim in victims for coupling in victim.aggressors}
    assert listed.isdisjoint({"GND", "VDD", "VRST", "TRIM0", "TRIM1"})


@pytest.mark.parametrize("name, message", [
    ("couplings_bad_value.spice", "line 2: .*'1.2x' is not a number"),
    ("couplings_bad_fields.spice", "line 2: .*3 fields"),
    ("couplings_negative.spice", "line 2: .*negative"),
    ("couplings_no_pd.spice", "net 'pd'"),
    ("couplings_no_capacitor.spice", "no capacitor"),
    ("absent.spice", "cannot read"),
])
def test_bad_netlist_fails(name, message):
    with pytest.raises(ArupixError, match=f"{name}: {message}"):
        measure_couplings(CASES / name, cells=1)


def test_missing_storage_node_fails():
    with pytest.raises(ArupixError, match="net 's1'"):
        measure_couplings(PIXEL, cells=2)


@pytest.mark.parametrize("options", [{"cells": 0}, {"top": 0}, {"vdd_v": 0.0}])
def test_option_just_past_limit_fails(options):
    with pytest.raises(ArupixError):
        measure_couplings(PIXEL, **{"cells": 1, **options})


def test_cli_writes_table(tmp_path, capsys):
    output = tmp_path / "couplings.md"
    assert main(["couplings", str(PIXEL), "--cells", "1", "--output", str(output)]) == 0
    table = output.read_text()
    assert str(PIXEL) in table.splitlines()[0]
    assert "| pd | 2.000 | SAMPLE1 | 1.140 | 23,481 |" in table
    assert "pd: worst aggressor SAMPLE1" in capsys.readouterr().out


def test_cli_fails_on_garbled_netlist(capsys):
    assert main(["couplings", str(CASES / "couplings_bad_value.spice"), "--cells", "1"]) == 2
    error = capsys.readouterr().err
    assert error.startswith("arupix: ") and error.count("\n") == 1


# SWITCHING LINES
LINES = CASES / "couplings_lines.spice"


def test_line_table_sums_both_orders_and_reads_zero_where_no_capacitor():
    nodes, lines, table = line_couplings(LINES, cells=1)
    assert nodes == ["pd", "ow", "nl", "s0"]
    assert lines == ["RST", "INJ", "WRITE_INPUT", "WRITE_LOAD", "READ", "SAMPLE0"]
    assert table["pd", "RST"] == pytest.approx(0.2e-15)
    assert table["s0", "SAMPLE0"] == pytest.approx(0.12e-15)
    assert table["ow", "READ"] == 0.0


def test_line_table_needs_every_line_and_node():
    with pytest.raises(ArupixError, match="net 's1'"):
        line_couplings(LINES, cells=2)
    with pytest.raises(ArupixError, match="net 'inj'"):
        line_couplings(PIXEL, cells=1)


def test_line_table_renders_in_femtofarads(tmp_path):
    output = tmp_path / "lines.md"
    assert main(["couplings", str(LINES), "--cells", "1", "--lines", "--output", str(output)]) == 0
    rows = output.read_text().splitlines()
    assert rows[2] == "| line | pd | ow | nl | s0 |"
    assert "| RST | 0.200 | 0.000 | 0.000 | 0.000 |" in rows
