# ----------------------------------------------------------------------------
# __main__.py  Command line for the characterisation figures
# ----------------------------------------------------------------------------

import argparse
import math
import sys

from . import table
from .tc import SweepError, box_tc, read_sweep

PROGRAM = "python -m yucca.characterise"


class Parser(argparse.ArgumentParser):
    # argparse prints its usage as well, so its errors are cut to one line
    def error(self, message):
        print(f"{PROGRAM}: {message}", file=sys.stderr)
        sys.exit(2)


def main(argv=None):
    parser = Parser(prog=PROGRAM)
    commands = parser.add_subparsers(dest="command", required=True)
    tc = commands.add_parser("tc", help="box-method temperature coefficient of a sweep")
    tc.add_argument("file")
    tc.add_argument("--reference-temperature", type=float, default=27.0, metavar="C")
    tc.add_argument("--limit", type=float, metavar="PPM")
    margins = commands.add_parser("table", help="figures of a sign-off run with their margins")
    margins.add_argument("values", help="spec/values.csv of a signoff run")
    margins.add_argument("configs", nargs="+", help="configuration files that hold the rows")
    options = parser.parse_args(argv)

    if options.command == "table":
        try:
            print(table.render(table.rows(options.values, table.read_limits(options.configs))), end="")
        except SweepError as error:
            print(f"{PROGRAM}: {error}", file=sys.stderr)
            return 2
        return 0

    try:
        if options.limit is not None and not (math.isfinite(options.limit) and options.limit >= 0):
            raise SweepError(f"limit must be a finite figure of 0 or more, not {options.limit!r}")
        figure = box_tc(*read_sweep(options.file), options.reference_temperature)
    except SweepError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 2

    print(f"tc_ppm = {figure:.9g}")
    if options.limit is not None and figure > options.limit:
        print(f"{PROGRAM}: {figure:.9g} ppm/C exceeds the limit of {options.limit:g}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
