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
in one make test.

@DECKS@

The characterisation no longer needs a second gain transient: one transient at the fixed code
8 gives the stage gains, and the code deck gives their dependence on the code from operating
points of the whole receiver at all 16 codes (model notes). The spread bench's search reads
only the gain at the calibration tone, so it takes the 200 ns transient with one tone level.

The closed loop cannot get much shorter than its search. Its start is set 100 ns after the LO
starts, which the receiver's settling allows (chain bench, receiver_settling row), and it
stops 300 ns after done, at 2.45 us instead of 2.7 us.

Runs
----

@RUNS@
