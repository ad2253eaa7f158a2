# ----------------------------------------------------------------------------
# test_transient_benches.py  Measurements of the start-up, VCCD and shifter benches
# ----------------------------------------------------------------------------

# Each bench's deck runs unchanged in plain ngspice on stand-in cells whose
# waveforms are chosen here (tests/cases/transient_cases.py), so that every
# figure it prints can be held against the value that the waveform gives.

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tests.cases.transient_cases import RUNAWAY, block, runaway, settling, shifter_block, split, step_sensitive

ROOT = Path(__file__).resolve().parent.parent

# half of VT ln 8 at 27 C, the conducting floor of the drop across R3
FLOOR_27C = 0.5 * 8.617333e-5 * 300.15 * 2.0794415


def run_deck(bench, cells, folder, params="vdd=3.3 vccd=1.8 vos=0.01"):
    """The bench with the stand-in cells in plain ngspice: exit code, output
    and the figures printed as name = value."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    title, rest = deck.split("\n", 1)
    body = re.sub(r"\n\.end\s*$", "\n", rest)
    assert body != rest, f"{bench}: no .end"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(f"{title}\n.param {params}\n{body}{cells}.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1"})
    output = result.stdout + result.stderr
    found = dict(re.findall(r"^(\w+)\s*=\s*(\S+)$", result.stdout, re.MULTILINE))
    return result.returncode, output, {name: float(value) for name, value in found.items()}


def clean(bench, cells, folder, **params):
    """A run that must end without an error; its figures."""
    code, output, found = run_deck(bench, cells, folder, **params)
    assert code == 0 and "rror" not in output, output[-2000:]
    return found


def voided(bench, cells, folder):
    """A run that the sign-off must void: an error in the log or a non-zero exit."""
    code, output, _ = run_deck(bench, cells, folder)
    assert code != 0 or "Error" in output, output[-2000:]
    return code, output


# ============================================================================
# startup and startup_offset
# ============================================================================

@pytest.mark.parametrize("settle", [20.0, 49.8, 50.3])
def test_startup_settle_time(settle, tmp_path):
    # VREF enters the 1 % band about 0.61 V at 10 + settle us, by a linear
    # fall that the bench interpolates exactly; 50.3 lies just past the row.
    found = clean("startup", block(0.61, settling(0.61, settle)), tmp_path)
    assert found["settle_us"] == pytest.approx(settle, abs=0.01)
    assert found["vref_ref_v"] == pytest.approx(0.61)
    assert found["transients"] == 1


def test_startup_unsettled_transient_runs_again_finer(tmp_path):
    # The first transient, at 0.25 us steps, never sees VREF come in; the
    # second, at 0.1 us, does at 50.25 us, and its result stands.
    cells = block(0.61, None, extra="XFLAG VSS VREFX yucca_bgr_core_flag\n") + step_sensitive(0.61)
    cells = cells.replace("VREFS VREF VSS dc 0.61\n", "VREFS VREF VREFX dc 0\nRREFX VREFX VSS 1meg\n")
    found = clean("startup", cells, tmp_path)
    assert found["transients"] == 2
    assert found["settle_us"] == pytest.approx(40.25, abs=0.1)


@pytest.mark.parametrize("reference, expected", [
    (0.4795, 100), (0.4805, 30.0), (0.7205, 100), (0.7195, 30.0)])
def test_startup_reference_within_20_percent(reference, expected, tmp_path):
    # The reference point must lie within 20 % of 0.6 V (finding D2): a
    # block parked at the same wrong level in both analyses prints 100.
    found = clean("startup", block(reference, settling(reference, 30.0)), tmp_path)
    assert found["settle_us"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("drop, expected", [(FLOOR_27C - 0.0005, 100), (FLOOR_27C + 0.0005, 30.0)])
def test_startup_reference_conducting(drop, expected, tmp_path):
    found = clean("startup", block(0.61, settling(0.61, 30.0), drop=drop), tmp_path)
    assert found["settle_us"] == pytest.approx(expected, abs=0.01)
    assert found["r3_drop_mv"] == pytest.approx(drop * 1000, abs=1e-6)


@pytest.mark.parametrize("last, expected, transients", [
    (0.61 * 1.0105, 100, 2), (0.61 * 1.0095, 30.0, 1), (0.61 * 0.9895, 100, 1), (0.61 * 0.9905, 30.0, 1)])
def test_startup_final_value_within_1_percent(last, expected, transients, tmp_path):
    # VREF that leaves the band again before 100 us prints 100; one that
    # ends high is run once more at finer steps, one that ends low is not.
    found = clean("startup", block(0.61, settling(0.61, 30.0, last=last)), tmp_path)
    assert found["settle_us"] == pytest.approx(expected, abs=0.01)
    assert found["transients"] == transients


def broken_hold(final, leave, level, back=None):
    """VREF settled at 40 us that leaves the band at leave s for level, and
    comes back at back s when given."""
    points = settling(final, 30.0) + [(leave - 0.1e-6, final), (leave, level)]
    if back is not None:
        points += [(back, level), (back + 0.1e-6, final)]
    return points


@pytest.mark.parametrize("bench, cells", [("startup", block), ("startup_offset", split)])
@pytest.mark.parametrize("level, transients", [(0.61 * 1.0105, 2), (0.61 * 0.9895, 1)])
def test_startup_hold_broken_before_the_end_fails(bench, cells, level, transients, tmp_path):
    # The hold is checked to the end of the run: VREF that leaves the band
    # at 99.5 us, either way, prints 100.
    found = clean(bench, cells(0.61, broken_hold(0.61, 99.5e-6, level)), tmp_path)
    assert found["settle_us"] == 100
    assert found["transients"] == transients


def test_startup_late_excursion_counts(tmp_path):
    # VREF out of the band from 90 to 95 us has not settled until 85 us
    # after the ramp.
    found = clean("startup", block(0.61, broken_hold(0.61, 90e-6, 0.61 * 0.98, back=95e-6)), tmp_path)
    assert found["settle_us"] == pytest.approx(85.0, abs=0.1)


def test_startup_garbled_cell_voids(tmp_path):
    # A cell without the core's nets leaves the bench's vectors undefined.
    voided("startup", block(0.61, settling(0.61, 30.0), nets=False), tmp_path)


@pytest.mark.parametrize("after", ["50u", "99.5u"])
def test_startup_runaway_transient_voids(after, tmp_path):
    # A transient that stops even just short of 100 us voids the run.
    code, output = voided("startup", block(0.61, settling(0.61, 30.0), extra=runaway(after)), tmp_path)
    assert code == 3 and "startup: transient stopped at" in output


@pytest.mark.parametrize("settle, reference, expected", [(25.0, 0.55, 25.0), (25.0, 0.47, 100)])
def test_startup_offset_measures_as_startup(settle, reference, expected, tmp_path):
    found = clean("startup_offset", split(reference, settling(reference, settle)), tmp_path)
    assert found["settle_us"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("after", ["50u", "99.5u"])
def test_startup_offset_runaway_transient_voids(after, tmp_path):
    code, output = voided("startup_offset", split(0.61, settling(0.61, 30.0), extra=runaway(after)), tmp_path)
    assert code == 3 and "startup_offset: transient stopped at" in output


# ============================================================================
# vccd_loss
# ============================================================================

ENABLED = [(0, 0.61), (11e-6, 0.61)]


def falling(level, at, to=0.0):
    """A level held until at, then stepped down to to within 10 ns."""
    return [(0, level), (at, level), (at + 10e-9, to)]


@pytest.mark.parametrize("vref_off, idd_off", [(15e-6, 25e-6), (25e-6, 15e-6)])
def test_vccd_loss_takes_the_later_of_current_and_vref(vref_off, idd_off, tmp_path):
    # Whichever of VREF and the current falls last sets the time, counted
    # from the start of the VCCD ramp at 10 us.
    cells = block(0.61, falling(0.61, vref_off), idd_dc=20e-6, idd_points=falling(20e-6, idd_off))
    found = clean("vccd_loss", cells, tmp_path)
    assert found["off_us"] == pytest.approx(15.0, abs=0.1)


@pytest.mark.parametrize("idd_left, vref_left, expected", [
    (1.01e-6, 0.0, 50), (0.99e-6, 0.0, 15.0), (0.0, 0.051, 50), (0.0, 0.049, 15.0)])
def test_vccd_loss_levels(idd_left, vref_left, expected, tmp_path):
    # A block left just above 1 uA or 50 mV at 50 us has not turned off.
    cells = block(0.61, falling(0.61, 25e-6, vref_left), idd_dc=20e-6,
                  idd_points=falling(20e-6, 25e-6, idd_left))
    found = clean("vccd_loss", cells, tmp_path)
    assert found["off_us"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("before, expected", [(0.4795, 50), (0.4805, 15.0)])
def test_vccd_loss_needs_the_enabled_state(before, expected, tmp_path):
    cells = block(before, falling(before, 25e-6), idd_dc=20e-6, idd_points=falling(20e-6, 25e-6))
    found = clean("vccd_loss", cells, tmp_path)
    assert found["off_us"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("wave", ["idd", "vref"])
def test_vccd_loss_turning_on_before_the_end_fails(wave, tmp_path):
    # A block that is off from 15 us but draws 1.01 uA or lifts VREF to
    # 51 mV again from 49.5 us has not turned off.
    idd = falling(20e-6, 25e-6)
    vref = falling(0.61, 25e-6)
    if wave == "idd":
        idd += [(49.5e-6, 0.0), (49.51e-6, 1.01e-6)]
    else:
        vref += [(49.5e-6, 0.0), (49.51e-6, 0.051)]
    found = clean("vccd_loss", block(0.61, vref, idd_dc=20e-6, idd_points=idd), tmp_path)
    assert found["off_us"] == 50


@pytest.mark.parametrize("after", ["30u", "49.5u"])
def test_vccd_loss_runaway_transient_voids(after, tmp_path):
    cells = block(0.61, falling(0.61, 25e-6), idd_dc=20e-6, idd_points=falling(20e-6, 25e-6),
                  extra=runaway(after))
    code, output = voided("vccd_loss", cells, tmp_path)
    assert code == 3 and "vccd_loss: transient stopped at" in output


# ============================================================================
# vccd_loss_disabled
# ============================================================================

def pulse(level, start, width=2e-6):
    return [(0, 0.0), (start, 0.0), (start + 10e-9, level), (start + width, level),
            (start + width + 10e-9, 0.0)]


@pytest.mark.parametrize("idd, vref", [(1.01e-6, 0.049), (0.99e-6, 0.051)])
def test_vccd_loss_disabled_peaks(idd, vref, tmp_path):
    # Each peak is read at its own time, VREF before the VCCD ramp and the
    # current just before the end of the transient.
    cells = block(0.0, pulse(vref, 2e-6), idd_points=pulse(idd, 47e-6))
    found = clean("vccd_loss_disabled", cells, tmp_path)
    assert found["idd_peak_ua"] == pytest.approx(idd * 1e6, rel=1e-3)
    assert found["vref_peak_mv"] == pytest.approx(vref * 1e3, rel=1e-3)


# A stand-in whose sources take their DC values only at the bench's own
# operating point, after the transient: a block that stays off for 50 us
# and is found on where it settles.
@pytest.mark.parametrize("idd, vref", [(1.01e-6, 0.0), (0.99e-6, 0.0), (0.0, 0.051), (0.0, 0.049)])
def test_vccd_loss_disabled_operating_point(idd, vref, tmp_path):
    quiet = [(0, 0.0), (1e-3, 0.0)]
    cells = block(vref, quiet, idd_dc=idd, idd_points=quiet, en_hv=(3.3, [(0, 0.0), (1e-3, 0.0)]))
    found = clean("vccd_loss_disabled", cells, tmp_path)
    assert found["idd_peak_ua"] == pytest.approx(idd * 1e6, rel=1e-3, abs=1e-6)
    assert found["idd_static_ua"] == pytest.approx(idd * 1e6, rel=1e-3, abs=1e-6)
    assert found["vref_peak_mv"] == pytest.approx(vref * 1e3, rel=1e-3)
    assert found["en_hv_peak_v"] == pytest.approx(3.3)
    assert found["idd_end_ua"] < 1e-3


def test_vccd_loss_disabled_missing_net_voids(tmp_path):
    cells = block(0.0, None).replace("VENH en_hv VSS", "VENH en_hv_x VSS")
    voided("vccd_loss_disabled", cells, tmp_path)


@pytest.mark.parametrize("after", ["30u", "49.5u"])
def test_vccd_loss_disabled_runaway_transient_voids(after, tmp_path):
    code, output = voided("vccd_loss_disabled", block(0.0, None, extra=runaway(after)), tmp_path)
    assert code == 3 and "vccd_loss_disabled: transient stopped at" in output


# ============================================================================
# vccd_absent_powerup
# ============================================================================

# The block's capacitance on VDDA: 5 pF draws 1.65 uA on the 10 us ramp and
# 0.165 uA on the 100 us one.
CAPACITANCE = "CVDDA VDDA VSS 5p\n"


def test_vccd_absent_powerup_reads_means_not_spikes(tmp_path):
    # 50 uA for 50 ps carries 2.5 fC, a mean of 2.5 nA over its 1 us.
    spike = [(0, 0.0), (20e-6, 0.0), (20.00000001e-6, 50e-6), (20.00000006e-6, 50e-6),
             (20.00000007e-6, 0.0)]
    found = clean("vccd_absent_powerup", block(0.0, None, idd_points=spike, extra=CAPACITANCE), tmp_path)
    assert found["idd_slow_peak_ua"] == pytest.approx(0.165, abs=0.01)
    assert found["idd_after_peak_ua"] < 0.01
    assert found["idd_ramp_peak_ua"] == pytest.approx(1.65, abs=0.05)
    assert found["idd_ua"] == pytest.approx(0.165, abs=0.01)


def window_means(coefficient, level, first=16, last=23):
    """The greatest 1 us mean of coefficient x level(t) over the windows that
    a current from 15 to 25 us fills whole, k to k + 1 us for k from 16 to
    23: the bench integrates the 100 us ramp by the trapezoid over 1 us
    steps, so the windows at the steps hold half of it."""
    return max(coefficient * level(k + 0.5) for k in range(first, last + 1))


def ramp(t_us):
    """VDDA of the 100 us ramp at t_us."""
    return 3.3 * min(t_us, 100.0) / 100.0


@pytest.mark.parametrize("expression, slow, after", [
    # 0.3 uA per volt below 3.3 V: about 0.83 uA on the 100 us ramp, where
    # VDDA lies near 0.55 V, and none once it is held at 3.3 V
    ("(time > 15u && time < 25u) ? 0.3u * (3.3 - v(vdda)) : 0",
     window_means(0.3, lambda t: 3.3 - ramp(t)), 0.0),
    # 0.31 uA per volt: about 0.24 uA on the ramp and 1.023 uA held
    ("(time > 15u && time < 25u) ? 0.31u * v(vdda) : 0",
     window_means(0.31, ramp), 0.31 * 3.3)])
def test_vccd_absent_powerup_takes_the_greater_transient(expression, slow, after, tmp_path):
    found = clean("vccd_absent_powerup", block(0.0, None, idd_expr=expression), tmp_path)
    assert found["idd_slow_peak_ua"] == pytest.approx(slow, abs=0.002)
    assert found["idd_after_peak_ua"] == pytest.approx(after, abs=0.002)
    assert found["idd_ua"] == pytest.approx(max(slow, after), abs=0.002)


@pytest.mark.parametrize("level", [1.01, 0.99])
def test_vccd_absent_powerup_current_just_before_the_end(level, tmp_path):
    # A current from 28.5 us on the held supply fills the last window, 29
    # to 30 us, whole.
    expression = f"(time > 28.5u && v(vdda) > 3.2) ? {level}u : 0"
    found = clean("vccd_absent_powerup", block(0.0, None, idd_expr=expression), tmp_path)
    assert found["idd_after_peak_ua"] == pytest.approx(level, abs=0.002)
    assert found["idd_ua"] == pytest.approx(level, abs=0.002)


@pytest.mark.parametrize("vref", [0.049, 0.051])
def test_vccd_absent_powerup_vref(vref, tmp_path):
    found = clean("vccd_absent_powerup", block(0.0, pulse(vref, 20e-6)), tmp_path)
    assert found["vref_mv"] == pytest.approx(vref * 1e3, rel=1e-3)


# The sources take their DC values only at the bench's own operating point,
# after both transients: a block that stays off while VDDA rises and is
# found on where it settles at full supply.
@pytest.mark.parametrize("idd, vref", [(1.01e-6, 0.0), (0.99e-6, 0.0), (0.0, 0.051), (0.0, 0.049)])
def test_vccd_absent_powerup_operating_point(idd, vref, tmp_path):
    quiet = [(0, 0.0), (1e-3, 0.0)]
    found = clean("vccd_absent_powerup", block(vref, quiet, idd_dc=idd, idd_points=quiet), tmp_path)
    assert found["idd_static_ua"] == pytest.approx(idd * 1e6, rel=1e-3, abs=1e-6)
    assert found["idd_ua"] == pytest.approx(idd * 1e6, rel=1e-3, abs=1e-3)
    assert found["vref_mv"] == pytest.approx(vref * 1e3, rel=1e-3)


def test_vccd_absent_powerup_missing_net_voids(tmp_path):
    cells = block(0.0, None).replace("VENH en_hv VSS", "VENH en_hv_x VSS")
    voided("vccd_absent_powerup", cells, tmp_path)


def test_vccd_absent_powerup_runaway_transient_voids(tmp_path):
    code, output = voided("vccd_absent_powerup", block(0.0, None, extra=RUNAWAY), tmp_path)
    assert code == 3 and "vccd_absent_powerup: slow ramp stopped at" in output


def test_vccd_absent_powerup_second_transient_stopped_short_voids(tmp_path):
    # The source has no solution from 29.5 to 31 us with VDDA held, which
    # the 100 us ramp is far from by then.
    cells = block(0.0, None, extra=runaway("29.5u", "time < 31u && v(VDDA) > 3.2"))
    code, output = voided("vccd_absent_powerup", cells, tmp_path)
    assert code == 3 and "vccd_absent_powerup: 10 us ramp stopped at" in output


# ============================================================================
# shifter
# ============================================================================

@pytest.mark.parametrize("edges, rise, fall", [
    ((0.3, 2.0, 1.5, 0.4), 2.0, 1.5),
    ((0.3, 1.5, 2.0, 0.4), 1.5, 2.0),
    ((5.1, 1.0, 1.0, 0.2), 5.1, 1.0),
    ((0.2, 1.0, 1.0, 5.1), 1.0, 5.1)])
def test_shifter_delay_worst_of_four(edges, rise, fall, tmp_path):
    found = clean("shifter", shifter_block(*edges), tmp_path)
    assert found["delay_rise_ns"] == pytest.approx(rise, abs=0.01)
    assert found["delay_fall_ns"] == pytest.approx(fall, abs=0.01)
    assert found["delay_ns"] == pytest.approx(max(rise, fall), abs=0.01)


def test_shifter_falling_edge_just_before_the_end(tmp_path):
    # The transient ends 99.95 ns after EN falls: an output 99 ns late is
    # timed and fails the row, one 101 ns late never crosses and voids.
    found = clean("shifter", shifter_block(0.3, 0.4, 99.0, 0.4), tmp_path)
    assert found["delay_ns"] == pytest.approx(99.0, abs=0.01)
    voided("shifter", shifter_block(0.3, 0.4, 101.0, 0.4), tmp_path / "late")


def test_shifter_output_that_never_switches_voids(tmp_path):
    # EN_HV stays low: its measures find no crossing.
    cells = block(0.0, None, en_hv=(0.0, None), enb_hv=(3.3, [(0, 3.3), (102e-9, 3.3), (102.2e-9, 0.0)]))
    voided("shifter", cells, tmp_path)
