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

Every figure below is from one `make test` (`signoff run` on signoff/veesub.toml, signoff/robustness.toml and signoff/core.toml, side by side) on 2026-12-24 at commit 768498c, which took 1919 s of wall time on 8 cores (veesub 1919 s, robustness 968 s, core 118 s), with a few short scratch simulations sharing the machine. The three configurations ended in SIGNOFF PASS for veesub and core; robustness ended in SIGNOFF FAIL only because its pending row for the ff, 1.9 V, 85 C crossing had nothing left to fail under it, and the row has since been removed. Source says what was simulated. "Extracted" means the drawn core (lna, mixer, lobuf and their wiring) from its merged-finger extraction, with the IF stage, bias, detector and comparator as schematics; signoff's own tables call these rows schematic because some blocks in them are. "Model" is the real-number model (model/), characterised in the same run from transistor simulations of the same netlist at the row's corner, temperature and mismatch sample. The chain bench applies the code that the model's search finds at 27 C at the corner's process and supply (5, 8 and 4); the calibration bench applies the code that sar_trim finds in the same transient. doc/datasheet.rst holds every row.

| Row | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Conversion gain, high gain, worse band edge | at least 15 dB | 20.82 dB | 21.21 dB | 20.00 dB | extracted, chain |
| Conversion gain after the on-chip trim search | at least 15 dB | 20.91 dB (code 5) | 20.83 dB (code 6) | 20.70 dB (code 6) | extracted, calibration |
| Gain step, high to low gain | 10 dB +- 2 dB | 9.74 dB | 9.82 dB | 9.82 dB | extracted, chain |
| LNA noise figure, worst over the band (estimate from .noise) | at most 5 dB | 2.53 dB | 2.24 dB | 2.69 dB | extracted, lna_ac |
| S11, high gain, worst over the band | at most -8 dB | -23.9 dB | -22.3 dB | -20.9 dB | extracted, lna_ac |
| S11, low gain, worst over the band | printed | -13.9 dB | -14.2 dB | -14.0 dB | extracted, lna_ac |
| S11 of the core alone with bench coils | at most -8 dB | -24.2 dB | -24.1 dB | -24.6 dB | extracted, core_ac |
| Supply power, high gain, receiving | at most 24 mW | 13.7 mW | | | extracted, chain |
| Trimmed gain against 21 dB, -40, 27 and 85 C, 3 mismatch samples | +-1.5 dB | -0.34 to +0.30 dB | -0.50 to +0.35 dB | -1.06 to +0.71 dB | model, spread |
| Untrimmed gain against 21 dB, same cases | printed | -0.15 to +1.14 dB | -0.78 to +0.35 dB | -0.18 to +1.98 dB | model, spread |
| Model less transistor gain, magnitude | at most 1 dB | 0.06 dB | 0.12 dB | 0.02 dB | model and extracted, chain |
| IIP3, high gain (stretch) | at least -16 dBm | -13.2 dBm | -14.9 dBm | -11.3 dBm | model, chain |
| Bias settling after the supply ramp | at most 10 us | 0.98 us | 1.21 us | 0.06 us | schematic, bias_startup |
| Bias loop gain, peak | at most -2 dB | -4.37 dB | -4.74 dB | -3.97 dB | schematic, bias_loop |
| Trim search testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic, sar |
| Setup and hold slack, slow and fast corners, 5% derate; routing violations | at least 0 ns; 0 | 35.72 ns, 0.145 ns; 0 | | | layout, flow |
| DRC errors, LVS of the core | 0, match | 0, match | | | layout, signoff/core.toml |

Project rows, from the same run:

| Row | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Closed-loop gain less the reference's gain (21.15 dB) | -0.50 to +0.05 dB | -0.241 dB | -0.328 dB | -0.450 dB | extracted, calibration |
| Closed-loop code less the model's code at the same corner | -1 to +1 | 0 | -1 | -1 | extracted and model, calibration |
| Code found, distance from the ends | codes 2 to 13 | 5 | 6 | 6 | extracted, calibration |
| Code with test_en = 1 less code with test_en = 0 | 0 | 0 | | | extracted, calibration_test |
| Smallest model gain step between codes | at least 0.15 dB | 0.205 dB | | | model, model |
| Closed loop under mismatch, 3 samples at typical | -0.85 to +0.40 dB | -0.307 to -0.174 dB | | | extracted, calibration (robustness) |
| Detector balance, worst of steady, 10 mV common-mode steps and 1 dB previous bits, 3 mismatch samples | +-0.35 dB | -0.163 to +0.155 dB | | | schematic, det_balance |
| Detector balance, same, without mismatch | +-0.35 dB | 0.124 dB | 0.148 dB | 0.093 dB | schematic, det_balance |
| Detector and comparator threshold, 3 sigma of 30 mismatch samples | +-0.35 dB | -0.317 to +0.330 dB | | | schematic, threshold |
| Detector shift with test_en = 1, 10 pF and 1 Mohm on atest | +-0.05 dB | 0.026 dB | 0.004 dB | 0.037 dB | schematic, det_test |
| Wrong comparator decisions at +-1 mV | 0 | 0 | 0 | 0 | schematic, cmp_decide |
| Smallest trim step of the branch current | at least 0.5% | 4.16% | 4.17% | 4.16% | schematic, trim_table |
| LO duty cycle | 48 to 52% | 50.00% | 50.81% | 50.09% | schematic, mixer_tran |
| LO buffer first stage, phase margin, supply through 10 ohm | at least 45 deg | 71.7 deg | 88.1 deg | 96.9 deg | schematic, lobuf_loop |
| Final bias current after the 100 ns and 100 us ramps, of the conducting value | 0.9 to 1.1 | 1.00 | 1.00 | 1.00 | schematic, bias_startup |

The planted faults were caught in the same run: mixer_trim_unit_doubled (a DAC unit line copied from the next bit) fails the model's smallest gain step, sar_trial_bit_on_keep (a bracket moved in sar_trim's decision) fails the sar bench, comparator_latch_uncrossed fails comparator_decides, and lo_phases_crossed (two LO phases crossed in the core's layout) fails LVS.

At the crossing corners (signoff/robustness.toml, same run): the search ends at code 10 at ss, 1.7 V, 85 C (-0.079 dB), at code 6 at ss, 1.7 V, -40 C with res and cap low (-0.240 dB), and at code 6 at ff, 1.9 V, 85 C with res and cap high (-0.250 dB), where it ended one code low (-0.537 dB) before the IF stage was degenerated. The comparator makes no wrong decision at that last corner. The other crossing figures are in doc/notes/crossings.rst.

Each chain transient took 151 s to 269 s of ngspice in that run, with the three configurations side by side; chain_step went over its 180 s budget at every corner (261 to 269 s) while the 27 spread runs shared the machine. One characterisation for the model takes about 90 s of CPU a temperature (doc/notes/model.rst), three times the plan's 30 s.

Conversion gain is read against the EMF of the 50 ohm source, from a DFT of the differential IF over two IF periods (200 ns) after settling, with 5 kohm parallel 2 pF across if_p and if_n. The noise figure is an estimate from .noise of the LNA with its coils and the mixer inputs as load, with the source referred to 290 K. ngspice gives no mixer noise figure.

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. In the run above signoff/veesub.toml and signoff/core.toml end in SIGNOFF PASS. signoff/robustness.toml ended in SIGNOFF FAIL there, because its one pending row had been met; with that row removed every one of its checks passed in that run.

## Status

The LNA, the mixer and the LO buffer are drawn as one Magic cell, core, which passes DRC and LVS (signoff/core.toml) and is simulated from its extraction in every bench that holds it: chain, lna_ac, the closed-loop calibration and the model's characterisation. The IF stage, the bias cell, the detector and the comparator are schematics. The whole circuit, with the trim search acting in ngspice through d_cosim, calibrates and receives at every corner.

The real-number model (model/, doc/notes/model.rst) runs sar_trim unchanged against a receiver, detector and comparator characterised from transistor runs at each bench's own corner, temperature and mismatch sample. Its search at 27 C gives the chain bench its code, and it judges the trimmed spread.

sar_trim has its own self-checking testbench and reset test in Icarus (rtl/tb/, `make sar`, doc/notes/sar.rst), and is taken from its RTL to a routed and extracted sky130hd layout by the stock OpenROAD-flow-scripts flow through flow/run.tcl (`make flow`, doc/notes/flow.rst). The script prints the worst setup and hold slack over the slow and fast Liberty corners with a 5% derate, and the detailed router's violation count. The flow's LVS target is not run, because it fails as installed.

Open item, in signoff/pending with its reason: the detector and comparator threshold misses its share at fast_hot over 30 mismatch samples (outside CI). doc/datasheet.rst lists the known limits.

The design review and its cases are in doc/design_review.rst, and the failures met on the way are in doc/design_notes.rst and the block notes in doc/notes/ (doc/notes/layout.rst for the drawn core, doc/notes/crossings.rst for the crossing corners, doc/notes/model.rst for the model).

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
| `make crossings` | each block's short bench at typical and at the four crossing corners of signoff/robustness.toml, outside CI |
| `make threshold-fast-hot` | the threshold bench over 30 mismatch samples at fast_hot, outside CI |
| `make datasheet` | the datasheet's plots in doc/plots from transistor runs at the three corners (about 25 minutes, at most two ngspice runs at once), outside CI |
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
| benches/ | ngspice decks and the Tcl command benches (chain, calibration, spread, model, sar) |
| model/ | the real-number SystemVerilog model (receiver, detector, comparator, and the top that runs sar_trim against them), its characterisation (characterise.tcl) and its runner (model.tcl) |
| flow/ | the OpenROAD flow script of sar_trim, its configuration and constraints |
| tools/ | measurement procedures (DFT, worst-of picks, S11, noise figure), post scripts, and merge_fingers.tcl, which merges the fingers of the extracted core |
| tests/ | tests of the measurement procedures and the model; their inputs are in tests/cases/ (the model's known-answer files are written by tests/cases/model/write_cases.tcl); planted faults in tests/faults/ |
| layout/ | Magic Tcl scripts: one a block (lna, mixer, lobuf), core.tcl that places and wires them, the extraction script |
| signoff/ | sign-off configurations (veesub, core, robustness), the locked limits and the pending list |
| doc/ | the datasheet (datasheet.rst), design review table, design notes, block notes, core.png (the drawn core, written by `make picture`), and the datasheet's plots in doc/plots with their benches and generator |
