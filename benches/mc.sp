* mc.sp  VREF of one mismatch sample at three temperatures
* ----------------------------------------------------------------------------

* Enabled block, IBIAS sourcing into 1.0 V, under the node set of the tc
* bench. Under ngbehavior=hsa each point is solved by gmin stepping from
* zero, which the node set does not steer, and in rare samples the steps
* blew up in the kit's voltage-dependent xhigh_po bodies (a spurious
* solution with VY at hundreds of volts, or an overflow that ngspice reports
* as an error and that voids the run). A shunt of 1e14 ohm from every node
* to ground cleared those samples and moved VREF by under 0.1 uV. A point
* outside the conducting state is solved once more with gmin at 1e-15. A
* point still outside keeps its VREF and prints conducting = 0, which the
* row mc_conducting fails, so no sample is dropped and a block stuck in a
* wrong state cannot pass on a small spread.

VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}
VEN  en   0 {vccd}
VIB  ibias 0 1.0
XDUT vdda 0 vccd en vref ibias yucca_bandgap

* circuit temperature in C as a node voltage
BTEMP celsius 0 v = temper

.nodeset v(xdut.gate)={vdd-1.4} v(xdut.vx)=0.7 v(xdut.vy)=0.7 v(xdut.xcore.vq2)=0.65
+ v(vref)=0.6 v(xdut.xcore.vcasc)=0.8 v(xdut.xcore.sa)=0.05 v(xdut.en_hv)={vdd} v(xdut.enb_hv)=0

.control
let celsius_set = vector(3)
let celsius_set[0] = -40
let celsius_set[1] = 27
let celsius_set[2] = 125
let vref_set = vector(3)
let drop_set = vector(3)
let resolved_points = 0
let conducting = 1

option rshunt = 1e14
let index = 0
while index < 3
  let point = celsius_set[index]
  option temp = $&point
  let attempt = 0
  repeat 2
    if attempt > 0
      option gmin = 1e-15
      let resolved_points = resolved_points + 1
    end
    op
    let vref_set[index] = v(vref)
    let drop_set[index] = v(xdut.vy) - v(xdut.xcore.vq2)

    * the enabled, conducting state: VREF within 20 % of 0.6 V and at
    * least half of VT ln 8 across R3
    let floor = 0.5 * 8.617333e-5 * (v(celsius) + 273.15) * ln(8)
    let outside = 0
    if vref_set[index] < 0.48
      let outside = 1
    end
    if vref_set[index] > 0.72
      let outside = 1
    end
    if drop_set[index] < floor
      let outside = 1
    end
    let attempt = attempt + 1
    if outside = 0
      break
    end
  end
  option gmin = 1e-12
  if outside > 0
    let conducting = 0
    let vref_now = vref_set[index]
    echo "mc: outside the conducting state at $&point C, VREF $&vref_now V"
  end
  let index = index + 1
end

let vref_m40c = vref_set[0]
let vref_27c = vref_set[1]
let vref_125c = vref_set[2]
let r3_drop_m40c_mv = drop_set[0] * 1000
let r3_drop_27c_mv = drop_set[1] * 1000
let r3_drop_125c_mv = drop_set[2] * 1000
print vref_m40c
print vref_27c
print vref_125c
print r3_drop_m40c_mv
print r3_drop_27c_mv
print r3_drop_125c_mv
print resolved_points
print conducting
.endc
.end
