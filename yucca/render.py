# ----------------------------------------------------------------------------
# render.py  Block netlists from the sizing file and templates
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
import tomllib
from pathlib import Path

import jinja2

from .primitives import PrimitiveError, mim_array, mos_row, pnp_array, resistor_array
from .primitives.mos import DEVICES, LENGTH_RANGE, WIDTH_MAX, WIDTH_MIN

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["yucca_bgr_core", "yucca_error_amp", "yucca_level_shifter", "yucca_bandgap"]
DEVICE_KEYS = {"kind", "w", "l", "stack", "units"}
CELL_KEYS = {"devices", "resistors", "pnp", "mim"}
RESISTOR_KEYS = {"width", "length", "rows"}
RESISTOR_OPTIONS = {"columns"}
MIM_KEYS = {"columns", "rows", "width", "length"}


class SizingError(Exception):
    """A sizing file or template that cannot give a netlist."""


# ============================================================================
# Sizing file
# ============================================================================

def _number(where, value, low=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where} = {value!r} is not a number")
    if low is not None and value < low:
        raise SizingError(f"{where} = {value} is below {low}")
    return value


def _count(where, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizingError(f"{where} = {value!r} is not a whole count of 1 or more")
    return value


def check_device(where, entry):
    if not isinstance(entry, dict):
        raise SizingError(f"{where} is not a table of {', '.join(sorted(DEVICE_KEYS))}")
    unknown = sorted(set(entry) - DEVICE_KEYS)
    if unknown:
        raise SizingError(f"{where}: unknown key {unknown[0]}")
    missing = sorted(DEVICE_KEYS - set(entry))
    if missing:
        raise SizingError(f"{where}: {missing[0]} is missing")
    if entry["kind"] not in DEVICES:
        raise SizingError(f"{where}: kind = {entry['kind']!r} is not one of {sorted(DEVICES)}")
    w = _number(f"{where}: w", entry["w"])
    l = _number(f"{where}: l", entry["l"])
    for key, value in (("w", w), ("l", l)):
        if abs(value * 100 - round(value * 100)) > 1e-6:
            raise SizingError(f"{where}: {key} = {value} um is not on the 10 nm grid")
    if w < WIDTH_MIN:
        raise SizingError(f"{where}: w = {w} um is below the kit's minimum of {WIDTH_MIN} um")
    if w > WIDTH_MAX:
        raise SizingError(f"{where}: w = {w} um is over {WIDTH_MAX} um a unit; add units")
    if not LENGTH_RANGE[0] <= l <= LENGTH_RANGE[1]:
        raise SizingError(f"{where}: l = {l} um is outside {LENGTH_RANGE[0]} to {LENGTH_RANGE[1]} um "
                          "a segment; a longer device is a stack")
    _count(f"{where}: stack", entry["stack"])
    _count(f"{where}: units", entry["units"])
    return dict(entry)


def load_sizing(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise SizingError(f"{path}: no such sizing file") from None
    except OSError as error:
        raise SizingError(f"{path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: {error}") from None

    unknown = sorted(set(data) - set(CELLS))
    if unknown:
        raise SizingError(f"{path}: unknown cell {unknown[0]}")
    sizing = {}
    for cell in CELLS:
        section = data.get(cell, {})
        if not isinstance(section, dict):
            raise SizingError(f"{path}: {cell} is not a table")
        extra = sorted(set(section) - CELL_KEYS)
        if extra:
            raise SizingError(f"{cell}: unknown key {extra[0]}")
        devices = section.get("devices", {})
        checked = {"devices": {name: check_device(f"{cell}.{name}", entry)
                               for name, entry in devices.items()}}
        if "resistors" in section:
            checked["resistors"] = check_resistors(cell, section["resistors"])
        if "pnp" in section:
            pnp = section["pnp"]
            if not isinstance(pnp, dict) or set(pnp) != {"n"}:
                raise SizingError(f"{cell}.pnp must hold n alone")
            checked["pnp"] = {"n": _count(f"{cell}.pnp: n", pnp["n"])}
        if "mim" in section:
            checked["mim"] = check_mim(cell, section["mim"])
        sizing[cell] = checked
    return sizing


def check_resistors(cell, table):
    if not isinstance(table, dict):
        raise SizingError(f"{cell}.resistors is not a table")
    missing = sorted(RESISTOR_KEYS - set(table))
    if missing:
        raise SizingError(f"{cell}.resistors: {missing[0]} is missing")
    result = {key: table[key] for key in RESISTOR_KEYS}
    _number(f"{cell}.resistors: width", table["width"], 0)
    _number(f"{cell}.resistors: length", table["length"], 0)
    if "columns" in table:
        result["columns"] = _count(f"{cell}.resistors: columns", table["columns"])
    result["counts"] = {name: _count(f"{cell}.resistors: {name}", count)
                        for name, count in table.items() if name not in RESISTOR_KEYS | RESISTOR_OPTIONS}
    return result


def check_mim(cell, table):
    if not isinstance(table, dict):
        raise SizingError(f"{cell}.mim is not a table")
    keys = set(table) - {"name"}
    if keys != MIM_KEYS or not isinstance(table.get("name"), str):
        raise SizingError(f"{cell}.mim must hold name, {', '.join(sorted(MIM_KEYS))}")
    for key in ("columns", "rows"):
        _count(f"{cell}.mim: {key}", table[key])
    return dict(table)


# ============================================================================
# Cell builder, called from the templates
# ============================================================================

class CellBuilder:
    """Collects the primitive subcircuits that one cell's template asks for."""

    def __init__(self, cell, sizing):
        self.cell = cell
        self.sizing = sizing[cell]
        self.used = set()
        self.groups = {}
        self.subckts = {}

    def _device(self, name):
        devices = self.sizing["devices"]
        if name not in devices:
            raise SizingError(f"{self.cell}: device {name} is not in the sizing file")
        if name in self.used:
            raise SizingError(f"{self.cell}: device {name} is placed twice")
        self.used.add(name)
        return devices[name]

    def _group(self, group, cell):
        name = f"{self.cell}_{group}"
        if name in self.groups:
            raise SizingError(f"{self.cell}: group {group} is placed twice")
        self.groups[name] = cell
        self.subckts[name] = cell.spice
        return name

    def device(self, name, d, g, s, b):
        """One device as its units, each a series stack of segments."""
        size = self._device(name)
        model = DEVICES[size["kind"]]
        lines = []
        for unit in range(1, size["units"] + 1):
            nodes = [s] + [f"{name}_{unit}_{k}" for k in range(1, size["stack"])] + [d]
            for segment in range(size["stack"]):
                suffix = f"_{segment + 1}" if size["stack"] > 1 else ""
                lines.append(f"X{name}_{unit}{suffix} {nodes[segment + 1]} {g} {nodes[segment]} {b} "
                             f"{model} w={size['w']:.3f} l={size['l']:.3f}")
        return "\n".join(lines)

    def row(self, group, devices, body, rows=1, pattern="centroid"):
        """Devices of one size on one row primitive, as (name, d, g, s)."""
        sizes = [self._device(name) for name, *_ in devices]
        first = sizes[0]
        for (name, *_), size in zip(devices, sizes):
            for key in ("kind", "w", "l", "stack"):
                if size[key] != first[key]:
                    raise SizingError(f"{self.cell}: {name} differs from {devices[0][0]} in {key}, "
                                      f"but group {group} draws them alike")
        table = [{"name": name, "units": size["units"], "d": d, "g": g, "s": s}
                 for (name, d, g, s), size in zip(devices, sizes)]
        try:
            cell = mos_row(f"{self.cell}_{group}", first["kind"], table, first["w"], first["l"],
                           stack=first["stack"], pattern=pattern, rows=rows, body=body)
        except PrimitiveError as error:
            raise SizingError(f"{self.cell}: group {group}: {error}") from None
        name = self._group(group, cell)
        return f"X{group.upper()} {' '.join(cell.ports)} {name}"

    def pnp(self, group, single, array, base, collector):
        """The 1:N PNP array, Q1 on the single emitter and Q2 on the rest."""
        for name in ("Q1", "Q2"):
            if name in self.used:
                raise SizingError(f"{self.cell}: device {name} is placed twice")
            self.used.add(name)
        if "pnp" not in self.sizing:
            raise SizingError(f"{self.cell}: pnp is not in the sizing file")
        try:
            cell = pnp_array(f"{self.cell}_{group}", n=self.sizing["pnp"]["n"])
        except PrimitiveError as error:
            raise SizingError(f"{self.cell}: pnp: {error}") from None
        name = self._group(group, cell)
        return f"X{group.upper()} {single} {array} {base} {collector} {name}"

    def resistors(self, group, connections):
        """Resistors of the common-unit array, as (name, end A, end B)."""
        if "resistors" not in self.sizing:
            raise SizingError(f"{self.cell}: resistors is not in the sizing file")
        table = self.sizing["resistors"]
        counts = table["counts"]
        placed = [name for name, _, _ in connections]
        for name in placed:
            if name not in counts:
                raise SizingError(f"{self.cell}: resistor {name} is not in the sizing file")
            if name in self.used:
                raise SizingError(f"{self.cell}: device {name} is placed twice")
            self.used.add(name)
        try:
            cell = resistor_array(f"{self.cell}_{group}", [[name, counts[name]] for name in placed],
                                  width=table["width"], length=table["length"], rows=table["rows"],
                                  columns=table.get("columns"))
        except PrimitiveError as error:
            raise SizingError(f"{self.cell}: resistors: {error}") from None
        name = self._group(group, cell)
        nets = {}
        for resistor, a, b in connections:
            nets[f"{resistor}A"], nets[f"{resistor}B"] = a, b
        nets["VSS"] = "VSS"
        return f"X{group.upper()} {' '.join(nets[port] for port in cell.ports)} {name}"

    def mim(self, group, top, bottom):
        """The MIM array of the sizing file, top plate first."""
        if "mim" not in self.sizing:
            raise SizingError(f"{self.cell}: mim is not in the sizing file")
        table = self.sizing["mim"]
        if table["name"] in self.used:
            raise SizingError(f"{self.cell}: device {table['name']} is placed twice")
        self.used.add(table["name"])
        try:
            cell = mim_array(f"{self.cell}_{group}", table["columns"], table["rows"],
                             table["width"], table["length"])
        except PrimitiveError as error:
            raise SizingError(f"{self.cell}: mim: {error}") from None
        name = self._group(group, cell)
        return f"X{group.upper()} {top} {bottom} {name}"

    def unused(self):
        names = set(self.sizing["devices"])
        names |= set(self.sizing.get("resistors", {}).get("counts", {}))
        if "pnp" in self.sizing:
            names |= {"Q1", "Q2"}
        if "mim" in self.sizing:
            names.add(self.sizing["mim"]["name"])
        return sorted(names - self.used)


# ============================================================================
# Rendering
# ============================================================================

def environment(templates):
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(templates)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                              trim_blocks=True, lstrip_blocks=True)


def render_all(sizing_path, templates):
    """Every cell's netlist text, or SizingError; nothing is written here."""
    sizing = load_sizing(sizing_path)
    env = environment(templates)
    bodies, subckts, order = {}, {}, {}
    for cell in CELLS:
        builder = CellBuilder(cell, sizing)
        try:
            text = env.get_template(f"{cell}.spice.j2").render(cell=builder)
        except jinja2.TemplateNotFound:
            raise SizingError(f"{templates}: no template {cell}.spice.j2") from None
        except jinja2.UndefinedError as error:
            raise SizingError(f"{cell}: template: {error.message}") from None
        left = builder.unused()
        if left:
            raise SizingError(f"{cell}: {left[0]} is in the sizing file but not in the template")
        bodies[cell] = text
        subckts[cell] = builder.subckts
        order[cell] = builder

    netlists = {}
    for cell in CELLS:
        used = dict(subckts[cell])
        text = bodies[cell]
        # a cell that instantiates others carries their subcircuits too
        for other in CELLS:
            if other != cell and f" {other}\n" in text:
                used.update(subckts[other])
                used[other] = bodies[other]
        header = (f"* {cell}, written by yucca.render from {Path(sizing_path).name} "
                  f"and {cell}.spice.j2\n")
        parts = [header] + [used[name] for name in sorted(used) if name not in CELLS]
        parts += [used[name] for name in CELLS if name in used] + [text]
        netlists[cell] = "\n".join(part.rstrip("\n") + "\n" for part in parts)
    return netlists, order


def write_netlists(netlists, out):
    """Write every file beside its target first, then move each into place."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    staged = []
    try:
        for cell, text in netlists.items():
            temporary = out / f".{cell}.spice.partial"
            temporary.write_text(text)
            staged.append((temporary, out / f"{cell}.spice"))
        for temporary, target in staged:
            os.replace(temporary, target)
    finally:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
    return [target for _, target in staged]


def main(argv=None):
    parser = argparse.ArgumentParser(description="render the block's netlists")
    parser.add_argument("--sizing", default=str(ROOT / "design/sizing.toml"))
    parser.add_argument("--templates", default=str(ROOT / "design/templates"))
    parser.add_argument("--out", default=str(ROOT / "build/netlist"))
    args = parser.parse_args(argv)
    try:
        netlists, _ = render_all(args.sizing, args.templates)
    except SizingError as error:
        print(f"render: {error}", file=sys.stderr)
        return 1
    for path in write_netlists(netlists, args.out):
        print(f"netlist {path.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
