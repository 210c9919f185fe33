import argparse
import sys
from pathlib import Path

from .benches import write_transient_stimulus
from .couplings import measure_couplings, render_couplings, worst_lines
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
    return 0


def check(arguments):
    spec = load_spec(arguments.spec)
    print(f"{arguments.spec}: {spec.kit.name}, {spec.cells} cells, pitch {spec.pitch_um} um")
    return 0


def couplings(arguments):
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
    from .loads import measure_loads, project_path, render_loads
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
    from .loads import project_path
    from .sizing import solve
    spec = load_spec(arguments.spec)
    stem = Path(arguments.spec).stem
    limits = arguments.limits or f"signoff/faps_{spec.kit.signoff_kit}.limits.toml"
    loads_view = arguments.loads or f"designs/{stem}.loads.yaml"
    output = Path(arguments.output or design_path(arguments.spec))
    start = time.monotonic()
    solution = solve(arguments.spec, limits, loads_view, arguments.cache, arguments.folder, arguments.processes,
                     command=f"arupix size {project_path(arguments.spec)}")
    try:
        output.write_text(solution.text)
    except OSError as error:
        raise ArupixError(f"{output}: cannot write the sized design: {error.strerror or error}") from error
    input_w, load_l, vrst, memory_w, sink = solution.chosen
    print(f"sized design {output} in {time.monotonic() - start:.0f} s: MIN 2 x {input_w:g} / 0.5, load "
          f"0.42 / {load_l:g}, MS {memory_w:g} / 0.5, sink {sink:g} uA, VRST {vrst:g} V")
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
    from .predict import environment_value, print_figures, run_bench
    design = load_design(arguments.design)
    figures = run_bench(design, environment_value("SIGNOFF_NETLIST"), environment_value("SIGNOFF_HEADER"),
                        environment_value("SIGNOFF_DIR"), environment_value("SIGNOFF_CORNER"),
                        float(environment_value("SIGNOFF_VDD")), float(environment_value("SIGNOFF_TEMP")),
                        arguments.cache)
    print_figures(*figures, sys.stdout)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arupix")
    commands = parser.add_subparsers(dest="command", required=True)

    build_parser = commands.add_parser("build", help="render the schematic and draw the layout")
    build_parser.add_argument("spec")
    build_parser.add_argument("--design", help="sized design file (default: designs/SPEC.sized.yaml)")
    build_parser.add_argument("--build", default="build", help="build folder")
    build_parser.add_argument("--no-layout", action="store_true", help="render the schematic only")
    build_parser.set_defaults(run=build)

    check_parser = commands.add_parser("check", help="read and check a pixel spec")
    check_parser.add_argument("spec")
    check_parser.set_defaults(run=check)

    couplings_parser = commands.add_parser("couplings", help="list the largest couplings into the sensitive nodes")
    couplings_parser.add_argument("netlist", help="flat extracted SPICE netlist")
    couplings_parser.add_argument("--vdd", type=float, default=3.3, help="full-rail edge in V")
    couplings_parser.add_argument("--top", type=int, default=3, help="aggressors listed per node")
    couplings_parser.add_argument("--cells", type=int, default=10, help="memory cells, storage nodes s0 upward")
    couplings_parser.add_argument("--output", help="Markdown file (default: stdout)")
    couplings_parser.set_defaults(run=couplings)

    size_parser = commands.add_parser("size", help="size the pixel from its spec and write the sized design file")
    size_parser.add_argument("spec")
    size_parser.add_argument("--output", help="sized design file (default: designs/SPEC.sized.yaml)")
    size_parser.add_argument("--loads", help="loads view (default: designs/SPEC.loads.yaml)")
    size_parser.add_argument("--limits", help="signoff limits file with the corners (default: from the kit)")
    size_parser.add_argument("--cache", default="build/devices", help="device table cache")
    size_parser.add_argument("--folder", default="build/sizing", help="folder of the solver's ngspice runs")
    size_parser.add_argument("--processes", type=int, default=3, choices=(1, 2, 3), help="corner processes")
    size_parser.set_defaults(run=size)

    loads_parser = commands.add_parser("loads", help="write the wiring loads of an extracted pixel for the sizing solver")
    loads_parser.add_argument("netlist", help="extracted SPICE netlist of the pixel")
    loads_parser.add_argument("--cell", default="faps_pixel", help="subcircuit of the pixel")
    loads_parser.add_argument("--output", default="designs/faps_sky130.loads.yaml", help="loads view")
    loads_parser.set_defaults(run=loads)

    predict_parser = commands.add_parser("predict", help="signoff bench: the equations against ngspice on the extracted cell")
    predict_parser.add_argument("design", help="sized design file")
    predict_parser.add_argument("--cache", default="build/devices", help="device table cache")
    predict_parser.set_defaults(run=predict)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except ArupixError as error:
        print(f"arupix: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
