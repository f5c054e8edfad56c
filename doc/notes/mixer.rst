Mixer
=====

The mixer is a switched-Gm sub-harmonic mixer with an I half and a Q half on one
bias replica. In the I half two source-coupled pairs share the RF gate node
``gi``. In pair A the RF device ``xmai`` drives ``mix_n`` and
the bias device ``xmab`` drives ``mix_p``. Pair B is the mirror image. The
common source of pair A reaches ``vss`` through the series switches
(``lo0``, ``lo90``) or (``lo180``, ``lo270``), and that of pair B through
(``lo90``, ``lo180``) or (``lo270``, ``lo0``). Exactly one pair conducts in each
LO quarter, so the RF current changes sign at twice the LO rate while each load
carries the same DC current throughout. The conducting pair turns the gate
voltage into a differential current of gm v whatever the switch resistance, and
the IF output is (2/pi) gm (RL || ro) v.

The Q half repeats the I half with every LO phase 45 degrees later: pair A
through (``lo45``, ``lo135``) or (``lo225``, ``lo315``) and pair B through
(``lo135``, ``lo225``) or (``lo315``, ``lo45``). A 45 degree delay of the LO is
a 90 degree delay of its second harmonic, so the Q output carries the RF tone
90 degrees from I, ahead of it for the wanted channel above twice the LO and
behind it for the image below. The Q half has its own coupling capacitor, gate
resistor, loads and filter capacitors, and takes ``vb`` from the shared replica,
so the trim moves both halves together.

The RF gates are coupled by a 1 pF MIM from ``rf``, which sits at ``vdd``
through the LNA load coil. They are biased through 13 kohm from ``vb``, the gate
of a diode-connected replica. The replica is 12 fingers of an RF device above
two switches that stand for a conducting switch path at the same current
density, so that 240 uA sets 0.6 mA in every conducting device. The replica
needs about 1.05 V, more than the 0.9 V allowed on ``ib``, so ``ib`` is taken in
a wide NMOS diode and turned round by an NMOS mirror (1 : 1) and a PMOS mirror
(1 : 12) into the replica. This costs 260 uA from ``vdd`` at mid code. The bias
devices take ``vb`` directly, which is held to ``vss`` by 0.8 pF behind 3 kohm
from the replica. The bias is trimmed, so ``vb`` must follow a trim step well
inside one 500 ns bit of the trim search.

The LO buffer holds every LO net low until the LO starts, so the switches are
off and the RF and bias devices carry no current. When the LO starts, their
channels form within a few LO cycles, and the channel charge is drawn from
``vb``, ``gi`` and ``gq``. The replica then recharges the 0.8 pF on ``vb`` and
the coupling capacitors behind the gate resistors. Its output resistance and
the gate resistors set how fast the gain reaches its final value (see Design
notes).

Each LO phase drives one upper and one lower switch in its own half, so every
phase loads its buffer with the same two gates.

The Q half takes the place of the dummy Q-mixer input of the I-path design,
whose RF devices had the same size, so the LNA sees the same load. The dummy's
switches were 15 um to offset its drains at ``vdd``. The Q half's drains sit on
their own loads, so its switches are 16 um, as in the I half, and the two halves
draw the same current.

Ports
-----

============  =========  ==========================================================
Port          Direction  Function
============  =========  ==========================================================
vdd, vss      supply     1.7 to 1.9 V
rf            in         LNA output, DC at ``vdd``, AC-coupled inside to both halves
lo0..lo315    in         eight full-swing LO phases from ``lobuf``, in phase order
mix_ip        out        I output, differential with ``mix_in``
mix_in        out        I output
mix_qp        out        Q output, differential with ``mix_qn``
mix_qn        out        Q output
ib            in         20 uA at mid code, sunk by a diode at 0.74 to 0.80 V
============  =========  ==========================================================

Sizes
-----

=====================  ===========================  ================================
Device                 Size                         Reason
=====================  ===========================  ================================
RF and bias devices    21/0.25 um, 30 fingers       gm 4.4 mS at 0.6 mA, ro 10 kohm
Replica                8.4/0.25 um, 12 fingers      12/30 of an RF device, low
                                                    output resistance
Replica switches       5.04/0.25 um, 6 fingers      switch path at 240 uA; 0.42 um
                                                    fingers short their straps
Bias input             12/4 um NMOS, 2 fingers;     matching, ``ib`` below 0.9 V
                       16/2 um PMOS, 2 fingers
Replica mirror         192/2 um PMOS, 24 fingers    12 times the input PMOS
Gate resistors         13 kohm poly (I and Q)       15 ns with the coupling caps
LO switches            16/0.15 um                   50 ohm, 60 mV at 1.2 mA
Loads                  800 ohm poly                 5 dB with ro
Filter caps            2 pF MIM a side              IF pole near 100 MHz
Coupling caps          1 pF MIM (I and Q)           17 times the two gates
=====================  ===========================  ================================

Bias matching
-------------

The RF current of each half (one switch path conducting) must stay within
about 2.2% a sigma of its mean for mismatch inside the cell. Most of it came
from the turn-round mirrors, whose ratio error passes to the RF devices one for
one, while the replica and the RF devices themselves give about 1% because the
conducting switch path degenerates the pair. The NMOS pair (xmi, xmn) is now
12/4 um and the PMOS pair (xmp1, xmp2) 16/2 um a unit, long devices in strong
inversion with gm/Id of 8.5 and 7.2 /V. They are drawn in common centroid (see
the layout notes).

Sigma of the I half's RF current (xmai and xmab) over its mean, from a scratch
deck of copies of the LNA and mixer schematics on ideal 20 uA sources, LO
inputs held with lo0 to lo135 high, at typical with the kit's mismatch models
(tt_mm, operating point). The Q half gave the same within 0.15%.

=========================================  ========  ==========
Case                                       sigma     samples
=========================================  ========  ==========
mirrors of 4/0.5 um and 8/0.5 um (before)  5.46%     30, seed 1
ideal 240 uA into the replica              0.98%     100, seed 7
this cell                                  1.44%     30, seed 1
this cell                                  1.29%     300, seed 11
=========================================  ========  ==========

Results
-------

The figures in this table come from the schematic in the I-path version of
``mixer_tran`` (lobuf, mixer with its dummy Q input and if_amp, 30 mV at
2.442 GHz behind 150 ohm on ``rf``, 20 uA on each ``ib``). The split
into blocks was read from a copy of that testbench with one supply per block and
further DFT bins, which is not part of the project.

============================================  =======  =========  ========
Figure                                        typical  slow_cold  fast_hot
============================================  =======  =========  ========
Gain, ``rf`` to ``mix_p - mix_n`` (dB)        5.11     6.49       3.91
I mixer current (mA)                          1.15     1.13       1.15
Dummy current (mA)                            1.19     1.19       1.20
Supply current of the cell (mA)               2.38     2.36       2.39
``mix_p``, ``mix_n`` DC (V)                   1.341    1.202      1.493
``ib`` DC (V)                                 0.75     0.80       0.71
``rf`` input, I plus dummy, switching (fF)    118      118        118
``rf`` input parallel resistance (kohm)       -11.2    -10.6      -12.1
LO kickback on ``rf`` at 2.432 GHz (mV)       2.3      2.1        2.4
============================================  =======  =========  ========

The present ``mixer_tran`` feeds the mixer and both IF stages from the bias cell
at code 8, drives the eight LO phases through the buffer (first with 10 fF on
each LO net, now with 89 fF), and loads each IF stage with 5 kohm parallel 2 pF and a 2.5 pF estimate of
the detector input. At typical (``signoff sim`` of the mixer bench on the
schematic core, this issue's first Q run) it gave 11.65 dB from ``rf`` to the
I output, a Q over I gain error of 0.0014 dB, a phase error of 0.0035 degrees
(IRR 81 dB), a duty of 49.995% on every phase and 7.61 mA of supply. With
89 fF on each LO net, the extracted LO net capacitance of the drawn core (layout
notes), the same bench at typical gave 11.673 dB, 0.0013 dB, -0.0053 degrees
(IRR 81.4 dB), a lowest duty of 49.876% and 8.891 mA (2026-12-24, schematic). The
schematic halves are identical, so these figures only show that the Q half is
wired to its phases; the I/Q errors of the product come from the extracted core
in the chain bench.

Image tone
~~~~~~~~~~

The image bench of the robustness configuration (``signoff sim
signoff/robustness.toml image --corner typical``, 2026-12-24, extracted core,
code 8, 10 mV EMF) runs the wanted tone at 2.442 GHz and a tone at its image,
2 f_LO - 10 MHz, with the same LO. The I/Q gain and phase errors of the wanted
tone predict an IRR of 53.38 dB. An ideal complex filter on the two tones' I and
Q outputs passes the wanted tone and rejects the image tone by 56.33 dB, and
the image tone alone, read as if it were wanted, gives -56.37 dB: it arrives
with Q behind I, as it should. The two figures rest on I/Q errors at two RF
frequencies 20 MHz apart; at this level a change of the phase error of about
0.08 degree moves the IRR by 3 dB (by calculation), and the difference was not
split further. Both lie far above the 32 dB of the image rejection row.
An earlier run on the schematic core gave 71.61 and 68.58 dB.

An AC analysis with the LO held static (pair A on) gives 108 fF in parallel
with +11 kohm at typical (107 fF and 109 fF at slow_cold and fast_hot). The
negative parallel resistance appears only while switching and is far above the
150 ohm of the LNA tank. The ``ib`` level was read from an operating point.

The gain follows the bias current with a sensitivity of 0.33 dB per dB of
current at typical (0.30 at slow_cold, 0.36 at fast_hot), read from runs at
20 uA times 1.1 and divided by 1.1. The spread over corners at a fixed 20 uA
reflects the change of mobility and sheet resistance. A bias current that keeps
gm times the poly resistance constant should remove most of it, which has not
been run with the bias cell.

Design notes
------------

``mixer_tran``, typical: the first cut used 12.6/0.15 um devices and gave 4.0 dB
against 6.3 dB expected from (2/pi) gm RL. The output resistance of the short
devices (4 kohm) shunts the loads, and the pair that is off still has 0.3 mS of
subthreshold gm of the opposite sign. Devices of 21/0.25 um raise ro to 10 kohm
and the gain to 5.1 dB.

``mixer_tran``, typical: the dummy devices drew 8% more current than the I
devices at the same gate voltage, because their drains sit at ``vdd``. Dummy
switches of 15 um instead of 16 um bring both to within 4% while switching.

Operating point, all corners: the first replica took ``ib`` directly and held
it at 1.05 V (1.09 V at slow_cold), above the 0.9 V the bias mirror allows. The
NMOS and PMOS mirrors in front of the replica bring ``ib`` to 0.80 V at most,
and the replica switches were lengthened from 0.2 um to 0.24 um to restore
0.6 mA.

``mixer_tran``, typical: reading the RF amplitude over 488 whole RF cycles gave
a gain 0.24 dB low. The 2.3 mV of LO kickback at 2.432 GHz leaks into that
window. Over exactly 200 ns the two tones are orthogonal, so the testbench keeps
that window.

calibration, typical and ff_hot_rc_high, extracted core: the loop read each trial code partly
as the code before it. A scratch deck of the whole receiver with the code stepped from 8 to 4
and from 4 to 6 (outside the benches) showed the conversion gain settling with a time constant
near 110 ns at typical and 150 ns at ff, 1.9 V, 85 C with res and cap high, where it was still
0.175 dB high 250 ns after the step from 8 to 4. The replica node settled with the same time
constant: 11 kohm from the replica into the 1.8 pF on ``vb``, with the bias devices' gates. The
LNA's gate bias and the RF gate resistors were tried first in copies of the extracted netlist
and changed nothing, because the LNA is not trimmed and the RF gates follow ``vb`` within
30 ns. With about 3 kohm (xrb 2 um long) alone the gain was 0.095 dB high after 250 ns, and with
0.45 pF as well 0.051 dB, at a cost of 0.16 dB of gain from the switching kicks on ``vb``.
xrb is now 2 um and xcb 20 um a side (0.8 pF), drawn in layout/mixer.tcl.

Settling after the LO starts, all corners, extracted core: the receiver must
read its gain within 0.05 dB and its IF common mode within 2 mV of their final
values in the 100 ns window that starts 100 ns after the LO. Scratch decks of
the whole receiver outside the benches (build/settle, runs base_typical,
base_slow_cold and base_fast_hot; code 4, 10 mV EMF at 2.442 GHz, transient from
the operating point with the LO starting at 0, gain from the 10 MHz DFT of each
100 ns window, final value from the last whole window of a 500 ns run) showed
the gain up to 0.10 dB low at typical, 0.12 dB low at slow_cold and 0.05 dB high
at fast_hot. At typical ``vb`` stood 31 mV below its operating point over the
first 20 ns, with ``rep`` and the RF gates, and came back with a time constant
near 60 ns. In a copy of that run with the replica's device currents saved
(probe_typical), the mirror current into the replica stayed at 15.8 uA while the
replica itself carried 14.2 uA over the first 20 ns, so the difference was
recharging ``vb`` and the 2 pF of coupling capacitors behind the gate resistors.
The one-finger replica with its degeneration showed about 16 kohm (``rep``
against the replica current over the run), too much for that load. The LO
buffer's self-bias (``a`` in each chain) and the bias cell's output stayed
constant.

The replica is now 12 fingers at 240 uA above switch copies of the same current
density, and the gate resistors are 13 kohm instead of 21 kohm, which puts the
gates at about 15 ns (by calculation) and still far above the 65 ohm of the
coupling capacitors. In copies of the extracted netlist at typical, the larger
replica alone (run a_typical) left the I gain 0.011 dB low in the window at 100
ns, and gate resistors of about 10 kohm as well (run b_typical) cost 0.057 dB of
gain, so 13 kohm was taken. The first drawing of the switch copies as 12 fingers
of 0.42 um shorted drain to source (the two metal2 straps overlap on a 0.42 um
finger), so the copies are 6 fingers of 0.84 um, 0.25 um long, which give the
same ``vb`` within 0.3 mV at typical (operating point). The figures after the
change come from the same decks on the new extraction (runs new_typical,
new_slow_cold and new_fast_hot, 400 ns, final value from the window at 280 ns).

========================================  ==============  ==============  ==============
Window at 100 ns, error to final value    typical         slow_cold       fast_hot
========================================  ==============  ==============  ==============
I gain before, after (dB)                 -0.096, -0.004  -0.107, -0.001  +0.048, -0.002
Q gain before, after (dB)                 -0.070, +0.006  -0.121, -0.008  +0.044, -0.009
IF common mode before, after (mV)         -0.20, +0.01    -0.13, +0.02    +0.70, +0.94
Final I gain before, after (dB)           20.24, 20.21    19.65, 19.25    19.70, 19.94
========================================  ==============  ==============  ==============

The IF common mode at fast_hot settles with a time constant near 45 ns in both
versions, and the mixer's own output common mode settles within 80 ns, so the
remaining 0.94 mV comes from the IF stage. The final gain changes by -0.03 dB at
typical, from the gate resistors loading the LNA output. At the other corners
it moves by -0.39 dB at slow_cold and +0.24 dB at fast_hot, because the kit
shifts the threshold of a one-finger device by about 30% more than that of a
wide one at the ss and ff corners (the w term of delvto in models_fet.spice),
so the old replica set 14 mV more on ``vb`` at slow_cold and 16 mV less at
fast_hot than a copy of the RF device's own width (operating points). The new
replica follows the RF devices across process.

The replica costs 0.32 mW more at code 4 (21.15 mW against 20.83 mW in the
same decks). After the change, ``signoff sim signoff/veesub.toml chain --corner
typical`` gave code 6, 20.66 dB on I and 20.64 dB on Q, I/Q gain error
-0.022 dB, phase error -0.20 degrees, IRR 53.3 dB, LO duty 50.12 to 50.20 %,
21.46 mW and a settling time of 20 ns (extracted core). ``mixer_tran`` at
typical gave 11.68 dB and 9.10 mA (schematic), and ``lna_ac`` at typical an S11
of -24.06 dB in high gain, -13.87 dB in low gain and a noise figure of 2.52 dB
(extracted core).
