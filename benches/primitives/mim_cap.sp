* mim_cap.sp  Capacitance of the MIM arrays
* ----------------------------------------------------------------------------

* arrays under test, bottom plates grounded
X1 vref 0 yucca_mim_vref
X2 comp 0 yucca_mim_comp

* one kit unit of each size, so the count of units reads out at every corner
X3 unit_vref 0 sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
X4 unit_comp 0 sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* 1 V of AC on every top plate
V1 vref 0 dc 0 ac 1
V2 comp 0 dc 0 ac 1
V3 unit_vref 0 dc 0 ac 1
V4 unit_comp 0 dc 0 ac 1

.control
ac lin 1 1e6 1e6
let omega = 2 * pi * 1e6
let vref_pf = abs(imag(i(V1))) / omega * 1e12
let comp_pf = abs(imag(i(V2))) / omega * 1e12
let unit_vref_pf = abs(imag(i(V3))) / omega * 1e12
let unit_comp_pf = abs(imag(i(V4))) / omega * 1e12
let vref_units = vref_pf / unit_vref_pf
let comp_units = comp_pf / unit_comp_pf
print vref_pf comp_pf unit_vref_pf unit_comp_pf
print vref_units comp_units
.endc
.end
