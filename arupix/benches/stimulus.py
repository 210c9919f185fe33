import re
from dataclasses import dataclass
from pathlib import Path

from .. import project_path
from ..constants import ELEMENTARY_CHARGE_C
from ..errors import ArupixError
from ..netlist import environment

INJECTED_ELECTRONS = 1000
EDGE_NS = 1.0

# SAMPLEk rise in a read slot, which has no burst field
READ_SAMPLE_RISE_NS = 400.0

REFERENCE_CELL = "vrst_bias"
REFERENCE_INSTANCE = "xreference"


@dataclass(frozen=True)
class Line:
    net: str
    edges: list
    analog: bool = False

    def points(self):
        level = self.edges[0][1]
        points = [(0.0, level)]
        for time_ns, new_level in self.edges[1:]:
            points.append((time_ns, level))
            points.append((time_ns + EDGE_NS, new_level))
            level = new_level
        return points


def reference_lines(design):
    """The VRST replica bias on the VRST line, with the bench's reference current drawn from its IREF port."""
    current = float(design.bias["reference_current_ua"]) * 1e-6
    return [f"{REFERENCE_INSTANCE} vdd 0 iref vrst {REFERENCE_CELL}", f"ireference iref 0 {current:g}"]


# The sink's gate line is decoupled, as a column bias line would be. Without it the wide sink's gate-drain
# capacitance kicks the line on every READ edge, and the droop bench's tight step control stops there.
SINK_GATE_DECOUPLING_F = 1e-12


def sink_reference_lines(design):
    """The column sink's diode-connected reference at the sized current, which sets the decoupled sink_gate
    line."""
    return [f"isink_reference vdd sink_gate {float(design.bias['column_sink_ua']) * 1e-6:g}",
            f"xsink_reference sink_gate sink_gate 0 0 {column_sink_device(design)}",
            f"csink_gate sink_gate 0 {SINK_GATE_DECOUPLING_F:g}"]


def column_sink_lines(design):
    """The column sink on COL and its reference."""
    return sink_reference_lines(design) + [f"xsink col sink_gate 0 0 {column_sink_device(design)}"]


def column_sink_device(design):
    kit = design.kit
    return f"{kit.nmos} {kit.transistor_parameters(design.bias['column_sink_w_um'], design.bias['column_sink_l_um'])}"


@dataclass(frozen=True)
class TransientStimulus:
    source: str
    spec_source: str
    reference_current_ua: float
    column_sink_ua: float
    column_sink_w_um: float
    column_sink_l_um: float
    sink_lines: tuple
    trim_code: int
    trim_lines: tuple
    injection_capacitance_ff: float
    injection_source: str
    injection_step_v: float
    injections: int
    least_step_v: float
    preset_share: float
    lines: dict
    burst_start_ns: float
    read_start_ns: float
    stop_ns: float
    burst: dict
    cells: int


def injection_capacitance_ff(design):
    kit = design.kit
    growth = kit.mim_side_growth_um
    plate = design.group("CINJ")[0]
    return kit.mim_ff_per_um2 * (plate.w_um + growth) * (plate.l_um + growth)


def transient_stimulus(design, spec, code=None, capacitance_ff=None):
    burst = spec.burst
    cells = design.cells
    slot = burst["slot_ns"]
    reset = burst["reset_ns"]
    read_slot = burst["read_slot_ns"]
    preset = burst["read_preset_ns"]
    preset_input_lead = burst["write_load_fall_ns"] - burst["write_input_fall_ns"]

    source = "the coupling that the corner's netlist gives"
    if capacitance_ff is None:
        capacitance_ff = injection_capacitance_ff(design)
        source = "the kit model of the sized plate"
    step_v = INJECTED_ELECTRONS * ELEMENTARY_CHARGE_C / (capacitance_ff * 1e-15)
    injections = (cells - 1) // 2

    burst_start = reset
    read_start = burst_start + cells * slot + burst["hold_us"] * 1000.0
    stop = read_start + cells * read_slot

    # Write slots
    write_load = [(0.0, 0)]
    write_input = [(0.0, 0)]
    samples = {index: [(0.0, 0)] for index in range(cells)}
    for index in range(cells):
        start = burst_start + index * slot
        write_load += [(start, 1), (start + burst["write_load_fall_ns"], 0)]
        write_input += [(start, 1), (start + burst["write_input_fall_ns"], 0)]
        samples[index] += [(start + burst["sample_rise_ns"], 1), (start + burst["sample_fall_ns"], 0)]

    # INJ falls one edge after WRITE_LOAD in every odd slot. Each step then lands while the amplifier is
    # off, and cells 2j and 2j+1 see the same charge.
    injection = [(0.0, injections * step_v)]
    for count in range(1, injections + 1):
        slot_start = burst_start + (2 * count - 1) * slot
        injection.append((slot_start + burst["write_load_fall_ns"] + EDGE_NS, (injections - count) * step_v))

    # Reset, released for the burst only
    reset_line = [(0.0, 1), (reset, 0), (burst_start + cells * slot + burst["reset_after_burst_ns"], 1)]

    # Readout
    read = [(0.0, 0)]
    for index in range(cells):
        start = read_start + index * read_slot
        write_load += [(start, 1), (start + preset, 0)]
        write_input += [(start, 1), (start + preset - preset_input_lead, 0)]
        read += [(start + preset, 1), (start + read_slot - EDGE_NS, 0)]
        samples[index] += [(start + READ_SAMPLE_RISE_NS, 1), (start + read_slot - EDGE_NS, 0)]

    lines = {"RST": Line("rst", reset_line), "INJ": Line("inj", injection, analog=True),
             "WRITE_LOAD": Line("write_load", write_load), "WRITE_INPUT": Line("write_input", write_input),
             "READ": Line("read", read)}
    for index in range(cells):
        lines[f"SAMPLE{index}"] = Line(f"sample{index}", samples[index])

    # Readout figures
    predicted = design.raw.get("predicted")
    if not isinstance(predicted, dict) or "charge_sharing" not in predicted:
        raise ArupixError(f"{design.path}: field 'predicted.charge_sharing': missing")
    preset_share = 1.0 - float(predicted["charge_sharing"])
    least_step_v = 0.5 * spec.column_gain_target_uv_per_e * 1e-6 * INJECTED_ELECTRONS
    code = design.bias["trim_code"] if code is None else code
    return TransientStimulus(source=project_path(design.path), spec_source=project_path(spec.path),
                             reference_current_ua=float(design.bias["reference_current_ua"]),
                             column_sink_ua=float(design.bias["column_sink_ua"]),
                             column_sink_w_um=float(design.bias["column_sink_w_um"]),
                             column_sink_l_um=float(design.bias["column_sink_l_um"]),
                             sink_lines=tuple(column_sink_lines(design)),
                             trim_code=code, trim_lines=(code & 1, code >> 1), injection_capacitance_ff=capacitance_ff,
                             injection_source=source,
                             injection_step_v=step_v, injections=injections, least_step_v=least_step_v,
                             preset_share=preset_share, lines=lines, burst_start_ns=burst_start,
                             read_start_ns=read_start, stop_ns=stop, burst=dict(burst), cells=cells)


def render_transient_stimulus(design, spec, code=None, capacitance_ff=None):
    template = environment().get_template("transient_stimulus.spice.j2")
    return template.render(stimulus=transient_stimulus(design, spec, code, capacitance_ff))


def write_transient_stimulus(design, spec, build_dir):
    folder = Path(build_dir) / design.kit.signoff_kit
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "transient_stimulus.spice"
    path.write_text(render_transient_stimulus(design, spec))
    return path


# DECKS AT A TRIM CODE
STIMULUS_INCLUDE = re.compile(r"(?i)^\s*\.include\s+\S*transient_stimulus\.spice\s*$")


def deck_with_stimulus(deck_path, stimulus_path, header, netlist):
    """The deck with the models, the cells and a stimulus of our own in place of its stimulus include."""
    lines = Path(deck_path).read_text().splitlines()
    if not lines:
        raise ArupixError(f"{deck_path}: empty deck")
    body = []
    for line in lines[1:]:
        body.append(f".include {Path(stimulus_path).resolve()}" if STIMULUS_INCLUDE.match(line) else line)
    if sum(1 for line in lines if STIMULUS_INCLUDE.match(line)) != 1:
        raise ArupixError(f"{deck_path}: needs exactly one .include of transient_stimulus.spice")
    return "\n".join([lines[0], header.rstrip(), f".include {Path(netlist).resolve()}"] + body) + "\n"
