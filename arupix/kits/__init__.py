import os
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from ..errors import FieldError


@dataclass(frozen=True)
class Kit:
    name: str
    signoff_kit: str
    layout: str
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
    mim_side_growth_um: float
    model_lines: Callable
    device_vector: Callable
    junction_vector: Callable
    noise_vector: Callable
    mismatch_switches: tuple = None
    spiceinit: str = None
    behaviour: str = None

    @property
    def root(self):
        return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / self.name


def _kits():
    from . import sg13g2, sky130
    return {module.KIT.name: module.KIT for module in (sky130, sg13g2)}


KITS = _kits()


def kit_by_name(name, source="kit"):
    if name not in KITS:
        known = ", ".join(sorted(KITS))
        raise FieldError(source, "kit", f"unknown kit '{name}' (known: {known})")
    return KITS[name]
