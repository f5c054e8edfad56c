Trim search logic
=================

Design
------

sar_trim (rtl/sar_trim.sv) sets the 4-bit bias trim by a successive-approximation search on
the 8 MHz clock, with the detector and comparator in the loop. A rising-edge process holds
the search state, the bit under test and a phase count of four clocks a bit. A falling-edge
process times det_rst and strobe, so both start half a clock after a rising edge. The bit
timing is given in the calibration notes. strobe stays high for one clock, from half a clock
before the decision edge to half a clock after it. The comparator decides on its rising edge.

rst_n clears every register asynchronously. The reset leaves the code at 8 and sets the
stored copy of start high, so a start that is already high when the reset ends does not begin
a search. start must fall and rise again.

======= ========= ==========================================================
Port    Direction Function
======= ========= ==========================================================
clk     in        8 MHz search clock
rst_n   in        asynchronous reset, active low
start   in        a rising edge begins a search, ignored while one runs
cmp     in        comparator decision, 1 when the IF is above the reference
trim    out       trim code [3:0], 1000 after reset
det_rst out       detector reset, high in the second half of each bit's first clock
strobe  out       comparator strobe, rises half a clock before each decision
done    out       high from the last decision until the next search begins
======= ========= ==========================================================

Testbench
---------

The sar bench (benches/sar.tcl, run by signoff as a command bench with no corners) compiles
two Icarus testbenches with ``iverilog -g2012 -Wall`` in the run folder and runs them with
vvp. It prints ``failures`` from rtl/tb/sar_bench.sv and ``unknown_outputs`` from
rtl/tb/sar_reset.sv. A missing source, a compile error, a run that ends with an error or
writes anything on stderr, or a testbench without its summary line makes it exit with 1 and
print no figure. The logs stay in the run folder (sar_bench.log and sar_reset.log).

sar_bench closes the loop around sar_trim with the model's detector_model and
comparator_model and a gain path in the bench. The IF amplitude is 40 mV at code 0 and rises
by 0.4 dB a code. The reference amplitude is set for each case. The detector's difference is
read in mV, with its slope in mV/dB.

================================ ================================ ===============================
Cases                            Loop                             Reference
================================ ================================ ===============================
ideal, 19                        slope 2.4, no offset, balance    half a step below code 0, half
                                 or memory                        a step above each code 0 to 15,
                                                                  8 dB below code 0, 10 dB above
                                                                  code 15
offset up, 6                     offset +0.6 mV, balance -0.3 mV, 0.1 step above codes 0, 3, 6,
                                 memory 0.15 mV/dB                9, 12 and 15
offset down, 8                   offset -0.75 mV, balance         0.1 step below codes 1, 3, 5,
                                 +0.25 mV, memory 0.8 mV/dB       7, 9, 11, 13 and 15
large memory, 4                  offset +0.1 mV, memory 1.2 mV/dB 0.05 step above codes 1, 5, 9
                                                                  and 13
start raised during a reset      ideal                            between codes 6 and 7
reset during a search            ideal                            between codes 9 and 10
================================ ================================ ===============================

In the ideal cases the expected code is the highest code whose IF amplitude lies below the
reference, or 0 when none does. In the other cases the bench works out the four trials with
the detector's and comparator's own equations, from the level that the detector instance
holds from the search before, and expects the code that they give. The bench fails if none of
these cases ends on another code than the ideal one, so that they test the loop and not the
ideal search again. The start edge falls 0.1, 0.35, 0.6 or 0.85 of a clock after a rising
clock edge, in turn.

Each search is followed for 5 us with start high after done and for 1 us with start low, and
is then judged on its edge records:

=========================== =====================================================================
Signal                      Check
=========================== =====================================================================
det_rst                     exactly four pulses, each rising half a clock after the bit's first
                            edge and falling on its second edge
strobe                      exactly four pulses, each rising half a clock before the bit's
                            decision edge and falling between that edge and half a clock later
trim                        the trial code when det_rst rises, changes only on bit boundaries
                            (to 1000, to each next trial code, to the result), the expected code
                            at the end of both hold periods
done                        rises once, on the last decision edge, at most 2.2 us after start
                            rose, falls on the first edge of a restarted search, stays high
                            through both hold periods
every output                known on every clock edge after the first reset, 1000, 0, 0, 0 after
                            the reset
=========================== =====================================================================

Each search after the first begins on a new rising edge of start after done, so every case
also checks a restart. A start raised during a reset and held high after it must give no
det_rst pulse for 3 us, and a reset during a search must return the outputs to their reset
values within 1 ns.

sar_reset drives sar_trim alone and counts the output bits that are not 0 or 1. It checks
1 ns after each assertion of rst_n and then every eighth of a clock, in these scenes:

- reset from time zero with clk, start and cmp unknown, first without a clock and then with
  it running;
- released with start low, then a search;
- asserted during a search with start high, and released with start still high;
- asserted during a search with start low;
- asserted after done with start high;
- asserted and released on a rising clock edge, with start rising on the release;
- asserted with the clock stopped high and start unknown, then the clock restarted.

Results
-------

From ``signoff sim signoff/veesub.toml sar --corner typical`` on 2026-12-24, on the tree of
the commit that added this note. These are logic simulations of the RTL, with the real-number
model's detector and comparator, and no schematic or layout is involved.

========= ====== =============== =====
Testbench Checks Figure          Value
========= ====== =============== =====
sar_bench 1382   failures        0
sar_reset 981    unknown_outputs 0
========= ====== =============== =====

Every search ended on its expected code. done followed the start edge by 2018.75 ns to
2112.5 ns. Sixteen of the eighteen cases with offset, balance or memory ended one or two codes
away from the ideal code, and the large-memory cases moved by up to two codes where the offset
alone would move them by one.

Planted fault
-------------

tests/faults/sar_trial_bit_on_keep.patch moves a bracket in the decision of sar_trim, so the
next trial bit is set only when the bit under test is kept. After a cleared bit the next bit is
tried without its trial bit. It is a [[fault]] of signoff/veesub.toml that must fail the
sar_bench row. ``signoff run signoff/veesub.toml --only faults`` on 2026-12-24 reported it
caught by spec:sar_bench with 136 failures at typical (limit 0).

The reset test has no planted fault in signoff. Scratch copies of sar_trim, run by hand through
sar_reset on 2026-12-24, gave 69 unknown outputs with strobe left out of the reset, 97 with
done left out of it and 100 with the rising-edge process reset only on the clock.

Design notes
------------

Icarus 13 crashes when a queue is passed to a task, and gives a wrong $isunknown of a
concatenation, so the bench picks its edge records by number and tests the reduction of the
outputs for x. A case statement on a string stops with a VVP ERROR at run time while vvp still
exits with 0, which is why the driver fails a run that writes to stderr.

detector_model takes a reading on every falling edge of its reset input, and the change of
det_rst from unknown to 0 at the first reset counts as one. The detector therefore holds a
level before the first search. The bench starts its expected codes from the level that the
detector holds, and keeps the IF amplitude at its code-0 value while trim is unknown, so that
this first reading stays finite.
