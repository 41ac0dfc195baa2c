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
| srvco_core | two followers of 13 × npn13G2 (Nx = 10), 5.3 ohm rsil loads tapped 2.9 ohm below VCC, 8.4 pF cross-coupling, 3 limiter diodes a side, 2000 µm NMOS tails whose drains (D1, D2) carry a 10 pF MIM with 3.3 ohm of damping to VSS |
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

The table below gives the figures of the whole circuit from the sign-off run of the schematic netlists
(`.ci/run` on a clean clone at commit "Bias: filter short back on PRE", every block as transistors, no
extracted layout, wall time 1482 s). Nothing here comes from the model, which is not built yet.

| figure | tt | slow_cold | fast_hot | row |
|---|---|---|---|---|
| frequency, band 01, VTUNE 0.6 V, 40 ns after EN (GHz) | 10.044 | | | 9.6 to 10.4 at tt, met |
| tank-current amplitude (mA) | 36.8 | 35.8 | 36.7 | at least 20, met |
| output swing (mVpp differential) | 555 | 508 | 563 | at least 300, met |
| enable to 90 % of final amplitude (ns) | 13.7 | 16.8 | 12.8 | at most 20, met |
| limiter-diode peak current, one side, last 10 ns (mA) | 21.0 | 20.3 | 19.9 | printed |
| peak V_CE of any npn13G2 at 1.26 V (V) | 1.01 | 1.07 | 0.92 | at most 1.5, met |
| DC power (mW) | 127.6 | | | at most 140 at tt, met |
| lowest frequency at the tune ends (GHz) | 9.10 | 8.90 | 9.33 | at most 9.6, met |
| highest frequency at the tune ends (GHz) | 10.94 | 10.72 | 11.17 | at least 10.4, met |
| least overlap of adjacent bands (MHz) | 255 | 115 | 377 | at least 0, met |
| supply pushing, bands 00 and 11 (MHz/V) | 85.2 | 85.5 | 84.5 | at most 100, met |
| supply pushing after a 10 mV step, printed (MHz/V) | 899 | 611 | 728 | none |

The slow_cold corner at 1.26 V (run for the V_CE row) gives 35.2 mA, 520 mVpp and a t90 of
15.5 ns. All 10 fixed-seed mismatch samples at tt finish, with 31.5 to 37.8 mA and 471 to
568 mVpp, so both mismatch rows are met. Across the fall of PRE, which opens the reference filter's short
and releases the varactor precharge (45.4 and 68.6 ns after EN at fast_hot and slow_cold), the tank
amplitude moves by 0.25 and 0.09 % (filter_release, started by a single kick instead of noise). The
dynamic pushing is the varactor's megohm nodes seeing a fast supply step through the X/Y common mode. Phase noise, interior coverage and the
model's agreement wait for the model. The coverage and swing rows bind on the extracted layout, which is
not drawn yet, and the schematic figures above stand in until then. IREF stays on its diode while the
macro is disabled, which keeps the reference filter charged before EN.

## 4. Block benches

Each leaf has its own bench in `benches/`, whose figures are the project's own rows in
`signoff/srvco.toml`. The figures below come from the same sign-off run.

| bench | figure | tt | slow_cold | fast_hot | row |
|---|---|---|---|---|---|
| core_ac | Re Z of the core port at 10 GHz (ohm) | −5.11 | −4.72 | −5.27 | at most −4.6, met |
| core_ac | collector current of one side (mA) | 43.2 | 42.9 | 43.6 | 42.5 to 47.5, met |
| core_ac | port noise at the operating point (nV/√Hz) | 0.431 | 0.378 | 0.486 | printed |
| core_vi | amplitude cancelling 3.45 ohm (mA) | 37.9 | 35.7 | 38.4 | 36 to 38 at tt, 30 to 40, met |
| core_vi | limiter-diode peak current (mA) | 19.5 | 18.5 | 18.9 | at least 2, met |
| core_vi | follower emitter at the trough (V) | 0.271 | 0.158 | 0.404 | at least 0.15, met |
| core_vi | tail current at the trough (% of DC) | 92.8 | 91.0 | 93.4 | at least 90, met |
| core_vi | V_CE,min and V_BC,max of a follower (V) | 0.34, 0.52 | 0.46, 0.45 | 0.22, 0.56 | printed |
| core_noise | core and tank term at 1 MHz, cos² weighted (dBc/Hz, estimate) | −113.71 | −114.34 | −112.80 | at most −112.5, met |
| core_modes | ring ratio of the kicked core with its chokes and no tank | < 1e-6 | < 1e-6 | < 1e-6 | at most 0.01, met |
| bias_start | VTAIL settling after EN (ns) | 5.99 | 8.31 | 5.29 | at most 6, open at slow_cold |
| bias_start | VB settling after EN (ns) | 11.9 | 14.1 | 11.3 | at most 6, open |
| bias_start | filtered IREF settling after EN (ns) | 0 | 0 | 0 | at most 6, met |
| bias_start | end of the VTAIL preset after EN (ns) | 4.7 | 6.1 | 3.7 | 4 to 5, open |
| bias_start | tail current at the end of the preset (% of final) | 95.9 | 86.7 | 104.8 | 98 to 102, open |
| bias_start | tail current overshoot (%) | 4.7 | 2.4 | 5.0 | at most 5, met |
| bias_start | precharge release after EN (ns) | 54.1 | 67.8 | 44.4 | 40 to 80, met |
| bias_start | bias cell supply current (mA) | 3.42 | 3.33 | 3.51 | at most 4 at tt, met |
| bias_loop | VVAR loop phase margin (degrees) | 60.7 | 71.0 | 83.6 | at least 45, met |
| bias_loop | VTAIL loop phase margin (degrees) | 69.1 | 70.1 | 69.3 | at least 45, met |
| bank | bit 0 and bit 1 steps (fF) | 35.4, 71.0 | 41.2, 82.7 | 29.8, 59.8 | at least 28 and 56, met |
| bank | series resistance at code 11 (ohm) | 0.21 | 0.21 | 0.24 | at most 0.3, met |
| bank | largest oxide voltage at ±0.8 V (V) | 1.20 | 1.14 | 1.26 | at most 1.32, met |
| var | capacitance change over VTUNE (fF) | 75.4 | 72.4 | 77.0 | at least 62, met |
| var | bias noise at 1 MHz (nV/√Hz) | 1.30 | 1.07 | 1.60 | at most 1.6, met |

The core_noise bench sweeps a DC port current over a full cycle of I0·sinθ in 32 steps, weights the port's
.noise at 10 GHz by cos²θ, and takes I0 from the describing function at the tank loss it measures itself
(3.46, 3.44 and 3.47 ohm with the bank, varactor and buffer). Loads give 50 to 56 % of the weighted noise,
followers 33 to 41 %, base feeds 7 to 8 %, tails under 1 %. At slow_cold, 2 of the 32 points reach
their operating point only through ngspice's transient fallback, and the sign-off prints a note for it
(doc/failures.md, section 4).

The bias presets VTAIL for a one-shot after EN from a cascoded master of tail fingers, and the replica
loop takes over at its end. The whole circuit starts within the 20 ns row at every corner with it, while
VTAIL at slow_cold, VB at every corner, the one-shot's length and the tails' current at its end
still miss their own rows (doc/failures.md, section 4).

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
