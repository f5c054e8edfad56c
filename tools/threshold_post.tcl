# flipping if level of the threshold deck's bisection, in dB against the reference
source [file join [file dirname [info script]] measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]

if {[catch {
    set steps [measure::read_columns [file join $folder threshold_steps.txt] 3]
    lassign [measure::flip_level $steps] level width split
} message]} {
    puts stderr "threshold_post: $message"
    exit 1
}

puts [format "threshold_error_db = %.4f" $level]
puts [format "threshold_bracket_db = %.4f" $width]
puts "threshold_split_steps = $split"
