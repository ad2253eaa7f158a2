# ----------------------------------------------------------------------------
# loop.py  Loop gain and phase margin by double injection
# ----------------------------------------------------------------------------

import cmath
import math
from typing import NamedTuple

from .tc import SweepError, data_lines

VECTORS        = ["tv", "ti", "hx", "hy", "enabled"]
COLUMNS        = 3 * len(VECTORS)
MINIMUM_POINTS = 2


class Probe(NamedTuple):
    frequencies: list
    tv: list
    ti: list
    hx: list
    hy: list
    enabled: bool


class Margin(NamedTuple):
    pm_deg: float
    ugf_hz: float | None
    crossings: int
    reason: str | None


# ============================================================================
# Reader
# ============================================================================


def read_probe(path):
    """The five complex vectors of the loop bench's wrdata file."""
    frequencies, vectors = [], {name: [] for name in VECTORS}
    for number, line in data_lines(path):
        where = f"{path} line {number}"
        fields = line.split()
        if len(fields) != COLUMNS:
            raise SweepError(f"{where}: {len(fields)} columns, {COLUMNS} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{where}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{where}: a value is not finite")

        frequency = values[0]
        if any(values[column] != frequency for column in range(0, COLUMNS, 3)):
            raise SweepError(f"{where}: the five vectors are at different frequencies")
        if frequency <= 0:
            raise SweepError(f"{where}: frequency {frequency:g} Hz is not positive")
        if frequencies and frequency <= frequencies[-1]:
            raise SweepError(f"{where}: frequency {frequency:g} Hz does not rise")
        frequencies.append(frequency)
        for position, name in enumerate(VECTORS):
            vectors[name].append(complex(values[3 * position + 1], values[3 * position + 2]))

    if not frequencies:
        raise SweepError(f"{path}: the sweep is empty")
    if len(frequencies) < MINIMUM_POINTS:
        raise SweepError(f"{path}: {len(frequencies)} frequency, at least {MINIMUM_POINTS} are needed")
    flags = set(vectors.pop("enabled"))
    if len(flags) != 1 or not flags <= {0, 1}:
        raise SweepError(f"{path}: the enabled column is not a constant 0 or 1")
    return Probe(frequencies, **vectors, enabled=flags == {1})


# ============================================================================
# Loop gain and margin
# ============================================================================


def loop_gain(probe):
    """T from the voltage and current ratios, after "Measurement of loop gain in feedback systems"."""
    gains = []
    for frequency, tv, ti in zip(probe.frequencies, probe.tv, probe.ti):
        denominator = tv + ti + 2
        gain = (tv * ti - 1) / denominator if denominator else complex(math.inf)
        if not cmath.isfinite(gain):
            raise SweepError(f"the loop gain is not finite at {frequency:g} Hz")
        gains.append(gain)
    return gains


def log_magnitude(value):
    return math.log(abs(value)) if value else -math.inf


def unwrapped_phase(values):
    """Phase in radians, continuous from the principal value at the first point."""
    phases = [cmath.phase(values[0])]
    for previous, value in zip(values, values[1:]):
        phases.append(phases[-1] + cmath.phase(value * previous.conjugate()))
    return phases


def log_crossing(frequencies, values, index, level):
    """Where log|value| meets log(level) between index and index + 1, against log f."""
    low, high = log_magnitude(values[index]), log_magnitude(values[index + 1])
    fraction = (math.log(level) - low) / (high - low)
    span = math.log(frequencies[index + 1] / frequencies[index])
    return fraction, frequencies[index] * math.exp(fraction * span)


def margin(frequencies, gains, enabled=True):
    """Phase margin at the single unity-gain crossing, or a zero with its reason."""
    above = [abs(gain) > 1 for gain in gains]
    edges = [index for index in range(len(gains) - 1) if above[index] != above[index + 1]]

    start = gains[0]
    if not enabled:
        reason = "the operating point is not the enabled, conducting one"
    elif start.real <= 0:
        reason = (f"T at {frequencies[0]:g} Hz is {start:.4g}, with no positive real part, "
                  "so the loop is not negative feedback")
    elif abs(start) <= 1:
        reason = f"|T| at {frequencies[0]:g} Hz is {abs(start):.4g}, not above unity"
    elif len(edges) != 1:
        reason = f"|T| crosses unity {len(edges)} times, exactly once is needed"
    else:
        reason = None
    if reason:
        return Margin(0.0, None, len(edges), reason)

    index = edges[0]
    fraction, ugf = log_crossing(frequencies, gains, index, 1.0)
    phases = unwrapped_phase(gains)
    phase = phases[index] + fraction * (phases[index + 1] - phases[index])
    return Margin(180 + math.degrees(phase), ugf, 1, None)


def input_pole(frequencies, transfer, name):
    """First frequency where the transfer lags its phase at the lowest one by 45 degrees.

    The pole of a single-pole node. GATE to VX never falls 3 dB, because
    GATE and VY couple into VX through capacitance, so the lag is used.
    """
    if any(value == 0 for value in transfer):
        raise SweepError(f"{name} is zero within the sweep")
    phases = unwrapped_phase(transfer)
    lags = [phase - phases[0] for phase in phases]
    quarter = -math.pi / 4
    for index in range(1, len(transfer)):
        if lags[index] <= quarter:
            fraction = (quarter - lags[index - 1]) / (lags[index] - lags[index - 1])
            span = math.log(frequencies[index] / frequencies[index - 1])
            return frequencies[index - 1] * math.exp(fraction * span)
    raise SweepError(f"{name} lags less than 45 degrees behind its phase at {frequencies[0]:g} Hz "
                     f"up to {frequencies[-1]:g} Hz")


# ============================================================================
# Bode plot
# ============================================================================


def plot_bode(probe, path, title=None):
    """Magnitude and phase of T on two stacked axes, written as a PNG."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    gains = loop_gain(probe)
    found = margin(probe.frequencies, gains, probe.enabled)
    magnitudes = [20 * math.log10(abs(gain)) if gain else -math.inf for gain in gains]
    phases = [math.degrees(phase) for phase in unwrapped_phase(gains)]

    figure = Figure(figsize=(7, 6))
    FigureCanvasAgg(figure)
    magnitude_axes, phase_axes = figure.subplots(2, 1, sharex=True)
    magnitude_axes.semilogx(probe.frequencies, magnitudes)
    magnitude_axes.axhline(0, color="grey", linewidth=0.8)
    magnitude_axes.set_ylabel("|T| (dB)")
    phase_axes.semilogx(probe.frequencies, phases)
    phase_axes.axhline(-180, color="grey", linewidth=0.8)
    phase_axes.set_ylabel("phase of T (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (magnitude_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.3)

    # margin marks
    if found.reason is None:
        for axes in (magnitude_axes, phase_axes):
            axes.axvline(found.ugf_hz, color="tab:red", linestyle="--", linewidth=0.8)
        phase_axes.vlines(found.ugf_hz, -180, found.pm_deg - 180, color="tab:red", linewidth=2)
        note = f"UGF {found.ugf_hz / 1e3:.4g} kHz, phase margin {found.pm_deg:.3g} deg"
    else:
        note = f"no phase margin: {found.reason}"
    magnitude_axes.set_title(f"{title}\n{note}" if title else note, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, format="png")
    return found
