import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .benches.gain import CODES
from .benches.stimulus import write_transient_stimulus
from .bias import write_bias
from .couplings import line_couplings, measure_couplings, render_couplings, render_line_couplings, worst_lines
from .design import load_design
from .errors import ArupixError
from .netlist import write_pixel
from .spec import load_spec


def design_path(spec_path):
    stem = Path(spec_path).stem
    return Path("designs") / f"{stem}.sized.yaml"


def build(arguments):
    spec = load_spec(arguments.spec)
    design = load_design(arguments.design or design_path(arguments.spec))
    if design.kit.name != spec.kit.name:
        raise ArupixError(f"{design.path}: field 'kit': {design.kit.name} differs from the spec's {spec.kit.name}")
    if design.cells != spec.cells:
        raise ArupixError(f"{design.path}: field 'cells': {design.cells} differs from the spec's {spec.cells}")
    netlist = write_pixel(design, arguments.build)
    print(f"schematic {netlist}")
    stimulus = write_transient_stimulus(design, spec, arguments.build)
    print(f"transient stimulus {stimulus}")
    if not arguments.no_layout:
        from .layout import build_layout
        gds, report = build_layout(design, arguments.build)
        print(f"layout {gds}")
        print(f"layout report {report}")
    build_bias(design, arguments)
    return 0


def build_bias(design, arguments):
    bias = design.reference_bias
    print(f"schematic {write_bias(bias, design.kit, design.path, arguments.build)}")
    if not arguments.no_layout:
        from .layout import kit_layout
        gds, report = kit_layout(design.kit).build_bias_layout(bias, arguments.build)
        print(f"layout {gds}")
        print(f"layout report {report}")


def layout(arguments):
    design = load_design(arguments.design)
    print(f"schematic {write_pixel(design, arguments.build)}")
    from .layout import build_layout
    gds, report = build_layout(design, arguments.build)
    print(f"layout {gds}")
    print(f"layout report {report}")
    return 0


def check(arguments):
    spec = load_spec(arguments.spec)
    print(f"{arguments.spec}: {spec.kit.name}, {spec.cells} cells, pitch {spec.pitch_um} um")
    return 0


def couplings(arguments):
    if arguments.lines:
        table = render_line_couplings(*line_couplings(arguments.netlist, arguments.cells), arguments.netlist)
        victims = []
    else:
        victims = measure_couplings(arguments.netlist, arguments.cells, arguments.vdd, arguments.top)
        table = render_couplings(victims, arguments.netlist, arguments.vdd)
    if arguments.output is None:
        # Send the summary to stderr so that stdout carries the Markdown alone.
        print(table, end="")
        summary = sys.stderr
    else:
        try:
            Path(arguments.output).write_text(table)
        except OSError as error:
            raise ArupixError(f"{arguments.output}: cannot write the table: {error.strerror or error}") from error
        print(f"couplings {arguments.output}")
        summary = sys.stdout
    for line in worst_lines(victims):
        print(line, file=summary)
    return 0


def loads(arguments):
    from . import project_path
    from .loads import measure_loads, render_loads
    measured = measure_loads(arguments.netlist, arguments.cell)
    command = f"arupix loads {project_path(arguments.netlist)}"
    text = render_loads(measured, arguments.cell, command)
    try:
        Path(arguments.output).write_text(text)
    except OSError as error:
        raise ArupixError(f"{arguments.output}: cannot write the loads view: {error.strerror or error}") from error
    print(f"loads {arguments.output}")
    return 0


def size(arguments):
    import time
    from . import project_path
    from .solvers.sizing import solve
    spec = load_spec(arguments.spec)
    stem = Path(arguments.spec).stem
    limits = arguments.limits or f"signoff/{Path(arguments.spec).stem}.limits.toml"
    loads_view = arguments.loads or f"designs/{stem}.loads.yaml"
    output = Path(arguments.output or design_path(arguments.spec))
    start = time.monotonic()
    solution = solve(arguments.spec, limits, loads_view, arguments.cache, arguments.folder, arguments.processes,
                     command=f"arupix size {project_path(arguments.spec)}")
    try:
        output.write_text(solution.text)
    except OSError as error:
        raise ArupixError(f"{output}: cannot write the sized design: {error.strerror or error}") from error
    input_w, load_l, reference, memory_w, sink = solution.chosen
    print(f"sized design {output} in {time.monotonic() - start:.0f} s: MIN 2 x {input_w:g} / 0.5, load "
          f"0.42 / {load_l:g}, MS {memory_w:g} / 0.5, sink {sink:g} uA, reference {reference:g} uA")
    failing = []
    for condition in solution.conditions:
        verdict = "holds" if condition.holds else "FAILS"
        print(f"{condition.name} = {condition.figure:.4g} {condition.unit} (limit {condition.limit:.4g}) {verdict}")
        if not condition.holds:
            failing.append(condition.name)
    if failing:
        print(f"arupix: sizing conditions not held: {', '.join(failing)}", file=sys.stderr)
        return 1
    return 0


def predict(arguments):
    from .benches.predict import environment_value, print_figures, run_bench
    design = load_design(arguments.design)
    figures = run_bench(design, load_spec(arguments.spec), environment_value("SIGNOFF_NETLIST"),
                        environment_value("SIGNOFF_HEADER"),
                        environment_value("SIGNOFF_DIR"), environment_value("SIGNOFF_CORNER"),
                        float(environment_value("SIGNOFF_VDD")), float(environment_value("SIGNOFF_TEMP")),
                        arguments.cache)
    print_figures(*figures, sys.stdout)
    return 0


@dataclass(frozen=True)
class PixelBench:
    design: object
    spec: object
    least_range_e: float
    netlist: str
    header: str
    folder: Path
    sample: bool = False
    trims: dict = field(default_factory=dict, compare=False, repr=False)

    def trim(self):
        """The gain sweep at every code at this corner, which the first bench to ask runs for all of them.

        A mismatch sample reads the sweep of its nominal corner, because the trim is global.
        """
        from .runner import nominal_header
        from .solvers.trim import corner_trim
        if "result" not in self.trims:
            header = nominal_header(self.design.kit, self.header) if self.sample else self.header
            result = corner_trim(self.design, self.spec, self.netlist, header, self.least_range_e)
            if result.ran:
                print(f"trim_sweep_core_seconds = {result.core_seconds:.2f}")
            self.trims["result"] = result
        return self.trims["result"]

    def code(self, forced):
        """The forced code, or the one that the gain sweep chooses at this corner."""
        if forced is not None:
            return forced
        return self.trim().choice.code


def pixel_bench(arguments):
    import os
    from .benches.predict import environment_file, environment_value
    from .solvers.trim import least_linear_range
    return PixelBench(design=load_design(arguments.design), spec=load_spec(arguments.spec),
                      least_range_e=least_linear_range(arguments.limits),
                      netlist=environment_value("SIGNOFF_NETLIST"),
                      header=environment_file("SIGNOFF_HEADER"),
                      folder=Path(environment_value("SIGNOFF_DIR")), sample=bool(os.environ.get("SIGNOFF_SEED")))


def gain(arguments):
    from .benches.burst import diode_leakage_a, sink_saturation_v
    from .constants import ELEMENTARY_CHARGE_C
    from .benches.gain import lowest_level
    from .solvers.trim import trimmed
    bench = pixel_bench(arguments)
    if arguments.code is None and not bench.sample:
        result = bench.trim()
        choice, sweeps = result.choice, result.sweeps
    else:
        # A forced code, or a mismatch sample at its nominal corner's code, is measured alone in the bench's
        # folder, and the store is left alone.
        choice, sweeps = trimmed(bench.design, bench.spec, bench.netlist, bench.header, bench.folder,
                                 bench.least_range_e, (bench.code(arguments.code),))
    for code, sweep in sweeps.items():
        print(f"code{code}_uv_per_e = {sweep.gain_uv_per_e:.4f}")
        print(f"code{code}_linear_range_e = {sweep.fit.linear_range:.0f}")
        print(f"code{code}_zero_signal_uv_per_e = {sweep.zero_signal_uv_per_e:.4f}")
        print(f"code{code}_dark_e_per_slot = {sweep.dark_e_per_slot:.3f}")
    chosen = sweeps[choice.code]
    for charge, output in sorted(zip(chosen.charges, chosen.outputs)):
        print(f"point {charge:.0f} e {output * 1e3:.4f} mV")
    print(f"codes_meeting_range = {choice.candidates}")
    print(f"total_uv_per_e = {chosen.gain_uv_per_e:.4f}")
    print(f"linear_range_e = {chosen.fit.linear_range:.0f}")
    print(f"zero_signal_uv_per_e = {chosen.zero_signal_uv_per_e:.4f}")
    print(f"trim_code = {choice.code}")
    print(f"trim_error_pct = {choice.error_pct:.4f}")
    lowest = lowest_level(chosen)
    saturation = sink_saturation_v(bench.design, bench.header, bench.folder / "sink")
    print(f"lowest_column_v = {lowest:.4f}")
    print(f"sink_saturation_v = {saturation:.4f}")
    print(f"follower_margin_mv = {(lowest - saturation) * 1e3:.2f}")

    # Dark signal against the kit diode alone at the diode's mean level in the dark burst
    slot_s = bench.spec.burst["slot_ns"] * 1e-9
    leakage = diode_leakage_a(bench.design, bench.header, bench.folder / "diode", chosen.dark_pd_v)
    expected = leakage * slot_s / ELEMENTARY_CHARGE_C
    print(f"dark_pd_v = {chosen.dark_pd_v:.4f}")
    print(f"diode_leakage_pa = {leakage * 1e12:.4g}")
    print(f"diode_dark_e_per_slot = {expected:.4g}")
    print(f"dark_e_per_slot = {chosen.dark_e_per_slot:.3f}")
    print(f"dark_over_diode = {chosen.dark_e_per_slot / expected:.4g}")
    return 0


def settling(arguments):
    from .benches.settling import measure, worst_case
    bench = pixel_bench(arguments)
    code = bench.code(arguments.code)
    results, coupling = measure(bench.design, bench.spec, bench.netlist, bench.header, bench.folder, code,
                                bench.least_range_e)
    for result in results:
        cell, error = result.worst
        print(f"{result.case}_error_pct = {error:.4f}")
        print(f"{result.case}_worst_cell = {cell}")
        print(f"{result.case}_step_mv = {result.step_v * 1e3:.3f}")
    worst = worst_case(results)
    print(f"worst case {worst.case}, cell {worst.worst[0]}")
    print(f"full_scale_e = {bench.least_range_e:.0f}")
    print(f"injection_coupling_ff = {coupling * 1e15:.4f}")
    print(f"trim_code = {code}")
    print(f"error_pct = {worst.worst[1]:.4f}")
    return 0


def droop(arguments):
    from .benches.droop import print_figures, run_bench
    bench = pixel_bench(arguments)
    code = bench.code(arguments.code)
    gain_uv_per_e = bench.trim().sweeps[code].gain_uv_per_e
    figures = run_bench(bench.design, bench.spec, bench.netlist, bench.header, bench.folder, code, gain_uv_per_e,
                        bench.least_range_e)
    print_figures(*figures, code, gain_uv_per_e, bench.spec.burst["hold_us"], sys.stdout)
    return 0


def noise(arguments):
    from .benches.noise import print_figures, run_bench
    from .benches.predict import environment_value
    bench = pixel_bench(arguments)
    code = bench.code(arguments.code)
    slope = bench.trim().sweeps[code].zero_signal_uv_per_e
    temp_c, vdd = float(environment_value("SIGNOFF_TEMP")), float(environment_value("SIGNOFF_VDD"))
    result = run_bench(bench.design, bench.spec, bench.netlist, bench.header, bench.folder, code, temp_c, vdd,
                       sources=arguments.sources)
    print(f"sources: {arguments.sources}")
    predicted, far, parts = predicted_enc(bench, code, environment_value("SIGNOFF_CORNER"), vdd, temp_c,
                                          arguments.cache)
    for name, value in parts.items():
        print(f"enc_predicted_{name}_e = {value:.4f}")
    print_figures(result, code, slope, predicted, far, sys.stdout)
    return 0


def predicted_enc(bench, code, corner_name, vdd, temp_c, cache):
    """The whole ENC that predict gives at the bench's trim code for adjacent cells and for the last cell against
    cell 0, and the part of each term alone."""
    from dataclasses import replace
    from .benches.gain import preset_share
    from .benches.predict import enc_parts, prediction
    design = replace(bench.design, bias=bench.design.bias | {"trim_code": code})
    figures, _ = prediction(design, bench.spec, bench.netlist, bench.header, corner_name, vdd, temp_c, cache)
    return figures["enc_total_e"], figures["enc_far_total_e"], enc_parts(figures, 1.0 - preset_share(design))


def deck(arguments):
    from .benches.stimulus import deck_with_stimulus, render_transient_stimulus
    from .benches.burst import injection_coupling_f, sink_saturation_v
    from .benches.proof import figures, printed_measures, prove, stimulus_parameters
    from .runner import run_deck
    bench = pixel_bench(arguments)
    code = bench.code(arguments.code)
    coupling = injection_coupling_f(bench.design, bench.netlist, bench.header, bench.folder / "injection")
    stimulus = bench.folder / "stimulus.spice"
    stimulus.write_text(render_transient_stimulus(bench.design, bench.spec, code, coupling * 1e15))
    run = run_deck(bench.folder / "deck", bench.design.kit.name,
                   deck_with_stimulus(arguments.deck, stimulus, bench.header, bench.netlist))
    parameters = stimulus_parameters(stimulus.read_text(), stimulus)
    measures = printed_measures(run.log.read_text(errors="replace"), run.log, parameters.cells)
    saturation = sink_saturation_v(bench.design, bench.header, bench.folder / "sink")
    for name, value in figures(measures, prove(measures, parameters, saturation)):
        print(f"{name} = {value}")
    print(f"sink_saturation_v = {saturation:.4f}")
    return 0


def crossings(arguments):
    from .crossings import Study, cost_line, crossings_of, project_setting, render_table, row_limits, run_study
    from .runner import load_corners
    spec = load_spec(arguments.spec)
    name = Path(arguments.spec).stem
    limits, options = project_setting(arguments.config or f"signoff/{name}.toml")
    study = Study(spec=Path(arguments.spec), design=Path(arguments.design or design_path(arguments.spec)),
                  limits=limits,
                  netlist=Path(arguments.netlist or f"build/signoff/{name}/spec/gain/tt/cells.spice").resolve(),
                  kit=spec.kit.name, options=options)
    if not study.netlist.exists():
        raise ArupixError(f"{study.netlist}: no extracted netlist; run signoff first or give --netlist")
    locked = load_corners(limits)
    every = crossings_of(spec.kit, locked)
    chosen = [crossing for crossing in every if not arguments.only or crossing.name in arguments.only]
    unknown = set(arguments.only or ()) - {crossing.name for crossing in every}
    if unknown:
        raise ArupixError(f"unknown crossing {', '.join(sorted(unknown))}")
    results = run_study(study, chosen, Path(arguments.folder).resolve(), arguments.processes)
    table = render_table(chosen, results, row_limits(study.limits), locked)
    table += "\n" + cost_line(results)
    print(table, end="")
    if arguments.output:
        Path(arguments.output).write_text(table)
    failed = [name for name, found in results.items() if any(isinstance(value, str) for value in found.values())]
    return 1 if failed else 0


def cost(arguments):
    from .cost import cost_table, find_logs, kit_tables
    if len(arguments.folder) == 1:
        print(cost_table(find_logs(arguments.folder[0])), end="")
    else:
        print(kit_tables([(Path(folder).name, find_logs(folder)) for folder in arguments.folder]), end="")
    return 0


def add_pixel_bench(commands, name, help_text, run):
    parser = commands.add_parser(name, help=help_text)
    if name == "deck":
        parser.add_argument("deck", help="ngspice deck that includes transient_stimulus.spice")
    parser.add_argument("design", help="sized design file")
    parser.add_argument("--spec", default="specs/faps_sky130.yaml", help="pixel spec (target gain, burst timing)")
    parser.add_argument("--limits", default="signoff/faps_sky130.limits.toml",
                        help="limits file, whose linear range row sets full scale")
    parser.add_argument("--code", type=int, choices=CODES, help="run at this trim code instead of the chosen one")
    if name == "noise":
        parser.add_argument("--cache", help="device table cache of the predicted ENC (default: $ARUPIX_DEVICE_CACHE, "
                            "else build/devices)")
        parser.add_argument("--sources", default="all", choices=("all", "write", "preset", "read"),
                            help="phases whose sources are noisy; the others are silent")
    parser.set_defaults(run=run)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arupix")
    commands = parser.add_subparsers(dest="command", required=True)

    build_parser = commands.add_parser("build", help="render the schematic and draw the layout")
    build_parser.add_argument("spec")
    build_parser.add_argument("--design", help="sized design file (default: designs/SPEC.sized.yaml)")
    build_parser.add_argument("--build", default="build", help="build folder")
    build_parser.add_argument("--no-layout", action="store_true", help="render the schematic only")
    build_parser.set_defaults(run=build)

    layout_parser = commands.add_parser("layout", help="render the pixel schematic and draw its layout from a "
                                                      "sized design file, without the spec or the bias cell")
    layout_parser.add_argument("design", help="sized design file")
    layout_parser.add_argument("--build", default="build", help="build folder")
    layout_parser.set_defaults(run=layout)

    check_parser = commands.add_parser("check", help="read and check a pixel spec")
    check_parser.add_argument("spec")
    check_parser.set_defaults(run=check)

    couplings_parser = commands.add_parser("couplings", help="list the largest couplings into the sensitive nodes")
    couplings_parser.add_argument("netlist", help="flat extracted SPICE netlist")
    couplings_parser.add_argument("--vdd", type=float, default=3.3, help="full-rail edge in V")
    couplings_parser.add_argument("--top", type=int, default=3, help="aggressors listed per node")
    couplings_parser.add_argument("--cells", type=int, default=10, help="memory cells, storage nodes s0 upward")
    couplings_parser.add_argument("--lines", action="store_true",
                                  help="tabulate every switching row line against PD, OW, NL and the storage nodes")
    couplings_parser.add_argument("--output", help="Markdown file (default: stdout)")
    couplings_parser.set_defaults(run=couplings)

    size_parser = commands.add_parser("size", help="size the pixel from its spec and write the sized design file")
    size_parser.add_argument("spec")
    size_parser.add_argument("--output", help="sized design file (default: designs/SPEC.sized.yaml)")
    size_parser.add_argument("--loads", help="loads view (default: designs/SPEC.loads.yaml)")
    size_parser.add_argument("--limits", help="signoff limits file with the corners (default: from the kit)")
    size_parser.add_argument("--cache", help="device table cache (default: $ARUPIX_DEVICE_CACHE, else build/devices)")
    size_parser.add_argument("--folder", default="build/sizing", help="folder of the solver's ngspice runs")
    size_parser.add_argument("--processes", type=int, default=3, choices=(1, 2, 3, 4, 5), help="corner processes")
    size_parser.set_defaults(run=size)

    loads_parser = commands.add_parser("loads", help="write the wiring loads of an extracted pixel for the sizing solver")
    loads_parser.add_argument("netlist", help="extracted SPICE netlist of the pixel")
    loads_parser.add_argument("--cell", default="faps_pixel", help="subcircuit of the pixel")
    loads_parser.add_argument("--output", default="designs/faps_sky130.loads.yaml", help="loads view")
    loads_parser.set_defaults(run=loads)

    predict_parser = commands.add_parser("predict", help="signoff bench: the equations against ngspice on the extracted cell")
    predict_parser.add_argument("design", help="sized design file")
    predict_parser.add_argument("--spec", default="specs/faps_sky130.yaml", help="pixel spec (hold capacitance)")
    predict_parser.add_argument("--cache", help="device table cache (default: $ARUPIX_DEVICE_CACHE, else "
                                "build/devices)")
    predict_parser.set_defaults(run=predict)

    add_pixel_bench(commands, "gain", "signoff bench: the gain sweep at each trim code, and the chosen code", gain)
    add_pixel_bench(commands, "settling", "signoff bench: pulsed-write settling at the chosen trim code", settling)
    add_pixel_bench(commands, "droop", "signoff bench: hold droop of a mid-range and a full-scale cell", droop)
    add_pixel_bench(commands, "noise", "signoff bench: ENC of zero-signal cell pairs with sampled noise sources", noise)
    add_pixel_bench(commands, "deck", "signoff bench: a transient deck at the chosen trim code", deck)

    crossings_parser = commands.add_parser("crossings", help="the gain, proof and settling benches at the corner "
                                           "crossings, on signoff's extracted pixel")
    crossings_parser.add_argument("spec")
    crossings_parser.add_argument("--design", help="sized design file (default: designs/SPEC.sized.yaml)")
    crossings_parser.add_argument("--config", help="signoff configuration, whose limits file gives the corners and "
                                  "rows (default: signoff/SPEC.toml)")
    crossings_parser.add_argument("--netlist", help="extracted cells (default: the cells of signoff's gain bench "
                                  "at tt)")
    crossings_parser.add_argument("--folder", default="build/crossings", help="folder of the runs")
    crossings_parser.add_argument("--processes", type=int, default=2, help="crossings run at once")
    crossings_parser.add_argument("--only", nargs="+", help="crossings to run")
    crossings_parser.add_argument("--output", help="Markdown table file")
    crossings_parser.set_defaults(run=crossings)

    cost_parser = commands.add_parser("cost", help="table of the core-minutes of signoff runs' benches")
    cost_parser.add_argument("folder", nargs="+", help="signoff's run folder, such as build/signoff/faps_sky130")
    cost_parser.set_defaults(run=cost)

    # Benches print their CPU time as the last figure, for the cost table. A bench that fails prints it too,
    # because its run counts in the cost of the sign-off all the same.
    benches = {"gain", "settling", "deck", "predict", "droop", "noise"}

    arguments = parser.parse_args(argv)
    try:
        status = arguments.run(arguments)
    except ArupixError as error:
        print(f"arupix: {error}", file=sys.stderr)
        status = 2
    if arguments.command in benches:
        from .cost import core_seconds
        print(f"core_seconds = {core_seconds():.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
