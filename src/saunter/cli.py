# ---------------------------------------------------------------------------
# cli.py: the saunter command line and its exit status
# ---------------------------------------------------------------------------
"""Command line: `saunter COMMAND ...`.

Exit status: 0 success, 1 a binding row missed, 2 bad input, 3 an unexpected error.
"""

import argparse
import sys
import traceback

from . import BadInput, __version__, datasheet, fit, kits, netlist, sim, size_tia, sizes, table, verify

EXIT_OK, EXIT_MISSED, EXIT_BAD_INPUT, EXIT_UNEXPECTED = 0, 1, 2, 3
EXIT_TEXT = "Exit status: 0 success, 1 a binding row missed, 2 bad input, 3 an unexpected error."

# The project's own errors: each says on one line what was wrong with the user's input, kit or
# file. Anything else is a fault of saunter and keeps its traceback.
KNOWN_ERRORS = (BadInput, kits.KitError, sizes.SizeError, fit.FitError, sim.SimError)


class Parser(argparse.ArgumentParser):
    """argparse's parser, with its usage errors on one line like every other bad input."""

    # the first word of each error line; python -m saunter.study sets its own
    error_name = "saunter"

    def error(self, message):
        where = self.prog.removeprefix("saunter").strip() if self.error_name == "saunter" else ""
        self.exit(EXIT_BAD_INPUT, f"{self.error_name}: {where + ': ' if where else ''}{message}\n")


def guarded(run, args, name="saunter"):
    """run(args) with every known error as one line and exit 2, and any other as a traceback and exit 3."""
    try:
        return run(args)
    except KNOWN_ERRORS as error:
        print(f"{name}: " + " ".join(str(error).split()), file=sys.stderr)
        return EXIT_BAD_INPUT
    except Exception:
        traceback.print_exc()
        print(f"{name}: unexpected error (exit {EXIT_UNEXPECTED}); the traceback above belongs in a report",
              file=sys.stderr)
        return EXIT_UNEXPECTED


def parser():
    top = Parser(
        prog="saunter",
        description="Sizes, simulates, lays out and signs off an inductorless "
        "common-source TIA on IHP SG13G2 and SKY130.",
        epilog=EXIT_TEXT,
    )
    top.add_argument("--version", action="version", version=f"saunter {__version__}")
    commands = top.add_subparsers(dest="command", metavar="COMMAND", required=True, parser_class=Parser)
    table.add_parser(commands)
    size_tia.add_parser(commands)
    netlist.add_parser(commands)
    verify.add_parser(commands)
    datasheet.add_parser(commands)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    return guarded(args.run, args)


if __name__ == "__main__":
    sys.exit(main())
