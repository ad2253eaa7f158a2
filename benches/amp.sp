* amp.sp  Gain and bias currents of the error amplifier alone
* ----------------------------------------------------------------------------

* The loop runs beside the amplifier under test and sets its input common
* mode and its output level. Copies of VY and VX drive the inputs, and an
* inductor holds the output at GATE at DC, so the amplifier under test sits
* at the loop's own operating point and cannot fall into its zero-current
* state. At 10 mHz, where the gain is read, the inductor is about 1000 times
* the amplifier's output resistance.

VDDA vdda   0 {vdd}
VEN  en_hv  0 {vdd}
VENB enb_hv 0 0
VIB  ibias  0 1.0
XCORE vdda 0 en_hv enb_hv gate vx vy vref ibias yucca_bgr_core
XLOOP vdda 0 vy vx gate enb_hv yucca_error_amp

* amplifier under test
EINP  copy 0 vy 0 1
VDIFF inp copy dc 0 ac 1
EINN  inn 0 vx 0 1
XAMP vdda 0 inp inn out enb_hv yucca_error_amp

* output held at GATE
EHOLD hold 0 gate 0 1
LHOLD hold out 1e15

BTEMP celsius 0 v = temper

.nodeset v(gate)={vdd-1.4} v(out)={vdd-1.4} v(vx)=0.7 v(vy)=0.7 v(xcore.vq2)=0.65
+ v(vref)=0.6 v(xcore.vcasc)=0.8 v(xcore.sa)=0.05

.control
op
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

* currents of the amplifier under test and of one core branch
let m2 = abs(@m.xcore.xmirror.xm2_1_1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xcore.xmirror.xm2_2_1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xcore.xmirror.xm2_3_1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xcore.xmirror.xm2_4_1.msky130_fd_pr__pfet_g5v0d10v5[id])
let mtail = abs(@m.xamp.xmirror.xmtail_1_1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xamp.xmirror.xmtail_2_1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xamp.xmirror.xmtail_3_1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xamp.xmirror.xmtail_4_1.msky130_fd_pr__pfet_g5v0d10v5[id])
let mr = abs(@m.xamp.xmirror.xmr_1_1.msky130_fd_pr__pfet_g5v0d10v5[id])
let mna = abs(@m.xamp.xsink.xmna_1_1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xamp.xsink.xmna_2_1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xamp.xsink.xmna_3_1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xamp.xsink.xmna_4_1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xamp.xsink.xmna_5_1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xamp.xsink.xmna_6_1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xamp.xsink.xmna_7_1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xamp.xsink.xmna_8_1.msky130_fd_pr__nfet_g5v0d10v5[id])
let mnb = abs(@m.xamp.xsink.xmnb_1_1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xamp.xsink.xmnb_2_1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xamp.xsink.xmnb_3_1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xamp.xsink.xmnb_4_1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xamp.xsink.xmnb_5_1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xamp.xsink.xmnb_6_1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xamp.xsink.xmnb_7_1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xamp.xsink.xmnb_8_1.msky130_fd_pr__nfet_g5v0d10v5[id])
let mrn = abs(@m.xamp.xsink.xmrn_1_1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xamp.xsink.xmrn_2_1.msky130_fd_pr__nfet_g5v0d10v5[id])
let mca = abs(@m.xamp.xncasc.xmca_1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xamp.xncasc.xmca_2.msky130_fd_pr__nfet_g5v0d10v5[id])
let mcb = abs(@m.xamp.xncasc.xmcb_1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xamp.xncasc.xmcb_2.msky130_fd_pr__nfet_g5v0d10v5[id])

let core_ua = m2 * 1e6
let tail_ua = mtail * 1e6
let ref_ua = mr * 1e6
let diode_ua = mrn * 1e6
let sink_a_ua = mna * 1e6
let sink_b_ua = mnb * 1e6
let branch_a_ua = mca * 1e6
let branch_b_ua = mcb * 1e6
print core_ua
print tail_ua
print ref_ua
print diode_ua
print sink_a_ua
print sink_b_ua
print branch_a_ua
print branch_b_ua

* Each ratio against its design value from the unit sizes: the tail half
* of M2 and the reference branch an eighth, sinks 8 units against the 2
* reference diodes, each folding branch a sink less half the tail, so twice
* the reference. The row judges every line.
let ratio = vector(6)
let ratio[0] = mtail / m2 / 0.5
let ratio[1] = mr / m2 / 0.125
let ratio[2] = mna / mrn / 4
let ratio[3] = mnb / mrn / 4
let ratio[4] = mca / mrn / 2
let ratio[5] = mcb / mrn / 2
let error = abs(ratio - 1) * 100
if enabled = 0
  let error = error * 0 + 1000
end
let index = 0
while index < 6
  let bias_ratio_err_pct = error[index]
  print bias_ratio_err_pct
  let index = index + 1
end

* gain at 10 mHz, the eleventh point, below the amplifier's own pole
ac dec 10 1m 1e8
let gain = db(v(out))
let gain_db = gain[10]
if op1.enabled = 0
  let gain_db = 0
end
print gain_db
meas ac ugf_amp when gain = 0
.endc
.end
