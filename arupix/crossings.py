import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import ROOT
from .errors import ArupixError, FieldError
from .kits import kit_by_name
from .runner import Corner, kit_header, read_limits

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class CrossingError(ArupixError):
    pass


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd_v: float
    temp_c: float
    res: str
    cap: str
    about: str

    def corner(self):
        return Corner(name=self.name, process=self.process, vdd_v=self.vdd_v, temp_c=self.temp_c, res=self.res,
                      cap=self.cap)


# CROSSINGS
def crossings_of(kit, locked):
    """The full factorial of the kit's process corners, the supply and temperature ends of the locked corners
    and the two passive ends, in that order of nesting."""
    supplies = sorted({corner.vdd_v for corner in locked.values()})
    temperatures = sorted({corner.temp_c for corner in locked.values()})
    if len(supplies) < 2 or len(temperatures) < 2:
        raise CrossingError(f"the locked corners span {supplies} V and {temperatures} C, which have no two ends")
    supply_ends = (("low_supply", supplies[0]), ("high_supply", supplies[-1]))
    temperature_ends = (("cold", temperatures[0]), ("hot", temperatures[-1]))
    found = []
    for process in kit.processes:
        for temperature_name, temp_c in temperature_ends:
            for supply_name, vdd_v in supply_ends:
                for passive_name, res, cap in kit.passive_ends:
                    name = f"{process}_{temperature_name}_{supply_name}_{passive_name}"
                    about = (f"{process}, {temperature_name}, {supply_name.replace('_', ' ')}, "
                             f"{passive_name.replace('_cap', '')} capacitors")
                    found.append(Crossing(name, process, vdd_v, temp_c, res, cap, about))
    return tuple(found)


def locked_name(crossing, locked):
    """The locked corner that a crossing repeats, or None."""
    for corner in locked.values():
        if (corner.process, corner.vdd_v, corner.temp_c, corner.res, corner.cap) == \
                (crossing.process, crossing.vdd_v, crossing.temp_c, crossing.res, crossing.cap):
            return corner.name
    return None


# BENCHES
# The gain bench runs first at each crossing, because it runs the trim sweep that the others read.
FIRST_BENCH = ("gain", ["gain"])
LATER_BENCHES = (("transient", ["deck", "benches/transient.sp"]), ("settling", ["settling"]))
# Figures of the table, by bench and printed name
COLUMNS = (("code", "gain", "trim_code"), ("gain, uV/e", "gain", "total_uv_per_e"),
           ("linear range, e", "gain", "linear_range_e"), ("trim error, %", "gain", "trim_error_pct"),
           ("step errors", "transient", "step_errors"), ("follower margin, mV", "gain", "follower_margin_mv"),
           ("settling error, %", "settling", "error_pct"), ("dark, e/slot", "gain", "dark_e_per_slot"))
# A follower margin under this leaves the column sink out of saturation at the lowest reading.
LEAST_FOLLOWER_MARGIN_MV = 0.0


def read_figures(text, source):
    """{name: value} of every 'name = number' line; a name printed twice or a value that is no number fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise CrossingError(f"{source}: {name} = {value} is not a number") from None
        if name in figures:
            raise CrossingError(f"{source}: {name} is printed twice")
        figures[name] = number
    return figures


def bench_environment(crossing, folder, header, netlist):
    environment = dict(os.environ)
    environment |= {"SIGNOFF_CORNER": crossing.name, "SIGNOFF_PROCESS": crossing.process,
                    "SIGNOFF_VDD": f"{crossing.vdd_v:g}", "SIGNOFF_TEMP": f"{crossing.temp_c:g}",
                    "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                    "SIGNOFF_SEED": ""}
    return environment


def run_bench(crossing, bench, arguments, study, folder):
    """Runs one bench command at one crossing as signoff would, and returns its figures."""
    folder = Path(folder) / crossing.name / bench
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(folder).parent / "header.spice"
    command = [sys.executable, "-m", "arupix", *arguments, str(study.design), "--spec", str(study.spec),
               "--limits", str(study.limits)]
    log = folder / "command.log"
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=ROOT, env=bench_environment(crossing, folder, header, study.netlist),
                                stdout=output, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise CrossingError(f"{crossing.name} {bench}: exit status {status}; see {log}")
    return read_figures(text, log)


@dataclass(frozen=True)
class Study:
    spec: Path
    design: Path
    limits: Path
    netlist: Path
    kit: str
    options: str = ""


def project_setting(config_path):
    """(limits file, simulator options) of a project configuration, as signoff reads them."""
    path = Path(config_path)
    data = read_limits(path)
    include = data.get("include")
    if not isinstance(include, str) or not include:
        raise FieldError(path, "include", "missing; the study takes its corners and rows from the limits file")
    spice = data.get("spice", {})
    if not isinstance(spice, dict):
        raise FieldError(path, "spice", f"{spice!r} is not a table")
    options = spice.get("options", "")
    if not isinstance(options, str):
        raise FieldError(path, "spice.options", f"{options!r} is not a string")
    return ROOT / include, options


def write_header(study, crossing, folder):
    path = Path(folder) / crossing.name / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    text = kit_header(kit_by_name(study.kit), crossing.corner())
    if study.options:
        text += f".option {study.options}\n"
    path.write_text(text)
    return path


def run_crossing(study, crossing, folder):
    """{bench: figures} of one crossing, or {bench: error text} for a bench that failed."""
    write_header(study, crossing, folder)
    results = {}
    name, arguments = FIRST_BENCH
    try:
        results[name] = run_bench(crossing, name, arguments, study, folder)
    except CrossingError as error:
        results[name] = str(error)
    for name, arguments in LATER_BENCHES:
        try:
            results[name] = run_bench(crossing, name, arguments, study, folder)
        except CrossingError as error:
            results[name] = str(error)
    return results


def run_study(study, crossings, folder, processes):
    with ThreadPoolExecutor(max_workers=max(1, processes)) as pool:
        found = list(pool.map(lambda crossing: run_crossing(study, crossing, folder), crossings))
    return dict(zip((crossing.name for crossing in crossings), found))


# TABLE
def cell(results, bench, name):
    figures = results.get(bench)
    if not isinstance(figures, dict):
        return "failed"
    if name not in figures:
        return "missing"
    value = figures[name]
    if name in ("trim_code", "step_errors", "linear_range_e"):
        return f"{value:.0f}"
    return f"{value:.2f}" if name != "error_pct" else f"{value:.4f}"


def misses(results, limits):
    """Names of the locked rows that a crossing's figures miss, and the follower margin where it is negative."""
    missed = []
    bounds = dict(limits) | {"follower_margin": ("gain", "follower_margin_mv", LEAST_FOLLOWER_MARGIN_MV, None)}
    for row, (bench, name, low, high) in bounds.items():
        figures = results.get(bench)
        if not isinstance(figures, dict) or name not in figures:
            missed.append(f"{row} (no figure)")
            continue
        value = figures[name]
        if (low is not None and value < low) or (high is not None and value > high):
            missed.append(row)
    return missed


def core_minutes(results):
    """CPU minutes of the study's bench runs from each bench's core_seconds, and the runs that printed none."""
    total, uncounted = 0.0, []
    for crossing, found in results.items():
        for bench, figures in found.items():
            if isinstance(figures, dict) and "core_seconds" in figures:
                total += figures["core_seconds"]
            else:
                uncounted.append(f"{crossing} {bench}")
    return total / 60.0, uncounted


def cost_line(results):
    minutes, uncounted = core_minutes(results)
    line = f"The study took {minutes:.1f} core-minutes."
    if uncounted:
        line += f" The runs that failed are not counted: {', '.join(uncounted)}."
    return line + "\n"


def render_table(crossings, results, limits, locked=None):
    heads = ["crossing", "process", "VDD, V", "T, C", "caps"] + [head for head, _, _ in COLUMNS] + ["misses"]
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for crossing in crossings:
        found = results[crossing.name]
        name = crossing.name
        repeated = locked_name(crossing, locked or {})
        if repeated:
            name += f" (the locked {repeated})"
        row = [name, crossing.process, f"{crossing.vdd_v:g}", f"{crossing.temp_c:g}", crossing.cap]
        row += [cell(found, bench, name) for _, bench, name in COLUMNS]
        row.append(", ".join(misses(found, limits)) or "none")
        lines.append("| " + " | ".join(row) + " |")
    failures = [(crossing.name, bench, text) for crossing in crossings
                for bench, text in results[crossing.name].items() if isinstance(text, str)]
    lines += [""] + [f"- {name} {bench}: {text}" for name, bench, text in failures]
    return "\n".join(lines).rstrip() + "\n"


def row_limits(limits_path):
    """{row name: (bench, figure, min, max)} of the binding rows that the study's benches print."""
    benches = {bench for _, bench, _ in COLUMNS}
    found = {}
    for row in read_limits(limits_path).get("spec", []):
        if row.get("stretch") or "." not in str(row.get("figure", "")):
            continue
        bench, name = row["figure"].split(".", 1)
        if bench in benches:
            found[row["name"]] = (bench, name, row.get("min"), row.get("max"))
    return found
