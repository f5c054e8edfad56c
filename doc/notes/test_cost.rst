Test cost
=========

Scheduling
----------

make test runs the measurement tests, then `signoff run` on each configuration in signoff/,
one after another (core, robustness, veesub), and prints signoff/pending. signoff takes its
worker count from the CPU affinity, so each configuration has every core, and it counts a
command bench as one core. Every command bench (chain, calibration, spread, model) therefore
runs its own ngspice decks one at a time, so that no more ngspice runs are started than the
machine has cores. make test ends with the wall time of each configuration and the user and
system CPU time of the whole run.

Until the fifth review the three configurations ran side by side and the command benches
launched their decks side by side on top, up to 31 ngspice runs on 8 cores. One
characterisation gain deck then took 76 CPU s alone and 109 s on average in the run.

Decks
-----

Each command bench's log (command.log in its run folder) gives the wall time of each of its
decks, which on a core of its own is its CPU time. The table gives the decks that carry most
of the cost, timed alone at typical on one design machine, the landed deck of 241a5e7 beside
the deck of this design where both were timed together. "Runs" counts the runs of each deck
in one make test, the planted faults' reruns included.

================================= ===== ============= ============= ==========================
Deck                              Runs  Landed (s)    Now (s)       Note
================================= ===== ============= ============= ==========================
characterisation, full, 27 C      1     166.8         80.5          two gain transients of
                                                                    400 ns before, one of
                                                                    320 ns now (0.48)
characterisation, one level       37    166.8         about 55      searches of spread,
                                                                    calibration, model and
                                                                    chain away from typical
                                                                    (0.33)
characterisation, short           18    147.1         39.1          spread evaluation away
                                                                    from 27 C (0.27)
characterisation, full, no        2     147.1         about 65      chain evaluation away
detector                                                            from 27 C, for the IIP3
closed loop                       10    632           581           2.45 us against 2.7 us
                                  (11)                              (0.92)
================================= ===== ============= ============= ==========================

The characterisation figures are user and system CPU of each deck alone at typical, the landed
decks of 241a5e7 and the new ones on the netlist of dd2b94d, one after the other on one design
machine (2026-12-25): gain transients 76.0 and 73.8 s landed against 61.6 s (full) and 36.5 s
(short and one level), detector deck 15.1 and 16.1 s, band 0.7 s, trim and code decks 1.1 and
2.1 s. The one-level figure is the sum of the deck times printed by a spread run at fast_hot
and 85 C (`signoff sim signoff/veesub.toml spread --corner fast_hot --at temp=85 --samples 0`,
2026-12-25: code 2 s, band 1 s, gain 37 s, detector 15 s), and the full one without the detector
is the full figure less the detector deck. The closed-loop figures are the wall times of the
landed deck and of the new one at typical (`signoff sim signoff/robustness.toml
calibration_loop --corner typical`, 2026-12-25), run at the same time on otherwise idle cores.
A second pair, the calibration deck of the 8-core run below against the same landed deck, run
side by side while other simulations shared the machine, took 805 s against 881 s of user CPU
(0.91).
Steps of 25 and 30 ps instead of 20 ps did not shorten the loop: in a side-by-side trial on
the deck of the 8-core run below, both had run as long as the 20 ps deck when it reached
1.8 us, because the LO edges set the step.

The other benches of make test, with their wall times in the 8-core run below summed over
their runs: threshold (30 mismatch samples) 685 s, mixer_tran 321 s, det_balance (three
corners and three samples) 232 s, det_test 60 s, cmp_decide 44 s, and under 30 s each for
bias_startup, lna_ac, trim_table, bias_loop and lobuf_loop. The command benches printed their
decks' wall times in the same run: chain 1538 s over its three corners (93 to 107 s for each
band-edge transient and 183 s for the gain step at typical), calibration 2398 s before its
test_en loop, spread 2763 s over its 27 cases, model 92 s, and in signoff/robustness.toml
calibration 2095 s and calibration_loop 1737 s. Under the full load of 8 cores each deck took
about a fifth longer than alone (the spread's short gain transient: 45 s against 37 s).

The benches added for the bias chain and the IF stage are short. rf_bias runs one operating
point a sample, with the sample's mismatch and again without it, and its 30 samples took 44.6 s
of user CPU together (signoff sim at typical, 2026-12-25). if_step takes 11 s at its one corner.
The spread bench's drift needs one more run of the model in Icarus away from 27 C, well under a
second.

The characterisation no longer needs a second gain transient: one transient at the fixed code
8 gives the stage gains, and the code deck gives their dependence on the code from operating
points of the whole receiver at all 16 codes (model notes). The spread bench's search reads
only the gain at the calibration tone, so it takes the 200 ns transient with one tone level.

The closed loop cannot get much shorter than its search. Its start is set 100 ns after the LO
starts, which the receiver's settling allows (chain bench, receiver_settling row), and it
stops 300 ns after done, at 2.45 us instead of 2.7 us.

Runs
----

=============================== ====== ========= =========== =========================================
Clean-clone .ci/run             Cores  Wall      CPU (min)   Configurations, verdicts
=============================== ====== ========= =========== =========================================
298050e, 2026-12-24             8      3024 s    358.5       side by side; SIGNOFF PASS for all three
585435f, 2026-12-24             8      2991 s    358.9       side by side; SIGNOFF PASS for all three
177a9d9, 2026-12-25             8      failed    ..          a spread run away from 27 C passed its
                                                             20 minute budget
7a39bec, 2026-12-25             8      3255 s    388.2       side by side; SIGNOFF PASS for all three
241a5e7 (the fifth review)      8      3685 s    440.8       side by side
25f9040, 2026-12-25             8      2968 s    211.8       in series: core 29 s, robustness 724 s,
                                                             veesub 2203 s; robustness SIGNOFF FAIL
                                                             (calibration_error_crossing at ss_hot,
                                                             calibration notes), the others PASS
b145c3b, 2026-12-25             2      7495 s    239.2       in series, taskset -c 0,1: core 52 s,
                                                             robustness 2314 s, veesub 5114 s
5b7f2ca, 2026-12-25             2      6933 s    221.3       in series, taskset -c 0,1: core 45 s,
                                                             robustness 2227 s, veesub 4648 s
377a17a, 2026-12-26             2      8191 s    262.1       in series, taskset -c 0,1: core 70 s,
                                                             robustness 2673 s, veesub 5432 s
4fa4376 in CI, 2026-12-26       > 2    4093 s    310.1       in series: core 39 s, robustness 1257 s,
                                                             veesub 2778 s; veesub SIGNOFF FAIL on
                                                             spec, row not in the printed tail
2eaf678, 2026-12-26             2      8519 s    273.6       in series, taskset -c 0,1: core 61 s,
                                                             robustness 2961 s, veesub 5477 s
=============================== ====== ========= =========== =========================================

The run at 25f9040 shared the machine with up to three scratch simulations for part of its
time. Its wall time on 8 cores is held by the veesub configuration, whose calibration bench at
typical runs its characterisation and two closed loops one after another (about 22 minutes),
while the other cores have finished. On 2 cores the CPU sum sets the wall time: the run at
b145c3b took 239.2 CPU minutes there, more than the 211.8 of the 8-core run, and 124 min 55 s,
beyond the 120 minutes of CI, so make test did not yet fit a 2-core CI machine. Both runs gave
the same value for every row. The run at 5b7f2ca, with the bias chain sized for matching, the
IF stage's load relief and the rf_bias and if_step benches, took 221.3 CPU minutes and 115 min 33 s under
taskset -c 0,1, within CI's 120 minutes but beyond the plan's 100. No 8-core run was made at that
commit.

The run at 377a17a holds the same cells as the one at 5b7f2ca. Besides documents, the commits
between them moved the receiver-at-rest lines of rf_bias and the characterisation into
benches/testbench.tcl and added tools/results_docs.py, which CI does not run. It gave the same
value for every row that the README and the datasheet print, and took 262.1 CPU minutes (1.18
times those of the run at 5b7f2ca) and 136 min 31 s, beyond CI's 120 minutes. It ran on the
design machine of a later session, so the ratio compares two machines as well as two commits,
and make test does not fit CI's 120 minutes on every 2-core machine.

Against the benches' own time budgets, the decks on the extracted core summed, in the run at
b145c3b on 2 cores: chain 452 to 519 s a corner (budget 30 minutes), calibration 1620 s at
typical with its two loops and 810 to 914 s at the other corners (30 minutes), and each closed
loop of signoff/robustness.toml at most 751 s (45 minutes).

In the run at 5b7f2ca on 2 cores the decks on the extracted core summed, from each command
bench's log: chain 429 to 492 s a corner (budget 30 minutes), calibration 1432 s at typical
with its two loops and 755 to 771 s at the other corners (30 minutes), the spread bench 55 to
128 s a case (30 minutes), and in signoff/robustness.toml 735 to 771 s for each mismatch sample
of the calibration bench and 525 to 716 s for each closed loop at the crossings (45 minutes).
rf_bias and if_step are plain decks of seconds.

In the run at 377a17a on 2 cores the calibration bench at typical took 1745 s, its decks 65 s
for the characterisation, 817 s for the loop and 853 s for the test_en loop, within 55 s of its
30 minute budget; the other corners took 929 and 973 s, the chain 496 to 619 s a corner, the
spread bench 66 to 141 s a case, and the closed loops of signoff/robustness.toml 586 to 937 s.
The CI run of 4fa4376 failed the veesub configuration's spec check, most likely by the
calibration bench at typical passing that budget (design notes), and the budget is now 60
minutes.

The clean-clone .ci/run at 2eaf678 under taskset -c 0,1 (2026-12-26, the same cells, the
calibration budget at 60 minutes) exited 0 with every printed row value the same as at 377a17a.
Its calibration bench at typical took 1808 s (79 s for the characterisation's
decks and 859 s for each loop), past the former 30 minute budget on this 2-core machine as well. The run
took 273.6 CPU minutes and 141 min 59 s, beyond CI's 120 minutes.
