import argparse
import sys
from pathlib import Path

from .benches import write_transient_stimulus
from .couplings import measure_couplings, render_couplings, worst_lines
from .design import load_design
from .errors import ArupixError
from .gain import CODES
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


def predict(arguments):
    from .predict import environment_value, print_figures, run_bench
    design = load_design(arguments.design)
    figures = run_bench(design, environment_value("SIGNOFF_NETLIST"), environment_value("SIGNOFF_HEADER"),
                        environment_value("SIGNOFF_DIR"), environment_value("SIGNOFF_CORNER"),
                        float(environment_value("SIGNOFF_VDD")), float(environment_value("SIGNOFF_TEMP")),
                        arguments.cache)
    print_figures(*figures, sys.stdout)
    return 0


def signoff_bench():
    from .predict import environment_value
    return (environment_value("SIGNOFF_NETLIST"), Path(environment_value("SIGNOFF_HEADER")).read_text(),
            Path(environment_value("SIGNOFF_DIR")))


def gain(arguments):
    from .trim import least_linear_range, trimmed
    design, spec = load_design(arguments.design), load_spec(arguments.spec)
    least_range = least_linear_range(arguments.limits)
    netlist, header, folder = signoff_bench()
    codes = CODES if arguments.code is None else (arguments.code,)
    choice, sweeps = trimmed(design, spec, netlist, header, folder, least_range, codes)
    for code, sweep in sweeps.items():
        print(f"code{code}_uv_per_e = {sweep.gain_uv_per_e:.4f}")
        print(f"code{code}_linear_range_e = {sweep.fit.linear_range:.0f}")
    chosen = sweeps[choice.code]
    for charge, output in sorted(zip(chosen.charges, chosen.outputs)):
        print(f"point {charge:.0f} e {output * 1e3:.4f} mV")
    print(f"codes_meeting_range = {choice.candidates}")
    print(f"total_uv_per_e = {chosen.gain_uv_per_e:.4f}")
    print(f"linear_range_e = {chosen.fit.linear_range:.0f}")
    print(f"trim_code = {choice.code}")
    print(f"trim_error_pct = {choice.error_pct:.4f}")
    return 0


def settling(arguments):
    from .settling import measure
    from .trim import least_linear_range, trimmed
    design, spec = load_design(arguments.design), load_spec(arguments.spec)
    least_range = least_linear_range(arguments.limits)
    netlist, header, folder = signoff_bench()
    if arguments.code is None:
        choice, _ = trimmed(design, spec, netlist, header, folder / "trim", least_range)
        code = choice.code
    else:
        code = arguments.code
    results, coupling = measure(design, spec, netlist, header, folder, code, least_range)
    for result in results:
        cell, error = result.worst
        print(f"{result.case}_error_pct = {error:.4f}")
        print(f"{result.case}_worst_cell = {cell}")
        print(f"{result.case}_step_mv = {result.step_v * 1e3:.3f}")
    worst = max(results, key=lambda result: result.worst[1])
    print(f"worst case {worst.case}, cell {worst.worst[0]}")
    print(f"full_scale_e = {least_range:.0f}")
    print(f"injection_coupling_ff = {coupling * 1e15:.4f}")
    print(f"trim_code = {code}")
    print(f"error_pct = {worst.worst[1]:.4f}")
    return 0


def deck(arguments):
    from .benches import deck_with_stimulus, printed_figures, render_transient_stimulus
    from .burst import injection_coupling_f
    from .runner import run_deck
    from .trim import least_linear_range, trimmed
    design, spec = load_design(arguments.design), load_spec(arguments.spec)
    least_range = least_linear_range(arguments.limits)
    netlist, header, folder = signoff_bench()
    choice, _ = trimmed(design, spec, netlist, header, folder / "trim", least_range)
    stimulus = folder / "stimulus.spice"
    coupling = injection_coupling_f(design, netlist, header, folder / "injection")
    stimulus.write_text(render_transient_stimulus(design, spec, choice.code, coupling * 1e15))
    run = run_deck(folder / "deck", design.kit.name, deck_with_stimulus(arguments.deck, stimulus, header, netlist))
    figures = printed_figures(run.log.read_text(errors="replace"))
    if not figures:
        raise ArupixError(f"{run.log}: the deck printed no figure")
    for name, value in figures:
        print(f"{name} = {value:.10g}")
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

    predict_parser = commands.add_parser("predict", help="signoff bench: the equations against ngspice on the extracted cell")
    predict_parser.add_argument("design", help="sized design file")
    predict_parser.add_argument("--cache", default="build/devices", help="device table cache")
    predict_parser.set_defaults(run=predict)

    gain_parser = commands.add_parser("gain", help="signoff bench: trim sweep and gain at the chosen code")
    gain_parser.add_argument("design", help="sized design file")
    gain_parser.add_argument("--spec", default="specs/faps_sky130.yaml", help="pixel spec (target gain, burst timing)")
    gain_parser.add_argument("--limits", default="signoff/faps_sky130.limits.toml", help="limits with the linear range")
    gain_parser.add_argument("--code", type=int, choices=CODES, help="measure this trim code alone")
    gain_parser.set_defaults(run=gain)

    settling_parser = commands.add_parser("settling", help="signoff bench: pulsed-write settling at the chosen code")
    settling_parser.add_argument("design", help="sized design file")
    settling_parser.add_argument("--spec", default="specs/faps_sky130.yaml", help="pixel spec (burst timing)")
    settling_parser.add_argument("--limits", default="signoff/faps_sky130.limits.toml",
                                 help="limits with the linear range, which sets full scale")
    settling_parser.add_argument("--code", type=int, choices=CODES, help="run at this trim code")
    settling_parser.set_defaults(run=settling)

    deck_parser = commands.add_parser("deck", help="signoff bench: a transient deck at the trim code that the gain "
                                      "sweep chooses")
    deck_parser.add_argument("deck", help="ngspice deck that includes transient_stimulus.spice")
    deck_parser.add_argument("design", help="sized design file")
    deck_parser.add_argument("--spec", default="specs/faps_sky130.yaml", help="pixel spec")
    deck_parser.add_argument("--limits", default="signoff/faps_sky130.limits.toml", help="limits with the linear range")
    deck_parser.set_defaults(run=deck)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except ArupixError as error:
        print(f"arupix: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
