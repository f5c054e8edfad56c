# figures of the plain decks, from the waveforms they write into the run folder
# usage: tclsh tools/post.tcl BENCH
source [file join [file dirname [info script]] measure.tcl]

namespace eval post {}

proc post::mixer_tran {folder} {
    lassign [measure::waveforms [file join $folder mixer_tran.txt] 13] \
        times if_diff ifq_diff rf lo0 lo45 lo90 lo135 lo180 lo225 lo270 lo315 vdd supply
    set start [lindex $times 0]

    # 200 ns holds two if periods, 488 rf periods span 199.8 ns
    set stop [expr {$start + 200e-9}]
    set phasor_i [measure::dft_phasor $times $if_diff 10e6 $start $stop]
    set phasor_q [measure::dft_phasor $times $ifq_diff 10e6 $start $stop]
    set rf_amplitude [measure::dft_amplitude $times $rf 2.442e9 $start [expr {$start + 488 / 2.442e9}]]
    lassign $phasor_i real imaginary
    set conversion [measure::db20 [expr {hypot($real, $imaginary) / $rf_amplitude}]]
    set iq [measure::iq_figures $phasor_i $phasor_q]

    # duty over 243 whole lo periods
    set stop [expr {$start + 243 / 1.216e9}]
    set half [expr {[measure::mean $times $vdd $start $stop] / 2.0}]
    set duties {}
    foreach phase [list $lo0 $lo45 $lo90 $lo135 $lo180 $lo225 $lo270 $lo315] {
        lappend duties [measure::duty_pct $times $phase $half $start $stop]
    }
    set supply_ma [expr {-1e3 * [measure::mean $times $supply $start [lindex $times end]]}]
    return [list \
        mix_conv_db $conversion \
        mix_iq_gain_error_db [dict get $iq gain_error_db] \
        mix_iq_phase_error_deg [dict get $iq phase_error_deg] \
        mix_irr_db [dict get $iq irr_db] \
        lo_duty_min_pct [measure::worst min $duties] \
        lo_duty_max_pct [measure::worst max $duties] \
        mix_supply_ma $supply_ma]
}

proc post::bias_startup {folder} {
    lassign [measure::waveforms [file join $folder bias_startup.txt] 3] times held fast slow
    set reference [measure::mean $times $held [lindex $times 0] [lindex $times end]]
    if {$reference < 1e-6} {
        error "held copy carries [expr {1e6 * $reference}] uA, so it is not conducting"
    }
    foreach name {fast slow} {
        set ratio($name) {}
        foreach value [set $name] {
            lappend ratio($name) [expr {$value / $reference}]
        }
    }

    # ramps end at 0.2 us and 100.1 us
    set fast_us [expr {1e6 * [measure::settling_time $times $ratio(fast) 0.05 0.2e-6]}]
    set slow_us [expr {1e6 * [measure::settling_time $times $ratio(slow) 0.05 100.1e-6]}]
    return [list \
        settle_fast_us $fast_us \
        settle_slow_us $slow_us \
        settle_us [measure::worst max [list $fast_us $slow_us]] \
        final_ratio_fast [lindex $ratio(fast) end] \
        final_ratio_slow [lindex $ratio(slow) end]]
}

proc post::bias_loop {folder} {
    set rows [measure::read_columns [file join $folder bias_loop.txt] 3]
    return [list peak_gain_db [measure::peak_db $rows]]
}

proc post::trim_table {folder} {
    set currents {}
    foreach row [measure::read_columns [file join $folder trim_table.txt] 2] {
        lappend currents [lindex $row 1]
    }
    lassign [measure::trim_steps $currents] step_min_pct step_max_db span_db
    return [list trim_step_min_pct $step_min_pct trim_step_max_db $step_max_db trim_span_db $span_db]
}

proc post::lobuf_loop {folder} {
    set rows [measure::read_columns [file join $folder lobuf_loop.txt] 3]
    lassign [lindex $rows 0] frequency real imaginary
    return [list \
        lobuf_loop_dc_db [measure::db20 [expr {hypot($real, $imaginary)}]] \
        lobuf_phase_margin_deg [measure::phase_margin_deg $rows]]
}

# det is read 1 ns before the fourth strobe edge, so the latch's own kick stays out
proc post::det_test {folder} {
    set decision 2.9364e-6
    foreach run {off up on} {
        lassign [measure::waveforms [file join $folder det_test_$run.txt] 1] times det
        set level($run) [measure::sample_at $times $det $decision]
    }
    return [list det_test_shift_db [measure::shift_db $level(off) $level(on) $level(up)]]
}

# tone over three periods at the calibration level (200 to 500 ns) and 1 db above (700 to
# 1000 ns), with the mixer idle and running. the row reads the case farther from 1 db.
proc post::if_step {folder} {
    set figures {}
    set steps {}
    foreach case {idle running} {
        lassign [measure::waveforms [file join $folder if_step_$case.txt] 2] times if_diff if_common
        set low [measure::dft_amplitude $times $if_diff 10e6 200e-9 500e-9]
        set high [measure::dft_amplitude $times $if_diff 10e6 700e-9 1000e-9]
        set third [measure::dft_amplitude $times $if_diff 30e6 200e-9 500e-9]
        set step [measure::db20 [expr {$high / $low}]]
        lappend steps $step
        lappend figures \
            if_step_${case}_db $step \
            if_level_${case}_db [measure::db20 [expr {$low / 2.0 / 0.0571}]] \
            if_common_${case}_v [measure::mean $times $if_common 200e-9 500e-9] \
            if_hd3_${case}_dbc [measure::db20 [expr {$third / $low}]]
    }
    set worst [lindex $steps 0]
    foreach step $steps {
        if {abs($step - 1.0) > abs($worst - 1.0)} {
            set worst $step
        }
    }
    return [linsert $figures 0 if_step_db $worst]
}

set bench [lindex $argv 0]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {[llength $argv] != 1 || [info commands post::$bench] eq ""} {
    puts stderr "usage: post.tcl mixer_tran|bias_startup|bias_loop|lobuf_loop|trim_table|det_test|if_step"
    exit 1
}
if {[catch {post::$bench $folder} figures]} {
    puts stderr "post $bench: $figures"
    exit 1
}
foreach {name value} $figures {
    puts [format "%s = %.4f" $name $value]
}
