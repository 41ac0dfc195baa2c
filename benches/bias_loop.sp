srvco_bias VVAR and VTAIL loop stability bench
* ----------------------------------------------------------------------
* bias_loop.sp  VVAR and VTAIL loop gains and steps
* ----------------------------------------------------------------------

.param vsink = 0.3
.param istep = 0.5m
.param tedge = 100p
.param t1    = 20n
.param t2    = 320n
.param t3    = 620n
.param t4    = 920n
.param tstop = 1220n
.param tail_step = 20u
.csparam t1 = {t1}
.csparam t2 = {t2}
.csparam t3 = {t3}
.csparam t4 = {t4}
.csparam tstop = {tstop}

* ---- supply and controls ---------------------------------------------
vcc    vcc     0  {vdd}
ven    en_src  0  {vdd}
vcore  core_drain    0  {vsink}
vsinks buffer_drain  0  {vsink}

* ---- regulator under test --------------------------------------------
iref   0    iref  100u
rref   iref 0     1meg
ren    en_src en  1k
xbias  vcc 0 iref en vb vtail vvar pre srvco_bias

xtail1 core_drain   vtail 0 0 sg13_lv_nmos w=2000u l=0.13u ng=200
xtail2 core_drain   vtail 0 0 sg13_lv_nmos w=2000u l=0.13u ng=200
xsink1 buffer_drain vtail 0 0 sg13_lv_nmos w=320u  l=0.13u ng=32
xsink2 buffer_drain vtail 0 0 sg13_lv_nmos w=320u  l=0.13u ng=32
ivb    vb 0 0.2m

xswitch common pre vvar 0 sg13_lv_nmos w=2u l=0.13u ng=2
ccommon common 0 30p

iprobe 0 vvar dc 0 ac 1
* Positive current is drawn out of VVAR.
iload  vvar 0 pwl(0 0 {t1} 0 {t1+tedge} {istep} {t2} {istep} {t2+tedge} 0
+                 {t3} 0 {t3+tedge} {-istep} {t4} {-istep} {t4+tedge} 0)

* ---- dead copy -------------------------------------------------------
* No loop node is a port of srvco_bias, so the loop cannot be cut in series.
* The loop gain is Zdead/Zclosed - 1 at VVAR (Blackman's formula), where the
* dead copy holds pass_gate at AC ground by 1 F through its hierarchical name.
* Both copies must share one operating point, so mismatch samples void it.
iref_dead   0         iref_dead  100u
rref_dead   iref_dead 0          1meg
ren_dead    en_src    en_dead    1k
xbias_dead  vcc 0 iref_dead en_dead vb_dead vtail_dead vvar_dead pre_dead srvco_bias
chold       xbias_dead.pass_gate 0 1

xtail1_dead core_drain   vtail_dead 0 0 sg13_lv_nmos w=2000u l=0.13u ng=200
xtail2_dead core_drain   vtail_dead 0 0 sg13_lv_nmos w=2000u l=0.13u ng=200
xsink1_dead buffer_drain vtail_dead 0 0 sg13_lv_nmos w=320u  l=0.13u ng=32
xsink2_dead buffer_drain vtail_dead 0 0 sg13_lv_nmos w=320u  l=0.13u ng=32
ivb_dead    vb_dead 0 0.2m

xswitch_dead common_dead pre_dead vvar_dead 0 sg13_lv_nmos w=2u l=0.13u ng=2
ccommon_dead common_dead 0 30p

iprobe_dead 0 vvar_dead dc 0 ac 1

* ---- VTAIL loop on the dead copy ------------------------------------
* The VTAIL loop is measured on xbias_dead, so its step stays off the copy
* whose VVAR is judged. The pass gate hold does not reach the VTAIL loop.
* Every path from the replica back to VTAIL passes MN_SINK's gate, so
* holding difference kills the loop and keeps VTAIL's own load.
* chold_vtail starts open and is set to 1 F for the dead run only.
chold_vtail  xbias_dead.difference 0 0
* Positive current is pushed into VTAIL.
iprobe_vtail 0 vtail_dead dc 0 ac 0
+            pwl(0 0 {t1} 0 {t1+tedge} {tail_step} {t2} {tail_step} {t2+tedge} 0)

.save v(vvar) v(vvar_dead) v(vtail_dead)

.control
set num_threads=1

* ---- loop gain -------------------------------------------------------
ac dec 100 1k 10g
let loop  = v(vvar_dead) / v(vvar) - 1
let gain  = mag(loop)
let phase = cph(loop) * 180 / pi
let loop_gain_db = db(gain[0])
let index = 1
while gain[index] >= 1
  let index = index + 1
end
let ratio = ln(gain[index-1]) / ln(gain[index-1] / gain[index])
let unity = exp(ln(real(frequency[index-1])) + ratio * ln(real(frequency[index] / frequency[index-1])))
let unity_gain_mhz   = unity / 1e6
let phase_margin_deg = 180 + phase[index-1] + ratio * (phase[index] - phase[index-1])
echo "loop_gain_db = $&loop_gain_db"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "phase_margin_deg = $&phase_margin_deg"

* ---- load steps ------------------------------------------------------
* Edges 1 and 2 apply and remove 0.5 mA drawn out of VVAR, edges 3 and 4
* push 0.5 mA into it. Each edge is judged up to the next against its
* final value, the mean of its last 20 ns. The peak is the largest
* excursion in the direction of the edge. Overshoot is the largest
* excursion past the final value on the other side after the peak, in
* percent of the peak. Rings count the final value's crossings after the
* peak and before the last sample outside 1 mV, where settling ends.
tran 20p $&tstop
linearize v(vvar) v(vtail_dead)
let vout  = v(vvar)
let count = length(time)
let edges = vector(5)
let edges[0] = t1
let edges[1] = t2
let edges[2] = t3
let edges[3] = t4
let edges[4] = tstop
let push = vector(4)
let push[0] = -1
let push[1] = 1
let push[2] = 1
let push[3] = -1
let finals     = vector(4)
let overshoots = vector(4)
let rings      = vector(4)
let settles    = vector(4)
let peaks      = vector(4)

let step = 0
while step < 4
  let begin  = edges[step]
  let finish = edges[step + 1]
  let window = (time gt begin) * (time le finish)
  let tail   = (time gt finish - 20n) * window
  let final  = mean(vout * tail) / mean(tail)
  let excursion = push[step] * (vout - final)

  let peak      = vecmax(excursion * window)
  let peak_time = vecmin(time + 1 * ((excursion lt peak) + (window eq 0)))
  let after     = window * (time ge peak_time)
  let overshoot = vecmax(-excursion * after)

  let outside = (abs(vout - final) gt 1m) * window
  let settled = vecmax(time * outside)
  let ringing = after * (time le settled)
  let side    = vout gt final
  let change  = abs(side[1,count-1] - side[0,count-2]) * ringing[1,count-1]

  let finals[step]     = final
  let peaks[step]      = peak
  let overshoots[step] = 100 * overshoot / peak
  let rings[step]      = mean(change) * (count - 1)
  let settles[step]    = settled - begin
  let step = step + 1
end

* ---- figures ---------------------------------------------------------
* The loop cannot sink 0.5 mA, so VVAR leaves regulation during the push.
* The push is reported by its rise and its recovery, and the loop's
* figures come from the drawn load alone.
let vvar_peak_mv        = vecmax(peaks[0,1]) * 1e3
let vvar_overshoot_pct  = vecmax(overshoots[0,1])
let vvar_ring_count     = vecmax(rings[0,1])
let vvar_settle_ns      = vecmax(settles[0,1]) * 1e9
let vvar_load_mv        = (finals[1] - finals[0]) * 1e3
let vvar_push_mv        = (finals[2] - finals[1]) * 1e3
let vvar_push_settle_ns = settles[3] * 1e9
echo "vvar_peak_mv = $&vvar_peak_mv"
echo "vvar_overshoot_pct = $&vvar_overshoot_pct"
echo "vvar_ring_count = $&vvar_ring_count"
echo "vvar_settle_ns = $&vvar_settle_ns"
echo "vvar_load_mv = $&vvar_load_mv"
echo "vvar_push_mv = $&vvar_push_mv"
echo "vvar_push_settle_ns = $&vvar_push_settle_ns"

* ---- VTAIL step ------------------------------------------------------
* Overshoot is the largest excursion past the final value after either
* edge, in percent of the change between the mean of the last 20 ns
* before the edge and the mean of the last 20 ns of its window.
let vtail    = v(vtail_dead)
let before   = (time gt t1 - 20n) * (time le t1)
let high     = (time gt t2 - 20n) * (time le t2)
let low      = (time gt t3 - 20n) * (time le t3)
let start    = mean(vtail * before) / mean(before)
let raised   = mean(vtail * high) / mean(high)
let lowered  = mean(vtail * low) / mean(low)
let rising   = (time gt t1) * (time le t2)
let falling  = (time gt t2) * (time le t3)
let overs    = vector(2)
let overs[0] = vecmax((vtail - raised) * rising) / (raised - start)
let overs[1] = vecmax((lowered - vtail) * falling) / (raised - lowered)
let vtail_overshoot_pct = 100 * vecmax(overs)
echo "vtail_overshoot_pct = $&vtail_overshoot_pct"

* ---- VTAIL loop gain -------------------------------------------------
* The VVAR probe shares xbias_dead, so it is silenced for both runs.
alter iprobe_dead acmag = 0
alter iprobe_vtail acmag = 1
ac dec 100 1k 10g
set closed = $curplot
alter chold_vtail = 1
ac dec 100 1k 10g
let loop  = v(vtail_dead) / {$closed}.v(vtail_dead) - 1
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
