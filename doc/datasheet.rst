auralidar-pickup datasheet
==========================

The channel is a time-resolving active quench circuit for one stacked low-voltage SPAD on
IHP SG13G2. An active-shunt-feedback TIA behind sg13_hv cascodes holds the anode at about
0.48 V and senses the avalanche current. Its output XO reaches the comparator through a
1 pF coupling capacitor as the pair OUT and OUTREF, which sits on the threshold pins
through 0.5 MOhm, so the comparator fires when the TIA output has moved by the threshold.
A static CMOS sequencer then clamps the TIA, quenches the anode to VDDH with the sg13_hv
switch MQ, holds off, resets the anode onto VRST (a replica of its idle level) through MR,
R and D, and re-arms. The hold-off, reset and settle times come from three current-starved
delay lines; the hold-off has a minimum (HOMIN) and a 3-bit trim. All sequencing is done by
transistors. Every figure below comes from ngspice. The TIA (tia_core and tia_amp) and the
reset network (rnet) are simulated from their extracted layouts (capacitance only), the
other six leaves from their schematics, and the Verilog-A model of the channel
(``models/pickup.va``) gives the model rows and the records; each row names its source.

Block diagram
-------------

::

                                            VTHP VTHN
                                              |   |
   ANODE --+--[tia_core]--OUT, OUTREF------->[ cmp ]--DETC-->[ seq ]---> DET, BUSY
   (SPAD)  |    ^     |                                      | | ^ ^ <--- ARM, HOMIN, HOTRIM
           |  FB|     |XS                         EN <-------+ | | |
           |    |     v                                        | [ dly ] x3 (hold-off, reset, settle)
           |   [tia_amp]                               QON, RON|
           |                                                   |
           +---------------------[ qdrv: level shifter, MQ ]<--+
           |                                                   |
           +--[ rnet: MR, R, D ]<--RG--[ rdrv ]<-----------------+
                     |
                   VRST (replica of the idle anode level)

   bias: IBIAS -> mirror currents, VCAS, VRST, FBREP; qdrv: VQL, VDD presence

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - ANODE
     - inout
     - 0 to VDDH
     - SPAD anode: avalanche current in, quench and reset out
   * - DET
     - out
     - VDD
     - rises at detection (the timing edge), high for the hold-off
   * - BUSY
     - out
     - VDD
     - high from detection until re-armed, and while ARM is low
   * - VTHP, VTHN
     - in
     - VTHN 0.2 V, VTHP = VTHN + threshold
     - threshold V(VTHP) - V(VTHN), 50 to 400 mV; each pin sees 0.5 MOhm of poly to a comparator input and carries no signal current
   * - ARM
     - in
     - VDD
     - high arms; low holds the anode at VDDH and resets the sequencer; must be low while VDD and VDDH come up, and rise only after both are within their ranges
   * - HOMIN
     - in
     - VDD
     - high selects the minimum hold-off
   * - HOTRIM[2:0]
     - in
     - VDD
     - hold-off extension when HOMIN is low, monotonic in the code
   * - IBIAS
     - in
     - about 0.6 V
     - 10 uA reference current into the pin
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - core, sg13_lv devices only
   * - VDDH
     - supply
     - 2.97 to 3.63 V
     - quench, sg13_hv devices only
   * - VSS
     - supply
     - 0 V
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - VDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - VDDH
     - 2.97 V
     - 3.3 V
     - 3.63 V
   * - Temperature
     - -40 C
     - 25 C
     - 125 C
   * - IBIAS, into the pin
     -
     - 10 uA
     -
   * - V(VTHN)
     -
     - 0.2 V
     -
   * - Threshold V(VTHP) - V(VTHN)
     - 50 mV
     - 100 mV
     - 400 mV
   * - SPAD anode capacitance
     -
     - 2 pF
     -

Each threshold pin sees 0.5 MOhm of poly to a comparator input and carries no signal
current, so several channels can share the threshold lines. The comparator inputs sit at
V(VTHN) at the trip point for every threshold. The comparator trips when the TIA output
XO has fallen by the threshold over the coupling (0.97), with k·R_OUT about 2 kOhm, so the
current threshold follows the sheet resistance of rppd (R_OUT is about 5 kOhm).

Results
-------

.. results begin
Figures from the spec check of `bash .ci/run` in a fresh clone of commit 2be3c11 (2026-12-21). signoff calls a row 'on the schematic' while any leaf of its bench is a schematic; the source names the leaves that were simulated from their extracted layouts.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Status
     - Source
   * - rin_1mhz: Input resistance at 1 MHz, 2 pF anode
     - at most 150
     - 132.63
     - ohm
     - ss_hot
     - 92.99
     - 132.6
     - 95
     - 70.79
     - met on the schematic
     - tia_amp, tia_core extracted, other leaves schematic
   * - phase_margin: TIA loop phase margin, 2 pF anode
     - at least 50
     - 62.147
     - deg
     - ff_cold
     - 64.77
     - 68.53
     - 65.38
     - 62.15
     - met on the schematic
     - tia_amp, tia_core extracted, other leaves schematic
   * - delay: Delay from a 100 uA step (200 ps rise) to DET, 100 mV threshold
     - at most 1.5
     - 1.283
     - ns
     - ss_hot
     - 1.037
     - 1.283
     - 1.173
     - 0.8984
     - met on the schematic
     - rnet, tia_amp, tia_core extracted, other leaves schematic
   * - jitter: Electronic jitter estimate (rms noise over slope at a 100 mV threshold), 100 uA step
     - at most 20
     - 6.932
     - ps
     - ss_hot
     - 6.532
     - 6.932
     - 5.587
     - 6.519
     - met on the schematic
     - rnet, tia_amp, tia_core extracted, other leaves schematic
   * - dead_time: Dead time at minimum hold-off, 1 mA avalanche
     - at most 15
     - 14.1
     - ns
     - ss_cold
     - 10.53
     - 13.95
     - 14.1
     - 8.134
     - met on the schematic
     - rnet, tia_amp, tia_core extracted, other leaves schematic
   * - restore_error: Anode restore error before trim, 20 mismatch samples
     - at most 150
     - 80.83
     - mV
     - tt sample 11
     - 80.83 (worst sample)
     - not run
     - not run
     - not run
     - met on the schematic
     - rnet, tia_amp, tia_core extracted, other leaves schematic
   * - static_power: Static power from VDD and VDDH
     - at most 4
     - 3.247
     - mW
     - tt
     - 3.247
     - not run
     - not run
     - not run
     - met on the schematic
     - rnet, tia_amp, tia_core extracted, other leaves schematic
   * - function: Photon cycle: detect, quench, reset, re-arm, detect again (wrong outcomes)
     - at most 0
     - 2
     - 
     - ff_cold
     - 0
     - 0
     - 0
     - 2
     - missed on the schematic
     - rnet, tia_amp, tia_core extracted, other leaves schematic
   * - function_tt: Photon train over every mode and trim code (wrong outcomes)
     - at most 0
     - 0
     - 
     - tt
     - 0
     - not run
     - not run
     - not run
     - met on the schematic
     - rnet, tia_amp, tia_core extracted, other leaves schematic
   * - startup: Power-up in both supply orders, then arm and detect (wrong outcomes)
     - at most 0
     - 1
     - 
     - ff_cold
     - 0
     - 0
     - 0
     - 1
     - missed on the schematic
     - rnet, tia_amp, tia_core extracted, other leaves schematic
   * - model_delay: Model delay against the transistor circuit, 100 uA step, 100 mV threshold
     - at most 100
     - 42.66
     - ps
     - ff_cold
     - 39.91
     - 21.19
     - 14.83
     - 42.66
     - met on the schematic
     - model, parameters from rnet, tia_amp, tia_core extracted, other leaves schematic
   * - rate_50mcps: Photons at 50 Mcps sustained without a missed restore (missed restores)
     - at most 0
     - 0
     - 
     - tt
     - 0
     - 0
     - 0
     - 0
     - met on the schematic (stretch)
     - rnet, tia_amp, tia_core extracted, other leaves schematic
   * - model_delay_own: Model delay from a 100 uA step to DET, 100 mV threshold, with the parameters of the corner
     - at most 1.5
     - 1.262
     - ns
     - ss_hot
     - 0.9972
     - 1.262
     - 1.158
     - 0.8557
     - met on the schematic
     - model, parameters from rnet, tia_amp, tia_core extracted, other leaves schematic
   * - rearm_window: Photons across hold-off, reset, settle and re-arm: late, blind or missed DET edges, unquenched avalanches, no re-arm (wrong outcomes)
     - at most 0
     - 2
     - 
     - ff_cold
     - 0
     - 0
     - 0
     - 2
     - missed on the schematic
     - rnet, tia_amp, tia_core extracted, other leaves schematic
   * - reset_settle_tt: Reset network alone: anode minus VRST 2.5 ns after MR turns on
     - at most 15
     - 7.7449
     - mV
     - tt
     - 7.745
     - not run
     - not run
     - not run
     - met on the schematic
     - rnet extracted, other leaves schematic
   * - reset_settle: Reset network alone: anode minus VRST 3.5 ns after MR turns on
     - at most 15
     - 4.5003
     - mV
     - ss_hot
     - 0.5689
     - 4.5
     - 1.301
     - 0.08395
     - met on the schematic
     - rnet extracted, other leaves schematic
   * - cmp_trip_ss_cold: Comparator trip error over thresholds of 50 to 400 mV, 1.08 V and -40 C
     - at most 10
     - 2.7353
     - mV
     - ss_cold
     - not run
     - not run
     - 2.735
     - not run
     - met on the schematic
     - tia_amp, tia_core extracted, other leaves schematic
   * - cmp_delay_ss_cold: Comparator delay at 50 mV overdrive, 1.08 V and -40 C
     - at most 0.5
     - 0.70094
     - ns
     - ss_cold
     - not run
     - not run
     - 0.7009
     - not run
     - missed on the schematic
     - tia_amp, tia_core extracted, other leaves schematic
   * - function_vth50: Photon cycle at the lowest threshold, 50 mV (wrong outcomes)
     - at most 0
     - 0
     - 
     - tt vth=0.05
     - 0
     - not run
     - not run
     - not run
     - met on the schematic
     - rnet, tia_amp, tia_core extracted, other leaves schematic
   * - function_vth50_samples: Photon cycle at the lowest threshold, 50 mV, over 20 mismatch samples (wrong outcomes)
     - at most 0
     - 10
     - 
     - tt vth=0.05 sample 11
     - 10 (worst sample)
     - not run
     - not run
     - not run
     - missed on the schematic
     - rnet, tia_amp, tia_core extracted, other leaves schematic
   * - vrst_phase_margin: VRST regulator loop phase margin, reset network off
     - at least 50
     - 53.668
     - deg
     - ff_cold
     - 61.66
     - 71.1
     - 60.04
     - 53.67
     - met on the schematic
     - tia_amp, tia_core extracted, other leaves schematic
   * - vrst_phase_margin_loaded: VRST regulator loop phase margin, reset network on (125 ohm and 2.4 pF)
     - at least 50
     - 55.601
     - deg
     - ff_cold
     - 62.18
     - 70.45
     - 60.3
     - 55.6
     - met on the schematic
     - tia_amp, tia_core extracted, other leaves schematic
   * - vrst_level: VRST below the idle anode
     - at least 30, at most 60
     - 53.754
     - mV
     - ss_hot
     - 46.13
     - 53.75
     - 40.6
     - 44.05
     - met on the schematic
     - tia_amp, tia_core extracted, other leaves schematic
   * - vrst_recovery: VRST shift 2.5 ns after a reset charge of 1 or 4.6 pC
     - at most 5
     - 0.8094
     - mV
     - ss_hot
     - 0.7787
     - 0.8094
     - 0.2105
     - 0.3676
     - met on the schematic
     - tia_amp, tia_core extracted, other leaves schematic
   * - vql_phase_margin: VQL regulator loop phase margin, ARM low
     - at least 50
     - 88.258
     - deg
     - tt
     - 88.26
     - 147.1
     - 115.9
     - 88.55
     - met on the schematic
     - schematic
   * - trip_error_samples: Trip error at a 100 mV threshold, 20 mismatch samples (front end and comparator)
     - at least -15, at most 15
     - -5.1854
     - mV
     - tt sample 9
     - -5.185 (worst sample)
     - not run
     - not run
     - not run
     - met on the schematic
     - tia_amp, tia_core extracted, other leaves schematic
   * - delay_ss_hot_samples: Delay from a 100 uA step to DET at ss_hot, 20 mismatch samples
     - at most 1.5
     - 1.44
     - ns
     - ss_hot sample 7
     - not run
     - 1.44 (worst sample)
     - not run
     - not run
     - met on the schematic
     - rnet, tia_amp, tia_core extracted, other leaves schematic
   * - jitter_ss_hot_samples: Jitter estimate at ss_hot, 20 mismatch samples
     - at most 20
     - 8.298
     - ps
     - ss_hot sample 16
     - not run
     - 8.298 (worst sample)
     - not run
     - not run
     - met on the schematic
     - rnet, tia_amp, tia_core extracted, other leaves schematic
   * - delay_margin: Delay from a 100 uA step to DET with the drawn TIA, 150 ps inside the limit
     - at most 1.35
     - 1.283
     - ns
     - ss_hot
     - 1.037
     - 1.283
     - 1.173
     - 0.8984
     - met on the schematic
     - rnet, tia_amp, tia_core extracted, other leaves schematic
   * - threshold_samples: Threshold met by each photon of the cycle bench at a 100 mV setting (OUT - OUTREF just before it), 20 mismatch samples
     - at least 85, at most 115
     - 58.9
     - mV
     - tt sample 11
     - 125 (worst sample)
     - not run
     - not run
     - not run
     - missed on the schematic
     - rnet, tia_amp, tia_core extracted, other leaves schematic

.. results end

Channel model
-------------

``models/pickup.va`` is the channel in continuous time, with no events, for system
simulation and for records too long for transistors. OpenVAF compiles it (``make model``)
and ngspice loads it as an OSDI device with pins ANODE, DET and SIGNAL (the comparator input,
for probing).

- The anode sinks (V(ANODE) - vidle) / rin while armed, plus cin of load besides the SPAD.
- That current drives a two-pole transimpedance zt with natural frequency f0 and quality
  factor q to the comparator input u, less the threshold vth.
- The comparator output c integrates tanh(u / vs) with time constant tau and is held within
  -1 and 1 by a c^9 term, so its delay grows as the overdrive falls.
- A logic lag of tlogic and a busy latch give DET. While busy, a phase ramps over tbusy;
  until tquench the anode is pulled to VDDH with gquench, then to VRST with greset, and
  at the end of the phase the latch clears and the channel re-arms.

The model bench (``benches/model.tcl``, bench ``model`` of ``signoff/pickup.toml``) takes
every parameter at the corner of the run, from the same netlists as the other benches:

.. list-table::
   :header-rows: 1

   * - Parameters
     - From
   * - rin, cin, vidle, vrst
     - operating point and AC of the armed front end (``benches/model/tia.sp``): real part
       of the TIA's input impedance at 1 MHz, imaginary part of the other anode loads at 30 MHz
   * - zt, f0, q
     - same AC run, anode current to OUTREF - OUT with the input pole taken out, fitted by
       least squares from 30 MHz to a tenth of zt
   * - vth
     - idle OUT - OUTREF less the comparator offset from a DC sweep of a comparator copy
   * - vs, tau
     - comparator alone (``benches/model/cmp.sp``), delays at 20 and 100 mV of overdrive
   * - tlogic, tquench, tbusy, gquench, greset
     - the channel on a 1 mA avalanche (``benches/model/channel.sp``): DETC to DET, DET to
       RON, DET to BUSY low, and the anode's 10 to 90 % times
   * - vdd, vddh
     - the corner

The same deck on the 100 uA step gives the transistor delay, and the model then runs that
step. When the model gives no DET on it, delay_ns is the rest of the run after the step
(about 40 ns), a lower bound, and when the transistors give none, no delay_error_ps is
printed and the model_delay row has no value. The table lists the parameters and the comparison at each corner (make records,
``build/records/run``, run named in ``doc/records.md``; TIA and rnet extracted).

.. model begin

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - rin (ohm)
     - 93.0
     - 132.7
     - 95.0
     - 70.8
   * - cin (fF)
     - 568
     - 569
     - 560
     - 571
   * - vidle (V)
     - 0.480
     - 0.487
     - 0.559
     - 0.460
   * - zt (kOhm)
     - 1.952
     - 2.014
     - 1.930
     - 1.833
   * - f0 (GHz)
     - 0.758
     - 0.616
     - 0.734
     - 0.891
   * - q
     - 0.573
     - 0.613
     - 0.546
     - 0.539
   * - vth (mV)
     - 97.2
     - 94.8
     - 102.8
     - 95.2
   * - vs (mV)
     - 51.9
     - 57.3
     - 54.9
     - 54.5
   * - tau (ps)
     - 257
     - 326
     - 292
     - 213
   * - tlogic (ps)
     - 76
     - 120
     - 116
     - 51
   * - tquench (ns)
     - 2.64
     - 3.39
     - 3.77
     - 2.05
   * - tbusy (ns)
     - 9.94
     - 13.21
     - 13.44
     - 7.62
   * - gquench (mS)
     - 10.50
     - 4.01
     - 10.80
     - 13.17
   * - greset (mS)
     - 8.19
     - 5.83
     - 7.08
     - 11.14
   * - transistor delay (ns)
     - 1.037
     - 1.283
     - 1.173
     - 0.8984
   * - model delay (ns)
     - 0.9972
     - 1.262
     - 1.158
     - 0.8557
   * - model error (ps)
     - 39.91
     - 21.19
     - 14.83
     - 42.66

.. model end

The model is checked against the transistors on the delay of the 100 uA step at a 100 mV
threshold only. It has no noise, no output limit and no threshold drift with the photon
rate (the coupling capacitor is not modelled), and its sequence timings are those of the
minimum hold-off. ``doc/records.md`` holds its count-rate, time-walk and jitter records.

Curves
------

``make plots`` writes these with gnuplot (``scripts/plots.tcl``). The photon cycle and the
hold-off codes come from the cycle and train benches at tt, the step and the noise density
from the step bench at tt of the records run, and the count rate and time walk from the
model in that run (``doc/records.md`` names it). All transistor curves have tia_core,
tia_amp and rnet extracted and the other leaves schematic.

.. plots begin

The plots below were made from the cycle and train runs of commit d71f145 at tt (the circuits are those of 2be3c11) and the records run named in doc/records.md.

.. plots end

.. image:: cycle_tt.png

.. image:: holdoff_tt.png

.. image:: step_tt.png

.. image:: noise_tt.png

.. image:: count_rate.png

.. image:: time_walk.png

Layout
------

The three drawn leaves, each written by its script in ``layout/`` and pictured by
``layout/png.py`` from the GDS of ``make layout``. tia_core (6477 um2) holds M3, M6 and
the FB replica on one common-centroid row with dummies at its ends, RA and RB as
interleaved segments and CC beside CR; tia_amp takes 234 um2 and rnet 1013 um2.

.. image:: layout_tia_core.png

.. image:: layout_tia_amp.png

.. image:: layout_rnet.png

Notes
-----

- ngspice devices are silent in transient, so the jitter is an estimate: the rms of
  V(OUTREF) - V(OUT) from .noise over 1 kHz to 20 GHz on an armed copy of the front end,
  combined with the comparator's first-stage noise referred to its input, divided by the
  slope of V(OUTREF) - V(OUT) where it crosses the trip level in the 100 uA step
  transient.
- Static power counts VDD and VDDH. The threshold pins draw no current beyond leakage.
- Every transient bench starts with ARM low; the high-voltage latches start from the
  ARM-low state by initial conditions, because the operating point of the level shifters
  does not converge from scratch.
- The comparator inputs are AC-coupled to the TIA output with a 0.5 us time constant, so
  the threshold holds its DC value only on average. Charge taken through the bias
  resistors while each photon pulls the output down raises the threshold with the photon
  rate (a design review measured about +12 mV at 10 Mcps at tt and up to +60 mV at
  50 Mcps at ss_hot in steady state). After ARM has been low for microseconds, the clamp
  level of the TIA output is the baseline, and the threshold met by the next photons
  differs from the set value by the replica mismatch until the coupling has settled
  (about 1 us). At a 100 mV setting the cycle bench measured 64.1 to 125 mV over 20 mismatch
  samples at tt (CI run of commit abcd00c, extracted TIA and reset network); at a 50 mV
  setting one sample met 10.7 mV and fired with no photon when EN first rose.
- After power-up the comparator inputs need about 3 to 5 us to settle to the pins. With
  ARM high while the supplies come up, the channel fails to arm: BUSY stays high, EN stays
  low, and a photon is neither detected nor quenched until ARM has been low.
