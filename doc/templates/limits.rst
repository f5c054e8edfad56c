Known limits
------------

========================================= ===================================================================
Limit                                     Reason
========================================= ===================================================================
Closed loop at ss, 1.7 V, 85 C            The loop ends at code {v:robustness,trim_code_crossing,ss_hot|.0f}, {v:robustness,calibration_error_crossing,ss_hot|.3f} dB from the reference's gain, against
                                          the row's -0.50 dB. Before the IF stage's headroom was mended it
                                          read its trial of code 12 as above the reference while the gain
                                          was 0.39 dB under it. The mend and the bias changes moved the
                                          result by about 0.05 dB.
LNA bias under mismatch                   The one-finger replica moves the input device's current by
                                          {lo:veesub,rf_bias_lna,typical|+.0f} to {hi:veesub,rf_bias_lna,typical|+.0f}% at 3 sigma (rf_bias, 30 samples) against +-8%.
                                          A wide replica met the row but followed the supply through
                                          the cascode node (LNA notes).
Detector and comparator threshold at      3 sigma of -0.43 to +0.47 dB over 30 samples (make
fast_hot                                  threshold-fast-hot, outside CI, 2026-12-24) against a share of
                                          +-0.35 dB. Twice the follower and comparator area again would be
                                          needed.
Detector and comparator threshold with    The threshold row drives both inputs in phase from 100 ohm
the IF stage driving                      sources. With the IF stage driving, as in the receiver, the
                                          threshold moves with the IF tone's phase against the reference,
                                          and its 3 sigma range over mismatch at typical falls outside the
                                          +-0.35 dB share (failing).
Trim code at the calibration temperature  The closed-loop code row runs at each corner's own temperature,
                                          85 C at fast_hot and -40 C at slow_cold, where the trim is never
                                          set. At the fast corner's calibration condition (ff, 1.9 V,
                                          27 C, res and cap low) the loop ends below code 2, failing the
                                          window of codes 2 to 13, and mismatch can take the search to
                                          either end of the trim.
Supply power away from typical            {p:chain,fast_hot,power_mw|.1f} mW at fast_hot ({p:chain,slow_cold,power_mw|.1f} mW at slow_cold) with both paths
                                          running, printed; the 24 mW row is judged at typical ({v:veesub,power,typical|.1f} mW).
IIP3                                      {v:veesub,iip3,slow_cold|.1f} dBm at slow_cold from the model, {DIFF|.1f} dB above the stretch
                                          goal. The model holds the compression measured at code 8 at
                                          every code.
Noise figure                              An estimate of the LNA alone from .noise. ngspice gives no mixer
                                          noise figure and its devices are silent in transient.
Model's search against the closed loop    The model's search ended one code above the loop in six of ten
                                          mismatch samples with seed 100 (2026-12-24) and never below it:
                                          with the LO running the detector reads about 0.4 mV (0.16 dB)
                                          more at the same IF level than the model's detector deck at rest
                                          (model notes, Failures).
Scope                                     2.4 GHz only; a 5 GHz band is not part of this IP. The two IF
                                          stages, the bias cell, the detector and the comparator are
                                          schematics; only lna, mixer and lobuf are drawn.
Test cost                                 make test takes more CPU time than the 180 minutes planned
                                          (README and doc/notes/test_cost.rst give the measured runs).
========================================= ===================================================================

Each of these is listed in signoff/pending or in the notes in doc/notes.
