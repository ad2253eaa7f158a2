# ----------------------------------------------------------------------------
# test_mim.py  Sizes, netlist and capacitance of the MIM array
# ----------------------------------------------------------------------------

import re
import subprocess

import pytest

from yucca.build import ROOT, main as build
from yucca.primitives import PrimitiveError, Rect, mim_array

DEVICE = "sky130_fd_pr__cap_mim_m3_1"
CELLS = ["yucca_mim_vref", "yucca_mim_comp"]


def instances(cell):
    return [line.split() for line in cell.spice.splitlines() if line.startswith("X")]


def label_box(cell, port):
    lines = cell.tcl.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(f"label {port} "))
    return Rect(*(round(float(value[:-2]) * 1000) for value in lines[index - 1].split()[1:]))


def assert_names(error, parameter):
    assert error.value.parameter == parameter
    assert str(error.value).startswith(f"{parameter}:")


# sizes

@pytest.mark.parametrize("parameter, value", [
    ("width", 1.99), ("width", 30.01), ("length", 1.99), ("length", 30.01),
    ("width", 23.505), ("length", "23.5"), ("width", True), ("length", None),
    ("columns", 0), ("rows", 0), ("columns", -1), ("rows", 2.0), ("columns", True)])
def test_size_errors(parameter, value):
    sizes = {"columns": 2, "rows": 2, "width": 10.0, "length": 10.0, parameter: value}
    with pytest.raises(PrimitiveError) as error:
        mim_array("mim", **sizes)
    assert_names(error, parameter)


@pytest.mark.parametrize("width, length", [(2.0, 2.0), (30.0, 30.0), (2, 30)])
def test_size_limits_are_drawn(width, length):
    cell = mim_array("mim", columns=1, rows=1, width=width, length=length)
    assert instances(cell) == [["XC_0_0", "TOP", "BOT", DEVICE, f"w={width:.3f}", f"l={length:.3f}"]]


# netlist and ports

def test_one_instance_per_unit():
    cell = mim_array("vref", columns=3, rows=3, width=23.5, length=23.5)
    devices = instances(cell)
    assert len(devices) == 9
    assert len({device[0] for device in devices}) == 9
    assert all(device[1:] == ["TOP", "BOT", DEVICE, "w=23.500", "l=23.500"] for device in devices)
    assert not re.search(r"\b(m|mult|mf)=", cell.spice)
    assert cell.tcl.count(f"magic::gencell sky130::{DEVICE} ") == 9


def test_top_plate_comes_first():
    cell = mim_array("comp", columns=2, rows=2, width=15.5, length=15.5)
    assert cell.ports == ["TOP", "BOT"]
    assert cell.spice.startswith(".subckt comp TOP BOT\n")
    assert "label TOP c metal4\nport make 1" in cell.tcl
    assert "label BOT c metal3\nport make 2" in cell.tcl


@pytest.mark.parametrize("columns, rows", [(3, 1), (1, 3)])
def test_ports_lie_on_the_edges(columns, rows):
    cell = mim_array("mim", columns=columns, rows=rows, width=12.0, length=8.0)
    assert label_box(cell, "TOP").y1 == cell.bbox.y1
    assert label_box(cell, "BOT").y0 == cell.bbox.y0


# capacitance from the bench

def hand_pf(units, width, length):
    # 2 fF/um2 over the plate and 0.19 fF/um along its edge
    return units * (width * length * 2.0 + 2 * (width + length) * 0.19) / 1000


HAND = {"vref": hand_pf(9, 23.5, 23.5), "comp": hand_pf(4, 15.5, 15.5)}


def bench_at_tt(out, *options):
    result = subprocess.run(["signoff", "sim", "signoff/primitives.toml", "mim", "--corner", "tt",
                             "-j", "1", "--out", str(out), *options],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith("mim tt:"))
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    build(["netlists", *CELLS])
    return bench_at_tt(tmp_path_factory.mktemp("schematic"), "--schematic")


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    build(["all", *CELLS])
    return bench_at_tt(tmp_path_factory.mktemp("extracted"))


def test_hand_calculation():
    assert HAND["vref"] == pytest.approx(10.101, abs=0.001)
    assert HAND["comp"] == pytest.approx(1.969, abs=0.001)


@pytest.mark.parametrize("array, units", [("vref", 9), ("comp", 4)])
def test_schematic_capacitance(schematic, array, units):
    # the model narrows each plate by 25 nm, about 0.4 % less than the hand figure
    assert schematic[f"{array}_pf"] == pytest.approx(HAND[array], rel=0.01)
    assert schematic[f"{array}_units"] == pytest.approx(units, abs=0.001)


@pytest.mark.parametrize("array", ["vref", "comp"])
def test_extracted_capacitance(extracted, array):
    # Magic counts the met4 plate over the met3 plate again as wiring, about 5 % more
    ratio = extracted[f"{array}_pf"] / HAND[array]
    assert 1.0 < ratio < 1.07
