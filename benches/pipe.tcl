# ==============================================================================
# pipe.tcl   channel deck and ngspice pipe for command benches
# ==============================================================================

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval ::gorse::pipe {
    namespace export require deck start send sweep pins finish fail core_alive core_rows \
        supply_transfer ptat_ratio off_line off_gain

    # largest relative departure of a row's R1 voltage per kelvin from the
    # reference before the row is taken for a false operating point
    variable ptat_tolerance 0.03

    # largest relative departure of a row's VOUT per volt across R1's common
    # half from the sweep's median
    variable gain_tolerance 0.02

    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable spice {}
    variable log   {}
    variable name  bench

    # volts across the common half of R1 below which the core is dead
    variable core_floor 5e-3
}

proc ::gorse::pipe::fail {message} {
    variable name
    puts stderr "$name bench: $message"
    exit 1
}

# SPICE_USERINIT_DIR carries the kit's ngspice set-up, as for every deck.
proc ::gorse::pipe::require {bench names} {
    variable name $bench
    foreach variable [concat SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SPICE_USERINIT_DIR $names] {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            fail "$variable is not set"
        }
    }
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# Only the stimulus lives here. The channel comes from the netlist that
# signoff hands over, at untrimmed codes, and anything else is given as lines.

proc ::gorse::pipe::deck {file title {lines {}}} {
    variable root
    set out [open $file w]
    puts $out "* $title"
    puts $out ".include $::env(SIGNOFF_HEADER)"
    puts $out ".include $::env(SIGNOFF_NETLIST)"
    puts $out ".param slope=16 offset=16"
    puts $out ".include [file join $root benches channel.inc]"
    puts $out ".option num_threads=1"
    puts $out "vsupply supply 0 \{vdd\}"
    puts $out "rsupply supply vdd 1"
    foreach line $lines {
        puts $out $line
    }
    puts $out ".end"
    close $out
}

# ------------------------------------------------------------------------------
# ngspice through a pipe
# ------------------------------------------------------------------------------
# The circuit stays loaded between commands, so every reading of one run sees
# one mismatch draw.

proc ::gorse::pipe::start {deck} {
    variable spice
    variable log
    set log [open [file join $::env(SIGNOFF_DIR) ngspice.log] w]
    set spice [open |[list ngspice -p $deck 2>@1] r+]
    fconfigure $spice -buffering line
    send "set wr_singlescale"
    send "set wr_vecnames"
}

proc ::gorse::pipe::send {command} {
    variable spice
    variable log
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

proc ::gorse::pipe::finish {} {
    variable spice
    variable log
    puts $spice "quit"
    catch {close $spice}
    close $log
}

# Runs an analysis and returns one list per row: scale, then each vector.
proc ::gorse::pipe::sweep {analysis vectors rows} {
    set file [file join $::env(SIGNOFF_DIR) sweep.txt]
    file delete $file
    send $analysis
    send "wrdata $file [join $vectors]"
    if {![file exists $file]} {
        fail "no data from '$analysis'"
    }
    if {[catch {::gorse::wrdata::table $file [expr {[llength $vectors] + 1}] $rows} data]} {
        fail "'$analysis': $data"
    }
    return $data
}

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

proc ::gorse::pipe::pins {supply slope offset} {
    send "alter vsupply dc = $supply"
    foreach {pins code} [list slope $slope offset $offset] {
        for {set bit 0} {$bit < 5} {incr bit} {
            send "alter v$pins$bit dc = [expr {(($code >> $bit) & 1) * $supply}]"
        }
    }
}

# Checks the core at the operating point of the present pins.
proc ::gorse::pipe::core_alive {} {
    send "op"
    core_printed
}

# Checks the core in the operating point plot that is current.
proc ::gorse::pipe::core_printed {} {
    variable core_floor
    set printed [send "print v(xdut.db) - v(xdut.e)"]
    set line [lsearch -inline -regexp $printed {^v\(xdut\.db\) - v\(xdut\.e\) = }]
    if {![regexp {=\s*(\S+)$} $line -> core] || ![string is double -strict $core]} {
        fail "unparsed operating point '$printed'"
    }
    if {$core < $core_floor} {
        fail "core current missing at the operating point ($core V across half of R1)"
    }
}

# Checks the core in every row of a sweep, from two columns of DB and E.
proc ::gorse::pipe::core_rows {data column what} {
    variable core_floor
    foreach row $data {
        set core [expr {[lindex $row $column] - [lindex $row [expr {$column + 1}]]}]
        if {$core < $core_floor} {
            fail "core current missing $what ([format %.4f $core] V across half of R1)"
        }
    }
}

# ------------------------------------------------------------------------------
# False operating points
# ------------------------------------------------------------------------------
# The voltage across R1's common half is PTAT within 0.5 % over the range, so
# (V(DB) - V(E)) / T_K is one number for a live channel at one corner. Under
# gmin stepping a temperature point can settle where it is 20 % to 70 % off,
# with A and B equal and VOUT wrong. Rows hold the temperature first and DB
# and E at column and column + 1.

proc ::gorse::pipe::ptat_ratio {row column} {
    set temp [lindex $row 0]
    set db [lindex $row $column]
    set e [lindex $row [expr {$column + 1}]]
    foreach value [list $temp $db $e] {
        if {![string is double -strict $value]} {
            error "unparsed row '$row'"
        }
    }
    expr {($db - $e) / ($temp + 273.15)}
}

# Indices of the rows whose ratio departs from the reference by more than
# the tolerance.
proc ::gorse::pipe::off_line {data column reference} {
    variable ptat_tolerance
    if {![string is double -strict $reference] || $reference <= 0} {
        error "reference ratio '$reference' is not a positive number"
    }
    set indices {}
    set index 0
    foreach row $data {
        set ratio [ptat_ratio $row $column]
        if {abs($ratio / $reference - 1.0) > $ptat_tolerance} {
            lappend indices $index
        }
        incr index
    }
    return $indices
}

# A false point can also keep the core right and leave the string or the
# buffer wrong. VOUT over the voltage across R1's common half is the
# channel's gain, which a live channel holds within 0.5 % over the range at
# one pair of codes, so a row far from the sweep's median is off.
proc ::gorse::pipe::off_gain {data vout_column db_column} {
    variable gain_tolerance
    set gains {}
    foreach row $data {
        set vout [lindex $row $vout_column]
        set db [lindex $row $db_column]
        set e [lindex $row [expr {$db_column + 1}]]
        foreach value [list $vout $db $e] {
            if {![string is double -strict $value]} {
                error "unparsed row '$row'"
            }
        }
        if {$db - $e <= 0} {
            error "no voltage across R1 in row '$row'"
        }
        lappend gains [expr {$vout / ($db - $e)}]
    }
    set sorted [lsort -real $gains]
    set count [llength $sorted]
    if {$count == 0} {
        error "no rows"
    }
    set middle [expr {$count / 2}]
    if {$count % 2} {
        set median [lindex $sorted $middle]
    } else {
        set median [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
    }
    set indices {}
    set index 0
    foreach gain $gains {
        if {abs($gain / $median - 1.0) > $gain_tolerance} {
            lappend indices $index
        }
        incr index
    }
    return $indices
}

# ------------------------------------------------------------------------------
# Supply transfer
# ------------------------------------------------------------------------------
# VDD to VOUT at the present pins, as rows of frequency, real and imaginary
# part. The high code pins carry the same AC as the supply, since their logic
# shares it. The AC run's own operating point is kept, so its core current is
# checked without a second operating point.

proc ::gorse::pipe::supply_transfer {slope offset analysis rows} {
    set sources vsupply
    foreach {pins code} [list slope $slope offset $offset] {
        for {set bit 0} {$bit < 5} {incr bit} {
            if {($code >> $bit) & 1} {
                lappend sources v$pins$bit
            }
        }
    }
    foreach source $sources {
        send "alter $source ac = 1"
    }
    send "option keepopinfo"
    set file [file join $::env(SIGNOFF_DIR) transfer.txt]
    file delete $file
    send $analysis
    send "let transfer_real = real(v(vout) / v(vdd))"
    send "let transfer_imaginary = imag(v(vout) / v(vdd))"
    send "wrdata $file transfer_real transfer_imaginary"
    send "setplot previous"
    core_printed
    foreach source $sources {
        send "alter $source ac = 0"
    }
    if {[catch {::gorse::wrdata::table $file 3 $rows} data]} {
        fail "'$analysis': $data"
    }
    return $data
}

package provide gorse::pipe 1.0
