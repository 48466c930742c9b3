# ==============================================================================
# trim.test   tests of the two-point trim solver
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. trim trim.tcl]

# ------------------------------------------------------------------------------
# Signal helpers
# ------------------------------------------------------------------------------
# A channel whose untrimmed line is chosen so that the pair (slope, offset)
# reads exactly 2.000 mV/K when the DAC is flat. Readings are taken from that
# line at the two trim temperatures.

set kelvin 273.15
set gain   2.0e-3
set step   0.0045
set dac    1.9e-3

# the signals' own steps, so that the tests do not follow the design values
set steps [list -slope_step $step -offset_step $dac -dac_shape 0.0]

proc untrimmed_line {slope offset} {
    global gain step dac
    set scale [expr {1.0 + ($slope - 16) * $step}]
    list [expr {$gain / $scale}] [expr {-($offset - 16) * $dac / $scale}]
}

proc reading {line temp} {
    global kelvin
    lassign $line a b
    list [expr {$a * ($temp + $kelvin) + $b}] $temp
}

proc solve_line {line args} {
    global steps
    ::gorse::trim::solve [reading $line 25.0] [reading $line 105.0] {*}$steps {*}$args
}

proc codes {result} {
    list [dict get $result slope] [dict get $result offset]
}

# Largest error over the range of a channel that follows the forward model
# with its own DAC shape, read at the chosen codes.
proc true_peak {line slope offset shape} {
    global kelvin gain step dac
    lassign $line a b
    set peak 0.0
    for {set temp -40} {$temp <= 125} {incr temp} {
        set t_k [expr {$temp + $kelvin}]
        set vout [expr {($a * $t_k + $b) * (1.0 + ($slope - 16) * $step)
                        + ($offset - 16) * $dac * pow($t_k / 298.15, $shape)}]
        set peak [expr {max($peak, abs($vout / $gain - $t_k))}]
    }
    return $peak
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test known-centre {a channel already on 2.000 mV/K keeps codes 16} -body {
    codes [solve_line [untrimmed_line 16 16]]
} -result {16 16}

test known-slope-up {a gain 2.7 % low asks for six slope steps up} -body {
    codes [solve_line [untrimmed_line 22 16]]
} -result {22 16}

test known-slope-down {a gain high asks for slope steps down} -body {
    codes [solve_line [untrimmed_line 9 16]]
} -result {9 16}

test known-offset-up {a reading 7 steps low asks for offset 23} -body {
    codes [solve_line [untrimmed_line 16 23]]
} -result {16 23}

test known-offset-down {a reading 5 steps high asks for offset 11} -body {
    codes [solve_line [untrimmed_line 16 11]]
} -result {16 11}

test known-both {slope and offset errors together} -body {
    codes [solve_line [untrimmed_line 12 25]]
} -result {12 25}

test known-peak {an exact pair predicts no error} -body {
    expr {[dict get [solve_line [untrimmed_line 20 9]] peak_error_c] < 1e-6}
} -result 1

test reading-order {readings in either order give one answer} -body {
    set line [untrimmed_line 19 13]
    set forward [::gorse::trim::solve [reading $line 25.0] [reading $line 105.0] {*}$steps]
    set backward [::gorse::trim::solve [reading $line 105.0] [reading $line 25.0] {*}$steps]
    list [codes $forward] [codes $backward]
} -result {{19 13} {19 13}}

test unequal-offsets {of two channels, the one read higher gets the lower offset} -body {
    set high [codes [solve_line [untrimmed_line 16 12]]]
    set low  [codes [solve_line [untrimmed_line 16 20]]]
    list $high $low
} -result {{16 12} {16 20}}

test swapped-voltages {voltages swapped between the two readings are refused} -body {
    set line [untrimmed_line 16 16]
    lassign [reading $line 25.0] v1
    lassign [reading $line 105.0] v2
    ::gorse::trim::solve [list $v2 25.0] [list $v1 105.0] {*}$steps
} -returnCodes error -match glob -result {trim: readings fall with temperature*}

# ------------------------------------------------------------------------------
# Code ends
# ------------------------------------------------------------------------------

test end-flag {a correction past the range lands on a code end and is flagged} -body {
    set result [solve_line [untrimmed_line 16 40]]
    list [dict get $result offset] [dict get $result on_end]
} -result {31 1}

test no-end-flag {an inner pair is not flagged} -body {
    dict get [solve_line [untrimmed_line 14 18]] on_end
} -result 0

# ------------------------------------------------------------------------------
# DAC shape at both ends of its range
# ------------------------------------------------------------------------------
# With a large offset correction the DAC's temperature shape decides the
# best pair. Told the true shape, the solver must leave less than half a
# degree; told the opposite end, its answer must be worse.

foreach shape {-0.15 0.15} {
    test dac-shape-$shape "DAC shape $shape with a 10-step correction" -body {
        set line [untrimmed_line 16 26]
        lassign [reading $line 25.0] v1
        lassign [reading $line 105.0] v2
        set result [::gorse::trim::solve [list $v1 25.0] [list $v2 105.0] {*}$steps -dac_shape $shape]
        set right [true_peak $line {*}[codes $result] $shape]
        set other [::gorse::trim::solve [list $v1 25.0] [list $v2 105.0] {*}$steps -dac_shape [expr {-$shape}]]
        set wrong [true_peak $line {*}[codes $other] $shape]
        list [expr {$right < 0.5}] [expr {$wrong >= $right}] [expr {abs([dict get $result peak_error_c] - $right) < 0.01}]
    } -result {1 1 1}
}

test dac-shape-moves-slope {shape +0.15 and -0.15 pick different pairs for a 14-step correction} -body {
    set line [untrimmed_line 16 30]
    set up   [codes [solve_line $line -dac_shape 0.15]]
    set down [codes [solve_line $line -dac_shape -0.15]]
    expr {$up ne $down}
} -result 1

test offset-step-used {an offset step twice the nominal halves the correction} -body {
    codes [solve_line [untrimmed_line 16 24] -offset_step 3.8e-3]
} -result {16 20}

test slope-step-used {a slope step twice the nominal halves the slope correction} -body {
    codes [solve_line [untrimmed_line 24 16] -slope_step 0.009]
} -result {20 16}

# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

test missing-reading {one reading only} -body {
    ::gorse::trim::solve {0.5963 25.0}
} -returnCodes error -match glob -result {wrong # args*}

test short-reading {a reading without its temperature} -body {
    ::gorse::trim::solve {0.5963} {0.7563 105.0}
} -returnCodes error -match glob -result {trim: first reading must be a pair*}

test garbled-voltage {a voltage that is not a number} -body {
    ::gorse::trim::solve {0.59x3 25.0} {0.7563 105.0}
} -returnCodes error -match glob -result {trim: first reading voltage is not a number*}

test garbled-temperature {a temperature that is not a number} -body {
    ::gorse::trim::solve {0.5963 25.0} {0.7563 hot}
} -returnCodes error -match glob -result {trim: second reading temperature is not a number*}

test nan-voltage {a NaN reading} -body {
    ::gorse::trim::solve {NaN 25.0} {0.7563 105.0}
} -returnCodes error -match glob -result {trim: first reading voltage is not*}

test dead-channel {a channel reading zero volts} -body {
    ::gorse::trim::solve {0.0 25.0} {0.0 105.0}
} -returnCodes error -match glob -result {trim: first reading voltage 0.0 V lies outside*}

test same-temperature {two readings at one temperature} -body {
    ::gorse::trim::solve {0.5963 25.0} {0.5970 25.5}
} -returnCodes error -match glob -result {trim: readings at 25.0 C and 25.5 C lie closer*}

test unknown-option {a misspelt option} -body {
    ::gorse::trim::solve {0.5963 25.0} {0.7563 105.0} -offset_stp 2e-3
} -returnCodes error -match glob -result {trim: unknown option*}

test odd-options {an option without its value} -body {
    ::gorse::trim::solve {0.5963 25.0} {0.7563 105.0} -dac_shape
} -returnCodes error -match glob -result {trim: options must come in pairs*}

# ------------------------------------------------------------------------------
# Averaged readings
# ------------------------------------------------------------------------------

proc samples_about {reading offsets} {
    lassign $reading vout temp
    list [lmap offset $offsets {expr {$vout + $offset}}] $temp
}

test average-known {samples about the true reading give the single reading's codes} -body {
    set line [untrimmed_line 19 13]
    set first [samples_about [reading $line 25.0] {-0.2e-3 0.1e-3 0.0 0.1e-3}]
    set second [samples_about [reading $line 105.0] {0.3e-3 -0.3e-3}]
    set result [::gorse::trim::solve $first $second {*}$steps]
    list [codes $result] [dict get $result samples]
} -result {{19 13} {4 2}}

test average-mean {the reading is the mean of its samples, in either order} -body {
    set line [untrimmed_line 16 16]
    lassign [reading $line 105.0] hot
    set up   [::gorse::trim::solve [list {0.5960 0.5962 0.5970} 25.0] [list $hot 105.0] {*}$steps]
    set down [::gorse::trim::solve [list {0.5970 0.5962 0.5960} 25.0] [list $hot 105.0] {*}$steps]
    set mean [expr {(0.5960 + 0.5962 + 0.5970) / 3.0}]
    set a [dict get $up line_volts_per_kelvin]
    set b [dict get $up line_intercept_volts]
    set other [expr {[dict get $down line_volts_per_kelvin] * 298.15 + [dict get $down line_intercept_volts]}]
    list [expr {abs($a * 298.15 + $b - $mean) < 1e-12}] [expr {abs($other - $mean) < 1e-12}] [expr {[codes $up] eq [codes $down]}]
} -result {1 1 1}

test average-empty {a reading with no sample is refused} -body {
    ::gorse::trim::solve {{} 25.0} {0.7563 105.0}
} -returnCodes error -match glob -result {trim: first reading holds no voltage sample}

test average-garbled {a sample that is not a number is refused} -body {
    ::gorse::trim::solve {{0.5963 0.5964} 25.0} {{0.7563 0.75x3} 105.0}
} -returnCodes error -match glob -result {trim: second reading voltage is not a number*}

test average-spread {a sample 2 mV off the median is refused at 0.15 C rms} -body {
    ::gorse::trim::solve {{0.5963 0.5964 0.5983} 25.0} {0.7563 105.0}
} -returnCodes error -match glob -result {trim: first reading sample 0.598300 V lies 1.90 mV from the median*}

test average-spread-low {the same sample below the median is refused too} -body {
    ::gorse::trim::solve {{0.5943 0.5963 0.5964} 25.0} {0.7563 105.0}
} -returnCodes error -match glob -result {trim: first reading sample 0.594300 V lies 2.00 mV*}

test average-spread-noise {the allowed spread follows the stated noise} -body {
    dict get [::gorse::trim::solve {{0.5963 0.5964 0.5983} 25.0} {0.7563 105.0} -noise_rms_c 0.3] samples
} -result {3 1}

test noise-gain-known {readings at 25 C and 105 C double the noise at -40 C} -body {
    format %.4f [::gorse::trim::noise_gain]
} -result [format %.4f [expr {hypot(145.0 / 80.0, 65.0 / 80.0)}]]

test samples-needed-known {0.15 C rms needs 80 samples a reading, 0.216 C needs 166} -body {
    list [::gorse::trim::samples_needed] [::gorse::trim::samples_needed -noise_rms_c 0.216]
} -result {80 166}

test samples-needed-double {twice the noise needs four times the samples} -body {
    list [::gorse::trim::samples_needed -noise_rms_c 0.1] [::gorse::trim::samples_needed -noise_rms_c 0.2]
} -result {36 143}

test samples-needed-result {the solver states the averaging for its own temperatures} -body {
    set line [untrimmed_line 16 16]
    set result [::gorse::trim::solve [reading $line 105.0] [reading $line 25.0] {*}$steps]
    dict get $result samples_needed
} -result 80

test samples-needed-garbled {a noise that is not a number is refused} -body {
    ::gorse::trim::samples_needed -noise_rms_c high
} -returnCodes error -match glob -result {trim: option -noise_rms_c is not a number*}

test bits-lsb-first {code pins are LSB first} -body {
    list [::gorse::trim::bits 16] [::gorse::trim::bits 11] [::gorse::trim::bits 0] [::gorse::trim::bits 31]
} -result {{0 0 0 0 1} {1 1 0 1 0} {0 0 0 0 0} {1 1 1 1 1}}

test bits-range {a code past 31 is refused} -body {
    ::gorse::trim::bits 32
} -returnCodes error -match glob -result {trim: code must be an integer*}

cleanupTests
