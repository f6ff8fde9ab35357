# corners.tcl -- read the corners of the locked limits file (signoff/tadlo.limits.toml).
#
# The limits file is TOML, and Tcl here has no TOML package, so this reads only the
# [[corner]] tables, whose lines are 'key = value' with numbers, strings and one inline
# table of parameters. Anything else in a [[corner]] table is an error, never skipped.

namespace eval corners {}

# Returns a dict: corner name -> dict with process, vdd, temp, params (a dict).
proc corners::load {{path signoff/tadlo.limits.toml}} {
    if {![file readable $path]} { error "corners: cannot read $path" }
    set fh [open $path r]; set text [read $fh]; close $fh
    set result [dict create]
    set cur ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string match {\[*} $line]} {
            if {$cur ne ""} { dict set result [dict get $cur name] $cur; set cur "" }
            if {$line eq {[[corner]]}} { set cur [dict create params [dict create]] }
            continue
        }
        if {$cur eq ""} continue
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "corners: unparsed line in a corner of $path: $line"
        }
        switch -- $key {
            name - process { dict set cur $key [string trim $value {"}] }
            vdd - temp {
                if {![string is double -strict $value]} { error "corners: $key is not a number: $line" }
                dict set cur $key $value
            }
            params {
                if {![regexp {^\{(.*)\}$} $value -> body]} { error "corners: params is not an inline table: $line" }
                set p [dict create]
                foreach item [split $body ,] {
                    if {![regexp {^\s*([a-z_]+)\s*=\s*"?([^"]*)"?\s*$} $item -> k v]} {
                        error "corners: unparsed parameter '$item' in $path"
                    }
                    dict set p $k $v
                }
                dict set cur params $p
            }
            default { error "corners: unknown key '$key' in a corner of $path" }
        }
    }
    if {$cur ne ""} { dict set result [dict get $cur name] $cur }
    if {[dict size $result] == 0} { error "corners: no [[corner]] in $path" }
    return $result
}

# The ngspice model file of a corner's process.
proc corners::model_file {process} {
    set map {tt TT ss SS ff FF}
    if {![dict exists $map $process]} { error "corners: no ASAP7 model for process '$process'" }
    return [file join $::env(PDK_ROOT) asap7 models ngspice 7nm_[dict get $map $process].pm]
}

# The lines of a SPICE header for one corner: models, temperature, supply and parameters.
proc corners::header {corner} {
    set lines [list "* corner [dict get $corner name]" \
        ".include [corners::model_file [dict get $corner process]]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]"]
    dict for {k v} [dict get $corner params] { lappend lines ".param $k=$v" }
    return [join $lines \n]
}
