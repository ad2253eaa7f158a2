# ----------------------------------------------------------------------------
# transient_cases.py  Stand-in cells for the transient benches' measurements
# ----------------------------------------------------------------------------

# Each stand-in replaces a cell of the block by sources whose waveforms the
# test chooses, under the cell's name and with the nets that the benches
# read, so that a bench's control section runs unchanged in plain ngspice
# and its printed figures can be held against values known in advance. A
# source given both a DC value and a PWL takes the DC value in the bench's
# own operating point and the PWL in the transient.

def runaway(after="50u", when="1"):
    """A node whose source has no solution once the time passes after while
    when holds, so that ngspice stops the transient with "timestep too
    small"."""
    return ("RRUN run VSS 1meg\n"
            f"BRUN run VSS v = (time > {after} && {when}) ? (v(run) > 0 ? -1 : 1) : 0\n")


RUNAWAY = runaway()


def pwl(points):
    """A PWL list from (time in s, value) pairs."""
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


def source(name, plus, minus, dc, points=None):
    wave = f" {pwl(points)}" if points else ""
    return f"{name} {plus} {minus} dc {dc:.9g}{wave}\n"


def core_nets():
    """VX, VY and GATE at fixed levels, and the core's inner nets."""
    return ("VGATE gate VSS 1.9\n"
            "VVX vx VSS 0.65\n"
            "VVY vy VSS 0.65\n"
            "XCORE VSS standin_core_nets\n")


def core_inner(drop):
    """The core's inner nets, VQ2 lying drop below VY."""
    return (".subckt standin_core_nets VSS\n"
            f"VQ2 vq2 VSS {0.65 - drop:.9g}\n"
            "VCASC vcasc VSS 0.8\n"
            "VSA sa VSS 0.05\n"
            ".ends standin_core_nets\n")


def block(vref_dc, vref_points, drop=0.054, idd_dc=0.0, idd_points=None, idd_expr=None,
          en_hv=(3.3, None), enb_hv=(0.0, None), extra="", nets=True):
    """A stand-in yucca_bandgap. VREF and the VDDA current follow the given
    waveforms; idd_expr, when given, is a B-source current from VDDA to VSS
    in place of the PWL one. nets=False leaves out the core's nets, as a
    garbled cell would."""
    text = ".subckt yucca_bandgap VDDA VSS VCCD EN VREF IBIAS\n"
    text += source("VREFS", "VREF", "VSS", vref_dc, vref_points)
    text += source("VENH", "en_hv", "VSS", en_hv[0], en_hv[1])
    text += source("VENBH", "enb_hv", "VSS", enb_hv[0], enb_hv[1])
    if nets:
        text += core_nets()
    if idd_expr is not None:
        text += f"BIDD VDDA VSS i = {idd_expr}\n"
    else:
        text += source("IDD", "VDDA", "VSS", idd_dc, idd_points)
    text += "RIB IBIAS VSS 1meg\nRCCD VCCD VSS 1meg\nREN EN VSS 1meg\n"
    text += extra
    text += ".ends yucca_bandgap\n"
    return text + (core_inner(drop) if nets else "")


def split(vref_dc, vref_points, drop=0.054, extra=""):
    """Stand-ins of the three cells for the benches that split the block."""
    return (".subckt yucca_level_shifter VDDA VSS VCCD EN EN_HV ENB_HV\n"
            "VENH EN_HV VSS 3.3\nVENBH ENB_HV VSS 0\nRCCD VCCD VSS 1meg\nREN EN VSS 1meg\n"
            ".ends yucca_level_shifter\n"
            ".subckt yucca_bgr_core VDDA VSS EN_HV ENB_HV GATE VX VY VREF IBIAS\n"
            + source("VREFS", "VREF", "VSS", vref_dc, vref_points)
            + "VGATE GATE VSS 1.9\nVVX VX VSS 0.65\nVVY VY VSS 0.65\n"
            + f"VQ2 vq2 VSS {0.65 - drop:.9g}\nVCASC vcasc VSS 0.8\nVSA sa VSS 0.05\n"
            + "RIB IBIAS VSS 1meg\n" + extra
            + ".ends yucca_bgr_core\n"
            ".subckt yucca_error_amp VDDA VSS INP INN OUT ENB_HV\n"
            "RINP INP VSS 1meg\nRINN INN VSS 1meg\nROUT OUT VSS 1meg\n"
            ".ends yucca_error_amp\n")


def settling(final, settle_us, start=12e-6, peak=0.7, end=100e-6, last=None):
    """VREF that rises to a peak at start, then falls linearly from 2 % above
    final at 10 + settle_us - 0.5 us to final 1 us later, so that it enters
    the 1 % band at 10 + settle_us us; last, when given, is its level at the
    end."""
    enter = 10e-6 + settle_us * 1e-6
    points = [(0, 0), (start, peak), (enter - 0.5e-6, 1.02 * final), (enter + 0.5e-6, final)]
    if last is not None:
        points += [(end - 20e-6, final), (end - 10e-6, last)]
    return points


def shifter_block(en_hv_rise, enb_hv_fall, en_hv_fall, enb_hv_rise, vdd=3.3):
    """A stand-in block whose EN_HV and ENB_HV cross 50 % of VDDA the given
    times in ns after EN crosses 50 % of VCCD at 100.05 ns (rising, the first
    two) and 1100.05 ns (falling, the last two); each output edge takes
    0.2 ns, centred on its crossing."""
    def edge(at_ns, low_to_high):
        start, stop = (at_ns - 0.1) * 1e-9, (at_ns + 0.1) * 1e-9
        return [(start, 0.0 if low_to_high else vdd), (stop, vdd if low_to_high else 0.0)]
    en_hv = [(0, 0.0)] + edge(100.05 + en_hv_rise, True) + edge(1100.05 + en_hv_fall, False)
    enb_hv = [(0, vdd)] + edge(100.05 + enb_hv_fall, False) + edge(1100.05 + enb_hv_rise, True)
    return block(0.0, None, en_hv=(0.0, en_hv), enb_hv=(vdd, enb_hv))


# VREF that lies far from its operating point unless the transient takes a
# point between 50.2 and 50.3 us, which the bench's steps of 0.25 us miss
# (50.125 and 50.375 us) and its steps of 0.1 us hit: a stand-in for a first
# transient that lands on a wrong solution and a second, finer one that
# does not. At t = 0, the bench's operating point, VREF is final.
def step_sensitive(final):
    return (".subckt yucca_bgr_core_flag VSS VREF\n"
            "CQ q VSS 1p\n"
            "BQ VSS q i = (time >= 50.2u && time < 50.3u) ? 1m : 0\n"
            f"BREF VREF VSS v = (v(q) > 1 || time == 0) ? {final} : 3.0\n"
            ".ends yucca_bgr_core_flag\n")
