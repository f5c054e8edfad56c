source [file join [file dirname [info script]] common.tcl]

block_begin lobuf

# closer devices keep the lo tracks short
set device_gap 1.2

set phases {0 45 90 135 180 225 270 315}

# the 270 um bleed is folded into nine pieces, whose bends leave 270 um of body.
# every second chain is a mirror image of the one before, so each output stands
# next to one other output and each input next to one other input. each half
# of the mixer gets two forward and two mirrored chains on alternate phases, so
# that what a mirrored chain differs by moves i and q alike
set order {0 45 135 90 180 225 315 270}
foreach phase $order {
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
    if {[lsearch $order $phase] % 2 == 1} {
        set chain [lreverse [lmap device $chain {
            expr {[lindex $device 0] eq "mos" ? [concat $device 1] : $device}
        }]]
    }
    foreach device $chain {{*}$device}
}

# the inputs share one track, the outputs have a shield on each side
set lo [lmap phase $phases {set phase lo$phase}]
set ports [list [lmap phase $phases {set phase lo_in$phase}] - =]
foreach net $lo {lappend ports - $net - =}
set edges {}
foreach net $lo {dict set edges $net left}
block_end lobuf $ports $edges [list $lo]
