Comparator
==========

Design
------

The comparator is a two-stage continuous preamplifier followed by a clocked latch. The first
stage is an nmos pair of 640 um by 2 um (1280 um2 each) in weak inversion on a 10 uA tail
mirrored from ib, with 80 kohm res_high_po loads of 1.38 um by 344 um to vdd. The second stage
is an nmos pair of 40 um by 2 um on its own 10 uA tail with 80 kohm loads. Each stage has a gain
near 9 (9.6 and 9.1 at ff, 1.9 V, 85 C with res and cap high), so the offset of the second stage and of the latch is divided by the first stage gain
or by both.

The second stage isolates the first stage from the latch. When strobe rises, the latch input
devices take their channel charge from their gates. With the latch on the first stage outputs
that charge moved them by 0.5 V, and by up to 25 mV differentially (see the design failures
below). The latch inputs now sit on the second stage, which takes a kick of 0.42 V common mode
and keeps the right sign, while the first stage outputs move by 11 mV common mode and under
2 mV differentially.

The second stage inverts once more, so its outputs drive the latch crossed over: amp_ref, which
is high when det is below det_ref, drives xmla as pre_det did before. Leaving out the cross
inverts every decision.

The latch is a strongarm stage with nmos inputs of 8 um by 0.5 um and a cross-coupled nmos pair
of the same size. While strobe is low the latch nodes o1 and o2 and the internal nodes are
precharged to vdd. On the rising edge of strobe the side whose input is higher discharges
first, and with det above det_ref o2 falls. At 1 mV of input at ff, 1.9 V, 85 C with res and cap
high, o2 crosses half supply 0.18 ns after strobe does, and out 0.38 ns after it.

The latch nodes drive two equal inverters, and the inverters set and clear a latch of two nor
gates, which holds the result while the latch is precharged between strobes. out is the
inverted q_b, full-swing CMOS, and is 1 when det is above det_ref.

The input pair loads det and det_ref with 3.0 pF each at ff, 1.9 V, 85 C with res and cap high
(AC at 10 MHz, 0.85 V common mode, strobe low). cmp_decide covers input common modes from
0.75 V to 0.95 V, which includes the detector output at every corner (0.78 V to 0.86 V).

Ports
-----

============= ========= ==================================================
Port          Direction Function
============= ========= ==================================================
vdd, vss      supply    1.7 V to 1.9 V
det, det_ref  input     detector outputs
strobe        input     decision on the rising edge
out           output    1 when det is above det_ref, held between strobes
ib            input     10 uA from the bias cell into a diode near 0.7 V
============= ========= ==================================================

Results
-------

cmp_decide drives the inputs through 22 kohm and 1 pF, with det - det_ref of +1 mV and -1 mV in
both orders over eight strobes at 8 MHz timing, at common modes of 0.75 V, 0.85 V and 0.95 V.
The deck writes out, vdd and the supply current for each common mode, and
tools/cmp_decide_post.tcl reads out 60 ns after each strobe edge and counts the wrong levels.
All figures are from the schematic, on 2026-12-24.

============== ============= ========= ========= ========= ======== ========== ============== ==============
Bench          Figure        typical   slow_cold fast_hot  ss_hot   ff_hot_low ss_cold_rc_low ff_hot_rc_high
============== ============= ========= ========= ========= ======== ========== ============== ==============
cmp_decide     cmp_errors    0         0         0         0        0          0              0
cmp_decide     cmp_supply_ua 20.12     19.60     20.97     20.07    20.47      19.70          20.55
============== ============= ========= ========= ========= ======== ========== ============== ==============

The crossing corners are those of the robustness configuration (ss_hot is ss, 1.7 V, 85 C;
ff_hot_low is ff, 1.7 V, 85 C; ss_cold_rc_low is ss, 1.7 V, -40 C with res and cap low;
ff_hot_rc_high is ff, 1.9 V, 85 C with res and cap high), run by `make crossings`.

cmp_supply_ua is the comparator's own supply current, which the second stage raised from
10.7 uA to 20.1 uA at typical. The 10 uA that enters ib comes from the bias cell and is counted
there.

The comparator's share of the threshold error under mismatch is in the detector notes, where the
detector and comparator are measured together.

Design failures
---------------

Threshold sweep, typical (scratch deck). With the nand latch wired straight to o1 and o2, the
threshold sat 1.4 mV off and followed the previous decision. A nand input whose series partner
is on loads its node more than one whose partner is off. The latch nodes now drive equal
inverters, which are in the same state at every decision.

Threshold sweep with mismatch, typical (scratch deck). Eight seeds gave an offset near 0.4 mV
standard deviation with a 320 um2 pair, 0.35 um wide loads and 8 um2 latch inputs. The pair
became 640 um2, the loads 0.69 um wide and the latch inputs 32 um2.

cmp_decide, ff, 1.9 V, 85 C with res and cap high. Four wrong decisions (the first bit at
0.85 V and the sixth at 0.75 V). The latch inputs of 16 um by 2 um sat directly on the 80 kohm
first stage outputs. When strobe rose they turned on from below threshold and drew their channel
charge from those outputs, which fell by 0.5 V within a nanosecond and left 5 mV of the 9 mV
differential. The latch nodes were bootstrapped to 2.9 V by the same charge, and the decision
was settled by the kick rather than by the input. The bench's 0.2 ns step also decides a
marginal latch differently from a 0.02 ns step, so the case was read on waveforms at both steps.
The fix is the second stage between the first stage and the latch, with latch inputs of 4 um2,
so that the kick lands on a stage that keeps the sign. The crossing is kept as the row
comparator_decides_crossing.

threshold with mismatch, typical, 30 samples. With the second stage first drawn with 40 kohm
loads, latch inputs of 2 um2 and the original 0.3 um2 cross-coupled pair, and the detector and
first stage at their earlier sizes, the threshold spread was 0.244 dB sigma. The cross-coupled pair (15.8 mV sigma between the two devices) reached the input at half
the weight of the latch inputs, and so did the 2 um2 inputs themselves. The second stage loads
were raised to 80 kohm and the latch inputs and cross-coupled pair to 4 um2 each.

cmp_decide, ff, 1.9 V, 85 C with res and cap high. A first stage pair of 2560 um2 with a
320 um2 second stage pair, tried for more threshold margin, made one wrong decision (two wrong
readings). It was not kept, and the cause was not analysed further.
