# model bench: the model's characterisation at the run's corner, its trim search and its
# gain against code, at the same temperature
source [file join [file dirname [file normalize [info script]]] testbench.tcl]
source [file join $testbench::root model characterise.tcl]
source [file join $testbench::root model model.tcl]

if {[catch {
    testbench::require {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP}
    set vvp [model::compile $env(SIGNOFF_DIR)]
    set parameters [characterise::run $env(SIGNOFF_TEMP) 1 level]
    set result [model::run $vvp $parameters $parameters]
    set table [dict get $result table]
    puts stderr "model gain by code: [join $table {, }] dB"
} message]} {
    puts stderr "model: $message"
    exit 1
}

puts "model_code = [dict get $result search_code]"
puts [format "model_gain_db = %.3f" [dict get $result gain_db]]
puts [format "model_step_min_db = %.3f" [dict get $result step_min_db]]
puts [format "model_step_max_db = %.3f" [dict get $result step_max_db]]
puts [format "model_span_db = %.3f" [expr {[lindex $table end] - [lindex $table 0]}]]
