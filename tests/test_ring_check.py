# ----------------------------------------------------------------------------
# test_ring_check.py  Guard ring check on written cases
# ----------------------------------------------------------------------------

import pytest

from tests.cases import ring_cases as cases
from yucca.checks import CheckError
from yucca.checks.gds import Drawing
from yucca.checks.ring import check_rings

SMALL = (2000, 2000, 18000, 8000)
LEFT = (0, 0, 8000, 10000)
RIGHT = (12000, 0, 20000, 10000)
AROUND = (-3000, -3000, 23000, 13000)


def run(tmp_path, rings, count=None, **options):
    path = cases.write_case(tmp_path / "case.gds", rings, **options)
    return check_rings(Drawing(path, "ring_case"), len(rings) if count is None else count)


def faults(result, text):
    return [fault for fault in result.faults if text in fault]


# closure

def test_closed_ring_passes(tmp_path):
    result = run(tmp_path, [cases.closed()])
    assert result.passed, result.faults
    assert [(layer.polygons, layer.holes) for layer in result.rings[0].layers] == [(1, 1)] * 3
    assert result.rings[0].labels == ["VSS"]


def test_ring_area_matches_hand_figure(tmp_path):
    # 21.2 x 11.2 um outside less 20 x 10 um inside
    result = run(tmp_path, [cases.closed()])
    tap = next(layer for layer in result.rings[0].layers if layer.layer == "tap")
    assert tap.area_um2 == pytest.approx(21.2 * 11.2 - 20 * 10, abs=1e-6)


def test_gap_of_one_grid_step_fails(tmp_path):
    result = run(tmp_path, [cases.opened(5)])
    assert not result.passed
    assert faults(result, "tap has 0 holes")


@pytest.mark.parametrize("layer, name", [(cases.LOCALI, "li"), (cases.METAL1, "met1")])
def test_gap_in_one_metal_fails(tmp_path, layer, name):
    result = run(tmp_path, [cases.opened(5, layers=(layer,))])
    assert faults(result, f"{name} over the ring merges into 1 polygon with 0 holes")
    assert len(result.faults) == 1


def test_bar_across_the_interior_fails(tmp_path):
    result = run(tmp_path, [cases.bridged(5)])
    assert not result.passed
    assert faults(result, "tap has 2 holes")


def test_wiring_that_touches_the_ring_is_left_out(tmp_path):
    # met1 from the ring's inner edge into the interior, and li out across the ring
    wires = [(cases.METAL1, (5000, 0, 5500, 4000)), (cases.LOCALI, (9000, -2000, 9500, 3000))]
    result = run(tmp_path, [cases.closed()], wires=wires)
    assert result.passed, result.faults


# every ring of a cell is judged

def test_two_closed_rings_side_by_side_pass(tmp_path):
    result = run(tmp_path, [cases.closed(LEFT), cases.closed(RIGHT)])
    assert result.passed, result.faults
    assert len(result.rings) == 2


@pytest.mark.parametrize("rings", [[cases.opened(5, LEFT), cases.closed(RIGHT)],
                                   [cases.closed(LEFT), cases.opened(5, RIGHT)]])
def test_one_open_ring_side_by_side_fails_in_either_place(tmp_path, rings):
    result = run(tmp_path, rings)
    assert len(faults(result, "tap has 0 holes")) == 1


def test_nested_closed_rings_pass(tmp_path):
    result = run(tmp_path, [cases.closed(), cases.closed(SMALL)])
    assert result.passed, result.faults


@pytest.mark.parametrize("rings", [[cases.closed(), cases.opened(5, SMALL)],
                                   [cases.opened(5, SMALL), cases.closed()]])
def test_closed_outer_open_inner_fails_both_orders(tmp_path, rings):
    # the outermost ring alone used to be judged, so this passed before
    result = run(tmp_path, rings)
    assert len(faults(result, "tap has 0 holes")) == 1


@pytest.mark.parametrize("rings", [[cases.opened(5), cases.closed(SMALL)],
                                   [cases.closed(SMALL), cases.opened(5)]])
def test_open_outer_closed_inner_fails_both_orders(tmp_path, rings):
    result = run(tmp_path, rings)
    assert len(faults(result, "tap has 0 holes")) == 1


def test_open_inner_ring_of_a_composed_cell_fails(tmp_path):
    # an outer ring around two rings side by side, the right one opened
    rings = [cases.closed(AROUND), cases.closed(LEFT), cases.opened(5, RIGHT)]
    result = run(tmp_path, rings)
    assert len(result.rings) == 3
    (fault,) = faults(result, "tap has 0 holes")
    assert "(11.400, -0.600)" in fault


def test_closed_composed_cell_passes(tmp_path):
    result = run(tmp_path, [cases.closed(AROUND), cases.closed(LEFT), cases.closed(RIGHT)])
    assert result.passed, result.faults


# declared count

@pytest.mark.parametrize("drawn, declared", [(1, 2), (2, 1), (1, 0)])
def test_count_unlike_the_declared_one_fails(tmp_path, drawn, declared):
    rings = [cases.closed(LEFT), cases.closed(RIGHT)][:drawn]
    result = run(tmp_path, rings, count=declared)
    assert faults(result, f"{drawn} rings drawn, {declared} declared")


def test_cell_without_ring_layers_fails(tmp_path):
    result = run(tmp_path, [], count=1, labels=None)
    assert faults(result, "0 rings drawn, 1 declared")


def test_cell_without_rings_passes_when_none_declared(tmp_path):
    result = run(tmp_path, [], count=0, labels=None)
    assert result.passed, result.faults


def test_kit_cell_taps_are_no_rings(tmp_path):
    result = run(tmp_path, [cases.closed()], kit_rings=[cases.opened(5, SMALL)])
    assert result.passed, result.faults
    assert len(result.rings) == 1


# port label

def test_missing_label_fails(tmp_path):
    result = run(tmp_path, [cases.closed()], labels=None)
    assert faults(result, "no top-cell label")


def test_label_inside_the_ring_fails(tmp_path):
    result = run(tmp_path, [cases.closed()], labels=[("VSS", (10000, 5000), cases.METAL1_LABEL)])
    assert faults(result, "no top-cell label")


def test_label_of_another_net_fails(tmp_path):
    # VDD sits on a wire of its own beside the ring, and the ring has no label
    wire = (cases.METAL1, (22000, 0, 23000, 1000))
    result = run(tmp_path, [cases.closed()], wires=[wire],
                 labels=[("VDD", (22500, 500), cases.METAL1_LABEL)])
    assert faults(result, "no top-cell label")


def test_label_on_li_passes(tmp_path):
    label = [("VSS", cases.closed().lower_side(), cases.LOCALI_LABEL)]
    result = run(tmp_path, [cases.closed()], labels=label)
    assert result.passed, result.faults


def test_one_unlabelled_ring_of_two_fails(tmp_path):
    label = [("VSS", cases.closed(LEFT).lower_side(), cases.METAL1_LABEL)]
    result = run(tmp_path, [cases.closed(LEFT), cases.closed(RIGHT)], labels=label)
    assert len(faults(result, "no top-cell label")) == 1


# implant and n-well

def ntap(tmp_path, well):
    return run(tmp_path, [cases.closed(implant="n")], labels="VDD", well=well)


def test_ntap_ring_inside_well_passes(tmp_path):
    result = ntap(tmp_path, (-930, -930, 20930, 10930))
    assert result.passed, result.faults
    assert result.rings[0].implant == "ntap"


def test_ntap_ring_well_short_by_one_grid_step_fails(tmp_path):
    result = ntap(tmp_path, (-595, -930, 20930, 10930))
    assert faults(result, "not wholly inside n-well")


def test_ntap_ring_without_well_fails(tmp_path):
    result = ntap(tmp_path, None)
    assert faults(result, "not wholly inside n-well")


def test_ring_without_implant_fails(tmp_path):
    result = run(tmp_path, [cases.closed(implant=None)])
    assert faults(result, "neither nsdm and psdm")


# unreadable input

def test_missing_file_fails(tmp_path):
    with pytest.raises(CheckError):
        Drawing(tmp_path / "absent.gds", "ring_case")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    with pytest.raises(CheckError):
        Drawing(path, "ring_case")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(CheckError):
        Drawing(path, "ring_case")


def test_wrong_cell_fails(tmp_path):
    path = cases.write_case(tmp_path / "case.gds", [cases.closed()])
    with pytest.raises(CheckError):
        Drawing(path, "other_cell")


# straps of tap inside a ring

STRAP = (1000, 4000, 19000, 4340)


def test_strap_inside_a_closed_ring_passes(tmp_path):
    result = run(tmp_path, [cases.closed()], straps=[(STRAP, "p")])
    assert result.passed, result.faults
    assert len(result.rings) == 1
    assert result.summary.endswith("1 strap")


def test_strap_outside_every_ring_is_an_open_ring(tmp_path):
    outside = (1000, 12000, 19000, 12340)
    result = run(tmp_path, [cases.closed()], count=1, straps=[(outside, "p")])
    assert faults(result, "2 rings drawn, 1 declared")
    assert faults(result, "tap has 0 holes")


def test_open_ring_around_a_strap_fails(tmp_path):
    result = run(tmp_path, [cases.opened(5)], straps=[(STRAP, "p")])
    assert faults(result, "2 rings drawn, 1 declared")
    assert len(faults(result, "tap has 0 holes")) == 2


def test_open_inner_ring_with_a_strap_fails_in_both_orders(tmp_path):
    inner_strap = (3000, 4000, 17000, 4340)
    for rings in ([cases.closed(AROUND), cases.opened(5, SMALL)],
                  [cases.opened(5, SMALL), cases.closed(AROUND)]):
        result = run(tmp_path, rings, straps=[(inner_strap, "p")])
        assert faults(result, "tap has 0 holes")
        assert result.summary.endswith("1 strap")


def test_ntap_strap_inside_the_well_passes(tmp_path):
    well = (-930, -930, 20930, 10930)
    result = run(tmp_path, [cases.closed(implant="n")], straps=[(STRAP, "n")], well=well)
    assert result.passed, result.faults


def test_ntap_strap_one_grid_step_out_of_the_well_fails(tmp_path):
    # the well ends 5 nm below the strap's top edge, and covers the ring
    well = (-930, -930, 20930, 4335)
    ring_well = [(cases.NWELL, (-930, 4335, 20930, 10930))]
    ring_well_gap = [(cases.NWELL, (-930, 4340, 20930, 10930)), (cases.NWELL, (-930, 4335, 500, 4340)),
                     (cases.NWELL, (19500, 4335, 20930, 4340))]
    result = run(tmp_path, [cases.closed(implant="n")], straps=[(STRAP, "n")], well=well, wires=ring_well)
    assert result.passed, result.faults
    result = run(tmp_path, [cases.closed(implant="n")], straps=[(STRAP, "n")], well=well,
                 wires=ring_well_gap)
    assert faults(result, "the n-tap is not wholly inside n-well")
