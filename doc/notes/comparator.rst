Comparator
==========

Design
------

The comparator is a continuous preamplifier followed by a clocked latch. The preamplifier is an
nmos pair of 320 um by 2 um (640 um2 each) in weak inversion on a 10 uA tail mirrored from ib,
with 80 kohm res_high_po loads to vdd. Its gain is 9 (7 at fast_hot, 12 at slow_cold), so the
latch offset is divided down, and it shields det and det_ref from most of the differential kick
of the latch.

The latch is a strongarm stage with nmos inputs of 16 um by 2 um. While strobe is low the latch
nodes o1 and o2 and the internal nodes are precharged to vdd. On the rising edge of strobe the
side whose preamplifier output is higher discharges first, and with det above det_ref o2 falls.
The decision takes 0.7 ns at 1 mV of input (0.8 ns at slow_cold).

The latch nodes drive two equal inverters, and the inverters set and clear a latch of two nor
gates, which holds the result while the latch is precharged between strobes. out is the
inverted q_b, full-swing CMOS, and is 1 when det is above det_ref.

The input pair loads det and det_ref with about 2 pF each (1.95 pF at typical, 2.05 pF at
slow_cold, 1.90 pF at fast_hot). cmp_decide covers input common modes from 0.75 V to 0.95 V,
which includes the detector output at every corner (0.79 V to 0.86 V). When strobe rises the
latch kicks both inputs down by about 15 mV through the pair. The kick is common to both inputs
within 0.4 mV, and that difference peaks 2.7 ns after the edge, after the decision. The next
reset of the detector follows 62.5 ns later.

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
out is checked 60 ns after each strobe edge.

============ ============= ========= ========= =========
Bench        Figure        typical   slow_cold fast_hot
============ ============= ========= ========= =========
cmp_decide   cmp_errors    0         0         0
cmp_decide   cmp_supply_ua 10.7      10.3      11.6
============ ============= ========= ========= =========

cmp_supply_ua is the comparator's own supply current. The 10 uA that enters ib comes from the
bias cell and is counted there.

With mismatch, signoff's two typical samples of cmp_decide made no error. A threshold sweep in
0.25 mV steps over eight seeds outside signoff gave an input offset with a standard deviation
near 0.25 mV, which is about 0.1 dB at the detector slope of 2.4 mV/dB. By the kit's matching
constant the input pair alone gives 0.19 mV. The hysteresis between decisions is under 0.25 mV.

Design failures
---------------

Threshold sweep, typical (scratch deck). With the nand latch wired straight to o1 and o2, the
threshold sat 1.4 mV off and followed the previous decision. A nand input whose series partner
is on loads its node more than one whose partner is off. The latch nodes now drive equal
inverters, which are in the same state at every decision.

Threshold sweep with mismatch, typical (scratch deck). Eight seeds gave an offset near 0.4 mV
standard deviation with a 320 um2 pair, 0.35 um wide loads and 8 um2 latch inputs. The pair is
now 640 um2, the loads 0.69 um wide and the latch inputs 32 um2.