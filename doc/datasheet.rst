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

Every figure in this table is from one clean-clone ``.ci/run`` (``make test``: ``signoff run``
on signoff/veesub.toml, signoff/robustness.toml and signoff/core.toml, side by side) on
2026-12-24 at commit 298050e, which took 3024 s of wall time on 8 cores and 358.5 CPU minutes,
and ended in SIGNOFF PASS for all three configurations. Min, typical and max are over the three corners typical (tt, 1.8 V, 27 C), slow_cold
(ss, 1.7 V, -40 C, res and cap high) and fast_hot (ff, 1.9 V, 85 C, res and cap low), and over
the temperatures and mismatch samples that a row names. Conversion gain is read against the EMF
of the 50 ohm source, from a DFT of the differential IF over two IF periods after settling.
Source says what was simulated: "extracted" is the drawn core from its extraction (fingers
merged) with the other blocks as schematics, "schematic" is schematics alone, "model" is the
real-number model characterised from transistor runs of the same netlist, "logic" is the RTL
in Icarus and "layout" the routed logic. signoff's own tables call the extracted rows
schematic, because some blocks in them are.

Specification rows (units as in the Limit column):

============================================================= ================ ===== ============== ===== ================
Row                                                           Limit            Min   Typical        Max   Source
============================================================= ================ ===== ============== ===== ================
Conversion gain (I), high gain, worse band edge, model's code at least 15 dB   19.91 20.94          21.25 extracted
Conversion gain after the on-chip trim search (2.442 GHz)     at least 15 dB   20.83 20.85          20.90 extracted
Gain step, high to low gain                                   10 +- 2 dB       9.70  9.70           9.79  extracted
LNA noise figure, worst over the band (estimate from .noise)  at most 5 dB     2.24  2.52           2.69  extracted
S11, high gain, worst over the band                           at most -8 dB    -24.0 -24.0          -20.8 extracted
S11, low gain, worst over the band                            printed          -14.2 -13.9          -13.9 extracted
S11 of the core alone, bench coils                            at most -8 dB    -24.7 -24.3          -24.3 extracted
Supply power, high gain, receiving, I and Q (typical only)    at most 24 mW    ..    21.2           ..    extracted
Trimmed gain against 21 dB, -40/27/85 C, 3 mismatch samples   +-1.5 dB         -0.99 -0.51 to +0.69 +1.32 model
Untrimmed gain (code 8) against 21 dB, same cases             printed          -1.40 -0.33 to +2.69 +3.39 model
Model less transistor gain, 2.442 GHz, magnitude              at most 1 dB     0.02  0.04           0.04  model, extracted
IIP3, high gain, model's code (stretch)                       at least -16 dBm -14.1 -12.9          -10.6 model
Bias settling after the supply ramp                           at most 10 us    0.76  0.90           1.40  schematic
Bias loop gain, peak                                          at most -2 dB    -4.74 -4.37          -3.97 schematic
Trim search testbench failures                                0                ..    0              ..    logic
Unknown outputs after reset                                   0                ..    0              ..    logic
Setup slack, slow and fast corners, 5% derate                 at least 0 ns    ..    35.72          ..    layout
Hold slack, slow and fast corners, 5% derate                  at least 0 ns    ..    0.145          ..    layout
Routing violations                                            0                ..    0              ..    layout
DRC errors, LVS of the core                                   0, match         ..    0, match       ..    layout
============================================================= ================ ===== ============== ===== ================

Project rows, from the same run, the Q path first:

========================================================================= ================= ======= ================ ======= ================
Row                                                                       Limit             Min     Typical          Max     Source
========================================================================= ================= ======= ================ ======= ================
Q conversion gain, high gain, worse band edge                             at least 15 dB    19.90   20.92            21.23   extracted
Q over I gain error, worse band edge                                      +-0.25 dB         -0.024  -0.019           -0.012  extracted
Q phase less 90 degrees ahead of I, worse band edge (deg)                 +-1.5 deg         -0.293  -0.219           -0.219  extracted
Image rejection, ideal complex filter, sign kept, worse band edge         at least 32 dB    50.77   53.23            53.23   extracted
Image rejection in the receive window, 3 mismatch samples (typical)       at least 28 dB    32.11   ..               39.80   extracted
LO duty of all eight phases inside the extracted core                     48 to 52%         49.39%  50.12 to 50.20%  50.20%  extracted
IF stage phase at 10 MHz, I then Q (deg)                                  printed           -15.16  -13.58, -13.56   -10.96  extracted
Q over I gain error of the mixer bench (89 fF LO loads)                   +-0.25 dB         -0.0022 0.0013           0.0013  schematic
Q phase error of the mixer bench (deg)                                    +-1.5 deg         -0.0053 -0.0053          0.0039  schematic
Closed-loop gain less the reference's 21.15 dB                            -0.50 to +0.05 dB -0.323  -0.304           -0.253  extracted
Closed-loop code less the model's code, same corner                       -1 to +1          -1      -1               0       extracted, model
The same, 3 mismatch samples (typical)                                    -1 to +1          -1      ..               0       extracted, model
Code found by the closed loop                                             2 to 13           6       6                8       extracted
Code with test_en = 1 less code with test_en = 0                          0                 ..      0                ..      extracted
Closed loop under mismatch, 3 samples, typical                            -0.85 to +0.40 dB -0.384  ..               +0.035  extracted
Smallest model gain step between codes (typical)                          at least 0.15 dB  ..      0.204            ..      model
Detector balance, 3 mismatch samples (typical)                            +-0.35 dB         -0.168  ..               +0.141  schematic
Detector balance without mismatch                                         +-0.35 dB         0.095   0.126            0.149   schematic
Detector and comparator threshold, 3 sigma of 30 samples (typical)        +-0.35 dB         -0.283  ..               +0.324  schematic
Detector shift with test_en = 1, 10 pF and 1 Mohm on atest                +-0.05 dB         0.008   0.013            0.013   schematic
Wrong comparator decisions at +-1 mV                                      0                 0       0                0       schematic
Smallest trim step of the branch current                                  at least 0.5%     4.16%   4.16%            4.17%   schematic
Largest trim step, span of the branch current                             printed           ..      0.53 dB, 5.74 dB ..      schematic
LO buffer first stage phase margin, supply through 10 ohm, 89 fF          at least 45 deg   57.9    57.9             96.0    schematic
Final bias current after 100 ns and 100 us ramps, of the conducting value 0.9 to 1.1        1.00    1.00             1.00    schematic
========================================================================= ================= ======= ================ ======= ================

Where a row holds at one corner only, the typical column carries it, and ".." marks a column
that the row does not have. Min and max are over the three corners, typical the typical corner;
for the spread and mismatch rows the typical column gives the range at the typical corner. The
supply power is judged at typical; the same run printed 15.6 mW at slow_cold and 29.6 mW at
fast_hot. The closed-loop rows under mismatch and at the crossing corners are in the robustness
configuration: the loop alone ends at code 11 at ss, 1.7 V, 85 C (-0.463 dB), at code 8 at ss,
1.7 V, -40 C with res and cap low (-0.128 dB), and at code 8 at ff, 1.9 V, 85 C with res and
cap high (-0.214 dB). One of the three mismatch samples at typical ends at code 1, with its gain
0.353 dB under the reference's. The image tone itself gave 56.33 dB of rejection at typical
against 53.38 dB from the wanted tone's errors (image bench, outside CI, mixer notes).

The trim code of the chain rows is the one that the model's search at 27 C gives at the
corner's process and supply (7, 11 and 5 in the run above). The trimmed spread is the model's gain at -40, 27 and 85 C with
that code, against the 21 dB target, over three mismatch samples at each corner.

Gain against trim code
----------------------

The trim scales the mixer and IF stage currents by (16 + code) / 24 of their mid-code value.
At typical, 2.442 GHz and high gain (extracted: the trim sweep of ``make datasheet`` with the
sources of ca69662; model: the model bench of the clean-clone CI run at 298050e):

====== ===================== ===============
Code   Extracted (dB)        Model (dB)
====== ===================== ===============
0      18.65                 18.83
4      20.21                 20.21
8      21.39                 21.35
12     22.31                 22.31
15     22.89                 22.94
====== ===================== ===============

Below code 4 and above code 12 the model extrapolates its power law in the branch current,
which leaves its largest difference at code 0.

The plots in doc/plots, drawn by ``make datasheet`` from transistor runs with the extracted
core (2026-12-24, doc/plots/README.rst names the run), show the conversion gain over the band
(gain_band.png), the image rejection that the I and Q outputs give an ideal complex filter over
the band (irr_band.png: 53.25 to 53.48 dB at typical, 50.72 to 51.28 dB at slow_cold and 50.17
to 50.43 dB at fast_hot, code 8), S11 (s11.png), the noise figure (nf.png), the gain against
trim code with the code found by the closed loop (gain_trim.png) and a closed-loop calibration
(calibration.png). doc/core.png shows the drawn core.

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
Drift of the trimmed gain at fast_hot     At ff, 1.9 V the gain with the code set at 27 C falls by 0.86 to
                                          1.04 dB from 27 to 85 C and rises by 0.74 to 1.14 dB from 27 to
                                          -40 C in the model (three samples, CI run at 298050e), more than
                                          the +-0.5 dB budgeted for drift, so the trimmed spread row holds
                                          with 0.18 dB to spare there (+1.32 dB at -40 C).
Supply power away from typical            29.6 mW at fast_hot (15.6 mW at slow_cold) with both paths
                                          running, printed; the 24 mW row is judged at typical (21.2 mW).
IIP3                                      -14.1 dBm at slow_cold from the model, 1.9 dB above the stretch
                                          goal.
Noise figure                              An estimate of the LNA alone from .noise. ngspice gives no mixer
                                          noise figure and its devices are silent in transient.
Model characterisation time               120 s of CPU at 27 C and 108 s away from it for the eight-phase
                                          core, against the 45 s planned (model notes, Time).
Model's search against the closed loop    The model's search ends one code above the loop in six of ten
                                          mismatch samples with seed 100 and never below it: with the LO
                                          running the detector reads about 0.4 mV (0.16 dB) more at the
                                          same IF level than the model's detector deck at rest (model
                                          notes, Failures).
Scope                                     2.4 GHz only; a 5 GHz band is not part of this IP. The two IF
                                          stages, the bias cell, the detector and the comparator are
                                          schematics; only lna, mixer and lobuf are drawn.
CPU time of make test                     358.5 CPU minutes in the clean-clone CI run at 298050e, against the
                                          plan's 180; on a 2-core machine about three hours, beyond CI's 120
                                          minutes.
========================================= ===================================================================

Each of these is listed in signoff/pending or in the notes in doc/notes, with the runs behind it.
