* drawn core: lna, i/q mixer and eight-phase lo buffer with the wiring between them
.subckt core vdd vss in_g deg lna_out hg ib_lna ib_mix lo_in0 lo_in45 lo_in90 lo_in135 lo_in180
+ lo_in225 lo_in270 lo_in315 mix_ip mix_in mix_qp mix_qn
xlna vdd vss in_g deg lna_out hg ib_lna lna
xmixer vdd vss lna_out lo0 lo45 lo90 lo135 lo180 lo225 lo270 lo315 mix_ip mix_in mix_qp mix_qn ib_mix mixer
xlobuf vdd vss lo_in0 lo_in45 lo_in90 lo_in135 lo_in180 lo_in225 lo_in270 lo_in315
+ lo0 lo45 lo90 lo135 lo180 lo225 lo270 lo315 lobuf
.ends core
