# veesub

veesub is the I-path receive front-end of a 2.4 GHz WLAN low-IF radio, at transistor level on the SKY130 1.8 V devices. It takes RF at 2.412 to 2.484 GHz to a 10 MHz differential IF. An inductively degenerated cascode LNA with a 10 dB gain step drives a switched-Gm sub-harmonic mixer, whose source switches are driven at twice the LO rate by inverter-chain buffers from a quadrature LO at half the RF frequency. A resistive-load IF stage drives the IF output. A beta-multiplier constant-gm cell biases every block, and its 4-bit trim is set once by a successive-approximation search (rtl/sar_trim.sv) that compares an envelope detector on the IF with a matched detector on a bench reference tone.

```
            Lg        +---------+  out   +-----------+ mix_p/n +--------+  if_p/n
 rf_in --||--^^^--+---| lna     |---+----| mixer (I) |---------| if_amp |----+---- 5k || 2p
      (MIM)  Ls   |   +---------+   |    +-----------+         +--------+    |
              ^^^-+     |  Ld ^^^ vdd    | dummy Q   |  lo0..lo270           +--> detector --> comparator --> cmp
                   hg --+               +-----------+      ^                    | test_en          ^ det_ref <- cal_refp/n
                                                    +--------+                  +--> atest         | strobe
 lo_in0..lo_in270 ------------------------------------| lobuf  |                                   |
                                                    +--------+      trim[3:0] <-- sar_trim (RTL) <-+
                          bias (beta multiplier, start-up, 4-bit trim) feeds lna, mixer, if_amp, detector, comparator
```

## Results

Every figure below is from one `signoff run signoff/veesub.toml` (through `make test`) on 2026-12-24 at commit d4adda8 (the .ci/run on a clean clone of commit 5305b52 gave the same figures, in 925 s of wall time), and every figure is from the schematic: no block is drawn yet, and the model is not built. The chain bench applied mid code 8; the calibration bench applied the code that sar_trim found in the same transient.

| Row | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Conversion gain, high gain, worse band edge (mid code) | at least 15 dB | 21.29 dB | 20.40 dB | 21.44 dB | schematic, chain |
| Conversion gain after the on-chip trim search | at least 15 dB | 21.45 dB (code 8) | 21.84 dB (code 12) | 21.23 dB (code 7) | schematic, calibration |
| Gain step, high to low gain | 10 dB +- 2 dB | 9.73 dB | 9.68 dB | 9.88 dB | schematic, chain |
| LNA noise figure, worst over the band (estimate from .noise) | at most 5 dB | 2.32 dB | 2.01 dB | 2.52 dB | schematic, lna_ac |
| S11, high gain, worst over the band | at most -8 dB | -21.3 dB | -24.8 dB | -18.6 dB | schematic, lna_ac |
| S11, low gain, worst over the band | printed | -14.3 dB | -14.7 dB | -14.3 dB | schematic, lna_ac |
| Supply power, high gain, receiving | at most 24 mW | 13.0 mW | | | schematic, chain |
| Bias settling after the supply ramp | at most 10 us | 0.98 us | 1.21 us | 0.06 us | schematic, bias_startup |
| Bias loop gain, peak | at most -2 dB | -4.37 dB | -4.74 dB | -3.97 dB | schematic, bias_loop |
| Trimmed gain spread | +-1.5 dB | not built | | | model (pending) |
| Model agreement | at most 1 dB | not built | | | model (pending) |
| IIP3, high gain (stretch) | at least -16 dBm | not built | | | model (pending) |
| Trim search bench, reset test, flow slack and routing | | not built | | | logic (pending) |

Project rows, from the same run:

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| Detector balance, 56 mV tones, 20 mV IF offset, 3 mismatch samples (typical in the run above; the other corners by `signoff sim det_balance`) | +-0.35 dB | -0.110 to +0.058 dB | -0.072 to +0.037 dB | -0.157 to +0.082 dB |
| Detector balance, same, without mismatch (`signoff sim det_balance --samples 0`) | +-0.35 dB | 0.000 dB | 0.000 dB | 0.000 dB |
| Detector shift with test_en = 1, 10 pF and 1 Mohm on atest | +-0.05 dB | -0.006 dB | 0.000 dB | -0.001 dB |
| Smallest trim step of the branch current | at least 0.5% | 4.16% | 4.17% | 4.16% |
| Largest trim step, current (printed) | | 0.53 dB | 0.53 dB | 0.53 dB |
| Trim span, current (printed) | | 5.74 dB | 5.74 dB | 5.74 dB |
| Final bias current after the 100 ns and 100 us ramps, of the conducting value | 0.9 to 1.1 | 1.00 | 1.00 | 1.00 |
| Wrong comparator decisions at +-1 mV | 0 | 0 | 0 | 0 |

The closed-loop calibration took 788 s, 746 s and 808 s of ngspice at typical, slow_cold and fast_hot, and the whole `signoff run` 816 s of wall time on 8 cores.

Conversion gain is read against the EMF of the 50 ohm source, from a DFT of the differential IF over two IF periods (200 ns) after settling, with 5 kohm parallel 2 pF across if_p and if_n. The noise figure is an estimate from .noise of the LNA with its coils and the mixer inputs as load, with the source referred to 290 K. ngspice gives no mixer noise figure.

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. While any row stands in signoff/pending the verdict is SIGNOFF OPEN, and nothing here is signed off.

## Status

The LNA, the mixer and the LO buffer are drawn as one Magic cell, core, which passes DRC and LVS (signoff/core.toml) and is simulated from its extraction in every bench that holds it: chain, lna_ac and the closed-loop calibration. The IF stage, the bias cell, the detector and the comparator are schematics. Where a bench holds both, signoff's own tables call the row schematic, because some of its blocks are; the core in it is the extracted one (build/layout/core_merged.spice). The whole circuit, with the trim search acting in ngspice through d_cosim, calibrates and receives at every corner.

Not built yet: the real-number model, its trim search and the rows that rest on it (trimmed spread, model agreement, IIP3), the logic's own bench, reset test and OpenROAD flow, their planted faults, and the datasheet. Until the model lands, the chain bench applies mid code 8 at every corner and says so in its log.

Open design items, each in signoff/pending with its reason: at ss, 1.7 V, -40 C with res and cap low the closed loop still ends at code 15 on the extracted core in the run named above (a wider first LO buffer stage was drawn afterwards; see below); at ff, 1.9 V, 85 C with res and cap high it ends one code low; the detector and comparator threshold misses its share at fast_hot over 30 mismatch samples; and the core has no supply decoupling drawn for the LO buffer.

The design review and its cases are in doc/design_review.rst, and the failures met on the way are in doc/design_notes.rst and the block notes in doc/notes/ (doc/notes/layout.rst for the drawn core, doc/notes/crossings.rst for the crossing corners).

## Using it

The project needs these tools on the PATH, as installed on the design machines:

| Tool | Use |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and holds each figure to its limit |
| ngspice 45 with XSPICE d_cosim | every circuit bench |
| Icarus Verilog 13 | sar_trim, run inside ngspice by d_cosim |
| tclsh 8.6 | bench scripts and measurement procedures |
| Magic 8.3 | draws the core from layout/*.tcl and extracts it |
| Netgen, KLayout | used by signoff for LVS and DRC; KLayout also draws doc/core.png |
| GNU make | the build |

The SKY130 PDK (sky130A) must be under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make test` | the measurement tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make receive` | the chain bench at the typical corner, printing the conversion gain |
| `make calibrate` | the closed-loop calibration at the typical corner |
| `make layout` | draws the core in build/layout and writes its merged-finger extraction |
| `make picture` | redraws doc/core.png from the built core |
| `make crossings` | each block's short bench at typical and at the four crossing corners of signoff/robustness.toml, outside CI |
| `make threshold-fast-hot` | the threshold bench over 30 mismatch samples at fast_hot, outside CI |
| `signoff sim signoff/veesub.toml BENCH --corner typical` | one bench at one corner |

.ci/run installs the Debian packages that it uses and calls `make test`.

## Top level

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| rf_in | in | 50 ohm RF input |
| lo_in0, lo_in90, lo_in180, lo_in270 | in | quadrature LO at (f_RF - 10 MHz)/2, each phase lagging the one before by 90 degrees |
| hg | in | 1 for high gain, 0 for the 10 dB lower gain |
| trim0 to trim3 | in | bias trim code from sar_trim, trim3 the MSB |
| det_rst, strobe | in | detector reset and comparator strobe from sar_trim |
| cal_refp, cal_refn | in | 10 MHz differential reference tone for calibration |
| test_en | in | 1 connects the detector's test follower to atest |
| if_p, if_n | out | differential IF at 10 MHz |
| cmp | out | comparator decision to sar_trim, 1 when the IF is above the reference |
| atest | out | analog test pin |

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top level cells/veesub.sp |
| rtl/ | sar_trim.sv and the wrapper that d_cosim loads |
| benches/ | ngspice decks and the Tcl command benches (chain, calibration) |
| tools/ | measurement procedures (DFT, worst-of picks, S11, noise figure), post scripts, and merge_fingers.tcl, which merges the fingers of the extracted core |
| tests/ | tests of the measurement procedures; their inputs are in tests/cases/ |
| layout/ | Magic Tcl scripts: one a block (lna, mixer, lobuf), core.tcl that places and wires them, the extraction script |
| signoff/ | sign-off configurations (veesub, core, robustness), the locked limits and the pending list |
| doc/ | design review table, design notes, block notes, and core.png (the drawn core, written by `make picture`) |
