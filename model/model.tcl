# the real-number model in Icarus: compile once into the run folder, then run it on two
# characterisation files. needs tools/measure.tcl for nothing but the error style.

namespace eval model {
    variable root [file dirname [file normalize [info script]]]
    # iip3_dbm is left out after a characterisation at one tone level, and a bench that reads
    # it fails on its absence
    variable figures {search_code gain_db trim_error_db untrimmed_error_db gain_band_low_db
        gain_band_high_db step_min_db step_max_db}
}

proc model::compile {folder} {
    variable root
    set sources {}
    foreach name {veesub_model receiver_model detector_model comparator_model} {
        lappend sources [file join $root $name.sv]
    }
    lappend sources [file join [file dirname $root] rtl sar_trim.sv]
    set vvp [file join $folder veesub_model.vvp]
    exec iverilog -g2012 -Wall -o $vvp {*}$sources 2>@1
    return $vvp
}

# figures of one model run as a dict, with the gain table under table
proc model::run {vvp search evaluate {code ""}} {
    variable figures
    set arguments [list +search=$search +evaluate=$evaluate]
    if {$code ne ""} {
        lappend arguments +code=$code
    }
    if {[catch {exec vvp -n $vvp {*}$arguments 2>@1} output]} {
        error "model: vvp failed: $output"
    }
    return [parse $output]
}

proc model::parse {output} {
    variable figures
    set result [dict create]
    set table {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp {^([a-z_0-9]+) = ([-+0-9.eE]+)( \(given\))?$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "model: '$line' holds no number"
            }
            dict set result $name $value
        } elseif {[regexp {^table ([0-9]+) ([-+0-9.eE]+)$} $line -> code value]} {
            if {$code != [llength $table] || ![string is double -strict $value]} {
                error "model: table line '$line' out of order or not a number"
            }
            lappend table $value
        } elseif {$line eq "iip3: no compression measured"} {
            continue
        } elseif {[regexp {^model: } $line] || [regexp -nocase {error|fatal} $line]} {
            error "model: $line"
        } elseif {$line ne "" && ![regexp {\$finish called} $line]} {
            error "model: unparsed line '$line'"
        }
    }
    foreach name $figures {
        if {![dict exists $result $name]} {
            error "model: the run printed no $name"
        }
    }
    if {[llength $table] != 16} {
        error "model: the run printed [llength $table] table rows, 16 wanted"
    }
    dict set result table $table
    return $result
}
