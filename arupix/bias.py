from dataclasses import dataclass
from pathlib import Path

from . import project_path
from .errors import FieldError
from .netlist import environment

CELL = "vrst_bias"
PORTS = ["VDD", "GND", "IREF", "VRST"]
GROUPS = {"MR": "nmos", "MPR": "pmos", "MPO": "pmos"}
BODY = {"nmos": "GND", "pmos": "VDD"}


@dataclass(frozen=True)
class BiasUnit:
    name: str
    group: str
    kind: str
    w_um: float
    l_um: float
    drain: str
    gate: str
    source: str
    body: str


@dataclass(frozen=True)
class BiasCell:
    path: str
    kit: object
    units: list

    cell = CELL
    ports = PORTS

    def group(self, name):
        return [unit for unit in self.units if unit.group == name]


def _size(source, label, key, value, low):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FieldError(source, f"{label}.{key}", f"must be a number, got {value!r}")
    if value < low:
        raise FieldError(source, f"{label}.{key}", f"{value} is below the kit's minimum of {low}")
    return float(value)


def _group(source, name, entry, kit):
    label = f"{CELL}.{name}"
    if not isinstance(entry, dict):
        raise FieldError(source, label, "must be a mapping")
    for key in ("units", "w_um", "l_um", "drain", "gate", "source", "kind"):
        if key not in entry:
            raise FieldError(source, f"{label}.{key}", "missing")

    kind = entry["kind"]
    if kind not in BODY:
        raise FieldError(source, f"{label}.kind", f"unknown kind {kind!r} (known: nmos, pmos)")
    if kind != GROUPS[name]:
        raise FieldError(source, f"{label}.kind", f"{name} must be {GROUPS[name]}, got {kind}")
    units = entry["units"]
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise FieldError(source, f"{label}.units", f"must be a whole number of at least 1, got {units!r}")
    low_w, low_l = ((kit.min_nmos_w_um, kit.min_nmos_l_um) if kind == "nmos"
                    else (kit.min_pmos_w_um, kit.min_pmos_l_um))
    w_um = _size(source, label, "w_um", entry["w_um"], low_w)
    l_um = _size(source, label, "l_um", entry["l_um"], low_l)
    for terminal in ("drain", "gate", "source"):
        if entry[terminal] not in PORTS:
            raise FieldError(source, f"{label}.{terminal}",
                             f"{entry[terminal]!r} is not a port of {CELL} ({', '.join(PORTS)})")

    return [BiasUnit(name=f"{name}_{index}", group=name, kind=kind, w_um=w_um, l_um=l_um,
                     drain=entry["drain"], gate=entry["gate"], source=entry["source"], body=BODY[kind])
            for index in range(units)]


def parse_bias(data, source, kit):
    """The vrst_bias section of a sized design file's data, one unit transistor per instance."""
    if not isinstance(data, dict) or CELL not in data:
        raise FieldError(source, CELL, "missing")
    section = data[CELL]
    if not isinstance(section, dict):
        raise FieldError(source, CELL, f"must be a mapping of device groups, got {section!r}")
    for name in section:
        if name not in GROUPS:
            raise FieldError(source, f"{CELL}.{name}", f"unknown device group (known: {', '.join(GROUPS)})")
    units = []
    for name in GROUPS:
        if name not in section:
            raise FieldError(source, f"{CELL}.{name}", "missing")
        units += _group(source, name, section[name], kit)
    return BiasCell(path=str(source), kit=kit, units=units)


def render_bias(bias, kit, source_path):
    template = environment().get_template(f"{CELL}_{kit.name}.spice.j2")
    return template.render(bias=bias, kit=kit, source=project_path(source_path))


def write_bias(bias, kit, source_path, build_dir):
    folder = Path(build_dir) / kit.signoff_kit
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{CELL}.spice"
    path.write_text(render_bias(bias, kit, source_path))
    return path
