* receive front-end, i path
.subckt veesub vdd vss rf_in lo_in0 lo_in90 lo_in180 lo_in270 hg trim0 trim1 trim2 trim3
+ det_rst strobe cal_refp cal_refn test_en if_p if_n cmp atest

* rf input, dc block and coils outside the core
* 5 pf dc block, part of the 12.8 nh series resonance with cgs
xdcblock rf_in rf_coil sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xlg rf_coil in_g coil l=12.4n
* ls sets re(zin) with the losses of lg and ls
xls deg vss coil l=0.37n
* ld tunes the output tank to 2.44 ghz
xld vdd lna_out coil l=2.8n

* drawn core: lna, mixer, lo buffer
xcore vdd vss in_g deg lna_out hg ib_lna ib_mix lo_in0 lo_in90 lo_in180 lo_in270 mix_p mix_n core

* if, bias, detector, comparator
xif vdd vss mix_p mix_n if_p if_n ib_if ib_if_comp if_amp
xbias vdd vss trim0 trim1 trim2 trim3 ib_lna ib_mix ib_if ib_if_comp ib_det ib_cmp bias
xdet vdd vss if_p if_n cal_refp cal_refn det_rst det det_ref test_en atest ib_det detector
xcmp vdd vss det det_ref strobe cmp ib_cmp comparator

* inter-block wire loads, estimated
cw_mix_p mix_p vss 5f
cw_mix_n mix_n vss 5f
cw_if_p if_p vss 10f
cw_if_n if_n vss 10f
cw_ib_lna ib_lna vss 10f
cw_ib_mix ib_mix vss 20f
cw_ib_if ib_if vss 20f
cw_ib_if_comp ib_if_comp vss 20f
cw_ib_det ib_det vss 20f
cw_ib_cmp ib_cmp vss 20f
cw_det det vss 5f
cw_det_ref det_ref vss 5f
.ends veesub
