import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import ROOT
from .errors import ArupixError
from .kits import kit_by_name
from .runner import Corner, kit_header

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
# sky130 has rescap files only for res and cap both typical or each low or high. The pixel has no resistor,
# so res follows cap.
CROSSINGS = (
    Crossing("ss_cold_low_supply_low_cap", "ss", 3.135, -20, "low", "low", "slow, cold, low supply, low capacitors"),
    Crossing("ss_cold_low_supply_high_cap", "ss", 3.135, -20, "high", "high",
             "slow, cold, low supply, high capacitors (the locked ss_cold)"),
    Crossing("ff_hot_low_supply_low_cap", "ff", 3.135, 85, "low", "low", "fast, hot, low supply, low capacitors"),
    Crossing("ff_hot_low_supply_high_cap", "ff", 3.135, 85, "high", "high", "fast, hot, low supply, high capacitors"),
    Crossing("ss_hot_low_supply", "ss", 3.135, 85, "typical", "typical", "slow, hot, low supply"),
    Crossing("ff_cold_high_supply", "ff", 3.465, -20, "typical", "typical", "fast, cold, high supply"),
    Crossing("tt_low_cap", "tt", 3.3, 27, "low", "low", "typical transistors, low capacitors and resistors"),
    Crossing("tt_high_cap", "tt", 3.3, 27, "high", "high", "typical transistors, high capacitors and resistors"),
    Crossing("tt", "tt", 3.3, 27, "typical", "typical", "the locked tt"),
    Crossing("ff_hot", "ff", 3.465, 85, "low", "low", "the locked ff_hot"),
)

# BENCHES
# The gain bench runs first at each crossing, because it runs the trim sweep that the others read.
FIRST_BENCH = ("gain", ["gain"])
LATER_BENCHES = (("transient", ["deck", "benches/transient.sp"]), ("settling", ["settling"]))
# Figures of the table, by bench and printed name
COLUMNS = (("code", "gain", "trim_code"), ("gain, uV/e", "gain", "total_uv_per_e"),
           ("linear range, e", "gain", "linear_range_e"), ("trim error, %", "gain", "trim_error_pct"),
           ("step errors", "transient", "step_errors"), ("follower margin, mV", "gain", "follower_margin_mv"),
           ("settling error, %", "settling", "error_pct"))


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


def write_header(study, crossing, folder):
    path = Path(folder) / crossing.name / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(kit_header(kit_by_name(study.kit), crossing.corner()))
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
    """Names of the locked rows that a crossing's figures miss."""
    missed = []
    for row, (bench, name, low, high) in limits.items():
        figures = results.get(bench)
        if not isinstance(figures, dict) or name not in figures:
            missed.append(f"{row} (no figure)")
            continue
        value = figures[name]
        if (low is not None and value < low) or (high is not None and value > high):
            missed.append(row)
    return missed


def render_table(crossings, results, limits):
    heads = ["crossing", "process", "VDD, V", "T, C", "caps"] + [head for head, _, _ in COLUMNS] + ["misses"]
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for crossing in crossings:
        found = results[crossing.name]
        row = [crossing.name, crossing.process, f"{crossing.vdd_v:g}", f"{crossing.temp_c:g}", crossing.cap]
        row += [cell(found, bench, name) for _, bench, name in COLUMNS]
        row.append(", ".join(misses(found, limits)) or "none")
        lines.append("| " + " | ".join(row) + " |")
    failures = [(crossing.name, bench, text) for crossing in crossings
                for bench, text in results[crossing.name].items() if isinstance(text, str)]
    lines += [""] + [f"- {name} {bench}: {text}" for name, bench, text in failures]
    return "\n".join(lines).rstrip() + "\n"


def row_limits(limits_path):
    """{row name: (bench, figure, min, max)} of the binding rows that the study's benches print."""
    from .runner import read_limits
    benches = {bench for _, bench, _ in COLUMNS}
    found = {}
    for row in read_limits(limits_path).get("spec", []):
        if row.get("stretch") or "." not in str(row.get("figure", "")):
            continue
        bench, name = row["figure"].split(".", 1)
        if bench in benches:
            found[row["name"]] = (bench, name, row.get("min"), row.get("max"))
    return found
