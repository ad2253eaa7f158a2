* mc.sp  VREF of one mismatch sample at three temperatures
* ----------------------------------------------------------------------------

* Enabled block, IBIAS sourcing into 1.0 V, under the node set of the tc
* bench. VREF is read at -40 and 125 C from one DC temperature sweep on the
* 5 C grid of the tc bench, and at 27 C from the parabola through 20, 25
* and 30 C, which lay within 0.1 uV of an operating point solved at 27 C. A
* grid of 1 C, which lands on all three, took more Newton iterations than
* three operating points. As in the tc bench, a one-line circuit read with
* ngbehavior unset lets each point start from the one before, so only the
* first point is solved from nothing.
*
* Every point of the sweep is held to the conducting state. A sweep that
* starts in a wrong state, or wanders into one (VREF near 4.5 V over 20 C
* in one sample at fs, after a fallback to gmin stepping), has that point
* solved again and goes on from there at gmin 1e-15, at most five times a
* sample. A point still outside prints conducting = 0, which the row
* mc_conducting fails, so no sample is dropped and a block stuck in a wrong
* state cannot pass on a small spread. In rare samples gmin stepping from
* nothing blew up in the kit's voltage-dependent xhigh_po bodies (a
* spurious solution with VY at hundreds of volts, or an overflow that
* ngspice reports as an error and that voids the run). A shunt of 1e14 ohm
* from every node to ground cleared those samples and moved VREF by under
* 0.1 uV.

VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}
VEN  en   0 {vccd}
VIB  ibias 0 1.0
XDUT vdda 0 vccd en vref ibias yucca_bandgap

* circuit temperature in C as a node voltage
BTEMP celsius 0 v = temper

.nodeset v(xdut.gate)={vdd-1.4} v(xdut.vx)=0.7 v(xdut.vy)=0.7 v(xdut.xcore.vq2)=0.65
+ v(vref)=0.6 v(xdut.xcore.vcasc)=0.8 v(xdut.xcore.sa)=0.05 v(xdut.en_hv)={vdd} v(xdut.enb_hv)=0

.option reltol=1e-5 vntol=1e-7 abstol=1e-13

.control
* Every vector is made before the first analysis, so that it outlasts the
* later ones and each let updates it in place.
let grid = vector(34) * 5 - 40
let last = length(grid) - 1
let floor = 0.5 * 8.617333e-5 * (grid + 273.15) * ln(8)
let bounds = vector(2)
let bounds[0] = 0.48
let bounds[1] = 0.72
let vref_set = grid * 0
let drop_set = grid * 0
let outside_set = grid * 0
let state = vector(4) * 0
let conducting = 1
let index = 0
let from = 0
let bad = 0
let marks = grid * 0
let celsius = 0
let vref_now = 0

* compatibility flags off for the sweeps
option rshunt = 1e14
unset ngbehavior
circbyline * compatibility flags of the sweeps
circbyline .end
setcirc 2

* state: operating points solved again
while from <= last
  let celsius = grid[from]
  dc temp $&celsius 125 5
  if length(v(vref)) ne last - from + 1
    echo "mc: the sweep from $&celsius C gave the wrong count of points"
    quit 3
  end
  if from = 0
    let vref_set = grid * 0 + v(vref)
    let drop_set = grid * 0 + v(xdut.vy) - v(xdut.xcore.vq2)
  else
    let index = from
    while index <= last
      let vref_set[index] = v(vref)[index - from]
      let drop_set[index] = v(xdut.vy)[index - from] - v(xdut.xcore.vq2)[index - from]
      let index = index + 1
    end
  end

  * first point outside the conducting state from the start of the sweep
  let outside_set = (vref_set lt bounds[0]) + (vref_set gt bounds[1]) + (drop_set lt floor)
  let marks = (outside_set gt 0) * (vector(34) ge from)
  let bad = vecmin(marks * vector(34) + (1 - marks) * 1000)
  if bad > last
    let bad = -1
  end

  * A point outside is solved again by an operating point at gmin 1e-15.
  * Inside, the sweep goes on from the next point at that gmin; still
  * outside, the sample stops there, because a sweep of a block that is
  * off takes minutes at gmin 1e-15.
  if bad < 0
    let from = last + 1
  else
    let celsius = grid[bad]
    let vref_now = vref_set[bad]
    echo "mc: outside the conducting state at $&celsius C, VREF $&vref_now V"
    let from = last + 1
    if state[0] < 5
      let state[0] = state[0] + 1
      option temp = $&celsius
      option gmin = 1e-15
      op
      let vref_set[bad] = v(vref)
      let drop_set[bad] = v(xdut.vy) - v(xdut.xcore.vq2)
      let outside_set[bad] = (vref_set[bad] lt bounds[0]) + (vref_set[bad] gt bounds[1])
      let outside_set[bad] = outside_set[bad] + (drop_set[bad] lt floor[bad])
      if outside_set[bad] = 0
        let from = bad + 1
      end
    end
  end
end
option gmin = 1e-12

if vecmax(outside_set) > 0
  let conducting = 0
end

* 27 C from the parabola through 20, 25 and 30 C
let vref_m40c = vref_set[0]
let vref_27c = vref_set[13] + 0.4 * (vref_set[14] - vref_set[12]) / 2
let vref_27c = vref_27c + 0.16 * (vref_set[14] - 2 * vref_set[13] + vref_set[12]) / 2
let vref_125c = vref_set[33]
let r3_drop_m40c_mv = drop_set[0] * 1000
let r3_drop_27c_mv = drop_set[13] + 0.4 * (drop_set[14] - drop_set[12]) / 2
let r3_drop_27c_mv = (r3_drop_27c_mv + 0.16 * (drop_set[14] - 2 * drop_set[13] + drop_set[12]) / 2) * 1000
let r3_drop_125c_mv = drop_set[33] * 1000
let resolved_points = state[0]
let outside_points = mean(outside_set gt 0) * length(outside_set)
print vref_m40c
print vref_27c
print vref_125c
print r3_drop_m40c_mv
print r3_drop_27c_mv
print r3_drop_125c_mv
print resolved_points
print outside_points
print conducting
.endc
.end
