# ----------------------------------------------------------------------------
# test_kitdeck.py  Bench decks on the kit's second model set
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from tests.cases.tc_cases import block, line, parabola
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


def test_grid_and_tighten_of_the_tc_deck():
    assert kitdeck.grid(TC) == [-40 + 5 * index for index in range(34)]
    tight = kitdeck.tighten(TC, 10)
    assert ".option noopiter reltol=1e-08 vntol=1e-10 abstol=1e-14" in tight


@pytest.mark.parametrize("line", ["let grid = vector(2) * 5 - 40", "let grid = vector(34) * 0 - 40",
                                  "let grid = vector(34) * five - 40"])
def test_grid_refuses_a_grid_that_gives_no_sweep(line):
    with pytest.raises(DeckError):
        kitdeck.grid(TC.replace("let grid = vector(34) * 5 - 40", line))


@pytest.mark.parametrize("factor", [0.5, float("nan"), True])
def test_tighten_refuses_a_loosening(factor):
    with pytest.raises(DeckError):
        kitdeck.tighten(TC, factor)


@pytest.mark.parametrize("text", ["* no grid\n", TC + TC])
def test_edits_need_exactly_one_line(text):
    with pytest.raises(DeckError, match="not 1"):
        kitdeck.grid(text)
    with pytest.raises(DeckError, match="not 1"):
        kitdeck.tighten(text, 10)
    with pytest.raises(DeckError, match="not 1"):
        kitdeck.without_noopiter(text)


def test_seeded_deck_iterates_directly_and_splits_at_its_control():
    circuit, control = kitdeck.split(kitdeck.without_noopiter(kitdeck.deck_body(TC)))
    assert ".option reltol=1e-7 vntol=1e-9 abstol=1e-13" in circuit
    assert "noopiter" not in circuit and ".control" not in circuit
    assert control.startswith(".control") and control.rstrip().endswith(".end")


@pytest.mark.parametrize("text", ["V1 a 0 1\n.end\n", "V1 a 0 1\n.control\n.endc\n.control\n.endc\n"])
def test_split_needs_one_control_section(text):
    with pytest.raises(DeckError, match="control sections"):
        kitdeck.split(text)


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


def test_run_that_quits_names_what_the_deck_said(tmp_path):
    deck = ("* quits\nV1 a 0 1\n.control\nop\necho \"tc: the first point at -40 C lies outside\"\n"
            "quit 3\n.endc\n.end\n")
    with pytest.raises(DeckError, match="exited 3 after 'tc: the first point at -40 C lies outside'"):
        kitdeck.run(deck, tmp_path)


def test_run_without_ngspice_fails(tmp_path):
    with pytest.raises(DeckError, match="cannot run"):
        kitdeck.run("* nothing\n.end\n", tmp_path, ngspice=str(tmp_path / "no-ngspice"))


def test_command_outside_the_sign_off_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert main(["deck", str(ROOT / "benches/tc.sp"), "--models", "ngspice"]) == 2
    assert "not set" in capsys.readouterr().err


# ============================================================================
# Seeds
# ============================================================================

def seed(folder, vref=0.6097, extra=""):
    path = folder / "seed_cold.ic"
    path.write_text("* Intermediate Transient Solution\n* Circuit: * tc\n* Recorded at simulation time: 0\n"
                    f".ic v(vdda) = 3.3\n.ic v(vref) = {vref}\n.ic v(xdut.vx) = 0.69\n{extra}")
    return path


def test_seed_becomes_a_node_set(tmp_path):
    text = kitdeck.node_set(seed(tmp_path), -40)
    assert text.splitlines() == [".nodeset v(vdda)=3.3", ".nodeset v(vref)=0.6097", ".nodeset v(xdut.vx)=0.69"]


@pytest.mark.parametrize("vref, passes", [(0.4795, False), (0.4805, True), (0.7195, True), (0.7205, False)])
def test_seed_outside_the_conducting_state_fails(vref, passes, tmp_path):
    if passes:
        assert ".nodeset v(vref)" in kitdeck.node_set(seed(tmp_path, vref), 125)
    else:
        with pytest.raises(DeckError, match="at 125 C lies outside the conducting state"):
            kitdeck.node_set(seed(tmp_path, vref), 125)


@pytest.mark.parametrize("write, message", [
    (None, "missing"),
    ("", "empty"),
    ("* Intermediate Transient Solution\n", "empty"),
    (".ic v(vref) = 0.61\n.ic v(vx) = abc\n", "not a node voltage"),
    (".ic v(vref) = 0.61\n.ic v(vx) = nan\n", "not a node voltage"),
    (".ic v(vx) = 0.69\n", "outside the conducting state"),
])
def test_missing_empty_or_garbled_seed_fails(write, message, tmp_path):
    path = tmp_path / "seed_cold.ic"
    if write is not None:
        path.write_text(write)
    with pytest.raises(DeckError, match=message):
        kitdeck.node_set(path, -40)


def standin_netlist(folder, curve):
    """The tc stand-in of yucca_bandgap as the netlist of a run."""
    path = folder / "cells.spice"
    path.write_text(".param vdd=3.3 vccd=1.8\n" + block(curve))
    return path


def test_seeded_run_of_the_tc_deck(tmp_path):
    # the whole seeded route on the stand-in: seeds at both ends, the sweep
    # down on a circuit of its own, fallbacks read from the log
    curve = line(0.6, 20e-6)
    netlist = standin_netlist(tmp_path, curve)
    found = kitdeck.seeded_run("tc", "", "", netlist, kitdeck.deck_body(TC), tmp_path / "run").figures
    assert found["tc_ppm"] == pytest.approx(20e-6 / 0.6 * 1e6, abs=1e-3)
    assert found["fallbacks_up"] == 0 and found["fallbacks_down"] == 0
    assert found["sweep_split_uv"] == pytest.approx(0, abs=1e-6)
    assert "v(vref)=0.6" in (tmp_path / "run/seed_hot.nodeset").read_text()
    assert "set tc_down_deck = down.sp" in (tmp_path / "run/.spiceinit").read_text()


def test_seeded_run_whose_seed_is_not_written_fails(tmp_path):
    # a deck without the node vref gives no seed of the conducting state
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".param vdd=3.3 vccd=1.8\n.subckt yucca_bandgap VDDA VSS VCCD EN VREF IBIAS\n"
                       "R1 VREF VSS 1k\n.ends\n")
    with pytest.raises(DeckError):
        kitdeck.seeded_run("tc", "", "", netlist, kitdeck.deck_body(TC), tmp_path / "run")


# ============================================================================
# Point by point
# ============================================================================

def test_pointwise_run_solves_every_grid_point(tmp_path):
    curve = parabola(0.61, -3e-7, 22.5)
    netlist = standin_netlist(tmp_path, curve)
    circuit = kitdeck.split(kitdeck.deck_body(TC))[0]
    temperatures = kitdeck.grid(TC)
    deck = kitdeck.compose("tc point by point", "", netlist, circuit + kitdeck.pointwise_control(temperatures))
    kitdeck.run(deck, tmp_path / "run", judged=False)
    found = kitdeck.pointwise_figures(tmp_path / "run", temperatures)
    reference = eval(curve.replace("temper", "27"))
    assert found["tc_ppm"] == pytest.approx((0.61 - eval(curve.replace("temper", "125"))) /
                                            (reference * 165) * 1e6, abs=1e-4)
    assert found["r3_margin_mv"] > 0


def points_file(path, values, temperatures=None):
    temperatures = temperatures or [-40 + 5 * index for index in range(len(values))]
    path.write_text("".join(f" {t:.10e}  {v:.10e}\n" for t, v in zip(temperatures, values)))
    return path


@pytest.mark.parametrize("margin, level, passes", [(1e-4, 0.6, True), (-1e-4, 0.6, False),
                                                   (0.01, 0.7199, True), (0.01, 0.7201, False)])
def test_pointwise_figures_need_every_point_conducting(margin, level, passes, tmp_path):
    # the last point's margin or the 60 C point's VREF just inside or outside
    temperatures = [-40 + 5 * index for index in range(34)]
    values = [0.6 + 1e-5 * index for index in range(34)]
    values[20] = level if level != 0.6 else values[20]
    points_file(tmp_path / "tc_points.txt", values)
    points_file(tmp_path / "tc_margins.txt", [0.01] * 33 + [margin])
    if passes:
        assert kitdeck.pointwise_figures(tmp_path, temperatures)["tc_ppm"] > 0
    else:
        with pytest.raises(DeckError, match="lie outside the conducting state"):
            kitdeck.pointwise_figures(tmp_path, temperatures)


def test_pointwise_run_retries_a_point_beside_it(tmp_path):
    # VREF is wrong only within 5 mC of 70 C, whatever gmin is, so the
    # solution at 70.01 C stands
    netlist = standin_netlist(tmp_path, "(temper > 69.995 && temper < 70.005 ? 0.8 : 0.6)")
    circuit = kitdeck.split(kitdeck.deck_body(TC))[0]
    temperatures = kitdeck.grid(TC)
    deck = kitdeck.compose("tc point by point", "", netlist, circuit + kitdeck.pointwise_control(temperatures))
    kitdeck.run(deck, tmp_path / "run", judged=False)
    assert kitdeck.pointwise_figures(tmp_path / "run", temperatures)["tc_ppm"] == pytest.approx(0, abs=1e-9)


def test_pointwise_figures_of_a_short_run_fail(tmp_path):
    temperatures = [-40 + 5 * index for index in range(34)]
    points_file(tmp_path / "tc_points.txt", [0.6] * 20)
    points_file(tmp_path / "tc_margins.txt", [0.01] * 20)
    with pytest.raises(DeckError, match="20 of the 34"):
        kitdeck.pointwise_figures(tmp_path, temperatures)


@pytest.mark.parametrize("shift, tilt, status", [
    (0.9e-6, 0, 0), (-0.9e-6, 0, 0), (1.1e-6, 0, 1), (-1.1e-6, 0, 1),
    (0, 0.99e-6, 0), (0, 1.02e-6, 1)])
def test_sweep_against_points(shift, tilt, status, tmp_path, capsys):
    # a shift of one point moves VREF there; a tilt that grows to `tilt` at
    # 125 C moves the TC by about tilt / (0.6 V * 165 C), 0.01 ppm/C at 1 uV
    values = [0.6 + 1e-5 * index for index in range(34)]
    moved = list(values)
    moved[20] += shift
    moved = [value + tilt * index / 33 for index, value in enumerate(moved)]
    sweep = points_file(tmp_path / "sweep.txt", values)
    alone = points_file(tmp_path / "alone.txt", moved)
    assert main(["tcpoints", str(sweep), str(alone), "--vref-uv", "1.05" if tilt else "1"]) == status
    out = capsys.readouterr().out
    assert f"vref_difference_uv = {max(abs(shift), abs(tilt)) * 1e6:.6g}"[:24] in out


@pytest.mark.parametrize("make", [
    lambda folder: (points_file(folder / "a.txt", [0.6] * 34), folder / "missing.txt"),
    lambda folder: (points_file(folder / "a.txt", [0.6] * 34), points_file(folder / "b.txt", [0.6] * 33)),
    lambda folder: (points_file(folder / "a.txt", [0.6] * 34),
                    (folder / "b.txt", (folder / "b.txt").write_text("-40 0.6 0.7\n"))[0]),
])
def test_sweep_against_points_of_missing_or_unequal_runs_fails(make, tmp_path, capsys):
    sweep, alone = make(tmp_path)
    assert main(["tcpoints", str(sweep), str(alone)]) == 2
    assert capsys.readouterr().err
