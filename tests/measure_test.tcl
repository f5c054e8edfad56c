# tests of the measurement procedures and post scripts
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]

set passed 0
set failed 0
set misses {}

proc check {name script expected {tolerance 1e-9}} {
    global passed failed misses
    if {[catch {uplevel 1 $script} result]} {
        incr failed
        lappend misses "$name: error $result"
        return
    }
    if {[string is double -strict $expected] && [string is double -strict $result]} {
        if {$result == $expected} {
            set good 1
        } else {
            set good [expr {abs($result - $expected) <= $tolerance}]
        }
    } else {
        set good [expr {$result eq $expected}]
    }
    if {$good} {
        incr passed
    } else {
        incr failed
        lappend misses "$name: got $result, wanted $expected"
    }
}

proc check_error {name script pattern} {
    global passed failed misses
    if {[catch {uplevel 1 $script} result] && [string match $pattern $result]} {
        incr passed
    } else {
        incr failed
        lappend misses "$name: no error matching '$pattern' ($result)"
    }
}

proc run_script {folder args} {
    global root env
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_TEMP) 27
    set status [catch {exec tclsh {*}$args 2>@1} output]
    unset env(SIGNOFF_DIR) env(SIGNOFF_TEMP)
    return [list $status $output]
}

# tone with ripple, harmonics and uneven steps
set times {}
set values {}
set t 0.0
set step 0
while {$t <= 410e-9} {
    lappend times $t
    lappend values [expr {0.9 + 0.056 * sin(2 * acos(-1) * 10e6 * $t + 0.3) + 0.01 * cos(2 * acos(-1) * 20e6 * $t) + 0.003 * sin(2 * acos(-1) * 2.4e9 * $t)}]
    set t [expr {$t + (($step % 3) ? 37e-12 : 113e-12)}]
    incr step
}
check dft_amplitude {measure::dft_amplitude $times $values 10e6 200e-9 400e-9} 0.056 2e-5
check dft_second_tone {measure::dft_amplitude $times $values 20e6 200e-9 400e-9} 0.01 2e-5
check dft_absent_tone {measure::dft_amplitude $times $values 30e6 200e-9 400e-9} 0.0 2e-5
set inverted {}
foreach value $values { lappend inverted [expr {1.8 - $value}] }
check dft_sign_free {measure::dft_amplitude $times $inverted 10e6 200e-9 400e-9} 0.056 2e-5
check_error dft_partial_period {measure::dft_amplitude $times $values 10e6 200e-9 350e-9} "*whole number*"
check_error dft_outside {measure::dft_amplitude $times $values 10e6 300e-9 500e-9} "*outside*"
check_error dft_lengths {measure::dft_amplitude $times [lrange $values 1 end] 10e6 200e-9 400e-9} "*differ*"

# phasor of a cosine with a known phase, on the same uneven steps
set shifted {}
foreach t $times {
    lappend shifted [expr {0.9 + 0.04 * cos(2 * acos(-1) * 10e6 * $t + 0.5) + 0.01 * cos(2 * acos(-1) * 20e6 * $t)}]
}
lassign [measure::dft_phasor $times $shifted 10e6 200e-9 400e-9] real imaginary
check phasor_real {set real} [expr {0.04 * cos(0.5)}] 2e-5
check phasor_imaginary {set imaginary} [expr {0.04 * sin(0.5)}] 2e-5
check phase_of_phasor {measure::phase_deg [list $real $imaginary]} [expr {0.5 * 180 / acos(-1)}] 0.05
check phase_wraps {measure::phase_difference_deg {-1 -0.01} {-1 0.01}} [expr {2 * atan(0.01) * 180 / acos(-1)}] 1e-9
check_error phase_zero {measure::phase_deg {0 0}} "*zero phasor*"
check_error phase_garbled {measure::phase_deg {1 abc}} "*not a number*"

# i/q figures: q leading i by 90 degrees, 0.25 dB high and 1 degree late
proc iq_case {gain_db theta_deg} {
    set radians [expr {acos(-1) / 180.0}]
    set g [expr {pow(10, $gain_db / 20.0)}]
    set phase_i 0.7
    set phase_q [expr {$phase_i + (90 + $theta_deg) * $radians}]
    set phasor_i [list [expr {0.05 * cos($phase_i)}] [expr {0.05 * sin($phase_i)}]]
    set phasor_q [list [expr {0.05 * $g * cos($phase_q)}] [expr {0.05 * $g * sin($phase_q)}]]
    return [measure::iq_figures $phasor_i $phasor_q]
}
proc closed_irr {gain_db theta_deg} {
    set g [expr {pow(10, $gain_db / 20.0)}]
    set c [expr {2 * $g * cos($theta_deg * acos(-1) / 180.0)}]
    return [expr {10 * log10((1 + $c + $g * $g) / (1 - $c + $g * $g))}]
}
set known [iq_case 0.25 1.0]
check iq_gain_error {dict get $known gain_error_db} 0.25 1e-9
check iq_phase_error {dict get $known phase_error_deg} 1.0 1e-9
check iq_irr_closed_form {dict get $known irr_db} [closed_irr 0.25 1.0] 1e-9
check iq_irr_value {format %.2f [dict get $known irr_db]} 35.48
set early [iq_case -0.4 -2.5]
check iq_gain_error_low {dict get $early gain_error_db} -0.4 1e-9
check iq_phase_error_early {dict get $early phase_error_deg} -2.5 1e-9
check iq_irr_early {dict get $early irr_db} [closed_irr -0.4 -2.5] 1e-9

# q lagging i, as a mirrored lo order gives: the sign of the rejection is kept
set lagging [iq_case 0.1 178.0]
check iq_lag_phase {dict get $lagging phase_error_deg} 178.0 1e-9
check iq_lag_irr {dict get $lagging irr_db} [expr {-[closed_irr 0.1 2.0]}] 1e-9
check iq_lag_negative {expr {[dict get $lagging irr_db] < 0}} 1
check iq_perfect {dict get [iq_case 0.0 0.0] irr_db} Inf
check iq_mirror_perfect {dict get [iq_case 0.0 180.0] irr_db} -Inf
check_error iq_no_tone {measure::iq_figures {0 0} {0.01 0.02}} "*without its tone*"
check_error iq_garbled {measure::iq_figures {0.01 x} {0.01 0.02}} "*not a number*"
check_error iq_short {measure::iq_figures {0.01} {0.01 0.02}} "*not a real and an imaginary*"

# worst of the band edges, in both orders
check irr_worst_ab {measure::worst min [list [dict get $known irr_db] [dict get $early irr_db]]} [dict get $early irr_db] 1e-9
check irr_worst_ba {measure::worst min [list [dict get $early irr_db] [dict get $known irr_db]]} [dict get $early irr_db] 1e-9
check phase_worst_ab {measure::worst abs {1.0 -2.5}} -2.5
check phase_worst_ba {measure::worst abs {-2.5 1.0}} -2.5
check gain_worst_ab {measure::worst abs {0.25 -0.4}} -0.4
check gain_worst_ba {measure::worst abs {-0.4 0.25}} -0.4

# mean of a supply current with a tone on it
check mean_dc {measure::mean $times $values 200e-9 400e-9} 0.9 2e-5
check_error mean_outside {measure::mean $times $values 100e-9 500e-9} "*outside*"
set ramp_times {0 1 2 4}
set ramp_values {0 1 2 4}
check mean_uneven {measure::mean $ramp_times $ramp_values 1 4} 2.5

# worst in both orders
check worst_max_ab {measure::worst max {-9.5 -12.0}} -9.5
check worst_max_ba {measure::worst max {-12.0 -9.5}} -9.5
check worst_min_ab {measure::worst min {15.2 17.0}} 15.2
check worst_min_ba {measure::worst min {17.0 15.2}} 15.2
check_error worst_empty {measure::worst max {}} "*no values*"
check_error worst_garbled {measure::worst max {1.0 abc}} "*not a number*"
check_error worst_sense {measure::worst most {1.0}} "*neither*"
check worst_abs_ab {measure::worst abs {0.12 -0.31}} -0.31
check worst_abs_ba {measure::worst abs {-0.31 0.12}} -0.31
check worst_abs_positive {measure::worst abs {-0.05 0.2 0.1}} 0.2

# detector slope per dB
check slope_known {measure::detector_slope 0.0031 0.0007 1.0} 0.0024 1e-12
check slope_half_db {measure::detector_slope 0.0019 0.0007 0.5} 0.0024 1e-12
check_error slope_swapped {measure::detector_slope 0.0007 0.0031 1.0} "*wrong sign*"
check_error slope_garbled {measure::detector_slope 0.0031 abc 1.0} "*not a number*"
check_error slope_no_step {measure::detector_slope 0.0031 0.0007 0} "*not positive*"

# reflection
check s11_matched {measure::s11_db 50 0} -inf
check s11_high {measure::s11_db 100 0} [expr {20 * log10(50.0 / 150.0)}]
check s11_low {measure::s11_db 30 0} [expr {20 * log10(20.0 / 80.0)}]
check s11_reactive {measure::s11_db 50 50} [expr {20 * log10(50.0 / hypot(100, 50))}]

# noise figure at 290 K and away from it
set k 1.380649e-23
check nf_290 {measure::nf_290_db [expr {sqrt(2 * 4 * $k * 290 * 50)}] 16.85} [expr {10 * log10(2)}] 1e-9
check nf_hot {measure::nf_290_db [expr {sqrt(4 * $k * 358.15 * 50 + 4 * $k * 290 * 50)}] 85} [expr {10 * log10(2)}] 1e-9
check nf_cold {measure::nf_290_db [expr {sqrt(4 * $k * 233.15 * 50 + 3 * 4 * $k * 290 * 50)}] -40} [expr {10 * log10(4)}] 1e-9
check_error nf_below_source {measure::nf_290_db [expr {sqrt(0.5 * 4 * $k * 300 * 50)}] 27} "*below*"

# duty cycle, crossings between samples
check duty_half {measure::duty_pct {0 1 2 3 4} {0 1 0 1 0} 0.5 0 4} 50.0
check duty_low_threshold {measure::duty_pct {0 1 2 3 4} {0 1 0 1 0} 0.25 0 4} 75.0
check duty_high_threshold {measure::duty_pct {0 1 2 3 4} {0 1 0 1 0} 0.75 0 4} 25.0
check_error duty_outside {measure::duty_pct {0 1 2} {0 1 0} 0.5 0 3} "*outside*"

# settling against a held reference
set settle_times {0 1 2 3 4 5}
check settle_last_out {measure::settling_time $settle_times {0 0.5 0.9 0.97 1.02 1.0} 0.05 0.5} 1.5
check settle_late_excursion {measure::settling_time $settle_times {0 0.97 1.0 1.08 1.02 1.0} 0.05 0.5} 2.5
check settle_at_once {measure::settling_time $settle_times {0 1.0 1.0 1.0 1.0 1.0} 0.05 0.5} 0.0
check_error settle_never {measure::settling_time $settle_times {0 0.5 0.9 0.97 1.02 1.1} 0.05 0.5} "*outside 1*"
check_error settle_instant {measure::settling_time $settle_times {0 0.5 0.9 0.97 1.02 1.0} 0.05 6} "*outside the waveform*"

# receiver settling on uneven steps over 350 ns: a tone that doubles and a common mode 30 mV
# off until a given time, each alone and both ways round, and a common mode that drifts to the
# end. a window's common mode is its mean, so a step at 80 ns reads within 2 mV from 75 ns
proc settle_case {tone_at common_at {ramp 0}} {
    set times {}
    set tone {}
    set common {}
    set t 0.0
    set index 0
    while {$t <= 350e-9 + 1e-15} {
        lappend times $t
        set amplitude [expr {$t < $tone_at ? 0.05 : 0.1}]
        lappend tone [expr {$amplitude * sin(2 * acos(-1) * 10e6 * $t)}]
        lappend common [expr {1.1 + ($t < $common_at ? 30e-3 : 0.0) + $ramp * 0.2 * $t / 350e-9}]
        set t [expr {$t + (($index % 2) ? 70e-12 : 130e-12)}]
        incr index
    }
    if {[lindex $times end] < 350e-9} {
        lappend times 350e-9
        lappend tone [expr {0.1 * sin(2 * acos(-1) * 10e6 * 350e-9)}]
        lappend common [expr {1.1 + $ramp * 0.2}]
    }
    return [list $times $tone $common]
}
lassign [settle_case 60e-9 0] times tone common
check receiver_settle_gain {measure::receiver_settling $times $tone $common 10e6 100e-9 5e-9 0.05 2e-3} 60e-9 1e-12
lassign [settle_case 0 80e-9] times tone common
check receiver_settle_common {measure::receiver_settling $times $tone $common 10e6 100e-9 5e-9 0.05 2e-3} 75e-9 1e-12
lassign [settle_case 60e-9 80e-9] times tone common
check receiver_settle_later {measure::receiver_settling $times $tone $common 10e6 100e-9 5e-9 0.05 2e-3} 75e-9 1e-12
lassign [settle_case 80e-9 60e-9] times tone common
check receiver_settle_later_swapped {measure::receiver_settling $times $tone $common 10e6 100e-9 5e-9 0.05 2e-3} 80e-9 1e-12
lassign [settle_case 0 0] times tone common
check receiver_settle_at_once {measure::receiver_settling $times $tone $common 10e6 100e-9 5e-9 0.05 2e-3} 0.0 1e-12
lassign [settle_case 0 0 1] times tone common
check receiver_settle_never {measure::receiver_settling $times $tone $common 10e6 100e-9 5e-9 0.05 2e-3} 250e-9 1e-12
check_error receiver_settle_lengths {measure::receiver_settling $times [lrange $tone 1 end] $common 10e6 100e-9 5e-9 0.05 2e-3} "*differ*"
check_error receiver_settle_short {measure::receiver_settling $times $tone $common 10e6 200e-9 5e-9 0.05 2e-3} "*fewer than two windows*"

# trim table of (16 + code)/24, rising and falling
set rising {}
for {set code 0} {$code < 16} {incr code} {
    lappend rising [expr {(16.0 + $code) / 24.0 * 20e-6}]
}
lassign [measure::trim_steps $rising] step_min_pct step_max_db span_db
check trim_step_min {set step_min_pct} [expr {100.0 / 24.0}] 1e-9
check trim_step_max {set step_max_db} [expr {20 * log10(17.0 / 16.0)}] 1e-9
check trim_span {set span_db} [expr {20 * log10(31.0 / 16.0)}] 1e-9
check trim_falling {lindex [measure::trim_steps [lreverse $rising]] 0} [expr {-100.0 / 23.0}] 1e-9
check_error trim_short {measure::trim_steps [lrange $rising 1 end]} "*16 wanted*"
check_error trim_garbled {measure::trim_steps [lreplace $rising 3 3 x]} "*not a positive*"

# level shift against a 1 dB slope
check shift_up {measure::shift_db 0.800 0.8005 0.802} 0.25 1e-9
check shift_down {measure::shift_db 0.800 0.7990 0.802} -0.5 1e-9
check_error shift_flat {measure::shift_db 0.800 0.8005 0.80005} "*too small*"

# peak of a complex response, in both orders
check peak_ab {measure::peak_db {{1 0.5 0} {2 0 0.6} {3 0.3 0.3}}} [expr {20 * log10(0.6)}] 1e-9
check peak_ba {measure::peak_db {{3 0.3 0.3} {2 0 0.6} {1 0.5 0}}} [expr {20 * log10(0.6)}] 1e-9

# phase margin of two poles at 1 MHz and 100 MHz with a gain of 10, and of a loop past 180 degrees
proc returned_rows {gain poles first last} {
    set rows {}
    for {set decade $first} {$decade <= $last + 1e-9} {set decade [expr {$decade + 0.02}]} {
        set frequency [expr {10.0 ** $decade}]
        set real [expr {-$gain}]
        set imaginary 0.0
        foreach pole $poles {
            set x [expr {$frequency / $pole}]
            set denominator [expr {1.0 + $x * $x}]
            lassign [list [expr {($real + $imaginary * $x) / $denominator}] [expr {($imaginary - $real * $x) / $denominator}]] real imaginary
        }
        lappend rows [list $frequency $real $imaginary]
    }
    return $rows
}
proc two_pole_margin {gain low high} {
    set bottom $low
    set top [expr {$high * $gain}]
    for {set round 0} {$round < 200} {incr round} {
        set middle [expr {sqrt($bottom * $top)}]
        set magnitude [expr {$gain / sqrt((1 + ($middle / $low) ** 2) * (1 + ($middle / $high) ** 2))}]
        if {$magnitude > 1} { set bottom $middle } else { set top $middle }
    }
    set degrees [expr {180.0 / acos(-1)}]
    return [expr {180.0 - $degrees * (atan($middle / $low) + atan($middle / $high))}]
}
check margin_two_poles {measure::phase_margin_deg [returned_rows 10 {1e6 1e8} 3 11]} [two_pole_margin 10 1e6 1e8] 0.2
check margin_close_poles {measure::phase_margin_deg [returned_rows 100 {1e6 3e6} 3 11]} [two_pole_margin 100 1e6 3e6] 0.2
check margin_three_poles {expr {[measure::phase_margin_deg [returned_rows 100 {1e6 2e6 4e6} 3 11]] < 0}} 1
# a resonance that turns the phase by 200 degrees between two points: loop gain 10 at 0 degrees,
# then 0.5 at -200 degrees, which atan2 gives as +160; the margin must come back negative
check margin_resonance_wrapped {expr {[measure::phase_margin_deg [list {1e6 -10 0} [list 2e6 [expr {0.5 * cos(acos(-1) * 20 / 180.0)}] [expr {-0.5 * sin(acos(-1) * 20 / 180.0)}]]]] < 0}} 1
check_error margin_low_gain {measure::phase_margin_deg [returned_rows 0.5 {1e6 1e8} 3 11]} "*not above one*"
check_error margin_short_sweep {measure::phase_margin_deg [returned_rows 10 {1e6 1e8} 3 5]} "*never falls*"

# latch decisions against a supply that moves
set times {0 1 2 3 4 5}
set out {0.0 1.7 1.7 0.0 0.95 0.95}
set supply {1.8 1.8 1.8 1.8 1.8 2.0}
check decisions_right {measure::wrong_decisions $times $out $supply {{1.5 1} {3.0 0}}} 0
check decisions_two_wrong {measure::wrong_decisions $times $out $supply {{1.5 0} {2.0 1} {3.0 1}}} 2
check decisions_half_supply {measure::wrong_decisions $times $out $supply {{4.0 1} {5.0 0}}} 0
check_error decisions_outside {measure::wrong_decisions $times $out $supply {{6.0 1}}} "*outside*"
check_error decisions_level {measure::wrong_decisions $times $out $supply {{1.0 2}}} "*neither*"
check_error decisions_lengths {measure::wrong_decisions $times [lrange $out 1 end] $supply {{1.0 1}}} "*differ*"
check_error decisions_none {measure::wrong_decisions $times $out $supply {}} "*no decisions*"

# flipping level of a bisection
check flip_level {measure::flip_level {{0 1 1} {-0.75 0 0} {-0.375 1 1}}} {-0.5625 0.375 0}
check flip_level_reordered {measure::flip_level {{-0.375 1 1} {0 1 1} {-0.75 0 0}}} {-0.5625 0.375 0}
check flip_level_positive {measure::flip_level {{0 0 0} {0.75 1 1} {0.375 0 1}}} {0.1875 0.375 1}
check_error flip_level_one_way {measure::flip_level {{0 1 1} {-0.75 1 1}}} "*outside*"
check_error flip_level_crossed {measure::flip_level {{0.5 0 0} {0.2 1 1}}} "*decided low above*"
check_error flip_level_garbled {measure::flip_level {{0 2 1} {0.5 0 0}}} "*neither*"
check_error flip_level_short {measure::flip_level {{0 1}}} "*not a level*"

# files and logs
set cases [file join $root tests cases]
check_error columns_missing {measure::read_columns [file join $cases nothere.txt] 2} "*missing*"
set scratch [file join [pwd] build tests]
file mkdir $scratch
set handle [open [file join $scratch garbled.txt] w]
puts $handle " 1.0 2.0\n 2.0 two"
close $handle
check_error columns_garbled {measure::read_columns [file join $scratch garbled.txt] 2} "*not a number*"
set handle [open [file join $scratch empty.txt] w]
close $handle
check_error columns_empty {measure::read_columns [file join $scratch empty.txt] 2} "*no data*"
check logged_last {measure::logged [file join $cases worst run.log] settle_fast_us} 2.0
check logged_spaced {measure::logged [file join $cases worst run.log] settle_slow_us} 3.25
check_error logged_missing {measure::logged [file join $cases worst run.log] settle_us} "*prints no*"

# post scripts end to end
set result [run_script [file join $cases lna_ac] [file join $root tools lna_ac_post.tcl]]
check lna_post_status {lindex $result 0} 0
check lna_post_s11_hg {regexp -inline {s11_hg_db = \S+} [lindex $result 1]} [list [format "s11_hg_db = %.3f" [expr {20 * log10(50.0 / 150.0)}]]]
check lna_post_s11_lg {regexp -inline {s11_lg_db = \S+} [lindex $result 1]} [list [format "s11_lg_db = %.3f" [expr {20 * log10(50.0 / hypot(100, 50))}]]]
check lna_post_nf {regexp -inline {nf_db = \S+} [lindex $result 1]} [list [format "nf_db = %.3f" [expr {10 * log10(3)}]]]
set result [run_script $scratch [file join $root tools lna_ac_post.tcl]]
check lna_post_missing {lindex $result 0} 1
set result [run_script [file join $cases worst] [file join $root tools worst.tcl] max settle_us settle_fast_us settle_slow_us]
check worst_script_max {lindex $result 1} "settle_us = 3.25"
set result [run_script [file join $cases worst] [file join $root tools worst.tcl] min settle_us settle_slow_us settle_fast_us]
check worst_script_min {lindex $result 1} "settle_us = 2.0"
set result [run_script [file join $cases worst] [file join $root tools worst.tcl] max settle_us settle_fast_us nothere_us]
check worst_script_missing {lindex $result 0} 1

# deck post script on synthetic waveforms: if at twice the rf, q 90 degrees ahead, 0.5 dB
# high and 2 degrees late, eight phases of which the first four run at 50, 40, 50 and 60 %
set mixer [file join $scratch mixer]
file mkdir $mixer
set handle [open [file join $mixer mixer_tran.txt] w]
set pi [expr {acos(-1)}]
set q_gain [expr {pow(10, 0.5 / 20)}]
for {set index 0} {$index <= 20000} {incr index} {
    set t [expr {200e-9 + $index * 10e-12}]
    set row [list $t [expr {0.02 * sin(2 * $pi * 10e6 * $t)}]]
    lappend row $t [expr {0.02 * $q_gain * sin(2 * $pi * 10e6 * $t + $pi / 2 + 2 * $pi / 180)}]
    lappend row $t [expr {1.8 + 0.01 * sin(2 * $pi * 2.442e9 * $t)}]
    foreach offset {0.0 0.309017 0.0 -0.309017 0.0 0.0 0.0 0.0} eighth {0 1 2 3 4 5 6 7} {
        lappend row $t [expr {0.9 + 0.9 * (sin(2 * $pi * 1.216e9 * $t - $eighth * $pi / 4) - $offset)}]
    }
    lappend row $t 1.8 $t -4e-3
    puts $handle $row
}
close $handle
set result [run_script $mixer [file join $root tools post.tcl] mixer_tran]
set output [lindex $result 1]
check post_mixer_status {lindex $result 0} 0
check post_mixer_conversion {lindex [regexp -inline {mix_conv_db = (\S+)} $output] 1} [expr {20 * log10(2.0)}] 2e-3
check post_mixer_gain_error {lindex [regexp -inline {mix_iq_gain_error_db = (\S+)} $output] 1} 0.5 2e-3
check post_mixer_phase_error {lindex [regexp -inline {mix_iq_phase_error_deg = (\S+)} $output] 1} 2.0 0.01
check post_mixer_duty_min {lindex [regexp -inline {lo_duty_min_pct = (\S+)} $output] 1} 40.0 0.01
check post_mixer_duty_max {lindex [regexp -inline {lo_duty_max_pct = (\S+)} $output] 1} 60.0 0.01
check post_mixer_supply {lindex [regexp -inline {mix_supply_ma = (\S+)} $output] 1} 4.0 1e-4
set short [file join $scratch mixer_short]
file mkdir $short
set handle [open [file join $short mixer_tran.txt] w]
puts $handle [lrange [list 0 0.1 0 0.2 0 1.8 0 0.9 0 0.9 0 0.9 0 0.9 0 0.9 0 0.9 0 0.9 0 0.9 0 1.8 0 -4e-3] 2 end]
close $handle
check post_mixer_no_q {lindex [run_script $short [file join $root tools post.tcl] mixer_tran] 0} 1
set result [run_script [file join $cases post] [file join $root tools post.tcl] trim_table]
check post_trim {regexp -inline {trim_step_min_pct = \S+} [lindex $result 1]} [list [format "trim_step_min_pct = %.4f" [expr {100.0 / 24.0}]]]
set result [run_script [file join $cases post] [file join $root tools post.tcl] bias_loop]
check post_loop {regexp -inline {peak_gain_db = \S+} [lindex $result 1]} [list [format "peak_gain_db = %.4f" [expr {20 * log10(0.6)}]]]
set result [run_script [file join $cases post] [file join $root tools post.tcl] det_test]
check post_det_test {regexp -inline {det_test_shift_db = \S+} [lindex $result 1]} [list "det_test_shift_db = -0.2500"]
set result [run_script [file join $cases post] [file join $root tools post.tcl] bias_startup]
check post_startup_missing {lindex $result 0} 1
set result [run_script [file join $cases post] [file join $root tools post.tcl] nothere]
check post_unknown_bench {lindex $result 0} 1

# cmp_decide post script on written waveforms, out following det - det_ref
proc write_decisions {folder level flipped} {
    set signs {1 -1 -1 1 1 -1 1 -1}
    set handle [open [file join $folder cmp_decide_$level] w]
    for {set step 0} {$step <= 5200} {incr step 5} {
        set t [expr {$step * 1e-9}]
        set bit [expr {int(floor(($t - 1.4375e-6) / 500e-9))}]
        set high 0
        if {$bit >= 0 && $bit < 8} {
            set high [expr {[lindex $signs $bit] > 0}]
            if {$bit == $flipped} {
                set high [expr {!$high}]
            }
        }
        puts $handle [format "%.6e %.4f 1.8 %.6e" $t [expr {$high ? 1.8 : 0.0}] [expr {$level == 0.85 ? -20e-6 : -5e-6}]]
    }
    close $handle
}
set decisions [file join $scratch decisions]
file mkdir $decisions
foreach level {0.75 0.85 0.95} {
    write_decisions $decisions $level -1
}
set result [run_script $decisions [file join $root tools cmp_decide_post.tcl]]
check cmp_post_clean {regexp -inline {cmp_errors = \S+} [lindex $result 1]} [list "cmp_errors = 0"]
check cmp_post_supply {regexp -inline {cmp_supply_ua = \S+} [lindex $result 1]} [list "cmp_supply_ua = 20.00"]
write_decisions $decisions 0.95 5
set result [run_script $decisions [file join $root tools cmp_decide_post.tcl]]
check cmp_post_flipped {regexp -inline {cmp_errors = \S+} [lindex $result 1]} [list "cmp_errors = 2"]
file delete [file join $decisions cmp_decide_0.75]
set result [run_script $decisions [file join $root tools cmp_decide_post.tcl]]
check cmp_post_missing {lindex $result 0} 1
set handle [open [file join $decisions cmp_decide_0.75] w]
puts $handle "1e-9 0.0 1.8\n"
close $handle
set result [run_script $decisions [file join $root tools cmp_decide_post.tcl]]
check cmp_post_garbled {lindex $result 0} 1

# threshold post script on a written search
set search [file join $scratch search]
file mkdir $search
set handle [open [file join $search threshold_steps.txt] w]
puts $handle "\n0 0 0\n0.75 1 1\n0.375 1 1\n0.1875 0 0\n0.28125 1 1"
close $handle
set result [run_script $search [file join $root tools threshold_post.tcl]]
check threshold_post_level {regexp -inline {threshold_error_db = \S+} [lindex $result 1]} [list "threshold_error_db = 0.2344"]
check threshold_post_bracket {regexp -inline {threshold_bracket_db = \S+} [lindex $result 1]} [list "threshold_bracket_db = 0.0938"]
file delete [file join $search threshold_steps.txt]
set result [run_script $search [file join $root tools threshold_post.tcl]]
check threshold_post_missing {lindex $result 0} 1

# det_balance post script on written waveforms: det - det_ref is 0.5 mV with equal tones and
# 2.9 mV with the if 1 dB higher, so 2.4 mV/dB, then the worst step in either order
proc write_balance {folder case difference {ramp 0}} {
    set handle [open [file join $folder det_$case.txt] w]
    foreach t {0 1e-6 2e-6 2.874e-6 3e-6} {
        set det [expr {0.8 + $ramp * $t * 1e3}]
        puts $handle " $t $det $t [expr {$det - $difference}]"
    }
    close $handle
}
set balance [file join $scratch det_balance]
file mkdir $balance
write_balance $balance equal 0.0005
write_balance $balance high 0.0029 1.0
write_balance $balance step_up 0.00074
write_balance $balance step_down 0.00002
write_balance $balance from_low -0.00031
write_balance $balance from_high 0.00043
write_balance $balance quadrature 0.0011
set result [run_script $balance [file join $root tools det_balance_post.tcl] 2.874e-6]
check balance_post_status {lindex $result 0} 0
check balance_post_worst {regexp -inline {det_balance_db = \S+} [lindex $result 1]} [list [format "det_balance_db = %.4f" [expr {0.00074 / 0.0024}]]]
write_balance $balance step_down -0.00098
write_balance $balance step_up 0.00026
set result [run_script $balance [file join $root tools det_balance_post.tcl] 2.874e-6]
check balance_post_worst_swapped {regexp -inline {det_balance_db = \S+} [lindex $result 1]} [list [format "det_balance_db = %.4f" [expr {-0.00098 / 0.0024}]]]
write_balance $balance from_high 0.00112
set result [run_script $balance [file join $root tools det_balance_post.tcl] 2.874e-6]
check balance_post_worst_memory {regexp -inline {det_balance_db = \S+} [lindex $result 1]} [list [format "det_balance_db = %.4f" [expr {0.00112 / 0.0024}]]]
write_balance $balance from_high 0.00043
write_balance $balance from_low -0.00112
set result [run_script $balance [file join $root tools det_balance_post.tcl] 2.874e-6]
check balance_post_worst_memory_low {regexp -inline {det_balance_db = \S+} [lindex $result 1]} [list [format "det_balance_db = %.4f" [expr {-0.00112 / 0.0024}]]]
write_balance $balance from_low -0.00031
set result [run_script $balance [file join $root tools det_balance_post.tcl] 3.5e-6]
check balance_post_late {lindex $result 0} 1
write_balance $balance high 0.0005
set result [run_script $balance [file join $root tools det_balance_post.tcl] 2.874e-6]
check balance_post_flat {lindex $result 0} 1
file delete [file join $balance det_quadrature.txt]
set result [run_script $balance [file join $root tools det_balance_post.tcl] 2.874e-6]
check balance_post_missing {lindex $result 0} 1

# ngspice logs of the benches, with d_cosim time reversals
source [file join $root benches testbench.tcl]
set reversal_log "Reference value :  2.00997e-06Error: time reversal (2.010069e-06->2.01006315e-06) in Icarus Shim VPI!\nReference value :  2.01035e-06"
check scan_reversal {testbench::scan_log run $reversal_log} 2.01006315e-06
check scan_clean {llength [testbench::scan_log run "Reference value :  1e-09\nNo. of Data Rows : 3"]} 0
check_error scan_garbled {testbench::scan_log run "Error: time reversal (abc->def) in Icarus Shim VPI!"} "*gives no times*"
check_error scan_error {testbench::scan_log run "Error: no such vector if_diff"} "*reports*"
set testbench::reversals(late) {2.80e-6 2.71e-6}
check reversals_late {testbench::check_reversals late 2.685e-6} 2
set testbench::reversals(early) {2.80e-6 1.02e-6}
check_error reversals_early {testbench::check_reversals early 2.685e-6} "*before the window ends*"
set testbench::reversals(order) {1.02e-6 2.80e-6}
check_error reversals_early_first {testbench::check_reversals order 2.685e-6} "*before the window ends*"

# a bench stops with a clear error when the kit cannot be found, instead of a fixed path
set saved_env [array get env]
set env(SIGNOFF_NETLIST) netlist.spice
set env(SIGNOFF_HEADER) header.spice
unset -nocomplain env(PDK_ROOT)
check_error preamble_no_pdk_root {testbench::preamble t} "*PDK_ROOT is not set*"
set env(PDK_ROOT) ""
check_error preamble_empty_pdk_root {testbench::preamble t} "*PDK_ROOT is not set*"
set env(PDK_ROOT) [file join [pwd] nokit]
check_error preamble_wrong_kit {testbench::preamble t} "*does not hold sky130A*"
array unset env
array set env $saved_env

# model: error of both signs, known answers of the Icarus model, and files it must refuse
check model_error_above {measure::model_error_db 21.75 21.25} 0.5
check model_error_below {measure::model_error_db 21.25 21.75} 0.5
check_error model_error_garbled {measure::model_error_db 21.2x 21.0} "*not a number*"

source [file join $root model model.tcl]
source [file join $root model characterise.tcl]
set model_folder [file join [pwd] build model_test]
file mkdir $model_folder
set cases [file join $root tests cases model]
if {[catch {model::compile $model_folder} vvp]} {
    check model_compile {error $vvp} ok
} else {
    set flat [file join $cases flat.par]
    set sloped [file join $cases sloped.par]
    set compressed [file join $cases compressed.par]
    check model_flat_gain {dict get [model::run $vvp $flat $flat] gain_db} 21.5836 1e-3
    check model_flat_code {dict get [model::run $vvp $flat $flat] search_code} 0
    check model_flat_iip3 {dict get [model::run $vvp $flat $flat] iip3_dbm} -16.021 2e-3
    check model_flat_band {dict get [model::run $vvp $flat $flat] gain_band_high_db} 21.3836 1e-3
    check model_sloped_code {dict get [model::run $vvp $sloped $sloped] search_code} 7
    check model_sloped_given_code {dict get [model::run $vvp $sloped $flat 7] gain_db} 21.5836 1e-3
    check model_sloped_table_low {lindex [dict get [model::run $vvp $sloped $sloped] table] 0} [expr {21.5836 + 40 * log10(16 / 24.0)}] 1e-3
    check model_sloped_table_high {lindex [dict get [model::run $vvp $sloped $sloped] table] 12} [expr {21.5836 + 40 * log10(28 / 24.0)}] 1e-3
    check model_common_code {dict get [model::run $vvp [file join $cases common.par] $flat] search_code} 5
    check model_compressed_gain {dict get [model::run $vvp $flat $compressed 8] gain_db} 21.5836 1e-3
    check model_compressed_gain_high {dict get [model::run $vvp $flat $compressed 12] gain_db} 24.2346 1e-3
    check model_compressed_iip3 {dict get [model::run $vvp $flat $compressed 8] iip3_dbm} -11.584 2e-3
    check model_compressed_iip3_low {dict get [model::run $vvp $flat $compressed 4] iip3_dbm} -8.416 2e-3
    check model_compressed_iip3_high {dict get [model::run $vvp $flat $compressed 12] iip3_dbm} -14.260 2e-3
    check_error model_garbled {model::run $vvp [file join $cases garbled.par] $flat} "*not a name and a number*"
    check_error model_incomplete {model::run $vvp [file join $cases incomplete.par] $flat} "*holds no comparator_offset*"
    check model_evaluation_without_detector {dict get [model::run $vvp $flat [file join $cases incomplete.par]] gain_db} 21.5836 1e-3
    check_error model_incomplete_table {model::run $vvp $flat [file join $cases incomplete_table.par]} "*holds no ac_if_15*"
    check_error model_missing {model::run $vvp [file join $cases none.par] $flat} "*cannot open*"
    set level [file join $cases level.par]
    check model_level_gain {dict get [model::run $vvp $level $level] gain_db} 21.5836 1e-3
    check model_level_no_iip3 {dict exists [model::run $vvp $level $level] iip3_dbm} 0
    check model_level_search_iip3 {dict get [model::run $vvp $level $compressed 8] iip3_dbm} -11.584 2e-3
}
check_error model_parse_unparsed {model::parse "search_code = 6\nsomething else"} "*unparsed line*"
check_error model_parse_short {model::parse "search_code = 6"} "*printed no gain_db*"

# cubic from two window gains, and the cubics that a short characterisation carries
check characterise_cubic {characterise::cubic 0.01 [expr {4 * (1 - 100 * 0.01 ** 2)}] 0.0316 [expr {4 * (1 - 100 * 0.0316 ** 2)}]} 100 1e-9
check characterise_carried {characterise::carried_cubics [file join $cases compressed.par]} {lna_cubic 0 mixer_cubic 0 if_cubic 1.0 cubic_temperature 27}
check_error characterise_carried_garbled {characterise::carried_cubics [file join $cases garbled.par]} "*not a name and a number*"
check_error characterise_carried_missing {characterise::carried_cubics [file join $cases none.par]} "*missing*"

# offset sweep crossing, rising and falling, and none
check crossing_rising {characterise::crossing {{-1e-3 -2.0} {0 -1.0} {1e-3 1.0}}} 0.5e-3 1e-12
check crossing_falling {characterise::crossing {{-1e-3 3.0} {0 1.0} {1e-3 -1.0}}} 0.5e-3 1e-12
check_error crossing_none {characterise::crossing {{-1e-3 1.0} {1e-3 2.0}}} "*never crosses zero*"

foreach miss $misses {
    puts "miss: $miss"
}
puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
