# s11 and noise figure of the lna_ac deck, worst over the band
source [file join [file dirname [info script]] measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {![info exists env(SIGNOFF_TEMP)]} {
    puts stderr "lna_ac_post: SIGNOFF_TEMP is not set"
    exit 1
}

if {[catch {
    foreach mode {hg lg} {
        set values {}
        foreach row [measure::read_columns [file join $folder lna_zin_$mode.txt] 3] {
            lassign $row frequency real imaginary
            lappend values [measure::s11_db $real $imaginary]
        }
        set s11($mode) [measure::worst max $values]
    }
    set values {}
    foreach row [measure::read_columns [file join $folder lna_inoise_hg.txt] 2] {
        lassign $row frequency density
        lappend values [measure::nf_290_db $density $env(SIGNOFF_TEMP)]
    }
    set nf [measure::worst max $values]
} message]} {
    puts stderr "lna_ac_post: $message"
    exit 1
}

puts [format "s11_hg_db = %.3f" $s11(hg)]
puts [format "s11_lg_db = %.3f" $s11(lg)]
puts [format "nf_db = %.3f" $nf]
