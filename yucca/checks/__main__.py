# ----------------------------------------------------------------------------
# __main__.py  Layout checks over every catalogued cell
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import CheckError
from .connect import Netlist
from .gds import Drawing
from .matching import check_centre, check_centroid, check_dummies
from .ring import check_rings
from ..build import ROOT, load_catalog

ORDER = ("rings", "dummies", "centroid", "centre")


def read_checks(entry):
    """The cell's check table, with every key and value tested."""
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise CheckError("a catalogue cell has no name")
    table = entry.get("check")
    if not isinstance(table, dict):
        raise CheckError("no check table")
    unknown = sorted(set(table) - set(ORDER))
    if unknown:
        raise CheckError(f"unknown check key {', '.join(unknown)}")

    rings = table.get("rings")
    if type(rings) is not int or rings < 0:
        raise CheckError(f"rings must be a count of 0 or more, not {rings!r}")
    if type(table.get("dummies", False)) is not bool:
        raise CheckError(f"dummies must be true or false, not {table['dummies']!r}")
    if "centroid" in table:
        labels = table["centroid"]
        if (not isinstance(labels, list) or len(labels) < 2 or len(set(labels)) != len(labels)
                or not all(isinstance(label, str) and label for label in labels)):
            raise CheckError(f"centroid must list two distinct labels or more, not {labels!r}")
    if "centre" in table and (not isinstance(table["centre"], str) or not table["centre"]):
        raise CheckError(f"centre must be a label, not {table['centre']!r}")
    return [check for check in ORDER if check in table and table[check] is not False]


def run_check(check, drawing, table, cache):
    if check == "rings":
        return check_rings(drawing, table["rings"])
    if "netlist" not in cache:
        cache["netlist"] = Netlist(drawing)
    netlist = cache["netlist"]
    if check == "dummies":
        return check_dummies(netlist)
    if check == "centroid":
        return check_centroid(netlist, table["centroid"])
    return check_centre(netlist, table["centre"])


def run_cell(entry, gds):
    """Yield (check, cell, outcome) per declared check, the outcome a Result or an error text."""
    name = entry.get("name") or "?"
    try:
        checks = read_checks(entry)
    except CheckError as error:
        yield "catalogue", name, str(error)
        return
    try:
        drawing = Drawing(Path(gds) / f"{name}.gds", name)
    except CheckError as error:
        for check in checks:
            yield check, name, str(error)
        return

    cache = {}
    for check in checks:
        try:
            yield check, name, run_check(check, drawing, entry["check"], cache)
        except Exception as error:
            # a crash is reported and counted, never taken for a verdict
            yield check, name, f"{type(error).__name__}: {error}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yucca.checks")
    parser.add_argument("--catalog", default=str(ROOT / "design/primitives.toml"))
    parser.add_argument("--gds", default=str(ROOT / "build/gds"))
    options = parser.parse_args(argv)

    try:
        entries = load_catalog(options.catalog)
    except Exception as error:
        print(f"ERROR catalogue {options.catalog}: {error}")
        return 2

    passed = failed = errors = 0
    for entry in entries:
        for check, cell, result in run_cell(entry, options.gds):
            if isinstance(result, str):
                print(f"ERROR {check:8s} {cell:26s} {result}")
                errors += 1
                continue
            print(result.report())
            passed += result.passed
            failed += not result.passed

    total = passed + failed + errors
    print(f"layout checks: {passed} of {total} passed, {failed} failed, {errors} could not run")
    return 2 if errors else 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
