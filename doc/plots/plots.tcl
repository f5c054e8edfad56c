# datasheet plots from the run folders that make datasheet copies out of signoff
# usage: tclsh doc/plots/plots.tcl RUNS OUTPUT
set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname $here]] tools measure.tcl]

set corners {typical slow_cold fast_hot}

proc folder {bench corner} {
    global runs
    set path [file join $runs $bench $corner]
    if {![file isdirectory $path]} {
        error "$path is missing"
    }
    return $path
}

proc read_text {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# a corner setting as the run's own netlist or header gives it
proc setting {path pattern} {
    if {![regexp -line -nocase $pattern [read_text $path] -> value] || ![string is double -strict $value]} {
        error "$path gives no setting matching '$pattern'"
    }
    return $value
}

proc figure {bench corner name} {
    return [measure::logged [file join [folder $bench $corner] command.log] $name]
}

proc write_table {path rows} {
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

proc draw {script data output} {
    global here
    file delete $output
    # gnuplot only warns on a file with no points, so any message fails the plot
    set said [exec gnuplot -e "data='$data'; output='$output'" [file join $here $script] 2>@1]
    if {$said ne ""} {
        error "gnuplot on $script: $said"
    }
    if {![file exists $output] || [file size $output] == 0} {
        error "gnuplot wrote no $output"
    }
}

# one figure of the band bench, a row a channel and a column a corner
proc band_table {channels name path} {
    global corners
    set rows {}
    foreach channel $channels {
        set row [list [expr {$channel / 1e3}]]
        foreach corner $corners {
            lappend row [figure band $corner ${name}_${channel}_db]
        }
        lappend rows $row
    }
    write_table $path $rows
}

# conversion gain over the band
proc band_plot {work} {
    global corners
    set channels {}
    foreach corner $corners {
        set found [regexp -all -inline -line {^gain_(\d{4})_db = } [read_text [file join [folder band $corner] command.log]]]
        set megahertz {}
        foreach {line value} $found {
            lappend megahertz $value
        }
        if {[llength $megahertz] < 5} {
            error "band at $corner gives [llength $megahertz] channels, at least 5 wanted"
        }
        if {$channels eq ""} {
            set channels $megahertz
        } elseif {$megahertz ne $channels} {
            error "band at $corner gives channels $megahertz, typical gives $channels"
        }
    }
    band_table $channels gain [file join $work band.dat]
    draw gain_band.gp [file join $work band.dat] [file join $work gain_band.png]
    band_table $channels irr [file join $work irr.dat]
    draw irr_band.gp [file join $work irr.dat] [file join $work irr_band.png]
}

# s11 in both gain modes and noise figure over the band
proc lna_plot {work} {
    global corners
    set files {}
    foreach corner $corners {
        set path [folder lna_ac $corner]
        set temperature [setting [file join $path run.sp] {^\.temp\s+(\S+)}]
        set high [measure::read_columns [file join $path lna_zin_hg.txt] 3]
        set low [measure::read_columns [file join $path lna_zin_lg.txt] 3]
        set noise [measure::read_columns [file join $path lna_inoise_hg.txt] 2]
        if {[llength $high] != [llength $low] || [llength $high] != [llength $noise]} {
            error "lna_ac at $corner: the impedance and noise files differ in length"
        }
        set rows {}
        foreach a $high b $low c $noise {
            lassign $a frequency real imaginary
            if {[lindex $b 0] != $frequency || [lindex $c 0] != $frequency} {
                error "lna_ac at $corner: the files do not share the frequency $frequency"
            }
            lappend rows [list [expr {$frequency / 1e9}] \
                [measure::s11_db $real $imaginary] \
                [measure::s11_db [lindex $b 1] [lindex $b 2]] \
                [measure::nf_290_db [lindex $c 1] $temperature]]
        }
        write_table [file join $work lna_$corner.dat] $rows
    }
    draw s11.gp [file join $work lna] [file join $work s11.png]
    draw nf.gp [file join $work lna] [file join $work nf.png]
}

# gain against trim code, with the closed loop's code
proc trim_plot {work} {
    set rows {}
    for {set code 0} {$code < 16} {incr code} {
        lappend rows [list $code [figure trim typical gain_code${code}_db]]
    }
    write_table [file join $work trim.dat] $rows
    set code [figure calibration typical code]
    set gain [figure calibration typical gain_db]
    set reference [expr {$gain - [figure calibration typical gain_error_db]}]
    if {$code != round($code) || $code < 0 || $code > 15} {
        error "calibration gives code $code"
    }
    write_table [file join $work loop.dat] [list [list [expr {int($code)}] $gain $reference]]
    draw gain_trim.gp [file join $work] [file join $work gain_trim.png]
}

# closed-loop waveforms, the code decoded from the trim pins
proc calibration_plot {work} {
    set path [folder calibration typical]
    set vdd [setting [file join $path header.spice] {^\.param\s+vdd\s*=\s*(\S+)}]
    lassign [measure::waveforms [file join $path calibration.txt] 7] times if_diff ifq_diff done trim0 trim1 trim2 trim3
    lassign [measure::waveforms [file join $path calibration_detector.txt] 3] detector_times det det_ref cmp
    if {$detector_times ne $times} {
        error "calibration.txt and calibration_detector.txt have different time points"
    }
    set rows {}
    foreach t $times a $det b $det_ref level $done bit0 $trim0 bit1 $trim1 bit2 $trim2 bit3 $trim3 {
        set code 0
        foreach bit [list $bit0 $bit1 $bit2 $bit3] weight {1 2 4 8} {
            if {$bit > $vdd / 2} {
                incr code $weight
            }
        }
        lappend rows [list [expr {$t * 1e6}] [expr {$a * 1e3}] [expr {$b * 1e3}] $code [expr {$level > $vdd / 2}]]
    }
    write_table [file join $work calibration.dat] $rows
    draw calibration.gp [file join $work calibration.dat] [file join $work calibration.png]
}

if {[catch {
    if {[llength $argv] != 2} {
        error "usage: tclsh doc/plots/plots.tcl RUNS OUTPUT"
    }
    lassign $argv runs output
    set work [file join $runs plot]
    file mkdir $work
    band_plot $work
    lna_plot $work
    trim_plot $work
    calibration_plot $work

    # the plots replace the committed ones only once every plot is drawn
    foreach name {gain_band irr_band s11 nf gain_trim calibration} {
        file copy -force [file join $work $name.png] [file join $output $name.png]
    }
} message]} {
    puts stderr "plots: $message"
    exit 1
}
