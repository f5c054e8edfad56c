* eight-phase lo buffer, one identical inverter chain a phase
.subckt lobuf vdd vss lo_in0 lo_in45 lo_in90 lo_in135 lo_in180 lo_in225 lo_in270 lo_in315
+ lo0 lo45 lo90 lo135 lo180 lo225 lo270 lo315
xchain0 vdd vss lo_in0 lo0 lobuf_chain
xchain45 vdd vss lo_in45 lo45 lobuf_chain
xchain90 vdd vss lo_in90 lo90 lobuf_chain
xchain135 vdd vss lo_in135 lo135 lobuf_chain
xchain180 vdd vss lo_in180 lo180 lobuf_chain
xchain225 vdd vss lo_in225 lo225 lobuf_chain
xchain270 vdd vss lo_in270 lo270 lobuf_chain
xchain315 vdd vss lo_in315 lo315 lobuf_chain
.ends lobuf

* one phase: self-biased input inverter, then three tapered inverters
.subckt lobuf_chain vdd vss lo_in lo
xopen vdd vss lo_in lo a a lobuf_chain_open
.ends lobuf_chain

* lobuf_loop opens the feedback loop of the first stage at its gates, so they come out as a pin
.subckt lobuf_chain_open vdd vss lo_in lo gate a
xc lo_in a sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 ff, 15x the first gate
xr b a vss sky130_fd_pr__res_high_po w=0.35 l=19 $ 20 kohm feedback, light load on b
xrs a vss vss sky130_fd_pr__res_high_po w=0.35 l=270 $ 270 kohm bleed holds a at 0.93 of mean(b), which is the threshold
xn1 b gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal widths keep the threshold a fixed 65 mv below vdd/2, 4 um so b swings past the next threshold with the drawn load
xp1 b gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xn1
xn2 c b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 3 from the first stage
xp2 c b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout 3 from the first stage
xn3 d c vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weak pull-down
xp3 d c vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 4x pfet so the stage 3 skew cancels the stage 4 skew over corners
xn4 lo d vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ drives two 16 um switch gates
xp4 lo d vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ drives two 16 um switch gates
.ends lobuf_chain_open
