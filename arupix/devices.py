import fcntl
import hashlib
import json
import math
import re
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from .errors import ArupixError
from .kits import kit_by_name, saved_vectors, term_sum
from .runner import simulate

TABLE_VERSION = 2

# BIAS GRID
# Steps are finer where the devices of the pixel sit: small VDS for the switches and the positive VGS range.
VGS_SEGMENTS = [(-2.0, -0.25, 0.05), (-0.2, 3.6, 0.025)]
VDS_SEGMENTS = [(0.0, 0.475, 0.025), (0.5, 3.6, 0.1)]
VSB_V = np.round(np.arange(0.0, 2.8 + 1e-9, 0.1), 4)


def _axis(segments):
    return [np.round(np.arange(low, high + step / 2, step), 4) for low, high, step in segments]


VGS_V = np.concatenate(_axis(VGS_SEGMENTS))
VDS_V = np.concatenate(_axis(VDS_SEGMENTS))
NOISE_VGS_V = np.round(np.arange(-0.4, 3.6 + 1e-9, 0.2), 4)
NOISE_VDS_V = np.array([0.0, 0.05, 0.1, 0.2, 0.4, 0.7, 1.0, 1.5, 2.0, 2.5, 3.0, 3.6])
NOISE_VSB_V = np.array([0.0, 0.4, 0.8, 1.2, 1.6, 2.0, 2.4, 2.8])
JUNCTION_V = np.round(np.arange(0.0, 3.6 + 1e-9, 0.05), 4)
DIODE_V = np.round(np.arange(0.0, 3.6 + 1e-9, 0.1), 4)
NOISE_FREQUENCY_HZ = 1e8
CAPACITANCE_FREQUENCY_HZ = 1e6

# Quantities that vanish at VDS = 0 are kept as log(q / VDS), the others as log(q) or as they are.
OVER_VDS = ("id", "gm", "gmb")
LOGARITHMIC = ("gds",)
LINEAR = ("cgg", "cgs", "cgd", "cdd", "cds", "css", "csd", "cgso", "cgdo")
QUANTITIES = OVER_VDS + LOGARITHMIC + LINEAR
FLOOR = 1e-30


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


class TransistorTable:
    def __init__(self, geometry, grids, noise):
        self.geometry = geometry
        axes = (VGS_V, VDS_V, VSB_V)
        self._interpolators = {}
        forward = []
        for name in QUANTITIES:
            values = np.asarray(grids[name], dtype=float)
            if values.shape != tuple(len(axis) for axis in axes):
                raise TableError(f"{geometry.key}: {name} has shape {values.shape}")
            forward.append(_forward(name, values))
            self._interpolators[name] = RegularGridInterpolator(axes, forward[-1], bounds_error=True)
        # Every quantity in one interpolator, because a bias point costs one lookup instead of one a quantity
        self._every = RegularGridInterpolator(axes, np.stack(forward, axis=-1), bounds_error=True)
        noise = np.asarray(noise, dtype=float)
        if noise.shape != (len(NOISE_VGS_V), len(NOISE_VDS_V), len(NOISE_VSB_V)):
            raise TableError(f"{geometry.key}: noise has shape {noise.shape}")
        # The kit can give a negative channel noise density; it stays NaN so that a query through it fails.
        logarithm = np.full(noise.shape, np.nan)
        positive = noise > 0
        logarithm[positive] = np.log(noise[positive])
        self._noise = RegularGridInterpolator((NOISE_VGS_V, NOISE_VDS_V, NOISE_VSB_V), logarithm, bounds_error=True)

    def __call__(self, name, vgs, vds, vsb):
        """One quantity at a bias, in A, S, F or A2/Hz; VDS must not be negative."""
        if vds < 0:
            raise TableError(f"{self.geometry.key}: VDS {vds} V is negative; swap drain and source")
        if not all(math.isfinite(value) for value in (vgs, vds, vsb)):
            raise TableError(f"{self.geometry.key}: bias ({vgs}, {vds}, {vsb}) V is not finite")
        point = np.array([vgs, vds, vsb])
        try:
            if name == "noise":
                return float(np.exp(self._noise(point)[0]))
            return _backward(name, float(self._interpolators[name](point)[0]), vds)
        except ValueError as error:
            raise TableError(f"{self.geometry.key}: bias VGS {vgs:.3f}, VDS {vds:.3f}, VSB {vsb:.3f} V is off the "
                             "characterised grid") from error
        except KeyError as error:
            raise TableError(f"no table quantity '{name}'") from error

    def currents(self, vgs, vds, vsb):
        """Drain currents in A at arrays of bias points, each inside the grid and with VDS not negative."""
        vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)))
        if np.any(vds < 0):
            raise TableError(f"{self.geometry.key}: VDS is negative; swap drain and source")
        points = np.stack([vgs.ravel(), vds.ravel(), vsb.ravel()], axis=-1)
        try:
            logarithm = self._interpolators["id"](points)
        except ValueError as error:
            raise TableError(f"{self.geometry.key}: a bias point is off the characterised grid") from error
        return (vds.ravel() * np.exp(logarithm)).reshape(vgs.shape)

    def bias(self, vgs, vds, vsb):
        """Every quantity at a bias; the noise density is NaN off its coarser grid, so only a use of it fails."""
        if vds < 0:
            raise TableError(f"{self.geometry.key}: VDS {vds} V is negative; swap drain and source")
        if not all(math.isfinite(value) for value in (vgs, vds, vsb)):
            raise TableError(f"{self.geometry.key}: bias ({vgs}, {vds}, {vsb}) V is not finite")
        try:
            every = self._every(np.array([vgs, vds, vsb]))[0]
        except ValueError as error:
            raise TableError(f"{self.geometry.key}: bias VGS {vgs:.3f}, VDS {vds:.3f}, VSB {vsb:.3f} V is off the "
                             "characterised grid") from error
        values = {name: _backward(name, float(value), vds) for name, value in zip(QUANTITIES, every)}
        on_noise_grid = (NOISE_VGS_V[0] <= vgs <= NOISE_VGS_V[-1] and vds <= NOISE_VDS_V[-1]
                         and NOISE_VSB_V[0] <= vsb <= NOISE_VSB_V[-1])
        values["noise"] = self("noise", vgs, vds, vsb) if on_noise_grid else math.nan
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
            self.transistors[geometry] = TransistorTable(geometry, data["grids"][geometry.key], data["noise"][geometry.key])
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
def _instance(kit, name, geometry, drain, gate, source, bulk):
    parameters = kit.transistor_parameters(geometry.w_um, geometry.l_um)
    return f"x{name} {drain} {gate} {source} {bulk} {kit.nmos} {parameters}"


def _parameter(kit, name, quantity):
    """(factor, vector) terms whose sum is one table quantity of a transistor."""
    return kit.device_terms(f"x{name}", quantity)


def characterisation_deck(kit, transistors, junctions, diodes, capacitors):
    """(circuit, control, outputs) of one corner's characterisation run."""
    circuit = ["vg g 0 0 ac 1", "vd d 0 0", "vb b 0 0", "vj j 0 0"]
    for index, geometry in enumerate(transistors):
        circuit.append(_instance(kit, f"t{index}", geometry, "d", "g", "0", "b"))

    # Noise: each drain current reaches the output through its own 1 Ohm transresistance.
    chain = "0"
    for index, geometry in enumerate(transistors):
        circuit += [f"vsense{index} d nd{index} 0", _instance(kit, f"n{index}", geometry, f"nd{index}", "g", "0", "b"),
                    f"hsense{index} no{index} {chain} vsense{index} 1"]
        chain = f"no{index}"
    circuit.append(f"rnoise {chain} 0 1e12")

    for index, junction in enumerate(junctions):
        parameters = kit.junction_parameters(junction.w_um, junction.l_um, junction.area_um2, junction.perimeter_um)
        circuit.append(f"xj{index} j 0 0 0 {kit.nmos} {parameters}")
    for index, diode in enumerate(diodes):
        circuit += [f"vdiode{index} k{index} 0 0 ac 1",
                    f"xdiode{index} 0 k{index} {kit.diode} {kit.diode_parameters(diode.first, diode.second)}"]
    for index, plate in enumerate(capacitors):
        circuit += [f"vplate{index} c{index} 0 0 ac 1",
                    f"xplate{index} c{index} 0 {kit.mim} {kit.plate_parameters(plate.first, plate.second)}"]

    control = []
    outputs = []
    saved = saved_vectors([term for index in range(len(transistors)) for quantity in QUANTITIES
                           for term in _parameter(kit, f"t{index}", quantity)])
    for index, vsb in enumerate(VSB_V):
        control += [f"alter vb dc = {-vsb:g}"]
        for part_vgs, (vgs_low, vgs_high, vgs_step) in enumerate(VGS_SEGMENTS):
            for part_vds, (vds_low, vds_high, vds_step) in enumerate(VDS_SEGMENTS):
                name = f"dc_{index}_{part_vgs}_{part_vds}.raw"
                control += [f"save {' '.join(saved)}",
                            f"dc vg {vgs_low:g} {vgs_high:g} {vgs_step:g} vd {vds_low:g} {vds_high:g} {vds_step:g}",
                            f"write {name} all", "destroy all"]
                outputs.append(name)
    control.append("alter vb dc = 0")
    control.append("alter vd dc = 0")

    if junctions:
        control.append(f"save {' '.join(_junction_parameter(kit, index) for index in range(len(junctions)))}")
        control += [f"dc vj {JUNCTION_V[0]:g} {JUNCTION_V[-1]:g} 0.05", "write junctions.raw all", "destroy all"]
        outputs.append("junctions.raw")

    control.append("save all")
    if diodes or capacitors:
        currents = [f"vdiode{index}#branch" for index in range(len(diodes))]
        currents += [f"vplate{index}#branch" for index in range(len(capacitors))]
        for index, volts in enumerate(DIODE_V):
            control += [f"alter vdiode{number} dc = {volts:g}" for number in range(len(diodes))]
            control += [f"ac lin 1 {CAPACITANCE_FREQUENCY_HZ:g} {CAPACITANCE_FREQUENCY_HZ:g}",
                        f"write plates_{index}.raw {' '.join(currents)}", "destroy all"]
            outputs.append(f"plates_{index}.raw")

    # Noise loop, printed because each point is its own small plot. Each density is the sum of the squares of
    # the kit's channel noise vectors.
    noise_names = [kit.noise_terms(f"xn{index}") for index in range(len(transistors))]
    control += ["let noise_points = 0"]
    control += [f"foreach vsb {' '.join(f'{-value:g}' for value in NOISE_VSB_V)}", "  alter vb dc = $vsb",
                f"  foreach vds {' '.join(f'{value:g}' for value in NOISE_VDS_V)}", "    alter vd dc = $vds",
                f"    foreach vgs {' '.join(f'{value:g}' for value in NOISE_VGS_V)}", "      alter vg dc = $vgs",
                f"      noise v({chain}) vg lin 1 {NOISE_FREQUENCY_HZ:g} {NOISE_FREQUENCY_HZ:g} 1"]
    control += [f"      let density{index} = {' + '.join(f'{name}^2' for name in names)}"
                for index, names in enumerate(noise_names)]
    control += ['      echo "noise_point $vsb $vds $vgs ' + " ".join(f"$&density{index}" for index in range(len(noise_names))) + '"',
                "      destroy all", "    end", "  end", "end"]
    return "\n".join(circuit), "\n".join(control), outputs


def _junction_parameter(kit, index):
    return kit.junction_vector(f"xj{index}")


NOISE_LINE = re.compile(r"^noise_point (\S+) (\S+) (\S+)((?: \S+)*)\s*$")


def _read_noise(log_text, count):
    noise = np.full((count, len(NOISE_VGS_V), len(NOISE_VDS_V), len(NOISE_VSB_V)), np.nan)
    seen = np.zeros(noise.shape[1:], dtype=bool)
    for line in log_text.splitlines():
        if not line.startswith("noise_point"):
            continue
        match = NOISE_LINE.match(line)
        if not match:
            raise TableError(f"unparsed noise line: {line!r}")
        try:
            vsb, vds, vgs = -float(match[1]), float(match[2]), float(match[3])
            values = [float(word) for word in match[4].split()]
        except ValueError as error:
            raise TableError(f"unparsed noise line: {line!r}") from error
        if len(values) != count:
            raise TableError(f"noise line with {len(values)} values where {count} were expected: {line!r}")
        indices = (_index(NOISE_VGS_V, vgs), _index(NOISE_VDS_V, vds), _index(NOISE_VSB_V, vsb))
        noise[(slice(None),) + indices] = values
        seen[indices] = True
    if not seen.all():
        raise TableError(f"the noise loop printed {int(seen.sum())} of {seen.size} points")
    return noise


def _index(axis, value):
    found = np.flatnonzero(np.isclose(axis, value, atol=1e-6))
    if len(found) != 1:
        raise TableError(f"{value} is not on the grid {axis[0]} to {axis[-1]}")
    return int(found[0])


def characterise(kit_name, corner_name, temp_c, header, transistors, junctions, diodes, capacitors, folder):
    kit = kit_by_name(kit_name)
    circuit, control, outputs = characterisation_deck(kit, transistors, junctions, diodes, capacitors)
    run = simulate(folder, kit.name, f"device tables of {kit.name} at {corner_name}", header, circuit, control, outputs)

    grids = {geometry.key: {name: np.empty((len(VGS_V), len(VDS_V), len(VSB_V))) for name in QUANTITIES}
             for geometry in transistors}
    vgs_axes, vds_axes = _axis(VGS_SEGMENTS), _axis(VDS_SEGMENTS)
    for index_vsb in range(len(VSB_V)):
        vgs_offset = 0
        for part_vgs, vgs_axis in enumerate(vgs_axes):
            vds_offset = 0
            for part_vds, vds_axis in enumerate(vds_axes):
                vectors = run.vectors(f"dc_{index_vsb}_{part_vgs}_{part_vds}.raw")
                for index, geometry in enumerate(transistors):
                    for name in QUANTITIES:
                        terms = _parameter(kit, f"t{index}", name)
                        values = term_sum(terms, lambda trace: np.real(_trace(vectors, trace, run)))
                        expected = len(vgs_axis) * len(vds_axis)
                        if len(values) != expected:
                            raise TableError(f"{run.deck}: {name} of xt{index} has {len(values)} points where "
                                             f"{expected} were swept")
                        if not np.all(np.isfinite(values)):
                            vectors_read = ", ".join(vector for _, vector in terms)
                            raise TableError(f"{run.deck}: {name} of xt{index} ({vectors_read}) is not finite at "
                                             f"{int(np.sum(~np.isfinite(values)))} points; see {run.log}")
                        # ngspice steps the first source fastest
                        block = values.reshape(len(vds_axis), len(vgs_axis)).T
                        grids[geometry.key][name][vgs_offset:vgs_offset + len(vgs_axis),
                                                  vds_offset:vds_offset + len(vds_axis), index_vsb] = block
                vds_offset += len(vds_axis)
            vgs_offset += len(vgs_axis)

    noise = _read_noise(run.log.read_text(errors="replace"), len(transistors))
    data = {"transistors": list(transistors), "grids": grids,
            "noise": {geometry.key: noise[index] for index, geometry in enumerate(transistors)},
            "junctions": list(junctions), "junction_c": {}, "diodes": list(diodes), "diode_c": {},
            "capacitors": list(capacitors), "capacitor_c": {}}
    if junctions:
        vectors = run.vectors("junctions.raw")
        for index, junction in enumerate(junctions):
            data["junction_c"][junction.key] = np.real(_trace(vectors, _junction_parameter(kit, index), run))
    if diodes or capacitors:
        diode_c = np.empty((len(diodes), len(DIODE_V)))
        plate_c = np.empty((len(capacitors), len(DIODE_V)))
        for index_v in range(len(DIODE_V)):
            vectors = run.vectors(f"plates_{index_v}.raw")
            for index in range(len(diodes)):
                diode_c[index, index_v] = _capacitance(_trace(vectors, f"vdiode{index}#branch", run))
            for index in range(len(capacitors)):
                plate_c[index, index_v] = _capacitance(_trace(vectors, f"vplate{index}#branch", run))
        for index, diode in enumerate(diodes):
            data["diode_c"][diode.key] = diode_c[index]
        for index, plate in enumerate(capacitors):
            data["capacitor_c"][plate.key] = float(np.median(plate_c[index]))
    return data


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
def _cache_key(kit_name, header, transistors, junctions, diodes, capacitors):
    text = json.dumps({"version": TABLE_VERSION, "kit": kit_name, "header": header,
                       "transistors": [geometry.key for geometry in transistors],
                       "junctions": [junction.key for junction in junctions],
                       "diodes": [diode.key for diode in diodes], "capacitors": [plate.key for plate in capacitors],
                       "grid": [VGS_V.tolist(), VDS_V.tolist(), VSB_V.tolist(), NOISE_VGS_V.tolist(),
                                NOISE_VDS_V.tolist(), NOISE_VSB_V.tolist()]}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def _save(path, data, meta):
    arrays = {"meta": np.array(json.dumps(meta))}
    for key, grid in data["grids"].items():
        for name, values in grid.items():
            arrays[f"grid/{key}/{name}"] = values
    for key, values in data["noise"].items():
        arrays[f"noise/{key}"] = values
    for group in ("junction_c", "diode_c", "capacitor_c"):
        for key, values in data[group].items():
            arrays[f"{group}/{key}"] = np.asarray(values)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial.npz")
    np.savez_compressed(partial, **arrays)
    partial.replace(path)


def load_tables(path):
    """Device tables from a cache file; a missing or garbled file raises."""
    path = Path(path)
    if not path.exists():
        raise TableError(f"{path}: no device table file")
    try:
        with np.load(path, allow_pickle=False) as archive:
            meta = json.loads(str(archive["meta"]))
            transistors = [Geometry(*item) for item in meta["transistors"]]
            junctions = [Junction(*item) for item in meta["junctions"]]
            diodes = [Plate(*item) for item in meta["diodes"]]
            capacitors = [Plate(*item) for item in meta["capacitors"]]
            data = {"transistors": transistors, "junctions": junctions, "diodes": diodes, "capacitors": capacitors,
                    "grids": {geometry.key: {name: archive[f"grid/{geometry.key}/{name}"] for name in QUANTITIES}
                              for geometry in transistors},
                    "noise": {geometry.key: archive[f"noise/{geometry.key}"] for geometry in transistors},
                    "junction_c": {junction.key: archive[f"junction_c/{junction.key}"] for junction in junctions},
                    "diode_c": {diode.key: archive[f"diode_c/{diode.key}"] for diode in diodes},
                    "capacitor_c": {plate.key: archive[f"capacitor_c/{plate.key}"] for plate in capacitors}}
            return Tables(meta["kit"], meta["corner"], float(meta["temp_c"]), data, str(path))
    except TableError as error:
        raise TableError(f"{path}: {error}") from error
    except (OSError, EOFError, ValueError, KeyError, TypeError, zipfile.BadZipFile) as error:
        raise TableError(f"{path}: garbled device table file ({type(error).__name__}: {error}); delete it to "
                         "characterise again") from error


def device_tables(kit_name, corner_name, temp_c, header, transistors, junctions=(), diodes=(), capacitors=(),
                  cache="build/devices"):
    """Tables for these devices at one corner, characterised once and then read from the cache."""
    transistors = sorted(set(transistors))
    junctions = sorted(set(junctions))
    diodes = sorted(set(diodes))
    capacitors = sorted(set(capacitors))
    key = _cache_key(kit_name, header, transistors, junctions, diodes, capacitors)
    folder = Path(cache) / kit_name / corner_name
    path = folder / f"{key}.npz"
    if path.exists():
        return load_tables(path)

    # Benches of one corner start together and may need the same tables, so the first characterises them
    # under a lock and the others wait for its file.
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.exists():
            return load_tables(path)
        return _characterise_and_save(kit_name, corner_name, temp_c, header, transistors, junctions, diodes,
                                      capacitors, folder, key, path)


def _characterise_and_save(kit_name, corner_name, temp_c, header, transistors, junctions, diodes, capacitors, folder,
                           key, path):
    data = characterise(kit_name, corner_name, temp_c, header, transistors, junctions, diodes, capacitors,
                        folder / f"run_{key}")
    meta = {"kit": kit_name, "corner": corner_name, "temp_c": temp_c,
            "transistors": [[geometry.w_um, geometry.l_um] for geometry in transistors],
            "junctions": [[junction.w_um, junction.l_um, junction.area_um2, junction.perimeter_um] for junction in junctions],
            "diodes": [[diode.first, diode.second] for diode in diodes],
            "capacitors": [[plate.first, plate.second] for plate in capacitors]}
    _save(path, data, meta)
    return load_tables(path)
