## Status

The LNA, the I/Q mixer and the eight LO buffer chains are drawn as one Magic cell, core, with the mixer's I and Q halves interleaved in one common-centroid array (doc/core.png, doc/notes/layout.rst: gi 127.6 fF and gq 127.7 fF, the four common sources 85.4 to 85.6 fF, the eight LO nets 88.5 to 89.4 fF). It passes DRC and LVS (signoff/core.toml) and is simulated from its extraction in every bench that holds it: chain, lna_ac, the closed-loop calibration, the image bench and the model's characterisation. The two IF stages, the bias cell, the detector and the comparator are schematics. The whole circuit, with the trim search acting in ngspice through d_cosim, calibrates and receives on both outputs at every corner.

The receiver settles within 100 ns of its LO starting at every corner: the mixer's bias replica is 12 fingers of the RF device at 240 uA, so that it recharges vb and the RF gates quickly when the LO starts, and the RF gate resistors are 13 kohm (doc/notes/mixer.rst). The closed loop therefore starts its search 100 ns after the LO, and the model's characterisation reads its gain from 100 ns.

The real-number model (model/, doc/notes/model.rst) runs sar_trim unchanged against a receiver, detector and comparator characterised from transistor runs at each bench's own corner, temperature and mismatch sample. One gain transient at code 8 gives the stage gains, and operating points of the whole receiver at all 16 codes, with the LO held, carry them to any code. Its search at 27 C gives the chain bench its code, and it judges the trimmed spread.

sar_trim has its own self-checking testbench and reset test in Icarus (rtl/tb/, `make sar`, doc/notes/sar.rst), and is taken from its RTL to a routed and extracted sky130hd layout by the stock OpenROAD-flow-scripts flow through flow/run.tcl (`make flow`, doc/notes/flow.rst). The script prints the worst setup and hold slack over the slow and fast Liberty corners with a 5% derate, and the detailed router's violation count. The flow's LVS target is not run, because it fails as installed.

make test runs the configurations one after another, each with every core, and every command bench runs its own decks one at a time, so that no more ngspice runs are started than the machine has cores. It prints each configuration's wall time, then the failed items of every configuration again (those that signoff/pending lists marked [open]), and the run's CPU time. doc/notes/test_cost.rst gives the cost of each deck against the landed decks.

The bias chain is sized for matching. Every m= copy of a kit device in the bias cell carries mult, and the beta multiplier's pair and mirror units are large and long (doc/notes/bias.rst). The mixer's turn-round mirrors are long devices drawn in common centroid (doc/notes/mixer.rst). The rf_bias bench holds the LO with one switch path of each mixer half on and reads the LNA's and the mixer's RF currents at the operating point over 30 mismatch samples. The spread bench's search code, from the model's search at 27 C, lay within codes 2 to 13 in the run above ({MIN:veesub,spread_code_margin|.0f} to {MAX:veesub,spread_code_margin|.0f}), and the bench prints the drift from 27 C at the search code, {MIN:veesub,spread_drift|+.2f} to {MAX:veesub,spread_drift|+.2f} dB over its 27 cases, inside the plan's +-0.55 dB share since the IF stage's load relief (a spread run of the design before the bias cell, IF stage and mixer mirrors were changed read -0.86 to -0.96 dB at fast_hot and 85 C, signoff sim, 2026-12-25). The IF stage keeps its headroom with the mixer idle or running at every corner and crossing, because PMOS sources carry part of its load current (doc/notes/if_amp.rst), and the characterisation's detector deck holds the LO as the code deck does, so the IF stages sit near their running operating point.

Open items, in signoff/pending with their reasons and measured figures:

- veesub:spec:rf_bias_lna: the LNA's one-finger replica moves xm1's current by about +-40% at 3 sigma. A 48-finger replica met the row but was taken out, because its current ratio to xm1 follows the supply through the cascode node and moved the slow_cold search to codes 14 and 15 (doc/notes/lna.rst). A replica whose drain is held at xm1's drain voltage is the next step.
- robustness:spec:calibration_error_crossing: at ss, 1.7 V, 85 C the closed loop ends {v:robustness,calibration_error_crossing,ss_hot|.3f} dB from the reference's gain, against -0.50 dB. The IF headroom was mended without moving it, and the misread trial of code 12 there is still to be found.
- cpu_budget: make test took more CPU time than the plan's 180 minutes in the run above, and more wall time than its 100 minutes on 2 cores, though within CI's 120 (Results). The clean-clone run at 377a17a, with the same cells on a later session's design machine, took 262.1 CPU minutes and 136 min 31 s, beyond CI's 120. The CI run of 4fa4376, on more than 2 cores, took 310.1 CPU minutes and 4093 s and failed, most likely by the calibration bench at typical passing its former 30 minute budget, now 60 (design notes). The clean-clone run at 2eaf678 under taskset -c 0,1, with that budget, exited 0 with the same row values and took 273.6 CPU minutes and 141 min 59 s, beyond CI's 120. The 8-core figures were last measured at 25f9040: 211.8 CPU minutes and 49 min 28 s against 180 and 35 (signoff/pending, doc/notes/test_cost.rst). Ten closed loops carry about 100 CPU minutes of it.
- characterisation_time and closed_loop_time: 0.48 and 0.27 of the landed characterisation against a third and a quarter, and 0.92 of the landed closed loop against 0.9.
- model_detector_level: the model's search can end one code above the closed loop, never below it. code_match and code_match_mismatch (within one code) are met.
- detector_comparator_mult: the detector's and the comparator's bias groups are still written m= without mult=, so they simulate with one unit's mismatch; the fix waits for threshold_mismatch and det_balance to be rerun with it.
- band_5ghz: the 5 GHz band is not built.
- drawn_leaves: the IF stages, bias, detector and comparator are not drawn yet.
- threshold_fast_hot: the detector and comparator threshold misses its share at fast_hot over 30 mismatch samples (outside CI).
- threshold_if_stage: the threshold row drives both detector inputs in phase from 100 ohm sources. With the IF stage driving, as in the receiver, the threshold moves with the IF tone's phase against the reference, and its 3 sigma range over mismatch at typical falls outside the +-0.35 dB share.
- trim_code_calibration: the closed-loop code row runs at each corner's own temperature, while the trim is set at 27 C. At the fast corner's calibration condition (ff, 1.9 V, 27 C, res and cap low) the closed loop ends below code 2, outside the window of codes 2 to 13, and mismatch can take the search to either end of the trim.

The design review and its cases are in doc/design_review.rst, and the failures met on the way are in doc/design_notes.rst and the block notes in doc/notes/ (doc/notes/layout.rst for the drawn core, doc/notes/crossings.rst for the crossing corners, doc/notes/model.rst for the model, doc/notes/mixer.rst for the mixer's settling and the image tone, doc/notes/test_cost.rst for the test cost). The history of earlier runs is in doc/notes/test_cost.rst.

