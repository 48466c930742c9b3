# ==============================================================================
# trim.tcl   two-point trim and sweep of one channel
# ==============================================================================

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim trim.tcl]
source [file join $root benches pipe.tcl]
namespace import ::gorse::pipe::*

::gorse::pipe::require trim SIGNOFF_VDD
set work       $::env(SIGNOFF_DIR)
set corner_vdd $::env(SIGNOFF_VDD)
set supplies   {1.62 1.8 1.98}
set trim_temps {25 105}
set t_low      -40
set t_high     125

# signoff leaves SIGNOFF_SEED empty for a corner's nominal run
if {![info exists ::env(SIGNOFF_SEED)]} {
    fail "SIGNOFF_SEED is not set"
}
set seed $::env(SIGNOFF_SEED)
if {$seed eq ""} {
    set sample 0
} elseif {[string is integer -strict $seed]} {
    set sample 1
} else {
    fail "unparsed SIGNOFF_SEED '$seed'"
}

# temperature step of the corner sweeps
set sweep_step 15.0

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
# The code pins are moved with alter and the starting guesses with alterparam
# and reset, which keep the mismatch draw, so the trim readings and every
# point see one draw.

set deck [file join $work trim.sp]
deck $deck "gorse-probe trim run"
start $deck

proc error_c {vout temp} {
    expr {$vout / 2.0e-3 - 273.15 - $temp}
}

# one row of a point: temperature, VOUT, junction, DB and E
proc point {temp supply slope offset} {
    set values [solve $temp $supply $slope $offset]
    list $temp [dict get $values vout] [dict get $values tj] [dict get $values xdut.db] [dict get $values xdut.e]
}

# ------------------------------------------------------------------------------
# Readings at the trim temperatures
# ------------------------------------------------------------------------------

set readings [lmap temp $trim_temps {point $temp $corner_vdd 16 16}]
set reference [expr {([ptat_ratio [lindex $readings 0] 3] + [ptat_ratio [lindex $readings 1] 3]) / 2.0}]
if {[off_line $readings 3 $reference] ne ""} {
    fail "the two trim readings disagree on the core current per kelvin"
}

set pairs {}
foreach row $readings {
    lassign $row temp vout
    lappend pairs [list $vout $temp]
    puts "reading_[format %.0f $temp]_v = [format %.7f $vout]"
}
set result [::gorse::trim::solve {*}$pairs]
set slope  [dict get $result slope]
set offset [dict get $result offset]

puts "slope_code = $slope"
puts "offset_code = $offset"
puts "code_end = [dict get $result on_end]"
puts "predicted_error_c = [format %.4f [dict get $result peak_error_c]]"

# ------------------------------------------------------------------------------
# Errors with the trimmed codes
# ------------------------------------------------------------------------------
# A mismatch sample is judged on the yield alone, so it takes only the two
# ends at the lowest supply. The nominal run takes every supply in 15 C steps,
# each sweep starting at the end nearest the last point solved, so that every
# guess is moved as little as possible. A point off the core's PTAT line, or
# with a gain away from the rest of its sweep, is a false operating point, and
# the bench fails on it.

set last_temp [lindex $trim_temps end]

proc errors_over {supply step} {
    global slope offset t_low t_high temps reference last_temp
    set count [expr {int(round(($t_high - $t_low) / $step)) + 1}]
    set order {}
    for {set index 0} {$index < $count} {incr index} {
        lappend order [expr {$t_low + $index * $step}]
    }
    if {abs($t_high - $last_temp) < abs($t_low - $last_temp)} {
        set order [lreverse $order]
    }
    set data [lsort -real -index 0 [lmap temp $order {point $temp $supply $slope $offset}]]
    set last_temp [lindex $order end]

    set off [lsort -integer -unique [concat [off_line $data 3 $reference] [off_gain $data 1 3]]]
    if {$off ne ""} {
        set listed [lmap index $off {format %.1f [lindex $data $index 0]}]
        fail "points at [join $listed {, }] C and $supply V lie off the channel's line"
    }

    set errors {}
    set temps {}
    foreach row $data {
        lassign $row temp vout
        lappend errors [error_c $vout $temp]
        lappend temps $temp
    }
    return $errors
}

proc peak {values} {
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}

set low [lindex $supplies 0]
if {$sample} {
    set errors($low) [errors_over $low [expr {$t_high - $t_low}]]
} else {
    foreach supply $supplies {
        set errors($supply) [errors_over $supply $sweep_step]
    }
}
finish
lassign [solved_counts] points stepped retried
puts "points = $points"
puts "stepped_points = $stepped"
puts "retried_points = $retried"

set ends [list [lindex $errors($low) 0] [lindex $errors($low) end]]
puts "end_error_c = [format %.4f [peak $ends]]"
puts "within_2p5 = [expr {[peak $ends] <= 2.5}]"
puts "end_error_m40_c = [format %.4f [lindex $ends 0]]"
puts "end_error_125_c = [format %.4f [lindex $ends 1]]"
if {$sample} {
    exit 0
}

# errors of the nominal run, for the datasheet's curves
set out [open [file join $work trim_errors.txt] w]
puts $out "temp_c supply_v error_c"
foreach supply $supplies {
    foreach temp $temps error $errors($supply) {
        puts $out "[format %.2f $temp] $supply [format %.5f $error]"
    }
}
close $out

set worst 0.0
foreach supply $supplies {
    set worst [expr {max($worst, [peak $errors($supply)])}]
    puts "error_[string map {. v} $supply]_c = [format %.4f [peak $errors($supply)]]"
}
set high [lindex $supplies end]
set shifts {}
foreach low_error $errors($low) high_error $errors($high) {
    lappend shifts [expr {$high_error - $low_error}]
}
puts "error_c = [format %.4f $worst]"
puts "supply_shift_c = [format %.4f [peak $shifts]]"
