* sens.sp  VREF sensitivity to each matched device group
* ----------------------------------------------------------------------------

* Core and amplifier side by side as in offset.sp, enabled from ideal
* levels, at the typical operating point. Each group is moved, solved again
* and put back, and its figure is the shift of VREF in % per unit moved:
* 1 mV forced at the VY input, 1 mV of delvto on one segment position of
* every unit of a MOS group, one head of a resistor string by 1 % of the
* string, and 1 % of area, so of IS, on every unit of a PNP group. The group
* tables follow design/sizing.toml, and a test holds them to it. Device
* names are those of the schematic, so the bench needs --schematic.

VDDA vdda 0 {vdd}
VEN  en_hv  0 {vdd}
VENB enb_hv 0 0
VIB  ibias  0 1.0
XCORE vdda 0 en_hv enb_hv gate vx vy vref ibias yucca_bgr_core
XAMP  vdda 0 inp vx gate enb_hv yucca_error_amp
VOS   inp vy 0

.nodeset v(gate)={vdd-1.4} v(vx)=0.7 v(vy)=0.7 v(xcore.vq2)=0.65 v(vref)=0.6
+ v(xcore.vcasc)=0.8 v(xcore.sa)=0.05

.control
* MOS groups: figure name, instance path, model, units, segments
set names  = ( core_m1 core_m2 core_m4 core_m5 core_m6 core_m7 amp_ma amp_mb amp_mna amp_mnb amp_mrn amp_mnp amp_mrc amp_mca amp_mcb amp_mpa amp_mpb amp_mpca amp_mpcb amp_mpv amp_mtail amp_mr )
set paths  = ( xcore.xmirror.xm1 xcore.xmirror.xm2 xcore.xmirror.xm4 xcore.xcascode.xm5 xcore.xcascode.xm6 xcore.xcascode.xm7 xamp.xpair.xma xamp.xpair.xmb xamp.xsink.xmna xamp.xsink.xmnb xamp.xsink.xmrn xamp.xsink.xmnp xamp.xmrc xamp.xncasc.xmca xamp.xncasc.xmcb xamp.xload.xmpa xamp.xload.xmpb xamp.xpcasc.xmpca xamp.xpcasc.xmpcb xamp.xmpv xamp.xmirror.xmtail xamp.xmirror.xmr )
set models = ( pfet pfet pfet pfet pfet pfet pfet pfet nfet nfet nfet nfet nfet nfet nfet pfet pfet pfet pfet pfet pfet pfet )
set units  = ( 4 4 4 4 4 4 16 16 8 8 2 1 1 2 2 4 4 2 2 1 4 1 )
set stacks = ( 2 2 2 1 1 1 1 1 3 3 3 3 1 1 1 2 2 1 1 2 2 2 )
let groups = 22

* resistor strings: name and the voltage across; PNP arrays
set strings = ( r1 r2 r3 r4 )
set drops   = ( v(vx) v(vy) v(vy)-v(xcore.vq2) v(vref) )
set q1      = ( xq_2_2 )
set q2      = ( xq_1_1 xq_2_1 xq_3_1 xq_1_2 xq_3_2 xq_1_3 xq_2_3 xq_3_3 )

* Vectors made after an analysis live in its plot and vanish at the next
* one, so every vector that spans an op is made here first.
let base = vector(2)
let g = 1
let k = 1
let u = 1
let s = 1
let count = 0
let segments = 0
let shift = 0
let ohms = 0
let kept = 0

op
let base[0] = v(vref)
let vref_v = base[0]
print vref_v

* forced offset
alter VOS dc = 1e-3
op
let offset_pct_per_mv = (v(vref) - base[0]) / base[0] * 100
print offset_pct_per_mv
alter VOS dc = 0

* MOS groups, one segment position at a time
let g = 1
while g <= groups
  set name = $names[$&g]
  set path = $paths[$&g]
  set model = sky130_fd_pr__$models[$&g]_g5v0d10v5
  let count = $units[$&g]
  let segments = $stacks[$&g]
  let k = 1
  while k <= segments
    let shift = 1e-3
    repeat 2
      let u = 1
      while u <= count
        if segments > 1
          set device = @m.{$path}_{$&u}_{$&k}.m{$model}[delvto]
        else
          set device = @m.{$path}_{$&u}.m{$model}[delvto]
        end
        let moved = $device + shift
        alter $device = $&moved
        let u = u + 1
      end
      if shift > 0
        op
        let moved_pct = (v(vref) - base[0]) / base[0] * 100
        echo "sens_{$name}_{$&k} = $&moved_pct"
      end
      let shift = -1e-3
    end
    let k = k + 1
  end
  let g = g + 1
end

* resistor strings, through the first head of unit 1
let s = 1
while s <= 4
  set name = $strings[$&s]
  set current = @r.xcore.xres.x{$name}_1.x0.rend1[i]
  set head = @r.xcore.xres.x{$name}_1.x0.rend1[resistance]
  set drop = $drops[$&s]
  let ohms = ($drop) / $current
  let kept = $head
  let moved = kept + 0.01 * ohms
  alter $head = $&moved
  op
  let moved_ohms = ($drop) / $current
  let moved_pct = (v(vref) - base[0]) / base[0] * 100 / ((moved_ohms - ohms) / ohms * 100)
  echo "sens_core_{$name} = $&moved_pct"
  echo "ohms_core_{$name} = $&ohms"
  echo "head_ohms_core_{$name} = $&kept"
  alter $head = $&kept
  let s = s + 1
end

* PNP arrays
foreach unit $q1
  alter @q.xcore.xpnp.{$unit}.qsky130_fd_pr__pnp_05v5_w3p40l3p40[area] = 1.01
end
op
let moved_pct = (v(vref) - base[0]) / base[0] * 100
echo "sens_core_q1 = $&moved_pct"
foreach unit $q1
  alter @q.xcore.xpnp.{$unit}.qsky130_fd_pr__pnp_05v5_w3p40l3p40[area] = 1
end
foreach unit $q2
  alter @q.xcore.xpnp.{$unit}.qsky130_fd_pr__pnp_05v5_w3p40l3p40[area] = 1.01
end
op
let moved_pct = (v(vref) - base[0]) / base[0] * 100
echo "sens_core_q2 = $&moved_pct"
foreach unit $q2
  alter @q.xcore.xpnp.{$unit}.qsky130_fd_pr__pnp_05v5_w3p40l3p40[area] = 1
end

* back at the start
op
let restored_pct = (v(vref) - base[0]) / base[0] * 100
print restored_pct
.endc
.end
