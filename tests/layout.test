# ==============================================================================
# layout.test   matching of the drawn mirror array
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]

# ------------------------------------------------------------------------------
# Moments of a placement table
# ------------------------------------------------------------------------------
# Rows of unit kinds, D for a dummy. Returns, for each kind, its centroid and
# its second moments along x and y about the centroid of all active units, in
# column and row pitches.

proc moments {rows} {
    set units {}
    set row 0
    foreach line $rows {
        set column 0
        foreach kind $line {
            if {$kind ne "D"} {
                lappend units [list $kind $column $row]
            }
            incr column
        }
        incr row
    }
    if {[llength $units] == 0} {
        error "no active units in '$rows'"
    }
    set sx 0.0; set sy 0.0
    foreach unit $units {
        lassign $unit kind x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set cx [expr {$sx / [llength $units]}]
    set cy [expr {$sy / [llength $units]}]

    set result {}
    foreach kind [lsort -unique [lmap unit $units {lindex $unit 0}]] {
        set n 0; set mx 0.0; set my 0.0; set vx 0.0; set vy 0.0
        foreach unit $units {
            lassign $unit name x y
            if {$name ne $kind} continue
            incr n
            set mx [expr {$mx + $x}]
            set my [expr {$my + $y}]
            set vx [expr {$vx + ($x - $cx) ** 2}]
            set vy [expr {$vy + ($y - $cy) ** 2}]
        }
        dict set result $kind [list [expr {$mx / $n}] [expr {$my / $n}] \
            [expr {$vx / $n}] [expr {$vy / $n}]]
    }
    return $result
}

# Problems of a table: centroids apart, or A and B unequal in second moment.
proc matching_faults {rows} {
    set figures [moments $rows]
    set faults {}
    foreach kind {A B O} {
        if {![dict exists $figures $kind]} {
            lappend faults "no $kind unit"
        }
    }
    if {[llength $faults]} {
        return $faults
    }
    lassign [dict get $figures O] ox oy
    foreach kind {A B} {
        lassign [dict get $figures $kind] x y
        if {abs($x - $ox) > 1e-9 || abs($y - $oy) > 1e-9} {
            lappend faults "$kind centroid ($x, $y) is not the output's ($ox, $oy)"
        }
    }
    lassign [dict get $figures A] - - ax ay
    lassign [dict get $figures B] - - bx by
    if {abs($ax - $bx) > 1e-9 || abs($ay - $by) > 1e-9} {
        lappend faults "A and B second moments differ: ($ax, $ay) against ($bx, $by)"
    }
    return $faults
}

proc drawn_mirror {} {
    global here
    set in [open [file join $here .. layout probe_core.tcl]]
    set text [read $in]
    close $in
    if {![regexp -line {^set mirror_rows\s+(\{.*\})\s*$} $text -> rows]} {
        error "no mirror_rows table in layout/probe_core.tcl"
    }
    return [lindex $rows 0]
}

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test layout-mirror-1 {drawn mirror: coincident centroids, equal A and B moments} -body {
    matching_faults [drawn_mirror]
} -result {}

test layout-mirror-2 {drawn mirror: twelve active units, two A and two B} -body {
    set count {}
    foreach kind [concat {*}[drawn_mirror]] {
        dict incr count $kind
    }
    list [dict get $count A] [dict get $count B] [dict get $count O]
} -result {2 2 8}

test layout-mirror-3 {one row with coincident centroids fails on its moments} -body {
    matching_faults {{D O B O O A O O A O O B O D}}
} -match glob -result {{A and B second moments differ*}}

test layout-mirror-4 {a shifted A pair fails on its centroid} -body {
    matching_faults {{D O A O O B O O A B O O O D}}
} -match glob -result {{A centroid*}*}

test layout-mirror-5 {a table without B units fails} -body {
    matching_faults {{D O O A A O O D}}
} -result {{no B unit}}

test layout-mirror-6 {an empty table is refused} -body {
    matching_faults {{D D}}
} -returnCodes error -match glob -result {no active units*}

cleanupTests
