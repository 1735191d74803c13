"""Command line of kon-gmbias."""

import argparse
import sys

from kongmbias import benches, circuit, design_file, gmid, loop, mismatch, record, report, schematic, sigma, size
from kongmbias import spec as specs
from kongmbias.kits import KitError, load_kit


class CommandError(Exception):
    pass


def summary(spec):
    lines = [
        f"{spec.name}: top cell {spec.top}, kit {spec.kit}, VDD {spec.vdd_v:g} V",
        f"reference: I1 {spec.current_ua:g} uA, gm of n1 {spec.gm_us:g} uS",
    ]
    for tap in spec.taps:
        receiver = "derived from n1" if tap.receiver is None else (
            f"{tap.receiver.fingers} x {tap.receiver.w_um:g} / {tap.receiver.l_um:g} um")
        lines.append(f"tap {tap.name}: {tap.kind}, ratio {tap.ratio:g}, receiver {receiver}")
    return "\n".join(lines)


def check(arguments):
    print(summary(specs.load(arguments.spec)))
    return 0


def write_size(arguments):
    spec = specs.load(arguments.spec)
    tables = gmid.Tables(arguments.tables, load_kit(spec.kit))
    try:
        engine = size.Engine(spec, tables, arguments.jobs, log=lambda line: print(line, file=sys.stderr))
        design, solutions = engine.size()
        predictions = sigma.predict_all(tables, design, list(solutions), arguments.jobs)
    except size.SizingError as error:
        raise spec.error(error.key, error.reason) from None
    except (gmid.TableError, loop.LoopError, mismatch.MismatchError, sigma.PredictionError) as error:
        raise CommandError(f"{arguments.spec}: {error}") from None
    for point in design["operating_points"]:
        point["sigma_pct"] = predictions[(point["corner"], point["temp_c"], point["vdd_v"])].sigmas()
    for line in size.report(design, solutions) + sigma.lines(predictions, design, (*size.TYPICAL, design["vdd_v"])):
        print(line)
    for line in size.margin_lines(design, solutions, predictions, spec.current_ua * 1e-6, tables.kit):
        print(line)

    for line in engine.span_lines:
        print(line)

    # targets that the best design still misses; it is written all the same
    for line in engine.shortfall:
        print(line)
    print(f"wrote {design_file.write(design, arguments.output)}")
    return 0


def write_schematic(arguments):
    design = design_file.load(arguments.design)
    try:
        written = schematic.write(design, arguments.output, arguments.spice)
        if arguments.svg:
            written += schematic.svg(design, arguments.output, arguments.svg)
    except schematic.SchematicError as error:
        raise CommandError(f"{arguments.design}: {error}") from None
    for path in written:
        print(f"wrote {path}")
    return 0


def write_benches(arguments):
    design = design_file.load(arguments.design)
    try:
        recorded = record.read(arguments.record, design).gmr
    except record.RecordError as error:
        raise CommandError(str(error)) from None
    if arguments.settle_us <= 0:
        raise CommandError(f"--settle-us must be positive, not {arguments.settle_us:g}")
    for path in benches.write(design, arguments.output, recorded, arguments.settle_us):
        print(f"wrote {path}")
    return 0


def write_layout(arguments):
    from kongmbias.layout import block

    design = design_file.load(arguments.design)
    try:
        written = block.write(design, arguments.output)
    except ValueError as error:
        raise CommandError(f"{arguments.design}: {error}") from None
    for path in written:
        print(f"wrote {path}")
    return 0


def parser():
    top = argparse.ArgumentParser(prog="kon-gmbias", description="Constant-gm bias generator on SKY130.")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    # check
    command = commands.add_parser("check", help="read a spec file and print a summary")
    command.add_argument("spec", help="spec file, such as designs/general.toml")
    command.set_defaults(run=check)

    # size
    command = commands.add_parser("size", help="size the block from the gm/ID tables and write design.json")
    command.add_argument("spec", help="spec file, such as designs/general.toml")
    command.add_argument("--tables", default="build/gmid", help="folder of the gm/ID tables (default build/gmid)")
    command.add_argument("--jobs", type=int, help="processes at once (default: the cores this process may use)")
    command.add_argument("-o", "--output", required=True, help="design.json to write")
    command.set_defaults(run=write_size)

    # schematic
    command = commands.add_parser("schematic", help="draw the xschem schematics and symbols, and netlist them with "
                                                    "xschem, one cell per file")
    command.add_argument("design", help="design.json written by the size command")
    command.add_argument("-o", "--output", required=True, help="folder of the schematics and symbols")
    command.add_argument("--spice", required=True, help="folder of xschem's netlist")
    command.add_argument("--svg", help="folder of an SVG picture of each schematic")
    command.set_defaults(run=write_schematic)

    # benches
    command = commands.add_parser("benches", help="write the bench decks")
    command.add_argument("design", help="design.json written by the size command")
    command.add_argument("--record", required=True, help="record file of the configuration, such as "
                                                         "designs/general.record.toml")
    command.add_argument("-o", "--output", required=True, help="folder to write")
    command.add_argument("--settle-us", type=float, default=benches.SETTLE_US,
                         help="length of each settling run in us (default %(default)g)")
    command.set_defaults(run=write_benches)

    # layout
    command = commands.add_parser("layout", help="draw the layout into a GDS folder")
    command.add_argument("design", help="design.json written by the size command")
    command.add_argument("-o", "--output", required=True, help="folder to write")
    command.set_defaults(run=write_layout)

    # gmid
    command = commands.add_parser("gmid", help="build the gm/ID tables of the kit's devices, or reuse them",
                                  parents=[gmid.parser()], add_help=False)
    command.set_defaults(run=gmid.main)

    # mismatch
    command = commands.add_parser("mismatch", help="build the kit's mismatch coefficients of every table form, or "
                                                   "reuse them", parents=[mismatch.parser()], add_help=False)
    command.set_defaults(run=mismatch.main)

    # report
    command = commands.add_parser("report", help="square law, tables and ngspice side by side, per corner",
                                  parents=[report.parser()], add_help=False)
    command.set_defaults(run=report.main)

    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.run(arguments)
    except (circuit.InputError, CommandError, KitError) as error:
        print(error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
