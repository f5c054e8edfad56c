namespace eval measure {
    variable boltzmann 1.380649e-23
}

# numeric columns of a wrdata file
proc measure::read_columns {path count} {
    if {![file exists $path]} {
        error "measure: $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < $count} {
            error "measure: $path line $number has [llength $fields] fields, $count wanted"
        }
        set row {}
        foreach field [lrange $fields 0 [expr {$count - 1}]] {
            if {![string is double -strict $field]} {
                error "measure: $path line $number holds '$field', not a number"
            }
            lappend row [expr {double($field)}]
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "measure: $path holds no data"
    }
    return $rows
}

# columns of a wrdata file written as time and value pairs: a time list, then one list a vector
proc measure::waveforms {path count} {
    set rows [read_columns $path [expr {2 * $count}]]
    set result [list {}]
    for {set index 0} {$index < $count} {incr index} {
        lappend result {}
    }
    foreach row $rows {
        lset result 0 end+1 [lindex $row 0]
        for {set index 0} {$index < $count} {incr index} {
            lset result [expr {$index + 1}] end+1 [lindex $row [expr {2 * $index + 1}]]
        }
    }
    return $result
}

# linear interpolation of a sampled waveform
proc measure::sample_at {times values t} {
    set last [expr {[llength $times] - 1}]
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# samples inside a window, with interpolated end points
proc measure::window_points {times values start stop} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: times and values differ in length or are too short"
    }
    if {$stop <= $start || $start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "measure: window $start to $stop lies outside the waveform"
    }
    set points [list [list $start [sample_at $times $values $start]]]
    foreach t $times v $values {
        if {$t > $start && $t < $stop} {
            lappend points [list $t $v]
        }
    }
    lappend points [list $stop [sample_at $times $values $stop]]
    return $points
}

# neighbouring window points as a flat list of t0 v0 t1 v1, one segment after another
proc measure::window_segments {times values start stop} {
    set points [window_points $times $values $start $stop]
    set segments {}
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lappend segments {*}$a {*}$b
    }
    return $segments
}

# phasor of one tone over a window of whole periods, as a list of real and imaginary parts:
# a cos(wt + phi) gives a e^(j phi)
# The samples need not be uniform: the product with cos and sin is integrated
# by the trapezoid rule between the simulator's own time points.
proc measure::dft_phasor {times values frequency start stop} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: times and values differ in length or are too short"
    }
    if {$frequency <= 0 || $stop <= $start} {
        error "measure: bad tone $frequency or window $start to $stop"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "measure: window $start to $stop lies outside the waveform"
    }
    set periods [expr {($stop - $start) * $frequency}]
    if {abs($periods - round($periods)) > 1e-3} {
        error "measure: window holds $periods periods, not a whole number"
    }
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set points [window_points $times $values $start $stop]
    set real 0.0
    set imaginary 0.0
    set previous [lindex $points 0]
    foreach point [lrange $points 1 end] {
        lassign $previous ta va
        lassign $point tb vb
        set dt [expr {$tb - $ta}]
        set real [expr {$real + 0.5 * $dt * ($va * cos($omega * $ta) + $vb * cos($omega * $tb))}]
        set imaginary [expr {$imaginary + 0.5 * $dt * ($va * sin($omega * $ta) + $vb * sin($omega * $tb))}]
        set previous $point
    }
    set span [expr {$stop - $start}]
    return [list [expr {2.0 / $span * $real}] [expr {-2.0 / $span * $imaginary}]]
}

# amplitude of one tone over a window of whole periods
proc measure::dft_amplitude {times values frequency start stop} {
    lassign [dft_phasor $times $values $frequency $start $stop] real imaginary
    return [expr {hypot($real, $imaginary)}]
}

# phase of a phasor in degrees, -180 to 180
proc measure::phase_deg {phasor} {
    if {[llength $phasor] != 2} {
        error "measure: '$phasor' is not a real and an imaginary part"
    }
    lassign $phasor real imaginary
    foreach value [list $real $imaginary] {
        if {![string is double -strict $value]} {
            error "measure: '$value' is not a number"
        }
    }
    if {$real == 0 && $imaginary == 0} {
        error "measure: a zero phasor has no phase"
    }
    return [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
}

# phase of one phasor less another's in degrees, -180 to 180
proc measure::phase_difference_deg {phasor reference} {
    set difference [expr {[phase_deg $phasor] - [phase_deg $reference]}]
    while {$difference > 180.0} {
        set difference [expr {$difference - 360.0}]
    }
    while {$difference <= -180.0} {
        set difference [expr {$difference + 360.0}]
    }
    return $difference
}

# i/q figures from the phasors of the two outputs, with a_q = j a_i g e^(j theta): gain
# error 20 log g in dB, phase error theta in degrees, and the image rejection that an ideal
# complex filter would reach with them. a q that lags i gives theta near 180 degrees and
# a negative rejection.
proc measure::iq_figures {phasor_i phasor_q} {
    foreach phasor [list $phasor_i $phasor_q] {
        if {[llength $phasor] != 2} {
            error "measure: '$phasor' is not a real and an imaginary part"
        }
        foreach value $phasor {
            if {![string is double -strict $value]} {
                error "measure: '$value' is not a number"
            }
        }
    }
    lassign $phasor_i ir ii
    lassign $phasor_q qr qi
    set magnitude_i [expr {hypot($ir, $ii)}]
    set magnitude_q [expr {hypot($qr, $qi)}]
    if {$magnitude_i == 0 || $magnitude_q == 0} {
        error "measure: an output without its tone has no i/q figures"
    }
    set g [expr {$magnitude_q / $magnitude_i}]
    # a_q over j a_i
    set theta [phase_difference_deg $phasor_q [list [expr {-$ii}] $ir]]
    set c [expr {2.0 * $g * cos($theta * acos(-1) / 180.0)}]
    set wanted [expr {1.0 + $c + $g * $g}]
    set image [expr {1.0 - $c + $g * $g}]
    if {$image <= 0} {
        set irr Inf
    } elseif {$wanted <= 0} {
        set irr -Inf
    } else {
        set irr [expr {10.0 * log10($wanted / $image)}]
    }
    return [list gain_error_db [expr {20.0 * log10($g)}] phase_error_deg $theta irr_db $irr]
}

# time-weighted mean over a window
proc measure::mean {times values start stop} {
    set area 0.0
    foreach {ta va tb vb} [window_segments $times $values $start $stop] {
        set area [expr {$area + 0.5 * ($tb - $ta) * ($va + $vb)}]
    }
    return [expr {$area / ($stop - $start)}]
}

# magnitude of model less transistor gain, dB
proc measure::model_error_db {model transistor} {
    foreach value [list $model $transistor] {
        if {![string is double -strict $value]} {
            error "measure: '$value' is not a number"
        }
    }
    return [expr {abs($model - $transistor)}]
}

# worst of a list, by max or min
proc measure::worst {sense values} {
    if {[llength $values] == 0} {
        error "measure: no values to pick from"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "measure: '$value' is not a number"
        }
    }
    switch -- $sense {
        max { return [tcl::mathfunc::max {*}$values] }
        min { return [tcl::mathfunc::min {*}$values] }
        abs {
            set found [lindex $values 0]
            foreach value $values {
                if {abs($value) > abs($found)} {
                    set found $value
                }
            }
            return $found
        }
        default { error "measure: sense '$sense' is neither max, min nor abs" }
    }
}

# detector slope in V/dB from the differences det - det_ref at two if levels
proc measure::detector_slope {high equal step_db} {
    foreach value [list $high $equal $step_db] {
        if {![string is double -strict $value]} {
            error "measure: '$value' is not a number"
        }
    }
    if {$step_db <= 0} {
        error "measure: level step $step_db dB is not positive"
    }
    set slope [expr {($high - $equal) / $step_db}]
    if {$slope < 1e-4} {
        error [format "measure: detector slope %.3g V/dB is too small to convert, or has the wrong sign" $slope]
    }
    return $slope
}

proc measure::s11_db {real imaginary {reference 50.0}} {
    set numerator [expr {hypot($real - $reference, $imaginary)}]
    set denominator [expr {hypot($real + $reference, $imaginary)}]
    if {$denominator == 0} {
        error "measure: impedance -$reference ohm has no reflection coefficient"
    }
    if {$numerator == 0} {
        return -inf
    }
    return [expr {20.0 * log10($numerator / $denominator)}]
}

# noise figure with the source referred to 290 K
# inoise is the density referred to the EMF source, with the source resistor
# itself at the corner temperature, as ngspice computes it.
proc measure::nf_290_db {inoise temp_c {source 50.0}} {
    variable boltzmann
    set kelvin [expr {$temp_c + 273.15}]
    if {$kelvin <= 0 || $inoise <= 0} {
        error "measure: bad noise $inoise or temperature $temp_c"
    }
    set own [expr {4.0 * $boltzmann * $kelvin * $source}]
    set reference [expr {4.0 * $boltzmann * 290.0 * $source}]
    set factor [expr {1.0 + ($inoise * $inoise - $own) / $reference}]
    if {$factor < 1.0 - 1e-6} {
        error "measure: noise $inoise is below the source's own"
    }
    return [expr {10.0 * log10(max($factor, 1.0))}]
}

proc measure::db20 {ratio} {
    if {$ratio <= 0} {
        error "measure: ratio $ratio has no decibels"
    }
    return [expr {20.0 * log10($ratio)}]
}

# last value printed under a name in an ngspice log
proc measure::logged {path name} {
    if {![file exists $path]} {
        error "measure: $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp {^\w+$} $name]} {
        error "measure: '$name' is not a figure name"
    }
    set found ""
    foreach line [split $text \n] {
        if {[regexp "^\\s*${name}\\s*=\\s*(\\S+)" $line -> value]} {
            set found $value
        }
    }
    if {$found eq ""} {
        error "measure: $path prints no $name"
    }
    if {![string is double -strict $found]} {
        error "measure: $name in $path is '$found', not a number"
    }
    return [expr {double($found)}]
}

# share of a window spent above a threshold, in percent
# crossings are placed by linear interpolation between samples
proc measure::duty_pct {times values threshold start stop} {
    set high 0.0
    foreach {ta va tb vb} [window_segments $times $values $start $stop] {
        set above_a [expr {$va > $threshold}]
        set above_b [expr {$vb > $threshold}]
        if {$above_a && $above_b} {
            set high [expr {$high + $tb - $ta}]
        } elseif {$above_a != $above_b} {
            set crossing [expr {$ta + ($threshold - $va) * ($tb - $ta) / ($vb - $va)}]
            set high [expr {$high + ($above_a ? $crossing - $ta : $tb - $crossing)}]
        }
    }
    return [expr {100.0 * $high / ($stop - $start)}]
}

# time after a reference instant at which a ratio last lay outside 1 +- tolerance
# a waveform that ends outside the band has not settled, and has no settling time
proc measure::settling_time {times ratios tolerance from} {
    if {[llength $times] != [llength $ratios] || [llength $times] < 2} {
        error "measure: times and values differ in length or are too short"
    }
    if {$from < [lindex $times 0] || $from >= [lindex $times end]} {
        error "measure: instant $from lies outside the waveform"
    }
    if {abs([lindex $ratios end] - 1.0) > $tolerance} {
        error "measure: ratio ends at [lindex $ratios end], outside 1 +- $tolerance"
    }
    set last $from
    foreach t $times ratio $ratios {
        if {$t > $from && abs($ratio - 1.0) > $tolerance} {
            set last $t
        }
    }
    return [expr {$last - $from}]
}

# start of the first window, on a grid of step from the first sample, after which every window
# of one span holds the tone's amplitude within gain_db and the mean of common within volts of
# the last window of the waveform. a waveform still outside at the window before the last
# gives the last window's start, so it reads as not settled.
proc measure::receiver_settling {times tone common frequency span step gain_db volts} {
    if {[llength $times] != [llength $tone] || [llength $times] != [llength $common] || [llength $times] < 2} {
        error "measure: times and values differ in length or are too short"
    }
    if {$span <= 0 || $step <= 0 || $gain_db <= 0 || $volts <= 0} {
        error "measure: bad span $span, step $step or tolerance $gain_db dB, $volts V"
    }
    set first [lindex $times 0]
    set last_start [expr {[lindex $times end] - $span}]
    if {$last_start < $first + $span} {
        error "measure: the waveform holds fewer than two windows of $span s"
    }
    set final_amplitude [dft_amplitude $times $tone $frequency $last_start [lindex $times end]]
    set final_common [mean $times $common $last_start [lindex $times end]]
    if {$final_amplitude <= 0} {
        error "measure: no tone at $frequency Hz in the last window"
    }
    set settled $first
    for {set index 0} {1} {incr index} {
        set start [expr {$first + $index * $step}]
        if {$start > $last_start - 0.5 * $step} {
            break
        }
        set stop [expr {$start + $span}]
        set amplitude [dft_amplitude $times $tone $frequency $start $stop]
        set error_db [expr {$amplitude > 0 ? abs(20.0 * log10($amplitude / $final_amplitude)) : 1e9}]
        set error_volts [expr {abs([mean $times $common $start $stop] - $final_common)}]
        if {$error_db > $gain_db || $error_volts > $volts} {
            set settled [expr {min($start + $step, $last_start)}]
        }
    }
    return [expr {$settled - $first}]
}

# smallest step of a code table in percent of the mid-code value, largest step and span in dB
proc measure::trim_steps {currents} {
    if {[llength $currents] != 16} {
        error "measure: [llength $currents] codes, 16 wanted"
    }
    foreach current $currents {
        if {![string is double -strict $current] || $current <= 0} {
            error "measure: code current '$current' is not a positive number"
        }
    }
    set step_min inf
    set step_max_db -inf
    foreach low [lrange $currents 0 end-1] high [lrange $currents 1 end] {
        set step_min [expr {min($step_min, $high - $low)}]
        set step_max_db [expr {max($step_max_db, 20.0 * log10($high / $low))}]
    }
    return [list \
        [expr {100.0 * $step_min / [lindex $currents 8]}] \
        $step_max_db \
        [expr {20.0 * log10([lindex $currents 15] / [lindex $currents 0])}]]
}

# level difference in dB of amplitude, from a reading one dB above the base
proc measure::shift_db {base shifted one_db_up} {
    set slope [expr {$one_db_up - $base}]
    if {$slope < 0.1e-3} {
        error "measure: slope [expr {1e3 * $slope}] mV/dB is too small to convert"
    }
    return [expr {($shifted - $base) / $slope}]
}

# largest magnitude of a complex response in dB
proc measure::peak_db {rows} {
    set values {}
    foreach row $rows {
        lassign $row frequency real imaginary
        lappend values [db20 [expr {hypot($real, $imaginary)}]]
    }
    return [worst max $values]
}

# phase margin of a loop opened at one point, from the signal returned per unit injected
# the loop gain is minus the returned signal. it must exceed one at the first frequency
# and cross one in the sweep.
proc measure::phase_margin_deg {rows} {
    set degrees [expr {180.0 / acos(-1)}]
    set previous ""
    foreach row $rows {
        lassign $row frequency real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        set phase [expr {$degrees * atan2(-$imaginary, -$real)}]
        if {$previous eq ""} {
            if {$magnitude <= 1.0} {
                error "measure: loop gain $magnitude at $frequency Hz is not above one"
            }
        } else {
            lassign $previous last_magnitude last_phase
            while {$phase - $last_phase > 180.0} {
                set phase [expr {$phase - 360.0}]
            }
            while {$phase - $last_phase < -180.0} {
                set phase [expr {$phase + 360.0}]
            }
            if {$magnitude <= 1.0} {
                set share [expr {log($last_magnitude) / (log($last_magnitude) - log($magnitude))}]
                set margin [expr {180.0 + $last_phase + $share * ($phase - $last_phase)}]
                # a sharp resonance can unwrap the wrong way, so fold into -180 to 180
                while {$margin > 180.0} {
                    set margin [expr {$margin - 360.0}]
                }
                while {$margin <= -180.0} {
                    set margin [expr {$margin + 360.0}]
                }
                return $margin
            }
        }
        set previous [list $magnitude $phase]
    }
    error "measure: loop gain never falls to one in the sweep"
}

# wrong latch decisions, each check a time and the expected logic level
proc measure::wrong_decisions {times values supply checks} {
    if {[llength $times] != [llength $values] || [llength $times] != [llength $supply] || [llength $times] < 2} {
        error "measure: times, output and supply differ in length or are too short"
    }
    if {[llength $checks] == 0} {
        error "measure: no decisions to check"
    }
    set errors 0
    foreach check $checks {
        if {[llength $check] != 2} {
            error "measure: decision check '$check' is not a time and a level"
        }
        lassign $check t expected
        if {$expected ni {0 1}} {
            error "measure: expected level '$expected' is neither 0 nor 1"
        }
        if {$t < [lindex $times 0] || $t > [lindex $times end]} {
            error "measure: decision at $t lies outside the waveform"
        }
        set level [expr {[sample_at $times $values $t] > 0.5 * [sample_at $times $supply $t]}]
        if {$level != $expected} {
            incr errors
        }
    }
    return $errors
}

# flipping level of a search, from steps of level, earlier decision and last decision
# the level is the middle of the narrowest bracket between a step decided low and one decided
# high. steps whose two decisions differ are counted, and the last decision is used.
proc measure::flip_level {steps} {
    set below {}
    set above {}
    set split 0
    foreach step $steps {
        if {[llength $step] != 3} {
            error "measure: search step '$step' is not a level and two decisions"
        }
        lassign $step level earlier last
        foreach decision [list $earlier $last] {
            if {$decision != 0 && $decision != 1} {
                error "measure: decision '$decision' is neither 0 nor 1"
            }
        }
        if {$earlier != $last} {
            incr split
        }
        if {$last == 1} {
            lappend above $level
        } else {
            lappend below $level
        }
    }
    if {[llength $above] == 0 || [llength $below] == 0} {
        error "measure: the search never decided both ways, so the flip lies outside its range"
    }
    set high [tcl::mathfunc::min {*}$above]
    set low [tcl::mathfunc::max {*}$below]
    if {$low >= $high} {
        error "measure: a level of $low was decided low above one of $high decided high"
    }
    return [list [expr {($low + $high) / 2.0}] [expr {$high - $low}] $split]
}
