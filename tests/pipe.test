# ==============================================================================
# pipe.test   tests of the false-point check and the guesses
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

# ------------------------------------------------------------------------------
# Starting guesses
# ------------------------------------------------------------------------------

# a solved point whose nets are linear in temperature and follow the supply
proc point {temp supply slope offset} {
    set values {}
    foreach {net parameter drift} $::gorse::pipe::guesses {
        set value [expr {0.5 + $drift * $temp}]
        if {$net in $::gorse::pipe::supply_nets} {
            set value [expr {$value + $supply}]
        }
        dict set values $net $value
    }
    list $temp $supply $slope $offset $values
}

proc guess {points temp supply slope offset net} {
    set ::gorse::pipe::solved $points
    set guess [::gorse::pipe::predict $temp $supply $slope $offset]
    format %.6f [dict get $guess $net]
}

test guess-none {the first point has no guess} -body {
    set ::gorse::pipe::solved {}
    ::gorse::pipe::predict 25 1.8 16 16
} -result {}

test guess-line {a group of two points is extended along its line} -body {
    guess [list [point 25 1.8 16 16] [point 105 1.8 16 16]] -40 1.8 16 16 xdut.a
} -result [format %.6f [expr {0.5 + 1.83e-3 * 40}]]

test guess-line-order {the line does not depend on the order of its points} -body {
    list [guess [list [point 105 1.8 16 16] [point 25 1.8 16 16] [point 65 1.8 16 16]] 125 1.8 16 16 vout] \
         [guess [list [point 65 1.8 16 16] [point 25 1.8 16 16] [point 105 1.8 16 16]] 125 1.8 16 16 vout]
} -result [lrepeat 2 [format %.6f [expr {0.5 + 2.0e-3 * 125}]]]

test guess-drift {a single point is moved along the design's drift} -body {
    guess [list [point 25 1.8 16 16]] 40 1.8 16 16 xdut.pz
} -result [format %.6f [expr {0.5 + 1.8 + 1.90e-3 * 40}]]

test guess-supply {VDD-referred nets follow the supply, others do not} -body {
    set points [list [point 25 1.62 16 16] [point 105 1.62 16 16]]
    list [guess $points 25 1.98 16 16 xdut.vg] [guess $points 25 1.98 16 16 xdut.a]
} -result [list [format %.6f [expr {0.5 + 1.98 + 1.02e-3 * 25}]] [format %.6f [expr {0.5 - 1.83e-3 * 25}]]]

test guess-codes {the output follows both codes, DO only the offset code} -body {
    set points [list [point 25 1.8 16 16] [point 105 1.8 16 16]]
    list [guess $points 25 1.8 20 16 vout] [guess $points 25 1.8 16 20 vout] \
         [guess $points 25 1.8 20 16 xdut.do] [guess $points 25 1.8 16 20 xdut.do]
} -result [list [format %.6f [expr {0.55 * (1.0 + 4 * 0.004545)}]] [format %.6f [expr {0.55 + 4 * 1.892e-3}]] \
               [format %.6f [expr {0.5 + 2.136e-3 * 25}]] [format %.6f [expr {0.5 + 2.136e-3 * 25 + 4 * 1.892e-3}]]]

test guess-codes-back {a point at other codes is moved back to 16 first} -body {
    guess [list [point 25 1.8 20 20] [point 105 1.8 20 20]] 25 1.8 16 16 vout
} -result [format %.6f [expr {(0.55 - 4 * 1.892e-3) / (1.0 + 4 * 0.004545)}]]

test guess-own-group {a point's own group wins over a larger one} -body {
    set points [list [point 25 1.8 16 16] [point 65 1.8 16 16] [point 105 1.8 16 16] \
                     [point 25 1.8 15 18] [point 45 1.8 15 18]]
    lset points 3 4 [dict replace [lindex $points 3 4] vout 0.6]
    lset points 4 4 [dict replace [lindex $points 4 4] vout 0.64]
    guess $points 85 1.8 15 18 vout
} -result [format %.6f 0.72]

test guess-same-temperature {two points at one temperature fall back to the drift} -body {
    guess [list [point 25 1.8 16 16] [point 25 1.8 16 16]] 45 1.8 16 16 xdut.a
} -result [format %.6f [expr {0.5 - 1.83e-3 * 45}]]

cleanupTests
