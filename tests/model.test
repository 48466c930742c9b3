# ==============================================================================
# model.test   thermal pin and codes of the channel model
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [makeDirectory model_cases]
set osdi    [file join $root build model gorse_probe.osdi]

# R_TH and C_TH of the case deck
set r_th 25.0
set tau  5.0e-3

# ------------------------------------------------------------------------------
# Case runs
# ------------------------------------------------------------------------------
# Variants are made by exact text substitution, and one that does not apply is
# an error, so a variant cannot silently run as the original.

proc run_case {name {substitutions {}}} {
    global root scratch osdi
    if {![file exists $osdi]} {
        error "no compiled model at $osdi (make model)"
    }
    set in [open [file join $root tests cases model_step.sp]]
    set deck [read $in]
    close $in
    lappend substitutions build/model/gorse_probe.osdi $osdi
    foreach {from to} $substitutions {
        if {[string first $from $deck] < 0} {
            error "case text '$from' not found"
        }
        set deck [string map [list $from $to] $deck]
    }
    set file [file join $scratch $name.sp]
    set out [open $file w]
    puts -nonewline $out $deck
    close $out

    if {[catch {exec ngspice -b $file 2>@1} output]} {
        error "ngspice failed on $name: $output"
    }
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^@@ (\S+) (\S+)$} $line -> key value]} {
            if {![string is double -strict $value] || $value != $value} {
                error "unparsed $key '$value' from $name"
            }
            dict set values $key $value
        }
    }
    foreach key {final at_tau reading_rise start} {
        if {![dict exists $values $key]} {
            error "no $key from $name"
        }
    }
    return $values
}

proc within {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

# ------------------------------------------------------------------------------
# Thermal pin
# ------------------------------------------------------------------------------

set one_watt [run_case one_watt]
set two_watt [run_case two_watt {{.param power=1} {.param power=2}}]

test model-1.1 {a 1 W step settles at P R_TH within 1 %} {
    within [dict get $one_watt final] $r_th 0.01
} 1

test model-1.2 {63 % of the rise after R_TH C_TH, within 1 %} {
    within [dict get $one_watt at_tau] [expr {(1.0 - exp(-1.0)) * $r_th}] 0.01
} 1

test model-1.3 {twice the power gives twice the rise, within 1 %} {
    within [dict get $two_watt final] [expr {2.0 * [dict get $one_watt final]}] 0.01
} 1

test model-1.4 {the reading follows the rise at 2 mV/K, within 1 %} {
    within [dict get $one_watt reading_rise] [dict get $one_watt final] 0.01
} 1

test model-1.5 {a ten times larger C_TH is still far from settled at the end} {
    set slow [run_case slow_network {{c_th=0.2m} {c_th=2m}}]
    expr {[dict get $slow final] < 0.95 * $r_th}
} 1

# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------
# The cases run at 27 C with the default line of 2 mV/K through 0 K, so the
# start reads 0.6003 V. The default offset step is 1.891 mV at 298.15 K with no
# DAC shape, and the slope step 0.4545 %.

test model-2.1 {codes 16 read the untrimmed line} {
    within [dict get $one_watt start] 0.6003 1e-4
} 1

test model-2.2 {OFFSET = 17 adds one offset step} {
    set step [run_case offset_17 {{voffset0 offset0 0 0} {voffset0 offset0 0 1.8}}]
    within [expr {[dict get $step start] - [dict get $one_watt start]}] 1.891e-3 0.01
} 1

test model-2.3 {SLOPE = 0 scales the line by 1 - 16 steps} {
    set low [run_case slope_0 {{vslope4  slope4  0 1.8} {vslope4  slope4  0 0}}]
    within [dict get $low start] [expr {0.6003 * (1.0 - 16 * 4.545e-3)}] 1e-4
} 1

test model-2.4 {a code pin just below half the supply reads as 0} {
    set low [run_case slope_below {{vslope4  slope4  0 1.8} {vslope4  slope4  0 0.85}}]
    within [dict get $low start] [expr {0.6003 * (1.0 - 16 * 4.545e-3)}] 1e-4
} 1

cleanupTests
