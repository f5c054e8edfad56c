Crossing corners
================

The three sign-off corners pair slow transistors with a low supply, cold and high-value
passives (slow_cold), and fast transistors with a high supply, heat and low-value passives
(fast_hot). The plan's crossings take the pairings that those leave out. Each block's shortest
bench was run once at each crossing, outside CI, through `make crossings`, which runs
signoff/robustness.toml, the project's own configuration of kind models with these corners:

================  =======  ======  =====  =============
Corner            Process  vdd     Temp   res and cap
================  =======  ======  =====  =============
typical           tt       1.8 V   27 C   typical
ss_hot            ss       1.7 V   85 C   typical
ff_hot_low        ff       1.7 V   85 C   typical
ss_cold_rc_low    ss       1.7 V   -40 C  low
ff_hot_rc_high    ff       1.9 V   85 C   high
ss_rc_low         ss       1.7 V   27 C   res low, cap high
================  =======  ======  =====  =============

A case that failed at a crossing is kept as a row of that configuration at that crossing:
comparator_decides_crossing (cmp_decide at ff_hot_rc_high), trim_code_crossing (calibration at
ss_hot and ss_cold_rc_low), calibration_error_crossing (calibration at ss_hot and
ff_hot_rc_high) and if_step_crossing (if_step at ss_rc_low). ss_rc_low was added for the last
of these and carries no other bench's figures. lna_ac, chain and calibration hold the extracted core; the other benches hold
schematic blocks.

Short benches
-------------

From `make crossings` on 2026-12-25 at commit a101c71, with the eight-phase core, and
`signoff sim signoff/robustness.toml lobuf_loop --corner CORNER` for the LO buffer's loop at
the corners where no row names it. lna_ac holds the extracted core; mixer_tran and lobuf_loop
hold the schematic mixer and buffer with 89 fF on each LO net, the extracted LO net
capacitance. The lna_ac and mixer_tran rows of this table come from the mixer with the
one-finger bias replica and 21 kohm RF gate resistors. The present mixer's figures are given
under Mixer with the larger bias replica.

==============  ==========================  ========  ========  ==========  ==============  ==============
Bench           Figure                      typical   ss_hot    ff_hot_low  ss_cold_rc_low  ff_hot_rc_high
==============  ==========================  ========  ========  ==========  ==============  ==============
lna_ac          S11 high gain (dB)          -24.03    -23.41    -23.83      -23.73          -23.11
lna_ac          S11 low gain (dB)           -13.87    -13.01    -14.00      -13.87          -14.33
lna_ac          noise figure (dB)           2.52      3.02      2.94        2.05            2.90
mixer_tran      conversion gain, I (dB)     11.67     10.83     10.27       11.72           10.98
mixer_tran      Q over I gain (dB)          0.0013    -0.0005   -0.0017     -0.0006         -0.0017
mixer_tran      Q phase error (deg)         -0.0053   -0.0045   0.0014      0.0005          -0.0112
mixer_tran      LO duty cycle (%)           49.88     49.66     49.44       49.39           50.46
lobuf_loop      phase margin (deg)          57.9      78.8      94.6        89.7            97.5
lobuf_loop      loop gain at DC (dB)        24.4      25.0      17.3        21.4            16.4
bias_startup    settling (us)               0.90      1.26      0.66        0.62            1.22
bias_startup    final current ratio         1.00      1.00      1.00        1.00            1.00
bias_loop       peak loop gain (dB)         -4.37     -4.15     -4.34       -4.26           -4.66
trim_table      smallest step (%)           4.16      4.16      4.16        4.16            4.16
trim_table      span (dB)                   5.74      5.74      5.74        5.74            5.74
det_test        shift with test_en (dB)     0.013     0.008     0.004       0.013           0.002
threshold       threshold error (dB)        0.006     -0.006    -0.006      -0.006          -0.006
cmp_decide      wrong decisions                                                             0
==============  ==========================  ========  ========  ==========  ==============  ==============

The 89 fF LO load took the buffer's phase margin at typical from 85.3 to 57.9 degrees; the
crossings keep 78.8 degrees or more. cmp_decide runs only where a row names it in this
configuration; the comparator notes give it at every crossing from an earlier run, with the
same comparator. The threshold bracket is 0.0117 dB, so every threshold lies within half a
bracket of zero. The mixer's I and Q halves are identical schematics, so the mixer bench's I/Q
figures only show the wiring of the phases; under mismatch the I/Q figures of the extracted
core come from the closed loop's receive window (irr_mismatch, robustness configuration).

Mixer with the larger bias replica
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

lna_ac and mixer_tran were rerun at commit 1e9108f on 2026-12-25, with the replica at 12
fingers and 240 uA and the RF gate resistors at 13 kohm, through `signoff sim
signoff/robustness.toml mixer_tran` and `signoff sim signoff/robustness.toml lna_ac` after
`make layout`. lna_ac holds the extracted core with the new replica. mixer_tran holds the
schematic bias cell, buffer, mixer and IF stages with 89 fF on each LO net. The post-processing
rounds the I/Q errors to four decimals. A blank limit marks a figure that is only printed.

==========  =======================  =======  =======  =======  ==========  ==============  ==============
Bench       Figure                   Limit    typical  ss_hot   ff_hot_low  ss_cold_rc_low  ff_hot_rc_high
==========  =======================  =======  =======  =======  ==========  ==============  ==============
lna_ac      S11 high gain (dB)       <= -8    -24.056  -23.397  -23.873     -23.721         -23.130
lna_ac      S11 low gain (dB)                 -13.871  -13.009  -13.997     -13.873         -14.326
lna_ac      noise figure (dB)        <= 5     2.524    3.019    2.939       2.049           2.905
mixer_tran  conversion gain, I (dB)           11.681   10.743   10.572      11.526          11.277
mixer_tran  Q over I gain (dB)       +-0.25   0.0000   0.0000   0.0000      0.0000          0.0000
mixer_tran  Q phase error (deg)      +-1.5    -0.0001  0.0000   0.0000      0.0000          -0.0003
mixer_tran  LO duty cycle (%)                 49.876   49.665   49.435      49.393          50.462
mixer_tran  supply current (mA)               9.103    9.406    9.426       8.678           9.713
==========  =======================  =======  =======  =======  ==========  ==============  ==============

Every figure lies within its row's limit at typical and at the four crossings. The lna_ac
figures are within 0.05 dB of the previous run's, and the LO duty cycle is unchanged within
0.01 %, the lowest and highest phase reading the same. The conversion gain moved by +0.01 dB at
typical, -0.09 dB at ss_hot, +0.30 dB at ff_hot_low, -0.19 dB at ss_cold_rc_low and +0.30 dB
at ff_hot_rc_high, so its spread over these corners fell from 1.45 dB to 1.11 dB. The ss
corners lost gain and the ff corners gained, in the direction that the mixer notes give for the
one-finger replica's narrow-device threshold shift (Design notes). The I/Q errors fell from up
to 0.0017 dB and 0.0112 degree to at most 0.0003 degree. Both halves are still identical
schematics, so these figures only show the wiring of the phases. The supply current at typical
rose from 8.891 mA (mixer notes) to 9.103 mA.

Closed loop
-----------

From the clean-clone .ci/run at 585435f (2026-12-25, signoff/robustness.toml), on the extracted
eight-phase core, the closed loop alone:

==============  =====  =========  ==========================
Corner          Code   Gain (dB)  Gain less the reference's
==============  =====  =========  ==========================
ss_hot          11     20.690     -0.463 dB
ss_cold_rc_low  8      21.026     -0.128 dB
ff_hot_rc_high  8      20.939     -0.214 dB
==============  =====  =========  ==========================

Every code in this table lies at least two codes from either end of the range, and every gain
lies inside the window, with 0.037 dB to spare at ss_hot, where code 12 lay about 0.18 dB under the
reference's gain (by the code step) and was still cleared. The detector reads about 0.4 mV more
with the LO running than at rest (model notes, Failures), which moves every decision of the loop
by about 0.2 dB towards lower codes. The four-phase core at 768498c ended at code 10 (-0.079 dB), 6 (-0.240 dB) and 6
(-0.250 dB) at the same corners. ff_hot_low is not part of these runs; `signoff sim signoff/robustness.toml calibration
--corner ff_hot_low --samples 0` at 768498c ended at code 10, 20.804 dB (-0.350 dB), with the
model's search at code 11. With the undegenerated IF stage (`signoff sim
signoff/robustness.toml calibration --corner CORNER --samples 0` at d2e8891) the loop ended at
code 10 (-0.021 dB) at ss_hot, code 9 (-0.211 dB) at ff_hot_low, code 9 (-0.115 dB) at
ss_cold_rc_low and code 4 (-0.537 dB) at ff_hot_rc_high, one code low, where code 5 lay about
0.05 dB under the reference's gain. Before the mixer's bias replica was made faster the same
runs gave +0.093 dB at ss_hot and -0.951 dB at ff_hot_rc_high, and before the LO buffer's first
stage was widened, code 15 and -3.26 dB at ss_cold_rc_low.

The closed-loop rows of both configurations run the loop at each corner's own temperature,
while the trim is set once, at 27 C, and never at 85 C or -40 C. At the fast corner's
calibration condition (ff, 1.9 V, 27 C, res and cap low) the closed loop ends below code 2,
failing the window of codes 2 to 13, and mismatch can take the search to either end of the
trim (datasheet, Known limits).

IF stage step
-------------

if_step holds the bias cell at code 8, one IF stage and the detector, with the mixer's loads
and filter capacitors at the stage's inputs and the 10 MHz tone injected into them as currents.
An AC run sets the tone for 57.1 mV a side at the output (the model's reference level), and the
transient steps it by 1 dB. The deck runs twice, once with the mixer idle, as the model's
detector characterisation holds it with the LO inputs grounded, so the stage's gates sit at
``vdd``, and once with the mixer's running current (30 times ``ib_mix`` a side) drawn from the
loads. ``if_step_db`` is the step of the case farther from 1 dB. The row if_step_crossing
requires 0.95 to 1.05 dB at ss_rc_low.

From `signoff sim signoff/robustness.toml if_step --corner CORNER` on 2026-12-25, and for
slow_cold and fast_hot the same command on a scratch copy of the configuration with those
corners under build/ (not committed). "Before" is the stage at 4bf2643, "after" the stage with
its load relief. Idle and running refer to the mixer.

==============  ===========  ==========  =========  ============  ===========  ==========
Corner          Step before  Step after  CM before  CM after      HD3 before   HD3 after
                idle (dB)    (dB)        idle (V)   idle (V)      idle (dBc)   idle (dBc)
==============  ===========  ==========  =========  ============  ===========  ==========
typical         0.961        0.993       1.124      1.371         -47.4        -63.5
slow_cold       0.987        0.987       1.180      1.362         -58.5        -58.4
fast_hot        1.160        0.995       1.043      1.363         -25.8        -66.9
ss_hot          0.886        0.992       0.892      1.197         -35.6        -62.3
ff_hot_low      0.850        0.993       0.956      1.231         -32.1        -63.9
ss_cold_rc_low  0.990        0.992       1.087      1.305         -60.4        -62.9
ff_hot_rc_high  0.833        0.992       1.185      1.452         -31.3        -61.9
ss_rc_low       0.848        0.993       0.926      1.212         -32.9        -64.5
==============  ===========  ==========  =========  ============  ===========  ==========

With the mixer running, the step lay between 0.991 and 0.995 dB at every corner but slow_cold
(0.987 dB before, 0.986 dB after), both before and after, so only the idle case failed. At fast_hot the idle stage sat so far in
triode that the AC run set the tone 2.19 dB too high and the step expanded. The output common
mode with the mixer idle at ss_rc_low, 0.926 V, is the figure of the failed characterisation.
See the IF stage notes for the cause and the mend.

Design failures
---------------

calibration, ss_cold_rc_low, extracted core: the search ended at code 15 with 17.89 dB, 3.26 dB
under the reference's gain. A scratch deck of the whole receiver at code 8 (outside the benches)
read 16.86 dB on the extracted core against 22.13 dB on the schematic core at that corner, and
21.01 dB on the extracted core at slow_cold. Swapping only the res or only the cap corner in
copies of the slow_cold header showed that the res corner alone did it. The LO phases at the
mixer had a duty cycle of 62% to 63% against 53% at slow_cold. The first stage of the buffer, an
inverter of 2 um devices with its 20 kohm feedback resistor and the drawn load on its output,
swung only 0.33 V to 1.05 V there, so the second stage's output stopped 0.35 V above ground and
the third stage's skew turned into duty error. With 4 um devices in the first stage the same
deck gave 49.5% at both corners, and the loop now ends at code 8 there. The schematic
buffer had passed mixer_tran at that crossing (50.7%), because its output carries no drawn
wiring.

calibration, ss_hot, with 370 ohm IF loads (before the core was drawn): the loop ended at code 14
of 15. See the IF stage notes.

After the bias cell was sized for matching, the IF stage got its load relief and the mixer's
turn-round mirrors were lengthened, mixer_tran, trim_table and lna_ac were rerun at every corner
of signoff/robustness.toml (``signoff sim signoff/robustness.toml BENCH``, 2026-12-25, extracted
core for lna_ac). Every figure is within its row's limit.

==============  ===========  ============  =========  ============  ==========  ==========
Corner          mixer gain   LO duty (%)   trim min   S11 hg (dB)   S11 lg      NF (dB)
                (dB)                       step (%)                 (dB)
==============  ===========  ============  =========  ============  ==========  ==========
typical         11.908       49.88         4.163      -24.08        -13.87      2.52
ss_hot          10.820       49.66         4.160      -23.58        -13.04      3.01
ff_hot_low      11.514       49.43         4.161      -23.56        -14.07      2.92
ss_cold_rc_low  11.499       49.39         4.165      -23.35        -13.83      2.07
ff_hot_rc_high  11.874       50.46         4.163      -22.96        -14.37      2.89
ss_rc_low       11.258       49.68         4.161      -21.90        -14.46      2.51
==============  ===========  ============  =========  ============  ==========  ==========

The mixer bench's I/Q gain and phase errors stayed below 0.001 dB and 0.001 degrees at every
one of these corners, and its largest trim step was 0.526 dB of current.
