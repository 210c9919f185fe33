import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from .errors import ArupixError, FieldError
from .kits import KitError, kit_by_name

ZERO_CELSIUS_K = 273.15

# ngspice reports these on a failed or incomplete run, even with exit status 0
LOG_FAILURES = re.compile(r"(?im)^\s*(error\b.*|.*simulation\(s\) aborted.*|.*singular matrix.*|.*timestep too small.*"
                          r"|.*could not find a valid modelname.*|.*unknown subckt.*)$")


class SimulationError(ArupixError):
    pass


class Ngspice(NGspiceSimulator):
    # spicelib's default mode is not signoff's, so the mode is passed per kit on each run
    _compatibility_mode = None


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd_v: float
    temp_c: float
    res: str = "typical"
    cap: str = "typical"
    hbt: str = "typical"
    params: dict = field(default_factory=dict)

    @property
    def temp_k(self):
        return self.temp_c + ZERO_CELSIUS_K


def read_limits(limits_path):
    path = Path(limits_path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise ArupixError(f"{path}: cannot read the limits: {error.strerror or error}") from error
    except tomllib.TOMLDecodeError as error:
        raise ArupixError(f"{path}: not TOML: {error}") from error


def binding_bound(limits_path, figure, key):
    """The min or max of the one binding row of a figure in the limits file."""
    path = Path(limits_path)
    rows = [row for row in read_limits(path).get("spec", []) if row.get("figure") == figure
            and not row.get("stretch", False)]
    if len(rows) != 1 or not isinstance(rows[0].get(key), (int, float)) or isinstance(rows[0].get(key), bool):
        raise FieldError(path, "spec", f"needs exactly one binding {figure} row with a {key}")
    return float(rows[0][key])


def load_corners(limits_path):
    path = Path(limits_path)
    data = read_limits(path)
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise FieldError(path, "corner", "no [[corner]] entries")
    corners = {}
    for index, entry in enumerate(entries):
        where = f"corner[{index}]"
        for key in ("name", "process", "vdd", "temp"):
            if key not in entry:
                raise FieldError(path, f"{where}.{key}", "missing")
        try:
            vdd, temp = float(entry["vdd"]), float(entry["temp"])
        except (TypeError, ValueError) as error:
            raise FieldError(path, where, f"vdd and temp must be numbers: {error}") from error
        corners[entry["name"]] = Corner(name=entry["name"], process=entry["process"], vdd_v=vdd, temp_c=temp,
                                        res=entry.get("res", "typical"), cap=entry.get("cap", "typical"),
                                        hbt=entry.get("hbt", "typical"),
                                        params=dict(entry.get("params", {})))
    return corners


def kit_header(kit, corner):
    """Model includes, temperature and supply parameters of one corner."""
    lines = [f"* {kit.name} at {corner.name}"] + kit.model_lines(kit.root, corner)
    lines += [f".temp {corner.temp_c:g}", f".param vdd={corner.vdd_v:g}"]
    lines += [f".param {name}={value:g}" for name, value in sorted(corner.params.items())]
    return "\n".join(lines) + "\n"


def nominal_header(kit, header):
    """The header of a mismatch sample with mismatch turned off, which is the nominal corner's but for its seed
    and comments."""
    try:
        return kit.nominal_header(kit, header)
    except KitError as error:
        raise SimulationError(str(error)) from error


def find_vector(vectors, name):
    """A vector of a raw file by its ngspice name, in any case and under the i() or v() that spicelib gives a
    device quantity which ngspice types as a current or a voltage; None where it is missing."""
    wanted = name.lower()
    names = {wanted, f"i({wanted})", f"v({wanted})"}
    for key, values in vectors.items():
        if key.lower() in names:
            return values
    return None


@dataclass(frozen=True)
class Run:
    folder: Path
    deck: Path
    log: Path

    def read(self, name):
        """The plots of one raw file that the control block wrote, as {vector: array} each."""
        path = self.folder / name
        if not path.exists():
            raise SimulationError(f"{self.deck}: the run wrote no {name}; see {self.log}")
        try:
            raw = RawRead(str(path), verbose=False)
            plots = []
            for plot in raw.plots:
                vectors = {trace: plot.get_wave(trace) for trace in plot.get_trace_names()}
                if plot.has_axis:
                    vectors["axis"] = plot.get_axis()
                plots.append(vectors)
        except Exception as error:
            raise SimulationError(f"{path}: unreadable raw file ({error}); see {self.log}") from error
        if not plots or not all(len(vector) for vector in plots[0].values()):
            raise SimulationError(f"{path}: empty raw file; see {self.log}")
        return plots

    def vectors(self, name):
        plots = self.read(name)
        if len(plots) != 1:
            raise SimulationError(f"{self.folder / name}: {len(plots)} plots where one was written; see {self.log}")
        return plots[0]


def simulate(folder, kit_name, title, header, circuit, control, outputs):
    """Runs one ngspice process on one thread in its own folder, and checks that every raw file in outputs exists."""
    if "\n" in title:
        raise SimulationError(f"{Path(folder) / 'run.sp'}: the title must be one line")
    return run_deck(folder, kit_name, f"{title}\n{header}\n{circuit.rstrip()}\n\n.control\nset num_threads=1\n"
                    f"{control.rstrip()}\n.endc\n.end\n", outputs)


def run_deck(folder, kit_name, text, outputs=()):
    """Runs a whole deck, whose control block must set one thread, in its own folder."""
    kit = kit_by_name(kit_name)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = folder / ".spiceinit"
    if kit.spiceinit:
        try:
            lines = kit.spiceinit(kit.root)
        except KitError as error:
            raise SimulationError(f"{spiceinit}: {error}") from error
        spiceinit.write_text("\n".join([f"* start-up file of {kit.name}, written by arupix/runner.py"] + lines) + "\n")
    elif spiceinit.exists():
        raise SimulationError(f"{spiceinit}: a {kit.name} run must not start beside a .spiceinit")
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    deck = folder / "run.sp"
    if not re.search(r"(?im)^\s*set\s+num_threads\s*=\s*1\s*$", text):
        raise SimulationError(f"{deck}: the control block must set num_threads=1")
    deck.write_text(text)
    log = folder / "run.log"
    switches = ["-D", f"ngbehavior={kit.behaviour}"] if kit.behaviour else []
    status = Ngspice.run(deck.resolve(), cmd_line_switches=switches, cwd=folder, exe_log=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    if status != 0:
        raise SimulationError(f"{deck}: ngspice exited with status {status}; see {log}")
    if not text:
        raise SimulationError(f"{deck}: ngspice wrote no log")
    failure = LOG_FAILURES.search(text)
    if failure:
        raise SimulationError(f"{deck}: {failure.group(1).strip()}; see {log}")
    run = Run(folder=folder, deck=deck, log=log)
    for output in outputs:
        run.read(output)
    return run
