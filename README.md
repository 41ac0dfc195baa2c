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
                 |                                                          |
                 +--VVAR------------------------------------------> srvco_var (VTUNE)
                                                                    srvco_bank (B1, B0)
```

## 2. State of the design

The following table gives every result that exists. None of the transistor-level circuits is built yet, so
there is no simulated figure. Each open row of the specification stands in `signoff/pending` with its
reason, and CI prints that list.

| item | state | source |
|---|---|---|
| measurement code (`srvco/measure.py`) | built, pytest cases pass | `make test` |
| tank inductor (`spice/srvco_ind.spice`) | built, 2 x (0.25 nH + 1.571 ohm), not simulated | hand calculation from L = 0.5 nH, Q = 10 at 10 GHz |
| core, bias, bank, varactor, buffer, top level | not built | none |
| every row of the specification | open, listed in `signoff/pending` | none |

## 3. Sign-off

The project needs the `signoff` command, which judges every row of the specification on the benches. Only
SIGNOFF PASS on its last line means signed off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

## 4. Use

| command | what it does |
|---|---|
| `make` | runs `signoff run signoff/srvco.toml` at every corner |
| `make test` | the project's test command (pytest) |
| `make pending` | prints the open items |

`.ci/run` makes a Python venv (numpy, scipy, pytest), runs `make test`, then `make`, and prints the open
items.
