srvco_bias start-up bench
* ----------------------------------------------------------------------
* bias_start.sp  bias settling, PRE delay and plate reference after enable
* ----------------------------------------------------------------------
.include $ROOT/spice/srvco_choke.spice

.param ten   = 1n
.param vsink = 0.3

* ---- supplies and inputs ---------------------------------------------
vbias  vcc     0  {vdd}
ven    en_src  0  pwl(0 0 {ten} 0 {ten+100p} {vdd})
ren    en_src  en 1k
iref   0       iref 100u
rref   iref    0  1meg

xbias  vcc 0 iref en vb vtail vvar preset srvco_bias

* ---- core and buffer sinks -------------------------------------------
* The core has its own supply, so its collector current is read apart
* from the bias cell's. The port is left open: 3 ohm across it oscillates.
vcore  vcc_core      0  {vdd}
xcore  vcc_core 0 vb vtail e1 e2 d1 d2 srvco_core
vside1 d1 choke1 0
vside2 d2 choke2 0
xch1   choke1 e1 srvco_choke
xch2   choke2 e2 srvco_choke
* the start kick on the preset, as in the macro
xkick  vcc 0 preset choke1 choke2 srvco_kick
vsinks buffer_drain  0  {vsink}
xsink1 buffer_drain vtail 0 0 sg13_lv_nmos w=320u  l=0.13u ng=32
xsink2 buffer_drain vtail 0 0 sg13_lv_nmos w=320u  l=0.13u ng=32

* ---- plate reference load -------------------------------------------
* The bank's plate muxes and the near ends of its 10 Mohm lines.
xwvvar vvar 0 cparasitic C=100f

.tran 20p 150n
.save v(vcc) v(en) v(vb) v(vtail) v(vvar) v(xbias.pre) i(vbias) i(vcore) i(vside1) i(vside2)
+ v(preset) v(xbias.iref_quiet) v(xbias.vtail_loop)

.control
set num_threads=1
run

* ---- final and idle values ------------------------------------------
let last       = length(time) - 1
let supply     = i(vbias)
let enable     = v(en)
let precharge  = v(xbias.pre)
let vcc_level  = v(vcc)[0]
let half       = vcc_level / 2
set supply_level = "$&vcc_level"
let vtail_end  = v(vtail)[last]
let vb_end     = v(vb)[last]
let vvar_end   = v(vvar)[last]
let supply_end = supply[last]
let core_end   = i(vcore)[last]
let index = 0
while time[index] < 0.9n
  let index = index + 1
end
let supply_off = supply[index]

* ---- enable and precharge edges at VCC/2 ---------------------------
let index = 1
while enable[index] < half
  let index = index + 1
end
let en_edge = time[index-1] + (half - enable[index-1]) * (time[index] - time[index-1]) / (enable[index] - enable[index-1])
while precharge[index] > half
  let index = index + 1
end
let pre_edge = time[index-1] + (precharge[index-1] - half) * (time[index] - time[index-1]) / (precharge[index-1] - precharge[index])

* ---- settling, from the last sample outside the band ---------------
* VB is judged against its own step (VCC - VB), the others against their
* final value, since both start from zero.
let vx_end   = vcc_level - vb_end
let tail_err = abs(v(vtail) - vtail_end) / vtail_end
let vx_err   = abs(v(vb) - vb_end) / vx_end
let vvar_err = abs(v(vvar) - vvar_end) / vvar_end
let quiet_err = abs(v(xbias.iref_quiet) - v(xbias.iref_quiet)[last]) / v(xbias.iref_quiet)[last]
let sample = vector(length(time))
let settle = vector(4)
let settle[0] = time[vecmax((tail_err gt 0.02) * sample)]
let settle[1] = time[vecmax((vx_err gt 0.02) * sample)]
let settle[2] = time[vecmax((vvar_err gt 0.02) * sample)]
let settle[3] = time[vecmax((quiet_err gt 0.02) * sample)]

* A node that never leaves its band counts as settled at the EN edge.
let index = 0
while index < 4
  if settle[index] < en_edge
    let settle[index] = en_edge
  end
  let index = index + 1
end

* ---- tails at the end of the preset ---------------------------------
* Each side is read in its choke, so the tail filter's charge current
* is counted.
let preset = v(preset)
let index = 1
while preset[index] < half
  let index = index + 1
end
while preset[index] > half
  let index = index + 1
end
let preset_end = time[index]
let side1 = -i(vside1)
let side2 = -i(vside2)
let tail1_preset_pct = 100 * side1[index] / side1[last]
let tail2_preset_pct = 100 * side2[index] / side2[last]
let rise1 = vecmax(side1) / side1[last] - 1
let rise2 = vecmax(side2) / side2[last] - 1
let tail_overshoot_pct = 100 * rise1
if rise2 > rise1
  let tail_overshoot_pct = 100 * rise2
end

* ---- figures ---------------------------------------------------------
let vtail_settle_ns = (settle[0] - en_edge) * 1e9
let vb_settle_ns    = (settle[1] - en_edge) * 1e9
let vvar_settle_ns  = (settle[2] - en_edge) * 1e9
let reference_settle_ns = (settle[3] - en_edge) * 1e9
let preset_ns       = (preset_end - en_edge) * 1e9
let pre_delay_ns    = (pre_edge - en_edge) * 1e9
let vtail_v         = vtail_end
let vx_mv           = vx_end * 1e3
let vvar_v          = vvar_end
let i_bias_ma       = -supply_end * 1e3
let i_tail_ma       = -core_end / 2 * 1e3
let i_off_ua        = -supply_off * 1e6
echo "vtail_settle_ns = $&vtail_settle_ns"
echo "vb_settle_ns = $&vb_settle_ns"
echo "vvar_settle_ns = $&vvar_settle_ns"
echo "reference_settle_ns = $&reference_settle_ns"
echo "preset_ns = $&preset_ns"
echo "tail1_preset_pct = $&tail1_preset_pct"
echo "tail2_preset_pct = $&tail2_preset_pct"
echo "tail_overshoot_pct = $&tail_overshoot_pct"
echo "pre_delay_ns = $&pre_delay_ns"
echo "vtail_v = $&vtail_v"
echo "vx_mv = $&vx_mv"
echo "vvar_v = $&vvar_v"
echo "i_bias_ma = $&i_bias_ma"
echo "i_off_ua = $&i_off_ua"
echo "i_tail_ma = $&i_tail_ma"

* ---- plate reference against the supply, enabled -------------------
* Operating points at the ends of the supply range, EN at the supply.
alter vbias dc = 1.14
alter @ven[pwl] = [ 0 1.14 1 1.14 ]
op
let low = v(vvar)
set vvar_low = "$&low"
alter vbias dc = 1.26
alter @ven[pwl] = [ 0 1.26 1 1.26 ]
op
let vvar_slope_mv_per_v = abs(v(vvar) - $vvar_low) / 0.12 * 1e3
echo "vvar_slope_mv_per_v = $&vvar_slope_mv_per_v"

* ---- tails' gate leakage across the gate filter ---------------------
* After PRE falls the tails' and sinks' gate current runs through the
* 1.2 Mohm line; the filter takes tens of microseconds to show it, so it
* is read from the enabled operating point at the corner's supply.
alter vbias dc = $supply_level
alter @ven[pwl] = [ 0 $supply_level 1 $supply_level ]
op
let pre_op = v(xbias.pre)
if pre_op > 0.1 * $supply_level
  echo "bias_start: PRE is high at the enabled operating point"
  quit 1
end
let gate_leak_drop_mv = (v(xbias.vtail_loop) - v(vtail)) * 1e3
echo "gate_leak_drop_mv = $&gate_leak_drop_mv"
.endc

.end
