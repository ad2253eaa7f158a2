# ----------------------------------------------------------------------------
# test_build.py  Catalogue reading and Magic batch runs
# ----------------------------------------------------------------------------

import pytest

from yucca.build import load_catalog, main, make_cell, run_magic
from yucca.primitives import Cell, PrimitiveError, Rect, guard_ring


def folders(tmp_path):
    for folder in ("gds", "mag", "netlist", "run"):
        (tmp_path / folder).mkdir()
    return tmp_path


def test_empty_catalogue_fails(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text("")
    with pytest.raises(PrimitiveError) as error:
        load_catalog(path)
    assert error.value.parameter == "cell"


def test_garbled_catalogue_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[[cell]\nname = ")
    with pytest.raises(Exception):
        load_catalog(path)


def test_unknown_primitive_fails():
    with pytest.raises(PrimitiveError) as error:
        make_cell({"name": "x", "primitive": "nokit_device"})
    assert error.value.parameter == "primitive"


def test_unknown_size_key_fails():
    with pytest.raises(TypeError):
        make_cell({"name": "x", "primitive": "pnp_array", "n": 8, "pitch": 7000})


def test_unknown_cell_on_command_line_fails(tmp_path):
    with pytest.raises(SystemExit):
        main(["netlists", "--build", str(tmp_path), "no_such_cell"])


def test_magic_builds_a_ring(tmp_path):
    build = folders(tmp_path)
    gds = run_magic(guard_ring("ring_build", width=2000, height=2000), build)
    assert gds.stat().st_size > 0
    assert (build / "mag" / "ring_build.mag").exists()


def test_magic_fault_stops_the_build(tmp_path):
    # Magic reports an unknown layer and goes on, so the log decides
    build = folders(tmp_path)
    tcl = "snap internal\ncellname rename (UNNAMED) bad_cell\nload bad_cell\n" \
          "box 0 0 1um 1um\npaint nokit_layer\n"
    cell = Cell("bad_cell", tcl, ".subckt bad_cell\n.ends bad_cell\n", [], Rect(0, 0, 1000, 1000))
    with pytest.raises(RuntimeError):
        run_magic(cell, build)
