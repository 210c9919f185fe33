import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..constants import ELEMENTARY_CHARGE_C
from ..errors import ArupixError
from ..kits import saved_vectors, term_sum
from ..runner import find_vector, simulate
from .predict import probe_netlist
from .stimulus import EDGE_NS, READ_SAMPLE_RISE_NS, Line, column_sink_lines, reference_lines, sink_reference_lines

COLUMN_LOAD_F = 200e-15
INJECTION_PROBE_HZ = 1e6
# Photocurrent pulses are this wide, so that each one lands while no cell samples.
CHARGE_PULSE_NS = 4.0
# Gap after WRITE_LOAD falls before a charge pulse or an INJ edge
QUIET_GAP_NS = 1.0


class BurstError(ArupixError):
    pass


@dataclass
class Schedule:
    """Row lines, INJ and the photocurrent of a run of bursts, built slot by slot from the spec's timing."""
    cells: int
    burst: dict
    time_ns: float = 0.0
    edges: dict = field(default_factory=dict)
    injection: list = field(default_factory=lambda: [(0.0, 0.0)])
    pulses: list = field(default_factory=list)

    def __post_init__(self):
        names = ["rst", "write_load", "write_input", "read"] + [f"sample{index}" for index in range(self.cells)]
        self.edges = {name: [(0.0, 0)] for name in names}

    def set(self, name, time_ns, level):
        edges = self.edges[name]
        if time_ns < edges[-1][0]:
            raise BurstError(f"{name}: edge at {time_ns} ns before the one at {edges[-1][0]} ns")
        if edges[-1][1] == level:
            return
        if len(edges) == 1 and time_ns == edges[0][0]:
            edges[0] = (time_ns, level)
            return
        if time_ns < edges[-1][0] + EDGE_NS:
            raise BurstError(f"{name}: edges at {edges[-1][0]} and {time_ns} ns overlap")
        edges.append((time_ns, level))

    def pulse(self, name, start_ns, stop_ns):
        self.set(name, start_ns, 1)
        self.set(name, stop_ns, 0)

    # PHASES
    def reset(self):
        self.pulse("rst", self.time_ns, self.time_ns + self.burst["reset_ns"])
        self.time_ns += self.burst["reset_ns"]

    def write(self, cell, slot_ns=None):
        """One pulsed write slot; returns the time at which SAMPLE opens."""
        burst = self.burst
        slot = burst["slot_ns"] if slot_ns is None else slot_ns
        stretch = slot - burst["slot_ns"]
        start = self.time_ns
        self.pulse("write_load", start, start + burst["write_load_fall_ns"] + stretch)
        self.pulse("write_input", start, start + burst["write_input_fall_ns"] + stretch)
        sample_open = start + burst["sample_fall_ns"] + stretch
        self.pulse(f"sample{cell}", start + burst["sample_rise_ns"], sample_open)
        self.time_ns += slot
        return sample_open

    def quiet_time(self):
        """The start of the quiet gap at the end of the last slot, after WRITE_LOAD has fallen."""
        return self.time_ns - self.burst["slot_ns"] + self.burst["write_load_fall_ns"] + QUIET_GAP_NS

    def charge(self, electrons):
        """Photocurrent that lands the charge in the quiet gap of the last slot."""
        if electrons:
            self.pulses.append((self.quiet_time(), electrons))

    def inject(self, level_v, time_ns=None):
        """INJ moves to a new level, by default in the quiet gap of the last slot."""
        time_ns = self.quiet_time() if time_ns is None else time_ns
        if time_ns < self.injection[-1][0] + EDGE_NS:
            raise BurstError(f"inj: edge at {time_ns} ns overlaps the one at {self.injection[-1][0]} ns")
        self.injection.append((time_ns, level_v))

    def hold(self, duration_ns):
        """A hold after the last write slot, with the diode held at VRST through it and through the readout."""
        if "reset_after_burst_ns" not in self.burst:
            raise BurstError("burst.reset_after_burst_ns: missing, so a hold cannot place the RST edge")
        delay = self.burst["reset_after_burst_ns"]
        if delay > duration_ns:
            raise BurstError(f"burst.reset_after_burst_ns: {delay} ns does not fit in a hold of {duration_ns} ns")
        self.set("rst", self.time_ns + delay, 1)
        self.time_ns += duration_ns

    def read(self, cell):
        """One destructive read slot; returns the times of the two column samples."""
        burst = self.burst
        start = self.time_ns
        preset = burst["read_preset_ns"]
        lead = burst["write_load_fall_ns"] - burst["write_input_fall_ns"]
        end = start + burst["read_slot_ns"] - EDGE_NS
        self.set("rst", start, 1)
        self.pulse("write_load", start, start + preset)
        self.pulse("write_input", start, start + preset - lead)
        self.pulse("read", start + preset, end)
        self.pulse(f"sample{cell}", start + READ_SAMPLE_RISE_NS, end)
        self.time_ns += burst["read_slot_ns"]
        return start + burst["read_sample_first_ns"], start + burst["read_sample_second_ns"]

    # SOURCES
    def sources(self):
        lines = [Line(name, edges) for name, edges in self.edges.items()]
        text = []
        for line in lines:
            points = " ".join(f"{time_ns:.10g}n {'{vdd}' if level else 0}" for time_ns, level in line.points())
            text.append(f"v{line.net} {line.net} 0 pwl({points})")
        injection = Line("inj", self.injection, analog=True)
        points = " ".join(f"{time_ns:.10g}n {level:.6g}" for time_ns, level in injection.points())
        text.append(f"vinj inj 0 pwl({points})")
        text.append(f"ipd pd 0 pwl({self.photocurrent()})")
        return "\n".join(text)

    def photocurrent(self):
        points = ["0 0"]
        for start, electrons in self.pulses:
            current = electrons * ELEMENTARY_CHARGE_C / (CHARGE_PULSE_NS * 1e-9)
            # Trapezoid with 0.5 ns edges, flat top of the pulse width less one edge
            points += [f"{start:.10g}n 0", f"{start + 0.5:.10g}n {current:.8g}",
                       f"{start + CHARGE_PULSE_NS:.10g}n {current:.8g}", f"{start + CHARGE_PULSE_NS + 0.5:.10g}n 0"]
        return " ".join(points)


def pixel_circuit(design, probe_cell, probed, code):
    """The probed extracted pixel with its bias, trim lines and column sink."""
    ports = [port.lower() for port in design.ports] + list(probed)
    return "\n".join([
        f"xdut {' '.join(ports)} {probe_cell}",
        "vvdd vdd 0 {vdd}",
        *reference_lines(design),
        f"vtrim0 trim0 0 {'{vdd}' if code & 1 else 0}",
        f"vtrim1 trim1 0 {'{vdd}' if code & 2 else 0}",
        *column_sink_lines(design),
        f"ccolumn col 0 {COLUMN_LOAD_F:g}",
    ])


def run_schedule(design, netlist, header, folder, title, schedule, code, probed, saved, initial=None, sources=None,
                 control=None, outputs=("transient.raw",)):
    """Simulates the schedule on the probed extracted pixel; returns {vector: array} with the time axis."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    probe_path = folder / "probe_cells.spice"
    probe_cell = probe_netlist(netlist, design.cell, probe_path, probed)
    circuit = "\n".join([f".include {probe_path.resolve()}", pixel_circuit(design, probe_cell, probed, code),
                         schedule.sources() if sources is None else sources]
                        + ([f".ic {initial}"] if initial else []))
    if control is None:
        traces = " ".join(f"v({name})" for name in saved)
        control = "\n".join([f"save {traces}", f"tran 0.1n {schedule.time_ns:.10g}n 0 1n",
                             f"write {outputs[0]} {traces}"])
    run = simulate(folder, design.kit.name, title, header, circuit, control, outputs)
    return run.vectors(outputs[0]), run


def injection_coupling_f(design, netlist, header, folder):
    """Capacitance from INJ to the diode node at the corner, with the kit's plate model and the wiring, from the
    current into the diode node held at VRST."""
    schedule = Schedule(cells=design.cells, burst={})
    sources = schedule.sources().replace("ipd pd 0 pwl(0 0)", "vpd pd vrst dc 0 ac 0")
    sources = re.sub(r"(?m)^vinj inj 0 pwl\([^)]*\)$", "vinj inj 0 dc 0 ac 1", sources)
    control = "\n".join([f"ac lin 1 {INJECTION_PROBE_HZ:g} {INJECTION_PROBE_HZ:g}", "write injection.raw i(vpd)"])
    vectors, run = run_schedule(design, netlist, header, folder, f"{design.cell} injection coupling", None, 0, ("pd",),
                                None, sources=sources, control=control, outputs=("injection.raw",))
    current = vectors.get("i(vpd)")
    if current is None or len(current) != 1:
        raise BurstError(f"{run.log}: the injection probe wrote no i(vpd)")
    capacitance = abs(complex(current[0]).imag) / (2 * math.pi * INJECTION_PROBE_HZ)
    if not math.isfinite(capacitance) or capacitance <= 0:
        raise BurstError(f"{run.log}: injection coupling of {capacitance} F")
    return capacitance


def sink_saturation_v(design, header, folder):
    """Saturation voltage 2 I / gm of the column sink at its reference current, as the sizing solver takes it."""
    reference = float(design.bias["column_sink_ua"]) * 1e-6
    circuit = "\n".join(["vvdd vdd 0 {vdd}", *sink_reference_lines(design)])
    terms = design.kit.device_terms("xsink_reference", "gm")
    saved = " ".join(saved_vectors(terms))
    control = "\n".join([f"save {saved}", "op", f"write sink.raw {saved}"])
    run = simulate(folder, design.kit.name, f"{design.cell} column sink at its reference", header, circuit, control,
                   ["sink.raw"])
    vectors = run.vectors("sink.raw")

    def read(vector):
        values = find_vector(vectors, vector)
        if values is None or len(values) != 1:
            raise BurstError(f"{run.log}: the sink probe wrote no {vector}")
        return complex(values[0]).real

    conductance = abs(term_sum(terms, read))
    if not math.isfinite(conductance) or conductance <= 0:
        raise BurstError(f"{run.log}: a column sink gm of {conductance} S")
    return 2 * reference / conductance


def diode_leakage_a(design, header, folder, bias_v):
    """Reverse current of the pixel's kit diode alone at a reverse bias, from an .op at the corner."""
    if not (math.isfinite(bias_v) and bias_v > 0):
        raise BurstError(f"a diode leakage probe at a reverse bias of {bias_v} V")
    diode = design.diodes[0]
    circuit = "\n".join([f"vbias cathode 0 {bias_v:.6g}",
                         f"xdiode 0 cathode {design.kit.diode} "
                         f"{design.kit.diode_parameters(diode.area_um2, diode.perimeter_um)}"])
    control = "\n".join(["op", "write diode.raw i(vbias)"])
    run = simulate(folder, design.kit.name, f"{design.cell} {diode.name} alone at {bias_v:.4g} V", header, circuit,
                   control, ["diode.raw"])
    values = find_vector(run.vectors("diode.raw"), "i(vbias)")
    if values is None or len(values) != 1:
        raise BurstError(f"{run.log}: the diode probe wrote no i(vbias)")
    # The source delivers the reverse current, so ngspice gives it a negative sign.
    current = -complex(values[0]).real
    if not math.isfinite(current) or current <= 0:
        raise BurstError(f"{run.log}: a reverse diode current of {current} A")
    return current
