# ----------------------------------------------------------------------------
# test_bandgap_benches.py  Block benches held against second calculations
# ----------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from yucca.characterise import box_tc, read_sweep, sweeps
from yucca.characterise.tc import grid_tc
from yucca.characterise.mismatch import read_kit
from yucca.render import render_all, write_netlists

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/bandgap.toml"


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    rendered, _ = render_all(ROOT / "design/sizing.toml", ROOT / "design/templates")
    write_netlists(rendered, folder)
    return folder


def simulate(bench, corner, netlists, out, config=CONFIG):
    """One bench at one corner through the sign-off command; its run folder."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    command = ["signoff", "sim", config, bench, "--corner", corner, "--schematic",
               "-D", f"netlists={netlists}", "--out", str(out), "-j", "1"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return out / "spec" / bench / corner


def figure(run, name):
    """The one value printed under a name."""
    found = figures(run, name)
    assert len(found) == 1, f"{name}: {len(found)} lines in {run}"
    return found[0]


@pytest.fixture(scope="module")
def tc_tt(netlists, tmp_path_factory):
    return simulate("tc", "tt", netlists, tmp_path_factory.mktemp("tc"))


def test_box_method_matches_tc_bench(tc_tt):
    # The module takes the grid that the bench wrote: the bench's own
    # method to 1e-6 ppm/C, and plain linear interpolation at 27 C with
    # the grid's extremes to 0.02 ppm/C.
    temperatures, values = read_sweep(tc_tt / "tc_points.txt")
    assert temperatures == [-40 + 5 * index for index in range(34)]
    assert grid_tc(temperatures, values).tc_ppm == pytest.approx(figure(tc_tt, "tc_ppm"), abs=1e-6)
    assert box_tc(temperatures, values) == pytest.approx(figure(tc_tt, "tc_ppm"), abs=0.02)


def test_sweep_up_continues_from_the_point_before(tc_tt):
    # Under signoff's ngbehavior=hsa every point would be solved from
    # nothing; the sweep up must solve only its first point that way.
    found = {sweep.start: sweep for sweep in sweeps.read((tc_tt / "run.log").read_text(), seeded=False)}
    assert found[-40].first_solves == 1 and found[-40].solves == 1
    assert figure(tc_tt, "fallbacks_up") == 0


@pytest.mark.xfail(strict=True, reason="a sweep that starts at 15 C or above falls back to a full solve "
                                       "at its second and third points, whatever the step")
def test_sweep_down_continues_from_the_point_before(tc_tt):
    assert figure(tc_tt, "fallbacks_down") == 0


def test_sweep_matches_every_point_solved_alone(tc_tt, netlists, tmp_path):
    # The point-by-point solve of the same grid at tt on the combined set:
    # VREF within 1 uV at every point and the TC within 0.01 ppm/C.
    alone = simulate("tc_points", "tt", netlists, tmp_path / "points", config="signoff/tc_study.toml")
    command = [sys.executable, "-m", "yucca.characterise", "tcpoints", str(tc_tt / "tc_points.txt"),
               str(alone / "tc_points.txt")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert float(re.search(r"vref_difference_uv = (\S+)", result.stdout).group(1)) < 1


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
    # The disabled block solves slowly at the bench's tight tolerances
    # (318 s), which the state check does not need.
    ("line", WHOLE_BLOCK_OFF + [(".option reltol=1e-6 vntol=1e-9\n", "")], {"line_reg_pct_per_v": 1000}),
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


def design_ratio(devices, name, against):
    """Current ratio of two devices of one kind from their sizes."""
    def strength(entry):
        return entry["units"] * entry["w"] / (entry["l"] * entry["stack"])
    return strength(devices[name]) / strength(devices[against])


def test_amp_bias_ratios_recomputed(netlists, tmp_path):
    # The deck's ratio errors against the currents it prints and the design
    # ratios of the sizing file: tail and reference branch against M2, sinks
    # against the diode MRN, and each folding branch a sink less half the
    # tail, in units of the reference current.
    with open(ROOT / "design/sizing.toml", "rb") as handle:
        sizing = tomllib.load(handle)
    core = sizing["yucca_bgr_core"]["devices"]
    amp = sizing["yucca_error_amp"]["devices"]
    tail = design_ratio({**amp, "M2": core["M2"]}, "MTAIL", "M2")
    reference = design_ratio({**amp, "M2": core["M2"]}, "MR", "M2")
    sink = design_ratio(amp, "MNA", "MRN")
    branch = sink - tail / reference / 2
    assert (tail, reference, sink, branch) == (0.5, 0.125, 4, 2)

    run = simulate_config(CONFIG, "amp", tmp_path / "amp", netlists)
    current = {name: figure(run, f"{name}_ua") for name in
               ("core", "tail", "ref", "diode", "sink_a", "sink_b", "branch_a", "branch_b")}
    ratios = [current["tail"] / current["core"] / tail,
              current["ref"] / current["core"] / reference,
              current["sink_a"] / current["diode"] / sink,
              current["sink_b"] / current["diode"] / sink,
              current["branch_a"] / current["diode"] / branch,
              current["branch_b"] / current["diode"] / branch]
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


def deck_lists(deck):
    """The ( ... ) word lists that a deck sets, by variable name."""
    text = (ROOT / deck).read_text()
    return {name: words.split() for name, words in re.findall(r"^set (\w+)\s*=\s*\(([^)]*)\)", text, re.MULTILINE)}


def test_sens_groups_follow_the_sizing_file():
    # The deck moves every unit and segment of each group it names, so its
    # tables must agree with design/sizing.toml.
    with open(ROOT / "design/sizing.toml", "rb") as handle:
        sizing = tomllib.load(handle)
    lists = deck_lists("benches/sens.sp")
    cells = {"core": "yucca_bgr_core", "amp": "yucca_error_amp"}
    assert len({len(lists[key]) for key in ("names", "paths", "models", "units", "stacks")}) == 1
    for name, path, model, units, stacks in zip(*(lists[key] for key in
                                                  ("names", "paths", "models", "units", "stacks"))):
        prefix, device = name.split("_", 1)
        entry = sizing[cells[prefix]]["devices"][device.upper()]
        assert path.split(".")[0] == f"x{prefix}" and path.endswith(f".x{device}"), name
        assert (model, int(units), int(stacks)) == (entry["kind"], entry["units"], entry["stack"]), name
    resistors = sizing["yucca_bgr_core"]["resistors"]
    assert [name.upper() for name in lists["strings"]] == [key for key in resistors if key.startswith("R")]
    assert len(lists["q1"]) == 1 and len(lists["q2"]) == sizing["yucca_bgr_core"]["pnp"]["n"]


def test_sens_bench_against_offset_bench(netlists, tmp_path):
    # The bench's forced offset is the offset bench's run, every group is put
    # back at the end, and a common change of every resistor string leaves
    # VREF, a ratio of resistors, nearly where it was.
    sens = simulate("sens", "tt", netlists, tmp_path / "sens")
    offset = simulate("offset", "tt", netlists, tmp_path / "offset")
    assert figure(sens, "offset_pct_per_mv") == pytest.approx(figure(offset, "vref_shift_pct_per_mv"), abs=1e-4)
    assert abs(figure(sens, "restored_pct")) < 1e-5
    strings = sum(figure(sens, f"sens_core_r{index}") for index in range(1, 5))
    assert abs(strings) < 0.05
    assert figure(sens, "sens_amp_ma_1") == pytest.approx(-figure(sens, "sens_amp_mb_1"), rel=0.02)


def sample_sigma(run_folder, name):
    values = []
    for run in sorted(run_folder.iterdir()):
        values += figures(run, name)
    assert len(values) == 40, f"{name}: {len(values)} samples"
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)), mean


def test_unit_spread_against_kit_constants(netlists, tmp_path):
    # The constants that the prediction reads from the kit, against the
    # spread of 40 lone units. A 40-sample sigma scatters by about 11 %. The
    # PNP's BF spread, which the prediction leaves out, lifts its VBE spread
    # by about a quarter.
    command = ["signoff", "sim", CONFIG, "mc_units", "--corner", "tt", "--schematic", "--samples", "40",
               "-D", f"netlists={netlists}", "--out", str(tmp_path / "out"), "-j", "2"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    runs = tmp_path / "out" / "spec" / "mc_units"
    kit = read_kit(Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A"))

    expected = {"delvto_p_mv": kit["pfet"] * 1e3 / math.sqrt(10 * 20),
                "delvto_n_mv": kit["nfet"] * 1e3 / math.sqrt(3.5 * 20)}
    for name, sigma in expected.items():
        assert 0.7 < sample_sigma(runs, name)[0] / sigma < 1.4, name
    spread, ohms = sample_sigma(runs, "r_unit_ohm")
    head = figures(sorted(runs.iterdir())[0], "head_ohm")[0]
    body = (ohms - 2 * head) * kit["body"] / math.sqrt(2.85 * 3.8)
    unit = math.hypot(body, math.sqrt(2) * head * kit["head"] / math.sqrt(2.85))
    assert 0.7 < spread / unit < 1.4
    thermal = 8.617333e-5 * 300.15 * 1e3
    assert 0.8 < sample_sigma(runs, "vbe_mv")[0] / (thermal * kit["pnp_is"]) < 1.6


def nominal(config, bench, out, netlists=None):
    """One run of a bench without mismatch at tt; its run folder."""
    command = ["signoff", "sim", str(config), bench, "--corner", "tt", "--schematic", "--samples", "0",
               "--out", str(out), "-j", "1"]
    if netlists is not None:
        command += ["-D", f"netlists={netlists}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return out / "spec" / bench / "tt"


def test_mc_conducting_state_at_its_limits(netlists, tmp_path):
    # Each bound of the conducting state moved just past the figure of the
    # nominal run, and just short of it: VREF against the window, whose
    # extremes over the sweep lie at the three points within 0.1 mV, and
    # the least drop across R3 against its floor of VT ln 8.
    run = nominal(CONFIG, "mc", tmp_path / "nominal", netlists)
    assert figure(run, "conducting") == 1 and figure(run, "resolved_points") == 0
    vrefs = [figure(run, name) for name in ("vref_m40c", "vref_27c", "vref_125c")]
    drops = [figure(run, f"r3_drop_{name}_mv") for name in ("m40c", "27c", "125c")]
    thermal = [8.617333e-5 * (celsius + 273.15) * math.log(8) * 1e3 for celsius in (-40, 27, 125)]
    least = min(drop / volts for drop, volts in zip(drops, thermal))
    cases = [("let bounds[0] = 0.48", f"let bounds[0] = {min(vrefs) + 1e-4:.5f}", 0),
             ("let bounds[0] = 0.48", f"let bounds[0] = {min(vrefs) - 1e-4:.5f}", 1),
             ("let bounds[1] = 0.72", f"let bounds[1] = {max(vrefs) - 1e-4:.5f}", 0),
             ("let bounds[1] = 0.72", f"let bounds[1] = {max(vrefs) + 1e-4:.5f}", 1),
             ("let floor = 0.5 *", f"let floor = {least + 1e-3:.4f} *", 0),
             ("let floor = 0.5 *", f"let floor = {least - 1e-3:.4f} *", 1)]
    for number, (old, new, expected) in enumerate(cases):
        config = variant("mc", [(old, new)], netlists, tmp_path / f"variant{number}")
        moved = nominal(config, "mc", tmp_path / f"out{number}")
        assert figure(moved, "conducting") == expected, new
        # a point outside is solved once more and keeps its VREF
        assert (figure(moved, "resolved_points") > 0) == (expected == 0), new
        assert figure(moved, "vref_27c") == pytest.approx(vrefs[1], abs=1e-6)


def test_mc_disabled_block_is_not_conducting(netlists, tmp_path):
    config = variant("mc", WHOLE_BLOCK_OFF, netlists, tmp_path / "variant")
    run = nominal(config, "mc", tmp_path / "out")
    # every point lies outside; the first is solved again, still outside,
    # and the sample stops there
    assert figure(run, "conducting") == 0
    assert figure(run, "resolved_points") == 1
    assert figure(run, "outside_points") == 34
    assert abs(figure(run, "vref_27c")) < 0.05
