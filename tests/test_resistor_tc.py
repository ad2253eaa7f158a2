# ----------------------------------------------------------------------------
# test_resistor_tc.py  Temperature coefficient of the xhigh_po unit
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess

import pytest

# The kit carries tc1 = -1.47e-3 and tc2 = 2.7e-6 for the body and tc1 =
# -4.3e-4, tc2 = -1.3e-5 for each head, both at tnom = 25 C. Against 27 C:
#   body  (1 + tc1 dT + tc2 dT^2), dT = -65, 2, 100: 1.10696, 0.99707, 0.88000
#   head  same form:                                  0.97303, 0.99909, 0.82700
# A 2.85 x 18.94 um unit is 99.3 % body, so it moves +11.0 % and -11.7 %.
# The core's 2.85 x 3.8 um unit has 89.6 of its 2767 ohm in the heads, so it
# moves (2677.4 x 1.11020 + 89.6 x 0.97391) / 2767 - 1 = +10.6 % and
# (2677.4 x 0.88259 + 89.6 x 0.82775) / 2767 - 1 = -11.9 %.
UNITS = {"long": (18.94, 11.0, -11.7), "core": (3.8, 10.6, -11.9)}

# libs.tech/ngspice gives the body the same coefficients on its instance
# line, and one end resistance of -46.62 / w^2 + 331.73 / w + 20.576 =
# 131.2 ohm for w = 2.85 um without a coefficient. A long unit of 13291 ohm
# of body then moves (13291 x 1.10696 + 131.2) / (13291 x 0.99707 + 131.2)
# - 1 = +10.9 % and (13291 x 0.88000 + 131.2) / 13383 - 1 = -11.6 %, the
# core's unit of 2666.7 ohm of body +10.5 % and -11.2 %.
SECOND_SET = {"long": (10.9, -11.6), "core": (10.5, -11.2)}
TOLERANCE = 0.3

DECK = """* one xhigh_po unit of each length at three temperatures
.lib {lib} tt
XL l 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=18.94
XC c 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=3.8
VL l 0 0.1
VC c 0 0.1
.control
foreach celsius -40 27 125
  option temp = $celsius
  op
  let long_ohm = -0.1 / i(VL)
  let core_ohm = -0.1 / i(VC)
  print long_ohm
  print core_ohm
end
.endc
.end
"""

# The combined set puts the body's coefficients on the .model of a resistor
# whose value is an expression of its own voltage, and ngspice-45 here
# drops them there while it keeps the heads'. A unit of that set then reads
# -0.02 % and -0.11 % (long) and -0.08 % and -0.56 % (core), far from the
# kit's coefficients. libs.tech/ngspice writes them on the instance line,
# where they apply.
DROPPED = ("the combined set's xhigh_po body carries tc1 and tc2 on its .model, which "
           "ngspice-45 here drops, so a unit is nearly flat over temperature")

READING = re.compile(r"^(?:long|core)_ohm = (\S+)$", re.MULTILINE)


def readings(text):
    values = [float(value) for value in READING.findall(text)]
    if len(values) != 6:
        raise AssertionError(f"expected 6 resistances from ngspice, read {len(values)}")
    return {"long": values[0::2], "core": values[1::2]}


def percent(values):
    cold, room, hot = values
    return (cold / room - 1) * 100, (hot / room - 1) * 100


def simulate(folder, model_set):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lib = os.path.join(os.environ["PDK_ROOT"], f"sky130A/libs.tech/{model_set}/sky130.lib.spice")
    (folder / "unit.sp").write_text(DECK.format(lib=lib))
    result = subprocess.run(["ngspice", "-b", "unit.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stderr[-2000:]
    return readings(result.stdout)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("resistor_tc"), "combined")


@pytest.fixture(scope="module")
def second_set(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("resistor_tc_ngspice"), "ngspice")


@pytest.mark.xfail(strict=True, reason=DROPPED)
@pytest.mark.parametrize("unit", sorted(UNITS))
def test_unit_follows_kit_coefficients(simulated, unit):
    _, cold, hot = UNITS[unit]
    measured = percent(simulated[unit])
    assert measured[0] == pytest.approx(cold, abs=TOLERANCE)
    assert measured[1] == pytest.approx(hot, abs=TOLERANCE)


@pytest.mark.parametrize("unit", sorted(UNITS))
def test_second_set_unit_follows_kit_coefficients(second_set, unit):
    # the row tc_ppm_resistor_tc runs on this set
    cold, hot = SECOND_SET[unit]
    measured = percent(second_set[unit])
    assert measured[0] == pytest.approx(cold, abs=TOLERANCE)
    assert measured[1] == pytest.approx(hot, abs=TOLERANCE)


def test_heads_alone_follow_their_coefficients(simulated):
    # what ngspice keeps: the two heads, 89.6 ohm of the core unit
    heads = 89.6
    cold, hot = percent(simulated["core"])
    assert cold == pytest.approx(heads * (0.97391 - 1) / 27.67, abs=0.03)
    assert hot == pytest.approx(heads * (0.82775 - 1) / 27.67, abs=0.03)


# ============================================================================
# Reader
# ============================================================================

def test_reader_takes_six_values():
    text = "\n".join(f"long_ohm = {value}\ncore_ohm = {value / 5}"
                     for value in (14.9e3, 13.4e3, 11.8e3))
    values = readings(text)
    assert values["long"] == [14.9e3, 13.4e3, 11.8e3]
    assert percent(values["long"])[0] == pytest.approx(11.19, abs=0.01)


@pytest.mark.parametrize("text", ["", "long_ohm = 1.0e4\n", "no values here"])
def test_reader_fails_on_missing_values(text):
    with pytest.raises(AssertionError):
        readings(text)


def test_percent_order_matters():
    assert percent([110.0, 100.0, 90.0]) == pytest.approx((10.0, -10.0))
    assert percent([90.0, 100.0, 110.0]) == pytest.approx((-10.0, 10.0))
