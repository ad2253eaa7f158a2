# ----------------------------------------------------------------------------
# test_matching.py  Common centroid, dummy and PNP centre checks
# ----------------------------------------------------------------------------

import pytest

from tests.cases import device_cases as cases
from yucca.checks import CheckError
from yucca.checks.connect import Netlist
from yucca.checks.gds import Drawing
from yucca.checks.matching import check_centre, check_centroid, check_dummies


def traced(tmp_path, case, name="case.gds"):
    return Netlist(Drawing(case.write(tmp_path / name), "device_case"))


def pair(case, name, first, second):
    """Two resistor units of one name in series, 1000 nm wide."""
    case.resistor(first, 0, bottom=f"{name}A", top=f"_{name}")
    case.resistor(second, 0, bottom=f"{name}B", top=f"_{name}")


# ============================================================================
# Common centroid
# ============================================================================

def shifted(tmp_path, offsets):
    """Group A at x 0 and 20000; every other group about the same centre, moved by its offset in nm."""
    case = cases.Case()
    pair(case, "A", 0, 20000)
    for index, (name, offset) in enumerate(offsets.items()):
        spread = 2500 * (index + 1)
        # moving one unit by 2 * offset moves the pair's centroid by offset
        pair(case, name, 10000 - spread + 2 * offset, 10000 + spread)
    return traced(tmp_path, case)


def test_two_unit_centroid_matches_hand_figure(tmp_path):
    # units at x 0 and 20000, 1000 wide, bodies from y 1000 to 5000:
    # centroid x = (500 + 20500) / 2 = 10500, y = (1000 + 5000) / 2 = 3000
    result = check_centroid(shifted(tmp_path, {"B": 0}), ["AA", "BA"])
    assert result.centroids["AA"] == (10500, 3000)
    assert result.centroids["BA"] == (10500, 3000)
    assert result.passed, result.faults


def test_one_grid_step_apart_passes(tmp_path):
    result = check_centroid(shifted(tmp_path, {"B": 5}), ["AA", "BA"])
    assert result.distance_nm == pytest.approx(5.0)
    assert result.passed, result.faults


def test_two_grid_steps_apart_fails(tmp_path):
    result = check_centroid(shifted(tmp_path, {"B": 10}), ["AA", "BA"])
    assert result.distance_nm == pytest.approx(10.0)
    assert not result.passed


@pytest.mark.parametrize("offsets, worst", [({"B": 10, "C": 5}, ("AA", "BA")),
                                            ({"B": 5, "C": 10}, ("AA", "CA"))])
def test_worst_pair_is_found_in_either_order(tmp_path, offsets, worst):
    netlist = shifted(tmp_path, offsets)
    for labels in (["AA", "BA", "CA"], ["CA", "BA", "AA"]):
        result = check_centroid(netlist, labels)
        assert set(result.worst) == set(worst)
        assert result.distance_nm == pytest.approx(10.0)
        assert not result.passed


def test_device_in_two_groups_fails(tmp_path):
    # both units lie between AA and BA, so each group walks into the other's
    case = cases.Case()
    case.resistor(0, 0, bottom="AA", top="_x")
    case.resistor(2000, 0, bottom="BA", top="_x")
    result = check_centroid(traced(tmp_path, case), ["AA", "BA"])
    assert any("lies in groups" in fault for fault in result.faults)


def test_missing_label_fails(tmp_path):
    result = check_centroid(shifted(tmp_path, {"B": 0}), ["AA", "ZA"])
    assert any("no label ZA" in fault for fault in result.faults)


def test_empty_group_fails(tmp_path):
    case = cases.Case()
    pair(case, "A", 0, 20000)
    case.box(cases.METAL3, 0, 10000, 1000, 11000)
    case.label("E", (500, 10500))
    result = check_centroid(traced(tmp_path, case), ["AA", "E"])
    assert any("holds no device" in fault for fault in result.faults)


def test_one_label_cannot_be_compared(tmp_path):
    with pytest.raises(CheckError):
        check_centroid(shifted(tmp_path, {"B": 0}), ["AA"])


# ============================================================================
# Dummies
# ============================================================================

def mos_row(case, y, left_dummy=True, right_dummy=True):
    """Four transistors at x 0, 3000, 6000 and 9000; the ends tied to VSS when dummies."""
    for index, x in enumerate((0, 3000, 6000, 9000)):
        end = (index == 0 and left_dummy) or (index == 3 and right_dummy)
        if end:
            case.mos(x, y, source="VSS", drain="VSS", gate="VSS")
        else:
            case.mos(x, y, source=f"S{y}_{index}", drain=f"D{y}_{index}", gate="G")


def test_mos_row_with_dummies_passes(tmp_path):
    case = cases.Case()
    mos_row(case, 0)
    case.side = "above"
    mos_row(case, 10000)
    result = check_dummies(traced(tmp_path, case))
    # two rows of four, dummies at both ends of each: 2 rows, 4 dummies
    assert [len(row) for row in result.rows] == [4, 4]
    assert result.summary == "2 rows, 4 dummies"
    assert result.passed, result.faults


@pytest.mark.parametrize("end", ["left", "right"])
def test_missing_dummy_at_either_end_fails(tmp_path, end):
    case = cases.Case()
    mos_row(case, 0)
    case.side = "above"
    mos_row(case, 10000, left_dummy=end != "left", right_dummy=end != "right")
    result = check_dummies(traced(tmp_path, case))
    assert len(result.faults) == 1
    assert f"y 10.000 um has no dummy at its {end} end" in result.faults[0]


def test_mos_with_drain_apart_is_no_dummy(tmp_path):
    case = cases.Case()
    case.mos(0, 0, source="VSS", drain="X", gate="VSS")
    case.mos(3000, 0, source="VSS", drain="VSS", gate="VSS")
    result = check_dummies(traced(tmp_path, case))
    assert any("left end" in fault for fault in result.faults)


def test_resistor_with_a_floating_head_is_no_dummy(tmp_path):
    case = cases.Case()
    case.resistor(0, 0, bottom="VSS", top="VSS")
    case.resistor(2000, 0, bottom="A", top="B")
    case.resistor(4000, 0, bottom="VSS")
    result = check_dummies(traced(tmp_path, case))
    assert len(result.faults) == 1 and "right end" in result.faults[0]


def test_pnp_row_tied_to_base_passes(tmp_path):
    case = cases.Case()
    case.pnp(0, 0, emitter="B", base="B")
    case.pnp(6000, 0, emitter="E", base="B")
    case.pnp(12000, 0, emitter="B", base="B")
    result = check_dummies(traced(tmp_path, case))
    assert result.passed, result.faults


def test_pnp_with_emitter_apart_is_no_dummy(tmp_path):
    case = cases.Case()
    case.pnp(0, 0, emitter="E", base="B")
    case.pnp(6000, 0, emitter="B", base="B")
    result = check_dummies(traced(tmp_path, case))
    assert len(result.faults) == 1 and "left end" in result.faults[0]


def test_rows_that_only_touch_are_apart(tmp_path):
    # the upper resistor's extent starts where the lower one's ends
    case = cases.Case()
    case.resistor(0, 0, bottom="VSS", top="VSS")
    case.resistor(3000, 4000, bottom="VSS", top="VSS", length=2000)
    result = check_dummies(traced(tmp_path, case))
    assert len(result.rows) == 2


def test_cell_without_devices_fails(tmp_path):
    case = cases.Case()
    case.box(cases.METAL3, 0, 0, 1000, 1000)
    result = check_dummies(traced(tmp_path, case))
    assert not result.passed


# ============================================================================
# PNP centre
# ============================================================================

def pnp_array(case, single_shift=0, singles=((1, 1),)):
    """3 x 3 units at a 6000 nm pitch; the single units named E1, the others EN."""
    for row in range(3):
        for column in range(3):
            single = (column, row) in singles
            x = column * 6000 + (single_shift if single else 0)
            case.pnp(x, row * 6000, emitter="E1" if single else "EN", base="B")


def test_single_at_the_centre_matches_hand_figure(tmp_path):
    # emitters span x 1500 to 12000 + 3500 = 15500, so the centre is 8500,
    # and the single emitter's centre is 6000 + 2500 = 8500
    case = cases.Case()
    pnp_array(case)
    result = check_centre(traced(tmp_path, case), "E1")
    assert result.centre == (8500, 8500)
    assert result.distance_nm == 0
    assert result.passed, result.faults


def test_single_one_grid_step_off_passes(tmp_path):
    case = cases.Case()
    pnp_array(case, single_shift=5)
    result = check_centre(traced(tmp_path, case), "E1")
    assert result.distance_nm == pytest.approx(5.0)
    assert result.passed, result.faults


def test_single_two_grid_steps_off_fails(tmp_path):
    case = cases.Case()
    pnp_array(case, single_shift=10)
    result = check_centre(traced(tmp_path, case), "E1")
    assert result.distance_nm == pytest.approx(10.0)
    assert not result.passed


def test_two_singles_fail(tmp_path):
    case = cases.Case()
    pnp_array(case, singles=((1, 1), (0, 1)))
    result = check_centre(traced(tmp_path, case), "E1")
    assert any("holds 2 devices" in fault for fault in result.faults)


def test_missing_single_label_fails(tmp_path):
    case = cases.Case()
    pnp_array(case)
    result = check_centre(traced(tmp_path, case), "E2")
    assert any("no label E2" in fault for fault in result.faults)


def test_cell_without_pnp_fails(tmp_path):
    case = cases.Case()
    case.resistor(0, 0, bottom="E1", top="B")
    result = check_centre(traced(tmp_path, case), "E1")
    assert any("no PNP" in fault for fault in result.faults)
