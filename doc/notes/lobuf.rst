LO buffer
=========

The LO buffer contains eight identical chains, one for each of the phases 0 to
315 degrees in steps of 45. A 200 fF MIM
couples ``lo_inX`` into a first inverter that is biased at its own threshold by
a 20 kohm poly resistor from its output. Three tapered inverters follow and
drive the two mixer switch gates of that phase, both in the same mixer half. The chain has four inversions,
so ``loX`` is high while ``lo_inX`` is in its positive half, one chain delay
(about 230 ps at typical) later.

The first stage sets the duty cycle. With a plain feedback resistor its input
settles at the mean of its own output, which for a rail-to-rail output is the
duty cycle times ``vdd``. Any distance between the threshold and ``vdd/2``
therefore becomes a duty error, about 0.04% per mV here. Two measures remove
it. The first inverter has equal NMOS and PMOS widths, which keeps its threshold
a nearly fixed 65 mV below ``vdd/2`` (63, 74 and 66 mV at typical, slow_cold and
fast_hot). A 270 kohm bleed from the input to ``vss`` then holds the input at
0.93 of the output mean, which is that threshold. The later stages have their
own rise and fall skews. The wide PMOS of the third stage makes its skew track
that of the last stage, whose load is the nonlinear gate capacitance of the
switches, so the two cancel over corners.

The chains of the I-path design were measured as a set of four. The eight
chains of the I/Q design are the same circuit, so the per-chain figures below
hold, and the supply current of the buffer doubles.

Ports
-----

================  =========  ================================================
Port              Direction  Function
================  =========  ================================================
vdd, vss          supply     1.7 to 1.9 V
lo_in0..lo_in315  in         bench LO sines, no DC, 0.4 V EMF behind 50 ohm
lo0..lo315        out        full-swing phases to the mixer switches
================  =========  ================================================

Sizes
-----

=========  ===========  ===========  ================================================
Stage      NMOS (um)    PMOS (um)    Reason
=========  ===========  ===========  ================================================
1          4/0.15       4/0.15       threshold fixed against ``vdd/2``; swing with the drawn load
2          2/0.15       4/0.15       fanout of 3
3          3/0.15       12/0.15      skew that cancels the last stage over corners
4          6/0.15       16/0.15      two 16 um switch gates and 10 fF of route
=========  ===========  ===========  ================================================

Results
-------

The duty cycle comes from ``mixer_tran``, with the mixer as the load and 10 fF
of route on each output. The current and the large-signal input impedance at
1.216 GHz were read from a copy of that testbench with one supply per block,
which is not part of the project, and the small-signal impedance from an AC
analysis at the operating point.

=============================================  =========  =========  =========
Figure                                         typical    slow_cold  fast_hot
=============================================  =========  =========  =========
Duty cycle, lowest to highest phase (%)        49.88      50.63      49.53
                                               to 49.89   to 50.65   to 49.54
Supply current, four chains (mA)               1.30       1.12       1.57
``lo_in`` large signal, parallel C (fF)        6.2        5.9        7.4
``lo_in`` large signal, parallel R (kohm)      6.8        9.6        5.7
``lo_in`` small signal, parallel C (fF)        1.3        8.3        3.0
``lo_in`` small signal, parallel R (kohm)      4.7        14.6       3.4
=============================================  =========  =========  =========

The buffer with the mixer load was also run once, outside the project, at the
crossings ss 85 C 1.7 V and 1.9 V, ff 85 C 1.7 V, ff -40 C 1.9 V and ss -40 C
1.9 V, where the duty cycle of phase 0 stayed between 49.1% and 50.8%. Six
mismatch samples at typical spread the duty cycle of single phases between
49.3% and 50.6%.

First-stage loop
----------------

The first inverter with its feedback resistor is a feedback amplifier. The
testbench ``lobuf_loop`` opens the loop at the two gates of the first inverter
(``lobuf_chain_open`` brings them out as the pin ``gate``), closes it at DC
through 1 MH and injects through 1 F. A replica of the first inverter, loaded by
the gates of a second stage, keeps the gate load on the input node. The chain's
LO input rests behind 50 ohm and its output carries 30 fF of route. The whole
buffer sits beside the open chain, idle, and the supply comes through 10 ohm
with no decoupling. With the LO absent every stage rests near its own threshold,
so the chain is a linear amplifier that draws crowbar current, and through the
10 ohm it closes a second loop through its supply; the reading holds both. The
first-stage loop has a pole near 40 MHz from the feedback resistor and the input
node, and the inverter's own pole near 2 GHz.

From ``signoff sim signoff/veesub.toml lobuf_loop`` and ``signoff sim
signoff/robustness.toml lobuf_loop`` on 2026-12-24, schematic, 4 um first stage:

===================  ==================  =================
Corner               Loop gain at DC     Phase margin
===================  ==================  =================
typical              24.7 dB             71.7 deg
slow_cold            22.0 dB             88.1 deg
fast_hot             16.3 dB             96.9 deg
ss 1.7 V 85 C        25.1 dB             79.0 deg
ff 1.7 V 85 C        17.1 dB             95.4 deg
ss, res/cap low      21.4 dB             89.7 deg
ff, res/cap high     16.3 dB             98.2 deg
===================  ==================  =================

Design notes
------------

``mixer_tran``, slow_cold: the first cut, a plain self-biased inverter with a
PMOS twice the NMOS width, gave 52.6%. Its threshold sits 66 mV below ``vdd/2``
at slow_cold against 3 mV at fast_hot. The equal-width first stage with the
270 kohm bleed fixed it.

``mixer_tran``, slow_cold: with a 1/1 um first stage and a third stage of
3/9 um the chain no longer reached the rails at -40 C and 1.7 V, and the third
stage output spent 10% of the period high. The first two stages were doubled to
2 um NMOS.

Duty cycle readings over 10 ns and 20 ns windows jumped by up to 1.3% between
windows, because the windows did not hold a whole number of LO periods. The
testbench counts the time above ``vdd/2`` over exactly 243 periods.

calibration, ss, 1.7 V, -40 C with res and cap low, extracted core: the closed loop ended at code
15, 3.26 dB under the reference's gain, and the LO phases at the mixer had a duty cycle of 62%
to 63% (scratch deck of the whole receiver, outside the benches). The res corner alone did it:
the 20 kohm feedback resistor fell to about 16.6 kohm and loaded the first stage's output b,
which with the drawn wiring swung only 0.33 V to 1.05 V, so the second stage's output stopped
0.35 V above ground and the third stage's skew became duty error. The schematic buffer passed
mixer_tran at that crossing (50.7%) because it carries no drawn wiring. The first stage is now
4 um wide on both sides, which keeps its threshold and gives 49.5% there and at slow_cold in
the same deck. lobuf_loop keeps 81 to 94 degrees of phase margin at every corner and crossing.
The figures in Results above were taken with the 2 um first stage.

lobuf_loop, ff, 1.7 V, 85 C, with the 2 um first stage: the bench then had an ideal supply
(85 to 93 degrees at every corner). Fed through 10 ohm with no decoupling, the supply closed a
second loop around the idle chain with a resonance near 209 MHz: -28 degrees in the first
scratch run, and -33 degrees from the bench with a 10 ohm supply on that design. 100 pF of
decoupling had brought it to 66 degrees. The post script first printed that margin as +327
degrees, because the resonance turned the phase by more than 180 degrees between two points
and the unwrapping went the wrong way; measure::phase_margin_deg now keeps every margin
between -180 and 180 degrees, with a test. With the 4 um first stage, drawn for the duty cycle
at ss, -40 C, res low, the same supply gives 71.7 to 98.2 degrees at every corner and crossing,
so the bench now always feeds the buffer through 10 ohm, and lobuf_stability_crossing holds
ff, 1.7 V, 85 C in the robustness configuration.

lobuf_loop, after the first stage was widened: the bench's replica of the first inverter, which
keeps the gate load on the input node, was still 2 um wide. It now follows the cell at 4 um,
which moved the margin by under 1 degree.

With the 4 um first stage, ten mismatch samples of mixer_tran at typical (`signoff sim
signoff/veesub.toml mixer_tran --corner typical --samples 10`, 2026-12-24) gave a duty cycle of
49.47% to 50.83% over the four phases, with a sigma of 0.15% to 0.22%, inside 48% to 52%.
