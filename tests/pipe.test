# ==============================================================================
# pipe.test   tests of the false operating point check
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches pipe.tcl]

# rows of temperature, VOUT, junction, DB and E for a PTAT core
proc rows {ratio temps {scales {}}} {
    set data {}
    foreach temp $temps {
        set scale [expr {[dict exists $scales $temp] ? [dict get $scales $temp] : 1.0}]
        set across [expr {$scale * $ratio * ($temp + 273.15)}]
        lappend data [list $temp 0.6 $temp [expr {0.7 + $across}] 0.7]
    }
    return $data
}

set ratio 9.07e-5
set temps {-40 -25 95 110 125}

test ptat-known {a PTAT row reads its ratio} -body {
    format %.4e [::gorse::pipe::ptat_ratio [lindex [rows $ratio {-40}] 0] 3]
} -result [format %.4e $ratio]

test ptat-clean {a live channel has no row off the line} -body {
    ::gorse::pipe::off_line [rows $ratio $temps] 3 $ratio
} -result {}

test ptat-high {a row with 26 % more current is found} -body {
    ::gorse::pipe::off_line [rows $ratio $temps {95 1.26}] 3 $ratio
} -result 2

test ptat-low-and-high {rows off in both directions are found, in either order} -body {
    list [::gorse::pipe::off_line [rows $ratio $temps {-40 0.8 125 1.7}] 3 $ratio] \
         [::gorse::pipe::off_line [rows $ratio [lreverse $temps] {-40 0.8 125 1.7}] 3 $ratio]
} -result {{0 4} {0 4}}

test ptat-inside {a row 2 % off lies inside the 3 % tolerance} -body {
    ::gorse::pipe::off_line [rows $ratio $temps {110 1.02 25 0.98}] 3 $ratio
} -result {}

test ptat-factor-two {a reference twice the true ratio flags every row} -body {
    llength [::gorse::pipe::off_line [rows $ratio $temps] 3 [expr {2 * $ratio}]]
} -result 5

test ptat-garbled-row {a row that is not numeric is refused} -body {
    ::gorse::pipe::off_line {{-40 0.6 -40 0.72x 0.7}} 3 $ratio
} -returnCodes error -match glob -result {unparsed row*}

test ptat-short-row {a row without its E column is refused} -body {
    ::gorse::pipe::off_line {{-40 0.6 -40 0.72}} 3 $ratio
} -returnCodes error -match glob -result {unparsed row*}

test ptat-bad-reference {a reference of zero is refused} -body {
    ::gorse::pipe::off_line [rows $ratio $temps] 3 0
} -returnCodes error -match glob -result {reference ratio '0' is not a positive number}

# ------------------------------------------------------------------------------
# Gain against the sweep's median
# ------------------------------------------------------------------------------

# VOUT of a channel that reads its junction exactly, on the rows above
proc with_vout {data {scales {}}} {
    lmap row $data {
        lassign $row temp vout tj db e
        set scale [expr {[dict exists $scales $temp] ? [dict get $scales $temp] : 1.0}]
        list $temp [expr {$scale * 2e-3 * ($temp + 273.15)}] $tj $db $e
    }
}

test gain-clean {a live channel keeps one gain} -body {
    ::gorse::pipe::off_gain [with_vout [rows $ratio $temps]] 1 3
} -result {}

test gain-low-vout {a point whose VOUT is 20 % low with the core right is found} -body {
    ::gorse::pipe::off_gain [with_vout [rows $ratio $temps] {95 0.8}] 1 3
} -result 2

test gain-both-orders {high and low points are found in either order} -body {
    list [::gorse::pipe::off_gain [with_vout [rows $ratio $temps] {-40 1.1 125 0.9}] 1 3] \
         [::gorse::pipe::off_gain [with_vout [rows $ratio [lreverse $temps]] {-40 1.1 125 0.9}] 1 3]
} -result {{0 4} {0 4}}

test gain-inside {a point 1 % off lies inside the 2 % tolerance} -body {
    ::gorse::pipe::off_gain [with_vout [rows $ratio $temps] {110 1.01}] 1 3
} -result {}

test gain-dead-core {a row with no voltage across R1 is refused} -body {
    ::gorse::pipe::off_gain {{-40 0.47 -40 0.7 0.7}} 1 3
} -returnCodes error -match glob -result {no voltage across R1*}

test gain-garbled {a row that is not numeric is refused} -body {
    ::gorse::pipe::off_gain {{-40 0.4x7 -40 0.72 0.7}} 1 3
} -returnCodes error -match glob -result {unparsed row*}

test gain-empty {no rows are refused} -body {
    ::gorse::pipe::off_gain {} 1 3
} -returnCodes error -match glob -result {no rows}

cleanupTests
