source [file join [file dirname [file normalize [info script]]] .. tools measure.tcl]

namespace eval testbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable if_frequency 10e6
    variable lo_emf 0.4
    variable phases {0 45 90 135 180 225 270 315}
    variable reversals
    array set reversals {}
}

proc testbench::require {names} {
    global env
    foreach name $names {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "testbench: $name is not set"
        }
    }
}

proc testbench::lo_frequency {rf} {
    variable if_frequency
    return [expr {($rf - $if_frequency) / 2.0}]
}

# a copy of the run's header at another temperature, in the run folder
proc testbench::header_at {temp} {
    global env
    require {SIGNOFF_HEADER SIGNOFF_DIR}
    set handle [open $env(SIGNOFF_HEADER) r]
    set text [read $handle]
    close $handle
    set count [regsub -all -line {^\.temp\s+\S+\s*$} $text ".temp $temp" text]
    if {$count != 1} {
        error "testbench: $env(SIGNOFF_HEADER) holds $count .temp lines, one wanted"
    }
    set path [file join $env(SIGNOFF_DIR) header_$temp.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# models first: ngspice keeps the first definition of a subcircuit
proc testbench::preamble {title {header ""}} {
    global env
    variable root
    require {PDK_ROOT SIGNOFF_NETLIST SIGNOFF_HEADER}
    if {$header eq ""} {
        set header $env(SIGNOFF_HEADER)
    }
    set stdcells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file exists $stdcells]} {
        error "testbench: $stdcells is missing, so PDK_ROOT does not hold sky130A"
    }
    return [join [list \
        $title \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include $header" \
        ".include $stdcells" \
        ".include [file join $root cells veesub.sp]" \
        ""] \n]
}

# supplies, rf from 50 ohm, lo phases, if load, reference tone
proc testbench::receiver {rf emf reference} {
    variable phases
    variable lo_emf
    variable if_frequency
    set lo [lo_frequency $rf]
    set lines {}
    lappend lines "vsupply vdd 0 {vdd}"
    lappend lines "vlogic vlog 0 {vdd}"
    lappend lines "vrf rf_src 0 sin(0 $emf $rf)"
    lappend lines "rrf rf_src rf_in 50"
    # each phase lags the one before it by 45 degrees
    foreach phase $phases {
        set lead [expr {(360 - $phase) % 360}]
        lappend lines "vlo$phase lo${phase}_src 0 sin(0 $lo_emf $lo 0 0 $lead)"
        lappend lines "rlo$phase lo${phase}_src lo_in$phase 50"
    }
    lappend lines "rload if_p if_n 5k"
    lappend lines "cload if_p if_n 2p"
    lappend lines "rloadq ifq_p ifq_n 5k"
    lappend lines "cloadq ifq_p ifq_n 2p"
    lappend lines "vrefp refp_src 0 sin(0 $reference $if_frequency)"
    lappend lines "rrefp refp_src cal_refp 50"
    lappend lines "vrefn refn_src 0 sin(0 $reference $if_frequency 0 0 180)"
    lappend lines "rrefn refn_src cal_refn 50"
    lappend lines "ratest atest 0 1meg"
    lappend lines "catest atest 0 10p"
    lappend lines [instance]
    return [join $lines \n]\n
}

# the receiver instance, lo inputs in phase order
proc testbench::instance {} {
    variable phases
    set lo {}
    foreach phase $phases {
        lappend lo lo_in$phase
    }
    return "xdut vdd 0 rf_in $lo hg trim0 trim1 trim2 trim3\n+ det_rst strobe cal_refp cal_refn test_en if_p if_n ifq_p ifq_n cmp atest veesub"
}

# the receiver with no rf and its lo inputs, if loads, reference and test pin terminated
proc testbench::at_rest {} {
    variable phases
    set lines [list "vsupply vdd 0 {vdd}" "rrf rf_in 0 50"]
    foreach phase $phases {
        lappend lines "rlo$phase lo_in$phase 0 50"
    }
    lappend lines "rload if_p if_n 5k" "cload if_p if_n 2p"
    lappend lines "rloadq ifq_p ifq_n 5k" "cloadq ifq_p ifq_n 2p"
    lappend lines "rrefp cal_refp 0 50" "rrefn cal_refn 0 50"
    lappend lines "ratest atest 0 1meg" "catest atest 0 10p"
    lappend lines [instance]
    return $lines
}

# lo held static: buffer inputs high on the phases given, low on the rest. the buffer inputs
# are forced rather than the lo nets, so no inverter fights the force.
proc testbench::held_lo {phases_on} {
    variable phases
    set lines {}
    foreach phase $phases {
        set level [expr {$phase in $phases_on ? "vdd" : "0"}]
        lappend lines "rhold$phase xdut.xcore.lobuf_0.a$phase $level 100"
    }
    return $lines
}

# logic pins of a receiver at rest: high gain, detector idle, test mode off
proc testbench::idle_pins {} {
    set text ""
    foreach {net level} {hg "{vdd}" det_rst 0 strobe 0 test_en 0} {
        append text [logic_pin $net "dc $level"]
    }
    return $text
}

# a static or slow logic pin from a source behind 1 kohm
proc testbench::logic_pin {net source} {
    return [join [list \
        "v${net}_src ${net}_src 0 $source" \
        "r${net}_src ${net}_src $net 1k" \
        ""] \n]
}

proc testbench::code_pins {code} {
    set text ""
    foreach bit {0 1 2 3} {
        set level [expr {(($code >> $bit) & 1) ? "{vdd}" : "0"}]
        append text [logic_pin trim$bit "dc $level"]
    }
    return $text
}

# control block of a transient with the differential if, one thread
proc testbench::transient {saves options stop step outputs} {
    set lines [list ".control" "set num_threads=1" "save v(if_p) v(if_n) v(ifq_p) v(ifq_n) $saves"]
    foreach option $options {
        lappend lines "option $option"
    }
    lappend lines "tran $step $stop 0 $step" "let if_diff = v(if_p) - v(if_n)" "let ifq_diff = v(ifq_p) - v(ifq_n)"
    foreach output $outputs {
        lappend lines "wrdata $output"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# starts ngspice on one deck in the run folder, one thread, and returns its pipe
# the pipe is opened for writing because its output goes to the log
proc testbench::launch {name deck} {
    global env
    set folder $env(SIGNOFF_DIR)
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    # runs launched side by side share the file, so it is written once and renamed into
    # place. a run that reads it half written loses ngbehavior=hsa and its gain moves by 1 dB.
    set init [file join $folder .spiceinit]
    if {![file exists $init]} {
        set partial [file join $folder .spiceinit.[pid]]
        set handle [open $partial w]
        puts $handle "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
        close $handle
        file rename -force $partial $init
    }
    set here [pwd]
    cd $folder
    set pipe [open "|ngspice -b $path >& [file join $folder $name.log]" w]
    cd $here
    return [list $name $pipe [clock milliseconds]]
}

# waits for a launched run and fails on any error in its log
proc testbench::finish {run {cosim 0}} {
    global env
    variable reversals
    lassign $run name pipe start
    set folder $env(SIGNOFF_DIR)
    set status [catch {close $pipe} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts stderr [format "%s: %.0f s of ngspice" $name $seconds]
    if {$status} {
        error "testbench: ngspice failed on $name ($message), see [file join $folder $name.log]"
    }
    set handle [open [file join $folder $name.log] r]
    set log [read $handle]
    close $handle
    set reversals($name) [scan_log $name $log]
    if {!$cosim && [llength $reversals($name)]} {
        error "testbench: $name.log reports a time reversal without any logic in the deck"
    }
    return [file join $folder $name]
}

# fails on an error line in an ngspice log, and returns the d_cosim time reversals in it,
# each as the earlier of its two times
proc testbench::scan_log {name log} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp {time reversal} $line]} {
            if {![regexp {time reversal \(([-+.0-9eE]+)->([-+.0-9eE]+)\)} $line -> digital analog]
                    || ![string is double -strict $digital] || ![string is double -strict $analog]} {
                error "testbench: $name.log reports '$line', which gives no times"
            }
            lappend found [expr {min($digital, $analog)}]
            continue
        }
        if {[regexp -nocase {^\s*error} $line]} {
            error "testbench: $name.log reports '$line'"
        }
        if {[regexp {failed!|simulation\(s\) aborted|Timestep too small} $line]} {
            error "testbench: $name.log reports '$line'"
        }
    }
    return $found
}

proc testbench::run {name deck {cosim 0}} {
    return [finish [launch $name $deck] $cosim]
}

# d_cosim reversals (analog times, s) before the end of a window fail a run, later ones are counted
proc testbench::check_reversals {name end} {
    variable reversals
    set late 0
    foreach t $reversals($name) {
        if {$t < $end} {
            error [format "testbench: $name.log reports a d_cosim time reversal at %.4g us, before the window ends at %.4g us" [expr {$t * 1e6}] [expr {$end * 1e6}]]
        }
        incr late
    }
    return $late
}

# columns of a wrdata file written as time and value pairs
proc testbench::waveforms {path count} {
    set rows [measure::read_columns $path [expr {2 * $count}]]
    set times {}
    for {set index 0} {$index < $count} {incr index} {
        set column($index) {}
    }
    foreach row $rows {
        lappend times [lindex $row 0]
        for {set index 0} {$index < $count} {incr index} {
            lappend column($index) [lindex $row [expr {2 * $index + 1}]]
        }
    }
    set result [list $times]
    for {set index 0} {$index < $count} {incr index} {
        lappend result $column($index)
    }
    return $result
}
