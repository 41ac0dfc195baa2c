# Design failures

Each design failure met while building srvco is noted below with its cause and its fix. Figures come from
schematic runs of the named bench; none comes from an extracted layout.

## 1. Core

**Tail current above its budget with the macro's own bias.** With tails of 2300 µm the core carried
51 mA a side and the whole circuit drew 146 mW at typical (osc, tt), over the 140 mW row. The first sizing
had used a bench replica of the bias, whose master sat at a different drain voltage. Fix: tails of
2000 µm at the bias master's 22.5 µA/µm, which gives 44.8 mA a side (core_ac, tt) and 130 mW (osc, tt).

**Tank current spreads with the corners.** With a diode-connected 2 mA master the tails carried 35.5,
44.8 and 56.5 mA a side at slow_cold, tt and fast_hot (core_ac), because their drains sit at the follower
emitters (0.24 to 0.47 V, following VCC) while the master's drain sat at its own V_GS, and a 0.13 µm tail
has only about 30 ohm of output resistance (kit DC sweep at tt: 42.8 mA at 0.3 V, 46.1 mA at 0.4 V). The
describing-function amplitude ran from 18.2 mA to above 40 mA (core_vi), and the whole circuit reached only
7.5 mA at slow_cold (osc). Two trials did not help enough: 0.5 µm tails (6000 µm wide) still moved 6.3 mA
over the supply range, and a 0.5 µm PMOS mirror moved 6.1 mA against 6.7 mA (core_ac, tt, 1.14 V and
1.26 V). Fix: VTAIL from a replica-sensing loop, an npn13G2 follower on VB driving a replica master at the
core's own emitter level, whose collector current is held against an IREF-derived reference. The tails
now carry 43.8 to 45.0 mA at every corner and 44.2 to 44.3 mA over the supply range (core_ac).

**VTAIL settles slowly with the replica loop.** VTAIL now settles in 10.0, 18.4 and 8.4 ns and VB in 12.9,
21.5 and 10.9 ns at tt, slow_cold and fast_hot (bias_start), against 6 ns. The start-up kick is an NMOS
follower from VCC whose gate ramps from a 10 µA source, it stalls below the slow_cold VTAIL of 0.67 V, and
the loop pulls the rest with about 100 µA into 10 pF; VB follows because the core's base current loads it
while the tail current moves, and IREF itself needs 2.5 ns to charge its mirror gates. Trials of a PMOS
kick, a push-pull excess path and a VTAIL-sensing kick release reached 3.1 to 6.2 ns for VTAIL at tt but
moved the tail current off its 42.5 to 47.5 mA window or the bias current over 4 mA, and none brought VB
under 7.4 ns. Not fixed yet; the bias rows stand in the pending list, and at slow_cold the oscillation is
full only about 31 ns after EN (osc), so `startup` misses there.

**Supply pushing over its row.** The push bench first gave 1086 MHz/V in band 00 at tt. Three causes were
found and fixed in turn. The tail current followed VCC (fixed by the replica loop above). The bank's off
capacitance followed VCC (section 2). The bench itself started each point from an .ic on X and Y, which
charged the varactor's megohm nodes through their 8 pF blocks by an amount set by the X/Y DC level, and
that level follows VCC, so every point ran with a different varactor bias for microseconds; the bench
now starts from a base kick at the point's own operating point. What is left is 157 MHz/V in band 00 and
69 MHz/V in band 11 (push, tt). The core's own port reactance moves by 0.043 ohm between 1.14 V and 1.26 V
(core_vi), about 57 MHz/V; the rest is not yet traced, and the row stays pending.

**The tail filter took Re Z under its row.** With a 0.5 nH choke from each tail's drain to its emitter and
10 pF with 3 ohm at the drain, the port noise fell from 0.541 to 0.393 nV/√Hz at tt, and the tails' share from
27 % to 0.4 %, but Re Z fell from −4.72 to −3.59, −3.34 and −3.63 ohm at tt, slow_cold and fast_hot
(core_ac), because the tails' drain capacitance no longer sits on the port. The old core then cancelled the
tank's loss only at 16.6 mA (core_vi, tt) and not at all at slow_cold. A C_C of 3.6 pF alone gave −4.00 and
−3.71 ohm (scratch core_ac runs of the same netlist). A first fix with 12 followers a side, R_L/2 of 5.2 ohm,
a 2.6 ohm tap and 7.3 pF gave −5.19, −4.75 and −5.39 ohm, but the core_noise bench then put the core and
tank term at −113.16, −113.77 and −112.28 dBc/Hz, 0.2 dB over its row at fast_hot, with the followers at
33 % of the weighted noise. Fix: 13 followers a side, R_L/2 of 5.3 ohm tapped 2.9 ohm below VCC and C_C of
8.4 pF. Re Z is −5.12, −4.72 and −5.29 ohm (core_ac), I0 37.5, 35.4 and 38.0 mA (core_vi) and the term
−113.62, −114.28 and −112.69 dBc/Hz (core_noise), all with the first cut's bias.

**Without its damping resistor the tail filter oscillates.** With the 3 ohm rsil replaced by a 200 µm wide, 1 µm long piece (in
a scratch copy of the core_modes deck) the core with its chokes and no tank rang at 0.95 of its kicked
amplitude after 35 ns (core_modes, tt); with 3 ohm the ratio is under 1e-6 at every corner.

**The larger core reactance moved every band down.** The new core's port reactance at 10 GHz rose from 1.73 to
3.79 ohm (core_ac, tt), which moved band 00 at VTUNE 0 from 10.905 to 10.625 GHz at tt and from 10.64 to
10.395 GHz at slow_cold (small-signal peak of the whole macro's X–Y impedance, scratch .ac runs), so the
slow_cold top end would have fallen under 10.4 GHz. Fix: the buffer's capacitive tap taken from 9.66 and
13.4 µm squares to 6.1 and 8.5 µm, which moved band 00 back to 11.03 GHz at tt and 10.805 GHz at slow_cold
in the same .ac runs.

## 2. Band bank

**No room for a fixed tank capacitor.** The bank's switches add about 270 fF when off, so with the planned
200 fF fixed capacitor the tank sat at 8.77 GHz in band 01 (osc with stand-in bias and varactor, tt).
Fix: no fixed capacitor; the off switches provide the fixed part.

**Band overlap of 22 MHz.** With 133 fF MIM units the band step was 43.7 fF (bank, tt) and the least overlap
between adjacent bands 22.6 MHz (tune, tt), too little for the MIM corners. Fix: 120 fF units, which give a
36.8 fF step (bank, tt).

**Bit 1 branch built with bit 0's MIM.** An early cut gave a 27 fF step for bit 1 because the switch was
doubled and the MIM was not. Fix: both bits built from one MIM unit, four a side for bit 1 and two for bit 0.

**Off plates at VCC overstress the switch.** Plates held at VCC would see 1.2 V + 0.8 V against a grounded
gate, over 1.32 V. First fix: off plates biased at 0.75·VCC by an rhigh divider, giving 1.20 V at most
(bank, tt).

**Off capacitance follows the supply.** With the plates at 0.75·VCC the bank's code-00 capacitance moved
1.26 fF between 1.14 V and 1.26 V (bank, tt), about 130 MHz/V of pushing in band 00 by itself against a
20 MHz/V share. Fix: a small inverter powered from VVAR sets the off plates at 0.6 V and the on plates at
0 V; code 00 now reads 258.29 fF at both supplies and the oxide peak stays at 1.20 V (bank, tt).

**Plate bias noise is a tuning path.** The off plates reach their bias through 100 kohm rhigh feeds, and the
off junction capacitance moves with the plate voltage (about 175 MHz/V in band 00, from the run above), so
the feeds' noise frequency-modulates the tank like the varactor's bias lines. Not fixed yet: the
phase-noise model must carry this term, and the feeds may need a larger plate capacitance.

## 3. Varactor

**The planned bias does not tune.** With each series pair between VVAR and VTUNE and its midpoint halfway,
each varactor sweeps only ±0.3 V about 0 V, while the sg13_lv C–V steps sit near −0.37 V (PMOS, gate to
well) and +0.45 V (NMOS). Fix: each pair biased from VSS to VTUNE, so each device sees −VTUNE/2; the change
is 75 fF over the tune range (var, tt).

**The 10 pF cap_rfcmim block costs loss.** Its substrate network gives 0.27 ohm referred to the tank
current at 10 pF. An 8 pF block with a wide feed gives 0.23 ohm (var, tt), still over the 0.15 ohm share;
the varactor's noise row allows no smaller block.

**Precharge held the common node during .ac.** A PRE source that started high kept the common node at
VVAR, and C(V) was not monotonic. Fix: the bench starts with PRE low.

## 4. Bias

**Time-step stall in the replica transistor.** In 3 of the 10 fixed-seed mismatch samples at tt (samples 1,
5 and 6) the osc transient stops with "timestep too small" in Q_REPLICA between 25 ns and 40 ns, while the
oscillation is steady (tank current and supply power flat in the saved trace). A 97 fF MIM on the replica
emitter let those three finish when rerun alone (27.5 to 34.6 mA), but in a whole run with it samples 3, 5,
7 and 8 stalled instead, so it was taken out. Turning off the replica's self-heating (selft=0) let samples 1
and 6 finish but not sample 5, and it was not kept. The stall came back with the 13-follower core, in the nominal tt run (at 35.9 ns) and in samples 1, 3, 6
and 9 (sign-off run of commit "Core: 13 followers"). Three further attempts: a 1.66 kohm and 0.6 pF filter
on the replica's base (the core's base-feed drop at 1/33 of the current) let tt and samples 1, 3, 6 and 9
finish but sample 4 stalled at 29.3 ns; selft=0 on the replica as well left samples 4 and 7 stalling (sample 4
at 36.4 ns), so the NaN was not the whole cause; a 10 ohm rsil in the replica's emitter (the chokes' 13.5 mV DC
drop at 1/33 of the current) let samples 4 and 7 finish (39.1 and 36.6 mA, scratch runs of the sign-off
decks), but the whole mismatch run then stalled in samples 1, 3, 4 and 6. Cause: the replica's collector
sat on a 120 µm PMOS diode at 0.46 V, so the replica ran saturated with V_BC = 0.70 V at tt (against about
0.2 V in a core follower), and its stored charge made the time step collapse. Fix: the collector diode and
its copy widened four times (480 and 80 µm), which puts V_BC at 0.51, 0.57 and 0.42 V at tt, slow_cold and
fast_hot; samples 1, 3, 4 and 6 then finish (35.4, 37.5, 36.8 and 32.2 mA, scratch runs of the sign-off
decks). The base filter, the emitter resistor and selft=0 are kept. With the replica's collector higher its current balance shifted, the
tails fell to 43.0, 42.7 and 43.5 mA and the core and tank term to −112.44 dBc/Hz at fast_hot (sign-off run
of commit "Bias replica out of saturation"); the loop reference (MN_LOOP) widened from 16 to 16.25 µm puts
the tails at 43.8, 43.4 and 44.2 mA and the term at −113.66 (tt) and −112.64 dBc/Hz (fast_hot) (core_ac,
core_noise).

**605 µA drawn while disabled.** With EN low the VVAR sense PMOS conducted from its drive node into VVAR and
left the pass device half on. Fix: a series PMOS opens the pass device's supply and the drive node is
pulled to VSS (0.05 µA, bias_start, tt).

**No VVAR source follower at slow_cold.** An NMOS follower at 0.6 V needs about 1.19 V of gate for 0.5 mA at
ss and −40 °C. Fix: a PMOS flipped-voltage-follower loop.

**VVAR loop margin of 45 degrees.** The loop-gain bench gave 44.9 degrees at tt with 26 % overshoot on a
load step, the second pole at the pass gate sitting near crossover. Fix: the 22 ohm damping resistor in
series with the 20 pF doubled to 44 ohm, giving 60.0, 71.7 and 79.5 degrees (bias_loop).

**VVAR slow and ringing.** The first pass device settled in 35 to 57 ns, and a larger one overshot to
0.676 V once the bottom-plate estimate was added. Fix: a 120 µm pass device with a 0.38 V level shift and a
22 ohm rsil in series with the 20 pF decoupling (5.3, 7.2 and 3.7 ns at tt, slow_cold and fast_hot).

**V_x and the precharge delay short.** V_x fell to 18 mV at slow_cold with β = 800, and PRE released after
39.5 ns. Fix: a 24 µm VB sink with a 32 ohm R_X, and 1 pF in the delay.

**Bias preset and reference filters.** Three attempts on the bias_start bench (tt, slow_cold, fast_hot)
were not taken, and the fourth is in the tree. The first three rows come from scratch runs of the
bias_start deck, the kept cut's row from the clean-clone sign-off run of commit "Bias: filter short back
on PRE"; all are schematic:

| attempt | VTAIL settling (ns) | VB settling (ns) | tail at the end of the preset (%) | overshoot (%) |
|---|---|---|---|---|
| kicks on IREF and the PMOS gate, a preset mirror of its own, 20x precharge copies on the filters | 25.3, 37.7, 21.5 | 50.8, 74.3, 36.8 | 65, 48, 78 | 0 |
| IREF kept alive, gate boost, emitter-level copy from an npn follower | 4.5, 5.2, 3.8 | 8.1, 9.3, 7.5 | 96, 90, 108 | 3.8, 3.8, 11 |
| level copy from the replica emitter, bleeders on idle nodes | 3.6, 5.1, 3.8 | 9.3, 8.4, 7.7 | 100, 90, 119 | 77, 34, 115 |
| kept: cascoded master closed through VTAIL, resistor-timed one-shot and PRE delay, one filtered IREF | 6.0, 8.3, 5.3 | 11.9, 14.1, 11.3 | 96, 87, 105 | 4.7, 2.4, 5.0 |

The second and third attempts met VTAIL, but their operating point with EN high (core_ac, core_vi,
core_noise, core_modes, bias_loop, tune, push) did not converge at slow_cold or fast_hot. The transient
fallback then left the 12 µs filter nodes unsettled. A bisection on the fourth cut found the cause. The
PRE delay's ramp node was charged by a 1 µm PMOS current source, so in DC it was held only by a device
at zero current, and once PRE also gated the filter short, that node sat inside the tail loop's
reference path. Removing the preset, the one-shot or the PRE-gated short each let core_ac converge at
slow_cold, and gmin = 1e-10 did too. Fix: the ramp and the one-shot are charged through rppd resistors,
so every timing node is fixed in the DC solution. The first clean-clone sign-off run then showed two
transient fallbacks in core_noise's swept port current at slow_cold. Bisection on that deck: the filter
short gated from the PRE port was involved; with its gate on VSS, on delay_a (the same logic level one
stage earlier, driven only inside srvco_bias) or with no short it converged, while walking the port
current to each point in four steps did not help. Gated from delay_a, the short let core_ac, core_vi,
core_noise, core_modes, bias_loop and bias_start converge at every corner, but the next clean-clone run
lost push's EN-high operating point at slow_cold (transient fallback, then no oscillation), and with no
short push's operating point at slow_cold also went to the transient fallback (signoff sim, stopped
before its figures). A 4 or 20 µm PMOS short gated from delay_b converged in
core_noise at slow_cold but not at fast_hot. Without any short the EN step of the sinks' drains
couples into the filtered IREF through their gate capacitance and leaves the tails 1 to 2.4 % above
their DC value 150 ns after EN, recovering only with the line's 11.5 µs (bias_start). The short gated
from PRE is kept: every bench converges with default options except core_noise at slow_cold, where 2
of the 32 swept points take ngspice's transient fallback. The figure there is −114.34 dBc/Hz, equal to
within 0.01 dB to that of the variants that converged, and the sign-off prints a note for it. Not
fixed.

The master (116 µm of tail fingers) is closed as a diode through a 200 µm cascode whose gate sits one
V_GS above the replica emitter, so its drain is at the tails' V_DS. A pass switch between a separate
master node and VTAIL dropped 50 to 150 mV at slow_cold and was taken out: the feed and the cascode
drain land on VTAIL itself, and the cascode gate is pulled to VSS after the preset. Its level device
takes its current from the replica emitter, which the loop reads as a smaller replica current, so it
is kept to 10 µm. With the loop's pull-up at 300 µA (sink 12 times the excess) the tails went 13 to 17 %
over after the preset, because the replica's collector node still lagged and the pull-up ran on. At
100 µA with a 4x sink the overshoot is 2.4 to 5.0 %. An L = 0.2 µm collector mirror settled faster
(3.9 to 6.6 ns) but spread the final tail current over 43.3 to 46.5 mA and was not kept.

Three variants of the kept cut were run on bias_start and not taken. A 4x V_x sink with an 8 ohm rsil
in parallel with R_X during the preset made the one-shot edge slow (the switches' gates) and kicked the
filtered IREF by 2 %, so VB settled later (10.9 to 17.3 ns). A fast cascode turn-off at the end of the
preset traded the kept cut's 20 mV dip of VTAIL (the master still conducted after its feed had stopped)
for a 10 mV rise, and the tails then went 12 to 18 % over. A sink returning the level device's current
to the replica emitter did not help either, because during the preset VB is still 35 mV low, so the
replica and the loop's difference node sit below their final values whatever the level current.

Still missed: VTAIL at slow_cold (8.3 ns), because the preset ends with the tails at 87 % and the
100 µA pull-up finishes the step; the tail current at the end of the preset (87 to 105 % against
±2 %), because the level device's copy of the replica emitter is 35 mV low at fast_hot and the preset
ends while VB is still recovering; the one-shot length (3.7 to 6.1 ns against 4 to 5 ns). VB misses
6 ns in every attempt. At turn-on each collector falls by R_L/2·I_C ≈ 0.23 V and pulls its opposite
base down through the 8.4 pF C_C, so the bases draw about 4 pC from VB through R_X (32 ohm). VB sags
by 40 to 70 mV and recovers with R_X·(C_VB + 2 C_C) ≈ 0.9 ns, which needs about 8 ns to come within
0.64 mV (2 % of V_x). After the preset VB also follows the tail current while the loop settles. The levers are a lower R_X with a larger sink, or a VB driver of lower impedance
during the preset. The whole circuit starts in time at every corner with this bias: t90 is 13.7, 16.8
and 12.8 ns at tt, slow_cold and fast_hot, and 15.5 ns at slow_cold 1.26 V (osc, same sign-off run,
schematic).

**A 30 µm single-finger PMOS gave a sixth of its current.** MP_TAIL drawn as w = 30 µm with ng = 1
carried 52 µA where 300 µA was expected from its 40 µm, four-finger diode (operating point, tt). With
ng = 3 it carried 307 µA. Wide single fingers are kept out of every mirror.

## 5. Benches and measurement

**Unequal half-cycle peaks read as an unsettled tank.** The tank current has even harmonics, so alternate
half-cycle peaks differ by about 5 % and the 1 % flatness test refused a steady oscillation (osc, tt). Fix:
the envelope pairs adjacent half cycles before judging flatness; a pytest case with a second harmonic
guards it.

**Repeated breakpoints refused.** ngspice writes some time points twice, which the reader refused as
time not increasing. Fix: a repeated point is merged, and time running backwards still fails.

**A whole-circuit run past PRE took 16 minutes.** The first filter_release bench copied osc's start-up
seed, a random current that changes every 1 ps, so the 92 ns run could never take a longer time step
and ran last in the sign-off, which then took 2198 s against CI's 30 minutes (clean-clone run of commit
"filter_release: tank amplitude across the PRE edge"). Fix: a single 100 µA kick 6 ns after EN starts
the tank, the run stops at 82 ns with 4 ps steps, and both corners take about 3.5 minutes.

**Measure output read as figures.** `meas` prints its own `name = value` lines, which the sign-off read as
figures of the bench. Fix: every bench computes with `let` and prints only its own figures.

## 6. Tuning network and quiet references

The figures below come from scratch decks of the bias cell (build/run, schematic) and from `signoff sim`
runs of bias_start, bias_loop, core_ac, core_vi, core_noise, bank, var, fm_noise and osc on the
schematic netlists; none comes from the model or an extracted layout.

**Preset devices on the gates' side leaked across the filter.** With the master, its cascode and the feed
on the tails' gates, the 1.2 Mohm line dropped 9 mV at tt and the tails read 39.4 mA (bias_start, tt):
the off cascode (1200 µm at V_GS = 0) leaks 38 pA/µm at tt and 4.3 nA/µm at fast_hot. Fix: the feed and
the cascode sit on the loop node and the preset reaches the gates through the PRE short; only the tails,
the master's gate, the filter capacitors and a 0.5 µm pull-down stay on the gates.

**The replica on the gates' side left the loop node drifting.** Closing the loop through the filter made
the loop node fall 58 mV within 45 ns of PRE while the gates held. Fix: the replica stays on the loop
node, and the tails' gate leakage (1.2 nA at tt, 2.8 nA at fast_hot) drops 1.5 to 2.8 mV across the
line, which the loop reference (16.1 to 16.3 µm) takes back: 43.0 mA a side at every corner (core_ac).

**The short's PMOS leaked onto the gates.** With its well on VCC the 600 µm switch lifted the gates
3.5 mV above the loop at fast_hot. Fix: its well on the loop node. A PMOS alone then sent the slow_cold
operating point to the transient fallback; a 300 µm NMOS beside it converges and balances its charge.

**The short's release stepped the gates.** A hard PRE edge moved the gates by −1.6 to +2.8 mV over the
corners, even with dummies tuned at tt. Fix: the short's gates ramp over about 0.5 µs through rhigh, so
the charge returns to the loop side, and 2.4 pF on each ramp node keeps the ramp resistors' noise
(0.18 nV/√Hz through the overlap) off the gates. Left: −0.35 to +1.2 mV over 600 ns, and the tank
amplitude moves 0.56 % across PRE at fast_hot (filter_release).

**The loop slewed 56 pF with 100 µA.** VTAIL settled in 35 to 55 ns. Fix: 300 µA more pull-up and a
matching sink while PRE is high. Stopped at the PRE edge, the boost kicked VB out of its 2 % band
(vb_settle 54 ns at tt); it now fades over about 20 ns.

**The master kept sinking after the feed stopped.** With a 1 µm cascode pull-down the master sank 12 mA
for about 2 ns after the preset and the tails fell to 40 % (fast_hot); with 8 µm the cascode opened first
and the feed pushed them 21 to 33 % over (bias_tail_overshoot). 4 µm gives 1.0, 1.0 and 1.5 % at tt,
slow_cold and fast_hot.

**The master's static match spreads over the corners.** With a long one-shot the preset settles 14 mV
low at slow_cold and 8 mV high at fast_hot against the tails. The master (880 µm at 12 mA) is sized so
that fast_hot ends near 100 %, and the tails end the preset at 67 to 94 % (bias_start; pending).

**A lighter loop node cut the VTAIL loop's margin.** With the tails' gates behind the line the loop
node kept 4 pF, and the margin fell to 37 degrees with a 56 % step overshoot (bias_loop). 9.6 pF on
the loop node gives 65 degrees.

**A long V_x sink loaded the filtered IREF.** A 2 µm sink (quieter in flicker) put 6 pF on the filtered
IREF, whose EN kick then took 24 ns to settle, with VVAR 54 ns and a 11 % tail overshoot. The sink stays
at 0.5 µm; R_X is halved with twice its current instead.

**The plate reference follows the supply.** VVAR moves 258 to 331 mV/V over 1.14 to 1.26 V
(bias_start): its IREF copy runs near threshold, where the drain voltage, which follows VCC, moves the
current 6 % by DIBL. A cascode biased from a diode stack gave 126 mV/V and a regulated cascode 23 to
108 mV/V, its amplifier's load saturating at slow_cold (scratch decks). Not built; pending.

**The operating point converged by luck.** A 880 µm master with the 1 µm drain pull-down sent the whole
macro's fast_hot operating point to the transient fallback, and core_noise lost 2 of its 32 points at
fast_hot (−35.6 mA of port current) with every variant that converged elsewhere. Fix: rshunt = 1e12 on
every run (signoff/srvco.toml), 1 pA at 1 V; core_noise then reads −112.53 and −112.54 dBc/Hz at
fast_hot and slow_cold.

**Bank: the holds decide the loss.** Without the ON-plate holds the 10 Mohm lines let the switches' gate
current lift the ON plates to 374 mV and the code 11 loss to 0.354 ohm (bank, fast_hot); with them, 1.0 mV
and 0.234 ohm. Longer holds leaked 7 to 9 nA, so they are minimum size. The planted fault had to change
with them: the old slip (the bit-1 mux from the inverted bit) left the loss at 0.234 ohm because the holds
won, so the fault now drives the mux and both holds from the inverted bit.

**Varactor: a larger DC block adds loss.** A 16 pF cap_rfcmim block reached −120.5 dBc/Hz on the lines
at fast_hot but raised the referred loss to 0.384 ohm: the kit model hangs about 30 µS a pF of substrate
network under it. The block stays at 10 pF and the lines became long rhigh (16 × 100 µm a line; 42 µm
pieces behaved as a lumped resistor). The common node first missed its 5 mV settling (8.2 mV at tt with
30 pF on 2 Mohm); 88 pF on 0.5 Mohm gives 2.3 to 4.0 mV (var).

**The varactor's middle nodes do not cancel in circuit.** The var bench assumed a 2 % residue for the
middle node; stepped in the oscillating macro it moves f by −55 MHz/V at tt and −145 MHz/V at slow_cold,
against +513 to +518 MHz/V for the outer node, while its line reads 21 to 25 nV/√Hz. The lines' term is
−117.4 and −108.6 dBc/Hz at tt and slow_cold against −120 (fm_noise). Not mended here: the levers are the
middle node's capacitance and the two devices' swing balance.

**fm_noise at fast_hot ran past 30 minutes.** The stepped 81 ns transient finished in 5 to 6 minutes at
tt and slow_cold but had not finished after 30 minutes at fast_hot (signoff sim), so the bench stays out
of the sign-off. Its development traps: a deck-level `.save` dropped `.noise`'s device shares; `$node.txt`
in a control block reads as a variable; the first before-window drifted 0.3 MHz/ns after the kick; a
+5 mV VTAIL step moved I0 by 7 %, and f(VTAIL) has a maximum near rest at tt, so a one-sided step is
no slope there.

## 7. Whole-macro operating point at fast_hot

**The loop boost broke the fast_hot operating point.** With the switched 4× pull-up and sink on the VTAIL
loop node (section 6), every operating point of the whole macro at fast_hot went through dynamic gmin,
true gmin and source stepping to ngspice's transient fallback, which failed with "timestep too small"
at the replica HBT (tune, push and fm_noise stopped; the stop before this one kept their fast_hot rows
pending). Scratch operating points of the tune deck at fast_hot (build/run, not committed), boost devices
only changed:

| boost gating | plain op | op with an .ic on the bases at their rest |
|---|---|---|
| series switches (PMOS on boost_p, NMOS on boost_n), as built | fails | fails |
| both boosts removed | converges | converges |
| pull-up gate switched (PMOS pass on boost_p), sink removed | fails | not run |
| sink gate switched, pull-up removed | converges | converges |
| both gate switched (NMOS pass and PMOS pull-up on boost_n) | converges | fails |
| pull-up from an IREF mirror behind an NMOS switch | fails | not run |
| pull-up behind a PMOS header with its node held at VSS | converges | converges |

The header version failed in tune's first kicked point (.ic 0.15 V either side of rest) and in the fm_noise deck's plain operating point (its probe sources in series with VB, VTAIL and X/Y),
as did either boost forced on: with both boosts on, the fast_hot operating point fails although the
boosted loop settles in the bias_start transient, and at tt it converges (0.578 V on VTAIL). Either boost
alone converges, but alone neither settles: the pull-up alone overshot the tails 26 to 39 %, the sink alone
took 26 to 66 ns (bias_start, scratch). Setting selft = 0 on every npn13G2 made the fm_noise operating
point converge, which points at the HBTs' thermal nodes in the homotopy; that changes the devices, so it
was not taken. ngspice options (itl1 = 500 with itl6 = 200, gmin = 1e-10, tighter vntol and abstol, no
rshunt) and .nodeset on the loop and boost nodes did not help. Fix: no boost. VTAIL then settles in 25.5,
23.3 and 15.0 ns and VB in 28.0, 9.1 and 19.0 ns at tt, slow_cold and fast_hot, with no tail overshoot
(bias_start, schematic), against 9.6 to 11.9 and 12.4 to 19.3 ns with the boost; both rows were missed
before and stay pending.

**Without the boost the amplitude crept past 40 ns.** With the 100 µA pull-up alone the loop charged the
gate filter so slowly that the tank current at slow_cold still rose from 30.3 to 35.7 mA between 22 and
40 ns, and osc refused its run (7.7 % envelope spread in the last 10 ns against 1 %). A 200 µA pull-up
with an 8× sink left 1.7 %. Fix: a 300 µA pull-up (MP_TAIL 30 µm) with a 12× sink (MN_SINK 24 µm), the
pull-up mirror's diode branch halved to 200 µA so that the bias current stays at 3.83 mA at tt, and the
loop node's own capacitor raised from 9.6 to 15 pF, since 9.6 pF left the VTAIL loop 40 to 45 degrees
of margin (bias_loop); with 15 pF it reads 52.9, 55.7 and 51.5 degrees at tt, slow_cold and fast_hot.
osc at slow_cold then gives 37.06 mA and a t90 of 18.4 ns; bias_start gives VTAIL 11.9, 12.1 and
7.5 ns and VB 19.7, 20.0 and 15.0 ns (signoff sim, schematic).

**rshunt = 1e12 turned against core_noise.** With the new loop, the local sign-off run (schematic, every
bench, rshunt = 1e12 as section 6 left it) lost 4 of core_noise's 32 points at fast_hot (all at
|sin θ| = 0.88 of the port sweep) and took the transient fallback at 8 of them at slow_cold, where the
fallback's points read f_noise 9.1 instead of about 4.2 and −110.96 dBc/Hz. Without rshunt (signoff sim
with the option line alone changed) core_noise converges at all 32 points at fast_hot, −112.61 dBc/Hz,
and at slow_cold takes the fallback at 2 points and reads −112.64; tune at fast_hot and the fm_noise
operating points at fast_hot converge too. The second local sign-off run without rshunt then lost push's fast_hot operating point (transient
fallback failed), which the first run, with rshunt, had found. Fix: rshunt removed from the sign-off
options and kept in push's own deck. The whole
macro's operating point stays sensitive to small changes of the bias (sections 6 and 7), and the
slow_cold core_noise figure still rests on 2 fallback points.

**An .ic on the core's bases sends the operating point to the fallback.** tune and push started their
oscillation from an .ic 0.15 V either side of the bases' rest. At fast_hot, the operating point that holds
those nodes failed even with the .ic at the rest values, while the plain operating point of the same
circuit converged. Fix: tune, push and fm_noise kick the bases with a 100 ps differential charge pulse
(15 mA, about 0.15 V on the bases' 10 pF) from the circuit's own operating point, which also drops one
operating point per tune and push point.

## 8. Varactor middle nodes

The figures below come from `signoff sim` runs of var (schematic, every corner), from scratch copies of
fm_noise rendered by hand at tt and slow_cold, and from scratch decks of srvco_var and of the whole macro
under build/run/var; none comes from the model or an extracted layout.

**The stack was not balanced at the tank swing.** The middle node carries the outer varactor's well and
wire (40 fF, estimated) and the ends of its two rhigh lines (9.6 fF, .ac on the lines alone) to VSS, and
nothing like it across the outer varactor. The outer varactor therefore takes the larger share of the
swing (±0.325 against ±0.275 V at ±0.6 V on X, tt) and the middle node's pulls on the two devices no
longer cancel: on the var bench's new balance case (VTUNE 0.725 V, ±0.65 V on X/Y) the middle node moves
the tank's differential C by −12.7, −15.9 and −11.7 % of the outer node's pull at tt, slow_cold and
fast_hot, where the noise case had assumed 2 %. The whole macro agreed in sign and size (−55 and
−145 MHz/V against +513 to +518 MHz/V, section 6). Removing the 40 fF estimate alone brings the ratio to
−10 to +8 % over the corners and ±0.3 to ±0.7 V (scratch), so the shunt at the middle node is the cause. Fix: a 40 fF cap_cmim from each tank
node to its middle node, so each varactor sees the same capacitance beside it; 30 to 70 fF were swept at
three corners and ±0.3 to ±0.75 V, and 40 fF leaves −0.7, −2.1 and +1.6 % (var). The cap hangs from X/Y
rather than from the outer node: from the outer node its current crossed the DC block's series
resistance and the referred loss rose from 0.237 to 0.243 ohm at tt; from X/Y it reads 0.235. The
balanced stack tunes about 0.4 % less, so the varactors went from 140 to 142 µm (71 fingers): dc_ff
77.25, 73.94 and 79.28 fF against 76.64, 73.47 and 78.55 before.

**The balance case first read window drift as slope.** Comparing the capacitance before and after a pulse
in one run read −0.2 fF with no pulse at all, as large as the balanced node's signal. Each pulsed run is
now set against an unpulsed run over the same window.

**fm_noise's middle probe measures curvature once the node is balanced.** Its 45 fC pulse moves the middle
node by 65 to 70 mV, one way only. With the first-order pull gone the quadratic term rules: in the whole
macro at slow_cold (scratch, pulse alone, each run against an unpulsed one) +69 mV moves f by −7.1 MHz
and −69 mV by −3.0 MHz, so the one-sided slope reads −103 MHz/V and the two-sided one −30 MHz/V. The
scratch copies of fm_noise with the balanced cell read varactor lines −121.9 dBc/Hz at tt (middle
−24.3 MHz/V, 20.0 nV/√Hz; outer +503 MHz/V, 1.20 nV/√Hz) and −111.7 at slow_cold (middle −110.6 MHz/V,
23.1 nV/√Hz; outer +494 MHz/V, 0.87 nV/√Hz); with the two-sided −30 MHz/V the slow_cold sum is
−121.6. The bench also measures at the rest point its base kick leaves behind (outer_x −0.126 V, outer_y
+0.12 V, middle_x 0.30 V at slow_cold, where the lines hold 0, 0 and 0.36 V after tens of µs). Not
mended here: fm_noise is not this block's file; a two-sided or ≤ 10 mV middle probe would measure the
slope that the noise sees. fast_hot was not run (the whole macro's operating point fails there).
After the merge, fm_noise steps the middle node up by about 30 mV and then down by twice that and takes
the centred slope, against an unstepped run; the clean-clone sign-off run of commit "push keeps rshunt in
its own deck" reads the middle node at −8.2, −31.5 and −17.5 MHz/V and the varactor lines at −125.1,
−121.6 and −120.4 dBc/Hz at tt, slow_cold and fast_hot (fm_var_lines met, 0.4 dB of margin at fast_hot).

## 9. Plate reference supply slope

**The third attempt on VVAR's supply slope.** VVAR is an IREF copy (MN_VVAR_REF, 8/0.5 µm on the
filtered IREF) folded by a PMOS mirror (10/1 µm) into rppd. A bias-only operating point at 1.14 and
1.26 V (scratch, tt) shows where the 294 mV/V comes from: the NMOS copy's current moves 5.5 % (90.8 to
95.8 µA) as its drain follows VCC from 0.28 to 0.38 V, and the PMOS copy's ratio moves 0.7 % as its own
V_SD follows VCC. Widening the PMOS pair to 40 µm left the slope at 230 to 332 mV/V, and a long-channel
NMOS copy (32/2 and 64/4 µm) carried twice the current and read 700 to 1060 mV/V. A self-cascode (a
wider NMOS of 16 to 64 µm on the same gate above the copy) cut the NMOS part fourfold, 66 to 110 mV/V
over the corners with 64 µm, but VVAR fell to 0.50 to 0.54 V and the PMOS ratio's 36 mV/V stays. With
the cascode (126 mV/V) and the regulated cascode (23 to 108 mV/V) of section 6, this is the third
attempt; none was built, and bias_vvar_supply stays pending. Meeting 20 mV/V at 1.14 V needs both
copies cascoded from VCC-independent gates, or the plate reference taken from a node the loop already
holds (the VTAIL loop node), which moves the plates to 0.48 to 0.67 V over the corners and needs the
bank's oxide and loss rows rerun there.


## 10. A resistor V_x sink (third attempt on VB, not built)

The figures below come from scratch decks of the whole macro (operating point and .noise at 1 MHz, copies
of the fm_noise, tune, push and core_noise decks under build/run, schematic) and from `signoff sim` runs of
bias_start, fm_noise, tune, push, osc, core_noise, core_ac, core_vi, core_modes and bias_loop on the
schematic netlists with the sink below; none comes from the model or an extracted layout.

**The V_x sink is VB's second noise source.** VB = VCC − V_x is set by a 96/0.5 µm NMOS mirror of the
filtered IREF (1.55 mA with the bases' current) into R_X (16 ohm). At 1 MHz VB reads 0.73, 0.62 and
0.82 nV/√Hz at tt, slow_cold and fast_hot: R_X's own 0.51 to 0.60, the sink's flicker and thermal
current through R_X 0.42 to 0.48, and the IREF filter's resistors through the sink's gate 0.18
(clean-clone sign-off run of the last stop, fm_noise). No filter can sit between VB and the bases.

**The resistor sink.** Tried: the sink as 730 ohm of rsil (2 × 230 µm) behind an 80/0.13 µm PMOS enable
switch in triode (gate on enable_n, about 19 ohm), so V_x = VCC·R_X/(R_X + R_VX) plus the bases' current
in R_X; a resistor of R_X's kind keeps V_x free of the rsil corner and of temperature, and it follows VCC
at 2 %. Its noise current is √(4kT/730) = 4.8 pA/√Hz, 0.07 nV/√Hz at VB. V_x read 24.6, 22.8 and 26.0 mV
(bias_start; 25.1, 21.9 and 27.4 with the MOS sink) and the bias current 3.79 mA at tt. VB then read
0.52, 0.44 and 0.60 nV/√Hz, all but 0.07 of it R_X's own, and (X+Y)/2 0.88, 0.73 and 1.02 (fm_noise).
The fm_noise terms at tt, slow_cold and fast_hot: references −126.3, −122.9 and −120.6 dBc/Hz, X/Y
common mode −124.5, −126.2 and −122.8, varactor lines −124.5, −121.8 and −120.6, plates −124.9, −126.5
and −123.3; with core_noise's −112.67 at fast_hot the two terms sum to about −110.9 dBc/Hz there.
osc (tt, slow_cold, fast_hot), core_ac, core_vi, core_modes and bias_loop (fast_hot) and push
(fast_hot, 42.6 MHz/V) kept their rows. The NMOS switch first tried above the resistor ran as a follower
(its source at 0.59 V, V_x 12.5 mV); below it, in triode, V_x was right.

**Why it is not built: the whole macro's operating point at fast_hot.** Every placement and split of the
resistor left some fast_hot operating point that went from "temperature limiting function received NaN"
through dynamic gmin, true gmin and source stepping to a failed transient fallback, where the MOS sink's
decks converge:

| sink variant | fast_hot operating points that failed |
|---|---|
| NMOS switch below one 226 to 240 µm resistor | the fm_noise deck's (scratch) |
| PMOS switch above one 230 µm resistor | tune, 5 of 8 points (signoff sim and scratch) |
| the same with a .nodeset on VB and VTAIL in tune | tune, other bands (signoff sim) |
| the same with rshunt = 1e12 in tune | tune, band 10 (signoff sim) |
| PMOS switch at 40 µm | 9 of the 13 tune, push and fm_noise points (scratch) |
| the resistor as one 4 µm wide piece | 4 of the 13 (scratch) |
| the resistor in two 115 µm pieces | push's band 00 at 1.26 V with rshunt; without rshunt all of tune, push and fm_noise converge at every corner (scratch), but core_noise's operating point failed (signoff sim) |

A .nodeset of every self-heating HBT's thermal node at 0 made all 39 operating points of tune, push and
fm_noise converge at the three corners with the single resistor (scratch), which agrees with section 7's
finding that selft = 0 converges; but each tune point's 20 ns transient then took 5 to 8 minutes at
fast_hot against about one, so it was not taken. The MOS sink stays. The resistor sink comes back once
the operating point has a convergence aid that holds for every bench and leaves the transient alone.
This is the third attempt on fm_references and fm_common_mode_noise (with section 6's two), and its
analysis says what is left even when built: at fast_hot R_X's own 0.60 nV/√Hz times ∂f/∂VB = 1.77 GHz/V
is 1.15 of the references' 1.75 Hz²/Hz, and −123 needs R_X near 6 ohm for the same V_x, about 4 mA of
sink current, beyond the bias-current row (3.79 of 4 mA); at slow_cold the tails' own drain-current noise
(253 pA/√Hz each at 2.38 MHz/mA) carries 0.72 of 1.02 Hz²/Hz. For (X+Y)/2 the core's base feed
resistors (0.43 to 0.50 nV/√Hz each) and R_X (0.47 to 0.55) remain.

## 11. CI length

**osc's seed set its length.** The whole-circuit start-up runs (16 in the sign-off) took 410 to 616 s
each under the sign-off's eight-way load, 7,200 of its 15,070 bench-seconds, and CI ran 2,379 s against
its 30 minutes. The seed, a Gaussian current of 9.1 µA drawn anew every 1 ps (the load's 4kT/100 over
500 GHz), put a breakpoint every picosecond: 180,000 time points a run, where fm_noise's kicked runs
take one point every 0.8 ps. Fix: a new value every 20 ps with 2.04 µA, the same density 4kT/100 to
25 GHz, past the 10 GHz it seeds, and a 0.5 ps step limit, since the time step itself pulls the
frequency: with the 20 ps seed, 2, 1 and 0.5 ps limits read 9.7899, 9.7967 and 9.8036 GHz at tt
against 9.8031 with the 1 ps seed (osc, signoff sim, schematic with the resistor sink of section 10,
38,000, 50,000 and 86,000 time points; the seed and step do not touch the bias). With 0.5 ps the tt
run reads 38.02 mA, 559.9 mVpp and a t90 of 15.37 ns against 37.80 mA, 556.7 mVpp and 15.81 ns, and
slow_cold 36.40 mA and 18.39 ns against 36.17 mA and 18.69 ns: the seed's draw moves t90 by a few tenths
of a nanosecond. With the built MOS sink, slow_cold reads 37.30 mA, 520.8 mVpp and 18.13 ns (signoff sim) against
37.06 mA, 518 mVpp and 18.4 ns in the last stop's clean-clone run. A run takes about half as long: in
the clean-clone run of commit "Pending: fm_references, fm_common_mode and fm_common_mode_noise name the
third attempt" the 16 osc runs took 3,647 bench-seconds (86,500 time points each) and all benches
11,298, fm_noise started 726 to 759 s in and ended last at 1,775 s, and CI ran 1,808 s, still 8 s over
its 30 minutes; fm_noise at fast_hot (1,016 s, two 85 ns runs) is now the critical path.

**fm_noise's schedule is not padding.** Each reference step keeps 6 ns after its 8 ns of settling, where
the frequency window needs 2 ns and 10 cycles. A schedule ending at 78 ns (first step at 14 ns, 4 ns
after each reference step's settling, against 85 ns) moved the middle node's centred slope at fast_hot
from −17.5 to −24.3 MHz/V and the outer node's from 491.4 to 489.3 MHz/V, and fm_var_lines from
−120.4 to −119.96 dBc/Hz, a miss (signoff sim, schematic, against the last stop's clean-clone run). The
middle node's slope is small and read from the difference of two runs, so its figure depends on where
the windows sit by about 7 MHz/V, 0.4 dB on the lines' term at fast_hot. The 85 ns schedule stays.
fm_noise with reltol = 1e-3 in its own deck ran twice as fast at tt but moved the outer node's slope
from 439.4 to 468.7 MHz/V and the lines' term from −124.54 to −123.89 dBc/Hz (signoff sim, schematic,
with the resistor sink of section 10); the sign-off's 1e-4 stays.

## 12. CI CPU time of the whole-circuit benches

The figures below come from `signoff sim` runs of one bench at one corner on the schematic netlists of
commit "Lock: slow_cold takes res bcs and fast_hot res wcs" (ngspice user plus system time under
`/usr/bin/time`, one thread, the machine shared with other runs). Each change is set against a run of the
unchanged deck at the same corner.

| bench | tt before (s) | tt after (s) | fast_hot before (s) | fast_hot after (s) | change |
|---|---|---|---|---|---|
| tune | 399.2 | 298.4 | 275.8 | 194.3 | 15 ns runs, 5 ns window |
| push | 472.9 | 363.6 | 118.9 | 98.0 | 15 ns static runs, step run to 25 ns |
| core_noise | 195.5 | 161.0 | 759.1 | 461.9 | half the sweep points |
| fm_noise | 959.0 | | | | unchanged |
| filter_release | 318.2 | 317.3 | 416.4 | | unchanged (index searches tried at tt) |

**tune and push ran longer than their windows need.** Every point settles from its kick well before 10 ns
at tt: cut off at 15 ns and read over the last 5 ns, the tune points move by at most 0.2 MHz and 0.06 %
in tank current, the overlap by 0.11 MHz, and push's static pushing from 59.18 to 58.42 MHz/V (1.3 %).
The dynamic step run keeps its 10 ns before the step and its 5 ns of settling, and a 5 ns read after it
moves the dynamic figure from 620.7 to 621.5 MHz/V. The flatness test (1 % over the window) still refuses
a point that has not settled. The transients are identical to the unchanged decks' up to the new stop
time (push at fast_hot, compared point for point), so the shorter runs lose nothing else. The unread
base-voltage vector is no longer saved.

**core_noise ran each sweep point twice.** The 32 angles of the cos²-weighted sweep are symmetric about
90° and 270°, so points k and 15 − k (and 16 + k and 31 − k) carry the same port current and weight. Each
pair is now run once and counted twice, and every printed figure is unchanged to six digits at tt. The
saving is largest where operating points are slow: at fast_hot the sweep's points go through gmin and
source stepping.

**fm_noise has no slack in its schedule.** The step and rest runs make up 940 of its 956 s at tt (the 15
.noise analyses take 14 s), and both run at the varactor's time step near its steepest point (0.72 ps on
average, against 1.0 to 1.9 ps in tune), so the 2 ps limit binds on 1 % of the points. Set against the
tt run, ending the vtail, vb and tail windows 1, 2 and 3 ns early (read from the same data) moved
tail_mhz_per_ma by 2.6, 2.7 and 4.8 % and vtail's slope by 0.2, 0.5 and 2.7 %. The tail slope is as
sensitive to its windows as the middle node's (section 11), so the schedule stays. The rest run cannot be
dropped or cut short either, because its drift is 5 % of the middle and vtail shifts.

**KLU for the transients, measured, not taken.** One tune point (band 00, VTUNE 0, tt, 20 ns) took 44.8 s
with Sparse 1.3 and 40.0 s with `.option klu`, and read 12 kHz and 0.0002 % apart. Device evaluation is
33 of its 45 s and the matrix factor and solve 9 s, so the solver can give about 10 %. It was not taken
because KLU breaks .noise (fm_noise and core_noise run both), and its operating points at fast_hot could
not be checked, as the next paragraph shows.

**The vector index searches in filter_release** replaced four script loops over the run's 69,000 points.
The figures were identical and the run took 317.3 s against 318.2 s, within the spread of runs on a
shared machine, so the deck was left as it was. Its 82 ns stop covers slow_cold's release at 68 ns plus
the 10 ns window. A run that stops 10 ns after PRE falls would save a fifth at tt and a third at fast_hot,
but it was not tried.

**fast_hot runs of the unchanged decks fail.** At the fast_hot corner as now locked (ff, 1.26 V, 105 °C,
res wcs, cap bcs, hbt bcs), tune's kicked points do not oscillate (0.01 to 4.8 mA, tune_00_0 refused at
0.45 mA), push's band 00 and 11 operating points at 1.14 V fail through every homotopy, and core_noise's
operating point fails at 6 of its 32 sweep points (3 of the 16 now run), so none of the three gives its
figures there. filter_release, started from EN, still reads 37.57 mA and a 0.04 % step. The changes
leave these failures as they were, and their figures could be compared at tt only. Section 13 traces
tune's to the choke loop ringing at 2 GHz and mends it; push's and core_noise's operating points remain.

Over the three corners the taken changes save about 13 to 16 CPU-minutes of CI, scaled from the runs
above onto the review's bench-seconds (tune 25 %, push 23 %, core_noise 18 to 39 %), against the 45 that
were sought. fm_noise and osc, which were not changed, hold 6,440 of the whole-circuit benches'
10,600 bench-seconds.

**KLU taken for osc and filter_release.** Both start from the disabled macro, whose operating point is
trivial, and run no .noise. osc at tt took 366 s with `.option klu` against 458 s without, the two run side
by side under the same load, and every printed figure was the same to the digits printed (9.80229 GHz,
38.3609 mA, 565.344 mVpp, 15.025 ns, 129.728 mW); at fast_hot too (37.4808 mA, 599.642 mVpp, 11.3268 ns,
against the sign-off run of commit "core_saturation: core_vi's largest follower V_BC at most 0.4 V at every
corner"). filter_release at fast_hot read 0.2119 % and 37.346 mA against 0.2130 % and 37.344 mA. From an
enabled operating point KLU is not safe here: push at tt lost band 00 at 1.26 V with it (the kick died, a
singular matrix at the enable node), so tune, push, fm_noise and core_noise keep Sparse.

With KLU on osc and filter_release as well, `.ci/run` on a clean clone of commit "Pending, README and review
from the sign-off run at the re-skewed corners" took 159.9 CPU-minutes (bash `time`, user plus system) and
1,769 s, against 188.6 and 1,823 s at the last review, still over the 150 CPU-minutes sought. A second
clean-clone run of the same benches two commits later took 172.3 CPU-minutes and 1,953 s with the same
figures, so the machine's own spread is about 8 %. fm_noise at
fast_hot (two 85 ns runs) remains the critical path, and slow_cold's whole-circuit runs spend their full
length on a macro that does not oscillate.

**The reenable bench over the bar.** With reenable (section 14) `.ci/run` on a clean clone of commit "tune:
back to gear at 2 ps" took 2,638 s and 198.8 CPU-minutes, against 159.9 and 172.3 in the two runs before
it, both over the 150 CPU-minute bar and the second over 30 minutes. reenable alone took 5.4, 5.5 and 2.3
minutes at tt, fast_hot and slow_cold on an idle machine (signoff sim); its runs spend about half their
steps in the EN-low phase, at the 4 ps step that the growing tank needs afterwards. Not fixed.

**osc on trapezoidal integration at 1 ps.** Scratch copies of the CI run's osc deck with gmin = 1e-10
(section 15), side by side on the same machine, took 215.8 s at tt with gear at 0.5 ps, 147.5 s with gear
at 1 ps and 136.3 s with trap at 1 ps, and at fast_hot 208.4, 112.1 and 111.1 s. At tt trap at 1 ps read
9.84827 GHz, 36.690 mA, 547.39 mVpp and a t90 of 15.323 ns against 9.84793 GHz, 36.698 mA, 547.49 mVpp and
15.326 ns with gear at 0.5 ps, where gear at 1 ps read 9.84242 GHz. osc runs 14 times in the sign-off, so
trap at 1 ps saves about a third of its 47 bench-minutes. Taken.

**fm_noise on trapezoidal integration at 1 ps.** The clean-clone CI run of commit "README: make crossings
runs tune at two of its crossings" took 161.9 CPU-minutes, against 146.8 for the same benches and figures
two commits earlier (osc, tune and push ran 20 to 35 % longer a run), so the machine's spread straddles
the 150 CPU-minute bar. fm_noise is the largest bench (43 bench-minutes) and the critical path. Scratch
copies of that run's fm_noise deck with `.option method=trap`, side by side (ngspice user time):

| corner | gear at 2 ps (CI run) | trap at 2 ps | trap at 1 ps |
|---|---|---|---|
| tt: time (s) | 970 | 819 | 726 |
| tt: outer / VB / VTAIL slope (MHz/V) | 452.7 / 1141 / −371 | 417.5 / 1051 / −575 | 416.0 / 1043 / −571 |
| tt: lines / common mode / plates / references (dBc/Hz) | −124.85 / −123.65 / −122.07 / −124.31 | −125.30 / −123.80 / −122.17 / −124.39 | −124.88 / −123.85 / −122.16 / −124.47 |
| fast_hot: time (s) | 1,357 | 980 | 1,066 |
| fast_hot: outer / VB / VTAIL slope (MHz/V) | 435.5 / 1196 / −6.3 | 396.1 / 1081 / −210 | 396.4 / 1077 / −181 |
| fast_hot: lines / common mode / plates / references (dBc/Hz) | −122.88 / −121.46 / −121.02 / −121.63 | −123.85 / −121.97 / −121.13 / −122.30 | −123.71 / −121.91 / −121.19 / −122.33 |

Trap at 1 and 2 ps agree within 0.45 dB on every term (the middle node's small slope moves most), while
gear at 2 ps reads the outer and VB slopes 8 to 11 % higher, as its damping of the kicked tank would; gear
at a smaller step was not run. No row changes state: the lines and plates stay met, the common mode and
the references at fast_hot stay missed. Taken: trap at 1 ps.

**Dead runs at slow_cold.** The macro does not oscillate at slow_cold (section 13), so tune, push and
fm_noise are refused there on their first kicked run, yet they went on to run every point. tune and push
now stop after a point whose tank current stays under 20 mA from 10 ns on, and fm_noise then skips its
unstepped run; srvco.bands reads the points in the decks' order, and srvco.fm checks the stepped run's
first window before it reads the unstepped run, so each refusal reads as before (tune: band 00 at VTUNE 0
at 2.04 mA; push: band 00 at 1.14 V at 1.24 mA; fm_noise: 2.35 mA in 12.0 to 15.0 ns). signoff sim at
slow_cold took 67 s for tune and 33 s for push. The full decks were not timed at slow_cold; at tt, where
every run is made, they took 411 and 420 s (make signoff).

**push's step run.** push also ran band 00 through a 10 mV supply step for a dynamic pushing figure that
no row reads. It set the step against the kicked run's own settling, with no unstepped run beside it, so
the figure took in the run's drift, and the README no longer printed it. The run is dropped, which saves
about a quarter of push's time at tt and fast_hot (25 of its 85 ns of whole-macro runs a corner).

**The dead-run flag in fm_noise went with its plot.** In the clean-clone CI run of commit "Bank: precharge
the OFF plates during the preset", fm_noise at slow_cold was voided instead of refused, and the run took
150.6 CPU-minutes (1,370 s), over the 150 bar. Cause: the deck made its dead-run flag after the stepped
run, in that run's plot, and `destroy all` removed it, so the test before the unstepped run read a missing
vector. Fix: the flag is made before the runs, as in tune and push, and push's step run is dropped
(above). signoff sim at slow_cold then refuses with "tank current 2.35 mA in 12.0-15.0 ns" as before, and
the clean-clone CI run of the fix took 146.6 CPU-minutes (1,311 s).

**fm_noise's dead stepped run ran to its end.** At slow_cold the stepped run went on to 85 ns although
srvco.fm refuses it on its first window (12 to 15 ns); fm_noise at slow_cold took 326 s in the clean-clone
CI run of commit "Documents: bank precharge level, R41's guard, the fm_noise flag failure". The deck now
pauses the stepped run at 15 ns (`stop when`), ends it there when the tank current has stayed under 20 mA
from 10 ns on, and otherwise resumes it; srvco.fm checks the first window before the run's length. signoff
sim at slow_cold then took 101 s (user time) and refused with "tank current 2.32 mA in 12.0-15.0 ns", and
at fast_hot the resumed run printed every figure to the digits of the run without the pause (−123.724,
−121.93, −121.234 and −122.358 dBc/Hz, 1.32244 nV/√Hz; 17.1 user-minutes).

**filter_release ran 28 ns past its last window, and core_noise on past a lost point.** filter_release
now pauses where PRE falls and ends 10.5 ns later, the end of its last window and a margin (a PRE that
never falls leaves the run at 82 ns). signoff sim printed the figures of the full run: 54.492 ns, 39.162
mA and 0.32691 % at fast_hot (4.4 user-minutes on a loaded machine), and the same refusal at slow_cold
(tank current 5.42e-07 A before PRE falls). core_noise now quits at the first sweep point that gives no
noise, where it went on through the rest and quit at the end; at slow_cold it refuses as before ("a point
of the sweep gave no noise") in 207 s on a loaded machine, against 270 s in the CI run of commit
"fm_noise: end a dead stepped run at 15 ns".

**tune and push at 12 ns a point.** The enable bench's settled runs showed the kicked macro within 0.07 to
0.15 % of its 15 ns level 12 ns after the kick (section 16). The CI run of commit "osc: gmin 1e-9 after the
kick netlist lost its time step; shorter dead runs" read with its tune and push points cut at 12 ns (the
transients are the same up to the stop) and its 5 ns window: tune at tt 8.9640 to 11.1173 GHz with 100.26
MHz of overlap against 8.9637, 11.1172 and 100.55 MHz, at fast_hot 8.9842, 11.0782 and 197.48 MHz against
8.9841, 11.0782 and 197.61 MHz; push 67.76 and 65.01 MHz/V against 67.99 and 65.23 at tt and fast_hot;
every point passed its flatness test. The points now stop at 12 ns and the dead-run test reads the last
5 ns (from 7 ns), which saves a fifth of both benches. At slow_cold the refusals read the lowest peak
from 7 to 12 ns: 1.56 mA for tune and 1.08 mA for push (signoff sim), against 2.01 and 1.22 mA from 10 to
15 ns.

**The kick and the CPU bar.** The clean-clone CI run of commit "fm_noise: end a dead stepped run at 15
ns", the first with srvco_kick, took 1,926 s and 195.1 CPU-minutes with nothing beside it; osc took 3,157
bench-seconds there against 2,649 in the run of commit "Documents: bank precharge level, R41's guard, the
fm_noise flag failure", and tune 1,341 against 1,038. A scratch copy of its osc case at tt with and
without srvco_kick, side by side, took 247 and 232 s, so the kick costs about 6 % on a whole-macro run and
the rest was the machine. The run of commit "osc: gmin 1e-9 after the kick netlist lost its time step;
shorter dead runs" took 1,485 s and 152.4 CPU-minutes (osc 2,595, fm_noise 1,662 and tune 1,022
bench-seconds), still over the 150 bar. With tune and push at 12 ns a point, the run of commit "tune and
push: 12 ns a point" took 1,557 s and 156.3 CPU-minutes: tune 856 and push 560 bench-seconds against
1,022 and 685, while osc, unchanged, took 2,792 against 2,595. The bar is not met, and the machine's
spread between runs of the same decks is larger than what is left to cut.

## 13. The rsil spread at the re-skewed corners

**The core does not start at the new slow_cold.** The locked corners now give each corner the resistor
skew that adds to its temperature, so rsil spans 0.68× (slow_cold, res bcs, −40 °C) to 1.42× (fast_hot,
res wcs, 105 °C) of its typical value. The landed core and bias at the new corners (signoff sim,
schematic, commit "Lock: slow_cold takes res bcs and fast_hot res wcs"; the gate-leakage drop from
bias_start as changed in the commit after it):

| figure | slow_cold | tt | fast_hot |
|---|---|---|---|
| core_ac Re Z at 10 GHz (ohm) | −3.66 | −5.11 | −5.92 |
| core_vi I0 (mA) | 20.0 | 37.3 | 38.7 |
| core_vi V_BC max / V_CE min (V) | 0.264 / 0.643 | 0.507 / 0.345 | 0.662 / 0.118 |
| bias_start tail current at the end of the preset (%) | 40.7 | | 88.1 |
| bias_start VTAIL / VB settling (ns) | 16.0 / 21.9 | | 10.7 / 19.4 |
| bias_start V_x (mV) | 16.8 | 25.1 | 35.6 |
| bias_start gate-leakage drop across the gate filter (mV) | 0.70 | 1.87 | 4.29 |

Re Z follows the loads' resistance (about −0.5 R_L at 10 GHz at slow_cold and tt), so at 0.68× it
leaves 0.2 ohm against R_S,total (3.45 ohm). The limiter offset ΔV = I_B·R_tap − V_x falls with the
resistors, and I0 falls from 37 to 20 mA. At 1.42× the rest V_BC (I_B·R_L/2 − V_x, about 0.30 V) and the
swing put the followers into saturation at the trough. core_noise at slow_cold lost operating points at
the ends of its port-current sweep (transient fallback failed, timestep too small). Nothing below was
built: every variant was run as a scratch copy of the netlists through the sign-off's own decks
(build/run, schematic, no mismatch), core_ac and core_vi at the three corners unless named.

**First attempt, currents that track 1/R_rsil.** The loop reference scaled by s emulates a replica loop
that holds a replica load's drop at IREF times an rppd resistor (a linear mix of tracking a gives
s = 1 + a(r_p/ρ − 1), with r_p = 0.89 and 1.115 for rppd at the two ends). At slow_cold with the
landed core, s = 1.2, 1.3 and 1.4 give I0 = 33.9, 40.1 and 45.6 mA and V_BC max 0.39, 0.44 and 0.50 V,
while Re Z only moves to −3.86, −3.93 and −3.99 ohm: tracking restores the amplitude but not the start-up
margin. At fast_hot the tracking lowers I_B to 36 to 39 mA, under the 1.12 I0 that the followers need at
I0 = 37 mA, and core_vi finds no amplitude between 12 and 48 mA once the loads are 1.3× larger. With
R_L 1.15×, C_C 1.5× and the tap at 36 % of the load (a = 0.73: s = 1.226 and 0.843) I0 reads 41.9, 37.2 and
26.6 mA and V_BC max 0.50, 0.57 and 0.62 V; with a = 0.4, 36.6 mA at slow_cold and 27.1 mA at fast_hot.

**Second attempt, larger loads for Re Z.** At slow_cold (s = 1.25) Re Z reads −4.38 and −4.78 ohm with
the loads 1.15× and 1.3× larger; C_C 1.5× adds 0.1 ohm, a base feed twice as long 0.12 ohm, 10 followers
instead of 13 0.05 ohm, and the diodes' count nothing. With a base feed of 100 ohm and C_C 2× the base's
time constant reaches 1.7 ns and core_vi's 2 ns of settling no longer hold. Without tracking, loads 1.3×
with the tap at 42 % and 36 % read 34.1 and 33.1 mA at slow_cold and 40.2 and 38.4 mA at tt, and at
fast_hot the port resistance is positive below 16 mA and never reaches −3.45 ohm: the followers are
saturated at rest (V_BC about 0.36 V at 105 °C). Loads 1.15×: 29.9, 37.2 and 30.6 mA with V_BC max 0.37,
0.57 and 0.69 V.

**Third attempt, the tap near the collector with a larger V_x.** V_BC at rest is ΔV + I_B·R_C, R_C being the
load below the tap, so the tap was moved to 70 to 90 % of the load and V_x raised (R_X 3.6 to 6 times
longer) to keep ΔV. With V_x fixed in rsil the cold headroom caps it (45 mV at slow_cold), so a sink
current proportional to ρ/r_p was emulated as well (0.76, 1 and 1.27 times at the three corners). Loads
1.15× with the tap at 80 % and R_X 4.6×: V_BC max 0.31, 0.44 and 0.47 V, the lowest of all, but I0 26.8,
32.1 and 27.2 mA. Loads 1.2×, tap 80 %, R_X 3.8×: 0.35, 0.51 and 0.58 V with I0 30.8, 36.4 and 33.3 mA and
Re Z −4.32, −5.65 and −6.20 ohm, and with the sink fixed 0.32, 0.51 and 0.65 V with 27.8, 36.4 and 37.0 mA.
The latter's osc reads 37.86 mA, 562 mVpp, a t90 of 16.5 ns and 131.4 mW at tt; at slow_cold both start only
after 20 ns (under 0.1 mA from 8 to 20 ns, then τ ≈ 1.2 ns, 30 to 33 mA from 29 ns) and at fast_hot the
whole macro's operating point failed in the replica HBT. R_X 3.8× also doubles R_X's thermal noise on VB.

**The bias sets the start at slow_cold.** At ss and −40 °C the tails' current moves about 1 % per mV of
VTAIL (25.5 mA at 0.627 V, 2 ns after the preset, against 44.0 mA at 0.673 V), so the one-shot lands them
at 41 % and the loop's 300 µA pull-up takes another 16 ns through the 48 pF gate filter. A master 0.75×
and 0.55× as wide lifts the preset to 44 and 49 % at slow_cold but to 109 and 135 % at fast_hot (overshoot
9.3 and 35 %). A pull-up three times as strong settles VTAIL in 9.6 and 9.2 ns but overshoots 8.3 % at
fast_hot and draws 4.26 mA at slow_cold; twice as strong with the third attempt's core brings osc at
slow_cold to 90 % at about 27 ns.

**Analysis.** Re Z ≤ −4.6 ohm at 0.68× needs about 1.3× the loads' resistance, and at 1.42× those loads carry
a rest V_BC near 0.36 V at the followers' 43 mA, where the amplitude collapses. Holding the drops with currents
that track 1/R_rsil moves the follower current under 1.12 I0 at fast_hot. V_x can take up the drop at
fast_hot, where V_BE is 0.76 V, but not at slow_cold, where V_BE is 0.88 V at 1.14 V and V_x must stay
under about 45 mV for the tails: V_x would need a slope about five times steeper than rsil's from −40 to
105 °C. core_saturation (0.4 V) is missed at tt already (0.507 V) and by every variant at fast_hot. What is
left to try: a V_x sink proportional to ρ/r_p with its gate filtered like the IREF filter, so that its
noise stays off VB; tails sized for a lower current sensitivity at slow_cold so that the preset lands within
a few percent; and the core's loads then sized for Re Z at 0.68× with the tap near the collector.

**Fourth lever, capacitance at the emitters.** A cap_cmim from each emitter to VSS turns the followers'
inductive output against it and magnifies the port's negative resistance: 2 pF a side gives Re Z −4.65,
−7.59 and −11.19 ohm (port noise 0.40, 0.53 and 0.70 nV/√Hz), and osc (signoff sim decks, scratch) reads
34.2, 40.9 and 34.9 mA with t90 22.2, 13.3 and 8.1 ns at slow_cold, tt and fast_hot, the first start at
slow_cold of any variant and still 2.2 ns over the row. The magnification follows the core's reactance
(1.2 ohm at slow_cold, 3.9 at fast_hot), so it is largest where it is least needed, and 3 pF a side
oscillates at 28 GHz at slow_cold (1.8 mA in the inductor) and holds the main mode off: the followers with a
capacitive load form a mode of their own. A resistor in series with the capacitor raises the magnification
further (−34 ohm at fast_hot with 4 pF and 3 ohm). With the capacitor, core_ac's operating point at fast_hot
needs `gmin` 1e-10, `rshunt` or a `.nodeset` on the emitters, VTAIL and VB: its gmin stepping fails on a NaN
in the thermal nodes and the transient fallback then fails too. Not built: the parasitic mode needs a
damping that keeps the 10 GHz gain, and tt would need the tap trimmed for 36 to 38 mA.

**The choke loop rang at the new fast_hot.** With 3.3 ohm of rsil damping at each tail's drain (4.7 ohm at
fast_hot), core_modes read a ring ratio of 1.01 at fast_hot (434 mV of kick, a sustained 2.0 GHz
oscillation), and every kicked whole-circuit run at fast_hot (tune, push, fm_noise) settled into that mode
at 0.5 to 2.7 mA instead of the tank's (signoff run of commit "tune and push: runs stop 15 ns after the
kick", schematic). osc, which starts from EN, still reached the main mode. The damping follows rsil, so the
loop's loss and the core's negative resistance at 2 GHz both moved with the re-skewed corner. Fix (built):
4.7 ohm (12.09 µm of 20 µm rsil), 3.2 to 6.5 ohm over the corners. core_modes then reads 9.9e-7, 3.2e-7
and 7.4e-8, Re Z moves by at most 0.012 ohm and the tails' share of the port noise from 0.65 to 1.07 % at
tt (signoff sim and scratch decks, schematic); tune at fast_hot reads 36.3 to 39.5 mA at the eight points,
9.034 to 10.859 GHz and a least overlap of 408 MHz, and fm_noise at fast_hot runs to its figures. 1.5 and
2 times that damping both held the loop; 0.5 and 0.75 times rang (0.98 and 0.976). push at fast_hot still
loses both operating points at 1.14 V (NaN in the thermal nodes through every stepping method, then a
failed transient fallback). `gmin` 1e-10 or 1e-11 or a `.nodeset` on the emitters, VTAIL and VB each
recover band 00's point and not band 11's, so none was taken. core_noise at fast_hot loses one of its 16
sweep points the same way, with or without them (scratch decks).

## 14. Restart after a short EN-low

**The macro stayed off after EN was low for 30 or 60 ns.** The reenable bench starts the whole macro from
its enabled operating point, lowers EN for 30 or 60 ns and reads the tank 39 ns after the second edge. At
tt and fast_hot the tank stayed under 0.01 mA in both cases and measure refused every figure (reenable,
signoff sim at tt, a scratch copy of its deck at fast_hot, schematic). Cause: the PRE delay's ramp node
discharges through the same 90 kohm rppd that charges it, so 30 ns after EN falls it still sits near
0.88 V, above the delay inverter's threshold. PRE stays low and the tail-gate short stays open, while
MN_OFF_TAIL pulls the tails' gates down behind the 1.2 Mohm and 48 pF filter. At the next EN edge the
one-shot presets only the loop node, and the gates come back through the filter over tens of
microseconds. The benches that raise EN from a settled off state never see this, because the ramp is
empty at time zero. Fix: MN_RAMP_CLEAR, a 1 µm NMOS from the ramp to VSS gated by enable_n. PRE now rises
about 3 ns after EN falls at tt, the short closes, and the gates follow the loop node down, so the next EN
edge presets the loop node and the gates together as from a settled off state. With the fix, the reenable
bench reads as follows (signoff sim, schematic):

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| EN low 30 ns: t90 (ns), tank current (mA), swing (mVpp) | 18.25, 37.66, 575 | no oscillation | 12.75, 39.14, 645 |
| EN low 60 ns: t90 (ns), tank current (mA), swing (mVpp) | 19.83, 37.81, 578 | no oscillation | 13.09, 39.21, 646 |

slow_cold does not oscillate from a settled off state either (section 13). The tails come up as fast as
in osc (31.7 against 29.7 mA 5 ns after the edge at tt), but the start takes 3 to 5 ns longer than osc's
15.0 ns. The difference is in the tank. osc raises EN on a macro that was off, so the emitters' EN step
leaves the varactor's DC-blocked outer nodes 0.38 V below their rest for about 47 µs, and the frequency
reads 9.80 GHz. After a short EN-low those nodes return to their rest, the frequency is 10.18 GHz, and the
tank's loss outweighs the core for about 2 ns longer (tank current still falling 8 ns after the edge at
60 ns of EN-low, rising from 7 ns in osc; scratch copies of the decks with more nodes saved, trap at
4 ps). A one-shot reset of the same kind (a 1 µm NMOS on its capacitor) was tried and not kept: with EN
low for 5 ns, t90 read 5.85 ns with it and 5.71 ns without. With EN low for 10 ns t90 reads 8.51 ns
(scratch, tt).

**Time step of the reenable bench.** Gear at a 4 ps step limit read t90 21.39 ns in the 30 ns case at tt,
against 18.17 ns at 0.5 ps, because its damping slows the growing tank. Trapezoidal integration read 18.35
and 18.18 ns at 4 and 2 ps, gear 18.22 and 18.67 ns at 1 and 2 ps, and the tank current agreed within
0.06 % in all of them (scratch copies of the deck, schematic). The bench takes trap at 4 ps. Trap with its
step set by the truncation error alone (20 ps limit) read 21.39 ns, since a growing swing of a few
microamperes on volt-level nodes sets no limit. The bench adds about 13 CPU-minutes to the sign-off (5.4,
5.5 and 2.3 minutes at tt, fast_hot and slow_cold).

**Power-up with EN high is not covered.** With EN already high as VCC ramps, enable_n never rises, the
one-shot and the ramp follow the supply, and the tails come up only as the gate filter charges. The pin
table in the README states the power-up order instead.

## 15. Band coverage at the crossings

**The bands missed 10.4 GHz at the headroom crossing.** At ff, hbt bcs, res wcs, cap wcs, 1.26 V and 105 °C
the four bands spanned 8.383 to 10.218 GHz at their tune ends, 182 MHz short of 10.4 GHz at the top, while
tt read 9.072 to 10.928 GHz and fast_hot 9.068 to 10.888 GHz (tune with trapezoidal integration at 1 ps,
schematic: signoff sim of the crossings configuration at the headroom crossing, scratch copies of the deck
split into one run a point at tt and fast_hot). Cause: the tuning range was sized for the MIM spread
alone. At a fixed band and tune voltage the frequency also falls with temperature. The locked corners pair
cap wcs with −40 °C and cap bcs with 105 °C, so at fast_hot the two shifts cancel, while the headroom
crossing takes both and moves the top end about 700 MHz below tt's. The start-up crossing (ss, hbt wcs,
res bcs, cap bcs, 1.14 V, −40 °C) moves the bottom end about 570 MHz above tt's.

The temperature shift comes from the core, not from the tank's capacitors. In scratch .ac runs of the
whole macro at its operating point (tt, band 00, VTUNE 0) the capacitance across X–Y reads 379.6, 379.7
and 380.3 fF at −40, 27 and 105 °C, while the core port's impedance at 10 GHz reads −4.54 + j2.55,
−5.11 + j3.89 and −5.09 + j5.53 ohm. About 3 ohm of reactance over the temperature range moves the series
resonance by about 480 MHz (Δf ≈ ΔX / 4πL). Why the core's reactance grows with temperature was not
examined.

The bands must therefore span about 1.54 in capacitance at tt, against 1.45. Each element sets the ratio
as follows (kit devices at tt, scratch .ac runs):
- The bank's off capacitance is 0.55 fF per µm of switch (0.37 of gate overlap, 0.18 of junction), and
  the switch's on resistance is 570 ohm·µm. The 0.3 ohm loss row at fast_hot therefore sets the least
  switch width, and with it the bank's off capacitance.
- The varactor's own ratio is 2.6 at L = 0.3 µm. A 1 µm device reads 3.9 in the kit model, but the
  quasi-static model leaves out the channel resistance, which grows with L², so longer devices were not
  used.
- Fixed capacitance (buffer tap, wires) lowers the ratio, and trading bank against varactor does not
  raise it, since both add about 2.4 fF at the bottom end for each fF at the top.

Three attempts were recorded (tune split into one run a point, trapezoidal integration at 1 ps, scratch
copies of the netlists, schematic):
1. Switches of 1600 and 800 µm (from 2000 and 1000), 130 fF MIM units (from 120), and varactors of 124 µm
   (from 142) with a 35 fF well estimate. tt 8.929 to 11.058 GHz with 98 MHz of overlap, headroom crossing
   8.243 to 10.370 GHz (30 MHz short) with 32 MHz. fm_noise at tt (signoff sim) read the varactor lines at
   −122.4 dBc/Hz against −124.8 before, because the middle node's df/dv rose from −9.0 to −22.4 MHz/V, and
   the plates at −122.3 against −125.0, because the narrower switch leaves a smaller plate node that is
   noisier and couples more of its voltage into the tank.
2. The first, with the buffer's tap taken from 6.1 and 8.5 µm squares to 5.2 and 6.4 µm, which keeps its
   division near a quarter and takes about 6 fF off both ends. tt 8.976 to 11.145 GHz, headroom crossing
   8.287 to 10.456 GHz.
3. The second, with the balance capacitor set for a null of the middle node's df/dv in oscillation
   rather than for the var bench's small-signal balance. At tt, band 00, VTUNE 0.725 V (shortened copies
   of the fm_noise deck) the middle read −24.2, −19.7, −1.3 and +13.0 MHz/V with 4.6, 5.12, 5.6 and
   6.1 µm squares, and 5.6 µm (47 fF) was built. tt 8.963 to 11.122 GHz with 99 MHz of overlap, headroom
   crossing 8.276 to 10.433 GHz with 33 MHz, fast_hot 8.991 to 11.096 GHz with 197 MHz (with the 5.12 µm
   square).

The third is built. With it fm_noise reads, at tt and fast_hot (a scratch copy of its deck at tt, signoff
sim at fast_hot): varactor lines −124.9 and −122.9 dBc/Hz, common mode −123.6 and −121.5, plates −122.2
and −121.0, references −124.3 and −121.6. The plates lose about 3 dB to the narrower switches and still
meet −120, and every fm row that held before still holds. signoff sim of tune in the crossings
configuration, on gear at 2 ps, reads 8.248 to 10.410 GHz at the headroom crossing with 42 MHz of
overlap. The top end at the headroom crossing has only 33 MHz to spare before the extracted
layout adds its wiring. The start-up crossing is still refused by tune, because its tank current stays
under 20 mA (section 13). There the bottom end reads 9.529 GHz at 14.5 mA (the third attempt's netlists with the 5.12 µm balance
capacitor).

**Time step of the tune bench.** Gear at 2 ps read band 00 at VTUNE 0 at the headroom crossing as
10.1866 GHz, 32 MHz under gear at 0.5 ps (10.2182 GHz), before the range change. Trapezoidal integration
read 10.2179, 10.2149 and 10.2148 GHz at 1, 2 and 4 ps (scratch copies of the deck, schematic). With the
deck on trap at 1 ps, `.ci/run` on a clean clone (commit "tune: trapezoidal integration at 1 ps, and the
coverage rows at the headroom and start-up crossings") took 233.8 CPU-minutes and 2,807 s, and a tune
point took about 3.4 minutes against about 1.5 with gear at 2 ps, so the deck went back to gear at 2 ps.
On the built netlists of this section that cost did not come back. Scratch copies of the deck, one run a
point, side by side on the same machine (ngspice user time):

| case | trap at 1 ps | gear at 2 ps |
|---|---|---|
| headroom crossing, band 00, VTUNE 0 | 10.4331 GHz, 94.5 s | 10.4103 GHz, 106.1 s |
| tt, all eight points | 8.963 to 11.122 GHz, 351 s | 8.940 to 11.074 GHz, 295 s |
| fast_hot, band 00 at VTUNE 0 and band 11 at 1.26 V | 11.0823 and 8.9830 GHz, 172 s | 11.0569 and 8.9488 GHz, 164 s |
| slow_cold, band 00, VTUNE 0 (no oscillation) | 52.6 s | 29.2 s |

At the headroom point trap read 10.4365 GHz at 0.5 ps and 10.4298 GHz at 2 ps, and gear 10.4224 GHz at
1 ps. Why the earlier trap runs took twice as long was not found. Fix: tune runs trap at 1 ps again, 3.4 MHz
under trap at 0.5 ps at the headroom point, and osc moves to trap at 1 ps to pay for it (section 12).

**The range change broke the disabled macro's operating point at fast_hot.** In the clean-clone CI run of
commit "Tuning range: narrower bank switches, 130 fF units, 124 um varactors, a lighter buffer tap",
osc at fast_hot (both its runs, at 1.26 V) and filter_release at fast_hot gave no figures. The operating
point of the disabled macro, from which both start, went through dynamic gmin, true gmin and source
stepping to the transient fallback, which stopped with "timestep too small" at the bias's replica HBT, as
in section 7. In scratch operating points of the osc deck at fast_hot, the bank's netlist from before the
change converged, while the varactor's or the buffer's alone did not, nor did Sparse in place of KLU.
Fix: gmin = 1e-10 in osc and filter_release. Their operating points then converge at tt, slow_cold and
fast_hot, and osc at tt moves by 0.4 MHz, 0.005 mA and 0.08 mVpp (9.84793 GHz, 36.698 mA, 547.49 mVpp,
gear at 0.5 ps, scratch copy of the CI run's deck). osc at fast_hot then reads 33.95 mA, 551.2 mVpp and a
t90 of 11.60 ns, where the last run before the change read 37.48 mA, 600 mVpp and 11.3 ns; the cause of the
lower amplitude was not traced. filter_release at fast_hot reads a 0.178 % step.

**The bank's loss at the low-supply hot crossing.** `make crossings` after these changes (working tree at
commit "osc and filter_release: gmin 1e-10 for the disabled macro at fast_hot; tune and osc on trap at
1 ps", schematic) read the bank's code 11 at 0.315 ohm at fast_hot_low (ff, 1.14 V, 105 °C) against its
0.3 ohm row, which held there with the 2000 and 1000 µm switches. The switches' gates swing to VCC, so at
1.14 V the code 11 resistance is 9 % above fast_hot's at 1.26 V (0.289 ohm). Scratch copies of the
bank bench and of one tune point with wider switches, all else as built:

| switches (µm) | bank code 11 at fast_hot_low (ohm) | band 00, VTUNE 0, headroom crossing (GHz) |
|---|---|---|
| 1600 and 800, as built | 0.315 | 10.433 |
| 1720 and 860 | 0.294 | 10.344 |
| 1800 and 900 | 0.281 | 10.290 |

Each µm of switch adds off capacitance in series with its MIM units: the top end at the headroom
crossing falls about 0.75 MHz for each µm added to the bit-1 switch with half as much on bit 0, and it
has 33 MHz to spare, so no width meets both rows. The miss stands in
signoff/pending under crossing_fast_hot_low, with the crossings' other misses there.

## 16. Start-up against the settled tank current

**The tank current stopped short of its settled value after EN.** osc takes its final tank current from
its own run, 29 to 39 ns after EN, so a start that levels off early reads as settled. The enable bench
sets the run from EN against the same macro kicked from its enabled operating point, where every
megohm-fed node is at rest. On the netlists before the fix its first version, whose runs from EN went on
to 26 ns after EN and whose settled runs went to 15 ns after the kick, read the lowest tank current from 20 to
26 ns after EN at 76.7 % (band 00, VTUNE 0) and 88.9 % (band 01, VTUNE 0.6 V) of the settled value at
fast_hot, and at 53.9 and 88.5 % at tt and 105 °C (signoff sim, trapezoidal at 1 ps, schematic). osc read
34.0 mA at fast_hot, where reenable, which starts from the enabled operating point, read 38.87 mA.

Cause: VVAR is off while EN is low, so the bank's OFF plates rest at VSS. At EN the emitters fall from
about 0.81 to 0.40 V and take the plates to about −0.1 V through the MIM units, and the feeds of at least
10 Mohm bring them to VVAR only over microseconds. Until then the swing takes the plates below VSS, and
the OFF switches, whose gates are at VSS, conduct on the negative half-cycles and load the tank. It is
worst hot, where the switches leak most, and in band 00, where every plate is OFF.

Fix: the bias's one-shot preset is taken out of srvco_bias as PRESET and into srvco_bank. During the
preset an NMOS on each plate (4 µm for bit 1, 2 µm for bit 0), gated by PRESET, follows the bit's inverted
input, which is at VCC for an OFF bit, and pulls the plate to one threshold below it, about 0.58 V at tt
and 105 °C against VVAR's 0.597 V. An ON bit's inverted input is at VSS, so its plates stay there. The
input inverter's PMOS is 8 µm (4 µm on bit 0), up from 1 µm, to source the plates' charge. Outside the
preset the followers' gates sit at VSS and their V_GS stays under −0.4 V on the settled swing. Two earlier
cuts were dropped. A bit-select NMOS stacked above a PRESET NMOS left a floating node between them, and
the enabled operating point at tt and 105 °C in band 00 failed through every stepping method. Followers
from VCC, each gated by a NOR of the bit's switch gate and the inverted PRESET, worked, but their ten logic transistors and four nodes made the whole-macro runs slower.
Side by side on a loaded machine, a kicked 15 ns run at fast_hot took 195 s against 108 s on the netlists
before the fix, with the same number of iterations, and `make signoff` with them took 324 CPU-minutes with
scratch runs beside it. On an idle machine the same run takes 63 s with the built followers and 100 s on
the netlists before the fix, most of the difference in the matrix factorisation (9.7 against 35.5 s).

With the fix (scratch copies of the enable deck on the built netlists, one run a deck, settled runs to
15 ns after the kick and runs from EN to 26 ns after EN, trapezoidal at 1 ps, schematic; the enable
bench itself where named):

| corner | band, VTUNE | from 20 ns after EN (% of settled) | t90 against settled (ns) |
|---|---|---|---|
| fast_hot | 00, 0 V / 01, 0.6 V | 105.6 / 103.7 | 12.22 / 10.85 |
| fast_hot | 10, 0.6 V / 11, 0.6 V | 103.4 / 103.1 | 11.01 / 10.29 |
| fast_hot at 1.14 V | 00, 0 V / 01, 0.6 V | 105.7 / 103.8 | 13.33 / 11.62 |
| tt at 105 °C | 00, 0 V / 01, 0.6 V | 48.0 / 101.3 | 20.93 / 15.84 |
| tt at 105 °C (bench, make signoff) | 00, 0 V / 01, 0.6 V | 71.6 / 101.3 | 20.44 / not read |
| tt | 00, 0 V / 01, 0.6 V | 105.5 / 103.5 | 18.11 / 15.73 |
| tt | 10, 0.6 V / 11, 0.6 V | 103.1 / 102.9 | 14.83 / 14.16 |

The run from EN ends 2 to 6 % above the settled value, because the varactor's outer nodes still carry
the EN step (var_enable_kick in signoff/pending).

**Band 00 at tt and 105 °C starts too late.** The plates are at 0.58 V from 5 ns after EN, but in the
scratch run the tank current is still under 0.02 mA 13 ns after EN and crosses 90 % of its settled value
20.93 ns after EN (20.44 ns in the bench, whose start run is the second run of its deck and so takes a
later stretch of the same seeded noise). The tails carry 28.3 mA at the end of the preset (62 % of their
45.3 mA) and 38.4 mA 13 ns after EN, as the VTAIL loop settles (bias_tail1_preset and bias_vtail_settle in
signoff/pending), and band 00 at VTUNE 0, the highest frequency and the least core gain, starts to grow
only then. The plates' precharge level is not the lever: an input inverter twice as wide read 72.3 %
against 71.6 % in a copy of the bench, and the NOR-gated cut, whose plates reached 0.60 V, read 90.8 % in
`make signoff` and 79.1 % in its scratch run, which is the spread of the seed. The figure also moves with
the time step (79.1, 77.0 and 72.2 % at 1, 2 and 4 ps in that cut's scratch run, t90 20.31, 20.37 and
20.42 ns), because the tank current rises about 1 mA every 0.1 ns there. The row stands in
signoff/pending; a faster start needs the tails at their current sooner, which is the bias work listed
there.

**core_noise lost a sweep point at fast_hot.** With the built followers, `make signoff` gave no core_noise
figure at fast_hot: the operating point of one sweep point went through dynamic gmin, true gmin and source
stepping to a transient fallback that failed at the core bias's replica HBT, as in section 7. The
NOR-gated cut had converged there. core_noise's X/Y bank now takes VSS on its PRESET input, the level the
X/Y bias drives there in DC, in place of that bias's output; a copy of the run then reads −112.561 dBc/Hz,
as before the fix, and so does a copy with the bias's output kept and gmin at 1e-10.

**Side effects.** With the plates below VSS the OFF switches also made the OFF branch partly ON, which
lowered the frequency and sped the early growth: osc's case at tt (band 01, VTUNE 0.6 V) now reaches 90 %
of the settled value 15.73 ns after EN, against 15.36 ns before (scratch, trapezoidal at 1 ps), and osc
reads 9.960 GHz against 9.848 GHz. The followers' source and overlap capacitance on the OFF plates move
band 00 at VTUNE 0 at the headroom crossing from 10.4334 to 10.4283 GHz (the enable deck's settled run,
scratch), which leaves 28 MHz to spare. The bank bench reads steps of 38.9 and 78.8 fF, 0.2886 ohm at code
11 and 1.264 V of oxide at fast_hot (make signoff), within 0.2 fF, 0.0004 ohm and 0.001 V of the values
before. At fast_hot push's operating points at 1.14 V now converge, and it reads 64.6 MHz/V there.

**Time step and length of the enable bench.** At 4 ps the start from noise read 1.5 ns later than at 1 ps
in band 01 at tt (t90 18.06 against 16.50 ns, the NOR-gated cut) and the settled runs took nearly as long,
since their step is set by the truncation error of the full swing. The bench stays at 1 ps, like osc. Its
settled runs stop 12 ns after the kick and its runs from EN 24 ns after EN: read over the last 5 ns, the
settled level is 0.07 to 0.15 % above the reading 15 ns after the kick (the bench's runs at tt and 105 °C
and at fast_hot, cut short), and the judged stretch keeps 40 cycles. The bench takes about 10 CPU-minutes
in the sign-off (5.4 and 4.9 minutes at fast_hot and at tt and 105 °C, make signoff with the longer runs).

## 17. Start-up waits on the tails at tt and 105 °C

**Band 00 at tt and 105 °C reached 90 % of its settled tank current too late.** With the plates
precharged (section 16) the enable bench read 71.5 % at tt and 105 °C in band 00 at VTUNE 0 (`.ci/run` on
a clean clone of commit "push: drop the step run; fm_noise: keep the dead-run flag across its runs"). In a
scratch copy of the deck (one run a deck, trapezoidal at 1 ps, schematic) the tank's fundamental reads
0.2 µA 9 ns after EN, grows about 2.9 times a nanosecond from 10 ns on, and crosses 90 % of the settled
value 20.93 ns after EN. The tails are at 62 % of their current when the preset ends (VTAIL 0.50 V against
0.54 V settled) and the loop's 300 µA pull-up brings VTAIL up over the next 15 ns, so the core has its full
gain only late; the seed it grows from is the thermal seed.

**Fix: a start kick.** srvco_kick buffers PRESET into two complementary drivers (kick_p follows PRESET,
kick_q is its inverse), each with a 0.3 pF cap_cmim to one tail drain, D1 and D2. At the preset's falling
edge D1 steps down and D2 up, so the tank gets a differential seed at the moment the core already has
gain, about 100 times the thermal seed 7 ns after EN. After the preset the drivers hold kick_p at VSS and
kick_q at VCC, so both capacitors see a driven node and the two sides stay alike. The drains sit behind
the tails' 10 pF filters and the chokes, off the tank. Scratch copies of the enable deck at tt and 105 °C,
band 00, VTUNE 0 (t90 against the settled level; the frequency over the last 5 ns of a settled run):

| variant | t90 (ns) | settled frequency (GHz) |
|---|---|---|
| no kick | 20.93 | 10.8433 |
| 10 fF from PRESET to X, 10 fF from Y to VSS | 17.71 | not run; 68 MHz under the run without a kick 21 to 24 ns after EN |
| 30 fF from PRESET to X, 30 fF from Y to VSS | 16.85 | 10.6434 |
| 100 fF from PRESET to the base B1, 100 fF from B2 to VSS | 19.11 | not run |
| 300 fF from PRESET to the base B1, 300 fF from B2 to VSS | not reached 24 ns after EN (7 %) | not run |
| 30 fF from PRESET to the emitter E1, 30 fF from E2 to VSS | 18.09 | not run |
| 300 fF from PRESET to D1, 300 fF from D2 to VSS | 16.56 | not run |
| drivers, 0.3 pF to D1 and D2 (built) | 15.44 | not run |
| drivers, 0.6 pF to D1 and D2 | 15.72 | 10.8438 |

A capacitor on the tank nodes seeds well but adds to the tank's capacitance: 30 fF a side moved band 00
down by 200 MHz, against the 28 MHz the headroom crossing has to spare at the top. On the bases the
tank grew more slowly (about twice a nanosecond with 300 fF, against 2.9); the cause was not examined.
Through the drains the kick leaves the tank alone (0.5 MHz with 0.6 pF), and complementary drivers give
twice the differential step of one capacitor from PRESET with its twin to VSS. 0.6 pF seeded no better than 0.3 pF, so 0.3 pF is built. With it, scratch copies of the enable deck
on the built netlists (one run a deck) put bands 10 and 11 at VTUNE 0.6 V at 90 % of settled 13.59 and
13.53 ns after EN at tt and 105 °C, and 8.28 and 8.11 ns at fast_hot.

**core_noise lost its operating point with the kick's drivers in.** The core benches load the drains with
srvco_kick at rest (PRESET low). In core_noise at fast_hot the first operating point then went through
dynamic gmin, true gmin and source stepping to a failed transient fallback, as in section 7. core_noise
therefore takes the two 0.3 pF capacitors to the rails alone, the nodes the drivers hold after the
preset; a copy of its fast_hot run read −112.592 dBc/Hz against −112.561 without the kick. core_ac,
core_vi, core_modes and bias_start converge with the whole block.

**The kick does not start slow_cold.** Scratch copies of the deck at slow_cold (1.14 V, band 01, VTUNE
0.6 V, run to 59 ns after EN) with 0.3, 1 and 3 pF kick capacitors: the kick decays before the core has
gain, and the tank then grows about 1.3 times a nanosecond from about 20 ns after EN, to 2.3, 3.4 and
5.6 mA 57 ns after EN. The core's loss there is section 13's.

**bias_start reads the tails as the kick fires.** bias_start loads the drains with srvco_kick, driven by
the bias's PRESET as in the macro, and reads each tail's current in its choke where PRESET crosses half
its swing on its fall, which is when the kick steps the drains. The two sides then read differently: 71.5
and 71.8 % at tt (72.0 % for both before), and at the crossings 30.7 and 32.3 % at start_cold (33.9 %
before) and 52.1 and 51.0 % at slow_cold_high (52.0 %) (make crossings, schematic). The rows stay missed
(98 to 102 %) and the bench is unchanged. The crossings' other figures: osc 40.20 mA, 655.6 mVpp and t90
12.50 ns at headroom_hot, 39.46 mA, 634.9 mVpp and 11.42 ns at fast_hot_low; tune at headroom_hot 8.277 to
10.429 GHz with 33.6 MHz of overlap (10.428 GHz and 33.7 MHz before); 15 of 34 items met as before.

**osc lost its time step at fast_hot.** In the clean-clone CI run of commit "fm_noise: end a dead stepped
run at 15 ns" (the first with srvco_kick) both osc runs at fast_hot stopped 23.62 ns into the run with
"timestep too small" at the bias's replica HBT, so osc gave no figure there; the rows it feeds stood open
only because their pending rows name slow_cold. The replica's nodes were steady at that moment, and the
same deck without srvco_kick ran to its end. osc runs KLU for speed (section 12). Scratch copies of that
deck at fast_hot (schematic; each group side by side):

| copy | ends | f (GHz) | tank current (mA) | swing (mVpp) | t90 (ns) | power (mW) | user time (s) |
|---|---|---|---|---|---|---|---|
| KLU, trapezoidal, gmin 1e-10 (CI deck) | 23.62 ns |  |  |  |  |  |  |
| the same without the kick | 40 ns | not read |  |  |  |  |  |
| Sparse, trapezoidal | 40 ns | 9.92478 | 39.400 | 642.9 | 8.904 | 137.64 | 175 |
| KLU, xmu 0.495 | 40 ns | 9.92277 | 39.289 | 641.2 | 8.927 | 137.63 | 150 |
| KLU, xmu 0.499 | 40 ns | 9.92413 | 39.427 | 643.5 | 8.937 | 137.97 | 117 |
| KLU, xmu 0.499, in `signoff sim` | 30.12 ns |  |  |  |  |  |  |
| Sparse, trapezoidal | 40 ns | 9.92478 | 39.400 | 642.9 | 8.904 | 137.64 | 162 |
| KLU, trapezoidal, gmin 1e-9 (built) | 40 ns | 9.92476 | 39.400 | 642.9 | 8.904 | 137.64 | 141 |
| KLU, xmu 0.49 | 40 ns | 9.92075 | 39.178 | 639.4 | 8.943 | 137.62 | 140 |
| KLU, trapezoidal, 150 ohm of rppd in series with each kick capacitor | 40 ns | 9.92409 | 39.378 | 642.6 | 8.931 | 137.64 | 140 |

The first group's copies saved more vectors than the bench and ran outside signoff; the xmu 0.499 deck
that passed there failed in `signoff sim` at 30.12 ns, at a core HBT, so a blend of backward Euler only
moved the collapse. The second group are copies of that `signoff sim` run, run outside signoff. gmin at 1e-9 (1 nS across each
junction, where 1e-10 was set for the operating point) gives KLU a better-conditioned matrix and reads
fast_hot as Sparse does to 0.02 MHz, so osc takes it; Sparse took 15 % longer side by side. Where the shift at tt
below comes from was not examined. `signoff sim` of osc with it ran every case to its end: tt read 9.9572 GHz,
38.218 mA, 573.8 mVpp, 12.60 ns and 129.71 mW, against 9.9601 GHz, 38.213 mA, 573.9 mVpp, 12.61 ns and
129.71 mW at 1e-10 in the CI run (−2.9 MHz), fast_hot as in the table, the ten mismatch samples 36.44 to
41.51 mA and 547 to 627 mVpp. KLU is kept in filter_release (gmin 1e-10), whose CI run with the kick ran to
its end.
