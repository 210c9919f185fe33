import os
from dataclasses import dataclass
from pathlib import Path

from .errors import FieldError


@dataclass(frozen=True)
class Kit:
    name: str
    signoff_kit: str
    nmos: str
    pmos: str
    mim: str
    diode: str
    min_nmos_w_um: float
    min_nmos_l_um: float
    min_pmos_w_um: float
    min_pmos_l_um: float
    min_mim_side_um: float
    mim_ff_per_um2: float

    @property
    def root(self):
        return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / self.name


KITS = {
    "sky130A": Kit(
        name="sky130A",
        signoff_kit="sky130",
        nmos="sky130_fd_pr__nfet_g5v0d10v5",
        pmos="sky130_fd_pr__pfet_g5v0d10v5",
        mim="sky130_fd_pr__cap_mim_m3_1",
        diode="sky130_fd_pr__diode_pw2nd_05v5",
        min_nmos_w_um=0.42,
        min_nmos_l_um=0.5,
        min_pmos_w_um=0.42,
        min_pmos_l_um=0.5,
        min_mim_side_um=1.0,
        mim_ff_per_um2=2.0,
    ),
    "ihp-sg13g2": Kit(
        name="ihp-sg13g2",
        signoff_kit="ihp-sg13g2",
        nmos="sg13_hv_nmos",
        pmos="sg13_hv_pmos",
        mim="cap_cmim",
        diode="dantenna",
        min_nmos_w_um=0.3,
        min_nmos_l_um=0.45,
        min_pmos_w_um=0.3,
        min_pmos_l_um=0.4,
        min_mim_side_um=1.14,
        mim_ff_per_um2=1.5,
    ),
}


def kit_by_name(name, source="kit"):
    if name not in KITS:
        known = ", ".join(sorted(KITS))
        raise FieldError(source, "kit", f"unknown kit '{name}' (known: {known})")
    return KITS[name]
