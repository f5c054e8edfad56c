source [file join [file dirname [file normalize [info script]]] testbench.tcl]

namespace eval rf_bias {
    # lo0 to lo135 high leaves exactly one switch path on in each mixer half
    variable phases_on {0 45 90 135}
    # lower switch of the conducting path in each half, found by its nets
    variable switches {mixer_i {mixer_0.nai1 lo90} mixer_q {mixer_0.naq1 lo135}}
}

# instance name of the extracted device between NET and vss with gate GATE
proc rf_bias::find_switch {text net gate} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^x(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__nfet_01v8\s} \
                $line -> name drain device_gate source bulk]} {
            continue
        }
        set ends [lsort [list $drain $source]]
        if {$device_gate eq $gate && $ends eq [lsort [list $net vss]]} {
            lappend found [string tolower x$name]
        }
    }
    if {[llength $found] != 1} {
        error "rf_bias: [llength $found] devices from $net to vss with gate $gate, one wanted, so the core is not the merged extraction"
    }
    return [lindex $found 0]
}

proc rf_bias::deck {} {
    variable phases_on
    variable switches
    global env
    set handle [open $env(SIGNOFF_NETLIST) r]
    set text [read $handle]
    close $handle

    set deck [testbench::preamble "rf bias currents at the operating point"]
    set lines [testbench::at_rest]
    lappend lines {*}[testbench::held_lo $phases_on]
    append deck [join $lines \n]\n
    append deck [testbench::code_pins 8]
    append deck [testbench::idle_pins]

    # the lna current is read in its source coil, the mixer's in the lower switch of each
    # half's conducting path. the first operating point carries the sample's draws, the
    # second has them switched off, which reset applies without drawing again.
    set probes [list lna "i(l.xdut.xls.l1)"]
    foreach {name path} $switches {
        set device [find_switch $text {*}$path]
        lappend probes $name "@m.xdut.xcore.$device.msky130_fd_pr__nfet_01v8\[id\]"
    }
    set lines [list ".control" "set num_threads=1" "option noopiter" "op"]
    foreach {name probe} $probes {
        lappend lines "let sample_$name = abs($probe)" "echo rf_bias $name sample \$&sample_$name"
    }
    lappend lines "alterparam mc_mm_switch = 0" "reset" "op"
    foreach {name probe} $probes {
        lappend lines "let nominal_$name = abs($probe)" "echo rf_bias $name nominal \$&nominal_$name"
    }
    lappend lines ".endc" ".end"
    append deck [join $lines \n]
    return $deck
}

if {[catch {
    testbench::require {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}
    set run [testbench::launch rf_bias [rf_bias::deck]]
    testbench::finish $run
    set handle [open [file join $env(SIGNOFF_DIR) rf_bias.log] r]
    set log [read $handle]
    close $handle
    foreach name {lna mixer_i mixer_q} {
        foreach kind {sample nominal} {
            if {![regexp "rf_bias $name $kind (\\S+)" $log -> value] || ![string is double -strict $value]} {
                error "rf_bias: rf_bias.log gives no $kind current for $name"
            }
            set current($name,$kind) $value
        }
        if {$current($name,nominal) < 1e-5} {
            error [format "rf_bias: %s carries %.3g A without mismatch, so it is not conducting" \
                $name $current($name,nominal)]
        }
        puts stderr [format "%s: %.1f uA, %.1f uA without mismatch" $name \
            [expr {1e6 * $current($name,sample)}] [expr {1e6 * $current($name,nominal)}]]
    }
} message]} {
    puts stderr "rf_bias: $message"
    exit 1
}

foreach name {lna mixer_i mixer_q} {
    puts [format "%s_current_pct = %.3f" $name \
        [expr {100.0 * ($current($name,sample) / $current($name,nominal) - 1.0)}]]
}
