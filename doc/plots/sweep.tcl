# datasheet sweeps of the whole receiver, measured as the chain bench measures
# usage: tclsh doc/plots/sweep.tcl band|trim
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] benches testbench.tcl]
source [file join $testbench::root model characterise.tcl]
source [file join $testbench::root model model.tcl]

set emf 0.01
set settle 150e-9
set window 200e-9
# reference tone as in the chain bench
set reference 0.0571

# channels 1, 4, 7, 11 and 14
set channels {2.412e9 2.427e9 2.442e9 2.462e9 2.484e9}
set mid_code 8
set trim_rf 2.442e9
# codes at which the model's gain is set against the transistors
set model_codes {0 4 8 12 15}

# two ngspice runs at a time, because the machine is shared
set parallel 2

proc sweep_deck {name rf code} {
    global emf reference settle window
    set deck [testbench::preamble "datasheet $name"]
    append deck [testbench::receiver $rf $emf $reference]
    append deck [testbench::code_pins $code]
    append deck [testbench::logic_pin hg "dc {vdd}"]
    foreach pin {det_rst strobe test_en} {
        append deck [testbench::logic_pin $pin "dc 0"]
    }
    append deck [testbench::transient "" {} [expr {$settle + $window}] 10p [list "$name.txt if_diff ifq_diff"]]
    return $deck
}

# i gain and the image rejection of the i/q pair
proc figures {base} {
    global emf settle window
    lassign [testbench::waveforms $base.txt 2] times if_diff ifq_diff
    set stop [expr {$settle + $window}]
    set phasor_i [measure::dft_phasor $times $if_diff $testbench::if_frequency $settle $stop]
    set phasor_q [measure::dft_phasor $times $ifq_diff $testbench::if_frequency $settle $stop]
    set gain [measure::db20 [expr {hypot([lindex $phasor_i 0], [lindex $phasor_i 1]) / $emf}]]
    return [list $gain [dict get [measure::iq_figures $phasor_i $phasor_q] irr_db]]
}

# runs every case, at most $parallel at once, and returns the gains and rejections in case order
proc run_cases {cases} {
    global parallel running
    set running {}
    set gains {}
    foreach case $cases {
        lassign $case name rf code
        if {[llength $running] == $parallel} {
            set running [lassign $running oldest]
            lappend gains [figures [testbench::finish $oldest]]
        }
        lappend running [testbench::launch $name [sweep_deck $name $rf $code]]
    }
    foreach run $running {
        lappend gains [figures [testbench::finish $run]]
    }
    return $gains
}

if {[catch {
    testbench::require {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP}
    set mode [lindex $argv 0]
    if {[llength $argv] != 1 || $mode ni {band trim}} {
        error "usage: tclsh doc/plots/sweep.tcl band|trim"
    }

    set cases {}
    set names {}
    if {$mode eq "band"} {
        foreach rf $channels {
            set megahertz [expr {round($rf / 1e6)}]
            lappend cases [list band_$megahertz $rf $mid_code]
            lappend names gain_${megahertz}_db
        }
    } else {
        for {set code 0} {$code < 16} {incr code} {
            lappend cases [list trim_$code $trim_rf $code]
            lappend names gain_code${code}_db
        }
    }
    # the model's characterisation one deck at a time, before the sweep's own runs
    if {$mode eq "trim"} {
        set vvp [model::compile $env(SIGNOFF_DIR)]
        set parameters [characterise::run $env(SIGNOFF_TEMP)]
        set model_table [dict get [model::run $vvp $parameters $parameters] table]
    }
    set results [run_cases $cases]
    set gains [lmap result $results {lindex $result 0}]
    set rejections [lmap result $results {lindex $result 1}]
} message]} {
    # runs still going would outlive the bench, so they are stopped
    if {[info exists running]} {
        foreach run $running {
            catch {exec kill {*}[pid [lindex $run 1]]}
        }
    }
    puts stderr "sweep: $message"
    exit 1
}

foreach name $names gain $gains {
    puts [format "%s = %.3f" $name $gain]
}
if {$mode eq "band"} {
    foreach name $names rejection $rejections {
        puts [format "%s = %.2f" [string map {gain_ irr_} $name] $rejection]
    }
    puts [format "gain_min_db = %.3f" [measure::worst min $gains]]
    puts [format "irr_min_db = %.2f" [measure::worst min $rejections]]
    puts [format "gain_max_db = %.3f" [measure::worst max $gains]]
} else {
    puts [format "gain_span_db = %.3f" [expr {[lindex $gains end] - [lindex $gains 0]}]]
    foreach code $model_codes {
        puts [format "model_diff_code%d_db = %.3f" $code [expr {[lindex $model_table $code] - [lindex $gains $code]}]]
    }
}
