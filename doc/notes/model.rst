Model
=====

Design
------

The model in model/ is real-number SystemVerilog that runs in Icarus. It describes the
receive chain at one characterisation, that is one process, supply, temperature and mismatch
sample, and runs rtl/sar_trim.sv unchanged against it.

Each stage of the gain path is y = g x (1 - a x^2), with x its input amplitude:

=========== ============================== ==============================================
Stage       Input                          g against the trim code
=========== ============================== ==============================================
lna         source EMF at 2.442 GHz        fixed, because the LNA is not trimmed
mixer       lna_out at 2.442 GHz           g12 (I(code) / I(12))^n, mixer branch current
if stage    mix_p - mix_n at 10 MHz        g12 (I(code) / I(12))^n, IF branch current
=========== ============================== ==============================================

I(code) is the trimmed branch current of the bias cell at every code, so a DAC fault or
mismatch of the DAC units reaches the model's gain. The compression a of the mixer and of the
IF stage comes from the stage gains at 10 mV and 31.6 mV of EMF, at code 4 and at code 12, and
between and beyond those codes it is taken as linear in ln I(code); the LNA's a is read at code
12. The exponent n comes from the small-signal gains (the 10 mV gains with that compression
taken out) at codes 4 and 12. The band edges are the LNA's AC gain at 2.412 and 2.484 GHz over its gain at 2.442 GHz. The IIP3
is the EMF amplitude A with 1 / A^2 = a_lna + a_mixer g_lna^2 + a_if (g_lna g_mixer)^2, with
the gains and compressions at the code in question, given in dBm of available power from
50 ohm (A^2 / 400 ohm).

The detector reads, at the end of each det_rst,

   det - det_ref = s L + b + m (L_previous - L) + k (v_cm - v_cm,previous)

where L is the IF tone a side over the reference tone in dB, s the slope, b the balance, m
what the hold and filter nodes keep of the previous bit, and k the response to a step of the
IF common mode v_cm, which follows the code. The comparator decides det - det_ref + offset > 0
on the rising strobe. The search runs on the 8 MHz clock, with the 10 mV calibration tone
and the 57.1 mV reference a side.

Characterisation
----------------

model/characterise.tcl writes one parameter file a temperature from four decks, all at the
run's corner and mismatch sample and at the given temperature (a copy of signoff's header
with its .temp line replaced). Every block takes its current from the bias cell.

=========== =====================================================================================
Deck        What it gives
=========== =====================================================================================
gain        whole receiver with the drawn core, two transients at 12 ps with reltol 3e-3 from
            the operating point at their code, 400 ns each: codes 4 and 12, each at 10 mV
            then 31.6 mV from 280 ns, one IF period a window from 180 and 300 ns. Stage
            gains from DFTs of the source,
            lna_out, mix_ip - mix_in and if_p - if_n, and the IF common mode
band        AC of the receiver with the LO static, lna_out over the source from 2.412 to
            2.484 GHz
trim        operating point of the bias cell at the 16 codes, mixer and IF branch currents
detector    the whole receiver at rest (no RF, LO inputs on their 50 ohm, code 8), with the
            IF tones as currents into both IF outputs (Q 90 degrees ahead, into the Q copy of
            the rectifier) and the reference behind 50 ohm; five bits of 500 ns as the search
            drives them (levels 0, +1, +1, 0 dB, then 0 dB after a 10 uA common-mode current
            step into each IF output). The loop's own comparator then gives its offset from a
            DC sweep, with det and det_ref forced at the level of det_ref
=========== =====================================================================================

The mixer is switched by its own LO buffers and loaded by the LNA tank, because the gain deck
is the whole receiver. In the detector deck an AC run first finds the tone current that gives
the reference's level at the IF outputs, through the IF stages' own output impedance, and the
IF tone at the detector inputs is then measured, so that no divider enters the balance. The
common-mode response is taken per volt of the measured common-mode step.

The gain and detector decks hold the receiver as the first instance, as the closed loop does,
because ngspice draws each device's mismatch in the order in which the netlist expands (see
Failures). The trim deck is still the bias cell alone, so under mismatch its DAC units carry
other draws than the loop's. It sets only the ratio I(code) / I(12) between and beyond the two
characterised codes, where the DAC units' mismatch is small against the trim step; the gains
at codes 4 and 12 carry the loop's own draws. A chain or spread characterisation away from
27 C leaves out the detector deck, because only the gain is evaluated there.

The benches that use the model:

=========== ================================================================================
Bench       Use
=========== ================================================================================
chain       search at 27 C gives the code of the three transistor transients; the model at
            the corner temperature with that code gives model_error_db and iip3_dbm
spread      search at 27 C, gain at the run temperature with that code, against 21 dB
calibration search at the corner's own temperature, against the closed loop's code
model       search and gain table at typical, for the planted DAC fault
=========== ================================================================================

Parameter files are written into each run folder and read by no other run.

Checks
------

tests/measure_test.tcl runs the model on the files in tests/cases/model (written by
write_cases.tcl there). A flat gain of 4 x 1.5 x 2 must give 21.584 dB, code 0 and an IIP3 of
-16.02 dBm (a cubic of 100 per V^2 in the LNA). A mixer gain that doubles from code 4 to 12
must end the search at code 7, which a swapped comparator sign or a factor of 2 in the
detector's level would move. An IF stage whose cubic is 4 per V^2 at code 4 and 1 per V^2 at
code 12 must give -17.604 dBm at code 4, -11.584 dBm at code 12 and -15.339 dBm at code 8, which
catches swapped codes, a factor of 2 in either cubic and an interpolation that is not in
ln I. A garbled value, a missing entry and a missing file must stop the run, and
model_error_db is tested with errors of both signs.

Agreement at mid code
---------------------

The two tables of this section predate the degenerated IF stage and the second
compression window at code 4 (IF stage notes). With both, the model at typical lies within
-0.07 dB to +0.13 dB of the extracted transistors at codes 0, 4, 8, 12 and 15 (the datasheet's
table of gain against trim code, make datasheet and make test at 768498c).

Before its search was used, the model with code 8 was set against the chain bench at code 8
(signoff sim of the chain bench with mid code, and a scratch command bench running the
characterisation and the model with code 8, 2026-12-24), at 2.442 GHz, high gain, 10 mV.
That model took code 12 from a window 70 ns after a code step in the same transient:

============ ================= ================= ==========
Corner       Transistors (dB)  Model (dB)        Difference
============ ================= ================= ==========
typical      21.90             21.72             -0.18
slow_cold    21.50             21.25             -0.25
fast_hot     21.44             21.32             -0.12
============ ================= ================= ==========

The transistor figures are on the extracted core and the model's come from the same netlist.
The code 12 window read low because the mixer's bias replica follows a code step with a time
constant near 70 ns, so one time constant after the step the gain had not settled. Each code
now has a transient of its own from its operating point. At typical the model then gives
(signoff sim of the model bench, 2026-12-24) against the transistor sweep of make datasheet
(extracted core, 150 ns of settling, the same day):

====== ================= ================= ==========
Code   Transistors (dB)  Model (dB)        Difference
====== ================= ================= ==========
0      18.59             18.77             +0.18
4      20.48             20.46             -0.02
8      21.90             21.83             -0.07
12     23.02             22.99             -0.03
15     23.71             23.76             +0.05
====== ================= ================= ==========

Below code 4 the power law is extrapolated, which leaves the largest difference at code 0.

Time
----

One characterisation of the eight-phase core takes 120 s of CPU at 27 C (2026-12-24, the decks
of the seed-100 calibration run at typical without mismatch, at commit 298050e, copied and run
one at a time under /usr/bin/time on a machine otherwise idle): 56.1 s for the code 4
transient, 51.0 s for the code 12 transient, 10.7 s for the detector deck, 0.4 s for the band
and 0.9 s for the trim table. Away from 27 C there is no detector deck, 108 s. That is well
over twice the plan's 45 s a temperature, and is listed in signoff/pending. The gain
transients are 400 ns long since the low tone is read after the receiver has settled
(Failures); the same decks at 300 ns, timed while four other ngspice runs shared the machine,
took 48.5 s and 74.4 s, and the detector deck 15.8 s, so load alone moved those figures by up
to half.

The four-phase core took about 90 s (29.3 s and 29.5 s for the gain transients at 20 ps and
the default tolerance, 28.3 s for the detector deck, at 768498c). The eight-phase core doubles
the LO edge rate and holds about 100 devices; the gain decks now run at 12 ps with reltol 3e-3,
which reads the gains within 0.01 dB of 20 ps at the default tolerance in 0.7 of the time, and
the detector deck, now the whole receiver at rest, takes less time than the detector alone did
with its tone source. The closed loop itself took 719 to 793 s of ngspice wall time in the
seed-100 runs and in the CI run, with other runs on the machine, against the plan's 6 minutes.

chain and calibration run the characterisation beside their longer transients, so it adds
little wall time there. A whole make test holds 56 characterisations (45 of them in the spread
bench) and eleven closed loops, and took 358.5 CPU minutes in the clean-clone CI run at
298050e, against the plan's 180 (signoff/pending, cpu_budget). The crossing rows read a
calibration bench that runs the closed loop alone, without the characterisation that they do
not use.

Failures
--------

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
after the step. Code 4 and code 12 now each start from their own operating point.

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
decides after microseconds of the tone, sees the settled gain. The gain decks now hold the low
tone to 280 ns and read it from 180 ns, and the high tone from 300 ns, which takes each gain
transient from 300 to 400 ns. The code 4 table entry at typical then read 20.214 dB (20.135 dB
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
