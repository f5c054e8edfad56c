source [file join [file dirname [info script]] common.tcl]

block_begin lna

# dump gate drive and decap
mos xm7 n 1 5 80 vss dump_gate vss
mos xm5 n 0.15 1 1 dump_gate hg vss
mos xm6 p 0.15 2 1 dump_gate hg vdd

# bias mirrors, each with its output split about its input
mos xm9_1 n 4 8 4 pl ib vss
mos xm8 n 4 8 2 ib ib vss
mos xm9_2 n 4 8 4 pl ib vss 1
mos xm11_1 p 2 12 24 rep pl vdd
mos xm10 p 2 12 4 pl pl vdd
mos xm11_2 p 2 12 24 rep pl vdd 1
cap xcbias 20 20 rep vss
res xrbias 0.35 30 rep in_g

# replica beside the input device
mos xm4 n 0.15 2 48 rep rep vss

# input device, one finger array in its own substrate ring, between its replica and its cascodes
mos xm1 n 0.15 2 100 cascode in_g deg
mos xm3 n 0.15 2 110 vdd dump_gate cascode
mos xm2 n 0.15 2 40 out vdd cascode

# output tank at the edge towards the mixer
res xrload1 5.73 2.6 out vdd
res xrload2 5.73 2.6 out vdd
cap xcout 23 23 out vss

# in_g and deg kept apart by a static track
block_end lna {in_g hg deg ib out} {out right}
