# ----------------------------------------------------------------------------
# test_mismatch.py  Prediction of sigma(VREF) from the sens bench
# ----------------------------------------------------------------------------

import math
import os
from pathlib import Path

import pytest

from tests.cases.mismatch_cases import BJT, FIGURES, GLOBAL, SIZING, sens_log
from yucca.characterise import SweepError
from yucca.characterise.__main__ import main
from yucca.characterise.mismatch import predict, read_figures, read_kit
from yucca.render import load_sizing

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / os.environ.get("PDK", "sky130A")


@pytest.fixture
def kit(tmp_path):
    folder = tmp_path / "kit" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    (folder / "models_global.spice").write_text(GLOBAL)
    (folder / "models_bjt.spice").write_text(BJT)
    return tmp_path / "kit"


@pytest.fixture
def sizing(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text(SIZING)
    return load_sizing(path)


@pytest.fixture
def sizing_file(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text(SIZING)
    return path


def write_log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def shares_of(prediction):
    return {share.name: share.share_pct for share in prediction.shares}


def test_shares_against_hand_calculation(tmp_path, kit, sizing):
    found = predict(sizing, read_figures(write_log(tmp_path, sens_log())), read_kit(kit))
    shares = shares_of(found)

    # MA: 12 mV um over sqrt(10 x 20), 0.5 %/mV over 4 units
    assert shares["MA"] == pytest.approx(0.5 / 2 * 12 / math.sqrt(200), rel=1e-9)
    # MNA: 8.2 mV um over sqrt(5 x 20), 0.3 %/mV over 2 units
    assert shares["MNA"] == pytest.approx(0.3 / math.sqrt(2) * 0.82, rel=1e-9)
    # M2: both segments, sqrt((0.2^2 + 0.4^2) / 4) x 0.8485 mV
    assert shares["M2"] == pytest.approx(math.sqrt(0.05) * 12 / math.sqrt(200), rel=1e-9)
    # R1: 2800 ohm units, two 50 ohm heads, body 2700 ohm
    body = 2700 * 0.0464 / math.sqrt(2.85 * 3.8)
    head = 50 * 0.063 / math.sqrt(2.85)
    unit = math.sqrt(body ** 2 + 2 * head ** 2) / 2800
    assert shares["R1"] == pytest.approx(0.5 * unit * 100 / math.sqrt(10), rel=1e-9)
    # Q1 one unit, Q2 eight, 0.13 x 1.662 % of IS each
    assert shares["Q1"] == pytest.approx(0.25 * 0.13 * 1.662, rel=1e-9)
    assert shares["Q2"] == pytest.approx(0.2 * 0.13 * 1.662 / math.sqrt(8), rel=1e-9)

    amplifier = math.hypot(shares["MA"], shares["MNA"])
    assert found.total("amplifier") == pytest.approx(amplifier, rel=1e-9)
    assert found.amp_offset_mv == pytest.approx(amplifier / 0.96, rel=1e-9)
    assert found.total() == pytest.approx(math.sqrt(sum(v ** 2 for v in shares.values())), rel=1e-9)
    assert found.left_out == ["yucca_bgr_core.M8"]


@pytest.mark.skipif(not KIT.is_dir(), reason="no kit at PDK_ROOT")
def test_constants_of_the_installed_kit():
    constants = read_kit(KIT)
    assert constants["nfet"] == pytest.approx(8.2e-3)
    assert constants["pfet"] == pytest.approx(12e-3)
    assert constants["body"] == pytest.approx(4.64e-2)
    assert constants["head"] == pytest.approx(6.3e-2)
    assert constants["pnp_is"] == pytest.approx(0.13 * 1.662e-2)


@pytest.mark.parametrize("head, fails", [(1399.9, False), (1400.0, True)], ids=["body left", "no body"])
def test_heads_must_leave_a_body(tmp_path, kit, sizing, head, fails):
    figures = dict(FIGURES, head_ohms_core_r1=str(head))
    path = write_log(tmp_path, sens_log(figures))
    if fails:
        with pytest.raises(SweepError, match="no body"):
            predict(sizing, read_figures(path), read_kit(kit))
    else:
        assert predict(sizing, read_figures(path), read_kit(kit)).total() > 0


@pytest.mark.parametrize("edit", [
    dict(drop=["sens_core_m2_2"]),
    dict(extra=["sens_core_m2_3 = 0.1"]),
    dict(drop=["sens_core_r1"]),
    dict(drop=["ohms_core_r1"]),
    dict(drop=["head_ohms_core_r1"]),
    dict(drop=["sens_core_q2"]),
    dict(drop=["offset_pct_per_mv"]),
    dict(drop=["sens_amp_ma_1", "sens_amp_mna_1"]),
    dict(figures=dict(FIGURES, offset_pct_per_mv="0")),
], ids=["segment missing", "segment extra", "resistor", "ohms", "head", "pnp", "offset",
        "no amplifier", "zero offset"])
def test_incomplete_figures_fail(tmp_path, kit, sizing, edit):
    path = write_log(tmp_path, sens_log(**edit))
    with pytest.raises(SweepError):
        predict(sizing, read_figures(path), read_kit(kit))


@pytest.mark.parametrize("text", [
    "",
    sens_log(extra=["sens_amp_ma_1 = fast"]),
    sens_log(extra=["sens_amp_ma_1 = 0.6"]),
    sens_log(extra=["sens_amp_mb_1 = nan"]),
], ids=["empty", "text", "repeated", "nan"])
def test_garbled_logs_fail(tmp_path, text):
    with pytest.raises(SweepError):
        read_figures(write_log(tmp_path, text))


def test_repeated_equal_figure_is_one(tmp_path):
    figures = read_figures(write_log(tmp_path, sens_log(extra=["sens_amp_ma_1 = 0.5"])))
    assert figures["sens_amp_ma_1"] == 0.5


@pytest.mark.parametrize("file, text", [
    ("models_global.spice", GLOBAL.replace("sw_mm_vth0_sky130_fd_pr__pfet", "sw_mm_vth0_sky130_fd_pr__pfot")),
    ("models_global.spice", GLOBAL.replace("4.640e-02", "four")),
    ("models_bjt.spice", BJT.replace("mm_is", "mm_ix")),
    ("models_bjt.spice", BJT.replace("W3p40L3p40", "W1p00L1p00")),
], ids=["coefficient", "garbled value", "pnp factor", "pnp cell"])
def test_kit_without_a_constant_fails(kit, file, text):
    (kit / "libs.tech/combined/continuous" / file).write_text(text)
    with pytest.raises(SweepError):
        read_kit(kit)


def test_missing_inputs_fail(tmp_path, kit, sizing):
    with pytest.raises(SweepError):
        read_figures(tmp_path / "none.log")
    with pytest.raises(SweepError):
        read_kit(tmp_path / "nokit")


def test_command_line(tmp_path, kit, sizing_file, capsys):
    sizing = sizing_file
    log = write_log(tmp_path, sens_log())
    assert main(["mismatch", str(log), "--sizing", str(sizing), "--kit", str(kit)]) == 0
    out = capsys.readouterr().out
    assert "predicted_sigma_pct = " in out and "amp_offset_mv = " in out
    assert out.count("* - amplifier") == 3

    assert main(["mismatch", str(tmp_path / "none.log"), "--sizing", str(sizing), "--kit", str(kit)]) == 2
    assert main(["mismatch", str(log), "--sizing", str(tmp_path / "none.toml"), "--kit", str(kit)]) == 2
    assert main(["mismatch", str(log), "--sizing", str(sizing), "--kit", str(tmp_path / "nokit")]) == 2


VALUES = """row,where,value,unit,netlist
mc_sigma_m40c,"tt, sigma/mean of 500 samples",0.0058,,schematic
mc_sigma_27c,"tt, sigma/mean of 500 samples",0.0057,,schematic
mc_sigma_125c,"tt, sigma/mean of 500 samples",0.0059,,schematic
mc_conducting,tt sample 1,1.0,,schematic
"""

DOC = """Heading

.. mc500 begin

old text

.. mc500 end

Tail
"""


def monte_carlo_folder(tmp_path, values=VALUES, temperatures=("-40.0", "27.0", "125.0")):
    folder = tmp_path / "mc500"
    (folder / "mc_tt" / "spec").mkdir(parents=True)
    (folder / "mc_tt" / "spec" / "values.csv").write_text(values)
    for temperature in temperatures:
        run = folder / "sens_tt" / "spec" / "sens" / f"tt_temp_{temperature}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(sens_log())
    return folder


def with_document(tmp_path, text):
    """A document to write into, and the mc500 command line that does it."""
    doc = tmp_path / "doc.rst"
    doc.write_text(text)
    return doc, ["mc500", str(monte_carlo_folder(tmp_path)), "--corners", "tt", "--doc", str(doc)]


def test_monte_carlo_into_a_document(tmp_path, kit, sizing_file, capsys):
    sizing = sizing_file
    doc, arguments = with_document(tmp_path, DOC)
    folder = tmp_path / "mc500"
    arguments += ["--sizing", str(sizing), "--kit", str(kit), "--commit", "commit 0000000"]
    assert main(arguments) == 0
    text = doc.read_text()
    assert "old text" not in text and text.startswith("Heading") and text.endswith("Tail\n")
    assert "at commit 0000000" in text and text.count("   * - tt") == 3
    # measured 0.57 % against the prediction of the sens log, both printed
    predicted = predict(load_sizing(sizing), read_figures(folder / "sens_tt/spec/sens/tt_temp_27.0/run.log"),
                        read_kit(kit)).total()
    assert f"{0.57:.3f}" in text and f"{0.57 / predicted:.3f}" in text
    capsys.readouterr()


@pytest.mark.parametrize("values", [
    VALUES.replace("500 samples", "40 samples"),
    VALUES.replace('mc_sigma_125c,"tt, sigma/mean of 500 samples",0.0059,,schematic\n', ""),
    VALUES.replace("0.0057", "wide"),
    VALUES.replace("0.0057", "0"),
    VALUES + 'mc_sigma_27c,"tt, sigma/mean of 500 samples",0.0057,,schematic\n',
    VALUES.replace('"tt, sigma', '"ss, sigma'),
], ids=["sample count", "row missing", "text", "zero", "twice", "corner"])
def test_monte_carlo_bad_values_fail(tmp_path, kit, sizing_file, values):
    sizing = sizing_file
    folder = monte_carlo_folder(tmp_path, values=values)
    assert main(["mc500", str(folder), "--corners", "tt", "--sizing", str(sizing), "--kit", str(kit)]) == 2


def test_monte_carlo_missing_runs_fail(tmp_path, kit, sizing_file):
    sizing = sizing_file
    folder = monte_carlo_folder(tmp_path, temperatures=("-40.0", "27.0"))
    assert main(["mc500", str(folder), "--corners", "tt", "--sizing", str(sizing), "--kit", str(kit)]) == 2
    assert main(["mc500", str(tmp_path / "none"), "--corners", "tt", "--sizing", str(sizing),
                 "--kit", str(kit)]) == 2


def test_monte_carlo_two_runs_at_one_temperature_fail(tmp_path, kit, sizing_file):
    sizing = sizing_file
    folder = monte_carlo_folder(tmp_path, temperatures=("-40.0", "27.0", "27", "125.0"))
    assert main(["mc500", str(folder), "--corners", "tt", "--sizing", str(sizing), "--kit", str(kit)]) == 2


@pytest.mark.parametrize("doc", [
    DOC.replace(".. mc500 end\n", ""),
    DOC + ".. mc500 begin\n",
    ".. mc500 end\n" + DOC.replace(".. mc500 end\n", ""),
], ids=["no end", "two begins", "end first"])
def test_monte_carlo_document_needs_one_section(tmp_path, kit, sizing_file, doc):
    path, arguments = with_document(tmp_path, doc)
    assert main(arguments + ["--sizing", str(sizing_file), "--kit", str(kit)]) == 2
    assert path.read_text() == doc
