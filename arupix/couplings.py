import re
from dataclasses import dataclass
from pathlib import Path

from .constants import ELEMENTARY_CHARGE_C
from .errors import ArupixError

STATIC_NETS = ("GND", "VDD", "VRST", "TRIM0", "TRIM1")
SWITCHING_LINES = ("RST", "INJ", "WRITE_INPUT", "WRITE_LOAD", "READ")
AMPLIFIER_NODES = ("pd", "ow", "nl")
GROUND = "gnd"

# SPICE VALUES
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
            "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?", re.IGNORECASE)


@dataclass(frozen=True)
class Coupling:
    net: str
    capacitance_f: float
    electrons: float


@dataclass(frozen=True)
class VictimCouplings:
    net: str
    ground_capacitance_f: float
    aggressors: tuple


def parse_value(text):
    match = VALUE.fullmatch(text)
    if match is None:
        return None
    number, suffix = match.groups()
    return float(number) * SUFFIXES[suffix.lower()] if suffix else float(number)


def logical_lines(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ArupixError(f"{path}: cannot read the netlist: {getattr(error, 'strerror', None) or error}") from error

    # Continuation lines join the line they continue, which keeps its number.
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("+"):
            if not lines:
                raise ArupixError(f"{path}: line {number}: continuation without a line to continue")
            lines[-1][1].extend(line.strip()[1:].split())
            continue
        lines.append((number, fields))
    return lines


def read_capacitances(path):
    pairs = {}
    names = {}
    for number, fields in logical_lines(path):
        if fields[0][0] not in "Cc":
            continue
        if len(fields) != 4:
            raise ArupixError(f"{path}: line {number}: capacitor {fields[0]} has {len(fields)} fields, expected 4")
        value = parse_value(fields[3])
        if value is None:
            raise ArupixError(f"{path}: line {number}: capacitor {fields[0]} value '{fields[3]}' is not a number")
        if value < 0:
            raise ArupixError(f"{path}: line {number}: capacitor {fields[0]} value {fields[3]} is negative")

        for net in fields[1:3]:
            names.setdefault(net.lower(), net)
        pair = tuple(sorted(net.lower() for net in fields[1:3]))
        pairs[pair] = pairs.get(pair, 0.0) + value

    if not pairs:
        raise ArupixError(f"{path}: no capacitor in the netlist")
    return pairs, names


def measure_couplings(path, cells=10, vdd_v=3.3, top=3):
    if cells < 1:
        raise ArupixError(f"cells must be at least 1, not {cells}")
    if top < 1:
        raise ArupixError(f"top must be at least 1, not {top}")
    if vdd_v <= 0:
        raise ArupixError(f"vdd must be positive, not {vdd_v}")

    pairs, names = read_capacitances(path)
    static = {net.lower() for net in STATIC_NETS}
    victims = []
    for victim in ["pd", "ow"] + [f"s{index}" for index in range(cells)]:
        if victim not in names:
            raise ArupixError(f"{path}: net '{victim}' has no capacitor in the netlist")

        ground_capacitance_f = 0.0
        aggressors = []
        for pair, capacitance_f in pairs.items():
            if victim not in pair:
                continue
            other = pair[1] if pair[0] == victim else pair[0]
            if other == GROUND:
                ground_capacitance_f += capacitance_f
            elif other not in static and other != victim:
                aggressors.append((capacitance_f, other))

        aggressors.sort(key=lambda item: (-item[0], item[1]))
        couplings = tuple(Coupling(names[net], capacitance_f, capacitance_f * vdd_v / ELEMENTARY_CHARGE_C)
                          for capacitance_f, net in aggressors[:top])
        victims.append(VictimCouplings(names[victim], ground_capacitance_f, couplings))
    return victims


def line_couplings(path, cells=10):
    """Coupling of each switching row line into PD, OW, NL and each storage node.

    Returns the nodes, the lines and {(node, line): capacitance in F}, with the names as the netlist has them.
    """
    if cells < 1:
        raise ArupixError(f"cells must be at least 1, not {cells}")
    pairs, names = read_capacitances(path)
    nodes = list(AMPLIFIER_NODES) + [f"s{index}" for index in range(cells)]
    lines = [line.lower() for line in SWITCHING_LINES] + [f"sample{index}" for index in range(cells)]
    for net in nodes + lines:
        if net not in names:
            raise ArupixError(f"{path}: net '{net}' has no capacitor in the netlist")
    table = {(names[node], names[line]): pairs.get(tuple(sorted((node, line))), 0.0)
             for node in nodes for line in lines}
    return [names[node] for node in nodes], [names[line] for line in lines], table


def render_line_couplings(nodes, lines, table, netlist):
    lines_text = ", ".join(lines[:-1]) + f" and {lines[-1]}"
    rows = [
        f"Coupling capacitances in fF of the switching row lines {lines_text} into the amplifier nodes and "
        f"the storage nodes of `{netlist}`.",
        "",
        "| line | " + " | ".join(nodes) + " |",
        "|---|" + "---:|" * len(nodes),
    ]
    for line in lines:
        rows.append(f"| {line} | " + " | ".join(f"{table[node, line] * 1e15:.3f}" for node in nodes) + " |")
    return "\n".join(rows) + "\n"


def render_couplings(victims, netlist, vdd_v):
    static = ", ".join(STATIC_NETS[:-1]) + f" and {STATIC_NETS[-1]}"
    lines = [
        f"Largest coupling capacitances into the sensitive nodes of `{netlist}`, with the charge that a "
        f"full-rail edge at VDD = {vdd_v:g} V puts on each node, counting every net except the static "
        f"{static} as an aggressor.",
        "",
        "| node | wiring to GND (fF) | aggressor | coupling (fF) | electrons at full rail |",
        "|---|---:|---|---:|---:|",
    ]
    for victim in victims:
        ground = f"{victim.ground_capacitance_f * 1e15:.3f}"
        if not victim.aggressors:
            lines.append(f"| {victim.net} | {ground} | none | | |")
        for index, coupling in enumerate(victim.aggressors):
            node, wiring = (victim.net, ground) if index == 0 else ("", "")
            lines.append(f"| {node} | {wiring} | {coupling.net} | {coupling.capacitance_f * 1e15:.3f} "
                         f"| {coupling.electrons:,.0f} |")
    return "\n".join(lines) + "\n"


def worst_lines(victims):
    lines = []
    for victim in victims:
        if not victim.aggressors:
            lines.append(f"{victim.net}: no aggressor")
            continue
        worst = victim.aggressors[0]
        lines.append(f"{victim.net}: worst aggressor {worst.net}, {worst.capacitance_f * 1e15:.3f} fF, "
                     f"{worst.electrons:,.0f} electrons")
    return lines
