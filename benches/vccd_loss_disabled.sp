* vccd_loss_disabled.sp  A disabled block that loses VCCD stays off
* ----------------------------------------------------------------------------

* EN is low and the block disabled, IBIAS sourcing into 1.0 V. VCCD ramps
* to 0 V from 10 to 11 us and the transient holds the block for 1 ms, so
* that leakage has the time to lift EN_HV if nothing holds it (finding D1).
* The VDDA current and VREF are taken at their greatest over the whole
* transient. A transient that stops short of 1 ms quits with status 3,
* which voids the run.

VDDA vdda 0 {vdd}
VCCD vccd 0 dc {vccd} pwl(0 {vccd} 10u {vccd} 11u 0)
VEN  en   0 0
VIB  ibias 0 1.0
XDUT vdda 0 vccd en vref ibias yucca_bandgap

.control
option rshunt = 1e14
tran 1u 1m 0 5u
let points = length(time)
let t_end = time[points - 1]
if t_end < 0.999e-3
  echo "vccd_loss_disabled: transient stopped at $&t_end s"
  quit 3
end
let idd_peak_ua = vecmax(-i(VDDA)) * 1e6
let vref_peak_mv = vecmax(v(vref)) * 1000
let en_hv_peak_v = vecmax(v(xdut.en_hv))
let idd_end_ua = -i(VDDA)[points - 1] * 1e6
print idd_peak_ua
print vref_peak_mv
print en_hv_peak_v
print idd_end_ua
.endc
.end
