# prints the worst of several figures that a deck printed to run.log
# usage: tclsh tools/worst.tcl max|min OUTPUT NAME...
source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] < 3} {
    puts stderr "usage: worst.tcl max|min OUTPUT NAME..."
    exit 1
}
set names [lassign $argv sense output]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]

if {[catch {
    set values {}
    foreach name $names {
        lappend values [measure::logged [file join $folder run.log] $name]
    }
    set value [measure::worst $sense $values]
} message]} {
    puts stderr "worst: $message"
    exit 1
}
puts "$output = $value"
