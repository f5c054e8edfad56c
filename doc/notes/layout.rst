Drawn core
==========

The core cell holds the LNA, the I/Q mixer and the eight-phase LO buffer as
three subcells, with the wiring between them and the core pins. Each block is
drawn by a Tcl script for Magic from the kit's device generators
(layout/lna.tcl, layout/mixer.tcl, layout/lobuf.tcl), and layout/core.tcl
places the three and draws the connections. ``make layout`` builds the cells
in build/layout, with the flat extraction and its merged-finger netlist next to
them. ``make picture`` redraws doc/core.png from the built core.

.. image:: ../core.png

Floorplan
---------

Every block is one row of generator devices under a wiring channel. Each
device keeps the substrate or well ring that the generator draws. Its gate,
drain and source are strapped inside the device (metal1 gate bar, metal2 drain
and source straps) and brought up on metal3, 1 um apart, to a metal4 track in
the channel above the row. Wide devices have a takeoff every 8 um. The rings
are brought down on metal2 to a vss and a vdd rail (metal3) below the row, and
both rails are joined to their tracks at the left edge of the block. Device
tops are aligned. Devices stand 2 um apart, 1.2 um in the LO buffer, and two
PMOS devices side by side always 2 um apart for the well spacing.

The tracks are 0.4 um wide at a 1.6 um pitch. vss and vdd take the two lowest
tracks of every block. Matched groups with shields come next (see Matching),
then the other inner nets, each on the lowest track that its span leaves free,
so that their takeoffs stay short. Nets of one family (a0 to a315 in the LO
buffer) are placed together, so the eight chains get the same tracks. The
ports follow in a fixed order. Shield tracks are tied to vss by a metal3 drop
in the device gap just before their span, or next to the left edge of the
block. Inner nets are labelled on their tracks, so the extraction keeps their
names.

The blocks sit side by side, LNA, mixer, LO buffer, with their channels at the
same height, so vss and vdd run straight across the gaps. The LNA output
crosses the 4 um gap to the mixer through one metal3 jog. The eight LO phases
and their nine shields cross the 24 um gap between the mixer and the buffer as
nested jogs.

==========  ============  ================================================
Block       Area (um2)    Row, left to right
==========  ============  ================================================
lna         18951         dump-gate decap and driver, gate bias, xm1, xm3,
                          xm2, load resistors, tank capacitor
mixer       98947         bias mirrors, xcb, IF loads and filter
                          capacitors of both halves, xrgi, xcci, xccq,
                          xrgq, xrb, replica (xsr2, xsr1, xmr),
                          common-centroid array, LO switches
lobuf       49250         eight chains in the order 0, 45, 135, 90,
                          180, 225, 315, 270, every second one mirrored
core        223360        lna, mixer, lobuf
==========  ============  ================================================

The pins are labelled on metal4 in the core, at the start of their block
tracks, in the order of the schematic's ports: vdd, vss, in_g, deg, lna_out,
hg, ib_lna, ib_mix, lo_in0 to lo_in315, mix_ip, mix_in, mix_qp and mix_qn.
Each block also labels its own ports, so that it can be checked alone. The
core labels lo0 to lo315 on their jogs, so the extraction names the LO nets as
the schematic does and the chain bench can probe them.

Matching
--------

The mixer's RF and bias devices of both halves are drawn as halves of 15
fingers each, in one array of 16 in the order ai aq bi bq ab abq bb bbq,
then mirrored (xmai, xmaq, xmbi, xmbq, xmab, xmabq, xmbb, xmbbq). Every
device, I or Q, has its centroid at the centre of the array.

The gate tracks gi and gq share one span, from xrgi to the far end of the
array, and sit in a stack with a vss shield below, between and above them.
The four common-source tracks sai, sbi, saq and sbq share the span from the
array's first device to the last switch, in a stack of their own with shields
in the same way. vb spans the whole array. Every takeoff of a matched group
runs up 0.6 um past the group's highest track, so each has the same length
and crosses the same tracks whatever its own track. The coupling capacitors
stand mirrored about the point where the RF feed reaches the rf track
(xrgi and xcci on one side, xccq and xrgq on the other). The feed runs on its own track from the mixer's left
edge to that point, so the LNA output has the same wiring to both top plates.

The switches of the two halves are interleaved by stacks: I pair A, Q pair A,
I pair B, Q pair B for the first and then the second switch stack of each
pair. Every phase drives one upper and one lower switch. The eight LO tracks
in each block have the same span, reaching 1 um past the outer takeoffs, and
each lies between two vss shields with an empty track on either side. Every
second chain of the buffer is a mirror image of the one before, device order
and drain and source columns both, so each output stands next to one other
output. The chains are placed in the order 0, 45, 135, 90, 180, 225, 315 and
270 degrees, which gives each half of the mixer two forward and two mirrored
chains on alternate phases. What little a mirrored chain differs by then
shifts I and Q alike. In the gap every phase
has the same metal3 drop and the same metal4 length, and a shield jog on each
side.

The LNA input device (xm1) is one array of 100 fingers inside its own
substrate ring, between the bias resistor and the cascodes. The mixer's replica (xmr with its switch copies xsr1 and xsr2) stands
just left of the common-centroid array, next to the RF devices it copies.

The mixer's bias mirrors are drawn in common centroid in one dimension: xmi and
xmn are single fingers in the order xmi, xmn, xmn, xmi, and xmp2 (12 + 12
fingers) stands about xmp1 (2 fingers). Each right half is mirrored, drain and
source columns both. A 48-finger LNA replica with its mirrors was drawn the same
way and taken out again (LNA notes).

Capacitance of the matched nets, from Magic's extraction of the layout built
by ``make layout`` after the bias mirrors and replicas were redrawn
(build/layout/core_flat.spice, the same capacitors as the merged netlist, run
2026-12-25). Ground is vss. gi and gq rose by about 4 fF each from the last
table, because their span now reaches over the mixer's replica, and the LO nets
moved by 0.1 fF at most.

================  ==========  ===========  ==========================
Net               Total (fF)  Ground (fF)  Spread
================  ==========  ===========  ==========================
gi                127.6       60.9         0.1 fF (limit 5 fF)
gq                127.7       61.2
sai               85.6        45.7         0.2 fF (limit 5 fF)
sbi               85.5        45.1
saq               85.5        45.1
sbq               85.4        45.1
lo0               89.4        68.9         0.9 fF, 1.02 % (limit 2 %)
lo45              88.5        69.0
lo90              89.0        68.1
lo135             89.2        68.0
lo180             89.2        68.0
lo225             89.0        68.1
lo270             89.0        68.1
lo315             88.5        67.8
================  ==========  ===========  ==========================

The LO nets are taken at the switches, and hold the buffer's output stage, the
tracks in both blocks and the jogs. lo45 and lo315 are the lowest. Their switches
stand at the right end of the switch row, next to the edge of the mixer.

Sizes changed by the layout
---------------------------

===========  ==================  ==================  ==============================
Device       Before              Drawn               Reason
===========  ==================  ==================  ==============================
lna xm1      120 fingers         100 fingers         drawn gate and source wiring
                                                     adds about 50 fF across the
                                                     gate and lowered the match
lna xcout    25 x 25 um          23 x 23 um          0.2 pF of drawn wiring on out
                                                     lowered the tank to 2.38 GHz
mixer xcf*   one 32 x 32 um      two 30 x 17 um      the generator draws at most
                                                     30 um a side
lobuf xrs    one 270 um bar      nine folded pieces  row height; the generator's
                                                     bends leave 270.03 um
lobuf xn1,   2/0.15 um           4/0.15 um           the first stage did not swing
xp1                                                  past the second stage's
                                                     threshold with its drawn load
                                                     at ss, -40 C, res low
mixer xrb,   10 um, 30 x 30 um   2 um, 20 x 20 um    vb followed a trim step with
xcb                                                  110 ns to 150 ns
===========  ==================  ==================  ==============================

The bias mirrors and the LNA's replica were resized for matching after the
core was drawn (LNA and mixer notes), and the rows of both blocks were redrawn
for them.

The estimated wire-load capacitors left lna, mixer, lobuf and the top level,
because the extraction carries the wiring now.

Checks
------

From ``signoff run signoff/core.toml`` on the redrawn mixer bias with the one-finger LNA replica (SIGNOFF PASS,
2026-12-25):

==========  ===============  =============================  =================
Cell        DRC violations   LVS                            Wiring (fF)
==========  ===============  =============================  =================
lna         0                12 devices, 7 ports match      605
mixer       0                49 devices, 16 ports match     2289
lobuf       0                88 devices, 18 ports match     1138
core        0                149 devices, 20 ports match    4075
==========  ===============  =============================  =================

DRC is zero in the kit's KLayout deck on one thread.
s11_core (core_ac, the drawn core alone with its coils) is -24.33 dB at
typical and -24.74 to -24.33 dB over the three corners. The planted fault
lo_phases_crossed (lo90 and lo180 crossed between the buffer and the mixer) is
caught by LVS on the core.

Other nets of the same extraction:

============================  =========  ================================
Net                           Total fF   Largest parts
============================  =========  ================================
in_g                          57         vss 27, deg 14, cascode 14
deg                           59         cascode 38, in_g 14
cascode                       151        vdd 48, deg 38, dump gate 20
lna_out                       240        vss 120, gi 44, gq 43
vb                            194        vss 134
a in the eight LO chains      26 to 27   vss 10 to 12, lo_in 10
============================  =========  ================================

The 44 fF between lna_out and each RF gate is extracted at the edges of the
coupling capacitors, in parallel with them.

Extraction and run time
-----------------------

Magic extracts one device a finger, 912 transistors where the schematic has
106 (153 instances with the resistors and MIMs). The benches that simulate the
core (lna_ac, chain, calibration) read the project's own netlist,
build/layout/core_merged.spice, written by tools/merge_fingers.tcl from Magic's
flat extraction. It merges the fingers of each transistor (same model, nets,
finger width and length) into one device with nf, w, ad, as, pd and ps summed,
106 transistors in all, and keeps every capacitor, resistor and MIM as
extracted. It holds 4710 fF of wiring capacitance, the same as Magic's flat
extraction, and signoff matches it against the schematic before each run. Its
subcircuit has the core's ports in the schematic's order.

Results on the extracted core
-----------------------------

From ``signoff sim signoff/veesub.toml lna_ac --corner typical`` on the merged
netlist of the I/Q core (layout as merged at commit 6e44ed0, run 2026-12-24), with
the IF stages, bias, detector and comparator as schematics: S11 in high gain
-24.03 dB, in low gain -13.87 dB, and a noise figure of 2.52 dB (estimate from
.noise). The first I-path core gave -23.93 dB, -13.86 dB and 2.53 dB.

From ``signoff sim signoff/veesub.toml chain --corner typical`` on the same
netlist (trim code 7 from the model's search): conversion gain 20.94 dB on I and
20.92 dB on Q at the worse band edge (2.484 GHz), I/Q gain error -0.019 dB,
phase error -0.22 degrees, IRR 53.2 dB, gain step 9.70 dB and 21.2 mW. The LO
duty read on the eight extracted LO nets lies between 50.12 % and 50.20 %. The
extraction has no wire resistance, so each LO net is one node from the buffer's
output to its two switches. The schematic core gave 20.47 dB, 71.3 dB of IRR and
16.1 mW in the same bench. Of the 5.2 mW more, the eight LO nets with their shields
take about 2.8 mW by calculation (8 x 89 fF x (1.8 V)^2 x 1.216 GHz); the rest,
the wiring of the buffer's inner nets among it, was not broken down.

With the larger bias replica of commit ec8bb05 (mixer notes, Design notes),
``lna_ac`` at typical gave -24.06 dB, -13.87 dB and 2.52 dB, and ``chain`` at
typical gave code 6, 20.66 dB on I and 20.64 dB on Q, -0.022 dB, -0.20 degrees,
53.3 dB of IRR, a duty of 50.12 % to 50.20 % and 21.46 mW.

With the bias mirrors and a 48-finger LNA replica sized for matching (LNA and
mixer notes, runs of 2026-12-25 on that extraction, with the bias cell and IF
stage of main at 0b2c002; the LNA replica was then taken out again), ``lna_ac``
gave the figures below, and ``chain`` at
typical gave code 6, 20.78 dB on I and 20.76 dB on Q, a gain step of 9.74 dB,
I/Q gain error -0.021 dB, phase error -0.20 degrees, 53.4 dB of IRR, IIP3
-12.8 dBm, a duty of 50.12 % to 50.20 %, a settling time of 25 ns and
23.55 mW. The LNA's replica and its mirrors take 1.04 mA, where the one-finger
replica took 20 uA, which leaves 0.45 mW below the 24 mW limit. ``mixer_tran``
(schematic mixer) gave 11.91, 11.56 and 11.85 dB at typical, slow_cold and
fast_hot, with I/Q errors below 0.001 dB and 0.001 degrees. ``rf_bias`` at
typical (30 samples) gave 6.55% at 3 sigma for the LNA, 4.74% for the I half
and 4.50% for the Q half of the mixer.

=======================  ========  =========  ========
lna_ac, extracted core   typical   slow_cold  fast_hot
=======================  ========  =========  ========
S11 high gain (dB)       -23.07    -21.04     -19.33
S11 low gain (dB)        -14.30    -14.18     -14.65
NF (dB)                  2.53      2.38       2.64
=======================  ========  =========  ========

Run time on the extracted core
------------------------------

CPU time of single decks, copied from the typical run folders of the clean-clone .ci/run at
585435f and run one at a time under /usr/bin/time on an otherwise idle machine (2026-12-25),
and the wall time of the same decks inside that CI run, with a load average of about 20
on 8 cores:

==========================  ========  =============  ==============  =====================
Deck                        CPU (s)   Plan's target  Wall in CI (s)  Bench budget in CI
==========================  ========  =============  ==============  =====================
chain_2412 (350 ns)         69        180            235 to 272      30 min a corner
chain_step (two gains)      124       180            394 to 420      30 min a corner
closed loop (2.7 us)        551       360            753 to 803      30 min (calibration)
                                                     1402 to 1761    45 min (robustness)
one characterisation, 27 C  120       45             107 to 420      part of the above
==========================  ========  =============  ==============  =====================

The chain transients meet the plan's 3 minutes. The closed loop takes 9.2 CPU minutes against
6, and the characterisation 120 s against 45 s (model notes, Time); both are listed in
signoff/pending. The robustness configuration's closed loops ran to within 39 s of their former
30 minute budget in that run, and the budget is now 45 minutes (design notes).

Design failures
---------------

Magic DRC, first LO buffer: the generator places the gate contacts of a
multi-finger device alternately above and below the channel and joins none of
them, so the lower contacts were metal1 islands under the minimum area
(met1.6). Every device now has a metal1 bar along its upper contacts, a poly
bar joining all gates above the channel, and a metal1 bar along its lower
contacts.

Magic DRC, first LO buffer: the gate via's metal2 pad ended 0.13 um from the
drain strap (met2.2). The gate via was moved 0.07 um up.

Magic DRC, first mixer: the vss rail ran 1.2 um from the MIM of xcb (capm.11,
1.34 um). The rails were moved 0.5 um down.

lna_ac, typical, first core: S11 in high gain was -5.3 dB. Every port track
ran the full width of its block, so in_g and deg ran side by side for 339 um
(53 fF between them), and the LO tracks crossed the whole mixer (195 fF a
phase). Rows with a common centre line made the takeoffs of the small devices
in the LO buffer 140 um long. Tracks now span only their takeoffs, device tops
are aligned, in_g and deg are kept apart by the hg track, and the input device
sits next to its cascodes. S11 became -9.1 dB, and the match sat below the
band (Zin 48.6 + j27 to j37 ohm). 20 fingers came off xm1, which brought it to
-24.0 dB, and xcout went from 25 to 24 um a side for the 0.1 pF on out.

Merged netlist, first cut: Magic's hierarchical extraction of the core gave
1.8 pF between in_g and deg, and the LNA did not work (S11 -0.6 dB). The cells
are now flattened in Magic before they are extracted, as signoff does, which
gives the same capacitances as signoff's extraction. Magic writes some areas
with a scale suffix (1.05792k), which the merge script first read as text.

chain, typical, first I-path core: the extracted core gave a conversion gain
of 16.92 dB at mid code. The LO buffer's inner nets had their tracks above the
ports, so the gate and drain takeoffs of each inverter ran 0.4 um apart for
about 30 um, and 12.5 fF between the first inverter's input a and its output b
was multiplied by the inverter's gain. The inner nets now take the lowest
tracks, the takeoffs of a device are 1 um apart (1.2 um at the resistors), and
families of nets share tracks, which brought a-b to 2.8 fF. Of the remaining
loss, the common sources gave back 0.61 dB and the RF gates 0.32 dB when their
capacitors were removed from a copy of the netlist, and the IF loads went to
640 ohm to make up for it (see the IF stage notes).

Turning the coupling capacitors over (bottom plate on rf and lo_in) did not
take capacitance off the gates or a, and it cost 0.7 dB through the extra load
on lna_out, so it was undone.

lna_ac and a sweep of core_ac, typical: the output tank peaked at 2.38 GHz with
0.2 pF of drawn wiring on lna_out. xcout went from 24 to 23 um a side.

I/Q core, first cut: with an empty track between phases the LO nets ran 78 to
81 fF (3.5 % apart). The LO tracks run about 500 um over the buffer and coupled
18.6 fF to each neighbouring phase, which lo0 and lo315 at the ends of the bank
lack. The common sources spread over 6.2 fF for the same reason, sai and sbq
having one neighbour each on the stack. Every LO phase and every common source
now lies between vss shields, and the RF gates as well. With shields on the
next track the LO nets ran 112 to 114 fF, and 105 to 107 fF with the buffer's
devices 1.2 um apart. An empty track between each phase and its shields
brought them to 92 to 94 fF, and the LO bank right above the source stack of
the mixer to 88 to 89 fF.

I/Q core, first shields: lo0 to lo180 came out shorted to vss in the core, not
in the mixer alone. The shields of the gate and source stacks were numbered
with those of the LO bank, so the core's shield jogs landed on the mixer's
stack shields and crossed the LO tracks with their vias. The stack shields now
take their group's name.

Magic and KLayout DRC, LO buffer at 1.2 um device spacing: the wells of the
two output PMOS devices of neighbouring chains stood under 1.27 um apart
(nwell.2a). Two PMOS devices side by side keep 2 um.

Remaining spread of the LO nets, first shielded cut: the mirrored chains had
0.3 fF less on their outputs than the forward ones, most of it between lo and
d. Swapping the drain and source columns of every transistor in a mirrored
chain as well brought this to 0.2 fF. The top LO track, which the takeoffs
ended on, had 0.4 fF less than the others. All matched takeoffs now run
0.6 um past their top track.
