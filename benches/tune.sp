tune  four bands at both tune ends
* ----------------------------------------------------------------------
* tune.sp  band coverage at the tune ends
* ----------------------------------------------------------------------
.include $ROOT/spice/srvco_ind.spice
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

* start near the final amplitude, off balance
.ic v(xdut.x)=0.84 v(xdut.y)=-0.16

.save @l.xdut.xind.l1[i] v(outp) v(outn)

.control
set num_threads=1
let high = @vsup[dc]
foreach code 00 01 10 11
  if $code = 00
    alter vb1 dc = 0
    alter vb0 dc = 0
  end
  if $code = 01
    alter vb1 dc = 0
    alter vb0 dc = $&high
  end
  if $code = 10
    alter vb1 dc = $&high
    alter vb0 dc = 0
  end
  if $code = 11
    alter vb1 dc = $&high
    alter vb0 dc = $&high
  end
  foreach tune 0 1.2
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
