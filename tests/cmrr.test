# ==============================================================================
# cmrr.test   tests of the closed-loop CMRR reader
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches cmrr.tcl]

set scratch [makeDirectory cmrr_cases]

# ------------------------------------------------------------------------------
# Known-answer amplifier in ngspice
# ------------------------------------------------------------------------------
# The case deck holds an amplifier of A_dm = 1000 and A_cm = 0.1 in a closed
# loop and drives its leads as the loop bench does. Variants are made from it
# by exact text substitution, and a substitution that does not apply is an
# error, so a variant cannot silently run as the original.

proc run_case {name {substitutions {}}} {
    global root scratch
    set in [open [file join $root tests cases cmrr_amplifier.sp]]
    set deck [read $in]
    close $in
    foreach {from to} $substitutions {
        if {[string first $from $deck] < 0} {
            error "case text '$from' not found"
        }
        set deck [string map [list $from $to] $deck]
    }
    set out [open [file join $scratch $name.sp] w]
    puts -nonewline $out $deck
    close $out

    set here [pwd]
    cd $scratch
    file delete cmrr_amplifier.txt
    try {
        exec ngspice -b $name.sp >& $name.log
    } finally {
        cd $here
    }
    set file [file join $scratch $name.txt]
    file rename -force [file join $scratch cmrr_amplifier.txt] $file
    return $file
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test amplifier-80db {A_dm = 1000 and A_cm = 0.1 read 80 dB} -body {
    lassign [::gorse::cmrr::measure [run_case known]] cmrr ratio frequency
    list [near $cmrr 80.0 0.01] [near [lindex $ratio 0] 1e-4 1e-8] [near $frequency 10.0 1e-9]
} -result {1 1 1}

test amplifier-half-cm {A_cm = 0.2 reads 74 dB, not 80} -body {
    lassign [::gorse::cmrr::measure [run_case double {a_cm=0.1 a_cm=0.2}]] cmrr
    near $cmrr [expr {-20 * log10(0.2 / 1000)}] 0.01
} -result 1

test amplifier-negative-cm {a negative A_cm keeps its sign} -body {
    lassign [::gorse::cmrr::measure [run_case negative {a_cm=0.1 a_cm=-0.1}]] cmrr ratio
    list [near $cmrr 80.0 0.01] [near [lindex $ratio 0] -1e-4 1e-8]
} -result {1 1}

test amplifier-old-amplitudes {a 0.5 V common-mode run still reads 80 dB} -body {
    set changes [list "alter @vcm_b\[acmag\] = 1\n" "alter @vcm_b\[acmag\] = 0.5\n" \
                      "alter @vcm_a\[acmag\] = 1\n" "alter @vcm_a\[acmag\] = 0.5\n"]
    lassign [::gorse::cmrr::measure [run_case half_cm $changes]] cmrr
    near $cmrr 80.0 0.01
} -result 1

test amplifier-single-leads {each lead driven alone reads 80 dB} -body {
    set changes [list "alter @vcm_a\[acmag\] = -0.5\n" "alter @vcm_a\[acmag\] = 0\n" \
                      "alter @vcm_b\[acmag\] = 1\n" "alter @vcm_b\[acmag\] = 0\n"]
    lassign [::gorse::cmrr::measure [run_case single $changes]] cmrr ratio
    list [near $cmrr 80.0 0.01] [near [lindex $ratio 0] 1e-4 1e-8]
} -result {1 1}

# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------
# out = H (A_dm d + A_cm c) for a closed-loop factor H, written for two runs.

proc write_runs {name rows} {
    global scratch
    set file [file join $scratch $name.txt]
    set out [open $file w]
    puts $out "frequency p1 p1 n1 n1 out1 out1 p2 p2 n2 n2 out2 out2"
    foreach row $rows {
        puts $out $row
    }
    close $out
    return $file
}

proc run_row {frequency a_dm a_cm first second} {
    set factor 2e-3
    set row [list $frequency]
    foreach leads [list $first $second] {
        lassign $leads p n
        set out [expr {$factor * ($a_dm * ($p - $n) + $a_cm * ($p + $n) / 2.0)}]
        lappend row $p 0 $n 0 $out 0
    }
    return $row
}

test order-differential-first {differential run first} -body {
    set file [write_runs dm_first [list [run_row 10 2000 -0.3 {0.5 -0.5} {1 1}]]]
    lassign [::gorse::cmrr::measure $file] cmrr ratio
    list [near $cmrr [expr {-20 * log10(0.3 / 2000)}] 1e-6] [near [lindex $ratio 0] -1.5e-4 1e-10]
} -result {1 1}

test order-common-first {common-mode run first} -body {
    set file [write_runs cm_first [list [run_row 10 2000 -0.3 {1 1} {0.5 -0.5}]]]
    lassign [::gorse::cmrr::measure $file] cmrr ratio
    list [near $cmrr [expr {-20 * log10(0.3 / 2000)}] 1e-6] [near [lindex $ratio 0] -1.5e-4 1e-10]
} -result {1 1}

test leads-exchanged {leads written in the wrong order turn the sign} -body {
    set row [run_row 10 2000 0.3 {0.5 -0.5} {1 1}]
    set exchanged [concat [lindex $row 0] [lrange $row 3 4] [lrange $row 1 2] [lrange $row 5 6] \
                          [lrange $row 9 10] [lrange $row 7 8] [lrange $row 11 12]]
    lassign [::gorse::cmrr::measure [write_runs exchanged [list $exchanged]]] cmrr ratio
    list [near $cmrr [expr {-20 * log10(0.3 / 2000)}] 1e-6] [near [lindex $ratio 0] -1.5e-4 1e-10]
} -result {1 1}

test lowest-frequency {the lowest frequency is read} -body {
    set file [write_runs two_rows [list [run_row 1 1000 0.1 {0.5 -0.5} {1 1}] \
                                        [run_row 10 1000 1.0 {0.5 -0.5} {1 1}]]]
    lassign [::gorse::cmrr::measure $file] cmrr ratio frequency
    list [near $cmrr 80.0 1e-6] $frequency
} -result {1 1}

# ------------------------------------------------------------------------------
# Refused runs
# ------------------------------------------------------------------------------

test missing-file {no run on disk} -body {
    ::gorse::cmrr::measure [file join $scratch absent.txt]
} -returnCodes error -match glob -result {cmrr: cannot read*}

test header-only {a file with no rows} -body {
    ::gorse::cmrr::measure [write_runs empty {}]
} -returnCodes error -match glob -result {*no frequency rows}

test garbled-value {a value that is not a number} -body {
    set row [run_row 10 1000 0.1 {0.5 -0.5} {1 1}]
    ::gorse::cmrr::measure [write_runs garbled [list [lreplace $row 5 5 1.9961x]]]
} -returnCodes error -match glob -result {*is not a finite number}

test nan-value {a value that is not a number in ngspice's spelling} -body {
    set row [run_row 10 1000 0.1 {0.5 -0.5} {1 1}]
    ::gorse::cmrr::measure [write_runs nan [list [lreplace $row 11 11 nan]]]
} -returnCodes error -match glob -result {*is not a finite number}

test short-row {a row with a column missing} -body {
    set row [run_row 10 1000 0.1 {0.5 -0.5} {1 1}]
    ::gorse::cmrr::measure [write_runs short [list [lrange $row 0 end-1]]]
} -returnCodes error -match glob -result {*does not hold 13 columns}

test runs-alike {two runs with the same excitation} -body {
    ::gorse::cmrr::measure [write_runs alike [list [run_row 10 1000 0.1 {1 1} {2 2}]]]
} -returnCodes error -match glob -result {*excite the leads alike*}

test no-excitation {a run whose leads were not driven} -body {
    ::gorse::cmrr::measure [write_runs silent [list [run_row 10 1000 0.1 {0.5 -0.5} {0 0}]]]
} -returnCodes error -match glob -result {*excites no lead*}

test no-common-mode {an amplifier with no common-mode gain} -body {
    ::gorse::cmrr::measure [write_runs ideal [list [run_row 10 1000 0.0 {0.5 -0.5} {1 1}]]]
} -returnCodes error -match glob -result {*no common-mode response*}

removeDirectory cmrr_cases
cleanupTests
