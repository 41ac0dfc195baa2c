srvco run past the release of the reference filter short
* ----------------------------------------------------------------------
* filter_release.sp  tank amplitude across the PRE edge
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

* start-up seed
* A single kick starts the tank. The osc bench starts from noise instead,
* whose 1 ps steps would set this 82 ns run's length.
iseed 0 outp pwl(0 0 6n 0 6.02n 100u 6.07n 100u 6.09n 0)

* KLU, as in osc: the run starts from the disabled macro's operating point,
* which at fast_hot needs gmin 1e-10 as in osc (doc/failures.md, section 15)
.option klu gmin=1e-10

.csparam vdd = {vdd}
.save v(xdut.xbias.pre) @l.xdut.xind.l1[i]

.control
set num_threads=1
* The run pauses where PRE falls and goes on 10.5 ns past it, the last
* window's end and a margin; a PRE that never falls leaves it at 82 ns.
let fall = vdd / 2
stop when v(xdut.xbias.pre) < $&fall
tran 1p 82n 0 4p
let paused = length(time) - 1
let until = time[paused] + 10.5n
delete all
if until < 82n
  stop when time > $&until
  resume
  delete all
end
let itank = @l.xdut.xind.l1[i]
let pre   = v(xdut.xbias.pre)
let last  = length(time) - 1
let half  = vdd / 2

* ---- PRE falling edge ------------------------------------------------
let index = last
while pre[index] < half
  let index = index - 1
end
let release = time[index]

* ---- amplitude in 8 ns either side of the edge -------------------------
* Fundamental from the mean square over whole windows, 80 periods each, so
* the partial period at each end moves it by well under 0.1 %.
let energy = integ(itank * itank)
let bounds = vector(4)
let bounds[0] = release - 10n
let bounds[1] = release - 2n
let bounds[2] = release + 2n
let bounds[3] = release + 10n
let marks = vector(4)
let k = 0
while k < 4
  let index = 0
  while time[index] < bounds[k]
    let index = index + 1
  end
  let marks[k] = index
  let k = k + 1
end
let before = sqrt(2 * (energy[marks[1]] - energy[marks[0]]) / (time[marks[1]] - time[marks[0]]))
let after  = sqrt(2 * (energy[marks[3]] - energy[marks[2]]) / (time[marks[3]] - time[marks[2]]))
let release_ns       = release * 1e9
let amplitude_ma     = after * 1e3
let release_step_pct = 100 * abs(after - before) / before
echo "release_ns = $&release_ns"
echo "amplitude_ma = $&amplitude_ma"

* a step read on a dead or stalled oscillation means nothing
if before < 0.02
  echo "filter_release: tank current $&before A before PRE falls, under 20 mA"
  quit 1
end
echo "release_step_pct = $&release_step_pct"
.endc

.end
