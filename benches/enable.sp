enable  whole srvco from enable against its settled tank current
* ----------------------------------------------------------------------
* enable.sp  start-up from EN against the settled macro
* ----------------------------------------------------------------------
.include $ROOT/spice/srvco_ind.spice
.include $ROOT/spice/srvco_choke.spice
.include $ROOT/spice/srvco.spice

* supply
vsup  vsup 0 {vdd}
rsup  vsup vcc 10m

* reference; band and tune set per run
iref  0 iref 100u
rref  iref 0 1meg
vb1   b1src 0 0
rb1   b1src b1 1k
vb0   b0src 0 0
rb0   b0src b0 1k
vtune vtsrc 0 0
rtune vtsrc vtune 10k

* enable: low from the operating point with an edge at 1 ns (rest = 0), or
* high throughout (rest = 1)
.param rest = 0
ven   ensrc 0 pwl(0 {rest * vdd} 1n {rest * vdd} 1.1n {vdd})
ren   ensrc en 1k

xdut  vcc 0 iref en vtune b1 b0 outp outn srvco

* divider-input load, 100 ohm differential and 20 fF a side
xrl   outp outn 0 rsil w=1e-6 l=13e-6
xclp  outp 0 cparasitic c=20f
xcln  outn 0 cparasitic c=20f

* start-up seed as in osc
iseed 0 outp dc 0 trrandom(2 20p 0 2.04u 0)

* settled runs: the base kick of tune from the enabled operating point, where
* every megohm-fed node (bank plates, varactor nodes) is at rest
.param kick = 0
ikick1 0 xdut.xcore.b1 dc 0 pulse(0 {15m * kick} 0 20p 20p 80p 1)
ikick2 xdut.xcore.b2 0 dc 0 pulse(0 {15m * kick} 0 20p 20p 80p 1)

.save @l.xdut.xind.l1[i]

* Integration as in osc (doc/failures.md, sections 12 and 15).
.option method=trap gmin=1e-10

.control
set num_threads=1
let high = @vsup[dc]

* band 00 at VTUNE 0 and band 01 at VTUNE 0.6 V, each settled (rest 1) and
* from EN (rest 0)
foreach band 0 1
  foreach rest 1 0

    * reset rebuilds the circuit, so the sources are set after it
    alterparam rest = $rest
    alterparam kick = $rest
    reset
    if $band = 1
      alter vb0 dc = $&high
      alter vtune dc = 0.6
    end

    * settled: 12 ns after the kick, the last 5 ns read (0.07 to 0.15 %
    * above the reading 15 ns after it); from EN: 24 ns after the edge,
    * judged from 20 ns after it
    if $rest = 1
      tran 1p 12n 0 1p
      set name = enable_0{$band}_settled.dat
    else
      tran 1p 25.1n 0 1p
      set name = enable_0{$band}_start.dat
    end
    let itank = @l.xdut.xind.l1[i]
    wrdata $name itank
    destroy all
  end
end
.endc
.end
