# "loop" leaves out the model, for rows that read only the code and the gain. "test" adds a
# second loop with test_en high at the typical corner, one after the other
source [file join [file dirname [file normalize [info script]]] testbench.tcl]
source [file join $testbench::root model characterise.tcl]
source [file join $testbench::root model model.tcl]

set emf 0.01
set rf 2.442e9
# 56.1 mV a side at the 21 dB target, raised by half a mid-code trim step (0.15 dB)
set reference 0.0571
set clock_period 125e-9
set settle 100e-9
set window 200e-9
set stop 2.45e-6

proc cosim_lines {vvp} {
    set lines {}
    lappend lines "vclock clock_src 0 pulse(0 {vdd} 10n 100p 100p [expr {$::clock_period / 2 - 100e-12}] $::clock_period)"
    lappend lines "rclock clock_src clock 50"
    lappend lines "cclock clock 0 5f"
    # reset ends before the first clock edge at 10 ns, which must see start low, because the
    # search waits for a rising edge of start after reset
    lappend lines "vreset reset_src 0 pwl(0 0 5n 0 5.1n {vdd})"
    lappend lines "rreset reset_src reset_n 50"
    # start waits 100 ns for the receiver to settle after the lo starts, and then stays high
    # through done as a tester would leave it
    lappend lines "vstart start_src 0 pwl(0 0 100n 0 100.1n {vdd})"
    lappend lines "rstart start_src start 50"
    lappend lines "ccmp cmp 0 5f"
    lappend lines ".model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)"
    lappend lines ".model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)"
    # the logic's outputs come 100 ps after its inputs, more than the 20 ps step limit. with
    # 10 ps, steps that ngspice rejected at clock edges went back a few ps behind icarus.
    # ngspice lower-cases sim_args, so the logic is named relative to the run folder
    lappend lines ".model search d_cosim simulation=\"ivlng\" sim_args=\[\"./[file tail $vvp]\"\] delay=100p"
    lappend lines "ainputs \[clock reset_n start cmp\] \[clock_d reset_d start_d cmp_d\] to_logic"
    lappend lines "asearch \[clock_d reset_d start_d cmp_d\] \[trim3_d trim2_d trim1_d trim0_d det_rst_d strobe_d done_d\] search"
    lappend lines "aoutputs \[trim3_d trim2_d trim1_d trim0_d det_rst_d strobe_d done_d\] \[trim3_x trim2_x trim1_x trim0_x det_rst_x strobe_x done_x\] to_analog"
    foreach net {trim3 trim2 trim1 trim0 det_rst strobe done} {
        lappend lines "x${net}_buf ${net}_x 0 0 vlog vlog $net sky130_fd_sc_hd__buf_1"
    }
    return [join $lines \n]\n
}

proc calibration_deck {name vvp test_en} {
    global rf emf reference stop
    set deck [testbench::preamble $name]
    append deck [testbench::receiver $rf $emf $reference]
    append deck [cosim_lines $vvp]
    append deck [testbench::logic_pin hg "dc {vdd}"]
    append deck [testbench::logic_pin test_en [expr {$test_en ? "dc {vdd}" : "dc 0"}]]
    set saves "v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(xdut.det) v(xdut.det_ref) v(cmp)"
    append deck [testbench::transient $saves {reltol=3e-3} $stop 20p [list \
        "$name.txt if_diff ifq_diff v(done) v(trim0) v(trim1) v(trim2) v(trim3)" \
        "${name}_detector.txt v(xdut.det) v(xdut.det_ref) v(cmp)"]]
    return $deck
}

# code, gain, done time and i/q figures of a finished closed loop
proc loop_result {name base} {
    global vdd settle window emf
    lassign [testbench::waveforms $base.txt 7] times if_diff ifq_diff done trim0 trim1 trim2 trim3

    set finished ""
    foreach t $times level $done {
        if {$level > $vdd / 2} {
            set finished $t
            break
        }
    }
    if {$finished eq ""} {
        error "$name: the search never raised done"
    }
    set start [expr {$finished + $settle}]
    set end [expr {$start + $window}]
    if {$end > [lindex $times end]} {
        error "$name: done rose at $finished, too late for the receive window"
    }
    set late [testbench::check_reversals $name $end]
    if {$late} {
        puts stderr "$name: $late d_cosim time reversals after the receive window"
    }

    set code 0
    foreach bit {0 1 2 3} levels [list $trim0 $trim1 $trim2 $trim3] {
        if {[lindex $levels end] > $vdd / 2} {
            incr code [expr {1 << $bit}]
        }
    }
    set phasor_i [measure::dft_phasor $times $if_diff $testbench::if_frequency $start $end]
    set phasor_q [measure::dft_phasor $times $ifq_diff $testbench::if_frequency $start $end]
    set amplitude [measure::dft_amplitude $times $if_diff $testbench::if_frequency $start $end]
    set gain [measure::db20 [expr {$amplitude / $emf}]]
    return [list $code $gain $finished [measure::iq_figures $phasor_i $phasor_q]]
}

if {[catch {
    testbench::require {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER}
    set vdd $env(SIGNOFF_VDD)
    set test_mode [expr {[lindex $argv 0] eq "test"}]
    set loop_mode [expr {[lindex $argv 0] eq "loop"}]
    if {[llength $argv] > 1 || ([llength $argv] == 1 && !$test_mode && !$loop_mode)} {
        error "usage: tclsh benches/calibration.tcl ?test|loop?"
    }
    set rtl [file join $testbench::root rtl]
    set vvp [file join $env(SIGNOFF_DIR) sar_trim_cosim.vvp]
    exec iverilog -g2012 -o $vvp [file join $rtl sar_trim.sv] [file join $rtl sar_trim_cosim.sv]
    set reference_gain [measure::db20 [expr {2 * $reference / $emf}]]

    if {$loop_mode} {
        set base [testbench::run calibration [calibration_deck calibration $vvp 0] 1]
        lassign [loop_result calibration $base] code gain finished iq
    } else {
        # the model's search at the same process, supply and temperature, then the loop; one
        # deck at a time, because signoff counts the bench as one core. the search reads the
        # gain at the calibration tone only, so one tone level serves
        set model_vvp [model::compile $env(SIGNOFF_DIR)]
        set parameters [characterise::run $env(SIGNOFF_TEMP) 1 level]
        set model_code [dict get [model::run $model_vvp $parameters $parameters] search_code]
        set base [testbench::run calibration [calibration_deck calibration $vvp 0] 1]
        lassign [loop_result calibration $base] code gain finished iq
    }
    if {$test_mode && $env(SIGNOFF_CORNER) eq "typical"} {
        set base [testbench::run calibration_test [calibration_deck calibration_test $vvp 1] 1]
        lassign [loop_result calibration_test $base] test_code test_gain
        puts stderr [format "loop with test_en at 1: code %d, gain %.3f dB" $test_code $test_gain]
    }
} message]} {
    puts stderr "calibration: $message"
    exit 1
}

puts [format "gain_db = %.3f" $gain]
puts [format "gain_error_db = %.3f" [expr {$gain - $reference_gain}]]
puts "code = $code"
if {!$loop_mode} {
    puts "model_code = $model_code"
    puts "code_match_diff = [expr {$code - $model_code}]"
}
if {[info exists test_code]} {
    puts "code_test_on = $test_code"
    puts "test_en_code_diff = [expr {$test_code - $code}]"
}
puts [format "done_us = %.3f" [expr {$finished * 1e6}]]
puts [format "iq_gain_error_db = %.3f" [dict get $iq gain_error_db]]
puts [format "iq_phase_error_deg = %.3f" [dict get $iq phase_error_deg]]
puts [format "irr_db = %.2f" [dict get $iq irr_db]]
