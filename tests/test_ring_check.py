# ----------------------------------------------------------------------------
# test_ring_check.py  Guard ring check on written cases
# ----------------------------------------------------------------------------

import pytest

from tests.cases import ring_cases as cases
from yucca.checks import CheckError
from yucca.checks.ring import check_ring, main

SMALL = (2000, 2000, 18000, 8000)


def run(tmp_path, rings, **options):
    well = options.pop("well_check", False)
    path = cases.write_case(tmp_path / "case.gds", rings, **options)
    return check_ring(str(path), "ring_case", options.get("label") or "VSS", well)


# closure

def test_closed_ring_passes(tmp_path):
    result = run(tmp_path, [cases.closed()])
    assert result.passed, result.faults
    assert [layer.holes for layer in result.layers] == [1, 1, 1]


def test_ring_area_matches_hand_figure(tmp_path):
    # 21.2 x 11.2 um outside less 20 x 10 um inside
    result = run(tmp_path, [cases.closed()])
    tap = next(layer for layer in result.layers if layer.layer == "tap")
    assert tap.area_um2 == pytest.approx(21.2 * 11.2 - 20 * 10, abs=1e-6)


def test_gap_of_one_grid_step_fails(tmp_path):
    result = run(tmp_path, [cases.opened(5)])
    assert not result.passed
    assert any("0 holes" in fault for fault in result.faults)


def test_bar_across_the_interior_fails(tmp_path):
    result = run(tmp_path, [cases.bridged(5)])
    assert not result.passed
    assert any("2 holes" in fault for fault in result.faults)


# outermost ring is the one judged, in either drawing order

def test_closed_outer_open_inner_passes_both_orders(tmp_path):
    for rings in ([cases.closed(), cases.opened(5, SMALL)],
                  [cases.opened(5, SMALL), cases.closed()]):
        label = ((cases.INNER[0] + cases.INNER[2]) // 2, -300)
        result = run(tmp_path, rings, label_at=label)
        assert result.passed, result.faults


def test_open_outer_closed_inner_fails_both_orders(tmp_path):
    for rings in ([cases.opened(5), cases.closed(SMALL)],
                  [cases.closed(SMALL), cases.opened(5)]):
        label = ((cases.INNER[0] + cases.INNER[2]) // 2, -300)
        result = run(tmp_path, rings, label_at=label)
        assert not result.passed


# port label

def test_missing_label_fails(tmp_path):
    path = cases.write_case(tmp_path / "case.gds", [cases.closed()], label=None)
    result = check_ring(str(path), "ring_case", "VSS")
    assert any("no VSS label" in fault for fault in result.faults)


def test_label_inside_the_ring_fails(tmp_path):
    result = run(tmp_path, [cases.closed()], label_at=(10000, 5000))
    assert any("lies on the ring" in fault for fault in result.faults)


def test_label_of_another_net_fails(tmp_path):
    path = cases.write_case(tmp_path / "case.gds", [cases.closed()], label="VDD")
    result = check_ring(str(path), "ring_case", "VSS")
    assert not result.passed


# n-well under an n-tap ring

def test_ntap_ring_inside_well_passes(tmp_path):
    well = (-930, -930, 20930, 10930)
    result = run(tmp_path, [cases.closed()], well=well, well_check=True)
    assert result.passed, result.faults


def test_ntap_ring_well_short_by_one_grid_step_fails(tmp_path):
    well = (-595, -930, 20930, 10930)
    result = run(tmp_path, [cases.closed()], well=well, well_check=True)
    assert any("n-well" in fault for fault in result.faults)


def test_ntap_ring_without_well_fails(tmp_path):
    result = run(tmp_path, [cases.closed()], well_check=True)
    assert not result.passed


# unreadable input

def test_missing_file_fails(tmp_path):
    with pytest.raises(CheckError):
        check_ring(str(tmp_path / "absent.gds"), "ring_case", "VSS")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    with pytest.raises(CheckError):
        check_ring(str(path), "ring_case", "VSS")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(CheckError):
        check_ring(str(path), "ring_case", "VSS")


def test_wrong_cell_fails(tmp_path):
    path = cases.write_case(tmp_path / "case.gds", [cases.closed()])
    with pytest.raises(CheckError):
        check_ring(str(path), "other_cell", "VSS")


def test_cell_without_ring_layers_fails(tmp_path):
    path = cases.write_case(tmp_path / "case.gds", [], label=None)
    result = check_ring(str(path), "ring_case", "VSS")
    assert sum("is empty" in fault for fault in result.faults) == 3


def test_command_exit_codes(tmp_path, capsys):
    good = cases.write_case(tmp_path / "good.gds", [cases.closed()])
    bad = cases.write_case(tmp_path / "bad.gds", [cases.opened(5)])
    assert main([str(good), "ring_case", "VSS"]) == 0
    assert main([str(bad), "ring_case", "VSS"]) == 1
    assert main([str(tmp_path / "absent.gds"), "ring_case", "VSS"]) == 2
    assert "FAIL" in capsys.readouterr().out
