# ==============================================================================
# model.tcl   channel model parameters and agreement at one corner
# ==============================================================================

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches pipe.tcl]
source [file join $root model channels.tcl]
namespace import ::gorse::pipe::*

::gorse::pipe::require model {SIGNOFF_VDD SIGNOFF_TEMP}
set work        $::env(SIGNOFF_DIR)
set corner_vdd  $::env(SIGNOFF_VDD)
set corner_temp $::env(SIGNOFF_TEMP)

set kelvin   273.15
set t_ref    298.15
set gain     2.0e-3
set supplies {1.62 1.98}
set temps    {-40 25 125}
set vdd_ref  1.8

# The extraction uses slope 20 and offset 20 (bits 2 and 4). The comparison
# pairs lie on both sides of 16 with OFFSET3 equal to OFFSET4, which the
# extraction codes never have, so a DAC whose two upper bits are exchanged
# cannot hide in the extracted step.
set step_code   20
set comparisons {{10 26} {23 5}}

# One point for each comparison pair at a temperature and a supply that the
# fit never sees, because every whole-channel point costs 15 s to 30 s.
set beyond_supply 1.8
set beyond_temps  {0 70}

# Supply transfer: 20 points a decade from 1 Hz puts 1 kHz, 100 kHz and 1 MHz
# at rows 60, 100 and 120. The fit runs a decade past the compared band so
# that the sections do not turn up just above it.
set transfer_analysis "ac dec 20 1 10meg"
set transfer_rows     141
set transfer_marks    {1khz 60 100khz 100 1mhz 120}
set section_count     4
set fit_tolerance     0.01

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

set deck [file join $work channel.sp]
deck $deck "gorse-probe model extraction"
start $deck

proc seconds {start} {
    format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]
}

# Supply transfer at the corner, codes 16. The point is solved first, so
# that the AC run's own operating point starts from its nets.
set start [clock milliseconds]
solve $corner_temp $corner_vdd 16 16
prepare $corner_temp $corner_vdd 16 16
set transfer [supply_transfer 16 16 $transfer_analysis $transfer_rows]
puts "channel supply transfer at $corner_vdd V: $transfer_rows points in [seconds $start] s"

# Readings at the three temperatures, one supply and one code pair, taken
# from the end nearest the last point solved.
proc readings {supply slope offset} {
    global temps
    set start [clock milliseconds]
    set order $temps
    if {abs([lindex $temps end] - [last_temp]) < abs([lindex $temps 0] - [last_temp])} {
        set order [lreverse $temps]
    }
    foreach temp $order {
        set at($temp) [dict get [solve $temp $supply $slope $offset] vout]
    }
    set values [lmap temp $temps {set at($temp)}]
    puts "channel codes $slope $offset at $supply V: [join [lmap temp $temps value $values {format {%.0f C %.6f V} $temp $value}] {, }] ([seconds $start] s)"
    return $values
}

# one reading at one temperature
proc reading {supply slope offset temp} {
    set start [clock milliseconds]
    set value [dict get [solve $temp $supply $slope $offset] vout]
    puts "channel codes $slope $offset at $supply V: [format {%.0f C %.6f V} $temp $value] ([seconds $start] s)"
    return $value
}

# untrimmed line at each supply
foreach supply $supplies {
    set untrimmed($supply) [readings $supply 16 16]
}

# slope and offset steps at the low supply, against its untrimmed readings
lassign $temps cold room hot
set low         [lindex $supplies 0]
set base        [lindex $untrimmed($low) 1]
set base_hot    [lindex $untrimmed($low) 2]
set sloped      [reading $low $step_code 16 $room]
set shifted     [reading $low 16 $step_code $room]
set shifted_hot [reading $low 16 $step_code $hot]

# channel at the comparison pairs
foreach pair $comparisons {
    foreach supply $supplies {
        set channel($pair,$supply) [readings $supply {*}$pair]
    }
}

# channel beyond the fit, one point for each pair
foreach pair $comparisons temp $beyond_temps {
    set beyond($pair) [reading $beyond_supply {*}$pair $temp]
}
finish
lassign [solved_counts] points stepped retried
puts "points = $points"
puts "stepped_points = $stepped"
puts "retried_points = $retried"

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
# The three temperatures fix the line and its bow at each supply exactly.
# The bow is kept as their mean, and the line at the reference supply and its
# change per volt are interpolated.

proc fit {temps values} {
    global kelvin t_ref
    lassign [lmap temp $temps {expr {$temp + $kelvin - $t_ref}}] x0 x1 x2
    lassign $values y0 y1 y2
    set first  [expr {($y1 - $y0) / ($x1 - $x0)}]
    set second [expr {($y2 - $y1) / ($x2 - $x1)}]
    set curvature [expr {($second - $first) / ($x2 - $x0)}]
    set slope [expr {$first - $curvature * ($x0 + $x1)}]
    set value [expr {$y0 - $slope * $x0 - $curvature * $x0 * $x0}]
    return [list $slope [expr {$value - $slope * $t_ref}] $curvature]
}

lassign $supplies low high
lassign [fit $temps $untrimmed($low)]  slope_low  intercept_low  curvature_low
lassign [fit $temps $untrimmed($high)] slope_high intercept_high curvature_high
set span [expr {$high - $low}]
set supply_slope     [expr {($slope_high - $slope_low) / $span}]
set supply_intercept [expr {($intercept_high - $intercept_low) / $span}]
set line_slope       [expr {$slope_low + $supply_slope * ($vdd_ref - $low)}]
set line_intercept   [expr {$intercept_low + $supply_intercept * ($vdd_ref - $low)}]
set line_curvature   [expr {($curvature_low + $curvature_high) / 2.0}]

set codes         [expr {$step_code - 16}]
set slope_step    [expr {($sloped / $base - 1.0) / $codes}]
set offset_step_room [expr {($shifted - $base) / $codes}]
set offset_step_hot  [expr {($shifted_hot - $base_hot) / $codes}]
if {$slope_step <= 0 || $offset_step_room <= 0 || $offset_step_hot <= 0} {
    fail "steps do not rise with their codes (slope $slope_step, offset $offset_step_room V and $offset_step_hot V)"
}
set dac_shape [expr {log($offset_step_hot / $offset_step_room)
                     / log(($hot + $kelvin) / ($room + $kelvin))}]
set offset_step [expr {$offset_step_room * pow($t_ref / ($room + $kelvin), $dac_shape)}]

set parameters [list \
    line_slope       $line_slope \
    line_intercept   $line_intercept \
    line_curvature   $line_curvature \
    vdd_ref          $vdd_ref \
    supply_slope     $supply_slope \
    supply_intercept $supply_intercept \
    slope_step       $slope_step \
    offset_step      $offset_step \
    dac_shape        $dac_shape]

# Supply transfer sections. Sections that the fit does not need keep their
# zero gains.
set fit [::gorse::channels::fit_supply $transfer $section_count $fit_tolerance]
set index 1
foreach section [dict get $fit sections] {
    foreach name {frequency damping first second} {
        lappend parameters ripple_${name}_$index [dict get $section $name]
    }
    incr index
}
puts [format "supply transfer fit: order %d, rms relative error %.4f" \
    [dict get $fit order] [dict get $fit error]]

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
# Each comparison pair is one model channel at the extracted parameters, and
# one more at codes 16 gives the supply transfer at the corner.

set channels {}
foreach pair $comparisons {
    lassign $pair slope offset
    lappend channels [dict create parameters $parameters slope $slope offset $offset]
}
lappend channels [dict create parameters $parameters slope 16 offset 16]
set untrimmed_channel [expr {[llength $channels] - 1}]
set vectors {}
for {set index 0} {$index < [llength $comparisons]} {incr index} {
    lappend vectors v(vout_$index)
}
set control {}
lassign $temps cold room hot
foreach supply $supplies {
    lappend control "alter vdd dc = $supply" \
        "dc temp $cold $hot [expr {$hot - $cold}]" \
        "wrdata [file join $work model_ends_$supply.txt] [join $vectors]" \
        "dc temp $room $room 1" \
        "wrdata [file join $work model_room_$supply.txt] [join $vectors]"
}
lassign $beyond_temps first_temp second_temp
lappend control "alter vdd dc = $beyond_supply" \
    "dc temp $first_temp $second_temp [expr {$second_temp - $first_temp}]" \
    "wrdata [file join $work model_beyond.txt] [join $vectors]"
lappend control "alter vdd dc = $corner_vdd" "alter vdd ac = 1" "option temp = $corner_temp" \
    $transfer_analysis \
    "let transfer_real = real(v(vout_$untrimmed_channel) / v(vdd))" \
    "let transfer_imaginary = imag(v(vout_$untrimmed_channel) / v(vdd))" \
    "wrdata [file join $work model_transfer.txt] transfer_real transfer_imaginary"
if {[catch {::gorse::channels::run [file join $work model.sp] $channels $control} output]} {
    fail $output
}
set log [open [file join $work model.log] w]
puts $log $output
close $log

# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

proc model_rows {file count} {
    global comparisons
    if {[catch {::gorse::wrdata::table $file [expr {[llength $comparisons] + 1}] $count} rows]} {
        fail $rows
    }
    return $rows
}

set worst 0.0
foreach supply $supplies {
    set ends [model_rows [file join $work model_ends_$supply.txt] 2]
    set middle [model_rows [file join $work model_room_$supply.txt] 1]
    set rows [list [lindex $ends 0] [lindex $middle 0] [lindex $ends 1]]
    foreach row $rows temp $temps index {0 1 2} {
        if {abs([lindex $row 0] - $temp) > 1e-6} {
            fail "model row at [lindex $row 0] C, not $temp C"
        }
        foreach pair $comparisons model [lrange $row 1 end] {
            set transistors [lindex $channel($pair,$supply) $index]
            set difference [expr {($model - $transistors) / $gain}]
            puts [format "compare %6.1f C  %.2f V  codes %2d %2d  channel %.6f V  model %.6f V  %+.4f C" \
                $temp $supply {*}$pair $transistors $model $difference]
            set worst [expr {max($worst, abs($difference))}]
        }
    }
}

set rows [model_rows [file join $work model_beyond.txt] 2]
foreach pair $comparisons temp $beyond_temps {
    set row [lsearch -inline -exact -real -index 0 $rows $temp]
    if {$row eq {}} {
        fail "no model row at $temp C"
    }
    set model [lindex $row [expr {[lsearch -exact $comparisons $pair] + 1}]]
    set transistors $beyond($pair)
    set difference [expr {($model - $transistors) / $gain}]
    puts [format "compare %6.1f C  %.2f V  codes %2d %2d  channel %.6f V  model %.6f V  %+.4f C  (beyond the fit)" \
        $temp $beyond_supply {*}$pair $transistors $model $difference]
    set worst [expr {max($worst, abs($difference))}]
}

# supply transfer of the channel and of the model, in C per volt
if {[catch {::gorse::wrdata::table [file join $work model_transfer.txt] 3 $transfer_rows} model_transfer]} {
    fail $model_transfer
}
set ripple {}
foreach {mark row} $transfer_marks {
    foreach source {channel model} table [list $transfer $model_transfer] {
        lassign [lindex $table $row] frequency real imaginary
        lappend ripple ripple_${mark}_${source}_c_per_v [expr {hypot($real, $imaginary) / $gain}]
    }
}

foreach {name value} $parameters {
    puts "$name = [format %.6g $value]"
}
foreach {name value} $ripple {
    puts "$name = [format %.4g $value]"
}
puts "error_c = [format %.4f $worst]"
