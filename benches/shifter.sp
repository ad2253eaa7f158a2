* shifter.sp  Delay of the enable level shifter
* ----------------------------------------------------------------------------

* The whole block, so that the shifter drives the gates that it drives in
* use, with VDDA and VCCD at their levels and IBIAS sourcing into 1.0 V. EN
* rises at 100 ns and falls at 1.1 us, each in 100 ps, and the transient
* ends 100 ns after the fall. The delay runs from EN at 50 % of VCCD to an
* output at 50 % of VDDA. Both outputs are timed on both edges: EN_HV
* follows EN and ENB_HV is its complement. delay_ns is the worst of the
* four. An output that never crosses fails its measure, which voids the
* run.

VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}
VEN  en   0 dc 0 pwl(0 0 100n 0 100.1n {vccd} 1.1u {vccd} 1.1001u 0)
VIB  ibias 0 1.0
XDUT vdda 0 vccd en vref ibias yucca_bandgap

.control
let half_lv = @vccd[dc] / 2
let half_hv = @vdda[dc] / 2
tran 0.1n 1.2u 0 20n
meas tran en_hv_rise trig v(en) val=$&half_lv rise=1 targ v(xdut.en_hv) val=$&half_hv rise=1
meas tran enb_hv_fall trig v(en) val=$&half_lv rise=1 targ v(xdut.enb_hv) val=$&half_hv fall=1
meas tran en_hv_fall trig v(en) val=$&half_lv fall=1 targ v(xdut.en_hv) val=$&half_hv fall=1
meas tran enb_hv_rise trig v(en) val=$&half_lv fall=1 targ v(xdut.enb_hv) val=$&half_hv rise=1
let delay_rise_ns = en_hv_rise * 1e9
if enb_hv_fall * 1e9 > delay_rise_ns
  let delay_rise_ns = enb_hv_fall * 1e9
end
let delay_fall_ns = en_hv_fall * 1e9
if enb_hv_rise * 1e9 > delay_fall_ns
  let delay_fall_ns = enb_hv_rise * 1e9
end
let delay_ns = delay_rise_ns
if delay_fall_ns > delay_ns
  let delay_ns = delay_fall_ns
end
let en_hv_rise_ns = en_hv_rise * 1e9
let enb_hv_fall_ns = enb_hv_fall * 1e9
let en_hv_fall_ns = en_hv_fall * 1e9
let enb_hv_rise_ns = enb_hv_rise * 1e9
print delay_ns
print delay_rise_ns
print delay_fall_ns
print en_hv_rise_ns
print enb_hv_fall_ns
print en_hv_fall_ns
print enb_hv_rise_ns
.endc
.end
