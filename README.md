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

RESULTS_TABLE

Conversion gain is read against the EMF of the 50 ohm source, from a DFT of the differential IF over two IF periods (200 ns) after settling, with 5 kohm parallel 2 pF across if_p and if_n. The noise figure is an estimate from .noise of the LNA with its coils and the mixer inputs as load, with the source referred to 290 K. ngspice gives no mixer noise figure.

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. While any row stands in signoff/pending the verdict is SIGNOFF OPEN, and nothing here is signed off.

## Status

STATUS_TEXT

## Using it

The project needs these tools on the PATH, as installed on the design machines:

| Tool | Use |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and holds each figure to its limit |
| ngspice 45 with XSPICE d_cosim | every circuit bench |
| Icarus Verilog 13 | sar_trim, run inside ngspice by d_cosim |
| tclsh 8.6 | bench scripts and measurement procedures |
| GNU make | the build |

The SKY130 PDK (sky130A) must be under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make test` | the measurement tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make receive` | the chain bench at the typical corner, printing the conversion gain |
| `make calibrate` | the closed-loop calibration at the typical corner |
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
| tools/ | measurement procedures (DFT, worst-of picks, S11, noise figure) and post scripts |
| tests/ | tests of the measurement procedures; their inputs are in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, design notes, block notes |
