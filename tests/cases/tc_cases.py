# ----------------------------------------------------------------------------
# tc_cases.py  Stand-in cells for the tc bench's measurement
# ----------------------------------------------------------------------------

# The stand-in yucca_bandgap sets VREF and the drop across R3 as functions
# of the temperature (ngspice's temper), with every net that the bench
# probes or sets a node on, so the bench's control section runs unchanged
# and its figure can be held against the box method applied to the curve.

# half of VT ln 8, the conducting floor of the drop across R3
FLOOR = "0.5 * 8.617333e-5 * (temper + 273.15) * ln(8)"

# the grid points of the bench, 5 C apart
GRID = [-40 + index * 5 for index in range(34)]


def parabola(top, curvature, at):
    """VREF of a parabola with its vertex at `at` C."""
    return f"{top:.9g} + {curvature:.9g} * (temper - {at:.9g}) * (temper - {at:.9g})"


def line(at_27, slope):
    return f"{at_27:.9g} + {slope:.9g} * (temper - 27)"


def window(low, high, inside, outside):
    """An expression that is `inside` from low to high C and `outside` elsewhere."""
    return f"(temper > {low:g} && temper < {high:g} ? {inside} : {outside})"


def block(vref, drop=f"2 * {FLOOR}", nets=True):
    """A stand-in yucca_bandgap; nets=False leaves out the core's inner nets."""
    text = (".subckt yucca_bandgap VDDA VSS VCCD EN VREF IBIAS\n"
            f"BREF VREF VSS v = {vref}\n"
            "VGATE gate VSS 1.9\n"
            "VVX vx VSS 0.65\n"
            "VVY vy VSS 0.65\n"
            "VENH en_hv VSS 3.3\n"
            "VENBH enb_hv VSS 0\n"
            "RIB IBIAS VSS 1meg\n")
    if nets:
        text += "XCORE VSS standin_tc_core\n"
    text += ".ends yucca_bandgap\n"
    if nets:
        text += (".subckt standin_tc_core VSS\n"
                 f"BQ2 vq2 VSS v = 0.65 - ({drop})\n"
                 "VCASC vcasc VSS 0.8\n"
                 "VSA sa VSS 0.05\n"
                 ".ends standin_tc_core\n")
    return text


def box(high, low, at_27):
    """The box-method figure in ppm/C."""
    return (high - low) / (at_27 * 165) * 1e6
