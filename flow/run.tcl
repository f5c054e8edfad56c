# the flow's lvs target is not run, because it fails as installed

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc last_match {pattern file} {
    if {![file readable $file]} { fail "missing $file" }
    set handle [open $file]
    set found {}
    while {[gets $handle line] >= 0} {
        if {[regexp $pattern $line -> value]} { set found $value }
    }
    close $handle
    return $found
}

proc number {value what} {
    if {![string is double -strict $value] || abs($value) > 1e6} { fail "$what does not parse: '$value'" }
    return $value
}

set root [file normalize [file join [file dirname [info script]] ..]]
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} { fail "$name is not set to a folder" }
}

# work folder
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
} else {
    set work [file join $root build flow]
}
file delete -force $work
file mkdir $work

set make [list make -C $work -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=1]
set results [file join $work results sky130hd sar_trim base]
set logs [file join $work logs sky130hd sar_trim base]

# synthesis to the final report
set start [clock seconds]
if {[catch {exec {*}$make finish >& [file join $work flow.log]}]} {
    fail "the flow stopped, see [file join $work flow.log]"
}
foreach file {6_final.odb 6_final.spef} {
    if {![file exists [file join $results $file]]} { fail "the flow left no $file" }
}

# timing of the routed layout at both corners
set timing_log [file join $work timing.log]
if {[catch {exec {*}$make run RUN_SCRIPT=[file join $root flow timing.tcl] RUN_LOG_NAME_STEM=7_timing >& $timing_log}]} {
    fail "timing stopped, see $timing_log"
}
set setup {}
set hold {}
foreach corner {slow fast} {
    set value [last_match "^sar_trim slack setup $corner (\\S+)\$" $timing_log]
    lappend setup [number $value "setup slack at $corner"]
    set value [last_match "^sar_trim slack hold $corner (\\S+)\$" $timing_log]
    lappend hold [number $value "hold slack at $corner"]
}
set cells [number [last_match {^sar_trim cells (\d+)$} $timing_log] "cell count"]

# violations after the router's last iteration
set route_log [file join $logs 5_2_route.log]
if {[last_match {(Complete detail routing)} $route_log] eq ""} { fail "detailed routing did not complete" }
set violations [last_match {Number of violations = (\d+)\.} $route_log]
if {![string is digit -strict $violations]} { fail "no violation count in $route_log" }

puts stderr "flow: $cells cells besides taps and fillers, setup $setup, hold $hold (slow fast),\
    [expr {[clock seconds] - $start}] s, work folder $work"
puts "setup_slack_ns = [format %.3f [tcl::mathfunc::min {*}$setup]]"
puts "hold_slack_ns = [format %.3f [tcl::mathfunc::min {*}$hold]]"
puts "route_violations = $violations"
