Characteristics
---------------

.. Characteristics and Known limits are filled by tools/results_docs.py from doc/templates and
   the test run named below.

Every figure in these tables is from one clean-clone ``.ci/run`` on a 2-core share of a design
machine (``taskset -c 0,1``) on {DATE} at commit {COMMIT} (``make test``: ``signoff run`` on
signoff/core.toml, signoff/robustness.toml and signoff/veesub.toml one after another; README
names its times and verdicts). Min, typical and max are over the three corners typical (tt, 1.8 V, 27 C), slow_cold
(ss, 1.7 V, -40 C, res and cap high) and fast_hot (ff, 1.9 V, 85 C, res and cap low), and over
the temperatures and mismatch samples that a row names. Conversion gain is read against the EMF
of the 50 ohm source, from a DFT of the differential IF over two IF periods after settling.
Source says what was simulated: "extracted" is the drawn core from its extraction (fingers
merged) with the other blocks as schematics, "schematic" is schematics alone, "model" is the
real-number model characterised from transistor runs of the same netlist, "logic" is the RTL
in Icarus and "layout" the routed logic. signoff's own tables call the extracted rows
schematic, because some blocks in them are.

Specification rows (units as in the Limit column):

============================================================= ================ ====== ================ ====== ================
Row                                                           Limit            Min    Typical          Max    Source
============================================================= ================ ====== ================ ====== ================
Conversion gain (I), high gain, worse band edge, model's code at least 15 dB   {MIN:veesub,conv_gain_hg|.2f}  {v:veesub,conv_gain_hg,typical|.2f}            {MAX:veesub,conv_gain_hg|.2f}  extracted
Conversion gain after the on-chip trim search (2.442 GHz)     at least 15 dB   {MIN:veesub,function_corners|.2f}  {v:veesub,function_corners,typical|.2f}            {MAX:veesub,function_corners|.2f}  extracted
Gain step, high to low gain                                   10 +- 2 dB       {MIN:veesub,lg_step|.2f}   {v:veesub,lg_step,typical|.2f}             {MAX:veesub,lg_step|.2f}   extracted
LNA noise figure, worst over the band (estimate from .noise)  at most 5 dB     {MIN:veesub,lna_nf|.2f}   {v:veesub,lna_nf,typical|.2f}             {MAX:veesub,lna_nf|.2f}   extracted
S11, high gain, worst over the band                           at most -8 dB    {MIN:veesub,s11_hg|.1f}  {v:veesub,s11_hg,typical|.1f}            {MAX:veesub,s11_hg|.1f}  extracted
S11, low gain, worst over the band                            printed          {MIN:veesub,s11_lg|.1f}  {v:veesub,s11_lg,typical|.1f}            {MAX:veesub,s11_lg|.1f}  extracted
S11 of the core alone, bench coils                            at most -8 dB    {MIN:core,s11_core|.1f}  {v:core,s11_core,typical|.1f}            {MAX:core,s11_core|.1f}  extracted
Supply power, high gain, receiving, I and Q (typical only)    at most 24 mW    ..     {v:veesub,power,typical|.1f}             ..     extracted
Trimmed gain against 21 dB, -40/27/85 C, 3 mismatch samples   +-1.5 dB         {MIN:veesub,trimmed_spread|+.2f}  {lo:veesub,trimmed_spread,typical |+.2f} to {hi:veesub,trimmed_spread,typical |+.2f}   {MAX:veesub,trimmed_spread|+.2f}  model
Untrimmed gain (code 8) against 21 dB, same cases             printed          {MIN:veesub,untrimmed_spread|+.2f}  {lo:veesub,untrimmed_spread,typical |+.2f} to {hi:veesub,untrimmed_spread,typical |+.2f}   {MAX:veesub,untrimmed_spread|+.2f}  model
Model less transistor gain, 2.442 GHz, magnitude              at most 1 dB     {MIN:veesub,model_agreement|.2f}   {v:veesub,model_agreement,typical|.2f}             {MAX:veesub,model_agreement|.2f}   model, extracted
IIP3, high gain, model's code (stretch)                       at least -16 dBm {MIN:veesub,iip3|.1f}  {v:veesub,iip3,typical|.1f}            {MAX:veesub,iip3|.1f}  model
Bias settling after the supply ramp                           at most 10 us    {MIN:veesub,bias_startup|.2f}   {v:veesub,bias_startup,typical|.2f}             {MAX:veesub,bias_startup|.2f}   schematic
Bias loop gain, peak                                          at most -2 dB    {MIN:veesub,bias_stability|.2f}  {v:veesub,bias_stability,typical|.2f}            {MAX:veesub,bias_stability|.2f}  schematic
Trim search testbench failures                                0                ..     {v:veesub,sar_bench,typical|.0f}                ..     logic
Unknown outputs after reset                                   0                ..     {v:veesub,sar_reset,typical|.0f}                ..     logic
Setup slack, slow and fast corners, 5% derate                 at least 0 ns    ..     {v:veesub,flow_setup,typical|.2f}            ..     layout
Hold slack, slow and fast corners, 5% derate                  at least 0 ns    ..     {v:veesub,flow_hold,typical|.3f}            ..     layout
Routing violations                                            0                ..     {v:veesub,flow_violations,typical|.0f}                ..     layout
DRC errors, LVS of the core                                   0, match         ..     0, match         ..     layout
============================================================= ================ ====== ================ ====== ================

Project rows, from the same run, the Q path first:

=========================================================================================== ================= ======= ================ ======= ================
Row                                                                                         Limit             Min     Typical          Max     Source
=========================================================================================== ================= ======= ================ ======= ================
Q conversion gain, high gain, worse band edge                                               at least 15 dB    {MIN:veesub,conv_gain_q|.2f}   {v:veesub,conv_gain_q,typical|.2f}            {MAX:veesub,conv_gain_q|.2f}   extracted
Q over I gain error, worse band edge                                                        +-0.25 dB         {MIN:veesub,iq_gain_error|.3f}  {v:veesub,iq_gain_error,typical|.3f}           {MAX:veesub,iq_gain_error|.3f}  extracted
Q phase less 90 degrees ahead of I, worse band edge (deg)                                   +-1.5 deg         {MIN:veesub,iq_phase_error|.3f}  {v:veesub,iq_phase_error,typical|.3f}           {MAX:veesub,iq_phase_error|.3f}  extracted
Image rejection, ideal complex filter, sign kept, worse band edge                           at least 32 dB    {MIN:veesub,image_rejection|.2f}   {v:veesub,image_rejection,typical|.2f}            {MAX:veesub,image_rejection|.2f}   extracted
Image rejection in the receive window, 3 mismatch samples (typical)                         at least 28 dB    {MIN:robustness,irr_mismatch|.2f}   ..               {MAX:robustness,irr_mismatch|.2f}   extracted
LO duty of all eight phases inside the extracted core                                       48 to 52%         {MIN:veesub,lo_duty_min|.2f}%  {v:veesub,lo_duty_min,typical|.2f} to {v:veesub,lo_duty_max,typical|.2f}%  {MAX:veesub,lo_duty_max|.2f}%  extracted
Receiver settling after the LO starts, worse band edge (ns)                                 at most 100 ns    {MIN:veesub,receiver_settling|.0f}      {v:veesub,receiver_settling,typical|.0f}               {MAX:veesub,receiver_settling|.0f}      extracted
IF stage phase at 10 MHz, I then Q (deg)                                                    printed           {MIN:veesub,if_phase_i|.2f}  {v:veesub,if_phase_i,typical|.2f}, {v:veesub,if_phase_q,typical|.2f}   {MAX:veesub,if_phase_i|.2f}  extracted
Q over I gain error of the mixer bench (89 fF LO loads)                                     +-0.25 dB         {MIN:veesub,mixer_iq_gain|.4f}  {v:veesub,mixer_iq_gain,typical|.4f}           {MAX:veesub,mixer_iq_gain|.4f}  schematic
Q phase error of the mixer bench (deg)                                                      +-1.5 deg         {MIN:veesub,mixer_iq_phase|.4f} {v:veesub,mixer_iq_phase,typical|.4f}          {MAX:veesub,mixer_iq_phase|.4f}  schematic
Closed-loop gain less the reference's 21.15 dB                                              -0.50 to +0.05 dB {MIN:veesub,calibration_error|.3f}  {v:veesub,calibration_error,typical|.3f}           {MAX:veesub,calibration_error|.3f}  extracted
Closed-loop code less the model's code, same corner                                         -1 to +1          {MIN:veesub,code_match|.0f}       {v:veesub,code_match,typical|.0f}                {MAX:veesub,code_match|.0f}       extracted, model
The same, 3 mismatch samples (typical)                                                      -1 to +1          {MIN:robustness,code_match_mismatch|.0f}       ..               {MAX:robustness,code_match_mismatch|.0f}       extracted, model
Code found by the closed loop, at the corner's own temperature                              2 to 13           {MIN:veesub,trim_code_margin|.0f}       {v:veesub,trim_code_margin,typical|.0f}                {MAX:veesub,trim_code_margin|.0f}       extracted
Code with test_en = 1 less code with test_en = 0                                            0                 ..      {v:veesub,test_en_code,typical|.0f}                ..      extracted
Closed loop under mismatch, 3 samples, typical                                              -0.85 to +0.40 dB {MIN:robustness,calibration_mismatch|+.3f}  ..               {MAX:robustness,calibration_mismatch|+.3f}  extracted
Smallest model gain step between codes (typical)                                            at least 0.15 dB  ..      {v:veesub,model_trim_monotonic,typical|.3f}            ..      model
Detector balance, 3 mismatch samples (typical)                                              +-0.35 dB         {MIN:veesub,detector_balance|+.3f}  ..               {MAX:veesub,detector_balance|+.3f}  schematic
Detector balance without mismatch                                                           +-0.35 dB         {MIN:veesub,detector_balance_corners|.3f}   {v:veesub,detector_balance_corners,typical|.3f}            {MAX:veesub,detector_balance_corners|.3f}   schematic
Detector and comparator threshold, 100 ohm inputs in phase, 3 sigma of 30 samples (typical) +-0.35 dB         {MIN:veesub,threshold_mismatch|+.3f}  ..               {MAX:veesub,threshold_mismatch|+.3f}  schematic
Detector shift with test_en = 1, 10 pF and 1 Mohm on atest                                  +-0.05 dB         {MIN:veesub,detector_test_shift|.3f}   {v:veesub,detector_test_shift,typical|.3f}            {MAX:veesub,detector_test_shift|.3f}   schematic
Wrong comparator decisions at +-1 mV                                                        0                 {MIN:veesub,comparator_decides|.0f}       {v:veesub,comparator_decides,typical|.0f}                {MAX:veesub,comparator_decides|.0f}       schematic
Smallest trim step of the branch current                                                    at least 0.5%     {MIN:veesub,trim_monotonic|.2f}%   {v:veesub,trim_monotonic,typical|.2f}%            {MAX:veesub,trim_monotonic|.2f}%   schematic
Largest trim step, span of the branch current                                               printed           ..      {v:veesub,trim_step_max,typical|.2f} dB, {v:veesub,trim_span,typical|.2f} dB ..      schematic
LO buffer first stage phase margin, supply through 10 ohm, 89 fF                            at least 45 deg   {MIN:veesub,lobuf_stability|.1f}    {v:veesub,lobuf_stability,typical|.1f}             {MAX:veesub,lobuf_stability|.1f}    schematic
Final bias current after 100 ns and 100 us ramps, of the conducting value                   0.9 to 1.1        {MIN:veesub,startup_final_fast|.2f}    {v:veesub,startup_final_fast,typical|.2f}             {MAX:veesub,startup_final_fast|.2f}    schematic
LNA input current, mean +- 3 sigma of 30 samples (typical, %)                               +-8%              {lo:veesub,rf_bias_lna,typical|<+7.1f} {K:..|<16} {hi:veesub,rf_bias_lna,typical|<+7.1f} extracted
Mixer RF current, I half, same (%)                                                          +-8%              {lo:veesub,rf_bias_mixer_i,typical|<+7.1f} {K:..|<16} {hi:veesub,rf_bias_mixer_i,typical|<+7.1f} extracted
Mixer RF current, Q half, same (%)                                                          +-8%              {lo:veesub,rf_bias_mixer_q,typical|<+7.1f} {K:..|<16} {hi:veesub,rf_bias_mixer_q,typical|<+7.1f} extracted
Search code of the 27 trimmed-spread cases, model's search at 27 C                          2 to 13           {MIN:veesub,spread_code_margin|<7.0f} {K:..|<16} {MAX:veesub,spread_code_margin|<7.0f} model
Drift from 27 C at the search code, same cases (dB)                                         printed           {MIN:veesub,spread_drift|<+7.2f} {K:..|<16} {MAX:veesub,spread_drift|<+7.2f} model
IF stage 1 dB step, ss, 1.7 V, 27 C, res low, cap high (dB)                                 0.95 to 1.05 dB   {K:..|<7} {v:robustness,if_step_crossing,ss_rc_low|<16.3f} {K:..|<7} schematic
=========================================================================================== ================= ======= ================ ======= ================

Where a row holds at one corner only, the typical column carries it, and ".." marks a column
that the row does not have. Min and max are over the three corners, typical the typical corner;
for the spread and mismatch rows the typical column gives the range at the typical corner. The
supply power is judged at typical; the same run printed {p:chain,slow_cold,power_mw|.1f} mW at slow_cold and {p:chain,fast_hot,power_mw|.1f} mW at
fast_hot. The closed-loop rows under mismatch and at the crossing corners are in the robustness
configuration: the loop alone ends at code {v:robustness,trim_code_crossing,ss_hot|.0f} at ss, 1.7 V, 85 C ({v:robustness,calibration_error_crossing,ss_hot|.3f} dB, outside the row's
-0.50 dB and listed in signoff/pending), at code {v:robustness,trim_code_crossing,ss_cold_rc_low|.0f} at ss, 1.7 V, -40 C with res and cap low,
and {v:robustness,calibration_error_crossing,ff_hot_rc_high|.3f} dB from the reference's gain at ff, 1.9 V, 85 C with res and cap high. The image
tone itself gave 56.33 dB of rejection at typical against 53.38 dB from the wanted tone's
errors (image bench, outside CI, 2026-12-24, before the mixer's bias replica was enlarged,
mixer notes).

The threshold row drives both detector inputs in phase from 100 ohm sources. In the receiver
the IF stage drives if_p and if_n, and the IF tone's phase against the reference is arbitrary.
With the IF stage driving, the threshold moves with that phase, and its 3 sigma range over
mismatch at typical falls outside the +-0.35 dB share, so the share is failing there (Known
limits).

The closed-loop code row runs at each corner's own temperature (85 C at fast_hot, -40 C at
slow_cold), where the trim is never set, and the spread row's codes come from the model's
search at 27 C. At the fast corner's calibration condition (ff, 1.9 V, 27 C, res and cap low)
the closed loop ends below code 2, failing the window of codes 2 to 13, and mismatch can take
the search to either end of the trim (Known limits).

The trim code of the chain rows is the one that the model's search at 27 C gives at the
corner's process and supply ({p:chain,typical,trim_code|.0f}, {p:chain,slow_cold,trim_code|.0f} and {p:chain,fast_hot,trim_code|.0f} in the run above). The trimmed spread is the model's gain at -40, 27 and 85 C with
that code, against the 21 dB target, over three mismatch samples at each corner.

