* quadrature lo buffer, four identical inverter chains
.subckt lobuf vdd vss lo_in0 lo_in90 lo_in180 lo_in270 lo0 lo90 lo180 lo270

* phase 0
xc0 lo_in0 a0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 ff, 30x the first gate
xr0 b0 a0 vss sky130_fd_pr__res_high_po w=0.35 l=19 $ 20 kohm feedback, light load on b
xrs0 a0 vss vss sky130_fd_pr__res_high_po w=0.35 l=270 $ 270 kohm bleed holds a at 0.93 of mean(b), which is the threshold
xn10 b0 a0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal widths keep the threshold a fixed 65 mv below vdd/2 at every corner
xp10 b0 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal widths keep the threshold a fixed 65 mv below vdd/2 at every corner
xn20 c0 b0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 3 from the first stage
xp20 c0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout 3 from the first stage
xn30 d0 c0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weak pull-down
xp30 d0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 4x pfet so the stage 3 skew cancels the stage 4 skew over corners
xn40 lo0 d0 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ drives two 16 um switch gates
xp40 lo0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ drives two 16 um switch gates
cw_a0 a0 vss 2f $ local wiring
cw_b0 b0 vss 1f $ local wiring
cw_c0 c0 vss 1f $ local wiring
cw_d0 d0 vss 2f $ local wiring

* phase 90
xc90 lo_in90 a90 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matches phase 0
xr90 b90 a90 vss sky130_fd_pr__res_high_po w=0.35 l=19 $ matches phase 0
xrs90 a90 vss vss sky130_fd_pr__res_high_po w=0.35 l=270 $ matches phase 0
xn190 b90 a90 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches phase 0
xp190 b90 a90 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches phase 0
xn290 c90 b90 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches phase 0
xp290 c90 b90 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches phase 0
xn390 d90 c90 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches phase 0
xp390 d90 c90 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ matches phase 0
xn490 lo90 d90 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ matches phase 0
xp490 lo90 d90 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches phase 0
cw_a90 a90 vss 2f $ local wiring
cw_b90 b90 vss 1f $ local wiring
cw_c90 c90 vss 1f $ local wiring
cw_d90 d90 vss 2f $ local wiring

* phase 180
xc180 lo_in180 a180 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matches phase 0
xr180 b180 a180 vss sky130_fd_pr__res_high_po w=0.35 l=19 $ matches phase 0
xrs180 a180 vss vss sky130_fd_pr__res_high_po w=0.35 l=270 $ matches phase 0
xn1180 b180 a180 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches phase 0
xp1180 b180 a180 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches phase 0
xn2180 c180 b180 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches phase 0
xp2180 c180 b180 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches phase 0
xn3180 d180 c180 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches phase 0
xp3180 d180 c180 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ matches phase 0
xn4180 lo180 d180 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ matches phase 0
xp4180 lo180 d180 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches phase 0
cw_a180 a180 vss 2f $ local wiring
cw_b180 b180 vss 1f $ local wiring
cw_c180 c180 vss 1f $ local wiring
cw_d180 d180 vss 2f $ local wiring

* phase 270
xc270 lo_in270 a270 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matches phase 0
xr270 b270 a270 vss sky130_fd_pr__res_high_po w=0.35 l=19 $ matches phase 0
xrs270 a270 vss vss sky130_fd_pr__res_high_po w=0.35 l=270 $ matches phase 0
xn1270 b270 a270 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches phase 0
xp1270 b270 a270 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches phase 0
xn2270 c270 b270 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches phase 0
xp2270 c270 b270 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches phase 0
xn3270 d270 c270 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches phase 0
xp3270 d270 c270 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ matches phase 0
xn4270 lo270 d270 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ matches phase 0
xp4270 lo270 d270 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches phase 0
cw_a270 a270 vss 2f $ local wiring
cw_b270 b270 vss 1f $ local wiring
cw_c270 c270 vss 1f $ local wiring
cw_d270 d270 vss 2f $ local wiring
.ends lobuf
