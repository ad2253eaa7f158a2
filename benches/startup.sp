* startup.sp  Settling of VREF after a 10 us VDDA ramp
* ----------------------------------------------------------------------------

* VDDA ramps from 0 V to {vdd} in 10 us with VCCD present and EN asserted,
* IBIAS sourcing into its load, and the transient runs to 100 us. settle_us is
* the time from the end of the ramp until VREF stays within 1 % of the
* enabled operating point of the same corner and temperature, held to the
* end of the run. That point is solved first, at the DC value of VDDA, from
* the node set of the conducting state. The bench prints 100 unless its VREF
* lies within 20 % of 0.6 V with at least half of VT ln 8 across R3, and 100
* when VREF at 100 us is more than 1 % from it, so a block that never leaves
* the zero-current state or the diodes-off band cannot pass. A transient
* that stops short of 100 us quits with status 3, which voids the run.

VDDA vdda 0 dc {vdd} pwl(0 0 10u {vdd})
VCCD vccd 0 {vccd}
VEN  en   0 {vccd}

* IBIAS sources into a load held at 1.0 V at full supply and at the same
* share of VDDA during the ramp, so that the load never forward-biases the
* drain of the IBIAS cascode while VDDA is still below it.
BIB  ibias 0 v = 1.0 * v(vdda) / {vdd}
XDUT vdda 0 vccd en vref ibias yucca_bandgap

* circuit temperature in C as a node voltage
BTEMP celsius 0 v = temper

.nodeset v(xdut.gate)={vdd-1.4} v(xdut.vx)=0.7 v(xdut.vy)=0.7 v(xdut.xcore.vq2)=0.65
+ v(vref)=0.6 v(xdut.xcore.vcasc)=0.8 v(xdut.xcore.sa)=0.05 v(xdut.en_hv)={vdd} v(xdut.enb_hv)=0

* 1 fF from every node to ground. Without it the steps shrink to about 1 ns
* while VDDA is under about 0.3 V at 125 C, and that first microsecond of
* the ramp took four fifths of the run.
.option cshunt = 1e-15

.control
option rshunt = 1e14

* The enabled operating point, VDDA at its DC value. Under ngbehavior=hsa
* the point is solved by gmin stepping, which the node set does not steer,
* so a point outside the conducting state is solved once more with gmin at
* 1e-15. The results live in vectors made before the first analysis:
* the reference point, the transient's result and its steps.
let ref = vector(3)
let result = vector(3)
let step_set = vector(2)
let step_set[0] = 0.25e-6
let step_set[1] = 0.1e-6
let attempt = 0
repeat 2
  if attempt > 0
    option gmin = 1e-15
  end
  op
  let ref[0] = v(vref)
  let ref[1] = v(xdut.vy) - v(xdut.xcore.vq2)
  let floor = 0.5 * 8.617333e-5 * (v(celsius) + 273.15) * ln(8)
  let ref[2] = 1
  if ref[0] < 0.48
    let ref[2] = 0
  end
  if ref[0] > 0.72
    let ref[2] = 0
  end
  if ref[1] < floor
    let ref[2] = 0
  end
  let attempt = attempt + 1
  if ref[2] > 0
    break
  end
end
option gmin = 1e-12

* The transient at reltol 1e-4. At the default 1e-3 the settling time moved
* by up to 0.7 us with the first step alone, and read 3.5 us short at fs,
* 125 C and -10 mV of offset.
option reltol = 1e-4

* The ramp, at steps of 0.25 us at most. A step can land the kit's
* xhigh_po bodies on a solution far outside the rails (internal nodes of a
* resistor chain at gigavolts, "Yucca Bandgap Design Review", case T4),
* from which VREF never settles and ends high. A transient that ends with
* VREF more than 1 % above its operating point is therefore run once more
* at 0.1 us, and the second result stands. A block that truly does not
* settle fails both, and one left low, in the zero-current state or the
* diodes-off band, fails the first.
let attempt = 0
repeat 2
  let step = step_set[attempt]
  tran $&step 100u 0 $&step
  let points = length(time)
  let t_end = time[points - 1]
  if t_end < 99.999e-6
    echo "startup: transient stopped at $&t_end s"
    quit 3
  end

  * last time at which VREF lies more than 1 % from the operating point,
  * interpolated to the crossing of the band that follows it
  let tol = 0.01 * ref[0]
  let err = abs(v(vref) - ref[0])
  let outside = err gt tol
  let last = vecmax(outside * vector(points))
  let t_last = 0
  if outside[last] > 0
    let t_last = time[last]
    if last < points - 1
      let t_next = time[last + 1]
      let e_last = err[last]
      let e_next = err[last + 1]
      let t_last = t_last + (t_next - t_last) * (e_last - tol) / (e_last - e_next)
    end
  end
  let result[0] = (t_last - 10e-6) * 1e6
  if result[0] < 0
    let result[0] = 0
  end
  let result[1] = v(vref)[points - 1]
  if outside[points - 1] > 0
    let result[0] = 100
  end
  let attempt = attempt + 1
  let result[2] = attempt
  if ref[2] = 0
    break
  end
  if result[1] < ref[0] * 1.01
    break
  end
end
let settle_us = result[0]
if ref[2] = 0
  let settle_us = 100
end
let vref_100us = result[1]
let transients = result[2]
let vref_ref_v = ref[0]
let r3_drop_mv = ref[1] * 1000
print settle_us
print vref_ref_v
print vref_100us
print r3_drop_mv
print transients
.endc
.end
