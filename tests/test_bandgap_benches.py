# ----------------------------------------------------------------------------
# test_bandgap_benches.py  Block benches held against second calculations
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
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
    found = re.findall(rf"^{name} = (\S+)$", (run / "run.log").read_text(), re.MULTILINE)
    assert len(found) == 1, f"{name}: {len(found)} lines in {run / 'run.log'}"
    return float(found[0])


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
