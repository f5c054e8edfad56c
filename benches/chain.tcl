# chain bench: conversion gain at both band edges, the gain step, supply power
source [file join [file dirname [file normalize [info script]]] testbench.tcl]

set emf 0.01
set code 8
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
    testbench::require {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}
    set vdd $env(SIGNOFF_VDD)
    set edge_stop [expr {$settle + $window}]
    set step_time [expr {$settle + $window}]
    set step_stop [expr {$step_time + 100e-9 + $window}]

    set gains {}
    foreach rf {2.412e9 2.484e9} {
        set name chain_[expr {round($rf / 1e6)}]
        set base [testbench::run $name [chain_deck $name $rf "dc {vdd}" $edge_stop]]
        lassign [testbench::waveforms $base.txt 2] times if_diff supply
        lappend gains [gain_db $times $if_diff $settle]
        puts stderr "$name: [format %.2f [lindex $gains end]] dB"
    }
    set conv_gain [measure::worst min $gains]

    set hg_source "pwl(0 {vdd} $step_time {vdd} [expr {$step_time + 100e-12}] 0)"
    set base [testbench::run chain_step [chain_deck chain_step 2.442e9 $hg_source $step_stop]]
    lassign [testbench::waveforms $base.txt 2] times if_diff supply
    set high [gain_db $times $if_diff $settle]
    set low [gain_db $times $if_diff [expr {$step_time + 100e-9}]]
    set power [expr {-1e3 * $vdd * [measure::mean $times $supply $settle [expr {$settle + $window}]]}]
    puts stderr [format "chain_step: high %.2f dB, low %.2f dB" $high $low]
} message]} {
    puts stderr "chain: $message"
    exit 1
}

puts "note: trim code $code applied (mid code), until the model's trim search gives each corner's code"
puts [format "conv_gain_hg_db = %.3f" $conv_gain]
puts [format "lg_step_db = %.3f" [expr {$high - $low}]]
puts [format "power_mw = %.3f" $power]
