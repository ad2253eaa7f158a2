# ----------------------------------------------------------------------------
# test_check_runner.py  Layout checks over a catalogue
# ----------------------------------------------------------------------------

import pytest

from tests.cases import device_cases
from tests.cases import ring_cases as cases
from yucca.checks.__main__ import main

RINGS = """
[[cell]]
name      = "ring_a"
primitive = "guard_ring"
check     = {rings = 1}

[[cell]]
name      = "ring_b"
primitive = "guard_ring"
check     = {rings = 1}
"""

ARRAY = """
[[cell]]
name      = "device_case"
primitive = "pnp_array"
check     = {rings = 1, dummies = true, centroid = ["E1", "EN"], centre = "E1"}
"""


def setup(tmp_path, first, second, catalog=RINGS):
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "catalog.toml").write_text(catalog)
    gds = tmp_path / "gds"
    gds.mkdir()
    for name, ring in (("ring_a", first), ("ring_b", second)):
        if ring is not None:
            cases.write_case(gds / f"{name}.gds", [ring], cell=name)
    return ["--catalog", str(tmp_path / "catalog.toml"), "--gds", str(gds)]


def pnp_array(tmp_path, single=(2, 2)):
    """5 x 5 kit-like PNPs in a substrate ring, dummies all round and the single unit named E1."""
    case = device_cases.Case()
    for row in range(5):
        case.side = "above" if row > 2 else "below"
        for column in range(5):
            dummy = (column, row) != single and (column in (0, 4) or row in (0, 4))
            emitter = "B" if dummy else "E1" if (column, row) == single else "EN"
            case.pnp(column * 6000, row * 6000, emitter=emitter, base="B")
    ring = cases.closed((-2000, -2000, 31000, 31000))
    cases.draw_ring(case.layout, case.top, ring)
    case.label("VSS", ring.lower_side(), cases.METAL1_LABEL)
    (tmp_path / "gds").mkdir()
    case.write(tmp_path / "gds" / "device_case.gds")
    (tmp_path / "catalog.toml").write_text(ARRAY)
    return ["--catalog", str(tmp_path / "catalog.toml"), "--gds", str(tmp_path / "gds")]


# verdicts

def test_all_closed_passes(tmp_path, capsys):
    assert main(setup(tmp_path, cases.closed(), cases.closed())) == 0
    assert "2 of 2 passed" in capsys.readouterr().out


def test_one_open_ring_fails_in_either_place(tmp_path):
    assert main(setup(tmp_path / "a", cases.opened(5), cases.closed())) == 1
    assert main(setup(tmp_path / "b", cases.closed(), cases.opened(5))) == 1


def test_every_declared_check_runs_on_an_array(tmp_path, capsys):
    assert main(pnp_array(tmp_path)) == 0
    out = capsys.readouterr().out
    for check in ("rings", "dummies", "centroid", "centre"):
        assert f"PASS  {check:8s} device_case" in out
    assert "worst E1-EN 0.0 nm" in out
    assert "4 of 4 passed" in out


def test_off_centre_single_fails(tmp_path, capsys):
    # the single unit in a corner fails the centroid and centre checks alike
    assert main(pnp_array(tmp_path, single=(1, 1))) == 1
    out = capsys.readouterr().out
    assert "FAIL  centre" in out and "FAIL  centroid" in out


# errors

def test_missing_gds_fails(tmp_path, capsys):
    assert main(setup(tmp_path, cases.closed(), None)) == 2
    assert "ERROR rings    ring_b" in capsys.readouterr().out


def test_garbled_gds_fails_every_check(tmp_path, capsys):
    options = setup(tmp_path, cases.closed(), None)
    (tmp_path / "gds" / "ring_b.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert main(options) == 2
    assert "ERROR rings    ring_b" in capsys.readouterr().out


@pytest.mark.parametrize("check", [
    None,
    "{}",
    "{rings = 1, guard = 1}",
    "{rings = true}",
    "{rings = -1}",
    "{rings = 1, dummies = 1}",
    "{rings = 1, centroid = [\"E1\"]}",
    "{rings = 1, centroid = \"E1\"}",
    "{rings = 1, centre = 1}",
])
def test_bad_check_table_fails(tmp_path, capsys, check):
    catalog = '[[cell]]\nname = "ring_a"\nprimitive = "guard_ring"\n'
    if check is not None:
        catalog += f"check = {check}\n"
    assert main(setup(tmp_path, cases.closed(), cases.closed(), catalog=catalog)) == 2
    assert "ERROR catalogue ring_a" in capsys.readouterr().out


def test_missing_catalogue_fails(tmp_path):
    assert main(["--catalog", str(tmp_path / "absent.toml"), "--gds", str(tmp_path)]) == 2


def test_catalogue_without_cells_fails(tmp_path):
    catalog = tmp_path / "catalog.toml"
    catalog.write_text("")
    assert main(["--catalog", str(catalog), "--gds", str(tmp_path)]) == 2


def test_untraceable_device_is_an_error(tmp_path, capsys):
    # a gate at the end of its diffusion has one terminal, so no verdict
    case = device_cases.Case("ring_a")
    cases.draw_ring(case.layout, case.top, cases.closed())
    case.label("VSS", cases.closed().lower_side(), cases.METAL1_LABEL)
    case.box(device_cases.DIFF, 1000, 1000, 3000, 3000)
    case.box(device_cases.POLY, 2500, 700, 3300, 3300)
    (tmp_path / "gds").mkdir()
    case.write(tmp_path / "gds" / "ring_a.gds")
    catalog = tmp_path / "catalog.toml"
    catalog.write_text('[[cell]]\nname = "ring_a"\nprimitive = "guard_ring"\n'
                       'check = {rings = 1, dummies = true}\n')
    assert main(["--catalog", str(catalog), "--gds", str(tmp_path / "gds")]) == 2
    out = capsys.readouterr().out
    assert "PASS  rings" in out and "ERROR dummies" in out
