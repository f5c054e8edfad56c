# merge the parallel fingers of a flat Magic extraction into one device each,
# keeping every other device and capacitor as extracted
#   tclsh tools/merge_fingers.tcl IN OUT [NAME]
# NAME renames the subcircuit

proc parameters {words} {
    set values {}
    foreach word $words {
        if {![regexp {^([a-zA-Z_]+)=(\S+)$} $word -> key value]} {
            error "unparsed parameter '$word'"
        }
        dict set values [string tolower $key] [number $value]
    }
    return $values
}

# a spice number with its scale suffix
proc number {text} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumkg])?$} $text -> mantissa suffix]} {
        error "unparsed number '$text'"
    }
    set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9]
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {return [expr {double($mantissa)}]}
    return [expr {$mantissa * [dict get $scale $suffix]}]
}

lassign $argv input output name
if {$input eq "" || $output eq ""} {
    puts stderr "usage: tclsh tools/merge_fingers.tcl IN OUT [NAME]"
    exit 1
}

set handle [open $input]
set text [read $handle]
close $handle

# join continuation lines
set lines {}
foreach line [split $text \n] {
    if {[string match {+*} $line] && [llength $lines] > 0} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}

set kept {}
set order {}
set transistors 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] >= 6 && [string match -nocase x* [lindex $words 0]] \
            && [regexp {fet} [lindex $words 5]]} {
        lassign $words - drain gate source body model
        set values [parameters [lrange $words 6 end]]
        foreach key {w l} {
            if {![dict exists $values $key]} {error "no $key on '$line'"}
        }
        foreach key {ad as pd ps} {
            if {![dict exists $values $key]} {dict set values $key 0}
        }
        # fingers share a device whatever their drain and source orientation
        if {[string compare $drain $source] > 0} {
            lassign [list $source $drain] drain source
            lassign [list [dict get $values as] [dict get $values ad]] ad as
            lassign [list [dict get $values ps] [dict get $values pd]] pd ps
        } else {
            set ad [dict get $values ad]
            set as [dict get $values as]
            set pd [dict get $values pd]
            set ps [dict get $values ps]
        }
        set key [list $model $drain $gate $source $body [dict get $values w] [dict get $values l]]
        if {![info exists merged($key)]} {
            set merged($key) {0 0 0 0 0}
            lappend order $key
        }
        lassign $merged($key) count sum_ad sum_as sum_pd sum_ps
        set merged($key) [list [expr {$count + 1}] [expr {$sum_ad + $ad}] \
            [expr {$sum_as + $as}] [expr {$sum_pd + $pd}] [expr {$sum_ps + $ps}]]
        incr transistors
        continue
    }
    if {[string match -nocase .ends* $line]} {set ends $line; continue}
    lappend kept $line
}
if {![info exists ends] || $transistors == 0} {
    puts stderr "merge_fingers: no subcircuit with transistors in $input"
    exit 1
}

set handle [open $output w]
puts $handle "* [file tail $output]: written by tools/merge_fingers.tcl from [file tail $input], parallel fingers merged"
foreach line $kept {
    if {$line eq ""} continue
    if {$name ne "" && [regexp -nocase {^\.subckt\s+\S+(.*)$} $line -> ports]} {
        set line ".subckt $name$ports"
    }
    puts $handle $line
}
set index 0
foreach key $order {
    lassign $key model drain gate source body w l
    lassign $merged($key) count ad as pd ps
    puts $handle [format "Xmerged%d %s %s %s %s %s w=%g l=%g nf=%d ad=%g as=%g pd=%g ps=%g" \
        $index $drain $gate $source $body $model [expr {$w * $count}] $l $count $ad $as $pd $ps]
    incr index
}
puts $handle $ends
close $handle
puts "merge_fingers: $transistors fingers into $index devices"
