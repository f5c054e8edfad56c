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
* one finger of xm1 on the 20 ua reference
xm4 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.8 pf shunts the replica noise ahead of the bias resistor
xcbias ib vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* 31 kohm, its noise is well below the source's at the gate
xrbias ib in_g vss sky130_fd_pr__res_high_po w=0.35 l=30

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
