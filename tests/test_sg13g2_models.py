import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from arupix import ROOT, devices
from arupix.benches.noise import Group, NoiseError, Phase, phase_deck, unit_noise
from arupix.benches.predict import Element, PredictError, element_noise, noise_vectors, read_extracted
from arupix.benches.stimulus import column_sink_device, injection_capacitance_ff
from arupix.constants import BOLTZMANN_J_PER_K
from arupix.devices import QUANTITIES, Geometry, Junction, Plate, TableError, device_tables
from arupix.errors import FieldError
from arupix.kits import KitError, kit_by_name
from arupix.runner import SimulationError, find_vector, kit_header, load_corners, nominal_header, simulate

KIT = kit_by_name("ihp-sg13g2")
SKY130 = kit_by_name("sky130A")
LIMITS = ROOT / "signoff" / "faps_sg13g2.limits.toml"
HEADERS = ROOT / "tests" / "fixtures" / "sg13g2_headers.spice"
EXTRACTED = ROOT / "tests" / "cases" / "sg13g2_extracted.spice"
CACHE = ROOT / "build" / "devices"
DEVICE = "@n.xdut.xmin_1.nsg13_hv_nmos"

# One small geometry with a drain junction, the pixel's diode and a memory plate
SWITCH = Geometry(1.0, 0.45)
JUNCTION = Junction(1.0, 0.45, 1.0, 4.0)
DIODE = Plate(4.0, 8.0)
PLATE = Plate(9.6, 4.4)
# A saturated bias on the table's grid
BIAS = {"vgs": 1.2, "vds": 1.5, "vsb": 0.5}


def signoff_headers():
    """{first line: lines} of the headers that signoff wrote, with this machine's kit root."""
    text = HEADERS.read_text().replace("$PDK_ROOT", str(KIT.root.parent))
    blocks = text.split("\n\n")[1:]
    return {block.splitlines()[0].removeprefix("* "): block.splitlines() for block in blocks}


def corner(name):
    return load_corners(LIMITS)[name]


# MODEL HEADERS
def test_the_fixture_holds_three_corners_and_a_sample():
    assert sorted(signoff_headers()) == ["ff_hot", "ss_cold", "tt", "tt sample 1"]


@pytest.mark.parametrize("name", ["tt", "ss_cold", "ff_hot"])
def test_each_locked_corner_equals_signoffs_header_but_for_its_seed(name):
    expected = [line for line in signoff_headers()[name][1:] if not line.startswith(".option seed=")]
    assert kit_header(KIT, corner(name)).splitlines()[1:] == expected


def test_a_sample_loads_the_mismatch_sections_but_for_the_diodes():
    lines = signoff_headers()["tt sample 1"]
    assert KIT.model_lines(KIT.root, corner("tt"), mismatch=True) == lines[1:8]
    assert lines[6].endswith(" dio_tt")


def test_signoffs_sample_through_nominal_header_is_signoffs_nominal_header():
    headers = signoff_headers()
    sample = "\n".join(headers["tt sample 1"]) + "\n"
    assert nominal_header(KIT, sample).splitlines()[1:] == headers["tt"][1:]


@pytest.mark.parametrize("text", ["", "* tt\n.temp 27\n", "\n".join(signoff_headers()["tt"]),
                                  signoff_headers()["tt sample 1"][1].rsplit(" ", 1)[0] + "\n"])
def test_a_header_without_a_mismatch_section_fails(text):
    with pytest.raises(SimulationError, match="no ihp-sg13g2 mismatch section"):
        nominal_header(KIT, text)


@pytest.mark.parametrize("field, value", [("process", "slow"), ("res", "high"), ("cap", "low"), ("hbt", "nominal")])
def test_a_corner_outside_the_kit_is_refused_by_field(field, value):
    changed = corner("tt").__class__(**{**corner("tt").__dict__, field: value})
    with pytest.raises(FieldError, match=f"field '{field}'"):
        KIT.model_lines(KIT.root, changed)


def test_the_start_up_file_names_every_library_by_whole_path(tmp_path):
    lines = KIT.spiceinit(KIT.root)
    paths = [Path(line.split(" ", 1)[1]) for line in lines]
    assert all(line.startswith("osdi ") for line in lines)
    assert all(path.is_absolute() and path.exists() for path in paths)
    assert "psp103.osdi" in [path.name for path in paths]
    with pytest.raises(KitError, match="no OSDI libraries"):
        KIT.spiceinit(tmp_path / "nokit")


# OPERATING-POINT AND NOISE TERMS
def test_off_diagonal_capacitances_change_sign_and_cgg_gains_the_overlap():
    assert KIT.device_terms("xdut.xmin_1", "cgd") == [(-1.0, f"{DEVICE}[cgd]")]
    assert KIT.device_terms("xdut.xmin_1", "csd") == [(-1.0, f"{DEVICE}[csd]")]
    assert KIT.device_terms("xdut.xmin_1", "cgg") == [(1.0, f"{DEVICE}[cgg]"), (1.0, f"{DEVICE}[lp_cgbov]")]
    assert KIT.device_terms("xdut.xmin_1", "cdd") == [(1.0, f"{DEVICE}[cdd]")]


def test_psp_names_of_the_table_quantities():
    assert KIT.device_vector("xt0", "id") == "@n.xt0.nsg13_hv_nmos[ids]"
    assert KIT.device_vector("xt0", "cgso") == "@n.xt0.nsg13_hv_nmos[cgsol]"
    assert KIT.device_vector("xt0", "vdsat") == "@n.xt0.nsg13_hv_nmos[vdss]"
    assert KIT.junction_vector("xt0") == "@n.xt0.nsg13_hv_nmos[cjd]"


@pytest.mark.parametrize("quantity", ["cgg", "cgs", "cgd", "cds", "csd"])
def test_a_quantity_that_needs_a_sign_or_a_sum_is_no_single_vector(quantity):
    with pytest.raises(KitError, match="device_terms"):
        KIT.device_vector("xt0", quantity)


def test_channel_noise_is_two_vectors_and_flicker_one():
    assert KIT.noise_terms("xdut.xmin_1") == ["onoise_n.xdut.xmin_1.nsg13_hv_nmos_idid",
                                              "onoise_n.xdut.xmin_1.nsg13_hv_nmos_igig"]
    assert KIT.noise_vector("xn0", "flicker") == "onoise_n.xn0.nsg13_hv_nmos_flicker"
    with pytest.raises(KitError, match="noise_terms"):
        KIT.noise_vector("xn0")
    with pytest.raises(KitError, match="shot"):
        KIT.noise_terms("xn0", "shot")


def test_sky130_gives_the_same_interface_with_one_term_each():
    device = "@m.xt0.msky130_fd_pr__nfet_g5v0d10v5"
    assert SKY130.device_terms("xt0", "gmb") == [(1.0, f"{device}[gmbs]")]
    assert SKY130.device_terms("xt0", "cgd") == [(1.0, f"{device}[cgd]")]
    assert SKY130.junction_vector("xt0") == f"{device}[capbd]"
    assert SKY130.noise_terms("xt0") == [SKY130.noise_vector("xt0")] == [f"onoise.m.xt0.m{SKY130.nmos}.id"]


# INSTANCE PARAMETERS
def test_instance_parameters_are_in_metres_on_sg13g2():
    assert KIT.transistor_parameters(1.0, 0.45) == "w=1u l=0.45u ad=0p pd=0u as=1e-24 ps=0u pre_layout=0"
    assert (KIT.transistor_parameters(1.0, 0.5, {"ad": 0.34, "pd": 2.68, "as": 0.17, "ps": 1.34})
            == "w=1u l=0.5u ad=0.34p pd=2.68u as=0.17p ps=1.34u pre_layout=0")
    assert KIT.junction_parameters(1, 0.45, 0.8, 3.6) == "w=1u l=0.45u ad=0.8p pd=3.6u as=1e-24 ps=0 pre_layout=0"
    assert KIT.diode_parameters(4, 8) == "dev_a=4 dev_p=8"
    assert KIT.plate_parameters(9.6, 4.4) == "w=9.6u l=4.4u"


def test_instance_parameters_stay_in_um_on_sky130():
    assert SKY130.transistor_parameters(1.0, 0.5) == "w=1 l=0.5"
    assert (SKY130.transistor_parameters(0.42, 0.5, {"ad": 0.1491, "pd": 1.55, "as": 0.1491, "ps": 1.55})
            == "w=0.42 l=0.5 ad=0.1491 pd=1.55 as=0.1491 ps=1.55")
    assert SKY130.junction_parameters(1, 0.5, 0.355, 2.71) == "w=1 l=0.5 ad=0.355 pd=2.71 as=0 ps=0"
    assert SKY130.diode_parameters(4, 8) == "area=4 perim=8"
    assert SKY130.plate_parameters(8.88, 4.16) == "w=8.88 l=4.16"


def test_an_element_is_written_by_the_kit_of_its_model():
    assert KIT.instance_parameters("cap_cmim", {"w": 1.14, "l": 1.14}) == "w=1.14u l=1.14u"
    assert KIT.instance_parameters("dantenna", {"area": 4.0, "perim": 8.0}) == "dev_a=4 dev_p=8"
    with pytest.raises(KitError, match="sg13_hv_pmos"):
        KIT.instance_parameters("sg13_hv_pmos", {"w": 1.0, "l": 0.45})
    with pytest.raises(KitError, match="nf"):
        KIT.instance_parameters("sg13_hv_nmos", {"w": 1.0, "l": 0.45, "nf": 2})


def test_bench_devices_take_the_kits_units():
    design = SimpleNamespace(kit=KIT, bias={"column_sink_w_um": 2.0, "column_sink_l_um": 2.0})
    assert column_sink_device(design) == "sg13_hv_nmos w=2u l=2u ad=0p pd=0u as=1e-24 ps=0u pre_layout=0"


# EXTRACTED NETLISTS
def test_signoffs_extraction_reads_in_um_and_um2():
    extracted = read_extracted(EXTRACTED, "toy_cell")
    by_name = {element.name: element for element in extracted.elements}
    assert by_name["x2"].model == "sg13_hv_nmos"
    assert by_name["x2"].parameters == {"w": 1.0, "l": 0.45, "ad": 0.34, "pd": 2.68, "as": 0.34, "ps": 2.68}
    assert by_name["x0"].parameters == {"area": 4.0, "perim": 8.0}
    assert by_name["x1"].parameters == {"w": 5.0, "l": 5.0}
    assert extracted.coupling("bot")["top"] == pytest.approx(4.0593e-16)


def _read_one(tmp_path, line):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt cell a b c d\n{line}\n.ends\n")
    return read_extracted(netlist, "cell").elements[0].parameters


def test_a_diode_given_by_area_and_perimeter_reads_alike(tmp_path):
    assert _read_one(tmp_path, "X0 d a dantenna a=4p p=8u") == {"area": 4.0, "perim": 8.0}
    assert _read_one(tmp_path, "X0 d a dantenna w=1u l=4u") == {"area": 4.0, "perim": 10.0}
    assert _read_one(tmp_path, f"X0 d a dantenna {KIT.diode_parameters(4.0, 8.5)}") == {"area": 4.0, "perim": 8.5}


def test_a_transistor_without_a_source_area_has_the_kits_own_diffusions(tmp_path):
    parameters = _read_one(tmp_path, "X0 a b c d sg13_hv_nmos ad=1p pd=4u as=0 ps=0 w=1u l=0.45u pre_layout=0")
    assert parameters == {"w": 1.0, "l": 0.45, "ad": 0.34, "pd": 2.68, "as": 0.34, "ps": 2.68}


@pytest.mark.parametrize("line, wrong", [
    ("X0 a b c d sg13_hv_nmos l=0.45u pre_layout=0", "w"),
    ("X0 a b c d sg13_hv_nmos w=1u l=0.45u", "pre_layout"),
    ("X0 a b c d sg13_hv_nmos w=1u l=0.45u pre_layout=1", "pre_layout"),
    ("X0 a b c d sg13_hv_nmos w=1u l=0.45u ng=2 pre_layout=0", "ng"),
    ("X0 a b c d sg13_hv_nmos w=1u l=0.45u m=2 pre_layout=0", "m=2"),
    ("X0 d a dantenna w=2u", "l"),
    ("X0 d a dantenna a=4p", "p"),
    ("X0 d a dantenna dev_a=4", "dev_p"),
    ("X0 a b cap_cmim w=5u", "l"),
])
def test_an_extracted_element_that_the_tables_cannot_hold_fails_by_line(tmp_path, line, wrong):
    with pytest.raises(PredictError, match=f"line 2: X0.*{wrong}"):
        _read_one(tmp_path, line)


# NOISE READERS
def test_a_missing_noise_vector_fails_by_name():
    path = "xdut.xmin"
    vectors = {"frequency": np.array([1e6, 1e7, 1e8]), f"onoise_n.{path}.nsg13_hv_nmos_idid": np.full(3, 1e-9),
               f"onoise_n.{path}.nsg13_hv_nmos_flicker": np.full(3, 1e-10)}
    with pytest.raises(NoiseError, match="nsg13_hv_nmos_igig"):
        unit_noise(KIT, vectors, path, "noise.raw")
    element = Element("xmin", "sg13_hv_nmos", ("ni", "pd", "gnd", "gnd"), {"w": 1.0, "l": 0.45})
    with pytest.raises(PredictError, match="nsg13_hv_nmos_igig of xmin"):
        element_noise(KIT, vectors, element, "MIN", "noise.raw")


def test_a_noise_vector_that_is_not_finite_fails_by_name():
    element = Element("xmin", "sg13_hv_nmos", ("ni", "pd", "gnd", "gnd"), {"w": 1.0, "l": 0.45})
    vectors = {"frequency": np.array([1e6, 1e7, 1e8]),
               "onoise_n.xdut.xmin.nsg13_hv_nmos_idid": np.array([1e-9, math.nan, 1e-9]),
               "onoise_n.xdut.xmin.nsg13_hv_nmos_igig": np.full(3, 1e-10)}
    with pytest.raises(PredictError, match="nsg13_hv_nmos_idid of xmin"):
        element_noise(KIT, vectors, element, "MIN", "noise.raw")


def test_unit_noise_adds_the_squares_of_the_parts():
    path = "xdut.xmin"
    vectors = {f"onoise_n.{path}.nsg13_hv_nmos_{name}": np.array([low, high])
               for name, low, high in (("idid", 3.0, 3.0), ("igig", 4.0, 4.0), ("flicker", 12.0, 0.0))}
    assert unit_noise(KIT, vectors, path, "noise.raw") == (169.0, 25.0, 144.0, 0.0)


def test_noise_decks_write_named_vectors():
    design = SimpleNamespace(kit=KIT)
    groups = [Group("MIN", "ni", "0", ("xdut.xmin_1",))]
    lines, control = phase_deck(design, groups, Phase("write", ("write_load",), (), ("MIN",)), {}, ["write_load"])
    names = [f"onoise_n.xdut.xmin_1.nsg13_hv_nmos_{part}" for part in ("idid", "igig", "flicker")]
    assert f"write noise_write_MIN.raw {' '.join(names)}" in control.splitlines()
    assert f"{DEVICE}[vdss]" in control
    assert not any(line.startswith("write") and line.endswith(" all") for line in control.splitlines())
    matched = {"MIN": [(Element("xmin_1", "sg13_hv_nmos", (), {}), None)]}
    assert noise_vectors(design, matched) == names


def test_the_characterisation_noise_loop_adds_both_parts():
    _, control, _ = devices.DECKS["transistor"](KIT, SWITCH, "e0")
    lines = [line.strip() for line in control]
    assert "let thermal = onoise_n.xn.nsg13_hv_nmos_idid^2 + onoise_n.xn.nsg13_hv_nmos_igig^2" in lines
    assert "let flicker = onoise_n.xn.nsg13_hv_nmos_flicker^2" in lines


class SyntheticRun:
    """A run whose raw files hold every saved vector as ones, but for a missing or a spoiled one."""

    def __init__(self, folder, missing=None, spoiled=None):
        self.folder = Path(folder)
        self.deck = self.folder / "run.sp"
        self.log = self.folder / "run.log"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.log.write_text("")
        self.names = [vector for quantity in QUANTITIES for _, vector in KIT.device_terms("xt", quantity)]
        self.missing, self.spoiled = missing, spoiled

    def vectors(self, name):
        part_vgs, part_vds = (int(word) for word in name.removesuffix(".raw").split("_")[3:])
        points = (len(devices._axis(devices.VGS_SEGMENTS)[part_vgs])
                  * len(devices._axis(devices.VDS_SEGMENTS)[part_vds]))
        found = {}
        for vector in self.names:
            if self.missing and self.missing in vector:
                continue
            found[vector] = np.full(points, math.nan if self.spoiled and self.spoiled in vector else 1e-15)
        return found


@pytest.mark.parametrize("missing, spoiled, named", [("lp_cgbov", None, "lp_cgbov"), (None, "[cgs]", "cgs")])
def test_characterisation_fails_by_name_on_a_missing_or_nan_vector(tmp_path, monkeypatch, missing, spoiled, named):
    monkeypatch.setattr(devices, "simulate", lambda folder, *arguments: SyntheticRun(folder, missing, spoiled))
    with pytest.raises(TableError, match=named):
        entry = devices.Entry("transistor", SWITCH, "key")
        devices.characterise(KIT.name, "tt", "", [entry], tmp_path)


# TABLES AGAINST NGSPICE
@pytest.fixture(scope="module")
def typical():
    header = kit_header(KIT, corner("tt"))
    tables = device_tables(KIT.name, "tt", corner("tt").temp_c, header, [SWITCH], junctions=[JUNCTION],
                           diodes=[DIODE], capacitors=[PLATE], cache=CACHE)
    return header, tables


def _run(folder, header, circuit, control, output):
    run = simulate(folder, KIT.name, "sg13g2 device check", header, circuit, control, [output])
    return run, run.vectors(output)


def _read(vectors, name, run):
    values = find_vector(vectors, name)
    assert values is not None, f"{name} missing from {run.folder}"
    return np.asarray(values)


def test_tables_read_every_quantity_at_a_saturated_bias(typical):
    _, tables = typical
    values = tables.transistor(SWITCH.w_um, SWITCH.l_um).bias(BIAS["vgs"], BIAS["vds"], BIAS["vsb"])
    assert all(math.isfinite(value) for value in values.values())
    assert values["cgs"] < 0 < values["cds"] and values["cgg"] > values["cgso"] > 0


def test_table_gm_against_a_dc_step(typical, tmp_path, monkeypatch):
    # A PDK variable of another kit must not reach the start-up file.
    monkeypatch.setenv("PDK", "sky130A")
    header, tables = typical
    table = tables.transistor(SWITCH.w_um, SWITCH.l_um)
    terms = KIT.device_terms("xm", "id")
    circuit = "\n".join([f"vg g 0 {BIAS['vgs']}", f"vd d 0 {BIAS['vds']}", f"vb b 0 {-BIAS['vsb']}",
                         f"xm d g 0 b {KIT.nmos} {KIT.transistor_parameters(SWITCH.w_um, SWITCH.l_um)}"])
    low, high = BIAS["vgs"] - 0.01, BIAS["vgs"] + 0.01
    saved = " ".join(vector for _, vector in terms)
    run, vectors = _run(tmp_path, header, circuit, f"save {saved}\ndc vg {low:g} {high:g} 0.01\nwrite dc.raw {saved}",
                        "dc.raw")
    current = sum(factor * np.real(_read(vectors, vector, run)) for factor, vector in terms)
    assert len(current) == 3
    assert table("id", BIAS["vgs"], BIAS["vds"], BIAS["vsb"]) == pytest.approx(current[1], rel=1e-4)
    step_gm = (current[2] - current[0]) / 0.02
    assert table("gm", BIAS["vgs"], BIAS["vds"], BIAS["vsb"]) == pytest.approx(step_gm, rel=0.01)


def test_table_capacitances_and_the_junction_against_ac_currents(typical, tmp_path):
    """The gate current with the drain or the source excited, the drain current of a junction of given ad and pd,
    and a dantenna written as signoff's extraction writes it."""
    header, tables = typical
    table = tables.transistor(SWITCH.w_um, SWITCH.l_um)
    device = f"{KIT.nmos} {KIT.transistor_parameters(SWITCH.w_um, SWITCH.l_um)}"
    reverse_v, diode_v = 1.6, 1.0
    circuit = []
    for excited in ("d", "s"):
        levels = {"g": BIAS["vgs"], "d": BIAS["vds"], "s": 0.0, "b": -BIAS["vsb"]}
        circuit += [f"v{node}_{excited} {node}_{excited} 0 {level} ac {int(node == excited)}"
                    for node, level in levels.items()]
        circuit.append(f"x{excited} d_{excited} g_{excited} s_{excited} b_{excited} {device}")
    junction = KIT.junction_parameters(JUNCTION.w_um, JUNCTION.l_um, JUNCTION.area_um2, JUNCTION.perimeter_um)
    circuit += [f"vj j 0 {reverse_v} ac 1", f"xj j 0 0 0 {KIT.nmos} {junction}",
                f"vk k 0 {diode_v} ac 1", f"xk 0 k {KIT.diode} w=2u l=2u"]
    control = "ac lin 1 1e6 1e6\nwrite ac.raw vg_d#branch vg_s#branch vj#branch vk#branch"
    run, vectors = _run(tmp_path, header, "\n".join(circuit), control, "ac.raw")

    def capacitance(source):
        return float(-np.imag(_read(vectors, f"i({source})", run))[0] / (2 * math.pi * 1e6))

    bias = (BIAS["vgs"], BIAS["vds"], BIAS["vsb"])
    assert table("cgd", *bias) - table("cgdo", *bias) == pytest.approx(capacitance("vg_d"), rel=2e-3)
    assert table("cgs", *bias) - table("cgso", *bias) == pytest.approx(capacitance("vg_s"), rel=2e-3)
    assert capacitance("vg_s") < 0
    junction_f = tables.junction(JUNCTION.w_um, JUNCTION.l_um, JUNCTION.area_um2, JUNCTION.perimeter_um, reverse_v)
    drain = junction_f + table("cgdo", 0.0, reverse_v, 0.0) + table("cdd", 0.0, reverse_v, 0.0)
    assert drain == pytest.approx(capacitance("vj"), rel=2e-3)
    # The kit's own diffusion of a w 1 device is 0.34 um2 and 2.68 um, and would read near 0.25 fF here.
    assert junction_f > 0.6e-15
    assert tables.diode(DIODE.first, DIODE.second, diode_v) == pytest.approx(capacitance("vk"), rel=2e-3)


def test_a_fully_on_switch_reads_4kt_gds(typical):
    _, tables = typical
    table = tables.transistor(SWITCH.w_um, SWITCH.l_um)
    thermal = 4 * BOLTZMANN_J_PER_K * corner("tt").temp_k
    for vsb in (0.0, 1.2):
        ratio = table("noise", 3.2, 0.0, vsb) / (thermal * table("gds", 3.2, 0.0, vsb))
        assert ratio == pytest.approx(1.0, abs=0.02)


def test_the_injection_estimate_against_the_kit_plate(tmp_path):
    plates = [(KIT.min_mim_side_um, KIT.min_mim_side_um), (1.14, 1.145), (PLATE.first, PLATE.second)]
    circuit = []
    for index, (w_um, l_um) in enumerate(plates):
        circuit += [f"vc{index} c{index} 0 0 ac 1",
                    f"xc{index} c{index} 0 {KIT.mim} {KIT.plate_parameters(w_um, l_um)}"]
    control = "ac lin 1 1e6 1e6\nwrite ac.raw " + " ".join(f"vc{index}#branch" for index in range(len(plates)))
    run, vectors = _run(tmp_path, kit_header(KIT, corner("tt")), "\n".join(circuit), control, "ac.raw")
    for index, (w_um, l_um) in enumerate(plates):
        model_ff = -np.imag(_read(vectors, f"i(vc{index})", run))[0] / (2 * math.pi * 1e6) * 1e15
        plate = SimpleNamespace(w_um=w_um, l_um=l_um)
        design = SimpleNamespace(kit=KIT, group=lambda name, plate=plate: [plate])
        assert injection_capacitance_ff(design) == pytest.approx(model_ff, rel=0.01)
        # Without the edge term the smallest plate reads 8% low.
        if index == 0:
            bare = KIT.mim_ff_per_um2 * w_um * l_um
            assert bare < 0.99 * model_ff


# DIODE LEAKAGE
@pytest.mark.parametrize("corner, temp_c, leakage_pa", [("tt", 27, 71.0), ("ff_hot", 85, 285.0)])
def test_the_diode_probe_reads_the_kits_soft_breakdown_leakage(tmp_path, corner, temp_c, leakage_pa):
    # The dantenna leaks 71 pA at 27 C and 285 pA at 85 C at 0.85 V, whatever its area, from a gmin of 1e-18. The
    # probe runs at the bench's own gmin of 1e-12 S, which adds under 1 pA.
    from arupix.benches.burst import diode_leakage_a
    from arupix.design import load_design
    design = load_design(ROOT / "designs" / "faps_sg13g2.sized.yaml")
    locked = load_corners(LIMITS)[corner]
    header = kit_header(KIT, locked) + ".option rshunt=1e14\n"
    assert locked.temp_c == temp_c
    current = diode_leakage_a(design, header, tmp_path / "diode", 0.85)
    assert current * 1e12 == pytest.approx(leakage_pa, rel=0.1)


def test_a_diode_probe_at_no_reverse_bias_fails(tmp_path):
    from arupix.benches.burst import BurstError, diode_leakage_a
    from arupix.design import load_design
    design = load_design(ROOT / "designs" / "faps_sg13g2.sized.yaml")
    for bias in (0.0, math.nan):
        with pytest.raises(BurstError, match="reverse bias"):
            diode_leakage_a(design, "", tmp_path, bias)
