# block characterisation for the real-number model, at the run's process, supply and
# mismatch sample and at a temperature of its own. every block is fed from the bias cell.
# needs benches/testbench.tcl

namespace eval characterise {
    variable emf_low 0.01
    variable emf_high 0.0316
    variable rf 2.442e9
    variable band {2.412e9 2.442e9 2.484e9}
    variable low_code 4
    variable high_code 12
    # 56.1 mV a side at the 21 dB target, raised by half a mid-code trim step
    variable reference 0.0571
    # 12 ps steps at reltol 3e-3 read the gains within 0.01 dB of 20 ps steps at the default
    # tolerance, in 0.7 of the time
    variable step 12e-12
    # each code starts from its own operating point, so no code step has to settle. the mixer
    # output common mode still settles for about 300 ns, so the low tone is read from 180 ns
    variable level_time 280e-9
    variable stop 400e-9
    variable windows {low 180e-9 low_high 300e-9 mid 180e-9 high 300e-9}
    variable bit 500e-9
    # detector deck: the receiver's code, and the common-mode current step into each if output
    variable detector_code 8
    variable common_current 10e-6
}

# whole receiver at one code, so that the mixer is switched by its own buffers and loaded by
# the lna tank, and the if stage drives the detector; the tone rises to the high level at
# level_time
proc characterise::gain_deck {name header code} {
    variable emf_low
    variable emf_high
    variable rf
    variable reference
    variable step
    variable level_time
    variable stop
    set deck [testbench::preamble "characterisation $name" $header]
    set receiver [testbench::receiver $rf $emf_low $reference]
    set source "vrf rf_src 0 sin(0 $emf_low $rf)"
    if {[string first $source $receiver] < 0} {
        error "characterise: the receiver's rf source is not '$source'"
    }
    set omega [expr {2.0 * acos(-1) * $rf}]
    set level "brf rf_src 0 v = ($emf_low + [expr {$emf_high - $emf_low}] * u(time - $level_time)) * sin($omega * time)"
    set receiver [string map [list $source $level] $receiver]
    append deck $receiver
    append deck [testbench::code_pins $code]
    append deck [testbench::logic_pin hg "dc {vdd}"]
    append deck [testbench::logic_pin det_rst "dc 0"]
    append deck [testbench::logic_pin strobe "dc 0"]
    append deck [testbench::logic_pin test_en "dc 0"]
    append deck [testbench::transient "v(xdut.lna_out) v(xdut.mix_ip) v(xdut.mix_in)" {reltol=3e-3} $stop $step \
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
    foreach {net level} {hg "{vdd}" det_rst 0 strobe 0 test_en 0} {
        append deck [testbench::logic_pin $net "dc $level"]
    }
    append deck [join [list ".control" "set num_threads=1" \
        "save v(xdut.lna_out)" \
        "ac lin 13 [lindex $band 0] [lindex $band end]" \
        "let gain = mag(v(xdut.lna_out))" \
        "wrdata $name.txt gain" ".endc" ".end"] \n]
    return $deck
}

# trimmed branch currents of the bias cell at every code, into diode loads
proc characterise::trim_deck {name header} {
    set deck [testbench::preamble "characterisation $name" $header]
    set lines {}
    lappend lines ".param code0=0 code1=0 code2=0 code3=0"
    lappend lines "vsupply vdd 0 {vdd}"
    lappend lines "xbias vdd 0 t0 t1 t2 t3 lna mix if comp ifq compq det cmp bias"
    lappend lines ".nodeset v(xbias.vn)=0.75"
    foreach bit {0 1 2 3} {
        lappend lines "vt$bit t${bit}s 0 dc {code$bit*vdd}" "rt$bit t${bit}s t$bit 1k"
    }
    lappend lines "vamix mix mixd 0" "vaif if ifd 0"
    foreach {net width} {mixd 10 ifd 10 lna 10 comp 10 ifq 10 compq 10 det 5 cmp 5} {
        set area [format %.3g [expr {0.29 * $width}]]
        set perimeter [format %.3g [expr {2 * $width + 0.58}]]
        lappend lines "xload_$net $net $net 0 0 sky130_fd_pr__nfet_01v8 w=$width l=2 nf=1 ad=$area as=$area pd=$perimeter ps=$perimeter"
    }
    lappend lines ".control" "set num_threads=1" "setplot new" "set table = \$curplot" \
        "let imix = vector(16) * 0" "let iif = vector(16) * 0" \
        "foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15" \
        "  let bit0 = \$code % 2" "  let bit1 = floor(\$code / 2) % 2" \
        "  let bit2 = floor(\$code / 4) % 2" "  let bit3 = floor(\$code / 8) % 2" \
        "  alterparam code0 = \$&bit0" "  alterparam code1 = \$&bit1" \
        "  alterparam code2 = \$&bit2" "  alterparam code3 = \$&bit3" \
        "  reset" "  op" \
        "  let mixer = i(vamix)" "  let stage = i(vaif)" \
        "  set point = \$curplot" "  setplot \$table" \
        "  let imix\[\$code\] = {\$point}.mixer" "  let iif\[\$code\] = {\$point}.stage" \
        "  setplot \$point" "end" \
        "setplot \$table" "let code = vector(16)" "setscale code" \
        "wrdata $name.txt imix iif" ".endc" ".end"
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
    set stop [expr {$start + 100e-9}]
    set rf_stop [expr {$start + floor(100e-9 * $rf) / $rf}]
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
        input $lna_amplitude mix $mix_amplitude \
        common_mode $common_mode]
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

# launches every deck at one temperature side by side and returns what finish needs.
# a characterisation that only evaluates the gain leaves the detector out.
proc characterise::start {temp {detector 1}} {
    set runs {}
    foreach {name deck} [decks $temp $detector] {
        lappend runs [testbench::launch $name $deck]
    }
    return [list $temp $detector $runs]
}

# the same decks one after another, for benches that signoff runs many at a time
proc characterise::run {temp {detector 1}} {
    foreach {name deck} [decks $temp $detector] {
        testbench::run $name $deck
    }
    return [finish [list $temp $detector {}]]
}

proc characterise::decks {temp detector} {
    variable low_code
    variable high_code
    set tag [string map {- m} $temp]
    set header [testbench::header_at $temp]

    set decks {}
    set parts {gain_low gain_high band trim}
    if {$detector} {
        lappend parts detector
    }
    foreach part $parts {
        set name model_${part}_$tag
        switch -- $part {
            gain_low { lappend decks $name [gain_deck $name $header $low_code] }
            gain_high { lappend decks $name [gain_deck $name $header $high_code] }
            detector { lappend decks $name [detector_deck $name $header] }
            default { lappend decks $name [${part}_deck $name $header] }
        }
    }
    return $decks
}

# waits for the decks, reads them and writes the parameter file; returns its path
proc characterise::finish {token} {
    global env
    variable band
    variable emf_low
    variable emf_high
    variable windows
    variable low_code
    variable high_code
    lassign $token temp detector runs
    set tag [string map {- m} $temp]
    foreach run $runs {
        testbench::finish $run
    }

    # gain windows
    foreach {window at} $windows {
        set part [expr {$window in {low low_high} ? "gain_low" : "gain_high"}]
        if {![info exists waves($part)]} {
            set waves($part) [testbench::waveforms [file join $env(SIGNOFF_DIR) model_${part}_$tag.txt] 6]
        }
        lassign $waves($part) times if_diff lna mix_p mix_n if_p if_n
        set mix {}
        foreach p $mix_p n $mix_n {
            lappend mix [expr {$p - $n}]
        }
        set emf [expr {$window in {high low_high} ? $emf_high : $emf_low}]
        set result($window) [window_gains $times $if_diff $lna $mix $if_p $if_n $at $emf]
    }

    # band, relative to the centre
    set rows [measure::read_columns [file join $env(SIGNOFF_DIR) model_band_$tag.txt] 2]
    if {[llength $rows] != 13 || abs([lindex $rows 5 0] - [lindex $band 1]) > 1e3} {
        error "characterise: model_band_$tag.txt does not hold the 13 band points"
    }
    set centre [lindex $rows 5 1]
    set band_low [measure::db20 [expr {[lindex $rows 0 1] / $centre}]]
    set band_high [measure::db20 [expr {[lindex $rows 12 1] / $centre}]]

    # trimmed currents
    set rows [measure::read_columns [file join $env(SIGNOFF_DIR) model_trim_$tag.txt] 4]
    if {[llength $rows] != 16} {
        error "characterise: model_trim_$tag.txt holds [llength $rows] codes, 16 wanted"
    }
    set mixer_currents {}
    set if_currents {}
    foreach row $rows {
        lassign $row code mixer - stage
        if {$mixer <= 0 || $stage <= 0} {
            error "characterise: no trimmed current at code $code"
        }
        lappend mixer_currents $mixer
        lappend if_currents $stage
    }

    if {$detector} {
        set detector_figures [detector_parameters $tag]
    }

    set path [file join $env(SIGNOFF_DIR) model_$tag.par]
    set handle [open $path w]
    puts $handle "# written by model/characterise.tcl"
    puts $handle "temperature $temp"
    puts $handle "low_code $low_code"
    puts $handle "high_code $high_code"
    puts $handle "emf_low $emf_low"
    puts $handle "emf_high $emf_high"
    foreach {key window} {low low low_high low_high mid mid high high} {
        foreach quantity {lna mixer if input mix common_mode} {
            puts $handle [format "%s_%s %.6g" $quantity $key [dict get $result($window) $quantity]]
        }
    }
    puts $handle [format "band_low_db %.4f" $band_low]
    puts $handle [format "band_high_db %.4f" $band_high]
    foreach code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} mixer $mixer_currents stage $if_currents {
        puts $handle [format "mixer_current_%d %.6g" $code $mixer]
        puts $handle [format "if_current_%d %.6g" $code $stage]
    }
    if {$detector} {
        dict for {name value} $detector_figures {
            puts $handle [format "%s %.6g" $name $value]
        }
    }
    close $handle
    return $path
}
