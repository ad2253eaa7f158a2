# ----------------------------------------------------------------------------
# test_check_runner.py  Ring check over a catalogue
# ----------------------------------------------------------------------------

from tests.cases import ring_cases as cases
from yucca.checks.__main__ import main

CATALOG = """
[[cell]]
name      = "ring_a"
primitive = "guard_ring"
kind      = "ptap"

[[cell]]
name      = "ring_b"
primitive = "guard_ring"
kind      = "ptap"
"""


def setup(tmp_path, first, second):
    tmp_path.mkdir(parents=True, exist_ok=True)
    catalog = tmp_path / "catalog.toml"
    catalog.write_text(CATALOG)
    gds = tmp_path / "gds"
    gds.mkdir()
    for name, ring in (("ring_a", first), ("ring_b", second)):
        if ring is not None:
            cases.write_case(gds / f"{name}.gds", [ring], cell=name)
    return ["--catalog", str(catalog), "--gds", str(gds)]


def test_all_closed_passes(tmp_path, capsys):
    assert main(setup(tmp_path, cases.closed(), cases.closed())) == 0
    assert "2 of 2 cells passed" in capsys.readouterr().out


def test_one_open_ring_fails_in_either_place(tmp_path):
    assert main(setup(tmp_path / "a", cases.opened(5), cases.closed())) == 1
    assert main(setup(tmp_path / "b", cases.closed(), cases.opened(5))) == 1


def test_missing_gds_fails(tmp_path, capsys):
    assert main(setup(tmp_path, cases.closed(), None)) == 2
    assert "ERROR ring ring_b" in capsys.readouterr().out


def test_catalogue_without_rings_fails(tmp_path):
    catalog = tmp_path / "catalog.toml"
    catalog.write_text('[[cell]]\nname = "x"\nprimitive = "nokit_device"\n')
    assert main(["--catalog", str(catalog), "--gds", str(tmp_path)]) == 2
