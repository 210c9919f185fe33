import pytest

from arupix import ROOT
from arupix.errors import ArupixError, FieldError
from arupix.kits import kit_by_name
from arupix.runner import Corner, SimulationError, kit_header, load_corners, simulate

LIMITS = ROOT / "signoff" / "faps_sky130.limits.toml"
TYPICAL = Corner(name="tt", process="tt", vdd_v=3.3, temp_c=27.0)
DIVIDER = "v1 top 0 1.0\nr1 top middle 1k\nr2 middle 0 3k"


def test_corners_come_from_the_limits_file():
    corners = load_corners(LIMITS)
    assert list(corners) == ["tt", "ss_cold", "ff_hot"]
    assert corners["ss_cold"].vdd_v == pytest.approx(3.135)
    assert (corners["ss_cold"].res, corners["ss_cold"].cap) == ("high", "high")
    assert corners["ff_hot"].temp_k == pytest.approx(358.15)


def test_a_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 3.3\n")
    with pytest.raises(FieldError, match="corner\\[0\\].temp"):
        load_corners(path)
    path.write_text("[[corner]\n")
    with pytest.raises(ArupixError, match="not TOML"):
        load_corners(path)
    with pytest.raises(ArupixError, match="cannot read"):
        load_corners(tmp_path / "missing.toml")


def test_sky130_header_follows_the_corner():
    header = kit_header(kit_by_name("sky130A"), load_corners(LIMITS)["ss_cold"])
    assert "parameters_fet_ss.spice" in header
    assert "res_high__cap_high.spice" in header
    assert ".temp -20" in header and ".param vdd=3.135" in header


def test_unknown_kit_is_refused(tmp_path):
    with pytest.raises(FieldError, match="nokit"):
        simulate(tmp_path, "nokit", "divider", "", DIVIDER, "op\nwrite op.raw all", ["op.raw"])


def test_a_run_reads_its_raw_file(tmp_path):
    header = kit_header(kit_by_name("sky130A"), TYPICAL)
    run = simulate(tmp_path, "sky130A", "divider", header, DIVIDER, "op\nwrite op.raw all", ["op.raw"])
    assert float(run.vectors("op.raw")["v(middle)"][0]) == pytest.approx(0.75)
    assert "set num_threads=1" in run.deck.read_text()


def test_an_ngspice_error_fails_with_the_deck_and_log_named(tmp_path):
    header = kit_header(kit_by_name("sky130A"), TYPICAL)
    with pytest.raises(SimulationError, match="run.sp.*see .*run.log"):
        simulate(tmp_path, "sky130A", "divider", header, DIVIDER + "\nx1 top 0 nomodel", "op\nwrite op.raw all",
                 ["op.raw"])


def test_a_missing_raw_file_fails(tmp_path):
    header = kit_header(kit_by_name("sky130A"), TYPICAL)
    with pytest.raises(SimulationError, match="wrote no other.raw"):
        simulate(tmp_path, "sky130A", "divider", header, DIVIDER, "op\nwrite op.raw all", ["op.raw", "other.raw"])


def test_a_garbled_raw_file_fails(tmp_path):
    header = kit_header(kit_by_name("sky130A"), TYPICAL)
    run = simulate(tmp_path, "sky130A", "divider", header, DIVIDER, "op\nwrite op.raw all", ["op.raw"])
    (tmp_path / "op.raw").write_bytes(b"Title: nothing\nNo. Variables: x\n")
    with pytest.raises(SimulationError, match="op.raw"):
        run.vectors("op.raw")


def test_a_sky130_run_refuses_a_spiceinit_beside_it(tmp_path):
    (tmp_path / ".spiceinit").write_text("* left by another kit\n")
    with pytest.raises(SimulationError, match=".spiceinit"):
        simulate(tmp_path, "sky130A", "divider", "", DIVIDER, "op\nwrite op.raw all", ["op.raw"])
