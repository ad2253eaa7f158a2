* tc.sp  Box-method temperature coefficient of VREF
* ----------------------------------------------------------------------------

* Enabled block, IBIAS sourcing into 1.0 V. VREF is solved on a 5 C grid
* from -40 to 125 C by two DC temperature sweeps, one up from -40 C and one
* down from 125 C. Under ngbehavior=hsa ngspice solves every point of a
* sweep from nothing by gmin stepping. It reads the compatibility flags
* again with every circuit, so a one-line circuit read with ngbehavior
* unset, and setcirc back to the bench, lets each point start from the one
* before while the kit stays read under hsa. Gmin stepping ignores the
* node set, so the first point of each sweep is solved beforehand and held
* to the conducting state, once more at gmin 1e-15 if it lies outside. If
* it still does, no sweep runs and the figure is 1000. The sweep then starts
* with the same options. A sweep that starts at 15 C or above falls back to a
* full solve at its second and third points, whatever the step, so the
* sweep down starts with two.
*
* Every point of both sweeps is held to the conducting state. A point
* outside is solved once more at gmin 1e-15, and if it is still outside, at
* 0.01 C above its temperature, where VREF moves by less than 1 uV and the
* solver takes another path. The sweep down must agree with the sweep up
* within 1 uV at every point, because a second branch or a fold shows only
* there. VREF at 27 C comes from the parabola through the three nearest
* grid points, and an extreme inside the grid from the vertex of the
* parabola through it and its neighbours. A caller that seeds the circuit
* with a node set of the conducting state at -40 C gives the sweep down a
* copy of the circuit seeded at 125 C in tc_down_deck, which is loaded
* before that sweep.

VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}
VEN  en   0 {vccd}
VIB  ibias 0 1.0
XDUT vdda 0 vccd en vref ibias yucca_bandgap

.nodeset v(xdut.gate)={vdd-1.4} v(xdut.vx)=0.7 v(xdut.vy)=0.7 v(xdut.xcore.vq2)=0.65
+ v(vref)=0.6 v(xdut.xcore.vcasc)=0.8 v(xdut.xcore.sa)=0.05 v(xdut.en_hv)={vdd} v(xdut.enb_hv)=0

.option noopiter reltol=1e-7 vntol=1e-9 abstol=1e-13

.control
* Every vector is made before the first analysis, so that it outlasts the
* later ones and each let updates it in place.
let grid = vector(34) * 5 - 40
let last = length(grid) - 1
let floor = 0.5 * 8.617333e-5 * (grid + 273.15) * ln(8)
let vref_up = grid * 0
let margin_up = grid * 0
let vref_down = grid * 0
let margin_down = grid * 0
let vref_sweep = grid * 0
let margin_sweep = grid * 0
let split = grid * 0
let first = vector(2)
let counts = vector(3) * 0
let start = 0
let stop = 0
let step = 0
let index = 0
let at = 0
let celsius = 0
let nudged = 0
let outside = 0
let vref_now = 0
let vref_other = 0
let margin_now = 0

* compatibility flags off for the sweeps
unset ngbehavior
circbyline * compatibility flags of the sweeps
circbyline .end
setcirc 2

foreach direction 1 -1
  let start = 42.5 - 82.5 * $direction
  let stop = 42.5 + 82.5 * $direction
  let step = 5 * $direction

  * circuit of the sweep down, when the caller gives one
  if $direction < 0
    if $?tc_down_deck
      set ngbehavior = hsa
      source $tc_down_deck
      unset ngbehavior
      circbyline * compatibility flags of the sweep down
      circbyline .end
      setcirc 2
    end
  end

  * first point, solved in full and checked
  option temp = $&start
  echo "tc: first point at $&start C"
  op
  let first[0] = v(vref)
  let first[1] = v(xdut.vy) - v(xdut.xcore.vq2) - 0.5 * 8.617333e-5 * (start + 273.15) * ln(8)
  let outside = (first[0] lt 0.48) + (first[0] gt 0.72) + (first[1] lt 0)
  if outside > 0
    echo "tc: first point at $&start C solved again at gmin 1e-15"
    option gmin = 1e-15
    op
    let counts[0] = counts[0] + 1
    let first[0] = v(vref)
    let first[1] = v(xdut.vy) - v(xdut.xcore.vq2) - 0.5 * 8.617333e-5 * (start + 273.15) * ln(8)
    let outside = (first[0] lt 0.48) + (first[0] gt 0.72) + (first[1] lt 0)
  end
  if outside > 0
    let vref_now = first[0]
    let margin_now = first[1] * 1000
    echo "tc: the first point at $&start C lies outside the conducting state, VREF $&vref_now V, R3 margin $&margin_now mV"
    let counts[2] = 1
    break
  end

  * the sweep, each point from the one before
  echo "tc: sweep from $&start C"
  dc temp $&start $&stop $&step
  echo "tc: sweep from $&start C done"
  option gmin = 1e-12
  if length(v(vref)) ne length(grid)
    echo "tc: the sweep from $&start C gave the wrong count of points"
    quit 3
  end
  let index = 0
  while index <= last
    let at = index
    if $direction < 0
      let at = last - index
    end
    let vref_sweep[at] = v(vref)[index]
    let margin_sweep[at] = v(xdut.vy)[index] - v(xdut.xcore.vq2)[index] - floor[at]
    let index = index + 1
  end

  * points outside the conducting state, solved again
  let index = 0
  while index <= last
    let celsius = grid[index]
    let vref_now = vref_sweep[index]
    let margin_now = margin_sweep[index]
    let outside = (vref_now lt 0.48) + (vref_now gt 0.72) + (margin_now lt 0)
    if outside > 0
      echo "tc: point at $&celsius C solved again at gmin 1e-15"
      option temp = $&celsius
      option gmin = 1e-15
      op
      option gmin = 1e-12
      let counts[0] = counts[0] + 1
      let vref_now = v(vref)
      let margin_now = v(xdut.vy) - v(xdut.xcore.vq2) - floor[index]
      let outside = (vref_now lt 0.48) + (vref_now gt 0.72) + (margin_now lt 0)
    end
    if outside > 0
      let nudged = celsius + 0.01
      echo "tc: point at $&celsius C solved again at $&nudged C"
      option temp = $&nudged
      op
      let counts[0] = counts[0] + 1
      let vref_now = v(vref)
      let margin_now = v(xdut.vy) - v(xdut.xcore.vq2) - 0.5 * 8.617333e-5 * (nudged + 273.15) * ln(8)
      let outside = (vref_now lt 0.48) + (vref_now gt 0.72) + (margin_now lt 0)
    end
    if outside > 0
      echo "tc: point at $&celsius C lies outside the conducting state, VREF $&vref_now V"
      let counts[1] = counts[1] + 1
    end
    if $direction > 0
      let vref_up[index] = vref_now
      let margin_up[index] = margin_now
    else
      let vref_down[index] = vref_now
      let margin_down[index] = margin_now
    end
    let index = index + 1
  end
end

* A sweep that starts outside the conducting state is not run. VREF at
* 27 C is solved on its own for the log.
if counts[2] > 0
  echo "tc: sweeps skipped"
  option temp = 27
  op
  let tc_ppm = 1000
  let vref_27c_v = v(vref)
  let r3_margin_mv = first[1] * 1000
  let second_solutions = counts[0]
  print tc_ppm
  print vref_27c_v
  print r3_margin_mv
  print second_solutions
  quit 0
end
echo "tc: sweeps done"

* the sweep down against the sweep up
let split = abs(vref_down - vref_up)
let index = 0
while index <= last
  let celsius = grid[index]
  let vref_now = vref_up[index]
  let vref_other = vref_down[index]
  if split[index] > 1e-6
    echo "tc: at $&celsius C the sweep down reads $&vref_other V against $&vref_now V up"
    let counts[1] = counts[1] + 1
  end
  let index = index + 1
end

* VREF at 27 C, from the parabola through 20, 25 and 30 C
let at = 13
let slope = (vref_up[at + 1] - vref_up[at - 1]) / 2
let curvature = vref_up[at + 1] - 2 * vref_up[at] + vref_up[at - 1]
let offset = (27 - grid[at]) / 5
let vref_27c_v = vref_up[at] + offset * slope + offset * offset * curvature / 2

* extremes of the grid, the first of a tie
let high_at = 0
let low_at = 0
let index = 1
while index <= last
  if vref_up[index] > vref_up[high_at]
    let high_at = index
  end
  if vref_up[index] < vref_up[low_at]
    let low_at = index
  end
  let index = index + 1
end
let vref_max_v = vref_up[high_at]
let vref_min_v = vref_up[low_at]

* vertex of the parabola through an inner extreme and its neighbours
if high_at > 0
  if high_at < last
    let curvature = vref_up[high_at - 1] - 2 * vref_up[high_at] + vref_up[high_at + 1]
    if curvature < 0
      let slope = (vref_up[high_at + 1] - vref_up[high_at - 1]) / 2
      let vref_max_v = vref_up[high_at] - slope * slope / (2 * curvature)
    end
  end
end
if low_at > 0
  if low_at < last
    let curvature = vref_up[low_at - 1] - 2 * vref_up[low_at] + vref_up[low_at + 1]
    if curvature > 0
      let slope = (vref_up[low_at + 1] - vref_up[low_at - 1]) / 2
      let vref_min_v = vref_up[low_at] - slope * slope / (2 * curvature)
    end
  end
end

* box method, (max - min) / (VREF at 27 C * 165 C)
let tc_ppm = (vref_max_v - vref_min_v) / (vref_27c_v * 165) * 1e6
let r3_margin_mv = vecmin(margin_up) * 1000
if vecmin(margin_down) < vecmin(margin_up)
  let r3_margin_mv = vecmin(margin_down) * 1000
end
let second_solutions = counts[0]
let sweep_split_uv = vecmax(split) * 1e6
if counts[1] > 0
  let tc_ppm = 1000
end
if vecmin(vref_up) < 0.48
  let tc_ppm = 1000
end
if vecmax(vref_up) > 0.72
  let tc_ppm = 1000
end
print tc_ppm
print vref_min_v
print vref_max_v
print vref_27c_v
print r3_margin_mv
print second_solutions
print sweep_split_uv

* the grid of the sweep up, for a second calculation
setplot new
let celsius = const.grid
let vref = const.vref_up
setscale celsius
wrdata tc_points.txt vref
.endc
.end
