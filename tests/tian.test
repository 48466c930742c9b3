# ==============================================================================
# tian.test   tests of the Tian phase-margin reader
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches tian.tcl]

set scratch [makeDirectory tian_cases]

# ------------------------------------------------------------------------------
# Synthetic probe runs
# ------------------------------------------------------------------------------
# T(f) = gain / ((1 + j f / pole1)(1 + j f / pole2)). A voltage-driven loop
# gives vx1 = -T / (1 + T) and nothing else; a current-driven loop into R gives
# vx1 = -1, vx2 = R / (1 + T) and ix2 = 1 / (1 + T).

proc divide {are aim bre bim} {
    set size [expr {$bre * $bre + $bim * $bim}]
    list [expr {($are * $bre + $aim * $bim) / $size}] [expr {($aim * $bre - $are * $bim) / $size}]
}

proc loop {frequency gain pole1 pole2} {
    set re [expr {1.0 - $frequency * $frequency / ($pole1 * $pole2)}]
    set im [expr {$frequency / $pole1 + $frequency / $pole2}]
    divide $gain 0.0 $re $im
}

proc write_run {name form gain pole1 pole2 {sign 1}} {
    global scratch
    set file [file join $scratch $name.txt]
    set out [open $file w]
    puts $out "frequency vx1 vx1 ix1 ix1 vx2 vx2 ix2 ix2"
    for {set decade 0} {$decade <= 160} {incr decade} {
        set frequency [expr {pow(10.0, $decade / 20.0)}]
        lassign [loop $frequency [expr {$sign * $gain}] $pole1 $pole2] tre tim
        lassign [divide 1.0 0.0 [expr {1.0 + $tre}] $tim] fre fim
        if {$form eq "voltage"} {
            lassign [divide [expr {-$tre}] [expr {-$tim}] [expr {1.0 + $tre}] $tim] are aim
            set row [list $frequency $are $aim 0 0 0 0 0 0]
        } else {
            set row [list $frequency -1 0 0 0 [expr {3e3 * $fre}] [expr {3e3 * $fim}] $fre $fim]
        }
        puts $out $row
    }
    close $out
    return $file
}

proc two_pole_margin {gain pole1 pole2} {
    set a [expr {1.0 / ($pole1 * $pole1 * $pole2 * $pole2)}]
    set b [expr {1.0 / ($pole1 * $pole1) + 1.0 / ($pole2 * $pole2)}]
    set c [expr {1.0 - $gain * $gain}]
    set crossing [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}]
    set pi [expr {acos(-1)}]
    expr {180.0 - (atan($crossing / $pole1) + atan($crossing / $pole2)) * 180.0 / $pi}
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test single-pole {a one-pole loop has about 90 degrees} -body {
    lassign [::gorse::tian::margin [write_run one voltage 1000 100 1e12]] pm crossing
    list [near $pm [two_pole_margin 1000 100 1e12] 0.2] [near [expr {$crossing / 1e5}] 1.0 0.02]
} -result {1 1}

test two-pole-voltage {two poles, voltage-driven form} -body {
    set expected [two_pole_margin 1e4 10 1e5]
    lassign [::gorse::tian::margin [write_run two_v voltage 1e4 10 1e5]] pm
    list [near $pm $expected 0.3] [near $expected 51.8 1.0]
} -result {1 1}

test two-pole-current {two poles, current-driven form} -body {
    set expected [two_pole_margin 1e4 10 3e4]
    lassign [::gorse::tian::margin [write_run two_i current 1e4 10 3e4]] pm
    near $pm $expected 0.3
} -result 1

test low-margin {a loop with 20 degrees reads 20, not 40} -body {
    set expected [two_pole_margin 1e4 10 3.6e3]
    lassign [::gorse::tian::margin [write_run low voltage 1e4 10 3.6e3]] pm
    list [near $pm $expected 0.3] [expr {$expected < 25}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Worst of several runs
# ------------------------------------------------------------------------------

test worst-first {the worse run listed first} -body {
    set low [write_run order_low voltage 1e4 10 1e4]
    set high [write_run order_high voltage 1e4 10 1e6]
    lassign [::gorse::tian::worst [list $low $high]] pm crossing file
    file tail $file
} -result order_low.txt

test worst-second {the worse run listed second} -body {
    set low [write_run order_low voltage 1e4 10 1e4]
    set high [write_run order_high voltage 1e4 10 1e6]
    lassign [::gorse::tian::worst [list $high $low]] pm crossing file
    file tail $file
} -result order_low.txt

# ------------------------------------------------------------------------------
# Refused runs
# ------------------------------------------------------------------------------

test positive-feedback {a loop gain of the wrong sign} -body {
    ::gorse::tian::margin [write_run flipped voltage 1e4 10 1e5 -1]
} -returnCodes error -match glob -result {*loop gain is not positive*}

test no-crossing {a loop gain that never reaches one} -body {
    ::gorse::tian::margin [write_run weak voltage 0.5 10 1e5]
} -returnCodes error -match glob -result {*below one*}

test missing-file {no run on disk} -body {
    ::gorse::tian::margin [file join $scratch absent.txt]
} -returnCodes error -match glob -result {tian: cannot read*}

test no-runs {an empty list} -body {
    ::gorse::tian::worst {}
} -returnCodes error -result {tian: no probe runs to read}

test garbled-value {a value that is not a number} -body {
    set file [write_run garbled voltage 1e4 10 1e5]
    set in [open $file]; set text [read $in]; close $in
    set out [open $file w]; puts -nonewline $out [regsub {\n1.0 } $text "\n1.0x "]; close $out
    ::gorse::tian::margin $file
} -returnCodes error -match glob -result {*is not a finite number}

test short-row {a row with a column missing} -body {
    set file [file join $scratch short.txt]
    set out [open $file w]
    puts $out "header"
    puts $out "10 1 0 0 0 0 0 0"
    close $out
    ::gorse::tian::margin $file
} -returnCodes error -match glob -result {*does not hold 9 columns}

test too-few-rows {a run with three frequencies} -body {
    set file [file join $scratch few.txt]
    set out [open $file w]
    puts $out "header"
    foreach frequency {10 100 1000} { puts $out "$frequency -0.99 0 0 0 0 0 0 0" }
    close $out
    ::gorse::tian::margin $file
} -returnCodes error -match glob -result {*3 rows, at least 10 needed}

removeDirectory tian_cases
cleanupTests
