# ----------------------------------------------------------------------------
# test_connect.py  Nets, devices and groups traced from written cases
# ----------------------------------------------------------------------------

from fractions import Fraction

import klayout.db as db
import pytest

from tests.cases import device_cases as cases
from yucca.checks import CheckError
from yucca.checks.connect import MOS, PNP, RESISTOR, GroupFault, Netlist, moments
from yucca.checks.gds import Drawing


def traced(tmp_path, case):
    return Netlist(Drawing(case.write(tmp_path / "case.gds"), "device_case"))


def net(netlist, label):
    (found,) = netlist.labels[label]
    return found


# exact centroid

def test_l_shape_centroid_matches_hand_figure():
    # 30 x 10 bar (area 300, centre 15, 5) and 10 x 20 leg above its left end
    # (area 200, centre 5, 20): x = (4500 + 1000) / 500 = 11, y = (1500 + 4000) / 500 = 11
    polygon = db.Polygon([db.Point(*p) for p in ((0, 0), (30, 0), (30, 10), (10, 10), (10, 30), (0, 30))])
    area2, x6, y6 = moments(polygon)
    assert area2 == 2 * 500
    assert (Fraction(x6, 3 * area2), Fraction(y6, 3 * area2)) == (11, 11)


def test_centroid_with_a_hole_is_exact():
    # 40 x 40 square less a 10 x 10 hole at 10..20: x = (1600 * 20 - 100 * 15) / 1500 = 61 / 3
    polygon = db.Polygon(db.Box(0, 0, 40, 40))
    polygon.insert_hole(db.Box(10, 10, 20, 20))
    area2, x6, y6 = moments(polygon)
    assert area2 == 2 * 1500
    assert Fraction(x6, 3 * area2) == Fraction(61, 3)
    assert Fraction(y6, 3 * area2) == Fraction(61, 3)


# devices

def test_mos_source_and_drain_are_split_by_the_gate(tmp_path):
    case = cases.Case()
    case.mos(0, 0, source="S", drain="D", gate="G")
    netlist = traced(tmp_path, case)
    (device,) = netlist.devices
    assert device.kind == MOS
    assert device.terminals == (net(netlist, "G"), net(netlist, "S"), net(netlist, "D"))
    assert not device.dummy


def test_resistor_heads_and_body(tmp_path):
    case = cases.Case()
    case.resistor(0, 0, bottom="A", top="B", width=1000, length=4000)
    netlist = traced(tmp_path, case)
    (device,) = netlist.devices
    assert device.kind == RESISTOR
    assert set(device.terminals) == {net(netlist, "A"), net(netlist, "B")}
    # body 1000 x 4000 nm from y = 1000
    assert device.moments[0] == 2 * 1000 * 4000
    assert device.centroid == (500, 3000)


def test_pnp_base_is_the_well_and_its_tap(tmp_path):
    case = cases.Case()
    case.pnp(0, 0, emitter="E", base="B")
    netlist = traced(tmp_path, case)
    (device,) = netlist.devices
    assert device.kind == PNP
    assert device.terminals == (net(netlist, "E"), net(netlist, "B"))
    assert device.centroid == (2500, 2500)


def test_tap_outside_the_well_stays_apart(tmp_path):
    case = cases.Case()
    case.pnp(0, 0, emitter="E", base="B")
    case.box(cases.TAP, -3000, 0, -2000, 1000)
    case.terminal("T", case.pad(-3000, 0, -2000, 1000))
    netlist = traced(tmp_path, case)
    assert net(netlist, "T") != net(netlist, "B")


def test_via3_over_capm_reaches_capm_not_met3(tmp_path):
    case = cases.Case()
    case.box(cases.METAL3, 0, 0, 10000, 10000)
    case.box(cases.CAPM, 1000, 1000, 9000, 9000)
    case.box(cases.VIA3, 4000, 4000, 6000, 6000)
    case.box(cases.METAL4, 1000, 1000, 9000, 9000)
    case.label("BOTTOM", (500, 500), cases.LABEL_MET3)
    case.label("TOP", (5000, 5000), cases.LABEL_MET4)
    netlist = traced(tmp_path, case)
    assert net(netlist, "BOTTOM") != net(netlist, "TOP")


def test_via3_beside_capm_joins_met3(tmp_path):
    case = cases.Case()
    case.box(cases.METAL3, 0, 0, 10000, 10000)
    case.box(cases.CAPM, 1000, 1000, 7000, 9000)
    case.box(cases.VIA3, 8000, 4000, 9000, 5000)
    case.box(cases.METAL4, 1000, 1000, 9500, 9000)
    case.label("BOTTOM", (500, 500), cases.LABEL_MET3)
    case.label("TOP", (5000, 5000), cases.LABEL_MET4)
    netlist = traced(tmp_path, case)
    assert net(netlist, "BOTTOM") == net(netlist, "TOP")


def test_gate_at_the_diffusion_end_cannot_be_traced(tmp_path):
    case = cases.Case()
    case.box(cases.DIFF, 0, 0, 2000, 2000)
    case.box(cases.POLY, 1500, -300, 2300, 2300)
    with pytest.raises(CheckError):
        traced(tmp_path, case)


# labels

def test_kit_cell_labels_name_nothing(tmp_path):
    case = cases.Case()
    case.pnp(0, 0, emitter="E", base="B")
    netlist = traced(tmp_path, case)
    assert "Emitter" not in netlist.labels and "Base" not in netlist.labels
    with pytest.raises(GroupFault, match="no label Emitter"):
        netlist.group("Emitter")


def test_label_off_metal_names_nothing(tmp_path):
    case = cases.Case()
    case.resistor(0, 0, bottom="A", top="B")
    case.label("C", (50000, 50000))
    netlist = traced(tmp_path, case)
    with pytest.raises(GroupFault, match="lies on no met3"):
        netlist.group("C")


# groups

def test_resistor_chain_stops_at_labelled_nets(tmp_path):
    case = cases.Case()
    case.resistor(0, 0, bottom="R1A", top="_r1")
    case.resistor(2000, 0, bottom="R1B", top="_r1")
    case.resistor(4000, 0, bottom="R1B", top="R2B")
    netlist = traced(tmp_path, case)
    first = netlist.group("R1A")
    assert sorted(device.bbox.left for device in first) == [0, 2000]
    assert [device.bbox.left for device in netlist.group("R2B")] == [4000]
    assert len(netlist.group("R1B")) == 3


def test_series_stack_gives_every_segment_and_no_gate(tmp_path):
    case = cases.Case()
    case.mos(0, 0, source="S", drain="D", gate="G", gates=3)
    netlist = traced(tmp_path, case)
    assert len(netlist.devices) == 3
    assert len(netlist.group("D")) == 3
    assert len(netlist.group("S")) == 3
    with pytest.raises(GroupFault, match="holds no device"):
        netlist.group("G")


def test_missing_label_fails(tmp_path):
    case = cases.Case()
    case.resistor(0, 0, bottom="A", top="B")
    with pytest.raises(GroupFault, match="no label Z"):
        traced(tmp_path, case).group("Z")


# unreadable input

def test_missing_file_fails(tmp_path):
    with pytest.raises(CheckError):
        Drawing(tmp_path / "absent.gds", "device_case")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(CheckError):
        Drawing(path, "device_case")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    with pytest.raises(CheckError):
        Drawing(path, "device_case")


def test_wrong_cell_fails(tmp_path):
    case = cases.Case()
    case.resistor(0, 0, bottom="A", top="B")
    with pytest.raises(CheckError):
        Drawing(case.write(tmp_path / "case.gds"), "other_cell")
