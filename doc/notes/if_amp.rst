IF stage
========

The IF stage is an NMOS differential pair with 640 ohm poly loads and a
common-mode keeper. It is
DC-coupled from the mixer outputs, so its input common mode is the mixer load
drop below ``vdd`` (1.17 V at slow_cold). The tail is a 50 : 1 mirror from
``ib`` at a length of 0.5 um and carries 1 mA at mid code. The pair is wide
enough to run in moderate inversion, which keeps its gate-source voltage low
and leaves the tail in saturation at slow_cold. ``in_p`` drives ``out_n``, so
``out_p - out_n`` has the sign of ``in_p - in_n``.

The tail is trimmed with the rest of the bias, so a code change would move
the load current and with it the output common mode, by about 13 mV a trim
unit with 640 ohm loads. The keeper holds the load current constant: the bias
cell's IF DAC sends the units that the code leaves off to ``ib_comp``, whose
diode (xmc, one finger of the tail) drives a sink on each output. Each sink
has 21 fingers; 25, half the tail's 50, over-corrected by about 2 mV a unit,
because the sinks sit about 0.9 V above the tail and gain from channel-length
modulation.

The output drives 5 kohm in parallel with 2 pF across ``out_p`` and ``out_n``,
and the detector inputs, estimated at 1 pF from each output to ``vss``. The
output pole is then near 100 MHz.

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
ib         in         20 uA at mid code, sunk by a diode at 0.71 to 0.80 V
ib_comp    in         the trim units left off, sunk by the keeper diode
=========  =========  ===============================================

Sizes
-----

===========  ======================  ===========================================
Device       Size                    Reason
===========  ======================  ===========================================
Pair         20/0.15 um, 4 fingers   gm 5.3 mS at 0.47 mA, tail in saturation
Tail         200/0.5 um, 50 fingers  50 times the diode, 1 mA
Diode        4/0.5 um                one finger of the tail, ``ib`` at 0.8 V
Keeper       4/0.5 um diode, two     load current constant over the code
             84/0.5 um sinks
Loads        640 ohm poly            search lands near mid code on the
                                     extracted core
===========  ======================  ===========================================

Results
-------

The figures come from the schematic in ``mixer_tran``. The split into blocks
was read from a copy of that testbench with one supply per block and further
DFT bins, which is not part of the project.

=======================================  =======  =========  ========
Figure                                   typical  slow_cold  fast_hot
=======================================  =======  =========  ========
Gain, ``mix`` to ``out`` (dB)            3.40     4.73       1.84
Supply current (mA)                      0.96     0.94       0.98
``out_p``, ``out_n`` DC (V)              1.632    1.518      1.750
Tail DC (V)                              0.468    0.285      0.672
``ib`` DC (V)                            0.75     0.80       0.71
=======================================  =======  =========  ========

The tail saturation voltage at slow_cold is 0.10 V, from an operating point at
the same input common mode. The gain follows the bias current with a
sensitivity of 0.51 dB per dB at typical (0.45 at slow_cold, 0.54 at fast_hot),
read from runs at 20 uA times 1.1 and divided by 1.1.

Limits
------

At slow_cold and the highest trim code (23.9 uA on both ``ib`` pins) the mixer
drop lowers the input common mode to 1.12 V and the tail to 0.21 V, which is
still about 0.1 V above saturation. The gain keeps rising with the code (12.3 dB
for the chain against 11.2 dB at mid code).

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
more than the block gain sensitivity predicted, and then set to 370 ohm. The
results table above is from the 350 ohm cut in mixer_tran.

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
