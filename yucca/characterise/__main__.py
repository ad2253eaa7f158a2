# ----------------------------------------------------------------------------
# __main__.py  Command line for the characterisation figures
# ----------------------------------------------------------------------------

import argparse
import math
import sys

from . import loop, table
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
    margins.add_argument("--worst", action="store_true",
                         help="one line for each row and condition, the one of least margin")
    probe = commands.add_parser(
        "loop", help="phase margin, loop gain and input poles of the loop bench",
        description="Prints pm_deg, ugf_khz, loop_gain_db, crossings, pole_vx_mhz and pole_vy_mhz. "
                    "A loop that does not cross unity exactly once from a negative-feedback start prints "
                    "pm_deg = 0 and no ugf_khz, and a disabled operating point prints pm_deg = 0 alone. "
                    "Both give the reason on stderr and exit 0. An input pole, read where the transfer from "
                    "GATE lags its phase at the lowest frequency by 45 degrees, beyond the sweep prints no "
                    "line, and the command then exits 2.")
    probe.add_argument("file", help="loop_probe.txt of the loop bench")
    bode = commands.add_parser("bode", help="Bode plot of the loop gain")
    bode.add_argument("file", help="loop_probe.txt of the loop bench")
    bode.add_argument("--out", required=True, metavar="PNG")
    bode.add_argument("--title")
    options = parser.parse_args(argv)

    if options.command == "loop":
        return loop_figures(options.file)
    if options.command == "bode":
        return bode_plot(options.file, options.out, options.title)

    if options.command == "table":
        try:
            found = table.rows(options.values, table.read_limits(options.configs))
            print(table.render(table.worst(found) if options.worst else found), end="")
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


def loop_figures(path):
    """Print the loop figures; a missing input pole exits 2 after the rest."""
    try:
        probe = loop.read_probe(path)
        gains = loop.loop_gain(probe)
    except SweepError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 2

    # a failing margin is a figure of 0, judged by the sign-off row
    found = loop.margin(probe.frequencies, gains, probe.enabled)
    if found.reason:
        print(f"{PROGRAM}: phase margin 0: {found.reason}", file=sys.stderr)
    figures = {"pm_deg": found.pm_deg}
    if not probe.enabled:
        print(f"pm_deg = {found.pm_deg:.9g}")
        return 0
    if found.ugf_hz is not None:
        figures["ugf_khz"] = found.ugf_hz / 1e3
    figures["loop_gain_db"] = 20 * math.log10(abs(gains[0]))
    figures["crossings"] = found.crossings

    status = 0
    for name, transfer, what in (("pole_vx_mhz", probe.hx, "GATE to VX"),
                                 ("pole_vy_mhz", probe.hy, "GATE to VY")):
        try:
            figures[name] = loop.input_pole(probe.frequencies, transfer, what) / 1e6
        except SweepError as error:
            print(f"{PROGRAM}: no {name}: {error}", file=sys.stderr)
            status = 2
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return status


def bode_plot(path, out, title):
    try:
        found = loop.plot_bode(loop.read_probe(path), out, title)
    except SweepError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 2
    except ImportError as error:
        print(f"{PROGRAM}: bode needs matplotlib, from the test extra ({error})", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"{PROGRAM}: {out}: cannot be written ({error})", file=sys.stderr)
        return 2
    if found.reason:
        print(f"{PROGRAM}: phase margin 0: {found.reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
