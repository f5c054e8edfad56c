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

.. Characteristics and Known limits are filled by tools/results_docs.py from doc/templates and
   the test run named below.

Every figure in these tables is from one clean-clone ``.ci/run`` on a 2-core share of a design
machine (``taskset -c 0,1``) on 2026-12-25 at commit 5b7f2ca (``make test``: ``signoff run`` on
signoff/core.toml, signoff/robustness.toml and signoff/veesub.toml one after another; README
names its times and verdicts). Min, typical and max are over the three corners typical (tt, 1.8 V, 27 C), slow_cold
(ss, 1.7 V, -40 C, res and cap high) and fast_hot (ff, 1.9 V, 85 C, res and cap low), and over
the temperatures and mismatch samples that a row names. Conversion gain is read against the EMF
of the 50 ohm source, from a DFT of the differential IF over two IF periods after settling.
Source says what was simulated: "extracted" is the drawn core from its extraction (fingers
merged) with the other blocks as schematics, "schematic" is schematics alone, "model" is the
real-number model characterised from transistor runs of the same netlist, "logic" is the RTL
in Icarus and "layout" the routed logic. signoff's own tables call the extracted rows
schematic, because some blocks in them are.

Specification rows (units as in the Limit column):

============================================================= ================ ====== ================ ====== ================
Row                                                           Limit            Min    Typical          Max    Source
============================================================= ================ ====== ================ ====== ================
Conversion gain (I), high gain, worse band edge, model's code at least 15 dB   20.29  20.84            20.84  extracted
Conversion gain after the on-chip trim search (2.442 GHz)     at least 15 dB   20.75  21.00            21.00  extracted
Gain step, high to low gain                                   10 +- 2 dB       9.73   9.73             9.82   extracted
LNA noise figure, worst over the band (estimate from .noise)  at most 5 dB     2.26   2.52             2.68   extracted
S11, high gain, worst over the band                           at most -8 dB    -24.1  -24.1            -20.5  extracted
S11, low gain, worst over the band                            printed          -14.1  -13.9            -13.9  extracted
S11 of the core alone, bench coils                            at most -8 dB    -24.7  -24.3            -24.3  extracted
Supply power, high gain, receiving, I and Q (typical only)    at most 24 mW    ..     21.7             ..     extracted
Trimmed gain against 21 dB, -40/27/85 C, 3 mismatch samples   +-1.5 dB         -0.49  -0.27 to +0.18   +0.53  model
Untrimmed gain (code 8) against 21 dB, same cases             printed          -1.27  +0.13 to +1.00   +2.32  model
Model less transistor gain, 2.442 GHz, magnitude              at most 1 dB     0.00   0.01             0.05   model, extracted
IIP3, high gain, model's code (stretch)                       at least -16 dBm -15.1  -12.9            -10.4  model
Bias settling after the supply ramp                           at most 10 us    2.79   3.27             3.50   schematic
Bias loop gain, peak                                          at most -2 dB    -4.80  -4.32            -3.85  schematic
Trim search testbench failures                                0                ..     0                ..     logic
Unknown outputs after reset                                   0                ..     0                ..     logic
Setup slack, slow and fast corners, 5% derate                 at least 0 ns    ..     35.72            ..     layout
Hold slack, slow and fast corners, 5% derate                  at least 0 ns    ..     0.145            ..     layout
Routing violations                                            0                ..     0                ..     layout
DRC errors, LVS of the core                                   0, match         ..     0, match         ..     layout
============================================================= ================ ====== ================ ====== ================

Project rows, from the same run, the Q path first:

=========================================================================================== ================= ======= ================ ======= ================
Row                                                                                         Limit             Min     Typical          Max     Source
=========================================================================================== ================= ======= ================ ======= ================
Q conversion gain, high gain, worse band edge                                               at least 15 dB    20.27   20.82            20.82   extracted
Q over I gain error, worse band edge                                                        +-0.25 dB         -0.021  -0.021           -0.011  extracted
Q phase less 90 degrees ahead of I, worse band edge (deg)                                   +-1.5 deg         -0.330  -0.200           -0.200  extracted
Image rejection, ideal complex filter, sign kept, worse band edge                           at least 32 dB    50.39   53.43            54.50   extracted
Image rejection in the receive window, 3 mismatch samples (typical)                         at least 28 dB    35.26   ..               45.29   extracted
LO duty of all eight phases inside the extracted core                                       48 to 52%         49.39%  50.12 to 50.20%  50.20%  extracted
Receiver settling after the LO starts, worse band edge (ns)                                 at most 100 ns    25      25               35      extracted
IF stage phase at 10 MHz, I then Q (deg)                                                    printed           -15.27  -13.82, -13.81   -11.88  extracted
Q over I gain error of the mixer bench (89 fF LO loads)                                     +-0.25 dB         0.0000  0.0000           0.0000  schematic
Q phase error of the mixer bench (deg)                                                      +-1.5 deg         -0.0002 -0.0002          -0.0000  schematic
Closed-loop gain less the reference's 21.15 dB                                              -0.50 to +0.05 dB -0.408  -0.158           -0.158  extracted
Closed-loop code less the model's code, same corner                                         -1 to +1          -1       0                0       extracted, model
The same, 3 mismatch samples (typical)                                                      -1 to +1          -1       ..               0       extracted, model
Code found by the closed loop, at the corner's own temperature                              2 to 13           3       6                10       extracted
Code with test_en = 1 less code with test_en = 0                                            0                 ..      0                ..      extracted
Closed loop under mismatch, 3 samples, typical                                              -0.85 to +0.40 dB -0.370  ..               -0.084  extracted
Smallest model gain step between codes (typical)                                            at least 0.15 dB  ..      0.179            ..      model
Detector balance, 3 mismatch samples (typical)                                              +-0.35 dB         -0.168  ..               +0.141  schematic
Detector balance without mismatch                                                           +-0.35 dB         0.095   0.126            0.149   schematic
Detector and comparator threshold, 100 ohm inputs in phase, 3 sigma of 30 samples (typical) +-0.35 dB         -0.283  ..               +0.324  schematic
Detector shift with test_en = 1, 10 pF and 1 Mohm on atest                                  +-0.05 dB         0.008   0.013            0.013   schematic
Wrong comparator decisions at +-1 mV                                                        0                 0       0                0       schematic
Smallest trim step of the branch current                                                    at least 0.5%     4.16%   4.16%            4.17%   schematic
Largest trim step, span of the branch current                                               printed           ..      0.53 dB, 5.74 dB ..      schematic
LO buffer first stage phase margin, supply through 10 ohm, 89 fF                            at least 45 deg   57.9    57.9             96.0    schematic
Final bias current after 100 ns and 100 us ramps, of the conducting value                   0.9 to 1.1        1.00    1.00             1.00    schematic
LNA input current, mean +- 3 sigma of 30 samples (typical, %)                               +-8%              -39.6   ..               +47.4   extracted
Mixer RF current, I half, same (%)                                                          +-8%              -4.1    ..               +4.3    extracted
Mixer RF current, Q half, same (%)                                                          +-8%              -3.4    ..               +3.8    extracted
Search code of the 27 trimmed-spread cases, model's search at 27 C                          2 to 13           2       ..               13      model
Drift from 27 C at the search code, same cases (dB)                                         printed           -0.52   ..               +0.38   model
IF stage 1 dB step, ss, 1.7 V, 27 C, res low, cap high (dB)                                 0.95 to 1.05 dB   ..      0.993            ..      schematic
=========================================================================================== ================= ======= ================ ======= ================

Where a row holds at one corner only, the typical column carries it, and ".." marks a column
that the row does not have. Min and max are over the three corners, typical the typical corner;
for the spread and mismatch rows the typical column gives the range at the typical corner. The
supply power is judged at typical; the same run printed 15.7 mW at slow_cold and 30.5 mW at
fast_hot. The closed-loop rows under mismatch and at the crossing corners are in the robustness
configuration: the loop alone ends at code 11 at ss, 1.7 V, 85 C (-0.505 dB, outside the row's
-0.50 dB and listed in signoff/pending), at code 10 at ss, 1.7 V, -40 C with res and cap low,
and -0.285 dB from the reference's gain at ff, 1.9 V, 85 C with res and cap high. The image
tone itself gave 56.33 dB of rejection at typical against 53.38 dB from the wanted tone's
errors (image bench, outside CI, 2026-12-24, before the mixer's bias replica was enlarged,
mixer notes).

The threshold row drives both detector inputs in phase from 100 ohm sources. In the receiver
the IF stage drives if_p and if_n, and the IF tone's phase against the reference is arbitrary.
With the IF stage driving, the threshold moves with that phase, and its 3 sigma range over
mismatch at typical falls outside the +-0.35 dB share, so the share is failing there (Known
limits).

The closed-loop code row runs at each corner's own temperature (85 C at fast_hot, -40 C at
slow_cold), where the trim is never set, and the spread row's codes come from the model's
search at 27 C. At the fast corner's calibration condition (ff, 1.9 V, 27 C, res and cap low)
the closed loop ends below code 2, failing the window of codes 2 to 13, and mismatch can take
the search to either end of the trim (Known limits).

The trim code of the chain rows is the one that the model's search at 27 C gives at the
corner's process and supply (6, 11 and 2 in the run above). The trimmed spread is the model's gain at -40, 27 and 85 C with
that code, against the 21 dB target, over three mismatch samples at each corner.

Gain against trim code
----------------------

The trim scales the mixer and IF stage currents by (16 + code) / 24 of their mid-code value.
At typical, 2.442 GHz and high gain (the trim sweep of ``make datasheet`` run alone, ``signoff
sim doc/plots/datasheet.toml trim --corner typical`` at 67abaf4, 2026-12-25: extracted
transistor transients at every code, and the model's full characterisation at the same corner):

====== ===================== =============== ===============
Code   Extracted (dB)        Model (dB)      Difference (dB)
====== ===================== =============== ===============
0      18.658                18.644          -0.014
4      20.215                20.204          -0.011
8      21.385                21.376          -0.009
12     22.302                22.295          -0.007
15     22.878                22.872          -0.006
====== ===================== =============== ===============

The model takes its gain at code 8 from one transient and carries it to the other codes by the
ratio of the small-signal gains of the mixer and the IF stage at each code, from operating
points of the whole receiver with the LO held (model notes). It must agree within 0.1 dB at
codes 4 to 12 and 0.2 dB at code 0.

The plots in doc/plots, drawn by ``make datasheet`` from transistor runs with the extracted
core (2026-12-24, before the mixer's bias replica was enlarged; doc/plots/README.rst names the
run), show the conversion gain over the band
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
below the reference's gain, so at 27 C the gain lands within one trim step (at most 0.53 dB)
below the reference's 21.15 dB less the detector and comparator threshold error, and the code
is then kept over temperature.

Start must follow the LO's start by at least 100 ns, in which the receiver settles (the chain
bench's receiver_settling row), and the supply ramp by at least the bias settling time (the
bias settling row, at most 10 us), so that the first trial is not decided on a bias that is
still settling.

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
Closed loop at ss, 1.7 V, 85 C            The loop ends at code 11, -0.505 dB from the reference's gain, against
                                          the row's -0.50 dB. Before the IF stage's headroom was mended it
                                          read its trial of code 12 as above the reference while the gain
                                          was 0.39 dB under it. The mend and the bias changes moved the
                                          result by about 0.05 dB.
LNA bias under mismatch                   The one-finger replica moves the input device's current by
                                          -40 to +47% at 3 sigma (rf_bias, 30 samples) against +-8%.
                                          A wide replica met the row but followed the supply through
                                          the cascode node (LNA notes).
Detector and comparator threshold at      3 sigma of -0.43 to +0.47 dB over 30 samples (make
fast_hot                                  threshold-fast-hot, outside CI, 2026-12-24) against a share of
                                          +-0.35 dB. Twice the follower and comparator area again would be
                                          needed.
Detector and comparator threshold with    The threshold row drives both inputs in phase from 100 ohm
the IF stage driving                      sources. With the IF stage driving, as in the receiver, the
                                          threshold moves with the IF tone's phase against the reference,
                                          and its 3 sigma range over mismatch at typical falls outside the
                                          +-0.35 dB share (failing).
Trim code at the calibration temperature  The closed-loop code row runs at each corner's own temperature,
                                          85 C at fast_hot and -40 C at slow_cold, where the trim is never
                                          set. At the fast corner's calibration condition (ff, 1.9 V,
                                          27 C, res and cap low) the loop ends below code 2, failing the
                                          window of codes 2 to 13, and mismatch can take the search to
                                          either end of the trim.
Supply power away from typical            30.5 mW at fast_hot (15.7 mW at slow_cold) with both paths
                                          running, printed; the 24 mW row is judged at typical (21.7 mW).
IIP3                                      -15.1 dBm at slow_cold from the model, 0.9 dB above the stretch
                                          goal. The model holds the compression measured at code 8 at
                                          every code.
Noise figure                              An estimate of the LNA alone from .noise. ngspice gives no mixer
                                          noise figure and its devices are silent in transient.
Model's search against the closed loop    The model's search ended one code above the loop in six of ten
                                          mismatch samples with seed 100 (2026-12-24) and never below it:
                                          with the LO running the detector reads about 0.4 mV (0.16 dB)
                                          more at the same IF level than the model's detector deck at rest
                                          (model notes, Failures).
Scope                                     2.4 GHz only; a 5 GHz band is not part of this IP. The two IF
                                          stages, the bias cell, the detector and the comparator are
                                          schematics; only lna, mixer and lobuf are drawn.
Test cost                                 make test takes more CPU time than the 180 minutes planned
                                          (README and doc/notes/test_cost.rst give the measured runs).
========================================= ===================================================================

Each of these is listed in signoff/pending or in the notes in doc/notes.
