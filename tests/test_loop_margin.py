# ----------------------------------------------------------------------------
# test_loop_margin.py  Double-injection loop gain, margin and poles
# ----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys

import pytest

from tests.cases.loop_cases import (decades, garbled, notched, one_pole, rising, rotated, two_pole,
                                    write_ideal_deck, write_probe)
from yucca.characterise import SweepError
from yucca.characterise.__main__ import main
from yucca.characterise.loop import Probe, loop_gain, margin, read_probe

# A0 = 1000, p1 = 100 Hz, p2 = 1 MHz. With x = f^2, |T| = 1 is
#   x^2 / (p1^2 p2^2) + x (1 / p1^2 + 1 / p2^2) + 1 - A0^2 = 0
#   1e-16 x^2 + 1.000000001e-4 x - 999999 = 0, x = 9.90194e9, f_c = 99.508 kHz
#   PM = 180 - atan(995.085) - atan(0.0995085) = 180 - 89.942 - 5.683 = 84.375 deg
TWO_POLE = two_pole(1000, 100, 1e6)
TWO_POLE_PM  = 84.375
TWO_POLE_UGF = 99.508

# ============================================================================
# Helpers
# ============================================================================


def run(argv, capsys):
    """Exit code, printed figures by name and the stderr lines."""
    try:
        code = main(argv)
    except SystemExit as exit:
        code = exit.code
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, equals, value = line.split()
        assert equals == "=" and name not in figures
        figures[name] = float(value)
    return code, figures, captured.err.strip().splitlines()


def loop_run(tmp_path, capsys, loop, frequencies=None, **options):
    path = write_probe(tmp_path / "loop_probe.txt", frequencies or decades(), loop, **options)
    return run(["loop", str(path)], capsys)


# ============================================================================
# Margin
# ============================================================================


def test_two_pole_margin(tmp_path, capsys):
    code, figures, errors = loop_run(tmp_path, capsys, TWO_POLE)
    assert code == 0 and errors == []
    assert list(figures) == ["pm_deg", "ugf_khz", "loop_gain_db", "crossings",
                             "pole_vx_mhz", "pole_vy_mhz"]
    assert figures["pm_deg"] == pytest.approx(TWO_POLE_PM, abs=1.0)
    assert figures["ugf_khz"] == pytest.approx(TWO_POLE_UGF, rel=0.01)
    assert figures["loop_gain_db"] == pytest.approx(60.0, abs=1e-3)
    assert figures["crossings"] == 1


def test_loading_is_combined_out(tmp_path):
    # Zo / Zi = 0.5: tv alone is 1.5 T + 0.5, which reads 110.8 deg at 156.6 kHz
    path = write_probe(tmp_path / "loop_probe.txt", decades(), TWO_POLE, ratio=0.5)
    probe = read_probe(path)
    combined = margin(probe.frequencies, loop_gain(probe))
    voltage_only = margin(probe.frequencies, probe.tv)
    assert combined.pm_deg == pytest.approx(TWO_POLE_PM, abs=1.0)
    assert combined.ugf_hz / 1e3 == pytest.approx(TWO_POLE_UGF, rel=0.01)
    assert voltage_only.pm_deg - TWO_POLE_PM > 20
    assert voltage_only.ugf_hz / 1e3 > 1.5 * TWO_POLE_UGF


def test_combination_of_driver_and_load():
    # tv = A + Zo / Zi and ti = (A + 1) Zi / Zo combine to A Zi / (Zo + Zi)
    gain, output, load = complex(40, -25), complex(300, 80), complex(1e3, -400)
    tv, ti = gain + output / load, (gain + 1) * load / output
    probe = Probe([1.0], [tv], [ti], [1], [1], True)
    assert loop_gain(probe)[0] == pytest.approx(gain * load / (output + load), rel=1e-12)


@pytest.mark.parametrize("loop, frequencies, crossings", [
    (two_pole(0.5, 100, 1e6), None, 0),
    (TWO_POLE, decades(stop=1e4), 0),
    (notched(TWO_POLE, 10e3, 10), None, 3),
    (notched(TWO_POLE, 10e3, 10), decades(stop=3e4), 2),
    (rising, None, 2),
    (two_pole(-1000, 100, 1e6), None, 1),
])
def test_failing_margin_prints_zero(tmp_path, capsys, loop, frequencies, crossings):
    # input poles at 1 kHz, so that the short sweeps reach them
    code, figures, errors = loop_run(tmp_path, capsys, loop, frequencies,
                                     hx=one_pole(-0.3, 1e3), hy=one_pole(-0.8, 1e3))
    assert code == 0
    assert figures["pm_deg"] == 0
    assert "ugf_khz" not in figures
    assert figures["crossings"] == crossings
    assert len(errors) == 1 and "phase margin 0" in errors[0]


def test_disabled_operating_point(tmp_path, capsys):
    path = write_probe(tmp_path / "loop_probe.txt", decades(), TWO_POLE, enabled=0)
    try:
        code = main(["loop", str(path)])
    finally:
        captured = capsys.readouterr()
    assert code == 0
    assert captured.out == "pm_deg = 0\n"
    assert "not the enabled" in captured.err


@pytest.mark.parametrize("a0, holds", [(1.01, True), (0.99, False)])
def test_start_just_either_side_of_unity(tmp_path, capsys, a0, holds):
    # a single pole at 100 Hz: |T| = 1 at 100 sqrt(1.01^2 - 1) = 14.2 Hz, PM = 171.9 deg
    code, figures, _ = loop_run(tmp_path, capsys, two_pole(a0, 100, 1e9))
    assert code == 0
    assert figures["pm_deg"] == (pytest.approx(171.9, abs=1.0) if holds else 0)


@pytest.mark.parametrize("degrees, holds", [(89, True), (91, False)])
def test_start_just_either_side_of_negative_feedback(tmp_path, capsys, degrees, holds):
    # a rotation by 89 deg leaves 84.375 - 89 = -4.6 deg, still a figure
    code, figures, _ = loop_run(tmp_path, capsys, rotated(TWO_POLE, degrees))
    assert code == 0
    assert figures["pm_deg"] == (pytest.approx(TWO_POLE_PM - degrees, abs=1.0) if holds else 0)


def test_phase_unwraps_past_minus_180(tmp_path, capsys):
    # three poles at 1 kHz, A0 = 100: f_c = 1 kHz x sqrt(100^(2/3) - 1) = 4.537 kHz,
    # PM = 180 - 3 atan(4.537) = 180 - 3 x 77.57 = -52.7 deg
    def three_pole(f):
        return 100 / (1 + 1j * f / 1e3) ** 3
    code, figures, _ = loop_run(tmp_path, capsys, three_pole)
    assert code == 0
    assert figures["ugf_khz"] == pytest.approx(4.537, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(-52.7, abs=1.0)


# ============================================================================
# Input poles
# ============================================================================


@pytest.mark.parametrize("vx_pole, vy_pole", [(2e6, 20e6), (20e6, 2e6)])
def test_input_poles_in_either_order(tmp_path, capsys, vx_pole, vy_pole):
    code, figures, _ = loop_run(tmp_path, capsys, TWO_POLE,
                                hx=one_pole(-0.3, vx_pole), hy=one_pole(-0.8, vy_pole))
    assert code == 0
    assert figures["pole_vx_mhz"] == pytest.approx(vx_pole / 1e6, rel=0.01)
    assert figures["pole_vy_mhz"] == pytest.approx(vy_pole / 1e6, rel=0.01)


def test_input_pole_is_the_first_fall(tmp_path, capsys):
    # a notch 40 dB deep at 1 MHz comes before the pole at 100 MHz
    dipped = notched(one_pole(-0.3, 100e6), 1e6, 50)
    code, figures, _ = loop_run(tmp_path, capsys, TWO_POLE, hx=dipped, hy=one_pole(-0.8, 100e6))
    assert code == 0
    assert 0.3 < figures["pole_vx_mhz"] < 1.0
    assert figures["pole_vy_mhz"] == pytest.approx(100, rel=0.01)


def test_input_pole_beyond_the_sweep_fails(tmp_path, capsys):
    code, figures, errors = loop_run(tmp_path, capsys, TWO_POLE, hx=one_pole(-0.3, 10e9))
    assert code == 2
    assert "pole_vx_mhz" not in figures
    assert figures["pm_deg"] == pytest.approx(TWO_POLE_PM, abs=1.0)
    assert "pole_vy_mhz" in figures
    assert len(errors) == 1 and "GATE to VX" in errors[0]


def test_input_pole_of_a_zero_transfer_fails(tmp_path, capsys):
    code, figures, errors = loop_run(tmp_path, capsys, TWO_POLE, hy=lambda f: 0j)
    assert code == 2
    assert "pole_vy_mhz" not in figures and "pole_vx_mhz" in figures
    assert "GATE to VY" in errors[0]


# ============================================================================
# Bad inputs
# ============================================================================

GARBLED = ["empty", "blank", "single", "fourteen", "text", "nan", "inf", "mismatch", "half",
           "imaginary", "varies", "gap", "falling", "repeated", "zero"]


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_file_exits_2(tmp_path, capsys, case):
    path = tmp_path / "loop_probe.txt"
    path.write_text(garbled(case))
    with pytest.raises(SweepError, match="loop_probe.txt"):
        read_probe(path)
    code, figures, errors = run(["loop", str(path)], capsys)
    assert code == 2
    assert figures == {}
    assert len(errors) == 1


def test_missing_file_exits_2(tmp_path, capsys):
    code, figures, errors = run(["loop", str(tmp_path / "absent.txt")], capsys)
    assert code == 2 and figures == {} and "absent.txt" in errors[0]


def test_undefined_combination_exits_2(tmp_path, capsys):
    # tv + ti + 2 = 0 at one frequency
    path = write_probe(tmp_path / "loop_probe.txt", decades(), TWO_POLE)
    lines = path.read_text().splitlines()
    fields = lines[3].split()
    fields[1:3], fields[4:6] = ["-1", "0"], ["-1", "0"]
    lines[3] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    code, figures, errors = run(["loop", str(path)], capsys)
    assert code == 2 and figures == {} and "not finite" in errors[0]


# ============================================================================
# ngspice
# ============================================================================


def test_ideal_loop_in_ngspice(tmp_path, capsys):
    # T0 = gm1 R1 gm2 R2 RL / (RO + RL) = 1000 x 20 x 0.5 = 1e4, p1 = 100 Hz,
    # p2 = 1 MHz. As f_c >> p1, u = f / p2 solves u^2 (1 + u^2) = (T0 p1 / p2)^2 = 1:
    #   u^2 = (sqrt(5) - 1) / 2 = 0.618034, u = 0.786151, f_c = 786.15 kHz
    #   PM = 180 - atan(7861.5) - atan(0.786151) = 180 - 89.993 - 38.173 = 51.835 deg
    # GATE to VX is 1000 / (1 + jf / p1), 45 degrees of lag at 100 Hz, and GATE to VY
    # lags 45 degrees within 0.01 % of it.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = write_ideal_deck(tmp_path)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    code, figures, errors = run(["loop", str(tmp_path / "loop_probe.txt")], capsys)
    assert code == 0 and errors == []
    assert figures["pm_deg"] == pytest.approx(51.835, abs=1.0)
    assert figures["ugf_khz"] == pytest.approx(786.15, rel=0.02)
    assert figures["loop_gain_db"] == pytest.approx(80.0, abs=0.01)
    assert figures["pole_vx_mhz"] == pytest.approx(1e-4, rel=0.02)
    assert figures["pole_vy_mhz"] == pytest.approx(1e-4, rel=0.02)


# ============================================================================
# Command line and Bode plot
# ============================================================================


def test_module_entry(tmp_path):
    path = write_probe(tmp_path / "loop_probe.txt", decades(), TWO_POLE)
    run = subprocess.run([sys.executable, "-m", "yucca.characterise", "loop", str(path)],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0
    assert run.stdout.splitlines()[0].startswith("pm_deg = 84.")


def test_bode_writes_png(tmp_path, capsys):
    path = write_probe(tmp_path / "loop_probe.txt", decades(), TWO_POLE, ratio=0.5)
    image = tmp_path / "bode.png"
    code, _, errors = run(["bode", str(path), "--out", str(image), "--title", "two poles"], capsys)
    assert code == 0 and errors == []
    assert image.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert image.stat().st_size > 10_000


def test_bode_of_failing_loop_says_why(tmp_path, capsys):
    path = write_probe(tmp_path / "loop_probe.txt", decades(), two_pole(0.5, 100, 1e6))
    image = tmp_path / "bode.png"
    code, _, errors = run(["bode", str(path), "--out", str(image)], capsys)
    assert code == 0 and "phase margin 0" in errors[0]
    assert image.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_bode_of_garbled_file_exits_2(tmp_path, capsys):
    path = tmp_path / "loop_probe.txt"
    path.write_text(garbled("nan"))
    image = tmp_path / "bode.png"
    code, figures, errors = run(["bode", str(path), "--out", str(image)], capsys)
    assert code == 2 and figures == {} and len(errors) == 1
    assert not image.exists()
