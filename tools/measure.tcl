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
    set points [list [list $start [sample_at $times $values $start]]]
    foreach t $times v $values {
        if {$t > $start && $t < $stop} {
            lappend points [list $t $v]
        }
    }
    lappend points [list $stop [sample_at $times $values $stop]]
    return $points
}

# amplitude of one tone over a window of whole periods
# The samples need not be uniform: the product with cos and sin is integrated
# by the trapezoid rule between the simulator's own time points.
proc measure::dft_amplitude {times values frequency start stop} {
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
    return [expr {2.0 / $span * hypot($real, $imaginary)}]
}

# time-weighted mean over a window
proc measure::mean {times values start stop} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: times and values differ in length or are too short"
    }
    if {$stop <= $start || $start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "measure: window $start to $stop lies outside the waveform"
    }
    set points [window_points $times $values $start $stop]
    set area 0.0
    set previous [lindex $points 0]
    foreach point [lrange $points 1 end] {
        lassign $previous ta va
        lassign $point tb vb
        set area [expr {$area + 0.5 * ($tb - $ta) * ($va + $vb)}]
        set previous $point
    }
    return [expr {$area / ($stop - $start)}]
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
