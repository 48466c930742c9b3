# ==============================================================================
# model.test   thermal pin and codes of the channel model
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [makeDirectory model_cases]
set osdi    [file join $root build model gorse_probe.osdi]

source [file join $root model channels.tcl]

# default R_TH and C_TH of the model, which the case deck does not set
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
    foreach key {final at_tau reading_rise start ripple} {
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
    set slow [run_case slow_network {{gorse_probe_model} {gorse_probe_model c_th=2m}}]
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

# ------------------------------------------------------------------------------
# Supply transfer
# ------------------------------------------------------------------------------

set section {gorse_probe_model ripple_frequency_1=100k ripple_damping_1=0.25 ripple_first_1=2}

test model-3.1 {no ripple sections, no supply transfer} {
    expr {[dict get $one_watt ripple] < 1e-9}
} 1

test model-3.2 {one section gives first / 2 z at its own frequency, within 1 %} {
    set resonant [run_case resonant [list gorse_probe_model $section]]
    within [dict get $resonant ripple] 4.0 0.01
} 1

test model-3.3 {a section leaves the DC reading alone} {
    set resonant [run_case resonant [list gorse_probe_model $section]]
    within [dict get $resonant start] [dict get $one_watt start] 1e-9
} 1

# A transfer with a flat low end, a zero near 3 Hz, a pair at 200 kHz with
# damping 0.3 and a real pole at 3 MHz, in V/V.
proc known_transfer {frequency} {
    set x [expr {$frequency / 2e5}]
    set numerator [list 1.2e-4 [expr {1.2e-4 * $frequency / 3.0}]]
    set pair [list [expr {1.0 - $x * $x}] [expr {0.6 * $x}]]
    set pole [list 1.0 [expr {$frequency / 3e6}]]
    ::gorse::channels::complex_divide $numerator [::gorse::channels::complex_multiply $pair $pole]
}

set samples {}
for {set row 0} {$row <= 140} {incr row} {
    set frequency [expr {pow(10.0, $row / 20.0)}]
    lappend samples [list $frequency {*}[known_transfer $frequency]]
}
set fit [::gorse::channels::fit_supply $samples 4 1e-3]

test model-4.1 {the fit finds the pair at 200 kHz with damping 0.3} {
    set found 0
    foreach section [dict get $fit sections] {
        if {[within [dict get $section frequency] 2e5 1e-4] && [within [dict get $section damping] 0.3 1e-4]} {
            incr found
        }
    }
    set found
} 1

test model-4.2 {the sections give the change from DC within 0.1 % from 1 Hz to 10 MHz} {
    set low [known_transfer 1e-9]
    set worst 0.0
    foreach row $samples {
        lassign $row frequency real imaginary
        lassign [::gorse::channels::section_transfer [dict get $fit sections] $frequency] model_real model_imaginary
        set change [expr {hypot($real - [lindex $low 0], $imaginary - [lindex $low 1])}]
        set error [expr {hypot($model_real - $real + [lindex $low 0], $model_imaginary - $imaginary + [lindex $low 1])}]
        set worst [expr {max($worst, $error / max($change, 1e-12))}]
    }
    expr {$worst < 1e-3}
} 1

cleanupTests
