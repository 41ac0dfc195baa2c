core_vi  large-signal port V-I of srvco_core at f0
* ----------------------------------------------------------------------
* core_vi.sp  describing function of the core port at f0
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

* core, driven by a sinusoidal port current at f0
xcore vcc 0 vb vtail e1 e2 d1 d2 srvco_core
xch1  d1 e1 srvco_choke
xch2  d2 e2 srvco_choke
* the start kick's capacitors at rest: PRESET low, kick_p at VSS, kick_q at VCC
xkick vcc 0 0 d1 d2 srvco_kick
iport e2 e1 dc 0 sin(0 {i0} 10g)

* tail replica for its current against V_DS
xtr   dtr vtail 0 0 sg13_lv_nmos w=2000u l=0.13u ng=200
vtr   dtr 0 0.3

.save i(vtr) v(e1) v(e2) v(xcore.c1) v(xcore.c2) v(xcore.b1) v(xcore.b2) v(vtail)
.save @q.xcore.xd2_1.qnpn13g2[ic] @q.xcore.xd2_1.qnpn13g2[ib]

.control
set num_threads=1

* loss of the series tank, 3.14 ohm, and its capacitor branches
let rtank = 3.45
let amps = 0.012 + 0.004 * vector(10)
let rport = vector(10)
let xport = vector(10)
let k = 0
while k < 10
  let ia = amps[k]
  alterparam i0 = $&ia
  reset
  tran 1p 3n 2n
  let vp = v(e1) - v(e2)
  let ps = vp * sin(2 * pi * 10e9 * time)
  let area = integ(ps)
  let rport[k] = 2 * area[length(area) - 1] / 1e-9 / ia
  let pc = vp * cos(2 * pi * 10e9 * time)
  let quadrature = integ(pc)
  let xport[k] = -2 * quadrature[length(quadrature) - 1] / 1e-9 / ia
  let k = k + 1
end

* amplitude where the core just cancels the tank's loss
let k = 0
let found = 0
while k < 9
  if found = 0
    if (rport[k] + rtank) * (rport[k + 1] + rtank) le 0
      let fraction = (rport[k] + rtank) / (rport[k] - rport[k + 1])
      let found = amps[k] + fraction * (amps[k + 1] - amps[k])
    end
  end
  let k = k + 1
end
let r32 = rport[5]
let x32 = xport[5]
echo "r_port_32ma_ohm = $&r32"
echo "x_port_32ma_ohm = $&x32"

* no crossing in 12 to 48 mA: leave every amplitude figure out
if found = 0
  echo "core_vi: the port loss line is not crossed between 12 and 48 mA"
  quit 1
end
let i0_ma = 1e3 * found
echo "i0_ma = $&i0_ma"

* headroom and limiter at that amplitude
alterparam i0 = $&found
reset
tran 1p 3n 2n
let vce1 = v(xcore.c1) - v(e1)
let vce2 = v(xcore.c2) - v(e2)
let vbc1 = v(xcore.b1) - v(xcore.c1)
let vbc2 = v(xcore.b2) - v(xcore.c2)
let idiode = 3 * (@q.xcore.xd2_1.qnpn13g2[ic] + @q.xcore.xd2_1.qnpn13g2[ib])
let vce_min = vecmin(vce1)
if vecmin(vce2) < vce_min
  let vce_min = vecmin(vce2)
end
let vbc_max = vecmax(vbc1)
if vecmax(vbc2) > vbc_max
  let vbc_max = vecmax(vbc2)
end
let ve_min = vecmin(v(e1))
let ve_avg = mean(v(e1))
let id_peak_ma = 1e3 * vecmax(idiode)
let id_min_ma = 1e3 * vecmin(idiode)
echo "vce_min_v = $&vce_min"
echo "vbc_max_v = $&vbc_max"
echo "ve_trough_v = $&ve_min"
echo "id_peak_ma = $&id_peak_ma"
echo "id_min_ma = $&id_min_ma"

* tail current at the trough against its DC value
set vtrough = $&ve_min
alter vtr dc = $&ve_avg
op
let idc = -i(vtr)
set idcvalue = $&idc
alter vtr dc = $vtrough
op
let tail_trough_pct = -100 * i(vtr) / $idcvalue
echo "tail_trough_pct = $&tail_trough_pct"
.endc
.end
