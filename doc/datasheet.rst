auralidar-pickup datasheet
==========================

The channel is a time-resolving active quench circuit for one stacked low-voltage SPAD.
An active-shunt-feedback TIA behind sg13_hv cascodes holds the anode at about 0.48 V and
senses the avalanche current. Its output pair OUT and OUTREF drives a continuous-time
comparator, and a static CMOS sequencer clamps the TIA, quenches the anode to VDDH, holds
off, resets the anode onto VRST and re-arms. Every figure below comes from ngspice. The
TIA (tia_core and tia_amp) and the reset network (rnet) are simulated from their extracted
layouts (capacitance only), the other six leaves from their schematics, and each row says
which. The Verilog-A model is not built.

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
Figures from the spec check of `bash .ci/run` in a fresh clone of commit abcd00c (2026-12-21). The channel benches simulate tia_core, tia_amp and rnet from their extracted layouts and the other leaves from their schematics (the README's results table names the netlists of each row).

.. list-table::
   :header-rows: 1

   * - Row
     - Unit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - rin_1mhz
     - ohm
     - 92.99
     - 132.6
     - 95
     - 70.79
   * - phase_margin
     - deg
     - 64.77
     - 68.53
     - 65.38
     - 62.15
   * - delay
     - ns
     - 1.037
     - 1.283
     - 1.173
     - 0.8984
   * - jitter
     - ps
     - 6.532
     - 6.932
     - 5.587
     - 6.519
   * - dead_time
     - ns
     - 10.53
     - 13.95
     - 14.1
     - 8.134
   * - restore_error
     - mV
     - 82.11 (worst sample)
     - not run
     - not run
     - not run
   * - static_power
     - mW
     - 3.247
     - not run
     - not run
     - not run
   * - function
     - 
     - 0
     - 0
     - 0
     - 2
   * - function_tt
     - 
     - 0
     - not run
     - not run
     - not run
   * - startup
     - 
     - 0
     - 0
     - 0
     - 1
   * - rate_50mcps
     - 
     - 0
     - 0
     - 0
     - 0
   * - rearm_window
     - 
     - 0
     - 0
     - 0
     - 2
   * - reset_settle_tt
     - mV
     - 7.745
     - not run
     - not run
     - not run
   * - reset_settle
     - mV
     - 0.5689
     - 4.5
     - 1.301
     - 0.08395
   * - cmp_trip_ss_cold
     - mV
     - not run
     - not run
     - 2.735
     - not run
   * - cmp_delay_ss_cold
     - ns
     - not run
     - not run
     - 0.7009
     - not run
   * - function_vth50
     - 
     - 0
     - not run
     - not run
     - not run
   * - function_vth50_samples
     - 
     - 2 (worst sample)
     - not run
     - not run
     - not run
   * - vrst_phase_margin
     - deg
     - 61.66
     - 71.1
     - 60.04
     - 53.67
   * - vrst_phase_margin_loaded
     - deg
     - 62.18
     - 70.45
     - 60.3
     - 55.6
   * - vrst_level
     - mV
     - 46.13
     - 53.75
     - 40.6
     - 44.05
   * - vrst_recovery
     - mV
     - 0.7787
     - 0.8094
     - 0.2105
     - 0.3676
   * - vql_phase_margin
     - deg
     - 88.26
     - 147.1
     - 115.9
     - 88.55
   * - trip_error_samples
     - mV
     - -9.775 (worst sample)
     - not run
     - not run
     - not run
   * - delay_ss_hot_samples
     - ns
     - not run
     - 1.459 (worst sample)
     - not run
     - not run
   * - jitter_ss_hot_samples
     - ps
     - not run
     - 8.592 (worst sample)
     - not run
     - not run
   * - delay_margin
     - ns
     - 1.037
     - 1.283
     - 1.173
     - 0.8984
   * - threshold_samples
     - mV
     - 125 (worst sample)
     - not run
     - not run
     - not run

.. results end

Curves
------

The plots are written by ``scripts/plots.tcl`` from the run named above.

.. image:: cycle_tt.png

.. image:: holdoff_tt.png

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
  setting one sample met 10.7 mV and fired with no photon when EN first rose. After power-up the inputs need about 3 to 5 us to settle to the pins.
