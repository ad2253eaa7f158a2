# ----------------------------------------------------------------------------
# sweeps.py  Full solves inside the tc bench's temperature sweeps
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

from .tc import SweepError

FIRST = re.compile(r"^tc: first point at (\S+) C$")
AGAIN = re.compile(r"^tc: first point at (\S+) C solved again at gmin 1e-15$")
START = re.compile(r"^tc: sweep from (\S+) C$")
END = re.compile(r"^tc: sweep from (\S+) C done$")
DONE = "tc: sweeps done"
SKIPPED = "tc: sweeps skipped"

# A solve by stepping opens with one of these notes; true gmin stepping and
# source stepping that follow a failed gmin stepping belong to the same solve.
OPENS = ("Note: Starting dynamic gmin stepping", "Note: Starting gmin stepping")
SOURCE = "Note: Starting source stepping"
GMIN_FAILED = re.compile(r"^Warning: (Dynamic |True )?gmin stepping failed$", re.IGNORECASE)


@dataclass
class Sweep:
    start: float
    first_solves: int = 0
    solves: int = 0
    fallbacks: int = 0
    lines: list = field(default_factory=list)


def solves(lines):
    """Count the solves by gmin or source stepping among log lines."""
    count, after_gmin_failure = 0, False
    for line in lines:
        text = line.strip()
        if text.startswith(OPENS):
            count += 1
            after_gmin_failure = False
        elif text.startswith(SOURCE):
            if not after_gmin_failure:
                count += 1
            after_gmin_failure = False
        elif GMIN_FAILED.match(text):
            after_gmin_failure = True
    return count


def temperature(text, number):
    try:
        return float(text)
    except ValueError:
        raise SweepError(f"log line {number}: {text!r} is not a temperature") from None


def read(text, seeded):
    """The sweeps of a tc run's log, each with its fallbacks to a full solve,
    or None when the deck skipped them.

    Unseeded, the first point of a sweep is solved by stepping like the
    operating point before it, so the first solve of the sweep is that
    point's own. Seeded, every point starts from the node set or the point
    before, and every solve in the sweep is a fallback.
    """
    lines = text.splitlines()
    sweeps, attempt, current, finished = [], None, None, False
    for number, line in enumerate(lines, start=1):
        text_line = line.strip()
        marker = any(pattern.match(text_line) for pattern in (FIRST, AGAIN, START, END))
        if finished and (marker or text_line == DONE):
            raise SweepError(f"log line {number}: {text_line!r} after the sweeps were done")
        if FIRST.match(text_line) or AGAIN.match(text_line):
            if current is not None:
                raise SweepError(f"log line {number}: a first point inside the sweep from {current.start:g} C")
            attempt = []
            continue
        match = START.match(text_line)
        if match:
            if current is not None or attempt is None:
                raise SweepError(f"log line {number}: a sweep without its checked first point")
            current = Sweep(temperature(match.group(1), number), first_solves=solves(attempt))
            attempt = None
            continue
        match = END.match(text_line)
        if match:
            if current is None or temperature(match.group(1), number) != current.start:
                raise SweepError(f"log line {number}: the end of a sweep that was not started")
            current.solves = solves(current.lines)
            expected = 0 if seeded else min(current.first_solves, 1)
            current.fallbacks = max(current.solves - expected, 0)
            sweeps.append(current)
            current = None
            continue
        if text_line == SKIPPED:
            if current is not None:
                raise SweepError(f"log line {number}: the sweeps were skipped inside the sweep from {current.start:g} C")
            return None
        if text_line == DONE:
            if current is not None:
                raise SweepError(f"log line {number}: the sweeps ended inside the sweep from {current.start:g} C")
            finished = True
            continue
        if current is not None:
            current.lines.append(text_line)
        elif attempt is not None:
            attempt.append(text_line)

    if not finished:
        raise SweepError("the log does not reach the end of the sweeps")
    starts = sorted(sweep.start for sweep in sweeps)
    if len(sweeps) != 2 or starts[0] == starts[1]:
        raise SweepError(f"the log holds {len(sweeps)} sweeps, not one up and one down")
    return sweeps


def figures(text, seeded):
    """fallbacks_up and fallbacks_down of a tc run's log, or sweeps_skipped
    when the deck found a first point outside the conducting state and ran
    no sweep, which its figure of 1000 fails."""
    found = read(text, seeded)
    if found is None:
        return {"sweeps_skipped": 1}
    found = {sweep.start: sweep for sweep in found}
    low, high = min(found), max(found)
    return {"fallbacks_up": found[low].fallbacks, "fallbacks_down": found[high].fallbacks}


def read_log(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: cannot be read ({error})") from None
