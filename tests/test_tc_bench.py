# ----------------------------------------------------------------------------
# test_tc_bench.py  Box method, refinement and conducting check of tc.sp
# ----------------------------------------------------------------------------

import pytest

from tests.cases.tc_cases import FLOOR, GRID, block, box, line, parabola
from tests.test_transient_benches import clean, run_deck

TOP = 0.61
CURVATURE = -3e-7


def vref(expression, celsius):
    return eval(expression.replace("temper", f"({celsius})"))


def test_peak_between_grid_points_is_refined(tmp_path):
    # vertex at 20 C, between the grid points at 15 and 42.5; the parabola
    # through three points of a parabola finds it exactly
    curve = parabola(TOP, CURVATURE, 20)
    found = clean("tc", block(curve), tmp_path)
    expected = box(TOP, vref(curve, 125), vref(curve, 27))
    assert found["tc_ppm"] == pytest.approx(expected, abs=1e-3)
    # the grid alone would have read the peak at 15 C, 0.07 ppm/C low
    assert found["tc_ppm"] - box(vref(curve, 15), vref(curve, 125), vref(curve, 27)) > 0.05
    assert found["vref_max_v"] == pytest.approx(TOP, abs=1e-9)


def test_trough_inside_the_grid_is_refined(tmp_path):
    curve = parabola(0.60, 3e-7, 60)
    found = clean("tc", block(curve), tmp_path)
    assert found["vref_min_v"] == pytest.approx(0.60, abs=1e-9)
    assert found["tc_ppm"] == pytest.approx(box(vref(curve, -40), 0.60, vref(curve, 27)), abs=1e-3)


@pytest.mark.parametrize("slope", [20e-6, -20e-6])
def test_monotonic_either_way(slope, tmp_path):
    # the extremes lie at the two ends, in either order
    found = clean("tc", block(line(0.6, slope)), tmp_path)
    assert found["tc_ppm"] == pytest.approx(abs(slope) / 0.6 * 1e6, abs=1e-3)
    assert found["vref_27c_v"] == pytest.approx(0.6, abs=1e-9)


def test_unequal_extremes_in_either_order(tmp_path):
    # a peak near the cold end and one near the hot end give different figures
    cold = clean("tc", block(parabola(TOP, CURVATURE, 0)), tmp_path / "cold")
    hot = clean("tc", block(parabola(TOP, CURVATURE, 90)), tmp_path / "hot")
    assert cold["tc_ppm"] == pytest.approx(box(TOP, vref(parabola(TOP, CURVATURE, 0), 125),
                                               vref(parabola(TOP, CURVATURE, 0), 27)), abs=1e-3)
    assert hot["tc_ppm"] == pytest.approx(box(TOP, vref(parabola(TOP, CURVATURE, 90), -40),
                                              vref(parabola(TOP, CURVATURE, 90), 27)), abs=1e-3)


@pytest.mark.parametrize("margin, passes", [(1e-3, True), (-1e-3, False)])
def test_conducting_floor(margin, passes, tmp_path):
    # the drop across R3 lies 1 mV above or below its floor from 100 C up
    drop = f"{FLOOR} + (temper > 100 ? {margin} : 5e-3)"
    found = clean("tc", block(line(0.6, 0), drop=drop), tmp_path)
    assert found["r3_margin_mv"] == pytest.approx(margin * 1e3, abs=1e-3)
    assert (found["tc_ppm"] < 1) is passes
    if not passes:
        assert found["tc_ppm"] == 1000


@pytest.mark.parametrize("level, passes", [(0.719, True), (0.721, False), (0.481, True), (0.479, False)])
def test_vref_window(level, passes, tmp_path):
    found = clean("tc", block(line(level, 0)), tmp_path)
    assert (found["tc_ppm"] == 1000) is not passes


def test_grid_points_are_those_of_the_bench(tmp_path):
    # every solved point is echoed; the refinement adds the vertex
    code, output, _ = run_deck("tc", block(parabola(TOP, CURVATURE, 20)), tmp_path)
    assert code == 0
    points = [float(line.split()[1]) for line in output.splitlines() if line.startswith("point ")]
    assert points[:7] == pytest.approx(GRID, abs=1e-3)
    assert points[7:] == pytest.approx([27, 20], abs=1e-3)


def test_missing_core_nets_void_the_run(tmp_path):
    code, output, _ = run_deck("tc", block(line(0.6, 0), nets=False), tmp_path)
    assert code != 0 or "Error" in output


def test_point_outside_is_solved_again_and_still_fails(tmp_path):
    # VREF jumps to 0.8 V from 69 to 71 C, whatever gmin is: the grid point
    # of 70 C is solved at gmin 1e-15 and at 70.01 C, and the refinement of
    # that peak at 70 C needs both again
    found = clean("tc", block("temper > 69 && temper < 71 ? 0.8 : 0.6"), tmp_path)
    assert found["second_solutions"] == 4
    assert found["tc_ppm"] == 1000


def test_point_outside_at_its_temperature_is_solved_beside_it(tmp_path):
    # VREF is wrong only within 5 mC of 70 C, so the solution at 70.01 C stands
    found = clean("tc", block("temper > 69.995 && temper < 70.005 ? 0.8 : 0.6"), tmp_path)
    assert found["second_solutions"] == 2
    assert found["tc_ppm"] == pytest.approx(0, abs=1e-6)
    assert found["vref_max_v"] == pytest.approx(0.6, abs=1e-9)


def test_clean_points_need_no_second_solution(tmp_path):
    found = clean("tc", block(line(0.6, 20e-6)), tmp_path)
    assert found["second_solutions"] == 0
