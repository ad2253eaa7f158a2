* psrr.sp  Supply rejection of VREF by AC on VDDA
* ----------------------------------------------------------------------------

* Enabled block, IBIAS sourcing into 1.0 V, 1 V of AC on VDDA.

VDDA vdda 0 dc {vdd} ac 1
VCCD vccd 0 {vccd}
VEN  en   0 {vccd}
VIB  ibias 0 1.0
XDUT vdda 0 vccd en vref ibias yucca_bandgap

BTEMP celsius 0 v = temper

.nodeset v(xdut.gate)={vdd-1.4} v(xdut.vx)=0.7 v(xdut.vy)=0.7 v(xdut.xcore.vq2)=0.65
+ v(vref)=0.6 v(xdut.xcore.vcasc)=0.8 v(xdut.xcore.sa)=0.05 v(xdut.en_hv)={vdd} v(xdut.enb_hv)=0

.control
op

* enabled and conducting: VREF within 20 % of 0.6 V, half of VT ln 8 across R3
let drop = v(xdut.vy) - v(xdut.xcore.vq2)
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

* a disabled or wrongly biased block fails both figures
ac dec 20 1 1e8
let rejection = -db(v(vref))
meas ac rejection_100hz find rejection at=100
meas ac rejection_1mhz find rejection at=1e6
let psrr_100hz_db = rejection_100hz
let psrr_1mhz_db = rejection_1mhz
if op1.enabled = 0
  let psrr_100hz_db = 0
  let psrr_1mhz_db = 0
end
print psrr_100hz_db
print psrr_1mhz_db
.endc
.end
