# ----------------------------------------------------------------------------
# test_kitdeck.py  Bench decks on the kit's second model set
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from yucca.characterise import kitdeck
from yucca.characterise.__main__ import main
from yucca.characterise.kitdeck import DeckError

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests/fixtures"

KIT = Path(os.environ["PDK_ROOT"]) / "sky130A"


def header(corner):
    """A header that signoff sim wrote at tt or ss, moved onto this kit's folder."""
    text = (FIXTURES / f"signoff_header_{corner}.spice").read_text()
    written_for = next(line.split()[1] for line in text.splitlines()
                       if line.startswith(".include")).split("/libs.tech/")[0]
    return text.replace(written_for, str(KIT))


def includes(text):
    return [line.split()[1] for line in text.splitlines() if line.startswith(".include")]


# ============================================================================
# Header
# ============================================================================

@pytest.mark.parametrize("corner, process, rescap", [("tt", "tt", "res_typical__cap_typical"),
                                                      ("ss", "ss", "res_high__cap_high")])
def test_header_keeps_the_corner_files(corner, process, rescap):
    moved = kitdeck.ngspice_header(header(corner), KIT)
    ngspice = KIT / "libs.tech/ngspice"
    assert includes(moved) == [str(ngspice / f"corners/{process}.spice"),
                               str(ngspice / f"corners/{process}/specialized_cells.spice"),
                               str(ngspice / f"r+c/{rescap}.spice"),
                               str(ngspice / f"r+c/{rescap}__lin.spice")]
    assert "/combined/" not in moved


def test_header_keeps_supply_temperature_and_seed():
    moved = kitdeck.ngspice_header(header("ss"), KIT).splitlines()
    for line in (".param vdd=3.0", ".param vccd=1.62", ".temp 27", ".option seed=1"):
        assert line in moved
    assert moved[:2] == [".param mc_mm_switch=0", ".param mc_pr_switch=0"]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text + ".lib /somewhere/models.lib tt\n", "not a line of the sign-off's header"),
    (lambda text: text.replace("rescap/res_high__cap_high__lin.spice", "rescap/other.spice"),
     "no counterpart"),
    (lambda text: "\n".join(line for line in text.splitlines() if "rescap" not in line), "0 resistor"),
    (lambda text: text.replace("corners/ss.spice", "corners/xx.spice"), "no counterpart"),
    (lambda text: text.replace(str(KIT), str(KIT.parent / "nokit")), "is not in"),
    (lambda text: text.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), "mismatch is on"),
])
def test_garbled_header_fails(edit, message):
    with pytest.raises(DeckError, match=message):
        kitdeck.ngspice_header(edit(header("ss")), KIT)


def test_header_of_a_missing_kit_fails(tmp_path):
    text = header("ss").replace(str(KIT), str(tmp_path))
    with pytest.raises(DeckError, match="no such file"):
        kitdeck.ngspice_header(text, tmp_path)


# ============================================================================
# Deck edits
# ============================================================================

TC = (ROOT / "benches/tc.sp").read_text()


def test_regrid_and_tighten_the_tc_deck():
    five = kitdeck.regrid(TC, 34)
    assert "let grid = vector(34) * 165 / 33 - 40" in five
    tight = kitdeck.tighten(TC, 10)
    assert ".option noopiter reltol=1e-05 vntol=1e-08 abstol=1e-14" in tight


@pytest.mark.parametrize("points", [2, True, 3.5])
def test_regrid_refuses_too_few_points(points):
    with pytest.raises(DeckError):
        kitdeck.regrid(TC, points)


@pytest.mark.parametrize("factor", [0.5, float("nan"), True])
def test_tighten_refuses_a_loosening(factor):
    with pytest.raises(DeckError):
        kitdeck.tighten(TC, factor)


@pytest.mark.parametrize("text", ["* no grid\n", TC + TC])
def test_edits_need_exactly_one_line(text):
    with pytest.raises(DeckError, match="not 1"):
        kitdeck.regrid(text, 34)
    with pytest.raises(DeckError, match="not 1"):
        kitdeck.tighten(text, 10)


@pytest.mark.parametrize("text", ["", "VDDA vdda 0 3.3\n", "* title\n.include models.spice\n",
                                  "* title\n.lib models.lib tt\n"])
def test_deck_body_refuses_models_and_untitled_decks(text):
    with pytest.raises(DeckError):
        kitdeck.deck_body(text)


# ============================================================================
# Figures and runs
# ============================================================================

def test_figures_read_every_named_number():
    log = "Note: something\ntc_ppm = 1.896e+01\npoint 27 0.6\nr3_margin_mv = 21.3\n"
    assert kitdeck.figures(log) == {"tc_ppm": 18.96, "r3_margin_mv": 21.3}


@pytest.mark.parametrize("log, message", [
    ("tc_ppm = 1.0\nError: no such vector\n", "Error"),
    ("tc_ppm = abc\n", "not a number"),
    ("tc_ppm = inf\n", "not finite"),
    ("point 27 0.6\n", "no figure"),
    ("", "no figure"),
])
def test_figures_fail_on_errors_and_garble(log, message):
    with pytest.raises(DeckError, match=message):
        kitdeck.figures(log)


def test_run_prints_the_figures_of_a_deck(tmp_path):
    deck = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"
    found = kitdeck.run(deck, tmp_path)
    assert found.figures == {"half": pytest.approx(0.5)}
    assert "ngbehavior=hsa" in (tmp_path / ".spiceinit").read_text()


def test_run_of_a_failing_deck_fails(tmp_path):
    deck = "* broken\nV1 a 0 1\n.control\nop\nprint v(nowhere)\nquit 3\n.endc\n.end\n"
    with pytest.raises(DeckError):
        kitdeck.run(deck, tmp_path)


def test_run_without_ngspice_fails(tmp_path):
    with pytest.raises(DeckError, match="cannot run"):
        kitdeck.run("* nothing\n.end\n", tmp_path, ngspice=str(tmp_path / "no-ngspice"))


def test_command_outside_the_sign_off_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert main(["deck", str(ROOT / "benches/tc.sp"), "--models", "ngspice"]) == 2
    assert "not set" in capsys.readouterr().err
