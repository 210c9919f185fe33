import hashlib

import pytest

from arupix import ROOT
from arupix.cli import main
from arupix.errors import FieldError
from arupix.kits import KITS, kit_by_name
from arupix.runner import kit_header, load_corners

from test_bias import layer_digest

# Digests of the sky130 views as the flat package of 2fbc474 wrote them from the committed design
VIEWS = ROOT / "tests" / "cases" / "sky130_views.sha256"


def expected_views():
    pairs = [line.split("  ", 1) for line in VIEWS.read_text().splitlines() if line.strip()]
    return {name: digest for digest, name in pairs}


def test_the_sky130_build_writes_the_views_of_the_flat_package(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert main(["build", "specs/faps_sky130.yaml", "--build", str(tmp_path)]) == 0
    folder = tmp_path / "sky130"
    for name, digest in expected_views().items():
        path = folder / name
        found = layer_digest(path) if name.endswith(".gds") else hashlib.sha256(path.read_bytes()).hexdigest()
        assert found == digest, name


def test_an_unknown_kit_is_refused_by_name():
    with pytest.raises(FieldError, match="nokit"):
        kit_by_name("nokit")


@pytest.mark.parametrize("name", sorted(KITS))
def test_every_kit_gives_a_header_for_its_locked_corners(name):
    kit = kit_by_name(name)
    limits = ROOT / "signoff" / f"faps_{'sky130' if kit.signoff_kit == 'sky130' else 'sg13g2'}.limits.toml"
    for corner in load_corners(limits).values():
        header = kit_header(kit, corner)
        assert f".temp {corner.temp_c:g}" in header
        assert str(kit.root) in header


def test_only_sg13g2_runs_beside_a_start_up_file():
    assert kit_by_name("ihp-sg13g2").spiceinit
    assert kit_by_name("sky130A").spiceinit is None


def test_a_sky130_passive_corner_without_rescap_files_is_refused():
    kit = kit_by_name("sky130A")
    corner = load_corners(ROOT / "signoff" / "faps_sky130.limits.toml")["tt"]
    with pytest.raises(FieldError, match="res"):
        kit.model_lines(kit.root, corner.__class__(**{**corner.__dict__, "res": "low"}))


def test_an_sg13g2_passive_corner_outside_the_kit_is_refused():
    kit = kit_by_name("ihp-sg13g2")
    corner = load_corners(ROOT / "signoff" / "faps_sg13g2.limits.toml")["tt"]
    with pytest.raises(FieldError, match="cap"):
        kit.model_lines(kit.root, corner.__class__(**{**corner.__dict__, "cap": "high"}))
