# row and channel drawing shared by the block scripts

set track_pitch 1.6
set track_height 0.4
set device_gap 2.0
set well_gap 2.0

proc on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# via stacks centred on x y
proc via12 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

proc via23 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via34 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.35}] [expr {$x + 0.2}] [expr {$y + 0.35}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc block_begin {name} {
    global devices
    set devices {}
    load $name
    box values 0 0 0 0
}

# record a device; drawing waits for block_end, which knows the row height.
# w is the width of one finger, as the generator takes it. a mirrored device has
# its drain and source columns and takeoffs swapped left for right
proc mos {name type l w nf drain gate source {mirror 0}} {
    global devices
    lappend devices [list mos $name $type $l $w $nf $drain $gate $source $mirror]
}

# segments > 1 folds the resistor into that many series pieces of l each
proc res {name w l top bottom {segments 1}} {
    global devices
    lappend devices [list res $name $w $l $top $bottom $segments]
}

proc cap {name w l top bottom} {
    global devices
    lappend devices [list cap $name $w $l $top $bottom]
}

# finger pitch of the kit generator
proc finger_pitch {l nf} {
    set pitch [expr {$l + 0.29}]
    if {$nf > 1 && $pitch < 0.48} {set pitch 0.48}
    return $pitch
}

# half width and height of the device, and how far the wiring reaches past them
proc device_size {device} {
    lassign $device kind name
    switch $kind {
        mos {
            lassign $device - - type l w nf
            set half [expr {$nf * [finger_pitch $l $nf] / 2.0 + 0.66}]
            if {$half < 1.4} {set half 1.4}
            set ring [expr {$type eq "n" ? 0.785 : 0.83}]
            return [list $half $half [expr {$w / 2.0 + $ring + 0.2}] [expr {$w / 2.0 + $ring + 0.2}]]
        }
        res {
            lassign $device - - w l - - segments
            set half [expr {($segments - 1) * 0.415 + $w / 2.0 + 0.65}]
            if {$half < 1.6} {set half 1.6}
            set height [expr {$l / 2.0 + ($segments > 1 ? 0.77 : 2.85)}]
            return [list $half $half $height $height]
        }
        cap {
            lassign $device - - w l
            return [list [expr {$w / 2.0 + 0.93}] [expr {$w / 2.0 + 1.15}] \
                [expr {$l / 2.0 + 0.2}] [expr {$l / 2.0 + 2.4}]]
        }
    }
}

# terminal on metal3 going up to its track, ring on metal2 going down to a rail
proc up {net x y} {
    global ups
    lappend ups [list $net $x $y]
}

proc down {net x y} {
    global downs
    lappend downs [list $net $x $y]
}

proc draw_mos {device cx cy} {
    lassign $device - name type l w nf drain gate source mirror
    set pitch [finger_pitch $l $nf]
    set hw [expr {$w / 2.0}]
    if {$type eq "n"} {
        set gate_offset 0.19
        set ring [expr {$cy - $hw - 0.785}]
        set body vss
    } else {
        set gate_offset 0.235
        set ring [expr {$cy - $hw - 0.83}]
        set body vdd
    }
    set half_x [expr {$nf * $pitch / 2.0 + 0.57}]
    set half_y [expr {$hw + ($type eq "n" ? 0.785 : 0.83)}]
    box values [on_grid [expr {$cx - $half_x}]]um [on_grid [expr {$cy - $half_y}]]um \
        [on_grid [expr {$cx - $half_x}]]um [on_grid [expr {$cy - $half_y}]]um
    magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 $name w $w l $l nf $nf guard 1

    # gates joined by a poly bar and a metal1 bar along the top contacts
    set first [expr {$cx - ($nf - 1) * $pitch / 2.0}]
    set last [expr {$cx + ($nf - 1) * $pitch / 2.0}]
    set reach [expr {$l / 2.0 > 0.165 ? $l / 2.0 : 0.165}]
    set top [expr {$cy + $hw}]
    set bottom [expr {$cy - $hw}]
    set contact [expr {$top + $gate_offset}]
    if {$nf > 1} {
        rect poly [expr {$first - $reach}] [expr {$top + 0.11}] \
            [expr {$last + $reach}] [expr {$contact + 0.25}]
    }
    set reach [expr {$l / 2.0 > 0.145 ? $l / 2.0 : 0.145}]
    rect metal1 [expr {$first - $reach}] [expr {$contact - 0.03}] \
        [expr {$last + $reach}] [expr {$contact + 0.2}]
    # wide devices get a takeoff every 8 um along their bars and straps
    set taps {0}
    for {set offset 8.0} {$offset + 1.2 < $nf * $pitch / 2.0} {set offset [expr {$offset + 8.0}]} {
        lappend taps $offset [expr {-$offset}]
    }
    foreach offset $taps {
        set x [expr {$cx + $offset}]
        via12 $x [expr {$contact + 0.2}]
        via23 $x [expr {$contact + 0.2}]
        up $gate $x $contact
    }

    # the generator leaves the lower gate contacts as small islands
    set lower [expr {$bottom - $gate_offset}]
    rect metal1 [expr {$first - $reach}] [expr {$lower - 0.27}] \
        [expr {$last + $reach}] [expr {$lower + 0.03}]

    # drain columns strapped on metal2 at the top, source columns at the bottom
    set side [expr {$mirror ? -1.0 : 1.0}]
    set xd [expr {$cx - $side}]
    set xs [expr {$cx + $side}]
    set dmin $xd; set dmax $xd; set smin $xs; set smax $xs
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx + ($i - $nf / 2.0) * $pitch}]
        if {($mirror ? $nf - $i : $i) % 2 == 0} {
            rect metal1 [expr {$x - 0.16}] [expr {$top - 0.26}] [expr {$x + 0.16}] $top
            rect via1 [expr {$x - 0.13}] [expr {$top - 0.26}] [expr {$x + 0.13}] $top
            if {$x < $dmin} {set dmin $x}
            if {$x > $dmax} {set dmax $x}
        } else {
            rect metal1 [expr {$x - 0.16}] $bottom [expr {$x + 0.16}] [expr {$bottom + 0.26}]
            rect via1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {$bottom + 0.26}]
            if {$x < $smin} {set smin $x}
            if {$x > $smax} {set smax $x}
        }
    }
    rect metal2 [expr {$dmin - 0.16}] [expr {$top - 0.26}] [expr {$dmax + 0.16}] $top
    rect metal2 [expr {$smin - 0.16}] $bottom [expr {$smax + 0.16}] [expr {$bottom + 0.26}]
    foreach offset $taps {
        via23 [expr {$xd + $offset}] [expr {$top - 0.07}]
        via23 [expr {$xs + $offset}] [expr {$bottom + 0.07}]
        up $drain [expr {$xd + $offset}] [expr {$top - 0.27}]
        up $source [expr {$xs + $offset}] [expr {$bottom - 0.13}]
    }

    # substrate ring tap
    rect locali [expr {$cx - 0.085}] [expr {$ring - 0.17}] [expr {$cx + 0.085}] [expr {$ring + 0.17}]
    rect viali [expr {$cx - 0.085}] [expr {$ring - 0.085}] [expr {$cx + 0.085}] [expr {$ring + 0.085}]
    via12 $cx $ring
    down $body $cx $ring
}

proc draw_res {device cx cy} {
    lassign $device - name w l top bottom segments
    set variant [string map {. p} [format %.2f $w]]
    if {$segments > 1} {
        # folded: the contacts sit on li at the far ends of the first and last piece
        set half_x [expr {($segments - 1) * 0.415 + $w / 2.0 + 0.565}]
        set half_y [expr {$l / 2.0 + 0.565}]
        box values [on_grid [expr {$cx - $half_x}]]um [on_grid [expr {$cy - $half_y}]]um \
            [on_grid [expr {$cx - $half_x}]]um [on_grid [expr {$cy - $half_y}]]um
        magic::gencell sky130::sky130_fd_pr__res_high_po_$variant $name w $w l $l \
            nx $segments snake 1 guard 1
        set xt [expr {$cx + ($segments - 1) * 0.415}]
        set xb [expr {$cx - ($segments - 1) * 0.415}]
        set upper [expr {$cy + $l / 2.0 - 1.08}]
        set lower [expr {$cy - $l / 2.0 + 1.08}]
        foreach x [list $xt $xb] y [list $upper $lower] {
            rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            via12 $x $y
            via23 $x $y
        }
        up $top $xt [expr {$upper - 0.2}]
        up $bottom $xb [expr {$lower - 0.2}]
    } else {
        set half_x [expr {$w / 2.0 + 0.565}]
        set half_y [expr {$l / 2.0 + 2.645}]
        box values [on_grid [expr {$cx - $half_x}]]um [on_grid [expr {$cy - $half_y}]]um \
            [on_grid [expr {$cx - $half_x}]]um [on_grid [expr {$cy - $half_y}]]um
        magic::gencell sky130::sky130_fd_pr__res_high_po_$variant $name w $w l $l guard 1
        set upper [expr {$cy + $l / 2.0 + 1.0}]
        set lower [expr {$cy - $l / 2.0 - 1.0}]
        via12 $cx $upper
        via23 $cx $upper
        up $top $cx [expr {$upper - 0.2}]
        via12 $cx $lower
        rect metal2 [expr {$cx - 0.19}] [expr {$lower - 0.19}] [expr {$cx + 1.39}] [expr {$lower + 0.19}]
        via23 [expr {$cx + 1.2}] $lower
        up $bottom [expr {$cx + 1.2}] [expr {$lower - 0.2}]
    }

    set ring [expr {$cy - $half_y}]
    rect locali [expr {$cx - 0.085}] [expr {$ring - 0.17}] [expr {$cx + 0.085}] [expr {$ring + 0.17}]
    rect viali [expr {$cx - 0.085}] [expr {$ring - 0.085}] [expr {$cx + 0.085}] [expr {$ring + 0.085}]
    via12 $cx $ring
    down vss $cx $ring
}

proc draw_cap {device cx cy} {
    lassign $device - name w l top bottom
    box values [on_grid [expr {$cx - $w / 2.0 - 0.93}]]um [on_grid [expr {$cy - $l / 2.0 - 0.2}]]um \
        [on_grid [expr {$cx - $w / 2.0 - 0.93}]]um [on_grid [expr {$cy - $l / 2.0 - 0.2}]]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l

    # top plate through a metal4 tab clear of the bottom plate, bottom plate straight up
    set xt [expr {$cx - 0.73}]
    set edge [expr {$cy + $l / 2.0}]
    rect metal4 [expr {$xt - 0.3}] [expr {$edge - 1.0}] [expr {$xt + 0.3}] [expr {$edge + 2.2}]
    via34 $xt [expr {$edge + 1.9}]
    up $top $xt [expr {$edge + 1.7}]
    up $bottom [expr {$cx + $w / 2.0 + 0.95}] [expr {$edge - 0.5}]
}

proc compare_start {spans first second} {
    set start [dict create {*}$spans]
    return [expr {[lindex [dict get $start $first] 0] < [lindex [dict get $start $second] 0] ? -1 : 1}]
}

# place the row under the channel, tops aligned so that the takeoffs stay short,
# then draw tracks, rails and takeoffs. edges names the nets that must reach the
# left, right or both (full) edges of the block. a ports entry of several nets
# puts them on one track, and an entry = is a vss shield. matched is a list of
# groups whose nets share one span, widened to the devices named as @name, and
# a group holding = gets shields of its own. finish runs before the cell is saved
proc block_end {name ports {edges {}} {matched {}} {finish {}}} {
    global devices ups downs track_pitch track_height device_gap well_gap block_tracks
    set ups {}
    set downs {}

    set bottom 0
    foreach device $devices {
        lassign [device_size $device] left right below above
        if {$below + $above > $bottom} {set bottom [expr {$below + $above}]}
    }
    set x 3.0
    set previous {}
    foreach device $devices {
        lassign [device_size $device] left right below above
        # two wells side by side need their own spacing
        if {[lrange $previous 0 0] eq "mos" && [lindex $previous 2] eq "p" \
                && [lindex $device 0] eq "mos" && [lindex $device 2] eq "p"} {
            set x [expr {$x - $device_gap + $well_gap}]
        }
        set previous $device
        set cx [expr {$x + $left}]
        draw_[lindex $device 0] $device $cx [expr {-1.0 - $above}]
        set placed([lindex $device 1]) [list [expr {$cx - $left}] [expr {$cx + $right}]]
        set x [expr {$cx + $right + $device_gap}]
    }
    set width [expr {$x + 1.0}]
    dict set edges vss full
    dict set edges vdd full

    # spans: each net from its first to its last takeoff, or to the edges asked for
    set nets [list vss vdd]
    foreach item $ups {
        lassign $item net x
        if {$net ni $nets} {lappend nets $net}
        if {![info exists span($net)]} {
            set span($net) [list [expr {$x - 0.5}] [expr {$x + 0.5}]]
        } else {
            lassign $span($net) a b
            if {$x - 0.5 < $a} {set a [expr {$x - 0.5}]}
            if {$x + 0.5 > $b} {set b [expr {$x + 0.5}]}
            set span($net) [list $a $b]
        }
    }
    foreach net $nets {
        if {![info exists span($net)]} {set span($net) [list 0 $width]}
        lassign $span($net) a b
        switch [expr {[dict exists $edges $net] ? [dict get $edges $net] : ""}] {
            left {set a 0}
            right {set b $width}
            full {set a 0; set b $width}
        }
        set span($net) [list $a $b]
    }
    foreach group $matched {
        set a $width
        set b 0
        foreach member $group {
            if {$member eq "="} continue
            if {[string index $member 0] eq "@"} {
                lassign $placed([string range $member 1 end]) first last
            } else {
                lassign $span($member) first last
            }
            if {$first < $a} {set a $first}
            if {$last > $b} {set b $last}
        }
        # a span set by takeoffs alone runs on past the outer ones, so that they
        # see the same tracks around them as the inner ones
        if {[lsearch -glob $group @*] < 0} {
            set a [expr {max($a - 1.0, 0)}]
            set b [expr {min($b + 1.0, $width)}]
        }
        foreach member $group {
            if {[string index $member 0] ni {@ =}} {set span($member) [list $a $b]}
        }
    }

    # tracks: vss and vdd, then the inner nets as low as their spans allow, so
    # that their takeoffs stay short, then the ports in the order given (- leaves
    # a track empty). inner nets are taken by their names without the trailing
    # digits in order of first use, so repeated cells (the lo chains) get
    # the same tracks.
    set track(vss) 1.0
    set track(vdd) [expr {1.0 + $track_pitch}]

    # a matched group that holds = is stacked first, with a vss shield below,
    # between and above its nets
    set shields {}
    set stacked {}
    foreach group $matched {
        if {"=" ni $group} continue
        set members [lsearch -all -inline -not -regexp $group {^[=@]}]
        lassign $span([lindex $members 0]) a b
        set count [expr {2 * [llength $members] + 1}]
        set index 2
        while {1} {
            set free 1
            for {set level $index} {$level < $index + $count} {incr level} {
                foreach other [expr {[info exists used($level)] ? $used($level) : {}}] {
                    lassign $other c d
                    if {$a < $d + 0.6 && $c < $b + 0.6} {set free 0}
                }
            }
            if {$free} break
            incr index
        }
        for {set level 0} {$level < $count} {incr level} {
            set y [expr {1.0 + ($index + $level) * $track_pitch}]
            if {$level % 2 == 0} {
                set shield [lindex $members 0]_shield$level
                lappend shields $shield
                set track($shield) $y
                set span($shield) [list $a $b]
            } else {
                set track([lindex $members [expr {$level / 2}]]) $y
            }
            lappend used([expr {$index + $level}]) [list $a $b]
        }
        lappend stacked {*}$members
    }

    set families {}
    foreach net $nets {
        if {$net in {vss vdd} || $net in $ports || $net in $stacked} continue
        set family [regsub {_?[0-9]+$} $net ""]
        dict lappend families $family $net
    }
    set top 1
    foreach level [array names used] {
        if {$level > $top} {set top $level}
    }
    dict for {family members} $families {
        foreach net [lsort -command [list compare_start [array get span]] $members] {
            lassign $span($net) a b
            set index 2
            while {1} {
                set free 1
                foreach other [expr {[info exists used($index)] ? $used($index) : {}}] {
                    lassign $other c d
                    if {$a < $d + 0.6 && $c < $b + 0.6} {set free 0; break}
                }
                if {$free} break
                incr index
            }
            lappend used($index) [list $a $b]
            set track($net) [expr {1.0 + $index * $track_pitch}]
            if {$index > $top} {set top $index}
        }
    }
    set index [expr {$top + 1}]
    set position 0
    foreach entry $ports {
        if {$entry eq "="} {
            set shield shield[llength [lsearch -all $shields shield*]]
            lappend shields $shield
            set track($shield) [expr {1.0 + $index * $track_pitch}]
            # the span of the nets up to the next shield on either side
            set span($shield) {}
            set marks [lsearch -all -exact $ports =]
            set here [lsearch -exact $marks $position]
            foreach other [list [lindex $marks [expr {$here - 1}]] [lindex $marks [expr {$here + 1}]]] {
                if {$other eq ""} continue
                foreach net [lrange $ports [expr {min($other, $position) + 1}] [expr {max($other, $position) - 1}]] {
                    if {[llength $net] == 1 && [info exists span($net)]} {lappend span($shield) {*}$span($net)}
                }
            }
            set span($shield) [list [tcl::mathfunc::min {*}$span($shield)] \
                [tcl::mathfunc::max {*}$span($shield)]]
        }
        foreach net $entry {
            if {$net ni {- =} && ![info exists track($net)]} {
                set track($net) [expr {1.0 + $index * $track_pitch}]
            }
        }
        incr index
        incr position
    }
    set ports [lsearch -all -inline -not -exact [lsearch -all -inline -not -exact [concat {*}$ports] -] =]
    foreach net $ports {
        if {$net ni $nets} {lappend nets $net; set span($net) [list 0 $width]}
    }

    # takeoffs of a matched group all run up past the group's highest track, so
    # that each crosses the same tracks and has the same length whatever its own track
    foreach group $matched {
        set reach 0
        foreach member $group {
            if {[info exists track($member)] && $track($member) > $reach} {set reach $track($member)}
        }
        foreach member $group {set summit($member) [expr {$reach + 0.6}]}
    }
    foreach item $ups {
        lassign $item net x y
        set ty $track($net)
        set end $ty
        if {[info exists summit($net)]} {set end $summit($net)}
        rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$end + $track_height}]
        via34 $x [expr {$ty + $track_height / 2.0}]
    }
    foreach net $nets {
        lassign $span($net) a b
        rect metal4 $a $track($net) $b [expr {$track($net) + $track_height}]
    }

    # shields are tied down to the vss track next to the left edge, or in the
    # last gap between devices before their span, where no takeoff runs
    set gaps {}
    set edges_x [lsort -real -index 0 [lmap device [array names placed] {set placed($device)}]]
    foreach left [lrange $edges_x 0 end-1] right [lrange $edges_x 1 end] {
        lappend gaps [expr {([lindex $left 1] + [lindex $right 0]) / 2.0}]
    }
    set ties {}
    foreach shield $shields {
        lassign $span($shield) a b
        if {$a < 0.01} {
            set x 2.6
        } else {
            set x [tcl::mathfunc::max {*}[lmap gap $gaps {expr {$gap < $a - 0.2 ? $gap : 0}}]]
            set a [expr {$x - 0.5}]
            set span($shield) [list $a $b]
        }
        rect metal4 $a $track($shield) $b [expr {$track($shield) + $track_height}]
        via34 $x [expr {$track($shield) + $track_height / 2.0}]
        if {![dict exists $ties $x] || [dict get $ties $x] < $track($shield)} {
            dict set ties $x $track($shield)
        }
    }
    dict for {x summit_y} $ties {
        rect metal3 [expr {$x - 0.2}] $track(vss) [expr {$x + 0.2}] [expr {$summit_y + $track_height}]
        via34 $x [expr {$track(vss) + $track_height / 2.0}]
    }

    # rails below the row, joined to their tracks at the left edge
    set low [expr {-1.0 - $bottom}]
    set rail(vss) [expr {$low - 2.5}]
    set rail(vdd) [expr {$low - 5.5}]
    foreach net {vss vdd} join {0.8 1.8} {
        rect metal3 0 [expr {$rail($net) - 1.0}] $width [expr {$rail($net) + 1.0}]
        via23 $join $rail($net)
        rect metal2 [expr {$join - 0.19}] $rail($net) [expr {$join + 0.19}] [expr {$track($net) + 0.5}]
        via23 $join [expr {$track($net) + $track_height / 2.0}]
        via34 $join [expr {$track($net) + $track_height / 2.0}]
    }
    foreach item $downs {
        lassign $item net x y
        rect metal2 [expr {$x - 0.19}] $rail($net) [expr {$x + 0.19}] $y
        via23 $x $rail($net)
    }

    # port labels at the start of their tracks
    foreach net [concat vss vdd $ports] {
        set x [lindex $span($net) 0]
        set y [expr {$track($net) + $track_height / 2.0}]
        box values [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y - 0.2}]]um \
            [on_grid [expr {$x + 0.5}]]um [on_grid [expr {$y + 0.2}]]um
        label $net c metal4
        port make
    }

    # inner nets keep their names in the extraction
    foreach net $nets {
        if {$net in [concat vss vdd $ports]} continue
        set x [lindex $span($net) 0]
        set y [expr {$track($net) + $track_height / 2.0}]
        box values [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y - 0.2}]]um \
            [on_grid [expr {$x + 0.5}]]um [on_grid [expr {$y + 0.2}]]um
        label $net c metal4
    }

    foreach net [concat $nets $shields] {
        set block_tracks($name,$net) $track($net)
        set block_tracks($name,$net,span) $span($net)
    }
    foreach device [array names placed] {
        set block_tracks($name,@$device) $placed($device)
    }
    set block_tracks($name,width) $width
    uplevel #0 $finish

    box values 0 0 0 0
    save $name
    writeall force
}
