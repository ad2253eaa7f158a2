# ----------------------------------------------------------------------------
# table.py  Datasheet table of sign-off figures with their margins
# ----------------------------------------------------------------------------

import csv
import math
import re
import tomllib
from pathlib import Path

from .tc import SweepError

COLUMNS = ["row", "where", "value", "unit", "netlist"]
STATISTIC = re.compile(r"^(sigma/mean|sigma|mean|3sigma) of [1-9][0-9]* samples$")


def read_limits(paths):
    """Every [[spec]] row of the given configuration files, by name."""
    limits = {}
    for path in paths:
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise SweepError(f"{path}: {error}") from None
        for spec in data.get("spec", []):
            if "min" not in spec and "max" not in spec:
                raise SweepError(f"{path}: row {spec.get('name')} has no limit")
            limits[spec["name"]] = spec
    return limits


def split_statistic(where):
    """A mismatch row's condition and its statistic ("tt, sigma/mean of 40 samples")."""
    head, comma, tail = where.partition(",")
    if not comma:
        return where, None
    if not STATISTIC.match(tail.strip()):
        raise SweepError(f"unreadable statistic {tail.strip()!r} in {where!r}")
    return head, tail.strip()


SETTING = re.compile(r"^[a-z_][a-z0-9_]*$")


def parse_where(where, parameters=()):
    """Corner, temperature and VDDA of a condition; a mismatch sample's
    number ("tt sample 7") is read and dropped, so that --worst keeps the
    least margin over the samples. Another parameter that the row sweeps
    ("tt vos=0.01") stays with the corner; any other fails."""
    corner, *settings = where.split()
    found = {"temp": "27", "vdd": "corner"}
    others = []
    index = 0
    while index < len(settings):
        setting = settings[index]
        if setting == "sample":
            number = settings[index + 1] if index + 1 < len(settings) else ""
            if not number.isdigit() or int(number) < 1:
                raise SweepError(f"unreadable sample number in {where!r}")
            index += 2
            continue
        key, equals, value = setting.partition("=")
        if not equals or not value or not SETTING.match(key):
            raise SweepError(f"unreadable condition {setting!r} in {where!r}")
        if key in found:
            found[key] = value
        elif key in parameters:
            others.append(setting)
        else:
            raise SweepError(f"unknown condition {setting!r} in {where!r}")
        index += 1
    return " ".join([corner] + others), found["temp"], found["vdd"]


def margin(spec, value):
    """Distance inside the nearer limit; negative when the limit is missed."""
    distances = []
    if "max" in spec:
        distances.append(spec["max"] - value)
    if "min" in spec:
        distances.append(value - spec["min"])
    return min(distances)


def rows(values_csv, limits):
    path = Path(values_csv)
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
            header = list(records[0]) if records else None
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}") from None
    if header != COLUMNS:
        raise SweepError(f"{path}: expected the columns {', '.join(COLUMNS)}")
    table = []
    for number, record in enumerate(records, start=2):
        name = record["row"]
        if name not in limits:
            raise SweepError(f"{path}, line {number}: row {name} is in no configuration")
        try:
            value = float(record["value"])
        except ValueError:
            raise SweepError(f"{path}, line {number}: {record['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise SweepError(f"{path}, line {number}: {value} is not a finite figure")
        spec = limits[name]
        condition, statistic = split_statistic(record["where"])
        corner, temperature, vdd = parse_where(condition, tuple(spec.get("at", {})))
        unit = record["unit"]
        if statistic:
            # the row's own name carries its temperature
            if "temp=" not in condition:
                temperature = "-"
            unit = f"{unit}, {statistic}" if unit else statistic
        bound = " and ".join(f"{'at least' if key == 'min' else 'at most'} {spec[key]:g}"
                             for key in ("min", "max") if key in spec)
        table.append([name, corner, temperature, vdd, f"{value:.4g}", bound,
                      f"{margin(spec, value):.4g}", unit, record["netlist"]])
    if not table:
        raise SweepError(f"{path}: no figures")
    return table


def worst(table):
    """One line for each row and condition, the one of least margin, in first-seen order."""
    kept = {}
    for entry in table:
        key = tuple(entry[:4])
        if key not in kept or float(entry[6]) < float(kept[key][6]):
            kept[key] = entry
    return list(kept.values())


def render(table):
    heading = ["Row", "Corner", "Temperature (C)", "VDDA (V)", "Figure", "Limit", "Margin",
               "Unit", "Netlist"]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for entry in [heading] + table:
        lines.append(f"   * - {entry[0]}")
        lines.extend(f"     - {cell}" for cell in entry[1:])
    return "\n".join(lines) + "\n"
