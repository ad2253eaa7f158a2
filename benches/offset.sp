* offset.sp  VREF shift for a forced offset at the amplifier input
* ----------------------------------------------------------------------------

* Core and amplifier side by side, enabled from ideal levels, with a source
* between VY and the amplifier's non-inverting input. VREF is solved with
* 0 and 1 mV there, and the shift is printed in % of VREF per mV.

VDDA vdda 0 {vdd}
VEN  en_hv  0 {vdd}
VENB enb_hv 0 0
VIB  ibias  0 1.0
XCORE vdda 0 en_hv enb_hv gate vx vy vref ibias yucca_bgr_core
XAMP  vdda 0 inp vx gate enb_hv yucca_error_amp
VOS   inp vy 0

.nodeset v(gate)={vdd-1.4} v(vx)=0.7 v(vy)=0.7 v(xcore.vq2)=0.65 v(vref)=0.6
+ v(xcore.vcasc)=0.8 v(xcore.sa)=0.05

.control
op
let vref0 = v(vref)
alter VOS dc = 1m
op
let vref1 = v(vref)
let vref_v = op1.vref0
let vref_shift_pct_per_mv = (vref1 - op1.vref0) / op1.vref0 * 100
print vref_v
print vref_shift_pct_per_mv
.endc
.end
