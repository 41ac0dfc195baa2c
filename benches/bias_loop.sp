srvco_bias VTAIL loop stability bench
* ----------------------------------------------------------------------
* bias_loop.sp  VTAIL loop gain and step
* ----------------------------------------------------------------------

.param vsink = 0.3
.param tedge = 100p
.param t1    = 20n
.param t2    = 320n
.param t3    = 620n
.param tail_step = 20u
.csparam t1 = {t1}
.csparam t2 = {t2}
.csparam t3 = {t3}

* ---- supply and controls ---------------------------------------------
vcc    vcc     0  {vdd}
ven    en_src  0  {vdd}
vcore  core_drain    0  {vsink}
vsinks buffer_drain  0  {vsink}

* ---- loop under test -------------------------------------------------
iref   0    iref  100u
rref   iref 0     1meg
ren    en_src en  1k
xbias  vcc 0 iref en vb vtail vvar preset srvco_bias

xtail1 core_drain   vtail 0 0 sg13_lv_nmos w=2000u l=0.13u ng=200
xtail2 core_drain   vtail 0 0 sg13_lv_nmos w=2000u l=0.13u ng=200
xsink1 buffer_drain vtail 0 0 sg13_lv_nmos w=320u  l=0.13u ng=32
xsink2 buffer_drain vtail 0 0 sg13_lv_nmos w=320u  l=0.13u ng=32
ivb    vb 0 0.2m
xwvvar vvar 0 cparasitic C=100f

* ---- probes on the loop node ------------------------------------------
* The loop closes on vtail_loop, ahead of the tails' gate filter, which
* PRE has opened at the operating point. No loop node is a port, so the
* loop cannot be cut in series: the loop gain is Zdead/Zclosed - 1 at
* vtail_loop (Blackman's formula). Every path from the replica back to
* the loop node passes MN_SINK's gate, so holding difference at AC ground
* kills the loop and keeps the node's own load.
* chold starts open and is set to 1 F for the dead run only.
chold  xbias.difference 0 0
* Positive current is pushed into the loop node.
iprobe 0 xbias.vtail_loop dc 0 ac 1
+      pwl(0 0 {t1} 0 {t1+tedge} {tail_step} {t2} {tail_step} {t2+tedge} 0)

.save v(xbias.vtail_loop) v(vtail)

.control
set num_threads=1

* ---- step ------------------------------------------------------------
* Overshoot is the largest excursion past the final value after either
* edge, in percent of the change between the mean of the last 20 ns
* before the edge and the mean of the last 20 ns of its window.
tran 20p $&t3
let vloop    = v(xbias.vtail_loop)
let before   = (time gt t1 - 20n) * (time le t1)
let high     = (time gt t2 - 20n) * (time le t2)
let low      = (time gt t3 - 20n) * (time le t3)
let start    = mean(vloop * before) / mean(before)
let raised   = mean(vloop * high) / mean(high)
let lowered  = mean(vloop * low) / mean(low)
let rising   = (time gt t1) * (time le t2)
let falling  = (time gt t2) * (time le t3)
let overs    = vector(2)
let overs[0] = vecmax((vloop - raised) * rising) / (raised - start)
let overs[1] = vecmax((lowered - vloop) * falling) / (raised - lowered)
let vtail_overshoot_pct = 100 * vecmax(overs)
echo "vtail_overshoot_pct = $&vtail_overshoot_pct"

* ---- loop gain -------------------------------------------------------
ac dec 100 1k 10g
set closed = $curplot
alter chold = 1
ac dec 100 1k 10g
let loop  = v(xbias.vtail_loop) / {$closed}.v(xbias.vtail_loop) - 1
let gain  = mag(loop)
let phase = cph(loop) * 180 / pi
let vtail_loop_gain_db = db(gain[0])
let index = 1
while gain[index] >= 1
  let index = index + 1
end
let ratio = ln(gain[index-1]) / ln(gain[index-1] / gain[index])
let unity = exp(ln(real(frequency[index-1])) + ratio * ln(real(frequency[index] / frequency[index-1])))
let vtail_unity_gain_mhz   = unity / 1e6
let vtail_phase_margin_deg = 180 + phase[index-1] + ratio * (phase[index] - phase[index-1])
echo "vtail_loop_gain_db = $&vtail_loop_gain_db"
echo "vtail_unity_gain_mhz = $&vtail_unity_gain_mhz"
echo "vtail_phase_margin_deg = $&vtail_phase_margin_deg"
.endc

.end
