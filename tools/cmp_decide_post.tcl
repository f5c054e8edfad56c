# wrong decisions and supply current of the cmp_decide deck
source [file join [file dirname [info script]] measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]

# det - det_ref sign of each bit, first strobe at 1.4375 us, out read 60 ns after each edge
set signs {1 -1 -1 1 1 -1 1 -1}
set checks {}
set bit 0
foreach sign $signs {
    set strobe [expr {1.4375e-6 + $bit * 500e-9}]
    set expected [expr {$sign > 0 ? 1 : 0}]
    lappend checks [list [expr {$strobe + 60e-9}] $expected] [list [expr {$strobe + 185e-9}] $expected]
    incr bit
}

if {[catch {
    set errors 0
    foreach level {0.75 0.85 0.95} {
        set times {}
        set out {}
        set vdd {}
        set current {}
        foreach row [measure::read_columns [file join $folder cmp_decide_$level] 4] {
            lassign $row t v_out v_vdd i_vsup
            lappend times $t
            lappend out $v_out
            lappend vdd $v_vdd
            lappend current [expr {-$i_vsup}]
        }
        incr errors [measure::wrong_decisions $times $out $vdd $checks]

        # supply at the middle common mode
        if {$level == 0.85} {
            set supply [measure::mean $times $current [lindex $times 0] [lindex $times end]]
        }
    }
} message]} {
    puts stderr "cmp_decide_post: $message"
    exit 1
}

puts "cmp_errors = $errors"
puts [format "cmp_supply_ua = %.2f" [expr {1e6 * $supply}]]
