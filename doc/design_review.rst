.. ----------------------------------------------------------------------
.. design_review.rst  findings on the srvco plan and their guards
.. ----------------------------------------------------------------------

==========================
srvco design review table
==========================

1. Findings
===========

The plan was reviewed before any circuit existed, and each finding below was folded into it. The table
gives the failing case, its severity, the fix or the reason for none, and the test or run that guards it
today. A guard marked "not built" names the part of the work that brings it. Figures come from the
schematic netlists in the sign-off run at commit "Tune and push start from a base kick", at the typical
corner unless a corner is named; none comes from the model or an extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - guarded by
   * - R1
     - Re Z_port taken as −β·R_L alone leaves out 2(r_e + R_E) and the collector pole; band 11 would not
       start
     - high
     - Re Z_port(f0) from an .ac bench of the core, at most −1.3 R_S,total; 16 followers a side
     - row ``core_port_resistance`` (core_ac: −4.72 ohm at tt, −4.33 ohm at slow_cold, listed)
   * - R2
     - the limiter folds back early and I0 settles at 10 to 20 mA
     - high
     - describing function of the port V–I at f0 with a sinusoidal port current; the tap trims I0 to
       32 mA
     - rows ``core_amplitude_typical``, ``core_limiter_conducts`` (core_vi: 31.2 mA, 16.3 mA diode peak)
   * - R3
     - VTAIL fed from 100 µA takes 35 to 84 ns to settle
     - high
     - a replica-sensing loop with a start-up kick drives VTAIL; the first cut's 2 mA diode master settled
       in 4.2 ns but let the tail current follow the corners
     - row ``bias_vtail_settle`` (bias_start: 10.0 ns at tt, 18.4 ns at slow_cold, listed)
   * - R4
     - tail noise left out of F
     - medium
     - tail term beside eq. 21 in the model
     - core_ac prints the tails' share of the port noise (27 % at tt); the model is not built
   * - R5
     - a noiseless symmetric netlist never starts, and the seed had no legal place
     - high
     - seeded trrandom current at OUTP in osc; a base charge pulse in tune, push and fm_noise; no
       source in the macro
     - osc at every corner; pytest ``test_macro_has_no_source``
   * - R6
     - a dead tank passes coverage and pushing
     - high
     - the measurement refuses an envelope under 20 mA or not flat within 1 %
     - pytest ``test_decaying_tank_fails``, ``test_growing_envelope_fails``,
       ``test_dead_point_refuses_the_bench``
   * - R7
     - oxide stress judged at too small a swing
     - medium
     - stress benches at ±0.8 V on X/Y
     - rows ``bank_oxide`` (1.20 V), ``var_oxide`` (1.20 V); the tune bench's own oxide figure at
       fast_hot is not built
   * - R8
     - I0 ∝ rsil: fast_hot nears cut-off and slow_cold swing falls
     - high
     - I0 budget per corner, swing budget at tt; tail current held to 44 ± 1 mA by the replica loop
     - rows ``core_tail_current``, ``core_amplitude_corners`` (28.9 to 31.2 mA), ``output_swing``,
       ``main_corners`` (slow_cold listed: late start)
   * - R9
     - HBT sizes inconsistent; eq. 21's fifth term misprinted
     - medium
     - sizes stated together; fifth term (R_B/R_S)(1 − R_S/R)
     - core netlist sizes; the closed-form pytest comes with the model (not built)
   * - R10
     - CI time with 84 whole-circuit transients
     - medium
     - only osc starts from noise; tune, push and fm_noise start from a base kick; the fault aims
       at the bank bench
     - CI wall time recorded at each landing
   * - R11
     - core reactance moves f0
     - medium
     - tank C budget with the core's reactance from the .ac bench
     - rows ``coverage_low``, ``coverage_high``, ``coverage_overlap`` on the tune bench
   * - R12
     - varactor bias noise frequency-modulates the oscillator, outside the estimate
     - high
     - megohm rppd lines, segmented; the model adds the FM term
     - row ``var_noise`` (1.30 nV/√Hz at tt); the model's FM term is not built
   * - R13
     - tails out of headroom at slow_cold with V_x = 0.08 V
     - high
     - V_x of 0.02 to 0.045 V, anode at a tap
     - rows ``core_trough_headroom`` (0.19 V at slow_cold), ``core_tail_trough`` (95 %), ``bias_vx``
   * - R14
     - no length of rppd reaches 2 nV/√Hz at a 3 pF node
     - high
     - 8 pF block, lines of 16 or more pieces
     - row ``var_noise``
   * - R15
     - one varactor's oxide over 1.32 V at typical
     - high
     - two varactors in series a side; the pair is biased from VSS to VTUNE because the planned
       VVAR-to-VTUNE bias does not tune
     - row ``var_oxide``
   * - R16
     - the EN kick leaves the megohm nodes off for tens of µs
     - high
     - precharge of the common node at VVAR until PRE falls; the outer nodes rest at VSS through rppd and
       cannot be held by a switch, so their kick is not fixed
     - rows ``bias_precharge_delay``, ``var_release_step``; the outer node's recovery is listed
   * - R17
     - followers near saturation at fast_hot
     - medium
     - V_CE,min and V_BC,max printed by core_vi beside I0
     - core_vi at fast_hot prints V_CE,min and V_BC,max beside I0 (30.6 mA)
   * - R18
     - each phase-noise lever breaks another row
     - medium
     - every lever is rechecked against power and headroom when taken
     - no lever taken yet

2. Cases from the second reading
================================

Two further cases were worked through the plan. Both held, and both were already folded into the plan
as R12 and R13 before the circuits were built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - #
     - failing case
     - severity
     - fix
     - guarded by
   * - S1
     - a 6 kohm VVAR bias gives 10 nV/√Hz, which frequency-modulates the tank to about −108.7 dBc/Hz at
       1 MHz while the estimate prints −111.9
     - high
     - megohm segmented lines behind 8 pF blocks; FM term in the model
     - row ``var_noise``; the model's FM term is not built
   * - S2
     - with V_x = 0.08 V the tails leave saturation at the trough at slow_cold
     - high
     - V_x = 0.033 V at tt (24.7 mV at slow_cold), core run at slow_cold
     - rows ``core_trough_headroom``, ``core_tail_trough`` at slow_cold (core_vi: 0.19 V, 95 %)

3. Findings on the landed first cut
===================================

Two later rounds worked cases through the landed first cut and the revised plan. The table below covers the
findings on the core and its bias; section 4 covers the tuning network. Figures are from the schematic netlists (core_ac, core_vi,
core_noise, core_modes, bias_start, bias_loop, filter_release and osc at tt, slow_cold and fast_hot,
sign-off run on a clean clone at commit "Bias: filter short back on PRE"); none comes from the model or
an extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - guarded by
   * - R19
     - the VTAIL kick stalls at slow_cold and its release waits for the replica loop; the tank is full
       only about 31 ns after EN
     - high
     - a one-shot preset (3.7 to 6.1 ns after EN) closes a cascoded master of tail fingers as a diode on
       VTAIL with a 2 mA feed; the loop takes over at its end. The PRE delay and the one-shot are timed
       by rppd resistors, so the EN-high operating point converges at every corner (doc/failures.md,
       section 4)
     - rows ``startup`` and ``main_corners`` at every corner (osc: t90 13.7, 16.8 and 12.8 ns at tt,
       slow_cold and fast_hot; the ``vce_peak`` run at slow_cold 1.26 V prints 15.5 ns, judged by no
       row); ``bias_vtail_settle`` (5.29 to 8.31 ns against 6 ns, pending at slow_cold),
       ``bias_tail_overshoot`` (2.4 to 5.0 %), ``bias_vtail_phase_margin`` (69.1 to 70.1 degrees)
   * - R24
     - the core's noise factor is about twice its budget
     - high
     - tail filter (10 pF MIM with 3 ohm at each tail's drain, 0.5 nH choke to the emitter), 13 followers,
       I0 raised to 37.5 mA at tt
     - row ``core_noise`` (core_noise: −113.71, −114.34 and −112.80 dBc/Hz)
   * - R26
     - the replica npn13G2 stops the time step in mismatch samples, and with the new core also at tt
     - high
     - a 1.66 kohm and 0.6 pF filter on the replica's base keeps the 10 GHz ripple of VB off it, and a
       10 ohm rsil in its emitter parts it from the stiff tail drain node; both copy the core's DC drops
       (base feed, choke); the collector diode widened fourfold takes the replica out of saturation, the
       cause found last. The replica runs without self-heating (selft=0, stated in the schematic)
     - rows ``main_typical``, ``tank_current_mismatch`` and ``output_swing_mismatch`` (10 samples)
   * - R27
     - reference filters charged from their reference currents hold start-up back
     - high
     - one filter (1.2 Mohm rhigh in 16 pieces, 9.6 pF) on IREF feeds both the V_x sink and the loop
       reference; IREF stays on its diode while EN is low, so the capacitor is charged before EN, and a
       switch shorts the resistor until PRE falls
     - rows ``bias_reference_settle`` (0 ns: never outside 2 %) and ``filter_release_step`` (the tank
       amplitude across the PRE edge at slow_cold and fast_hot)
   * - R28
     - the core's budget is out of reach with the base feed and I0 alone
     - high
     - the tail filter as the baseline; Re Z won back with the core's own sizes
     - rows ``core_port_resistance`` (−5.11, −4.72 and −5.27 ohm) and ``core_noise``
   * - R31
     - a diode-connected master lands the tails 24 % short at slow_cold
     - high
     - the master is cascoded, with the cascode gate one V_GS above the replica emitter, so its drain is
       at the tails' V_DS; the tails still end the preset at 87 to 105 % of their final current, because
       the level copy drifts 35 mV at fast_hot and VB is still recovering
     - rows ``bias_tail1_preset`` and ``bias_tail2_preset`` (98 to 102 %, pending)
   * - R32
     - the chokes and the tail filter form a second series loop that the core drives
     - high
     - 3 ohm rsil in series with each 10 pF MIM
     - row ``core_modes`` (ring ratio under 1e-6 at every corner; 0.95 with the resistor replaced by a near-short in a scratch
       copy)

4. Findings on the tuning network
=================================

The table below covers the findings on the tuning network and on the quiet references. Figures are from
`signoff sim` runs of the schematic netlists (bias_start, bank, var, core_ac, core_noise, filter_release
and fm_noise), not from the model or an extracted layout. The fm_noise bench is built but not yet in the
sign-off, because its fast_hot run did not finish within 30 minutes; its figures are from tt and
slow_cold.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - guarded by
   * - R20
     - the common-node precharge leaves the frequency wrong for tens of microseconds after EN
     - medium
     - no precharge: the common node stays on its VTUNE line (88 pF on a 0.5 Mohm line); the outer
       nodes still take the emitters' EN step for about 47 µs
     - rows ``var_enable_settle`` (2.3 to 4.0 mV at 50 ns) and ``var_enable_oxide`` (1.265 to 1.275 V);
       the frequency error against time after EN (make settle) is not built
   * - R21
     - VVAR follows VCC into the off plates
     - medium
     - VVAR from an IREF copy into rppd, no follower loop; it still moves 258 to 331 mV/V (DIBL of
       the copy)
     - rows ``supply_pushing`` and ``bias_vvar_supply`` (pending)
   * - R22
     - the off plates are a noisy tuning input
     - high
     - 10 Mohm rhigh lines in 16 pieces a plate; the plates read 6.7 to 12.9 nV/√Hz at tt
     - row ``fm_plates``: −125.0, −126.5 and −123.1 dBc/Hz at tt, slow_cold and fast_hot (clean-clone
       sign-off run of commit "push keeps rshunt in its own deck", schematic; the clean-clone run of
       commit "Pending: fm_references, fm_common_mode and fm_common_mode_noise name the third attempt"
       reads the same fm_noise figures)
   * - R23
     - the X/Y common mode carries the references' noise into the varactor
     - high
     - the tails' gates behind 1.2 Mohm and 56 pF (R33), R_X halved with twice its sink, the IREF
       filter doubled to 19 pF; (X+Y)/2 from 4.96 to 1.00 nV/√Hz at tt
     - rows ``fm_common_mode`` (−123.4, −125.0, −121.7 dBc/Hz) and ``fm_common_mode_noise`` (1.00,
       0.84, 1.15 nV/√Hz), both pending at fast_hot and the second everywhere: the base feeds, R_X and
       the V_x sink are left (same run); a resistor V_x sink read 0.88, 0.73 and 1.02 nV/√Hz and was
       not built, since the whole macro's fast_hot operating point failed with it (signoff sim;
       doc/failures.md, section 10)
   * - R25
     - the shortcut K²S_v/(4Δf²) undercounts the common node
     - medium
     - every node's df/dv stepped in the oscillating macro against an unstepped run; the middle
       nodes did not cancel until a cap from X/Y (47 fF now) balanced the stack, and their slope is the
       centred one (−8.2 to −31.5 MHz/V)
     - row ``fm_var_lines``: −125.1, −121.6 and −120.4 dBc/Hz (same run); var prints the middle
       node's balance (−0.7 to +1.6 %)
   * - R29
     - the FM paths miss their budgets once the lines' capacitance is counted
     - high
     - minimum-width rhigh plate lines; 10 pF DC blocks with long rhigh lines; plates at ≈ 0.6 V
     - the five fm_noise rows at every corner (same run); ``var_noise`` (0.65 to 1.06 nV/√Hz)
   * - R30
     - ON plates lifted by the switches' gate current through 10 Mohm
     - high
     - a minimum NMOS from each plate to VSS, gated with its switch: 1.0 mV at fast_hot
     - rows ``bank_loss`` (0.205 to 0.234 ohm) with ``v_on_plate_mv`` printed; the planted fault; the
       band-change transient (make bandstep) is not built
   * - R33
     - the replica VTAIL loop is the tank's loudest common-mode source
     - high
     - the tails' gates take the loop node through 1.2 Mohm rhigh with 48 pF, shorted until PRE by a
       transmission gate that opens over about 0.5 µs; the loop has a 300 µA pull-up and 15 pF of its
       own (a switched boost while the short held the filter kept the fast_hot operating point of the
       whole macro from converging)
     - fm_noise VTAIL 0.35, 0.23 and 0.54 nV/√Hz at tt, slow_cold and fast_hot; rows ``fm_references``
       (−123.9, −122.9 and −118.7 dBc/Hz, pending: VB, not VTAIL, dominates; the resistor V_x sink
       of doc/failures.md, section 10, read −126.3, −122.9 and −120.6 and was not built),
       ``bias_vtail_phase_margin``, ``bias_tail_overshoot``, ``filter_release_step``, ``startup``


5. Findings on the rsil spread and the settled state
====================================================

The table below covers the findings from the review of the plan against the re-skewed corners (slow_cold
with res bcs, fast_hot with res wcs). Figures are from `signoff run` of the schematic netlists on a clone
of commit "tune and push: runs stop 15 ns after the kick" and from `signoff sim` runs and scratch copies of
the netlists (doc/failures.md, section 13); none comes from the model or an extracted layout. R35 to R38
wait for the work that brings their guards.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - guarded by
   * - R34
     - every DC drop in the core and Re Z scale with rsil, which spans 0.68 to 1.42 times its typical
       value; the old corners spanned 0.905 to 1.07
     - high
     - partly fixed: the choke loop, which rang at fast_hot (ring ratio 1.01 at 2.0 GHz) and held the
       kicked runs there off the main mode, is damped by 4.7 ohm in place of 3.3; at slow_cold Re Z
       still reads −3.66 ohm and I0 20.0 mA and the macro does not oscillate, and V_BC reaches 0.507 V
       at tt and 0.662 V at fast_hot; four levers measured and not built (doc/failures.md, section 13)
     - rows ``core_port_resistance``, ``core_amplitude_corners``, ``core_saturation``, ``main_corners``,
       ``startup``, ``core_modes`` at the locked corners (pending); make crossings outside CI
   * - R35
     - the amplitude path's frequency slope is taken where the varactor's C(V) has no curvature
     - high
     - waits for the phase-noise budget at the worst tune point
     - not built: fm_noise at the worst point and the recorded scan
   * - R36
     - no netlist carries the tank loop's wire resistance
     - high
     - waits for the layout
     - not built: extracted osc, tune and core_noise with the hand-computed resistors
   * - R37
     - the bias references sit on the bias cell's rails while the core's current flows in its own
     - medium
     - waits for the layout (Kelvin connections of the replica, the master and R_X)
     - not built: extracted benches with rail resistors
   * - R38
     - osc's figures describe the state before PRE falls, while the tails' gate leakage drops across
       the 1.2 Mohm gate filter only after it
     - medium
     - the drop is printed; the settled run waits for the model
     - bias_start ``gate_leak_drop_mv`` (0.70, 1.87 and 4.29 mV at slow_cold, tt and fast_hot, signoff
       sim, schematic); model_agreement against a settled run is not built
   * - R39
     - after 30 or 60 ns of EN-low, PRE stayed low, the tail-gate short open, and the macro did not restart
     - high
     - the PRE delay's ramp is pulled to VSS while EN is low
     - rows ``reenable_*`` at every corner
   * - R40
     - the locked corners let the cap and temperature shifts cancel; where they add (headroom crossing)
       the bands reach only 10.218 GHz
     - high
     - narrower bank switches, 130 fF units, 124 µm varactors and a lighter buffer tap: 10.433 GHz there
     - crossings rows ``coverage_*`` (make crossings)
   * - R41
     - push's dynamic figure reads the step against the kicked run's own drift, with no unstepped run
       beside it, and understates the supply step's effect
     - medium
     - withdrawn from the README's results, and push no longer makes the step run
     - push's deck, which has no step run; no row reads the figure
   * - R42
     - after EN, OFF plates at VSS load the tank, and band 00 at tt and 105 °C grows late from
       thermal noise
     - high
     - PRESET-gated followers precharge the plates; srvco_kick steps the tail drains apart
     - rows ``enable_reach_00``, ``enable_reach_01``
