# ----------------------------------------------------------------------------
# kitdeck.py  A bench deck on either of the kit's model sets
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import sweeps
from .mismatch import parse_figures
from .tc import SweepError, grid_tc, read_sweep

MODEL_SETS = ("combined", "ngspice")

# The start-up lines of the sign-off's own runs; the kit's models need hsa.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

GRID = re.compile(r"^let grid = vector\((\d+)\) \* (\S+) - 40$", re.MULTILINE)
TOLERANCES = re.compile(r"^\.option noopiter reltol=(\S+) vntol=(\S+) abstol=(\S+)$", re.MULTILINE)

# Ends of the tc deck's sweeps, where the seed run solves the circuit
SEEDS = {"cold": -40, "hot": 125}

INCLUDE = re.compile(r"^\.include\s+(\S+)$", re.IGNORECASE)
KEPT = re.compile(r"^(\*|\.param\s|\.option\s|\.options\s|\.temp\s)", re.IGNORECASE)


class DeckError(SweepError):
    """A header, deck or run that gives no figures."""


@dataclass
class Run:
    figures: dict = field(default_factory=dict)
    log: str = ""


# ============================================================================
# Header of the second model set
# ============================================================================

def ngspice_header(text, kit):
    """The sign-off's header for one corner, moved onto libs.tech/ngspice.

    The process section, the resistor and capacitor corner files, the
    supply, VCCD, temperature and seed are kept as the header gives them.
    The combined set's own parameter and model files have no counterpart,
    because libs.tech/ngspice reaches every model through its corner file.
    """
    kit = Path(kit)
    combined = f"{kit}/libs.tech/combined/"
    target = kit / "libs.tech/ngspice"
    lines, process, specialised, rescap = [], [], [], []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped:
            continue
        if re.match(r"^\.param\s+mc_mm_switch\s*=\s*1\b", stripped, re.IGNORECASE):
            raise DeckError(f"header line {number}: mismatch is on, and the second set's "
                            "mismatch sections are not mapped")
        match = INCLUDE.match(stripped)
        if not match:
            if not KEPT.match(stripped):
                raise DeckError(f"header line {number}: not a line of the sign-off's header: {stripped!r}")
            lines.append(stripped)
            continue

        path = match.group(1)
        if not path.startswith(combined):
            raise DeckError(f"header line {number}: {path} is not in {combined}")
        part = path[len(combined):]
        if part.startswith("continuous/"):
            continue
        if re.fullmatch(r"corners/(tt|ss|ff|sf|fs)\.spice", part):
            process.append(part)
            lines.append(f".include {target / part}")
        elif re.fullmatch(r"corners/(tt|ss|ff|sf|fs)/specialized_cells\.spice", part):
            specialised.append(part)
            lines.append(f".include {target / part}")
        elif re.fullmatch(r"rescap/res_\w+__cap_\w+\.spice", part):
            moved = "r+c/" + part[len("rescap/"):]
            rescap.append(moved)
            lines.append(f".include {target / moved}")
        else:
            raise DeckError(f"header line {number}: {path} has no counterpart in libs.tech/ngspice")

    if len(process) != 1 or len(specialised) != 1 or len(rescap) != 2:
        raise DeckError(f"the header names {len(process)} process, {len(specialised)} special-cell "
                        f"and {len(rescap)} resistor and capacitor files, not 1, 1 and 2")
    for line in lines:
        match = INCLUDE.match(line)
        if match and not Path(match.group(1)).is_file():
            raise DeckError(f"{match.group(1)}: no such file in the kit")
    # the library section of libs.tech/ngspice sets both switches itself
    return "\n".join([".param mc_mm_switch=0", ".param mc_pr_switch=0"] + lines) + "\n"


# ============================================================================
# Deck
# ============================================================================

def deck_body(text):
    """The bench deck without its title line; it must bring no models or cells."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise DeckError("the deck has no title line")
    for number, line in enumerate(lines[1:], start=2):
        if re.match(r"^\s*\.(include|lib|subckt)\b", line, re.IGNORECASE):
            raise DeckError(f"deck line {number}: models and cells come from the sign-off, not the deck")
    return "\n".join(lines[1:]) + "\n"


def grid(text):
    """The temperatures of the tc deck's grid, from -40 C by its step."""
    found = GRID.findall(text)
    if len(found) != 1:
        raise DeckError(f"the deck holds {len(found)} grid lines, not 1")
    points, step = found[0]
    try:
        step = float(step)
    except ValueError:
        raise DeckError(f"the grid step {step!r} is not a number") from None
    if int(points) < 3 or not step > 0:
        raise DeckError(f"a grid of {points} points at {step:g} C gives no sweep")
    return [-40 + index * step for index in range(int(points))]


def tighten(text, factor):
    """The deck with reltol, vntol and abstol divided by `factor`."""
    if isinstance(factor, bool) or not isinstance(factor, (int, float)) or not factor >= 1 \
            or not math.isfinite(factor):
        raise DeckError(f"a tightening factor must be 1 or more, not {factor!r}")
    found = TOLERANCES.findall(text)
    if len(found) != 1:
        raise DeckError(f"the deck holds {len(found)} tolerance lines, not 1")
    try:
        values = [float(value) / factor for value in found[0]]
    except ValueError:
        raise DeckError(f"the tolerances {found[0]} are not numbers") from None
    return TOLERANCES.sub(".option noopiter reltol={:.3g} vntol={:.3g} abstol={:.3g}".format(*values), text)


def compose(title, header, netlist, body):
    return f"* {title}\n{header}.include {netlist}\n{body}"


def split(body):
    """The circuit lines of a deck body and its control section."""
    starts = [index for index, line in enumerate(body.splitlines()) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise DeckError(f"the deck holds {len(starts)} control sections, not 1")
    lines = body.splitlines()
    return "\n".join(lines[:starts[0]]) + "\n", "\n".join(lines[starts[0]:]) + "\n"


def without_noopiter(text):
    """The deck with direct iteration allowed, so that a node set is used."""
    found = TOLERANCES.findall(text)
    if len(found) != 1:
        raise DeckError(f"the deck holds {len(found)} tolerance lines, not 1")
    return TOLERANCES.sub(lambda match: match.group(0).replace("noopiter ", ""), text)


# ============================================================================
# Seeds and the point-by-point solve of the tc deck
# ============================================================================

def seed_control():
    lines = [".control"]
    for name, celsius in SEEDS.items():
        lines += [f"option temp = {celsius}", "op", f"wrnodev seed_{name}.ic"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def node_set(path, celsius):
    """The .ic lines that wrnodev wrote, as a node set of the conducting state."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError):
        raise DeckError(f"the seed at {celsius} C ({path.name}) is missing") from None
    lines, vref = [], None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic v\((\S+)\) = (\S+)", line.strip())
        try:
            if not match:
                raise ValueError
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ValueError
        except ValueError:
            raise DeckError(f"the seed at {celsius} C, line {number}: not a node voltage: "
                            f"{line.strip()!r}") from None
        lines.append(f".nodeset v({match.group(1)})={value:.9g}")
        if match.group(1).lower() == "vref":
            vref = value
    if not lines:
        raise DeckError(f"the seed at {celsius} C ({path.name}) is empty")
    if vref is None or not 0.48 <= vref <= 0.72:
        raise DeckError(f"the seed at {celsius} C lies outside the conducting state (VREF {vref})")
    return "\n".join(lines) + "\n"


def pointwise_control(temperatures):
    """Every grid point solved alone from nothing, written as the tc deck
    writes its sweep (tc_points.txt), with the R3 margins beside it. On
    libs.tech/ngspice a full solve can fail or end on a transient from zero
    far outside the conducting state, so a point outside is solved again at
    gmin 1e-15, then 0.01 C above and below its temperature, where VREF moves
    by about 0.2 uV. A solve that fails leaves VREF at 0, which reads outside."""
    points = " ".join(f"{celsius:g}" for celsius in temperatures)
    return f"""\
.control
let celsius_set = vector({len(temperatures)})
let vref_set = vector({len(temperatures)})
let margin_set = vector({len(temperatures)})
let offsets = vector(4) * 0
let offsets[2] = 0.01
let offsets[3] = -0.01
let index = 0
let attempt = 0
let at = 0
let vref_now = 0
let margin_now = 0
let outside = 0
foreach celsius {points}
  let attempt = 0
  let outside = 1
  while outside * (attempt lt 4) > 0
    let at = $celsius + offsets[attempt]
    option temp = $&at
    if attempt = 1
      option gmin = 1e-15
    else
      option gmin = 1e-12
    end
    let vref_now = 0
    let margin_now = -1
    op
    let vref_now = v(vref)
    let margin_now = v(xdut.vy) - v(xdut.xcore.vq2) - 0.5 * 8.617333e-5 * (at + 273.15) * ln(8)
    let outside = (vref_now lt 0.48) + (vref_now gt 0.72) + (margin_now lt 0)
    let attempt = attempt + 1
  end
  option gmin = 1e-12
  let celsius_set[index] = $celsius
  let vref_set[index] = vref_now
  let margin_set[index] = margin_now
  let index = index + 1
end
setplot new
let celsius = const.celsius_set
let vref = const.vref_set
let margin = const.margin_set
setscale celsius
wrdata tc_points.txt vref
wrdata tc_margins.txt margin
.endc
.end
"""


def pointwise_figures(folder, temperatures):
    """tc_ppm and its companions from a point-by-point run of the grid."""
    folder = Path(folder)
    solved, values = read_sweep(folder / "tc_points.txt")
    at, margins = read_sweep(folder / "tc_margins.txt")
    if solved != temperatures or at != temperatures:
        raise DeckError(f"the run solved {len(solved)} of the {len(temperatures)} grid points")
    outside = [f"{celsius:g}" for celsius, value, margin in zip(temperatures, values, margins)
               if margin < 0 or not 0.48 <= value <= 0.72]
    if outside:
        raise DeckError(f"solved alone, the points at {', '.join(outside)} C lie outside the conducting state")
    found = grid_tc(temperatures, values)
    return {"tc_ppm": found.tc_ppm, "vref_min_v": found.low, "vref_max_v": found.high,
            "vref_27c_v": found.reference, "r3_margin_mv": min(margins) * 1000}


def errors(log):
    for number, line in enumerate(log.splitlines(), start=1):
        if "Error" in line:
            raise DeckError(f"log line {number}: {line.strip()}")


def figures(log):
    """Every 'name = number' line of an ngspice log; an error line fails the run."""
    errors(log)
    try:
        return parse_figures(log, "the log")
    except SweepError as error:
        raise DeckError(str(error)) from None


def run(deck, folder, ngspice="ngspice", name="run", spiceinit="", named=True, judged=True):
    """ngspice on one deck in its own folder, one thread. Notes and the deck's
    own lines reach the log in the order they were written, because the
    fallback count reads them by position. judged=False leaves the exit
    status and error lines to the caller, which judges the files written."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT + spiceinit)
    (folder / f"{name}.sp").write_text(deck)
    if shutil.which(ngspice) is None:
        raise DeckError(f"{ngspice} cannot run: not found")
    command = [ngspice, "-b", f"{name}.sp"]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL"] + command
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, stdin=subprocess.DEVNULL, env={**os.environ, "HOME": str(folder)})
    except OSError as error:
        raise DeckError(f"{ngspice} cannot run: {error}") from None
    log = result.stdout
    (folder / f"{name}.log").write_text(log)
    if not judged:
        return Run({}, log)
    if result.returncode != 0:
        said = [line.strip() for line in log.splitlines() if re.match(r"^[a-z_]+: ", line)]
        reason = f" after '{said[-1]}'" if said else ""
        raise DeckError(f"ngspice exited {result.returncode}{reason}, see {folder / (name + '.log')}")
    if not named:
        errors(log)
        return Run({}, log)
    return Run(figures(log), log)


def seeded_run(title, combined, header, netlist, body, folder, ngspice="ngspice"):
    """The tc deck on `header`, each sweep started from a node set of the
    conducting state that the combined set's `combined` header gives at its
    first point. The sweep down runs on a copy of the circuit seeded at
    125 C, which the deck loads itself."""
    folder = Path(folder)
    run(compose(f"{title}, seeds", combined, netlist, split(body)[0] + seed_control()), folder, ngspice,
        name="seed", named=False)
    circuit, control = split(without_noopiter(body))
    seeds = {name: node_set(folder / f"seed_{name}.ic", celsius) for name, celsius in SEEDS.items()}
    (folder / "seed_cold.nodeset").write_text(seeds["cold"])
    (folder / "seed_hot.nodeset").write_text(seeds["hot"])
    (folder / "down.sp").write_text(compose(f"{title}, sweep down", header, netlist,
                                            circuit + ".include seed_hot.nodeset\n.end\n"))
    deck = compose(title, header, netlist, circuit + ".include seed_cold.nodeset\n" + control)
    found = run(deck, folder, ngspice, spiceinit="set tc_down_deck = down.sp\n")
    try:
        found.figures.update(sweeps.figures(found.log, seeded=True))
    except SweepError as error:
        raise DeckError(f"{error}, see {folder / 'run.log'}") from None
    return found
