Model
=====

Design
------

The model in model/ is real-number SystemVerilog that runs in Icarus. It describes the
receive chain at one characterisation, that is one process, supply, temperature and mismatch
sample, and runs rtl/sar_trim.sv unchanged against it.

Each stage of the gain path is y = g x (1 - a x^2), with x its input amplitude. The gains are
measured by one whole-receiver transient at the gain code (8), and the mixer and IF stage are
carried to any other code by the ratio of their small-signal gains at the two codes, which a
deck of operating points at every code gives:

=========== ============================== ==============================================
Stage       Input                          g at code c
=========== ============================== ==============================================
lna         source EMF at 2.442 GHz        g(8), because the LNA is not trimmed
mixer       lna_out at 2.442 GHz           g(8) G_mixer(c) / G_mixer(8)
if stage    mix_p - mix_n at 10 MHz        g(8) G_if(c) / G_if(8)
=========== ============================== ==============================================

G_mixer(c) and G_if(c) are the small-signal gains of the mixer and the IF stage at code c
with the LO held static, so a DAC fault or mismatch of the DAC units reaches the model's gain
through the stage that it biases. g(8) is the gain measured at 10 mV of EMF with the stage's
compression taken out, so that the model gives the measured gain at 10 mV at code 8 exactly.
The cubic a of each stage is measured at code 8 from the gains at 10 mV and 31.6 mV of EMF
and is held at every code. The band edges are the LNA's AC gain at 2.412 and 2.484 GHz over
its gain at 2.442 GHz. The IIP3 is the EMF amplitude A with
1 / A^2 = a_lna + a_mixer g_lna^2 + a_if (g_lna g_mixer)^2, with the gains at the code in
question, given in dBm of available power from 50 ohm (A^2 / 400 ohm).

Because the cubics are held, the IIP3 away from code 8 follows the gains alone and falls as
the code rises. The landed model, which measured the cubics at codes 4 and 12, found them
falling with the code (mixer 1.25 to 0.75 per V^2, IF stage 1.18 to 0.65 per V^2) and its IIP3
rising from -13.46 dBm at code 4 to -11.79 dBm at code 12. The IIP3 is a printed stretch
figure, read at the search code, which lies within a few codes of 8.

The detector reads, at the end of each det_rst,

   det - det_ref = s L + b + m (L_previous - L) + k (v_cm - v_cm,previous)

where L is the IF tone a side over the reference tone in dB, s the slope, b the balance, m
what the hold and filter nodes keep of the previous bit, and k the response to a step of the
IF common mode v_cm. v_cm is the IF common mode of the gain transient, moved to code c by the
step of the operating point's IF common mode from code 8 to c. The comparator decides
det - det_ref + offset > 0 on the rising strobe. The search runs on the 8 MHz clock, with the
10 mV calibration tone and the 57.1 mV reference a side.

Characterisation
----------------

model/characterise.tcl writes one parameter file a temperature, at the run's corner and
mismatch sample and at the given temperature (a copy of signoff's header with its .temp line
replaced). Every deck is the whole receiver, first instance, with the drawn core from its
merged extraction, and every block takes its current from the bias cell.

=========== =====================================================================================
Deck        What it gives
=========== =====================================================================================
code        the LO buffer inputs (xdut.xcore.lobuf_0.a0 ... a315) held through 100 ohm, high
            on phases 0, 45, 90 and 135 and low on the others, so pair A of each mixer half
            conducts and every other switch path is off. At each of the 16 codes (trim
            sources altered in one run): a one-point AC at 10 MHz with 1 uA into the I RF
            gate (xdut.xcore.mixer_0.gi), giving G_mixer = abs(v(mix_ip) - v(mix_in)) /
            abs(v(gi)) and G_if = abs(v(if_p) - v(if_n)) / abs(v(mix_ip) - v(mix_in)), and from
            its operating point the IF common mode and the eight LO levels, which must stand
            above 0.95 or below 0.05 of vdd
band        AC of the receiver with the LO static, lna_out over the source from 2.412 to
            2.484 GHz
gain        one transient at code 8 from its operating point, 12 ps steps, reltol 3e-3. Full
            form: 10 mV of EMF, read from 100 to 200 ns, then 31.6 mV from 200 ns, read from
            220 to 320 ns, 320 ns in all. Short and level forms: 10 mV, read from 100 to
            200 ns, 200 ns in all. Stage gains from DFTs of the source, lna_out, mix_ip - mix_in and if_p - if_n
            over one IF period, and the IF common mode
detector    the whole receiver at rest (no RF, code 8, LO held as in the code deck), with the
            IF tones as currents into both IF outputs (Q 90 degrees ahead, into the Q copy of
            the rectifier) and the reference behind 50 ohm; five bits of 500 ns as the search
            drives them (levels 0, +1, +1, 0 dB, then 0 dB after a 10 uA common-mode current
            step into each IF output). The loop's own comparator then gives its offset from a
            DC sweep, with det and det_ref forced at the level of det_ref
=========== =====================================================================================

The mixer of the gain deck is switched by its own LO buffers and loaded by the LNA tank. The
code deck checks that the merged extraction's net names are in the netlist and stops if they
are not, because a force on a missing hierarchical net would leave a floating node of its
own. Every deck holds the receiver as the first instance, as the closed loop does, because
ngspice draws each device's mismatch in the order in which the netlist expands (see
Failures), so the code deck's DAC units carry the loop's own draws. In the detector deck an
AC run first finds the tone current that gives the reference's level at the IF outputs,
through the IF stages' own output impedance, and the IF tone at the detector inputs is then
measured, so that no divider enters the balance. The common-mode response is taken per volt
of the measured common-mode step.

characterise::start runs the decks one after another and characterise::finish reads them and
writes the file, so a command bench never has more than one ngspice run of its own.
characterise::run is the two together. Their arguments are the temperature, then optionally
whether the detector deck runs (default yes), the form of the gain deck (full, short or
level, default full) and, for the short form, the search file whose cubics are carried. A short
file says so in a comment and holds cubic_temperature, the temperature at which its cubics were
measured. A level file measures no compression and writes zero cubics, so the model prints no
IIP3 from it, and a bench that reads the IIP3 fails on its absence. It serves the spread bench,
whose search and evaluation read the gain at the 10 mV calibration tone only: there the gain
at code 8 is the measured one, and other codes differ from a file with cubics only through
the IF stage's input level, which the code moves. No transient is ever run at the search code, so the chain bench's model agreement
compares the model with transistors that it was not characterised on.

=========== ===================================================== =============================
Bench       Use                                                   Characterisations
=========== ===================================================== =============================
chain       search at 27 C gives the code of the three            27 C level with detector, run
            transistor transients; the model at the corner        temperature full without
            temperature with that code gives model_error_db and   detector (27 C full with
            iip3_dbm                                              detector at typical)
spread      search at 27 C, gain at the run temperature with      27 C level with detector, run
            that code, against 21 dB                              temperature short
calibration search at the corner's own temperature, against the   run temperature level with
            closed loop's code                                    detector
model       search and gain table at typical, for the planted     run temperature level with
            DAC fault                                             detector
datasheet   gain table against the trim sweep's transistors       run temperature full with
trim                                                              detector
=========== ===================================================== =============================

Parameter files are written into each run folder and read by no other run.

Checks
------

tests/measure_test.tcl runs the model on the files in tests/cases/model (written by
write_cases.tcl there). Their small-signal tables have scales of their own (2.4 and 1.8), so a
model that used them without the ratio to code 8 would fail every gain check.

================================ =============================================================
Case                             Known answer
================================ =============================================================
flat: 4 x 1.5 x 2 at every code  21.584 dB, code 0, IIP3 -16.02 dBm (LNA cubic 100 per V^2),
                                 high band edge 21.384 dB
sloped: mixer 1.5 ((16 + c) /    search ends at code 7, which a swapped comparator sign or a
24)^2                            factor of 2 in the detector's level would move; table 14.540
                                 dB at code 0 and 24.261 dB at code 12
common: sloped, IF common mode   search ends at code 5, which a common-mode term of the other
7 mV a code, k = 0.2             sign or a flat common mode would move
compressed: sloped, IF cubic 1   21.584 dB at code 8 (measured gain kept), 24.235 dB at code
per V^2                          12, IIP3 -11.584, -8.416 and -14.260 dBm at codes 8, 4, 12
garbled, incomplete, missing     a value that is not a number, no comparator offset, no
                                 ac_if_15 and no file each stop the run; an evaluation file
                                 without the detector is accepted
================================ =============================================================

The planted DAC fault of the model bench (mixer_trim_unit_doubled) gives model_step_min_db of
-0.008 dB at typical, against 0.184 dB without it (model bench on the extracted core, with the
patch on a worktree of 1e9108f, 2026-12-25).

characterise::cubic is checked on two window gains of a known cubic, and
characterise::carried_cubics, which the short form uses, on a case file, a garbled file and a
missing one.

Agreement with the transistors
------------------------------

The datasheet's trim sweep runs the characterisation at 27 C and the model beside its
transient of every code (whole receiver, 150 ns of settling and a 200 ns window at 10 ps
steps), and prints the model's gain less the transistors' at codes 0, 4, 8, 12 and 15. At
typical (``signoff sim doc/plots/datasheet.toml trim --corner typical`` on a clean worktree
of dd2b94d with this characterisation, extracted core, 2026-12-25), against the landed model
on the same netlist (``signoff sim signoff/veesub.toml model --corner typical`` at dd2b94d,
the same day):

====== ================= =================== ============== =================== ==============
Code   Transistors (dB)  Model (dB)          Difference     Landed model (dB)   Difference
====== ================= =================== ============== =================== ==============
0      18.646            18.616              -0.029         18.830              +0.184
4      20.211            20.165              -0.046         20.214              +0.003
8      21.386            21.329              -0.057         21.347              -0.039
12     22.307            22.243              -0.064         22.306              -0.001
15     22.886            22.817              -0.069         22.939              +0.053
====== ================= =================== ============== =================== ==============

The code law from the operating points follows the transistors within 0.04 dB from code 0 to
15, where the landed power law in the branch current, extrapolated below code 4, read 0.18 dB
high at code 0. The whole table lies about 0.05 dB low, because the gain transient is read
from 100 ns while this receiver still settles after its LO starts (see Failures).

With the mixer's enlarged bias replica, which settles within 100 ns (mixer notes), the same
sweep (``signoff sim doc/plots/datasheet.toml trim --corner typical`` at 67abaf4, extracted
core, 2026-12-25) gives 18.658, 20.215, 21.385, 22.302 and 22.878 dB on transistors at codes 0,
4, 8, 12 and 15, and the model lies 0.014, 0.011, 0.009, 0.007 and 0.006 dB under them.

Time
----

CPU of each deck (user and system, s), each deck run alone with /usr/bin/time at typical
without mismatch, the landed decks (model/characterise.tcl at dd2b94d) beside the new ones,
one of each at a time, on the netlist of the model bench run at dd2b94d (extracted core),
2026-12-25:

===================== ========== ============ ========== ============
Deck                  Landed     Landed       New        New
                      27 C       85 C         27 C       85 C
===================== ========== ============ ========== ============
gain, code 4          76.0       72.9
gain, code 12         73.8       72.3
gain, code 8, full                            61.6
gain, code 8, short                                      36.5
code                                          2.1        1.8
band                  0.7        0.8          0.7        0.8
trim                  1.1        1.1
detector              15.1                    16.1
total                 166.8      147.1        80.5       39.1
===================== ========== ============ ========== ============

A characterisation at 27 C now takes 0.48 of the landed one, against the target of a third,
and an evaluation away from 27 C 0.27 of the landed one, against a quarter. The gain
transient is most of the cost. Its 12 ps step limit sets every step (26 675 points in 320 ns),
so its CPU goes with its length, and the 100 ns of settling and two windows of one IF period
each leave 320 ns. The detector deck alone is 0.10 of the landed characterisation. Longer
steps were tried on the full gain deck: 16 ps read the gain 0.014 dB low in 0.85 of the CPU,
and 20 ps 0.034 dB low in 0.73, so the step stays at 12 ps. The model bench at typical took 84 s of
CPU with the new characterisation against 176 s with the landed one (``signoff sim
signoff/veesub.toml model --corner typical`` at dd2b94d, extracted core, 2026-12-25), and
printed code 7 in both, 21.066 dB against 21.082 dB, and a smallest step of 0.184 dB against
0.204 dB. A spread case at fast_hot and 85 C (``signoff sim signoff/veesub.toml spread
--corner fast_hot --at temp=85 --samples 2 -j 1``, at dd2b94d, the same day) took 131 s of
CPU a sample, of which the decks at 27 C ran 83 s and those at 85 C 40 s of wall time.

The searches of the spread, calibration and model benches, and the chain bench's away from
typical, now take the one-level form. A spread case at fast_hot and 85 C (``signoff sim
signoff/veesub.toml spread --corner fast_hot --at temp=85 --samples 0`` at 25f9040, 2026-12-25)
printed 2, 1, 37 and 15 s of wall time for the code, band, gain and detector decks at 27 C
(55 s, 0.33 of the landed characterisation) and 2, 1 and 37 s at 85 C.

Failures
--------

IF stages off in the detector deck at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

model, fast_hot (signoff sim, 2026-12-25, after the IF stage's load relief): the
characterisation stopped because the detector's IF tone stepped by 1.090 dB for a 1 dB step.
The detector deck then left the LO inputs on their 50 ohm, and at ff, 1.9 V, 85 C the
self-biased buffers settled with the switches on, so the mixer outputs stood at 0.37 V, the IF
pair was off and its outputs sat at 1.84 V, where the new PMOS relief sources left saturation on
the tone. At typical the same deck left the mixer idle with its outputs at vdd, so the deck's
IF operating point depended on the corner, and in neither case was it the loop's. The detector
deck now holds the buffer inputs as the code deck does, one switch path of each mixer half on,
so the mixer draws its own current and the IF stages sit near their running operating point at
every corner. The model bench then gave codes 6, 11 and 4 at typical, slow_cold and fast_hot
(signoff sim without mismatch, 2026-12-25).

Gain read before the receiver has settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gain transient is read from 100 ns, on the understanding that the receiver settles within
100 ns of its LO starting (architecture, Test cost). The drawn mixer of dd2b94d does not yet:
its bias replica follows with a time constant near 70 ns. The model's table therefore lies
0.03 to 0.07 dB under the trim sweep (Agreement), and the gain still rises between the low
and the high window, which reads as less compression. At code 8 the mixer's cubic read
0.65 per V^2, where the landed cubics of codes 4 and 12 (1.25 and 0.75 per V^2), taken
linear in the log of the branch current, give 0.98. The IF stage, which settles quickly, read
0.87 per V^2 against 0.89. Both errors go once the mixer settles within 100 ns, and the
windows need no change.

Code deck without its supply level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first code deck set the trim sources from a vector holding the supply, made in the table
plot. After the first operating point that plot was no longer current, the vector could not
be found, every alter failed and all 16 codes read the operating point of code 0. ngspice
printed the errors, and testbench::run fails on an error line. The supply is now copied into
a shell variable before the loop.

Gmin stepping at every code
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the trim set by alterparam and reset, an operating point and an AC run at every code,
the code deck took 7.4 s, because every operating point failed its direct Newton attempt and
fell back to gmin stepping, and each code solved two of them. The trim sources are now
altered without a reset (the sample's draws are kept), option noopiter goes straight to gmin
stepping and option keepopinfo keeps the AC run's own operating point for the common mode and
the LO levels. The deck takes 1.7 to 2.1 s and gives the same gains to seven digits.

Half-written .spiceinit
~~~~~~~~~~~~~~~~~~~~~~~

The first characterisation with four decks side by side gave an LNA gain of 4.354 where a
single run gave 3.877 (+1 dB), and the search moved from code 6 to code 2. Each launch rewrote
the run folder's .spiceinit, and a deck that started while another launch was writing it read
it without ngbehavior=hsa. testbench::launch now writes the file once and renames it into
place. The calibration bench's test mode, which launches two loops at once, had the same
exposure.

Detector tone behind 640 ohm
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first detector deck read a balance of -4.46 mV (about -3 dB) at equal tones, because the
tone behind 640 ohm lost about 3 dB in the IF load and the detector's input network while the
reference, behind 50 ohm, lost almost nothing. The tone was raised by 1.41 and the level at
the detector inputs is measured by a DFT in the first and third bits. The balance then read
0.018 mV at typical. Behind the 1 kohm of the degenerated IF stage the tone is raised by 1.63,
by calculation of the same divider.

Code step inside the gain transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first gain deck stepped the code from 4 to 12 at 160 ns and read code 12 from 230 ns. The
model then read 0.12 to 0.25 dB under the transistors at mid code and 0.22 dB under them at code
12 itself, and the calibration bench's code lay one below the model's at all three corners of a
make test run (code_match at its limit). The bias replica had not settled one time constant
after the step. Code 4 and code 12 then each started from their own operating point, and the one gain
transient of today starts at code 8 from its own.

Detector characterised on other devices' draws
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Ten closed loops of the calibration bench with five mismatch samples and seed 100, at typical
and fast_hot, ended at codes 3 to 9, and the model's search on the same samples ended 0 to 2
codes higher in every sample, never lower (typical: loop 3, 8, 3, 5, 3 against model 5, 9, 4,
6, 3). ngspice draws each device's mismatch in the order in which the netlist expands, and the
detector deck held the detector and comparator alone, so under mismatch its devices took the
draws that the LNA, mixer and LO buffers take in the closed loop: the model's balance and
offset belonged to another detector than the loop's. The detector deck is now the whole
receiver at rest with the receiver as its first instance, as in the closed loop, the IF tones
are injected as currents into the IF outputs, and the comparator's offset is read from the
loop's own comparator. The same experiment on the eight-phase design after the fix
(``signoff sim signoff/veesub.toml calibration --corner typical|fast_hot --samples 5 --seed
100 -j 2``, 2026-12-24, extracted core; the samples are not the draws of the issue's runs,
because the netlist has changed) ended at codes 4, 11, 7, 10, 8 at typical against the model's
5, 11, 8, 10, 9, and at 6, 11, 8, 11, 10 at fast_hot against 7, 12, 9, 11, 11: the model is
never more than one code above the loop, but still above it in seven of ten samples, and
without mismatch at typical (6 against 7); fast_hot without mismatch gives 8 and 8. The rest of
the difference is taken up in the next two entries.

Gain windows before the mixer had settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the detector fix the same experiment with seed 100 ended with the model's search one code
above the loop in seven of ten mismatch samples and never below it, and one above it at typical
without mismatch (loop 6, model 7). At typical the model's table read 20.74 dB at code 6 where the loop
received 20.85 dB after its search, and 21.01 dB at code 7, 0.14 dB under the 21.15 dB of the
reference, where the transistor receiver reads about 21.12 dB (trim sweep of the datasheet run).
The gain deck at code 4, held at the low tone for 500 ns (a copy of the characterisation deck,
2026-12-24), read 20.129 dB in the window from 80 ns, 20.208 dB from 180 ns and 20.236 dB from
340 ns on, while the mixer output common mode fell from 1.427 V to 1.418 V: the receiver had
not settled from its operating point when the low tone was read, and the closed loop, which
decides after microseconds of the tone, sees the settled gain. The gain decks then held the low
tone to 280 ns and read it from 180 ns, and the high tone from 300 ns, which took each gain
transient from 300 to 400 ns (the receiver is now being made to settle within 100 ns instead,
see the first entry). The code 4 table entry at typical then read 20.214 dB (20.135 dB
before), and code 6 20.806 dB against the loop's 20.849 dB. The seed-100 experiment repeated
with this change (same command, -j 3) moved one sample, the first at typical, from one code
above the loop to the loop's code: 4, 11, 7, 10, 8 at typical against 4, 11, 8, 10, 9, and
fast_hot as before, with typical without mismatch still 6 against 7.

Detector level with the LO running
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In every one of those twelve closed loops, with and without mismatch, det - det_ref at the
four strobes stood 0.09 to 0.70 mV above what the model gives for the same code from its own
table and parameters (0.48 mV on average at typical and 0.38 mV at fast_hot, both about
0.19 dB of IF level; the loops' waveforms set against the model's equations in a scratch
script, 2026-12-24). The comparator's offset, read from the loop's own comparator, agrees with
the loop: in the first sample at fast_hot the loop cleared code 7 with det - det_ref at
-0.058 mV and an offset of +0.082 mV. About 0.1 mV of the gap is the 0.03 to 0.04 dB by which
the gain table still lies under the settled gain. The rest appears at every strobe and without
mismatch, so it is not a mismatch draw. The detector deck holds the receiver at rest with the
LO inputs on their 50 ohm, while in the loop the LO switches the mixer. A copy of the detector
deck of the typical run without mismatch with the eight LO phases driven (20 ps steps at
reltol 3e-3, the first three bits; a scratch run, 2026-12-24, 347 s of CPU beside the CI run)
read det - det_ref 2.07, 2.53 and 2.55 mV above the deck at rest at the three strobes. Most of
that is the tone: the same injected current gave 0.84 dB more IF amplitude with the LO running,
and the IF common mode rose from 1.124 to 1.145 V. Taken out at the slope of 2.53 mV/dB,
-0.03, +0.40 and +0.42 mV remain, the size of the gap to the closed loop: the detector reads
higher at the same IF level when the LO runs, and the model's balance, read at rest, lacks
that part. It is not mended: a detector deck with the LO running needs the 20 ps steps of the
closed loop over its 2.5 us, about the CPU of a closed loop for every characterisation. The
code match row holds within one code in every run, and the one-sided difference is listed in
signoff/pending (model_detector_level).

spread, one-level search (a scratch run of the model on a parameter file with zero cubics,
2026-12-25): the model printed an IIP3 of inf, which its parser refused as an unparsed line, so
every bench would have stopped. The model now prints that no compression was measured, the
parser accepts that line and leaves iip3_dbm out, and the chain bench, which reads the IIP3,
takes a full characterisation for its evaluation and would fail on a missing figure
(tests/measure_test.tcl: model_level_no_iip3, model_level_search_iip3).
