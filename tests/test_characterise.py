# ----------------------------------------------------------------------------
# test_characterise.py  Box-method TC and its command line
# ----------------------------------------------------------------------------

import math
import subprocess
import sys

import pytest

from tests.cases.sweep_cases import at_tc, bowed, write_sweep
from yucca.characterise import SweepError, box_tc, read_sweep
from yucca.characterise.tc import grid_tc
from yucca.characterise.__main__ import main

# ============================================================================
# Figures
# ============================================================================


def test_paper_figure():
    # A low-voltage, low-power current-mode bandgap reference, Simulation Results:
    # 0.357 uA / (42.06 uA * 180 C) * 1e6 = 47.155 ppm/C
    temperatures, values = bowed(0.357, 42.06)
    assert values[temperatures.index(27)] == 42.06
    assert max(values) - min(values) == pytest.approx(0.357)
    assert box_tc(temperatures, values) == pytest.approx(47.15, abs=0.01)


# max before min, min before max, and both swept downwards
WAVE_TEMPERATURES = [-40, 0, 27, 60, 100, 140]
MAX_FIRST         = [1.0, 1.003, 1.0, 0.998, 1.0, 1.001]
MIN_FIRST         = [1.0, 0.998, 1.0, 1.003, 1.0, 1.001]


@pytest.mark.parametrize("temperatures, values", [
    (WAVE_TEMPERATURES, MAX_FIRST),
    (WAVE_TEMPERATURES, MIN_FIRST),
    (WAVE_TEMPERATURES[::-1], MAX_FIRST[::-1]),
    (WAVE_TEMPERATURES[::-1], MIN_FIRST[::-1]),
])
def test_extremes_in_either_order(temperatures, values):
    # 0.005 / (1.0 * 180) * 1e6 = 27.778 ppm/C
    assert box_tc(temperatures, values) == pytest.approx(27.7778, abs=1e-4)


def test_interpolated_reference():
    # 27 C lies 2/5 of the way from 25 C (1.02) to 30 C (1.04), so 1.028
    # 0.05 / (1.028 * 100) * 1e6 = 486.381 ppm/C
    temperatures, values = [0, 25, 30, 100], [1.00, 1.02, 1.04, 0.99]
    assert box_tc(temperatures, values) == pytest.approx(486.381, abs=1e-3)
    assert box_tc(temperatures[::-1], values[::-1]) == pytest.approx(486.381, abs=1e-3)


def test_explicit_reference():
    # 0.05 / (1.25 * 100) * 1e6 = 400 ppm/C
    assert box_tc([0, 25, 30, 100], [1.00, 1.02, 1.04, 0.99], reference=1.25) == pytest.approx(400)


def test_repeated_point_with_equal_value():
    assert box_tc([-40, 27, 27, 140], [1.0, 1.0, 1.0, 1.009]) == pytest.approx(50)


def test_read_sweep_round_trip(tmp_path):
    temperatures, values = bowed(0.357, 42.06)
    path = write_sweep(tmp_path / "sweep.txt", temperatures, values, before="\n\n", after="\n\n")
    read_temperatures, read_values = read_sweep(path)
    assert read_temperatures == [float(t) for t in temperatures]
    assert read_values == pytest.approx(values, rel=1e-14)


# ============================================================================
# Command line
# ============================================================================


def exit_code(argv):
    """main's return, or the code argparse exits with."""
    try:
        return main(argv)
    except SystemExit as exit:
        return exit.code


@pytest.mark.parametrize("tc_ppm, code", [(59.99, 0), (60.01, 1)])
def test_limit(tmp_path, capsys, tc_ppm, code):
    path = write_sweep(tmp_path / "sweep.txt", *at_tc(tc_ppm))
    assert exit_code(["tc", str(path), "--limit", "60"]) == code
    printed = capsys.readouterr().out.split()
    assert printed[:2] == ["tc_ppm", "="]
    assert float(printed[2]) == pytest.approx(tc_ppm, abs=1e-6)


def test_reference_temperature_option(tmp_path, capsys):
    path = write_sweep(tmp_path / "sweep.txt", [0, 25, 30, 100], [1.00, 1.02, 1.04, 0.99])
    assert main(["tc", str(path), "--reference-temperature", "25"]) == 0
    # 0.05 / (1.02 * 100) * 1e6 = 490.196 ppm/C
    assert float(capsys.readouterr().out.split()[2]) == pytest.approx(490.196, abs=1e-3)


def test_module_entry(tmp_path):
    path = write_sweep(tmp_path / "sweep.txt", *at_tc(61.0))
    run = subprocess.run([sys.executable, "-m", "yucca.characterise", "tc", str(path), "--limit", "60"],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert run.stdout.startswith("tc_ppm = 61")


# ============================================================================
# Bad inputs
# ============================================================================

GOOD = [-40, 27, 140], [1.0, 1.0, 1.001]


@pytest.mark.parametrize("temperatures, values, options", [
    ([], [], {}),
    (None, None, {}),
    (GOOD[0], None, {}),
    ([-40, 140], [1.0, 1.001], {}),
    ([-40, 27, 140], [1.0, 1.0], {}),
    ([-40, 27, 140], [1.0, math.nan, 1.001], {}),
    ([-40, 27, 140], [1.0, 1.0, math.inf], {}),
    ([-40, 27, -math.inf], [1.0, 1.0, 1.001], {}),
    ([-40, 27, 140], [1.0, "1.0", 1.001], {}),
    ([-40, "x", 140], [1.0, 1.0, 1.001], {}),
    ([-40, 27, 140], [1.0, True, 1.001], {}),
    ([27, 27, 27], [1.0, 1.0, 1.0], {"reference": 1.0}),
    ([-40, 27, 27, 140], [1.0, 1.0, 1.001, 1.001], {}),
    ([-40, 27, 27], [1.0, 1.0, 1.0], {}),
    ([-40, 140, 27], [1.0, 1.001, 1.0], {}),
    ([140, -40, 27], [1.001, 1.0, 1.0], {}),
    (*GOOD, {"reference_temperature": 150.0}),
    (*GOOD, {"reference_temperature": -41.0}),
    (*GOOD, {"reference_temperature": math.nan}),
    (*GOOD, {"reference": 0.0}),
    (*GOOD, {"reference": -1.0}),
    (*GOOD, {"reference": math.nan}),
    (*GOOD, {"reference": math.inf}),
    ([-40, 27, 140], [-1.0, -1.0, -1.001], {}),
    ([-40, 27, 140], [1.0, 0.0, 1.001], {}),
])
def test_bad_sweep_fails(temperatures, values, options):
    with pytest.raises(SweepError):
        box_tc(temperatures, values, **options)


@pytest.mark.parametrize("text, line", [
    ("", None),
    ("\n\n", None),
    ("temp i(vout)\n-40 1.0\n27 1.0\n140 1.001\n", 1),
    ("-40 1.0\n27 1.0 0.5\n140 1.001\n", 2),
    ("-40 1.0\n27\n140 1.001\n", 2),
    ("-40 1.0\n27 1.0\n\n140 1.001\n", 3),
    ("-40 1.0\n27 nan\n140 1.001\n", 2),
    ("-40 1.0\n27 1.0\n140 inf\n", 3),
    ("-40 1.0\n27 1.o\n140 1.001\n", 2),
    ("-40, 1.0\n27, 1.0\n140, 1.001\n", 1),
])
def test_garbled_file_fails(tmp_path, text, line):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(SweepError) as error:
        read_sweep(path)
    assert str(path) in str(error.value)
    if line is not None:
        assert f"line {line}:" in str(error.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SweepError, match="absent.txt"):
        read_sweep(tmp_path / "absent.txt")


@pytest.mark.parametrize("case", ["missing", "garbled", "short", "outside", "limit", "option"])
def test_cli_bad_input_exits_2(tmp_path, capsys, case):
    good = write_sweep(tmp_path / "good.txt", *at_tc(50.0))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("-40 1.0\n27 one\n140 1.001\n")
    short = write_sweep(tmp_path / "short.txt", [-40, 140], [1.0, 1.001])
    argv = {
        "missing": ["tc", str(tmp_path / "absent.txt")],
        "garbled": ["tc", str(garbled)],
        "short":   ["tc", str(short)],
        "outside": ["tc", str(good), "--reference-temperature", "150"],
        "limit":   ["tc", str(good), "--limit", "nan"],
        "option":  ["tc", str(good), "--limit", "sixty"],
    }[case]
    assert exit_code(argv) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1


# ============================================================================
# The tc bench's grid figure
# ============================================================================

GRID5 = [-40 + 5 * index for index in range(34)]


def test_grid_tc_of_a_parabola_by_hand():
    # vertex 0.61 V at 22.5 C, -3e-7 V/C2: 27 C reads 0.61 - 3e-7 * 4.5^2,
    # 125 C reads 0.61 - 3e-7 * 102.5^2, and the vertex lies between two
    # grid points
    values = [0.61 - 3e-7 * (celsius - 22.5) ** 2 for celsius in GRID5]
    found = grid_tc(GRID5, values)
    assert found.high == pytest.approx(0.61, abs=1e-12)
    assert found.reference == pytest.approx(0.61 - 3e-7 * 4.5 ** 2, abs=1e-12)
    assert found.low == pytest.approx(0.61 - 3e-7 * 102.5 ** 2, abs=1e-12)
    assert found.tc_ppm == pytest.approx(3e-7 * 102.5 ** 2 / (found.reference * 165) * 1e6, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_grid_tc_with_the_extremes_in_either_order(sign):
    # a peak at 0 C and a trough at 80 C, or the other way round
    values = [0.6 + sign * 1e-3 * math.sin(math.pi * (celsius - (-40)) / 80) for celsius in GRID5]
    found = grid_tc(GRID5, values)
    assert found.high - found.low == pytest.approx(2e-3, rel=1e-3)
    assert found.tc_ppm == pytest.approx(2e-3 / (found.reference * 165) * 1e6, rel=1e-3)


def test_grid_tc_takes_the_first_of_a_tie_and_grids_either_way():
    # two equal peaks at 10 and 60 C; only the first has a raised neighbour,
    # so its vertex lies above it: slope 0.25 mV, curvature -1.5 mV
    values = [0.6] * 34
    values[10] = values[20] = 0.601
    values[11] = 0.6005
    found = grid_tc(GRID5, values)
    assert found.high == pytest.approx(0.601 + 0.00025 ** 2 / (2 * 0.0015), abs=1e-12)
    assert grid_tc(GRID5[::-1], values[::-1]).tc_ppm == pytest.approx(found.tc_ppm, rel=1e-12)


@pytest.mark.parametrize("temperatures, values, message", [
    (GRID5[:10] + [6.0] + GRID5[11:], [0.6] * 34, "not uniform"),
    (GRID5[:12], [0.6] * 12, "outside the grid"),
    (GRID5[:2], [0.6] * 2, "at least"),
    (GRID5, [0.6] * 33, "values"),
    (GRID5, [-0.6] * 34, "not positive"),
])
def test_grid_tc_refuses_what_gives_no_figure(temperatures, values, message):
    with pytest.raises(SweepError, match=message):
        grid_tc(temperatures, values)
