* inductively degenerated cascode lna with a split cascode for the gain step
.subckt lna vdd vss in_g deg out hg ib

* input device and cascodes
* 100 fingers of the bias replica for 2 ma; the drawn gate and source wiring adds about 50 ff
* to cgs, so 20 fingers came off to keep the 12 nh match centred
xm1 cascode in_g deg vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=100 ad=29 as=29.58 pd=229 ps=233.58
* wide enough to leave 0.7 v across xm1 at the slow corner
xm2 out vdd cascode vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18
* 2.75 times xm2 for a 10 db step once the lower low-gain miller load is counted
xm3 vdd dump_gate cascode vss sky130_fd_pr__nfet_01v8 w=220 l=0.15 nf=110 ad=31.9 as=32.48 pd=251.9 ps=256.48

* gate bias
* 48 fingers of xm1 at its current density, so that the replica's mismatch stays near 1.4% of the rf current
xm8 ib ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ long for matching, ib at 0.77 v at slow_cold
xm9 pl ib vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ four units of xm8, 80 ua
xm10 pl pl vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ wide, so that pl stays near 0.3 v at slow_cold
xm11 rep pl vdd vdd sky130_fd_pr__pfet_01v8 w=576 l=2 nf=48 ad=83.52 as=87 pd=589.92 ps=614.5 $ 12 units of xm10, 960 ua
xm4 rep rep vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=48 ad=13.92 as=14.5 pd=109.92 ps=114.5 $ 20 ua a finger as in xm1
xcbias rep vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pf shunts the replica noise ahead of the bias resistor
xrbias rep in_g vss sky130_fd_pr__res_high_po w=0.35 l=30 $ 31 kohm, its noise is well below the source's at the gate

* dump gate drive
* pulls the dump gate low in high gain
xm5 dump_gate hg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* charges the decap to vdd within 25 ns
xm6 dump_gate hg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 3 pf of gate oxide keeps the dump gate at ac ground in low gain
xm7 vss dump_gate vss vss sky130_fd_pr__nfet_01v8 w=400 l=1 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78

* output tank
* two of 220 ohm in parallel hold the tank q near 2 with a 2.8 nh ld
xrload1 out vdd vss sky130_fd_pr__res_high_po w=5.73 l=2.6
xrload2 out vdd vss sky130_fd_pr__res_high_po w=5.73 l=2.6
* 1.08 pf tunes ld to 2.45 ghz together with the mixer inputs and the 0.2 pf of drawn output wiring
xcout out vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23

.ends lna
