# s11 of the core_ac deck, worst over the band
source [file join [file dirname [info script]] measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]

if {[catch {
    set values {}
    foreach row [measure::read_columns [file join $folder core_zin_hg.txt] 3] {
        lassign $row frequency real imaginary
        lappend values [measure::s11_db $real $imaginary]
    }
    set s11 [measure::worst max $values]
} message]} {
    puts stderr "core_ac_post: $message"
    exit 1
}

puts [format "s11_hg_db = %.3f" $s11]
