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
# The code pins are moved with alter, so the trim readings and every sweep
# see one mismatch draw.

set deck [file join $work trim.sp]
deck $deck "gorse-probe trim run"
start $deck

proc error_c {vout temp} {
    expr {$vout / 2.0e-3 - 273.15 - $temp}
}

set probes {v(vout) v(tj) v(xdut.db) v(xdut.e)}

# ------------------------------------------------------------------------------
# Readings at the trim temperatures
# ------------------------------------------------------------------------------

pins $corner_vdd 16 16
core_alive
set readings [sweep "dc temp [lindex $trim_temps 0] [lindex $trim_temps 1] [expr {[lindex $trim_temps 1] - [lindex $trim_temps 0]}]" $probes 2]
core_rows $readings 3 "at a trim reading"
set reference [expr {([ptat_ratio [lindex $readings 0] 3] + [ptat_ratio [lindex $readings 1] 3]) / 2.0}]
if {[off_line $readings 3 $reference] ne ""} {
    fail "the two trim readings disagree on the core current per kelvin"
}

set pairs {}
foreach row $readings {
    lassign $row scale vout temp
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
# Every temperature point of the channel restarts with gmin stepping under
# the kit's set-up, about 3 s each. A mismatch sample is judged on the yield
# alone, so it takes only the two ends at the lowest supply. The nominal run
# sweeps every supply in 15 C steps.

# A point off the core's PTAT line, or with a gain away from the rest of its
# sweep, is a false operating point. The circuit is then reset, which drops
# the solution that the earlier sweeps left behind and keeps the mismatch
# draw, and solved from a fresh operating point at the same pins: first the
# whole sweep from the hot end down, then each point that is still off on its
# own. The same sweep upwards from a reset gave the same false point. The
# bench fails if a point stays off.
proc off_points {data} {
    global reference
    lsort -integer -unique [concat [off_line $data 3 $reference] [off_gain $data 1 3]]
}

proc fresh_start {supply} {
    global slope offset
    send "reset"
    pins $supply $slope $offset
    core_alive
}

proc note_off {off data supply action} {
    set temps [lmap index $off {format %.1f [lindex $data $index 0]}]
    puts "note: points at [join $temps {, }] C and $supply V off the channel's line, $action"
}

proc resolve_off_line {data supply low high step} {
    global probes
    set rows [llength $data]
    set off [off_points $data]
    if {$off eq ""} {
        return $data
    }
    note_off $off $data $supply "swept again downwards after a reset"
    fresh_start $supply
    set data [lreverse [sweep "dc temp $high $low -$step" $probes $rows]]
    core_rows $data 3 "at $supply V"

    set off [off_points $data]
    if {$off eq ""} {
        return $data
    }
    note_off $off $data $supply "solved one by one after a reset"
    fresh_start $supply
    foreach index $off {
        set temp [lindex $data $index 0]
        lset data $index [lindex [sweep "dc temp $temp $temp 1" $probes 1] 0]
    }
    core_rows $data 3 "at $supply V"

    set off [off_points $data]
    if {$off ne ""} {
        set temps [lmap index $off {format %.1f [lindex $data $index 0]}]
        fail "points at [join $temps {, }] C and $supply V stay off the channel's line"
    }
    return $data
}

proc errors_over {supply step} {
    global slope offset probes t_low t_high temps
    pins $supply $slope $offset
    set rows [expr {int(round(($t_high - $t_low) / $step)) + 1}]
    set data [sweep "dc temp $t_low $t_high $step" $probes $rows]
    core_rows $data 3 "at $supply V"
    set data [resolve_off_line $data $supply $t_low $t_high $step]
    foreach row [list [lindex $data 0] [lindex $data end]] end [list $t_low $t_high] {
        if {abs([lindex $row 2] - $end) > 1e-6} {
            fail "sweep at $supply V ends at [lindex $row 2] C, not $end C"
        }
    }
    set errors {}
    set temps {}
    foreach row $data {
        lassign $row scale vout temp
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
