# ----------------------------------------------------------------------------
# tc.py  Box-method temperature coefficient of a sweep
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from numbers import Real

MINIMUM_POINTS = 3


class SweepError(ValueError):
    """A sweep or reference that gives no temperature coefficient."""


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise SweepError(f"{what} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise SweepError(f"{what} is not finite: {value!r}")
    return value


def checked_sweep(temperatures, values):
    """The sweep as increasing, distinct temperatures and their values."""
    if temperatures is None or values is None:
        raise SweepError("the sweep is missing")
    try:
        temperatures, values = list(temperatures), list(values)
    except TypeError:
        raise SweepError("the sweep is not a sequence of numbers") from None
    temperatures = [number(t, f"temperature {index}") for index, t in enumerate(temperatures)]
    values = [number(v, f"value {index}") for index, v in enumerate(values)]
    if not temperatures and not values:
        raise SweepError("the sweep is empty")
    if len(temperatures) != len(values):
        raise SweepError(f"{len(temperatures)} temperatures but {len(values)} values")
    if len(temperatures) < MINIMUM_POINTS:
        raise SweepError(f"{len(temperatures)} points, at least {MINIMUM_POINTS} are needed")

    # either direction is a sweep, so decreasing ones are turned round
    if temperatures[-1] < temperatures[0]:
        temperatures.reverse()
        values.reverse()
    for index in range(1, len(temperatures)):
        if temperatures[index] < temperatures[index - 1]:
            raise SweepError(f"temperatures are not monotonic at {temperatures[index]:g} C")

    points = {}
    for temperature, value in zip(temperatures, values):
        if points.setdefault(temperature, value) != value:
            raise SweepError(f"{temperature:g} C is repeated with different values")
    if len(points) == 1:
        raise SweepError("the temperature span is zero")
    if len(points) < MINIMUM_POINTS:
        raise SweepError(f"{len(points)} distinct temperatures, at least {MINIMUM_POINTS} are needed")
    return list(points), list(points.values())


def interpolate(temperatures, values, temperature):
    if not temperatures[0] <= temperature <= temperatures[-1]:
        raise SweepError(f"reference temperature {temperature:g} C is outside the sweep "
                         f"({temperatures[0]:g} to {temperatures[-1]:g} C)")
    for index in range(1, len(temperatures)):
        low, high = temperatures[index - 1], temperatures[index]
        if temperature <= high:
            fraction = (temperature - low) / (high - low)
            return values[index - 1] + fraction * (values[index] - values[index - 1])


def box_tc(temperatures, values, reference_temperature=27.0, reference=None):
    """Box-method TC in ppm/C; an explicit reference overrides the interpolated one."""
    temperatures, values = checked_sweep(temperatures, values)
    if reference is None:
        reference_temperature = number(reference_temperature, "reference temperature")
        reference = interpolate(temperatures, values, reference_temperature)
    else:
        reference = number(reference, "reference value")
    if reference <= 0:
        raise SweepError(f"reference value {reference:g} is not positive")

    span = temperatures[-1] - temperatures[0]
    return (max(values) - min(values)) / (reference * span) * 1e6


@dataclass
class GridFigures:
    tc_ppm: float
    low: float
    high: float
    reference: float


def grid_tc(temperatures, values, reference_temperature=27.0):
    """Box-method TC of a uniform grid as the tc bench takes it: the
    reference from the parabola through the nearest grid point and its
    neighbours, and an extreme inside the grid from the vertex of the
    parabola through it and its neighbours."""
    temperatures, values = checked_sweep(temperatures, values)
    reference_temperature = number(reference_temperature, "reference temperature")
    step = temperatures[1] - temperatures[0]
    for index in range(1, len(temperatures)):
        if abs(temperatures[index] - temperatures[index - 1] - step) > 1e-9 * step:
            raise SweepError(f"the grid is not uniform at {temperatures[index]:g} C")
    last = len(values) - 1
    if not temperatures[0] <= reference_temperature <= temperatures[-1]:
        raise SweepError(f"reference temperature {reference_temperature:g} C is outside the grid")

    def parabola(at):
        return (values[at + 1] - values[at - 1]) / 2, values[at + 1] - 2 * values[at] + values[at - 1]

    nearest = min(max(round((reference_temperature - temperatures[0]) / step), 1), last - 1)
    offset = (reference_temperature - temperatures[nearest]) / step
    slope, curvature = parabola(nearest)
    reference = values[nearest] + offset * slope + offset * offset * curvature / 2
    if reference <= 0:
        raise SweepError(f"reference value {reference:g} is not positive")

    high_at, low_at = values.index(max(values)), values.index(min(values))
    high, low = values[high_at], values[low_at]
    if 0 < high_at < last:
        slope, curvature = parabola(high_at)
        if curvature < 0:
            high = values[high_at] - slope * slope / (2 * curvature)
    if 0 < low_at < last:
        slope, curvature = parabola(low_at)
        if curvature > 0:
            low = values[low_at] - slope * slope / (2 * curvature)
    span = temperatures[-1] - temperatures[0]
    return GridFigures((high - low) / (reference * span) * 1e6, low, high, reference)


def data_lines(path):
    """Line number and text of every line of a wrdata file, from its first to its last data line."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: cannot be read ({error})") from None

    # blank lines are allowed only around the data
    first = next((index for index, line in enumerate(lines) if line.strip()), len(lines))
    last = max((index for index, line in enumerate(lines) if line.strip()), default=-1)
    return [(index + 1, lines[index]) for index in range(first, last + 1)]


def read_sweep(path):
    """Temperatures and values from a two-column ngspice wrdata file."""
    temperatures, values = [], []
    for number, line in data_lines(path):
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            temperature, value = float(fields[0]), float(fields[1])
            if not (math.isfinite(temperature) and math.isfinite(value)):
                raise ValueError
        except ValueError:
            raise SweepError(f"{path} line {number}: not two finite numbers: "
                             f"{line.strip()!r}") from None
        temperatures.append(temperature)
        values.append(value)
    if not temperatures:
        raise SweepError(f"{path}: the sweep is empty")
    return temperatures, values
