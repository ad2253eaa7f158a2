# ----------------------------------------------------------------------------
# __main__.py  Command line for the characterisation figures
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
import textwrap
from datetime import date
from pathlib import Path

from . import kitdeck, loop, mismatch, sweeps, table
from .tc import SweepError, box_tc, grid_tc, read_sweep

PROGRAM = "python -m yucca.characterise"


class Parser(argparse.ArgumentParser):
    # argparse prints its usage as well, so its errors are cut to one line
    def error(self, message):
        print(f"{PROGRAM}: {message}", file=sys.stderr)
        sys.exit(2)


def design_inputs(command):
    command.add_argument("--sizing", default="design/sizing.toml")
    command.add_argument("--kit", help="the kit's folder (default $PDK_ROOT/$PDK)")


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
    spread = commands.add_parser(
        "mismatch", help="sigma(VREF)/VREF predicted from the sens bench",
        description="Combines the sensitivities that the sens bench prints with the matching constants "
                    "of the kit's combined model set and the sizes of the sizing file, and prints the "
                    "share of every group, predicted_sigma_pct and amp_offset_mv.")
    spread.add_argument("file", help="run.log of the sens bench")
    design_inputs(spread)
    monte = commands.add_parser(
        "mc500", help="sigma of a long Monte Carlo against the prediction",
        description="Reads the mc runs and the sens runs that make mc500 leaves in FOLDER, prints the "
                    "measured and predicted sigma/mean of every corner and temperature, and with --doc "
                    "writes them between the mc500 markers of the document.")
    monte.add_argument("folder", help="output folder of make mc500")
    monte.add_argument("--corners", nargs="+", default=["tt", "ss"])
    monte.add_argument("--samples", type=int, default=500)
    monte.add_argument("--doc", help="document whose mc500 section is written")
    monte.add_argument("--commit", default="an unnamed commit", help="what the run was made at")
    design_inputs(monte)
    bench = commands.add_parser(
        "deck", help="a bench deck as a command bench of the sign-off",
        description="Runs a bench deck on the corner that the sign-off's environment names "
                    "(SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR), on the kit's combined models as the "
                    "header gives them or on libs.tech/ngspice with the same corner files, and prints "
                    "the deck's figures. Exits 2 when the run gives no figures.")
    bench.add_argument("deck", help="the bench deck, with its title line")
    bench.add_argument("--models", choices=kitdeck.MODEL_SETS, default="combined")
    route = bench.add_mutually_exclusive_group()
    route.add_argument("--seed", action="store_true",
                       help="the tc deck, each sweep started from a node set that the combined set "
                            "solves at its first point; prints fallbacks_up and fallbacks_down too")
    route.add_argument("--pointwise", action="store_true",
                       help="every point of the tc deck's grid solved alone from nothing")
    bench.add_argument("--tighten", type=float, metavar="FACTOR", help="divide reltol, vntol and abstol")
    bench.add_argument("--kit", help="the kit's folder (default $PDK_ROOT/$PDK)")
    counted = commands.add_parser(
        "sweeps", help="fallbacks to a full solve inside the tc bench's sweeps",
        description="Reads the log of a tc run and prints fallbacks_up and fallbacks_down, the points "
                    "after the first of each sweep that ngspice solved by gmin or source stepping. "
                    "Exits 2 when the log cannot be read or does not hold both sweeps whole.")
    counted.add_argument("log", help="run.log of the tc bench")
    counted.add_argument("--seeded", action="store_true",
                         help="the run started each sweep from a node set, so its first point is no full solve")
    against = commands.add_parser(
        "tcpoints", help="the tc bench's sweep against every point solved alone",
        description="Reads tc_points.txt of a tc run and of a point-by-point run of the same grid, "
                    "prints the greatest difference of VREF in uV and the TC of each, and exits 1 when "
                    "VREF differs by more than --vref-uv at a point or the TC by more than --tc-ppm.")
    against.add_argument("sweep", help="tc_points.txt of the tc bench")
    against.add_argument("pointwise", help="tc_points.txt of the point-by-point run")
    against.add_argument("--vref-uv", type=float, default=1.0)
    against.add_argument("--tc-ppm", type=float, default=0.01)
    options = parser.parse_args(argv)

    if options.command == "deck":
        return deck_figures(options)
    if options.command == "sweeps":
        return sweep_fallbacks(options.log, options.seeded)
    if options.command == "tcpoints":
        return sweep_against_points(options)
    if options.command == "mc500":
        return monte_carlo(options)
    if options.command == "mismatch":
        return mismatch_figures(options.file, options.sizing, options.kit)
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


def deck_figures(options):
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SweepError(f"{', '.join(missing)} not set; the sign-off runs this command")
        header_path, netlist, folder = (os.environ[name] for name in names)
        try:
            combined = Path(header_path).read_text()
            text = Path(options.deck).read_text()
        except OSError as error:
            raise SweepError(f"cannot read {error.filename}: {error.strerror}") from None
        header = combined
        if options.models == "ngspice":
            header = kitdeck.ngspice_header(combined, kit_folder(options.kit))
        if options.tighten is not None:
            text = kitdeck.tighten(text, options.tighten)
        corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
        title = f"{Path(options.deck).name} on the {options.models} model set at {corner}"
        body = kitdeck.deck_body(text)
        try:
            if options.seed:
                found = kitdeck.seeded_run(title, combined, header, netlist, body, folder).figures
            elif options.pointwise:
                temperatures = kitdeck.grid(text)
                deck = kitdeck.compose(f"{title}, point by point", header, netlist,
                                       kitdeck.split(body)[0] + kitdeck.pointwise_control(temperatures))
                kitdeck.run(deck, folder, judged=False)
                found = kitdeck.pointwise_figures(folder, temperatures)
            else:
                found = kitdeck.run(kitdeck.compose(title, header, netlist, body), folder).figures
        except SweepError as error:
            raise SweepError(f"{corner}: {error}") from None
    except SweepError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"{name} = {value:.9g}")
    return 0


def sweep_fallbacks(path, seeded):
    try:
        found = sweeps.figures(sweeps.read_log(path), seeded)
    except SweepError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


def sweep_against_points(options):
    try:
        temperatures, swept = read_sweep(options.sweep)
        alone_at, alone = read_sweep(options.pointwise)
        if temperatures != alone_at:
            raise SweepError("the two runs do not hold the same grid points")
        difference = max(abs(a - b) for a, b in zip(swept, alone)) * 1e6
        tc_sweep = grid_tc(temperatures, swept).tc_ppm
        tc_alone = grid_tc(temperatures, alone).tc_ppm
    except SweepError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 2
    print(f"vref_difference_uv = {difference:.6g}")
    print(f"tc_sweep_ppm = {tc_sweep:.9g}")
    print(f"tc_pointwise_ppm = {tc_alone:.9g}")
    status = 0
    if difference > options.vref_uv:
        print(f"{PROGRAM}: VREF differs by {difference:.3g} uV, over {options.vref_uv:g}", file=sys.stderr)
        status = 1
    if abs(tc_sweep - tc_alone) > options.tc_ppm:
        print(f"{PROGRAM}: the TC differs by {abs(tc_sweep - tc_alone):.3g} ppm/C, over {options.tc_ppm:g}",
              file=sys.stderr)
        status = 1
    return status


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


def kit_folder(kit):
    if kit is not None:
        return kit
    if not os.environ.get("PDK_ROOT"):
        raise SweepError("PDK_ROOT is not set and no --kit was given")
    return os.path.join(os.environ["PDK_ROOT"], os.environ.get("PDK", "sky130A"))


def mismatch_figures(path, sizing_path, kit):
    from ..render import SizingError, load_sizing

    try:
        found = mismatch.predict(load_sizing(sizing_path), mismatch.read_figures(path),
                                 mismatch.read_kit(kit_folder(kit)))
    except (SweepError, SizingError) as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 2
    print(mismatch.render(found), end="")
    if found.left_out:
        print(f"{PROGRAM}: not moved by the bench: {', '.join(found.left_out)}", file=sys.stderr)
    print(f"predicted_sigma_pct = {found.total():.6g}")
    print(f"amp_offset_mv = {found.amp_offset_mv:.6g}")
    return 0


def monte_carlo(options):
    from ..render import SizingError, load_sizing

    folder = Path(options.folder)
    entries = []
    try:
        if options.samples < 2:
            raise SweepError(f"--samples {options.samples} gives no sigma")
        sizing = load_sizing(options.sizing)
        kit = mismatch.read_kit(kit_folder(options.kit))
        for corner in options.corners:
            sigmas = mismatch.read_sigmas(folder / f"mc_{corner}" / "spec" / "values.csv",
                                          corner, options.samples)
            for row, temperature in mismatch.MC_ROWS.items():
                log = mismatch.sens_run(folder / f"sens_{corner}" / "spec" / "sens", corner, temperature)
                prediction = mismatch.predict(sizing, mismatch.read_figures(log), kit)
                entries.append((corner, temperature, sigmas[row], prediction))
        corners = " and ".join(options.corners)
        heading = (f"Written by ``make mc500`` on {date.today().isoformat()} at {options.commit}. "
                   f"It ran ``signoff sim signoff/bandgap.toml mc --corner CORNER --samples "
                   f"{options.samples} --schematic`` at {corners}, and the sens bench at -40, 27 and "
                   f"125 C at the same corners for the prediction of Section 5.3.")
        text = mismatch.compare(entries, textwrap.fill(heading, width=78))
        if options.doc:
            mismatch.write_section(options.doc, text)
    except (SweepError, SizingError) as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 2
    print(text, end="")
    return 0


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
