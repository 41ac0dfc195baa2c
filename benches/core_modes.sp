core_modes  kicked srvco_core with its chokes and no tank
* ----------------------------------------------------------------------
* core_modes.sp  kicked core port must ring down without the tank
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

* core with its chokes, port left open
xcore vcc 0 vb vtail e1 e2 d1 d2 srvco_core
xch1  d1 e1 srvco_choke
xch2  d2 e2 srvco_choke
* the start kick's capacitors at rest: PRESET low, kick_p at VSS, kick_q at VCC
xkick vcc 0 0 d1 d2 srvco_kick

* kick: 5 mA for 200 ps across the port
ikick e2 e1 pwl(0 0 1n 0 1.05n 5m 1.25n 5m 1.3n 0)

.save v(e1) v(e2)

.control
set num_threads=1
tran 2p 41.3n 0 5p
let vport = v(e1) - v(e2)

* peak-to-peak just after the kick and over the last 5 ns
let early = (time ge 1.3n) * (time le 6.3n)
let late  = time ge 36.3n
let early_pp = vecmax(vport * early - 1e3 * (1 - early)) - vecmin(vport * early + 1e3 * (1 - early))
let late_pp  = vecmax(vport * late - 1e3 * (1 - late)) - vecmin(vport * late + 1e3 * (1 - late))
let kick_pp_mv = 1e3 * early_pp
let ring_ratio = late_pp / early_pp
echo "kick_pp_mv = $&kick_pp_mv"
echo "ring_ratio = $&ring_ratio"
.endc
.end
