# ==============================================================================
# cmrr.tcl   amplifier CMRR from two lead-excited AC runs
# ==============================================================================

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval ::gorse::cmrr {
    namespace export responses measure

    # excitations closer to parallel than this are refused
    variable min_independence 1e-6
}

proc ::gorse::cmrr::Fail {message} {
    return -code error -errorcode [list GORSE CMRR] "cmrr: $message"
}

# ------------------------------------------------------------------------------
# Complex helpers
# ------------------------------------------------------------------------------

proc ::gorse::cmrr::Product {a b} {
    lassign $a are aim
    lassign $b bre bim
    list [expr {$are * $bre - $aim * $bim}] [expr {$are * $bim + $aim * $bre}]
}

proc ::gorse::cmrr::Difference {a b} {
    lassign $a are aim
    lassign $b bre bim
    list [expr {$are - $bre}] [expr {$aim - $bim}]
}

proc ::gorse::cmrr::Quotient {a b} {
    lassign $a are aim
    lassign $b bre bim
    set size [expr {$bre * $bre + $bim * $bim}]
    list [expr {($are * $bre + $aim * $bim) / $size}] [expr {($aim * $bre - $are * $bim) / $size}]
}

proc ::gorse::cmrr::Magnitude {a} {
    lassign $a re im
    expr {hypot($re, $im)}
}

# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------
# The amplifier sits in a closed loop with a source in series with each input
# lead. Two AC runs excite the leads differently, and for each run the file
# holds the voltage across the non-inverting lead source, across the inverting
# lead source, and the amplifier output: frequency, then real and imaginary
# parts of p1 n1 out1 p2 n2 out2 (wrdata order, one header line).

proc ::gorse::cmrr::Read {file} {
    if {[catch {::gorse::wrdata::rows $file 13 1} rows]} {
        Fail $rows
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Differential and common-mode responses
# ------------------------------------------------------------------------------
# Each run obeys out = X d + Y c, with d = p - n and c = (p + n) / 2, where X
# and Y are A_dm and A_cm times the same closed-loop factor. Two independent
# runs give X and Y, so their ratio is A_cm / A_dm whatever the loop and
# whatever the amplitudes the deck used.

proc ::gorse::cmrr::responses {row} {
    variable min_independence

    set frequency [lindex $row 0]
    set runs {}
    foreach {pre pim nre nim ore oim} [lrange $row 1 end] {
        set d [list [expr {$pre - $nre}] [expr {$pim - $nim}]]
        set c [list [expr {($pre + $nre) / 2.0}] [expr {($pim + $nim) / 2.0}]]
        lappend runs [list $d $c [list $ore $oim]]
    }
    lassign $runs first second
    lassign $first d1 c1 out1
    lassign $second d2 c2 out2

    set first_size [expr {[Magnitude $d1] + [Magnitude $c1]}]
    set second_size [expr {[Magnitude $d2] + [Magnitude $c2]}]
    if {$first_size == 0 || $second_size == 0} {
        Fail "a run excites no lead at $frequency Hz"
    }
    set scale [expr {$first_size * $second_size}]
    set determinant [Difference [Product $d1 $c2] [Product $d2 $c1]]
    if {[Magnitude $determinant] < $min_independence * $scale} {
        Fail "the two runs excite the leads alike at $frequency Hz"
    }

    set differential [Quotient [Difference [Product $out1 $c2] [Product $out2 $c1]] $determinant]
    set common [Quotient [Difference [Product $d1 $out2] [Product $d2 $out1]] $determinant]
    list $frequency $differential $common
}

# ------------------------------------------------------------------------------
# CMRR
# ------------------------------------------------------------------------------
# Taken at the lowest frequency in the file. Returns the CMRR in dB and the
# complex ratio A_cm / A_dm, whose sign the tests check.

proc ::gorse::cmrr::measure {file} {
    lassign [responses [lindex [Read $file] 0]] frequency differential common
    if {[Magnitude $differential] == 0} {
        Fail "$file: no differential response at $frequency Hz"
    }
    if {[Magnitude $common] == 0} {
        Fail "$file: no common-mode response at $frequency Hz"
    }
    set ratio [Quotient $common $differential]
    list [expr {-20.0 * log10([Magnitude $ratio])}] $ratio $frequency
}
