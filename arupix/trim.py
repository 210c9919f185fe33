import math
from dataclasses import dataclass
from pathlib import Path

from .errors import ArupixError
from .gain import CODES, measure_sweep
from .runner import binding_bound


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
