# ==============================================================================
# trim.tcl   two-point trim code solver for gorse-probe
# ==============================================================================

package require Tcl 8.6

namespace eval ::gorse::trim {
    namespace export solve predict samples_needed noise_gain

    # --------------------------------------------------------------------------
    # Nominal design values
    # --------------------------------------------------------------------------
    # slope_step is R_step / (R_foot + R_base + 16 R_step), 0.1 / 22 resistor
    # units. offset_step is I_U * R_foot at 25 C and dac_shape is m in
    # I_U * R_foot ~ T^m, both from the typical-corner reference bench of the
    # schematic. They must follow any change to the string or the DAC.
    variable nominal [dict create \
        slope_step   0.004545 \
        offset_step  1.891e-3 \
        dac_shape    0.0 \
        gain         2.000e-3 \
        t_min        -40.0 \
        t_max        125.0 \
        t_grid       1.0 \
        code_mid     16 \
        code_max     31 \
        noise_rms_c  0.15 \
        noise_add_c  0.1 \
        sigmas       3.0 \
        first_c      25.0 \
        second_c     105.0]

    # A sample further than this many noise sigmas from its reading's median
    # is a tester fault, not noise.
    variable outlier_sigmas 5.0

    # Plausibility window for a reading; anything outside is a wiring or
    # tester fault rather than a channel to trim.
    variable vout_min   0.05
    variable vout_max   2.0
    variable temp_min   -60.0
    variable temp_max   175.0
    variable min_span_c 20.0

    variable kelvin     273.15
    variable t_ref      298.15
}

# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

proc ::gorse::trim::Fail {message} {
    return -code error -errorcode [list GORSE TRIM INPUT] "trim: $message"
}

proc ::gorse::trim::Number {what value} {
    if {![string is double -strict $value]} {
        Fail "$what is not a number: '$value'"
    }
    if {$value != $value || abs($value) == Inf} {
        Fail "$what is not finite: '$value'"
    }
    return [expr {double($value)}]
}

proc ::gorse::trim::Reading {what reading settings} {
    variable vout_min
    variable vout_max
    variable temp_min
    variable temp_max

    if {[catch {llength $reading} count] || $count != 2} {
        Fail "$what must be a pair {vout_volts temp_celsius}, got '$reading'"
    }
    lassign $reading samples temp
    set vout [Average $what $samples $settings]
    set temp [Number "$what temperature" $temp]
    if {$vout < $vout_min || $vout > $vout_max} {
        Fail "$what voltage $vout V lies outside $vout_min V to $vout_max V"
    }
    if {$temp < $temp_min || $temp > $temp_max} {
        Fail "$what temperature $temp C lies outside $temp_min C to $temp_max C"
    }
    return [list $vout $temp [llength $samples]]
}

# One reading may be a list of ADC samples of VOUT, which is averaged. The
# spread is judged against the channel's stated noise: a sample more than
# outlier_sigmas noise sigmas from the median fails the whole reading.
proc ::gorse::trim::Average {what samples settings} {
    variable outlier_sigmas

    if {[catch {llength $samples} count] || $count == 0} {
        Fail "$what holds no voltage sample"
    }
    set values {}
    foreach sample $samples {
        lappend values [Number "$what voltage" $sample]
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        set median [lindex $sorted $middle]
    } else {
        set median [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
    }
    set allowed [expr {$outlier_sigmas * [dict get $settings noise_rms_c] * [dict get $settings gain]}]
    foreach value [list [lindex $sorted 0] [lindex $sorted end]] {
        if {abs($value - $median) > $allowed} {
            Fail [format "%s sample %.6f V lies %.2f mV from the median, beyond %.2f mV of noise" \
                      $what $value [expr {1e3 * abs($value - $median)}] [expr {1e3 * $allowed}]]
        }
    }
    return [expr {[::tcl::mathop::+ {*}$values] / $count}]
}

proc ::gorse::trim::Options {arguments} {
    variable nominal

    if {[llength $arguments] % 2} {
        Fail "options must come in pairs, got '$arguments'"
    }
    set values $nominal
    foreach {key value} $arguments {
        set name [string trimleft $key -]
        if {![dict exists $nominal $name]} {
            Fail "unknown option '$key'"
        }
        dict set values $name [Number "option $key" $value]
    }
    dict with values {
        if {$slope_step <= 0 || $slope_step > 0.05} {
            Fail "slope_step $slope_step lies outside 0 to 0.05"
        }
        if {$offset_step <= 0 || $offset_step > 0.02} {
            Fail "offset_step $offset_step V lies outside 0 to 0.02 V"
        }
        if {abs($dac_shape) > 1.0} {
            Fail "dac_shape $dac_shape lies outside -1 to 1"
        }
        if {$gain <= 0} {
            Fail "gain must be positive"
        }
        if {$t_grid <= 0 || $t_max <= $t_min} {
            Fail "temperature range $t_min C to $t_max C with step $t_grid is empty"
        }
        if {$noise_rms_c < 0 || $noise_add_c <= 0 || $sigmas <= 0} {
            Fail "noise $noise_rms_c C, allowance $noise_add_c C and $sigmas sigmas must be positive"
        }
        if {$second_c <= $first_c} {
            Fail "second trim temperature $second_c C must lie above the first, $first_c C"
        }
    }
    return $values
}

# ------------------------------------------------------------------------------
# Transfer prediction
# ------------------------------------------------------------------------------
# The reading at the untrimmed codes is a line a * T_K + b. A slope code
# scales the whole string voltage, and the offset DAC adds its own current
# below every tap, so V(s, o, T) = (a T_K + b)(1 + (s - 16) k) +
# (o - 16) d (T_K / 298.15)^m.

proc ::gorse::trim::predict {line slope offset temp values} {
    variable kelvin
    variable t_ref

    lassign $line a b
    set t_k [expr {$temp + $kelvin}]
    dict with values {
        return [expr {($a * $t_k + $b) * (1.0 + ($slope - $code_mid) * $slope_step)
                      + ($offset - $code_mid) * $offset_step * pow($t_k / $t_ref, $dac_shape)}]
    }
}

# ------------------------------------------------------------------------------
# Code search
# ------------------------------------------------------------------------------
# Every one of the 1024 pairs is scored by its largest predicted error over
# the range. A sequential solve (offset from the intercept, then slope) was
# rejected because its rounding steps add up to more than the joint optimum.

proc ::gorse::trim::solve {first second args} {
    variable kelvin
    variable min_span_c

    set values [Options $args]
    lassign [Reading "first reading" $first $values] v1 t1 n1
    lassign [Reading "second reading" $second $values] v2 t2 n2
    if {abs($t2 - $t1) < $min_span_c} {
        Fail "readings at $t1 C and $t2 C lie closer than $min_span_c C"
    }

    set a [expr {($v2 - $v1) / ($t2 - $t1)}]
    set b [expr {$v1 - $a * ($t1 + $kelvin)}]
    if {$a <= 0} {
        Fail "readings fall with temperature ($v1 V at $t1 C, $v2 V at $t2 C)"
    }
    set line [list $a $b]

    dict with values {}
    set temps {}
    for {set index 0} {$t_min + $index * $t_grid <= $t_max + 1e-9} {incr index} {
        lappend temps [expr {$t_min + $index * $t_grid}]
    }
    if {[lindex $temps end] < $t_max} {
        lappend temps $t_max
    }

    set best_error Inf
    for {set slope 0} {$slope <= $code_max} {incr slope} {
        for {set offset 0} {$offset <= $code_max} {incr offset} {
            set peak 0.0
            foreach temp $temps {
                set vout [predict $line $slope $offset $temp $values]
                set error [expr {abs($vout / $gain - $kelvin - $temp)}]
                if {$error > $peak} {
                    set peak $error
                    if {$peak >= $best_error} break
                }
            }
            if {$peak < $best_error} {
                set best_error $peak
                set best [list $slope $offset]
            }
        }
    }

    lassign $best slope offset
    set on_end [expr {$slope in {0 31} || $offset in {0 31}}]
    return [dict create slope $slope offset $offset \
                peak_error_c $best_error on_end $on_end \
                line_volts_per_kelvin $a line_intercept_volts $b \
                samples [list $n1 $n2] \
                samples_needed [samples_needed {*}$args -first_c [expr {min($t1, $t2)}] -second_c [expr {max($t1, $t2)}]]]
}

# ------------------------------------------------------------------------------
# Averaging of each reading
# ------------------------------------------------------------------------------
# The trimmed line passes through both readings, so a noise n1 on the first
# and n2 on the second move the reading at T by n1 (T2 - T) / (T2 - T1) +
# n2 (T - T1) / (T2 - T1). The gain is largest at an end of the range, 1.99 at
# -40 C for readings at 25 C and 105 C. Each reading then needs N samples with
# sigmas * gain * noise / sqrt(N) within the allowance: 80 for 0.15 C rms.
# The samples must be spread over 1 s or more. The samples average the noise
# from about 1 Hz up. Flicker noise below 1 Hz, which readings taken minutes
# apart do not share, is not averaged and is not in the allowance.

proc ::gorse::trim::noise_gain {args} {
    set values [Options $args]
    dict with values {}
    set span [expr {$second_c - $first_c}]
    set peak 0.0
    foreach temp [list $t_min $t_max] {
        set spread [expr {hypot(($second_c - $temp) / $span, ($temp - $first_c) / $span)}]
        set peak [expr {max($peak, $spread)}]
    }
    return $peak
}

proc ::gorse::trim::samples_needed {args} {
    set values [Options $args]
    set spread [noise_gain {*}$args]
    dict with values {}
    set ratio [expr {$sigmas * $spread * $noise_rms_c / $noise_add_c}]
    return [expr {max(1, int(ceil($ratio * $ratio - 1e-9)))}]
}

# ------------------------------------------------------------------------------
# Code pins
# ------------------------------------------------------------------------------

proc ::gorse::trim::bits {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        Fail "code must be an integer from 0 to 31, got '$code'"
    }
    set pins {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend pins [expr {($code >> $bit) & 1}]
    }
    return $pins
}

package provide gorse::trim 1.0
