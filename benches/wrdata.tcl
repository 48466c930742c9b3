# ==============================================================================
# wrdata.tcl   reader of ngspice wrdata tables
# ==============================================================================

package require Tcl 8.6

namespace eval ::gorse::wrdata {
    namespace export rows table
}

# Rows of a file with one header line. Every row must hold the given number of
# finite values, the first of which rises, and at least `least` rows must be
# there. A fault is raised as a plain error with the file named.
proc ::gorse::wrdata::rows {file columns least} {
    if {![file readable $file]} {
        error "cannot read '$file'"
    }
    set in [open $file]
    set lines [split [string trim [read $in]] \n]
    close $in

    set rows {}
    set previous -Inf
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != $columns} {
            error "$file: row '$line' does not hold $columns columns"
        }
        foreach value $line {
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                error "$file: value '$value' is not a finite number"
            }
        }
        set frequency [lindex $line 0]
        if {$frequency <= $previous || $frequency <= 0} {
            error "$file: frequency $frequency does not rise"
        }
        set previous $frequency
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "$file: no frequency rows"
    }
    if {[llength $rows] < $least} {
        error "$file: [llength $rows] rows, at least $least needed"
    }
    return $rows
}

# Rows of a wrdata table with one header line: exactly `rows` rows of
# `columns` finite numbers. A fault is raised as a plain error.
proc ::gorse::wrdata::table {file columns rows} {
    if {![file exists $file]} {
        error "no data in [file tail $file]"
    }
    set in [open $file]
    gets $in header
    set data {}
    while {[gets $in line] >= 0} {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != $columns} {
            error "[file tail $file]: row of [llength $line] values, not $columns"
        }
        foreach value $line {
            if {![string is double -strict $value] || $value != $value} {
                error "[file tail $file]: unparsed value '$value'"
            }
        }
        lappend data $line
    }
    close $in
    if {[llength $data] != $rows} {
        error "[file tail $file]: [llength $data] rows, not $rows"
    }
    return $data
}
