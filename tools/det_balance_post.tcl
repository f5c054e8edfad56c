# balance error of the det_balance deck: det - det_ref at the decision, in dB of if level,
# with steady tones, after a common-mode step of the if in either direction, and after bits
# in which the if tone was 1 dB lower or higher (what the detector keeps of the previous bit)
# usage: tclsh tools/det_balance_post.tcl DECISION_S
source [file join [file dirname [info script]] measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]

if {[catch {
    if {[llength $argv] != 1 || ![string is double -strict [lindex $argv 0]]} {
        error "usage: det_balance_post.tcl DECISION_S"
    }
    set decision [lindex $argv 0]
    foreach case {equal high step_up step_down from_low from_high quadrature} {
        set times {}
        set det {}
        set reference {}
        foreach row [measure::read_columns [file join $folder det_$case.txt] 4] {
            lassign $row t a - b
            lappend times $t
            lappend det $a
            lappend reference $b
        }
        if {$decision < [lindex $times 0] || $decision > [lindex $times end]} {
            error "det_$case.txt ends before the decision at $decision s"
        }
        set difference($case) [expr {[measure::sample_at $times $det $decision] - [measure::sample_at $times $reference $decision]}]
    }
    set slope [measure::detector_slope $difference(high) $difference(equal) 1.0]
    foreach case {equal step_up step_down from_low from_high} {
        set balance($case) [expr {$difference($case) / $slope}]
    }
    set balance(quadrature) [expr {($difference(quadrature) - $difference(equal)) / $slope}]
    set worst [measure::worst abs [list $balance(equal) $balance(step_up) $balance(step_down) $balance(from_low) $balance(from_high)]]
} message]} {
    puts stderr "det_balance_post: $message"
    exit 1
}

puts [format "slope %.3f mV/dB, steady %+.3f dB, step up %+.3f dB, step down %+.3f dB, from 1 dB low %+.3f dB, from 1 dB high %+.3f dB, reference in quadrature moves it %+.3f dB" \
    [expr {1e3 * $slope}] $balance(equal) $balance(step_up) $balance(step_down) $balance(from_low) $balance(from_high) $balance(quadrature)]
puts [format "det_balance_db = %.4f" $worst]
