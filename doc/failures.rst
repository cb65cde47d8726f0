Design failures
===============

Each entry is a failure met in simulation while the channel was built and then made
robust, with its cause and the fix that was taken. Figures are from schematic runs at the corner named.

TIA and bias
------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - rin 185 ohm at ss_hot
     - loop gain gm3·A too low; it scales with gm2 and the MP1:MP2 ratio
     - MP1:MP2 from 3:4 to 1:2, L 0.2 um for M3, MD and M6, PT sources at L 0.5 um, HV1 doubled
   * - phase margin 47 deg at tt
     - large PT source capacitance at XD with little current in MENA made a low pole
     - PT sources at L 0.5 um (half the drain capacitance), MENA from 16 to 8 um
   * - VRST offset below idle spread 29 to 34 mV over corners at one ratio
     - a density-ratio replica is proportional to temperature, and M2's drain follows VDD
     - replica at L 0.3 um against M2 at L 0.2 um, whose offset moves the other way with temperature
   * - XS reached 2.0 V during the quench
     - HV1 passes the anode edge up to about VCAS and nothing discharged XS
     - MXK ties XS to XK while EN is low, so the I_B sink holds both nodes
   * - amplifier fought the FB clamp (FB 21 mV above FBREP)
     - MP2 kept conducting while EN was low
     - MPU pulls X1 to VDD while EN is low
   * - X1 spiked to 1.66 V when EN rose
     - gate coupling through MENA
     - smaller MENA (1.57 V)
   * - VRST 126 mV high 2.5 ns after a 6.75 pC reset pulse
     - 3.7 pF on a diode biased at 150 uA recovers slowly
     - decoupling cut to 0.15 pF, so the diode takes the charge directly
   * - trip current at a 100 mV threshold from 24 to 89 uA over 20 samples at tt (nominal
       50 uA)
     - the threshold was the difference of two 0.7 V drops, M6 into R_OUT from VTHP and a
       bias replica M6R into R_OUTr from VTHN, so 1 % of current mismatch moved it by 7 mV
     - XO is AC-coupled to the comparator through 1 pF and both comparator inputs are biased
       from the threshold pins through 0.5 MOhm, so mirror and resistor mismatch no longer
       reach the threshold; trip error at 100 mV then -15.8 to +17.9 mV (rin, 20 samples),
       now dominated by the comparator offset (sigma 5.8 mV)
   * - front-end transimpedance 1.7 kOhm instead of 2 kOhm with R_OUT to VDD
     - the pedestal source (L 0.5 um) sat at 0.29 V of VDS with 24 kOhm of output
       resistance, in parallel with R_OUT
     - pedestal source at L 1 um and R_OUT 5 kOhm; trip error at a 100 mV threshold 1.4 to
       9.2 mV over the corners (rin)

Quench and reset drivers
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - both level-shifter latch nodes stuck near 1.9 V
     - the clamp PMOS had its body on VDDH, and body effect starved the pull-down
     - clamp body tied to its source
   * - both latch nodes settled near 0.9 V
     - the clamp stops at VQL + abs(VTP), above the NMOS threshold, so the latch NMOS held the wrong side
     - long, weak latch NMOS (0.5/2 um)
   * - static VDDH current of 225 uA
     - crowbar current from intermediate latch levels
     - partly cured by the two fixes above (125 uA)
   * - reset swing slow, RM rose to 1.6 V and MR saturated
     - D and MR too small for the anode charge
     - D from 40 to 120 um, MR from 100 to 160 um

Comparator, sequencer and delay
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - comparator delay 0.76 ns at tt
     - OUT idles far from the trip point, so a high-impedance first-stage output had to slew back
     - diode-loaded pair and a mirrored gain stage (0.43 ns)
   * - comparator trip error 18.6 mV at ss_cold with the inputs at 0.1 V
     - the pair's drains sat at an NMOS diode voltage, so the pair left saturation
     - folded cascode: PMOS pair into NMOS sinks near 0.23 V, cascodes into a PMOS mirror
   * - sinks of the folded cascode in triode (0.07 V)
     - a 1/1 um cascode-bias diode gave only 0.50 V
     - cascode-length diode over a 25 kOhm rppd
   * - folded cascode delay about 1.0 ns
     - the idle output fell to 0.1 V with the cascode in triode, and the inverter tripped near 0.65 V
     - output clamp at the cascode bias, low-trip first inverter, smaller cascodes and mirror
   * - comparator offset -10.4 to +7 mV over corners
     - the output trips at the inverter level, not at the mirror's balanced level, so the mirror sees a VDS difference
     - mirror length 0.3 um (-6.6 to +5.9 mV), at 0.08 ns of delay
   * - ng alone added no current
     - in this kit w is the total width of all fingers
     - width multiplied by ng
   * - every delay capacitor loaded the ramp whatever the code
     - switched to VSS, the floating bottom plates clamped below ground
     - transmission gates from the ramp, unused banks held at VDD
   * - delay 30 % slower inside the loop than alone
     - start edges kick the shared NB line
     - local 10 kOhm and 100 fF NB filter in each delay cell
   * - QON and RON both stuck high
     - odd number of inverters in the interlock buffer
     - two inverters
   * - DETC to DET 450 ps
     - six gates in the path
     - one complex gate for the hold-off latch (129 ps at tt)

VRST
----

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - VRST 87 mV high 2.5 ns into the reset at tt (145 mV at ss_hot), reset settling 42 mV
     - a diode-connected replica at 150 uA is about 190 ohm and recovers slowly from several pC
     - local loop: replica at the TIA input device's density driving a wide sink, 15 pF with a damping resistor
   * - first loop left a 45 mV shift at ss_hot
     - the sink could pull only 2.5 mA there
     - sink from 16 to 48 um
   * - level spread 36 to 63 mV over temperature
     - a density-ratio offset grows with temperature
     - replica at the input device's density, offset taken from a 27 mV resistor drop
   * - unloaded loop rang (impedance peak 150 to 217 ohm)
     - the internal pole sat near unity gain
     - 15 pF with a series resistor that sets a damping zero
   * - a larger decoupling capacitor (20 to 50 pF) made the shift worse
     - recovery time is the capacitance over the loop transconductance
     - kept at 15 pF

Quench and reset drivers, later passes
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - QON to MQ on 2.1 ns at tt, break-before-make 3.9 ns
     - the ratioed latch charged cascode and clamp capacitance through a weak pull-up
     - pulsed current-mirror shifter with clamped pull-down
   * - shifters never switched at ss_cold and half switched at ss_hot
     - the cascode gates sat at VDD, only 1.08 V at the slow corners
     - cascode gate VCG made from VDDH (about 1.6 V), LV drains stay under 1.33 V
   * - channel operating point in the wrong state (QON high, MQ off)
     - a pulsed shifter is set only by edges, so its DC state is free
     - a small level-following path in parallel with the pulses; the benches still start from the ARM-low state by initial conditions, because Newton does not find it from scratch
   * - VQL 1.2 V and crowbar of about 400 uA in the first shifter
     - ratioed cross-coupled latch with intermediate levels
     - replaced by the pulsed shifter
   * - VQL pumped to 0.9 to 1.1 V by the driver edges
     - the regulator's sink gate slewed at a few mV/ns
     - 1600x sink mirror, 120 um sink and a kick capacitor from VQL to the sink gate (peak about 0.88 V)
   * - 3.36 to 3.56 V gate-drain on the RGB inverter when the anode quenched
     - RGB rose about 0.3 V above VDDH by coupling
     - larger RGB inverter
   * - 27 uA per shifter at ss_cold
     - the clamp PMOS well, tied to the latch node, forward-biased its drain junction
     - wells on VDDH
   * - MR off and the reset delay out of step with the sequencer
     - MR turned on about 1.9 ns after RON (the interlock waits for MQ) and off 1.4 ns after it, so EN rose with MR still on
     - rdrv reports MR's state as MRS in the VDD domain; seq times the reset from MRS rising and releases EN after MRS falls
   * - anode pulled about 140 mV below VRST when MR turned off
     - MR's channel charge went to the high-impedance anode side
     - 90 um dummy on the anode driven by RGB

Whole channel
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - anode 113 to 150 mV below idle when BUSY fell, extra DET edges at re-arm (tt)
     - the reset delay was timed from RON while MR followed about 2 ns later, so EN rose with MR still on
     - reset timed from MRS, EN released after MRS falls
   * - anode dip of 150 mV at MR's gate mid swing, restore error -171 mV at tt
     - the charge-compensating dummy was driven one stage after MR
     - RGB from its own predriver, in step with RG (-45 mV at tt)
   * - anode and VRST pulled to 0.30 V during the reset at ss_cold (restore error -450 mV)
     - the NMOS-only FB clamp had 0.48 V of gate drive at 1.08 V and -40 C, so FB stayed high and M3 sank far more than I_B
     - FB clamp as a transmission gate
   * - step bench took 7 minutes, and its .noise operating point failed
     - a 1 ps maximum step over 15 ns on two channels; the noise copy's level shifters need initial conditions
     - 1 ps breakpoints only around the edge (20 ps elsewhere, 24 s); noise copy without the drivers, MQ's 33 fF drain as a capacitor, channel switched off by alter before .noise
   * - startup counted 13 uA into the VDD pin while VDD was absent
     - the check took the peak, which is the VDD-domain decoupling discharging into the falling pin (0.3 uA with VDD never up)
     - the check reads the mean over the last 20 ns of each VDD-absent window, where only current fed from VDDH remains; the peak is still printed
   * - after VDD came up with VDDH first, the channel never armed at ss_hot and ss_cold (startup)
     - the presence detector's feedback held the VDD-absent state against a sense current that is about 15 % lower at -40 C, so MQ stayed forced on and MR off, and the sequencer waited for MRS for ever
     - 2:1 sense mirror and a feedback device of L 16 um; VDDOK right at all four corners with VDD absent, up and removed
   * - 3.52 V from anode to VCAS for 0.37 us after VDDH came up without VDD (ff_cold)
     - VCAS followed VQL only through the 1.4 MOhm pull-down
     - HV switch from VCAS to VQL driven by the inverse of the presence flag
   * - step delay 2.9 ns at ss_hot and 2.4 ns at ss_cold
     - the bench's photon came at 10 ns, while the channel was still finishing the reset and settle that ARM rising starts (about 9 ns at the slow corners)
     - photon at 20 ns (1.42 and 1.27 ns)
   * - MR on and MQ off with VDD absent at ss_cold, while VDDOK was right
     - the 2 um device that forces rdrv's latch without VDD lost against the latch pull-down (widened in an earlier pass), and the interlock then held MQ off
     - force device 10 um
   * - 3.66 V gate to drain on the MR status device at ff_cold (hvdrv)
     - its drain node leaked to 0 V while MR was off
     - long keeper to VQL on that node (3.26 V)
   * - dead time 16.7 ns at ss_hot and 15.8 ns at ss_cold
     - buffer chains in the QON and RON paths, slow shifter edges, BUSY released through extra stages
     - one complex gate for QON and a NOR for RON, wider shifter pulses and mirrors, BUSY straight from ARMED (14.4 and 13.9 ns)
   * - MQ and MR on together for 1.5 to 2.5 ns while VDDH ramped up without VDD (startup, every corner)
     - the presence detector's output node had almost no capacitance and followed VDDH, so VDDOK read "present" during the ramp
     - small MIM capacitors that give the detector's nodes their VDD-absent state as VDDH rises
   * - no detection after the VDD-first power-up at ss_hot
     - the cascode gate bias VCG was fed 1 uA into 0.6 pF and took about 1 us to come up
     - VCG sources widened to about 10 uA
   * - anode 35 to 84 mV off idle at the first re-arm after power-up (ss_cold, ss_hot)
     - VCAS was charged by 5 uA into 0.5 pF and had not settled 250 ns after VDD
     - VCAS source 15 uA, its diodes widened to keep the same density

Robustness pass
---------------

These were met while the threshold was made independent of mismatch, the re-arm window
closed, the device stress check completed and the start state settled.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - OUT crossed OUTREF with no photon after re-arm when restore switches on OUT and OUTREF opened with BUSY (cycle, tt)
     - the loop lifts the anode from below idle after the reset, so XO was still 0.1 V above its idle level for 1.5 ns after BUSY fell, and the switches took that as the zero
     - switches removed again; the threshold rests on the coupling alone, and the FB replica was made three times larger so that the clamp level matches the armed FB better (sigma of FB - FBREP from 3.8 to 2.8 mV)
   * - late DET after an avalanche in the blind window (an avalanche 6 ns after a photon was timed when BUSY fell, 10 ns late)
     - DETC was only looked at while the channel was armed
     - a comparator edge while DETC, EN and BUSY are high sets a requench latch (RT) and a latch that blocks DET (SILENT); the hold-off restarts
   * - rearm bench: photon pairs too close at ss_hot
     - a requench cycle outlasted the 27 ns spacing, so the next first photon found the channel busy
     - pairs 30 ns apart
   * - level-shifter load VSG 3.48 V at ff_cold
     - the 8 um LV pull-down saturated the 4 um diode load, so DA fell almost to SA
     - loads and mirrors three times wider with the same ratios (2.99 V)
   * - LV pull-down drain SA at 1.76 V in the reset level shifter at tt
     - the cascode gate VCG (two HV diodes, about 2.0 V) let SA rise to VCG minus one threshold, and edges coupled above that
     - VCG diodes five times wider (1.46 V peak at tt)
   * - VQL 0.3 V high for more than 20 ns after each photon, MR not off when EN rose at ff_cold
     - the regulator's 1 uA pull-up slewed its sink gate at mV/ns, so the sink acted as a diode at a few uA
     - 10 uA pull-up, mirror at 10 times the stack, smaller kick capacitor
   * - restore error read while the anode moved at 1 V/ns
     - the figure was taken where MR's gate crossed half its swing
     - largest deviation from idle between MR fully off (after it was on) and EN rising
   * - VQL start value 0.3 V off its settled level at ff_cold
     - typed-in initial conditions
     - every channel run first settles 2 us with ARM low and starts from that state
   * - comparator: resistor-loaded preamp with a PMOS second stage, 0.9 to 1.6 ns at ss_cold
     - a gain of 2.6 only half steered the second stage, which slewed from a rail
     - folded cascode kept
   * - comparator: folding sinks at L 2 um fell into triode at ss_hot
     - 0.26 V of VDS against 0.32 V of saturation voltage
     - sinks at L 0.8 um
   * - comparator: offset sigma 2.35 mV version pushed the channel delay to 1.695 ns at ss_hot
     - larger mirror and sinks slowed the first stage
     - 200 uA pair over 50 uA cascodes, sinks 30u/0.8u, mirror 12u/0.4u: sigma 2.94 mV, delay row kept
   * - RG overshot VDDH by about 90 mV at MR's turn-off
     - X2's rising edge coupled through the output pair before its pull-down conducted
     - a 48 um HV PMOS starts RG's fall from X1, one stage earlier
   * - restore error 85 mV at tt
     - RGB led RG, so the dummy took its charge while MR still tied the anode to VRST, and MR's turn-off charge then stayed on the anode
     - dummy pull-down at 8 um, so that RGB crosses RG mid-swing (64 mV at tt in the reset driver's runs; at 6 um the anode dipped after MR was off, at 10 to 12 um RGB led again)
   * - EN rose before MR was fully off at ff_cold and ff, 125 C, 1.32/3.63 V
     - RG's low level is VQL, and VQL jumped by about 0.3 V with the drivers' charge
     - a cascode sends most of MR's gate charge to VSS instead of VQL; ff_cold still loses this race by about 1 ns with the bandgap-referenced VQL (listed in signoff/pending)
   * - VQL level 0.52 V at tt against a target of 0.3 V, 0.40 V at ff, 125 C, 3.63 V against 0.63 V
     - the diode stack that set VDDH - VQL drifted with process and temperature
     - bandgap cell on VQL with a resistor divider from VDDH, set for VDDH - VQL of 2.92 V (2.91 to 2.94 V over corners and crossings)
   * - quench latch settled in the wrong state with the first bandgap netlist
     - its emitter nets were named EA and EB, which already belonged to the level shifter
     - unique net names after listing every label in the leaf
   * - VQL went to VDDH at power-up
     - with no current in the bandgap core nothing pulled VQL down
     - start device from VQL to the sink gate, off once VQL is regulated
   * - channel operating point failed with NaN at ss_hot
     - the HBT self-heating node floated
     - npn13G2v_5t with its thermal node on VSS

Layout
------

These were met while tia_core, tia_amp and rnet were drawn with Magic scripts and checked
with the kit's KLayout DRC deck and signoff's LVS.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - every device of a leaf drawn on top of the others
     - the kit's Magic generators reset the box to the origin before drawing
     - each device in its own cell, placed with getcell
   * - vias refused as narrower than 0.2 um
     - under `units microns` the via generator reads the box in internal units
     - internal units around the call
   * - LVS found five NMOS instead of four in tia_amp, one with a floating source, and an M1.b notch
     - the SS bar stopped 0.01 um short of M2's outer source stripe
     - the bar covers the outer stripes
   * - LVS: a device reached the rest of its net only through the substrate (tia_core)
     - the matched row's VSS (source bar, ptap strip, clamp ring) had no metal path to the rail
     - Metal1 tie and a via stack to the rail
   * - pSD.i, pSD.j and pSD.j1 in tia_core and rnet (29 errors in rnet)
     - gates contacted at one end only left the PMOS pSD edge and the HV guard ring too close to the poly ends (0.22 um against 0.40 um inside ThickGateOx)
     - gates contacted at both ends
   * - M2.b notches in tia_core
     - gate-row extensions a little shorter than the generator's Metal2 gate row
     - one bus taller than the row, over its whole length
   * - M2.d, M3.d and M4.d
     - lone pads in via stacks and on the resistor heads under minimum area
     - wider pads
   * - M1.c1, M1.a, M1.b and M1.e in rnet
     - gate exits cut through the guard ring's metal left contacts without end cap, the metal painted back overlapped the ring band, and a VSS plate ran 0.21 um from MD's gate strap
     - 0.6 um cleared either side of each exit and painted back exactly on the band, the plate joined to the ring through three 0.3 um necks
   * - rin void on the extracted TIA
     - the bench probed device currents (@n.xtia.xcore.xm6...), which an extracted netlist renames
     - the three probes removed (no row used them)
   * - rnet's own configuration could not find bias and rdrv
     - the settling bench drives the network from the reset driver and the bias cell
     - their schematic netlists included in rnet.toml's [spice]
   * - tia_amp's gain bench read 0.002 to 1.6
     - the 1 GOhm bias resistor from X1 to XS fought the 1 GOhm shunt that every node gets, which halved XS
     - 1 MOhm
   * - the planted I_B fault no longer failed rin_1mhz once the TIA was drawn (CI run of bcc087a)
     - the patch changed MIB in the schematic only, and the channel benches simulate the extracted layout, which kept 15 fingers
     - the patch changes the layout script alike (5 fingers); rin at ss_hot then 177.5 ohm with the fault

VQL at ff_cold and at power-up
------------------------------

The function and re-arm rows miss at ff_cold because EN rises while RG - RM is still
0.48 to 0.5 V (fully off is below 0.4 V). VQL rests at 0.715 V and MR's source at
0.416 V, and each driver event lifts VQL by 0.1 to 0.2 V, which then decays with 3 to 4 ns.
The attempts below were each run on cycle at ff_cold with --samples 0 (schematic).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Attempt
     - Result
     - Reading
   * - XCQ doubled (70 x 100 um, m = 2)
     - 2 errors; each kick smaller (+0.13 V at RG's fall) but VQL 0.81 V before it
     - the recovery is set by the sink's gm, so a larger capacitor only slows it
   * - XCK from 30 x 30 to 60 x 60 um
     - 3 errors, MQ and MR overlapped 554 ps
     - stronger coupling of VQL into the sink's gate overdrives the loop
   * - PMOS cascodes sending QG's and RGB's falling charge to VSS, as MW1 and MW2 do for RG
     - 2 errors, VQL within 10 mV of the run without them
     - VQL also rises when QG rises, so crowbar current in the large final inverters, not gate charge, dominates
   * - PMOS follower from VQL to VSS, gate on a filtered replica level (about 40 uA standing)
     - 2 errors, no visible change
     - its gm at that current is far below what 1.5 pC per event needs in 1 ns

A second pass split VQL's return with a 0 V source on each device in a copy of the netlist
(cycle at ff_cold). The charge into VQL is about 2.0 pC when QG falls (XMD6 1.4 pC), 3.1 pC
when QG rises (qdrv's XMZ1 1.5 pC, rdrv's XMX4 0.7 pC and XMC2 0.55 pC), 1.5 pC when RG rises
and 3.7 pC when RG falls (XMX6 1.3 pC, rdrv's XMZ1 1.1 pC and XMZ3 0.9 pC). Gate charge of
the next stages dominates, and crowbar current is the smaller part. The sink's gate follows
VQL only through XCK and then settles at the error amplifier's microamp current, so the
recovery takes 3 to 4 ns whatever is added around it. VQL when EN rises, against 0.91 V
without a change:

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Attempt
     - VQL at EN
     - Reading
   * - break-before-make: a series PMOS gated by YB on rdrv's X1 and X3 and on qdrv's X1
     - 0.891 V
     - crowbar charge about 0.4 pC less per edge
   * - XRA5 twice as wide, so the sink idles at twice the current
     - 0.884 V
     - not enough
   * - PMOS follower clamp at 9 uA standing, then with a x20 NMOS mirror into a shunt
     - 0.905 V, 0.894 V
     - not enough
   * - XMA7 and XCK three times larger
     - about 1.0 V
     - worse
   * - XCQ, XRA5 and XCK each twice as large
     - 0.928 V
     - kicks halved, but VQL 0.80 V before the photon

What is missing is a fast local loop between VQL and the sink's gate with more gain than
XCK, which is a change of the regulator's architecture and was not built.

With VDD absent and VDDH at 2.97 V (startup at ss_cold), VQL rises to 0.74 V with VDDH and
decays over microseconds, because the sink's gate is held near 0.71 V by the diode XMA6
while the sink's threshold at ss and -40 C is higher. RG follows VQL and RM is at 0.07 V, so
RG - RM reaches the 0.7 V that counts as MR on. XMA6 at 0.3/20 um instead of 0.3/5 um gave
the same 2 errors (startup at ss_cold, schematic), and 200 kOhm under XMA6 changed nothing,
so XMA6 does not hold the sink's gate. The error amplifier's output devices at four times
their width (XMA4 8 um, XMA5 16 um) let VQL reach its 0.05 V target by about 0.8 us instead
of staying near 0.35 V, but the 0.735 V peak at 0.2 us remained, and MQ and MR still
overlapped for 12.2 ns after VDD arrived with VQL already settled, so that change was not
kept.

The overlap was then found not to be at VDD's arrival at all. In the ss_cold run it falls
between 0.196 and 0.210 us with VDD still absent, the same window in which RG - RM passes
0.7 V while MQ is on as intended. The cause is RA5, whose idle pull-up keeps charging VQL
while VDDH rises and before the bandgap core regulates. MA10, a 2/0.5 um HV PMOS in series
with RA5 and gated by VDDOKB, switches that pull-up off while VDD is absent: VQL then peaks
at 0.488 V, RG - RM at 0.484 V, and startup at ss_cold and ss_hot gives 0 errors (startup,
--samples 0, drawn TIA and reset network). At ff_cold with VDD absent VDDH - VQL peaks at
3.10 V instead of 3.02 V, inside 3.3 V. In the CI run of commit 7104158, however, the step
bench's operating point failed at ss_cold and ff_cold with MA10 in place ("timestep too
small"), while a step run at ss_cold without it got past the operating point, so MA10 was
taken out for a while.

The failing analysis was the step bench's `.noise` operating point, which solves the
unpowered channel (its supplies switched to 0 after the transient) together with the
powered noise copy of the front end. Each converges alone in an operating-point deck at
ss_cold; together they failed every gmin method, and without MA10 only source stepping had
got through, because VQL is then tied to VDDH only through the 590 kOhm divider instead of
RA5's 27 kOhm. MA10 and RA5 in the other order, 1 MOhm from VDDOKB to VDDH and 10 MOhm from
RP to VDDH changed nothing. A `.nodeset` on the noise copy's bias and TIA nodes, at the
values of its own converged state, lets it converge by gmin stepping at every corner, and
MA10 is back: step at ss_cold 1.173 ns, ff_cold 0.898 ns, ss_hot 1.283 ns, and startup
0 errors at ss_cold and ss_hot (--samples 0, drawn TIA and reset network).

Delay margin at ss_hot
----------------------

The step bench at ss_hot gave 1.479 ns against the project's 1.35 ns once the TIA was drawn.
The TIA reaches the trip point 648 ps after the step; the comparator's first stage took
530 ps after that, Z to DETC 132 ps, DETC to DETB 78 ps and DETB to DET 92 ps (schematic
comparator and sequencer, extracted TIA, --samples 0). A comparator-only deck driven by the
ss_hot step's OUT and OUTREF and loaded like DETC, outside the repository, matched the step
bench within 3 ps and was used for the trials marked "comparator deck".

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - first stage 530 ps after the crossing
     - the mirror's PD node at L 0.4 um (about 100 fF of gate) delayed MP2 by about 150 ps, and Z and DETC had weak drivers
     - mirror 6u/0.2u, MI1N 4 um, MI2P 10 um: 1.317 ns
   * - DETC to DET 210 ps
     - DETC carried about 16 um of PMOS gate in five sequencer gates that only need to rise while ARMED is low, where ARMED's PMOS already pulls them up
     - 1 um PMOS on DETC in those gates, DETB stack 8 um, DET inverter 4/8 um: 1.283 ns
   * - tail current 300 uA with 150 uA sinks, 211 ps slower (comparator deck)
     - the pair's current exceeded the sinks
     - kept at 200 uA (300 uA with 225 uA sinks gained only 25 ps for 160 uA)
   * - a weak long-channel MI1P for a lower trip level gained nothing (comparator deck)
     - Z falls only as MI1N's current grows with Y
     - dropped
   * - the Y clamp raised by 0.1 V gained 70 ps but gave 28 mV of offset at ss_hot (comparator deck)
     - the clamp leaks at the trip point
     - dropped
   * - comparator offset sigma from 2.68 to 3.08 mV (rin at tt, 20 samples)
     - the shorter mirror trades matching area for speed
     - accepted: the trip error over 20 samples stays within -9.8 to +8.3 mV against 15 mV

The crossings rerun after these changes found the comparator's trip error over 50 to
400 mV at 12.0 mV (tt, 125 C) and 16.2 to 16.7 mV (ff, 125 C) against 10 mV, where the
earlier comparator gave at most 6.3 mV, so the change roughly doubles the systematic offset
when hot. It is listed in signoff/pending. Three changes were then run on cmp_sweep
at tt, 125 C and at ff, 125 C, 1.08 V (benches/crossings.toml, --samples 0, on commit
fa54368), against 12.0 and 16.7 mV of trip error and 0.58 and 0.56 ns of slowest delay at
50 mV overdrive without them:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Change
     - Trip error (mV)
     - Slowest delay (ns)
   * - mirror at L 0.3 um (9u, 3 fingers)
     - 11.0, 15.7
     - 0.74, 0.74
   * - MI1P 1.0 um instead of 0.5 um, so that Y trips higher, nearer PD
     - 6.8, 9.1
     - 0.62, 0.61
   * - MI1P 1.5 um
     - 4.9, 6.4
     - 0.65, 0.64

The offset follows the level at which Y trips the first inverter (low since MI1N is 4 um,
against PD), not the mirror's length. Raising that level costs 40 to 70 ps of comparator delay, and the
channel delay at ss_hot over 20 samples already reaches 1.459 of its 1.5 ns, so none of
the three was kept.

Threshold step at arming
------------------------

After 2 us with ARM low the coupling CC takes the clamp level of XO as its baseline. When
EN first rises, XO moves to its armed level by about 6 times FB - FBREP, and OUT follows it
for the 0.5 us of the coupling. In sample 3 of the 50 mV cycle (tt) OUT fell 49 mV when EN
rose, so the comparator fired 13.3 ns into the run with no photon, and the photons met a
threshold of 10.7 mV (run `cycle --corner tt --samples 3 --at vth=0.05` on commit bcc087a,
drawn leaves extracted). The comparator's own offset at tt is 2.9 mV (rin), so the replica
mismatch carries this case.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Attempt
     - Result
     - Cause
   * - FB replica three times larger
     - FB - FBREP sigma from 3.8 to 2.8 mV; thresholds 64 to 125 mV at a 100 mV setting over 20 samples (CI run of bcc087a)
     - the step shrinks with the square root of the area only
   * - NMOS switches (2u/0.13u) holding OUT at VTHP and OUTREF at VTHN while ARM is low and until EN has been high for one reset-timer delay, released by a latch that ARM clears (a leaf of its own, not kept)
     - worse: thresholds 16.6 to 28.1 mV at a 50 mV setting at tt, -5.4 mV in sample 3, 8 wrong outcomes in sample 2 (same run, with the leaf)
     - with OUT held, XO's pole drops to R_OUT times CC, about 5.5 ns, so XO was still 42 mV from its armed level when the switches opened 2 ns after EN, and OUT followed it. Holding for four of those time constants would blind the channel until about 30 ns after ARM, later than the step bench's photon
   * - TIA left closed-loop while ARM is low, with the anode cascodes off, so that FB needs no replica
     - not built
     - a change of the bias and cascode architecture
   * - a switch in series with CC, open while ARM is low, so that the coupling keeps the charge of the last armed state
     - not built
     - the coupling's floating plate has no defined charge before the first arming after power-up (the bench's operating point puts it at 0 V), so that arming would see up to 0.8 V of offset for microseconds
   * - M3 as a diode fed by I_B during the clamp instead of the replica
     - not built
     - M3's drain sits at a different level when armed (about 9 mV of systematic error at L 0.2 um, 54 mV at XO), and the quench current reaches XK through HV2

Channel model
-------------

Model bench runs at tt unless a corner is named (``signoff sim signoff/pickup.toml model``,
tia_core, tia_amp and rnet extracted).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - the busy latch of the model never cleared, DET stayed at 1.18 V after the first photon
     - the phase stopped rising as the latch began to clear, and settled where the clear
       balanced the set
     - the phase keeps rising once past 1 and falls back only when the latch is clear
   * - the model re-triggered 1.5 ns after re-arming
     - the quench drive was the latch state times its conductance, so 1 % of latch left
       0.14 mA of pull towards VDDH and lifted the anode 13 mV above idle
     - the quench and reset drives switch on a steep function of the latch around half
   * - the sense current into the TIA gave no usable two-pole fit above 1 GHz
     - the current into the TIA pin has a zero near 2.5 GHz, where the cascode's own
       capacitance takes the current
     - the fit uses the transfer from the anode current, with the model's own input pole
       (rin with the anode loads) taken out
   * - model 134 ps fast on the step
     - a fit of f0 at the 90 degree point missed the extra phase lag below it (5 degrees at
       250 MHz)
     - least-squares fit of f0 and q from 30 MHz to a tenth of the transimpedance (121 ps)
   * - model still 121 ps fast
     - the latch regenerated at 0.36 of the logic lag's swing, so the model's comparator
       to DET delay was 27 ps against 79 ps in the transistors
     - a steeper latch, which sets at about half (41 ps at tt, 19 to 43 ps at the four
       corners)
   * - no comparator fit: delay ratio 2.23 between 23 and 103 mV of overdrive
     - a comparator that relaxes towards tanh(u / vs) gives at most about 2.1
     - the comparator integrates tanh(u / vs), held within -1 and 1 by a c^9 term
   * - the M6 fault was not counted in the CI run of d7063eb: model_delay_own had no value
       with the fault instead of failing
     - with M6 halved the transimpedance falls from 1.95 to 0.38 kOhm, so neither the
       transistors nor the model fire on the 100 uA step; the bench stopped because it took
       the sequence timings from that step, and the model's delay had no crossing
     - the sequence timings come from a 1 mA avalanche, and a model with no DET on the step
       reports the rest of the run as its delay, a lower bound (39.9 ns with the fault at tt)
   * - the M6 fault's layout extracted M6 as diodes (gate on XO), then shorted FB to XO
     - narrower fingers with the straps at their full-width offset put the drain via
       against the gate contact
     - the fault patch moves the straps of the narrower fingers in; lvs matches in the
       fault copy (its drc does not)

Drawing the leaves
------------------

Each leaf was redrawn as a circuit and checked by comparing its netlist, sorted line by
line, with the netlist before.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - dly: T1 joined to E0B and T2 to E1B in the first drawing
     - one bit's output stub and the next bit's input stub shared an end point
     - bit blocks 720 apart instead of 600
   * - cmp: TAIL, D1, D2, PD, Y and Z netlisted as net1, net2 and so on
     - xschem takes a net name from a label or pin instance, not from the lab attribute of a wire
     - one lab_wire on each internal net
   * - rdrv: SO shorted to MRS
     - a coordinate edit moved MU4 and MU5 onto the column of MU6 and MU7, and a wire along a
       column joins every pin it passes
     - the coordinates set back, found by the netlist comparison before netlisting the channel
