Bias cell
=========

Design
------

The cell is a beta multiplier with K = 4. The diode xm1 and the degenerated device xm2 are
made of the same 2 um by 2 um unit (2 and 8 units), and the 9 kohm res_high_po Rb sets
10 uA in each branch at typical. xm1 runs at 0.2 V of overdrive, which is strong enough for the
constant-gm law and keeps the loop gain below -4 dB. The pmos mirror is built from one unit, a
pfet_01v8_lvt of 1 um by 8 um carrying 0.556 uA. The lvt device is used because a mirror of
standard pfet_01v8 units needs 1.42 V of gate drive at slow_cold (1.03 V for lvt), which would
leave xm2 with 0.2 V of drain-source voltage at 1.7 V.

Every output is a whole number of mirror units. Groups are written as one kit instance with
m and mult equal to the unit count, so each group has exactly the unit ratio and the
mismatch of its averaged units.

The start-up circuit is a weak pull-up (two pfet_01v8 of 0.42 um by 8 um in series) on the
node kick, a copy of xm1 that pulls kick low once vn conducts, and xmkick, which pulls the
pmos gate line vp to vss while kick is high. In the conducting state kick sits below 10 mV
and xmkick is off.

The mixer and if branches are binary dacs of (16 + code) units of 1.5 um by 8 um (0.83 uA),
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
bias_startup    settle_fast_us 0.97      1.16      0.06
bias_startup    settle_slow_us 0         0         0
bias_loop       peak_gain_db   -4.37     -4.74     -3.97
trim_table      step_min_pct   2.776     2.777     2.776
trim_table      step_max_db    0.305     0.305     0.305
trim_table      span_db        3.72      3.73      3.72
bias_startup    ib_lna (uA)    20.2      13.7      29.6
trim_table      ib_mix code 8  20.2      13.7      29.6
bias_startup    supply (uA)    109       74        160
=============== ============== ========= ========= =========

The trim_table rows above are from the first cut with a = 28. With a = 16, trim_table at
typical gives a smallest step of 4.16%, a largest step of 0.526 dB of current (code 0 to 1)
and a span of 5.74 dB (signoff sim trim_table, typical).

The supply current includes the 80 uA that the outputs deliver at code 8. The currents follow
the constant-gm law, so they rise with temperature and fall with the poly sheet resistance. At
the typical process ib_lna is 16.7 uA at -40 C and 22.9 uA at 85 C.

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
