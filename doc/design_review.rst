Design review
=============

The plan of the channel was reviewed before design work by reviewers who had only the
specification and the plan. They worked concrete cases by hand (headroom, range,
stability and start-up at the worst corner, sequences, CPU time) and reported only faults
they could show. A second reading of the corrected plan added cases S1 to S4. No case
was simulated at review time; the last column gives the run that covers each case now.

The first cut as built was then reviewed in the same way, with its main cases rerun from
the benches (C1 to C9). The two architecture changes that followed, the AC-coupled
threshold path and the requench in the blind re-arm window, were each reviewed by a
reviewer who had only the specification and the changed design and who simulated the
cases (T1 to T9 for the threshold path, U1 onwards for both changes together). States
name the run that covers each case; figures are from the schematic.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - R1
     - Reset level set by I_B·R with MR to VSS: the tail of the reset settles with
       τ = C·V/I_B (about 4 ns) and the diode hand-over moves about 2 mV/K, so a 3 ns reset
       leaves the anode 110 to 190 mV above idle, which the loop drains like a photon.
     - serious
     - MR returns through R to VRST, a low-impedance replica of the idle level aimed 30 to
       60 mV below it, and D carries the large swing to VSS. VRST is held by a local loop
       around a replica of the TIA input device (see S4).
     - rows reset_settle_tt and reset_settle (rnet_settle), restore_error (cycle, 20
       samples). State: settling met at 3.5 ns at every corner and, with R at 110 ohm
       instead of 150 ohm, at 2.5 ns at tt (7.7 mV on the drawn network, rnet_settle at tt).
   * - R2
     - EN held FB at VSS, so M3 was off during the dead time, I_B charged the anode after
       MR opened and DETC fired at every re-arm.
     - serious
     - EN moves FB to FBREP, a replica of its idle voltage, so M3 sinks I_B in every phase.
       FBREP is the gate of a diode-connected copy of M3 whose drain is held at the idle
       anode level by a series resistor.
     - row function (cycle: exactly two DET edges, no DETC edge after BUSY falls) at every
       corner. State: met at every corner.
   * - R3
     - Comparator input range: OUT and OUTREF idled 0.6 V below VDD and the threshold pins
       sat at 0.6 and 0.7 V, outside any one input pair at 1.08 V and -40 C.
     - serious
     - The threshold is applied by the output resistors: R_OUT runs from VTHP to OUT and the
       matched R_OUTr from VTHN to OUTREF, so the comparator trips where OUT falls through
       OUTREF, and its inputs sit near 0.2 V at the trip point for every threshold. The
       comparator has a PMOS pair.
     - rows cmp_trip_ss_cold and cmp_delay_ss_cold (cmp_sweep at ss_cold, 50 to 400 mV).
       State: trip error met (6.0 mV); delay missed (0.74 ns against 0.5 ns, pending), while
       the channel's delay row is met at every corner.
   * - R4
     - Phase margin 20 to 40 deg with only 0.2 mA in the amplifier (FB pole near the
       crossover).
     - serious
     - 0.6 to 0.9 mA in the amplifier; every internal node of the amplifier is a diode
       node.
     - row phase_margin (loop) at every corner; static_power from cycle. State: met (at least
       59 deg; 2.5 mW at tt).
   * - R5
     - HV gate stress: drivers swinging VSS to VDDH exceed 3.3 V at 3.63 V.
     - serious
     - HV drivers swing between VDDH and VQL = max(VSS, VDDH - 3.0 V).
     - cycle and startup count an HV gate above 3.3 V or an LV node above 1.65 V as an
       error. State: no such error in cycle at any corner (highest HV gate 3.29 V at
       ff_cold).
   * - R6
     - VDDH up with VDD absent: VCAS from a VDDH divider kept HV2 on and current reached
       the unpowered VDD net.
     - serious
     - VCAS is made from a VDD-domain current; a VDD-presence detector in the VDDH domain
       holds MR off and MQ on.
     - row startup (VDDH first with VDD absent for 1 us, VDD removed first while ARM is low,
       VDD first): current into the VDD pin, errors. State: met at every corner, under 3 uA
       into the VDD pin at the end of each VDD-absent window.
   * - R7
     - ARM falling during the reset forced QON and RON on one edge, so MQ and MR conducted
       together.
     - minor
     - The interlock works both ways: MQ's driver waits for MR's gate to be low, and MR's
       for MQ's gate to be high.
     - row function_tt (train: ARM falling in the hold-off, the reset and the settle);
       every channel bench counts MQ and MR on together as an error. State: met in train,
       cycle and startup.
   * - R8
     - Input resistance 220 to 380 ohm with a loop gain of 10.
     - minor
     - gm3·A of at least 10 mS.
     - row rin_1mhz (rin prints the loop gain at 1 MHz) at every corner. State: met (at most
       134 ohm, ss_hot).
   * - R9
     - Jitter budget left out M6, M6r, the output resistors and the amplifier's e_n·C noise.
     - minor
     - Budget restated; amplifier input stage current has a floor.
     - row jitter (step prints the noise density at 100 and 500 MHz). State: met (at most
       13 ps, ss_hot).
   * - R10
     - CPU time of 4.6 million steps at a 1 ps step everywhere.
     - serious
     - A maximum step for each bench, coarse steps on supply ramps.
     - README, bench cost table. State: see the README.
   * - R11
     - DETC to MQ on takes about 1.3 ns at ss_hot, not 0.8 ns.
     - minor
     - Dead-time table restated.
     - cycle prints detc_to_mq_ns. State: 1.3 ns at tt, 2.1 ns at ss_hot; dead time met at
       every corner (at most 14.5 ns).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - S1
     - At 1.08 V with OUT idling 0.6 V below VDD, a 400 mV threshold needs OUT near 0 V,
       where M6 is in deep triode; the photon is never detected.
     - serious
     - Held for the plan, fixed by the threshold scheme of R3: OUT idles above OUTREF by
       the threshold and trips where it falls through OUTREF, near 0.2 V whatever the
       threshold.
     - cmp_sweep at ss_cold runs thresholds of 50, 150, 250 and 400 mV through the whole
       front end. State: fixed; the trip error is within 6.1 mV at every threshold.
   * - S2
     - VDDH at 3.63 V with VDD absent: VCAS at VSS and the anode at VDDH put 3.63 V across
       the gates of HV1 and HV2, and of the level-shifter cascodes.
     - serious
     - Without VDD, VCAS is switched to VQL, and the level-shifter cascode gates are made
       from VDDH (about 1.6 V) whether or not VDD is present.
     - startup counts every HV gate above 3.3 V as an error. State: fixed for the
       cascodes (VCAS is switched to VQL by the presence flag); startup met at every corner.
   * - S3
     - A 9 % current mismatch between the M6 and M6r paths gives about 54 mV between OUT and
       OUTREF, enough to fire DETC with no photon at a 50 mV threshold.
     - serious
     - Held. The offset is that of the M6 and M6r paths and of R_OUT and R_OUTr at the trip
       point. A project row holds cycle.errors at zero over 20 samples at a 50 mV threshold;
       better matching (larger M6 and M6r, which load FB) is not done yet.
     - row function_vth50_samples. State: still open, 4 of 20 samples miscount at 50 mV
       (pending); met over 20 samples at 100 mV.
   * - S4
     - The VRST buffer would be a feedback amplifier whose stability is never shown.
     - serious
     - Held. A plain diode-connected replica could not take the reset charge (VRST still
       87 mV high 2.5 ns into the reset at tt), so VRST became a local loop: a replica of
       the TIA input device at its current density drives a wide sink, with 15 pF and a
       series resistor for damping. Its loop gain is shown with and without the reset
       network as load.
     - rows vrst_phase_margin and vrst_phase_margin_loaded (vrst bench, every corner),
       vrst_recovery and vrst_level. State: met (at least 54 deg).

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - C1
     - Threshold offset under mismatch: the trip current at a 100 mV threshold ran from 24 to
       89 uA over 20 samples at tt (nominal 50 uA), because the threshold was the difference
       of two 0.7 V drops (M6 into R_OUT from VTHP, a bias replica M6R into R_OUTr from VTHN).
     - serious
     - XO, the drain of M6, reaches the comparator input OUT through 1 pF, and OUT and OUTREF
       are biased from VTHP and VTHN through 0.5 MOhm. A pedestal source takes two thirds of
       M6's idle current so that R_OUT runs to VDD. Mirror, pedestal and resistor mismatch
       move only XO's DC level. The comparator was resized for offset (sigma 2.9 mV). The
       clamp level FBREP was made three times larger, because after a long ARM-low period
       XO's step from the clamp level to the armed level is what the threshold meets.
     - rows trip_error_samples (rin, 20 samples), function_vth50_samples, delay_ss_hot_samples,
       jitter_ss_hot_samples, threshold_samples (cycle, threshold met by each photon).
       State: see the results table of the README.
   * - C2
     - Delay margin: 1.439 ns at ss_hot against 1.5 ns with no wire load inside the TIA.
     - serious
     - Estimated wire loads on XS, FB, X1, XK, XO, OUT and OUTREF (spice/tia.spice,
       tia_wires), also in the loop and rin benches, until the TIA was drawn and extracted.
       The comparator's mirror was shortened and its drivers widened, and DETC's load in the
       sequencer was cut.
     - row delay_margin (step, 1.35 ns at every corner). State: met with the drawn TIA,
       1.283 ns at ss_hot (step, --samples 0, extracted TIA).
   * - C3
     - Restore error read while the anode still moved; the anode sat 83 to 103 mV below idle
       until EN rose.
     - serious
     - The figure is the largest deviation from idle between MR fully off (RG - RM below
       0.4 V, after MR was on) and EN rising, with known-answer tests. MR's turn-off charge was
       reduced by timing the dummy's edge against MR's (reset driver).
     - row restore_error (cycle, 20 samples). State: see the results table.
   * - C4
     - HV gate stress at ff, 125 C, 1.32/3.63 V (MR at 3.38 V), and a stress check that left
       out most HV devices.
     - serious
     - One table of every HV device (gate against source and drain, 3.3 V) and of the LV
       devices that meet a VDDH-domain net or OUT (every pair of terminals, 1.65 V), from which
       the decks' saved vectors are written. Level-shifter loads three times wider, cascode
       gate lowered, VQL from a bandgap-referenced regulator, MR's gate charge to VSS.
     - every channel bench counts violations as errors; the crossing run (doc/crossings.rst).
       State: see the results table and the crossing table.
   * - C5
     - Blind re-arm window: an avalanche 4.5 ns before BUSY fell was timed at BUSY's fall.
     - serious
     - A comparator edge while DETC, EN and BUSY are high sets a requench latch that restarts
       the hold-off and blocks DET, so such an avalanche is quenched with no DET edge.
     - row rearm_window (rearm bench, every corner); the DET window of every channel check is
       1.5 ns. State: see the results table.
   * - C6
     - Benches started from typed-in initial conditions; VQL wandered through the run, and no
       row showed the VQL regulator's stability.
     - minor
     - Every channel run settles 2 us with ARM low and starts from that state; cycle prints
       VQL's drift over its idle window; a VQL loop bench.
     - row vql_phase_margin (every corner); cycle vql_drift_mv. State: see the results table.
   * - C7
     - Leaf schematics were grids of unconnected devices.
     - minor
     - tia_core and tia_amp drawn as circuits (devices in topology order, wired, ports as
       pins); their netlists were compared device for device before and after.
     - xschem netlists. State: tia_core and tia_amp done; rnet listed in signoff/pending.
   * - C8
     - Nothing showed that the kit's rppd makes 4kT/R in .noise.
     - minor
     - A test deck with an rppd of R_OUT's size.
     - tests/cases/rppd_noise.sp in make test: 8.037 nV/rtHz against 8.037 for 4kTR at 25 C.
   * - C9
     - Threshold pins shared by a column carried each channel's signal current.
     - minor (later work)
     - The pins now see only 0.5 MOhm of poly to a comparator input and carry no signal
       current; the column itself is later work.
     - the column's crosstalk row, not built.

Review of the AC-coupled threshold path
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - T1
     - The channel benches did not run: XK and X1 had become TIA ports and the decks and the
       stress table still named the inner nets.
     - serious
     - Net names in the stress table follow the ports.
     - every channel bench. State: fixed.
   * - T2
     - The threshold rises with the photon rate: charge flows through RA while XO is pulled
       down by each photon, mostly during the clamp, when FB is tied to FBREP and FBREP is
       lifted by 64 mV. At tt and 50 Mcps the threshold climbs from 93 to 152 mV over 64
       photons (161 mV steady, time constant 0.66 us); about +12 mV at 10 Mcps.
     - serious
     - Restore switches on OUT and OUTREF during BUSY were tried and removed, because XO still
       moves by about 0.1 V for 1.5 ns after BUSY falls. Not fixed.
     - rate prints the threshold met by each of its eight photons (threshold_at_photon_mv).
       State: open, listed in signoff/pending.
   * - T3
     - The threshold steps at every re-arm by the FB - FBREP mismatch times dXO/dFB (about 6):
       sigma about 22 mV, decaying with the 0.5 us coupling.
     - serious
     - FB replica three times larger (FB - FBREP sigma from 3.8 to 2.8 mV). The step matters
       after a long ARM-low period, when the clamp level has become the baseline.
     - rows threshold_samples and function_vth50_samples (cycle starts after 2 us of ARM low).
       State: open. Both miss in the CI runs of bcc087a and abcd00c (2 wrong outcomes in
       2 of 20 samples at 50 mV, thresholds 64 to 125 mV at 100 mV), see signoff/pending.
       Restore switches at arming were tried and removed (doc/failures.rst, Threshold step
       at arming).
   * - T4
     - After power-up OUT settles to VTHP with about 1 us, so a 100 uA photon is missed for
       1.5 to 2.5 us at ss_cold.
     - minor
     - None. The datasheet states the ready time.
     - startup arms 0.15 us after VDD with a 1 mA photon. State: open (stated).
   * - T5
     - XO headroom at a 400 mV threshold: the front-end trip error is 28 to 76 mV at ss_hot,
       ss_cold and ff, 125 C, 1.08 V.
     - minor
     - None yet.
     - cmp_sweep prints frontend_trip_error_mv_4. State: open.
   * - T6
     - The pedestal source is at the edge of saturation at ss_hot and at ff, 125 C, 1.08 V.
     - minor
     - None yet; its effect is in the trip-error figures.
     - rin over the corners. State: open.
   * - T7
     - VDD ripple reached OUT through XO but not OUTREF, which was held to VSS (0.53 to 0.65
       of the ripple at tt).
     - minor
     - CR was taken to VDD, so that OUT and OUTREF see the same coupling, and taken back to
       VSS after U1.
     - State: open.
   * - T8
     - OUT goes below VSS in an avalanche (-0.47 V at tt), and the stress check held it
       against VDD.
     - minor
     - OUT and OUTREF are held between the terminals of the comparator's input pair (peak
       about 1 V) instead of against the rails.
     - every channel bench. State: fixed.
   * - T9
     - The trip-error benches take OUT's idle level as exactly VTHP and leave out the dynamic
       terms of T2 and T3.
     - minor
     - cycle and rate print the threshold met by each photon, and a row holds it over 20
       samples.
     - row threshold_samples. State: see signoff/pending.

Review of the threshold path and the requench together
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - U1
     - Start-up at tt failed: with OUTREF's capacitor to VDD, OUTREF rose to 1.2 V with VDD
       and fell back through 0.5 MOhm; OUT - OUTREF was -170 mV at the first photon, DETC
       stayed high and the channel requenched for ever.
     - serious
     - OUTREF's capacitor back to VSS (T7 is open again). At power-up OUT then follows XO up
       and OUTREF stays low, so the comparator cannot fire.
     - row startup (every corner). State: see the results table.
   * - U2
     - Requench loop at a 50 mV threshold at ss_cold: EN rises in 1.3 ns through four series
       PMOS, FB overshoots FBREP by 20 mV and OUT dips by about 90 mV inside the blind window;
       with a 2.8 mV FB - FBREP offset and the coupling charged while armed, every EN rise
       trips DETC and the channel requenches every 13.5 ns.
     - serious
     - None yet (ignore DETC for the first ns after EN rises, or a faster EN edge with less
       charge on FB).
     - no bench charges the coupling while armed. State: open, in signoff/pending.
   * - U3
     - The threshold still rises with the photon rate (T2): +9 and +15 mV at 10 Mcps, +47 and
       +73 mV at 50 Mcps at ss_hot and ss_cold, 0.8 to 0.95 ps of DET per mV.
     - serious
     - None yet (a baseline restorer or a DC-coupled threshold path).
     - State: open, in signoff/pending.
   * - U4
     - The requench latch sets 250 to 340 ps after DETC while BUSY falls in 100 ps: for
       avalanche onsets in a 2.4 ps window just before BUSY falls, DET is a runt of 14 to
       186 ps or BUSY pulses low for 0.5 ns without DET.
     - minor
     - None yet (a faster set path, DET and BUSY gated until the latch has resolved).
     - State: open, in signoff/pending.
   * - U5
     - After ARM rises, the threshold is off by 5.9 mV per mV of FB - FBREP for about 0.5 us
       (sigma about 16 mV), because the coupling has settled at the clamp level.
     - minor
     - As T3: the larger FB replica.
     - row threshold_samples. State: in signoff/pending.

The reviewer also worked these cases with no fault: rearm_window at ss_cold (0 errors), a
photon in each phase at tt, two blind photons in a row, ARM falling during a requench, ARM
rising with a photon, the MQ and MR interlock through a requench, EN at the requench
latch's release, OUT below VSS (no junction on OUT), XO headroom for a 400 mV threshold in a
1 mA avalanche, the trip error over 20 samples at tt, and cycle at ss_hot and ss_cold.

Found after the reviews
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - P1
     - ARM high while VDD and VDDH come up: the sequencer starts in reset with RON high, so
       MR never turns on; no arming until ARM has been low.
     - minor
     - Datasheet: ARM low while VDD and VDDH come up.
     - Stated.
