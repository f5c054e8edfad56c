Design review
=============

The plan was reviewed once before design work, by readers who had only the
specification and the plan. Each finding below was worked by hand calculation
and checked against the kit's figures. No requirement was eased. A second
reading of the plan later gave five more cases, listed after the first table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A follower rectifier reads a 56 mV sine as about 20 mV (weak
       inversion) or 6 to 8 mV (strong inversion), while a DC reference
       carried the full 56 mV. Every bit then reads low, the code ends at 15
       and the gain lands about 3 dB above target. Without a sink the hold
       node drifts up and the code ends at 0.
     - high
     - Two matched weak-inversion rectifiers, one on the IF and one on a
       10 MHz bench reference tone. The comparator decides one against the
       other, so the rectifier law cancels. The detector is characterised
       with tones, never with DC.
     - det_balance row at every corner, with mismatch samples at typical;
       the calibration bench; code_match, the closed loop's code against
       the model's search, at every corner.
   * - 2
     - The trim law (12 + code)/20 cannot give 3 dB of span each way with
       steps under 0.45 dB, and the search error is one-sided (0 to -1
       step), reaching -1.66 dB at a corner that trims down.
     - medium
     - Four bits are kept. The trimmed branches scale as (a + code)/(a + 8)
       with a about 19 times the gain sensitivity, and the reference tone is
       raised by half a step to centre the error.
     - trim_table rows (every step positive, largest step and span
       printed); trimmed_spread once the model lands.
   * - 3
     - With three clocks a bit the rectifier cannot both settle and keep its
       20 MHz ripple below a step. Successive bits sample opposite ripple
       extremes, leaving 0.55 to 0.65 dB of error.
     - high
     - Four clocks a bit at 8 MHz and a matched RC pole of about 50 ns after
       each hold node. The strobe rises on the falling clock edge of the
       fourth clock, 312.5 ns after the detector reset ends, and the
       decision is taken on the next rising edge.
     - calibration bench; the sar bench against the model's detector and
       comparator.
   * - 4
     - Followers of 40 um2 cover the detector share of the spread only to
       about 1.35 sigma.
     - medium
     - Followers and comparator input pair of at least 160 um2, with the
       share budgeted at 3 sigma.
     - det_balance with three mismatch samples; 30 samples at fast_hot in
       make threshold-fast-hot, outside CI, which miss the share and stay
       in signoff/pending.
   * - 5
     - The calibration tone is compressed by about 0.35 dB, not 0.1 dB, and
       the mixer-gate swing needed for the IIP3 row was understated.
     - medium
     - The trimmed gain is judged at the calibration tone's own level, so
       only the change of compression counts. IIP3 stays a stretch row.
     - trimmed_spread (spread bench) and iip3 (chain bench), from the
       model, whose compression is characterised at 10 mV and 31.6 mV.
   * - 6
     - In tester mode the atest pin (5 to 10 pF, a 1 Mohm meter) loaded the
       hold node, moving the code by 3 to 6 steps.
     - medium
     - A separate follower from det drives atest through a transmission
       gate.
     - det_test row at every corner (shift of det with 10 pF and 1 Mohm on
       atest); test_en_code, the calibration code with test_en = 1 against
       test_en = 0 at typical.
   * - 7
     - Gain read against the incident wave is 6 dB above a reading against
       the source EMF, so 21 dB incident is only 15 dB from the EMF.
     - medium
     - Gain is read against the source EMF. The target is 21 dB from EMF
       and the calibration tone is -36 dBm (10 mV EMF).
     - chain and calibration benches; the DFT tests in
       tests/measure_test.tcl with a tone of known amplitude.
   * - 8
     - A whole CI run did not fit 30 minutes on 8 cores.
     - medium
     - Three chain transients a corner with the gain step in the third, the
       closed loop and its receive window in one transient, short benches
       for planted faults.
     - wall time of each configuration, written to its CI log.
   * - 9
     - The mixer's RF gates cannot sit at the LNA output level, which rests
       at vdd through Ld.
     - low
     - MIM coupling into the mixer's RF gates, biased from ib_mix.
     - chain bench.
   * - 10
     - A stability bar of -3 dB sat 0.5 dB from the structural loop gain of
       a K = 4 beta multiplier (about -3.5 dB).
     - low
     - The locked bar is -2 dB.
     - bias_stability row at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 16 20

   * - No.
     - Failing case
     - Fix
     - State
     - Covered by
   * - 1
     - The IF reached the signal rectifier DC-coupled while the reference
       was AC-coupled. A 20 mV offset between if_p and if_n reads about
       1.4 mV high in a weak-inversion rectifier, so the search sets the
       gain about 0.35 dB low.
     - Both rectifiers take their inputs through identical MIM capacitors
       and poly bias resistors from one shared bias node, so no DC offset
       reaches either.
     - fixed
     - det_balance, whose IF tones carry a DC offset between the two sides.
   * - 2
     - A comparator that never decides at a slow or fast corner leaves the
       code at 15, and the 15 dB function row still passes.
     - The comparator is checked alone at every corner, and the code of the
       calibration bench is to be compared with the model's search at the
       same process, supply and temperature, at every corner.
     - fixed
     - cmp_decide row at every corner, and code_match at every corner: the
       calibration bench runs the model's characterisation and search at its
       own process, supply and temperature beside the closed loop, and the
       two codes must lie within one code (at typical the loop found 5 and
       the model 6, signoff sim of the calibration bench, 2026-12-24).
   * - 3
     - A bias cell that never starts reaches its final value (leakage) at
       once, and settle_us passes.
     - The start-up bench measures against the current of the conducting
       operating point, so a cell that stays off has no settling time and
       its run fails. The final current after each ramp is a row of its own.
     - fixed
     - bias_startup and the startup_final rows at every corner.
   * - 4
     - A signed model error passes a model that reads 3 dB low.
     - The model error is to be the magnitude of the difference, with tests
       of both signs.
     - fixed
     - model_agreement at every corner, from measure::model_error_db, whose
       tests in tests/measure_test.tcl give 0.5 dB for errors of +0.5 and
       -0.5 dB.
   * - 5
     - The core is never assembled in layout, so swapped LO wires between
       lobuf and mixer would pass DRC and LVS of the leaves.
     - One drawn core cell holds lna, mixer and lobuf with their wiring,
       passes DRC and LVS as a whole, and gives the extracted netlist that
       chain, lna_ac and calibration simulate.
     - fixed
     - signoff/core.toml: DRC, LVS, s11_core and the planted fault
       lo_phases_crossed, which LVS catches.

Third review: the first landing
-------------------------------

The whole chain, as it first landed on the schematic, was reviewed against runs
of its own benches and by hand calculation. Each case below was seen in a run
or shown by calculation, and is mended at its cause. The figures are from the
runs that the last column names, on 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 4 28 30 14 24

   * - No.
     - Failing case
     - Fix
     - State
     - Covered by
   * - 1
     - The trim loop decided on code-change transients. 14 mismatch samples
       of the calibration bench at typical ended only at codes 3, 6, 8 and
       12, with gains from 19.83 to 21.86 dB. A code change stepped the IF
       common mode by about 7 mV a unit, which reached the IF rectifier
       through its coupling and not the reference rectifier, and the first
       decision was taken while det - det_ref still rose from the start of
       the tone.
     - The IF stage keeps its load current constant: the trim units that
       the code leaves off are sunk from the two IF loads (the common-mode
       keeper), so over codes 4 to 12 the IF common mode stays within
       1.0 mV at typical, 1.3 mV at slow_cold and 2.2 mV at fast_hot
       (scratch deck of the receiver), against about 13 mV a unit without
       it (by calculation, 640 ohm loads). With the degenerated IF stage
       and 23-finger sinks it stays within 1 mV over codes 4 to 12 at
       typical (scratch deck of the IF stage). sar_trim applies each trial code
       half a clock before det_rst, and the bench starts the search at
       350 ns, after the LO buffers have started. On the extracted core two
       more slow paths appeared and were mended: the detector kept about an
       eighth of the previous bit (32 uA reset, filter at half its
       resistance), and the mixer's bias replica made the gain follow a
       code with 110 to 150 ns (3 kohm and 0.8 pF on vb).
     - fixed
     - det_balance (a 10 mV common-mode step before the last reset, steady
       tones, the IF tone 1 dB off in the bits before the last code
       change, three mismatch samples at typical); calibration_mismatch
       (three mismatch samples of the closed loop at typical, robustness
       configuration).
   * - 2
     - Without mismatch the search ended 0.27 dB (typical), 0.66 dB
       (slow_cold) and 0.05 dB (fast_hot) above the reference's gain,
       where a true search ends between one trim step below that gain and
       that gain. det and det_ref were still recovering from det_rst at
       each strobe.
     - The causes were the common-mode steps and slow paths of case 1 and
       the start-up of the LO buffers, mended as there. The window is
       held without mismatch at the three corners, and at ss, 1.7 V, 85 C
       and ff, 1.9 V, 85 C with res and cap high.
     - fixed at the three corners and at ss, 1.7 V, 85 C; at ff, 1.9 V,
       85 C with res and cap high the loop ended one code low (-0.54 dB)
       until the IF stage was degenerated, and now ends at -0.25 dB
     - calibration_error at every corner, which replaces the former
       calibration_offset entry; calibration_error_crossing (robustness
       configuration).
   * - 3
     - Comparator kickback at ff, 1.9 V, 85 C with res and cap high: four
       wrong decisions, the latch inputs swinging the 80 kohm preamplifier
       loads by about 25 mV.
     - A second gain stage with low-impedance loads stands between the
       preamplifier and the latch, so the kick no longer reaches the
       first stage's loads.
     - fixed
     - cmp_decide at every corner; comparator_decides_crossing at that
       crossing (robustness configuration); the planted fault
       comparator_latch_uncrossed.
   * - 4
     - Detector mismatch over its share: det_balance's 30 samples gave
       3 sigma of 0.32 to 0.42 dB for the detector alone, against +-0.35 dB
       for detector and comparator together.
     - Followers of 640 um2 with 10 pF coupling, reset sinks of 1000 um2,
       and a larger comparator input pair. The detector and comparator are
       judged together by a threshold search over 30 samples.
     - fixed at typical; fast_hot listed
     - threshold_mismatch (30 samples, 3 sigma, typical): -0.317 to +0.330 dB. The
       same 30 samples at fast_hot (`make threshold-fast-hot`, outside CI)
       give 3 sigma of -0.43 to +0.47 dB and stay in signoff/pending.
   * - 5
     - sar_trim searched again every 2 us while start stayed high.
     - A search begins on a rising edge of start.
     - fixed
     - the calibration bench holds start high to its end, past done and the
       receive window; the sar bench holds start high for several
       microseconds after done and checks that the code and done hold, and
       that a new rising edge starts a new search.
   * - 6
     - A d_cosim time reversal was ignored everywhere.
     - The bench reads the times of each reversal, fails the run on one
       before the end of the receive window and counts later ones in the
       command log.
     - fixed
     - tests/measure_test.tcl (log scans with early, late and garbled
       reversals).
   * - 7
     - A closed loop at ss, 1.7 V, 85 C ended at code 14 of 15, and the
       extracted core loses gain.
     - IF loads of 640 ohm with the keeper of case 1, which recentres the
       codes on the extracted core. The loads are now 1.05 kohm on a
       degenerated pair of the same gain at the codes in use (IF stage
       notes).
     - fixed
     - trim_code_margin (codes 2 to 13) at every corner, and
       trim_code_crossing at ss, 1.7 V, 85 C and at ss, 1.7 V, -40 C with
       res and cap low, where the search ran to code 15 until the LO
       buffer's first stage was widened (robustness configuration).
   * - 8
     - Magic writes one device a finger, so the extracted core would take
       about 23 minutes in the closed loop.
     - The project's own extraction merges parallel fingers and keeps
       Magic's capacitors (tools/merge_fingers.tcl, the extracted key):
       618 fingers become 61 devices.
     - fixed
     - the wall time of each configuration in the CI log; the calibration
       bench prints its ngspice time.
   * - 9
     - testbench.tcl fell back to a fixed kit path without PDK_ROOT.
     - A bench stops with an error naming PDK_ROOT, or naming the path
       when PDK_ROOT does not hold sky130A.
     - fixed
     - tests/measure_test.tcl (PDK_ROOT unset, empty, and a made-up kit).
   * - 10
     - The LO buffer's first stage is a feedback amplifier whose stability
       was never shown.
     - A short AC bench opens the loop at the first inverter's gates.
     - fixed
     - lobuf_stability (at least 45 degrees) at every corner with the
       buffer fed through 10 ohm without decoupling, so that its loop
       through the supply is read too, and lobuf_stability_crossing at ff,
       1.7 V, 85 C, where the 2 um first stage had -33 degrees (robustness
       configuration): 71.7 to 98.2 degrees at every corner and crossing.

   * - 11
     - The block benches ran at fixed 20 uA, while the bias cell gives about
       14 uA at slow_cold and 30 uA at fast_hot at code 8, so a model summed
       from them would be about 4 dB off at both.
     - The model's characterisation takes every block's current from the
       bias cell at the run's corner, temperature and code. Its gain deck is
       the whole receiver, so the mixer is switched by its own buffers and
       loaded by the LNA tank, and the trim deck reads the trimmed branch
       currents at all 16 codes. The model with code 8 was set against the
       chain bench at code 8 before its search was used: 0.18, 0.25 and
       0.12 dB low at typical, slow_cold and fast_hot (doc/notes/model.rst).
     - fixed
     - model_agreement at every corner, with the model's own code in the
       chain bench; the mid-code comparison in doc/notes/model.rst.

Two findings of the second review close with this landing: the drawn core
holds lna, mixer and lobuf with their wiring, passes DRC and LVS as a whole,
and its planted fault (lo90 and lo180 crossed between lobuf and mixer) fails
LVS (signoff/core.toml). A circuit fault in a block that stays schematic
(comparator_latch_uncrossed) fails the comparator_decides row. The planted
circuit fault that moves a figure of the model (mixer_trim_unit_doubled, a
DAC unit line copied from the next bit) fails model_trim_monotonic at typical.

Fourth review: the built specification and the Q path
-----------------------------------------------------

The built specification and the plan for the Q path were reviewed against runs of
the landed design and by hand calculation. Each case below is mended at its
cause, or stays open in signoff/pending with its reason. The figures are from the
runs that the last column names, on 2026-12-24; "extracted" marks a figure of
the drawn core's merged-finger extraction, "schematic" one of the schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 28 30 14 24

   * - No.
     - Failing case
     - Fix
     - State
     - Covered by
   * - 21
     - A dummy detector input on Q cannot match the working detector's
       load on I: tied-off followers sit in strong inversion and would make
       Q lag by about 3.6 degrees (by calculation).
     - The Q output carries a working copy of the IF rectifier (followers,
       hold node with its capacitor and sink, reset low, output open), so
       both outputs see the same load. The chain bench at typical on the
       extracted core reads the IF stages' phase at 10 MHz as -13.58
       degrees (I) and -13.56 degrees (Q).
     - fixed
     - iq_phase_error (within 1.5 degrees) at every corner in the chain
       bench, which prints both stages' phase; chain at typical: -0.219
       degrees, extracted.
   * - 22
     - Drawn leaves with one device a finger would multiply the CPU.
     - Not drawn in this issue: the IF stages, the bias cell, the detector
       and the comparator stay schematics. When they are drawn, each is
       simulated from its merged-finger netlist (the extracted key), with
       the threshold bench and one closed loop timed before its layout
       key lands.
     - open
     - signoff/pending row drawn_leaves.
   * - 23
     - The eight-phase core breaks the CPU targets.
     - The gain decks of the characterisation run at 12 ps steps with
       reltol 3e-3, which read the gains within 0.01 dB of 20 ps steps at
       the default tolerance; no detector deck is run away from 27 C; the
       I/Q figures under mismatch are read in the closed loop's receive
       window, so no bench runs a loop of its own for them; the crossing
       rows read a calibration bench that runs the closed loop alone,
       without the model's characterisation. One characterisation still
       takes 120 CPU s at 27 C against the plan's 45 s (model notes, Time).
     - open
     - CPU time printed at the end of make test; characterisation time in
       the model notes.
   * - 24
     - Circuit faults in the bias cell and the comparator stop moving their
       rows once those blocks are drawn.
     - Those blocks are not drawn in this issue, so mixer_trim_unit_doubled
       (cells/bias.sp), comparator_latch_uncrossed (cells/comparator.sp)
       and the Q path's fault q_stage_dac_short (cells/bias.sp) still
       patch the schematics that the benches simulate. They move to what
       stays schematic when the blocks are drawn (open with case 22).
     - open with 22
     - faults check of signoff/veesub.toml: model_trim_monotonic,
       comparator_decides and mixer_iq_gain fail under the three patches.
   * - 25
     - I at the ends of a one-row array would take longer nets than Q.
     - The halves and switch groups are interleaved and mirrored, and every
       gate and common-source track runs over the whole array. Extracted:
       gi 123.7 fF and gq 124.2 fF, the four common sources 85.4 to
       85.6 fF, the eight LO nets 88.5 to 89.4 fF (1.06 % apart).
     - fixed
     - iq_gain_error, iq_phase_error and image_rejection at every corner on
       the extracted core (chain at typical: -0.019 dB, -0.219 degrees,
       53.23 dB); capacitances in the layout notes; signoff/core.toml
       ends in SIGNOFF PASS with its LVS fault caught.
   * - 26
     - The model's search ended above the transistor loop under mismatch,
       0 to 2 codes higher in ten samples, never lower.
     - ngspice draws each device's mismatch in the order in which the
       netlist expands, and the detector deck held the detector and
       comparator alone, so under mismatch they carried other devices'
       draws than in the closed loop. The detector deck is now the whole
       receiver at rest, the receiver first as in the loop, and the
       comparator's offset is read from the loop's own comparator (model
       notes, Failures).
       The gain decks now read the low tone after the receiver has settled
       from its operating point (0.11 dB low before). In the seed-100
       experiment repeated on the eight-phase design the model is never
       more than one code above the loop, but still above it in six of ten
       samples: the loop's det - det_ref stands 0.09 to 0.70 mV above the
       model's at every strobe, with and without mismatch, a level shift
       of the detector with the LO running that the deck at rest does not
       see (model notes, Failures).
     - partly fixed
     - code_match_mismatch (within one code) over the three mismatch samples
       of the closed loop at typical (robustness configuration); the
       one-sided part in signoff/pending (model_detector_level).
   * - 27
     - The LO duty and LO buffer stability rows were judged on schematics
       with estimated loads (10 and 30 fF against about 89 fF extracted).
     - The chain bench reads the duty of all eight phases at the switches
       inside the extracted core (50.12 to 50.20 % at typical); the LO
       buffer's loop bench and the mixer bench carry 89 fF on each LO net,
       the extracted figure (lobuf_loop at typical: 57.87 degrees,
       schematic).
     - fixed
     - lo_duty_min and lo_duty_max (48 to 52 %) at every corner in the
       chain bench, lobuf_stability at every corner.
   * - 28
     - CI did not fit a 2-core machine.
     - See case 23. make test prints the user and system time of the whole
       run at its end. The clean-clone CI run at 298050e took 358.5 CPU
       minutes (3024 s on 8 cores), twice the 180 minutes: 56 model
       characterisations of 110 to 120 CPU s and eleven closed loops of
       2.7 us carry most of it. On a 2-core machine that is about three
       hours, beyond CI's 120 minutes.
     - open
     - the CPU line of make test; signoff/pending rows cpu_budget and
       characterisation_time.

Fifth review: test cost and bias matching
-----------------------------------------

The landed Q path, the plan for the test cost and the plan for the bias chain's matching were
reviewed against a clean-clone CI run at 241a5e7 with every ngspice run timed, a contention
test of one characterisation deck, lna_ac over ten mismatch samples, and the chain bench and
closed loop at two fresh crossings. Cases 30, 33, 34 and 36 concern the test cost. Cases 29,
31, 32 and 35 concern the bias chain and the IF stage, and their rows are now built (rf_bias,
spread and if_step benches); the rows still missed stand in signoff/pending with their figures.

.. list-table::
   :header-rows: 1
   :widths: 4 28 30 14 24

   * - No.
     - Failing case
     - Fix
     - State
     - Covered by
   * - 29
     - Mismatch of the bias chain uses up the trim range: in the three mismatch samples of
       the CI run the LNA's gain stood -0.33, +0.96 and -0.55 dB from its value without
       mismatch, the mixer's +0.01, +0.48 and +0.23 dB, and the spread search ended at codes
       1 to 13.
     - The bias cell has mult on every m= group, a pair of 4 by 8 um units and mirror
       units 12 um long (branch sigma 0.87 % and 0.88 % over 30 samples, 4.98 % and 4.85
       % before, bias notes). The mixer's turn-round mirrors are long devices in common
       centroid. A 48-finger LNA replica met its row but its current ratio to xm1
       follows the supply through the cascode node, which sent the slow_cold search to
       code 14 and 15, so it was taken out again (LNA notes); a replica that holds its
       drain at xm1's drain voltage is the next step.
     - mixer fixed, LNA open
     - rf_bias_lna, rf_bias_mixer_i and rf_bias_mixer_q (rf_bias, 30 samples at typical,
       +-8 % at 3 sigma) and spread_code_margin (codes 2 to 13 in all 27 spread cases)
       in signoff/veesub.toml; the missed ones in signoff/pending with their figures.
   * - 30
     - make test could not land on a 2-core machine: 440.8 CPU min and 61 min on 8 cores,
       with up to 31 ngspice runs on 8 cores.
     - The configurations run one after another, each with every core, and every command
       bench runs its decks one at a time. The receiver settles within 100 ns of its LO
       starting, so the characterisation reads its gain from 100 ns and the closed loop
       starts its search at 100 ns. One gain transient a characterisation (case 36).
     - fixed where the test cost note says so
     - make test prints each configuration's wall time and its CPU time; the measured
       figures of the 8-core run and of the clean-clone run under taskset -c 0,1 are in the
       test cost notes and in signoff/pending where a target is missed.
   * - 31
     - At ss, 1.7 V, 27 C with res low and cap high the IF stage runs out of headroom: a
       1 dB IF tone step reads 0.936 dB, IF common mode 0.926 V.
     - PMOS sources in the IF stage carry about 37 % of the load current, so the load
       drop no longer takes the pair out of saturation (IF stage notes). The
       characterisation's detector deck holds the LO with one switch path of each mixer
       half on, so the IF stages sit near their running operating point at every corner
       (model notes).
     - fixed
     - if_step_crossing (if_step, 1 dB within 0.05 dB, mixer idle and running) at ss,
       1.7 V, 27 C, res low, cap high in signoff/robustness.toml: 0.848 dB before the
       change, 0.993 dB after (IF stage notes).
   * - 32
     - The drift after trim breaks its +-0.5 dB share: +0.77 and -0.87 dB at mid codes at
       fast_hot.
     - The spread bench prints the drift (spread_drift). The IF stage's load relief (case
       31) took the fast corner's drift back inside the share: the drift spans -0.52 to
       +0.38 dB over the 27 spread cases in the clean-clone run at 5b7f2ca, against -0.86 to
       -0.96 dB at fast_hot and 85 C in a spread run of the design before this
       stop's circuit changes (signoff sim, 2026-12-25).
     - met in that run
     - spread_drift (printed, stretch) in signoff/veesub.toml; the +-0.55 dB share is not a
       row of its own.
   * - 33
     - The test-cost targets lay below their floors: the search alone takes 2.035 us and a
       gain deck costs about 0.19 CPU s a nanosecond.
     - The targets are ratios to the landed decks, timed on the same machine. The closed
       loop starts at 100 ns and stops 300 ns after done (2.45 us, 2.7 us before), and the
       calibration bench at typical runs the test_en loop after its own, so make test holds
       10 closed loops instead of 11.
     - fixed, figures in the test cost notes
     - test_en_code on the calibration bench at typical; the timed decks in the test cost
       notes.
   * - 34
     - The gain transient cannot correct the model's detector balance: the IF common-mode
       step when the LO starts leaves det - det_ref 0.8 to 1.9 mV high between 100 and
       200 ns, and a fresh sample at slow_cold (seed 200) ended the loop at code 13 and the
       model's search at code 15.
     - Dropped. A reset-and-strobe cycle with the LO running would add about 300 ns to every
       characterisation.
     - open
     - model_detector_level in signoff/pending, with the slow_cold case; code_match and
       code_match_mismatch (within one code) are rows.
   * - 35
     - Replicas alone cannot meet the bias match rows: the beta multiplier's pair, written
       m= without mult=, simulates with one unit's mismatch (trim_table over 30 samples: the
       mixer branch's sigma 4.98 % as written, 2.81 % with mult on the pair), and a deck at
       rest reads no mixer current.
     - mult on every m= copy of a kit device, the pair, mirrors and replicas sized for
       matching, and the rf_bias bench holding one switch path of each mixer half on
       (benches/rf_bias.tcl, which reads the LNA's current in its source coil and the
       mixer's in the lower switch of each half's conducting path, with the sample's
       mismatch and again with it switched off).
     - mixer fixed, LNA open
     - rf_bias_lna, rf_bias_mixer_i and rf_bias_mixer_q in signoff/veesub.toml.
   * - 36
     - An evaluation transient at the search code would make the model-agreement row compare
       the transistors with themselves.
     - The gain transient runs at the fixed code 8 at every temperature, and the model
       carries it to any code by the ratio of small-signal gains from operating points of
       the whole receiver at every code, with the LO held (model notes).
     - fixed
     - model_agreement at every corner; the datasheet's trim sweep prints the model less the
       transistors at codes 0, 4, 8, 12 and 15 (model notes).
