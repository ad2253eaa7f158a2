# ----------------------------------------------------------------------------
# test_render.py  Block netlists rendered from the sizing file
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import tomllib
from collections import defaultdict

import pytest

from tests.cases import render_cases as cases
from tests.cases.render_cases import SIZING, TEMPLATES
from yucca.render import CELLS, ROOT, SizingError, main, render_all

TOP           = "yucca_bandgap"
MOS_MODELS    = {"pfet": "sky130_fd_pr__pfet_g5v0d10v5", "nfet": "sky130_fd_pr__nfet_g5v0d10v5"}
PNP_MODEL     = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
MIM_MODEL     = "sky130_fd_pr__cap_mim_m3_1"
PNP_PORTS     = {"E1": "Q1", "EN": "Q2"}
RESISTOR_KEYS = {"width", "length", "rows", "columns"}

# ============================================================================
# Netlist reading
# ============================================================================


def parse(text):
    """Subcircuits as name -> (ports, [(instance, nodes, model, parameters)])."""
    subckts, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            assert current is None and words[1] not in subckts, f"line {number}: {line}"
            current = words[1]
            subckts[current] = (words[2:], [])
        elif words[0] == ".ends":
            assert words[1:] == [current], f"line {number}: {line}"
            current = None
        elif words[0].startswith("X") and current is not None:
            positional = [word for word in words if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
            subckts[current][1].append((positional[0], positional[1:-1], positional[-1], parameters))
        else:
            pytest.fail(f"line {number} is not understood: {line}")
    assert current is None
    for name, (_, instances) in subckts.items():
        names = [instance for instance, *_ in instances]
        assert len(names) == len(set(names)), f"{name} repeats an instance name"
    return subckts


def flatten(subckts, name, owner=None):
    """Kit instances below one subcircuit, with the block cell that holds each."""
    owner = name if name in CELLS else owner
    for instance, nodes, model, parameters in subckts[name][1]:
        if model in subckts:
            assert len(nodes) == len(subckts[model][0]), f"{name}: {instance} ports"
            assert "m" not in parameters, f"{name}: {instance} has m= on {model}"
            yield from flatten(subckts, model, owner)
        else:
            assert model.startswith("sky130_fd_pr__"), f"{name}: {instance} uses {model}"
            yield owner, name, instance, nodes, model, parameters


def wanted(table):
    """Each sizing device of one cell as (instances, model, parameters)."""
    devices = {name: (size["units"] * size["stack"], MOS_MODELS[size["kind"]],
                      {"w": f"{size['w']:.3f}", "l": f"{size['l']:.3f}"})
               for name, size in table.get("devices", {}).items()}
    if "resistors" in table:
        array = table["resistors"]
        model = "sky130_fd_pr__res_xhigh_po_" + f"{array['width']:.2f}".replace(".", "p")
        for name, count in array.items():
            if name not in RESISTOR_KEYS:
                devices[name] = (count, model, {"l": f"{array['length']:.3f}"})
    if "pnp" in table:
        devices["Q1"] = (1, PNP_MODEL, {})
        devices["Q2"] = (table["pnp"]["n"], PNP_MODEL, {})
    if "mim" in table:
        mim = table["mim"]
        devices[mim["name"]] = (mim["columns"] * mim["rows"], MIM_MODEL,
                                {"w": f"{mim['width']:.3f}", "l": f"{mim['length']:.3f}"})
    return devices


def device_of(table, instance, nodes, model):
    if model == PNP_MODEL:
        # the kit orders its pins C B E
        return PNP_PORTS.get(nodes[2])
    if model == MIM_MODEL:
        return table.get("mim", {}).get("name")
    match = re.fullmatch(r"X([A-Za-z0-9]+?)_\d+(?:_\d+)?", instance)
    return match and match[1]


def check_netlists(netlists, sizing):
    """Every sizing device once, in its own cell, with its count, model and size."""
    assert sorted(netlists) == sorted(CELLS)
    for cell, text in netlists.items():
        subckts = parse(text)
        holders = CELLS if cell == TOP else [cell]
        expected = {(holder, name): size for holder in holders
                    for name, size in wanted(sizing.get(holder, {})).items()}
        found = defaultdict(list)
        for owner, subckt, instance, nodes, model, parameters in flatten(subckts, cell):
            if instance.startswith("XD_"):
                continue
            device = device_of(sizing.get(owner, {}), instance, nodes, model)
            assert (owner, device) in expected, f"{cell}: {subckt} {instance} is no sizing device"
            found[owner, device].append((subckt, model, parameters))
        for (owner, device), (count, model, parameters) in expected.items():
            units = found[owner, device]
            where = f"{cell}: {owner}.{device}"
            assert len(units) == count, f"{where} has {len(units)} instances, not {count}"
            assert len({subckt for subckt, _, _ in units}) == 1, f"{where} is split"
            assert {model} == {unit[1] for unit in units}, f"{where} model"
            assert all(unit[2] == parameters for unit in units), f"{where} size"


def read_sizing(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def listing(folder):
    return {path.name: path.read_bytes() for path in folder.iterdir()}


# ============================================================================
# The design's own sizing
# ============================================================================


def test_every_device_once():
    netlists, _ = render_all(SIZING, TEMPLATES)
    check_netlists(netlists, read_sizing(SIZING))


def test_no_multiplier_on_own_subcircuits():
    netlists, _ = render_all(SIZING, TEMPLATES)
    for cell, text in netlists.items():
        for line in text.splitlines():
            words = line.split()
            if words and words[0].startswith("X") and words[-1].startswith("yucca_"):
                assert not any(word.lower().startswith("m=") for word in words), f"{cell}: {line}"


def test_two_renders_alike(tmp_path):
    # separate interpreters with other hash seeds, so set order cannot leak in
    outputs = []
    for seed in ("1", "2"):
        out = tmp_path / seed
        environment = dict(os.environ, PYTHONHASHSEED=seed)
        subprocess.run([sys.executable, "-m", "yucca.render", "--sizing", str(SIZING),
                        "--out", str(out)], cwd=ROOT, env=environment, check=True,
                       capture_output=True)
        outputs.append(listing(out))
    netlists, _ = render_all(cases.write(tmp_path, cases.original()), TEMPLATES)
    assert outputs[0] == outputs[1]
    assert outputs[0] == {f"{cell}.spice": text.encode() for cell, text in netlists.items()}


# ============================================================================
# Sizes just inside the limits
# ============================================================================

@pytest.mark.parametrize("text", [
    lambda: cases.sized("MSD", l="20.0"),
    lambda: cases.sized("MSD", l="0.5"),
    lambda: cases.sized("MSD", w="0.42"),
    lambda: cases.sized("MPDN", w="0.42"),
    lambda: cases.sized("MSD", w="14.0"),
    lambda: cases.sized("MSB", cases.sized("MSA", stack="2"), stack="2"),
], ids=["l 20.0", "l 0.5", "w 0.42", "MPDN w 0.42", "w 14.0", "stacked row"])
def test_limits_render(tmp_path, text):
    path = cases.write(tmp_path, text())
    netlists, _ = render_all(path, TEMPLATES)
    check_netlists(netlists, read_sizing(path))


# ============================================================================
# Resistor counts
# ============================================================================

@pytest.mark.parametrize("text, rows, columns", [
    (lambda: cases.resistors(rows="3", R1="97", R2="97"), 3, 85),
    (lambda: cases.resistors(rows="3", R1="97", R2="97", R3="11"), 3, 85),
    (lambda: cases.resistors(rows="3", R1="97", R2="97", columns="87"), 3, 87),
    (lambda: cases.resistors(rows="1", R1="7", R2="7", R3="1", R4="4"), 1, 19),
], ids=["97 three rows", "97 and 11 three rows", "97 on 87 columns", "odd counts one row"])
def test_resistor_counts_render(tmp_path, text, rows, columns):
    path = cases.write(tmp_path, text())
    netlists, builders = render_all(path, TEMPLATES)
    check_netlists(netlists, read_sizing(path))
    array = builders["yucca_bgr_core"].groups["yucca_bgr_core_res"]
    assert [len(row) for row in array.extra["placement"]] == [columns] * rows


# ============================================================================
# Bad sizing
# ============================================================================


@pytest.mark.parametrize("text, words", [
    (lambda: cases.without("MSU"), ["MSU", "not in the sizing file"]),
    (lambda: cases.sized("M1", nf="2"), ["M1", "unknown key nf"]),
    (lambda: cases.with_cell("yucca_nosuchcell"), ["unknown cell yucca_nosuchcell"]),
    (cases.with_spare, ["MSPARE", "not in the template"]),
    (lambda: cases.sized("MSD", l="20.01"), ["MSD", "l = 20.01"]),
    (lambda: cases.sized("MSD", l="0.49"), ["MSD", "l = 0.49"]),
    (lambda: cases.sized("MSD", w="0.41"), ["MSD", "w = 0.41"]),
    (lambda: cases.sized("MSD", w="14.01"), ["MSD", "w = 14.01"]),
    (lambda: cases.sized("MSD", stack="0"), ["MSD", "stack = 0"]),
    (lambda: cases.sized("MSD", units="0"), ["MSD", "units = 0"]),
    (lambda: cases.sized("MSD", w='"wide"'), ["MSD", "w = 'wide'"]),
    (lambda: cases.sized("M2", w="9.0"), ["M2", "M1", "in w"]),
    (lambda: cases.sized("M1", w="9.0"), ["M2", "M1", "in w"]),
    (cases.garbled_syntax, ["sizing.toml", f"line {cases.table_line('yucca_error_amp')}"]),
    (cases.garbled_bytes, ["sizing.toml"]),
    (lambda: cases.sized("MSD", w="1.0004"), ["MSD", "w = 1.0004", "grid"]),
    (lambda: None, ["sizing.toml", "no such sizing file"]),
    (lambda: cases.resistors(R1="97", R2="97"), ["resistors", "R1 = 97", "R2 = 97", "two rows"]),
    (lambda: cases.resistors(R3="11"), ["resistors", "R3 = 11", "two rows"]),
    (lambda: cases.resistors(rows="3", R1="97", R2="97", columns="84"), ["R1 = 97", "R2 = 97", "84 columns"]),
    (lambda: cases.resistors(rows="3", R1="4", R2="4", R3="2", R4="2", columns="4"),
     ["R1 = 4", "R4 = 2", "chained in series"]),
    (lambda: cases.resistors(rows="3", R1="97", R2="97", columns="83"), ["columns", "249 units"]),
    (lambda: cases.resistors(rows="4"), ["resistors", "rows"]),
    (lambda: cases.resistors(columns="0"), ["resistors", "columns = 0"]),
], ids=["missing device", "unknown key", "unknown cell", "unused device", "l 20.01", "l 0.49",
        "w 0.41", "w 14.01", "stack 0", "units 0", "w text", "group w second", "group w first",
        "garbled syntax", "garbled bytes", "w off grid", "missing file", "two odd on two rows",
        "one odd on two rows", "odd on even columns", "no series chain", "too few columns",
        "four rows", "no columns"])
def test_bad_sizing(tmp_path, text, words):
    path = cases.write(tmp_path, text())
    with pytest.raises(SizingError) as error:
        render_all(path, TEMPLATES)
    for word in words:
        assert word in str(error.value)


# ============================================================================
# Output folder
# ============================================================================

def test_folder_as_sizing_file(tmp_path):
    with pytest.raises(SizingError):
        render_all(tmp_path, TEMPLATES)


def test_failed_render_keeps_older_netlists(tmp_path, capsys):
    out = tmp_path / "netlist"
    out.mkdir()
    older = {f"{cell}.spice": f"* older {cell}\n".encode() for cell in CELLS}
    for name, content in older.items():
        (out / name).write_bytes(content)
    (tmp_path / "bad").mkdir()
    bad = cases.write(tmp_path / "bad", cases.sized("M1", l="25"))

    assert main(["--sizing", str(bad), "--out", str(out)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.count("\n") == 1
    assert captured.err.startswith("render: yucca_bgr_core.M1: l = 25 ")
    assert listing(out) == older

    assert main(["--sizing", str(SIZING), "--out", str(out)]) == 0
    netlists, _ = render_all(SIZING, TEMPLATES)
    assert listing(out) == {f"{cell}.spice": text.encode() for cell, text in netlists.items()}


def test_unplaceable_counts_write_nothing(tmp_path, capsys):
    bad = cases.write(tmp_path, cases.resistors(R1="97", R2="97"))
    out = tmp_path / "netlist"
    assert main(["--sizing", str(bad), "--out", str(out)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("render: yucca_bgr_core: resistors: ")
    assert "R1 = 97 and R2 = 97" in captured.err
    assert not out.exists()
