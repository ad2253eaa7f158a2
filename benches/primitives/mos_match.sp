* mos_match.sp  Current ratios of the mirrors, rows and pairs
* ----------------------------------------------------------------------------

* Every output sees the reference's own source-drain voltage, so a ratio
* moves only with the unit count, the wiring and the layout's parasitics.

* ============================================================================
* Core mirrors, M2 diode-connected
* ============================================================================

X1 a1 m2 a4 ab at m2 vdd vdd yucca_mirror_core
I1 r1 0 4.7u
V1R m2 r1 0
E11 b1 0 m2 0 1
E14 b4 0 m2 0 1
E1B bb 0 m2 0 1
E1T bt 0 m2 0 1
V11 b1 a1 0
V14 b4 a4 0
V1B bb ab 0
V1T bt at 0

X2 c1 n2 c4 cb ct n2 vdd vdd yucca_mirror_core_l40
I2 r2 0 4.7u
V2R n2 r2 0
E21 e1 0 n2 0 1
E24 e4 0 n2 0 1
E2B eb 0 n2 0 1
E2T et 0 n2 0 1
V21 e1 c1 0
V24 e4 c4 0
V2B eb cb 0
V2T et ct 0

* ============================================================================
* Cascode row on one gate, sources on the supply
* ============================================================================

X3 k5 k6 k7 kc gc vdd vdd vdd vdd vdd yucca_mos_casc
V3G vdd gc 1.3
V35 k5 0 1.0
V36 k6 0 1.0
V37 k7 0 1.0
V3C kc 0 1.0

* ============================================================================
* NMOS sinks on one gate
* ============================================================================

X4 sa sb gs 0 yucca_mos_nsink
V4G gs 0 1.2
V4A sa 0 1.0
V4B sb 0 1.0

* ============================================================================
* Pairs at the loop's common mode, tail from the supply
* ============================================================================

X5 pa pb cm cm t5 t5 yucca_pair_cq_50x20
I5 vdd t5 2u
X6 qa qb cm cm t6 t6 yucca_pair_abba_10x4
I6 vdd t6 2u
VCM cm 0 0.8
V5A pa 0 0
V5B pb 0 0
V6A qa 0 0
V6B qb 0 0

VDD vdd 0 {vdd}

.control
op
let core_d1 = -i(V11) / i(V1R)
let core_d4 = -i(V14) / i(V1R)
let core_db = -i(V1B) / i(V1R)
let core_dt = -i(V1T) / i(V1R)
let l40_d1 = -i(V21) / i(V2R)
let l40_d4 = -i(V24) / i(V2R)
let l40_db = -i(V2B) / i(V2R)
let l40_dt = -i(V2T) / i(V2R)
let casc_d6 = i(V36) / i(V35)
let casc_d7 = i(V37) / i(V35)
let casc_dc = i(V3C) / i(V35)
let casc_ua = i(V35) * 1e6
let nsink_db = i(V4B) / i(V4A)
let nsink_ua = -i(V4A) * 1e6
let cq_balance = i(V5A) / i(V5B)
let abba_balance = i(V6A) / i(V6B)
print core_d1 core_d4 core_db core_dt
print l40_d1 l40_d4 l40_db l40_dt
print casc_d6 casc_d7 casc_dc casc_ua nsink_db nsink_ua
print cq_balance abba_balance
.endc
.end
