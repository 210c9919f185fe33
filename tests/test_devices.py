import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator

from arupix import ROOT, equations
from arupix.devices import (CACHE_VARIABLE, DIODE_V, JUNCTION_V, NOISE_VDS_V, NOISE_VGS_V, NOISE_VSB_V, SHAPES, VDS_V,
                            VGS_V, VSB_V, Entry, Geometry, GridInterpolator, Junction, Plate, TableError, cache_folder,
                            device_tables, entry_key, read_entry)
from arupix.equations import BOLTZMANN_J_PER_K, EquationError
from arupix.kits import kit_by_name
from arupix.runner import kit_header, load_corners

LIMITS = ROOT / "signoff" / "faps_sky130.limits.toml"
CACHE = cache_folder()
SWITCH = Geometry(1.0, 0.5)


@pytest.fixture(scope="module")
def typical():
    corner = load_corners(LIMITS)["tt"]
    header = kit_header(kit_by_name("sky130A"), corner)
    tables = device_tables("sky130A", corner.name, corner.temp_c, header, [SWITCH],
                           junctions=[Junction(1.0, 0.5, 0.355, 2.71)], diodes=[Plate(4.0, 8.0)],
                           capacitors=[Plate(1.0, 1.0)], cache=CACHE)
    return corner, header, tables


def _operating_point(header, vgs, vds, vsb, tmp_path):
    deck = tmp_path / "point.sp"
    names = ["id", "gm", "gmb", "gds"]
    prints = " ".join(kit_by_name("sky130A").device_vector("xm", name) for name in names)
    deck.write_text(f"one bias point\n{header}\nvg g 0 {vgs}\nvd d 0 {vds}\nvb b 0 {-vsb}\n"
                    "xm d g 0 b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n"
                    f".control\nset num_threads=1\nop\nprint {prints}\n.endc\n.end\n")
    text = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path).stdout
    values = [float(value) for value in re.findall(r"\] = (\S+)", text)]
    assert len(values) == len(names), text
    return dict(zip(names, values))


def test_table_between_grid_points_agrees_with_ngspice(typical, tmp_path):
    _, header, tables = typical
    table = tables.transistor(1.0, 0.5)
    for vgs, vds, vsb in [(1.237, 1.411, 0.063), (1.861, 0.0371, 1.517)]:
        direct = _operating_point(header, vgs, vds, vsb, tmp_path)
        for name, value in direct.items():
            assert table(name, vgs, vds, vsb) == pytest.approx(value, rel=0.01), name


def _channel_noise(header, vgs, vsb, tmp_path):
    deck = tmp_path / "noise.sp"
    deck.write_text(f"one switch's channel noise\n{header}\nvg g 0 {vgs} ac 1\nvd d 0 0\nvb b 0 {-vsb}\n"
                    "vsense d dd 0\nxm dd g 0 b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\nhsense out 0 vsense 1\n"
                    "rout out 0 1e12\n.control\nset num_threads=1\nnoise v(out) vg lin 1 1e8 1e8 1\n"
                    "print onoise.m.xm.msky130_fd_pr__nfet_g5v0d10v5.id\n.endc\n.end\n")
    text = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path).stdout
    values = re.findall(r"\.id = (\S+)", text)
    assert len(values) == 1, text
    return float(values[0]) ** 2


def test_switch_noise_is_the_kits_own(typical, tmp_path):
    corner, header, tables = typical
    table = tables.transistor(1.0, 0.5)
    # a point on the noise grid and the switch's write bias between grid points
    for vgs, vsb, tolerance in [(1.8, 1.2, 1e-4), (1.79, 1.51, 0.05)]:
        assert table("noise", vgs, 0.0, vsb) == pytest.approx(_channel_noise(header, vgs, vsb, tmp_path), rel=tolerance,
                                                            abs=0)
    values = table.bias(1.79, 0.0, 1.51)
    ratio = values["noise"] / (4 * BOLTZMANN_J_PER_K * corner.temp_k * values["gds"])
    # the kit's fully-on nfet_g5v0d10v5 reads well under 4kT gds
    assert 0.5 < ratio < 0.9


def _flicker(header, vgs, vds, vsb, tmp_path):
    deck = tmp_path / "flicker.sp"
    deck.write_text(f"one device's flicker noise\n{header}\nvg g 0 {vgs} ac 1\nvd d 0 {vds}\nvb b 0 {-vsb}\n"
                    "vsense d dd 0\nxm dd g 0 b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\nhsense out 0 vsense 1\n"
                    "rout out 0 1e12\n.control\nset num_threads=1\nnoise v(out) vg lin 2 1e6 1e8 1\n"
                    "setplot noise1\nprint onoise.m.xm.msky130_fd_pr__nfet_g5v0d10v5.1overf\n.endc\n.end\n")
    text = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path).stdout
    values = re.findall(r"^\d+\s+1\.000000e\+0[68]\s+(\S+)", text, re.MULTILINE)
    assert len(values) == 2, text
    return [float(value) ** 2 for value in values]


# pytest.approx adds an absolute tolerance of 1e-12 unless it is given, which would pass any pair of densities, so
# every comparison of densities sets abs=0.
@pytest.mark.parametrize("vgs, vds, tolerance", [
    (1.1, 1.0, 1e-4),
    pytest.param(1.0956, 1.0366, 0.01, marks=pytest.mark.xfail(
        strict=True, reason="the noise grid reads the flicker density 1.3% low at MIN's write bias at tt")),
    pytest.param(1.05, 1.25, 0.05, marks=pytest.mark.xfail(
        strict=True, reason="the 0.1 V VGS step of the noise grid reads the flicker density 7% low midway")),
], ids=["grid_point", "input_write_bias_at_tt", "midway_between_grid_points"])
def test_flicker_is_the_kits_own(typical, tmp_path, vgs, vds, tolerance):
    _, header, tables = typical
    table = tables.transistor(1.0, 0.5)
    low, high = _flicker(header, vgs, vds, 0.0, tmp_path)
    assert table("flicker_exponent", vgs, vds, 0.0) == pytest.approx(math.log(low / high) / math.log(100), abs=1e-4)
    # the kit's card: fnoimod 1 with noia alone and ef 0.89
    assert table("flicker_exponent", vgs, vds, 0.0) == pytest.approx(0.89, abs=1e-4)
    assert table("flicker", vgs, vds, 0.0) == pytest.approx(low, rel=tolerance, abs=0)


def test_plates_and_diode(typical):
    _, _, tables = typical
    # the kit widens each side of the plate by 0.15 um at 2 fF/um2
    assert tables.capacitor(1.0, 1.0) == pytest.approx(2e-15 * 1.15 * 1.15, rel=0.01)
    assert tables.diode(4.0, 8.0, 0.5) > tables.diode(4.0, 8.0, 2.0) > 0
    assert tables.junction(1.0, 0.5, 0.355, 2.71, 0.5) > tables.junction(1.0, 0.5, 0.355, 2.71, 2.0) > 0


def test_queries_off_the_grid_or_untabled_fail(typical):
    _, _, tables = typical
    table = tables.transistor(1.0, 0.5)
    with pytest.raises(TableError, match="negative"):
        table("gm", 1.0, -0.1, 0.0)
    with pytest.raises(TableError, match="off the characterised grid"):
        table("gm", 1.0, 1.0, 3.5)
    with pytest.raises(TableError, match="not finite"):
        table("gm", float("nan"), 1.0, 0.0)
    with pytest.raises(TableError, match="no table"):
        tables.transistor(2.0, 0.5)
    assert np.isnan(table.bias(-1.5, 1.0, 0.0)["noise"])
    assert np.isnan(table.bias(-1.5, 1.0, 0.0)["flicker"])
    assert np.isnan(table.bias(-1.5, 1.0, 0.0)["flicker_exponent"])


def test_reads_just_past_each_edge_of_the_grid_fail(typical):
    _, _, tables = typical
    table = tables.transistor(1.0, 0.5)
    table("gm", VGS_V[0], 0.0, VSB_V[0])
    table("gm", VGS_V[-1], VDS_V[-1], VSB_V[-1])
    table("noise", NOISE_VGS_V[-1], NOISE_VDS_V[-1], NOISE_VSB_V[-1])
    table("flicker_exponent", NOISE_VGS_V[-1], NOISE_VDS_V[-1], NOISE_VSB_V[-1])
    past = 1e-3
    noise_axes = (NOISE_VGS_V, NOISE_VDS_V, NOISE_VSB_V)
    for name, axes, (vgs, vds, vsb) in [("gm", (VGS_V, VDS_V, VSB_V), (1.0, 1.0, 1.0)),
                                        ("noise", noise_axes, (1.0, 1.0, 1.0)),
                                        ("flicker", noise_axes, (1.0, 1.0, 1.0)),
                                        ("flicker_exponent", noise_axes, (1.0, 1.0, 1.0))]:
        for point in [(axes[0][0] - past, vds, vsb), (axes[0][-1] + past, vds, vsb), (vgs, axes[1][-1] + past, vsb),
                      (vgs, vds, axes[2][0] - past), (vgs, vds, axes[2][-1] + past)]:
            with pytest.raises(TableError, match="off the characterised grid"):
                table(name, *point)
    with pytest.raises(TableError, match="off the characterised range"):
        tables.junction(1.0, 0.5, 0.355, 2.71, JUNCTION_V[-1] + past)
    with pytest.raises(TableError, match="off the characterised range"):
        tables.diode(4.0, 8.0, DIODE_V[0] - past)


def test_missing_and_garbled_entries_fail(tmp_path):
    entry = _entry(HEADER_A, SWITCH)
    with pytest.raises(TableError, match="missing.npz: no device table entry"):
        read_entry(tmp_path / "missing.npz", entry)
    garbled = tmp_path / "garbled.npz"
    garbled.write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(TableError, match="garbled.npz: garbled"):
        read_entry(garbled, entry)


def _switch_entry(typical):
    corner, header, tables = typical
    entry = _entry(header, SWITCH)
    return entry, Path(tables.source) / entry.file_name


@pytest.mark.parametrize("quantity", ["gm", "flicker", "flicker_high"])
def test_an_entry_without_a_quantity_fails(typical, tmp_path, quantity):
    entry, source = _switch_entry(typical)
    truncated = tmp_path / "truncated.npz"
    with np.load(source) as archive:
        arrays = {key: archive[key] for key in archive.files if key != quantity}
    np.savez(truncated, **arrays)
    with pytest.raises(TableError, match="truncated.npz: garbled"):
        read_entry(truncated, entry)


def test_entries_are_kept_in_single_precision(typical):
    _, source = _switch_entry(typical)
    with np.load(source) as archive:
        assert {archive[name].dtype for name in ("noise", "flicker", "flicker_high", "gm")} == {np.dtype(np.float32)}


def test_negative_noise_from_the_kit_fails_in_the_equations(typical, tmp_path):
    entry, source = _switch_entry(typical)
    folder = tmp_path / "sky130A" / "tt"
    folder.mkdir(parents=True)
    with np.load(source) as archive:
        arrays = {key: archive[key].copy() for key in archive.files}
    arrays["noise"][:] = -1e-24
    np.savez(folder / entry.file_name, **arrays)
    corner, header, _ = typical
    tables = device_tables("sky130A", corner.name, corner.temp_c, header, [SWITCH], cache=tmp_path)
    values = tables.transistor(1.0, 0.5).bias(1.8, 0.0, 0.0)
    assert np.isnan(values["noise"])
    with pytest.raises(EquationError, match="s_switch_a2_per_hz"):
        equations.switch_variance_v2(g_out_s=8e-6, c_stray_f=15e-15, g_switch_s=values["gds"], c_cell_f=75e-15,
                                     s_switch_a2_per_hz=values["noise"])


@pytest.mark.parametrize("part, value, name", [("flicker", -1e-22, "s_flicker_a2_per_hz"),
                                               ("flicker", np.nan, "s_flicker_a2_per_hz"),
                                               ("flicker", np.inf, "s_flicker_a2_per_hz"),
                                               ("flicker_high", -1e-24, "flicker_exponent"),
                                               ("flicker_high", np.nan, "flicker_exponent")])
def test_a_garbled_flicker_density_from_the_kit_fails_in_the_equations(typical, tmp_path, part, value, name):
    entry, source = _switch_entry(typical)
    folder = tmp_path / "sky130A" / "tt"
    folder.mkdir(parents=True)
    with np.load(source) as archive:
        arrays = {key: archive[key].copy() for key in archive.files}
    arrays[part][:] = value
    np.savez(folder / entry.file_name, **arrays)
    corner, header, _ = typical
    tables = device_tables("sky130A", corner.name, corner.temp_c, header, [SWITCH], cache=tmp_path)
    values = tables.transistor(1.0, 0.5).bias(1.1, 1.0, 0.0)
    with pytest.raises(EquationError, match=name):
        equations.flicker_pair_variance_v2(g_out_s=80e-6, c_stray_f=20e-15, g_switch_s=2.7e-4, c_cell_f=78e-15,
                                           s_flicker_a2_per_hz=values["flicker"],
                                           flicker_exponent=values["flicker_exponent"], spacing_s=100e-9)


# CACHE ENTRIES
HEADER_A = "* sky130A at tt\n.temp 27\n.param vdd=3.3\n"
HEADER_B = "* sky130A at tt\n.temp 85\n.param vdd=3.3\n"
SECOND = Geometry(2.0, 0.5)


def _entry(header, device, kind="transistor"):
    return Entry(kind, device, entry_key(kit_by_name("sky130A"), header, kind, device))


def _fake_arrays(entry):
    return {name: np.full(shape, 1e-6) for name, shape in SHAPES[entry.kind].items()}


@pytest.fixture
def asked(monkeypatch):
    """The entries that each characterisation run was asked for, with made-up values in place of ngspice's."""
    from arupix import devices
    runs = []

    def characterise(kit_name, corner_name, header, entries, folder):
        runs.append([entry.device for entry in entries])
        return {entry: _fake_arrays(entry) for entry in entries}

    monkeypatch.setattr(devices, "characterise", characterise)
    return runs


def test_a_second_call_characterises_only_the_new_geometry(asked, tmp_path):
    device_tables("sky130A", "tt", 27.0, HEADER_A, [SWITCH], cache=tmp_path)
    tables = device_tables("sky130A", "tt", 27.0, HEADER_A, [SECOND, SWITCH], cache=tmp_path)
    device_tables("sky130A", "tt", 27.0, HEADER_A, [SWITCH, SECOND], cache=tmp_path)
    assert asked == [[SWITCH], [SECOND]]
    assert set(tables.transistors) == {SWITCH, SECOND}


def test_an_entry_of_another_header_is_not_reused(asked, tmp_path):
    device_tables("sky130A", "tt", 27.0, HEADER_A, [SWITCH], cache=tmp_path)
    device_tables("sky130A", "tt", 27.0, HEADER_B, [SWITCH], cache=tmp_path)
    assert asked == [[SWITCH], [SWITCH]]
    first, second = (_entry(header, SWITCH) for header in (HEADER_A, HEADER_B))
    assert first.key != second.key
    # A file of the other header under this header's name is refused.
    folder = tmp_path / "sky130A" / "tt"
    (folder / first.file_name).replace(folder / second.file_name)
    with pytest.raises(TableError, match=re.escape(second.file_name) + ": holds another entry"):
        device_tables("sky130A", "tt", 27.0, HEADER_B, [SWITCH], cache=tmp_path)


def test_a_signoff_header_finds_the_entries_of_the_project_header(asked, tmp_path):
    signoff_header = "* tt\n.option seed=1 \n.temp 27\n.param vdd=3.3\n"
    device_tables("sky130A", "tt", 27.0, HEADER_A, [SWITCH], cache=tmp_path)
    device_tables("sky130A", "tt", 27.0, signoff_header, [SWITCH], cache=tmp_path)
    assert asked == [[SWITCH]]


@pytest.mark.parametrize("other, shared", [
    (".option seed = 7 rshunt=1e14\n.temp 27\n", True),
    ("* another comment\n.options rshunt=1e14 SEED=3\n.temp 27\n", True),
    (".option seed=1 rshunt=1e12\n.temp 27\n", False),
    (".option seed=1\n.temp 27\n", False),
    (".option seed=1 rshunt=1e14\n.temp 27\n.param vdd=3.135\n", False),
])
def test_only_comments_and_the_seed_leave_the_key(other, shared):
    first = _entry(".option seed=1 rshunt=1e14\n.temp 27\n", SWITCH)
    assert (first.key == _entry(other, SWITCH).key) is shared


def test_a_garbled_entry_fails_with_its_file(asked, tmp_path):
    device_tables("sky130A", "tt", 27.0, HEADER_A, [SWITCH], junctions=[Junction(1.0, 0.5, 0.355, 2.71)],
                  cache=tmp_path)
    junction = _entry(HEADER_A, Junction(1.0, 0.5, 0.355, 2.71), "junction")
    path = tmp_path / "sky130A" / "tt" / junction.file_name
    path.write_bytes(path.read_bytes()[:100])
    with pytest.raises(TableError, match=re.escape(str(path)) + ": garbled"):
        device_tables("sky130A", "tt", 27.0, HEADER_A, [SWITCH], junctions=[Junction(1.0, 0.5, 0.355, 2.71)],
                      cache=tmp_path)


def test_an_entry_that_the_run_did_not_write_fails(monkeypatch, tmp_path):
    from arupix import devices
    monkeypatch.setattr(devices, "characterise", lambda *arguments: {})
    with pytest.raises(TableError, match="no device table entry"):
        device_tables("sky130A", "tt", 27.0, HEADER_A, [SWITCH], cache=tmp_path)


def test_the_environment_names_the_cache(asked, tmp_path, monkeypatch):
    monkeypatch.setenv(CACHE_VARIABLE, str(tmp_path / "shared"))
    assert cache_folder() == tmp_path / "shared"
    assert cache_folder(tmp_path / "given") == tmp_path / "given"
    device_tables("sky130A", "tt", 27.0, HEADER_A, [SWITCH])
    assert (tmp_path / "shared" / "sky130A" / "tt" / _entry(HEADER_A, SWITCH).file_name).exists()
    monkeypatch.setenv(CACHE_VARIABLE, "build/devices")
    with pytest.raises(TableError, match=f"{CACHE_VARIABLE}: 'build/devices' is not an absolute folder"):
        cache_folder()
    monkeypatch.setenv(CACHE_VARIABLE, "")
    with pytest.raises(TableError, match=CACHE_VARIABLE):
        cache_folder()
    monkeypatch.delenv(CACHE_VARIABLE)
    assert cache_folder() == Path("build/devices")


def _noise_log(stem, skip=0):
    lines = [f"noise_point {stem} {-vsb:g} {vds:g} {vgs:g} 1e-24 3e-22 5e-24" for vsb in NOISE_VSB_V
             for vds in NOISE_VDS_V for vgs in NOISE_VGS_V]
    return "\n".join(lines[skip:])


def test_the_noise_loop_is_read_per_device(tmp_path):
    from arupix.devices import NOISE_PARTS, _read_noise
    log = tmp_path / "run.log"
    noise = _read_noise(_noise_log("e1") + "\n" + _noise_log("e0").replace(" 1e-24", " 2e-24"), "e0", log)
    assert set(noise) == set(NOISE_PARTS) == {"noise", "flicker", "flicker_high"}
    assert all(noise[name].shape == SHAPES["transistor"][name] for name in NOISE_PARTS)
    assert np.all(noise["noise"] == 2e-24) and np.all(noise["flicker"] == 3e-22) and np.all(noise["flicker_high"] == 5e-24)
    points = len(NOISE_VSB_V) * len(NOISE_VDS_V) * len(NOISE_VGS_V)
    with pytest.raises(TableError, match=f"run.log: the noise loop of e0 printed {points - 1} of {points} points"):
        _read_noise(_noise_log("e0", skip=1), "e0", log)
    with pytest.raises(TableError, match="run.log: unparsed noise line"):
        _read_noise(_noise_log("e0") + "\nnoise_point e0 0 0 0.2 1e-24 3e-22", "e0", log)
    with pytest.raises(TableError, match="run.log: unparsed noise line"):
        _read_noise(_noise_log("e0") + "\nnoise_point e0 0 0 0.2 1e-24 3e-22 nan-ish", "e0", log)


def test_the_noise_loop_reads_both_parts_at_both_frequencies():
    from arupix import devices
    _, control, _ = devices.DECKS["transistor"](kit_by_name("sky130A"), SWITCH, "e0")
    lines = [line.strip() for line in control]
    assert "noise v(no) vg lin 2 1e+06 1e+08 1" in lines
    assert "let thermal = onoise.m.xn.msky130_fd_pr__nfet_g5v0d10v5.id^2" in lines
    assert "let flicker = onoise.m.xn.msky130_fd_pr__nfet_g5v0d10v5.1overf^2" in lines


def test_benches_that_start_together_characterise_once(tmp_path, monkeypatch):
    import threading
    import time

    from arupix import devices

    calls = []

    def characterise_once(kit_name, corner_name, header, entries, folder):
        calls.append(entries)
        time.sleep(0.5)
        for entry in entries:
            (folder / entry.file_name).write_bytes(b"tables")

    monkeypatch.setattr(devices, "_characterise_and_save", characterise_once)
    monkeypatch.setattr(devices, "read_entry", lambda path, entry: "arrays")
    monkeypatch.setattr(devices, "_tables", lambda *arguments: "tables")
    results = []

    def ask():
        results.append(device_tables("sky130A", "tt", 27.0, "* header\n", [Geometry(1.0, 0.5)], cache=tmp_path))

    threads = [threading.Thread(target=ask) for _ in range(3)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert results == ["tables"] * 3 and len(calls) == 1


# GRID INTERPOLATION
def test_the_grid_interpolator_gives_the_bits_of_scipy():
    generator = np.random.default_rng(5)
    axes = (np.array([-2.0, -1.0, -0.5, 0.0, 0.25, 0.5]), np.array([0.0, 0.1, 0.4, 1.0]), np.array([0.0, 0.5, 1.0]))
    values = generator.normal(size=(6, 4, 3, 2)) * np.exp(5 * generator.normal(size=(6, 4, 3, 2)))
    ours, theirs = GridInterpolator(axes, values), RegularGridInterpolator(axes, values, bounds_error=True)
    points = [tuple(generator.uniform(axis[0], axis[-1]) for axis in axes) for _ in range(500)]
    points += [tuple(generator.choice(axis) for axis in axes) for _ in range(200)]
    points += [(-2.0, 0.0, 0.0), (0.5, 1.0, 1.0)]
    for point in points:
        assert np.array_equal(ours(point), theirs(np.array(point))[0])


@pytest.mark.parametrize("point", [(-2.0 - 1e-12, 0.5, 0.5), (0.5 + 1e-12, 0.5, 0.5), (0.0, -1e-12, 0.5),
                                   (0.0, 1.0 + 1e-12, 0.5), (0.0, 0.5, -1e-12), (0.0, 0.5, 1.0 + 1e-12),
                                   (0.0, math.nan, 0.5)])
def test_the_grid_interpolator_refuses_a_point_off_the_grid(point):
    axes = (np.array([-2.0, 0.0, 0.5]), np.array([0.0, 1.0]), np.array([0.0, 1.0]))
    with pytest.raises(ValueError, match="out of bounds"):
        GridInterpolator(axes, np.zeros((3, 2, 2)))(point)
