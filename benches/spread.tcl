# spread bench: trim code from the model's search at 27 C, gain at the run temperature with
# that code, against the 21 dB target at the calibration tone
source [file join [file dirname [file normalize [info script]]] testbench.tcl]
source [file join $testbench::root model characterise.tcl]
source [file join $testbench::root model model.tcl]

if {[catch {
    testbench::require {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP}
    set vvp [model::compile $env(SIGNOFF_DIR)]

    # only the gain at the calibration tone is read, so the search takes one tone level and
    # the evaluation away from 27 C the short transient with the search's cubics
    set search [characterise::run 27 1 level]
    if {$env(SIGNOFF_TEMP) == 27} {
        set evaluate $search
    } else {
        set evaluate [characterise::run $env(SIGNOFF_TEMP) 0 short $search]
    }
    set result [model::run $vvp $search $evaluate]

    # drift: the gain at the run temperature less the gain at 27 C, both at the search code
    set code [dict get $result search_code]
    if {$evaluate eq $search} {
        set drift 0.0
    } else {
        set reference [lindex [dict get [model::run $vvp $search $search] table] $code]
        set drift [expr {[dict get $result gain_db] - $reference}]
    }
    puts stderr [format "code %d from the search at 27 C, %.3f dB at %s C" \
        [dict get $result search_code] [dict get $result gain_db] $env(SIGNOFF_TEMP)]
} message]} {
    puts stderr "spread: $message"
    exit 1
}

puts "trim_code = [dict get $result search_code]"
puts [format "trim_error_db = %.3f" [dict get $result trim_error_db]]
puts [format "untrimmed_error_db = %.3f" [dict get $result untrimmed_error_db]]
puts [format "drift_db = %.3f" $drift]
