.subckt bias_open vdd vss trim0 trim1 trim2 trim3 ib_lna ib_mix ib_if ib_if_comp ib_ifq ib_ifq_comp ib_det ib_cmp gate_m2 vn

* beta multiplier core
xm1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 $ w/l 2 at 10 uA for constant gm and loop gain below -4 dB, 128 um2 for 0.3 mV of vth spread
xm2 vp gate_m2 src vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16 $ same unit as xm1, k = 4
xrb src vss vss sky130_fd_pr__res_high_po w=2.85 l=76.9 $ about 9 kohm sets 10 uA a branch at typical
xm3 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=18 mult=18 $ 18 mirror units of 0.556 uA, lvt for headroom at 1.7 V, long for matching
xm4 vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=18 mult=18 $ 1:1 with xm3
cw_vp vp vss 20f $ gate line along the mirror row
cw_vn vn vss 5f $ local net to xm2 gate
cw_src src vss 2f $ short net to rb

* start-up
xmpu1 pull vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two in series give under 1 uA of pull-up
xmpu2 kick vss pull vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second half of the pull-up
xmsense kick vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 $ copy of xm1 sinks 10 uA, far more than the pull-up
xmkick vp kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the gate line from vdd to its working level in about 100 ns
cw_kick kick vss 1f $ local node

* untrimmed outputs
xmlna ib_lna vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=36 mult=36 $ 36 units, 20 uA
xmdet ib_det vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=18 mult=18 $ 18 units, 10 uA
xmcmp ib_cmp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=18 mult=18 $ 18 units, 10 uA
cw_lna ib_lna vss 2f $ stub up to the cell edge
cw_det ib_det vss 2f $ stub up to the cell edge
cw_cmp ib_cmp vss 2f $ stub up to the cell edge

* trim inverters
xinv0n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static gate load only
xinv0p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider for the high pmos threshold
xinv1n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as bit 0
xinv1p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 0
xinv2n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as bit 0
xinv2p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 0
xinv3n trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as bit 0
xinv3p trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 0
cw_trim0 trim0_b vss 2f $ runs to the three dacs
cw_trim1 trim1_b vss 2f $ runs to the three dacs
cw_trim2 trim2_b vss 2f $ runs to the three dacs
cw_trim3 trim3_b vss 2f $ runs to the three dacs

* every dac unit is steered either to its output or to vss, so the mirror units never leave
* saturation and the code can change without disturbing vp. switch wells sit at vdd because a
* well tied to the unit drain is forward biased by the output when the switch is off.

* mixer dac, (16 + code)/24 of 20 ua in units of 1.5 um, so a step is about 0.84 times
* 20 log(17/16) of gain at code 0, under 0.45 db
xmixf mixf vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=16 mult=16 $ fixed part, a = 16 units of 0.83 ua
xmixfs ib_mix vss mixf vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16 $ always on, gives the fixed part the same drain voltage as the switched units
xmix0 mix0 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 mult=1 $ 1 unit
xmix0o ib_mix trim0_b mix0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1 $ one switch a unit
xmix0d vss trim0 mix0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1 $ dump, same as the output switch
xmix1 mix1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 mult=2 $ 2 units
xmix1o ib_mix trim1_b mix1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ one switch a unit
xmix1d vss trim1 mix1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ dump
xmix2 mix2 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4 $ 4 units
xmix2o ib_mix trim2_b mix2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ one switch a unit
xmix2d vss trim2 mix2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ dump
xmix3 mix3 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8 $ 8 units
xmix3o ib_mix trim3_b mix3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ one switch a unit
xmix3d vss trim3 mix3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ dump
cw_mix ib_mix vss 3f $ joins the five switch drains

* if dac, same as the mixer dac, except that its dumped units leave as ib_if_comp, which the
* if stage sinks from its loads so that their current, and the if common mode, stay the same
* at every code
xiff iff vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=16 mult=16 $ fixed part, a = 16 units of 0.83 ua
xiffs ib_if vss iff vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16 $ always on
xif0 if0 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 mult=1 $ 1 unit
xif0o ib_if trim0_b if0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1 $ one switch a unit
xif0d ib_if_comp trim0 if0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1 $ dump
xif1 if1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 mult=2 $ 2 units
xif1o ib_if trim1_b if1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ one switch a unit
xif1d ib_if_comp trim1 if1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ dump
xif2 if2 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4 $ 4 units
xif2o ib_if trim2_b if2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ one switch a unit
xif2d ib_if_comp trim2 if2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ dump
xif3 if3 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8 $ 8 units
xif3o ib_if trim3_b if3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ one switch a unit
xif3d ib_if_comp trim3 if3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ dump
cw_if ib_if vss 3f $ joins the five switch drains

* q if dac, a unit-for-unit copy of the i if dac with its own dumped units for the q keeper
xqiff qiff vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=16 mult=16 $ as xiff
xqiffs ib_ifq vss qiff vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16 $ as xiffs
xqif0 qif0 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 mult=1 $ as xif0
xqif0o ib_ifq trim0_b qif0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1 $ as xif0o
xqif0d ib_ifq_comp trim0 qif0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1 $ as xif0d
xqif1 qif1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 mult=2 $ as xif1
xqif1o ib_ifq trim1_b qif1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ as xif1o
xqif1d ib_ifq_comp trim1 qif1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ as xif1d
xqif2 qif2 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4 $ as xif2
xqif2o ib_ifq trim2_b qif2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ as xif2o
xqif2d ib_ifq_comp trim2 qif2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ as xif2d
xqif3 qif3 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8 $ as xif3
xqif3o ib_ifq trim3_b qif3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ as xif3o
xqif3d ib_ifq_comp trim3 qif3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ as xif3d
cw_ifq ib_ifq vss 3f $ as cw_if

.ends bias_open

* bias_loop opens the link from vn to the gate of xm2, so the core brings it out as two pins
.subckt bias vdd vss trim0 trim1 trim2 trim3 ib_lna ib_mix ib_if ib_if_comp ib_ifq ib_ifq_comp ib_det ib_cmp
xcore vdd vss trim0 trim1 trim2 trim3 ib_lna ib_mix ib_if ib_if_comp ib_ifq ib_ifq_comp ib_det ib_cmp vn vn bias_open
.ends bias
