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

* start from a base kick at the operating point: an .ic on X/Y would leave
* the varactor's megohm nodes charged off their rest for microseconds
.param base_one = 1.1
.param base_two = 1.1
.ic v(xdut.xcore.b1)={base_one} v(xdut.xcore.b2)={base_two}

.save @l.xdut.xind.l1[i] v(outp) v(outn) v(xdut.xcore.b1)

.control
set num_threads=1
let high = @vsup[dc]
foreach code 00 01 10 11
  foreach tune 0 1.2

    * operating point of this band and tune, then a base kick about it;
    * reset rebuilds the circuit, so the sources are set again after it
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
    alter vb1 dc = $&level1
    alter vb0 dc = $&level0
    alter vtune dc = $tune
    op
    let up = v(xdut.xcore.b1) + 0.15
    let down = v(xdut.xcore.b1) - 0.15
    alterparam base_one = $&up
    alterparam base_two = $&down
    reset
    alter vb1 dc = $&level1
    alter vb0 dc = $&level0
    alter vtune dc = $tune
    tran 2p 20n 0 2p

    let itank = @l.xdut.xind.l1[i]
    let vout = v(outp) - v(outn)
    set name = tune_{$code}_{$tune}.dat
    wrdata $name itank vout
    destroy all
  end
end
.endc
.end
