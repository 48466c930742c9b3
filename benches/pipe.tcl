# ==============================================================================
# pipe.tcl   channel deck and ngspice pipe for command benches
# ==============================================================================

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval ::gorse::pipe {
    namespace export require deck start send pins finish fail \
        supply_transfer ptat_ratio off_line off_gain solve solved_counts prepare last_temp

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

    # Nets that carry a starting guess, each with its parameter in
    # channel_guess.inc and its drift in volts per kelvin. The drifts are the
    # design's own, the same at every corner within the guesses' reach.
    variable guesses {
        vout          ns_vout  2.0e-3
        xdut.tap      ns_tap   2.0e-3
        xdut.do       ns_do    2.136e-3
        xdut.a        ns_a    -1.83e-3
        xdut.db       ns_db   -1.83e-3
        xdut.e        ns_e    -1.92e-3
        xdut.nb       ns_nb    0.0
        xdut.vg       ns_vg    1.02e-3
        xdut.pb       ns_pb    0.73e-3
        xdut.pc       ns_pc    0.77e-3
        xdut.pz       ns_pz    1.90e-3
        xdut.xota.x1  ns_x1    1.80e-3
        xdut.xota.x2  ns_x2    1.82e-3
        xdut.xota.d1  ns_d1    0.70e-3
        xdut.xota.d2  ns_d2    0.70e-3
        xdut.xota.t   ns_t    -4.6e-3
        xdut.xota.cb  ns_cb    0.0
        xdut.xota.cp  ns_cp    1.80e-3
        xdut.xota.no  ns_no   -0.58e-3
        xdut.xota.nf  ns_nf    0.0
        xdut.xota.tb  ns_tb    1.60e-3
        xdut.xbias.xreference.z         ns_z     -1.83e-3
        xdut.xbias.xreference.xamp.d1   ns_rd1    1.50e-3
        xdut.xbias.xreference.xamp.tail ns_rtail -0.72e-3
        xdut.xtrim.pt    ns_pt    1.66e-3
        xdut.xtrim.foot  ns_foot  1.09e-3
        xdut.xtrim.sd    ns_sd   -0.98e-3
        xdut.xtrim.nc    ns_nc   -0.55e-3
    }

    # nets that sit a fixed drop below VDD
    variable supply_nets {
        xdut.vg xdut.pb xdut.pc xdut.pz xdut.xota.x1 xdut.xota.x2 xdut.xota.cp xdut.xota.tb
        xdut.xbias.xreference.xamp.d1 xdut.xtrim.pt
    }

    # slope step as a share of the output, and offset step in volts
    variable slope_step  0.004545
    variable offset_step 1.892e-3

    # Relative tolerance of every point. Under the header's 1e-4 one point
    # landed 30 uV (0.015 C) from where it lies, depending on the guess that
    # it was solved from, and under 1e-5 about 3 uV.
    variable reltol 1e-5

    # solved points, and how many of them still needed gmin or source stepping
    variable solved  {}
    variable stepped 0
    variable retried 0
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
    puts $out ".include [file join $root benches channel_nodeset.inc]"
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

proc ::gorse::pipe::send {command {tolerated {}}} {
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
        if {$tolerated ne {} && [regexp $tolerated $line]} {
            lappend lines $line
            continue
        }
        if {[regexp -nocase {^\s*(error|doanalyses:)|aborted|too small|formula\(\) error|undefined parameter} $line]} {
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
# Operating points from predicted guesses
# ------------------------------------------------------------------------------
# Every new temperature starts ngspice's solution afresh, so each point is
# solved on its own, from guesses moved to it from the points already solved.
# The guesses follow a line through the two nearest points of one supply and
# code pair, that of the new point where there is one, and are then moved to
# the new point's supply and codes: the VDD-referred nets follow the supply,
# the output follows both codes, and DO and the foot the offset code. A
# group with one temperature is moved along the design's drifts. The first
# point has only the formula of channel_guess.inc. A guess that misses falls
# back on the usual stepping, and a point that stepping cannot reach either
# is solved once more (see solve). Every point's core current is checked.

proc ::gorse::pipe::groups {} {
    variable solved
    set groups [dict create]
    foreach point $solved {
        dict lappend groups [lrange $point 1 3] $point
    }
    return $groups
}

# nets at a temperature, from the points of one group
proc ::gorse::pipe::along {points temp} {
    variable guesses
    set nearest [lsort -real -index 0 [lmap point $points {
        list [expr {abs([lindex $point 0] - $temp)}] $point
    }]]
    lassign [lindex $nearest 0 1] t0 - - - values0
    set other {}
    foreach entry [lrange $nearest 1 end] {
        if {abs([lindex $entry 1 0] - $t0) > 1e-6} {
            set other [lindex $entry 1]
            break
        }
    }
    set moved {}
    if {$other ne {}} {
        lassign $other t1 - - - values1
        foreach {net parameter drift} $guesses {
            set v0 [dict get $values0 $net]
            set v1 [dict get $values1 $net]
            dict set moved $net [expr {$v0 + ($v1 - $v0) * ($temp - $t0) / ($t1 - $t0)}]
        }
    } else {
        foreach {net parameter drift} $guesses {
            dict set moved $net [expr {[dict get $values0 $net] + $drift * ($temp - $t0)}]
        }
    }
    return $moved
}

proc ::gorse::pipe::predict {temp supply slope offset} {
    variable guesses
    variable supply_nets
    variable slope_step
    variable offset_step

    set groups [groups]
    if {[dict size $groups] == 0} {
        return {}
    }
    set key [list $supply $slope $offset]
    if {[dict exists $groups $key]} {
        return [along [dict get $groups $key] $temp]
    }

    # the largest group, of this supply where there is one
    set best {}
    set best_rank -1
    dict for {group points} $groups {
        set rank [expr {[llength $points] + ([lindex $group 0] == $supply ? 1000 : 0)}]
        if {$rank > $best_rank} {
            set best $group
            set best_rank $rank
        }
    }
    lassign $best s0 slope0 offset0
    set guess [along [dict get $groups $best] $temp]

    set scale [expr {(1.0 + $slope_step * ($slope - 16)) / (1.0 + $slope_step * ($slope0 - 16))}]
    set shift [expr {($offset - $offset0) * $offset_step}]
    set offset_part [expr {($offset0 - 16) * $offset_step}]
    foreach {net parameter drift} $guesses {
        set value [dict get $guess $net]
        if {$net in $supply_nets} {
            set value [expr {$value + $supply - $s0}]
        }
        switch -- $net {
            vout - xdut.tap {
                set value [expr {($value - $offset_part) * $scale + $offset_part + $shift}]
            }
            xdut.do - xdut.xtrim.foot {
                set value [expr {$value + $shift}]
            }
        }
        dict set guess $net $value
    }
    return $guess
}

# Moves the guesses, the temperature and the pins to a point. The reset
# drops every alter and option, so they are set after it.
proc ::gorse::pipe::prepare {temp supply slope offset} {
    place [predict $temp $supply $slope $offset] $temp $supply $slope $offset
}

# the same with given guesses, or the formula's for none
proc ::gorse::pipe::place {guess temp supply slope offset} {
    variable guesses
    variable reltol
    if {$guess eq {}} {
        send "alterparam ns_temp=$temp"
    } else {
        foreach {net parameter drift} $guesses {
            send "alterparam $parameter=[format %.6f [dict get $guess $net]]"
        }
    }
    send "reset"
    send "option temp=$temp reltol=$reltol"
    pins $supply $slope $offset
}

# temperature of the last point solved
proc ::gorse::pipe::last_temp {} {
    variable solved
    lindex $solved end 0
}

# the guessed nets and tj of the last analysis
proc ::gorse::pipe::read_nets {} {
    variable guesses
    set nets [concat tj [lmap {net parameter drift} $guesses {set net}]]
    set printed [send "print [join [lmap net $nets {format v(%s) $net}]]"]
    set values {}
    foreach net $nets {
        set line [lsearch -inline -regexp $printed "^v\\([string map {. \\.} $net]\\) = "]
        if {![regexp {=\s*(\S+)$} $line -> value] || ![string is double -strict $value]} {
            fail "unparsed value of $net in '$printed'"
        }
        dict set values $net $value
    }
    return $values
}

# Solves one point and returns its nets as a dictionary, with tj. Fails on a
# dead core, on the transient fallback (its end state can be unsettled) and
# on a temperature that did not take.
proc ::gorse::pipe::solve {temp supply slope offset} {
    variable solved
    variable stepped
    variable core_floor

    # A point that no stepping reaches from its guess is solved once more
    # from the end of a 1 ms pseudo-transient, which outlasts the reference
    # leg's loop, and then by the usual iteration from that state. This
    # happened in a fast_hot mismatch sample at 25 C.
    prepare $temp $supply $slope $offset
    set failed {could not be simulated|^doAnalyses: Too many iterations|^op simulation\(s\) aborted}
    set lines [send "op" $failed]
    if {[lsearch -regexp $lines $failed] >= 0} {
        variable retried
        incr retried
        send "optran 0 0 0 1u 1m 0"
        send "op"
        set settled [read_nets]
        send "optran 1 1 1 0 0 0"
        place $settled $temp $supply $slope $offset
        set lines [send "op"]
    }
    if {[lsearch -regexp $lines {Transient op started}] >= 0} {
        fail "the operating point at $temp C and $supply V came from the transient fallback"
    }
    if {[lsearch -regexp $lines {(gmin|source) stepping}] >= 0} {
        incr stepped
    }

    set values [read_nets]
    if {abs([dict get $values tj] - $temp) > 1e-6} {
        fail "the point meant for $temp C was solved at [dict get $values tj] C"
    }
    set core [expr {[dict get $values xdut.db] - [dict get $values xdut.e]}]
    if {$core < $core_floor} {
        fail "core current missing at $temp C and $supply V ([format %.4f $core] V across half of R1)"
    }
    lappend solved [list $temp $supply $slope $offset $values]
    return $values
}

# points solved, how many of them stepped, and how many were solved again
proc ::gorse::pipe::solved_counts {} {
    variable solved
    variable stepped
    variable retried
    list [llength $solved] $stepped $retried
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
