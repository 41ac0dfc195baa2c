* srvco_var bench
* ----------------------------------------------------------------------
* var.sp  varactor capacitance, loss, stress, noise and release
* ----------------------------------------------------------------------

xvar vcc 0 x y vtune vvar pre srvco_var

* supplies and controls
vcc      vcc        0  {vdd}
vtune_in tune_in    0  dc 0.6
rtune    tune_in    vtune  10k  noisy=0
vvar_in  var_in     0  dc 0.6
rvar     var_in     vvar   300  noisy=0
vpre_in  pre_in     0  pulse(0 0 5n 100p 100p 1 2)
rpre     pre_in     pre    100
vnoise   noise_in   0  dc 0 ac 1
rnoise   noise_in   0  1meg  noisy=0

* tank nodes, driven in antiphase around the emitters' rest level
vx x 0 dc 0.3 ac 0.5     sin(0.3  0.8 10g)
vy y 0 dc 0.3 ac 0.5 180 sin(0.3 -0.8 10g)

* noise probes
* The middle node moves its two varactors in opposite directions, so the tank sees
* (common - outer)/2 on each. The middle node's own noise is added as a 2 % residue.
bpair_x pair_x 0 v = (v(xvar.common) - v(xvar.outer_x)) / 2
bpair_y pair_y 0 v = (v(xvar.common) - v(xvar.outer_y)) / 2
bmid_x  mid_x  0 v = v(xvar.middle_x) - (v(xvar.outer_x) + v(xvar.common)) / 2
bmid_y  mid_y  0 v = v(xvar.middle_y) - (v(xvar.outer_y) + v(xvar.common)) / 2

.control
set num_threads=1
let freq = 10e9
let mismatch = 0.02
let vox_max = 0
let release_max = 0

* ---- differential C and loss over VTUNE ----
let points = 25
let step = 0.05
let cdiff = vector(points)
let rseries = vector(points)
let i = 0
while i < points
  alter vtune_in dc = $&const.i * $&const.step
  ac lin 1 10g 10g
  let yin = -i(vx)
  let const.cdiff[const.i] = imag(yin) / (2 * pi * const.freq) * 1e15
  let const.rseries[const.i] = real(1 / yin)
  set last = $curplot
  setplot const
  destroy $last
  let i = i + 1
end
let slope = abs(cdiff[1,points - 1] - cdiff[0,points - 2]) / step
let c_vt0 = cdiff[0]
let c_vt06 = cdiff[12]
let c_vt12 = cdiff[24]
let dc_ff = abs(c_vt12 - c_vt0)
let k_max = vecmax(slope)
let r_max = vecmax(rseries)
let r_referred = vecmax(rseries * (cdiff / 500)^2)

* ---- noise at 1 MHz ----
let sv_max = 0
let sv_mid = 0
let s_pair = 0
let s_mid = 0
foreach tune 0 0.6 1.2
  alter vtune_in dc = $tune
  foreach probe x y
    noise v(pair_$probe) vnoise lin 1 1e6 1e6
    let const.s_pair = onoise_spectrum
    set last = $curplot
    setplot const
    destroy $last
    noise v(mid_$probe) vnoise lin 1 1e6 1e6
    let const.s_mid = onoise_spectrum
    set last = $curplot
    setplot const
    destroy $last
    let total = sqrt(s_pair^2 + (mismatch * s_mid)^2)
    if total > sv_max
      let sv_max = total
    end
    if s_mid > sv_mid
      let sv_mid = s_mid
    end
  end
end

* ---- oxide voltage at +-0.8 V, both tune ends ----
foreach tune 0 1.2
  alter vtune_in dc = $tune
  tran 1p 2n
  let oxide = vecmax(abs(xvar.outer_x - xvar.middle_x))
  if oxide > const.vox_max
    let const.vox_max = oxide
  end
  let oxide = vecmax(abs(xvar.middle_x - xvar.common))
  if oxide > const.vox_max
    let const.vox_max = oxide
  end
  let oxide = vecmax(abs(xvar.outer_y - xvar.middle_y))
  if oxide > const.vox_max
    let const.vox_max = oxide
  end
  let oxide = vecmax(abs(xvar.middle_y - xvar.common))
  if oxide > const.vox_max
    let const.vox_max = oxide
  end
  let oxide = vecmax(abs(pre - xvar.common))
  if oxide > const.vox_max
    let const.vox_max = oxide
  end
  let oxide = vecmax(abs(pre - vvar))
  if oxide > const.vox_max
    let const.vox_max = oxide
  end
  let oxide = vecmax(abs(pre))
  if oxide > const.vox_max
    let const.vox_max = oxide
  end
  set last = $curplot
  setplot const
  destroy $last
end

* ---- precharge release, tank at rest ----
alter vtune_in dc = 0.6
alter vpre_in pulse = [ 1.2 0 5n 100p 100p 1 2 ]
alter @vx[sin] = [ 0.3 0 10g ]
alter @vy[sin] = [ 0.3 0 10g ]
tran 10p 10n
let window_before = (time gt 4.5e-9) and (time lt 4.9e-9)
let window_after = (time gt 7.5e-9) and (time lt 8e-9)
foreach node xvar.common xvar.middle_x xvar.middle_y xvar.outer_x xvar.outer_y
  let step_now = abs(mean(v($node) * window_after) / mean(window_after) - mean(v($node) * window_before) / mean(window_before))
  if step_now > const.release_max
    let const.release_max = step_now
  end
end
setplot const

echo "c_vt0_ff = $&c_vt0"
echo "c_vt06_ff = $&c_vt06"
echo "c_vt12_ff = $&c_vt12"
echo "dc_ff = $&dc_ff"
echo "k_max_ff_per_v = $&k_max"
echo "r_series_ohm = $&r_max"
echo "r_referred_ohm = $&r_referred"
echo "vox_max_v = $&vox_max"
let sv_max_nv = sv_max * 1e9
let sv_mid_nv = sv_mid * 1e9
let sv_residue_nv = mismatch * sv_mid * 1e9
let release_step_mv = release_max * 1e3
echo "sv_max_nv = $&sv_max_nv"
echo "sv_mid_nv = $&sv_mid_nv"
echo "sv_mid_residue_nv = $&sv_residue_nv"
echo "release_step_mv = $&release_step_mv"
.endc

.end
