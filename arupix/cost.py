import math
import re
import resource
from dataclasses import dataclass
from pathlib import Path

from .errors import ArupixError

CORE = "core_seconds"
TRIM = "trim_sweep_core_seconds"
TRIM_ROW = "trim sweep"


class CostError(ArupixError):
    pass


def core_seconds():
    """User and system CPU seconds of this process and of the children that it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# BENCH LOGS
@dataclass(frozen=True)
class BenchLog:
    row: str
    path: Path
    core_seconds: float
    trim_seconds: float

    @property
    def main_run(self):
        return not self.row.startswith("fault ")


def _seconds(path, text, name, required):
    values = re.findall(rf"(?m)^{name} = (.*)$", text)
    if len(values) > 1 or (required and not values):
        raise CostError(f"{path}: {len(values)} lines of {name}, where one is needed")
    if not values:
        return 0.0
    try:
        seconds = float(values[0])
    except ValueError:
        seconds = math.nan
    if not math.isfinite(seconds) or seconds < 0:
        raise CostError(f"{path}: {name} = {values[0].strip()} is not a count of seconds")
    return seconds


def read_log(path, row):
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CostError(f"{path}: cannot read the bench log: {error.strerror or error}") from error
    core = _seconds(path, text, CORE, required=True)
    trim = _seconds(path, text, TRIM, required=False)
    if trim > core:
        raise CostError(f"{path}: {TRIM} = {trim:g} exceeds {CORE} = {core:g}")
    return BenchLog(row=row, path=path, core_seconds=core, trim_seconds=trim)


def find_logs(folder):
    """Every command bench's log of a signoff run, its faults' runs included."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CostError(f"{folder}: no such run folder")
    logs = [read_log(path, path.parent.parent.name) for path in sorted(folder.glob("spec/*/*/command.log"))]
    for path in sorted(folder.glob("faults/*/run/spec/*/*/command.log")):
        logs.append(read_log(path, f"fault {path.parents[4].name}, {path.parent.parent.name}"))
    if not logs:
        raise CostError(f"{folder}: no command.log under spec/BENCH/CORNER or faults/FAULT/run/spec/BENCH/CORNER")
    return logs


# TABLE
def cost_rows(logs):
    """(row, runs, core seconds) of each bench, of the trim sweep and of each fault bench, in a fixed order.

    The trim sweep is counted in its own row and taken off the bench that ran it. A fault bench keeps its sweep.
    """
    benches, faults, trim = {}, {}, []
    for log in logs:
        if log.main_run:
            benches.setdefault(log.row, []).append(log.core_seconds - log.trim_seconds)
            if log.trim_seconds:
                trim.append(log.trim_seconds)
        else:
            faults.setdefault(log.row, []).append(log.core_seconds)
    rows = [(row, len(benches[row]), math.fsum(benches[row])) for row in sorted(benches)]
    if trim:
        rows.append((TRIM_ROW, len(trim), math.fsum(trim)))
    rows += [(row, len(faults[row]), math.fsum(faults[row])) for row in sorted(faults)]
    return rows


def cost_table(logs):
    if not logs:
        raise CostError("no bench log to make a cost table from")
    rows = cost_rows(logs)
    total = math.fsum(log.core_seconds for log in logs)
    lines = ["| bench | runs | core-minutes |", "|---|---|---|"]
    lines += [f"| {row} | {runs} | {seconds / 60:.2f} |" for row, runs, seconds in rows]
    lines.append(f"| total | {len(logs)} | {total / 60:.2f} |")
    return "\n".join(lines) + "\n"


def kit_tables(runs):
    """One table per signoff run folder, then the sum over all of them."""
    if not runs:
        raise CostError("no run folder to make a cost table from")
    lines = []
    total, count = [], 0
    for name, logs in runs:
        lines += [f"## {name}", "", cost_table(logs)]
        total += [log.core_seconds for log in logs]
        count += len(logs)
    lines += ["| all runs | runs | core-minutes |", "|---|---|---|",
              f"| {', '.join(name for name, _ in runs)} | {count} | {math.fsum(total) / 60:.2f} |", ""]
    return "\n".join(lines)
