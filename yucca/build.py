# ----------------------------------------------------------------------------
# build.py  Magic batch build of the catalogued cells
# ----------------------------------------------------------------------------

import argparse
import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .primitives import PRIMITIVES, PrimitiveError

ROOT = Path(__file__).resolve().parent.parent
MAGIC_TIMEOUT = 600

# Magic reports these and carries on, so the build must stop on them
MAGIC_FAULTS = ("Error", "error:", "Can't place", "Couldn't find", "not found",
                "Unknown", "isn't a child", "No such", "Unrecognized")


def load_catalog(path):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    cells = data.get("cell")
    if not cells:
        raise PrimitiveError("cell", f"{path} lists no cells")
    return cells


def make_cell(entry):
    entry = dict(entry)
    name = entry.pop("name", None)
    primitive = entry.pop("primitive", None)
    entry.pop("check", None)
    if not name:
        raise PrimitiveError("name", "a catalogue entry has no name")
    if primitive not in PRIMITIVES:
        raise PrimitiveError("primitive", f"{name}: unknown primitive {primitive!r}")
    return PRIMITIVES[primitive](name, **entry)


def magic_script(cell, gds_path):
    footer = [
        "select top cell",
        f"load {cell.name}",
        "writeall force",
        "gds compress 0",
        f"gds write {gds_path}",
        "quit -noprompt",
    ]
    return cell.tcl + "\n".join(footer) + "\n"


def run_magic(cell, build):
    run = build / "run" / cell.name
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    gds = (build / "gds" / f"{cell.name}.gds").resolve()
    gds.unlink(missing_ok=True)
    script = run / f"{cell.name}.tcl"
    script.write_text(magic_script(cell, gds))
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name]
    with open(run / "magic.out", "w") as log:
        result = subprocess.run(command, cwd=run, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, timeout=MAGIC_TIMEOUT)
    text = (run / "magic.out").read_text(errors="replace")
    problems = [line for line in text.splitlines()
                if any(mark in line for mark in MAGIC_FAULTS)]
    if result.returncode != 0 or not gds.exists() or problems:
        raise RuntimeError(f"{cell.name}: magic failed (exit {result.returncode}), "
                           f"see {run / 'magic.out'}: {problems[:3]}")
    shutil.copy(run / f"{cell.name}.mag", build / "mag" / f"{cell.name}.mag")
    return gds


def write_netlist(cell, build):
    path = build / "netlist" / f"{cell.name}.spice"
    path.write_text(f"* {cell.name}, written by yucca.build from the primitive\n" + cell.spice)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="build layouts and netlists of catalogued cells")
    parser.add_argument("what", choices=["layouts", "netlists", "all"])
    parser.add_argument("--catalog", default=str(ROOT / "design/primitives.toml"))
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("cells", nargs="*", help="only these cells")
    args = parser.parse_args(argv)

    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    build = Path(args.build)
    entries = load_catalog(args.catalog)
    if args.cells:
        unknown = sorted(set(args.cells) - {entry.get("name") for entry in entries})
        if unknown:
            sys.exit(f"not in {args.catalog}: {' '.join(unknown)}")
        entries = [entry for entry in entries if entry.get("name") in args.cells]

    # every cell is made before anything is written, so a bad entry leaves no partial build
    cells = []
    for entry in entries:
        try:
            cells.append(make_cell(entry))
        except (PrimitiveError, TypeError) as error:
            sys.exit(f"build: {entry.get('name') or '?'}: {error}")
    for folder in ("gds", "mag", "netlist", "run"):
        (build / folder).mkdir(parents=True, exist_ok=True)

    if args.what in ("netlists", "all"):
        for cell in cells:
            write_netlist(cell, build)
            print(f"netlist {cell.name}")
    if args.what in ("layouts", "all"):
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            for gds in pool.map(lambda cell: run_magic(cell, build), cells):
                print(f"layout  {gds.name}")


if __name__ == "__main__":
    main()
