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
                 |   \                  |      ^                             |        ^
                 |    \               D1,D2    |                             +--> srvco_var (VTUNE)
                 |     \                +--> srvco_choke (x2)                |        |
                 |      +--VTAIL---------------------------------------------|--------+
                 +--VVAR--------------------------------------------> srvco_bank (B1, B0)
```

Each leaf cell is an xschem schematic under `xschem/`, netlisted into `build/netlist/` by the Makefile. The
top level `spice/srvco.spice` joins them with the lumped inductor `spice/srvco_ind.spice`, the two tail
chokes `spice/srvco_choke.spice` and estimated wire loads.

| cell | content |
|---|---|
| srvco_core | two followers of 13 × npn13G2 (Nx = 10), 5.3 ohm rsil loads tapped 2.9 ohm below VCC, 8.4 pF cross-coupling, 3 limiter diodes a side, 2000 µm NMOS tails whose drains (D1, D2) carry a 10 pF MIM with 4.7 ohm of damping to VSS |
| srvco_bias | IREF mirror with enable (IREF stays on its diode while EN is low); VTAIL from a replica-sensing loop on its own node, which reaches the tails' gates through 1.2 Mohm of rhigh with 48 pF there, the line shorted until PRE by a transmission gate that opens over about 0.5 µs; a one-shot preset at EN from a cascoded master of tail fingers drives the loop node and, through the short, the gates; the loop's 300 µA pull-up charges the filter after the preset; VB = VCC − V_x with R_X halved; VVAR (the plate reference) from a filtered IREF copy into rppd; resistor-timed PRE delay |
| srvco_bank | binary bank of 120 fF cap_cmim units (2 and 4 a side) with sg13_lv switches and inverter-pair drivers; each OFF plate fed from VVAR through at least 10 Mohm of rhigh in 16 pieces, each ON plate held at VSS by a minimum NMOS gated with its switch |
| srvco_var | per side a 10 pF cap_rfcmim block and two 142 µm sg13_lv PMOS varactors in series, the outer node on VSS and the middle at VTUNE/2 through long rhigh lines, a 40 fF cap_cmim from the tank node to the middle node that balances the stack at the tank swing, the common node on VTUNE through 0.5 Mohm with 88 pF; no precharge |
| srvco_buf | per side 2 × npn13G2 followers fed through a capacitive tap, 320 µm NMOS sinks on VTAIL |
| srvco_ind | 2 × (0.25 nH + 1.5708 ohm), the specification's lumped inductor, outside the drawn core |
| srvco_choke | one a side from D1, D2 to E1, E2: 0.5 nH, 0.3 ohm DC, 314 ohm in parallel (Q = 10 at 10 GHz), an external part like the tank inductor |

## 2. Pins

The macro's pins are listed below.

| pin | direction | level | function |
|---|---|---|---|
| VCC, VSS | supply | 1.14 to 1.26 V | supply and ground |
| IREF | input | NMOS V_GS | 100 µA reference current into the pin |
| EN | input | CMOS | high enables; low turns every current off |
| VTUNE | input | 0 to 1.2 V | fine tune, DC high impedance; frequency falls as VTUNE rises |
| B1, B0 | input | CMOS | band select; code 00 is the highest band |
| OUTP, OUTN | output | 100 ohm differential | buffered oscillator output |

## 3. Results

The tables below give the figures of the whole circuit from the sign-off run of the schematic netlists
(`.ci/run` on a clean clone at commit "Pending: fm_references, fm_common_mode and fm_common_mode_noise name the third attempt", every block as transistors, no extracted layout,
wall time 1808 s). Nothing here comes from the model, which is not built yet.

| figure | tt | slow_cold | fast_hot | row |
|---|---|---|---|---|
| frequency, band 01, VTUNE 0.6 V, 40 ns after EN (GHz) | 9.804 |  |  | 9.6 to 10.4 at tt, met |
| tank-current amplitude (mA) | 38.4 | 37.3 | 36.0 | at least 20, met |
| output swing (mVpp differential) | 566 | 521 | 543 | at least 300, met |
| enable to 90 % of final amplitude (ns) | 15.0 | 18.1 | 12.6 | at most 20, met |
| limiter-diode peak current, one side, last 10 ns (mA) | 21.8 | 21.2 | 19.6 | printed |
| peak V_CE of any npn13G2 at 1.26 V (V) | 1.00 | 1.06 | 0.91 | at most 1.5, met |
| DC power (mW) | 129.7 |  |  | at most 140 at tt, met |
| lowest frequency at the tune ends (GHz) | 9.05 | 8.87 | 9.27 | at most 9.6, met |
| highest frequency at the tune ends (GHz) | 10.88 | 10.63 | 11.10 | at least 10.4, met |
| least overlap of adjacent bands (MHz) | 276 | 115 | 419 | at least 0, met |
| supply pushing, bands 00 and 11 (MHz/V) | 59.2 | 81.8 | 45.7 | at most 100, met |
| supply pushing after a 10 mV step, printed (MHz/V) | 621 | 548 | 911 | none |

The slow_cold corner at 1.26 V (run for the V_CE row) gives 36.8 mA, 535 mVpp and a t90 of
17.6 ns. All 10 fixed-seed mismatch samples at tt finish, with 36.8 to 41.1 mA and 547 to
604 mVpp, so both mismatch rows are met. Across the fall of PRE, which opens the reference filter's
short and the tails' gate-filter short (45.1 and 68.3 ns after EN at fast_hot and slow_cold), the
tank amplitude moves by 0.44 and 0.38 % (filter_release, started by a single kick instead of
noise). The dynamic pushing is the varactor's megohm nodes seeing a fast supply step through the X/Y
common mode. Interior coverage, the phase-noise row and the model's agreement wait for the model. The
coverage and swing rows bind on the extracted layout, which is not drawn yet, and the schematic figures
above stand in until then. IREF stays on its diode while the macro is disabled, which keeps the
reference filter charged before EN.

### Phase-noise budget (estimate from .noise)

Each term below is an estimate from ngspice .noise on the schematic, at 1 MHz offset, from the same run.
core_noise takes the core port's noise at 10 GHz, weighted by cos²θ over a DC sweep of one cycle, through
the tank. fm_noise takes each bias node's noise at 1 MHz in the whole macro at rest, times its df/dv,
which is stepped in the oscillating macro and set against an unstepped run from the same kick (band 00,
VTUNE 0.725 V, where K is steepest), and adds the powers within each path. The specification's −110 dBc/Hz
row is judged on the model, which is not built, so this table is the only phase-noise figure today.

| term at 1 MHz (dBc/Hz) | tt | slow_cold | fast_hot | row |
|---|---|---|---|---|
| core and tank, cos² weighted (core_noise) | −113.6 | −112.6 | −112.6 | at most −112.5 |
| varactor lines (fm_noise) | −125.1 | −121.6 | −120.4 | at most −120 |
| X/Y common mode (fm_noise) | −123.4 | −125.0 | −121.7 | at most −123 |
| bank plates (fm_noise) | −125.0 | −126.5 | −123.1 | at most −120 |
| references: VTAIL, VB, tails (fm_noise) | −123.9 | −122.9 | −118.7 | at most −123 |
| frequency noise, sum of the four (fm_noise) | −118.3 | −117.6 | −114.6 | printed |
| core and frequency noise together | −112.3 | −111.4 | −110.5 | −110 (phase_noise, judged on the model) |
| (X+Y)/2 at rest (nV/√Hz) | 1.00 | 0.84 | 1.15 | at most 0.8 |

The two terms together stand above −110.5 dBc/Hz at fast_hot. The references' term there is VB
(0.82 nV/√Hz, of R_X's thermal noise and the V_x sink's flicker) times 1.78 GHz/V, and the common-mode
term is (X+Y)/2 (1.15 nV/√Hz) times 1.02 GHz/V through the varactor's DC blocks; both rows
stand in the pending list with their analysis. A resistor V_x sink cut VB to 0.60 nV/√Hz and the sum
at fast_hot to about −110.9 dBc/Hz in `signoff sim` runs, but was not built: with it the whole macro's
fast_hot operating point failed in tune or core_noise (doc/failures.md, section 10). The core's margin
(I0 toward 40 mA with I_B ≥ 1.12 I0, and the capacitor branches' loss) was not taken yet.

## 4. Block benches

Each leaf has its own bench in `benches/`, whose figures are the project's own rows in
`signoff/srvco.toml`. The figures below come from the same sign-off run.

| bench | figure | tt | slow_cold | fast_hot | row |
|---|---|---|---|---|---|
| core_ac | Re Z of the core port at 10 GHz (ohm) | −5.11 | −4.73 | −5.25 | at most −4.6, met |
| core_ac | collector current of one side (mA) | 43.1 | 43.0 | 43.2 | 42.5 to 47.5, met |
| core_ac | port noise at the operating point (nV/√Hz) | 0.430 | 0.378 | 0.486 | printed |
| core_vi | amplitude cancelling the tank loss (mA) | 37.3 | 35.6 | 37.3 | 36 to 38 at tt, 30 to 40, met |
| core_vi | limiter-diode peak current (mA) | 19.1 | 18.4 | 18.2 | at least 2, met |
| core_vi | follower emitter at the trough (V) | 0.274 | 0.159 | 0.408 | at least 0.15, met |
| core_vi | tail current at the trough (% of DC) | 92.9 | 91.0 | 93.6 | at least 90, met |
| core_noise | core and tank term at 1 MHz, cos² weighted (dBc/Hz, estimate) | −113.61 | −112.64 | −112.61 | at most −112.5, met |
| core_modes | ring ratio of the kicked core with its chokes and no tank | 2.6e-07 | 3.8e-07 | 1.9e-07 | at most 0.01, met |
| bias_start | VTAIL settling after EN (ns) | 11.9 | 12.1 | 7.5 | at most 6, open |
| bias_start | VB settling after EN (ns) | 19.7 | 20.0 | 15.0 | at most 6, open |
| bias_start | filtered IREF settling after EN (ns) | 0 | 0 | 0 | at most 6, met |
| bias_start | end of the VTAIL preset after EN (ns) | 4.4 | 5.7 | 3.5 | 4 to 5, open |
| bias_start | tail current at the end of the preset (% of final) | 72.0 | 65.6 | 89.5 | 98 to 102, open |
| bias_start | tail current overshoot (%) | 0.77 | 0.50 | 1.06 | at most 5, met |
| bias_start | VVAR settling after EN (ns) | 5.9 | 7.7 | 5.0 | at most 10, met |
| bias_start | precharge release after EN (ns) | 53.6 | 67.2 | 44.1 | 40 to 80, met |
| bias_start | V_x = VCC − VB (mV) | 25.1 | 21.9 | 27.4 | 20 to 45, met |
| bias_start | bias cell supply current (mA) | 3.83 | 3.72 | 3.93 | at most 4 at tt, met |
| bias_start | VVAR supply slope (mV/V) | 294 | 331 | 258 | at most 20, open |
| bias_loop | VTAIL loop phase margin (degrees) | 52.9 | 55.7 | 51.5 | at least 45, met |
| bank | bit 0 step (fF) | 34.8 | 40.5 | 29.2 | at least 28, met |
| bank | bit 1 step (fF) | 70.4 | 82.0 | 59.1 | at least 56, met |
| bank | series resistance at code 11 (ohm) | 0.206 | 0.205 | 0.234 | at most 0.3, met |
| bank | largest oxide voltage at ±0.8 V (V) | 1.203 | 1.144 | 1.263 | at most 1.32, met |
| bank | ON-plate voltage (mV) | 0.1 | 0.0 | 1.0 | printed |
| var | capacitance change over VTUNE (fF) | 77.2 | 73.9 | 79.3 | at least 62, met |
| var | largest oxide voltage (V) | 1.039 | 1.019 | 1.034 | at most 1.32, met |
| var | bias noise at 1 MHz (nV/√Hz) | 0.82 | 0.65 | 1.06 | at most 1.6, met |
| var | common node 50 ns after EN, from VTUNE (mV) | 2.78 | 2.42 | 4.14 | at most 5, met |
| var | largest oxide voltage through the EN step (V) | 1.247 | 1.248 | 1.243 | at most 1.32, met |
| var | branch loss referred to the tank current (ohm) | 0.235 | 0.233 | 0.238 | share 0.15, open (pending list) |
| var | middle node's pull against the outer node's (%) | −0.7 | −2.0 | 1.6 | printed |

The core_noise bench sweeps a DC port current over a full cycle of I0·sinθ in 32 steps, weights the port's
.noise at 10 GHz by cos²θ, and takes I0 from the describing function at the tank loss it measures itself
(3.47, 3.45 and 3.48 ohm with the bank, varactor and buffer). At tt and fast_hot, loads give 54 to 56 % of
the weighted noise, followers 33 to 35 %, base feeds 8 %, tails under 1 %. At slow_cold, 2 of the 32 points
reach their operating point only through ngspice's transient fallback, and the sign-off prints a note for
it. Their shares (tails 13 %, chokes 12 %, filter 8 %) and the noise factor there (6.2 against 4.2) are out
of line with the other corners, so the slow_cold figure rests on those two points (doc/failures.md,
section 7).

The bias presets VTAIL for a one-shot after EN from a cascoded master of tail fingers, and the replica
loop takes over at its end with a 300 µA pull-up. The whole circuit starts within the 20 ns row at every
corner. These still miss their own rows (doc/failures.md, sections 4, 6, 7 and 9):
- VTAIL and VB settling;
- the one-shot's length;
- the tails' current at the end of the preset;
- VVAR's supply slope.

## 5. Sign-off

The project needs the `signoff` command, which judges every row of the specification and the project's
own rows on the benches at the corners tt, slow_cold and fast_hot. Only SIGNOFF PASS on its last line
means signed off. SIGNOFF OPEN means that every item that failed stands in `signoff/pending` with its
reason; CI prints that list.

## 6. Use

The Makefile is the index of what can be run.

| command | what it does |
|---|---|
| `make` | netlists the leaves and runs the whole circuit at typical (osc bench) |
| `make sim BENCH=core_vi CORNER=slow_cold` | one bench at one corner |
| `make signoff` | `signoff run signoff/srvco.toml`, every bench at every corner |
| `make test` | the project's test command (pytest) |
| `make pending` | prints the open items |

The osc, tune and push benches call the measurement code (`srvco/measure.py`, `srvco/bands.py`) with
`python3`, which needs numpy on the path. `.ci/run` makes a Python venv (numpy, scipy, pytest), runs
`make test`, then `make signoff`, and prints the open items.
