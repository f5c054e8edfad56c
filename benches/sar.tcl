set root [file dirname [file dirname [file normalize [info script]]]]

proc source_files {names} {
    global root
    set paths {}
    foreach name $names {
        set path [file join $root $name]
        if {![file isfile $path]} {
            error "missing file $name"
        }
        lappend paths $path
    }
    return $paths
}

# compile and run one testbench, and return the count from its summary line
proc simulate {folder top sources count_name} {
    set vvp [file join $folder $top.vvp]
    set log [file join $folder $top.log]
    file delete -force $vvp $log [file join $folder $top.errors]

    if {[catch {exec iverilog -g2012 -Wall -s $top -o $vvp {*}$sources 2>@1} output]} {
        error "$top does not compile:\n$output"
    }
    if {$output ne ""} {
        puts stderr $output
    }

    # vvp keeps going after a runtime error and exits 0, so anything on stderr fails the run
    set error_log [file join $folder $top.errors]
    set status [catch {exec vvp -n $vvp 2> $error_log} output]
    set channel [open $error_log]
    set errors [string trim [read $channel]]
    close $channel
    set channel [open $log w]
    puts $channel $output
    close $channel
    puts stderr $output
    if {$status} {
        error "$top ended with an error (log in $log)"
    }
    if {$errors ne ""} {
        error "$top wrote errors:\n$errors"
    }

    set summaries [regexp -all -inline -line "^$top checks (\\d+) $count_name (\\d+)\$" $output]
    if {[llength $summaries] != 3} {
        error "$top printed no summary"
    }
    lassign $summaries line checks count
    if {$checks == 0} {
        error "$top made no checks"
    }
    return $count
}

if {[catch {
    if {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build sar]
    }
    file mkdir $folder

    set failures [simulate $folder sar_bench [source_files {
        rtl/sar_trim.sv model/detector_model.sv model/comparator_model.sv rtl/tb/sar_bench.sv
    }] failures]
    set unknown_outputs [simulate $folder sar_reset [source_files {
        rtl/sar_trim.sv rtl/tb/sar_reset.sv
    }] unknown_outputs]
} message]} {
    puts stderr "sar: $message"
    exit 1
}

puts "failures = $failures"
puts "unknown_outputs = $unknown_outputs"
