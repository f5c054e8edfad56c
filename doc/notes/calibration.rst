Calibration
===========

Design
------

The trim code is set once, at 27 C, by a successive-approximation search in sar_trim on an
8 MHz clock. A search begins on a rising edge of start, sampled by the clock, and starts from
code 8. A start held high after done does not search again. Each bit takes four clocks
(500 ns), the MSB first, and done rises 2 us after the start edge with the code held.

=============================== =================================================
Time from the bit's first edge  Event
=============================== =================================================
0                               trial code applied
62.5 ns                         det_rst rises
125 ns                          det_rst falls
437.5 ns                        strobe rises and the comparator decides
500 ns                          cmp is registered, the bit is kept or cleared
=============================== =================================================

cmp = 1 means that the IF reads above the reference, and clears the trial bit, so the search
ends on the highest code whose gain lies below the gain that the reference tone stands for.

Three things must settle inside each bit for the decision to read the trial code alone. The
IF common mode: the IF tail is trimmed, so a code change would step the IF common mode by
about 13 mV a unit with the 640 ohm loads, and the step reaches the IF rectifier through its
input coupling and not the reference rectifier. The IF stage's common-mode keeper sinks the
trim units that the code leaves off from the two loads, so the load current no longer
changes with the code (see the IF stage notes), and the trial code is applied half a clock
before det_rst, so that the input coupling (50 ns) has settled by the end of the reset. The
gain: the mixer's bias replica drives the bias devices' gates through 3 kohm into 0.8 pF, so
the gain follows a code change with a time constant near 70 ns. The detector: its 32 uA reset and a ripple filter of half its former resistance leave
about 3% of the previous bit's level at the strobe (det_balance's memory cases).

Testbench
---------

The calibration bench runs the search in d_cosim against the whole circuit at the bench
clock, with a -36 dBm tone at 2.442 GHz (10 mV EMF) and a 57.1 mV reference tone a side. The
reference stands for a gain of 20 log(2 x 57.1 mV / 10 mV) = 21.15 dB. rst_n rises at 5 ns,
before the first clock edge at 10 ns, and start rises at 100 ns, once the receiver has settled
from the LO's start (the chain bench's receiver_settling row), and stays high to the end. The
first clock edge after start, at 135 ns, begins the search, done rises near 2.135 us, and the
gain is read from a DFT of the differential IF over 200 ns, 100 ns after done, in the same
transient, which ends at 2.45 us.

============== ===================================================================
Figure         Meaning
============== ===================================================================
gain_db        conversion gain with the code found
gain_error_db  gain_db less 21.15 dB
code           code held after done
done_us        time at which done rose
============== ===================================================================

A d_cosim time reversal before the end of the receive window fails the run, and later ones are
counted in the command log. With the argument test the bench, at the typical corner, runs a
second loop with test_en high after its own, one after the other, and prints the difference of
the two codes (test_en_code_diff). Every deck of the bench runs alone, the model's
characterisation first.

A true search ends between one trim step below the reference's gain and that gain, because
gain and reference are read at the same tone and compression cancels. The largest gain step
was measured from fixed-code transients at 2.442 GHz, stepping between codes 0 and 1 in both
directions every 300 ns and reading the gain over the last 200 ns of each segment (370 ohm
loads). It is the step from code 0 to code 1, as the trim law predicts.

========== ======================
Corner     Gain step, code 0 to 1
========== ======================
typical    0.43 to 0.47 dB
slow_cold  0.43 to 0.48 dB
fast_hot   0.41 to 0.44 dB
========== ======================

The calibration_error row therefore holds gain_error_db between -0.50 dB and +0.05 dB at
every corner without mismatch. Under mismatch (calibration_mismatch, three samples at typical
in the robustness configuration) the window is widened on each side by the 0.35 dB that the
error budget gives the detector and comparator at 3 sigma, to -0.85 dB and +0.40 dB.

Results
-------

From ``make test`` on 2026-12-24 at commit 768498c, on the extracted core, with the IF stage,
bias, detector and comparator as schematics:

============== ====== ========= ============= ==========================================
Corner         Code   Gain (dB) gain_error_db Configuration
============== ====== ========= ============= ==========================================
typical        5      20.913    -0.241        veesub
slow_cold      6      20.825    -0.328        veesub
fast_hot       6      20.704    -0.450        veesub
ss_hot         10     21.075    -0.079        robustness
ss_cold_rc_low 6      20.913    -0.240        robustness (trim_code_crossing)
ff_hot_rc_high 6      20.903    -0.250        robustness
============== ====== ========= ============= ==========================================

With test_en high the loop ends at the same code as with it low (the calibration bench's
second loop at typical, test_en_code).
Under mismatch (calibration_mismatch, three samples at typical) the loop ended at codes 5 to 7
and gain_error_db lay between -0.307 dB and -0.174 dB, inside -0.85 dB to +0.40 dB.

At commit d2e8891, with the undegenerated IF stage, the same run gave -0.306, -0.392 and
-0.326 dB at the three corners, -0.021 dB at ss_hot and -0.537 dB at ff_hot_rc_high, where the
loop ended at code 4 while code 5 lay about 0.05 dB under the reference's gain. Six attempts at
that corner are recorded in these notes and in the detector and mixer notes. With the
degenerated stage the loop there ends at code 6. The stage was changed for its linearity (IF
stage notes), and no run here isolates why the crossing moved. Two things changed with it: its
gain follows a code change less, so a trial steps the IF level by less, and its output common
mode sits about 0.3 V lower. The gain at fast_hot landed 0.124 dB lower against the reference
than before (-0.450 dB), nearer the one-step end of the window.

An earlier mismatch run of three samples on the same day, with the slower mixer bias, ended at codes 7 to
14, so the code spreads over several units with mismatch of the bias and the gain path, which
is what the trim is for.

After a code step from 4 to 6 at typical the conversion gain is 0.014 dB short of its final
value 250 ns after the step and 0.004 dB after 350 ns (scratch deck of the receiver, outside
the benches), against 0.045 dB and 0.020 dB before the mixer's bias replica was made faster.

Design notes
------------

calibration, typical, before the fixes: the search ended at code 8 (21.45 dB) where the gain
at code 7 was already below the reference (20.93 dB), 0.27 dB above the reference's gain
against a window of one step below to zero. A copy of the bench with the detector nodes saved
showed two causes. The IF common mode fell by 58 mV between 0.15 us and 0.3 us as the LO
buffers started switching. The step passed the detector's input coupling, pulled the shared
gate bias vb down by 30 mV, and left det - det_ref at -1.4 mV at the first strobe (0.62 us)
against +0.7 mV once settled, so the first bit read the IF about 0.9 dB low and kept code 8.
Each code change did the same on a smaller scale. A fixed-code steady reading agreed with the
gain within 0.02 dB, so the law itself was not at fault. The start was moved to 350 ns.

calibration, typical, 14 mismatch samples: codes 3, 6, 8 and 12 only. With the code held at 8
for one bit and then stepped to 4, det - det_ref read -1.09 mV at the next strobe against
about -2.5 mV for the settled code-4 level, 0.6 dB high. A scratch deck of the detector and
comparator with the IF replaced by sources reproduced it: a 28 mV common-mode step with the
gain change of four codes left +1.0 mV (0.45 dB) at the strobe for a code decrease and -1.0 mV
(0.44 dB) for an increase. The excursion charged the IF hold node and its ripple filter while the gate
deviation lasted, the reset did not clear the filter, and the difference then decayed with
about 180 ns. Moving det_rst later or shortening it did not help (0.42 to 0.57 dB for five
other timings), and halving the input coupling resistors only halved it (0.25 dB). Tying the two paths
together during the reset, with 5 kohm coupling and a 62.5 ns det_rst, brings det_balance's
50 mV step error to 0.024 dB (typical), 0.052 dB (slow_cold) and 0.008 dB (fast_hot). The same
deck with the former detector and a 125 ns det_rst gives 0.39 dB at typical for a 30 mV step. The
equalizers were first standard nfets of 2 um, which hardly conduct at 0.85 V at slow_cold and
left 0.14 dB there for a 30 mV step. The slope of det - det_ref falls from 2.37 mV/dB to 1.70 mV/dB at typical
because the paths start each bit from one level.

sar_trim, start held high: the idle branch sampled start on every clock, so a start held past
done set the code back to 8 and searched again every 2 us. The bench passed only because its
start pulse covered exactly one rising clock edge. A search now begins on a rising edge of
start, and the bench holds start high to the end.

calibration, slow_cold: calibration.log reported a d_cosim time reversal after done, and the
bench ignored the message everywhere. The bench now reads the two times of each reversal,
fails the run on one before the end of the receive window, and counts the later ones.

calibration, typical, extracted core, after the IF common-mode keeper: the search landed 0.07 dB
to 0.11 dB above the reference's gain. Reading det - det_ref at each strobe against the gains
of the trial codes showed that each decision carried about a fifth of the previous trial: the
code-4 reading after code 8 lay 1 mV above the line through the other codes. Two paths did
it, each mended in its block: the detector's ripple filter and shallow reset (detector notes),
and the mixer's bias replica (mixer notes). The equalizers of the loop's first fix had also
cleared the detector's memory, but they raised the threshold's 3 sigma over 30 samples to
0.48 dB (with 2.5 kohm coupling) and were removed; a single hold equalizer of 2 um gave 0.36 dB
and was not kept either.

calibration_loop, typical, start moved from 350 ns to 100 ns: the search never raised done.
sar_trim resets its record of start high, so that a start already high at reset does not
count as an edge, and rst_n rose at 50 ns, so the first clock edge after reset (135 ns) saw
start already high and no edge ever came. rst_n now rises at 5 ns, and the clock edge at 10 ns
sees start low.

calibration_loop, ss_hot (ss, 1.7 V, 85 C), after the mixer's bias replica was enlarged: the
loop ended at code 11, 0.56 dB under the reference's gain, against the row's -0.50 dB
(clean-clone make test at 25f9040). The gain in each bit's window of the same transient was
20.05 dB at code 8, 20.76 dB at code 12, 20.44 dB at code 10 and 20.60 dB at code 11, so the
trial of code 12 was read as above the reference while it lay 0.39 dB under it. Whole-receiver
transients at fixed codes gave 20.64 dB at code 11 and 20.80 dB at code 12, a step of 0.15 dB
where about 0.4 dB is usual, so the gain flattens at the top of the trim there. The threshold
bench at ss_hot (detector and comparator at rest) reads the reference within 0.006 dB, and the
same loop started at 350 ns ended at the same code with the same gain, so the misreading comes
with the trial code's change in the loop and not with the earlier start. The landed design
ended at the same code 0.463 dB under the reference; the enlarged replica tracks the RF devices
over process and gives about 0.1 dB less gain at ss. The row stays in signoff/pending until the
IF stage's headroom at ss and 1.7 V is mended (fifth review, case 31).

The same crossing after the IF stage's load relief and the bias cell's resizing
(``signoff sim signoff/robustness.toml calibration_loop --corner ss_hot``, 2026-12-25): the loop
still ends at code 11, now 0.505 dB under the reference's gain. The IF tone of that transient,
read over each 100 ns, stood 0.37 dB under the reference at code 12, 0.64 dB at code 10 and
0.50 dB at code 11, so the gain no longer flattens at the top of the trim. The misreading is in
the detector. At the end of each bit det - det_ref was still decaying from the positive swing
that follows the trial code's change: at code 12 it read +2.75, +1.45, +0.60 and +0.16 mV at
the ends of the four 100 ns windows after the change, so the strobe saw +0.16 mV where the
settled value for -0.37 dB lies near -0.85 mV (about 2.3 mV a dB at code 10), an error of about
1 mV or 0.4 dB. The swing follows the direction of the code change (positive after a step up,
negative after the step down to code 10), while the IF tone itself settles within 200 ns of the
change, so the detector's own settling after its reset sets the error, with a time constant of
about 150 to 250 ns read from these samples. The IF common mode moves by only 4.7 mV from code 8
to code 12 (code deck at ss, 1.7 V, 27 C), so the common-mode step that reaches the I side of
the detector's input coupling (kit notes) is not shown to be the cause. Why the same loop
decides correctly at the other corners was not examined. The row stays in signoff/pending.
