source [file join [file dirname [info script]] common.tcl]

block_begin lna

# dump gate drive and decap
mos xm7 n 1 5 80 vss dump_gate vss
mos xm5 n 0.15 1 1 dump_gate hg vss
mos xm6 p 0.15 2 1 dump_gate hg vdd

# gate bias
mos xm4 n 0.15 2 1 ib ib vss
cap xcbias 20 20 ib vss
res xrbias 0.35 30 ib in_g

# input device, one finger array in its own substrate ring, next to its cascodes
mos xm1 n 0.15 2 100 cascode in_g deg
mos xm3 n 0.15 2 110 vdd dump_gate cascode
mos xm2 n 0.15 2 40 out vdd cascode

# output tank at the edge towards the mixer
res xrload1 5.73 2.6 out vdd
res xrload2 5.73 2.6 out vdd
cap xcout 23 23 out vss

# in_g and deg kept apart by a static track
block_end lna {in_g hg deg ib out} {out right}
