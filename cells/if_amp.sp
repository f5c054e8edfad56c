* resistive-load if stage
.subckt if_amp vdd vss in_p in_n out_p out_n ib ib_comp

* tail mirror, split so the pair can be degenerated without a dc drop
xmd ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger of the tail, wide so ib stays at 0.8 v
xmtp tail_p ib vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54 $ 25 fingers, half of 1 ma from 20 ua
xmtn tail_n ib vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54 $ matches xmtp
cw_tail_p tail_p vss 4f $ local wiring
cw_tail_n tail_n vss 4f $ local wiring

* input pair
xm1 out_n in_p tail_p vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ wide for a high gm/id, so the degeneration can be deep at the same gain
xm2 out_p in_n tail_n vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ matches xm1
xrdeg tail_p tail_n vss sky130_fd_pr__res_high_po w=2.85 l=1.1 $ about 270 ohm, loop gain near 1 in the pair, carries no dc

* common-mode keeper
* the dumped trim units are sunk from the two loads at half the tail ratio each, so the load
* current is 31 units at every code and a code change no longer steps the output common mode
xmc ib_comp ib_comp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit as xmd
xmcp out_p ib_comp vss vss sky130_fd_pr__nfet_01v8 w=92 l=0.5 nf=23 ad=13.34 as=14.5 pd=98.67 ps=107.25 $ 23 fingers, not 25, because the sinks sit 0.6 v above the tail and gain from channel-length modulation
xmcn out_n ib_comp vss vss sky130_fd_pr__nfet_01v8 w=92 l=0.5 nf=23 ad=13.34 as=14.5 pd=98.67 ps=107.25 $ matches xmcp
cw_comp ib_comp vss 2f $ local wiring

* loads
xr1 vdd out_n vss sky130_fd_pr__res_high_po w=2.85 l=8 $ about 1.05 kohm sets the gain back to that of the undegenerated pair, output near 1.15 v at typical
xr2 vdd out_p vss sky130_fd_pr__res_high_po w=2.85 l=8 $ matches xr1
cw_outp out_p vss 5f $ local wiring
cw_outn out_n vss 5f $ local wiring
.ends if_amp
