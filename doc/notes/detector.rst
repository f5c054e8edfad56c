Detector
========

Design
------

The detector holds two identical rectifiers, one on the if outputs and one on the reference
tone. Each input enters through a 10 pF MIM capacitor and is biased from the shared node vb
through a 5 kohm res_high_po, so a dc offset between if_p and if_n never reaches the
rectifier and both rectifiers sit at one common mode. The high-pass corner is near 2.5 MHz,
and the gate keeps about 76% of the 10 MHz tone (measured with 5 pF and followers of half
the area, a ratio that the present sizes keep).

Each rectifier is a pair of nmos source followers of 320 um by 2 um (640 um2) on a common 4 pF
hold capacitor, with a 3.2 uA sink. The followers run in weak inversion at 1.6 uA, so the hold
level follows n Ut ln I0(A / n Ut) of the gate amplitude A. The follower bodies are tied to the
hold node, so vb needs about 0.15 V less than with the bodies at vss, which keeps the pmos
source of vb in saturation at 1.7 V. The followers and the level-shift device xmu therefore sit
in an isolated p-well when drawn. The sinks are stacks of two 20 um by 20 um devices, each
drawn twice, so the two sinks match to about 0.1%.

The vb node is a replica of the followers (xmu, body tied, at four times their current
density) on a narrow diode xmd, fed by 2 uA from a pmos mirror. The det level therefore tracks
one nmos threshold and stays near 0.8 V at every corner, where the comparator input pair has
enough headroom.

While rst is high, each hold node is pulled down by an extra 32 uA from a 100 um by 10 um
device. The deep reset makes the followers conduct hard for 62.5 ns, which clears most of what
the previous bit left in the hold. Each hold node is followed by a ripple filter of two matched
sections (5 kohm with 1 pF, then 2.1 kohm with 1 pF and the comparator's input pair). The
filter resistors are 0.7 um wide, because their mismatch moves the residue at the decision.
At the decision, 312.5 ns after rst falls, det is still a few mV under its final level, but
both paths carry the same residue, so it lowers the slope a little and does not shift the
balance.

The filter sets a balance between two errors. A slower filter leaves less of the 20 MHz ripple
(the reference in quadrature in det_balance) and more of the previous bit's level (det_balance's
cases with the if tone 1 dB off in the bits before the last code change).

The Q output carries a working copy of the IF rectifier as its load, because the I output's
load must be matched for the I/Q phase. Tied-off followers would sit in strong inversion and
show about 5.3 pF instead of the 2.5 pF that the working followers bootstrap to, which would
make Q lag by about 3.6 degrees. The copy has the coupling capacitors, the bias resistors, the
followers with their drains at vdd, a hold node with its 4 pF and its sink, its reset device
held off and the first filter section. Its output is left open. It costs 3.2 uA.

A low-threshold nmos follower of 4 um by 0.5 um on det drives atest through a transmission
gate when test_en is high, and an idle copy sits on det_ref so that both filters carry the same
load. The atest level is det less one threshold of the low-threshold follower, so it moves with
process and temperature.

Ports
-----

================ ========= ===================================================
Port             Direction Function
================ ========= ===================================================
vdd, vss         supply    1.7 V to 1.9 V
if_p, if_n       input     if output, ac coupled
ifq_p, ifq_n     input     Q if output, into the Q copy of the rectifier, ac coupled
ref_p, ref_n     input     reference tone, ac coupled
rst              input     1 resets both hold nodes
det, det_ref     output    filtered hold levels, to the comparator
test_en          input     1 connects the test buffer to atest
atest            output    analog test pin
ib               input     10 uA from the bias cell into a diode near 0.7 V
================ ========= ===================================================

The load on each of if_p and if_n at 10 MHz is 8.66 kohm in parallel with 2.45 pF at typical
(9.11 kohm and 2.51 pF at slow_cold, 8.25 kohm and 2.48 pF at fast_hot). The doubled follower
area doubled the coupling capacitors and halved the bias resistors, so this load is twice
what it was with 320 um2 followers (16.9 kohm and 1.29 pF at typical). The heavier load takes 0.17 dB of
conversion gain: chain at typical with mid code gives 21.12 dB at the worse band edge against
21.29 dB before, and calibration at typical still ends at code 8, with 21.29 dB.

Results
-------

The figures come from det_balance and det_test with 56 mV tones on both inputs, each side
behind 100 ohm, a 10 uA ib and the comparator as the load, in ``make test`` on 2026-12-24 at
commit d2e8891. All are from the schematic.

=========== ==================================== ========= ========= =========
Bench       Figure                               typical   slow_cold fast_hot
=========== ==================================== ========= ========= =========
det_balance det_balance_db (worst case)          0.124     0.148     0.093
det_balance steady tones (dB)                    0.000     0.000     0.000
det_balance 10 mV common-mode step, up (dB)      +0.124    +0.148    +0.093
det_balance 10 mV common-mode step, down (dB)    -0.123    -0.147    -0.092
det_balance previous bits 1 dB low (dB)          -0.035    -0.040    -0.031
det_balance previous bits 1 dB high (dB)         +0.043    +0.049    +0.038
det_balance reference in quadrature (dB)         -0.034    -0.044    -0.023
det_balance slope of det - det_ref (mV/dB)       2.41      2.94      1.98
det_test    det_test_shift_db                    0.026     0.004     0.037
=========== ==================================== ========= ========= =========

signoff's three typical mismatch samples of det_balance gave -0.163 dB to +0.155 dB. The
common-mode step of 10 mV is about ten times what the IF stage's keeper leaves for the four
units of the bit-2 trial (IF stage notes), so the step cases bound the error from above.

The if phase is arbitrary in use, so the quadrature figure is an error that the calibration
can meet on any bit. A common-mode step of 5 mV on both if inputs at the start of the bit moved
the balance by 0.077 dB at typical with the earlier 5 pF and 10 kohm coupling (scratch deck
outside the benches), whose 50 ns time constant the present coupling keeps. The error grows in
proportion to the step.

Threshold of detector and comparator
------------------------------------

The threshold bench drives the detector and the comparator together, with the reference tone at
56 mV, the if tone in phase with it, the if sides 20 mV apart in dc, every input from an ideal
source behind 100 ohm, and the if tone searched by bisection in one ngspice run from -1.5 dB
to 1.5 dB in eight steps. Each step runs three 500 ns bits at the calibration's timing (rst
from 62.5 ns to 125 ns, strobe from 437.5 ns, out read at the end of the bit) and takes the
decision of the third bit. The deck writes each step's level and its second and third
decisions, and
tools/threshold_post.tcl prints threshold_error_db, the middle of the final bracket in dB
against the reference (0 for a matched pair), with the bracket width (0.0117 dB) and the count
of steps whose two decisions differ. A sample takes about 38 s of CPU.

========================== =========== ============== ==========================
Corner                     samples     sigma (dB)     range and 3 sigma (dB)
========================== =========== ============== ==========================
typical                    30          0.105          -0.193 to 0.193, -0.309 to 0.324
fast_hot (make target)     30          0.146          -0.264 to 0.287, -0.421 to 0.453
========================== =========== ============== ==========================

The row threshold_mismatch holds the typical figure to +-0.35 dB and is met with 0.026 dB to
spare, for both inputs driven in phase from 100 ohm sources. In the receiver the IF stage drives
if_p and if_n (with 5 kohm parallel 2 pF across them), and the IF tone's phase against the
reference is arbitrary. With the IF stage driving, the threshold moves with that phase, and its
3 sigma range over mismatch at typical falls outside the +-0.35 dB share, so the share is
failing in the receiver (datasheet, Known limits).

The bench's 30 samples at fast_hot (`make threshold-fast-hot`) miss the share by 0.10 dB,
because the detector slope there is 2.02 mV/dB against 2.46 mV/dB and the comparator's gain is
lower, so the same offsets count 20% or more in dB (table below). This is an unmet figure, not
a row.

Without mismatch the threshold bench reads within one bracket of zero at every corner:

========================== ====================== ============== =======================
Corner                     threshold_error_db     det_test (dB)  cmp_decide errors
========================== ====================== ============== =======================
typical                    -0.0059                -0.0018        0
slow_cold                  0.0059                 0.0000         0
fast_hot                   -0.0059                -0.0027        0
ss_hot                     0.0059                 0.0021         0
ff_hot_low                 -0.0059                0.0062         0
ss_cold_rc_low             0.0059                 0.0052         0
ff_hot_rc_high             -0.0059                -0.0017        0
========================== ====================== ============== =======================

The crossing figures come from `make crossings`, which runs det_test and threshold, among
others, at the corners of the robustness configuration. One bisection step at slow_cold, ss_hot, ff_hot_low and
ss_cold_rc_low decided differently on its second and third bit, which puts the memory between
bits under one bracket width.

The contributors were found from the schematic in two parts. The sensitivity of
threshold_error_db to each element was taken with the threshold deck without mismatch, a
scratch copy of the cells with a dc source in series with one gate (0.5 mV to 10 mV) or one
resistor, capacitor or sink changed by 1% to 5%, and the bisection read to 0.005 dB. The
kit's mismatch of each element was taken at typical from 40 seeds of an operating-point deck
with two copies of that element at its own bias (the difference between the two, or for the
followers that difference over the square root of 2). Their product gives the sigma of each
contributor:

=============================================== ================ =========== ===========
Contributor                                     kit sigma        typical dB  fast_hot dB
=============================================== ================ =========== ===========
four followers, 640 um2 each                    0.136 mV each    0.064       0.077
comparator first stage pair, 1280 um2           0.124 mV         0.056       0.067
comparator second stage pair, 80 um2            0.444 mV         0.021       0.035
latch inputs, 4 um2                             2.32 mV          0.013       0.028
first stage loads, 1.38 um by 344 um            0.10%            0.018       0.027
hold sinks, 1600 um2 stacks                     0.12%            0.013       0.019
first filter resistors, 0.7 um by 20 um         0.96%            0.014       0.016
latch cross-coupled pair, 4 um2                 2.32 mV          0.005       0.015
second filter resistors, 0.7 um by 8.4 um       1.4%             0.007       0.010
reset sinks, 1000 um2                           0.14%            0.004       0.007
second stage loads, 0.69 um by 172 um           0.29%            0.007       0.011
sum of the listed contributors                                   0.093       0.119
measured by the 30 samples                                       0.105       0.146
=============================================== ================ =========== ===========

The followers and the comparator's first stage pair dominate. Both are limited by capacitance:
the followers load the coupling capacitors, so their area costs if load, and the first stage
pair loads the ripple filter. The listed sum falls short of the measured sigma by 11% at typical
and 18% at fast_hot, which the kit's mismatch at 85 C (the seeds were taken at 27 C) and the sampling
error of 30 samples (about 13% of sigma) can both cover.

Design failures
---------------

det_balance, typical. The first deck read det with meas, and meas printed its own results as
figures. The deck now puts the waveform on a 0.2 ns grid and reads it by index.

det_balance, typical. The first ripple filter was 84 ns instead of 50 ns, because the
comparator's 1.1 pF of gate capacitance was left out of the estimate. The resistor was
shortened, and again when the comparator pair grew to 2 pF.

det_balance, every corner. With one 50 ns pole, a reference tone in quadrature moved the
balance by 0.10 dB to 0.12 dB, because the two 20 MHz ripples are then in opposite phase at the
decision. Two sections of about the same delay bring it to 0.03 dB to 0.06 dB.

det_balance with mismatch, typical. Ten seeds gave a standard deviation of 0.13 dB with
followers of 200 um2 and sinks of 400 um2, which is 0.39 dB at 3 sigma. The followers are now
320 um2 and the sinks 1600 um2, which gives 0.071 dB.

det_balance, typical. A sink of 28 um length had no model bin. The sink is now two stacked
devices of 20 um.

det_balance, typical (common-mode step, scratch deck). With a 1.6 uA sink the hold time
constant was near 200 ns, and a 5 mV common-mode step still left 0.085 dB at the decision. The
sink was doubled with the hold capacitor, which keeps the ripple and gives 0.077 dB.

det_test, fast_hot. A test follower of 10 um by 1 um shifted det by -0.019 dB, because its
gate capacitance on det changes when the loaded pin stops its source from following. A 4 um by
0.5 um follower shifts it by under 0.007 dB.

threshold with mismatch, typical, 30 samples. With 320 um2 followers, 5 pF coupling, 8 uA reset
sinks of four 2 um by 2 um devices drawn with m=4 and 0.35 um filter resistors, detector and
comparator together gave 0.244 dB sigma. By the sensitivity method above the followers gave
0.085 dB, the reset sinks 0.093 dB (3.1% between the two sinks, left in det at the decision as
part of the reset residue), the filter resistors 0.03 dB and the comparator 0.15 dB, most of it
from its first stage pair and the 0.3 um2 cross-coupled pair of the latch (see the comparator
notes). The listed parts summed to 0.20 dB. The
followers were doubled with their coupling capacitors, the reset sinks became one 1000 um2
device each, and the filter resistors were made twice as wide and long. With the comparator
changes, the 30 samples give 0.105 dB.

threshold with mismatch, fast_hot, 30 samples. 0.146 dB sigma, 3 sigma 0.45 dB against the
0.35 dB share. Not mended: the two largest contributors need twice their area again, which
would halve the if load resistance once more or double the comparator's load on the filter.

calibration, typical, extracted core: the search landed 0.11 dB above the reference's gain,
where a true search ends at or below it. A copy of det_balance with the if tone 1 dB lower
in the bits before the last code change (outside the benches) read -0.115 dB, and 1 dB higher
+0.143 dB: the detector kept about an eighth of the previous bit at the decision. The saved
nodes showed hold - hold_ref at -0.24 mV just after the reset and det - det_ref at -1.15 mV, so
most of the lag sat in the ripple filter, whose second section carried the comparator's large
input pair (the pair had grown to 1280 um2 for matching), and the rest in the hold. Halving the
hold capacitor changed nothing (-0.108 dB), and with no reset it doubled (-0.213 dB). Filter
resistors of a third gave -0.046 dB with the ripple error in quadrature at -0.065 dB (from
-0.017 dB); a reset sink of four times the current on top gave -0.014 dB and -0.050 dB. Half
the filter resistance with the fourfold reset gave -0.034 dB, +0.042 dB and -0.037 dB in
quadrature, the balance kept. det_balance now prints both memory cases and holds them in its
row.
