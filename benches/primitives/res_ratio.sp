* res_ratio.sp  Ratios of the resistor arrays
* ----------------------------------------------------------------------------

* arrays under test
X1 r1a 0 r2a 0 r3a 0 r4a 0 0 yucca_res_core

X2 rxa 0 rya 0 0 yucca_res_pair_1p41

* half a volt across every resistor
V1 r1a 0 0.5
V2 r2a 0 0.5
V3 r3a 0 0.5
V4 r4a 0 0.5
V5 rxa 0 0.5
V6 rya 0 0.5

.control
op
let r1_kohm = 0.5 / abs(i(V1)) / 1k
let r2_kohm = 0.5 / abs(i(V2)) / 1k
let r3_kohm = 0.5 / abs(i(V3)) / 1k
let r4_kohm = 0.5 / abs(i(V4)) / 1k
let r1_r2 = r1_kohm / r2_kohm
let r2_r3 = r2_kohm / r3_kohm
let r4_r2 = r4_kohm / r2_kohm
let rx_ry = i(V6) / i(V5)
print r1_kohm r2_kohm r3_kohm r4_kohm
print r1_r2 r2_r3 r4_r2 rx_ry
.endc
.end
