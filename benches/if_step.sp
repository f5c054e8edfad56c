if_step i if stage between the mixer loads and the detector, tone stepped by 1 db

* the tone is set by an ac run for the calibration level a side at the output (the model's
* reference, 57.1 mv), then raised by 1 db at 500 ns. the first run holds the mixer idle, as
* before the lo starts, so the stage's inputs sit at vdd and the pair has the least headroom.
* the second draws the mixer's running current.
.param tone=0 one_db=0.122018454 mixer_ratio=0
vsup vdd 0 {vdd}

* bias cell at code 8, the branches that the stage does not use into diode loads
xbias vdd 0 0 0 0 vdd ib_lna ib_mix ib_if ib_if_comp ib_ifq ib_ifq_comp ib_det ib_cmp bias
.nodeset v(xbias.vn)=0.75
xlna ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xifq ib_ifq ib_ifq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xifq_comp ib_ifq_comp ib_ifq_comp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* mixer outputs: its loads and filter capacitors, with its bias input diode. running, the
* mixer's rf devices carry 30 times ib_mix a side (12 times in the replica, 30 fingers
* against 12), and that current is drawn from each load.
xmi ib_mix_in ib_mix_in 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmix ib_mix ib_mix_in 0
xrlp vdd mix_p 0 sky130_fd_pr__res_high_po w=2.85 l=5.75
xrln vdd mix_n 0 sky130_fd_pr__res_high_po w=2.85 l=5.75
xcfp1 mix_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=17
xcfp2 mix_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=17
xcfn1 mix_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=17
xcfn2 mix_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=17
cw_mix_p mix_p 0 5f
cw_mix_n mix_n 0 5f

* 10 mhz tone as currents, 1 db up from 500 ns
bmix_p mix_p 0 i = {mixer_ratio} * i(vmix) + {tone} * (1 + {one_db} * u(time - 500n)) * sin(6.283185307e7 * time)
bmix_n mix_n 0 i = {mixer_ratio} * i(vmix) - {tone} * (1 + {one_db} * u(time - 500n)) * sin(6.283185307e7 * time)
iac_p mix_p 0 dc 0 ac 1
iac_n mix_n 0 dc 0 ac 1 180

* i stage and its load in the receiver
xif vdd 0 mix_p mix_n out_p out_n ib_if ib_if_comp if_amp
rload out_p out_n 5k
cload out_p out_n 2p
cw_out_p out_p 0 10f
cw_out_n out_n 0 10f

* detector, reset held off, reference tone at the calibration level, q inputs quiet
xdet vdd 0 out_p out_n ifq_p ifq_n ref_p ref_n rst det det_ref test_en atest ib_det detector
vrefp refp_src 0 sin(0 57.1m 10meg)
rrefp refp_src ref_p 50
vrefn refn_src 0 sin(0 57.1m 10meg 0 0 180)
rrefn refn_src ref_n 50
vifq ifq_cm 0 1.1
rifq_p ifq_cm ifq_p 2.5k
rifq_n ifq_cm ifq_n 2.5k
vrst rst 0 0
vtest test_en 0 0
ratest atest 0 1meg
catest atest 0 10p

* tools/post.tcl reads the tone over 200 to 500 ns and 700 to 1000 ns, three periods each
.control
set num_threads=1
save v(out_p) v(out_n)

* mixer idle
ac lin 1 10meg 10meg
let side = mag(v(out_p) - v(out_n)) / 2
let drive = 57.1m / side
alterparam tone = $&drive
reset
tran 0.1n 1u 0 0.1n
let if_diff = v(out_p) - v(out_n)
let if_common = (v(out_p) + v(out_n)) / 2
wrdata if_step_idle.txt if_diff if_common

* mixer running
alterparam tone = 0
alterparam mixer_ratio = 30
reset
ac lin 1 10meg 10meg
let side = mag(v(out_p) - v(out_n)) / 2
let drive = 57.1m / side
alterparam tone = $&drive
reset
tran 0.1n 1u 0 0.1n
let if_diff = v(out_p) - v(out_n)
let if_common = (v(out_p) + v(out_n)) / 2
wrdata if_step_running.txt if_diff if_common
.endc

.end
