core_noise  cos-squared weighted port noise of srvco_core at f0
* ----------------------------------------------------------------------
* core_noise.sp  cos-squared weighted noise of the core
* ----------------------------------------------------------------------
.include $ROOT/spice/srvco_choke.spice
.param i0 = 32m

* supply and the macro's own bias
vcc   vcc  0 {vdd}
vccb  vccb 0 {vdd}
iref  0 iref 100u
rref  iref 0 1meg
ven   ensrc 0 {vdd}
ren   ensrc en 1k
xbias vccb 0 iref en vb vtail vvar preset srvco_bias

* core with its chokes, driven at its port
xcore vcc 0 vb vtail e1 e2 d1 d2 srvco_core
xch1  d1 e1 srvco_choke
xch2  d2 e2 srvco_choke
* the start kick at rest, as its two 0.3 pF capacitors to the rails its
* drivers then hold (srvco_kick): with the drivers in, the operating point
* fails at fast_hot through every homotopy. Their on-resistance noise,
* estimated at under 1 % of the port noise, is left out.
xck1 d1 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1
xck2 d2 vcc cap_cmim w=14.1e-6 l=14.1e-6 m=1
iport e2 e1 dc 0 ac 1
isine e2 e1 dc 0 sin(0 {i0} 10g)

* ======================================================================
* X-Y branches on a bias of their own, apart from the core's port
* ======================================================================
vxyb   vxyb 0 {vdd}
ixyref 0 xyiref 100u
rxyref xyiref 0 1meg
rxyen  ensrc xyen 1k
xxybias vxyb 0 xyiref xyen xyvb xyvtail xyvvar xypreset srvco_bias

vb1    b1src 0 0
rxyb1  b1src b1 1k
vb0    b0src 0 0
rxyb0  b0src b0 1k
vtune  vtsrc 0 0.6
rxytune vtsrc vtune 10k

* PRESET at VSS, its DC level: fed from the X/Y bias's output, one sweep
* point's operating point at fast_hot failed (doc/failures.md, section 16)
xxybank vcc 0 x y b1 b0 xyvvar 0 srvco_bank
xxyvar  0 x y vtune srvco_var
xxybuf  vcc 0 x y xyvtail outp outn srvco_buf
xxyrl   outp outn 0 rsil w=1e-6 l=13e-6
xxyclp  outp 0 cparasitic c=20f
xxycln  outn 0 cparasitic c=20f
xxywx   x 0 cparasitic c=15f
xxywy   y 0 cparasitic c=15f
ixy     y x dc 0 ac 1

* corner temperature in kelvin
bkelvin tk 0 v = temper + 273.15

.control
set num_threads=1

* ---- constants and loop state, kept in the const plot --------------------
let boltzmann = 1.380649e-23
let inductance = 0.5e-9
let offset = 1e6
let rtank = 2 * pi * 10e9 * inductance / 10
let points = 32
let theta = 2 * pi * (vector(32) + 0.5) / 32
let weight = cos(theta)^2
let vn2 = vector(32) * 0
let groups = 11
let part = vector(11) * 0
let share = vector(11) * 0
let kelvin = 0
let vhigh = 0
let pre_v = 1
let r_branch = 0
let rcode = 0
let rs_total = 0
let bit1 = 0
let bit0 = 0
let level = 0
let amps = 0.012 + 0.004 * vector(9)
let rport = vector(9)
let bracket = 0
let ia = 0
let k = 0
let found = 0
let fraction = 0
let amplitude = 0
let ix = 0
let j = 0
let twin = 0
let g = 0
let listed = 0

* ======================================================================
* branch loss across X-Y at each band code
* ======================================================================
op
let kelvin = v(tk)
let vhigh = v(vcc)
let pre_v = v(xxybias.pre)
if kelvin < 100
  echo "core_noise: no operating point"
  quit 1
end
if pre_v > 0.1 * vhigh
  echo "core_noise: PRE is high at the operating point, filter shorts closed"
  quit 1
end

let bit1 = 0
while bit1 < 2
  let level = bit1 * vhigh
  alter vb1 dc = $&level
  let bit0 = 0
  while bit0 < 2
    let level = bit0 * vhigh
    alter vb0 dc = $&level
    ac lin 1 10g 10g
    let rcode = real(v(x) - v(y))
    if rcode > r_branch
      let r_branch = rcode
    end
    let bit0 = bit0 + 1
  end
  let bit1 = bit1 + 1
end
if r_branch le 0
  echo "core_noise: no positive X-Y loss found"
  quit 1
end
let rs_total = rtank + r_branch
echo "r_branch_ohm = $&r_branch"
echo "rs_total_ohm = $&rs_total"

* ======================================================================
* amplitude from the describing function against R_S,total
* ======================================================================
* Port resistance on an 8 mA grid, then once more inside the bracket,
* so the crossing is interpolated over 4 mA as in core_vi.
let k = 0
while k < 5
  let ia = amps[2 * k]
  alterparam i0 = $&ia
  reset
  tran 1p 3n 2n
  let vp = v(e1) - v(e2)
  let area = integ(vp * sin(2 * pi * 10e9 * time))
  let rport[2 * k] = 2 * area[length(area) - 1] / 1e-9 / ia
  destroy all
  let k = k + 1
end

let k = 0
let bracket = -1
while k < 4
  if bracket < 0
    if (rport[2 * k] + rs_total) * (rport[2 * k + 2] + rs_total) le 0
      let bracket = 2 * k
    end
  end
  let k = k + 1
end
if bracket < 0
  echo "core_noise: the port loss line is not crossed between 12 and 44 mA"
  quit 1
end

let ia = amps[bracket + 1]
alterparam i0 = $&ia
reset
tran 1p 3n 2n
let vp = v(e1) - v(e2)
let area = integ(vp * sin(2 * pi * 10e9 * time))
let rport[bracket + 1] = 2 * area[length(area) - 1] / 1e-9 / ia
destroy all

let k = bracket
if (rport[k] + rs_total) * (rport[k + 1] + rs_total) > 0
  let k = k + 1
end
let fraction = (rport[k] + rs_total) / (rport[k] - rport[k + 1])
let found = amps[k] + fraction * (amps[k + 1] - amps[k])
let amplitude = found
let i0_ma = 1e3 * amplitude
echo "i0_ma = $&i0_ma"

* ======================================================================
* port noise at the operating point
* ======================================================================
alterparam i0 = 0
reset
noise v(e1, e2) iport lin 1 10g 10g 1
let vn_port_nv = 1e9 * onoise_spectrum
echo "vn_port_nv = $&vn_port_nv"

* Device totals sorted into groups as let lines, sourced at each point.
* ngspice has no loop over vector names, so the names come from display,
* and the parts (_ic, _ib, _rbi, _thermal ...) and the X-Y circuit are left
* out.
display > core_noise_vectors.txt
shell grep -o "onoise_[^:]*" core_noise_vectors.txt | grep -v -E "onoise_spectrum|[.]xxy|onoise_rxy|[.](qnpn13g2|nsg13_lv_nmos|nsg13_lv_pmos|nr1)_|_(thermal|1overf)" | sort -u | sed -E -e "s/^onoise_[a-z]*[.]xcore[.]xr[tc][0-9]*[.].*/let part[0] = part[0] + &^2/" -e "s/^onoise_[a-z]*[.]xcore[.]xq[0-9]*_[0-9]*[.].*/let part[1] = part[1] + &^2/" -e "s/^onoise_[a-z]*[.]xcore[.]xmt[0-9]*[.].*/let part[2] = part[2] + &^2/" -e "s/^onoise_[a-z]*[.]xcore[.]xrb[0-9]*[.].*/let part[3] = part[3] + &^2/" -e "s/^onoise_[a-z]*[.]xcore[.]xd[0-9]*_[0-9]*[.].*/let part[4] = part[4] + &^2/" -e "s/^onoise_[a-z]*[.]xch[0-9]*[.].*/let part[5] = part[5] + &^2/" -e "s/^onoise_[a-z]*[.]xcore[.]x(rd|ct)[0-9]*[.].*/let part[6] = part[6] + &^2/" -e "s/^onoise_[a-z]*[.]xbias[.].*/let part[7] = part[7] + &^2/" -e "s/^onoise_[a-z]*[.]xcore[.]xcc[0-9]*[.].*/let part[8] = part[8] + &^2/" -e "s/^onoise_[a-z]*[.]xcore[.].*/let part[9] = part[9] + &^2/" -e "s/^onoise.*/let part[10] = part[10] + &^2/" -e "1i *ng_script" | dd of=core_noise_groups.ngs status=none
let part = vector(11) * 0
source core_noise_groups.ngs
let listed = 0
let g = 0
while g < groups
  let listed = listed + part[g]
  let g = g + 1
end
if abs(listed / onoise_spectrum^2 - 1) > 0.02
  echo "core_noise: the device totals miss the port noise by more than 2 %"
  quit 1
end
destroy all

* ======================================================================
* DC port current over a period, weighted by cos^2
* ======================================================================
* Points k and 15 - k (and 16 + k and 31 - k) carry the same current and
* weight, so each quarter's points are run once and counted twice.
foreach quarter 0 16
  let j = 0
  while j < points / 4
    let k = $quarter + j
    let twin = $quarter + points / 2 - 1 - j
    let ix = amplitude * sin(theta[k])
    alter iport dc = $&ix
    noise v(e1, e2) iport lin 1 10g 10g 1
    let vn2[k] = onoise_spectrum^2
    let vn2[twin] = vn2[k]

    * a point that lost its operating point voids the figure: stop there
    if vn2[k] le 0
      echo "core_noise: a point of the sweep gave no noise"
      quit 1
    end
    let part = vector(11) * 0
    source core_noise_groups.ngs
    let g = 0
    while g < groups
      let share[g] = share[g] + 2 * weight[k] * part[g]
      let g = g + 1
    end
    destroy all
    let j = j + 1
  end
end

* ---- figures -----------------------------------------------------------
if vecmin(vn2) le 0
  echo "core_noise: a point of the sweep gave no noise"
  quit 1
end
let effective = mean(weight * vn2)
let f_noise = 1 + effective / (2 * boltzmann * kelvin * rs_total)
let vn_eff_nv = 1e9 * sqrt(2 * effective)
echo "f_noise = $&f_noise"
echo "vn_eff_nv = $&vn_eff_nv"

* Leeson 10log[(2FkT/P)(f0/(2Q df))^2], P = I0^2 R/2, Q = 2 pi f0 L/R:
* (4FkT/(I0^2 R)) (R^2/(16 pi^2 L^2 df^2)) = FkTR/(4 pi^2 I0^2 L^2 df^2)
let pn_core = f_noise * boltzmann * kelvin * rs_total / (4 * pi^2 * amplitude^2 * inductance^2 * offset^2)
let pn_core_dbc = 10 * log10(pn_core)
echo "pn_core_dbc = $&pn_core_dbc"

* ---- group shares of the weighted noise --------------------------------
let share_pct = 100 * share / points / effective
let share_loads_pct = share_pct[0]
let share_followers_pct = share_pct[1]
let share_tails_pct = share_pct[2]
let share_base_pct = share_pct[3]
let share_limiters_pct = share_pct[4]
let share_chokes_pct = share_pct[5]
let share_filter_pct = share_pct[6]
let share_bias_pct = share_pct[7]
let share_coupling_pct = share_pct[8]
let share_other_pct = share_pct[9] + share_pct[10]
let share_sum_pct = 0
let g = 0
while g < groups
  let share_sum_pct = share_sum_pct + share_pct[g]
  let g = g + 1
end
echo "share_loads_pct = $&share_loads_pct"
echo "share_followers_pct = $&share_followers_pct"
echo "share_tails_pct = $&share_tails_pct"
echo "share_base_pct = $&share_base_pct"
echo "share_limiters_pct = $&share_limiters_pct"
echo "share_chokes_pct = $&share_chokes_pct"
echo "share_filter_pct = $&share_filter_pct"
echo "share_bias_pct = $&share_bias_pct"
echo "share_coupling_pct = $&share_coupling_pct"
echo "share_other_pct = $&share_other_pct"
echo "share_sum_pct = $&share_sum_pct"
.endc
.end
