Detector
========

Design
------

The detector holds two identical rectifiers, one on the if outputs and one on the reference
tone. Each input enters through a 5 pF MIM capacitor and is biased from the shared node vb
through a 10 kohm res_high_po, so a dc offset between if_p and if_n never reaches the
rectifier and both rectifiers sit at one common mode. The high-pass corner is near 2.5 MHz,
and the gate keeps about 76% of the 10 MHz tone.

Each rectifier is a pair of nmos source followers of 160 um by 2 um (320 um2) on a common 4 pF
hold capacitor, with a 3.2 uA sink. The followers run in weak inversion at 1.6 uA, so the hold
level follows n Ut ln I0(A / n Ut) of the gate amplitude A. The follower bodies are tied to the
hold node, so vb needs about 0.15 V less than with the bodies at vss, which keeps the pmos
source of vb in saturation at 1.7 V. The followers and the level-shift device xmu therefore sit
in an isolated p-well when drawn. The sinks are stacks of
two 20 um by 20 um devices, each drawn twice, so the two sinks match to about 0.1%.

The vb node is a replica of the followers (xmu, body tied, at four times their current
density) on a narrow diode xmd, fed by 2 uA from a pmos mirror. The det level therefore tracks
one nmos threshold and stays near 0.8 V at every corner, where the comparator input pair has
enough headroom.

While rst is high, each hold node is pulled down by an extra 8 uA, which sets it about 55 mV
under its level. After rst falls the hold recovers with a time constant near 140 ns. Each hold
node is followed by a ripple filter of two matched sections (10 kohm with 1 pF, then 7 kohm
with 1 pF and the comparator gates), about 60 ns of delay in all. At the decision, 312.5 ns
after rst falls, det is still about 3 mV under its final level, but both paths carry the same
residue, so it reduces the slope by about 3% and does not shift the balance.

A low-threshold nmos follower of 4 um by 0.5 um on det drives atest through a transmission
gate when test_en is high, and an idle copy sits on det_ref so that both filters carry the same
load. The atest level is det less one threshold, 0.22 V to 0.26 V.

Ports
-----

================ ========= ===================================================
Port             Direction Function
================ ========= ===================================================
vdd, vss         supply    1.7 V to 1.9 V
if_p, if_n       input     if output, ac coupled
ref_p, ref_n     input     reference tone, ac coupled
rst              input     1 resets both hold nodes
det, det_ref     output    filtered hold levels, to the comparator
test_en          input     1 connects the test buffer to atest
atest            output    analog test pin
ib               input     10 uA from the bias cell into a diode near 0.7 V
================ ========= ===================================================

The load on each of if_p and if_n at 10 MHz is 16.9 kohm in parallel with 1.29 pF at typical
(17.7 kohm and 1.32 pF at slow_cold, 16.2 kohm and 1.30 pF at fast_hot).

Results
-------

The figures come from det_balance and det_test with 56 mV tones on both inputs, each side
behind 100 ohm, a 10 uA ib and the comparator as the load.

=========== ==================================== ========= ========= =========
Bench       Figure                               typical   slow_cold fast_hot
=========== ==================================== ========= ========= =========
det_balance det_balance_db                       0.00002   -0.00001  -0.00003
det_balance det and det_ref (V)                  0.819     0.855     0.786
det_balance slope of det - det_ref (mV/dB)       2.41      2.93      1.97
det_balance reference in quadrature (dB)         0.046     0.033     0.062
det_balance supply without ib (uA)               21.5      22.2      21.0
det_test    det_test_shift_db                    -0.0063   0.0005    -0.0012
det_test    atest (V)                            0.239     0.215     0.258
=========== ==================================== ========= ========= =========

With mismatch, signoff's two typical samples of det_balance gave -0.078 dB and 0.043 dB. A
run of 12 seeds outside signoff (same deck, MC_MM_SWITCH on) gave a standard deviation of
0.071 dB, so the 3-sigma balance is about 0.21 dB. The followers contribute most of it.

The if phase is arbitrary in use, so the quadrature figure is an error that the calibration
can meet on any bit. A common-mode step of 5 mV on both if inputs at the start of the bit moves
the balance by 0.077 dB at typical (scratch deck outside the benches). The error grows in
proportion to the step.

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
