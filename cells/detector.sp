.subckt detector vdd vss if_p if_n ifq_p ifq_n ref_p ref_n rst det det_ref test_en atest ib

* bias mirror, 2 uA a unit
xmib ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 $ 5 units take the 10 uA, ib sits near 0.7 V
xmpref pgate ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit feeds the pmos reference
xmpd pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide enough to stay near threshold at 2 uA
xmpvb vb pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmpd, keeps 0.3 V of headroom at 1.7 V
cw_ib ib vss 2f $ local net
cw_pgate pgate vss 2f $ local net

* follower gate bias, one node for both rectifiers
xmu vb vb vmid vmid sky130_fd_pr__nfet_01v8 w=100 l=2 nf=20 ad=29 as=29 pd=120 ps=120 $ follower replica at 4 times their current density
xmd vmid vmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, sets det near 0.8 V with 0.2 V of overdrive
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF holds vb against the gate currents
cw_vb vb vss 10f $ runs to six resistors

* input coupling, identical on both paths
xcip if_p gip sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7 $ 10 pF, four times the follower gate
xcin if_n gin sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7 $ as xcip
xcrp ref_p grp sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7 $ as xcip
xcrn ref_n grn sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7 $ as xcip
xrip gip vb vss sky130_fd_pr__res_high_po w=0.69 l=10 $ about 5 kohm, high-pass near 3 MHz
xrin gin vb vss sky130_fd_pr__res_high_po w=0.69 l=10 $ as xrip
xrrp grp vb vss sky130_fd_pr__res_high_po w=0.69 l=10 $ as xrip
xrrn grn vb vss sky130_fd_pr__res_high_po w=0.69 l=10 $ as xrip
cw_gip gip vss 2f $ short net to the follower gate
cw_gin gin vss 2f $ short net to the follower gate
cw_grp grp vss 2f $ short net to the follower gate
cw_grn grn vss 2f $ short net to the follower gate

* rectifiers
* followers and xmu have their bodies on their sources, so they need an isolated p-well
* (deep n-well) when drawn.
xfip vdd gip hold hold sky130_fd_pr__nfet_01v8 w=320 l=2 nf=64 ad=46.4 as=46.4 pd=384 ps=384 $ 640 um2, each follower offset reaches det at half weight
xfin vdd gin hold hold sky130_fd_pr__nfet_01v8 w=320 l=2 nf=64 ad=46.4 as=46.4 pd=384 ps=384 $ as xfip
xfrp vdd grp hold_ref hold_ref sky130_fd_pr__nfet_01v8 w=320 l=2 nf=64 ad=46.4 as=46.4 pd=384 ps=384 $ as xfip
xfrn vdd grn hold_ref hold_ref sky130_fd_pr__nfet_01v8 w=320 l=2 nf=64 ad=46.4 as=46.4 pd=384 ps=384 $ as xfip
xch hold vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pF, hold time constant near 140 ns
xchr hold_ref vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ as xch
xsink hold ib sink_mid vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=4 ad=5.8 as=5.8 pd=24 ps=24 m=2 mult=2 $ stacked with xsinkl, 3.2 uA from 1600 um2 so the two sinks match to 0.1%
xsinkl sink_mid ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=4 ad=5.8 as=5.8 pd=24 ps=24 m=2 mult=2 $ lower half of the sink
xsinkr hold_ref ib sink_mid_ref vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=4 ad=5.8 as=5.8 pd=24 ps=24 m=2 mult=2 $ as xsink
xsinklr sink_mid_ref ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=4 ad=5.8 as=5.8 pd=24 ps=24 m=2 mult=2 $ as xsinkl
cw_hold hold vss 5f $ follower sources to the hold capacitor
cw_hold_ref hold_ref vss 5f $ as cw_hold

* q copy of the if rectifier
* the q output must carry the same load as the i output. tied-off followers would sit in strong
* inversion and show about twice the gate capacitance of working ones, so the copy works as the
* i rectifier does, with reset held off and its hold node read by nothing.
xciqp ifq_p giqp sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7 $ as xcip
xciqn ifq_n giqn sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7 $ as xcip
xriqp giqp vb vss sky130_fd_pr__res_high_po w=0.69 l=10 $ as xrip
xriqn giqn vb vss sky130_fd_pr__res_high_po w=0.69 l=10 $ as xrip
xfiqp vdd giqp hold_q hold_q sky130_fd_pr__nfet_01v8 w=320 l=2 nf=64 ad=46.4 as=46.4 pd=384 ps=384 $ as xfip
xfiqn vdd giqn hold_q hold_q sky130_fd_pr__nfet_01v8 w=320 l=2 nf=64 ad=46.4 as=46.4 pd=384 ps=384 $ as xfip
xchq hold_q vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ as xch
xsinkq hold_q ib sink_mid_q vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=4 ad=5.8 as=5.8 pd=24 ps=24 m=2 mult=2 $ as xsink
xsinklq sink_mid_q ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=4 ad=5.8 as=5.8 pd=24 ps=24 m=2 mult=2 $ as xsinkl
xrsq hold_q vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset switch held off, same junction on hold_q
xrf1q hold_q mid_q vss sky130_fd_pr__res_high_po w=0.7 l=10 $ as xrf1
xcf1q mid_q vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ as xcf1
cw_giqp giqp vss 2f $ as cw_gip
cw_giqn giqn vss 2f $ as cw_gin
cw_hold_q hold_q vss 5f $ as cw_hold

* reset
xrs hold rst rsink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch only, the sink sets the current
xrsink rsink ib vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 nf=4 ad=14.5 as=21.75 pd=52.4 ps=78.6 $ 32 uA, deep enough to clear what the previous bit left in hold, 1000 um2 because its mismatch is left in det at the decision
xrsr hold_ref rst rsinkr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xrs
xrsinkr rsinkr ib vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 nf=4 ad=14.5 as=21.75 pd=52.4 ps=78.6 $ as xrsink
cw_rst rst vss 3f $ runs to both switches

* ripple filters
* two matched sections take more of the 20 mhz ripple than one pole of the same delay. a slower
* filter would keep more of the previous bit's level.
xrf1 hold mid vss sky130_fd_pr__res_high_po w=0.7 l=10 $ about 5 kohm, low because the comparator pair on det slows the filter
xrf1r hold_ref mid_ref vss sky130_fd_pr__res_high_po w=0.7 l=10 $ as xrf1
xcf1 mid vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF
xcf1r mid_ref vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ as xcf1
xrf2 mid det vss sky130_fd_pr__res_high_po w=0.7 l=4.2 $ about 2.1 kohm, shorter than xrf1 because det carries the comparator gates
xrf2r mid_ref det_ref vss sky130_fd_pr__res_high_po w=0.7 l=4.2 $ as xrf2
xcf2 det vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, so the section does not rest on the comparator gate alone
xcf2r det_ref vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ as xcf2
cw_mid mid vss 2f $ local net
cw_mid_ref mid_ref vss 2f $ local net
cw_det det vss 5f $ local part of the net to the comparator
cw_det_ref det_ref vss 5f $ as cw_det

* test buffer, with an idle copy on det_ref so that both filters see the same load
xft vdd det tbuf vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gate on det, lvt keeps its output near 0.25 V, above the sink headroom
xftr vdd det_ref tbufr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xft
xfts tbuf ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ 4 uA, far above what a 1 Mohm meter draws
xftsr tbufr ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ as xfts
xtinvn test_en_b test_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
xtinvp test_en_b test_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider for the high pmos threshold
xtgn tbuf test_en atest vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos side passes the 0.2 to 0.3 V buffer level
xtgp tbuf test_en_b atest vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ other half of the gate
xtgnr tbufr vss tbufr_out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ idle copy, held off
xtgpr tbufr vdd tbufr_out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ idle copy, held off
cw_tbuf tbuf vss 2f $ local net
cw_tbufr tbufr vss 2f $ local net
cw_atest atest vss 5f $ stub to the pad ring
.ends detector
