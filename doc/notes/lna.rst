LNA
===

Design
------

The LNA is an inductively degenerated cascode. The input device (xm1, 200 um
wide in 100 fingers of 2 um at L = 0.15 um) is biased by a one-finger replica
(xm4) that takes ib. The replica gate reaches in_g through a 31 kohm poly
resistor, and a 0.8 pF MIM on ib shunts the replica's noise. The LNA's bias is
not trimmed, so the resistor plays no part in the trim search. No gate-source
MIM is fitted, because the Cgs of xm1 alone resonates with about 12.8 nH of
series inductance (Lg, Ls and the DC block together). Ls sets the real part of
the input impedance together with the losses of Lg and Ls.

The cascode is split. The main device (xm2, 80 um) feeds out, and the dump
device (xm3, 220 um) returns its share of the signal current to vdd. An
inverter inside the cell drives the dump gate from hg, and a 3 pF gate-oxide
capacitor (xm7) holds that gate at AC ground. With hg = 1 the dump device is
off. With hg = 0 both cascodes conduct and the signal current reaching out
falls by 10 dB. The dump device is 2.75 times the main one rather than 2.16,
because in low gain the cascode node swings less, so the Miller load on xm1
drops and the gate voltage rises by about 0.7 dB. The larger ratio restores a
10 dB step. After hg falls, the dump gate is within 5% of vdd in 23 ns (a
transient of the lna_ac circuit at typical).

The load is Ld from vdd to out, in parallel with two 220 ohm poly resistors
and a 1.08 pF MIM to vss inside the cell. The tank peaks at 2.44 GHz with a
Q of about 1.9 when out carries the two mixer inputs and the drawn wiring. out
sits at vdd in DC.

The input device had 120 fingers (2.5 mA) and the tank capacitor 1.26 pF
until the core was drawn. The drawn gate and source wiring adds about 50 fF
across the gate, which moved the input match below the band, and the output
wiring adds about 0.2 pF to out. Twenty fingers and 0.18 pF were taken off to
centre both again (Drawn core, sizes changed by the layout).

Ports
-----

===========  =========  =====================================================
Port         Direction  Function
===========  =========  =====================================================
vdd, vss     supply     1.7 to 1.9 V
in_g         in         gate of xm1, from Lg
deg          in/out     source of xm1, to Ls
out          out        drain of the main cascode, to Ld and the mixer inputs
hg           in         1 for high gain, 0 for low gain
ib           in         20 uA bias current into the replica
===========  =========  =====================================================

Values at the top level
-----------------------

=========  ============================================  ====================
Element    Value                                         Between
=========  ============================================  ====================
DC block   cap_mim_m3_1, w = l = 50 um (5.0 pF)          rf_in and Lg
Lg         coil, l = 12.4n                               DC block and in_g
Ls         coil, l = 0.37n                               deg and vss
Ld         coil, l = 2.8n                                vdd and out
=========  ============================================  ====================

Every coil has q = 10 and f0 = 2.44g. A different load on out than 200 fF can
be absorbed by the output MIM. The tank frequency moves by about 0.35% for
each 10 fF.

Results
-------

From the lna_ac bench on the schematic, with the sizes before the core was
drawn (120 fingers, 1.26 pF). Gain is read from the source EMF to out. The
current is the bench supply current in high gain, and includes the 20 uA of
ib. The figures on the drawn core are in Drawn core, results on the extracted
core.

=====================  =========  =========  =========
Figure                 typical    slow_cold  fast_hot
=====================  =========  =========  =========
S11 high gain, worst   -21.4 dB   -20.6 dB   -22.7 dB
S11 low gain, worst    -14.3 dB   -15.6 dB   -13.7 dB
NF, worst              2.32 dB    1.85 dB    2.70 dB
Gain at 2.412 GHz      13.20 dB   14.00 dB   12.03 dB
Gain at 2.442 GHz      13.12 dB   13.82 dB   12.01 dB
Gain at 2.484 GHz      12.94 dB   13.50 dB   11.93 dB
Step at 2.442 GHz      9.96 dB    9.97 dB    10.09 dB
Supply current         2.48 mA    2.35 mA    2.61 mA
=====================  =========  =========  =========

The worst S11 in high gain is at 2.484 GHz at every corner. The match is
centred a little below the band centre (-32 dB at 2.442 GHz, typical), so the
low-gain match, which moves up in frequency, stays below -13 dB.

Design failures
---------------

The first cut gave 8.1 dB of gain and S11 of -10.7 dB at 2.448 GHz, typical,
in a scratch copy of lna_ac. A 200 fF gate-source MIM on top of the Cgs of a
208 um input device left too little input Q, and the 93 ohm load was too low.
The MIM was removed, the input device widened to 240 um for 2.5 mA, Lg retuned
to 12.4 nH and the load resistors lengthened.

The gain step came out at 8.6 dB at typical in the same scratch bench. The
0.8 pF MIM on the dump gate let that gate follow the cascode node by 12%, and
the lower Miller load in low gain raised the gate voltage of xm1. A 3 pF
gate-oxide decap and a cascode ratio of 2.75 instead of 2.16 give 9.96 dB.

lna_ac stopped at typical with "Undefined parameter [pi]" in the coil, since
the simulator's compatibility mode defines no pi. The coil now writes 2 pi as
a number.

calibration, typical, extracted core: the search landed 0.11 dB above the
reference's gain, and the conversion gain was seen to settle with a time
constant near 125 ns after a code change (scratch deck of the whole receiver,
code stepped from 4 to 6, outside the benches). The LNA's gate bias (31 kohm
against about 5 pF) was suspected first, and an 8 kohm resistor was drawn and
extracted. The settling did not change (0.045 dB short of the final gain 250 ns
after the step with either resistor), because ib_lna does not move with the
code: the LNA is not trimmed. The resistor, which had cost 0.2 dB of noise
figure (lna_ac, schematic, typical: 2.70 dB against 2.51 dB), went back to
31 kohm. The slow node was the mixer's RF gate bias (see the mixer notes).

Bias matching with a wide replica (not kept)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

rf_bias, typical, 30 samples (signoff sim, 2026-12-25): the one-finger replica
moves xm1's current by -39.6 to +47.4% at 3 sigma against the +-8% row, with
the bias cell already sized for matching. In a scratch deck of copies of the
LNA and mixer on ideal 20 uA sources the replica alone gave 15.2% a sigma, and
a replica of 18 fingers on an ideal 360 uA still 2.48%, because xm1's own
mismatch is 1.11%. Two wider replicas were tried, each behind an NMOS and a
PMOS turn-round from ib with long devices: 40 fingers at 800 uA (rf_bias 8.09%
at 3 sigma) and 48 fingers at 960 uA (6.55%, met, 23.55 mW at typical).

The 48-finger replica was taken out again, because it moved the trim search
out of its range. With ideal 20 uA on ib the ratio of xm1's current to the
replica's, against the 100 : 48 of their fingers, was 0.944, 1.040 and 1.166 at
ss 1.7 V, tt 1.8 V and ff 1.9 V, all at 27 C (operating points of the LNA
schematic, 2026-12-25). xm1's drain sits at vdd less the cascode's gate-source
voltage (0.73, 0.85 and 0.98 V), while the diode-connected replica sits at its
own gate-source voltage (0.80, 0.77 and 0.74 V), and the drain-induced
barrier lowering of the 0.15 um devices turns that difference into current.
The LNA's gain then spread 2.0 dB from ss to ff instead of 1.1 dB, and the
model's search at 27 C ended at code 14 at slow_cold without mismatch and at
code 15 in all three mismatch samples (spread bench). The one-finger replica
showed the same drain effect, but the kit shifts a one-finger device's
threshold by more than a wide one's at ss and ff, which happened to cancel it
(xm1 at 2.01 mA at slow_cold and 2.23 mA at fast_hot against 1.78 and
2.39 mA with the wide replica). A replica that matches must therefore hold its
drain at xm1's drain voltage, through a copy of the cascode with its gate at
vdd and a level shift back to the replica's gate, and that change is open
(rf_bias_lna in signoff/pending).

A third attempt, in scratch decks of the LNA schematic only (operating points at
27 C with ideal 20 uA on ib, 2026-12-25, not in the cell), gave the cascode's
gate its own bias instead of vdd, so that xm1's drain follows the replica's.
With the 48-finger replica stacked under a 19-finger copy of xm2 and both fed
by the PMOS mirror, the stack needs about 1.5 V, which left the PMOS in triode
at ss and 1.7 V, and xm1 fell to 0.77 mA there. A separate stack of a
one-finger copy of xm1 under a narrow copy of xm2 at 40 uA set the cascode gate
near 1.64 V, again too high for its PMOS, and xm1's current still moved from
1.79 to 1.95 mA from ss to ff (against 1.85 to 2.31 mA with the wide replica
alone and 2.04 to 2.15 mA with the one-finger replica). The cascode gate bias
needs devices of lower threshold, or a replica held at xm1's drain voltage by a
feedback loop whose stability is shown, and stays open.
