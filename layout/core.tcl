set here [file dirname [info script]]
foreach block {lna mixer lobuf} {source [file join $here $block.tcl]}

load core
set gap(lna) 4.0
set gap(mixer) 24.0
set x 0.0
foreach block {lna mixer lobuf} {
    set origin($block) $x
    box values [on_grid $x]um 0 [on_grid $x]um 0
    getcell $block child 0 0 parent [on_grid $x]um 0
    set right($block) [expr {$x + $block_tracks($block,width)}]
    if {[info exists gap($block)]} {set x [expr {$right($block) + $gap($block)}]}
}

proc track {block net} {
    global block_tracks
    return $block_tracks($block,$net)
}

# supplies run straight across the gaps on their tracks
foreach net {vss vdd} {
    set y [track lna $net]
    foreach block {lna mixer} {
        rect metal4 $right($block) $y [expr {$right($block) + $gap($block)}] [expr {$y + $track_height}]
    }
}

# one jog a connection: metal4 from the left block, metal3 across, metal4 into the right block
proc jog {from from_net to to_net x} {
    global right origin track_height
    set y1 [expr {[track $from $from_net] + $track_height / 2.0}]
    set y2 [expr {[track $to $to_net] + $track_height / 2.0}]
    set half [expr {$track_height / 2.0}]
    rect metal4 $right($from) [expr {$y1 - $half}] [expr {$x + 0.2}] [expr {$y1 + $half}]
    rect metal4 [expr {$x - 0.2}] [expr {$y2 - $half}] $origin($to) [expr {$y2 + $half}]
    via34 $x $y1
    via34 $x $y2
    if {$y1 < $y2} {
        rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    } else {
        rect metal3 [expr {$x - 0.2}] $y2 [expr {$x + 0.2}] $y1
    }
}

jog lna out mixer rf_feed [expr {$right(lna) + 2.0}]

# the lo phases cross the gap at 2.4 um steps with a shield jog between each two,
# all with the same metal3 drop and the same total metal4 length; the buffer's
# tracks lie lower, so the lowest track turns first and no jog crosses another
for {set shield 0} {$shield <= 8} {incr shield} {
    jog mixer shield$shield lobuf shield$shield [expr {$right(mixer) + 1.8 + 2.4 * $shield}]
}
set step 0
foreach {mixer_net buffer_net} {lo0 lo0 lo45 lo45 lo90 lo90 lo135 lo135 lo180 lo180 lo225 lo225 lo270 lo270 lo315 lo315} {
    jog mixer $mixer_net lobuf $buffer_net [expr {$right(mixer) + 3.0 + 2.4 * $step}]
    incr step
}

# the lo phases keep their names in the extraction, where the chain bench probes them
foreach phase {0 45 90 135 180 225 270 315} {
    set x [expr {$right(mixer) + 0.5}]
    set y [track mixer lo$phase]
    box values [on_grid $x]um [on_grid $y]um [on_grid [expr {$x + 0.4}]]um [on_grid [expr {$y + $track_height}]]um
    label lo$phase c metal4
}

# pins on metal4 at the start of the block tracks
proc pin {name block net} {
    global origin block_tracks track_height
    set y [track $block $net]
    set x [expr {$origin($block) + [lindex $block_tracks($block,$net,span) 0] + 0.6}]
    rect metal4 $x $y [expr {$x + 0.4}] [expr {$y + $track_height}]
    box values [on_grid $x]um [on_grid $y]um [on_grid [expr {$x + 0.4}]]um [on_grid [expr {$y + $track_height}]]um
    label $name c metal4
    port make
}

# in the order of the schematic's ports, which the extraction keeps
pin vdd lna vdd
pin vss lna vss
pin in_g lna in_g
pin deg lna deg
pin lna_out lna out
pin hg lna hg
pin ib_lna lna ib
pin ib_mix mixer ib
foreach phase {0 45 90 135 180 225 270 315} {pin lo_in$phase lobuf lo_in$phase}
foreach net {mix_ip mix_in mix_qp mix_qn} {pin $net mixer $net}

box values 0 0 0 0
save core
writeall force
