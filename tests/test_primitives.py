# ----------------------------------------------------------------------------
# test_primitives.py  Sizes, errors and netlists of the primitives
# ----------------------------------------------------------------------------

import re
from fractions import Fraction

import pytest

from tests.cases import render_cases as cases
from yucca.build import main as build_main
from yucca.primitives import PrimitiveError, guard_ring, pnp_array, resistor_array
from yucca.primitives.arrange import arrangement, balanced_arrangement
from yucca.primitives.resistor import chains

CORE = [["R1", 20], ["R2", 20], ["R3", 2], ["R4", 10]]

# yucca_res_core as drawn before odd counts were placed, row 0 first
CORE_96_ROWS = ["214212142132142121421214212142121421321421214212142121421321421214212142121421214213214212"
                "14212142121421214213214212142121421",
                "124121241212412312412124121241212412124123124121241212412124121241231241212412124121241231"
                "24121241212412124121241231241212412"]


def instances(cell):
    return [line.split() for line in cell.spice.splitlines() if line.startswith("X")]


def assert_names(error, parameter):
    assert error.value.parameter == parameter
    assert str(error.value).startswith(f"{parameter}:")


# guard ring

@pytest.mark.parametrize("parameter, value", [("width", 990), ("height", 990), ("width", 10005)])
def test_ring_size_errors(parameter, value):
    sizes = {"width": 10000, "height": 10000, parameter: value}
    with pytest.raises(PrimitiveError) as error:
        guard_ring("ring", **sizes)
    assert_names(error, parameter)


def test_ring_smallest_interior_is_drawn():
    cell = guard_ring("ring", width=1000, height=1000)
    assert cell.ports == ["VSS"]


def test_ring_unknown_kind():
    with pytest.raises(PrimitiveError) as error:
        guard_ring("ring", kind="nokit")
    assert_names(error, "kind")


def test_ring_ports_and_netlist():
    ptap = guard_ring("ring_p", kind="ptap")
    ntap = guard_ring("ring_n", kind="ntap", hv=True)
    assert ptap.ports == ["VSS"] and ntap.ports == ["VDD"]
    assert ".subckt ring_n VDD" in ntap.spice
    assert "paint mvnsd" in ntap.tcl and "paint nwell" in ntap.tcl
    assert "port make 1" in ptap.tcl


# PNP array

@pytest.mark.parametrize("n", [0, 1, 7, 9, 23, 25, 49, "8"])
def test_pnp_ratio_errors(n):
    with pytest.raises(PrimitiveError) as error:
        pnp_array("pnp", n=n)
    assert_names(error, "n")


@pytest.mark.parametrize("n, side", [(8, 5), (24, 7), (48, 9)])
def test_pnp_units_and_dummies(n, side):
    cell = pnp_array("pnp", n=n)
    devices = instances(cell)
    assert len(devices) == side * side
    assert all(device[-1] == "sky130_fd_pr__pnp_05v5_W3p40L3p40" for device in devices)
    assert not any("m=" in " ".join(device) for device in devices)

    # collector, base, emitter
    emitters = [device[3] for device in devices]
    assert emitters.count("E1") == 1
    assert emitters.count("EN") == n
    assert emitters.count("B") == side * side - n - 1
    assert {device[1] for device in devices} == {"VSS"}
    assert {device[2] for device in devices} == {"B"}
    assert cell.ports == ["E1", "EN", "B", "VSS"]


@pytest.mark.parametrize("n", [8, 24, 48])
def test_pnp_single_unit_at_centre(n):
    cell = pnp_array("pnp", n=n)
    units = cell.extra["units"]
    side = max(column for column, _ in units) + 1
    assert [place for place, role in units.items() if role == "single"] == [(side // 2, side // 2)]


def test_pnp_array_units_in_common_centroid():
    units = pnp_array("pnp", n=8).extra["units"]
    array = [place for place, role in units.items() if role == "array"]
    assert sum(column for column, _ in array) / len(array) == 2
    assert sum(row for _, row in array) / len(array) == 2


def test_pnp_kit_layout_from_generator():
    cell = pnp_array("pnp", n=8)
    assert cell.tcl.count("magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40") == 25


# resistor array

@pytest.mark.parametrize("resistors", [[], None, [["R1", 0]], [["R1", -2]], [["R1", 2.5]],
                                       [["R1", True]], [["R1", 2], ["R1", 2]], [["R1"]],
                                       [["VSS", 2]], [["1R", 2]]])
def test_resistor_list_errors(resistors):
    with pytest.raises(PrimitiveError) as error:
        resistor_array("res", resistors)
    assert_names(error, "resistors")


@pytest.mark.parametrize("parameter, value", [
    ("width", 2.0), ("width", 0.35), ("length", 1.99), ("length", 200.01),
    ("length", 10.005), ("length", "10"), ("rows", 4), ("rows", 0), ("rows", True), ("rows", 3.0),
    ("columns", 0), ("columns", True), ("columns", 7.0), ("columns", 5)])
def test_resistor_size_errors(parameter, value):
    sizes = {"width": 2.85, "length": 10.0, "rows": 2, parameter: value}
    with pytest.raises(PrimitiveError) as error:
        resistor_array("res", [["RA", 2], ["RB", 4]], **sizes)
    assert_names(error, parameter)


@pytest.mark.parametrize("length", [2.0, 200.0])
def test_resistor_length_limits_are_drawn(length):
    cell = resistor_array("res", [["RA", 2]], width=1.41, length=length, rows=1)
    assert f"l={length:.3f}" in cell.spice


def test_core_array_netlist():
    cell = resistor_array("core", CORE, width=2.85, length=18.94, rows=2)
    devices = instances(cell)
    assert cell.ports == ["R1A", "R1B", "R2A", "R2B", "R3A", "R3B", "R4A", "R4B", "VSS"]
    units = [device for device in devices if not device[0].startswith("XD_")]
    dummies = [device for device in devices if device[0].startswith("XD_")]
    assert len(units) == 52
    assert len(dummies) == 4
    assert all(device[1:4] == ["VSS", "VSS", "VSS"] for device in dummies)
    assert {device[4] for device in devices} == {"sky130_fd_pr__res_xhigh_po_2p85"}
    assert all(device[5] == "l=18.940" for device in devices)


@pytest.mark.parametrize("name, count", [("R1", 20), ("R2", 20), ("R3", 2), ("R4", 10)])
def test_core_array_chains_are_series(name, count):
    cell = resistor_array("core", CORE, width=2.85, length=18.94, rows=2)
    chain = [device for device in instances(cell) if re.fullmatch(f"X{name}_\\d+", device[0])]
    assert len(chain) == count
    assert chain[0][1] == f"{name}A" and chain[-1][2] == f"{name}B"
    for before, after in zip(chain, chain[1:]):
        assert before[2] == after[1]


def test_two_row_core_is_unchanged():
    cell = resistor_array("core", [["R1", 96], ["R2", 96], ["R3", 10], ["R4", 48]], width=2.85, length=3.8, rows=2)
    assert ["".join(unit[1] for unit in row) for row in cell.extra["placement"]] == CORE_96_ROWS


@pytest.mark.parametrize("counts, rows", [({"R1": 20, "R2": 20, "R3": 2, "R4": 10}, 2),
                                          ({"RX": 3, "RY": 4}, 1),
                                          ({"RA": 1, "RB": 6}, 1),
                                          ({"RA": 4, "RB": 8}, 2)])
def test_interleave_is_point_symmetric(counts, rows):
    placement = arrangement(counts, rows)
    columns = len(placement[0])
    for name, count in counts.items():
        places = [(row, column) for row, units in enumerate(placement)
                  for column, unit in enumerate(units) if unit == name]
        assert len(places) == count
        # centroid at the array centre, in unit pitches
        assert sum(column for _, column in places) * 2 == count * (columns - 1)
        assert sum(row for row, _ in places) * 2 == count * (rows - 1)


@pytest.mark.parametrize("counts, rows", [({"R1": 20, "R2": 20, "R3": 2, "R4": 10}, 2),
                                          ({"RX": 3, "RY": 4}, 1),
                                          ({"RA": 1, "RB": 6}, 1),
                                          ({"RA": 4, "RB": 8}, 2),
                                          ({"RA": 5, "RB": 2, "RC": 4}, 1)])
def test_earlier_arrangements_are_kept(counts, rows):
    assert balanced_arrangement(counts, rows) == arrangement(counts, rows)


def test_dummy_at_both_ends_of_every_row():
    cell = resistor_array("pair", [["RX", 3], ["RY", 4]], width=1.41, length=7.3, rows=1)
    dummies = sorted(device[0] for device in instances(cell) if device[0].startswith("XD_"))
    assert dummies == ["XD_0_0", "XD_8_0"]


# ============================================================================
# Odd counts, fillers and three rows
# ============================================================================

UNIT = re.compile(r"box (-?[\d.]+)um (-?[\d.]+)um \S+ \S+\nmagic::gencell \S+ r_(\d+)_(\d+) ")

COUNT_SETS = [
    ({"R1": 97, "R2": 97, "R3": 10, "R4": 48}, 3),
    ({"R1": 97, "R2": 97, "R3": 11, "R4": 48}, 3),
    ({"R1": 96, "R2": 96, "R3": 10, "R4": 48}, 3),
    ({"R1": 20, "R2": 20, "R3": 2, "R4": 10}, 2),
    ({"RA": 5, "RB": 5, "RC": 5}, 3),
    ({"RA": 3, "RB": 3, "RC": 3}, 3),
    ({"RA": 9, "RB": 7, "RC": 5, "RD": 3, "RE": 1}, 3),
    ({"RA": 7, "RB": 1, "RC": 6}, 3),
    ({"RA": 4, "RB": 2}, 3),
    ({"RA": 13, "RB": 12, "RC": 11}, 3),
    ({"RA": 2}, 3),
    ({"RA": 3, "RB": 3}, 1),
    ({"RA": 3, "RB": 5, "RC": 7, "RD": 9}, 1),
    ({"RA": 1, "RB": 3}, 1),
    ({"RA": 2}, 1),
    ({"RX": 3, "RY": 4}, 1),
    ({"RA": 2, "RB": 6, "RC": 10}, 1),
    ({"RD": 9, "RC": 7, "RB": 5, "RA": 3}, 1),
    ({"RE": 1, "RD": 3, "RC": 5, "RB": 7, "RA": 9}, 3),
]


def placed_units(cell):
    """(x, y) in nm of every drawn unit, by (row, column) of the grid with its dummy columns."""
    return {(int(row), int(column)): (round(float(x) * 1000), round(float(y) * 1000))
            for x, y, column, row in UNIT.findall(cell.tcl)}


def build(counts, rows, columns=None):
    return resistor_array("res", [[name, count] for name, count in counts.items()],
                          width=2.85, length=3.8, rows=rows, columns=columns)


@pytest.mark.parametrize("counts, rows", COUNT_SETS)
def test_every_centroid_on_the_centre(counts, rows):
    cell = build(counts, rows)
    drawn = placed_units(cell)
    placement = cell.extra["placement"]
    assert len(drawn) == rows * (len(placement[0]) + 2)
    centre = [Fraction(sum(point[axis] for point in drawn.values()), len(drawn)) for axis in (0, 1)]
    for name, count in counts.items():
        points = [drawn[row, column + 1] for row, units in enumerate(placement)
                  for column, unit in enumerate(units) if unit == name]
        assert len(points) == count
        centroid = [Fraction(sum(point[axis] for point in points), count) for axis in (0, 1)]
        assert (centroid[0] - centre[0]) ** 2 + (centroid[1] - centre[1]) ** 2 <= 25, name


@pytest.mark.parametrize("counts, rows", COUNT_SETS)
def test_chains_run_through_every_unit_once(counts, rows):
    cell = build(counts, rows)
    placement = cell.extra["placement"]
    series = chains(placement, counts)
    devices = instances(cell)
    for name, count in counts.items():
        places = {(row, column) for row, units in enumerate(placement)
                  for column, unit in enumerate(units) if unit == name}
        chain = series[name]
        assert len(chain) == count and {(row, column) for row, column, _ in chain} == places
        for (row, _, entry), (next_row, _, next_entry) in zip(chain, chain[1:]):
            leaves = row if entry == "top" else row + 1
            assert leaves == (next_row if next_entry == "bottom" else next_row + 1)

        netlist = [device for device in devices if re.fullmatch(f"X{name}_\\d+", device[0])]
        nodes = [netlist[0][1]] + [device[2] for device in netlist]
        assert nodes == [f"{name}A"] + [f"{name}_{index}" for index in range(1, count)] + [f"{name}B"]


@pytest.mark.parametrize("counts, rows", COUNT_SETS)
def test_dummies_and_fillers_on_vss(counts, rows):
    cell = build(counts, rows)
    placement = cell.extra["placement"]
    columns = len(placement[0])
    fillers = {f"XD_{column + 1}_{row}" for row, units in enumerate(placement)
               for column, unit in enumerate(units) if unit is None}
    ends = {f"XD_{column}_{row}" for row in range(rows) for column in (0, columns + 1)}
    dummies = [device for device in instances(cell) if device[0].startswith("XD_")]
    assert sorted(device[0] for device in dummies) == sorted(ends | fillers)
    assert all(device[1:4] == ["VSS", "VSS", "VSS"] for device in dummies)
    assert len(fillers) == rows * columns - sum(counts.values())

    # one via at each unit end and filler end, and one on the ring for each VSS track
    boxes = re.findall(r"box (-?[\d.]+)um \S+ (-?[\d.]+)um \S+\npaint via1", cell.tcl)
    vias = [round((float(x0) + float(x1)) * 500) for x0, x1 in boxes]
    span = (columns + 2) * 3330
    on_ring = [x for x in vias if x in (-1800, span - 480 + 1800)]
    assert len(vias) - len(on_ring) == 2 * (sum(counts.values()) + len(fillers))
    assert (len(on_ring) > 0) == (len(fillers) > 0)
    assert len(on_ring) <= 2 * (rows + 1)


def test_core_97_fits_three_rows_of_85():
    placement = build({"R1": 97, "R2": 97, "R3": 10, "R4": 48}, 3).extra["placement"]
    assert [len(row) for row in placement] == [85] * 3
    assert sum(unit is None for row in placement for unit in row) == 3


def test_forced_columns_are_kept():
    assert len(build({"RA": 3, "RB": 3}, 1, columns=9).extra["placement"][0]) == 9
    assert len(build({"RA": 4, "RB": 8}, 1, columns=12).extra["placement"][0]) == 12


def test_three_row_chain_needs_a_path():
    placement = [["RA", "RB", "RA"], ["RB", "RB", "RB"], ["RA", "RB", "RA"]]
    with pytest.raises(PrimitiveError) as error:
        chains(placement, {"RA": 4, "RB": 5})
    assert_names(error, "resistors")
    assert "RA = 4" in str(error.value)


@pytest.mark.parametrize("counts, rows, columns, words", [
    ({"R1": 97, "R2": 97, "R3": 10, "R4": 48}, 2, None, ["R1 = 97", "R2 = 97", "two rows"]),
    ({"RA": 3, "RB": 4}, 2, None, ["RA = 3", "two rows"]),
    ({"RA": 1, "RB": 1, "RC": 4}, 1, None, ["RA = 1", "RB = 1", "single"]),
    ({"RA": 1, "RB": 1, "RC": 4}, 3, None, ["RA = 1", "RB = 1", "single"]),
    ({"R1": 97, "R2": 96}, 3, 66, ["R1 = 97", "66 columns"]),
    ({"R1": 97, "R2": 96}, 1, 194, ["R1 = 97", "194 columns"]),
    ({"RA": 4, "RB": 4, "RC": 2, "RD": 2}, 3, 4, ["RA = 4", "RD = 2", "chained in series"]),
    ({"RA": 2, "RB": 2, "RC": 2}, 3, 3, ["RA = 2", "RC = 2", "chained in series"]),
    ({"RA": 3, "RB": 3, "RC": 3}, 3, 3, ["RB = 3", "RC = 3", "triple"]),
])
def test_counts_that_cannot_be_arranged(counts, rows, columns, words):
    with pytest.raises(PrimitiveError) as error:
        build(counts, rows, columns)
    assert_names(error, "resistors")
    for word in words:
        assert word in str(error.value)


def test_too_few_columns():
    with pytest.raises(PrimitiveError) as error:
        build({"RA": 3, "RB": 4}, 1, columns=5)
    assert_names(error, "columns")
    with pytest.raises(PrimitiveError) as error:
        build({"RA": 4, "RB": 4}, 2, columns=5)
    assert_names(error, "columns")


@pytest.mark.parametrize("resistors, words", [
    ('[["R1", 97], ["R2", 97], ["R3", 10], ["R4", 48]]', ["R1 = 97", "R2 = 97"]),
    ('[["R1", 1], ["R2", 1], ["R3", 10], ["R4", 48]]', ["R1 = 1", "R2 = 1"]),
])
def test_build_writes_nothing_for_bad_counts(tmp_path, resistors, words):
    catalogue = tmp_path / "primitives.toml"
    catalogue.write_text(cases.catalogue_cell("yucca_res_core", resistors=resistors))
    out = tmp_path / "build"
    with pytest.raises(SystemExit) as stop:
        build_main(["all", "--catalog", str(catalogue), "--build", str(out)])
    assert str(stop.value.code).startswith("build: yucca_res_core: resistors: ")
    for word in words:
        assert word in str(stop.value.code)
    assert not out.exists()
