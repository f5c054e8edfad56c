.subckt comparator vdd vss det det_ref strobe out ib

* first stage
xmib ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 $ 5 units of 2 uA, ib sits near 0.7 V
xmtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 $ same unit as the ib diode, 10 uA tail
xmin_det pre_det det tail vss sky130_fd_pr__nfet_01v8 w=640 l=2 nf=128 ad=92.8 as=92.8 pd=768 ps=768 $ 1280 um2 keeps the pair offset near 0.13 mV, weak inversion for gain
xmin_ref pre_ref det_ref tail vss sky130_fd_pr__nfet_01v8 w=640 l=2 nf=128 ad=92.8 as=92.8 pd=768 ps=768 $ as xmin_det
xrl_det vdd pre_det vss sky130_fd_pr__res_high_po w=1.38 l=344 $ about 80 kohm, gain near 10 with 0.4 V of drop, wide so the pair matches to 0.1%
xrl_ref vdd pre_ref vss sky130_fd_pr__res_high_po w=1.38 l=344 $ as xrl_det
cw_tail tail vss 5f $ joins two wide sources
cw_pre_det pre_det vss 3f $ local net
cw_pre_ref pre_ref vss 3f $ local net

* second stage, between the first stage and the latch
* the latch inputs draw their channel charge from their gates when strobe rises. taken from the
* first stage outputs that kick was 0.5 V common and up to 25 mV differential, so the latch
* sits on this stage, which keeps the sign, and the first stage moves by about 10 mV.
xmtail2 tail2 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 $ 10 uA, as xmtail
xm2_det amp_det pre_det tail2 vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 ad=5.8 as=5.8 pd=48 ps=48 $ 80 um2, its offset is divided by the first stage gain
xm2_ref amp_ref pre_ref tail2 vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 ad=5.8 as=5.8 pd=48 ps=48 $ as xm2_det
xrl2_det vdd amp_det vss sky130_fd_pr__res_high_po w=0.69 l=172 $ about 80 kohm, gain near 10, so the latch offset counts little
xrl2_ref vdd amp_ref vss sky130_fd_pr__res_high_po w=0.69 l=172 $ as xrl2_det
cw_tail2 tail2 vss 3f $ local net
cw_amp_det amp_det vss 3f $ local net
cw_amp_ref amp_ref vss 3f $ local net

* strongarm latch, precharged high while strobe is low
* the inputs cross over, because the second stage inverts once more: amp_ref is high when det
* is below det_ref, as pre_det was.
xmclk lt strobe vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.16 pd=4.6 ps=8.6 $ strong enough to decide within 1 ns
xmla x1 amp_ref lt vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ 4 um2, small charge, its offset is divided by both stages
xmlb x2 amp_det lt vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ as xmla
xmna o1 o2 x1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ cross-coupled pair, 4 um2 because its offset reaches the input at half the latch input weight
xmnb o2 o1 x2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ as xmna
xmpa o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the high side
xmpb o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmpa
xmra o1 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, 125 ns is plenty
xmrb o2 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmra
xmrc x1 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the internal node too
xmrd x2 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmrc
cw_o1 o1 vss 2f $ local net
cw_o2 o2 vss 2f $ local net

* the latch nodes drive inverters, not the set-reset gates, because a gate input whose
* series partner is on loads its node more than one whose partner is off. that gave 1.4 mV
* of hysteresis.
xia_n clear o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, same on both sides
xia_p clear o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider for the high pmos threshold
xib_n set o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xia_n
xib_p set o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xia_p

* set-reset latch of nor gates, set when o2 falls (det above det_ref)
xq_n1 q clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xq_n2 q q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xq_p1 q_mid clear vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, doubled
xq_p2 q q_b q_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, doubled
xqb_n1 q_b set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xqb_n2 q_b q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xqb_p1 q_b_mid set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, doubled
xqb_p2 q_b q q_b_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, doubled

* output, with a matching idle inverter on q
xon out q_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a logic input and its wire
xop out q_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xon
xdn q_idle q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balances the load on q
xdp q_idle q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xdn
cw_out out vss 2f $ stub to the cell edge
.ends comparator
