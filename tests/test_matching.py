# ----------------------------------------------------------------------------
# test_matching.py  Common centroid, dummy and PNP centre checks
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from tests.cases import device_cases as cases
from tests.cases import orientation_cases
from yucca.checks import CheckError
from yucca.checks.connect import X, Y, Netlist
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
    assert result.summary == "2 rows along x, 4 dummies"
    assert result.passed, result.faults


@pytest.mark.parametrize("end", ["left", "right"])
def test_missing_dummy_at_either_end_fails(tmp_path, end):
    case = cases.Case()
    mos_row(case, 0)
    case.side = "above"
    mos_row(case, 10000, left_dummy=end != "left", right_dummy=end != "right")
    result = check_dummies(traced(tmp_path, case))
    assert result.faults == [f"mos row along x at y 10.000 um has no dummy at its {end} end"]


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


def pnp_square(case, emitters):
    """PNPs at a 6000 nm pitch, one row per string, B a dummy and E active."""
    for row, line in enumerate(emitters):
        for column, emitter in enumerate(line):
            case.pnp(column * 6000, row * 6000, emitter=emitter, base="B")


def test_pnp_array_ringed_by_dummies_passes(tmp_path):
    case = cases.Case()
    pnp_square(case, ["BBB", "BEB", "BBB"])
    result = check_dummies(traced(tmp_path, case))
    assert result.summary == "3 rows along x, 3 along y, 8 dummies"
    assert result.passed, result.faults


def test_pnp_row_with_no_dummy_across_fails(tmp_path):
    # the active unit's column along y is that unit alone; its emitter spans x 7.5 to 9.5 um
    case = cases.Case()
    pnp_square(case, ["BEB"])
    result = check_dummies(traced(tmp_path, case))
    assert result.faults == ["pnp row along y at x 7.500 um has no dummy at its bottom and top end"]


@pytest.mark.parametrize("emitters, fault", [
    (["BBB", "EEB", "BBB"], "pnp row along x at y 7.500 um has no dummy at its left end"),
    (["BEB", "BEB", "BBB"], "pnp row along y at x 7.500 um has no dummy at its bottom end"),
])
def test_pnp_with_emitter_apart_is_no_dummy(tmp_path, emitters, fault):
    case = cases.Case()
    pnp_square(case, emitters)
    result = check_dummies(traced(tmp_path, case))
    assert result.faults == [fault]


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


# turned cells

def turned(tmp_path, case, placements):
    """The case written once and placed in a new top cell under each transformation."""
    source = case.write(tmp_path / "case.gds")
    path = orientation_cases.composed(source, "device_case", tmp_path / "composed.gds", placements)
    return Netlist(Drawing(path, "composed"))


@pytest.mark.parametrize("orientation, axis", [("R0", X), ("R90", Y), ("M0", X), ("M45", Y)])
def test_turned_mos_row_passes(tmp_path, orientation, axis):
    case = cases.Case()
    mos_row(case, 0)
    result = check_dummies(turned(tmp_path, case, [orientation_cases.ORIENTATIONS[orientation]]))
    assert result.axes == [axis]
    assert [len(row) for row in result.rows] == [4]
    assert result.passed, result.faults


# R90 takes (x, y) to (-y, x), so gates at y 0 to 2 um come to x -2 to 0 um
@pytest.mark.parametrize("orientation, lost, fault", [
    ("R90",  "left",  "mos row along y at x -2.000 um has no dummy at its bottom end"),
    ("R90",  "right", "mos row along y at x -2.000 um has no dummy at its top end"),
    ("R270", "left",  "mos row along y at x 0.000 um has no dummy at its top end"),
    ("M90",  "left",  "mos row along x at y 0.000 um has no dummy at its right end"),
])
def test_turned_mos_row_names_the_lost_end(tmp_path, orientation, lost, fault):
    case = cases.Case()
    mos_row(case, 0, left_dummy=lost != "left", right_dummy=lost != "right")
    result = check_dummies(turned(tmp_path, case, [orientation_cases.ORIENTATIONS[orientation]]))
    assert result.faults == [fault]


@pytest.mark.parametrize("lost", [False, True])
def test_rows_turned_apart_in_one_cell_are_read_apart(tmp_path, lost):
    # the same row upright and turned by 90 degrees 50 um to its right
    case = cases.Case()
    mos_row(case, 0, left_dummy=not lost)
    placements = [db.Trans.R0, db.Trans(db.Trans.R90, 50000, 0)]
    result = check_dummies(turned(tmp_path, case, placements))
    assert sorted(zip(result.axes, map(len, result.rows))) == [(X, 4), (Y, 4)]
    if lost:
        assert result.faults == ["mos row along x at y 0.000 um has no dummy at its left end",
                                 "mos row along y at x 48.000 um has no dummy at its bottom end"]
    else:
        assert result.passed, result.faults


@pytest.mark.parametrize("orientation, axis", [("R0", X), ("R90", Y)])
@pytest.mark.parametrize("lost", [False, True])
def test_turned_resistor_row(tmp_path, orientation, axis, lost):
    # units side by side across their length, heads along it
    case = cases.Case()
    case.resistor(0, 0, bottom="VSS", top="VSS")
    case.resistor(2000, 0, bottom="A", top="B")
    case.resistor(4000, 0, bottom="VSS", top=None if lost else "VSS")
    result = check_dummies(turned(tmp_path, case, [orientation_cases.ORIENTATIONS[orientation]]))
    assert result.axes == [axis]
    if lost:
        end = "right" if axis == X else "top"
        assert len(result.faults) == 1 and result.faults[0].endswith(f"at its {end} end")
    else:
        assert result.passed, result.faults


def test_pnp_array_is_read_along_both_axes_turned(tmp_path):
    case = cases.Case()
    pnp_square(case, ["BBBB", "BEEB", "BBBB"])
    result = check_dummies(turned(tmp_path, case, [db.Trans.R90]))
    assert result.summary == "4 rows along x, 3 along y, 10 dummies"
    assert result.passed, result.faults


# heads at the left and top of a 1 um square body; offset moves the top head right
def cornered(tmp_path, offset):
    case = cases.Case()
    case.box(cases.POLY, 0, 0, 1000, 1000)
    case.box(cases.RESISTOR, 0, 0, 1000, 1000)
    case.box(cases.POLY, -1000, 0, 0, 500)
    case.box(cases.POLY, 500 + offset, 1000, 1000, 2000)
    return traced(tmp_path, case)


@pytest.mark.parametrize("offset, flank", [(5, X), (-5, Y)])
def test_heads_just_off_the_diagonal_give_an_axis(tmp_path, offset, flank):
    netlist = cornered(tmp_path, offset)
    assert [device.flank for device in netlist.devices] == [flank]
    assert check_dummies(netlist).axes == [Y if flank == X else X]


def test_heads_on_the_diagonal_give_no_axis(tmp_path):
    with pytest.raises(CheckError, match="no clear length axis"):
        check_dummies(cornered(tmp_path, 0))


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
