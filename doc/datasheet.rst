auralidar-pickup datasheet
==========================

The channel is a time-resolving active quench circuit for one stacked low-voltage SPAD.
An active-shunt-feedback TIA behind sg13_hv cascodes holds the anode at about 0.48 V and
senses the avalanche current. Its output pair OUT and OUTREF drives a continuous-time
comparator, and a static CMOS sequencer clamps the TIA, quenches the anode to VDDH, holds
off, resets the anode onto VRST and re-arms. Every figure below comes from ngspice on the
schematic netlists of the leaves; no block is drawn yet, and the Verilog-A model is not
built.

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
Figures from the signoff run of `bash .ci/run` in a fresh clone of commit 7d2a988 (2026-12-20), all from the schematic.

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
     - 93.08
     - 132.5
     - 94.93
     - 70.98
   * - phase_margin
     - deg
     - 62.13
     - 65.03
     - 61.77
     - 59.56
   * - delay
     - ns
     - 1.122
     - 1.439
     - 1.292
     - 0.9698
   * - jitter
     - ps
     - 10.74
     - 13.27
     - 9.098
     - 10.27
   * - dead_time
     - ns
     - 10.55
     - 14.47
     - 14.06
     - 8.007
   * - restore_error
     - mV
     - 53.19 (worst sample)
     - not run
     - not run
     - not run
   * - static_power
     - mW
     - 2.684
     - not run
     - not run
     - not run
   * - function
     - 
     - 0
     - 0
     - 0
     - 0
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
     - 0
   * - rate_50mcps
     - 
     - 0
     - 0
     - 0
     - 0
   * - reset_settle_tt
     - mV
     - 20.08
     - not run
     - not run
     - not run
   * - reset_settle
     - mV
     - 3.265
     - 11.75
     - 5.306
     - 0.8462
   * - cmp_trip_ss_cold
     - mV
     - not run
     - not run
     - 5.971
     - not run
   * - cmp_delay_ss_cold
     - ns
     - not run
     - not run
     - 0.7385
     - not run
   * - function_vth50_samples
     - 
     - 13 (worst sample)
     - not run
     - not run
     - not run
   * - vrst_phase_margin
     - deg
     - 61.78
     - 71.12
     - 60.18
     - 53.88
   * - vrst_phase_margin_loaded
     - deg
     - 63.35
     - 71.33
     - 61.55
     - 56.68
   * - vrst_level
     - mV
     - 46.1
     - 53.73
     - 40.58
     - 44.02
   * - vrst_recovery
     - mV
     - 0.8123
     - 0.8111
     - 0.2358
     - 0.4098

.. results end

Curves
------

The plots are written by ``scripts/plots.tcl`` from the run named above.

.. image:: cycle_tt.png

.. image:: holdoff_tt.png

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
  (about 1 us); at a 50 mV setting the cycle bench measured 37 to 80 mV over 20 mismatch
  samples at tt. After power-up the inputs need about 3 to 5 us to settle to the pins.
