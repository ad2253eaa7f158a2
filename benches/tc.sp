* tc.sp  Box-method temperature coefficient of VREF
* ----------------------------------------------------------------------------

* Enabled block, IBIAS sourcing into 1.0 V. The node set starts the first
* operating point in the conducting state. ngspice solves every point of a
* temperature sweep again with gmin stepping, as its log shows, so the two
* sweeps mostly agree point for point. A point that lands outside the
* conducting state fails the checks below.

VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}
VEN  en   0 {vccd}
VIB  ibias 0 1.0
XDUT vdda 0 vccd en vref ibias yucca_bandgap

.nodeset v(xdut.gate)={vdd-1.4} v(xdut.vx)=0.7 v(xdut.vy)=0.7 v(xdut.xcore.vq2)=0.65
+ v(vref)=0.6 v(xdut.xcore.vcasc)=0.8 v(xdut.xcore.sa)=0.05 v(xdut.en_hv)={vdd} v(xdut.enb_hv)=0

.control
op
let vref27 = v(vref)

* up from -40 C, then down from 125 C, 5 C steps
dc temp -40 125 5
let vref = v(vref)
let drop = v(xdut.vy) - v(xdut.xcore.vq2)
let celsius = vector(34) * 5 - 40
wrdata tc_up.txt vref
dc temp 125 -40 -5
let vref = v(vref)
let drop = v(xdut.vy) - v(xdut.xcore.vq2)
let celsius = 125 - vector(34) * 5

* box method, (max - min) / (VREF at 27 C * 165 C)
let tc_up = (vecmax(dc1.vref) - vecmin(dc1.vref)) / (op1.vref27 * 165) * 1e6
let tc_down = (vecmax(dc2.vref) - vecmin(dc2.vref)) / (op1.vref27 * 165) * 1e6

* Every point must be the enabled, conducting state: VREF within 20 % of
* 0.6 V and at least half of VT ln 8 across R3, so that neither the
* zero-current state nor the diodes-off band passes.
let floor_up = 0.5 * 8.617333e-5 * (dc1.celsius + 273.15) * ln(8)
let floor_down = 0.5 * 8.617333e-5 * (dc2.celsius + 273.15) * ln(8)
let conducting = vecmin(dc1.drop - floor_up)
let conducting_down = vecmin(dc2.drop - floor_down)
if conducting_down < conducting
  let conducting = conducting_down
end
let low = vecmin(dc1.vref)
if vecmin(dc2.vref) < low
  let low = vecmin(dc2.vref)
end
let high = vecmax(dc1.vref)
if vecmax(dc2.vref) > high
  let high = vecmax(dc2.vref)
end

let tc_ppm = tc_up
if abs(tc_up - tc_down) > 1
  let tc_ppm = 1000
end
if conducting < 0
  let tc_ppm = 1000
end
if low < 0.48
  let tc_ppm = 1000
end
if high > 0.72
  let tc_ppm = 1000
end

let tc_down_ppm = tc_down
let vref_min_v = low
let vref_max_v = high
let r3_margin_mv = conducting * 1000
print tc_ppm
print tc_down_ppm
print vref_min_v
print vref_max_v
print r3_margin_mv
.endc
.end
