from ..errors import FieldError
from . import Kit, KitError, finite_parameter

NMOS = "sg13_hv_nmos"
MODELS = "libs.tech/ngspice/models"
OSDI = "libs.tech/ngspice/osdi"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = {"typical": "typ", "wcs": "wcs", "bcs": "bcs"}
MISMATCH_SUFFIX = "_mismatch"

# PSP operating-point names where they differ from the table's
OPERATING_POINT_NAMES = {"id": "ids", "cgso": "cgsol", "cgdo": "cgdol", "cbd": "cjd", "vdsat": "vdss"}

# PSP gives an off-diagonal capacitance as -dQx/dVy, where the tables hold dQx/dVy as BSIM4 gives it. Its cgg
# leaves out the gate-bulk overlap, which it reports only as the constant lp_cgbov.
NEGATED = ("cgs", "cgd", "cds", "csd")
GATE_BULK_OVERLAP = "lp_cgbov"

# PSP splits its channel noise into a part uncorrelated with the induced gate noise (idid) and a correlated part
# (igig) that reaches the drain as well. With the gate held, the drain current noise is the sum of their squares.
NOISE_SOURCES = {"thermal": ("idid", "igig"), "flicker": ("flicker",)}

# The kit's subcircuit computes all four diffusions of a transistor itself whenever as is not above 1e-50 m2.
# A transistor without junctions is therefore given an as of 1e-24 m2, which is 1e-12 um2.
LEAST_GIVEN_AREA_M2 = 1e-50
NO_AREA_M2 = 1e-24
# The subcircuit's own diffusion of a single finger, z1 long and at least wmin wide, in m
DEFAULT_DIFFUSION_LENGTH_M = 0.34e-6
DEFAULT_LEAST_WIDTH_M = 0.15e-6

# Magic writes pre_layout=0, which takes the wiring's fringe out of the model's overlap capacitances (cgsol is
# 41% lower for w 1 l 0.5), so every transistor of a deck is written with it and the tables describe extracted
# devices.
LAYOUT = "pre_layout=0"

# Every instance parameter of the kit is in metres and square metres, and the package's are in um and um2.
UM_PER_M = 1e6
UM2_PER_M2 = 1e12
DIGITS = 6


# MODEL HEADER
def model_lines(root, corner, mismatch=False):
    """The library sections of one corner in signoff's order, with the mismatch sections for a sample."""
    if corner.process not in PROCESSES:
        raise FieldError(corner.name, "process", f"ihp-sg13g2 has no process {corner.process}")
    passive = {}
    for field in ("res", "cap", "hbt"):
        value = getattr(corner, field)
        if value not in PASSIVE_CORNERS:
            raise FieldError(corner.name, field, f"ihp-sg13g2 takes typical, wcs or bcs, not {value}")
        passive[field] = PASSIVE_CORNERS[value]
    end = MISMATCH_SUFFIX if mismatch else ""
    models = root / MODELS

    # The diode library has only tt, ss and ff, and no mismatch section.
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = [("MOSlv", f"mos_{corner.process}{end}"), ("MOShv", f"mos_{corner.process}{end}"),
                ("RES", f"res_{passive['res']}{end}"), ("CAP", f"cap_{passive['cap']}{end}"),
                ("HBT", f"hbt_{passive['hbt']}{end}"), ("DIO", f"dio_{diode}")]
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections]
    return lines + [f".include {models}/sg13g2_bondpad.lib"]


def nominal_header(kit, header):
    """A sample's header with every mismatch section replaced by its nominal one."""
    lines = header.splitlines(keepends=True)
    changed = 0
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[2].endswith(MISMATCH_SUFFIX):
            lines[index] = line.replace(words[2], words[2][:-len(MISMATCH_SUFFIX)])
            changed += 1
    if changed == 0:
        raise KitError(f"the sample's header loads no {kit.name} mismatch section")
    return "".join(lines)


def spiceinit(root):
    """The start-up file's lines with whole paths, because the kit's own names its libraries through $PDK."""
    folder = root / OSDI
    libraries = sorted(folder.glob("*.osdi"))
    if not libraries:
        raise KitError(f"{folder}: no OSDI libraries")
    return [f"osdi {path}" for path in libraries]


# OPERATING POINT AND NOISE
def _device(path):
    return f"@n.{path}.n{NMOS}"


def device_vector(path, quantity):
    """The one PSP vector of a quantity, where a single vector has the table's meaning."""
    if quantity in NEGATED or quantity == "cgg":
        raise KitError(f"{quantity} of {NMOS} is no single PSP vector; take device_terms")
    return f"{_device(path)}[{OPERATING_POINT_NAMES.get(quantity, quantity)}]"


def device_terms(path, quantity):
    """(factor, vector) pairs whose sum is the quantity as the tables hold it."""
    if quantity in NEGATED:
        return [(-1.0, f"{_device(path)}[{quantity}]")]
    if quantity == "cgg":
        return [(1.0, f"{_device(path)}[cgg]"), (1.0, f"{_device(path)}[{GATE_BULK_OVERLAP}]")]
    return [(1.0, device_vector(path, quantity))]


def junction_vector(path):
    return device_vector(path, "cbd")


def noise_terms(path, part="thermal"):
    """The .noise vectors whose squares add up to one noise part, as ngspice names them for an OSDI model.

    The channel and the edge flicker sources are both named flicker. The card turns the edge device off and
    ngspice takes the name as the channel's, but a raw file written with all holds the name twice.
    """
    if part not in NOISE_SOURCES:
        raise KitError(f"no {NMOS} noise part '{part}'")
    return [f"onoise_n.{path}.n{NMOS}_{source}" for source in NOISE_SOURCES[part]]


def noise_vector(path, part="thermal"):
    """The one .noise vector of a noise part, where one vector has the tables' meaning."""
    names = noise_terms(path, part)
    if len(names) != 1:
        raise KitError(f"the {part} noise of {NMOS} is no single .noise vector; take noise_terms")
    return names[0]


# INSTANCE PARAMETERS
def transistor_parameters(w_um, l_um, diffusion=None):
    """A transistor with the given diffusions in um and um2, or with none, as on sky130."""
    diffusion = {"ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0} | dict(diffusion or {})
    unknown = sorted(set(diffusion) - {"ad", "pd", "as", "ps"})
    if unknown:
        raise KitError(f"{NMOS} takes no parameter {', '.join(unknown)}")
    source_area = f"{diffusion['as']:g}p" if diffusion["as"] > 0 else f"{NO_AREA_M2:g}"
    return (f"w={w_um:g}u l={l_um:g}u ad={diffusion['ad']:g}p pd={diffusion['pd']:g}u as={source_area} "
            f"ps={diffusion['ps']:g}u {LAYOUT}")


def junction_parameters(w_um, l_um, area_um2, perimeter_um):
    """A transistor whose drain junction has this area and perimeter, the gate side included, and whose source
    has only its gate edge."""
    return f"w={w_um:g}u l={l_um:g}u ad={area_um2:g}p pd={perimeter_um:g}u as={NO_AREA_M2:g} ps=0 {LAYOUT}"


def diode_parameters(area_um2, perimeter_um):
    """A dantenna through the area and perimeter counts that its subcircuit would derive from l and w."""
    return f"dev_a={area_um2:g} dev_p={perimeter_um:g}"


def plate_parameters(w_um, l_um):
    return f"w={w_um:g}u l={l_um:g}u"


def _um(value_m):
    return round(value_m * UM_PER_M, DIGITS)


def _um2(value_m2):
    return round(value_m2 * UM2_PER_M2, DIGITS)


def extracted_parameters(kind, parameters, where):
    """An extracted element's parameters in um and um2, under the names that the package gives them."""
    if kind == "transistor":
        return _extracted_transistor(parameters, where)
    if kind == "plate":
        return {"w": _um(finite_parameter(parameters, "w", where)), "l": _um(finite_parameter(parameters, "l", where))}
    if kind == "diode":
        # dev_a and dev_p are the counts that diode_parameters writes, in um2 and um already.
        if "dev_a" in parameters or "dev_p" in parameters:
            return {"area": round(finite_parameter(parameters, "dev_a", where), DIGITS),
                    "perim": round(finite_parameter(parameters, "dev_p", where), DIGITS)}
        if "a" in parameters or "p" in parameters:
            return {"area": _um2(finite_parameter(parameters, "a", where)),
                    "perim": _um(finite_parameter(parameters, "p", where))}
        w, l = finite_parameter(parameters, "w", where), finite_parameter(parameters, "l", where)
        return {"area": _um2(w * l), "perim": _um(2 * (w + l))}
    raise KitError(f"{where}: no {kind} in ihp-sg13g2")


def _extracted_transistor(parameters, where):
    w, l = finite_parameter(parameters, "w", where), finite_parameter(parameters, "l", where)
    for key in ("ng", "m"):
        if key in parameters and finite_parameter(parameters, key, where) != 1:
            raise KitError(f"{where}: {key}={parameters[key]:g}, where the tables hold single devices")
    # A transistor that gives no pre_layout takes the kit's default of 1.
    if finite_parameter({"pre_layout": 1} | parameters, "pre_layout", where) != 0:
        raise KitError(f"{where}: the tables describe devices with {LAYOUT}, which an extracted netlist gives")
    values = {"w": _um(w), "l": _um(l)}
    source_area = parameters.get("as", 0.0)
    if source_area > LEAST_GIVEN_AREA_M2:
        for key in ("ad", "as"):
            values[key] = _um2(finite_parameter({key: 0.0} | parameters, key, where))
        for key in ("pd", "ps"):
            values[key] = _um(finite_parameter({key: 0.0} | parameters, key, where))
        return values

    # The model ignores the given diffusions and computes its own, which are what the simulation sees.
    width = max(w, DEFAULT_LEAST_WIDTH_M)
    area, perimeter = width * DEFAULT_DIFFUSION_LENGTH_M, 2 * (width + DEFAULT_DIFFUSION_LENGTH_M)
    return values | {"ad": _um2(area), "pd": _um(perimeter), "as": _um2(area), "ps": _um(perimeter)}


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
    # MIM.f asks 1.3 um2 of a plate, more than the square of the least side.
    min_mim_area_um2=1.3,
    mim_ff_per_um2=1.5,
    # cap_cmim keeps the drawn plate but adds 40 aF/um of edge, which at tt equals a plate 0.027 um larger on
    # every side, so each of w and l grows by 0.053 um.
    mim_side_growth_um=0.0533,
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
    processes=PROCESSES,
    # bcs is the low MIM corner (0.9 of the typical cap_cmim density) and wcs the high one.
    passive_ends=(("low_cap", "bcs", "bcs"), ("high_cap", "wcs", "wcs")),
    # The kit's OSDI models need a start-up file beside the deck, which a sky130 run must not see.
    spiceinit=spiceinit,
)
