# chain bench: the model's trim search at 27 C gives the code; conversion gain at both band
# edges, the gain step and supply power on transistors with that code; the model against the
# transistors at 2.442 GHz
source [file join [file dirname [file normalize [info script]]] testbench.tcl]
source [file join $testbench::root model characterise.tcl]
source [file join $testbench::root model model.tcl]

set emf 0.01
set settle 150e-9
set window 200e-9
# 56.1 mV a side at the 21 dB target, raised by half a mid-code trim step (0.15 dB)
set reference 0.0571

proc chain_deck {name rf hg_source stop} {
    global emf code reference
    set deck [testbench::preamble "chain $name"]
    append deck [testbench::receiver $rf $emf $reference]
    append deck [testbench::code_pins $code]
    append deck [testbench::logic_pin hg $hg_source]
    append deck [testbench::logic_pin det_rst "dc 0"]
    append deck [testbench::logic_pin strobe "dc 0"]
    append deck [testbench::logic_pin test_en "dc 0"]
    append deck [testbench::transient "i(vsupply)" {} $stop 10p [list "$name.txt if_diff i(vsupply)"]]
    return $deck
}

proc gain_db {times values start} {
    global emf window
    set amplitude [measure::dft_amplitude $times $values $testbench::if_frequency $start [expr {$start + $window}]]
    return [measure::db20 [expr {$amplitude / $emf}]]
}

if {[catch {
    testbench::require {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP}
    set vdd $env(SIGNOFF_VDD)
    set edge_stop [expr {$settle + $window}]
    set step_time [expr {$settle + $window}]
    set step_stop [expr {$step_time + 100e-9 + $window}]

    # trim code from the model at 27 C
    set vvp [model::compile $env(SIGNOFF_DIR)]
    set at_27 [characterise::start 27]
    if {$env(SIGNOFF_TEMP) != 27} {
        set at_run [characterise::start $env(SIGNOFF_TEMP)]
    }
    set search [characterise::finish $at_27]
    set code [dict get [model::run $vvp $search $search] search_code]
    puts stderr "trim code $code from the model's search at 27 C"

    # transistor transients with that code
    set runs {}
    foreach rf {2.412e9 2.484e9} {
        set name chain_[expr {round($rf / 1e6)}]
        lappend runs [testbench::launch $name [chain_deck $name $rf "dc {vdd}" $edge_stop]]
    }
    set hg_source "pwl(0 {vdd} $step_time {vdd} [expr {$step_time + 100e-12}] 0)"
    lappend runs [testbench::launch chain_step [chain_deck chain_step 2.442e9 $hg_source $step_stop]]

    # model at the run temperature with the same code
    set evaluate [expr {$env(SIGNOFF_TEMP) == 27 ? $search : [characterise::finish $at_run]}]
    set model [model::run $vvp $search $evaluate $code]

    set gains {}
    foreach run [lrange $runs 0 1] {
        set base [testbench::finish $run]
        lassign [testbench::waveforms $base.txt 2] times if_diff supply
        lappend gains [gain_db $times $if_diff $settle]
        puts stderr "[lindex $run 0]: [format %.2f [lindex $gains end]] dB"
    }
    set conv_gain [measure::worst min $gains]

    set base [testbench::finish [lindex $runs 2]]
    lassign [testbench::waveforms $base.txt 2] times if_diff supply
    set high [gain_db $times $if_diff $settle]
    set low [gain_db $times $if_diff [expr {$step_time + 100e-9}]]
    set power [expr {-1e3 * $vdd * [measure::mean $times $supply $settle [expr {$settle + $window}]]}]
    puts stderr [format "chain_step: high %.2f dB, low %.2f dB" $high $low]
    puts stderr [format "model: %.2f dB at 2.442 GHz with code %d" [dict get $model gain_db] $code]
    set model_error [measure::model_error_db [dict get $model gain_db] $high]
} message]} {
    puts stderr "chain: $message"
    exit 1
}

puts "trim_code = $code"
puts [format "conv_gain_hg_db = %.3f" $conv_gain]
puts [format "lg_step_db = %.3f" [expr {$high - $low}]]
puts [format "power_mw = %.3f" $power]
puts [format "model_gain_db = %.3f" [dict get $model gain_db]]
puts [format "model_error_db = %.3f" $model_error]
puts [format "iip3_dbm = %.2f" [dict get $model iip3_dbm]]
