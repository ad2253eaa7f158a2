# ----------------------------------------------------------------------------
# test_tc_bench.py  Sweeps, refinement and conducting checks of tc.sp
# ----------------------------------------------------------------------------

import re

import pytest

from tests.cases.tc_cases import FLOOR, GRID, block, box, line, parabola, window
from tests.test_transient_benches import ROOT, clean, run_deck, voided

TOP = 0.61
CURVATURE = -3e-7
PARAMS = "vdd=3.3 vccd=1.8"


def vref(expression, celsius):
    return eval(expression.replace("temper", f"({celsius})").replace("&&", "and").replace(" ? ", " if "))


def at(curve, celsius):
    """A stand-in curve at one temperature, its C ternary read by Python."""
    condition = re.fullmatch(r"\(temper > (\S+) && temper < (\S+) \? (.+) : (.+)\)", curve)
    if condition:
        low, high, inside, outside = condition.groups()
        return at(inside if float(low) < celsius < float(high) else outside, celsius)
    return eval(curve.replace("temper", f"({celsius})"))


def tc(cells, folder):
    return clean("tc", cells, folder, params=PARAMS)


# ============================================================================
# Box method and refinement
# ============================================================================

def test_peak_between_grid_points_is_refined(tmp_path):
    # vertex at 22.5 C, halfway between the grid points at 20 and 25; the
    # parabola through three points of a parabola finds it exactly
    curve = parabola(TOP, CURVATURE, 22.5)
    found = tc(block(curve), tmp_path)
    assert found["tc_ppm"] == pytest.approx(box(TOP, at(curve, 125), at(curve, 27)), abs=1e-4)
    # the grid alone would have read the peak at 20 C, 0.019 ppm/C low
    assert found["tc_ppm"] - box(at(curve, 20), at(curve, 125), at(curve, 27)) > 0.015
    assert found["vref_max_v"] == pytest.approx(TOP, abs=1e-9)
    assert found["vref_27c_v"] == pytest.approx(at(curve, 27), abs=1e-7)


def test_trough_inside_the_grid_is_refined(tmp_path):
    curve = parabola(0.60, 3e-7, 61)
    found = tc(block(curve), tmp_path)
    assert found["vref_min_v"] == pytest.approx(0.60, abs=1e-9)
    assert found["tc_ppm"] == pytest.approx(box(at(curve, -40), 0.60, at(curve, 27)), abs=1e-4)


@pytest.mark.parametrize("slope", [20e-6, -20e-6])
def test_monotonic_either_way(slope, tmp_path):
    # the extremes lie at the two ends, in either order
    found = tc(block(line(0.6, slope)), tmp_path)
    assert found["tc_ppm"] == pytest.approx(abs(slope) / 0.6 * 1e6, abs=1e-4)
    assert found["vref_27c_v"] == pytest.approx(0.6, abs=1e-9)


def test_unequal_extremes_in_either_order(tmp_path):
    # a peak near the cold end and one near the hot end give different figures
    cold_curve, hot_curve = parabola(TOP, CURVATURE, 0), parabola(TOP, CURVATURE, 90)
    cold = tc(block(cold_curve), tmp_path / "cold")
    hot = tc(block(hot_curve), tmp_path / "hot")
    assert cold["tc_ppm"] == pytest.approx(box(TOP, at(cold_curve, 125), at(cold_curve, 27)), abs=1e-4)
    assert hot["tc_ppm"] == pytest.approx(box(TOP, at(hot_curve, -40), at(hot_curve, 27)), abs=1e-4)
    assert abs(cold["tc_ppm"] - hot["tc_ppm"]) > 1


def test_points_of_the_sweep_are_written_for_a_second_calculation(tmp_path):
    curve = parabola(TOP, CURVATURE, 22.5)
    tc(block(curve), tmp_path)
    rows = [[float(field) for field in line.split()]
            for line in (tmp_path / "tc_points.txt").read_text().splitlines()]
    assert [row[0] for row in rows] == pytest.approx(GRID)
    assert [row[1] for row in rows] == pytest.approx([at(curve, celsius) for celsius in GRID], abs=1e-11)


# ============================================================================
# Conducting state
# ============================================================================

@pytest.mark.parametrize("margin, passes", [(1e-3, True), (-1e-3, False)])
def test_conducting_floor_inside_the_range(margin, passes, tmp_path):
    # the drop across R3 lies 1 mV above or below its floor from 60 to 80 C
    drop = f"{FLOOR} + {window(60, 80, margin, 5e-3)}"
    found = tc(block(line(0.6, 0), drop=drop), tmp_path)
    assert found["r3_margin_mv"] == pytest.approx(margin * 1e3, abs=1e-3)
    assert (found["tc_ppm"] < 1) is passes
    if not passes:
        assert found["tc_ppm"] == 1000


@pytest.mark.parametrize("low, high, celsius", [(-41, -35, -40), (120, 126, 125)])
def test_first_point_outside_fails_the_run(low, high, celsius, tmp_path):
    # a sweep that would start outside the conducting state, even at gmin
    # 1e-15, is not run, and the figure fails
    drop = f"{FLOOR} + {window(low, high, -1e-3, 5e-3)}"
    code, output, found = run_deck("tc", block(line(0.6, 0), drop=drop), tmp_path, params=PARAMS)
    assert code == 0, output[-2000:]
    assert found["tc_ppm"] == 1000
    assert f"tc: the first point at {celsius} C lies outside the conducting state" in output
    assert "tc: sweeps skipped" in output and "tc: sweeps done" not in output


@pytest.mark.parametrize("level, passes", [(0.719, True), (0.721, False), (0.481, True), (0.479, False)])
def test_vref_window(level, passes, tmp_path):
    found = tc(block(window(60, 80, level, 0.6)), tmp_path)
    assert (found["tc_ppm"] == 1000) is not passes


@pytest.mark.parametrize("level", [0.721, 0.479])
def test_vref_outside_the_window_everywhere_fails(level, tmp_path):
    found = tc(block(line(level, 0)), tmp_path)
    assert found["tc_ppm"] == 1000


def test_missing_core_nets_void_the_run(tmp_path):
    voided("tc", block(line(0.6, 0), nets=False), tmp_path)


def test_point_outside_is_solved_again_and_still_fails(tmp_path):
    # VREF jumps to 0.8 V from 69 to 71 C, whatever gmin is: the point of
    # 70 C in each sweep is solved at gmin 1e-15 and at 70.01 C
    found = tc(block("(temper > 69 && temper < 71 ? 0.8 : 0.6)"), tmp_path)
    assert found["second_solutions"] == 4
    assert found["tc_ppm"] == 1000


def test_point_outside_at_its_temperature_is_solved_beside_it(tmp_path):
    # VREF is wrong only within 5 mC of 70 C, so the solution at 70.01 C stands
    found = tc(block("(temper > 69.995 && temper < 70.005 ? 0.8 : 0.6)"), tmp_path)
    assert found["second_solutions"] == 4
    assert found["tc_ppm"] == pytest.approx(0, abs=1e-6)
    assert found["vref_max_v"] == pytest.approx(0.6, abs=1e-9)


def test_clean_points_need_no_second_solution(tmp_path):
    found = tc(block(line(0.6, 20e-6)), tmp_path)
    assert found["second_solutions"] == 0
    assert found["sweep_split_uv"] == pytest.approx(0, abs=1e-6)


# ============================================================================
# Sweep down on a circuit of its own
# ============================================================================

def seeded_down(curve_down, folder):
    """The .spiceinit and down deck of a caller that gives the sweep down
    its own circuit, here a stand-in whose VREF follows curve_down."""
    deck = (ROOT / "benches/tc.sp").read_text()
    title, rest = deck.split("\n", 1)
    circuit = rest.split(".control")[0]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "down.sp").write_text(f"{title}, sweep down\n.param {PARAMS}\n{circuit}"
                                    f"{block(curve_down)}.end\n")
    (folder / ".spiceinit").write_text("set tc_down_deck = down.sp\n")


@pytest.mark.parametrize("offset, passes", [(0.9e-6, True), (-0.9e-6, True), (1.1e-6, False), (-1.1e-6, False)])
def test_sweep_down_must_agree_within_1_uv(offset, passes, tmp_path):
    curve = line(0.6, 20e-6)
    seeded_down(f"{curve} + {offset:.9g}", tmp_path)
    code, output, found = run_deck("tc", block(curve), tmp_path, params=PARAMS)
    assert code == 0, output[-2000:]
    assert found["sweep_split_uv"] == pytest.approx(abs(offset) * 1e6, abs=1e-3)
    assert (found["tc_ppm"] < 1000) is passes
    if not passes:
        assert "the sweep down reads" in output


def test_sweep_down_that_runs_outside_fails(tmp_path):
    # the circuit of the sweep down leaves the window from 30 to 40 C,
    # whatever gmin and temperature it is solved at
    seeded_down(window(30, 41, 0.75, 0.6), tmp_path)
    code, output, found = run_deck("tc", block(line(0.6, 0)), tmp_path, params=PARAMS)
    assert code == 0, output[-2000:]
    assert found["tc_ppm"] == 1000
    assert "tc: point at 35 C lies outside the conducting state" in output
