* resistive-load if stage
.subckt if_amp vdd vss in_p in_n out_p out_n ib ib_comp

* tail mirror, split so the pair can be degenerated without a dc drop
xmd ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two 4/1 fingers, 8 um2 holds the tail within 6% at 3 sigma
xmtp tail_p ib vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=50 ad=29 as=30.16 pd=214.5 ps=223.08 $ 50 fingers, half of 1 ma from 20 ua
xmtn tail_n ib vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=50 ad=29 as=30.16 pd=214.5 ps=223.08 $ matches xmtp
cw_tail_p tail_p vss 4f $ local wiring
cw_tail_n tail_n vss 4f $ local wiring

* input pair
xm1 out_n in_p tail_p vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ wide for a high gm/id, so the degeneration can be deep at the same gain
xm2 out_p in_n tail_n vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ matches xm1
xrdeg tail_p tail_n vss sky130_fd_pr__res_high_po w=2.85 l=1.1 $ about 270 ohm, loop gain near 1 in the pair, carries no dc

* common-mode keeper
* the dumped trim units are sunk from the two loads at half the tail ratio each, so the load
* current is 31 units at every code and a code change no longer steps the output common mode
xmc ib_comp ib_comp vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same unit as xmd
xmcp out_p ib_comp vss vss sky130_fd_pr__nfet_01v8 w=184 l=1 nf=46 ad=26.68 as=27.84 pd=197.34 ps=205.92 $ 23 to 1, not 25, because the sinks sit far above the tail and gain from channel-length modulation
xmcn out_n ib_comp vss vss sky130_fd_pr__nfet_01v8 w=184 l=1 nf=46 ad=26.68 as=27.84 pd=197.34 ps=205.92 $ matches xmcp
cw_comp ib_comp vss 2f $ local wiring

* load relief
* pmos sources carry about 37% of the load current, so the poly drop is cut by that much. the
* drop grows as 1/r at low resistors, and with the mixer idle the gates sit at vdd, so the
* pair's drain margin is its gate-source voltage less that drop.
xmrd relief ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ copy of xmd
xmrc relief ib_comp vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ copy of xmc, so the reference is 31 units at every code
xmrp relief relief vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ diode of the relief mirror
xmsp out_p relief vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=50 ad=29 as=30.16 pd=214.5 ps=223.08 $ 10 times xmrp, wide for 0.1 v of saturation at slow_cold
xmsn out_n relief vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=50 ad=29 as=30.16 pd=214.5 ps=223.08 $ matches xmsp
cw_relief relief vss 2f $ local wiring

* loads
xr1 vdd out_n vss sky130_fd_pr__res_high_po w=2.85 l=8 $ about 1.05 kohm sets the gain back to that of the undegenerated pair
xr2 vdd out_p vss sky130_fd_pr__res_high_po w=2.85 l=8 $ matches xr1
cw_outp out_p vss 5f $ local wiring
cw_outn out_n vss 5f $ local wiring
.ends if_amp
