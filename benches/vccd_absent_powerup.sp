* vccd_absent_powerup.sp  VDDA rises while VCCD is absent
* ----------------------------------------------------------------------------

* VCCD and EN are held at 0 V while VDDA rises from 0 V to {vdd}, and the
* VCCD-present detector must hold the block disabled throughout (finding
* D1). Two transients run. The first ramps VDDA in 100 us, so that the
* supply charges the block's capacitance with a tenth of the current of a
* 10 us ramp (about 0.15 uA) and the VDDA current is nearly the static one
* at every level. The second ramps VDDA in 10 us and runs to 30 us; its
* current is judged from 1 us after the ramp, and during the ramp, where
* the supply charges the block's capacitance with 1.2 to 3.1 uA, it is
* printed apart as idd_ramp_peak_ua. The operating point at full VDDA
* then stands for the block held there, so that leakage that would lift
* EN_HV in time shows in its current, VREF and EN_HV. The VDDA current of
* a transient is read as its mean over each 1 us, as a meter would: at
* 125 C and VDDA near 15 mV the solver rings by tens of uA for tens of ps
* on the floating nodes of the amplifier's tail stack. idd_ua is the
* greatest of the means over the first transient, those over the judged
* part of the second and the current at the operating point, and vref_mv
* the greatest VREF over all three. A transient that stops short of its
* end quits with status 3, which voids the run.

VDDA vdda 0 dc {vdd} pwl(0 0 100u {vdd})
VCCD vccd 0 0
VEN  en   0 0
XDUT vdda 0 vccd en vref ibias yucca_bandgap

* IBIAS sources into a load held at 1.0 V at full supply and at the same
* share of VDDA below it, so that the load never forward-biases the drain
* of the IBIAS cascode while VDDA is still below it.
BIB  ibias 0 v = 1.0 * v(vdda) / {vdd}

* 1 fF from every node to ground. Without it the steps shrink to about 1 ns
* while VDDA is under about 0.3 V at 125 C, and the slow ramp took three
* quarters of the run.
.option cshunt = 1e-15

.control
option rshunt = 1e14
let vdd_v = @vdda[dc]

* greatest 1 us mean of the VDDA current, VREF and EN_HV: 100 us ramp,
* then the 10 us ramp after it and during it, then the operating point
let res = vector(7)

tran 1u 100u 0 1u
let t_end = time[length(time) - 1]
if t_end < 99.999e-6
  echo "vccd_absent_powerup: slow ramp stopped at $&t_end s"
  quit 3
end
let res[1] = vecmax(v(vref))
let res[5] = vecmax(v(xdut.en_hv))
let q = integ(-i(VDDA))
linearize q
let hi = length(q) - 1
let lo = hi - 1
let mean = (q[1,$&hi] - q[0,$&lo]) / 1u
let res[0] = vecmax(mean)

alter @vdda[pwl] = [ 0 0 10u $&vdd_v ]
tran 1u 30u 0 0.1u
let t_end = time[length(time) - 1]
if t_end < 29.999e-6
  echo "vccd_absent_powerup: 10 us ramp stopped at $&t_end s"
  quit 3
end
let vref_fast = vecmax(v(vref))
if vref_fast > res[1]
  let res[1] = vref_fast
end
let en_hv_fast = vecmax(v(xdut.en_hv))
if en_hv_fast > res[5]
  let res[5] = en_hv_fast
end
let q = integ(-i(VDDA))
linearize q
let hi = length(q) - 1
let lo = hi - 1
let mean = (q[1,$&hi] - q[0,$&lo]) / 1u
* window k spans k to k + 1 us; the ramp ends at 10 us
let after = vector(length(mean)) ge 11
let res[2] = vecmax(mean * after)
let res[3] = vecmax(mean * (1 - after))

* VDDA at its DC value
op
let res[6] = -i(VDDA)
if res[6] > res[2]
  let res[2] = res[6]
end
if v(vref) > res[1]
  let res[1] = v(vref)
end
if v(xdut.en_hv) > res[5]
  let res[5] = v(xdut.en_hv)
end

let idd_slow_peak_ua = res[0] * 1e6
let idd_after_peak_ua = res[2] * 1e6
let idd_ramp_peak_ua = res[3] * 1e6
let idd_static_ua = res[6] * 1e6
let idd_ua = idd_slow_peak_ua
if idd_after_peak_ua > idd_ua
  let idd_ua = idd_after_peak_ua
end
let vref_mv = res[1] * 1000
let en_hv_peak_v = res[5]
print idd_ua
print vref_mv
print idd_slow_peak_ua
print idd_after_peak_ua
print idd_ramp_peak_ua
print idd_static_ua
print en_hv_peak_v
.endc
.end
