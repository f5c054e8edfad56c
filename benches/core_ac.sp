core input match, the drawn core alone with bench coils, lo static
vvdd vdd 0 {vdd}
vsrc emf 0 dc 0 ac 1
rsrc emf rf_in 50

* coils and dc block as the top level has them
xdcblock rf_in rf_coil sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xlg rf_coil in_g coil l=12.4n
xls deg 0 coil l=0.37n
xld vdd lna_out coil l=2.8n

* lo inputs at rest, bias currents at mid code
rlo0 lo_in0 0 50
rlo45 lo_in45 0 50
rlo90 lo_in90 0 50
rlo135 lo_in135 0 50
rlo180 lo_in180 0 50
rlo225 lo_in225 0 50
rlo270 lo_in270 0 50
rlo315 lo_in315 0 50
ilna vdd ib_lna dc 20u
imix vdd ib_mix dc 20u

* if stage input pair as the mixer load, about 35 ff a side of gate and
* miller overlap, estimated from its 20/0.15 um devices
cifip mix_ip 0 35f
cifin mix_in 0 35f
cifqp mix_qp 0 35f
cifqn mix_qn 0 35f

* high gain
vhg hg 0 {vdd}

xdut vdd 0 in_g deg lna_out hg ib_lna ib_mix lo_in0 lo_in45 lo_in90 lo_in135 lo_in180 lo_in225
+ lo_in270 lo_in315 mix_ip mix_in mix_qp mix_qn core

.control
set num_threads=1
ac lin 13 2.412g 2.484g
let zin = v(rf_in)/(-i(vsrc))
wrdata core_zin_hg.txt zin
.endc
.end
