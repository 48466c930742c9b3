# ==============================================================================
# span.tcl   slope and offset trim span at the corner
# ==============================================================================

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches pipe.tcl]
namespace import ::gorse::pipe::*

::gorse::pipe::require span {SIGNOFF_VDD SIGNOFF_TEMP}
set work        $::env(SIGNOFF_DIR)
set corner_vdd  $::env(SIGNOFF_VDD)
set corner_temp $::env(SIGNOFF_TEMP)

# ------------------------------------------------------------------------------
# One operating point per code pair
# ------------------------------------------------------------------------------
# Pairs are slope code then offset code. The steps next to 16 come before the
# ends, so that every guess is moved from a nearby point.

set pairs {{16 16} {15 16} {17 16} {0 16} {31 16} {16 15} {16 17} {16 0} {16 31}}

set deck [file join $work span.sp]
deck $deck "gorse-probe trim span"
start $deck
foreach pair $pairs {
    set reading($pair) [dict get [solve $corner_temp $corner_vdd {*}$pair] vout]
}
finish

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set centre $reading([list 16 16])
foreach {name slope} {slope_down 0 slope_up 31 slope_15 15 slope_17 17} {
    puts "${name}_pct = [format %.5f [expr {100.0 * ($reading([list $slope 16]) / $centre - 1.0)}]]"
}
foreach {name offset} {offset_down 0 offset_up 31 offset_15 15 offset_17 17} {
    puts "${name}_c = [format %.5f [expr {($reading([list 16 $offset]) - $centre) / 2.0e-3}]]"
}
lassign [solved_counts] points stepped retried
puts "points = $points"
puts "stepped_points = $stepped"
puts "retried_points = $retried"
