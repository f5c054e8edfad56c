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
================  =======  ======  =====  =============

A case that failed at a crossing is kept as a row of that configuration at that crossing:
comparator_decides_crossing (cmp_decide at ff_hot_rc_high), trim_code_crossing (calibration at
ss_hot and ss_cold_rc_low) and calibration_error_crossing (calibration at ss_hot and
ff_hot_rc_high). lna_ac, chain and calibration hold the extracted core; the other benches hold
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

Every code lies at least two codes from either end of the range, and every gain lies inside the
window, with 0.037 dB to spare at ss_hot, where code 12 lay about 0.18 dB under the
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
