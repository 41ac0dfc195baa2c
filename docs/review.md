# Design review table

Each finding of the design review of the plan is listed below with the test or run that guards it. Most
guards come with circuits that are not built yet, and the step that brings them is named.

| # | finding | guarded by |
|---|---|---|
| R1 | negative resistance overstated by beta*R_L alone | not yet built: core .ac bench (Re Z_port), with srvco_core |
| R2 | limiter folds back early, I0 below target | not yet built: core V-I describing-function bench, with srvco_core |
| R3 | VTAIL cannot settle from a 100 uA reference | not yet built: bias start-up bench, with srvco_bias |
| R4 | tail noise missing from F | not yet built: the model's cos-squared weighted .noise check |
| R5 | no legal start-up seed | pytest `test_macro_has_no_source` not yet built (needs the netlists); osc bench seed not yet built |
| R6 | a dead oscillator passes coverage and pushing | pytest `test_decaying_tank_fails`, `test_growing_envelope_fails`, `test_small_tank_current_fails` in tests/test_measure.py (run in CI) |
| R7 | oxide stress judged at too small a swing | not yet built: bank and varactor stress benches at +-0.8 V |
| R8 | amplitude ends at fast_hot and slow_cold | not yet built: osc at every corner; crossing runs |
| R9 | HBT sizes and eq. 21's fifth term | not yet built: pytest of the closed form, with the model |
| R10 | CI time | measured at each landing; this landing runs no transient |
| R11 | core reactance moves f0 | not yet built: tune bench with the core .ac reactance counted |
