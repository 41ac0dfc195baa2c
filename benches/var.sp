* srvco_var bench
* ----------------------------------------------------------------------
* var.sp  varactor capacitance, loss, stress, noise and enable
* ----------------------------------------------------------------------

xvar 0 x y vtune srvco_var

* tune input and noise reference
vtune_in tune_in   0      dc 0.6
rtune    tune_in   vtune  10k  noisy=0
vnoise   noise_in  0      dc 0 ac 1
rnoise   noise_in  0      1meg  noisy=0

* emitter levels across EN
* Operating points of the whole macro (spice/srvco.spice, band 00, VTUNE 0.6 V), v(xdut.e1):
*   corner     vdd    EN low   EN high  step
*   tt         1.20   0.734    0.341    0.393
*   slow_cold  1.14   0.683    0.220    0.463
*   slow_cold  1.26   0.794    0.339    0.455
*   fast_hot   1.26   0.808    0.479    0.329
* The supply moves the step by under 10 mV at any corner. The enable case uses the
* slow_cold 1.14 V levels at every corner, the largest step found (e_low and e_high in
* the control block).

* tank nodes
* Each side is a stack: the tank drive (DC, AC and the +-0.8 V sine), the EN step, a sine
* that cancels the drive and decays so the swing builds up, and the source resistance.
vx         x_drive  0        dc 0.3 ac 0.5     sin(0.3  0.8 10g)
vstep_x    x_step   x_drive  dc 0 pwl(0 0 1 0)
vgrow_x    x_grow   x_step   dc 0 sin(0 0 10g)
rsource_x  x_grow   x        1m  noisy=0
vy         y_drive  0        dc 0.3 ac 0.5 180 sin(0.3 -0.8 10g)
vstep_y    y_step   y_drive  dc 0 pwl(0 0 1 0)
vgrow_y    y_grow   y_step   dc 0 sin(0 0 10g)
rsource_y  y_grow   y        1m  noisy=0

* noise probes
* The middle node moves its two varactors in opposite directions, so the tank sees
* (common - outer)/2 on each. The middle node's own noise is added as a 2 % residue.
bpair_x pair_x 0 v = (v(xvar.common) - v(xvar.outer_x)) / 2
bpair_y pair_y 0 v = (v(xvar.common) - v(xvar.outer_y)) / 2
bmid_x  mid_x  0 v = v(xvar.middle_x) - (v(xvar.outer_x) + v(xvar.common)) / 2
bmid_y  mid_y  0 v = v(xvar.middle_y) - (v(xvar.outer_y) + v(xvar.common)) / 2

* charge probes for the balance case, idle elsewhere
iq_middle 0 xvar.middle_x dc 0 pulse(0 0 1.5n 100p 100p 200p 1)
iq_outer  0 xvar.outer_x  dc 0 pulse(0 0 1.5n 100p 100p 200p 1)

.control
set num_threads=1
let freq = 10e9
let mismatch = 0.02
let vox_max = 0
let vox_enable = 0
let settle_max = 0
let e_low = 0.683
let e_high = 0.220

* ---- differential C and loss over VTUNE ----
let points = 25
let step = 0.05
let cdiff = vector(points)
let rseries = vector(points)
let i = 0
while i < points
  alter vtune_in dc = $&const.i * $&const.step
  ac lin 1 10g 10g
  let yin = -i(vx) / (v(x) - v(y))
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
  set last = $curplot
  setplot const
  destroy $last
end

* ---- middle node balance at the tank swing ----
* Band 00's steepest tune point, X and Y at +-0.65 V (the whole macro's tank
* swing at tt and slow_cold). A 0.3 ns charge pulse moves middle_x by about
* 20 to 30 mV, then outer_x by about 10 mV, each in a run of its own; the tank's
* differential C over 2-3 ns, from the fundamental of the side currents, is
* set against an unpulsed run, per volt of the pulsed node's mean. Like the
* whole macro's df/dv, each slope lets the other nodes follow.
alter vtune_in dc = 0.725
alter @vx[sin] = [ 0.3 0.65 10g ]
alter @vy[sin] = [ 0.3 -0.65 10g ]
let c_probe = vector(3)
let middle_probe = vector(3)
let outer_probe = vector(3)
foreach probe 0 1 2
  alter @iq_middle[pulse] = [ 0 0 1.5n 100p 100p 200p 1 ]
  alter @iq_outer[pulse] = [ 0 0 1.5n 100p 100p 200p 1 ]
  if $probe = 1
    alter @iq_middle[pulse] = [ 0 50u 1.5n 100p 100p 200p 1 ]
  end
  if $probe = 2
    alter @iq_outer[pulse] = [ 0 333u 1.5n 100p 100p 200p 1 ]
  end
  tran 0.5p 3n 0 0.5p
  linearize v(x) v(y) i(vx) i(vy) xvar.middle_x xvar.outer_x
  let omega = 2 * pi * const.freq
  let window = (time ge 2e-9) and (time lt 3e-9)
  let share = mean(window)
  let iside = (i(vy) - i(vx)) / 2
  let vdiff = v(x) - v(y)
  let ire = 2 * mean(iside * cos(omega * time) * window) / share
  let iim = -2 * mean(iside * sin(omega * time) * window) / share
  let vre = 2 * mean(vdiff * cos(omega * time) * window) / share
  let vim = -2 * mean(vdiff * sin(omega * time) * window) / share
  let const.c_probe[$probe] = (iim * vre - ire * vim) / (vre^2 + vim^2) / omega * 1e15
  let const.middle_probe[$probe] = mean(xvar.middle_x * window) / share
  let const.outer_probe[$probe] = mean(xvar.outer_x * window) / share
  set last = $curplot
  setplot const
  destroy $last
end
alter @iq_middle[pulse] = [ 0 0 1.5n 100p 100p 200p 1 ]
alter @iq_outer[pulse] = [ 0 0 1.5n 100p 100p 200p 1 ]
let dc_middle = (c_probe[1] - c_probe[0]) / (middle_probe[1] - middle_probe[0])
let dc_outer = (c_probe[2] - c_probe[0]) / (outer_probe[2] - outer_probe[0])
let balance = 100 * dc_middle / dc_outer

* ---- enable: EN step on the emitters, then the swing builds up ----
* EN at 1 ns with a 100 ps edge through 3 ohm a side. The swing starts at 1.5 ns and
* grows as 1 - exp(-t / 4 ns) to +-0.8 V, 90 % after 9 ns, which is sooner than the
* macro's 13 to 17 ns and so meets the dipped outer nodes with the full swing earlier.
alter rsource_x = 3
alter rsource_y = 3
alter vx dc = $&e_high
alter vy dc = $&e_high
alter @vx[sin] = [ $&e_high 0.8 10g 1.5n ]
alter @vy[sin] = [ $&e_high -0.8 10g 1.5n ]
let kick = e_low - e_high
alter vstep_x dc = $&kick
alter vstep_y dc = $&kick
alter @vstep_x[pwl] = [ 0 $&kick 1n $&kick 1.1n 0 ]
alter @vstep_y[pwl] = [ 0 $&kick 1n $&kick 1.1n 0 ]
alter @vgrow_x[sin] = [ 0 -0.8 10g 1.5n 0.25g ]
alter @vgrow_y[sin] = [ 0 0.8 10g 1.5n 0.25g ]
foreach tune 0 0.6 1.2
  alter vtune_in dc = $tune
  tran 2p 52n
  let oxide = vecmax(abs(xvar.outer_x - xvar.middle_x))
  if oxide > const.vox_enable
    let const.vox_enable = oxide
  end
  let oxide = vecmax(abs(xvar.middle_x - xvar.common))
  if oxide > const.vox_enable
    let const.vox_enable = oxide
  end
  let oxide = vecmax(abs(xvar.outer_y - xvar.middle_y))
  if oxide > const.vox_enable
    let const.vox_enable = oxide
  end
  let oxide = vecmax(abs(xvar.middle_y - xvar.common))
  if oxide > const.vox_enable
    let const.vox_enable = oxide
  end

  * common node 50 ns after EN, worst over the next 1 ns
  let late = (time ge 51e-9) and (time le 52e-9)
  let error = vecmax(abs(xvar.common - vtune) * late)
  if error > const.settle_max
    let const.settle_max = error
  end
  set last = $curplot
  setplot const
  destroy $last
end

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
let common_settle_mv = settle_max * 1e3
echo "sv_max_nv = $&sv_max_nv"
echo "sv_mid_nv = $&sv_mid_nv"
echo "sv_mid_residue_nv = $&sv_residue_nv"
echo "common_settle_mv = $&common_settle_mv"
echo "vox_enable_v = $&vox_enable"
echo "dc_outer_ff_per_v = $&dc_outer"
echo "dc_middle_ff_per_v = $&dc_middle"
echo "middle_balance_pct = $&balance"
.endc

.end
