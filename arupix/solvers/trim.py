import fcntl
import hashlib
import json
import math
import os
import re
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import ROOT
from ..benches.gain import CODES, Fit, Sweep, measure_sweep
from ..errors import ArupixError, FieldError
from ..runner import binding_bound

STORE = ROOT / "build" / "trim"
RESULT = "result.json"
FAILURE = "failure.json"
GENERATOR = "arupix/solvers/trim.py corner_trim"
# The sweep's modules and those that it calls. A change to any of them runs the sweep again.
KEYED_SOURCES = ("benches/gain.py", "benches/burst.py", "solvers/trim.py", "benches/stimulus.py", "runner.py",
                 "benches/predict.py", "kits/__init__.py", "kits/sky130.py", "kits/sg13g2.py", "constants.py")
SWEEP_NUMBERS = ("slope", "intercept", "linear_range_e", "step_e", "gain_uv_per_e", "zero_signal_uv_per_e",
                 "dark_e_per_slot", "dark_pd_v")
CHOICE_NUMBERS = ("gain_uv_per_e", "error_pct")


class TrimStoreError(ArupixError):
    pass


@dataclass(frozen=True)
class Choice:
    code: int
    gain_uv_per_e: float
    error_pct: float
    meets_range: bool
    candidates: int


def trim_error_pct(gain_uv_per_e, target_uv_per_e):
    if not (math.isfinite(gain_uv_per_e) and math.isfinite(target_uv_per_e)) or target_uv_per_e <= 0:
        raise ArupixError(f"trim error of a gain of {gain_uv_per_e} uV/e against a target of {target_uv_per_e}")
    return abs(gain_uv_per_e - target_uv_per_e) / target_uv_per_e * 100.0


def choose(results, target_uv_per_e, least_range_e):
    """The code nearest the target among those whose linear range is met, or among all codes where none is.

    results is {code: (gain in uV/e, linear range in e)}. A tie goes to the lower code.
    """
    if not results:
        raise ArupixError("no trim code was measured")
    meeting = {code: values for code, values in results.items() if values[1] >= least_range_e}
    pool = meeting or results
    code = min(sorted(pool), key=lambda candidate: trim_error_pct(pool[candidate][0], target_uv_per_e))
    gain = pool[code][0]
    return Choice(code=code, gain_uv_per_e=gain, error_pct=trim_error_pct(gain, target_uv_per_e),
                  meets_range=bool(meeting), candidates=len(meeting))


def least_linear_range(limits_path):
    """The binding linear-range row's minimum, from the limits file."""
    return binding_bound(limits_path, "gain.linear_range_e", "min")


def trim_sweeps(design, spec, netlist, header, folder, codes=CODES):
    """The gain sweep at each code, each in its own run folder."""
    return {code: measure_sweep(design, spec, netlist, header, Path(folder) / f"code{code}", code) for code in codes}


def trimmed(design, spec, netlist, header, folder, least_range_e, codes=CODES):
    sweeps = trim_sweeps(design, spec, netlist, header, folder, codes)
    results = {code: (sweep.gain_uv_per_e, sweep.fit.linear_range) for code, sweep in sweeps.items()}
    return choose(results, spec.column_gain_target_uv_per_e, least_range_e), sweeps


# ONE SWEEP PER CORNER
@dataclass(frozen=True)
class CornerTrim:
    """The trim sweep of one corner and netlist. core_seconds is the CPU time of the sweep's ngspice runs, and ran
    tells whether this call ran them."""
    digest: str
    folder: Path
    choice: Choice
    sweeps: dict
    core_seconds: float
    ran: bool

    @property
    def chosen(self):
        return self.sweeps[self.choice.code]


def _read_bytes(path, what):
    try:
        return Path(path).read_bytes()
    except OSError as error:
        raise TrimStoreError(f"{path}: cannot read the {what}: {error.strerror or error}") from error


def without_comments(text):
    """SPICE text without its whole-line comments, which differ between signoff's copies for each bench and
    for each condition of a row."""
    return b"".join(line for line in text.splitlines(keepends=True) if not line.lstrip().startswith(b"*"))


SEED_OPTION = re.compile(rb"(?i)\s*\bseed\s*=\s*\S+")


def without_seed(text):
    """SPICE text without its seed option, which only a mismatch sample reads. Other options on the seed's line
    stay, because they change the simulation."""
    lines = []
    for line in text.splitlines(keepends=True):
        if line.strip().lower().startswith(b".option"):
            line = SEED_OPTION.sub(b"", line)
            if not line.strip().lower().removeprefix(b".options").removeprefix(b".option").strip():
                continue
        lines.append(line)
    return b"".join(lines)


def netlist_circuit(path):
    return without_comments(_read_bytes(path, "netlist"))


def trim_digest(design, spec, netlist, header, least_range_e, codes=CODES):
    timing = {"burst": spec.burst, "column_gain_target_uv_per_e": spec.column_gain_target_uv_per_e}
    parts = [("netlist", netlist_circuit(netlist)), ("header", without_seed(without_comments(header.encode()))),
             ("design", _read_bytes(design.path, "sized design")),
             ("spec", json.dumps(timing, sort_keys=True).encode()),
             ("least_range_e", repr(float(least_range_e)).encode()), ("codes", json.dumps(list(codes)).encode())]
    parts += [(name, _read_bytes(Path(__file__).parent.parent / name, "source")) for name in KEYED_SOURCES]
    digest = hashlib.sha256()
    for name, data in parts:
        digest.update(f"{name} {len(data)}\n".encode())
        digest.update(data)
    return digest.hexdigest()


def children_core_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def write_atomically(path, text):
    """Writes a sibling file and renames it, so that a reader never sees a part of the file."""
    path = Path(path)
    partial = path.with_name(f".{path.name}.{os.getpid()}")
    try:
        partial.write_text(text)
        os.replace(partial, path)
    except OSError as error:
        raise TrimStoreError(f"{path}: cannot write: {error.strerror or error}") from error


def sweep_record(sweep):
    return {"slope": sweep.fit.slope, "intercept": sweep.fit.intercept, "linear_range_e": sweep.fit.linear_range,
            "step_e": sweep.step_e, "gain_uv_per_e": sweep.gain_uv_per_e,
            "zero_signal_uv_per_e": sweep.zero_signal_uv_per_e, "dark_e_per_slot": sweep.dark_e_per_slot,
            "dark_pd_v": sweep.dark_pd_v,
            "charges": [float(charge) for charge in sweep.charges],
            "outputs": [float(output) for output in sweep.outputs],
            "levels": [float(level) for level in sweep.levels],
            "dark": [float(value) for value in sweep.dark]}


def result_record(digest, sweeps, choice, core_seconds):
    return {"generator": GENERATOR, "digest": digest, "core_seconds": core_seconds,
            "choice": {"code": choice.code, "gain_uv_per_e": choice.gain_uv_per_e, "error_pct": choice.error_pct,
                       "meets_range": choice.meets_range, "candidates": choice.candidates},
            "codes": {str(code): sweep_record(sweeps[code]) for code in sorted(sweeps)}}


def _number(path, record, key, where):
    if key not in record:
        raise FieldError(path, where + key, "missing")
    value = record[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FieldError(path, where + key, f"{value!r} is not a finite number")
    return float(value)


def _numbers(path, record, key, where):
    values = record.get(key)
    if values is None:
        raise FieldError(path, where + key, "missing")
    if not isinstance(values, list):
        raise FieldError(path, where + key, "not a list")
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FieldError(path, f"{where}{key}[{index}]", f"{value!r} is not a finite number")
    return np.asarray(values, dtype=float)


def _sweep(path, code, record):
    where = f"codes.{code}."
    if not isinstance(record, dict):
        raise FieldError(path, f"codes.{code}", "not a table")
    numbers = {key: _number(path, record, key, where) for key in SWEEP_NUMBERS}
    sweep = Sweep(code=code, charges=_numbers(path, record, "charges", where),
                  outputs=_numbers(path, record, "outputs", where),
                  fit=Fit(numbers["slope"], numbers["intercept"], numbers["linear_range_e"]),
                  step_e=numbers["step_e"], levels=_numbers(path, record, "levels", where),
                  dark=_numbers(path, record, "dark", where), dark_pd_v=numbers["dark_pd_v"])
    try:
        derived = {"gain_uv_per_e": sweep.gain_uv_per_e, "zero_signal_uv_per_e": sweep.zero_signal_uv_per_e,
                   "dark_e_per_slot": sweep.dark_e_per_slot}
    except ArupixError as error:
        raise FieldError(path, f"codes.{code}", str(error)) from error
    for key, value in derived.items():
        if not math.isclose(value, numbers[key], rel_tol=1e-9):
            raise FieldError(path, where + key, f"{numbers[key]} differs from {value} of the points")
    return sweep


def read_result(path, digest, codes, target_uv_per_e, least_range_e):
    """A stored sweep, checked field by field against its folder's digest."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except OSError as error:
        raise TrimStoreError(f"{path}: cannot read the stored sweep: {error.strerror or error}") from error
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise TrimStoreError(f"{path}: the stored sweep is not JSON ({error}); remove {path.parent} to run "
                             "the sweep again") from error
    if not isinstance(record, dict):
        raise TrimStoreError(f"{path}: the stored sweep is not a table")
    if record.get("digest") != digest:
        raise FieldError(path, "digest", f"{record.get('digest')!r} is not its folder's {digest}; remove "
                         f"{path.parent} to run the sweep again")
    stored = record.get("codes")
    if not isinstance(stored, dict) or sorted(stored) != sorted(str(code) for code in codes):
        found = sorted(stored) if isinstance(stored, dict) else stored
        raise FieldError(path, "codes", f"{found!r} where codes {list(codes)} are needed")
    sweeps = {code: _sweep(path, code, stored[str(code)]) for code in sorted(codes)}

    choice_record = record.get("choice")
    if not isinstance(choice_record, dict):
        raise FieldError(path, "choice", "missing")
    for key in ("code", "candidates"):
        if not isinstance(choice_record.get(key), int) or isinstance(choice_record.get(key), bool):
            raise FieldError(path, f"choice.{key}", f"{choice_record.get(key)!r} is not a whole number")
    if not isinstance(choice_record.get("meets_range"), bool):
        raise FieldError(path, "choice.meets_range", f"{choice_record.get('meets_range')!r} is not true or false")
    numbers = {key: _number(path, choice_record, key, "choice.") for key in CHOICE_NUMBERS}
    choice = Choice(code=choice_record["code"], gain_uv_per_e=numbers["gain_uv_per_e"],
                    error_pct=numbers["error_pct"], meets_range=choice_record["meets_range"],
                    candidates=choice_record["candidates"])
    results = {code: (sweep.gain_uv_per_e, sweep.fit.linear_range) for code, sweep in sweeps.items()}
    if choice != choose(results, target_uv_per_e, least_range_e):
        raise FieldError(path, "choice", "differs from the choice that its sweeps give")

    core_seconds = _number(path, record, "core_seconds", "")
    if core_seconds < 0:
        raise FieldError(path, "core_seconds", f"{core_seconds} is negative")
    return CornerTrim(digest=digest, folder=path.parent, choice=choice, sweeps=sweeps, core_seconds=core_seconds,
                      ran=False)


def failure_message(path):
    try:
        record = json.loads(Path(path).read_text())
        message = record["message"] if isinstance(record, dict) else record
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError):
        message = "its record cannot be read"
    return f"{path}: the trim sweep failed in an earlier bench: {message}; remove {Path(path).parent} to run it again"


def corner_trim(design, spec, netlist, header, least_range_e, store=None, codes=CODES):
    """The trim sweep of this corner and netlist, run by the first bench that asks for it and read by the others.

    A bench holds the store folder's lock while it reads or runs the sweep, so a bench that starts during the
    sweep waits for its result.
    """
    codes = tuple(sorted(codes))
    target = spec.column_gain_target_uv_per_e
    digest = trim_digest(design, spec, netlist, header, least_range_e, codes)
    folder = Path(STORE if store is None else store) / digest
    try:
        folder.mkdir(parents=True, exist_ok=True)
        lock = open(folder / "lock", "a")
    except OSError as error:
        raise TrimStoreError(f"{folder}: cannot make the store folder or its lock: {error.strerror or error}") \
            from error
    with lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result_path, failure_path = folder / RESULT, folder / FAILURE
        if result_path.exists():
            return read_result(result_path, digest, codes, target, least_range_e)
        if failure_path.exists():
            raise TrimStoreError(failure_message(failure_path))

        # Any error of the sweep is recorded, so that the benches waiting for it fail with its message.
        start = children_core_seconds()
        try:
            sweeps = trim_sweeps(design, spec, netlist, header, folder, codes)
            results = {code: (sweep.gain_uv_per_e, sweep.fit.linear_range) for code, sweep in sweeps.items()}
            choice = choose(results, target, least_range_e)
            record = result_record(digest, sweeps, choice, children_core_seconds() - start)
        except Exception as error:
            message = str(error) or type(error).__name__
            write_atomically(failure_path, json.dumps({"generator": GENERATOR, "digest": digest,
                                                       "message": message}, indent=1) + "\n")
            raise
        write_atomically(result_path, json.dumps(record, indent=1) + "\n")
        result = read_result(result_path, digest, codes, target, least_range_e)
        return CornerTrim(digest=digest, folder=folder, choice=result.choice, sweeps=result.sweeps,
                          core_seconds=result.core_seconds, ran=True)
