* pair_offset.sp  Input offset of the matched pairs
* ----------------------------------------------------------------------------

* The offset is the drain current imbalance over the pair's gm, with gm
* taken from a 1 mV step of one gate in the same sample.

X1 pa pb ga cm t1 t1 yucca_pair_cq_50x20
I1 vdd t1 1.5u
X2 qa qb ha cm t2 t2 yucca_pair_abba_10x4
I2 vdd t2 1.5u
VCM cm 0 0.8
VGA ga 0 0.8
VHA ha 0 0.8
V1A pa 0 0
V1B pb 0 0
V2A qa 0 0
V2B qb 0 0
VDD vdd 0 {vdd}

.control
op
let cq_delta = i(V1A) - i(V1B)
let abba_delta = i(V2A) - i(V2B)
alter VGA dc = 0.799
alter VHA dc = 0.799
op
let cq_gm = (i(V1A) - i(V1B) - op1.cq_delta) / 1e-3
let abba_gm = (i(V2A) - i(V2B) - op1.abba_delta) / 1e-3
let cq_offset_mv = op1.cq_delta / cq_gm * 1000
let abba_offset_mv = op1.abba_delta / abba_gm * 1000
let cq_gm_us = cq_gm * 1e6
let abba_gm_us = abba_gm * 1e6
print cq_offset_mv abba_offset_mv cq_gm_us abba_gm_us
.endc
.end
