reenable  whole srvco restarted after a short EN-low
* ----------------------------------------------------------------------
* reenable.sp  whole macro restarted after a short EN-low
* ----------------------------------------------------------------------
.include $ROOT/spice/srvco_ind.spice
.include $ROOT/spice/srvco_choke.spice
.include $ROOT/spice/srvco.spice

* supply
vsup  vsup 0 {vdd}
rsup  vsup vcc 10m

* reference, band 01, mid tune
iref  0 iref 100u
rref  iref 0 1meg
vb1   b1src 0 0
rb1   b1src b1 1k
vb0   b0src 0 {vdd}
rb0   b0src b0 1k
vtune vtsrc 0 0.6
rtune vtsrc vtune 10k

* enable: high from the operating point, low for `low`, then high again
.param low = 30n
ven   ensrc 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 {1.1n + low} 0 {1.2n + low} {vdd})
ren   ensrc en 1k

xdut  vcc 0 iref en vtune b1 b0 outp outn srvco

* divider-input load, 100 ohm differential and 20 fF a side
xrl   outp outn 0 rsil w=1e-6 l=13e-6
xclp  outp 0 cparasitic c=20f
xcln  outn 0 cparasitic c=20f

* seed as in osc, from 1 ns before the second edge
* The run starts from the enabled operating point: the bias and the
* varactor's DC-blocked nodes are as settled with EN high, and the tank is
* at rest. A swing carried through the EN-low would only shorten the start.
iseed 0 outp dc 0 trrandom(2 20p {0.1n + low} 2.04u 0)

.save @l.xdut.xind.l1[i] v(outp) v(outn) i(vsup) v(vsup)

* Trapezoidal integration at a 4 ps step limit: t90 within 0.2 ns of gear at
* 0.5 ps, where gear at 4 ps damps the growing tank and reads 3.2 ns late.
.option method=trap

.control
set num_threads=1

* EN low for 30 ns, second edge at 31.1 ns
tran 1p 70.1n 30.1n 4p
let itank = @l.xdut.xind.l1[i]
let vout = v(outp) - v(outn)
let psup = -i(vsup) * v(vsup)
wrdata reenable_30.dat itank vout psup
destroy all

* EN low for 60 ns, second edge at 61.1 ns
alterparam low = 60n
reset
tran 1p 100.1n 60.1n 4p
let itank = @l.xdut.xind.l1[i]
let vout = v(outp) - v(outn)
let psup = -i(vsup) * v(vsup)
wrdata reenable_60.dat itank vout psup
.endc
.end
