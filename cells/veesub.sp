* receive front-end, i and q paths
.subckt veesub vdd vss rf_in lo_in0 lo_in45 lo_in90 lo_in135 lo_in180 lo_in225 lo_in270 lo_in315
+ hg trim0 trim1 trim2 trim3 det_rst strobe cal_refp cal_refn test_en if_p if_n ifq_p ifq_n cmp atest

* rf input, dc block and coils outside the core
* 5 pf dc block, part of the 12.8 nh series resonance with cgs
xdcblock rf_in rf_coil sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xlg rf_coil in_g coil l=12.4n
* ls sets re(zin) with the losses of lg and ls
xls deg vss coil l=0.37n
* ld tunes the output tank to 2.44 ghz
xld vdd lna_out coil l=2.8n

* drawn core: lna, mixer, lo buffer
xcore vdd vss in_g deg lna_out hg ib_lna ib_mix lo_in0 lo_in45 lo_in90 lo_in135 lo_in180
+ lo_in225 lo_in270 lo_in315 mix_ip mix_in mix_qp mix_qn core

* if stages, bias, detector, comparator
xif vdd vss mix_ip mix_in if_p if_n ib_if ib_if_comp if_amp
xifq vdd vss mix_qp mix_qn ifq_p ifq_n ib_ifq ib_ifq_comp if_amp
xbias vdd vss trim0 trim1 trim2 trim3 ib_lna ib_mix ib_if ib_if_comp ib_ifq ib_ifq_comp ib_det ib_cmp bias
xdet vdd vss if_p if_n ifq_p ifq_n cal_refp cal_refn det_rst det det_ref test_en atest ib_det detector
xcmp vdd vss det det_ref strobe cmp ib_cmp comparator

* inter-block wire loads, estimated
cw_mix_ip mix_ip vss 5f
cw_mix_in mix_in vss 5f
cw_mix_qp mix_qp vss 5f
cw_mix_qn mix_qn vss 5f
cw_if_p if_p vss 10f
cw_if_n if_n vss 10f
cw_ifq_p ifq_p vss 10f
cw_ifq_n ifq_n vss 10f
cw_ib_lna ib_lna vss 10f
cw_ib_mix ib_mix vss 20f
cw_ib_if ib_if vss 20f
cw_ib_if_comp ib_if_comp vss 20f
cw_ib_ifq ib_ifq vss 20f
cw_ib_ifq_comp ib_ifq_comp vss 20f
cw_ib_det ib_det vss 20f
cw_ib_cmp ib_cmp vss 20f
cw_det det vss 5f
cw_det_ref det_ref vss 5f
.ends veesub
