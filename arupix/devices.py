import bisect
import fcntl
import hashlib
import itertools
import json
import math
import os
import re
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from .errors import ArupixError
from .kits import kit_by_name, saved_vectors, term_sum
from .runner import simulate

TABLE_VERSION = 5

# BIAS GRID
# Steps are finer where the devices of the pixel sit: small VDS for the switches and the positive VGS range.
VGS_SEGMENTS = [(-2.0, -0.25, 0.05), (-0.2, 3.6, 0.025)]
VDS_SEGMENTS = [(0.0, 0.475, 0.025), (0.5, 3.6, 0.1)]
VSB_V = np.round(np.arange(0.0, 2.8 + 1e-9, 0.1), 4)


def _axis(segments):
    return [np.round(np.arange(low, high + step / 2, step), 4) for low, high, step in segments]


VGS_V = np.concatenate(_axis(VGS_SEGMENTS))
VDS_V = np.concatenate(_axis(VDS_SEGMENTS))
NOISE_VGS_V = np.round(np.arange(-0.4, 3.6 + 1e-9, 0.1), 4)
NOISE_VDS_V = np.array([0.0, 0.05, 0.1, 0.2, 0.4, 0.7, 1.0, 1.5, 2.0, 2.5, 3.0, 3.6])
NOISE_VSB_V = np.array([0.0, 0.4, 0.8, 1.2, 1.6, 2.0, 2.4, 2.8])
JUNCTION_STEP_V = 0.05
JUNCTION_V = np.round(np.arange(0.0, 3.6 + 1e-9, JUNCTION_STEP_V), 4)
DIODE_V = np.round(np.arange(0.0, 3.6 + 1e-9, 0.1), 4)
NOISE_FREQUENCY_HZ = 1e8
FLICKER_FREQUENCY_HZ = 1e6
CAPACITANCE_FREQUENCY_HZ = 1e6

# Quantities that vanish at VDS = 0 are kept as log(q / VDS), the others as log(q) or as they are.
OVER_VDS = ("id", "gm", "gmb")
LOGARITHMIC = ("gds",)
LINEAR = ("cgg", "cgs", "cgd", "cdd", "cds", "css", "csd", "cgso", "cgdo")
QUANTITIES = OVER_VDS + LOGARITHMIC + LINEAR
FLOOR = 1e-30

# Channel noise on the noise grid: the thermal density at NOISE_FREQUENCY_HZ, and the flicker density at
# FLICKER_FREQUENCY_HZ and at NOISE_FREQUENCY_HZ, whose ratio gives its power-law exponent.
NOISE_PARTS = ("noise", "flicker", "flicker_high")
DENSITIES = ("noise", "flicker")
# A unit's count scales its currents, capacitances and densities but not the flicker exponent.
EXPONENTS = ("flicker_exponent",)


@dataclass(frozen=True, order=True)
class Geometry:
    w_um: float
    l_um: float

    @property
    def key(self):
        return f"w{self.w_um:g}_l{self.l_um:g}"


@dataclass(frozen=True, order=True)
class Junction:
    w_um: float
    l_um: float
    area_um2: float
    perimeter_um: float

    @property
    def key(self):
        return f"w{self.w_um:g}_l{self.l_um:g}_a{self.area_um2:g}_p{self.perimeter_um:g}"


@dataclass(frozen=True, order=True)
class Plate:
    """A MIM plate or a diode, in um or um2 as its kit model takes them."""
    first: float
    second: float

    @property
    def key(self):
        return f"{self.first:g}_{self.second:g}"


class TableError(ArupixError):
    pass


class GridInterpolator:
    """Linear interpolation at one point of a rectilinear grid. It repeats the operations of scipy's
    RegularGridInterpolator in their order, so that both give the same bits, at a tenth of its cost for a single
    point, which is how the solver reads the tables."""

    def __init__(self, axes, values):
        self.axes = [[float(value) for value in axis] for axis in axes]
        self.values = np.asarray(values, dtype=float)

    def __call__(self, point):
        corners = []
        for dimension, (axis, value) in enumerate(zip(self.axes, point)):
            value = float(value)
            if not axis[0] <= value <= axis[-1]:
                raise ValueError(f"the point is out of bounds in dimension {dimension}")
            index = min(bisect.bisect_right(axis, value) - 1, len(axis) - 2)
            distance = (value - axis[index]) / (axis[index + 1] - axis[index])
            corners.append(((index, 1 - distance), (index + 1, distance)))
        result = 0.0
        for corner in itertools.product(*corners):
            indices, weights = zip(*corner)
            weight = 1.0
            for part in weights:
                weight = weight * part
            result = result + self.values[indices] * weight
        return result


class TransistorTable:
    def __init__(self, geometry, grids, noise):
        """grids holds the QUANTITIES on the bias grid and noise the NOISE_PARTS on the noise grid."""
        self.geometry = geometry
        axes = (VGS_V, VDS_V, VSB_V)
        forward = []
        for name in QUANTITIES:
            values = np.asarray(grids[name], dtype=float)
            if values.shape != tuple(len(axis) for axis in axes):
                raise TableError(f"{geometry.key}: {name} has shape {values.shape}")
            forward.append(_forward(name, values))
        # Arrays of bias points read the drain current through scipy, which is fast for many points at once.
        self._currents = RegularGridInterpolator(axes, forward[QUANTITIES.index("id")], bounds_error=True)
        # Every quantity in one interpolator, because a bias point costs one lookup instead of one a quantity
        self._every = GridInterpolator(axes, np.stack(forward, axis=-1))
        logarithms = {}
        for name in NOISE_PARTS:
            values = np.asarray(noise[name], dtype=float)
            if values.shape != (len(NOISE_VGS_V), len(NOISE_VDS_V), len(NOISE_VSB_V)):
                raise TableError(f"{geometry.key}: {name} has shape {values.shape}")
            # The kit can give a negative channel noise density; it stays NaN so that a query through it fails.
            logarithms[name] = np.full(values.shape, np.nan)
            positive = values > 0
            logarithms[name][positive] = np.log(values[positive])
        # Both kits model flicker noise as a power law of frequency, so its density at two frequencies gives it from
        # 1 kHz to 100 GHz.
        exponent = (logarithms["flicker"] - logarithms["flicker_high"]) / math.log(NOISE_FREQUENCY_HZ
                                                                                   / FLICKER_FREQUENCY_HZ)
        self._noise = GridInterpolator((NOISE_VGS_V, NOISE_VDS_V, NOISE_VSB_V),
                                       np.stack([logarithms["noise"], logarithms["flicker"], exponent], axis=-1))

    def __call__(self, name, vgs, vds, vsb):
        """One quantity at a bias, in A, S, F or A2/Hz; VDS must not be negative. noise is the thermal density at
        NOISE_FREQUENCY_HZ, flicker the flicker density at FLICKER_FREQUENCY_HZ, and flicker_exponent the
        exponent of its fall with frequency."""
        if vds < 0:
            raise TableError(f"{self.geometry.key}: VDS {vds} V is negative; swap drain and source")
        if not all(math.isfinite(value) for value in (vgs, vds, vsb)):
            raise TableError(f"{self.geometry.key}: bias ({vgs}, {vds}, {vsb}) V is not finite")
        if name not in QUANTITIES + DENSITIES + EXPONENTS:
            raise TableError(f"no table quantity '{name}'")
        point = (vgs, vds, vsb)
        try:
            if name in DENSITIES + EXPONENTS:
                return self._noise_values(point)[name]
            return _backward(name, float(self._every(point)[QUANTITIES.index(name)]), vds)
        except ValueError as error:
            raise TableError(f"{self.geometry.key}: bias VGS {vgs:.3f}, VDS {vds:.3f}, VSB {vsb:.3f} V is off the "
                             "characterised grid") from error

    def _noise_values(self, point):
        thermal, flicker, exponent = self._noise(point)
        return {"noise": float(np.exp(thermal)), "flicker": float(np.exp(flicker)), "flicker_exponent": float(exponent)}

    def currents(self, vgs, vds, vsb):
        """Drain currents in A at arrays of bias points, each inside the grid and with VDS not negative."""
        vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)))
        if np.any(vds < 0):
            raise TableError(f"{self.geometry.key}: VDS is negative; swap drain and source")
        points = np.stack([vgs.ravel(), vds.ravel(), vsb.ravel()], axis=-1)
        try:
            logarithm = self._currents(points)
        except ValueError as error:
            raise TableError(f"{self.geometry.key}: a bias point is off the characterised grid") from error
        return (vds.ravel() * np.exp(logarithm)).reshape(vgs.shape)

    def bias(self, vgs, vds, vsb):
        """Every quantity at a bias; the noise densities and the flicker exponent are NaN off their coarser grid, so
        only a use of them fails."""
        if vds < 0:
            raise TableError(f"{self.geometry.key}: VDS {vds} V is negative; swap drain and source")
        if not all(math.isfinite(value) for value in (vgs, vds, vsb)):
            raise TableError(f"{self.geometry.key}: bias ({vgs}, {vds}, {vsb}) V is not finite")
        try:
            every = self._every((vgs, vds, vsb))
        except ValueError as error:
            raise TableError(f"{self.geometry.key}: bias VGS {vgs:.3f}, VDS {vds:.3f}, VSB {vsb:.3f} V is off the "
                             "characterised grid") from error
        values = {name: _backward(name, float(value), vds) for name, value in zip(QUANTITIES, every)}
        on_noise_grid = (NOISE_VGS_V[0] <= vgs <= NOISE_VGS_V[-1] and vds <= NOISE_VDS_V[-1]
                         and NOISE_VSB_V[0] <= vsb <= NOISE_VSB_V[-1])
        if on_noise_grid:
            values |= self._noise_values((vgs, vds, vsb))
        else:
            values |= {name: math.nan for name in DENSITIES + EXPONENTS}
        return values


def _forward(name, values):
    if name in OVER_VDS:
        quotient = np.ones_like(values)
        with np.errstate(divide="ignore", invalid="ignore"):
            quotient[:, 1:, :] = np.maximum(values[:, 1:, :], FLOOR) / VDS_V[None, 1:, None]
        logarithm = np.log(np.maximum(quotient, FLOOR))
        # The VDS = 0 plane is extrapolated from the next two, where q / VDS is smooth.
        logarithm[:, 0, :] = 2 * logarithm[:, 1, :] - logarithm[:, 2, :]
        return logarithm
    if name in LOGARITHMIC:
        return np.log(np.maximum(values, FLOOR))
    return values


def _backward(name, value, vds):
    if name in OVER_VDS:
        return vds * math.exp(value)
    if name in LOGARITHMIC:
        return math.exp(value)
    return value


class Tables:
    """Device tables of one kit at one corner."""

    def __init__(self, kit_name, corner_name, temp_c, data, source):
        self.kit = kit_by_name(kit_name)
        self.corner = corner_name
        self.temp_c = temp_c
        self.source = source
        self.transistors = {}
        self.junctions = {}
        self.diodes = {}
        self.capacitors = {}
        for geometry in data["transistors"]:
            self.transistors[geometry] = TransistorTable(geometry, data["grids"][geometry.key],
                                                         data["noise"][geometry.key])
        for junction in data["junctions"]:
            values = np.asarray(data["junction_c"][junction.key], dtype=float)
            if values.shape != JUNCTION_V.shape or not np.all(np.isfinite(values)):
                raise TableError(f"{source}: junction {junction.key} is incomplete")
            self.junctions[junction] = values
        for diode in data["diodes"]:
            values = np.asarray(data["diode_c"][diode.key], dtype=float)
            if values.shape != DIODE_V.shape or not np.all(np.isfinite(values)):
                raise TableError(f"{source}: diode {diode.key} is incomplete")
            self.diodes[diode] = values
        for plate in data["capacitors"]:
            value = float(data["capacitor_c"][plate.key])
            if not math.isfinite(value) or value <= 0:
                raise TableError(f"{source}: capacitor {plate.key} is {value}")
            self.capacitors[plate] = value

    def transistor(self, w_um, l_um):
        geometry = Geometry(float(w_um), float(l_um))
        if geometry not in self.transistors:
            raise TableError(f"{self.source}: no table for {self.kit.nmos} {geometry.key}")
        return self.transistors[geometry]

    def junction(self, w_um, l_um, area_um2, perimeter_um, reverse_v):
        junction = Junction(float(w_um), float(l_um), float(area_um2), float(perimeter_um))
        if junction not in self.junctions:
            raise TableError(f"{self.source}: no junction table for {junction.key}")
        return _within(JUNCTION_V, self.junctions[junction], reverse_v, junction.key)

    def diode(self, area_um2, perimeter_um, reverse_v):
        diode = Plate(float(area_um2), float(perimeter_um))
        if diode not in self.diodes:
            raise TableError(f"{self.source}: no diode table for area {area_um2} um2, perimeter {perimeter_um} um")
        return _within(DIODE_V, self.diodes[diode], reverse_v, diode.key)

    def capacitor(self, w_um, l_um):
        plate = Plate(float(w_um), float(l_um))
        if plate not in self.capacitors:
            raise TableError(f"{self.source}: no capacitor table for a {w_um} by {l_um} um plate")
        return self.capacitors[plate]


def _within(axis, values, volts, key):
    if not axis[0] <= volts <= axis[-1]:
        raise TableError(f"{key}: {volts} V is off the characterised range {axis[0]} to {axis[-1]} V")
    return float(np.interp(volts, axis, values))


# CHARACTERISATION
# Each device is characterised in a circuit of its own. ngspice iterates a circuit until every device in it has
# converged, so a device's currents move by up to 1e-12 of themselves, and its capacitances by more, with the devices
# that share its circuit, and an entry would depend on the run that characterised it.
STEM = "entry"


@dataclass(frozen=True)
class Entry:
    kind: str
    device: object
    key: str

    @property
    def file_name(self):
        return f"{self.kind}_{self.device.key}_{self.key}.npz"


def _instance(kit, name, geometry, drain, gate, source, bulk):
    parameters = kit.transistor_parameters(geometry.w_um, geometry.l_um)
    return f"x{name} {drain} {gate} {source} {bulk} {kit.nmos} {parameters}"


def _parameter(kit, name, quantity):
    """(factor, vector) terms whose sum is one table quantity of a transistor."""
    return kit.device_terms(f"x{name}", quantity)


def _transistor_deck(kit, geometry, stem):
    # The noise device's drain current reaches the output through a 1 Ohm transresistance.
    circuit = ["vg g 0 0 ac 1", "vd d 0 0", "vb b 0 0", _instance(kit, "t", geometry, "d", "g", "0", "b"),
               "vsense d nd 0", _instance(kit, "n", geometry, "nd", "g", "0", "b"), "hsense no 0 vsense 1",
               "rnoise no 0 1e12"]
    saved = " ".join(saved_vectors([term for quantity in QUANTITIES for term in _parameter(kit, "t", quantity)]))
    control, outputs = [], []
    for index, vsb in enumerate(VSB_V):
        control.append(f"alter vb dc = {-vsb:g}")
        for part_vgs, (vgs_low, vgs_high, vgs_step) in enumerate(VGS_SEGMENTS):
            for part_vds, (vds_low, vds_high, vds_step) in enumerate(VDS_SEGMENTS):
                name = f"{stem}_dc_{index}_{part_vgs}_{part_vds}.raw"
                control += [f"save {saved}",
                            f"dc vg {vgs_low:g} {vgs_high:g} {vgs_step:g} vd {vds_low:g} {vds_high:g} {vds_step:g}",
                            f"write {name} all", "destroy all"]
                outputs.append(name)
    control += ["alter vb dc = 0", "alter vd dc = 0", "save all"]

    # Noise loop, printed because each point is its own small plot. Each part is the sum of the squares of the
    # kit's noise vectors of that part. The two frequencies make the spectral plot noise1 and the integrated plot
    # noise2, which ngspice makes current, so the loop selects noise1 before it reads the densities.
    thermal = " + ".join(f"{name}^2" for name in kit.noise_terms("xn", "thermal"))
    flicker = " + ".join(f"{name}^2" for name in kit.noise_terms("xn", "flicker"))
    control += [f"foreach vsb {' '.join(f'{-value:g}' for value in NOISE_VSB_V)}", "  alter vb dc = $vsb",
                f"  foreach vds {' '.join(f'{value:g}' for value in NOISE_VDS_V)}", "    alter vd dc = $vds",
                f"    foreach vgs {' '.join(f'{value:g}' for value in NOISE_VGS_V)}", "      alter vg dc = $vgs",
                f"      noise v(no) vg lin 2 {FLICKER_FREQUENCY_HZ:g} {NOISE_FREQUENCY_HZ:g} 1",
                "      setplot noise1",
                f"      let thermal = {thermal}", f"      let flicker = {flicker}",
                "      let thermal_high = thermal[1]", "      let flicker_low = flicker[0]",
                "      let flicker_high = flicker[1]",
                f'      echo "noise_point {stem} $vsb $vds $vgs $&thermal_high $&flicker_low $&flicker_high"',
                "      destroy all", "    end", "  end", "end"]
    return circuit, control, outputs


def _junction_deck(kit, junction, stem):
    parameters = kit.junction_parameters(junction.w_um, junction.l_um, junction.area_um2, junction.perimeter_um)
    circuit = ["vj j 0 0", f"xj j 0 0 0 {kit.nmos} {parameters}"]
    name = f"{stem}_junction.raw"
    control = [f"save {kit.junction_vector('xj')}", f"dc vj {JUNCTION_V[0]:g} {JUNCTION_V[-1]:g} {JUNCTION_STEP_V:g}",
               f"write {name} all", "destroy all"]
    return circuit, control, [name]


def _diode_deck(kit, diode, stem):
    circuit = ["vplate k 0 0 ac 1", f"xplate 0 k {kit.diode} {kit.diode_parameters(diode.first, diode.second)}"]
    control, outputs = ["save all"], []
    for index, volts in enumerate(DIODE_V):
        name = f"{stem}_ac_{index}.raw"
        control += [f"alter vplate dc = {volts:g}", f"ac lin 1 {CAPACITANCE_FREQUENCY_HZ:g} {CAPACITANCE_FREQUENCY_HZ:g}",
                    f"write {name} vplate#branch", "destroy all"]
        outputs.append(name)
    return circuit, control, outputs


def _capacitor_deck(kit, plate, stem):
    # The tables hold one capacitance a plate, taken with 0 V across it.
    circuit = ["vplate k 0 0 ac 1", f"xplate k 0 {kit.mim} {kit.plate_parameters(plate.first, plate.second)}"]
    name = f"{stem}_ac.raw"
    control = ["save all", f"ac lin 1 {CAPACITANCE_FREQUENCY_HZ:g} {CAPACITANCE_FREQUENCY_HZ:g}",
               f"write {name} vplate#branch", "destroy all"]
    return circuit, control, [name]


DECKS = {"transistor": _transistor_deck, "junction": _junction_deck, "diode": _diode_deck,
         "capacitor": _capacitor_deck}


SEED_OPTION = re.compile(r"\bseed\s*=\s*\S+", re.IGNORECASE)


def model_text(header):
    """The lines of a model header that a device deck depends on. Comment lines and the random seed are left out,
    because no deck draws a random value, so that signoff's header of a corner finds the entries of the project's
    own header of that corner."""
    lines = []
    for line in header.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() in (".option", ".options"):
            words = SEED_OPTION.sub(" ", " ".join(words[1:])).split()
            if not words:
                continue
            words = [".option"] + words
        lines.append(" ".join(words))
    return "\n".join(lines)


def entry_key(kit, header, kind, device):
    """The cache key of one device: its kit, model header and the whole text of its circuit and analyses, which hold
    the bias grid."""
    circuit, control, _ = DECKS[kind](kit, device, STEM)
    spiceinit = kit.spiceinit(kit.root) if kit.spiceinit else None
    text = json.dumps({"version": TABLE_VERSION, "kit": kit.name, "behaviour": kit.behaviour, "spiceinit": spiceinit,
                       "header": model_text(header), "kind": kind, "circuit": circuit, "control": control},
                      sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def characterise(kit_name, corner_name, header, entries, folder):
    """{entry: arrays} of the entries, each in a circuit of its own, in one ngspice run."""
    kit = kit_by_name(kit_name)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    control, outputs = [], []
    for index, entry in enumerate(entries):
        stem = f"e{index}"
        circuit, entry_control, entry_outputs = DECKS[entry.kind](kit, entry.device, stem)
        path = folder / f"{stem}.cir"
        path.write_text(f"{entry.kind} {entry.device.key}\n{header}\n" + "\n".join(circuit) + "\n.end\n")
        control += [f"source {path.resolve()}", *entry_control, "remcirc"]
        outputs += entry_outputs
    run = simulate(folder, kit.name, f"device tables of {kit.name} at {corner_name}", header, "rtables tables 0 1",
                   "\n".join(control), outputs)

    log = run.log.read_text(errors="replace")
    readers = {"transistor": _read_transistor, "junction": _read_junction, "diode": _read_diode,
               "capacitor": _read_capacitor}
    return {entry: readers[entry.kind](kit, run, f"e{index}", log) for index, entry in enumerate(entries)}


def _read_transistor(kit, run, stem, log):
    grids = {name: np.empty((len(VGS_V), len(VDS_V), len(VSB_V))) for name in QUANTITIES}
    vgs_axes, vds_axes = _axis(VGS_SEGMENTS), _axis(VDS_SEGMENTS)
    for index_vsb in range(len(VSB_V)):
        vgs_offset = 0
        for part_vgs, vgs_axis in enumerate(vgs_axes):
            vds_offset = 0
            for part_vds, vds_axis in enumerate(vds_axes):
                vectors = run.vectors(f"{stem}_dc_{index_vsb}_{part_vgs}_{part_vds}.raw")
                for name in QUANTITIES:
                    terms = _parameter(kit, "t", name)
                    values = term_sum(terms, lambda trace: np.real(_trace(vectors, trace, run)))
                    expected = len(vgs_axis) * len(vds_axis)
                    if len(values) != expected:
                        raise TableError(f"{run.deck}: {name} of {stem} has {len(values)} points where {expected} "
                                         "were swept")
                    if not np.all(np.isfinite(values)):
                        vectors_read = ", ".join(vector for _, vector in terms)
                        raise TableError(f"{run.deck}: {name} of {stem} ({vectors_read}) is not finite at "
                                         f"{int(np.sum(~np.isfinite(values)))} points; see {run.log}")
                    # ngspice steps the first source fastest
                    grids[name][vgs_offset:vgs_offset + len(vgs_axis), vds_offset:vds_offset + len(vds_axis),
                                index_vsb] = values.reshape(len(vds_axis), len(vgs_axis)).T
                vds_offset += len(vds_axis)
            vgs_offset += len(vgs_axis)
    return grids | _read_noise(log, stem, run.log)


NOISE_LINE = re.compile(r"^noise_point (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$")


def _read_noise(log_text, stem, source):
    """{part: densities} of the NOISE_PARTS of one device from the noise loop's lines in the log."""
    noise = np.full((len(NOISE_VGS_V), len(NOISE_VDS_V), len(NOISE_VSB_V), len(NOISE_PARTS)), np.nan)
    seen = np.zeros(noise.shape[:-1], dtype=bool)
    for line in log_text.splitlines():
        if not line.startswith("noise_point"):
            continue
        match = NOISE_LINE.match(line)
        if not match:
            raise TableError(f"{source}: unparsed noise line: {line!r}")
        if match[1] != stem:
            continue
        try:
            vsb, vds, vgs = -float(match[2]), float(match[3]), float(match[4])
            values = [float(match[index]) for index in range(5, 8)]
        except ValueError as error:
            raise TableError(f"{source}: unparsed noise line: {line!r}") from error
        indices = (_index(NOISE_VGS_V, vgs), _index(NOISE_VDS_V, vds), _index(NOISE_VSB_V, vsb))
        noise[indices] = values
        seen[indices] = True
    if not seen.all():
        raise TableError(f"{source}: the noise loop of {stem} printed {int(seen.sum())} of {seen.size} points")
    return {name: noise[..., index] for index, name in enumerate(NOISE_PARTS)}


def _index(axis, value):
    found = np.flatnonzero(np.isclose(axis, value, atol=1e-6))
    if len(found) != 1:
        raise TableError(f"{value} is not on the grid {axis[0]} to {axis[-1]}")
    return int(found[0])


def _read_junction(kit, run, stem, log):
    return {"capacitance": np.real(_trace(run.vectors(f"{stem}_junction.raw"), kit.junction_vector("xj"), run))}


def _read_diode(kit, run, stem, log):
    return {"capacitance": np.array([_capacitance(_trace(run.vectors(f"{stem}_ac_{index}.raw"), "vplate#branch", run))
                                     for index in range(len(DIODE_V))])}


def _read_capacitor(kit, run, stem, log):
    return {"capacitance": np.array(_capacitance(_trace(run.vectors(f"{stem}_ac.raw"), "vplate#branch", run)))}


def _trace(vectors, trace, run):
    wanted = trace.lower()
    names = {wanted, f"i({wanted})", f"v({wanted})"}
    if wanted.endswith("#branch"):
        names.add(f"i({wanted[:-len('#branch')]})")
    for name, values in vectors.items():
        if name.lower() in names:
            return np.asarray(values)
    raise TableError(f"{run.deck}: {trace} missing from the raw file (has {', '.join(sorted(vectors)[:6])}...)")


def _capacitance(current):
    # The AC source's branch current flows into its positive node, so the plate draws its negative.
    return float(-np.imag(np.asarray(current))[0] / (2 * math.pi * CAPACITANCE_FREQUENCY_HZ))


# CACHE
CACHE_VARIABLE = "ARUPIX_DEVICE_CACHE"
DEFAULT_CACHE = "build/devices"
SHAPES = {"transistor": {name: (len(VGS_V), len(VDS_V), len(VSB_V)) for name in QUANTITIES}
          | {name: (len(NOISE_VGS_V), len(NOISE_VDS_V), len(NOISE_VSB_V)) for name in NOISE_PARTS},
          "junction": {"capacitance": JUNCTION_V.shape}, "diode": {"capacitance": DIODE_V.shape},
          "capacitor": {"capacitance": ()}}


def cache_folder(cache=None):
    """The cache folder given, else the absolute folder of ARUPIX_DEVICE_CACHE, else build/devices."""
    if cache is not None:
        return Path(cache)
    value = os.environ.get(CACHE_VARIABLE)
    if value is None:
        return Path(DEFAULT_CACHE)
    if not os.path.isabs(value):
        raise TableError(f"{CACHE_VARIABLE}: '{value}' is not an absolute folder")
    return Path(value)


def _save_entry(path, entry, arrays, kit_name, corner_name):
    meta = {"version": TABLE_VERSION, "kit": kit_name, "corner": corner_name, "kind": entry.kind,
            "device": entry.device.key, "key": entry.key}
    partial = path.with_name(path.name + ".partial.npz")
    # Entries are kept in single precision, which halves the cache. Seven digits lie far below the error of the
    # tables' interpolation, and a project under 3 GB lets signoff's fault copies take every built file.
    single = {name: np.asarray(values, dtype=np.float32) for name, values in arrays.items()}
    np.savez(partial, meta=np.array(json.dumps(meta)), **single)
    partial.replace(path)


def read_entry(path, entry):
    """The arrays of one device's cache entry; a missing or garbled file, or one of another entry, raises."""
    path = Path(path)
    if not path.exists():
        raise TableError(f"{path}: no device table entry")
    try:
        with np.load(path, allow_pickle=False) as archive:
            meta = json.loads(str(archive["meta"]))
            arrays = {name: np.asarray(archive[name], dtype=float) for name in SHAPES[entry.kind]}
    except (OSError, EOFError, ValueError, KeyError, TypeError, zipfile.BadZipFile) as error:
        raise TableError(f"{path}: garbled device table entry ({type(error).__name__}: {error}); delete it to "
                         "characterise again") from error
    if not isinstance(meta, dict) or (meta.get("kind"), meta.get("key")) != (entry.kind, entry.key):
        raise TableError(f"{path}: holds another entry than {entry.kind} {entry.device.key} with key {entry.key}")
    for name, shape in SHAPES[entry.kind].items():
        if arrays[name].shape != shape:
            raise TableError(f"{path}: {name} has shape {arrays[name].shape} where {shape} was characterised")
    if entry.kind != "transistor" and not np.all(np.isfinite(arrays["capacitance"])):
        raise TableError(f"{path}: the capacitance is not finite")
    return arrays


def device_tables(kit_name, corner_name, temp_c, header, transistors, junctions=(), diodes=(), capacitors=(),
                  cache=None):
    """Tables for these devices at one corner. Each device has its own cache entry, and those missing are
    characterised together in one run."""
    kit = kit_by_name(kit_name)
    entries = [Entry(kind, device, entry_key(kit, header, kind, device))
               for kind, devices in (("transistor", transistors), ("junction", junctions), ("diode", diodes),
                                     ("capacitor", capacitors))
               for device in sorted(set(devices))]
    folder = cache_folder(cache) / kit_name / corner_name
    if any(not (folder / entry.file_name).exists() for entry in entries):
        # Benches of one corner start together and may need the same entries, so the first characterises them
        # under a lock and the others wait for its files.
        folder.mkdir(parents=True, exist_ok=True)
        with open(folder / "characterise.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            missing = [entry for entry in entries if not (folder / entry.file_name).exists()]
            if missing:
                _characterise_and_save(kit_name, corner_name, header, missing, folder)
    arrays = {entry: read_entry(folder / entry.file_name, entry) for entry in entries}
    return _tables(kit_name, corner_name, temp_c, arrays, folder)


def _characterise_and_save(kit_name, corner_name, header, entries, folder):
    run_key = hashlib.sha256(" ".join(entry.key for entry in entries).encode()).hexdigest()[:16]
    run_folder = folder / f"run_{run_key}"
    for entry, arrays in characterise(kit_name, corner_name, header, entries, run_folder).items():
        _save_entry(folder / entry.file_name, entry, arrays, kit_name, corner_name)
    # The raw files are in the entries now, and the run keeps its deck, circuits and log.
    for path in run_folder.glob("*.raw"):
        path.unlink()


def _tables(kit_name, corner_name, temp_c, arrays, folder):
    data = {"transistors": [], "grids": {}, "noise": {}, "junctions": [], "junction_c": {}, "diodes": [],
            "diode_c": {}, "capacitors": [], "capacitor_c": {}}
    for entry, values in arrays.items():
        key = entry.device.key
        if entry.kind == "transistor":
            data["transistors"].append(entry.device)
            data["grids"][key] = {name: values[name] for name in QUANTITIES}
            data["noise"][key] = {name: values[name] for name in NOISE_PARTS}
        else:
            data[f"{entry.kind}s"].append(entry.device)
            data[f"{entry.kind}_c"][key] = values["capacitance"]
    return Tables(kit_name, corner_name, temp_c, data, str(folder))
