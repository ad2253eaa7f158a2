* iq.sp  Supply current and mirror saturation margin
* ----------------------------------------------------------------------------

* Enabled block at its operating point, IBIAS sourcing into 1.0 V. The
* margin is VSD less VDSAT of one unit of every mirror device and cascode
* of the core, the least of them in mV. A mirror unit is a stack of two
* segments, and the stack saturates when its drain-side segment does, so
* that segment stands for the unit.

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
op
let idd_ua = -i(VDDA) * 1e6
let ibias_ua = i(VIB) * 1e6

* mirror and cascode units
let margin = vector(10)
let margin[0] = abs(@m.xdut.xcore.xmirror.xm1_1_2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xmirror.xm1_1_2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin[1] = abs(@m.xdut.xcore.xmirror.xm2_1_2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xmirror.xm2_1_2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin[2] = abs(@m.xdut.xcore.xmirror.xm4_1_2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xmirror.xm4_1_2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin[3] = abs(@m.xdut.xcore.xmirror.xmb_1_2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xmirror.xmb_1_2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin[4] = abs(@m.xdut.xcore.xmirror.xmt_1_2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xmirror.xmt_1_2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin[5] = abs(@m.xdut.xcore.xcascode.xm5_1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xcascode.xm5_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin[6] = abs(@m.xdut.xcore.xcascode.xm6_1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xcascode.xm6_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin[7] = abs(@m.xdut.xcore.xcascode.xm7_1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xcascode.xm7_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin[8] = abs(@m.xdut.xcore.xcascode.xmc_1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xcascode.xmc_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin[9] = abs(@m.xdut.xcore.xcascode.xm3_1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xcascode.xm3_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let sat_margin_mv = vecmin(margin) * 1000

* start-up device left on, against the PTAT current, which is the emitter
* current of Q1 with VX equal to VY and R1 equal to R2
let startup_na = @m.xdut.xcore.xmsu_1.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e9
let ptat_ua = @q.xdut.xcore.xpnp.xq_2_2.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie] * 1e6
let startup_pct = startup_na / (ptat_ua * 1000) * 100

* the enabled, conducting state: VREF within 20 % of 0.6 V and at least
* half of VT ln 8 across R3
let drop = v(xdut.vy) - v(xdut.xcore.vq2)
let floor = 0.5 * 8.617333e-5 * (v(celsius) + 273.15) * ln(8)
let vref_v = v(vref)
let r3_drop_mv = drop * 1000
if vref_v < 0.48
  let idd_ua = 1000
  let sat_margin_mv = -1000
end
if vref_v > 0.72
  let idd_ua = 1000
  let sat_margin_mv = -1000
end
if drop < floor
  let idd_ua = 1000
  let sat_margin_mv = -1000
end
print idd_ua
print ibias_ua
print sat_margin_mv
print startup_na
print ptat_ua
print startup_pct
print vref_v
print r3_drop_mv
.endc
.end
