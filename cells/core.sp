* drawn core: lna, mixer and lo buffer with the wiring between them
.subckt core vdd vss in_g deg lna_out hg ib_lna ib_mix lo_in0 lo_in90 lo_in180 lo_in270 mix_p mix_n
xlna vdd vss in_g deg lna_out hg ib_lna lna
xmixer vdd vss lna_out lo0 lo90 lo180 lo270 mix_p mix_n ib_mix mixer
xlobuf vdd vss lo_in0 lo_in90 lo_in180 lo_in270 lo0 lo90 lo180 lo270 lobuf
.ends core
