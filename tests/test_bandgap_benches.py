# ----------------------------------------------------------------------------
# test_bandgap_benches.py  Block benches held against second calculations
# ----------------------------------------------------------------------------

import json
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from yucca.characterise import box_tc, read_sweep
from yucca.render import render_all, write_netlists

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/bandgap.toml"


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    rendered, _ = render_all(ROOT / "design/sizing.toml", ROOT / "design/templates")
    write_netlists(rendered, folder)
    return folder


def simulate(bench, corner, netlists, out):
    """One bench at one corner through the sign-off command; its run folder."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--schematic",
               "-D", f"netlists={netlists}", "--out", str(out), "-j", "1"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return out / "spec" / bench / corner


def figure(run, name):
    """The one value printed under a name."""
    found = figures(run, name)
    assert len(found) == 1, f"{name}: {len(found)} lines in {run}"
    return found[0]


def test_box_method_matches_tc_bench(netlists, tmp_path):
    # The bench takes VREF at 27 C from an operating point, the module
    # interpolates it between 25 and 30 C of the same sweep.
    run = simulate("tc", "tt", netlists, tmp_path / "tc")
    temperatures, values = read_sweep(run / "tc_up.txt")
    assert temperatures[0] == -40 and temperatures[-1] == 125 and len(values) == 34
    assert box_tc(temperatures, values) == pytest.approx(figure(run, "tc_ppm"), abs=0.5)


def test_forced_offset_sensitivity(netlists, tmp_path):
    # Finding R7: 1 mV at the amplifier input moves VREF by 0.96 % in an
    # ideal-loop core. A rise at the VY input must lower VREF.
    run = simulate("offset", "tt", netlists, tmp_path / "offset")
    shift = figure(run, "vref_shift_pct_per_mv")
    assert shift == pytest.approx(-0.96, abs=0.1)


def figures(run, name):
    """Every value printed under a name by the deck or its post script, in order."""
    logs = [run / "run.log"] + ([run / "post.log"] if (run / "post.log").exists() else [])
    text = "".join(log.read_text() for log in logs)
    found = re.findall(rf"^{name}\s*=\s*(\S+)$", text, re.MULTILINE)
    assert found, f"{name}: no line in {', '.join(map(str, logs))}"
    return [float(value) for value in found]


def variant(bench, edits, netlists, folder):
    """A configuration holding one bench whose deck has the edits applied."""
    with open(ROOT / CONFIG, "rb") as handle:
        entry = next(item for item in tomllib.load(handle)["bench"] if item["name"] == bench)
    deck = (ROOT / entry["deck"]).read_text()
    for old, new in edits:
        assert deck.count(old) == 1, f"{old!r} in {entry['deck']}"
        deck = deck.replace(old, new)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{bench}.sp").write_text(deck)
    lines = [f'include = "{ROOT / "signoff/bandgap.limits.toml"}"',
             "[library]",
             'cells = ["yucca_bandgap", "yucca_bgr_core", "yucca_error_amp", "yucca_level_shifter"]',
             'layout = ""',
             f'schematic = "{netlists}/{{cell}}.spice"',
             "[[bench]]",
             f'name = "{bench}"',
             f'deck = "{folder / (bench + ".sp")}"']
    if "post" in entry:
        lines.append(f"post = {json.dumps(entry['post'])}")
    config = folder / "variant.toml"
    config.write_text("\n".join(lines) + "\n")
    return config


def simulate_config(config, bench, out, netlists=None, missed=False):
    """One bench at tt, 3.3 V and 27 C; its only run folder. The command
    exits 1 when a binding row is missed, 0 for a missed stretch row."""
    command = ["signoff", "sim", str(config), bench, "--corner", "tt", "--schematic",
               "--at", "temp=27", "--at", "vdd=3.3", "--out", str(out), "-j", "1"]
    if netlists is not None:
        command += ["-D", f"netlists={netlists}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    allowed = (0, 1) if missed else (0,)
    assert result.returncode in allowed, result.stdout[-2000:] + result.stderr[-2000:]
    if missed:
        assert "missed on the schematic" in result.stdout, result.stdout[-2000:]
    runs = sorted((out / "spec" / bench).iterdir())
    assert len(runs) == 1, runs
    return runs[0]


# The block is left disabled: EN low for the whole block, or the ideal enable
# levels swapped where core and amplifier stand side by side.
WHOLE_BLOCK_OFF = [("VEN  en   0 {vccd}", "VEN  en   0 0")]
SIDE_BY_SIDE_OFF = [("VEN  en_hv  0 {vdd}", "VEN  en_hv  0 0"),
                    ("VENB enb_hv 0 0", "VENB enb_hv 0 {vdd}")]


@pytest.mark.parametrize("bench, edits, expected", [
    ("psrr", WHOLE_BLOCK_OFF, {"psrr_100hz_db": 0, "psrr_1mhz_db": 0}),
    ("line", WHOLE_BLOCK_OFF, {"line_reg_pct_per_v": 1000}),
    ("amp", SIDE_BY_SIDE_OFF, {"gain_db": 0, "bias_ratio_err_pct": 1000}),
    ("loop", SIDE_BY_SIDE_OFF, {"pm_deg": 0}),
])
def test_disabled_block_fails_its_rows(bench, edits, expected, netlists, tmp_path):
    # A disabled block rejects the supply by about 156 dB, so without the
    # operating-point check the psrr rows would pass.
    config = variant(bench, edits, netlists, tmp_path / "variant")
    run = simulate_config(config, bench, tmp_path / "out", missed=True)
    for name, value in expected.items():
        assert all(found == value for found in figures(run, name)), name


def test_amp_bias_ratios_recomputed(netlists, tmp_path):
    # The deck's ratio errors against the currents it prints: tail and
    # reference branch a quarter of M2, sinks 1.5 times the diode current,
    # folding branches equal to it.
    run = simulate_config(CONFIG, "amp", tmp_path / "amp", netlists)
    current = {name: figure(run, f"{name}_ua") for name in
               ("core", "tail", "ref", "diode", "sink_a", "sink_b", "branch_a", "branch_b")}
    ratios = [current["tail"] / current["core"] / 0.25,
              current["ref"] / current["core"] / 0.25,
              current["sink_a"] / current["diode"] / 1.5,
              current["sink_b"] / current["diode"] / 1.5,
              current["branch_a"] / current["diode"],
              current["branch_b"] / current["diode"]]
    expected = [abs(ratio - 1) * 100 for ratio in ratios]
    assert figures(run, "bias_ratio_err_pct") == pytest.approx(expected, abs=0.01)
    assert current["branch_a"] == pytest.approx(current["sink_a"] - current["tail"] / 2, rel=1e-3)


def test_loop_probe_matches_inductor_break(netlists, tmp_path):
    # The probe's margin and unity-gain frequency against a plain AC run of
    # the same loop broken at GATE by 1e12 H and 1e12 F, with a replica core
    # loading the amplifier output. Without the replica the break reads about
    # 49 degrees at 343 kHz.
    probe = simulate_config(CONFIG, "loop", tmp_path / "loop", netlists)
    broken = simulate_config(CONFIG, "loop_lc", tmp_path / "loop_lc", netlists)
    assert figures(probe, "pm_deg")[0] == pytest.approx(figures(broken, "pm_lc_deg")[0], abs=3)
    assert figures(probe, "ugf_khz")[0] == pytest.approx(figures(broken, "ugf_lc_khz")[0], rel=0.1)
