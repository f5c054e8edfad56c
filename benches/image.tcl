source [file join [file dirname [file normalize [info script]]] testbench.tcl]

set emf 0.01
set rf 2.442e9
set code 8
set settle 150e-9
set window 200e-9
set reference 0.0571

proc image_deck {name tone} {
    global emf rf code reference settle window
    set deck [testbench::preamble "image $name"]
    set receiver [testbench::receiver $rf $emf $reference]
    set source "vrf rf_src 0 sin(0 $emf $rf)"
    if {[string first $source $receiver] < 0} {
        error "image: the receiver's rf source is not '$source'"
    }
    append deck [string map [list $source "vrf rf_src 0 sin(0 $emf $tone)"] $receiver]
    append deck [testbench::code_pins $code]
    append deck [testbench::logic_pin hg "dc {vdd}"]
    append deck [testbench::logic_pin det_rst "dc 0"]
    append deck [testbench::logic_pin strobe "dc 0"]
    append deck [testbench::logic_pin test_en "dc 0"]
    append deck [testbench::transient {} {} [expr {$settle + $window}] 10p [list "$name.txt if_diff ifq_diff"]]
    return $deck
}

# output of an ideal complex filter that passes the wanted sideband, a_i - j a_q
proc filtered {phasor_i phasor_q} {
    lassign $phasor_i ir ii
    lassign $phasor_q qr qi
    return [expr {hypot($ir + $qi, $ii - $qr)}]
}

if {[catch {
    testbench::require {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}
    set image [expr {2 * [testbench::lo_frequency $rf] - $testbench::if_frequency}]
    set runs {}
    foreach {name tone} [list image_wanted $rf image_image $image] {
        lappend runs [testbench::launch $name [image_deck $name $tone]]
    }
    foreach run $runs name {wanted image} {
        set base [testbench::finish $run]
        lassign [testbench::waveforms $base.txt 2] times if_diff ifq_diff
        set stop [expr {$settle + $window}]
        set phasor_i($name) [measure::dft_phasor $times $if_diff $testbench::if_frequency $settle $stop]
        set phasor_q($name) [measure::dft_phasor $times $ifq_diff $testbench::if_frequency $settle $stop]
        set output($name) [filtered $phasor_i($name) $phasor_q($name)]
    }
    set predicted [measure::iq_figures $phasor_i(wanted) $phasor_q(wanted)]
    set image_figures [measure::iq_figures $phasor_i(image) $phasor_q(image)]
    if {$output(image) == 0} {
        error "image: the filtered image is exactly zero"
    }
    set measured [measure::db20 [expr {$output(wanted) / $output(image)}]]
    puts stderr [format "wanted: gain error %.3f dB, phase error %.3f deg; image: Q %.2f deg from I's lead" \
        [dict get $predicted gain_error_db] [dict get $predicted phase_error_deg] [dict get $image_figures phase_error_deg]]
} message]} {
    puts stderr "image: $message"
    exit 1
}

puts [format "irr_predicted_db = %.2f" [dict get $predicted irr_db]]
puts [format "irr_image_tone_db = %.2f" $measured]
puts [format "image_tone_irr_db = %.2f" [dict get $image_figures irr_db]]
