# veesub

veesub is the I/Q receive front-end of a 2.4 GHz WLAN low-IF radio, at transistor level on the SKY130 1.8 V devices. It takes RF at 2.412 to 2.484 GHz to two differential IF outputs at 10 MHz, I and Q in quadrature, so that a following complex filter can reject the image 20 MHz below the wanted channel. An inductively degenerated cascode LNA with a 10 dB gain step drives a switched-Gm sub-harmonic mixer with an I half and a Q half on one bias replica. Eight inverter-chain buffers drive its source switches at twice the LO rate from an eight-phase LO at half the RF frequency: the I half from the phases 0, 90, 180 and 270 degrees, the Q half from 45, 135, 225 and 315 degrees. Two identical resistive-load IF stages with source-degenerated pairs drive the IF outputs. A beta-multiplier constant-gm cell biases every block, and its 4-bit trim is set once by a successive-approximation search (rtl/sar_trim.sv) that compares an envelope detector on the I output with a matched detector on a bench reference tone; the Q output carries a working copy of the detector's rectifier, so that both outputs see the same load, and the trim moves both paths together.

```
            Lg        +-------+ lna_out +---------------+ mix_ip/in +--------+  if_p/n
 rf_in --||--^^^--+---|  lna  |----+----| mixer, I half |-----------| if_amp |----+---- 5k || 2p
      (MIM)  Ls   |   +-------+    |    |        Q half |--+        +--------+    +--> detector --> comparator --> cmp
              ^^^-+      | Ld ^^^ vdd   +---------------+  | mix_qp/qn            | test_en        ^  det_ref <- cal_refp/n
                   hg ---+                ^ lo0..lo315     |  +--------+ ifq_p/n  +--> atest       |  strobe
                                          |                +--| if_amp |----+---- 5k || 2p          |
 lo_in0..lo_in315 (8 phases) -------| lobuf |                 +--------+    +--> Q copy of rectifier
                                                                     trim[3:0] <-- sar_trim (RTL) <-+
               bias: beta multiplier, start-up, 4-bit trim; feeds lna, mixer, both if_amp, detector, comparator
```

lna, mixer and lobuf form the drawn core, one Magic cell with its wiring (doc/core.png). The two IF stages, the bias cell, the detector and the comparator are schematics.

## Results

<!-- Results and Status are filled by tools/results_docs.py from doc/templates and the named test run. -->

Every figure below is from one clean-clone `.ci/run` on a 2-core share of a design machine (`taskset -c 0,1 bash .ci/run`) on 2026-12-25 at commit 5b7f2ca: `make test`, that is the measurement tests, then `signoff run` on signoff/core.toml, signoff/robustness.toml and signoff/veesub.toml one after another. It took 115 min 33 s of wall time under `taskset -c 0,1` (core 45 s, robustness 2227 s, veesub 4648 s) and 221.3 CPU minutes (user 219.1, system 2.3), against the plan's 100 minutes on 2 cores and 180 CPU minutes, and within the 120 minutes that CI allows (see Status). Source says what was simulated. "Extracted" means the drawn core (lna, mixer, lobuf and their wiring, with both mixer halves and all eight LO buffer chains) from its merged-finger extraction, with the two IF stages, bias, detector and comparator as schematics; signoff's own tables call these rows schematic because some blocks in them are. "Model" is the real-number model (model/), characterised in the same run from transistor simulations of the same netlist at the row's corner, temperature and mismatch sample. The chain bench applies the code that the model's search finds at 27 C at the corner's process and supply (6, 11 and 2); the calibration bench applies the code that sar_trim finds in the same transient. doc/datasheet.rst holds every row.

| Row | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Conversion gain (I), high gain, worse band edge | at least 15 dB | 20.84 dB | 20.76 dB | 20.29 dB | extracted, chain |
| Conversion gain after the on-chip trim search | at least 15 dB | 21.00 dB (code 6) | 20.79 dB (code 10) | 20.75 dB (code 3) | extracted, calibration |
| Gain step, high to low gain | 10 dB +- 2 dB | 9.73 dB | 9.82 dB | 9.77 dB | extracted, chain |
| LNA noise figure, worst over the band (estimate from .noise) | at most 5 dB | 2.52 dB | 2.26 dB | 2.68 dB | extracted, lna_ac |
| S11, high gain, worst over the band | at most -8 dB | -24.1 dB | -21.9 dB | -20.5 dB | extracted, lna_ac |
| S11, low gain, worst over the band | printed | -13.9 dB | -14.1 dB | -14.1 dB | extracted, lna_ac |
| S11 of the core alone with bench coils | at most -8 dB | -24.3 dB | -24.4 dB | -24.7 dB | extracted, core_ac |
| Supply power, high gain, receiving, I and Q paths | at most 24 mW | 21.7 mW | (15.7 mW, printed) | (30.5 mW, printed) | extracted, chain |
| Trimmed gain against 21 dB, -40, 27 and 85 C, 3 mismatch samples | +-1.5 dB | -0.27 to +0.18 dB | -0.47 to +0.38 dB | -0.49 to +0.53 dB | model, spread |
| Untrimmed gain against 21 dB, same cases | printed | +0.13 to +1.00 dB | -1.27 to -0.36 dB | +0.92 to +2.32 dB | model, spread |
| Model less transistor gain, magnitude | at most 1 dB | 0.01 dB | 0.00 dB | 0.05 dB | model and extracted, chain |
| IIP3, high gain (stretch) | at least -16 dBm | -12.9 dBm | -15.1 dBm | -10.4 dBm | model, chain |
| Bias settling after the supply ramp | at most 10 us | 3.27 us | 3.50 us | 2.79 us | schematic, bias_startup |
| Bias loop gain, peak | at most -2 dB | -4.32 dB | -4.80 dB | -3.85 dB | schematic, bias_loop |
| Trim search testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic, sar |
| Setup and hold slack, slow and fast corners, 5% derate; routing violations | at least 0 ns; 0 | 35.72 ns, 0.145 ns; 0 | | | layout, flow |
| DRC errors, LVS of the core | 0, match | 0, match (149 devices) | | | layout, signoff/core.toml |

The Q path, project rows from the same run (the locked rows above stay on the I path):

| Row | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Q conversion gain, high gain, worse band edge | at least 15 dB | 20.82 dB | 20.74 dB | 20.27 dB | extracted, chain |
| Q over I gain error, worse band edge | +-0.25 dB | -0.021 dB | -0.016 dB | -0.011 dB | extracted, chain |
| Q phase less 90 degrees ahead of I, worse band edge | +-1.5 deg | -0.20 deg | -0.33 deg | -0.20 deg | extracted, chain |
| Image rejection with an ideal complex filter, sign kept, worse band edge | at least 32 dB | 53.4 dB | 50.4 dB | 54.5 dB | extracted, chain |
| Image rejection in the closed loop's receive window, 3 mismatch samples at typical | at least 28 dB | 35.3 to 45.3 dB | | | extracted, calibration (robustness) |
| LO duty of all eight phases at the switches inside the core, worse band edge | 48 to 52% | 50.12 to 50.20% | 49.39 to 49.55% | 49.98 to 50.02% | extracted, chain |
| IF stage phase at 10 MHz, I and Q (Q loaded by the copy of the rectifier) | printed | -13.82, -13.81 deg | -15.27, -15.27 deg | -11.88, -11.95 deg | extracted, chain |
| Q over I gain and phase error of the mixer bench (schematics, 89 fF on each LO net) | +-0.25 dB, +-1.5 deg | 0.0000 dB, -0.0002 deg | -0.0000 dB, -0.0000 deg | -0.0000 dB, -0.0000 deg | schematic, mixer_tran |

The image tone itself (2 f_LO - 10 MHz, `signoff sim signoff/robustness.toml image --corner typical`, outside CI, 2026-12-24, extracted core before the mixer's bias replica was enlarged, code 8) gave 56.33 dB of rejection with an ideal complex filter, against 53.38 dB computed from the wanted tone's I/Q errors (doc/notes/mixer.rst).

Other project rows, from the same run:

| Row | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Receiver settling after the LO starts: gain within 0.05 dB, IF common mode within 2 mV, worse band edge | at most 100 ns | 25 ns | 35 ns | 25 ns | extracted, chain |
| Closed-loop gain less the reference's gain (21.15 dB) | -0.50 to +0.05 dB | -0.158 dB | -0.366 dB | -0.408 dB | extracted, calibration |
| Closed-loop code less the model's code at the same corner | -1 to +1 | 0 | -1 | -1 | extracted and model, calibration |
| The same under mismatch, 3 samples at typical | -1 to +1 | 0, 0, -1 | | | extracted and model, calibration (robustness) |
| Code found by the closed loop at the corner's own temperature, distance from the ends (the trim is set at 27 C, and at the fast corner's calibration condition, ff, 1.9 V, 27 C, res and cap low, the loop ends below code 2, failing, and mismatch can take the search to either end of the trim) | codes 2 to 13 | 6 | 10 | 3 | extracted, calibration |
| Code with test_en = 1 less code with test_en = 0 | 0 | 0 | | | extracted, calibration |
| Smallest model gain step between codes | at least 0.15 dB | 0.179 dB | | | model, model |
| Closed loop under mismatch, 3 samples at typical | -0.85 to +0.40 dB | -0.265, -0.084, -0.370 dB | | | extracted, calibration (robustness) |
| Detector balance, worst of steady, 10 mV common-mode steps and 1 dB previous bits, 3 mismatch samples | +-0.35 dB | -0.168 to +0.141 dB | | | schematic, det_balance |
| Detector balance, same, without mismatch | +-0.35 dB | 0.126 dB | 0.149 dB | 0.095 dB | schematic, det_balance |
| Detector and comparator threshold, 3 sigma of 30 mismatch samples, both inputs driven in phase from 100 ohm sources (with the IF stage driving, as in the receiver, the threshold moves with the IF tone's phase, and its 3 sigma range at typical falls outside the share, failing) | +-0.35 dB | -0.283 to +0.324 dB | | | schematic, threshold |
| Detector shift with test_en = 1, 10 pF and 1 Mohm on atest | +-0.05 dB | 0.013 dB | 0.008 dB | 0.013 dB | schematic, det_test |
| Wrong comparator decisions at +-1 mV | 0 | 0 | 0 | 0 | schematic, cmp_decide |
| Smallest trim step of the branch current | at least 0.5% | 4.16% | 4.17% | 4.16% | schematic, trim_table |
| LO buffer first stage, phase margin, supply through 10 ohm, 89 fF on each LO net | at least 45 deg | 57.9 deg | 88.1 deg | 96.0 deg | schematic, lobuf_loop |
| Final bias current after the 100 ns and 100 us ramps, of the conducting value | 0.9 to 1.1 | 1.00 | 1.00 | 1.00 | schematic, bias_startup |
| LNA input device current under mismatch, 30 samples at typical, mean +- 3 sigma | +-8% | -39.6 to +47.4% | | | extracted, rf_bias |
| Mixer RF current, I half, same | +-8% | -4.1 to +4.3% | | | extracted, rf_bias |
| Mixer RF current, Q half, same | +-8% | -3.4 to +3.8% | | | extracted, rf_bias |
| Search code of the trimmed-spread cases, the model's search at 27 C, for -40, 27 and 85 C, 3 mismatch samples | codes 2 to 13 | 5 to 7 | 10 to 13 | 2 to 3 | model, spread |
| Drift, gain at the run temperature less gain at 27 C at the search code, same cases | printed | -0.20 to +0.18 dB | -0.33 to +0.29 dB | -0.52 to +0.38 dB | model, spread |

The planted faults were caught in the same run: mixer_trim_unit_doubled (a DAC unit line copied from the next bit) fails the model's smallest gain step (-0.009 dB against at least 0.15 dB), sar_trial_bit_on_keep (a bracket moved in sar_trim's decision) fails the sar bench (136 failures), comparator_latch_uncrossed fails comparator_decides (48 wrong decisions), q_stage_dac_short (the fixed part of the Q stage's IF DAC cut from 16 to 12 units) fails the mixer bench's I/Q gain row (-0.5494 dB), and lo_phases_crossed (two LO phases crossed in the core's layout) fails LVS.

At the crossing corners (signoff/robustness.toml, same run) the closed loop alone ends at code 11 at ss, 1.7 V, 85 C (-0.505 dB under the reference's gain, outside the row's -0.50 dB and listed in signoff/pending), at code 10 at ss, 1.7 V, -40 C with res and cap low, and -0.285 dB at ff, 1.9 V, 85 C with res and cap high; the comparator makes 0 wrong decisions at that last corner, and the LO buffer keeps 94.6 degrees at ff, 1.7 V, 85 C. The IF stage reads a 1 dB step of its tone as 0.993 dB at ss, 1.7 V, 27 C with res low and cap high (if_step, mixer idle and running, the case farther from 1 dB). After the IF stage's load relief if_step read 0.986 to 0.995 dB at the three sign-off corners and at all five crossings (signoff sim, 2026-12-25, doc/notes/crossings.rst). The other short benches were last run at the crossings before the bias cell, the IF stage and the mixer's mirrors were changed, and were not rerun there.

Conversion gain is read against the EMF of the 50 ohm source, from a DFT of the differential IF over two IF periods (200 ns) after settling, with 5 kohm parallel 2 pF across each IF output. The noise figure is an estimate from .noise of the LNA with its coils and the mixer inputs as load, with the source referred to 290 K. ngspice gives no mixer noise figure.

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. In the run above the configurations ended: SIGNOFF PASS core; SIGNOFF OPEN robustness; SIGNOFF OPEN veesub. A configuration that ends SIGNOFF OPEN is open only on the rows that signoff/pending lists, and is not signed off.

## Status

The LNA, the I/Q mixer and the eight LO buffer chains are drawn as one Magic cell, core, with the mixer's I and Q halves interleaved in one common-centroid array (doc/core.png, doc/notes/layout.rst: gi 127.6 fF and gq 127.7 fF, the four common sources 85.4 to 85.6 fF, the eight LO nets 88.5 to 89.4 fF). It passes DRC and LVS (signoff/core.toml) and is simulated from its extraction in every bench that holds it: chain, lna_ac, the closed-loop calibration, the image bench and the model's characterisation. The two IF stages, the bias cell, the detector and the comparator are schematics. The whole circuit, with the trim search acting in ngspice through d_cosim, calibrates and receives on both outputs at every corner.

The receiver settles within 100 ns of its LO starting at every corner: the mixer's bias replica is 12 fingers of the RF device at 240 uA, so that it recharges vb and the RF gates quickly when the LO starts, and the RF gate resistors are 13 kohm (doc/notes/mixer.rst). The closed loop therefore starts its search 100 ns after the LO, and the model's characterisation reads its gain from 100 ns.

The real-number model (model/, doc/notes/model.rst) runs sar_trim unchanged against a receiver, detector and comparator characterised from transistor runs at each bench's own corner, temperature and mismatch sample. One gain transient at code 8 gives the stage gains, and operating points of the whole receiver at all 16 codes, with the LO held, carry them to any code. Its search at 27 C gives the chain bench its code, and it judges the trimmed spread.

sar_trim has its own self-checking testbench and reset test in Icarus (rtl/tb/, `make sar`, doc/notes/sar.rst), and is taken from its RTL to a routed and extracted sky130hd layout by the stock OpenROAD-flow-scripts flow through flow/run.tcl (`make flow`, doc/notes/flow.rst). The script prints the worst setup and hold slack over the slow and fast Liberty corners with a 5% derate, and the detailed router's violation count. The flow's LVS target is not run, because it fails as installed.

make test runs the configurations one after another, each with every core, and every command bench runs its own decks one at a time, so that no more ngspice runs are started than the machine has cores. It prints each configuration's wall time, then the failed items of every configuration again (those that signoff/pending lists marked [open]), and the run's CPU time. doc/notes/test_cost.rst gives the cost of each deck against the landed decks.

The bias chain is sized for matching. Every m= copy of a kit device in the bias cell carries mult, and the beta multiplier's pair and mirror units are large and long (doc/notes/bias.rst). The mixer's turn-round mirrors are long devices drawn in common centroid (doc/notes/mixer.rst). The rf_bias bench holds the LO with one switch path of each mixer half on and reads the LNA's and the mixer's RF currents at the operating point over 30 mismatch samples. The spread bench's search code, from the model's search at 27 C, lay within codes 2 to 13 in the run above (2 to 13), and the bench prints the drift from 27 C at the search code, -0.52 to +0.38 dB over its 27 cases, inside the plan's +-0.55 dB share since the IF stage's load relief (a spread run of the design before the bias cell, IF stage and mixer mirrors were changed read -0.86 to -0.96 dB at fast_hot and 85 C, signoff sim, 2026-12-25). The IF stage keeps its headroom with the mixer idle or running at every corner and crossing, because PMOS sources carry part of its load current (doc/notes/if_amp.rst), and the characterisation's detector deck holds the LO as the code deck does, so the IF stages sit near their running operating point.

Open items, in signoff/pending with their reasons and measured figures:

- veesub:spec:rf_bias_lna: the LNA's one-finger replica moves xm1's current by about +-40% at 3 sigma. A 48-finger replica met the row but was taken out, because its current ratio to xm1 follows the supply through the cascode node and moved the slow_cold search to codes 14 and 15 (doc/notes/lna.rst). A replica whose drain is held at xm1's drain voltage is the next step.
- robustness:spec:calibration_error_crossing: at ss, 1.7 V, 85 C the closed loop ends -0.505 dB from the reference's gain, against -0.50 dB. The IF headroom was mended without moving it, and the misread trial of code 12 there is still to be found.
- cpu_budget: make test took more CPU time than the plan's 180 minutes in the run above, and more wall time than its 100 minutes on 2 cores, though within CI's 120 (Results). The clean-clone run at 377a17a, with the same cells on a later session's design machine, took 262.1 CPU minutes and 136 min 31 s, beyond CI's 120. The CI run of 4fa4376, on more than 2 cores, took 310.1 CPU minutes and 4093 s and failed, most likely by the calibration bench at typical passing its former 30 minute budget, now 60 (design notes). The clean-clone run at 2eaf678 under taskset -c 0,1, with that budget, exited 0 with the same row values and took 273.6 CPU minutes and 141 min 59 s, beyond CI's 120. The 8-core figures were last measured at 25f9040: 211.8 CPU minutes and 49 min 28 s against 180 and 35 (signoff/pending, doc/notes/test_cost.rst). Ten closed loops carry about 100 CPU minutes of it.
- characterisation_time and closed_loop_time: 0.48 and 0.27 of the landed characterisation against a third and a quarter, and 0.92 of the landed closed loop against 0.9.
- model_detector_level: the model's search can end one code above the closed loop, never below it. code_match and code_match_mismatch (within one code) are met.
- detector_comparator_mult: the detector's and the comparator's bias groups are still written m= without mult=, so they simulate with one unit's mismatch; the fix waits for threshold_mismatch and det_balance to be rerun with it.
- band_5ghz: the 5 GHz band is not built.
- drawn_leaves: the IF stages, bias, detector and comparator are not drawn yet.
- threshold_fast_hot: the detector and comparator threshold misses its share at fast_hot over 30 mismatch samples (outside CI).
- threshold_if_stage: the threshold row drives both detector inputs in phase from 100 ohm sources. With the IF stage driving, as in the receiver, the threshold moves with the IF tone's phase against the reference, and its 3 sigma range over mismatch at typical falls outside the +-0.35 dB share.
- trim_code_calibration: the closed-loop code row runs at each corner's own temperature, while the trim is set at 27 C. At the fast corner's calibration condition (ff, 1.9 V, 27 C, res and cap low) the closed loop ends below code 2, outside the window of codes 2 to 13, and mismatch can take the search to either end of the trim.

The design review and its cases are in doc/design_review.rst, and the failures met on the way are in doc/design_notes.rst and the block notes in doc/notes/ (doc/notes/layout.rst for the drawn core, doc/notes/crossings.rst for the crossing corners, doc/notes/model.rst for the model, doc/notes/mixer.rst for the mixer's settling and the image tone, doc/notes/test_cost.rst for the test cost). The history of earlier runs is in doc/notes/test_cost.rst.

## Using it

The project needs these tools on the PATH, as installed on the design machines:

| Tool | Use |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and holds each figure to its limit |
| ngspice 45 with XSPICE d_cosim | every circuit bench |
| Icarus Verilog 13 | sar_trim, run inside ngspice by d_cosim, and its testbenches |
| tclsh 8.6 | bench scripts and measurement procedures |
| Magic 8.3 | draws the core from layout/*.tcl and extracts it |
| Netgen, KLayout | used by signoff for LVS and DRC; KLayout also draws doc/core.png |
| OpenROAD-flow-scripts | sar_trim's synthesis, placement and routing, under `$FLOW_HOME` |
| GNU make | the build |

The SKY130 PDK (sky130A) must be under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make test` | the measurement tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make receive` | the chain bench at the typical corner, printing the conversion gain |
| `make calibrate` | the closed-loop calibration at the typical corner |
| `make flow` | sar_trim through the OpenROAD flow in build/flow, printing its slack and routing violations |
| `make sar` | the sar bench: the trim search testbench and the reset test in Icarus, printing failures and unknown_outputs |
| `make layout` | draws the core in build/layout and writes its merged-finger extraction |
| `make picture` | redraws doc/core.png from the built core |
| `make crossings` | each block's short bench at typical and at the crossing corners of signoff/robustness.toml, outside CI |
| `make threshold-fast-hot` | the threshold bench over 30 mismatch samples at fast_hot, outside CI |
| `make datasheet` | the datasheet's plots in doc/plots from transistor runs at the three corners (about 35 minutes, at most two ngspice runs at once), outside CI |
| `signoff sim signoff/robustness.toml image --corner typical` | the image tone against the rejection that the wanted tone's I/Q errors predict, outside CI |
| `signoff sim signoff/veesub.toml BENCH --corner typical` | one bench at one corner |

.ci/run installs the Debian packages that it uses and calls `make test`.

## Top level

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| rf_in | in | 50 ohm RF input |
| lo_in0, lo_in45, lo_in90, lo_in135, lo_in180, lo_in225, lo_in270, lo_in315 | in | eight-phase LO at (f_RF - 10 MHz)/2, each phase lagging the one before by 45 degrees |
| hg | in | 1 for high gain, 0 for the 10 dB lower gain |
| trim0 to trim3 | in | bias trim code from sar_trim, trim3 the MSB |
| det_rst, strobe | in | detector reset and comparator strobe from sar_trim |
| cal_refp, cal_refn | in | 10 MHz differential reference tone for calibration |
| test_en | in | 1 connects the detector's test follower to atest |
| if_p, if_n | out | I output, differential IF at 10 MHz |
| ifq_p, ifq_n | out | Q output, 90 degrees ahead of I for the wanted channel |
| cmp | out | comparator decision to sar_trim, 1 when the I output is above the reference |
| atest | out | analog test pin |

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top level cells/veesub.sp |
| rtl/ | sar_trim.sv, the wrapper that d_cosim loads, and the Icarus testbenches of the sar bench in rtl/tb/ |
| benches/ | ngspice decks (if_step among them) and the Tcl command benches (chain, calibration, spread, model, rf_bias, sar, and image, the image tone outside CI) |
| model/ | the real-number SystemVerilog model (receiver, detector, comparator, and the top that runs sar_trim against them), its characterisation (characterise.tcl) and its runner (model.tcl) |
| flow/ | the OpenROAD flow script of sar_trim, its configuration and constraints |
| tools/ | measurement procedures (DFT amplitude and phasor, I/Q gain and phase error and IRR, worst-of picks, S11, noise figure), post scripts, and merge_fingers.tcl, which merges the fingers of the extracted core |
| tests/ | tests of the measurement procedures and the model; their inputs are in tests/cases/ (the model's known-answer files are written by tests/cases/model/write_cases.tcl); planted faults in tests/faults/ |
| layout/ | Magic Tcl scripts: one a block (lna, mixer, lobuf), core.tcl that places and wires them, the extraction script |
| signoff/ | sign-off configurations (veesub, core, robustness), the locked limits and the pending list |
| doc/ | the datasheet (datasheet.rst), design review table, design notes, block notes, core.png (the drawn core, written by `make picture`), and the datasheet's plots in doc/plots with their benches and generator |
