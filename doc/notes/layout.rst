Drawn core
==========

The core cell holds the LNA, the mixer and the LO buffer as three subcells,
with the wiring between them and the core pins. Each block is drawn by a Tcl
script for Magic from the kit's device generators (layout/lna.tcl,
layout/mixer.tcl, layout/lobuf.tcl), and layout/core.tcl places the three and
draws the connections. ``make layout`` builds the cells in build/layout, with
the flat extraction and its merged-finger netlist next to them. ``make
picture`` redraws doc/core.png from the built core.

.. image:: ../core.png

Floorplan
---------

Every block is one row of generator devices under a wiring channel. Each
device keeps the substrate or well ring that the generator draws. Its gate,
drain and source are strapped inside the device (metal1 gate bar, metal2 drain
and source straps) and brought up on metal3, 1 um apart, to a metal4 track in
the channel above the row. Wide devices have a takeoff every 8 um.
The rings are brought down on metal2 to a vss and a vdd rail (metal3) below
the row, and both rails are joined to their tracks at the left edge of the
block. Device tops are aligned.

The tracks are 0.4 um wide at a 1.6 um pitch. vss and vdd take the two lowest
tracks of every block. The inner nets come next, each on the lowest track that
its span leaves free, so that their takeoffs stay short. Nets of one family
(a0, a90, a180 and a270 in the LO buffer) are placed together, so the four
chains get the same tracks. The ports follow, one track each, in a fixed order.

The blocks sit side by side, LNA, mixer, LO buffer, with their channels at the
same height, so vss and vdd run straight across the gaps. The LNA output
reaches the mixer's RF track through one metal3 jog in the 4 um gap, and the
four LO phases cross the 6 um gap between the mixer and the buffer in the same
way.

==========  ============  ================================================
Block       Area (um2)    Row, left to right
==========  ============  ================================================
lna         18951         dump-gate decap and driver, gate bias, xm1, xm3,
                          xm2, load resistors, tank capacitor
mixer       30776         bias replica, loads and IF capacitors, coupling
                          capacitors, common-centroid array, LO switches
lobuf       18030         four chains, 0 and 180 forward, 90 and 270 mirrored
core        82736         lna, mixer, lobuf
==========  ============  ================================================

The pins are labelled on metal4 in the core, at the start of their block
tracks: vdd, vss, in_g, deg, lna_out, hg, ib_lna, ib_mix, lo_in0 to lo_in270,
mix_p and mix_n. Each block also labels its own ports, so that it can be
checked alone.

Matching
--------

The mixer's RF and bias devices (xmai, xmab, xmbi, xmbb) are drawn as two
halves of 15 fingers each, placed about the centre of the array in the order
ai bi ab bb bb ab bi ai, so that every device has its centroid at the centre.
The dummy Q devices (xmqa, xmqb) close the array at both ends. The LO switches
stand right beside the array, so that the common source nodes sa and sb stay
short.

The LO phases have the same wiring. The four LO tracks in each block have the
same span, every LO track has an empty track on each side, and every phase
rises by the same three tracks in the gap, so each phase sees the same length
and neighbours up to its two switches. The buffer chains for 90 and 270 degrees
are mirror images of those for 0 and 180 degrees.

The LNA input device (xm1) is one array of 100 fingers inside its own
substrate ring, between the bias resistor and the cascodes.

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
mixer xcfp,  one 32 x 32 um      two 30 x 17 um      the generator draws at most
xcfn                                                 30 um a side
lobuf xrs    one 270 um bar      nine folded pieces  row height; the generator's
                                                     bends leave 270.03 um
lobuf xn1,   2/0.15 um           4/0.15 um           the first stage did not swing
xp1                                                  past the second stage's
                                                     threshold with its drawn load
                                                     at ss, -40 C, res low
mixer xrb,   10 um, 30 x 30 um   2 um, 20 x 20 um    vb followed a trim step with
xcb                                                  110 ns to 150 ns
===========  ==================  ==================  ==============================

The estimated wire-load capacitors left lna, mixer, lobuf and the top level,
because the extraction carries the wiring now.

Checks
------

From ``signoff run signoff/core.toml`` within ``make test`` on 2026-12-24 at commit d2e8891
(SIGNOFF PASS, 63 s):

==========  ===============  =====================  =================
Cell        DRC violations   LVS                    Wiring (fF)
==========  ===============  =====================  =================
lna         0                match                  605
mixer       0                match                  932
lobuf       0                match                  469
core        0                match                  2010
==========  ===============  =====================  =================

DRC is zero in the kit's KLayout deck on one thread and in Magic's full rules.
The planted fault lo_phases_crossed (lo90 and lo180 crossed between the buffer
and the mixer) is caught by LVS on the core.

Capacitance on the nets that matter most, from the merged netlist of the core
(build/layout/core_merged.spice, same capacitors as Magic's flat extraction):

============================  =========  ================================
Net                           Total fF   Largest parts
============================  =========  ================================
in_g                          57         vss 27, deg 14, cascode 14
deg                           60         cascode 38, in_g 14
cascode                       151        vdd 48, deg 38, dump gate 20
lna_out                       205        vss 93, gi 44, gq 43
gi, gq (RF gates)             107, 103   lna_out 44, vss 30
sa, sb (common sources)       53, 52     vss 11 to 14
lo0, lo90, lo180, lo270       41, 42,    neighbouring tracks, vss
                              43, 43
a in the four LO chains       26 to 27   vss 10 to 11, lo_in 10
============================  =========  ================================

The 44 fF between lna_out and each RF gate is extracted at the edges of the
coupling capacitors, in parallel with them.

Extraction and run time
-----------------------

Magic extracts one device a finger, 618 transistors where the schematic has
64 instances. The benches that simulate the core (lna_ac, chain, calibration)
read the project's own netlist, build/layout/core_merged.spice, written by
tools/merge_fingers.tcl from Magic's flat extraction. It merges the fingers of
each transistor (same model, nets, finger width and length) into one device
with nf, w, ad, as, pd and ps summed, 61 transistors in all, and keeps every
capacitor, resistor and MIM as extracted. It holds 2050 fF of wiring
capacitance against Magic's 2053 fF, and signoff matches it against the
schematic before each run. On an earlier cut of the core, lna_ac gave -24.01 dB
of S11 on Magic's extraction and -24.13 dB on the merged one (typical).

Times are ngspice time on the shared machine, 2026-12-24. The first three columns were taken
at typical on an earlier cut of the core, with other sessions running. The last column is the
final core at commit 2795e80: lna_ac alone at typical, the chain transients over the three
corners of ``make test`` with all three configurations running side by side on 8 cores, and
the calibration over its three corners from ``signoff sim`` with seven closed loops at once.

=============  ==========  ==================  ==================  ===============  ===============
Bench          Budget      Magic extraction    Merged fingers      Schematic        Final core
=============  ==========  ==================  ==================  ===============  ===============
lna_ac         20 s        14.9 s              12.0 s                               7.3 s
chain_2412     180 s       550 s               122 s               154 s            79 to 84 s
chain_2484     180 s                           123 s               149 s            76 to 82 s
chain_step     180 s                           233 s               276 s            173 to 184 s
calibration    15 min                          867 s (631 s)                        245 to 286 s
=============  ==========  ==================  ==================  ===============  ===============

The chain on Magic's extraction was stopped after its first transient. chain_step runs 650 ns
against 350 ns for the band-edge transients. It went up to 4 s over its 180 s budget in the
fully loaded ``make test``, within chain's own 30 minute limit. In the same run each closed
loop took 543 s to 588 s, and the whole run 608 s of wall time, inside the 30 minutes that CI
allows.

Results on the extracted core
-----------------------------

From the same ``make test``, on the merged netlist of the core as committed, with the IF stage,
bias, detector and comparator as schematics. The first column is the project's result table
from before the core was drawn (schematic, 120 fingers in xm1, 370 ohm IF loads).

=================================  ===========  ==========  ==========  ==========
Row                                Schematic    typical     slow_cold   fast_hot
=================================  ===========  ==========  ==========  ==========
s11_core (core_ac, core alone)                  -24.18 dB   -24.08 dB   -24.58 dB
s11_hg (lna_ac)                    -21.3 dB     -23.93 dB   -22.31 dB   -20.87 dB
s11_lg (lna_ac)                    -14.3 dB     -13.86 dB   -14.20 dB   -14.02 dB
lna_nf (lna_ac)                    2.32 dB      2.53 dB     2.24 dB     2.69 dB
conv_gain_hg (chain, mid code)     21.29 dB     21.79 dB    21.30 dB    21.36 dB
lg_step (chain)                    9.73 dB      9.70 dB     9.72 dB     9.80 dB
power (chain)                      13.0 mW      14.1 mW
calibration gain (code)            21.45 (8)    20.85 (5)   20.76 (6)   20.83 (6)
=================================  ===========  ==========  ==========  ==========

The drawn core first lost 2.4 dB of conversion gain against the schematic, on a cut with
370 ohm IF loads: the schematic with the sizes of the drawn core gave 20.52 dB (chain, same
day), so the wiring cost 1.6 dB, and the resizing, which centres the match and the tank on the
extracted core rather than on the schematic, 0.8 dB. Removing capacitors from copies of the
extracted netlist raised chain_2412 from 19.07 dB to 19.96 dB without those of the mixer's inner
nets and to 19.24 dB without those of the LO buffer's inner nets. Within the mixer, sa and sb
alone gave back 0.61 dB and gi and gq alone 0.32 dB. The common-centroid array spreads the four
halves on each of sa and sb over the whole array, so their source straps and track run about
100 um. The IF loads went to 640 ohm to make up the loss, with the common-mode keeper (see the
IF stage notes), and the search now ends near mid code.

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

chain, typical: the extracted core gave a conversion gain of 16.92 dB at mid
code, and the calibration search ended at code 15 (18.07 dB). Removing the
capacitors of the LO buffer's inner nets from a copy of the netlist gave back
2.0 dB at 2.412 GHz. The inner nets had their tracks above the ports, so the
gate and drain takeoffs of each inverter ran 0.4 um apart for about 30 um, and
12.5 fF between the first inverter's input a and its output b was multiplied
by the inverter's gain. The inner nets
now take the lowest tracks, the takeoffs of a device are 1 um apart (1.2 um at
the resistors), and families of nets share tracks, which brought a-b to 2.8 fF
and the gain to 18.92 dB.

Turning the coupling capacitors over (bottom plate on rf and lo_in) did not
take capacitance off the gates or a, and it cost 0.7 dB through the extra load
on lna_out, so it was undone.

lna_ac and a sweep of core_ac, typical: the output tank peaked at 2.38 GHz with
0.2 pF of drawn wiring on lna_out. xcout went from 24 to 23 um a side.
