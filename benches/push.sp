push  supply pushing, lowest and highest bands
* ----------------------------------------------------------------------
* push.sp  supply pushing at mid tune
* ----------------------------------------------------------------------
.include $ROOT/spice/srvco_ind.spice
.include $ROOT/spice/srvco_choke.spice
.include $ROOT/spice/srvco.spice

* 1 pA/V shunts on every node: without them the operating point at fast_hot
* fails through every homotopy (sign-off run without them, doc/failures.md,
* section 7); core_noise, which they break at fast_hot, runs without them
.option rshunt=1e12

* supply, set per point
vsup  vsup 0 pwl(0 1.2 20n 1.2)
rsup  vsup vcc 10m

* reference, enable held high, mid tune
iref  0 iref 100u
rref  iref 0 1meg
ven   ensrc 0 1.2
ren   ensrc en 1k
vb1   b1src 0 0
rb1   b1src b1 1k
vb0   b0src 0 0
rb0   b0src b0 1k
vtune vtsrc 0 0.6
rtune vtsrc vtune 10k

xdut  vcc 0 iref en vtune b1 b0 outp outn srvco

* divider-input load
xrl   outp outn 0 rsil w=1e-6 l=13e-6
xclp  outp 0 cparasitic c=20f
xcln  outn 0 cparasitic c=20f

* start from a base kick at the operating point: 1.5 pC in 100 ps into one
* base and out of the other (about 0.15 V on the bases' 10 pF). An .ic on
* X/Y would leave the varactor's megohm nodes charged off their rest for
* microseconds, and an .ic on the bases sends the operating point that
* holds them to ngspice's transient fallback at fast_hot, where it fails.
ikick1 0 xdut.xcore.b1 dc 0 pulse(0 15m 0 20p 20p 80p 1)
ikick2 xdut.xcore.b2 0 dc 0 pulse(0 15m 0 20p 20p 80p 1)

.save @l.xdut.xind.l1[i] v(outp) v(outn)

.control
set num_threads=1

* static pushing: bands 00 and 11 at 1.14 V and 1.26 V; reset rebuilds
* the circuit, so the sources are set after it
* A point whose tank current stays under 20 mA over its last 5 ns is refused
* by srvco.bands, which reads the points in this order, so the points after
* it are not run.
let dead = 0
foreach code 00 11
  foreach supply 1.14 1.26
    if dead = 1
      continue
    end
    let level = 0
    if $code = 11
      let level = $supply
    end
    reset
    alter @vsup[pwl] = [ 0 $supply 20n $supply ]
    alter @ven[dc] = $supply
    alter vb1 dc = $&level
    alter vb0 dc = $&level
    * 12 ns a point: the CI run's 15 ns points cut at 12 ns read the
    * pushing 0.23 MHz/V lower (doc/failures.md, section 12)
    tran 2p 12n 0 2p
    let itank = @l.xdut.xind.l1[i]
    let vout = v(outp) - v(outn)
    set name = push_{$code}_{$supply}.dat
    wrdata $name itank vout
    let late = abs(itank) * (time ge 7n)
    if vecmax(late) lt 20m
      let dead = 1
      echo "push: band $code at $supply V under 20 mA; later points not run"
    end
    destroy all
  end
end
.endc
.end
