# ----------------------------------------------------------------------------
# test_mos.py  Sizes, errors and netlists of the MOS primitives
# ----------------------------------------------------------------------------

import pytest

from yucca.primitives import PrimitiveError, current_mirror, matched_pair, mos_row

CORE = [["D1", 4], ["D2", 4], ["D4", 4], ["DB", 2], ["DT", 1]]
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def devices(*specs):
    return [{"name": name, "units": units, "d": f"D{name}", "g": "G", "s": "S"} for name, units in specs]


def instances(cell):
    return [line.split() for line in cell.spice.splitlines() if line.startswith("X")]


def sizes(line):
    return dict(field.split("=") for field in line if "=" in field)


def assert_names(error, parameter):
    assert error.value.parameter == parameter
    assert str(error.value).startswith(f"{parameter}:")


# limits of one segment

@pytest.mark.parametrize("parameter, value", [
    ("l", 0.49), ("l", 20.01), ("l", 24.0), ("w", 0.41), ("w", 14.01),
    ("l", 4.005), ("w", "10"), ("stack", 0), ("stack", 1.5), ("kind", "nokit")])
def test_size_errors_name_the_parameter(parameter, value):
    sizes_ = {"kind": "pfet", "w": 10.0, "l": 4.0, "stack": 1, parameter: value}
    with pytest.raises(PrimitiveError) as error:
        mos_row("row", devices=devices(("A", 2)), **sizes_)
    assert_names(error, parameter)


@pytest.mark.parametrize("w, l", [(0.42, 0.5), (14.0, 20.0)])
def test_size_limits_are_drawn(w, l):
    cell = mos_row("row", "nfet", devices(("A", 2)), w=w, l=l)
    assert all(sizes(line) == {"w": f"{w:.3f}", "l": f"{l:.3f}"} for line in instances(cell))


def test_mirror_length_error_names_l():
    with pytest.raises(PrimitiveError) as error:
        current_mirror("mirror", CORE, w=10.0, l=40.0, rows=3)
    assert_names(error, "l")


@pytest.mark.parametrize("pattern, rows, parameter", [
    ("diagonal", 1, "pattern"), ("interdigitated", 2, "rows"), ("centroid", 0, "rows")])
def test_arrangement_errors(pattern, rows, parameter):
    with pytest.raises(PrimitiveError) as error:
        mos_row("row", "pfet", devices(("A", 2), ("B", 2)), w=5.0, l=2.0, pattern=pattern, rows=rows)
    assert_names(error, parameter)


@pytest.mark.parametrize("entries", [
    [], [{"name": "A", "units": 2, "d": "D", "g": "G"}],
    [{"name": "A", "units": 0, "d": "D", "g": "G", "s": "S"}],
    [{"name": "A", "units": 2, "d": "S", "g": "G", "s": "S"}],
    [{"name": "A", "units": 2, "d": "VDD", "g": "G", "s": "S"}],
    devices(("A", 2)) * 2, devices(("A", 3), ("B", 3))])
def test_device_list_errors(entries):
    with pytest.raises(PrimitiveError) as error:
        mos_row("row", "pfet", entries, w=5.0, l=2.0)
    assert_names(error, "devices")


@pytest.mark.parametrize("outputs", [[], [["D1", 3], ["D2", 3]], [["G", 2]], [["D1"]]])
def test_mirror_output_errors(outputs):
    with pytest.raises(PrimitiveError) as error:
        current_mirror("mirror", outputs, w=5.0, l=2.0)
    assert_names(error, "outputs")


@pytest.mark.parametrize("units, pattern, parameter", [
    (1, "abba", "units"), (3, "abba", "units"), (2, "chevron", "pattern")])
def test_pair_errors(units, pattern, parameter):
    with pytest.raises(PrimitiveError) as error:
        matched_pair("pair", units=units, pattern=pattern)
    assert_names(error, parameter)


# stacks

def test_stack_is_a_series_chain_with_one_gate():
    cell = current_mirror("mirror", [["D1", 2], ["D2", 2]], w=5.0, l=20.0, stack=3)
    lines = [line for line in instances(cell) if line[0].startswith("XMD1_1_")]
    assert [line[0] for line in lines] == ["XMD1_1_1", "XMD1_1_2", "XMD1_1_3"]
    assert lines[0][3] == "S" and lines[-1][1] == "D1"
    for before, after in zip(lines, lines[1:]):
        assert before[1] == after[3]
    assert {line[2] for line in lines} == {"G"}
    assert all(sizes(line)["l"] == "20.000" for line in instances(cell))


def test_every_segment_is_a_generated_device():
    cell = current_mirror("mirror", CORE, w=5.0, l=20.0, stack=2, rows=3)
    segments = (15 + 2 * 3) * 2
    assert cell.tcl.count(f"magic::gencell sky130::{PFET}") == segments
    assert len(instances(cell)) == segments


# netlists

def test_core_mirror_netlist():
    cell = current_mirror("mirror", CORE, w=10.0, l=20.0, rows=3)
    assert cell.ports == ["D1", "D2", "D4", "DB", "DT", "G", "S", "VDD"]
    active = [line for line in instances(cell) if not line[0].startswith("XD_")]
    for drain, units in CORE:
        assert sum(line[1] == drain for line in active) == units
    assert all(line[2:5] == ["G", "S", "VDD"] for line in active)
    assert not any("m=" in " ".join(line) for line in instances(cell))


def test_dummies_at_both_ends_of_every_row():
    cell = current_mirror("mirror", CORE, w=10.0, l=20.0, rows=3)
    dummies = sorted(line[0] for line in instances(cell) if line[0].startswith("XD_"))
    assert dummies == [f"XD_{column}_{row}_0" for column in (0, 6) for row in range(3)]
    assert all(line[1:5] == ["VDD"] * 4 for line in instances(cell) if line[0].startswith("XD_"))


def test_placement_is_point_symmetric():
    for pattern, rows in (("abba", 1), ("crossquad", 2)):
        grid = matched_pair("pair", units=4, pattern=pattern).extra["placement"]
        flat = [unit for row in grid for unit in row]
        assert flat == list(reversed(flat)) and len(grid) == rows
        for name in ("MA", "MB"):
            places = [(row, column) for row, units in enumerate(grid)
                      for column, unit in enumerate(units) if unit == name]
            assert sum(column for _, column in places) * 2 == len(places) * (len(grid[0]) - 1)
            assert sum(row for row, _ in places) * 2 == len(places) * (rows - 1)


def test_interdigitated_row_alternates():
    cell = mos_row("row", "nfet", devices(("A", 2), ("B", 2)), w=5.0, l=20.0, pattern="interdigitated")
    assert cell.extra["placement"] == [["B", "A", "B", "A"]]


def test_source_on_the_body_joins_the_ring():
    entries = [{"name": "A", "units": 2, "d": "DA", "g": "G", "s": "VSS"}]
    cell = mos_row("row", "nfet", entries, w=5.0, l=2.0)
    assert cell.ports == ["DA", "G", "VSS"]
    assert "label VSS c metal1" in cell.tcl
    assert "label VSS c metal3" not in cell.tcl
