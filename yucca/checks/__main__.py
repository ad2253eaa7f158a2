# ----------------------------------------------------------------------------
# __main__.py  Layout checks over every catalogued cell
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import CheckError
from .ring import check_ring, format_result
from ..build import ROOT, load_catalog

RINGED = ("guard_ring", "pnp_array", "resistor_array")


def ring_port(entry):
    if entry["primitive"] == "guard_ring" and entry.get("kind") == "ntap":
        return "VDD", True
    return "VSS", False


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yucca.checks")
    parser.add_argument("--catalog", default=str(ROOT / "design/primitives.toml"))
    parser.add_argument("--gds", default=str(ROOT / "build/gds"))
    options = parser.parse_args(argv)

    entries = [entry for entry in load_catalog(options.catalog) if entry.get("primitive") in RINGED]
    if not entries:
        print(f"ERROR no ringed cell in {options.catalog}")
        return 2

    failed = errors = 0
    for entry in entries:
        port, well = ring_port(entry)
        path = Path(options.gds) / f"{entry['name']}.gds"
        try:
            result = check_ring(str(path), entry["name"], port, well)
        except CheckError as error:
            print(f"ERROR ring {entry['name']}: {error}")
            errors += 1
            continue
        print(format_result(result))
        failed += not result.passed

    print(f"ring check: {len(entries) - failed - errors} of {len(entries)} cells passed")
    return 2 if errors else 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
