* loop_lc.sp  Loop gain broken at GATE by a large inductor
* ----------------------------------------------------------------------------

* Second calculation of the loop bench. The inductor closes the loop at DC
* and opens it at AC, where the capacitor drives GATE from the source. A
* replica core on the amplifier output stands in for the GATE load that the
* break removes.

VDDA vdda   0 {vdd}
VEN  en_hv  0 {vdd}
VENB enb_hv 0 0
VIB  ibias  0 1.0
VIB2 ibias2 0 1.0
XCORE vdda 0 en_hv enb_hv gate vx vy vref ibias yucca_bgr_core
XAMP  vdda 0 vy vx out enb_hv yucca_error_amp
XLOAD vdda 0 en_hv enb_hv out vx2 vy2 vref2 ibias2 yucca_bgr_core

* break
LBREAK out gate 1e12
CBREAK inject gate 1e12
VINJECT inject 0 dc 0 ac 1

.nodeset v(gate)={vdd-1.4} v(out)={vdd-1.4} v(vx)=0.7 v(vy)=0.7 v(xcore.vq2)=0.65
+ v(vref)=0.6 v(xcore.vcasc)=0.8 v(xcore.sa)=0.05
+ v(vx2)=0.7 v(vy2)=0.7 v(xload.vq2)=0.65 v(vref2)=0.6 v(xload.vcasc)=0.8 v(xload.sa)=0.05

.control
op
print v(gate) v(out) v(vref) v(vref2)
ac dec 20 10m 1g
let t = -v(out) / v(gate)
let mag = mag(t)
let phase = cph(t) * 180 / pi
meas ac ugf_lc when mag = 1
meas ac phase_lc find phase when mag = 1
let pm_lc_deg = 180 + phase_lc
let ugf_lc_khz = ugf_lc / 1000
print pm_lc_deg
print ugf_lc_khz
.endc
.end
