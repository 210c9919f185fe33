from ..errors import FieldError
from . import Kit

NMOS = "sg13_hv_nmos"
MODELS = "libs.tech/ngspice/models"
PASSIVE_CORNERS = {"typical": "typ", "wcs": "wcs", "bcs": "bcs"}


def model_lines(root, corner):
    models = root / MODELS
    for field in ("res", "cap"):
        if getattr(corner, field) not in PASSIVE_CORNERS:
            raise FieldError(corner.name, field, f"ihp-sg13g2 takes typical, wcs or bcs, not {getattr(corner, field)}")
    return [f".lib {models}/cornerMOShv.lib mos_{corner.process}",
            f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
            f".lib {models}/cornerCAP.lib cap_{PASSIVE_CORNERS[corner.cap]}",
            f".lib {models}/cornerDIO.lib dio_tt"]


def device_vector(path, quantity):
    raise FieldError("kit", "ihp-sg13g2", f"no operating-point name for {quantity} yet")


def junction_vector(path):
    raise FieldError("kit", "ihp-sg13g2", "no junction capacitance name yet")


def noise_vector(path, part="thermal"):
    raise FieldError("kit", "ihp-sg13g2", "no noise vector name yet")


KIT = Kit(
    name="ihp-sg13g2",
    signoff_kit="ihp-sg13g2",
    layout="sg13g2",
    nmos=NMOS,
    pmos="sg13_hv_pmos",
    mim="cap_cmim",
    diode="dantenna",
    min_nmos_w_um=0.3,
    min_nmos_l_um=0.45,
    min_pmos_w_um=0.3,
    min_pmos_l_um=0.4,
    min_mim_side_um=1.14,
    mim_ff_per_um2=1.5,
    mim_side_growth_um=0.0,
    model_lines=model_lines,
    device_vector=device_vector,
    junction_vector=junction_vector,
    noise_vector=noise_vector,
    # The kit's ngspice models need its start-up file beside the deck, which a sky130 run must not see.
    spiceinit="libs.tech/ngspice/.spiceinit",
)
