# ----------------------------------------------------------------------------
# test_dummy_orientation.py  Matched-row cells turned into all eight orientations
# ----------------------------------------------------------------------------

import os

import pytest

from tests.cases import orientation_cases as cases
from yucca.build import ROOT, load_catalog
from yucca.build import main as build
from yucca.checks import Result
from yucca.checks.__main__ import read_checks, run_cell
from yucca.checks.connect import Netlist
from yucca.checks.gds import Drawing
from yucca.checks.matching import check_dummies

CATALOGUE = ROOT / "design/primitives.toml"
MATCHED = [entry for entry in load_catalog(CATALOGUE) if entry.get("check", {}).get("dummies") is True]
NAMES = [entry["name"] for entry in MATCHED]
ENDS = {"x": ("left", "right"), "y": ("bottom", "top")}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set, so the matched cells cannot be built")
    folder = tmp_path_factory.mktemp("matched")
    build(["layouts", "--catalog", str(CATALOGUE), "--build", str(folder), *NAMES])
    return folder / "gds"


def traced(path, name):
    return Netlist(Drawing(path, name))


@pytest.fixture(scope="module")
def upright(built):
    """Netlists of the cells as built, each traced once."""
    netlists = {}

    def netlist(name):
        if name not in netlists:
            netlists[name] = traced(built / f"{name}.gds", name)
        return netlists[name]
    return netlist


def test_catalogue_holds_matched_rows():
    assert MATCHED, f"{CATALOGUE} declares no cell with dummies"


# ============================================================================
# Every declared check in every orientation
# ============================================================================

@pytest.mark.parametrize("orientation", cases.ORIENTATIONS)
@pytest.mark.parametrize("entry", MATCHED, ids=NAMES)
def test_every_check_passes_turned(built, upright, tmp_path, entry, orientation):
    name = entry["name"]
    trans = cases.ORIENTATIONS[orientation]
    cases.turned(built / f"{name}.gds", name, tmp_path, trans)

    outcomes = {check: outcome for check, _, outcome in run_cell(entry, tmp_path)}
    assert list(outcomes) == read_checks(entry)
    for check, outcome in outcomes.items():
        assert isinstance(outcome, Result), f"{check}: {outcome}"
        assert outcome.passed, f"{check}: {outcome.faults}"

    # the rows found are those of the unturned cell, turned
    rows = check_dummies(upright(name))
    expected = sorted((cases.image(trans, axis)[0], len(row)) for axis, row in zip(rows.axes, rows.rows))
    found = outcomes["dummies"]
    assert sorted((axis, len(row)) for axis, row in zip(found.axes, found.rows)) == expected


# ============================================================================
# A lost end dummy in a turned cell
# ============================================================================

# R90 turns the low end of a row along x to the bottom, M45 its high end to the top
@pytest.mark.parametrize("orientation, high", [("R90", False), ("M45", True)], ids=["R90-low", "M45-high"])
@pytest.mark.parametrize("entry", MATCHED, ids=NAMES)
def test_lost_end_dummy_fails_turned(built, upright, tmp_path, entry, orientation, high):
    name = entry["name"]
    trans = cases.ORIENTATIONS[orientation]
    before = upright(name)
    axis = check_dummies(before).axes[0]
    run = cases.end_dummies(before.devices, axis, high)

    # one dummy unit, which is a stack of segments where the cell stacks them
    assert len(run) == entry.get("stack", 1), f"{len(run)} dummies at that end of a {axis} row of {name}"

    netlist = traced(cases.stripped(built / f"{name}.gds", name, tmp_path, trans, run), name)
    assert len(netlist.devices) == len(before.devices) - len(run)

    result = check_dummies(netlist)
    turned_axis, kept = cases.image(trans, axis)
    end = ENDS[turned_axis][high if kept else not high]
    assert len(result.faults) == 1, result.faults
    assert f"{run[0].kind} row along {turned_axis} at " in result.faults[0]
    assert result.faults[0].endswith(f"has no dummy at its {end} end")
