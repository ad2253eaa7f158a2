* line.sp  Line regulation of VREF over VDDA
* ----------------------------------------------------------------------------

* Enabled block, IBIAS sourcing into 1.0 V. Every point of the sweep must be
* enabled and conducting, or the figure fails. Under ngbehavior=hsa ngspice
* solves every point of a sweep from nothing; a one-line circuit read with
* ngbehavior unset, and setcirc back to the bench, lets each point start
* from the one before, as in the tc bench.

VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}
VEN  en   0 {vccd}
VIB  ibias 0 1.0
XDUT vdda 0 vccd en vref ibias yucca_bandgap

BTEMP celsius 0 v = temper

.nodeset v(xdut.gate)={vdd-1.4} v(xdut.vx)=0.7 v(xdut.vy)=0.7 v(xdut.xcore.vq2)=0.65
+ v(vref)=0.6 v(xdut.xcore.vcasc)=0.8 v(xdut.xcore.sa)=0.05 v(xdut.en_hv)={vdd} v(xdut.enb_hv)=0

* At the default reltol the sweep points scatter by about 0.1 mV, far above
* the change that the loop lets through, so the tolerances are tightened.
.option reltol=1e-6 vntol=1e-9

.control
unset ngbehavior
circbyline * compatibility flags of the sweep
circbyline .end
setcirc 2
dc VDDA 3.0 3.6 0.05
let vref = v(vref)
let drop = v(xdut.vy) - v(xdut.xcore.vq2)
let floor = 0.5 * 8.617333e-5 * (v(celsius)[0] + 273.15) * ln(8)

* reference at 3.3 V, the seventh point
let vref33 = vref[6]
let line_reg_pct_per_v = (vecmax(vref) - vecmin(vref)) / 0.6 / vref33 * 100
let vref_v = vref33
if vecmin(vref) < 0.48
  let line_reg_pct_per_v = 1000
end
if vecmax(vref) > 0.72
  let line_reg_pct_per_v = 1000
end
if vecmin(drop) < floor
  let line_reg_pct_per_v = 1000
end
print vref_v
print line_reg_pct_per_v
.endc
.end
