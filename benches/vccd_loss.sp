* vccd_loss.sp  Turn-off of an enabled block that loses VCCD
* ----------------------------------------------------------------------------

* The block runs enabled at its operating point, IBIAS sourcing into 1.0 V,
* until VCCD and EN, which comes from the VCCD domain, ramp to 0 V from 10
* to 11 us (finding R5). The VCCD-present detector must reset the level
* shifter and disable the block. off_us is the time from the start of the
* ramp until the VDDA current lies under 1 uA and VREF under 50 mV for the
* rest of the 50 us transient. The bench prints 50 when the block is not in
* the enabled, conducting state just before the ramp (VREF within 20 % of
* 0.6 V and at least half of VT ln 8 across R3), or when either level is
* still exceeded at 50 us. A transient that stops short of 50 us quits with
* status 3, which voids the run.

VDDA vdda 0 {vdd}
VCCD vccd 0 dc {vccd} pwl(0 {vccd} 10u {vccd} 11u 0)
VEN  en   0 dc {vccd} pwl(0 {vccd} 10u {vccd} 11u 0)
VIB  ibias 0 1.0
XDUT vdda 0 vccd en vref ibias yucca_bandgap

* circuit temperature in C as a node voltage
BTEMP celsius 0 v = temper

.nodeset v(xdut.gate)={vdd-1.4} v(xdut.vx)=0.7 v(xdut.vy)=0.7 v(xdut.xcore.vq2)=0.65
+ v(vref)=0.6 v(xdut.xcore.vcasc)=0.8 v(xdut.xcore.sa)=0.05 v(xdut.en_hv)={vdd} v(xdut.enb_hv)=0

.control
option rshunt = 1e14
tran 0.1u 50u 0 0.5u
let points = length(time)
let t_end = time[points - 1]
if t_end < 49.999e-6
  echo "vccd_loss: transient stopped at $&t_end s"
  quit 3
end

* the enabled, conducting state at 10 us, before the ramp
let before = vecmax((time le 10e-6) * vector(points))
let vref_before = v(vref)[before]
let drop_before = v(xdut.vy)[before] - v(xdut.xcore.vq2)[before]
let floor = 0.5 * 8.617333e-5 * (v(celsius)[0] + 273.15) * ln(8)
let conducting = 1
if vref_before < 0.48
  let conducting = 0
end
if vref_before > 0.72
  let conducting = 0
end
if drop_before < floor
  let conducting = 0
end

* last time at which the block is still on, by current or by VREF
let idd = -i(VDDA)
let on = (idd gt 1e-6) + (v(vref) gt 0.05)
let last = vecmax((on gt 0) * vector(points))
let off_us = (time[last] - 10e-6) * 1e6
if off_us < 0
  let off_us = 0
end
let idd_end_ua = idd[points - 1] * 1e6
let vref_end_mv = v(vref)[points - 1] * 1000
let en_hv_end_v = v(xdut.en_hv)[points - 1]
if on[points - 1] > 0
  let off_us = 50
end
if conducting = 0
  echo "vccd_loss: not enabled and conducting before the ramp, VREF $&vref_before V"
  let off_us = 50
end
let vref_before_v = vref_before
print off_us
print vref_before_v
print idd_end_ua
print vref_end_mv
print en_hv_end_v
.endc
.end
