# ==============================================================================
# records.tcl   long model runs recorded in the datasheet
# ==============================================================================

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim trim.tcl]
source [file join $root model channels.tcl]

set records [file join $root build records]

# run folders of the model bench and of the slow_cold trim samples, which a
# full sign-off run can stand in for
set model_run [file join $records model]
set trim_run  [file join $records mismatch_slow_cold]
if {[info exists ::env(RECORD_MODEL_RUN)]} { set model_run $::env(RECORD_MODEL_RUN) }
if {[info exists ::env(RECORD_TRIM_RUN)]}  { set trim_run  $::env(RECORD_TRIM_RUN) }
set corners {tt 1.8 slow_cold 1.62 fast_hot 1.98}
set kelvin  273.15
set gain    2.0e-3

# example thermal coupling from the power device, as in the datasheet
set r_th 25.0
set c_th 0.2e-3

# channels drawn for the trim distribution, and the seed of the draw
set channel_count      1000
set model_channel_seed 7001

proc fail {message} {
    puts stderr "records: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# Every "name = value" line of the files under a folder whose names match.
proc printed {folder pattern} {
    set values {}
    foreach file [glob -nocomplain -directory $folder -type f $pattern] {
        set in [open $file]
        foreach line [split [read $in] \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                dict set values $name $value
            }
        }
        close $in
    }
    return $values
}

# Model parameters that the model bench printed at one corner.
proc parameters {corner} {
    global model_run
    set folder [file join $model_run spec model $corner]
    set values [printed $folder *.log]
    set result {}
    foreach name {line_slope line_intercept line_curvature vdd_ref supply_slope supply_intercept
                  slope_step offset_step dac_shape} {
        if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
            fail "no $name from the model bench at $corner in $folder (make records)"
        }
        dict set result $name [dict get $values $name]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

proc model_deck {file channels control} {
    if {[catch {::gorse::channels::run $file $channels $control} message]} {
        fail $message
    }
}

proc table {file columns rows} {
    if {[catch {::gorse::wrdata::table $file $columns $rows} data]} {
        fail $data
    }
    return $data
}

# Readings of every channel at the trim temperatures, then the trimmed codes.
proc trim_channels {work channels supply} {
    set vectors {}
    for {set index 0} {$index < [llength $channels]} {incr index} {
        lappend vectors v(vout_$index)
    }
    set file [file join $work readings.txt]
    model_deck [file join $work readings.sp] $channels [list \
        "alter vdd dc = $supply" "dc temp 25 105 80" "wrdata $file [join $vectors]"]
    set rows [table $file [expr {[llength $channels] + 1}] 2]
    set trimmed {}
    set index 1
    foreach channel $channels {
        set first  [list [lindex $rows 0 $index] [lindex $rows 0 0]]
        set second [list [lindex $rows 1 $index] [lindex $rows 1 0]]
        set result [::gorse::trim::solve $first $second]
        dict set channel slope  [dict get $result slope]
        dict set channel offset [dict get $result offset]
        lappend trimmed $channel
        incr index
    }
    return $trimmed
}

# Errors of every channel from -40 C to 125 C in 1 C steps at each supply.
proc sweep_channels {work channels supplies} {
    global kelvin gain
    set vectors {}
    for {set index 0} {$index < [llength $channels]} {incr index} {
        lappend vectors v(vout_$index)
    }
    set control {}
    foreach supply $supplies {
        set file [file join $work sweep_$supply.txt]
        lappend control "alter vdd dc = $supply" "dc temp -40 125 1" "wrdata $file [join $vectors]"
    }
    model_deck [file join $work sweep.sp] $channels $control
    set errors {}
    foreach supply $supplies {
        set rows [table [file join $work sweep_$supply.txt] [expr {[llength $channels] + 1}] 166]
        foreach row $rows {
            set temp [lindex $row 0]
            set index 0
            foreach vout [lrange $row 1 end] {
                dict lappend errors $index [list $supply $temp [expr {$vout / $gain - $kelvin - $temp}]]
                incr index
            }
        }
    }
    return $errors
}

proc peak {points} {
    set largest 0.0
    foreach point $points {
        set largest [expr {max($largest, abs([lindex $point 2]))}]
    }
    return $largest
}

# ------------------------------------------------------------------------------
# Record: error after trim at every corner
# ------------------------------------------------------------------------------

proc record_sweep {} {
    global records corners
    set work [file join $records model_sweep]
    file mkdir $work
    set out [open [file join $records model_sweep.txt] w]
    puts $out "corner temp_c error_c"
    foreach {corner vdd} $corners {
        set channel [dict create parameters [parameters $corner] slope 16 offset 16]
        set channels [trim_channels $work [list $channel] $vdd]
        set errors [dict get [sweep_channels $work $channels {1.62 1.8 1.98}] 0]
        set codes "[dict get [lindex $channels 0] slope] [dict get [lindex $channels 0] offset]"
        puts [format "%-9s  codes %-5s  peak error after trim %.3f C" $corner $codes [peak $errors]]
        foreach supply {1.62 1.8 1.98} {
            set points [lsearch -all -inline -index 0 -real $errors $supply]
            puts [format "%-9s  %.2f V  peak %.3f C" $corner $supply [peak $points]]
        }
        foreach point [lsearch -all -inline -index 0 -real $errors $vdd] {
            lassign $point supply temp error
            puts $out "$corner [format %.1f $temp] [format %.5f $error]"
        }
    }
    close $out
    puts "written [file join $records model_sweep.txt]"
}

# ------------------------------------------------------------------------------
# Record: thermal step
# ------------------------------------------------------------------------------

proc record_step {} {
    global records r_th c_th kelvin gain
    set work [file join $records model_step]
    file mkdir $work
    set tau [expr {$r_th * $c_th}]
    set parameters [dict create r_th $r_th c_th $c_th]
    set channels {}
    foreach power {0.5 1 2} {
        lappend channels [dict create parameters $parameters slope 16 offset 16 \
            heat "pwl(0 0 1m 0 1.001m $power)"]
    }
    set file [file join $work step.txt]
    set stop [expr {1e-3 + 10 * $tau}]
    model_deck [file join $work step.sp] $channels [list \
        "tran [expr {$tau / 500}] $stop 0 [expr {$tau / 500}]" \
        "linearize v(vout_0) v(vout_1) v(vout_2)" \
        "wrdata $file v(vout_0) v(vout_1) v(vout_2)"]
    set in [open $file]
    gets $in header
    set rows {}
    while {[gets $in line] >= 0} {
        if {[string trim $line] ne ""} { lappend rows $line }
    }
    close $in
    if {[llength $rows] < 100} {
        fail "step.txt holds [llength $rows] rows"
    }
    set out [open [file join $records model_step.txt] w]
    puts $out "time_s rise_0p5w_c rise_1w_c rise_2w_c"
    set start [lrange [lindex $rows 0] 1 end]
    foreach row $rows {
        set line [format %.6e [lindex $row 0]]
        foreach vout [lrange $row 1 end] vout_0 $start {
            append line " [format %.5f [expr {($vout - $vout_0) / $gain}]]"
        }
        puts $out $line
    }
    close $out

    # rise at the end and after one time constant, from the reading
    foreach power {0.5 1 2} column {1 2 3} {
        set final [expr {([lindex $rows end $column] - [lindex $start [expr {$column - 1}]]) / $gain}]
        set at_tau {}
        foreach row $rows {
            if {[lindex $row 0] >= 1e-3 + $tau} {
                set at_tau [expr {([lindex $row $column] - [lindex $start [expr {$column - 1}]]) / $gain}]
                break
            }
        }
        puts [format "%.1f W  final rise %.3f C (P R_TH %.3f C)  at R_TH C_TH %.3f C (%.1f %%)" \
            $power $final [expr {$power * $r_th}] $at_tau [expr {100 * $at_tau / $final}]]
    }
    puts "written [file join $records model_step.txt]"
}

# ------------------------------------------------------------------------------
# Record: trim over many model channels
# ------------------------------------------------------------------------------
# Each channel takes the slow_cold parameters with its line moved by a draw
# from the spread of the untrimmed lines of the 40 mismatch samples of the
# trim bench at slow_cold (readings at 25 C and 105 C, 1.62 V).

proc gaussian {} {
    set u [expr {max(rand(), 1e-12)}]
    expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1) * rand())}
}

proc record_trim {} {
    global records kelvin channel_count model_channel_seed trim_run
    set folder [file join $trim_run spec trim]
    set lines {}
    foreach file [glob -nocomplain -directory $folder -type f slow_cold_sample_*/command.log] {
        set values [printed [file dirname $file] [file tail $file]]
        if {[dict exists $values reading_25_v] && [dict exists $values reading_105_v]} {
            set low  [dict get $values reading_25_v]
            set high [dict get $values reading_105_v]
            set slope [expr {($high - $low) / 80.0}]
            lappend lines [list $slope [expr {$low - $slope * (25 + $kelvin)}]]
        }
    }
    if {[llength $lines] != 40} {
        fail "[llength $lines] sample readings under $folder, 40 expected (make records)"
    }

    # mean and covariance of slope and intercept, then its Cholesky factor
    set count [llength $lines]
    set ma 0.0; set mb 0.0
    foreach line $lines { lassign $line a b; set ma [expr {$ma + $a / $count}]; set mb [expr {$mb + $b / $count}] }
    set saa 0.0; set sab 0.0; set sbb 0.0
    foreach line $lines {
        lassign $line a b
        set saa [expr {$saa + ($a - $ma) ** 2 / ($count - 1)}]
        set sab [expr {$sab + ($a - $ma) * ($b - $mb) / ($count - 1)}]
        set sbb [expr {$sbb + ($b - $mb) ** 2 / ($count - 1)}]
    }
    set l11 [expr {sqrt($saa)}]
    set l21 [expr {$sab / $l11}]
    set l22 [expr {sqrt(max($sbb - $l21 ** 2, 0.0))}]
    puts [format "sample lines: slope sigma %.3f uV/K, intercept sigma %.3f mV, correlation %.3f" \
        [expr {1e6 * $l11}] [expr {1e3 * sqrt($sbb)}] [expr {$sab / sqrt($saa * $sbb)}]]

    set nominal [parameters slow_cold]
    expr {srand($model_channel_seed)}
    set channels {}
    for {set index 0} {$index < $channel_count} {incr index} {
        set z1 [gaussian]
        set z2 [gaussian]
        set parameters $nominal
        dict set parameters line_slope [expr {[dict get $nominal line_slope] + $l11 * $z1}]
        dict set parameters line_intercept [expr {[dict get $nominal line_intercept] + $l21 * $z1 + $l22 * $z2}]
        lappend channels [dict create parameters $parameters slope 16 offset 16]
    }

    set work [file join $records model_trim]
    file mkdir $work
    set channels [trim_channels $work $channels 1.62]
    set errors [sweep_channels $work $channels {1.62}]

    set out [open [file join $records model_trim.txt] w]
    puts $out "channel slope offset peak_error_c"
    set peaks {}
    dict for {index points} $errors {
        set channel [lindex $channels $index]
        set value [peak $points]
        lappend peaks $value
        puts $out "$index [dict get $channel slope] [dict get $channel offset] [format %.4f $value]"
    }
    close $out
    set peaks [lsort -real $peaks]
    set within_2 0
    set within_2p5 0
    foreach value $peaks {
        if {$value <= 2.0} { incr within_2 }
        if {$value <= 2.5} { incr within_2p5 }
    }
    set count [llength $peaks]
    puts [format "%d model channels at slow_cold, 1.62 V: peak error after trim median %.3f C, 95th percentile %.3f C, worst %.3f C" \
        $count [lindex $peaks [expr {$count / 2}]] [lindex $peaks [expr {int(0.95 * $count)}]] [lindex $peaks end]]
    puts "within 2.0 C: $within_2 of $count, within 2.5 C: $within_2p5 of $count"
    puts "written [file join $records model_trim.txt]"
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

switch -- [lindex $argv 0] {
    sweep   { record_sweep }
    step    { record_step }
    trim    { record_trim }
    default { fail "usage: tclsh model/records.tcl sweep|step|trim" }
}
