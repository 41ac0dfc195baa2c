fm_noise  frequency-noise paths at 1 MHz, band 00, steepest tune point
* ----------------------------------------------------------------------
* fm_noise.sp  bias-node noise and df/dv of the whole macro
* ----------------------------------------------------------------------
.include $ROOT/spice/srvco_ind.spice
.include $ROOT/spice/srvco_choke.spice

* ======================================================================
* copy of spice/srvco.spice with probe sources
* ======================================================================
* Must match spice/srvco.spice line for line once the probe elements
* (vprobe, iprobe, hprobe) are dropped and the suffix _probe is removed;
* srvco.fm refuses the run otherwise.
.subckt srvco_fm VCC VSS IREF EN VTUNE B1 B0 OUTP OUTN

* bias and core
xbias VCC VSS IREF EN VB_probe VTAIL_probe VVAR_probe PRESET srvco_bias
xcore VCC VSS VB VTAIL E1 E2 D1_probe D2_probe srvco_core

* tail chokes: lumped like the tank inductor, off the core
xch1  D1 E1 srvco_choke
xch2  D2 E2 srvco_choke

* start kick: the preset's falling edge steps the tail drains apart
xkick VCC VSS PRESET D1 D2 srvco_kick

* tank: lumped inductor off the core, bank and varactor across X-Y
xind  E1 X E2 Y srvco_ind
xbank VCC VSS X_probe Y_probe B1 B0 VVAR PRESET srvco_bank
xvar  VSS X_probe Y_probe VTUNE srvco_var

* output buffer
xbuf  VCC VSS X Y VTAIL OUTP OUTN srvco_buf

* estimated wire loads between blocks
xwx   X     VSS cparasitic c=15f
xwy   Y     VSS cparasitic c=15f
xwt   VTAIL VSS cparasitic c=50f
xwb   VB    VSS cparasitic c=20f

* probes: reference steps, X/Y common mode seen by the capacitors only,
* tail-current meters and steps, VVAR gain input
vprobe_vb    VB      VB_probe    dc 0 pwl(0 0 {at_vb}    0 {at_vb + 1e-10}    {step_vb})
vprobe_vtail VTAIL   VTAIL_probe dc 0 pwl(0 0 {at_vtail} 0 {at_vtail + 1e-10} {step_vtail})
vprobe_vvar  VVAR    VVAR_probe  dc 0 ac 1
vprobe_x     X_probe X           dc 0 pwl(0 0 {at_cm}    0 {at_cm + 1e-10}    {step_cm})
vprobe_y     Y_probe Y           dc 0 pwl(0 0 {at_cm}    0 {at_cm + 1e-10}    {step_cm})
vprobe_d1    D1_probe D1 dc 0
vprobe_d2    D2_probe D2 dc 0
hprobe_d1    tail1_current VSS vprobe_d1 1
hprobe_d2    tail2_current VSS vprobe_d2 1
iprobe_tail1 D1_probe VSS dc 0 pwl(0 0 {at_tail} 0 {at_tail + 1e-10} {step_tail})
.ends srvco_fm
* ======================================================================

* step times and sizes, set again from the control block before the run
.param at_common = 1     step_common = 0
.param at_outer  = 1     step_outer  = 0
.param at_middle = 1     step_middle = 0
.param at_middle_back = 1 step_middle_back = 0
.param at_plate1 = 1     step_plate1 = 0
.param at_plate0 = 1     step_plate0 = 0
.param at_cm     = 1     step_cm     = 0
.param at_vtail  = 1     step_vtail  = 0
.param at_vb     = 1     step_vb     = 0
.param at_tail   = 1     step_tail   = 0

* supply
vsup  vsup 0 {vdd}
rsup  vsup vcc 10m

* reference, enable held high, band 00, steepest tune point
* VTUNE 0.725 V: the var bench's C(VTUNE) at tt is steepest between 0.70
* and 0.75 V (179.2 fF/V on its 50 mV grid).
iref  0 iref 100u
rref  iref 0 1meg
ven   ensrc 0 {vdd}
ren   ensrc en 1k
vb1   b1src 0 0
rb1   b1src b1 1k
vb0   b0src 0 0
rb0   b0src b0 1k
vtune vtsrc 0 0.725
rtune vtsrc vtune 10k

xdut  vcc 0 iref en vtune b1 b0 outp outn srvco_fm

* divider-input load, 100 ohm differential and 20 fF a side
xrl   outp outn 0 rsil w=1e-6 l=13e-6
xclp  outp 0 cparasitic c=20f
xcln  outn 0 cparasitic c=20f

* charge pulses into the high-impedance nodes, 100 ps edges, 200 ps top
iq_common 0 xdut.xvar.common   dc 0 pulse(0 {step_common} {at_common} 100p 100p 200p 1)
iq_outer  0 xdut.xvar.outer_x  dc 0 pulse(0 {step_outer}  {at_outer}  100p 100p 200p 1)
iq_middle 0 xdut.xvar.middle_x dc 0 pulse(0 {step_middle} {at_middle} 100p 100p 200p 1)
iq_middle_back 0 xdut.xvar.middle_x dc 0 pulse(0 {step_middle_back} {at_middle_back} 100p 100p 200p 1)
iq_plate1 0 xdut.xbank.plate_x1 dc 0 pulse(0 {step_plate1} {at_plate1} 100p 100p 200p 1)
iq_plate0 0 xdut.xbank.plate_x0 dc 0 pulse(0 {step_plate0} {at_plate0} 100p 100p 200p 1)

* noise outputs: X/Y common mode, and an input with no path to any output
bxycm   xycm 0 v = (v(xdut.x) + v(xdut.y)) / 2
vnoise  noise_in 0 dc 0 ac 1
rnoise  noise_in 0 1meg noisy=0

* start from a base kick at the operating point: 1.5 pC in 100 ps into one
* base and out of the other (about 0.15 V on the bases' 10 pF). An .ic on
* X/Y would leave the varactor's megohm nodes charged off their rest for
* microseconds, and an .ic on the bases sends the operating point that
* holds them to ngspice's transient fallback at fast_hot, where it fails.
ikick1 0 xdut.xcore.b1 dc 0 pulse(0 15m 0 20p 20p 80p 1)
ikick2 xdut.xcore.b2 0 dc 0 pulse(0 15m 0 20p 20p 80p 1)

* Trapezoidal integration at 1 ps for the two kicked runs: at tt trap at 1
* and 2 ps read the outer node's slope as 416.0 and 417.5 MHz/V and VB's as
* 1043 and 1051 MHz/V, where gear at 2 ps read 452.7 and 1141, and the runs
* take about a quarter less time (doc/failures.md, section 12). .noise is
* not affected.
.option method=trap

.control
set num_threads=1

* ======================================================================
* noise at 1 MHz at rest, every device's share kept
* ======================================================================
* Each output's device list goes to a file of its own, which srvco.fm
* groups. The plates' runs take VVAR's series source as input, so their
* inoise gives the gain from VVAR to the plate.
foreach node outer_x outer_y middle_x middle_y common
  noise v(xdut.xvar.$node) vnoise lin 1 1meg 1meg 1
  print all > fm_noise_{$node}.txt
  destroy all
end
foreach node plate_x1 plate_y1 plate_x0 plate_y0
  noise v(xdut.xbank.$node) v.xdut.vprobe_vvar lin 1 1meg 1meg 1
  print all > fm_noise_{$node}.txt
  destroy all
end
noise v(xdut.vvar) vnoise lin 1 1meg 1meg 1
print all > fm_noise_vvar.txt
destroy all
noise v(xycm) vnoise lin 1 1meg 1meg 1
print all > fm_noise_xy_cm.txt
destroy all
noise v(xdut.vtail) vnoise lin 1 1meg 1meg 1
print all > fm_noise_vtail.txt
destroy all
noise v(xdut.vb) vnoise lin 1 1meg 1meg 1
print all > fm_noise_vb.txt
destroy all
noise v(xdut.tail1_current) vnoise lin 1 1meg 1meg 1
print all > fm_noise_tail1.txt
destroy all
noise v(xdut.tail2_current) vnoise lin 1 1meg 1meg 1
print all > fm_noise_tail2.txt
destroy all

* ======================================================================
* steps in one oscillating run
* ======================================================================
* Times and sizes of the probes, in run order, x side only (the y side
* reuses its df/dv by symmetry). Charge pulses last 0.3 ns (100 ps edges,
* 200 ps top) and are sized for 10-60 mV on their node. The middle node is
* stepped up by about 30 mV and then down by twice that: balanced, its
* pull on the tank is mostly curvature, so its slope is the centred one.
* The amplitude settles about 12 ns after the kick and 8 ns after each
* reference step; the reference steps alternate in sign to keep it near
* rest.
let at_common = 15e-9
let step_common = 1e-3
let at_outer = 19e-9
let step_outer = 0.6e-3
let at_middle = 23e-9
let step_middle = 0.06e-3
let at_middle_back = 27e-9
let step_middle_back = -0.12e-3
let at_plate1 = 31e-9
let step_plate1 = 0.3e-3
let at_plate0 = 35e-9
let step_plate0 = 0.15e-3
let at_cm = 39e-9
let step_cm = 10e-3
let at_vtail = 43e-9
let step_vtail = -3e-3
let at_vb = 57e-9
let step_vb = 5e-3
let at_tail = 71e-9
let step_tail = 2e-3
let stop = 85e-9
let dead = 0

echo "stop $&stop 0" > fm_schedule.txt
foreach probe common outer middle middle_back plate1 plate0 cm vtail vb tail
  let at = at_$probe
  let size = step_$probe
  echo "$probe $&at $&size" >> fm_schedule.txt
end

* reset rebuilds the circuit, so every parameter is set before it
foreach probe common outer middle middle_back plate1 plate0 cm vtail vb tail
  let at = at_$probe
  let size = step_$probe
  alterparam at_$probe = $&at
  alterparam step_$probe = $&size
end
reset

* The stepped run pauses at 15 ns, before the first step. A run whose tank
* current stays under 20 mA from 10 ns on is refused by srvco.fm on its
* first window (12 to 15 ns), so it ends there and the unstepped run is not
* made; otherwise it resumes to the end.
save @l.xdut.xind.l1[i] v(xdut.xvar.common) v(xdut.xvar.outer_x) v(xdut.xvar.middle_x) v(xdut.xbank.plate_x1) v(xdut.xbank.plate_x0)
stop when time > 15n
tran 1p $&stop 0 1p
let late = abs(@l.xdut.xind.l1[i]) * (time ge 10n)
if vecmax(late) lt 20m
  let dead = 1
  echo "fm_noise: stepped run under 20 mA by 15 ns; run ended, unstepped run not made"
end
delete all
if dead = 0
  resume
end
let itank = @l.xdut.xind.l1[i]
wrdata fm_steps.dat itank v(xdut.xvar.common) v(xdut.xvar.outer_x) v(xdut.xvar.middle_x) v(xdut.xbank.plate_x1) v(xdut.xbank.plate_x0)
destroy all

* the same run without steps: srvco.fm takes each step's frequency and node
* change against these windows, so the settling both runs share drops out
if dead = 0
  foreach probe common outer middle middle_back plate1 plate0 cm vtail vb tail
    alterparam step_$probe = 0
  end
  reset
  save @l.xdut.xind.l1[i] v(xdut.xvar.common) v(xdut.xvar.outer_x) v(xdut.xvar.middle_x) v(xdut.xbank.plate_x1) v(xdut.xbank.plate_x0)
  tran 1p $&stop 0 1p
  let itank = @l.xdut.xind.l1[i]
  wrdata fm_rest.dat itank v(xdut.xvar.common) v(xdut.xvar.outer_x) v(xdut.xvar.middle_x) v(xdut.xbank.plate_x1) v(xdut.xbank.plate_x0)
end
.endc
.end
