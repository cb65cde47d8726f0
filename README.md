# auralidar-pickup

auralidar-pickup is one timing channel of a SPAD front end for an automotive LIDAR receiver
on IHP SG13G2. A single ANODE pin carries the avalanche current in and the quench and
reset out. An active-shunt-feedback TIA behind sg13_hv cascodes holds the anode at its
idle level and senses the avalanche current, a continuous-time comparator fires on the
TIA output against an external threshold, and a transistor sequencer then clamps the TIA,
quenches the anode to VDDH, holds off, resets the anode onto a replica of its idle level
and re-arms. The technique is the time-resolving active quenching circuit of Acconcia,
Ghioni and Rech (see the departures below).

The quench, hold-off and reset sequencing is done by transistors (the seq, dly, qdrv and
rdrv leaves), as the specification asks, so the project has no synthesised logic, no
SystemVerilog and no OpenROAD flow. The planted fault for the logic is therefore one in
the sequencer's transistors (`en_release.patch`, below).

## Pins and datasheet

The pins, the block diagram, the operating conditions and every figure with its limit,
corner and source are in `doc/datasheet.rst`.

## Results

<!-- results begin -->
Figures from the spec check of `bash .ci/run` in a fresh clone of commit 2be3c11 (2026-12-21). signoff calls a row 'on the schematic' while any leaf of its bench is a schematic; the last column names the leaves that were simulated from their extracted layouts.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlists |
|---|---|---|---|---|---|---|---|---|
| Input resistance at 1 MHz, 2 pF anode | at most 150 | 132.63 | ohm | ss_hot | 70.785 | 132.63 | met on the schematic | tia_amp, tia_core extracted, other leaves schematic |
| TIA loop phase margin, 2 pF anode | at least 50 | 62.147 | deg | ff_cold | 62.147 | 68.533 | met on the schematic | tia_amp, tia_core extracted, other leaves schematic |
| Delay from a 100 uA step (200 ps rise) to DET, 100 mV threshold | at most 1.5 | 1.283 | ns | ss_hot | 0.8984 | 1.283 | met on the schematic | rnet, tia_amp, tia_core extracted, other leaves schematic |
| Electronic jitter estimate (rms noise over slope at a 100 mV threshold), 100 uA step | at most 20 | 6.932 | ps | ss_hot | 5.587 | 6.932 | met on the schematic | rnet, tia_amp, tia_core extracted, other leaves schematic |
| Dead time at minimum hold-off, 1 mA avalanche | at most 15 | 14.1 | ns | ss_cold | 8.134 | 14.1 | met on the schematic | rnet, tia_amp, tia_core extracted, other leaves schematic |
| Anode restore error before trim, 20 mismatch samples | at most 150 | 80.83 | mV | tt sample 11 | 44.76 | 80.83 | met on the schematic | rnet, tia_amp, tia_core extracted, other leaves schematic |
| Static power from VDD and VDDH | at most 4 | 3.247 | mW | tt | 3.247 | 3.247 | met on the schematic | rnet, tia_amp, tia_core extracted, other leaves schematic |
| Photon cycle: detect, quench, reset, re-arm, detect again (wrong outcomes) | at most 0 | 2 |  | ff_cold | 0 | 2 | missed on the schematic | rnet, tia_amp, tia_core extracted, other leaves schematic |
| Photon train over every mode and trim code (wrong outcomes) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | rnet, tia_amp, tia_core extracted, other leaves schematic |
| Power-up in both supply orders, then arm and detect (wrong outcomes) | at most 0 | 1 |  | ff_cold | 0 | 1 | missed on the schematic | rnet, tia_amp, tia_core extracted, other leaves schematic |
| Model delay against the transistor circuit, 100 uA step, 100 mV threshold | at most 100 | 42.66 | ps | ff_cold | 14.83 | 42.66 | met on the schematic | model, parameters from rnet, tia_amp, tia_core extracted, other leaves schematic |
| Photons at 50 Mcps sustained without a missed restore (missed restores) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic (stretch) | rnet, tia_amp, tia_core extracted, other leaves schematic |
| Model delay from a 100 uA step to DET, 100 mV threshold, with the parameters of the corner | at most 1.5 | 1.262 | ns | ss_hot | 0.8557 | 1.262 | met on the schematic | model, parameters from rnet, tia_amp, tia_core extracted, other leaves schematic |
| Photons across hold-off, reset, settle and re-arm: late, blind or missed DET edges, unquenched avalanches, no re-arm (wrong outcomes) | at most 0 | 2 |  | ff_cold | 0 | 2 | missed on the schematic | rnet, tia_amp, tia_core extracted, other leaves schematic |
| Reset network alone: anode minus VRST 2.5 ns after MR turns on | at most 15 | 7.7449 | mV | tt | 7.7449 | 7.7449 | met on the schematic | rnet extracted, other leaves schematic |
| Reset network alone: anode minus VRST 3.5 ns after MR turns on | at most 15 | 4.5003 | mV | ss_hot | 0.083947 | 4.5003 | met on the schematic | rnet extracted, other leaves schematic |
| Comparator trip error over thresholds of 50 to 400 mV, 1.08 V and -40 C | at most 10 | 2.7353 | mV | ss_cold | 2.7353 | 2.7353 | met on the schematic | tia_amp, tia_core extracted, other leaves schematic |
| Comparator delay at 50 mV overdrive, 1.08 V and -40 C | at most 0.5 | 0.70094 | ns | ss_cold | 0.6588 | 0.70094 | missed on the schematic | tia_amp, tia_core extracted, other leaves schematic |
| Photon cycle at the lowest threshold, 50 mV (wrong outcomes) | at most 0 | 0 |  | tt vth=0.05 | 0 | 0 | met on the schematic | rnet, tia_amp, tia_core extracted, other leaves schematic |
| Photon cycle at the lowest threshold, 50 mV, over 20 mismatch samples (wrong outcomes) | at most 0 | 10 |  | tt vth=0.05 sample 11 | 0 | 10 | missed on the schematic | rnet, tia_amp, tia_core extracted, other leaves schematic |
| VRST regulator loop phase margin, reset network off | at least 50 | 53.668 | deg | ff_cold | 53.668 | 71.1 | met on the schematic | tia_amp, tia_core extracted, other leaves schematic |
| VRST regulator loop phase margin, reset network on (125 ohm and 2.4 pF) | at least 50 | 55.601 | deg | ff_cold | 55.601 | 70.45 | met on the schematic | tia_amp, tia_core extracted, other leaves schematic |
| VRST below the idle anode | at least 30, at most 60 | 53.754 | mV | ss_hot | 40.599 | 53.754 | met on the schematic | tia_amp, tia_core extracted, other leaves schematic |
| VRST shift 2.5 ns after a reset charge of 1 or 4.6 pC | at most 5 | 0.8094 | mV | ss_hot | 0.2105 | 0.8094 | met on the schematic | tia_amp, tia_core extracted, other leaves schematic |
| VQL regulator loop phase margin, ARM low | at least 50 | 88.258 | deg | tt | 88.258 | 147.08 | met on the schematic | schematic |
| Trip error at a 100 mV threshold, 20 mismatch samples (front end and comparator) | at least -15, at most 15 | -5.1854 | mV | tt sample 9 | -5.1854 | 2.3107 | met on the schematic | tia_amp, tia_core extracted, other leaves schematic |
| Delay from a 100 uA step to DET at ss_hot, 20 mismatch samples | at most 1.5 | 1.44 | ns | ss_hot sample 7 | 1.104 | 1.44 | met on the schematic | rnet, tia_amp, tia_core extracted, other leaves schematic |
| Jitter estimate at ss_hot, 20 mismatch samples | at most 20 | 8.298 | ps | ss_hot sample 16 | 6.284 | 8.298 | met on the schematic | rnet, tia_amp, tia_core extracted, other leaves schematic |
| Delay from a 100 uA step to DET with the drawn TIA, 150 ps inside the limit | at most 1.35 | 1.283 | ns | ss_hot | 0.8984 | 1.283 | met on the schematic | rnet, tia_amp, tia_core extracted, other leaves schematic |
| Threshold met by each photon of the cycle bench at a 100 mV setting (OUT - OUTREF just before it), 20 mismatch samples | at least 85, at most 115 | 58.9 | mV | tt sample 11 | 58.9 | 125 | missed on the schematic | rnet, tia_amp, tia_core extracted, other leaves schematic |
<!-- results end -->

## Use

The project needs `signoff`, the sign-off tool installed on this kind of machine, with
xschem, ngspice 45, OpenVAF (for the channel model) and the IHP SG13G2 kit under
`PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`, which is the one list of
what is unmet or not built yet. Magic draws the three leaves that have a layout, so the
project also needs Magic and the KLayout Python module (`$PYTHON_EXE`, else `python3`).

On a fresh machine:

| Command | What it does |
|---|---|
| `make main` | netlists the leaves and runs the cycle bench at tt, printing dead time, restore error and static power |
| `bash .ci/run` | installs what is missing, netlists, runs the measurement tests (`make test`) and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

Other targets: `make layout` draws tia_core, tia_amp and rnet into `build/layout/` from
their scripts, `make sim BENCH=cycle CORNER=ss_hot` runs one bench of `signoff/pickup.toml`
at one corner, and `make block BENCH=seq_block CORNER=tt` one design-time block bench of
`benches/design.toml`. Unknown bench or corner names and missing tools stop with an error.
`make crossings` runs each block's shortest bench at the crossings of the supply,
temperature and passive ranges (`benches/crossings.toml`, outside CI) and writes
`doc/crossings.rst`. `make model` compiles `models/pickup.va`. `make records` runs the
model and step benches at the four corners and then the model's records (count rate,
time walk, jitter against threshold) into `doc/records.md`, outside CI, and `make plots`
draws the datasheet plots with gnuplot from `build/signoff/pickup` and `build/records`.

## Repository

| Path | Contents |
|---|---|
| `xschem/` | the nine leaf schematics (bias, tia_core, tia_amp, cmp, seq, dly, qdrv, rdrv, rnet), each drawn as a circuit with the reason for each size beside its device |
| `models/` | `pickup.va`, the Verilog-A model of the channel (continuous time, no events), compiled by OpenVAF into `build/model/` |
| `spice/` | hand-written levels above the leaves: `tia.spice`, `pickup.spice` (with estimated wire loads between blocks) |
| `layout/` | Magic scripts of the drawn leaves (`tia_core.tcl`, `tia_amp.tcl`, `rnet.tcl`), `marks.py` (resistor layers that Magic does not write) and `png.py` (layout pictures) |
| `benches/` | ngspice decks, their Tcl post scripts, `lib/` (SPAD model, pins, measurement library), and `model.tcl` with `model/` (the model bench: block decks, parameter fits and the model run) |
| `signoff/` | `pickup.toml`, one configuration for each drawn leaf (`tia_core.toml`, `tia_amp.toml`, `rnet.toml`), the locked limits and corners, and `pending` |
| `tests/` | `run.tcl` (measurement tests), `cases/` (the rppd noise deck) and `faults/` (planted faults, applied by signoff to a copy) |
| `scripts/` | `results.tcl` (results of a run into this file and the datasheet), `plots.tcl` (datasheet plots, needs gnuplot), `records.tcl` (the model's records), `crossings.tcl` (crossing table) |
| `doc/` | datasheet, its plots and the layout pictures, the model's records, design review table, design failures and crossing table |

## Departures from the original circuit

The time-resolving active quenching circuit of the reference (37ps-Precision
Time-Resolving Active Quenching Circuit for High-Performance Single Photon Avalanche
Diodes, Sections 3.1 to 3.3) drives a custom-technology SPAD with quench pulses up to 50 V
in a 0.18 um high-voltage process. This channel departs from it as follows.

- The quench supply is a 2.97 to 3.63 V VDDH, which suits a stacked low-voltage SPAD, and
  every high-voltage device is an sg13_hv transistor rated for 3.3 V between gate and
  source or drain. The HV drivers therefore swing between VDDH and VQL = max(VSS, VDDH -
  3.0 V) instead of using a floating 1.8 V high-side logic domain.
- The reset switch MR returns through R to VRST, a replica of the idle anode level held by
  a local loop, not to a level set by a current through MR and R (Section 3.3 of the
  reference), which follows the resistor corner and the current. The diode D carries the
  large swing from MR's source to VSS instead of sitting across R, so the bulk of the
  anode charge never reaches VRST. A half-size dummy on the anode, driven in opposite
  phase, takes MR's channel charge at turn-off.
- The sequencer times the reset from MR's real state (MRS, reported by the reset driver in
  the VDD domain) and releases the TIA only after MR is off, because the interlocked
  high-voltage drivers turn MR on and off about 1 to 2 ns after their command.
- The SPAD is back above breakdown a few ns before the TIA can time it (the settle after
  EN rises). A comparator edge while BUSY and EN are high is such an avalanche: it is
  quenched again and the hold-off restarts, with no DET edge, so every DET edge comes
  within 1.5 ns of its avalanche.
- VQL, the low rail of the HV drivers, is held at VDDH - 2.92 V by a shunt regulator whose
  set point comes from a bandgap cell (npn13G2v) built on VQL. Its idle pull-up is
  switched off while VDD is absent, so that VQL cannot lift MR's gate while VDDH rises.
- The FB replica (the diode MFR and its resistor) sits in tia_core, in one common-centroid
  row with M3 and M6, and two dummies at the ends of that row are devices of the
  schematic (gate and source on VSS, drain on the replica's drain), so that LVS sees them.
- During the dead time the TIA's feedback node is held at a replica of its idle voltage,
  so the sink keeps carrying its bias current in every phase and the loop restarts from
  its operating point when it is re-enabled.
- The TIA output node XO reaches the comparator through a 1 pF coupling capacitor, and
  both comparator inputs are biased from the threshold pins through 0.5 MOhm (OUT from
  VTHP, OUTREF from VTHN, 0.5 us). Mismatch of the output mirror, of R_OUT and of the
  pedestal source moves only the DC level of XO, so the threshold is set by the pins and
  the comparator's own offset once the coupling has settled. After ARM has been low for
  microseconds the first photons meet a threshold off by the FB replica's mismatch, about
  6 times FB - FBREP (listed in `signoff/pending`). The comparator trips where OUT falls
  through OUTREF, with its inputs at V(VTHN) (0.2 V) for every threshold. The reference
  uses a latched comparator on the TIA output against a threshold voltage. A PMOS source
  from the TIA bias takes two thirds of the idle mirror current, so that R_OUT to VDD
  leaves XO room to swing 0.4 V at 1.08 V.
- Everything runs from 1.2 V core and 3.3 V quench supplies, and the LVDS output driver
  of the reference is left out: DET is a CMOS output.

## Layout

tia_core, tia_amp and rnet are drawn, each by one Magic script in `layout/` that places
the kit's device generators and draws the straps and port labels. `make layout` writes
the GDS into `build/layout/`, and no layout file is committed. Every channel bench
simulates these three leaves from signoff's extraction (capacitance only); the other six
leaves are still simulated from their schematics, and `spice/tia.spice` keeps estimated
loads only for the runs between tia_amp, tia_core and the comparator (6 fF on XS, FB, OUT
and OUTREF).

| Leaf | Area (um2) | Wiring (fF) | Matching | Own row |
|---|---|---|---|---|
| tia_core | 6476.7 | 196.4 | M3, M6 and the FB replica in units of three fingers, MFR M3 M6 M3 and its mirror image on one row about one centroid, a dummy at each end; RA and RB as four interleaved rhigh segments each (A B B A A B B A); CC beside CR; a ptap guard ring around each HV cascode | XO to OUT coupling at 20 MHz, at least 0.97 (0.977 to 0.981) |
| tia_amp | 233.6 | 33.9 | M2 over its enable foot on one 5 um finger width; the diode MP1 beside its copy MP2 with the same fingers | gain from XS to FB at 1 MHz, at least 3.4 at ss_hot (3.885) |
| rnet | 1012.6 | 108.9 | MR and its dummy with the same 10 um fingers on one 3 um ANODE bus, MD and R beside MR's source, each HV device in its own ptap ring | anode minus VRST 3.5 ns after MR turns on, at most 15 mV (1.0 to 13.4 mV) |

Each leaf's configuration (`signoff/NAME.toml`) passes drc, lvs and its own row at the four
corners. Areas and wiring are signoff's figures for those runs (commit 0143c9f, extracted);
the rows' ranges are from the same runs. A planted fault drops one matching dummy from
`layout/tia_core.tcl` (`tests/faults/layout_dummy.patch`), and lvs catches it.

![tia_core](doc/layout_tia_core.png) ![tia_amp](doc/layout_tia_amp.png) ![rnet](doc/layout_rnet.png)

## Channel model

`models/pickup.va` is the whole channel in Verilog-A with no events: an input resistance
with a two-pole transimpedance, a comparator that integrates tanh of its input, and the
quench, hold-off and reset as continuous relaxations of the anode. The model bench
(`benches/model.tcl`) takes every parameter from block decks that it runs on the same
netlists at the corner of the run (the armed front end, the comparator alone, the channel
on a 1 mA avalanche and on the 100 uA step), runs the model on that step and prints its delay and its error
against the transistors (rows model_delay and model_delay_own). `make records` uses it for
the count rate, time walk and jitter records in `doc/records.md`, which are too long for
CI. The datasheet lists its equations, its parameters at each corner and what it leaves
out.

## Planted faults

Each fault is a patch under `tests/faults/` that signoff applies to a copy of the project
before it reruns the row named here; the fault counts as caught when that row fails in the
copy and passes without it.

| Fault | Patch | Caught by |
|---|---|---|
| I_B mirror ratio slipped in the TIA, in the schematic and the layout script alike | `ib_mirror.patch` | rin_1mhz |
| EN released at the end of the hold-off instead of after the reset | `en_release.patch` | function_vth50, the photon cycle at a 50 mV threshold at tt |
| a matching dummy dropped from the tia_core layout script | `layout_dummy.patch` | lvs of `signoff/tia_core.toml` |
| M6 width halved in the TIA's output mirror, in the schematic and the layout script alike. In a copy with the patch, the model bench at tt fits a transimpedance of 0.38 kOhm instead of 1.95 kOhm, neither the transistors nor the model fire on the 100 uA step, and the model's delay is printed as the rest of the run, 39.9 ns, a lower bound | `m6_halved.patch` | model_delay_own, the model's own delay |

## Simulation notes

Every bench runs with `.option method=gear reltol=1e-4 rshunt=1e9`. The 1 GOhm shunt from
every node to ground lets the operating point of the whole channel converge; it adds about
1 nA per volt to each node, far below every bias current of the design.

The operating point of the high-voltage level shifters does not converge from scratch,
even with `.nodeset` on their latches. Every channel transient therefore starts from `.ic`
values of the state that ARM low holds (MQ on, MR off) on the two shifter latches, VQL and
the two gate nodes (`benches/lib/armlow.spice`). The values are not typed in: each run
first holds ARM low for 2 us, which settles the VQL regulator at every corner, and its last
point becomes the start state of the bench's own transient. ARM then stays low for 1 to
3 ns. The startup bench needs no initial state, because it starts with both supplies at
0 V.

The jitter is an estimate. The step bench runs `.noise` on a second, armed copy of the
front end with its own supplies; the channel itself is switched off by `alter` first, so
that its latches do not enter the noise operating point. The copy carries MQ's drain as a
33 fF capacitor (its AC value at the idle anode at tt) in place of the quench driver.
Beside the unpowered channel its operating point converges only from a start near its own
armed state, so its bias and TIA nodes carry `.nodeset` values.

Cost of each bench (time points counted by ngspice, CPU time of the transient):

<!-- cost begin -->
Benches in the spec check of `bash .ci/run` in a fresh clone of commit 2be3c11 (2026-12-21):

| Bench | Corner | Time points | Transient CPU time (s) |
|---|---|---|---|
| cmp_sweep | ss_cold | 2514 | 59.4 |
| cycle | tt | 7928 | 304.4 |
| loop | tt | AC, DC or noise only |  |
| model | tt | command bench, its own decks not counted | |
| rate | tt | 22111 | 748.3 |
| rearm | tt | 15353 | 511.6 |
| rin | tt | AC, DC or noise only |  |
| rnet_settle | tt | not counted (no rusage line in the deck) |  |
| startup | tt | 33956 | 1003.2 |
| step | tt | 2213 | 132.2 |
| train | tt | 33238 | 1192.7 |
| vql | tt | not counted (no rusage line in the deck) |  |
| vrst | tt | not counted (no rusage line in the deck) |  |
| every counted run of the sign-off (83 runs) | | 723983 | |
<!-- cost end -->

The plan's budget is under one million time points in all and about 15 minutes of CI on
8 cores. The CI run named above took 5287 s on 8 cores (spec check 4521 s, while the
model's records ran beside it for 50 minutes), because the extracted leaves carry their
wiring capacitance into every channel transient; the mismatch rows run 80 cycle and 20
step transients, which is most of the time. That run ended SIGNOFF OPEN for the channel, with every failed row in `signoff/pending` and the three planted faults of `signoff/pickup.toml` caught (690 s), and SIGNOFF PASS for tia_core, tia_amp and rnet. The commits after
it change documents only: the records, the model table and the plots from the records run
of the same commit, and these results.
