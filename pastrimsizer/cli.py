import argparse
import subprocess
import sys

from pastrimsizer.netlist import shown

# A bad input or a machine without a tool or the kit ends in these; anything else is a fault of
# the tool itself and keeps its traceback.
INPUT_ERRORS = (ValueError, OSError, RuntimeError, subprocess.SubprocessError)


def one_line(error):
    if isinstance(error, OSError) and error.filename:
        text = f"{shown(error.filename)}: {error.strerror or error}"
    else:
        text = str(error) or type(error).__name__
    return " ".join(text.split())


class Parser(argparse.ArgumentParser):
    """An argument parser whose error is one line on stderr and exit status 1, as for every other bad input."""

    def error(self, message):
        print(f"{self.prog}: {' '.join(message.split())}", file=sys.stderr)
        raise SystemExit(1)


# options whose value may begin with a minus sign, such as --temps -40,27,85, which argparse would otherwise
# take for an option of its own
SIGNED = ("--temps",)


def joined(argv):
    """The arguments with each signed option and its value joined by '=', so that argparse takes the value."""
    words = list(argv)
    result = []
    index = 0
    while index < len(words):
        if words[index] in SIGNED and index + 1 < len(words):
            result.append(f"{words[index]}={words[index + 1]}")
            index += 2
        else:
            result.append(words[index])
            index += 1
    return result


def run(args):
    if args.command == "netlist":
        from pastrimsizer import netlist

        for path in netlist.write_all():
            print(f"wrote {path.relative_to(netlist.project_root())}")
        return 0
    if args.command == "layout":
        from pastrimsizer import layout

        return layout.main(args.cell)
    if args.command == "loop":
        from pastrimsizer import loop

        if args.signoff:
            return loop.signoff_point()
        return loop.main(jobs=args.jobs, extracted=args.extracted)
    if args.command == "trim":
        from pastrimsizer import sweep

        return sweep.trim_main(args.codes, args.corners, jobs=args.jobs)
    if args.command == "sweep":
        from pastrimsizer import sweep

        return sweep.main(args.corners, args.temps, args.codes, args.extracted, jobs=args.jobs)
    raise AssertionError(f"no handler for {args.command}")


def main(argv=None):
    parser = Parser(prog="pastrimsizer")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)
    commands.add_parser("netlist", help="render the cell schematics and bench decks from their templates")
    layout = commands.add_parser("layout", help="write the Magic Tcl of a cell and build its GDS")
    layout.add_argument("cell")
    loop = commands.add_parser("loop", help="print both loop gains of the neuron at every corner and temperature")
    loop.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    loop.add_argument("--extracted", action="store_true", help="run on the netlist that signoff extracted")
    loop.add_argument("--signoff", action="store_true",
                      help="one run for signoff's loop bench, from its SIGNOFF_ variables, instead of the 15 points")

    trim = commands.add_parser("trim", help="search the bias and centre codes of the neuron at each corner at 27 C")
    trim.add_argument("cell", choices=["neuron"])
    trim.add_argument("--codes", required=True, help="the codes file to write, one row a corner")
    trim.add_argument("--corners", default="tt,ss,ff,sf,fs", help="corners of the specification (default %(default)s)")
    trim.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    sweep = commands.add_parser("sweep", help="every figure of the trimmed and step benches over corners and "
                                "temperatures, one ngspice process a corner")
    sweep.add_argument("cell", choices=["neuron"])
    sweep.add_argument("--corners", default="tt,ss,ff,sf,fs", help="corners of the specification (default %(default)s)")
    sweep.add_argument("--temps", default="-40,27,85", help="temperatures in C (default %(default)s)")
    sweep.add_argument("--codes", help="a codes file that trim wrote, instead of searching the codes at 27 C")
    sweep.add_argument("--extracted", action="store_true", help="run on the netlists that signoff extracted")
    sweep.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")

    args = parser.parse_args(joined(sys.argv[1:] if argv is None else argv))
    try:
        return run(args)
    except INPUT_ERRORS as error:
        print(f"pastrimsizer {args.command}: {one_line(error)}", file=sys.stderr)
        return 1
