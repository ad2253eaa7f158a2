* loop.sp  Loop gain of the reference by double injection
* ----------------------------------------------------------------------------

* Core and amplifier side by side, enabled from ideal levels, with the loop
* opened between the amplifier output (out) and GATE. One AC run injects a
* voltage in series, the other a current into GATE, and both are written to
* loop_probe.txt, from which yucca.characterise combines the loop gain.
* Columns, each a complex vector: voltage ratio -v(out)/v(gate) of the first
* run, current ratio of the second, GATE to VX and GATE to VY of the first,
* and the enabled flag of the operating point.

VDDA vdda   0 {vdd}
VEN  en_hv  0 {vdd}
VENB enb_hv 0 0
VIB  ibias  0 1.0
XCORE vdda 0 en_hv enb_hv gate vx vy vref ibias yucca_bgr_core
XAMP  vdda 0 vy vx out enb_hv yucca_error_amp

* probe
VPROBE gate out dc 0 ac 0
IPROBE 0 gate dc 0 ac 0

BTEMP celsius 0 v = temper

.nodeset v(gate)={vdd-1.4} v(out)={vdd-1.4} v(vx)=0.7 v(vy)=0.7 v(xcore.vq2)=0.65
+ v(vref)=0.6 v(xcore.vcasc)=0.8 v(xcore.sa)=0.05

.control
op

* enabled and conducting: VREF within 20 % of 0.6 V, half of VT ln 8 across R3
let drop = v(vy) - v(xcore.vq2)
let floor = 0.5 * 8.617333e-5 * (v(celsius) + 273.15) * ln(8)
let enabled = 1
if v(vref) < 0.48
  let enabled = 0
end
if v(vref) > 0.72
  let enabled = 0
end
if drop < floor
  let enabled = 0
end
let vref_v = v(vref)
let gate_v = v(gate)
print vref_v
print gate_v

* voltage injection
alter VPROBE ac = 1
ac dec 20 10m 1g
let tv = -v(out) / v(gate)
let hx = v(vx) / v(gate)
let hy = v(vy) / v(gate)

* current injection
alter VPROBE ac = 0
alter IPROBE ac = 1
ac dec 20 10m 1g
let ia = -i(VPROBE)
let ti = -ia / (ia + 1)
let tv = ac1.tv
let hx = ac1.hx
let hy = ac1.hy
let enabled = ti * 0 + op1.enabled
wrdata loop_probe.txt tv ti hx hy enabled
.endc
.end
