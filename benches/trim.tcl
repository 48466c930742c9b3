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
set work   $::env(SIGNOFF_DIR)
set corner_vdd $::env(SIGNOFF_VDD)
set supplies {1.62 1.8 1.98}
set trim_temps {25 105}

# sweep from -40 C to 125 C, both ends included
set sweep_step 27.5
set sweep_rows [expr {int(round(165.0 / $sweep_step)) + 1}]
set sweep_last [expr {$sweep_rows - 1}]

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
# Sweeps with the trimmed codes
# ------------------------------------------------------------------------------
# Seven temperatures a supply: every point of a channel sweep restarts with
# gmin stepping under the kit's set-up, and 43 runs of this bench must fit in
# CI. The error is smooth in temperature, mostly its curvature.

set peak 0.0
foreach supply $supplies {
    set_pins $supply $slope $offset
    set data [sweep "dc temp -40 125 $sweep_step" $probes $sweep_rows]
    check_core $data 3 "at $supply V"
    set worst($supply) 0.0
    set index 0
    foreach row $data {
        lassign $row scale vout temp
        set error [error_c $vout $temp]
        set errors($supply,$index) $error
        incr index
        set peak [expr {max($peak, abs($error))}]
        set worst($supply) [expr {max($worst($supply), abs($error))}]
    }
    puts "error_[string map {. v} $supply]_c = [format %.4f $worst($supply)]"
}
puts $spice "quit"
catch {close $spice}
close $log

set low [lindex $supplies 0]
set high [lindex $supplies end]
set ends_ok [expr {abs($errors($low,0)) <= 2.5 && abs($errors($low,$sweep_last)) <= 2.5}]

set shift 0.0
for {set index 0} {$index < $sweep_rows} {incr index} {
    set shift [expr {max($shift, abs($errors($high,$index) - $errors($low,$index)))}]
}

puts "error_c = [format %.4f $peak]"
puts "within_2p5 = $ends_ok"
puts "supply_shift_c = [format %.4f $shift]"
