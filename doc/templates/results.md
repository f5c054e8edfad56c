## Results

<!-- Results and Status are filled by tools/results_docs.py from doc/templates and the named test run. -->

Every figure below is from one clean-clone `.ci/run` on a 2-core share of a design machine (`taskset -c 0,1 bash .ci/run`) on {DATE} at commit {COMMIT}: `make test`, that is the measurement tests, then `signoff run` on signoff/core.toml, signoff/robustness.toml and signoff/veesub.toml one after another. @RUNLINE@ Source says what was simulated. "Extracted" means the drawn core (lna, mixer, lobuf and their wiring, with both mixer halves and all eight LO buffer chains) from its merged-finger extraction, with the two IF stages, bias, detector and comparator as schematics; signoff's own tables call these rows schematic because some blocks in them are. "Model" is the real-number model (model/), characterised in the same run from transistor simulations of the same netlist at the row's corner, temperature and mismatch sample. The chain bench applies the code that the model's search finds at 27 C at the corner's process and supply ({p:chain,typical,trim_code|.0f}, {p:chain,slow_cold,trim_code|.0f} and {p:chain,fast_hot,trim_code|.0f}); the calibration bench applies the code that sar_trim finds in the same transient. doc/datasheet.rst holds every row.

| Row | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Conversion gain (I), high gain, worse band edge | at least 15 dB | {v:veesub,conv_gain_hg,typical|.2f} dB | {v:veesub,conv_gain_hg,slow_cold|.2f} dB | {v:veesub,conv_gain_hg,fast_hot|.2f} dB | extracted, chain |
| Conversion gain after the on-chip trim search | at least 15 dB | {v:veesub,function_corners,typical|.2f} dB (code {v:veesub,trim_code_margin,typical|.0f}) | {v:veesub,function_corners,slow_cold|.2f} dB (code {v:veesub,trim_code_margin,slow_cold|.0f}) | {v:veesub,function_corners,fast_hot|.2f} dB (code {v:veesub,trim_code_margin,fast_hot|.0f}) | extracted, calibration |
| Gain step, high to low gain | 10 dB +- 2 dB | {v:veesub,lg_step,typical|.2f} dB | {v:veesub,lg_step,slow_cold|.2f} dB | {v:veesub,lg_step,fast_hot|.2f} dB | extracted, chain |
| LNA noise figure, worst over the band (estimate from .noise) | at most 5 dB | {v:veesub,lna_nf,typical|.2f} dB | {v:veesub,lna_nf,slow_cold|.2f} dB | {v:veesub,lna_nf,fast_hot|.2f} dB | extracted, lna_ac |
| S11, high gain, worst over the band | at most -8 dB | {v:veesub,s11_hg,typical|.1f} dB | {v:veesub,s11_hg,slow_cold|.1f} dB | {v:veesub,s11_hg,fast_hot|.1f} dB | extracted, lna_ac |
| S11, low gain, worst over the band | printed | {v:veesub,s11_lg,typical|.1f} dB | {v:veesub,s11_lg,slow_cold|.1f} dB | {v:veesub,s11_lg,fast_hot|.1f} dB | extracted, lna_ac |
| S11 of the core alone with bench coils | at most -8 dB | {v:core,s11_core,typical|.1f} dB | {v:core,s11_core,slow_cold|.1f} dB | {v:core,s11_core,fast_hot|.1f} dB | extracted, core_ac |
| Supply power, high gain, receiving, I and Q paths | at most 24 mW | {v:veesub,power,typical|.1f} mW | ({p:chain,slow_cold,power_mw|.1f} mW, printed) | ({p:chain,fast_hot,power_mw|.1f} mW, printed) | extracted, chain |
| Trimmed gain against 21 dB, -40, 27 and 85 C, 3 mismatch samples | +-1.5 dB | {lo:veesub,trimmed_spread,typical |+.2f} to {hi:veesub,trimmed_spread,typical |+.2f} dB | {lo:veesub,trimmed_spread,slow_cold |+.2f} to {hi:veesub,trimmed_spread,slow_cold |+.2f} dB | {lo:veesub,trimmed_spread,fast_hot |+.2f} to {hi:veesub,trimmed_spread,fast_hot |+.2f} dB | model, spread |
| Untrimmed gain against 21 dB, same cases | printed | {lo:veesub,untrimmed_spread,typical |+.2f} to {hi:veesub,untrimmed_spread,typical |+.2f} dB | {lo:veesub,untrimmed_spread,slow_cold |+.2f} to {hi:veesub,untrimmed_spread,slow_cold |+.2f} dB | {lo:veesub,untrimmed_spread,fast_hot |+.2f} to {hi:veesub,untrimmed_spread,fast_hot |+.2f} dB | model, spread |
| Model less transistor gain, magnitude | at most 1 dB | {v:veesub,model_agreement,typical|.2f} dB | {v:veesub,model_agreement,slow_cold|.2f} dB | {v:veesub,model_agreement,fast_hot|.2f} dB | model and extracted, chain |
| IIP3, high gain (stretch) | at least -16 dBm | {v:veesub,iip3,typical|.1f} dBm | {v:veesub,iip3,slow_cold|.1f} dBm | {v:veesub,iip3,fast_hot|.1f} dBm | model, chain |
| Bias settling after the supply ramp | at most 10 us | {v:veesub,bias_startup,typical|.2f} us | {v:veesub,bias_startup,slow_cold|.2f} us | {v:veesub,bias_startup,fast_hot|.2f} us | schematic, bias_startup |
| Bias loop gain, peak | at most -2 dB | {v:veesub,bias_stability,typical|.2f} dB | {v:veesub,bias_stability,slow_cold|.2f} dB | {v:veesub,bias_stability,fast_hot|.2f} dB | schematic, bias_loop |
| Trim search testbench failures, unknown outputs after reset | 0, 0 | {v:veesub,sar_bench,typical|.0f}, {v:veesub,sar_reset,typical|.0f} | | | logic, sar |
| Setup and hold slack, slow and fast corners, 5% derate; routing violations | at least 0 ns; 0 | {v:veesub,flow_setup,typical|.2f} ns, {v:veesub,flow_hold,typical|.3f} ns; {v:veesub,flow_violations,typical|.0f} | | | layout, flow |
| DRC errors, LVS of the core | 0, match | 0, match (149 devices) | | | layout, signoff/core.toml |

The Q path, project rows from the same run (the locked rows above stay on the I path):

| Row | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Q conversion gain, high gain, worse band edge | at least 15 dB | {v:veesub,conv_gain_q,typical|.2f} dB | {v:veesub,conv_gain_q,slow_cold|.2f} dB | {v:veesub,conv_gain_q,fast_hot|.2f} dB | extracted, chain |
| Q over I gain error, worse band edge | +-0.25 dB | {v:veesub,iq_gain_error,typical|.3f} dB | {v:veesub,iq_gain_error,slow_cold|.3f} dB | {v:veesub,iq_gain_error,fast_hot|.3f} dB | extracted, chain |
| Q phase less 90 degrees ahead of I, worse band edge | +-1.5 deg | {v:veesub,iq_phase_error,typical|.2f} deg | {v:veesub,iq_phase_error,slow_cold|.2f} deg | {v:veesub,iq_phase_error,fast_hot|.2f} deg | extracted, chain |
| Image rejection with an ideal complex filter, sign kept, worse band edge | at least 32 dB | {v:veesub,image_rejection,typical|.1f} dB | {v:veesub,image_rejection,slow_cold|.1f} dB | {v:veesub,image_rejection,fast_hot|.1f} dB | extracted, chain |
| Image rejection in the closed loop's receive window, 3 mismatch samples at typical | at least 28 dB | {lo:robustness,irr_mismatch,typical|.1f} to {hi:robustness,irr_mismatch,typical|.1f} dB | | | extracted, calibration (robustness) |
| LO duty of all eight phases at the switches inside the core, worse band edge | 48 to 52% | {v:veesub,lo_duty_min,typical|.2f} to {v:veesub,lo_duty_max,typical|.2f}% | {v:veesub,lo_duty_min,slow_cold|.2f} to {v:veesub,lo_duty_max,slow_cold|.2f}% | {v:veesub,lo_duty_min,fast_hot|.2f} to {v:veesub,lo_duty_max,fast_hot|.2f}% | extracted, chain |
| IF stage phase at 10 MHz, I and Q (Q loaded by the copy of the rectifier) | printed | {v:veesub,if_phase_i,typical|.2f}, {v:veesub,if_phase_q,typical|.2f} deg | {v:veesub,if_phase_i,slow_cold|.2f}, {v:veesub,if_phase_q,slow_cold|.2f} deg | {v:veesub,if_phase_i,fast_hot|.2f}, {v:veesub,if_phase_q,fast_hot|.2f} deg | extracted, chain |
| Q over I gain and phase error of the mixer bench (schematics, 89 fF on each LO net) | +-0.25 dB, +-1.5 deg | {v:veesub,mixer_iq_gain,typical|.4f} dB, {v:veesub,mixer_iq_phase,typical|.4f} deg | {v:veesub,mixer_iq_gain,slow_cold|.4f} dB, {v:veesub,mixer_iq_phase,slow_cold|.4f} deg | {v:veesub,mixer_iq_gain,fast_hot|.4f} dB, {v:veesub,mixer_iq_phase,fast_hot|.4f} deg | schematic, mixer_tran |

The image tone itself (2 f_LO - 10 MHz, `signoff sim signoff/robustness.toml image --corner typical`, outside CI, 2026-12-24, extracted core before the mixer's bias replica was enlarged, code 8) gave 56.33 dB of rejection with an ideal complex filter, against 53.38 dB computed from the wanted tone's I/Q errors (doc/notes/mixer.rst).

Other project rows, from the same run:

| Row | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Receiver settling after the LO starts: gain within 0.05 dB, IF common mode within 2 mV, worse band edge | at most 100 ns | {v:veesub,receiver_settling,typical|.0f} ns | {v:veesub,receiver_settling,slow_cold|.0f} ns | {v:veesub,receiver_settling,fast_hot|.0f} ns | extracted, chain |
| Closed-loop gain less the reference's gain (21.15 dB) | -0.50 to +0.05 dB | {v:veesub,calibration_error,typical|.3f} dB | {v:veesub,calibration_error,slow_cold|.3f} dB | {v:veesub,calibration_error,fast_hot|.3f} dB | extracted, calibration |
| Closed-loop code less the model's code at the same corner | -1 to +1 | {v:veesub,code_match,typical|.0f} | {v:veesub,code_match,slow_cold|.0f} | {v:veesub,code_match,fast_hot|.0f} | extracted and model, calibration |
| The same under mismatch, 3 samples at typical | -1 to +1 | {v:robustness,code_match_mismatch,typical sample 1|.0f}, {v:robustness,code_match_mismatch,typical sample 2|.0f}, {v:robustness,code_match_mismatch,typical sample 3|.0f} | | | extracted and model, calibration (robustness) |
| Code found by the closed loop at the corner's own temperature, distance from the ends (the trim is set at 27 C, and at the fast corner's calibration condition, ff, 1.9 V, 27 C, res and cap low, the loop ends below code 2, failing, and mismatch can take the search to either end of the trim) | codes 2 to 13 | {v:veesub,trim_code_margin,typical|.0f} | {v:veesub,trim_code_margin,slow_cold|.0f} | {v:veesub,trim_code_margin,fast_hot|.0f} | extracted, calibration |
| Code with test_en = 1 less code with test_en = 0 | 0 | {v:veesub,test_en_code,typical|.0f} | | | extracted, calibration |
| Smallest model gain step between codes | at least 0.15 dB | {v:veesub,model_trim_monotonic,typical|.3f} dB | | | model, model |
| Closed loop under mismatch, 3 samples at typical | -0.85 to +0.40 dB | {v:robustness,calibration_mismatch,typical sample 1|+.3f}, {v:robustness,calibration_mismatch,typical sample 2|+.3f}, {v:robustness,calibration_mismatch,typical sample 3|+.3f} dB | | | extracted, calibration (robustness) |
| Detector balance, worst of steady, 10 mV common-mode steps and 1 dB previous bits, 3 mismatch samples | +-0.35 dB | {lo:veesub,detector_balance,typical|+.3f} to {hi:veesub,detector_balance,typical|+.3f} dB | | | schematic, det_balance |
| Detector balance, same, without mismatch | +-0.35 dB | {v:veesub,detector_balance_corners,typical|.3f} dB | {v:veesub,detector_balance_corners,slow_cold|.3f} dB | {v:veesub,detector_balance_corners,fast_hot|.3f} dB | schematic, det_balance |
| Detector and comparator threshold, 3 sigma of 30 mismatch samples, both inputs driven in phase from 100 ohm sources (with the IF stage driving, as in the receiver, the threshold moves with the IF tone's phase, and its 3 sigma range at typical falls outside the share, failing) | +-0.35 dB | {lo:veesub,threshold_mismatch,typical|+.3f} to {hi:veesub,threshold_mismatch,typical|+.3f} dB | | | schematic, threshold |
| Detector shift with test_en = 1, 10 pF and 1 Mohm on atest | +-0.05 dB | {v:veesub,detector_test_shift,typical|.3f} dB | {v:veesub,detector_test_shift,slow_cold|.3f} dB | {v:veesub,detector_test_shift,fast_hot|.3f} dB | schematic, det_test |
| Wrong comparator decisions at +-1 mV | 0 | {v:veesub,comparator_decides,typical|.0f} | {v:veesub,comparator_decides,slow_cold|.0f} | {v:veesub,comparator_decides,fast_hot|.0f} | schematic, cmp_decide |
| Smallest trim step of the branch current | at least 0.5% | {v:veesub,trim_monotonic,typical|.2f}% | {v:veesub,trim_monotonic,slow_cold|.2f}% | {v:veesub,trim_monotonic,fast_hot|.2f}% | schematic, trim_table |
| LO buffer first stage, phase margin, supply through 10 ohm, 89 fF on each LO net | at least 45 deg | {v:veesub,lobuf_stability,typical|.1f} deg | {v:veesub,lobuf_stability,slow_cold|.1f} deg | {v:veesub,lobuf_stability,fast_hot|.1f} deg | schematic, lobuf_loop |
| Final bias current after the 100 ns and 100 us ramps, of the conducting value | 0.9 to 1.1 | {v:veesub,startup_final_fast,typical|.2f} | {v:veesub,startup_final_fast,slow_cold|.2f} | {v:veesub,startup_final_fast,fast_hot|.2f} | schematic, bias_startup |
| LNA input device current under mismatch, 30 samples at typical, mean +- 3 sigma | +-8% | {lo:veesub,rf_bias_lna,typical|+.1f} to {hi:veesub,rf_bias_lna,typical|+.1f}% | | | extracted, rf_bias |
| Mixer RF current, I half, same | +-8% | {lo:veesub,rf_bias_mixer_i,typical|+.1f} to {hi:veesub,rf_bias_mixer_i,typical|+.1f}% | | | extracted, rf_bias |
| Mixer RF current, Q half, same | +-8% | {lo:veesub,rf_bias_mixer_q,typical|+.1f} to {hi:veesub,rf_bias_mixer_q,typical|+.1f}% | | | extracted, rf_bias |
| Search code of the trimmed-spread cases, the model's search at 27 C, for -40, 27 and 85 C, 3 mismatch samples | codes 2 to 13 | {lo:veesub,spread_code_margin,typical|.0f} to {hi:veesub,spread_code_margin,typical|.0f} | {lo:veesub,spread_code_margin,slow_cold|.0f} to {hi:veesub,spread_code_margin,slow_cold|.0f} | {lo:veesub,spread_code_margin,fast_hot|.0f} to {hi:veesub,spread_code_margin,fast_hot|.0f} | model, spread |
| Drift, gain at the run temperature less gain at 27 C at the search code, same cases | printed | {lo:veesub,spread_drift,typical|+.2f} to {hi:veesub,spread_drift,typical|+.2f} dB | {lo:veesub,spread_drift,slow_cold|+.2f} to {hi:veesub,spread_drift,slow_cold|+.2f} dB | {lo:veesub,spread_drift,fast_hot|+.2f} to {hi:veesub,spread_drift,fast_hot|+.2f} dB | model, spread |

@FAULTS@

At the crossing corners (signoff/robustness.toml, same run) the closed loop alone ends at code {v:robustness,trim_code_crossing,ss_hot|.0f} at ss, 1.7 V, 85 C ({v:robustness,calibration_error_crossing,ss_hot|.3f} dB under the reference's gain, outside the row's -0.50 dB and listed in signoff/pending), at code {v:robustness,trim_code_crossing,ss_cold_rc_low|.0f} at ss, 1.7 V, -40 C with res and cap low, and {v:robustness,calibration_error_crossing,ff_hot_rc_high|.3f} dB at ff, 1.9 V, 85 C with res and cap high; the comparator makes {v:robustness,comparator_decides_crossing,ff_hot_rc_high|.0f} wrong decisions at that last corner, and the LO buffer keeps {v:robustness,lobuf_stability_crossing,ff_hot_low|.1f} degrees at ff, 1.7 V, 85 C. The IF stage reads a 1 dB step of its tone as {v:robustness,if_step_crossing,ss_rc_low|.3f} dB at ss, 1.7 V, 27 C with res low and cap high (if_step, mixer idle and running, the case farther from 1 dB). After the IF stage's load relief if_step read 0.986 to 0.995 dB at the three sign-off corners and at all five crossings (signoff sim, 2026-12-25, doc/notes/crossings.rst). The other short benches were last run at the crossings before the bias cell, the IF stage and the mixer's mirrors were changed, and were not rerun there.

Conversion gain is read against the EMF of the 50 ohm source, from a DFT of the differential IF over two IF periods (200 ns) after settling, with 5 kohm parallel 2 pF across each IF output. The noise figure is an estimate from .noise of the LNA with its coils and the mixer inputs as load, with the source referred to 290 K. ngspice gives no mixer noise figure.

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. @VERDICTS@

