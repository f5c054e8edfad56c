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
the channel above the row. Devices wider than 16 um have a takeoff every 8 um.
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
mixer       34694         bias replica, loads and IF capacitors, coupling
                          capacitors, common-centroid array, LO switches
lobuf       18030         four chains, 0 and 180 forward, 90 and 270 mirrored
core        83504         lna, mixer, lobuf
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
lna xcout    25 x 25 um          24 x 24 um          0.1 pF of drawn wiring on out
mixer xcfp,  one 32 x 32 um      two 30 x 17 um      the generator draws at most
xcfn                                                 30 um a side
mixer xcci,  top plate on rf     top plate on the    bottom-plate substrate
xccq                             gate                capacitance on rf, not on the
                                                     gates
lobuf xc     top plate on lo_in  top plate on a      the same, on lo_in
lobuf xrs    one 270 um bar      nine folded pieces  row height; the generator's
                                                     bends leave 270.03 um
===========  ==================  ==================  ==============================

The estimated wire-load capacitors left lna, mixer, lobuf and the top level,
because the extraction carries the wiring now.

Checks
------

From ``signoff run signoff/core.toml --only drc,lvs,pex`` on 2026-12-24:

==========  ===============  ===========  ======================
Cell        DRC violations   LVS          Wiring (fF, Magic)
==========  ===============  ===========  ======================
lna         0                match        638
mixer       0                match        1073
lobuf       0                match        653
core        0                match        2369
==========  ===============  ===========  ======================

DRC is zero in the kit's KLayout deck on one thread and in Magic's full rules.
The planted fault lo_phases_crossed (lo90 and lo180 crossed between the buffer
and the mixer) is caught by LVS on the core.

Capacitance on the nets that matter most, from Magic's flat extraction of the
core (build/layout/core_flat.spice):

============================  =========  ================================
Net                           Total fF   Largest parts
============================  =========  ================================
in_g                          55         vss 26, deg 13, cascode 12
deg                           59         cascode 38, in_g 13
lna_out                       231        vss, the coupling capacitors'
                                         edges (44 each to gi and gq)
gi (RF gates, I)              121        lna_out 44, vss 30, vb 10
sa, sb (common sources)       74, 72     vss 24
lo0 to lo270                  48 to 54   neighbouring phases, vss
============================  =========  ================================

Extraction and run time
-----------------------

Magic extracts one device a finger, 618 transistors where the schematic has
64 instances. The benches that simulate the core (lna_ac, chain, calibration)
read the project's own netlist, build/layout/core_merged.spice, written by
tools/merge_fingers.tcl from Magic's flat extraction. It merges the fingers of
each transistor (same model, nets, finger width and length) into one device
with nf, w, ad, as, pd and ps summed, into 61 transistors, and keeps every
capacitor, resistor and MIM as extracted. It holds 2324 fF of wiring
capacitance against Magic's 2326 fF, and signoff matches it against the
schematic before each run. lna_ac gave -24.01 dB of S11 on Magic's extraction
and -24.13 dB on the merged one (typical).

All times are ngspice wall time at typical on the shared machine, 2026-12-24:

=============  ==========  ==================  ==================  ===============
Bench          Budget      Magic extraction    Merged fingers      Schematic
=============  ==========  ==================  ==================  ===============
lna_ac         20 s        14.9 s              11.6 s
chain_2412     180 s       550 s               109 s               149 s
chain_2484     180 s                           133 s
chain_step     180 s                           274 s
calibration    15 min                          CALTIME
=============  ==========  ==================  ==================  ===============

The chain on Magic's extraction was stopped after its first transient.
chain_step runs 650 ns against 350 ns for the band-edge transients.

Results on the extracted core
-----------------------------

RESULTS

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
code against 21.29 dB on the schematic. The schematic with the new LNA sizes
gives 20.80 dB at 2.412 GHz, so the resizing costs 0.5 dB and the wiring the
rest. With the capacitors of the LO buffer and the LO nets removed from a copy
of the extracted netlist, chain_2412 rose from 17.29 to 18.48 dB; with those of
the mixer's inner nets removed, to 18.87 dB.
