* ----------------------------------------------------------------------------
* yucca_bandgap.spice.j2  Top of the bandgap reference
* ----------------------------------------------------------------------------

.subckt yucca_bandgap VDDA VSS VCCD EN VREF IBIAS
XSHIFT VDDA VSS VCCD EN EN_HV ENB_HV yucca_level_shifter
XCORE VDDA VSS EN_HV ENB_HV GATE VX VY VREF IBIAS yucca_bgr_core
XAMP VDDA VSS VY VX GATE ENB_HV yucca_error_amp
.ends yucca_bandgap
