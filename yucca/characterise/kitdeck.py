# ----------------------------------------------------------------------------
# kitdeck.py  A bench deck on either of the kit's model sets
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .mismatch import parse_figures
from .tc import SweepError

MODEL_SETS = ("combined", "ngspice")

# The start-up lines of the sign-off's own runs; the kit's models need hsa.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

GRID = re.compile(r"^let grid = vector\((\d+)\) \* 165 / (\d+) - 40$", re.MULTILINE)
TOLERANCES = re.compile(r"^\.option noopiter reltol=(\S+) vntol=(\S+) abstol=(\S+)$", re.MULTILINE)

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


def regrid(text, points):
    """The tc deck with its temperature grid of `points` from -40 to 125 C."""
    if isinstance(points, bool) or not isinstance(points, int) or points < 3:
        raise DeckError(f"a grid needs 3 points or more, not {points!r}")
    found = GRID.findall(text)
    if len(found) != 1:
        raise DeckError(f"the deck holds {len(found)} grid lines, not 1")
    return GRID.sub(f"let grid = vector({points}) * 165 / {points - 1} - 40", text)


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


# ============================================================================
# Run
# ============================================================================

def figures(log):
    """Every 'name = number' line of an ngspice log; an error line fails the run."""
    for number, line in enumerate(log.splitlines(), start=1):
        if "Error" in line:
            raise DeckError(f"log line {number}: {line.strip()}")
    try:
        return parse_figures(log, "the log")
    except SweepError as error:
        raise DeckError(str(error)) from None


def run(deck, folder, ngspice="ngspice"):
    """ngspice on one deck in its own folder, one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    try:
        result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, env={**os.environ, "HOME": str(folder)})
    except OSError as error:
        raise DeckError(f"{ngspice} cannot run: {error}") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise DeckError(f"ngspice exited {result.returncode}, see {folder / 'run.log'}")
    return Run(figures(log), log)
