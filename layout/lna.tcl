source [file join [file dirname [info script]] common.tcl]

block_begin lna

# gate bias
cap xcbias 20 20 ib vss
res xrbias 0.35 30 ib in_g
mos xm4 n 0.15 2 1 ib ib vss

# input device, one finger array in its own substrate ring
mos xm1 n 0.15 2 120 cascode in_g deg

# cascodes
mos xm2 n 0.15 2 40 out vdd cascode
mos xm3 n 0.15 2 110 vdd dump_gate cascode

# dump gate drive and decap
mos xm5 n 0.15 1 1 dump_gate hg vss
mos xm6 p 0.15 2 1 dump_gate hg vdd
mos xm7 n 1 5 80 vss dump_gate vss

# output tank
res xrload1 5.73 2.6 out vdd
res xrload2 5.73 2.6 out vdd
cap xcout 25 25 out vss

block_end lna {vdd vss in_g deg out hg ib}
