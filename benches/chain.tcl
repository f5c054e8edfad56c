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

# the band-edge transients also write the mixer outputs and the eight lo nets inside the core
proc chain_deck {name rf hg_source stop {inner 0}} {
    global emf code reference
    set deck [testbench::preamble "chain $name"]
    append deck [testbench::receiver $rf $emf $reference]
    append deck [testbench::code_pins $code]
    append deck [testbench::logic_pin hg $hg_source]
    append deck [testbench::logic_pin det_rst "dc 0"]
    append deck [testbench::logic_pin strobe "dc 0"]
    append deck [testbench::logic_pin test_en "dc 0"]
    set outputs [list "$name.txt if_diff ifq_diff i(vsupply)"]
    set saves "i(vsupply)"
    if {$inner} {
        set mixer "v(xdut.mix_ip) v(xdut.mix_in) v(xdut.mix_qp) v(xdut.mix_qn)"
        set lo {}
        foreach phase $testbench::phases {
            lappend lo v(xdut.xcore.lo$phase)
        }
        append saves " $mixer $lo"
        lappend outputs "${name}_mixer.txt $mixer" "${name}_lo.txt $lo" "${name}_common.txt v(if_p) v(if_n)"
    }
    append deck [testbench::transient $saves {} $stop 10p $outputs]
    return $deck
}

# i/q figures, the phase of each if stage, the lo duty and the settling of one band-edge
# transient
proc band_edge {name base rf} {
    global settle window vdd
    set start $settle
    set stop [expr {$settle + $window}]
    lassign [testbench::waveforms $base.txt 3] times if_diff ifq_diff supply

    # settling from the lo start: gain within 0.05 db and if common mode within 2 mv of the
    # last if period, one if period a window
    lassign [testbench::waveforms ${base}_common.txt 2] common_times if_p if_n
    if {[llength $common_times] != [llength $times]} {
        error "$name: ${base}_common.txt and $base.txt hold different time points"
    }
    set common [lmap p $if_p n $if_n {expr {($p + $n) / 2.0}}]
    set period [expr {1.0 / $testbench::if_frequency}]
    set result [dict create settle_ns [expr {1e9 * [measure::receiver_settling $times $if_diff $common \
        $testbench::if_frequency $period 5e-9 0.05 2e-3]}]]
    set phasor_i [measure::dft_phasor $times $if_diff $testbench::if_frequency $start $stop]
    set phasor_q [measure::dft_phasor $times $ifq_diff $testbench::if_frequency $start $stop]
    set result [dict merge $result [measure::iq_figures $phasor_i $phasor_q]]
    dict set result gain_i_db [measure::db20 [expr {[measure::dft_amplitude $times $if_diff $testbench::if_frequency $start $stop] / $::emf}]]
    dict set result gain_q_db [measure::db20 [expr {[measure::dft_amplitude $times $ifq_diff $testbench::if_frequency $start $stop] / $::emf}]]

    # phase of each if stage, output over the mixer output
    lassign [testbench::waveforms ${base}_mixer.txt 4] times mix_ip mix_in mix_qp mix_qn
    set mix_i {}
    set mix_q {}
    foreach ip $mix_ip in $mix_in qp $mix_qp qn $mix_qn {
        lappend mix_i [expr {$ip - $in}]
        lappend mix_q [expr {$qp - $qn}]
    }
    dict set result if_phase_i_deg [measure::phase_difference_deg $phasor_i \
        [measure::dft_phasor $times $mix_i $testbench::if_frequency $start $stop]]
    dict set result if_phase_q_deg [measure::phase_difference_deg $phasor_q \
        [measure::dft_phasor $times $mix_q $testbench::if_frequency $start $stop]]

    # duty at half the supply over whole lo periods in the same window
    set columns [testbench::waveforms ${base}_lo.txt [llength $testbench::phases]]
    set times [lindex $columns 0]
    set lo [testbench::lo_frequency $rf]
    set duty_stop [expr {$start + floor($window * $lo) / $lo}]
    set duties {}
    foreach values [lrange $columns 1 end] {
        lappend duties [measure::duty_pct $times $values [expr {$vdd / 2.0}] $start $duty_stop]
    }
    dict set result duties $duties
    puts stderr [format "%s: settled at %.0f ns, I %.2f dB, Q %.2f dB, gain error %.3f dB, phase error %.2f deg, IRR %.1f dB, if stage phase I %.2f deg, Q %.2f deg, duty %s %%" \
        $name [dict get $result settle_ns] [dict get $result gain_i_db] [dict get $result gain_q_db] [dict get $result gain_error_db] \
        [dict get $result phase_error_deg] [dict get $result irr_db] [dict get $result if_phase_i_deg] \
        [dict get $result if_phase_q_deg] [join [lmap duty $duties {format %.2f $duty}] { }]]
    return $result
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

    # trim code from the model at 27 C, then the model at the run temperature; every deck of
    # this bench runs alone, because signoff counts the bench as one core. the search needs
    # the gain at the calibration tone only, the evaluation also the compression for the iip3
    set vvp [model::compile $env(SIGNOFF_DIR)]
    if {$env(SIGNOFF_TEMP) == 27} {
        set search [characterise::run 27]
        set evaluate $search
    } else {
        set search [characterise::run 27 1 level]
        set evaluate [characterise::run $env(SIGNOFF_TEMP) 0]
    }
    set code [dict get [model::run $vvp $search $search] search_code]
    puts stderr "trim code $code from the model's search at 27 C"
    set model [model::run $vvp $search $evaluate $code]

    # transistor transients with that code
    set bases {}
    foreach rf {2.412e9 2.484e9} {
        set name chain_[expr {round($rf / 1e6)}]
        lappend bases [testbench::run $name [chain_deck $name $rf "dc {vdd}" $edge_stop 1]]
    }
    set hg_source "pwl(0 {vdd} $step_time {vdd} [expr {$step_time + 100e-12}] 0)"
    set step_base [testbench::run chain_step [chain_deck chain_step 2.442e9 $hg_source $step_stop]]

    set edges {}
    foreach base $bases rf {2.412e9 2.484e9} {
        lappend edges [band_edge [file tail $base] $base $rf]
    }
    foreach name {settle_ns gain_i_db gain_q_db gain_error_db phase_error_deg irr_db if_phase_i_deg if_phase_q_deg} {
        set $name [lmap edge $edges {dict get $edge $name}]
    }
    set conv_gain [measure::worst min $gain_i_db]
    set duties [concat {*}[lmap edge $edges {dict get $edge duties}]]

    lassign [testbench::waveforms $step_base.txt 3] times if_diff ifq_diff supply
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
puts [format "conv_gain_q_db = %.3f" [measure::worst min $gain_q_db]]
puts [format "iq_gain_error_db = %.3f" [measure::worst abs $gain_error_db]]
puts [format "iq_phase_error_deg = %.3f" [measure::worst abs $phase_error_deg]]
puts [format "irr_db = %.2f" [measure::worst min $irr_db]]
puts [format "if_phase_i_deg = %.2f" [lindex $if_phase_i_deg 0]]
puts [format "if_phase_q_deg = %.2f" [lindex $if_phase_q_deg 0]]
puts [format "lo_duty_min_pct = %.3f" [measure::worst min $duties]]
puts [format "lo_duty_max_pct = %.3f" [measure::worst max $duties]]
puts [format "settle_ns = %.1f" [measure::worst max $settle_ns]]
