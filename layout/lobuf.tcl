source [file join [file dirname [info script]] common.tcl]

block_begin lobuf

# the 270 um bleed is folded into nine pieces, whose bends leave 270 um of body
# chains 90 and 270 are mirror images of 0 and 180, so every phase has the same neighbours
foreach phase {0 90 180 270} {
    set chain {}
    lappend chain [list cap xc$phase 10 10 lo_in$phase a$phase]
    lappend chain [list res xrs$phase 0.35 30.35 a$phase vss 9]
    lappend chain [list res xr$phase 0.35 19 b$phase a$phase]
    lappend chain [list mos xn1_$phase n 0.15 4 1 b$phase a$phase vss]
    lappend chain [list mos xp1_$phase p 0.15 4 1 b$phase a$phase vdd]
    lappend chain [list mos xn2_$phase n 0.15 2 1 c$phase b$phase vss]
    lappend chain [list mos xp2_$phase p 0.15 4 1 c$phase b$phase vdd]
    lappend chain [list mos xn3_$phase n 0.15 3 1 d$phase c$phase vss]
    lappend chain [list mos xp3_$phase p 0.15 4 3 d$phase c$phase vdd]
    lappend chain [list mos xn4_$phase n 0.15 3 2 lo$phase d$phase vss]
    lappend chain [list mos xp4_$phase p 0.15 4 4 lo$phase d$phase vdd]
    if {$phase in {90 270}} {set chain [lreverse $chain]}
    foreach device $chain {{*}$device}
}

block_end lobuf {lo_in0 lo_in90 lo_in180 lo_in270 - lo0 - lo90 - lo180 - lo270 -} \
    {lo0 left lo90 left lo180 left lo270 left} {lo0 lo90 lo180 lo270}
