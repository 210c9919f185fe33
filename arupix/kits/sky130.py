from ..errors import FieldError
from . import Kit

NMOS = "sky130_fd_pr__nfet_g5v0d10v5"

COMBINED = "libs.tech/combined"
MODELS = ["models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]
# The kit has rescap files only for res and cap both typical, both low or both high.
RESCAP = {("low", "low"): "res_low__cap_low", ("typical", "typical"): "res_typical__cap_typical",
          ("high", "high"): "res_high__cap_high"}

# BSIM4 operating-point names where they differ from the table's
OPERATING_POINT_NAMES = {"gmb": "gmbs"}
NOISE_PARTS = {"thermal": "id", "flicker": "1overf"}


def model_lines(root, corner):
    key = (corner.res, corner.cap)
    if key not in RESCAP:
        raise FieldError(corner.name, "res", f"sky130A has no corner with res {corner.res} and cap {corner.cap}")
    combined = root / COMBINED
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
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


def device_vector(path, quantity):
    return f"@m.{path}.m{NMOS}[{OPERATING_POINT_NAMES.get(quantity, quantity)}]"


def junction_vector(path):
    return f"@m.{path}.m{NMOS}[capbd]"


def noise_vector(path, part="thermal"):
    return f"onoise.m.{path}.m{NMOS}.{NOISE_PARTS[part]}"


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
    mim_ff_per_um2=2.0,
    # The MIM model widens each side of the drawn plate by sw_cap_mim_dw before applying the area density.
    mim_side_growth_um=0.15,
    model_lines=model_lines,
    device_vector=device_vector,
    junction_vector=junction_vector,
    noise_vector=noise_vector,
    mismatch_switches=(".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0"),
    # ngspice compatibility mode, as signoff's start-up file sets it
    behaviour="hsa",
)
