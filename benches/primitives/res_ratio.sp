* res_ratio.sp  Ratios of the resistor arrays
* ----------------------------------------------------------------------------

* arrays under test
X1 r1a 0 r2a 0 r3a 0 r4a 0 0 yucca_res_core

X2 rxa 0 rya 0 0 yucca_res_pair_1p41

X3 s1a 0 s2a 0 s3a 0 s4a 0 0 yucca_res_core_97

X4 t1a 0 t2a 0 t3a 0 t4a 0 0 yucca_res_core_97_11

* half a volt across every resistor
V1  r1a 0 0.5
V2  r2a 0 0.5
V3  r3a 0 0.5
V4  r4a 0 0.5
V5  rxa 0 0.5
V6  rya 0 0.5
V7  s1a 0 0.5
V8  s2a 0 0.5
V9  s3a 0 0.5
V10 s4a 0 0.5
V11 t1a 0 0.5
V12 t2a 0 0.5
V13 t3a 0 0.5
V14 t4a 0 0.5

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

* R1 = R2 = 97 in three rows, R3 of 10 and of 11 units
let r1_r2_97 = i(V8) / i(V7)
let r2_r3_97 = i(V9) / i(V8)
let r4_r2_97 = i(V8) / i(V10)
let r1_r2_97_11 = i(V12) / i(V11)
let r2_r3_97_11 = i(V13) / i(V12)
let r4_r2_97_11 = i(V12) / i(V14)
print r1_r2_97 r2_r3_97 r4_r2_97
print r1_r2_97_11 r2_r3_97_11 r4_r2_97_11
.endc
.end
