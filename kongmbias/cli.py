"""Command line of kon-gmbias."""

import argparse
import sys

from kongmbias import benches, circuit, design_file, first_cut, gmid, netlist, report
from kongmbias import spec as specs
from kongmbias.kits import KitError


class CommandError(Exception):
    pass


def summary(spec, design):
    fingers = {device["name"]: device["fingers"] for device in design["devices"]}
    core = ", ".join(f"{name} {fingers[name]}" for name in ("n1", "n2", "p1", "p2"))
    resistor = design["resistor"]
    lines = [
        f"{spec.name}: top cell {spec.top}, kit {spec.kit}, VDD {spec.vdd_v:g} V",
        f"reference: I1 {spec.current_ua:g} uA, gm of n1 {spec.gm_us:g} uS",
        f"core: m {design['m']:g}, K {design['k']:g}, fingers {core}",
        f"resistor: {resistor['segments']} segments of {resistor['w_um']:g} x {resistor['l_um']:g} um",
    ]
    for tap in design["taps"]:
        lines.append(f"tap {tap['name']}: {tap['kind']}, ratio {tap['ratio']:g}, {tap['fingers']} fingers")
    return "\n".join(lines)


def check(arguments):
    spec = specs.load(arguments.spec)
    print(summary(spec, first_cut.design(spec)))
    return 0


def write_design(arguments):
    print(f"wrote {design_file.write(first_cut.design(specs.load(arguments.spec)), arguments.output)}")
    return 0


def write_netlist(arguments):
    for path in netlist.write(design_file.load(arguments.design), arguments.output):
        print(f"wrote {path}")
    return 0


def write_benches(arguments):
    for path in benches.write(design_file.load(arguments.design), arguments.output):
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

    # design
    command = commands.add_parser("design", help="write the design dictionary as JSON")
    command.add_argument("spec", help="spec file, such as designs/general.toml")
    command.add_argument("-o", "--output", required=True, help="design.json to write")
    command.set_defaults(run=write_design)

    # netlist, benches and layout, each from design.json
    for name, run, text in (("netlist", write_netlist, "write the SPICE netlist, one cell per file"),
                            ("benches", write_benches, "write the bench decks"),
                            ("layout", write_layout, "draw the layout into a GDS folder")):
        command = commands.add_parser(name, help=text)
        command.add_argument("design", help="design.json written by the design command")
        command.add_argument("-o", "--output", required=True, help="folder to write")
        command.set_defaults(run=run)

    # gmid
    command = commands.add_parser("gmid", help="build the gm/ID tables of the kit's devices, or reuse them",
                                  parents=[gmid.parser()], add_help=False)
    command.set_defaults(run=gmid.main)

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
