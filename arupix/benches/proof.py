import math
import re
from dataclasses import dataclass

from ..errors import ArupixError

TOLERANCE_SHARE = 0.25
STIMULUS_PARAMETERS = ("cells", "preset_share", "least_step", "trim_code")
CELL_ZERO_NAMES = ("ow_preset_v", "ow_reset_v")

CSPARAM_LINE = re.compile(r"(?i)^\s*\.csparam\s+([a-z_]\w*)\s*=\s*(.*?)\s*$")
PRINTED_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
COLUMN_SAMPLE = re.compile(r"column_(first|second)_(\d+)_v")


class ProofError(ArupixError):
    pass


@dataclass(frozen=True)
class Stimulus:
    cells: int
    preset_share: float
    least_step_v: float
    trim_code: int


@dataclass(frozen=True)
class Measures:
    first_v: tuple
    second_v: tuple
    ow_preset_v: float
    ow_reset_v: float


@dataclass(frozen=True)
class Proof:
    readings_v: tuple
    mean_step_v: float
    tolerance_v: float
    step_errors: int
    follower_margin_v: float
    trim_code: int

    @property
    def cds_v(self):
        """Each cell's reading less that of cell 0, from cell 1 up."""
        return [reading - self.readings_v[0] for reading in self.readings_v[1:]]


def number(text, name, source):
    try:
        value = float(text)
    except ValueError:
        raise ProofError(f"{source}: {name}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ProofError(f"{source}: {name}: '{text}' is not a finite number")
    return value


# INPUTS
def stimulus_parameters(text, source):
    """The proof's parameters from the .csparam lines of a rendered transient stimulus."""
    found = {}
    for line in text.splitlines():
        match = CSPARAM_LINE.match(line)
        if match and match.group(1) in STIMULUS_PARAMETERS:
            name, value = match.groups()
            if name in found:
                raise ProofError(f"{source}: parameter '{name}' is set twice")
            found[name] = number(value, f"parameter '{name}'", source)
    missing = [name for name in STIMULUS_PARAMETERS if name not in found]
    if missing:
        raise ProofError(f"{source}: no .csparam {', '.join(missing)}")
    for name in ("cells", "trim_code"):
        if found[name] != int(found[name]) or found[name] < 0:
            raise ProofError(f"{source}: parameter '{name}': {found[name]:g} is not a count")
    cells = int(found["cells"])
    if cells < 3:
        raise ProofError(f"{source}: parameter 'cells': {cells} cells hold no stepping pair")
    return Stimulus(cells=cells, preset_share=found["preset_share"], least_step_v=found["least_step"],
                    trim_code=int(found["trim_code"]))


def printed_measures(log_text, source, cells):
    """The column samples of every cell and the cell 0 levels from the measures' lines of a run's log.

    Lines of other names are left aside.
    """
    columns = {"first": {}, "second": {}}
    levels = {}
    for line in log_text.splitlines():
        match = PRINTED_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        sample = COLUMN_SAMPLE.fullmatch(name)
        if sample is None and name not in CELL_ZERO_NAMES:
            continue
        value = number(text, name, source)
        if sample is None:
            found, key = levels, name
        else:
            found, key = columns[sample.group(1)], int(sample.group(2))
            if key >= cells:
                raise ProofError(f"{source}: {name}: cell {key} is out of range for {cells} cells")
        if key in found:
            raise ProofError(f"{source}: {name} is printed twice")
        found[key] = value

    if not levels and not any(columns.values()):
        raise ProofError(f"{source}: the deck printed no figure")
    missing = [f"column_{which}_{cell}_v" for cell in range(cells) for which in ("first", "second")
               if cell not in columns[which]]
    missing += [name for name in CELL_ZERO_NAMES if name not in levels]
    if missing:
        raise ProofError(f"{source}: the deck printed no {', '.join(missing)}")
    return Measures(first_v=tuple(columns["first"][cell] for cell in range(cells)),
                    second_v=tuple(columns["second"][cell] for cell in range(cells)), **levels)


# STEP PATTERN
def readings(first_v, second_v, preset_share):
    """Each cell's second sample less the preset's share of its first, which removes the preset level."""
    if len(first_v) != len(second_v):
        raise ProofError(f"{len(first_v)} first samples against {len(second_v)} second samples")
    return [second - preset_share * first for first, second in zip(first_v, second_v)]


def mean_step(readings_v):
    """The mean step over the stepping pairs, cell 2j+1 to cell 2j+2."""
    steps = [readings_v[cell + 1] - readings_v[cell] for cell in range(1, len(readings_v) - 1, 2)]
    if not steps:
        raise ProofError(f"{len(readings_v)} readings hold no stepping pair")
    return math.fsum(steps) / len(steps)


def step_errors(readings_v, mean_step_v, least_step_v):
    """The pairs that break the pattern, with a tolerance of a quarter of the mean step.

    Cells 2j and 2j+1 hold the same charge and each next pair one step more. A mean step under the least
    step breaks every stepping pair, because a clipped or cut-off chain can look uniform.
    """
    tolerance = TOLERANCE_SHARE * mean_step_v
    errors = 0
    for cell in range(len(readings_v) - 1):
        difference = readings_v[cell + 1] - readings_v[cell]
        if cell % 2 == 0:
            errors += abs(difference) > tolerance
        else:
            errors += abs(difference - mean_step_v) > tolerance or mean_step_v < least_step_v
    return errors


def follower_margin(first_v, second_v, saturation_v):
    """COL less the sink's saturation voltage, the lower of cell 0's two samples.

    Cell 0 holds the lowest level of the burst, and the preset level can sit below the reset level.
    """
    return min(first_v, second_v) - saturation_v


def prove(measures, stimulus, saturation_v):
    readings_v = readings(measures.first_v, measures.second_v, stimulus.preset_share)
    mean_v = mean_step(readings_v)
    return Proof(readings_v=tuple(readings_v), mean_step_v=mean_v, tolerance_v=TOLERANCE_SHARE * mean_v,
                 step_errors=step_errors(readings_v, mean_v, stimulus.least_step_v),
                 follower_margin_v=follower_margin(measures.first_v[0], measures.second_v[0], saturation_v),
                 trim_code=stimulus.trim_code)


# FIGURES
def figures(measures, proof):
    """The command's name = value lines, the deck's measures first."""
    lines = []
    for cell, (first, second) in enumerate(zip(measures.first_v, measures.second_v)):
        lines += [(f"column_first_{cell}_v", f"{first:.10g}"), (f"column_second_{cell}_v", f"{second:.10g}")]
    lines += [(name, f"{getattr(measures, name):.10g}") for name in CELL_ZERO_NAMES]
    lines += [(f"cds_{cell}_uv", f"{cds * 1e6:.2f}") for cell, cds in enumerate(proof.cds_v, start=1)]
    lines += [("mean_step_uv", f"{proof.mean_step_v * 1e6:.2f}"),
              ("step_tolerance_uv", f"{proof.tolerance_v * 1e6:.2f}"),
              ("follower_margin_v", f"{proof.follower_margin_v:.6f}"),
              ("trim_code", f"{proof.trim_code}"), ("step_errors", f"{proof.step_errors}")]
    return lines
