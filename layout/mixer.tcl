source [file join [file dirname [info script]] common.tcl]

block_begin mixer

# bias replica and gate bias
mos xmi n 0.5 4 1 ib ib vss
mos xmn n 0.5 4 1 pb ib vss
mos xmp1 p 0.5 4 2 pb pb vdd
mos xmp2 p 0.5 4 2 rep pb vdd
mos xmr n 0.25 0.7 1 rep rep nr1
mos xsr1 n 0.24 0.42 1 nr1 vdd nr2
mos xsr2 n 0.24 0.42 1 nr2 vdd vss
res xrb 0.35 2 rep vb
cap xcb 20 20 vb vss

# loads and if filter
res xrlp 2.85 5.75 vdd mix_p
res xrln 2.85 5.75 vdd mix_n
cap xcfp1 30 17 mix_p vss
cap xcfn1 30 17 mix_n vss
cap xcfp2 30 17 mix_p vss
cap xcfn2 30 17 mix_n vss

# rf coupling next to the array, i then dummy q
cap xcci 22 22 rf gi
cap xccq 22 22 rf gq
res xrgi 0.35 20 vb gi
res xrgq 0.35 20 vb gq
mos xsq1 n 0.15 3.75 4 sq vdd nq
mos xsq2 n 0.15 3.75 4 nq vdd vss

# common-centroid array: each rf and bias device in two halves about the centre,
# the dummy q devices at the ends, the switches right beside it to keep sa and sb short
mos xmqa n 0.25 0.7 30 vdd gq sq
mos xmai_1 n 0.25 0.7 15 mix_n gi sa
mos xmbi_1 n 0.25 0.7 15 mix_p gi sb
mos xmab_1 n 0.25 0.7 15 mix_p vb sa
mos xmbb_1 n 0.25 0.7 15 mix_n vb sb
mos xmbb_2 n 0.25 0.7 15 mix_n vb sb
mos xmab_2 n 0.25 0.7 15 mix_p vb sa
mos xmbi_2 n 0.25 0.7 15 mix_p gi sb
mos xmai_2 n 0.25 0.7 15 mix_n gi sa
mos xmqb n 0.25 0.7 30 vdd gq sq

# lo switches at the edge towards the buffer, each phase with one upper and one lower switch
mos xsa1 n 0.15 4 4 sa lo0 na1
mos xsa2 n 0.15 4 4 na1 lo90 vss
mos xsb1 n 0.15 4 4 sb lo90 nb1
mos xsb2 n 0.15 4 4 nb1 lo180 vss
mos xsa3 n 0.15 4 4 sa lo180 na2
mos xsa4 n 0.15 4 4 na2 lo270 vss
mos xsb3 n 0.15 4 4 sb lo270 nb2
mos xsb4 n 0.15 4 4 nb2 lo0 vss

# an empty track on each side of every lo phase gives the four the same surroundings
block_end mixer {rf - lo0 - lo90 - lo180 - lo270 - mix_p mix_n ib} \
    {rf left lo0 right lo90 right lo180 right lo270 right} {lo0 lo90 lo180 lo270}
