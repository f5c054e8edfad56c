# block characterisation for the real-number model, at the run's process, supply and
# mismatch sample and at a temperature of its own. every block is fed from the bias cell.
# needs benches/testbench.tcl

namespace eval characterise {
    variable emf_low 0.01
    variable emf_high 0.0316
    variable rf 2.442e9
    variable band {2.412e9 2.442e9 2.484e9}
    # the one code of the gain transient; the code deck carries it to the others
    variable gain_code 8
    # 56.1 mV a side at the 21 dB target, raised by half a mid-code trim step
    variable reference 0.0571
    # 12 ps steps at reltol 3e-3 read the gains within 0.01 dB of 20 ps steps at the default
    # tolerance, in 0.7 of the time
    variable step 12e-12
    # the receiver settles within 100 ns of its lo starting, so the low tone is read from
    # 100 ns. the full form then steps to the high tone and reads it after 20 ns.
    variable window 100e-9
    variable low_start 100e-9
    variable level_time 200e-9
    variable high_start 220e-9
    variable stops {full 320e-9 short 200e-9 level 200e-9}
    variable bit 500e-9
    # detector deck: the receiver's code, and the common-mode current step into each if output
    variable detector_code 8
    variable common_current 10e-6
    variable codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    # lo held static: buffer inputs high on these phases, low on the rest, so that pair a of
    # the i half conducts through lo0 and lo90 and pair a of the q half through lo45 and lo135
    variable phases_on {0 45 90 135}
}

# whole receiver at the gain code, so that the mixer is switched by its own buffers and loaded
# by the lna tank, and the if stage drives the detector. the full form raises the tone to the
# high level at level_time, the short form stops after the low window.
proc characterise::gain_deck {name header form} {
    variable emf_low
    variable emf_high
    variable rf
    variable reference
    variable step
    variable level_time
    variable stops
    variable gain_code
    set deck [testbench::preamble "characterisation $name" $header]
    set receiver [testbench::receiver $rf $emf_low $reference]
    if {$form eq "full"} {
        set source "vrf rf_src 0 sin(0 $emf_low $rf)"
        if {[string first $source $receiver] < 0} {
            error "characterise: the receiver's rf source is not '$source'"
        }
        set omega [expr {2.0 * acos(-1) * $rf}]
        set level "brf rf_src 0 v = ($emf_low + [expr {$emf_high - $emf_low}] * u(time - $level_time)) * sin($omega * time)"
        set receiver [string map [list $source $level] $receiver]
    }
    append deck $receiver
    append deck [testbench::code_pins $gain_code]
    append deck [testbench::logic_pin hg "dc {vdd}"]
    append deck [testbench::logic_pin det_rst "dc 0"]
    append deck [testbench::logic_pin strobe "dc 0"]
    append deck [testbench::logic_pin test_en "dc 0"]
    append deck [testbench::transient "v(xdut.lna_out) v(xdut.mix_ip) v(xdut.mix_in)" {reltol=3e-3} \
        [dict get $stops $form] $step \
        [list "$name.txt if_diff v(xdut.lna_out) v(xdut.mix_ip) v(xdut.mix_in) v(if_p) v(if_n)"]]
    return $deck
}

# lna gain over the band from ac, lo held static, relative to the centre
proc characterise::band_deck {name header} {
    variable band
    set deck [testbench::preamble "characterisation $name" $header]
    set lines {}
    lappend lines "vsupply vdd 0 {vdd}"
    lappend lines "vsrc emf 0 dc 0 ac 1"
    lappend lines "rsrc emf rf_in 50"
    foreach phase $testbench::phases {
        lappend lines "rlo$phase lo_in$phase 0 50"
    }
    lappend lines "rload if_p if_n 5k" "cload if_p if_n 2p"
    lappend lines "rloadq ifq_p ifq_n 5k" "cloadq ifq_p ifq_n 2p"
    lappend lines "rrefp cal_refp 0 50" "rrefn cal_refn 0 50"
    lappend lines "ratest atest 0 1meg" "catest atest 0 10p"
    lappend lines [testbench::instance]
    append deck [join $lines \n]\n
    append deck [testbench::code_pins 8]
    append deck [testbench::idle_pins]
    append deck [join [list ".control" "set num_threads=1" \
        "save v(xdut.lna_out)" \
        "ac lin 13 [lindex $band 0] [lindex $band end]" \
        "let gain = mag(v(xdut.lna_out))" \
        "wrdata $name.txt gain" ".endc" ".end"] \n]
    return $deck
}

proc characterise::require_extraction {} {
    global env
    set netlist [open $env(SIGNOFF_NETLIST) r]
    set text [read $netlist]
    close $netlist
    foreach net {mixer_0.gi lo0 lo180 lobuf_0.a0 lobuf_0.a315} {
        if {![regexp "\\s[string map {. \\.} $net]\\s" $text]} {
            error "characterise: $env(SIGNOFF_NETLIST) has no net $net, so the core is not the merged extraction"
        }
    }
}

proc characterise::held_lo {} {
    variable phases_on
    return [testbench::held_lo $phases_on]
}

# whole receiver, first instance as in the other decks, with the lo held static. at every
# code: the operating point (if common mode, lo levels) and a one-point ac at the if with a
# current into the i rf gate, for the small-signal gains of the mixer and the if stage
proc characterise::code_deck {name header} {
    variable codes
    require_extraction

    set deck [testbench::preamble "characterisation $name" $header]
    set lines [testbench::at_rest]
    lappend lines {*}[held_lo]
    lappend lines "iinject 0 xdut.xcore.mixer_0.gi dc 0 ac 1u"
    append deck [join $lines \n]\n
    append deck [testbench::code_pins 0]
    append deck [testbench::idle_pins]

    set lo_saves [lmap phase $testbench::phases {string cat "v(xdut.xcore.lo$phase)"}]
    # the code sources are altered without a reset, which keeps the sample's draws. every
    # operating point here needs gmin stepping, so the direct attempt is skipped, and the
    # ac's own operating point is kept (plot opN at the Nth code) instead of a second one.
    set lines [list ".control" "set num_threads=1" "option noopiter" "option keepopinfo" \
        "save v(vdd) v(if_p) v(if_n) v(xdut.mix_ip) v(xdut.mix_in) v(xdut.xcore.mixer_0.gi) [join $lo_saves]" \
        "setplot new" "set table = \$curplot"]
    set columns {mixer stage common}
    foreach phase $testbench::phases {
        lappend columns lo$phase
    }
    foreach column $columns {
        lappend lines "let table_$column = vector(16) * 0"
    }
    lappend lines "let supply = @vsupply\[dc\]" "set supply = \$&supply" "foreach code $codes"
    foreach bit {0 1 2 3} {
        lappend lines "  let level = floor(\$code / [expr {1 << $bit}]) % 2 * \$supply" \
            "  alter vtrim${bit}_src dc = \$&level"
    }
    lappend lines "  ac lin 1 $testbench::if_frequency $testbench::if_frequency" \
        "  let mixer = mag(v(xdut.mix_ip) - v(xdut.mix_in)) / mag(v(xdut.xcore.mixer_0.gi))" \
        "  let stage = mag(v(if_p) - v(if_n)) / mag(v(xdut.mix_ip) - v(xdut.mix_in))" \
        "  set point = \$curplot" "  setplot \$table" \
        "  let table_mixer\[\$code\] = {\$point}.mixer" "  let table_stage\[\$code\] = {\$point}.stage" \
        "  let count = \$code + 1" "  setplot op\$&count" \
        "  let common = (v(if_p) + v(if_n)) / 2"
    foreach phase $testbench::phases {
        lappend lines "  let lo$phase = v(xdut.xcore.lo$phase) / v(vdd)"
    }
    lappend lines "  set point = \$curplot" "  setplot \$table"
    foreach column [lrange $columns 2 end] {
        lappend lines "  let table_$column\[\$code\] = {\$point}.$column"
    }
    lappend lines "end" \
        "setplot \$table" "let code = vector(16)" "setscale code" \
        "wrdata $name.txt [lmap column $columns {string cat table_$column}]" ".endc" ".end"
    append deck [join $lines \n]
    return $deck
}

# ngspice draws mismatch in the order the netlist expands, so the detector is read inside the
# whole receiver, first instance as in the closed loop, to carry the loop's own draws
proc characterise::detector_deck {name header} {
    variable reference
    variable bit
    variable detector_code
    variable common_current
    require_extraction
    set deck [testbench::preamble "characterisation $name" $header]
    set frequency $testbench::if_frequency
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set lines {}
    lappend lines ".param tone=0 force=1e12 offset_level=0.8"
    lappend lines "vsupply vdd 0 {vdd}"
    lappend lines "rrf rf_in 0 50"
    foreach phase $testbench::phases {
        lappend lines "rlo$phase lo_in$phase 0 50"
    }
    lappend lines "rload if_p if_n 5k" "cload if_p if_n 2p"
    lappend lines "rloadq ifq_p ifq_n 5k" "cloadq ifq_p ifq_n 2p"
    lappend lines "vrefp refp_src 0 sin(0 $reference $frequency)" "rrefp refp_src cal_refp 50"
    lappend lines "vrefn refn_src 0 sin(0 $reference $frequency 0 0 180)" "rrefn refn_src cal_refn 50"
    lappend lines "ratest atest 0 1meg" "catest atest 0 10p"
    lappend lines "ccmp cmp 0 5f"
    lappend lines [testbench::instance]

    # lo held with one switch path of each mixer half on, so that the mixer draws its own
    # current and the if stages sit at their running operating point at every corner
    lappend lines {*}[held_lo]

    # if tone level and common mode by bit, each bit starting at a code change
    set first [expr {2 * $bit - $bit / 8.0}]
    set one_db [expr {pow(10, 1 / 20.0) - 1}]
    set gain_expression "1 + $one_db * u(time - [expr {$first + $bit}]) - $one_db * u(time - [expr {$first + 3 * $bit}])"
    set cm_expression "$common_current * u(time - [expr {$first + 4 * $bit}])"

    # currents leave the if stages at their own operating point and output impedance. the ac
    # run gives the tone current for the reference level a side, and the q outputs carry the
    # same tone 90 degrees ahead, into their own load and the q copy of the rectifier
    lappend lines "iac_p 0 if_p dc 0 ac 1" "iac_n 0 if_n dc 0 ac 1 180"
    lappend lines "bif_p 0 if_p i = $cm_expression + {tone} * ($gain_expression) * sin($omega * time)"
    lappend lines "bif_n 0 if_n i = $cm_expression - {tone} * ($gain_expression) * sin($omega * time)"
    lappend lines "bifq_p 0 ifq_p i = $cm_expression + {tone} * ($gain_expression) * cos($omega * time)"
    lappend lines "bifq_n 0 ifq_n i = $cm_expression - {tone} * ($gain_expression) * cos($omega * time)"

    # comparator inputs, held only for the offset sweep
    lappend lines "rforce_det xdut.det force_det {force}" "rforce_ref xdut.det_ref force_ref {force}"
    lappend lines "vlevel force_ref 0 dc {offset_level}" "vdifference force_det force_ref dc 0"

    # logic as the search drives it
    append deck [join $lines \n]\n
    append deck [testbench::code_pins $detector_code]
    append deck [testbench::logic_pin hg "dc {vdd}"]
    append deck [testbench::logic_pin test_en "dc 0"]
    set lines {}
    set reset_start [expr {$first + $bit / 8.0}]
    set strobe_start [expr {$first + 7 * $bit / 8.0}]
    lappend lines "vrst rst_src 0 pulse(0 {vdd} $reset_start 100p 100p [expr {$bit / 8.0}] $bit)"
    lappend lines "vstrobe strobe_src 0 pulse(0 {vdd} $strobe_start 100p 100p [expr {$bit / 4.0}] $bit)"
    lappend lines "rrst rst_src det_rst 100" "rstrobe strobe_src strobe 100"
    set stop [expr {$first + 5 * $bit}]
    set settle [expr {$first + $bit / 2.0}]
    lappend lines ".control" "set num_threads=1"
    lappend lines "save v(xdut.det) v(xdut.det_ref) v(if_p) v(if_n) v(xdut.xcmp.amp_det) v(xdut.xcmp.amp_ref)"
    lappend lines "ac lin 1 $frequency $frequency"
    lappend lines "let side = mag(v(if_p) - v(if_n)) / 2"
    lappend lines "let drive = $reference / side"
    lappend lines "alterparam tone = \$&drive"
    lappend lines "reset"
    lappend lines "tran 0.5n $stop"
    lappend lines "let if_side = (v(if_p) - v(if_n)) / 2"
    lappend lines "let if_common = (v(if_p) + v(if_n)) / 2"
    lappend lines "wrdata $name.txt v(xdut.det) v(xdut.det_ref) if_side if_common"
    lappend lines "meas tran det_level avg v(xdut.det_ref) from=$settle to=$stop"
    lappend lines "alterparam offset_level = \$&det_level"
    lappend lines "alterparam force = 1"
    lappend lines "reset"
    lappend lines "dc vdifference -2m 2m 0.1m"
    lappend lines "let stage = v(xdut.xcmp.amp_det) - v(xdut.xcmp.amp_ref)"
    lappend lines "wrdata ${name}_offset.txt stage"
    lappend lines ".endc" ".end"
    append deck [join $lines \n]
    return $deck
}

# decision times of the detector deck's bits 1 to 5, 1 ns before each strobe
proc characterise::decision_times {} {
    variable bit
    set first [expr {2 * $bit - $bit / 8.0}]
    set times {}
    for {set index 0} {$index < 5} {incr index} {
        lappend times [expr {$first + ($index + 7 / 8.0) * $bit - 1e-9}]
    }
    return $times
}

# if tone at the detector input in bits 1 and 3, in dB over the reference, over three
# periods after the reset
proc characterise::detector_levels {times if_side} {
    variable bit
    variable reference
    set first [expr {2 * $bit - $bit / 8.0}]
    set levels {}
    foreach index {0 2} {
        set start [expr {$first + $index * $bit + 130e-9}]
        set amplitude [measure::dft_amplitude $times $if_side $testbench::if_frequency $start [expr {$start + 300e-9}]]
        lappend levels [measure::db20 [expr {$amplitude / $reference}]]
    }
    return $levels
}

# step of the if common mode into bit 4, from the same windows of bits 3 and 4
proc characterise::detector_common_step {times if_common} {
    variable bit
    set first [expr {2 * $bit - $bit / 8.0}]
    set means {}
    foreach index {3 4} {
        set start [expr {$first + $index * $bit + 130e-9}]
        lappend means [measure::mean $times $if_common $start [expr {$start + 300e-9}]]
    }
    return [expr {[lindex $means 1] - [lindex $means 0]}]
}

# block gains over one window: lna (rf over emf), mixer (if over rf), if stage, and the
# if common mode
proc characterise::window_gains {times if_diff lna mix if_p if_n start emf} {
    variable rf
    variable window
    set stop [expr {$start + $window}]
    set rf_stop [expr {$start + floor($window * $rf) / $rf}]
    if {$stop > [lindex $times end]} {
        error [format "characterise: the gain transient ends before its window from %.0f ns" [expr {$start * 1e9}]]
    }
    set lna_amplitude [measure::dft_amplitude $times $lna $rf $start $rf_stop]
    set mix_amplitude [measure::dft_amplitude $times $mix $testbench::if_frequency $start $stop]
    set if_amplitude [measure::dft_amplitude $times $if_diff $testbench::if_frequency $start $stop]
    set common {}
    foreach p $if_p n $if_n {
        lappend common [expr {($p + $n) / 2.0}]
    }
    set common_mode [measure::mean $times $common $start $stop]
    return [list \
        lna [expr {$lna_amplitude / $emf}] \
        mixer [expr {$mix_amplitude / $lna_amplitude}] \
        if [expr {$if_amplitude / $mix_amplitude}] \
        lna_input $emf mixer_input $lna_amplitude if_input $mix_amplitude \
        common_mode $common_mode]
}

# cubic a of y = g x (1 - a x^2) from the gains g1 and g2 at input amplitudes x1 and x2
proc characterise::cubic {x1 g1 x2 g2} {
    return [expr {($g1 - $g2) / ($g1 * $x2 * $x2 - $g2 * $x1 * $x1)}]
}

# a parameter file as a dict
proc characterise::read_parameters {path} {
    if {![file exists $path]} {
        error "characterise: $path is missing"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set values [dict create]
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "characterise: $path holds '$line', not a name and a number"
        }
        dict set values {*}$line
    }
    return $values
}
# zero crossing of a monotonic dc sweep
proc characterise::crossing {rows} {
    set previous ""
    foreach row $rows {
        lassign $row x y
        if {$previous ne ""} {
            lassign $previous x0 y0
            if {($y0 <= 0 && $y > 0) || ($y0 >= 0 && $y < 0)} {
                return [expr {$x0 - $y0 * ($x - $x0) / ($y - $y0)}]
            }
        }
        set previous $row
    }
    error "characterise: the offset sweep never crosses zero"
}

# detector and comparator parameters from the detector deck's two files
proc characterise::detector_parameters {tag} {
    global env
    set base [file join $env(SIGNOFF_DIR) model_detector_$tag]
    lassign [testbench::waveforms $base.txt 4] times det det_ref if_side if_common
    set difference {}
    foreach a $det b $det_ref {
        lappend difference [expr {$a - $b}]
    }
    set readings {}
    foreach t [decision_times] {
        if {$t > [lindex $times end]} {
            error "characterise: [file tail $base].txt ends before the decision at $t s"
        }
        lappend readings [measure::sample_at $times $difference $t]
    }
    lassign $readings d_equal d_up d_high d_down d_step
    lassign [detector_levels $times $if_side] level_equal level_high
    if {abs($level_equal) > 0.5} {
        error [format "characterise: the detector's if tone lies %.3f dB from the reference" $level_equal]
    }
    set step [expr {$level_high - $level_equal}]
    if {abs($step - 1.0) > 0.05} {
        error [format "characterise: the detector's if tone steps by %.3f dB, not 1 dB" $step]
    }
    set slope [expr {($d_high - $d_equal) / $step}]
    if {$slope <= 0} {
        error [format "characterise: the detector reads %.3g V for 1 dB more if, so it has no slope" $slope]
    }
    set balance [expr {$d_equal - $slope * $level_equal}]
    set memory [expr {(($d_high - $d_up) + ($d_down - $d_equal)) / 2.0 / $step}]
    set common_step [detector_common_step $times $if_common]
    if {abs($common_step) < 2e-3} {
        error [format "characterise: the if common mode steps by %.3g V, too little for the detector's response" $common_step]
    }
    set common_gain [expr {($d_step - $d_equal) / $common_step}]
    set rows [measure::read_columns ${base}_offset.txt 2]
    set offset [expr {-[crossing $rows]}]

    return [dict create detector_slope $slope detector_balance $balance detector_memory $memory \
        detector_common_gain $common_gain comparator_offset $offset]
}

# the stage cubics of a full characterisation and the temperature they were measured at
proc characterise::carried_cubics {path} {
    set values [read_parameters $path]
    set carried [dict create]
    foreach name {lna_cubic mixer_cubic if_cubic cubic_temperature} {
        if {![dict exists $values $name]} {
            error "characterise: $path holds no $name"
        }
        dict set carried $name [dict get $values $name]
    }
    return $carried
}

# runs every deck at one temperature, one after another, and returns what finish needs. a
# characterisation that only evaluates the gain leaves the detector out. the short form reads
# the gain at the low tone alone and carries the cubics from the search file. the level form
# reads the same window and writes no compression, for benches that read the gain at the low
# tone only.
proc characterise::start {temp {detector 1} {form full} {search ""}} {
    if {$form ni {full short level}} {
        error "characterise: form '$form', full, short or level wanted"
    }
    if {$form eq "short" && ![file exists $search]} {
        error "characterise: a short characterisation needs the search file for its cubics, '$search' is missing"
    }
    foreach {name deck} [decks $temp $detector $form] {
        testbench::run $name $deck
    }
    return [list $temp $detector $form $search]
}

proc characterise::run {temp {detector 1} {form full} {search ""}} {
    return [finish [start $temp $detector $form $search]]
}

proc characterise::decks {temp detector form} {
    set tag [string map {- m} $temp]
    set header [testbench::header_at $temp]
    set decks {}
    lappend decks model_code_$tag [code_deck model_code_$tag $header]
    lappend decks model_band_$tag [band_deck model_band_$tag $header]
    lappend decks model_gain_$tag [gain_deck model_gain_$tag $header $form]
    if {$detector} {
        lappend decks model_detector_$tag [detector_deck model_detector_$tag $header]
    }
    return $decks
}

# reads the decks and writes the parameter file; returns its path
proc characterise::finish {token} {
    global env
    variable band
    variable emf_low
    variable emf_high
    variable low_start
    variable high_start
    variable gain_code
    variable codes
    variable phases_on
    lassign $token temp detector form search
    set tag [string map {- m} $temp]
    set folder $env(SIGNOFF_DIR)

    # gains at the low tone, and at the high tone in the full form
    lassign [testbench::waveforms [file join $folder model_gain_$tag.txt] 6] times if_diff lna mix_p mix_n if_p if_n
    set mix [lmap p $mix_p n $mix_n {expr {$p - $n}}]
    set low [window_gains $times $if_diff $lna $mix $if_p $if_n $low_start $emf_low]
    if {$form eq "full"} {
        set high [window_gains $times $if_diff $lna $mix $if_p $if_n $high_start $emf_high]
        foreach stage {lna mixer if} {
            set cubic($stage) [cubic [dict get $low ${stage}_input] [dict get $low $stage] \
                [dict get $high ${stage}_input] [dict get $high $stage]]
        }
        set cubic_temperature $temp
    } elseif {$form eq "level"} {
        foreach stage {lna mixer if} {
            set cubic($stage) 0.0
        }
        set cubic_temperature $temp
    } else {
        set carried [carried_cubics $search]
        foreach stage {lna mixer if} {
            set cubic($stage) [dict get $carried ${stage}_cubic]
        }
        set cubic_temperature [dict get $carried cubic_temperature]
    }

    # band, relative to the centre
    set rows [measure::read_columns [file join $folder model_band_$tag.txt] 2]
    if {[llength $rows] != 13 || abs([lindex $rows 5 0] - [lindex $band 1]) > 1e3} {
        error "characterise: model_band_$tag.txt does not hold the 13 band points"
    }
    set centre [lindex $rows 5 1]
    set band_low [measure::db20 [expr {[lindex $rows 0 1] / $centre}]]
    set band_high [measure::db20 [expr {[lindex $rows 12 1] / $centre}]]

    # small-signal gains and if common mode at every code, lo held static
    set columns [testbench::waveforms [file join $folder model_code_$tag.txt] 11]
    lassign $columns code_axis mixer_ac if_ac op_common
    set lo_levels [lrange $columns 4 end]
    if {[llength $code_axis] != 16} {
        error "characterise: model_code_$tag.txt holds [llength $code_axis] codes, 16 wanted"
    }
    foreach code $codes mixer $mixer_ac stage $if_ac {
        if {!($mixer > 0.1 && $stage > 0.1)} {
            error "characterise: model_code_$tag.txt gives no mixer or if gain at code $code"
        }
    }
    foreach phase $testbench::phases levels $lo_levels {
        foreach code $codes level $levels {
            if {$phase in $phases_on ? $level < 0.95 : $level > 0.05} {
                error [format "characterise: lo%d stands at %.2f of vdd at code %d with the lo held" $phase $level $code]
            }
        }
    }

    if {$detector} {
        set detector_figures [detector_parameters $tag]
    }

    set path [file join $folder model_$tag.par]
    set handle [open $path w]
    puts $handle "# written by model/characterise.tcl"
    if {$form eq "short"} {
        puts $handle "# cubics carried from [file tail $search]"
    } elseif {$form eq "level"} {
        puts $handle "# one tone level, so no compression is measured and the cubics are zero"
    }
    puts $handle "temperature $temp"
    puts $handle "gain_code $gain_code"
    puts $handle "emf $emf_low"
    foreach stage {lna mixer if} {
        puts $handle [format "%s_gain %.6g" $stage [dict get $low $stage]]
    }
    puts $handle [format "common_mode %.6g" [dict get $low common_mode]]
    puts $handle "cubic_temperature $cubic_temperature"
    foreach stage {lna mixer if} {
        puts $handle [format "%s_cubic %.6g" $stage $cubic($stage)]
    }
    puts $handle [format "band_low_db %.4f" $band_low]
    puts $handle [format "band_high_db %.4f" $band_high]
    foreach code $codes mixer $mixer_ac stage $if_ac common $op_common {
        puts $handle [format "ac_mixer_%d %.6g" $code $mixer]
        puts $handle [format "ac_if_%d %.6g" $code $stage]
        puts $handle [format "op_common_mode_%d %.6g" $code $common]
    }
    if {$detector} {
        dict for {name value} $detector_figures {
            puts $handle [format "%s %.6g" $name $value]
        }
    }
    close $handle
    return $path
}
