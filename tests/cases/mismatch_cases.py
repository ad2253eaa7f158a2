# ----------------------------------------------------------------------------
# mismatch_cases.py  Sizing files and sens logs for the prediction tests
# ----------------------------------------------------------------------------

SIZING = """
[yucca_bgr_core]
pnp       = {n = 8}
resistors = {width = 2.85, length = 3.8, rows = 1, R1 = 10}

[yucca_bgr_core.devices]
M2 = {kind = "pfet", w = 10.0, l = 20.0, stack = 2, units = 4}
M8 = {kind = "nfet", w = 10.0, l = 2.0,  stack = 1, units = 1}

[yucca_error_amp.devices]
MA  = {kind = "pfet", w = 10.0, l = 20.0, stack = 1, units = 4}
MNA = {kind = "nfet", w = 5.0,  l = 20.0, stack = 1, units = 2}
"""

# Figures as the sens bench prints them, with ngspice's noise around them
FIGURES = {
    "vref_v": "6.1e-01",
    "offset_pct_per_mv": "-9.6e-01",
    "sens_core_m2_1": "0.2",
    "sens_core_m2_2": "0.4",
    "sens_amp_ma_1": "0.5",
    "sens_amp_mna_1": "-0.3",
    "sens_core_r1": "-0.5",
    "ohms_core_r1": "28000",
    "head_ohms_core_r1": "50",
    "sens_core_q1": "-0.25",
    "sens_core_q2": "0.2",
    "restored_pct": "1e-9",
}

NOISE = """Note: Compatibility modes selected: hs a
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
"""


def sens_log(figures=None, drop=(), extra=()):
    """A run log holding the figures, less those dropped, plus extra lines."""
    figures = dict(FIGURES if figures is None else figures)
    lines = [NOISE]
    lines += [f"{name} = {value}" for name, value in figures.items() if name not in drop]
    lines += list(extra)
    return "\n".join(lines) + "\n"


GLOBAL = """* matching constants
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03 ;  5V Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02 ;  5V Pmos VT
+ sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is = 1.662e-02 ;  PNP IS
+ sw_mm_sky130_fd_pr__res_xhigh_po = 4.640e-02 ;  2K  Ohm-sq Poly resistor
+ sw_mm_sky130_fd_pr__res_generic_po_head = 6.300e-02 ;  Poly resistor head
"""

BJT = """.subckt  sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e mult=1
+ mm_is = {0.13*sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
.ends sky130_fd_pr__pnp_05v5_W3p40L3p40
"""
