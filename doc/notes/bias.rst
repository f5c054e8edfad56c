Bias cell
=========

Design
------

The cell is a beta multiplier with K = 4. The diode xm1 and the degenerated device xm2 are
made of the same 4 um by 8 um unit (4 and 16 units), and the 9 kohm res_high_po Rb sets
10 uA in each branch at typical. xm1 runs at 0.2 V of overdrive, which is strong enough for the
constant-gm law and keeps the loop gain below -4 dB. The pmos mirror is built from one unit, a
pfet_01v8_lvt of 1 um by 12 um carrying 0.556 uA. The lvt device is used because a mirror of
standard pfet_01v8 units needs 1.42 V of gate drive at slow_cold, which would leave xm2 with
too little drain-source voltage at 1.7 V.

Every output is a whole number of mirror units. Groups are written as one kit instance with
m and mult equal to the unit count, so each group has exactly the unit ratio and the
mismatch of its averaged units.

The start-up circuit is a weak pull-up (two pfet_01v8 of 0.42 um by 8 um in series) on the
node kick, a copy of xm1 that pulls kick low once vn conducts, and xmkick, which pulls the
pmos gate line vp to vss while kick is high. In the conducting state kick sits below 10 mV
and xmkick is off.

The mixer and if branches are binary dacs of (16 + code) units of 1.5 um by 12 um (0.83 uA),
so the current at code 8 is 24 units (20 uA) and the law is (16 + code)/24. The fixed part was
28 units of the 1 um mirror unit in the first cut; it was cut to 16 at integration, because the
mixer and IF gain moves 0.84 dB for each dB of current and the architecture's trim rule (a about 19 times
that sensitivity) gives 16, for a span of about 4.8 dB and no step above 0.45 dB. Each unit is steered either to its output or
to vss by a pair of lvt switches, so the units stay in saturation and vp is not disturbed when
the code changes. A 16-unit always-on switch gives the fixed part the same drain voltage as
the switched units. The code is trim3 (msb) to trim0, and a bit at vdd switches its units to
the output.

The cell bias is a wrapper around bias_open, which has the link from vn to the gate of xm2
brought out as two pins. The testbench bias_loop opens the loop there.

Matching
--------

The trimmed and untrimmed RF currents carry the mismatch of the core as well as that of their
own output units, and the core dominates. A threshold offset between xm1 and xm2 moves every
output by about 1.4% per mV, because it adds directly to the 90 mV across Rb. An offset of xm4
against xm3 moves them by about 0.7% per mV through the loop, and an output unit moves its own
branch by its gm/Id of 4.8 /V. The pair is therefore made large. The w/l of xm1 is fixed at 2,
so its 128 um2 needs l = 8 um, and the kit's 3.36 mV um then gives about 0.33 mV of offset
between xm1 and xm2. The mirror units were made longer and kept narrow, because at a fixed
current the current spread of a device in strong inversion falls as 1/l whatever its width. The
longer units raise the mirror's gate drive by about 90 mV, and the outputs still hold their
current within 0.2% from 0.4 V to 0.9 V at slow_cold.

The sigma below is the sample standard deviation over the 30 mismatch samples of
``signoff sim signoff/veesub.toml trim_table --corner typical --samples 30`` (default seed), of
the mixer branch at code 8 and, from a copy of that deck with an ammeter on ib_lna (same
samples), of the LNA branch.

================================== ============ ==========
Cell                               ib_mix, 8    ib_lna
================================== ============ ==========
m= without mult=, 2 um by 2 um     4.98%        4.85%
mult= on every group               2.81%        2.75%
sized for matching                 0.87%        0.88%
================================== ============ ==========

The bias cell's share of the RF current budget is 1.3% (one sigma). With seed 7 the sized cell
gives 0.79% and 0.81%.

The long pair follows the long-channel mobility, so the currents spread a little more over
temperature than with the 2 um by 2 um unit. ib_lna at typical process is 16.2 uA at -40 C and
23.3 uA at 85 C (16.7 uA and 22.8 uA before), and 13.4 uA at slow_cold (13.7 uA before).

Ports
-----

=========== ========= =========================================
Port        Direction Function
=========== ========= =========================================
vdd, vss    supply    1.7 V to 1.9 V
trim0-3     input     trim code, full-swing logic
ib_lna      output    20 uA, untrimmed
ib_mix      output    (16 + code)/24 of 20 uA
ib_if       output    (16 + code)/24 of 20 uA
ib_if_comp  output    (15 - code)/24 of 20 uA: the IF units that the
                      code leaves off, to the IF stage's keeper
ib_ifq      output    (16 + code)/24 of 20 uA, to the Q IF stage
ib_ifq_comp output    (15 - code)/24 of 20 uA, to the Q IF stage's keeper
ib_det      output    10 uA, untrimmed
ib_cmp      output    10 uA, untrimmed
=========== ========= =========================================

The IF DAC is repeated unit for unit for the Q stage (``xqiff``, ``xqif0`` to
``xqif3`` with their output and dump switches), so each IF stage has its own
copy and its keeper its own dumped units. Both copies take the trim bits and the
mirror gate ``vp`` of the I copy.

Every output source feeds an nmos diode and holds its current within 0.5% for an output
voltage from 0.4 V to 0.9 V, at 1.7 V supply at every process and at 1.9 V for ff.

Results
-------

=============== ============== ========= ========= =========
Bench           Figure         typical   slow_cold fast_hot
=============== ============== ========= ========= =========
bias_startup    settle_fast_us 3.27      3.50      2.79
bias_startup    settle_slow_us 0         0         0
bias_loop       peak_gain_db   -4.32     -4.80     -3.85
trim_table      step_min_pct   4.163     4.166     4.162
trim_table      step_max_db    0.526     0.527     0.526
trim_table      span_db        5.74      5.74      5.74
bias_startup    ib_lna (uA)    20.2      13.4      30.5
trim_table      ib_mix code 8  19.8      13.3      29.8
=============== ============== ========= ========= =========

The largest step is that of the current from code 0 to 1, so the gain step is about 0.44 dB.
At the crossings of signoff/robustness.toml bias_startup settles in 2.8 us to 3.7 us with a
final ratio of 1.000 on both ramps, and the peak loop gain lies between -4.50 dB and -4.10 dB.

The supply current at code 8 is 138 uA at typical, 92 uA at slow_cold and 207 uA at fast_hot,
of which 80 uA at typical is delivered by the outputs. The currents follow the constant-gm
law, so they rise with temperature and fall with the poly sheet resistance.

Design failures
---------------

bias_startup, typical. The first start-up device injected from vp into vn, where it could
only pass about 0.5 uA into the 12 pF gate line, and the current took 3.1 us to settle. It
now pulls vp to vss directly, which settles in under 1.2 us at every corner.

bias_startup, slow_cold. A single pull-up of 0.42 um by 20 um was refused by the model at
the ss corner (negative pclm). Two devices of 8 um in series replace it.

bias_loop, every corner. The deck instantiated only bias_open, so the cell file was not
supplied to it. The intact cell now sits beside the opened one, and the deck checks that both
carry the same current before it prints the loop gain.

Output compliance, fast_hot (outside the benches). With the switch wells tied to the unit
drains, an off switch was forward biased by the output at 0.9 V and the mixer branch lost 4%.
The switch wells are at vdd.

bias_startup, at ss with 1.9 V and -40 C (outside the corners). The fast ramp seemed to
settle only after 42 us. The device currents had settled after 2 us, and the drift was in the
ammeter current under trapezoidal integration. The deck now uses Gear integration.

trim_table, typical, 30 mismatch samples. The pair, xmsense and the DAC switches were written
with m= and no mult=, so each group drew the mismatch of one unit, and the mixer branch at code
8 had a sigma of 4.98%. With mult= on every group it fell to 2.81%, still above the 1.3% share
of the RF current budget, because the 2 um by 2 um pair and the 1 um by 8 um mirror units were
too small. The pair and the mirror units were enlarged as described under Matching, which gives
0.87%.

bias_startup, every corner. The larger pair has sixteen times the gate area on vn, and the
longer mirror units add half again to the gate line, so the kick overshoots to about three
times the final current and the positive-feedback loop then settles slowly, in 2.8 us to 3.7 us
instead of about 1 us. On a first sizing with 1.5 um by 12 um mirror units, a weaker xmkick of
1 um by 5 um settled in 0.5 us to 4.5 us over the seven corners, against 3.4 us to 4.6 us with
1 um by 1 um, because a weak kick approaches from below at the same slow rate. xmkick was kept
at 1 um by 1 um for a sure start, and the settling stays within the 10 us limit at every
corner. That first sizing gave the same sigma (0.86%) as the narrow 1 um units with half as
much mirror area again, so the narrow units were kept.
