tune  four bands at both tune ends
* ----------------------------------------------------------------------
* tune.sp  band coverage at the tune ends
* ----------------------------------------------------------------------
.include $ROOT/spice/srvco_ind.spice
.include $ROOT/spice/srvco_choke.spice
.include $ROOT/spice/srvco.spice

* supply
vsup  vsup 0 {vdd}
rsup  vsup vcc 10m

* reference, enable held high, band and tune set per point
iref  0 iref 100u
rref  iref 0 1meg
ven   ensrc 0 {vdd}
ren   ensrc en 1k
vb1   b1src 0 0
rb1   b1src b1 1k
vb0   b0src 0 0
rb0   b0src b0 1k
vtune vtsrc 0 0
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

* Trapezoidal integration at 1 ps: band 00 at VTUNE 0 at the headroom
* crossing reads 3.4 MHz under trap at 0.5 ps, where gear at 2 ps reads
* 26 MHz under it (doc/failures.md, section 15).
.option method=trap

.control
set num_threads=1
let high = @vsup[dc]

* A point whose tank current stays under 20 mA over its last 5 ns is refused
* by srvco.bands, which reads the points in this order, so the points after
* it are not run.
let dead = 0
foreach code 00 01 10 11
  foreach tune 0 1.2
    if dead = 1
      continue
    end

    * reset rebuilds the circuit, so the sources are set after it; the
    * run's own operating point is the rest about which the kick starts
    let level1 = 0
    let level0 = 0
    if $code ge 10
      let level1 = high
    end
    if $code = 01
      let level0 = high
    end
    if $code = 11
      let level0 = high
    end
    reset
    alter vb1 dc = $&level1
    alter vb0 dc = $&level0
    alter vtune dc = $tune
    * 12 ns a point: read from the CI run's 15 ns points cut at 12 ns, the
    * band ends move by at most 0.28 MHz and the overlap by 0.29 MHz
    * (doc/failures.md, section 12)
    tran 1p 12n 0 1p

    let itank = @l.xdut.xind.l1[i]
    let vout = v(outp) - v(outn)
    set name = tune_{$code}_{$tune}.dat
    wrdata $name itank vout
    let late = abs(itank) * (time ge 7n)
    if vecmax(late) lt 20m
      let dead = 1
      echo "tune: band $code at VTUNE $tune under 20 mA; later points not run"
    end
    destroy all
  end
end
.endc
.end
