osc  whole srvco from enable, started from noise
* ----------------------------------------------------------------------
* osc.sp  whole macro from enable, started from noise
* ----------------------------------------------------------------------
.include $ROOT/spice/srvco_ind.spice
.include $ROOT/spice/srvco_choke.spice
.include $ROOT/spice/srvco.spice

* supply
vsup  vsup 0 {vdd}
rsup  vsup vcc 10m

* reference, enable, band 01, mid tune
iref  0 iref 100u
rref  iref 0 1meg
ven   ensrc 0 pulse(0 {vdd} 1n 100p 100p 1 2)
ren   ensrc en 1k
vb1   b1src 0 0
rb1   b1src b1 1k
vb0   b0src 0 {vdd}
rb0   b0src b0 1k
vtune vtsrc 0 0.6
rtune vtsrc vtune 10k

xdut  vcc 0 iref en vtune b1 b0 outp outn srvco

* divider-input load, 100 ohm differential and 20 fF a side
xrl   outp outn 0 rsil w=1e-6 l=13e-6
xclp  outp 0 cparasitic c=20f
xcln  outn 0 cparasitic c=20f

* start-up seed: the load's thermal noise, sqrt(4kT/100) over 25 GHz (a new
* Gaussian value every 20 ps, so the density 4kT/100 reaches past the
* 10 GHz it seeds). A value every 1 ps, with 9.1 uA over 500 GHz, put a
* breakpoint every picosecond and 180,000 time points into the run
* (doc/failures.md, section 11).
iseed 0 outp dc 0 trrandom(2 20p 0 2.04u 0)

* KLU: about a fifth less time on this deck with the same figures to the
* printed digits at tt and fast_hot (doc/failures.md, section 12). Its
* operating point is the disabled macro's; from an enabled one KLU lost
* push's band 00 at tt.
.option klu

* Trapezoidal integration at a 1 ps step limit reads tt's figures within
* 0.4 MHz, 0.01 mA and 0.1 mVpp of gear at 0.5 ps, in about two thirds of
* the time; gear at 1 ps reads 5.5 MHz low. gmin: with the default 1e-12
* the disabled macro's operating point at fast_hot fails through every
* homotopy at the bias's replica HBT, and 1e-10 moved tt's figures by under
* 0.5 MHz and 0.01 mA (doc/failures.md, sections 12 and 15). With
* srvco_kick in the netlist KLU at 1e-10 lost its time step at fast_hot
* 23.6 ns into the run; at 1e-9 fast_hot reads within 0.02 MHz and 0.001 %
* of the Sparse solver, and tt 2.9 MHz under 1e-10 (doc/failures.md,
* section 17).
.option method=trap gmin=1e-9

.save i(vsup) v(vsup) v(outp) v(outn) v(xdut.e1) v(xdut.e2) v(xdut.xcore.c1) v(xdut.xcore.c2)
+ v(xdut.xcore.t1) v(xdut.xcore.t2) v(vcc) @l.xdut.xind.l1[i]
+ @q.xdut.xcore.xd1_1.qnpn13g2[ic] @q.xdut.xcore.xd1_1.qnpn13g2[ib]

.control
set num_threads=1
tran 1p 40n 0 1p
let itank = @l.xdut.xind.l1[i]
let vout = v(outp) - v(outn)
let psup = -i(vsup) * v(vsup)
wrdata osc.dat itank vout psup

* collector-emitter peaks: followers, limiters, buffer
let vce_max = vecmax(v(xdut.xcore.c1) - v(xdut.e1))
let vce = vecmax(v(xdut.xcore.c2) - v(xdut.e2))
if vce > vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.t1) - v(xdut.e1))
if vce > vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.t2) - v(xdut.e2))
if vce > vce_max
  let vce_max = vce
end
let vce = vecmax(v(vcc) - v(outp))
if vce > vce_max
  let vce_max = vce
end
let vce = vecmax(v(vcc) - v(outn))
if vce > vce_max
  let vce_max = vce
end
echo "vce_max_v = $&vce_max"

* limiter current over the judged window, one side: 3 diodes alike
let idiode = 3 * (@q.xdut.xcore.xd1_1.qnpn13g2[ic] + @q.xdut.xcore.xd1_1.qnpn13g2[ib])
let late = idiode * (time ge 30n)
let limiter_peak_ma = 1e3 * vecmax(late)
echo "limiter_peak_ma = $&limiter_peak_ma"
.endc
.end
