IF stage
========

The IF stage is an NMOS differential pair with source degeneration, 1.05 kohm
poly loads relieved by PMOS sources, and a common-mode keeper. It is DC-coupled
from the mixer outputs, so its input common mode is the mixer load drop below
``vdd`` (about 1.29 V at typical, 1.36 V at slow_cold and 1.43 V at fast_hot in
the whole receiver), and ``vdd`` itself while the mixer is idle. The tail is
split into two halves, each a 25 : 1 mirror from ``ib`` at a length of 1 um,
one under each side of the pair, and the two sources are joined by a
270 ohm poly resistor. The resistor carries no DC current, so the degeneration
costs no headroom. Together the halves carry 1 mA at mid code. ``in_p`` drives
``out_n``, so ``out_p - out_n`` has the sign of ``in_p - in_n``.

The degeneration sets the stage's linearity. The IF stage sees the largest
signal of the chain (about 0.19 V of differential amplitude at 31.6 mV of
source EMF), and the undegenerated pair dominated the receiver's third-order
intercept. The pair is six times wider than that pair, so its gm/Id is high
and the loop gain in each half is near 1. The loads were then raised from
640 ohm to 1.05 kohm, which brings the gain back to that of the undegenerated
stage at the codes that the search uses. A higher load resistance gives little
more gain, because the 5 kohm output load already takes 2.5 kohm a side.

The tail is trimmed with the rest of the bias, so a code change would move
the load current and with it the output common mode. The keeper holds the load
current constant: the bias cell's IF DAC sends the units that the code leaves
off to ``ib_comp``, whose diode (xmc, the same unit as xmd) drives a sink on
each output. Each sink is 23 times the diode, not 25 (the ratio of a tail
half), because the sinks sit about 0.8 V above the tail and gain from
channel-length modulation.

The loads carry the tail and keeper current, about 0.63 mA a side at typical,
and the bias cell's current rises as 1/R^2 at low resistors, so the poly drop
rises as 1/R. With the mixer idle the pair's gates sit at ``vdd``, and the
pair's drain-source voltage is then its gate-source voltage less the load drop.
Two PMOS sources (xmsp, xmsn) therefore supply about 37% of the load current
(35% at slow_cold, 39% at fast_hot). They mirror 10 : 1 a diode fed by copies
of xmd and xmc, so their current is 31 units at every code, as the load current
is. The relief cuts the drop by the same share and leaves the loads, and with
them the gain, as they were. The sources are wide enough to stay in saturation
with 0.33 V across them at slow_cold, where the drop is least.

The output drives 5 kohm in parallel with 2 pF across ``out_p`` and ``out_n``,
and the detector inputs. The output pole is near 75 MHz, by calculation.

Ports
-----

=========  =========  ===============================================
Port       Direction  Function
=========  =========  ===============================================
vdd, vss   supply     1.7 to 1.9 V
in_p       in         from ``mix_p``
in_n       in         from ``mix_n``
out_p      out        ``if_p``, in phase with ``in_p``
out_n      out        ``if_n``
ib         in         20 uA at mid code, sunk by a diode at 0.71 to 0.74 V
ib_comp    in         the trim units left off, sunk by the keeper diode
=========  =========  ===============================================

Sizes
-----

============  =======================  ===========================================
Device        Size                     Reason
============  =======================  ===========================================
Pair          120/0.15 um, 24 fingers  high gm/Id, so the degeneration can be deep
Degeneration  270 ohm poly             loop gain near 1, no DC drop
Tail          two 200/1 um, 50         25 times the diode each, 1 mA together
              fingers each
Diode         8/1 um, 2 fingers        8 um2 holds the tail within 6% at
                                       3 sigma, ``ib`` at 0.71 to 0.74 V
Keeper        8/1 um diode, two        load current constant over the code
              184/1 um sinks
Relief        8/1 um copies of the     about 37% of the load current, so the
              diodes, 20/0.5 um PMOS   drop leaves the pair its headroom
              diode, two 200/0.5 um
              sources
Loads         1.05 kohm poly           gain of the undegenerated stage at the
                                       codes in use
============  =======================  ===========================================

Results
-------

The figures come from a scratch deck of the IF stage with the bias cell and
the detector, which is not part of the project. Ideal sources drive ``in_p``
and ``in_n`` at the mixer common mode that the whole receiver shows at each
corner, with 5 kohm and 2 pF across the outputs. The compression coefficient c
is read from the 10 MHz gains at 62 mV and 194 mV of differential input, as the
model reads it (the input intercept is 1 / sqrt(c)). Each corner is at the code
that the model's search gave there with the undegenerated stage. The columns
marked "before" are the undegenerated stage with 640 ohm loads.

=================================  =============  =============  =============
Figure                             typical, 6     slow_cold, 7   fast_hot, 3
=================================  =============  =============  =============
Gain at 62 mV (dB)                 6.09           6.05           4.82
Gain at 62 mV, before (dB)         6.05           6.03           4.85
Input intercept (V)                0.92           0.70           1.20
Input intercept, before (V)        0.54           0.43           0.75
``out_p``, ``out_n`` DC (V)        1.149          1.196          1.066
Tail DC (V)                        0.50           0.51           0.68
=================================  =============  =============  =============

The output DC of this table predates the load relief, which raised the
outputs by about 0.24 V at typical and 0.31 V at fast_hot.

So the stage's own intercept rose by 4.2 to 4.6 dB at the same gain. The gain
from the lowest to the highest code of the search range moves less than
before, because the degenerated stage follows its current less: 1.02 dB from
code 4 to code 12 at typical against 1.53 dB. In the whole receiver
(``mixer_tran``, typical) the conversion gain from ``rf`` to the IF output is
11.93 dB, and over three mismatch samples (``signoff sim signoff/veesub.toml mixer_tran
--corner typical --samples 3``, 2026-12-24, 768498c design) it lies between 11.64 and 11.87 dB.

With mismatch the output DC offset (``out_p - out_n`` with the inputs joined, 5 kohm across
the outputs, code 8, typical) is 4.4 mV rms and at most 9.7 mV over 20 seeds, against 8.6 mV
rms and at most 14.7 mV for the undegenerated stage over the same seeds (scratch operating-point
deck with the bias cell, not part of the project). The detector is AC coupled, so the offset
reaches only the IF pins.

Limits
------

With the mixer idle the pair's drain-source voltage is its gate-source voltage
less the load drop. Before the load relief it was 0.05 V at fast_hot, 0.08 V at
ss_hot and ff_hot_low and 0.13 V at ss_rc_low, against 0.09 to 0.15 V of
saturation voltage (scratch operating points of the if_step deck, 2026-12-25).
With the relief the idle outputs sit 0.18 to 0.32 V higher in if_step.

With the mixer running, the drain margin of the pair is least at fast_hot. Before the
relief the outputs sat there at 1.07 V and the inputs at 1.43 V. In the scratch deck of the
results above, at fast_hot and code 3
the third harmonic at the output is -63.5 dBc at 62 mV of differential input,
-42.8 dBc at 194 mV and -32.8 dBc at 300 mV (about 49 mV of source EMF). The
last step rises a little faster than a cubic would give, so the pair starts
to leave saturation on the peaks there. The undegenerated stage gave -24.6 dBc
at 300 mV. These figures predate the relief, which raised the running outputs at fast_hot to
1.39 V (pair drain-source voltage 0.81 V against 0.52 V, scratch operating point at code 8).

Design notes
------------

``mixer_tran``, typical: the first cut with 390 ohm loads gave 4.0 dB against
the 3 dB budget. The loads were cut to 350 ohm, which gives 3.4 dB.

``mixer_tran``, slow_cold: with a 1/0.5 um diode and a 50/0.5 um tail, ``ib``
sat at 0.96 V, above the 0.9 V the bias mirror allows, and the tail had only
70 mV above saturation. A 4/0.5 um diode with a 200/0.5 um tail lowers ``ib``
to 0.80 V and leaves 0.17 V of margin.

chain, typical: with the whole circuit at mid code the worse band edge gave
19.72 dB against the 21 dB target, so the calibration search ended at code 15
with no margin left. The loads were raised to 400 ohm, which gave 21.95 dB,
more than the block gain sensitivity predicted, and then set to 370 ohm.

calibration, ss_hot (ss, 1.7 V, 85 C): with 370 ohm loads the closed loop ended at code
14 of 15, and fixed-code transients at 2.442 GHz showed why. Above code 8 the gain at ss_hot
rose only 0.15 dB a code (20.24 dB at code 8, 21.13 dB at 14, 21.07 dB at 15), so any gain
lost in the drawn core would have run the search off the top. Interpolated between the measured
codes, the gain crossed the reference's 21.15 dB at code 7.5 (typical), 10.2 (slow_cold), 7.0
(fast_hot) and 9.3 (ff_hot_low), and never at ss_hot, whose highest gain was 21.13 dB at
code 14. The loads were raised to 457 ohm, which lifts the gain by
1.21 dB (fast_hot, code 4: 20.23 dB to 21.44 dB), so the search lands at codes 3 to 7 on the
schematic and keeps room for about 1 dB of loss in the extracted core.

chain and calibration, extracted core: the drawn core lost about 1.6 dB of
conversion gain to its wiring (see the drawn core notes), and with 457 ohm
loads the search would again have run short of range. The loads are now 640 ohm.

calibration, typical, extracted core, with 640 ohm loads and no keeper: a code
change stepped the IF common mode by about 13 mV a unit, which reached only the
IF rectifier. The keeper was added. With 25-finger sinks a scratch deck of the
whole receiver with fixed codes (outside the benches) read the IF common mode
at 1.3935 V, 1.3969 V, 1.3989 V, 1.4011 V and 1.4109 V at codes 4, 6, 7, 8 and
12 (typical): about 2 mV a unit the other way. With 21-finger sinks the same
deck read 1.4178 V, 1.4169 V, 1.4168 V, 1.4169 V and 1.4178 V at typical, and
stayed within 1.3 mV at slow_cold and 2.2 mV at fast_hot over codes 4 to 12.

chain, IIP3 (stretch): with the undegenerated stage the model gave -15.7 dBm at typical and
-17.9 dBm at slow_cold (make test at 1038840), against -16 dBm. At slow_cold the IF stage's
third-order term, referred to the source, was about eight times the mixer's, and in the
scratch deck of the results above the stage compressed by 1.6 dB at 194 mV of input. The
output intercept of a resistively loaded pair is bounded by its tail current times its load, so
a wider pair at the same current with degeneration was tried in that deck, over pairs of 20 to
160 um, degeneration of 150 to 420 ohm and loads of 640 ohm to 1.4 kohm. Loads above about
1.1 kohm gave little more gain, because of the 5 kohm output load, and put the outputs below
1.0 V at typical. A first cut with 250 ohm of degeneration, matched to the old stage's
gain at code 12, put the chain bench's search at code 4 at typical, two below the old stage's,
because the degenerated stage keeps more of its gain at the low codes. With 270 ohm the cut
above keeps the gain of the old stage at the codes in use (code 5 at typical). Its sinks
needed 23 fingers to hold the output common mode, which then moves by less than 1 mV over
codes 4 to 12 at typical in the same deck. With it the chain bench gave -13.21 dBm at typical
and -14.87 dBm at slow_cold (signoff sim, 2026-12-24, with the model's cubics taken at codes 4
and 12, see the model notes).

if_step, ss_rc_low (ss, 1.7 V, 27 C, res low, cap high): the model's characterisation stopped
because the detector's IF tone stepped by 0.936 dB for a 1 dB step. Its detector deck then held
the LO inputs low, so the mixer was idle and the stage's gates sat at ``vdd`` (the deck now
holds one switch path of each mixer half on, model notes, and the idle case stays in if_step as
the stage's state before the LO starts). The outputs stood at
0.926 V, which left the pair 0.13 V from drain to source against 0.09 V of saturation voltage,
and the tone's troughs took it into triode. The if_step bench read 0.848 dB there, with the
third harmonic at -32.9 dBc, and the same idle case failed at ss_hot, ff_hot_low, ff_hot_rc_high
and fast_hot. The load drop was cut by the PMOS relief described above rather than by a lower
load or tail current, which would have cost gain or the degeneration's linearity. The idle outputs
now sit at 1.21 V at ss_rc_low and every corner reads 0.986 to 0.995 dB (crossing notes).
In a scratch deck with the mixer running (code 8) the gain at 10 MHz went from 6.37 to
6.47 dB at typical, 6.24 to 6.16 dB at slow_cold and 5.91 to 6.64 dB at fast_hot, where the
running pair had had only 0.52 V across it, and the phase at typical from -13.68 to
-13.89 degrees. The output common mode moves by 12 mV over codes 0 to 15 at typical in that
deck, against 18 mV before, both with the mixer current following its own trim.
The receiver benches were rerun on 2026-12-25 through `signoff sim signoff/veesub.toml BENCH
--corner CORNER`, with chain on the extracted core. Where two figures are given, the first is
mixer_tran with the stage of the parent commit, from a scratch copy of the cells and the
configuration (not kept), and chain was run after the change only:

==========  ==========================  ==================  ==================  ==================
Bench       Figure                      typical             slow_cold           fast_hot
==========  ==========================  ==================  ==================  ==================
mixer_tran  conversion gain, I (dB)     11.681 to 11.786    11.586 to 11.497    10.894 to 11.666
mixer_tran  Q over I gain (dB)          0.0000              0.0000              0.0000
mixer_tran  Q phase error (deg)         -0.0001             0.0000              -0.0001
mixer_tran  supply current (mA)         9.103 to 9.181      6.936 to 6.965      12.422 to 12.573
chain       trim code                   6
chain       conversion gain, high (dB)  20.77
chain       power (mW)                  21.598
chain       I/Q gain error (dB)         -0.022
chain       I/Q phase error (deg)       -0.201
chain       image rejection (dB)        53.31
chain       IF phase, I and Q (deg)     -13.81, -13.80
chain       settling (ns)               25
chain       IIP3 (dBm)                  -12.96
==========  ==========================  ==================  ==================  ==================

The supply current of the two stages rose by 78 uA at typical (0.14 mW), for the relief's
reference and a slightly larger tail current.

Tail mismatch, typical: with a 4/0.5 um diode the tail current spread by 13.0% at 3 sigma
about its mean and the keeper current by 16.4%, because the diode's 2 um2 carried nearly all of
it. The diodes are now 8/1 um and the tails and sinks 1 um long at the same ratios, which gives
6.0% and 7.6%, and the output offset fell from 6.31 to 4.63 mV rms. These come from a scratch
deck of the stage alone with an ideal 20 uA ``ib`` and 5.83 uA ``ib_comp`` (code 8), the inputs
at 1.329 V and 5 kohm across the outputs, over 30 samples (`signoff sim` on a scratch
configuration with ``--samples 30``, 2026-12-25).
