mixer_tran lobuf, i/q mixer and both if stages at 2.442 ghz rf, 1.216 ghz lo

vsup vdd 0 {vdd}

* rf as the lna output, 150 ohm tank resistance about vdd
vrf rf_source 0 sin({vdd} 30m 2.442g)
rrf rf_source rf 150

* eight lo phases, 0.4 v emf behind 50 ohm, each lagging the last by 45 degrees
vlo0 lo_source0 0 sin(0 0.4 1.216g 0 0 0)
vlo45 lo_source45 0 sin(0 0.4 1.216g 0 0 315)
vlo90 lo_source90 0 sin(0 0.4 1.216g 0 0 270)
vlo135 lo_source135 0 sin(0 0.4 1.216g 0 0 225)
vlo180 lo_source180 0 sin(0 0.4 1.216g 0 0 180)
vlo225 lo_source225 0 sin(0 0.4 1.216g 0 0 135)
vlo270 lo_source270 0 sin(0 0.4 1.216g 0 0 90)
vlo315 lo_source315 0 sin(0 0.4 1.216g 0 0 45)
rlo0 lo_source0 lo_in0 50
rlo45 lo_source45 lo_in45 50
rlo90 lo_source90 lo_in90 50
rlo135 lo_source135 lo_in135 50
rlo180 lo_source180 lo_in180 50
rlo225 lo_source225 lo_in225 50
rlo270 lo_source270 lo_in270 50
rlo315 lo_source315 lo_in315 50

* bias cell at mid code, the lna and detector branches into diode loads
xbias vdd 0 0 0 0 vdd ib_lna ib_mix ib_if ib_if_comp ib_ifq ib_ifq_comp ib_det ib_cmp bias
.nodeset v(xbias.vn)=0.75
xlna ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdet ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

x1 vdd 0 lo_in0 lo_in45 lo_in90 lo_in135 lo_in180 lo_in225 lo_in270 lo_in315
+ lo0 lo45 lo90 lo135 lo180 lo225 lo270 lo315 lobuf
x2 vdd 0 rf lo0 lo45 lo90 lo135 lo180 lo225 lo270 lo315 mix_ip mix_in mix_qp mix_qn ib_mix mixer
x3 vdd 0 mix_ip mix_in out_p out_n ib_if ib_if_comp if_amp
x4 vdd 0 mix_qp mix_qn outq_p outq_n ib_ifq ib_ifq_comp if_amp

* lo routes from the buffer to the switches: the total capacitance of each lo net in the
* extraction of the drawn core (88.5 to 89.4 fF, layout notes), most of it to the vss shields
cw_lo0 lo0 0 89f
cw_lo45 lo45 0 89f
cw_lo90 lo90 0 89f
cw_lo135 lo135 0 89f
cw_lo180 lo180 0 89f
cw_lo225 lo225 0 89f
cw_lo270 lo270 0 89f
cw_lo315 lo315 0 89f

* if loads, with the detector inputs estimated at 2.5 pf a side on each output
rload out_p out_n 5k
cload out_p out_n 2p
cw_det_p out_p 0 2.5p
cw_det_n out_n 0 2.5p
rloadq outq_p outq_n 5k
cloadq outq_p outq_n 2p
cw_detq_p outq_p 0 2.5p
cw_detq_n outq_n 0 2.5p

.control
set num_threads=1
save v(vdd) v(rf) v(out_p) v(out_n) v(outq_p) v(outq_n) v(lo0) v(lo45) v(lo90) v(lo135) v(lo180) v(lo225) v(lo270) v(lo315) i(vsup)
tran 5p 400n 200n 5p
linearize

* conversion, i/q match, lo duty and supply are worked out by tools/post.tcl. the 5 ps grid
* keeps the duty reading within 0.1 %.
let if_diff = v(out_p) - v(out_n)
let ifq_diff = v(outq_p) - v(outq_n)
wrdata mixer_tran.txt if_diff ifq_diff v(rf) v(lo0) v(lo45) v(lo90) v(lo135) v(lo180) v(lo225) v(lo270) v(lo315) v(vdd) i(vsup)
.endc
