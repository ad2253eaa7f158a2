* vccd_loss_disabled.sp  A disabled block that loses VCCD stays off
* ----------------------------------------------------------------------------

* EN is low and the block disabled, IBIAS sourcing into 1.0 V. VCCD ramps
* to 0 V from 10 to 11 us and the transient runs to 50 us. The operating
* point with VCCD at 0 V then stands for the block held there, so that
* leakage that would lift EN_HV in time (finding D1) shows in its current,
* VREF and EN_HV. The VDDA current and VREF are taken at their greatest
* over the transient and that point. A transient that stops short of 50 us
* quits with status 3, which voids the run.

VDDA vdda 0 {vdd}
VCCD vccd 0 dc {vccd} pwl(0 {vccd} 10u {vccd} 11u 0)
VEN  en   0 0
VIB  ibias 0 1.0
XDUT vdda 0 vccd en vref ibias yucca_bandgap

.control
option rshunt = 1e14

* greatest VDDA current, VREF and EN_HV, and the current at 50 us
let peak = vector(4)

tran 1u 50u 0 5u
let points = length(time)
let t_end = time[points - 1]
if t_end < 49.999e-6
  echo "vccd_loss_disabled: transient stopped at $&t_end s"
  quit 3
end
let peak[0] = vecmax(-i(VDDA))
let peak[1] = vecmax(v(vref))
let peak[2] = vecmax(v(xdut.en_hv))
let peak[3] = -i(VDDA)[points - 1]

* VCCD at 0 V
alter @vccd[dc] = 0
op
let idd_static_ua = -i(VDDA) * 1e6
if -i(VDDA) > peak[0]
  let peak[0] = -i(VDDA)
end
if v(vref) > peak[1]
  let peak[1] = v(vref)
end
if v(xdut.en_hv) > peak[2]
  let peak[2] = v(xdut.en_hv)
end

let idd_peak_ua = peak[0] * 1e6
let vref_peak_mv = peak[1] * 1000
let en_hv_peak_v = peak[2]
let idd_end_ua = peak[3] * 1e6
print idd_peak_ua
print vref_peak_mv
print en_hv_peak_v
print idd_end_ua
print idd_static_ua
.endc
.end
