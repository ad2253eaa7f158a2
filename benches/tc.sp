* tc.sp  Box-method temperature coefficient of VREF
* ----------------------------------------------------------------------------

* Enabled block, IBIAS sourcing into 1.0 V. Every temperature is an
* operating point of its own. Direct Newton iteration does not converge on
* this circuit, not even from the solution at a neighbouring temperature,
* so ngspice falls back to gmin stepping at every point; noopiter skips
* the direct iterations that would fail. Gmin stepping ignores the node
* set, so every point is held to the conducting state below. On the kit's
* libs.tech/ngspice models both kinds of gmin stepping and the source
* stepping after them can fail, and ngspice then takes the end of a short
* transient from zero, with VREF near 1.4 to 1.8 V, as the operating point
* (fs, 27 and 70 C). A point outside the conducting state is solved once
* more with gmin at 1e-15, and if it is still outside, at 0.01 C above its
* temperature, where VREF moves by less than 1 uV and the solver takes
* another path. The bench prints how many second solutions it needed.
*
* VREF is solved at 27 C and on a grid of seven temperatures from -40 to
* 125 C. Where the greatest or least VREF of the grid lies inside it, a
* parabola through that point and its two neighbours gives the vertex, and
* VREF is solved there as well. The grid and the tolerances were chosen in
* the tc study of the schematic document (make tc_study).

VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}
VEN  en   0 {vccd}
VIB  ibias 0 1.0
XDUT vdda 0 vccd en vref ibias yucca_bandgap

.nodeset v(xdut.gate)={vdd-1.4} v(xdut.vx)=0.7 v(xdut.vy)=0.7 v(xdut.xcore.vq2)=0.65
+ v(vref)=0.6 v(xdut.xcore.vcasc)=0.8 v(xdut.xcore.sa)=0.05 v(xdut.en_hv)={vdd} v(xdut.enb_hv)=0

.option noopiter reltol=1e-4 vntol=1e-7 abstol=1e-13

.control
let grid = vector(7) * 165 / 6 - 40

* Results live in vectors made before the first analysis, which outlast
* the later ones: VREF and R3 margin at every grid point and at 27 C, the
* refined greatest and least VREF, in that order, and the point index,
* the count of second solutions and the refined temperatures (-1000 C
* where none is refined).
let vref_grid = grid * 0
let margin_grid = grid * 0
let vref_extra = vector(3) * 0
let margin_extra = vector(3) * 0
let extra = vector(3) * 0 - 1000
let extra[0] = 27
let state = vector(3) * 0

* Every point must be the enabled, conducting state: VREF within 20 % of
* 0.6 V and at least half of VT ln 8 across R3, so that neither the
* zero-current state nor the diodes-off band passes.
foreach celsius $&grid
  option temp = $celsius
  op
  let vref_now = v(vref)
  let margin_now = v(xdut.vy) - v(xdut.xcore.vq2) - 0.5 * 8.617333e-5 * ($celsius + 273.15) * ln(8)
  let outside = (vref_now lt 0.48) + (vref_now gt 0.72) + (margin_now lt 0)
  if outside > 0
    option gmin = 1e-15
    op
    option gmin = 1e-12
    let state[1] = state[1] + 1
    let vref_now = v(vref)
    let margin_now = v(xdut.vy) - v(xdut.xcore.vq2) - 0.5 * 8.617333e-5 * ($celsius + 273.15) * ln(8)
    let outside = (vref_now lt 0.48) + (vref_now gt 0.72) + (margin_now lt 0)
  end
  if outside > 0
    let nudged = $celsius + 0.01
    option temp = $&nudged
    op
    let state[1] = state[1] + 1
    let vref_now = v(vref)
    let margin_now = v(xdut.vy) - v(xdut.xcore.vq2) - 0.5 * 8.617333e-5 * ($celsius + 273.16) * ln(8)
  end
  let index = state[0]
  let vref_grid[index] = vref_now
  let margin_grid[index] = margin_now
  echo "point $celsius $&vref_now"
  let state[0] = state[0] + 1
end

* extremes of the grid, the first of a tie
let last = length(grid) - 1
let step = grid[1] - grid[0]
let high_at = 0
let low_at = 0
let index = 1
while index <= last
  if vref_grid[index] > vref_grid[high_at]
    let high_at = index
  end
  if vref_grid[index] < vref_grid[low_at]
    let low_at = index
  end
  let index = index + 1
end

* vertex of the parabola through an inner extreme and its neighbours
if high_at > 0
  if high_at < last
    let curvature = vref_grid[high_at - 1] - 2 * vref_grid[high_at] + vref_grid[high_at + 1]
    if curvature < 0
      let extra[1] = grid[high_at] + step * (vref_grid[high_at - 1] - vref_grid[high_at + 1]) / (2 * curvature)
    end
  end
end
if low_at > 0
  if low_at < last
    let curvature = vref_grid[low_at - 1] - 2 * vref_grid[low_at] + vref_grid[low_at + 1]
    if curvature > 0
      let extra[2] = grid[low_at] + step * (vref_grid[low_at - 1] - vref_grid[low_at + 1]) / (2 * curvature)
    end
  end
end

* 27 C and the refined extremes
let state[0] = 0
foreach celsius $&extra
  if $celsius > -1000
    option temp = $celsius
    op
    let vref_now = v(vref)
    let margin_now = v(xdut.vy) - v(xdut.xcore.vq2) - 0.5 * 8.617333e-5 * ($celsius + 273.15) * ln(8)
    let outside = (vref_now lt 0.48) + (vref_now gt 0.72) + (margin_now lt 0)
    if outside > 0
      option gmin = 1e-15
      op
      option gmin = 1e-12
      let state[1] = state[1] + 1
      let vref_now = v(vref)
      let margin_now = v(xdut.vy) - v(xdut.xcore.vq2) - 0.5 * 8.617333e-5 * ($celsius + 273.15) * ln(8)
      let outside = (vref_now lt 0.48) + (vref_now gt 0.72) + (margin_now lt 0)
    end
    if outside > 0
      let nudged = $celsius + 0.01
      option temp = $&nudged
      op
      let state[1] = state[1] + 1
      let vref_now = v(vref)
      let margin_now = v(xdut.vy) - v(xdut.xcore.vq2) - 0.5 * 8.617333e-5 * ($celsius + 273.16) * ln(8)
    end
    let index = state[0]
    let vref_extra[index] = vref_now
    let margin_extra[index] = margin_now
    echo "point $celsius $&vref_now"
  end
  let state[0] = state[0] + 1
end

* box method, (max - min) / (VREF at 27 C * 165 C)
let high = vecmax(vref_grid)
let low = vecmin(vref_grid)
let conducting = vecmin(margin_grid)
let index = 0
while index < 3
  if extra[index] > -1000
    if vref_extra[index] > high
      let high = vref_extra[index]
    end
    if vref_extra[index] < low
      let low = vref_extra[index]
    end
    if margin_extra[index] < conducting
      let conducting = margin_extra[index]
    end
  end
  let index = index + 1
end

let tc_ppm = (high - low) / (vref_extra[0] * 165) * 1e6
if conducting < 0
  let tc_ppm = 1000
end
if low < 0.48
  let tc_ppm = 1000
end
if high > 0.72
  let tc_ppm = 1000
end

let vref_min_v = low
let vref_max_v = high
let vref_27c_v = vref_extra[0]
let r3_margin_mv = conducting * 1000
let second_solutions = state[1]
print tc_ppm
print vref_min_v
print vref_max_v
print vref_27c_v
print r3_margin_mv
print second_solutions
.endc
.end
