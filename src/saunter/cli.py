"""Command line: `saunter COMMAND ...`.

Exit status: 0 success, 1 a binding row missed, 2 bad input.
"""

import argparse
import sys

from . import BadInput, __version__, netlist, size_tia, table

EXIT_OK, EXIT_MISSED, EXIT_BAD_INPUT = 0, 1, 2


class Parser(argparse.ArgumentParser):
    """argparse's parser, with its usage errors on one line like every other bad input."""

    def error(self, message):
        self.exit(EXIT_BAD_INPUT, f"saunter: {self.prog.removeprefix('saunter').strip() or 'saunter'}: {message}\n")


def parser():
    top = Parser(
        prog="saunter",
        description="Sizes, simulates, lays out and signs off an inductorless "
        "common-source TIA on IHP SG13G2 and SKY130.",
        epilog="Exit status: 0 success, 1 a binding row missed, 2 bad input.",
    )
    top.add_argument("--version", action="version", version=f"saunter {__version__}")
    commands = top.add_subparsers(dest="command", metavar="COMMAND", required=True)
    table.add_parser(commands)
    size_tia.add_parser(commands)
    netlist.add_parser(commands)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return args.run(args)
    except BadInput as error:
        print("saunter: " + " ".join(str(error).split()), file=sys.stderr)
        return EXIT_BAD_INPUT


if __name__ == "__main__":
    sys.exit(main())
