veesub datasheet
================

veesub is the I/Q receive front-end of a 2.4 GHz WLAN low-IF radio on the SKY130 1.8 V
devices. It converts RF from 2.412 to 2.484 GHz to two differential IF outputs at 10 MHz, I
and Q in quadrature, with about 21 dB of conversion gain in high-gain mode and a 10 dB lower
gain in low-gain mode. A following complex filter rejects the image 20 MHz below the wanted
channel with the two outputs. An inductively degenerated cascode LNA drives a switched-Gm
sub-harmonic mixer with an I half and a Q half. Inverter-chain buffers drive the source
switches at twice the LO rate from an eight-phase LO at half the RF frequency, the I half by
the phases 0, 90, 180 and 270 degrees and the Q half by 45, 135, 225 and 315 degrees. Two
identical resistive-load IF stages with source-degenerated pairs drive the IF pins. A
beta-multiplier constant-gm cell biases every block. Its 4-bit current trim is set once, at
27 C, by the successive approximation logic sar_trim, which compares an envelope detector on
the I output with a matched detector on a reference tone, and moves the I and Q paths
together.

Block diagram
-------------

::

               Lg        +-------+ lna_out +---------------+ mix_ip/in +--------+  if_p/n
    rf_in --||--^^^--+---|  lna  |----+----| mixer, I half |-----------| if_amp |----+---- load
         (MIM)  Ls   |   +-------+    |    |        Q half |--+        +--------+    +--> detector --> comparator --> cmp
                 ^^^-+      | Ld ^^^ vdd   +---------------+  | mix_qp/qn            | test_en        ^  det_ref <- cal_refp/n
                      hg ---+                ^ lo0..lo315     |  +--------+ ifq_p/n  +--> atest       |  strobe
                                             |                +--| if_amp |----+---- load             |
    lo_in0..lo_in315 (8 phases) -------| lobuf |                 +--------+    +--> Q copy of rectifier
                                                                        trim[3:0] <-- sar_trim <-+
                  bias: beta multiplier, start-up, 4-bit trim; feeds lna, mixer, both if_amp, detector, comparator

The LNA, the mixer and the LO buffers form the drawn core, one Magic cell (doc/core.png). The
gate, source and load coils (Lg = 12.4 nH, Ls = 0.37 nH, Ld = 2.8 nH, Q = 10 at 2.44 GHz) and
the 5 pF RF DC block lie outside the core. The two IF stages, the bias cell, the detector and
the comparator are schematics.

Pins
----

====================================== ========= =====================================================
Pin                                    Direction Function
====================================== ========= =====================================================
vdd, vss                               supply    1.7 to 1.9 V
rf_in                                  in        50 ohm RF input, AC coupled on chip
lo_in0, lo_in45, lo_in90, lo_in135,    in        eight-phase LO at (f_RF - 10 MHz) / 2, each phase
lo_in180, lo_in225, lo_in270, lo_in315           lagging the one before by 45 degrees, AC coupled
hg                                     in        1 for high gain, 0 for low gain
trim0 to trim3                         in        bias trim code, trim3 the MSB (from sar_trim)
det_rst                                in        detector reset (from sar_trim)
strobe                                 in        comparator strobe, rising edge decides (from sar_trim)
cal_refp, cal_refn                     in        10 MHz differential reference tone, AC coupled
test_en                                in        1 connects the detector's test buffer to atest
if_p, if_n                             out       I output, differential IF at 10 MHz
ifq_p, ifq_n                           out       Q output, 90 degrees ahead of I for the wanted channel
cmp                                    out       1 when the I output reads above the reference
atest                                  out       analog test pin, the detector output through a buffer
====================================== ========= =====================================================

sar_trim (rtl/sar_trim.sv) runs on the bench clock:

============= ========= =====================================================
Port          Direction Function
============= ========= =====================================================
clk           in        8 MHz clock
rst_n         in        asynchronous reset, active low
start         in        a rising edge starts a search
cmp           in        comparator decision
trim[3:0]     out       trim code, held after done
det_rst       out       detector reset
strobe        out       comparator strobe
done          out       search finished
============= ========= =====================================================

Operating conditions
--------------------

=============================== =======================================================
Parameter                       Condition
=============================== =======================================================
Supply                          1.7 to 1.9 V
Temperature                     -40 to 85 C
RF                              2.412 to 2.484 GHz, 50 ohm source
LO                              1.201 to 1.237 GHz, 0.4 V EMF a phase behind 50 ohm
IF load                         5 kohm parallel 2 pF between if_p and if_n, and the same
                                between ifq_p and ifq_n
Calibration tone                -36 dBm at 2.442 GHz (10 mV EMF), high gain
Reference tone                  10 MHz, 57.1 mV a side behind 50 ohm
Logic clock                     8 MHz
=============================== =======================================================

Characteristics
---------------

Every figure in this table is from one ``make test`` (``signoff run`` on signoff/veesub.toml,
signoff/robustness.toml and signoff/core.toml, side by side) on 2026-12-24 at commit
768498c, which took 1919 s of wall time on 8 cores. Min, typical and max are over the three corners typical (tt, 1.8 V, 27 C), slow_cold
(ss, 1.7 V, -40 C, res and cap high) and fast_hot (ff, 1.9 V, 85 C, res and cap low), and over
the temperatures and mismatch samples that a row names. Conversion gain is read against the EMF
of the 50 ohm source, from a DFT of the differential IF over two IF periods after settling.
Source says what was simulated: "extracted" is the drawn core from its extraction (fingers
merged) with the other blocks as schematics, "schematic" is schematics alone, "model" is the
real-number model characterised from transistor runs of the same netlist, "logic" is the RTL
in Icarus and "layout" the routed logic. signoff's own tables call the extracted rows
schematic, because some blocks in them are.

Specification rows (units as in the Limit column):

============================================================ ================ ===== ============== ===== ================
Row                                                          Limit            Min   Typical        Max   Source          
============================================================ ================ ===== ============== ===== ================
Conversion gain, high gain, worse band edge, model's code    at least 15 dB   20.00 20.82          21.21 extracted
Conversion gain after the on-chip trim search (2.442 GHz)    at least 15 dB   20.70 20.91          20.91 extracted
Gain step, high to low gain                                  10 +- 2 dB       9.74  9.74           9.82  extracted
LNA noise figure, worst over the band (estimate from .noise) at most 5 dB     2.24  2.53           2.69  extracted
S11, high gain, worst over the band                          at most -8 dB    -23.9 -23.9          -20.9 extracted
S11, low gain, worst over the band                           printed          -14.2 -13.9          -13.9 extracted
S11 of the core alone, bench coils                           at most -8 dB    -24.6 -24.2          -24.1 extracted
Supply power, high gain, receiving (typical only)            at most 24 mW    ..    13.7           ..    extracted
Trimmed gain against 21 dB, -40/27/85 C, 3 mismatch samples  +-1.5 dB         -1.06 -0.34 to +0.30 +0.71 model
Untrimmed gain (code 8) against 21 dB, same cases            printed          -0.78 -0.15 to +1.14 +1.98 model
Model less transistor gain, 2.442 GHz, magnitude             at most 1 dB     0.02  0.06           0.12  model, extracted
IIP3, high gain, model's code (stretch)                      at least -16 dBm -14.9 -13.2          -11.3 model
Bias settling after the supply ramp                          at most 10 us    0.06  0.98           1.21  schematic
Bias loop gain, peak                                         at most -2 dB    -4.74 -4.37          -3.97 schematic
Trim search testbench failures                               0                ..    0              ..    logic
Unknown outputs after reset                                  0                ..    0              ..    logic
Setup slack, slow and fast corners, 5% derate                at least 0 ns    ..    35.72          ..    layout
Hold slack, slow and fast corners, 5% derate                 at least 0 ns    ..    0.145          ..    layout
Routing violations                                           0                ..    0              ..    layout
DRC errors, LVS of the core                                  0, match         ..    0, match       ..    layout
============================================================ ================ ===== ============== ===== ================

Project rows, from the same run:

========================================================================= ================= ====== ================ ====== ================
Row                                                                       Limit             Min    Typical          Max    Source          
========================================================================= ================= ====== ================ ====== ================
Closed-loop gain less the reference's 21.15 dB                            -0.50 to +0.05 dB -0.450 -0.241           -0.241 extracted
Closed-loop code less the model's code, same corner                       -1 to +1          -1     0                0      extracted, model
Code found by the closed loop                                             2 to 13           5      5                6      extracted
Code with test_en = 1 less code with test_en = 0                          0                 ..     0                ..     extracted
Closed loop under mismatch, 3 samples, typical                            ..                -0.307 ..               -0.174 extracted
Smallest model gain step between codes (typical)                          at least 0.15 dB  ..     0.205            ..     model
Detector balance, 3 mismatch samples (typical)                            +-0.35 dB         -0.163 ..               +0.155 schematic
Detector balance without mismatch                                         +-0.35 dB         0.093  0.124            0.148  schematic
Detector and comparator threshold, 3 sigma of 30 samples (typical)        +-0.35 dB         -0.317 ..               +0.330 schematic
Detector shift with test_en = 1, 10 pF and 1 Mohm on atest                +-0.05 dB         0.004  0.026            0.037  schematic
Wrong comparator decisions at +-1 mV                                      0                 0      0                0      schematic
Smallest trim step of the branch current                                  at least 0.5%     4.16%  4.16%            4.17%  schematic
Largest trim step, span of the branch current                             printed           ..     0.53 dB, 5.74 dB ..     schematic
LO duty cycle at the switches                                             48 to 52%         49.99% 49.99%           50.81% schematic
LO buffer first stage phase margin, supply through 10 ohm                 at least 45 deg   71.7   71.7             96.9   schematic
Final bias current after 100 ns and 100 us ramps, of the conducting value 0.9 to 1.1        1.00   1.00             1.00   schematic
========================================================================= ================= ====== ================ ====== ================

Where a row holds at one corner only, the typical column carries it, and ".." marks a column
that the row does not have. For the spread rows the typical column gives the range at the typical
corner. The closed-loop rows under mismatch and at the crossing corners are in the robustness
configuration: at ss, 1.7 V, 85 C the loop ends at code 10 (-0.079 dB), at ss, 1.7 V, -40 C with
res and cap low at code 6 (-0.240 dB), and at ff, 1.9 V, 85 C with res and cap high at code 6
(-0.250 dB).

The trim code of the chain rows is the one that the model's search at 27 C gives at the
corner's process and supply. The trimmed spread is the model's gain at -40, 27 and 85 C with
that code, against the 21 dB target, over three mismatch samples at each corner.

Gain against trim code
----------------------

The trim scales the mixer and IF stage currents by (16 + code) / 24 of their mid-code value.
At typical, 2.442 GHz and high gain (make datasheet at 768498c, and the model bench of the
make test run above):

====== ===================== ===============
Code   Extracted (dB)        Model (dB)
====== ===================== ===============
0      19.05                 19.18
4      20.61                 20.57
8      21.78                 21.71
12     22.70                 22.67
15     23.28                 23.31
====== ===================== ===============

The plots in doc/plots, drawn by ``make datasheet`` from transistor runs with the extracted
core, show the conversion gain over the band (gain_band.png), S11 (s11.png), the noise figure
(nf.png), the gain against trim code with the code found by the closed loop (gain_trim.png)
and a closed-loop calibration (calibration.png). doc/core.png shows the drawn core.

Trim and calibration
--------------------

The trim is set once, at 27 C, with the calibration tone on rf_in, hg = 1 and the reference
tone on cal_refp and cal_refn. The reference stands for a gain of 21.15 dB (the 21 dB target
raised by half a mid-code trim step, so that the search error is centred). After rst_n, a
rising edge of start begins the search from code 8, MSB first. Each bit takes four clocks:

=============================== =================================================
Time from the bit's first edge  Event
=============================== =================================================
0                               trial code applied
62.5 ns                         det_rst rises
125 ns                          det_rst falls
437.5 ns                        strobe rises and the comparator decides
500 ns                          cmp registered, the trial bit kept (cmp = 0) or cleared
=============================== =================================================

done rises 2 us after the start edge and the code is held. A start held high does not start
another search; a new rising edge does. The search ends on the highest code whose gain lies
below the reference's gain, so the gain lands within one trim step (at most 0.53 dB) below
21.15 dB at 27 C, and the code is then kept over temperature.

Start must follow the supply by at least 300 ns with the LO running, because the IF common mode
settles as the LO buffers start switching.

Test mode
---------

With test_en = 1 a separate follower on the detector output drives atest through a
transmission gate, so a tester can read the detector during the search. The hold node is not
loaded by the pin: with 10 pF parallel 1 Mohm on atest the detector moves by at most 0.037 dB
(detector_test_shift), and the closed loop finds the same code with test_en high as with it
low at typical (test_en_code).

Known limits
------------

========================================= ===================================================================
Limit                                     Reason
========================================= ===================================================================
Detector and comparator threshold at      3 sigma of -0.43 to +0.47 dB over 30 samples (make
fast_hot                                  threshold-fast-hot, outside CI) against a share of +-0.35 dB. Twice
                                          the follower and comparator area again would be needed.
Drift of the trimmed gain at fast_hot     At ff, 1.9 V the gain with the code set at 27 C falls by 0.58 to
                                          0.82 dB from 27 to 85 C in the model (three samples), more than
                                          the +-0.5 dB budgeted for drift, so the trimmed spread row holds
                                          with 0.44 dB to spare there.
Closed-loop gain at fast_hot              -0.450 dB under the reference's gain, 0.05 dB inside the window of
                                          one trim step below it.
IIP3                                      -14.9 dBm at slow_cold from the model, 1.1 dB above the stretch
                                          goal. The IF stage's term is still about 2.5 times the mixer's.
Noise figure                              An estimate of the LNA alone from .noise. ngspice gives no mixer
                                          noise figure and its devices are silent in transient.
Model characterisation time               About 90 s of CPU a temperature, three times the 30 s planned,
                                          because the two gain transients and the detector deck take most
                                          of it.
Scope                                     The I path only, at 2.4 GHz. The Q path with 45 degree LO phases
                                          and a 5 GHz band are not part of this IP. The IF stage, bias,
                                          detector and comparator are not drawn.
========================================= ===================================================================

Each of these is listed in signoff/pending or in the notes in doc/notes, with the runs behind it.
