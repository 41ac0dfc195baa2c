# srvco

srvco is a 10 GHz series-resonance VCO hard macro on IHP SG13G2, the local oscillator of microwave-backhaul
and optical-link transceivers. The LC tank (0.5 nH lumped, Q = 10 at 10 GHz, R_S = 3.14 ohm) is driven at
its series resonance by npn13G2 emitter followers with rsil loads and diode-connected npn13G2 limiters, so
the core delivers about 1.4 mW into the tank from a small port voltage. A 2-bit cap_cmim bank selects one
of four bands, an sg13_lv MOS varactor tunes within the band, and an npn13G2 follower buffer drives a
100 ohm differential load.

## 1. Block diagram

```
 IREF,EN --> srvco_bias --VB,VTAIL--> srvco_core --E1,E2--> srvco_ind --X,Y--+--> srvco_buf --> OUTP, OUTN
              |  |  |                   |      ^                             |        ^
              |  |  |                 D1,D2    |                             +--> srvco_var (VTUNE)
              |  |  |                   +--> srvco_choke (x2)                |        |
              |  |  |                   ^                                    |        |
              |  |  +--PRESET--> srvco_kick                                  |        |
              |  +--VTAIL----------------------------------------------------|--------+
              +--VVAR, PRESET-------------------------------------------> srvco_bank (B1, B0)
```

Each leaf cell is an xschem schematic under `xschem/`, netlisted into `build/netlist/` by the Makefile. The
top level `spice/srvco.spice` joins them with the lumped inductor `spice/srvco_ind.spice`, the two tail
chokes `spice/srvco_choke.spice` and estimated wire loads.

| cell | content |
|---|---|
| srvco_core | two followers of 13 × npn13G2 (Nx = 10), 5.3 ohm rsil loads tapped 2.9 ohm below VCC, 8.4 pF cross-coupling, 3 limiter diodes a side, 2000 µm NMOS tails whose drains (D1, D2) carry a 10 pF MIM with 4.7 ohm of damping to VSS |
| srvco_bias | IREF mirror with enable (IREF stays on its diode while EN is low); VTAIL from a replica-sensing loop on its own node, which reaches the tails' gates through 1.2 Mohm of rhigh with 48 pF there, the line shorted until PRE by a transmission gate that opens over about 0.5 µs; a one-shot preset at EN (PRESET, also taken to the bank) from a cascoded master of tail fingers drives the loop node and, through the short, the gates; the loop's 300 µA pull-up charges the filter after the preset; VB = VCC − V_x with R_X halved; VVAR (the plate reference) from a filtered IREF copy into rppd; resistor-timed PRE delay whose ramp is pulled to VSS while EN is low, so the gate short closes before the next EN edge |
| srvco_bank | binary bank of 130 fF cap_cmim units (2 and 4 a side) with 800 and 1600 µm sg13_lv switches and inverter-pair drivers; each OFF plate fed from VVAR through at least 10 Mohm of rhigh in 16 pieces, and pulled near VVAR during the preset by a 4 µm (bit 1) or 2 µm (bit 0) NMOS follower, gated by PRESET, from the bit's inverted input; each ON plate held at VSS by a minimum NMOS gated with its switch |
| srvco_var | per side a 10 pF cap_rfcmim block and two 124 µm sg13_lv PMOS varactors in series, the outer node on VSS and the middle at VTUNE/2 through long rhigh lines, a 47 fF cap_cmim from the tank node to the middle node that balances the stack at the tank swing, the common node on VTUNE through 0.5 Mohm with 88 pF; no precharge |
| srvco_kick | start kick: PRESET buffered into two complementary drivers (10 µm NMOS, 20 µm PMOS), each with a 0.3 pF cap_cmim to one tail drain; as the preset ends D1 steps down and D2 up, seeding the tank when the core has gain; after it the drivers hold their capacitors on VSS and VCC |
| srvco_buf | per side 2 × npn13G2 followers fed through a capacitive tap (41 fF series, 61 fF shunt), 320 µm NMOS sinks on VTAIL |
| srvco_ind | 2 × (0.25 nH + 1.5708 ohm), the specification's lumped inductor, outside the drawn core |
| srvco_choke | one a side from D1, D2 to E1, E2: 0.5 nH, 0.3 ohm DC, 314 ohm in parallel (Q = 10 at 10 GHz), an external part like the tank inductor |

## 2. Pins

The macro's pins are listed below.

| pin | direction | level | function |
|---|---|---|---|
| VCC, VSS | supply | 1.14 to 1.26 V | supply and ground |
| IREF | input | NMOS V_GS | 100 µA reference current into the pin |
| EN | input | CMOS | high enables; low turns every current off. Raise EN after VCC and IREF are up; with EN high during the supply ramp the macro starts only after the tails' gate filter has charged, far later than the start-up row |
| VTUNE | input | 0 to 1.2 V | fine tune, DC high impedance; frequency falls as VTUNE rises |
| B1, B0 | input | CMOS | band select; code 00 is the highest band. A change that turns a bit off while the macro oscillates takes effect only as the OFF plates return to VVAR through their megohm feeds, far more slowly than one that turns a bit on. The band is chosen at the operating temperature, and chosen again when the temperature moves |
| OUTP, OUTN | output | 100 ohm differential | buffered oscillator output |

## 3. Results

The tables below give the figures of the whole circuit from `.ci/run` on a clean clone of commit "osc:
gmin 1e-9 after the kick netlist lost its time step; shorter dead runs" (`signoff run`, every block as
transistors, schematic netlists, no extracted layout). It ended SIGNOFF OPEN with 27 of 61 items met and
took 1,485 s and 152.4 CPU-minutes (bash `time`, user plus system) on 8 cores with nothing beside it. The
clean-clone run of commit "fm_noise: end a dead stepped run at 15 ns", two commits earlier, took 1,926 s
and 195.1 CPU-minutes with nothing beside it; osc at tt took 238 s there against 158 s in the run of
commit "Documents: bank precharge level, R41's guard, the fm_noise flag failure", while a scratch copy of
that osc case with and without srvco_kick, side by side, took 247 and 232 s. The last clean-clone run, of
commit "tune and push: 12 ns a point", printed the same figures but for tune's and push's (below the
first table) and took 1,557 s and 156.3 CPU-minutes. Nothing here comes from the model,
which is not built yet. The corners are the locked ones, whose extremes take the rsil skew that adds to
their temperature (section 5).

| figure | tt | slow_cold | fast_hot | row |
|---|---|---|---|---|
| frequency, band 01, VTUNE 0.6 V, 40 ns after EN (GHz) | 9.957 |  |  | 9.6 to 10.4 at tt, met |
| tank-current amplitude (mA) | 38.2 | no oscillation | 39.4 | at least 20, missed at slow_cold |
| output swing (mVpp differential) | 574 | no oscillation | 643 | at least 300, missed at slow_cold |
| enable to 90 % of final amplitude (ns) | 12.6 | no oscillation | 8.9 | at most 20, missed at slow_cold |
| limiter-diode peak current, one side, last 10 ns (mA) | 21.8 | 0.6 | 24.9 | printed |
| peak V_CE of any npn13G2 at 1.26 V (V) | 1.00 | refused | 0.94 | at most 1.5, not judged at slow_cold |
| DC power (mW) | 129.7 |  |  | at most 140 at tt, met |
| lowest frequency at the tune ends (GHz) | 8.96 | refused | 8.98 | at most 9.6 |
| highest frequency at the tune ends (GHz) | 11.12 | refused | 11.08 | at least 10.4 |
| least overlap of adjacent bands (MHz) | 101 | refused | 198 | at least 0 |
| supply pushing, bands 00 and 11 (MHz/V) | 68.0 | refused | 65.2 | at most 100 |

tune and push now stop each point 12 ns after its kick, not 15. Read that way, the same run's points
give 8.964 to 11.117 GHz with 100.3 MHz of overlap at tt, 8.984 to 11.078 GHz with 197.5 MHz at fast_hot,
and 67.8 and 65.0 MHz/V of pushing (doc/failures.md, section 12); the clean-clone run of the 12 ns decks
read the same.

The macro does not oscillate at slow_cold (ss, res bcs, −40 °C). There the loads are 0.68 times their
typical resistance, the core's Re Z at 10 GHz is −3.66 ohm against about 3.5 ohm of tank loss, the
amplitude that cancels the loss is 20.1 mA (core_vi), and the bias brings the tails to 40 % of their
current at the end of the preset. Every whole-circuit bench at slow_cold is refused by its measurement
code, at 1.26 V too. Four levers against the rsil spread were measured and not built (doc/failures.md,
section 13). All 10 fixed-seed mismatch samples at tt finish, with 36.4 to 41.5 mA and 547 to 627 mVpp, so
both mismatch rows are met. Across the fall of PRE at fast_hot the tank amplitude moves by 0.33 %
(filter_release). tune reads the frequencies with trapezoidal integration at 1 ps, 3.4 MHz under 0.5 ps at
the headroom crossing's top end. Interior coverage, the phase-noise row and the model's agreement wait for
the model, and the coverage and swing rows bind on the extracted layout, which is not drawn yet.

### Restart after a short EN-low

The reenable bench starts the whole macro from its enabled operating point (bias and varactor nodes
settled, tank at rest), lowers EN for 30 or 60 ns and judges the second EN edge on the start-up,
tank-current and swing limits. The table below comes from the same CI run.

| figure | tt | slow_cold | fast_hot | row |
|---|---|---|---|---|
| EN low 30 ns: enable to 90 % of final amplitude (ns) | 10.14 | no oscillation | 8.08 | at most 20 |
| EN low 30 ns: tank current (mA) / swing (mVpp) | 37.35 / 576 | no oscillation | 38.86 / 649 | at least 20 / 300 |
| EN low 60 ns: enable to 90 % of final amplitude (ns) | 11.71 | no oscillation | 8.65 | at most 20 |
| EN low 60 ns: tank current (mA) / swing (mVpp) | 37.50 / 579 | no oscillation | 38.94 / 650 | at least 20 / 300 |

At tt the second edge reaches 90 % of the final tank current 10.1 and 11.7 ns after it, against 12.6 ns in
osc, which raises EN on a macro that was off. Here the varactor's DC-blocked nodes are at their rest
(10.25 GHz), while osc leaves them 0.38 V low for about 47 µs (9.96 GHz). slow_cold does not oscillate
here either (doc/failures.md, section 14).

### Start-up against the settled macro

osc reads its final tank current from its own run. The enable bench instead sets the run from EN (seeded
as in osc) against the same macro kicked from its enabled operating point, where the bank's plates and the
varactor's nodes are at rest, and judges the lowest tank current from 20 to 24 ns after EN. It runs hot,
where the bank's off switches leak most, at fast_hot and at tt with the temperature at 105 °C. The table
below comes from the same CI run.

| figure | tt at 105 °C | fast_hot | row |
|---|---|---|---|
| band 00, VTUNE 0: settled tank current (mA) | 32.42 | 35.91 |  |
| band 00, VTUNE 0: lowest from 20 ns after EN (% of settled) | 103.2 | 105.5 | at least 90 |
| band 01, VTUNE 0.6 V: settled tank current (mA) | 35.49 | 37.86 |  |
| band 01, VTUNE 0.6 V: lowest from 20 ns after EN (% of settled) | 101.6 | 103.7 | at least 90 |

During the preset the bank's OFF plates are pulled near VVAR, so they are at their bias when the tank
starts. When the preset ends the tails are still short of their current (62 % at tt and 105 °C) and reach
it as the VTAIL loop settles; srvco_kick steps the tail drains apart at that moment, so the tank grows
from a seed about 100 times the thermal one. In a scratch copy of the deck (schematic) band 00 at tt and 105 °C
reaches 90 % of its settled tank current 15.4 ns after EN with the kick and 20.9 ns without it
(doc/failures.md, section 17). The run from EN ends 2 to 6 % above the settled value, because the
varactor's outer nodes still carry the EN step.

### Phase-noise budget (estimate from .noise)

Each term below is an estimate from ngspice .noise on the schematic, at 1 MHz offset, from the same run.
core_noise takes the core port's noise at 10 GHz, weighted by cos²θ over a DC sweep of one cycle, through
the tank. fm_noise takes each bias node's noise at 1 MHz in the whole macro at rest, times its df/dv,
which is stepped in the oscillating macro and set against an unstepped run from the same kick (band 00,
VTUNE 0.725 V, where K is steepest), and adds the powers within each path. The specification's −110 dBc/Hz
row is judged on the model, which is not built, so this table is the only phase-noise figure today.

| term at 1 MHz (dBc/Hz) | tt | slow_cold | fast_hot | row |
|---|---|---|---|---|
| core and tank, cos² weighted (core_noise) | −113.5 | no figure | −112.6 | at most −112.5 |
| varactor lines (fm_noise) | −124.9 | refused | −123.7 | at most −120 |
| X/Y common mode (fm_noise) | −123.9 | refused | −121.9 | at most −123 |
| bank plates (fm_noise) | −122.2 | refused | −121.2 | at most −120 |
| references: VTAIL, VB, tails (fm_noise) | −124.5 | refused | −122.4 | at most −123 |
| frequency noise, sum of the four (fm_noise) | −117.7 | refused | −116.2 | printed |
| core and frequency noise together | −112.1 |  |  | −110 (phase_noise, judged on the model) |
| (X+Y)/2 at rest (nV/√Hz) | 1.00 | refused | 1.32 | at most 0.8 |

core_noise gives no figure at slow_cold because sweep points there lose their operating point; at
fast_hot it meets its row by 0.09 dB. fm_noise is refused at slow_cold because the kicked macro does not
oscillate. At fast_hot the references' term is VB (0.97 nV/√Hz) times 1.08 GHz/V, and the common-mode term
is (X+Y)/2 (1.32 nV/√Hz) times 0.86 GHz/V through the varactor's DC blocks; both rows stand in the pending
list with their analysis (doc/failures.md, sections 6 and 10). The narrower bank switches of
doc/failures.md, section 15, cost the plates about 3 dB.

## 4. Block benches

Each leaf has its own bench in `benches/`, whose figures are the project's own rows in
`benches/common.toml` and `signoff/srvco.toml`. The figures below come from the same sign-off run.

| bench | figure | tt | slow_cold | fast_hot | row |
|---|---|---|---|---|---|
| core_ac | Re Z of the core port at 10 GHz (ohm) | −5.11 | −3.66 | −5.91 | at most −4.6, missed at slow_cold |
| core_ac | collector current of one side (mA) | 43.1 | 43.2 | 42.7 | 42.5 to 47.5, met |
| core_ac | port noise at the operating point (nV/√Hz) | 0.432 | 0.359 | 0.508 | printed |
| core_vi | amplitude cancelling the tank loss (mA) | 37.2 | 20.1 | 38.5 | 36 to 38 at tt, 30 to 40, missed at slow_cold |
| core_vi | limiter-diode peak current (mA) | 19.1 | 8.2 | 22.1 | at least 2, met |
| core_vi | follower emitter at the trough (V) | 0.274 | 0.196 | 0.372 | at least 0.15, met |
| core_vi | tail current at the trough (% of DC) | 92.9 | 96.4 | 91.4 | at least 90, met |
| core_vi | largest follower V_BC (V) | 0.507 | 0.265 | 0.661 | at most 0.4, missed at tt and fast_hot |
| core_vi | least follower V_CE (V) | 0.345 | 0.643 | 0.118 | printed |
| core_noise | core and tank term at 1 MHz, cos² weighted (dBc/Hz, estimate) | −113.51 | no figure | −112.59 | at most −112.5 |
| core_modes | ring ratio of the kicked core with its chokes and no tank | 3.0e-07 | 9.7e-07 | 6.9e-08 | at most 0.01, met |
| bias_start | VTAIL settling after EN (ns) | 11.3 | 15.9 | 10.1 | at most 6, open |
| bias_start | VB settling after EN (ns) | 19.1 | 21.8 | 18.9 | at most 6, open |
| bias_start | filtered IREF settling after EN (ns) | 0 | 0 | 0 | at most 6, met |
| bias_start | end of the VTAIL preset after EN (ns) | 4.4 | 5.1 | 4.1 | 4 to 5, open |
| bias_start | tail current at the end of the preset, sides 1 / 2 (% of final) | 71.5 / 71.8 | 40.0 / 38.6 | 88.3 / 87.6 | 98 to 102, open |
| bias_start | tail current overshoot (%) | 0.80 | 0.30 | 1.09 | at most 5, met |
| bias_start | VVAR settling after EN (ns) | 5.9 | 6.9 | 5.5 | at most 10, met |
| bias_start | precharge release after EN (ns) | 53.7 | 55.9 | 53.4 | 40 to 80, met |
| bias_start | V_x = VCC − VB (mV) | 25.1 | 16.8 | 35.6 | 20 to 45, missed at slow_cold |
| bias_start | bias cell supply current (mA) | 3.83 | 3.72 | 3.92 | at most 4 at tt, met |
| bias_start | VVAR supply slope (mV/V) | 294 | 267 | 345 | at most 20, open |
| bias_start | tails' gate-leakage drop across the gate filter (mV) | 1.87 | 0.70 | 4.29 | printed |
| bias_loop | VTAIL loop phase margin (degrees) | 52.9 | 55.5 | 51.6 | at least 45, met |
| bank | bit 0 step (fF) | 46.0 | 53.3 | 38.9 | at least 28, met |
| bank | bit 1 step (fF) | 93.3 | 108.1 | 78.8 | at least 56, met |
| bank | series resistance at code 11 (ohm) | 0.254 | 0.253 | 0.289 | at most 0.3, met |
| bank | largest oxide voltage at ±0.8 V (V) | 1.205 | 1.145 | 1.264 | at most 1.32, met |
| bank | ON-plate voltage (mV) | 0.1 | 0.0 | 0.8 | printed |
| var | capacitance change over VTUNE (fF) | 67.3 | 64.3 | 69.0 | at least 62, met |
| var | largest oxide voltage (V) | 1.011 | 1.024 | 1.032 | at most 1.32, met |
| var | bias noise at 1 MHz (nV/√Hz) | 0.85 | 0.73 | 0.99 | at most 1.6, met |
| var | common node 50 ns after EN, from VTUNE (mV) | 2.45 | 2.07 | 3.99 | at most 5, met |
| var | largest oxide voltage through the EN step (V) | 1.242 | 1.244 | 1.234 | at most 1.32, met |
| var | branch loss referred to the tank current (ohm) | 0.221 | 0.220 | 0.221 | share 0.15, open (pending list) |
| var | middle node's pull against the outer node's (%) | 2.4 | 0.7 | 5.9 | printed |

The core_noise bench sweeps a DC port current over a full cycle of I0·sinθ in 32 steps (16 run, each
standing for its symmetric twin), weights the port's .noise at 10 GHz by cos²θ, and takes I0 from the
describing function at the tank loss it measures itself (3.50 ohm at tt with the bank, varactor and
buffer). At tt, loads give 54 % of the weighted noise, followers 35 %, base feeds 8 %, tails 1 %.

The bias presets VTAIL for a one-shot after EN from a cascoded master of tail fingers, and the replica
loop takes over at its end with a 300 µA pull-up. The tail filter's damping at each tail's drain is
4.7 ohm (3.3 ohm let the choke loop ring at 2.0 GHz at fast_hot, doc/failures.md, section 13). These
still miss their own rows (doc/failures.md, sections 4, 6, 7, 9 and 13):
- the core's Re Z, amplitude and V_x at slow_cold, and the followers' V_BC at tt and fast_hot;
- VTAIL and VB settling;
- the one-shot's length;
- the tails' current at the end of the preset;
- VVAR's supply slope.

### Crossings

`make crossings` runs core_ac, core_vi, bias_start, bank, var and osc at four crossings of the
specification's ranges, and tune at the start-up and headroom crossings, outside CI, from
`crossings/srvco_crossings.toml` (which shares `benches/common.toml` with the sign-off and repeats the
locked osc and coverage rows). The table below comes from its run on the working tree at commit "Start
kick: PRESET steps the tail drains apart as the preset ends", whose uncommitted changes touched fm_noise
only, so osc ran with gmin at 1e-10 (schematic, 16.9 min wall time and 47.6 CPU-minutes with scratch runs
beside it, SIGNOFF FAIL with 15 of 34 items met).

| figure | start_cold | slow_cold_high | headroom_hot | fast_hot_low |
|---|---|---|---|---|
| process, HBT, res, cap | ss, wcs, bcs, bcs | ss, wcs, bcs, wcs | ff, bcs, wcs, wcs | ff, bcs, wcs, bcs |
| supply (V), temperature (°C) | 1.14, −40 | 1.26, −40 | 1.26, 105 | 1.14, 105 |
| core_ac Re Z (ohm) | −3.63 | −3.66 | −5.84 | −5.90 |
| core_ac side current (mA) | 43.16 | 43.26 | 42.65 | 42.20 |
| core_vi I0 (mA) | 18.9 | 20.1 | 38.2 | 38.4 |
| core_vi V_BC max / V_CE min (V) | 0.257 / 0.650 | 0.264 / 0.643 | 0.659 / 0.120 | 0.658 / 0.120 |
| core_vi tail current at the trough (%) | 96.7 | 97.7 | 91.3 | 89.3 |
| bias_start tails at the end of the preset, sides 1 / 2 (%) | 30.7 / 32.3 | 52.1 / 51.0 | 83.7 / 84.1 | 77.8 / 77.7 |
| bias_start VTAIL / VB settling (ns) | 14.2 / 19.3 | 12.9 / 19.7 | 13.9 / 23.9 | 12.5 / 21.2 |
| bias_start V_x (mV) | 16.9 | 17.4 | 35.6 | 34.6 |
| bias_start gate-leakage drop (mV) | 0.70 | 0.63 | 4.29 | 5.23 |
| bank series resistance at code 11 (ohm) | 0.253 | 0.219 | 0.288 | 0.315 |
| bank and var, other rows | met | met | met | met |
| osc tank current (mA) | no oscillation | no oscillation | 40.2 | 39.5 |
| osc swing (mVpp) / t90 (ns) | | | 656 / 12.5 | 635 / 11.4 |
| osc frequency (GHz) / power (mW) | | | 9.288 / 137.7 | 9.910 / 124.3 |
| tune lowest to highest at the tune ends (GHz) | refused (0.51 mA) | | 8.277 to 10.429 | |
| tune least overlap (MHz) | refused | | 33.6 | |

Both cold crossings fail to start for the slow_cold corner's reason. At the headroom crossing, where the
cap wcs and 105 °C shifts of the frequency add, the bands end 29 MHz above 10.4 GHz with 34 MHz of
overlap, before the extracted layout adds its wiring. At fast_hot_low the side current (42.20 mA against
42.5 to 47.5) and the tail current at the trough (89.3 % against 90) miss their rows, because the tails'
V_DS is lowest at 105 °C and 1.14 V. There the bank's code 11 also reads 0.315 ohm against its 0.3 ohm
row: its switches see 1.14 V of gate drive, and the switch width that would meet the row at 1.14 V costs
the headroom crossing its top end (doc/failures.md, section 15). Each crossing stands in `signoff/pending`
with its figures.

## 5. Sign-off

The project needs the `signoff` command, which judges every row of the specification and the project's
own rows on the benches at the corners tt, slow_cold and fast_hot. Each extreme corner takes the rsil skew
that adds to its temperature (slow_cold: res bcs at −40 °C, fast_hot: res wcs at 105 °C), so the loads span
0.68 to 1.42 times their typical value. Only SIGNOFF PASS on its last line means signed off. SIGNOFF OPEN means that every item that failed stands in `signoff/pending` with its
reason; CI prints that list.

## 6. Use

The Makefile is the index of what can be run.

| command | what it does |
|---|---|
| `make` | netlists the leaves and runs the whole circuit at typical (osc bench) |
| `make sim BENCH=core_vi CORNER=slow_cold` | one bench at one corner |
| `make signoff` | `signoff run signoff/srvco.toml`, every bench at every corner |
| `make crossings` | `signoff run crossings/srvco_crossings.toml`, the block benches and osc at the four crossings, tune at two (outside CI) |
| `make test` | the project's test command (pytest) |
| `make pending` | prints the open items |

The osc, tune, push, reenable and enable benches call the measurement code (`srvco/measure.py`,
`srvco/bands.py`, `srvco/enable.py`) with
`python3`, which needs numpy on the path. `.ci/run` makes a Python venv (numpy, scipy, pytest), runs
`make test`, then `make signoff`, and prints the open items.
