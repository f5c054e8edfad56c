Design notes
============

Each entry is a failure met while the circuit was built, with its cause and
fix. Failures inside one block are kept with that block's notes in
doc/notes/ (lna, mixer, lobuf, if_amp, bias, detector, comparator). The ones
below were met at the top level or in the benches.

Mid-code gain below target
--------------------------

chain, typical, first whole circuit: the worse band edge gave 19.72 dB at mid
code against the 21 dB design target, and the calibration bench then ended at
code 15 with no range left above it (gain 21.19 dB). The IF stage loads were
raised from 350 to 370 ohm. A first step to 400 ohm gave 21.95 dB, more than
the block sensitivity predicted.

Bench output in the project root
--------------------------------

chain, with stand-in cells: wrdata wrote its file into the directory that
ngspice was started from, the project root, and the bench found no waveform.
testbench::run now starts ngspice in the run folder, where it also finds the
.spiceinit that sets one thread.

Top-level nets in a probe
-------------------------

calibration, with stand-in cells: the deck saved v(det), which is a net
inside the veesub instance, and ngspice stopped with "no such vector". Inner
nets are probed as v(xdut.det).

Closed-loop CPU time
--------------------

calibration, typical: with a 10 ps step limit the 2.45 us transient took
1472 s of ngspice, over the 15 minute budget. Because the step count was set
by the limit, the calibration deck now uses a 20 ps limit with reltol =
3e-3. The chain_2412 deck at typical gave 19.950 dB at 10 ps and reltol =
1e-3, and 19.939 dB at 20 ps and reltol = 3e-3, in 125 s and 78 s. Gear
integration at 20 ps read 0.4 dB low and is not used. The KLU solver saved
under 10%. The chain bench keeps the 10 ps limit and the default reltol.

LO phase order
--------------

chain against mixer_tran: the first top-level bench let each LO phase lead
the one before it, and the block bench let it lag. The order only changes
the sign of the IF, but it decides which of I and Q a later Q path is. Both
benches now let each phase lag the one before it by 90 degrees.

Logic path in lower case
------------------------

calibration, typical, in a scratch copy of the project under a folder with a capital letter:
the deck named the logic for d_cosim by its full path, and ngspice lower-cases its netlist,
sim_args too, so Icarus found no file and the search never raised done. The run failed, as it
must. The logic is now named relative to the run folder, where ngspice starts.

Closed loop on the extracted core
---------------------------------

calibration, typical, extracted core, in four steps on 2026-12-24, each named in the block
notes. With 640 ohm IF loads and no common-mode keeper, a code change stepped the IF common
mode by about 13 mV a unit, which reached only the IF rectifier; the keeper was added to the
IF stage (IF stage notes). The search then ended 0.07 to 0.11 dB above the reference's gain at
typical. The detector kept about an eighth of the previous bit at each decision, through a
ripple filter slowed by the comparator's large input pair and a shallow reset (detector
notes), and the gain itself followed a code change with 110 ns to 150 ns, through the mixer's
bias replica (mixer notes). An 8 kohm LNA gate bias resistor was drawn on the way and taken
back, because the LNA is not trimmed (LNA notes). At ss, 1.7 V, -40 C with res and cap low the
search ran to code 15, because the LO buffer's first stage did not swing past the second
stage's threshold with its drawn load (crossing notes). After these, the three corners land
between one trim step below the reference's gain and that gain, and so do three of the four
crossings; the fourth is listed in signoff/pending.

IIP3 under the stretch goal
---------------------------

chain, slow_cold, model: with the undegenerated IF stage the IIP3 was -17.9 dBm against
-16 dBm (make test at 1038840), and the IF stage's term dominated. The IF pair is now
degenerated at the same current and gain (IF stage notes). The model's compression was
taken at code 12 only, while the search uses codes near 4 to 8, where the stages run on less
current and compress more; it was then taken at codes 4 and 12, and is now taken at the gain
transient's code 8 and held at every code (model notes). With the
parameters of the chain bench at slow_cold (signoff sim, 2026-12-24) and its code 8, the model
gives -14.87 dBm, and -13.60 dBm with the compression of code 12 alone; the IF stage's term is
still about 2.5 times the mixer's there.

Spread runs over their time budget
----------------------------------

.ci/run on a clean clone at 2ea2676: the three spread runs at typical and -40 C stopped at the
bench's 10 minute budget, and trimmed_spread had no value for them. Each run away from 27 C
characterises the model twice, one deck at a time, and with the code 4 transient carrying the
high tone as well that is about 180 s of CPU. The first spread runs start beside the chain
bench, whose three corners launch 13 decks each, so they got about a fifth of a core each: the
code 4 transient at 27 C alone took 224 s. In make test at 768498c the same runs had taken 540
to 567 s. The spread bench's budget was raised to 20 minutes.

Closed loops near their time budget
-----------------------------------

The clean-clone .ci/run at 585435f passed, but the closed loops of the robustness configuration
took 1633 to 1761 s of wall time against their benches' 30 minute budget. The six loops start
while the spread bench and the other configurations fill the 8 cores, and each loop runs at
about half the speed that it has alone (753 to 803 s in the sign-off configuration). The budget
of both closed-loop benches of the robustness configuration was raised to 45 minutes. The CPU
time of the whole run stays the open item (signoff/pending, cpu_budget).

The calibration bench at typical runs the model's characterisation and two closed loops one
after another, the second with test_en high. In the clean-clone .ci/run at 377a17a under
taskset -c 0,1 it took 1745 s against its 30 minute budget (decks: characterisation 65 s, loop
817 s, test_en loop 853 s). The CI run of 4fa4376 (2026-12-26), on a machine with more than 2
cores, ended with SIGNOFF FAIL on the veesub configuration's spec check after 4093 s, and the
tail that it printed does not name the failed row. Its closed loops of the robustness
configuration took up to 1257 s of wall time, against 937 s at most in the 2-core run at
377a17a, which puts the calibration bench at typical at about 39 minutes there. A bench that
passes its budget fails its rows, and every other row of the 2-core run had a value, while the
stretch rows that CI printed were the same. In the clean-clone .ci/run at 2eaf678 under taskset
-c 0,1 the same bench took 1808 s, past the former budget on 2 cores as well.

The calibration bench's budget was raised to 60 minutes, and make signoff now prints the failed
items of every configuration again after the wall times, so that a shortened CI log names them.
The CPU time of the whole run stays the open item (signoff/pending, cpu_budget).

The eight-phase core with its 400 ns gain transients took the spread runs away from 27 C to
about 20 minutes of wall time in CI. In the clean-clone .ci/run at 177a9d9 one of them (typical,
-40 C, sample 1) had not finished at the bench's 20 minute budget, so trimmed_spread had no value
for it and signoff/veesub.toml failed. Its decks had taken 454 s, 319 s, 38 s and 202 s before
the second gain transient at -40 C. The spread bench's budget was raised to 30 minutes; the CPU
of the run is the open item (signoff/pending, cpu_budget).

Parallel runs of one bench
--------------------------

model, three corners started side by side with ``signoff sim`` (2026-12-25): the typical and
slow_cold runs left no figures, because every run of one bench in one configuration uses the
same run folder (build/signoff/CONFIG.sim.BENCH), which each run empties first. The fast_hot
run's stop was real and came again alone (model notes, IF stages off in the detector deck). Runs of
one bench at several corners are now made one after another, or from separate clones.
