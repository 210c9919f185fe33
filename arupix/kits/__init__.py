import math
import os
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from ..errors import ArupixError, FieldError


class KitError(ArupixError):
    pass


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
    min_mim_area_um2: float
    mim_ff_per_um2: float
    mim_side_growth_um: float
    model_lines: Callable
    nominal_header: Callable
    device_terms: Callable
    device_vector: Callable
    junction_vector: Callable
    noise_terms: Callable
    noise_vector: Callable
    transistor_parameters: Callable
    junction_parameters: Callable
    diode_parameters: Callable
    plate_parameters: Callable
    extracted_parameters: Callable
    processes: tuple
    passive_ends: tuple
    mismatch_switches: tuple = None
    spiceinit: Callable = None
    behaviour: str = None

    @property
    def root(self):
        return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / self.name

    def kind(self, model):
        """transistor, plate or diode for a model of this kit, otherwise None."""
        return {self.nmos: "transistor", self.mim: "plate", self.diode: "diode"}.get(model)

    def instance_parameters(self, model, parameters):
        """The instance parameters of an element given in the package's units, in the kit's units."""
        kind = self.kind(model)
        if kind == "transistor":
            diffusion = {key: value for key, value in parameters.items() if key not in ("w", "l")}
            return self.transistor_parameters(parameters["w"], parameters["l"], diffusion)
        if kind == "plate":
            return self.plate_parameters(parameters["w"], parameters["l"])
        if kind == "diode":
            return self.diode_parameters(parameters["area"], parameters["perim"])
        raise KitError(f"{self.name} has no device {model}")


# OPERATING POINT AND NOISE TERMS
def saved_vectors(terms):
    """The vectors of (factor, vector) terms, each once, in their order."""
    return list(dict.fromkeys(vector for _, vector in terms))


def term_sum(terms, read):
    """The sum of factor times read(vector) over the terms."""
    if not terms:
        raise KitError("no operating-point terms to add")
    return sum(factor * read(vector) for factor, vector in terms)


def noise_sum(names, read):
    """The sum of the squared magnitudes of the named .noise vectors, a density in units squared per Hz."""
    if not names:
        raise KitError("no noise vectors to add")
    return sum(abs(read(name)) ** 2 for name in names)


def finite_parameter(parameters, key, where):
    """A parameter of an extracted element, which must be a finite number."""
    value = parameters.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise KitError(f"{where}: no number {key} (has {', '.join(sorted(parameters)) or 'none'})")
    return float(value)


def _kits():
    from . import sg13g2, sky130
    return {module.KIT.name: module.KIT for module in (sky130, sg13g2)}


KITS = _kits()


def kit_by_name(name, source="kit"):
    if name not in KITS:
        known = ", ".join(sorted(KITS))
        raise FieldError(source, "kit", f"unknown kit '{name}' (known: {known})")
    return KITS[name]


def package_parameters(model, parameters, where):
    """An element's parameters in the package's units and names, converted by the kit whose device the model
    is. An element of no kit keeps its parameters."""
    for kit in KITS.values():
        kind = kit.kind(model)
        if kind:
            return kit.extracted_parameters(kind, parameters, where)
    return dict(parameters)
