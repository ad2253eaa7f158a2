* pnp_dvbe.sp  Base-emitter differences of the PNP arrays
* ----------------------------------------------------------------------------

* arrays under test, bases and collectors grounded
X1 e1 en 0 0 yucca_pnp_1x8
X2 f1 fn 0 0 yucca_pnp_1x24

* equal currents, so the density differs by the ratio
I1 0 e1 2u
I2 0 en 2u
I3 0 f1 2u
I4 0 fn 2u

.control
op
let vbe_mv = v(e1) * 1000
let dvbe_mv = (v(e1) - v(en)) * 1000
let dvbe24_mv = (v(f1) - v(fn)) * 1000
print vbe_mv dvbe_mv dvbe24_mv
.endc
.end
