mixer_tran lobuf, mixer and if_amp at 2.442 ghz rf, 1.216 ghz lo

vsup vdd 0 {vdd}

* rf as the lna output, 150 ohm tank resistance about vdd
vrf rf_source 0 sin({vdd} 30m 2.442g)
rrf rf_source rf 150

* quadrature lo, 0.4 v emf behind 50 ohm, each phase lagging the last by 90 degrees
vlo0 lo_source0 0 sin(0 0.4 1.216g 0 0 0)
vlo90 lo_source90 0 sin(0 0.4 1.216g 0 0 270)
vlo180 lo_source180 0 sin(0 0.4 1.216g 0 0 180)
vlo270 lo_source270 0 sin(0 0.4 1.216g 0 0 90)
rlo0 lo_source0 lo_in0 50
rlo90 lo_source90 lo_in90 50
rlo180 lo_source180 lo_in180 50
rlo270 lo_source270 lo_in270 50

* bias currents at mid code
imix 0 ib_mix 20u
iif 0 ib_if 20u
* the seven dumped units of mid code
icomp 0 ib_if_comp 5.83u

x1 vdd 0 lo_in0 lo_in90 lo_in180 lo_in270 lo0 lo90 lo180 lo270 lobuf
x2 vdd 0 rf lo0 lo90 lo180 lo270 mix_p mix_n ib_mix mixer
x3 vdd 0 mix_p mix_n out_p out_n ib_if ib_if_comp if_amp

* lo routes from the buffer to the switches
cw_lo0 lo0 0 10f
cw_lo90 lo90 0 10f
cw_lo180 lo180 0 10f
cw_lo270 lo270 0 10f

* if load, with the detector inputs estimated at 1 pf a side
rload out_p out_n 5k
cload out_p out_n 2p
cw_det_p out_p 0 1p
cw_det_n out_n 0 1p

.control
set num_threads=1
save v(vdd) v(rf) v(out_p) v(out_n) v(lo0) v(lo90) v(lo180) v(lo270) i(vsup)
tran 5p 400n 200n 5p
linearize

* conversion, lo duty and supply are worked out by tools/post.tcl. the 5 ps grid keeps the
* duty reading within 0.1 %.
let if_diff = v(out_p) - v(out_n)
wrdata mixer_tran.txt if_diff v(rf) v(lo0) v(lo90) v(lo180) v(lo270) v(vdd) i(vsup)
.endc
