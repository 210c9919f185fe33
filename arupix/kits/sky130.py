from ..errors import FieldError
from . import Kit, KitError, finite_parameter

NMOS = "sky130_fd_pr__nfet_g5v0d10v5"

COMBINED = "libs.tech/combined"
MODELS = ["models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]
# The kit has rescap files only for res and cap both typical, both low or both high.
RESCAP = {("low", "low"): "res_low__cap_low", ("typical", "typical"): "res_typical__cap_typical",
          ("high", "high"): "res_high__cap_high"}
MISMATCH_SWITCHES = (".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0")

# BSIM4 operating-point names where they differ from the table's
OPERATING_POINT_NAMES = {"gmb": "gmbs", "cbd": "capbd"}
NOISE_PARTS = {"thermal": "id", "flicker": "1overf"}

# Parameters of each kind of element, as the kit's models and Magic's netlists name them
REQUIRED = {"transistor": ("w", "l"), "plate": ("w", "l"), "diode": ("area", "perim")}


# MODEL HEADER
def model_lines(root, corner, mismatch=False):
    key = (corner.res, corner.cap)
    if key not in RESCAP:
        raise FieldError(corner.name, "res", f"sky130A has no corner with res {corner.res} and cap {corner.cap}")
    combined = root / COMBINED
    lines = [MISMATCH_SWITCHES[0] if mismatch else MISMATCH_SWITCHES[1], ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    resistance = {"typical": "nom"}.get(corner.res, corner.res)
    capacitance = {"typical": "nom"}.get(corner.cap, corner.cap)
    lines += [f".include {combined}/continuous/parameters_fet_{corner.process}.spice",
              f".include {combined}/continuous/parameters_res_{resistance}.spice",
              f".include {combined}/continuous/parameters_cap_{capacitance}.spice"]
    lines += [f".include {combined}/continuous/{name}.spice" for name in MODELS]
    rescap = RESCAP[key]
    lines += [f".include {combined}/corners/{corner.process}.spice",
              f".include {combined}/corners/{corner.process}/specialized_cells.spice",
              f".include {combined}/rescap/{rescap}.spice", f".include {combined}/rescap/{rescap}__lin.spice"]
    return lines


def nominal_header(kit, header):
    """The sample's header with the kit's one mismatch switch turned off."""
    if not kit.mismatch_switches:
        raise KitError(f"no mismatch switch is known for {kit.name}")
    on, off = kit.mismatch_switches
    lines = header.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if line.strip() == on]
    if len(found) != 1:
        raise KitError(f"the sample's header has {len(found)} lines '{on}', where one is needed")
    lines[found[0]] = off + "\n"
    return "".join(lines)


# OPERATING POINT AND NOISE
def device_vector(path, quantity):
    return f"@m.{path}.m{NMOS}[{OPERATING_POINT_NAMES.get(quantity, quantity)}]"


def device_terms(path, quantity):
    return [(1.0, device_vector(path, quantity))]


def junction_vector(path):
    return device_vector(path, "cbd")


def noise_vector(path, part="thermal"):
    if part not in NOISE_PARTS:
        raise KitError(f"no {NMOS} noise part '{part}'")
    return f"onoise.m.{path}.m{NMOS}.{NOISE_PARTS[part]}"


def noise_terms(path, part="thermal"):
    return [noise_vector(path, part)]


# INSTANCE PARAMETERS
# The kit's models take lengths in um and areas in um2.
def transistor_parameters(w_um, l_um, diffusion=None):
    text = f"w={w_um:g} l={l_um:g}"
    return text + "".join(f" {key}={value:g}" for key, value in (diffusion or {}).items())


def junction_parameters(w_um, l_um, area_um2, perimeter_um):
    return f"w={w_um:g} l={l_um:g} ad={area_um2:g} pd={perimeter_um:g} as=0 ps=0"


def diode_parameters(area_um2, perimeter_um):
    return f"area={area_um2:g} perim={perimeter_um:g}"


def plate_parameters(w_um, l_um):
    return f"w={w_um:g} l={l_um:g}"


def extracted_parameters(kind, parameters, where):
    """An extracted element's parameters in um and um2, which Magic writes for this kit already."""
    if kind not in REQUIRED:
        raise KitError(f"{where}: no {kind} in sky130A")
    for key in REQUIRED[kind]:
        finite_parameter(parameters, key, where)
    return dict(parameters)


KIT = Kit(
    name="sky130A",
    signoff_kit="sky130",
    layout="sky130",
    nmos=NMOS,
    pmos="sky130_fd_pr__pfet_g5v0d10v5",
    mim="sky130_fd_pr__cap_mim_m3_1",
    diode="sky130_fd_pr__diode_pw2nd_05v5",
    min_nmos_w_um=0.42,
    min_nmos_l_um=0.5,
    min_pmos_w_um=0.42,
    min_pmos_l_um=0.5,
    min_mim_side_um=1.0,
    min_mim_area_um2=1.0,
    mim_ff_per_um2=2.0,
    # The MIM model widens each side of the drawn plate by sw_cap_mim_dw before applying the area density.
    mim_side_growth_um=0.15,
    model_lines=model_lines,
    nominal_header=nominal_header,
    device_terms=device_terms,
    device_vector=device_vector,
    junction_vector=junction_vector,
    noise_terms=noise_terms,
    noise_vector=noise_vector,
    transistor_parameters=transistor_parameters,
    junction_parameters=junction_parameters,
    diode_parameters=diode_parameters,
    plate_parameters=plate_parameters,
    extracted_parameters=extracted_parameters,
    processes=("tt", "ss", "ff", "sf", "fs"),
    # The kit has rescap files only for res and cap both low or both high at the ends. The pixel has no
    # resistor, so res follows cap.
    passive_ends=(("low_cap", "low", "low"), ("high_cap", "high", "high")),
    mismatch_switches=MISMATCH_SWITCHES,
    # ngspice compatibility mode, as signoff's start-up file sets it
    behaviour="hsa",
)
