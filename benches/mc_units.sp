* mc_units.sp  Lone units of each matched kind for one mismatch sample
* ----------------------------------------------------------------------------

* One segment of the core mirror (10/20 um) and of the amplifier sinks
* (3.5/20 um), each as a diode at its current in the block, one unit of the
* core's resistor at 1 uA and one PNP unit at 2 uA of emitter current.
* The level shifter stands by, because a bench must hold a cell of the
* block. The figures are the spread that the kit gives each lone unit.

VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}
XSHIFT vdda 0 vccd 0 en_hv enb_hv yucca_level_shifter

IP dp 0 1.17u
XP dp dp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20
IN vdda dn 0.29u
XN dn dn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=20
IR 0 rt 1u
XR rt 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=3.8
IE 0 e 2u
XQ 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40

.control
op
let delvto_p_mv = @m.xp.msky130_fd_pr__pfet_g5v0d10v5[delvto] * 1000
let delvto_n_mv = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[delvto] * 1000
let vsg_p_mv = (v(vdda) - v(dp)) * 1000
let vgs_n_mv = v(dn) * 1000
let r_unit_ohm = v(rt) / 1u
let vbe_mv = v(e) * 1000
let head_ohm = @r.xr.x0.rend1[resistance]
print delvto_p_mv
print delvto_n_mv
print vsg_p_mv
print vgs_n_mv
print r_unit_ohm
print vbe_mv
print head_ohm
.endc
.end
