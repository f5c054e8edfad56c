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

Every figure below is from one clean-clone `.ci/run` on a 2-core share of a design machine (`taskset -c 0,1 bash .ci/run`) on 2026-12-25 at commit b145c3b: `make test`, that is the measurement tests, then `signoff run` on signoff/core.toml, signoff/robustness.toml and signoff/veesub.toml one after another. It took 124 min 55 s of wall time under `taskset -c 0,1` (core 52 s, robustness 2314 s, veesub 5114 s) and 239.2 CPU minutes (user 236.6, system 2.5), against the plan's 100 minutes on 2 cores and 180 CPU minutes, and beyond the 120 minutes that CI allows, so a 2-core CI machine would not finish it (see Status). A clean-clone `.ci/run` on 8 cores at 25f9040, whose changes to b145c3b are the characterisation's one-level form in the chain, calibration and model benches' searches and signoff/pending, took 49 min 28 s and 211.8 CPU minutes (doc/notes/test_cost.rst), and gave the same value for every row of the three configurations. Source says what was simulated. "Extracted" means the drawn core (lna, mixer, lobuf and their wiring, with both mixer halves and all eight LO buffer chains) from its merged-finger extraction, with the two IF stages, bias, detector and comparator as schematics; signoff's own tables call these rows schematic because some blocks in them are. "Model" is the real-number model (model/), characterised in the same run from transistor simulations of the same netlist at the row's corner, temperature and mismatch sample. The chain bench applies the code that the model's search finds at 27 C at the corner's process and supply (6, 11 and 5); the calibration bench applies the code that sar_trim finds in the same transient. doc/datasheet.rst holds every row.

| Row | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Conversion gain (I), high gain, worse band edge | at least 15 dB | 20.66 dB | 20.97 dB | 20.13 dB | extracted, chain |
| Conversion gain after the on-chip trim search | at least 15 dB | 20.80 dB (code 6) | 20.99 dB (code 10) | 21.11 dB (code 8) | extracted, calibration |
| Gain step, high to low gain | 10 dB +- 2 dB | 9.74 dB | 9.82 dB | 9.78 dB | extracted, chain |
| LNA noise figure, worst over the band (estimate from .noise) | at most 5 dB | 2.52 dB | 2.24 dB | 2.69 dB | extracted, lna_ac |
| S11, high gain, worst over the band | at most -8 dB | -24.1 dB | -22.3 dB | -20.8 dB | extracted, lna_ac |
| S11, low gain, worst over the band | printed | -13.9 dB | -14.2 dB | -14.0 dB | extracted, lna_ac |
| S11 of the core alone with bench coils | at most -8 dB | -24.3 dB | -24.3 dB | -24.7 dB | extracted, core_ac |
| Supply power, high gain, receiving, I and Q paths | at most 24 mW | 21.5 mW | (15.7 mW, printed) | (30.4 mW, printed) | extracted, chain |
| Trimmed gain against 21 dB, -40, 27 and 85 C, 3 mismatch samples | +-1.5 dB | -0.64 to +0.33 dB | -0.56 to +0.49 dB | -1.07 to +1.15 dB | model, spread |
| Untrimmed gain against 21 dB, same cases | printed | +0.00 to +1.31 dB | -1.15 to +0.01 dB | +0.01 to +2.38 dB | model, spread |
| Model less transistor gain, magnitude | at most 1 dB | 0.01 dB | 0.00 dB | 0.03 dB | model and extracted, chain |
| IIP3, high gain (stretch) | at least -16 dBm | -12.7 dBm | -15.0 dBm | -10.2 dBm | model, chain |
| Bias settling after the supply ramp | at most 10 us | 0.90 us | 1.40 us | 0.76 us | schematic, bias_startup |
| Bias loop gain, peak | at most -2 dB | -4.37 dB | -4.74 dB | -3.97 dB | schematic, bias_loop |
| Trim search testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic, sar |
| Setup and hold slack, slow and fast corners, 5% derate; routing violations | at least 0 ns; 0 | 35.72 ns, 0.145 ns; 0 | | | layout, flow |
| DRC errors, LVS of the core | 0, match | 0, match (149 devices) | | | layout, signoff/core.toml |

The Q path, project rows from the same run (the locked rows above stay on the I path):

| Row | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Q conversion gain, high gain, worse band edge | at least 15 dB | 20.64 dB | 20.95 dB | 20.12 dB | extracted, chain |
| Q over I gain error, worse band edge | +-0.25 dB | -0.022 dB | -0.017 dB | -0.007 dB | extracted, chain |
| Q phase less 90 degrees ahead of I, worse band edge | +-1.5 deg | -0.20 deg | -0.33 deg | -0.30 deg | extracted, chain |
| Image rejection with an ideal complex filter, sign kept, worse band edge | at least 32 dB | 53.3 dB | 50.4 dB | 51.5 dB | extracted, chain |
| Image rejection in the closed loop's receive window, 3 mismatch samples at typical | at least 28 dB | 34.0 to 48.4 dB | | | extracted, calibration (robustness) |
| LO duty of all eight phases at the switches inside the core, worse band edge | 48 to 52% | 50.12 to 50.20% | 49.39 to 49.55% | 49.98 to 50.03% | extracted, chain |
| IF stage phase at 10 MHz, I and Q (Q loaded by the copy of the rectifier) | printed | -13.58, -13.57 deg | -15.16, -15.15 deg | -10.96, -11.13 deg | extracted, chain |
| Q over I gain and phase error of the mixer bench (schematics, 89 fF on each LO net) | +-0.25 dB, +-1.5 deg | 0.0000 dB, -0.0001 deg | -0.0000 dB, 0.0000 deg | 0.0000 dB, -0.0001 deg | schematic, mixer_tran |

The image tone itself (2 f_LO - 10 MHz, `signoff sim signoff/robustness.toml image --corner typical`, outside CI, 2026-12-24, extracted core before the mixer's bias replica was enlarged, code 8) gave 56.33 dB of rejection with an ideal complex filter, against 53.38 dB computed from the wanted tone's I/Q errors (doc/notes/mixer.rst).

Other project rows, from the same run:

| Row | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Receiver settling after the LO starts: gain within 0.05 dB, IF common mode within 2 mV, worse band edge | at most 100 ns | 20 ns | 35 ns | 80 ns | extracted, chain |
| Closed-loop gain less the reference's gain (21.15 dB) | -0.50 to +0.05 dB | -0.351 dB | -0.165 dB | -0.048 dB | extracted, calibration |
| Closed-loop code less the model's code at the same corner | -1 to +1 | 0 | 0 | 0 | extracted and model, calibration |
| The same under mismatch, 3 samples at typical | -1 to +1 | 0, 1, 1 | | | extracted and model, calibration (robustness) |
| Code found, distance from the ends | codes 2 to 13 | 6 | 10 | 8 | extracted, calibration |
| Code with test_en = 1 less code with test_en = 0 | 0 | 0 | | | extracted, calibration |
| Smallest model gain step between codes | at least 0.15 dB | 0.185 dB | | | model, model |
| Closed loop under mismatch, 3 samples at typical | -0.85 to +0.40 dB | -0.473, +0.127, +0.103 dB | | | extracted, calibration (robustness) |
| Detector balance, worst of steady, 10 mV common-mode steps and 1 dB previous bits, 3 mismatch samples | +-0.35 dB | -0.168 to +0.141 dB | | | schematic, det_balance |
| Detector balance, same, without mismatch | +-0.35 dB | 0.126 dB | 0.149 dB | 0.095 dB | schematic, det_balance |
| Detector and comparator threshold, 3 sigma of 30 mismatch samples | +-0.35 dB | -0.283 to +0.324 dB | | | schematic, threshold |
| Detector shift with test_en = 1, 10 pF and 1 Mohm on atest | +-0.05 dB | 0.013 dB | 0.008 dB | 0.013 dB | schematic, det_test |
| Wrong comparator decisions at +-1 mV | 0 | 0 | 0 | 0 | schematic, cmp_decide |
| Smallest trim step of the branch current | at least 0.5% | 4.16% | 4.17% | 4.16% | schematic, trim_table |
| LO buffer first stage, phase margin, supply through 10 ohm, 89 fF on each LO net | at least 45 deg | 57.9 deg | 88.1 deg | 96.0 deg | schematic, lobuf_loop |
| Final bias current after the 100 ns and 100 us ramps, of the conducting value | 0.9 to 1.1 | 1.00 | 1.00 | 1.00 | schematic, bias_startup |

The planted faults were caught in the same run: mixer_trim_unit_doubled (a DAC unit line copied from the next bit) fails the model's smallest gain step (-0.009 dB against at least 0.15 dB), sar_trial_bit_on_keep (a bracket moved in sar_trim's decision) fails the sar bench (136 failures), comparator_latch_uncrossed fails comparator_decides (48 wrong decisions), q_stage_dac_short (the fixed part of the Q stage's IF DAC cut from 16 to 12 units) fails the mixer bench's I/Q gain row (-0.5228 dB at slow_cold), and lo_phases_crossed (two LO phases crossed in the core's layout) fails LVS.

At the crossing corners (signoff/robustness.toml, same run) the closed loop alone ends at code 11 at ss, 1.7 V, 85 C (-0.560 dB under the reference's gain, outside the row's -0.50 dB and listed in signoff/pending), at code 9 at ss, 1.7 V, -40 C with res and cap low, and -0.264 dB at ff, 1.9 V, 85 C with res and cap high; the comparator makes 0 wrong decisions at that last corner, and the LO buffer keeps 94.6 degrees at ff, 1.7 V, 85 C. The mixer's short benches and lna_ac were rerun at the four crossings after the bias replica was enlarged (doc/notes/crossings.rst), and every figure lies within its row's limit.

Conversion gain is read against the EMF of the 50 ohm source, from a DFT of the differential IF over two IF periods (200 ns) after settling, with 5 kohm parallel 2 pF across each IF output. The noise figure is an estimate from .noise of the LNA with its coils and the mixer inputs as load, with the source referred to 290 K. ngspice gives no mixer noise figure.

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. In the run above the configurations ended: SIGNOFF PASS core; SIGNOFF OPEN robustness; SIGNOFF PASS veesub. signoff/robustness.toml is open on the one row that signoff/pending lists (calibration_error_crossing at ss, 1.7 V, 85 C), so it is not signed off.

## Status

The LNA, the I/Q mixer and the eight LO buffer chains are drawn as one Magic cell, core, with the mixer's I and Q halves interleaved in one common-centroid array (doc/core.png, doc/notes/layout.rst: gi 123.7 fF and gq 123.9 fF, the four common sources 85.4 to 85.6 fF, the eight LO nets 88.5 to 89.4 fF). It passes DRC and LVS (signoff/core.toml) and is simulated from its extraction in every bench that holds it: chain, lna_ac, the closed-loop calibration, the image bench and the model's characterisation. The two IF stages, the bias cell, the detector and the comparator are schematics. The whole circuit, with the trim search acting in ngspice through d_cosim, calibrates and receives on both outputs at every corner.

The receiver settles within 100 ns of its LO starting at every corner: the mixer's bias replica is 12 fingers of the RF device at 240 uA, so that it recharges vb and the RF gates quickly when the LO starts, and the RF gate resistors are 13 kohm (doc/notes/mixer.rst). The closed loop therefore starts its search 100 ns after the LO, and the model's characterisation reads its gain from 100 ns.

The real-number model (model/, doc/notes/model.rst) runs sar_trim unchanged against a receiver, detector and comparator characterised from transistor runs at each bench's own corner, temperature and mismatch sample. One gain transient at code 8 gives the stage gains, and operating points of the whole receiver at all 16 codes, with the LO held, carry them to any code. Its search at 27 C gives the chain bench its code, and it judges the trimmed spread.

sar_trim has its own self-checking testbench and reset test in Icarus (rtl/tb/, `make sar`, doc/notes/sar.rst), and is taken from its RTL to a routed and extracted sky130hd layout by the stock OpenROAD-flow-scripts flow through flow/run.tcl (`make flow`, doc/notes/flow.rst). The script prints the worst setup and hold slack over the slow and fast Liberty corners with a 5% derate, and the detailed router's violation count. The flow's LVS target is not run, because it fails as installed.

make test runs the configurations one after another, each with every core, and every command bench runs its own decks one at a time, so that no more ngspice runs are started than the machine has cores. It prints each configuration's wall time and the run's CPU time. doc/notes/test_cost.rst gives the cost of each deck against the landed decks.

Open items, in signoff/pending with their reasons and measured figures:

- robustness:spec:calibration_error_crossing: at ss, 1.7 V, 85 C the closed loop ends 0.56 dB under the reference's gain, against -0.50 dB. The loop reads its trial of code 12 as above the reference while the gain is 0.39 dB under it, and the gain flattens at the top of the trim there (the IF stage's headroom at ss and 1.7 V, review case 31).
- cpu_budget: make test took 239.2 CPU minutes and 124 min 55 s on 2 cores (the run above), beyond CI's 120 minutes, and 211.8 CPU minutes and 49 min 28 s on 8 cores at 25f9040, against the plan's 180 CPU minutes, 100 minutes on 2 cores and 35 minutes on 8 cores. Ten closed loops carry about 100 CPU minutes of it (doc/notes/test_cost.rst).
- characterisation_time: the full characterisation at 27 C takes 0.48 of the landed one against a third, and the short one away from 27 C 0.27 against a quarter; the one-level form that the searches use takes 0.33.
- closed_loop_time: the closed loop takes 0.92 of the landed one against 0.9.
- model_detector_level: the model's search ended one code above the closed loop in six of ten mismatch samples with seed 100 (2026-12-24), never below it; with the LO running the detector reads about 0.4 mV more at the same IF level than the model's deck at rest. code_match and code_match_mismatch (within one code) are met.
- rf_bias_match, spread_code_margin, spread_drift and if_headroom_crossing: the rows that the plan gives the bias chain's matching, the trim range under mismatch, the drift after trim and the IF stage's headroom (review cases 29, 31, 32 and 35) are not built yet.
- drawn_leaves: the IF stages, bias, detector and comparator are not drawn yet.
- threshold_fast_hot: the detector and comparator threshold misses its share at fast_hot over 30 mismatch samples (outside CI).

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
