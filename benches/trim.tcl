# ==============================================================================
# trim.tcl   two-point trim and sweep of one channel
# ==============================================================================

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim trim.tcl]

proc fail {message} {
    puts stderr "trim bench: $message"
    exit 1
}

# SPICE_USERINIT_DIR carries the kit's ngspice set-up, as for every deck
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SPICE_USERINIT_DIR} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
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

# core current check, volts across the common half of R1
set core_floor 5e-3

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# Only the stimulus lives here. The channel comes from the netlist that
# signoff hands over, and the code pins are moved with alter, so the trim
# readings and every sweep see one mismatch draw.

set deck [file join $work trim.sp]
set out [open $deck w]
puts $out "* gorse-probe trim run"
puts $out ".include $::env(SIGNOFF_HEADER)"
puts $out ".include $::env(SIGNOFF_NETLIST)"
puts $out ".param slope=16 offset=16"
puts $out ".include [file join $root benches channel.inc]"
puts $out ".option num_threads=1"
puts $out "vsupply supply 0 \{vdd\}"
puts $out "rsupply supply vdd 1"
puts $out ".end"
close $out

# ------------------------------------------------------------------------------
# ngspice through a pipe
# ------------------------------------------------------------------------------

set log [open [file join $work ngspice.log] w]
set spice [open |[list ngspice -p $deck 2>@1] r+]
fconfigure $spice -buffering line

proc spice {command} {
    global spice log
    puts $spice $command
    puts $spice "echo @@end"
    set lines {}
    while {[gets $spice line] >= 0} {
        puts $log $line
        if {$line eq "@@end"} {
            return $lines
        }
        if {[regexp -nocase {^\s*(error|doanalyses:)|aborted|too small} $line]} {
            fail "ngspice: $line (after '$command')"
        }
        lappend lines $line
    }
    fail "ngspice ended during '$command'"
}

# Runs a sweep and returns one list per row: scale, then each vector.
proc sweep {analysis vectors rows} {
    global work
    set file [file join $work sweep.txt]
    file delete $file
    spice $analysis
    spice "wrdata $file [join $vectors]"
    if {![file exists $file]} {
        fail "no data from '$analysis'"
    }
    set data {}
    set in [open $file]
    gets $in header
    while {[gets $in line] >= 0} {
        if {[string trim $line] eq ""} continue
        foreach value $line {
            if {![string is double -strict $value] || $value != $value} {
                fail "unparsed value '$value' from '$analysis'"
            }
        }
        if {[llength $line] != [llength $vectors] + 1} {
            fail "short row '$line' from '$analysis'"
        }
        lappend data $line
    }
    close $in
    if {[llength $data] != $rows} {
        fail "'$analysis' gave [llength $data] rows, not $rows"
    }
    return $data
}

proc check_core {data column what} {
    global core_floor
    foreach row $data {
        set core [expr {[lindex $row $column] - [lindex $row [expr {$column + 1}]]}]
        if {$core < $core_floor} {
            fail "core current missing $what ([format %.4f $core] V across half of R1)"
        }
    }
}

proc set_pins {supply slope offset} {
    spice "alter vsupply dc = $supply"
    foreach {pins code} [list slope $slope offset $offset] {
        foreach bit [::gorse::trim::bits $code] index {0 1 2 3 4} {
            spice "alter v$pins$index dc = [expr {$bit * $supply}]"
        }
    }
}

proc error_c {vout temp} {
    expr {$vout / 2.0e-3 - 273.15 - $temp}
}

spice "set wr_singlescale"
spice "set wr_vecnames"
set probes {v(vout) v(tj) v(xdut.db) v(xdut.e)}

# ------------------------------------------------------------------------------
# Readings at the trim temperatures
# ------------------------------------------------------------------------------

set_pins $corner_vdd 16 16
spice "op"
set printed [spice "print v(xdut.db) - v(xdut.e)"]
set line [lsearch -inline -regexp $printed {^v\(xdut\.db\) - v\(xdut\.e\) = }]
if {![regexp {=\s*(\S+)$} $line -> core] || ![string is double -strict $core]} {
    fail "unparsed operating point '$printed'"
}
if {$core < $core_floor} {
    fail "core current missing at the operating point ($core V across half of R1)"
}
set readings [sweep "dc temp [lindex $trim_temps 0] [lindex $trim_temps 1] [expr {[lindex $trim_temps 1] - [lindex $trim_temps 0]}]" $probes 2]
check_core $readings 3 "at a trim reading"

set pairs {}
foreach row $readings {
    lassign $row scale vout temp
    lappend pairs [list $vout $temp]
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

proc errors_over {supply step} {
    global slope offset probes t_low t_high
    set_pins $supply $slope $offset
    set rows [expr {int(round(($t_high - $t_low) / $step)) + 1}]
    set data [sweep "dc temp $t_low $t_high $step" $probes $rows]
    check_core $data 3 "at $supply V"
    foreach row [list [lindex $data 0] [lindex $data end]] end [list $t_low $t_high] {
        if {abs([lindex $row 2] - $end) > 1e-6} {
            fail "sweep at $supply V ends at [lindex $row 2] C, not $end C"
        }
    }
    set errors {}
    foreach row $data {
        lassign $row scale vout temp
        lappend errors [error_c $vout $temp]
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
puts $spice "quit"
catch {close $spice}
close $log

set ends [list [lindex $errors($low) 0] [lindex $errors($low) end]]
puts "end_error_c = [format %.4f [peak $ends]]"
puts "within_2p5 = [expr {[peak $ends] <= 2.5}]"
if {$sample} {
    exit 0
}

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
