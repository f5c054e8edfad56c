* resistive-load if stage
.subckt if_amp vdd vss in_p in_n out_p out_n ib ib_comp

* tail mirror
xmd ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger of the tail, wide so ib stays at 0.8 v
xmt tail ib vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=50 ad=29 as=30.16 pd=214.5 ps=223.08 $ 50 fingers, 1 ma from 20 ua
cw_tail tail vss 4f $ local wiring

* input pair
xm1 out_n in_p tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ wide for moderate inversion, leaves the tail 0.17 v above saturation at slow_cold
xm2 out_p in_n tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matches xm1

* common-mode keeper
* the dumped trim units are sunk from the two loads at half the tail ratio each, so the load
* current is 31 units at every code and a code change no longer steps the output common mode
xmc ib_comp ib_comp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit as xmd
xmcp out_p ib_comp vss vss sky130_fd_pr__nfet_01v8 w=84 l=0.5 nf=21 ad=12.18 as=13.34 pd=90.09 ps=98.67 $ 21 fingers, not 25, because the sinks sit 0.9 v above the tail and gain from channel-length modulation
xmcn out_n ib_comp vss vss sky130_fd_pr__nfet_01v8 w=84 l=0.5 nf=21 ad=12.18 as=13.34 pd=90.09 ps=98.67 $ matches xmcp
cw_comp ib_comp vss 2f $ local wiring

* loads
xr1 vdd out_n vss sky130_fd_pr__res_high_po w=2.85 l=4.3 $ about 640 ohm puts the extracted core near code 5 at typical, with room for the slow corners above
xr2 vdd out_p vss sky130_fd_pr__res_high_po w=2.85 l=4.3 $ matches xr1
cw_outp out_p vss 5f $ local wiring
cw_outn out_n vss 5f $ local wiring
.ends if_amp
