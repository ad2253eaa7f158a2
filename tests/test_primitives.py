# ----------------------------------------------------------------------------
# test_primitives.py  Sizes, errors and netlists of the primitives
# ----------------------------------------------------------------------------

import re

import pytest

from yucca.primitives import PrimitiveError, guard_ring, pnp_array, resistor_array
from yucca.primitives.resistor import arrangement

CORE = [["R1", 20], ["R2", 20], ["R3", 2], ["R4", 10]]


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
    ("length", 10.005), ("length", "10"), ("rows", 3), ("rows", 0)])
def test_resistor_size_errors(parameter, value):
    sizes = {"width": 2.85, "length": 10.0, "rows": 2, parameter: value}
    with pytest.raises(PrimitiveError) as error:
        resistor_array("res", [["RA", 2], ["RB", 4]], **sizes)
    assert_names(error, parameter)


@pytest.mark.parametrize("length", [2.0, 200.0])
def test_resistor_length_limits_are_drawn(length):
    cell = resistor_array("res", [["RA", 2]], width=1.41, length=length, rows=1)
    assert f"l={length:.3f}" in cell.spice


def test_resistor_odd_counts_need_one_row():
    with pytest.raises(PrimitiveError) as error:
        resistor_array("res", [["RA", 3], ["RB", 4]], rows=2)
    assert_names(error, "resistors")
    with pytest.raises(PrimitiveError) as error:
        resistor_array("res", [["RA", 3], ["RB", 5]], rows=1)
    assert_names(error, "resistors")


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


def test_dummy_at_both_ends_of_every_row():
    cell = resistor_array("pair", [["RX", 3], ["RY", 4]], width=1.41, length=7.3, rows=1)
    dummies = sorted(device[0] for device in instances(cell) if device[0].startswith("XD_"))
    assert dummies == ["XD_0_0", "XD_8_0"]
