core_ac  port impedance and noise of srvco_core
* ----------------------------------------------------------------------
* core_ac.sp  core port impedance and noise at f0
* ----------------------------------------------------------------------
.include $ROOT/spice/srvco_choke.spice

* supply and the macro's own bias
vcc   vcc  0 {vdd}
vccb  vccb 0 {vdd}
iref  0 iref 100u
rref  iref 0 1meg
ven   ensrc 0 {vdd}
ren   ensrc en 1k
xbias vccb 0 iref en vb vtail vvar preset srvco_bias

* core, driven at its port by a current
xcore vcc 0 vb vtail e1 e2 d1 d2 srvco_core
xch1  d1 e1 srvco_choke
xch2  d2 e2 srvco_choke
* the start kick's capacitors at rest: PRESET low, kick_p at VSS, kick_q at VCC
xkick vcc 0 0 d1 d2 srvco_kick
iport e2 e1 dc 0 ac 1

.control
set num_threads=1
op
let ve = v(e1)
let itail = -1e3 * i(vcc) / 2
echo "ve_dc_v = $&ve"
echo "i_side_ma = $&itail"
let vt = v(vtail)
echo "vtail_v = $&vt"

* port impedance at f0
ac lin 1 10g 10g
let z = v(e1) - v(e2)
let rz = real(z)
let xz = imag(z)
echo "rz_port_ohm = $&rz"
echo "xz_port_ohm = $&xz"

* port noise at f0
noise v(e1, e2) iport lin 1 10g 10g 1
setplot noise1
let vn = onoise_spectrum
let tail1 = onoise_n.xcore.xmt1.nsg13_lv_nmos
let tail2 = onoise_n.xcore.xmt2.nsg13_lv_nmos
let vn_nv = 1e9 * vn
let share = (tail1^2 + tail2^2) / vn^2
echo "vn_port_nv = $&vn_nv"
echo "tail_share = $&share"
.endc
.end
