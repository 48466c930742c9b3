# ==============================================================================
# gradient.tcl   reading shift under a linear gradient across the pnp array
# ==============================================================================

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] pipe.tcl]

namespace eval ::gorse::gradient {
    namespace export read_units read_pnps temperatures worst shares

    # degrees between the array's outer edges, and the directions tried
    variable span_c     2.0
    variable directions {x {1 0} y {0 1} diagonal {1 1} antidiagonal {1 -1}}
    variable unit_count 9
    variable pnp_cell   {pnp_05v5_W3p40L3p40}
}

proc ::gorse::gradient::Fail {message} {
    return -code error -errorcode [list GORSE GRADIENT] "gradient: $message"
}

proc ::gorse::gradient::Number {value what} {
    if {![string is double -strict $value] || $value != $value} {
        Fail "$what: '$value' is not a number"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# Magic prints one line a pnp instance, "pnp NAME LLX LLY URX URY", and the flat
# extraction holds one device line a pnp with a point inside the unit, then the
# substrate, base, emitter and collector terminals. Both are in Magic's internal units. Each device must lie in
# exactly one instance, so the emitter net comes from the drawn wiring and not
# from an instance name. Returns a dict of emitter net to unit centre.

proc ::gorse::gradient::read_units {boxes_text extraction_text} {
    variable unit_count
    variable pnp_cell

    set boxes {}
    foreach line [split $boxes_text \n] {
        if {![regexp {^pnp\s} $line]} continue
        if {[llength $line] != 6} {
            Fail "unparsed instance line '$line'"
        }
        lassign $line tag name llx lly urx ury
        foreach value [list $llx $lly $urx $ury] {
            Number $value "instance $name"
        }
        if {$urx <= $llx || $ury <= $lly} {
            Fail "instance $name has an empty box"
        }
        lappend boxes [list $name $llx $lly $urx $ury]
    }

    set devices {}
    foreach line [split $extraction_text \n] {
        if {![regexp "^device\\s+msubckt\\s+\\S*$pnp_cell" $line]} continue
        set fields [regexp -all -inline {"[^"]*"|\S+} $line]
        if {[llength $fields] < 15} {
            Fail "unparsed device line '$line'"
        }
        set x [Number [lindex $fields 3] "device x"]
        set y [Number [lindex $fields 4] "device y"]
        set emitter [string tolower [string trim [lindex $fields 11] \"]]
        if {$emitter eq "" || [string match *.* $emitter] || [string match */* $emitter]} {
            Fail "pnp at $x $y has an unlabelled emitter net '$emitter'"
        }
        lappend devices [list $emitter $x $y]
    }

    if {[llength $boxes] != $unit_count} {
        Fail "[llength $boxes] pnp instances in the layout, $unit_count expected"
    }
    if {[llength $devices] != $unit_count} {
        Fail "[llength $devices] pnp devices in the extraction, $unit_count expected"
    }

    set units {}
    foreach device $devices {
        lassign $device emitter x y
        set owners {}
        foreach box $boxes {
            lassign $box name llx lly urx ury
            if {$x >= $llx && $x <= $urx && $y >= $lly && $y <= $ury} {
                lappend owners $box
            }
        }
        if {[llength $owners] != 1} {
            Fail "pnp on net $emitter lies in [llength $owners] instances"
        }
        if {[dict exists $units $emitter]} {
            Fail "two pnp units on emitter net $emitter"
        }
        lassign [lindex $owners 0] name llx lly urx ury
        dict set units $emitter [list [expr {($llx + $urx) / 2.0}] [expr {($lly + $ury) / 2.0}] \
            $llx $lly $urx $ury]
    }
    return $units
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
# Returns a dict of emitter net to instance name for the pnp devices of one
# subcircuit. The pnp's pins are collector, base, emitter.

proc ::gorse::gradient::read_pnps {netlist_text subcircuit} {
    variable pnp_cell

    set text [regsub -all {\n\+} $netlist_text " "]
    set inside 0
    set found 0
    set pnps {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$subcircuit\\s" $line]} {
            set inside 1
            set found 1
            continue
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {!$inside || ![regexp -nocase "^x\\S*\\s.*$pnp_cell" $line]} continue
        set words [split [regsub -all {\s+} $line " "]]
        set model [lsearch -regexp -nocase $words $pnp_cell]
        if {$model != 4} {
            Fail "unparsed pnp line '$line'"
        }
        set emitter [string tolower [lindex $words 3]]
        if {[dict exists $pnps $emitter]} {
            Fail "two pnp devices on emitter net $emitter in $subcircuit"
        }
        dict set pnps $emitter [string tolower [lindex $words 0]]
    }
    if {!$found} {
        Fail "no subcircuit $subcircuit in the netlist"
    }
    return $pnps
}

# ------------------------------------------------------------------------------
# Gradient
# ------------------------------------------------------------------------------
# A linear field along the direction, zero at the centre of the array's outer
# box and span_c from one outer edge (or corner) of that box to the opposite
# one. Returns a dict of emitter net to temperature offset.

proc ::gorse::gradient::temperatures {units direction} {
    variable span_c

    lassign $direction dx dy
    set length [expr {hypot($dx, $dy)}]
    if {$length == 0} {
        Fail "direction has no length"
    }
    set ux [expr {$dx / $length}]
    set uy [expr {$dy / $length}]

    set llx Inf; set lly Inf; set urx -Inf; set ury -Inf
    dict for {emitter unit} $units {
        lassign $unit cx cy bllx blly burx bury
        set llx [expr {min($llx, $bllx)}]
        set lly [expr {min($lly, $blly)}]
        set urx [expr {max($urx, $burx)}]
        set ury [expr {max($ury, $bury)}]
    }
    set centre_x [expr {($llx + $urx) / 2.0}]
    set centre_y [expr {($lly + $ury) / 2.0}]
    set extent [expr {abs($ux) * ($urx - $llx) + abs($uy) * ($ury - $lly)}]

    set offsets {}
    dict for {emitter unit} $units {
        lassign $unit cx cy
        set along [expr {($cx - $centre_x) * $ux + ($cy - $centre_y) * $uy}]
        dict set offsets $emitter [expr {$span_c * $along / $extent}]
    }
    return $offsets
}

# Largest shift by magnitude: returns direction and shift.
proc ::gorse::gradient::worst {shifts} {
    if {[dict size $shifts] == 0} {
        Fail "no shifts to compare"
    }
    set best {}
    set largest -1.0
    dict for {direction shift} $shifts {
        Number $shift "shift along $direction"
        if {abs($shift) > $largest} {
            set largest [expr {abs($shift)}]
            set best [list $direction $shift]
        }
    }
    return $best
}

# Each unit's current over the mean of the units, from the voltage drops
# across equal emitter legs.
proc ::gorse::gradient::shares {drops} {
    set total 0.0
    dict for {emitter drop} $drops {
        Number $drop "leg drop of $emitter"
        if {$drop <= 0} {
            Fail "leg of $emitter carries no current ($drop V)"
        }
        set total [expr {$total + $drop}]
    }
    set count [dict size $drops]
    set result {}
    dict for {emitter drop} $drops {
        dict set result $emitter [expr {$drop * $count / $total}]
    }
    return $result
}

# ==============================================================================
# Bench
# ==============================================================================

proc ::gorse::gradient::Stop {message} {
    puts stderr "gradient bench: $message"
    exit 1
}

proc ::gorse::gradient::Layout {root work layout} {
    set script [file join $work layout_read.tcl]
    set out [open $script w]
    puts $out "gds read [list $layout]"
    puts $out "load probe_core"
    puts $out "foreach child \[cellname list childinst probe_core\] \{"
    puts $out "    if \{\[string match *pnp_05v5_W3p40L3p40* \[instance list celldef \$child\]\]\} \{"
    puts $out "        select cell \$child"
    puts $out "        puts \"pnp \$child \[box values\]\""
    puts $out "    \}"
    puts $out "\}"
    puts $out "flatten probe_core_flat"
    puts $out "load probe_core_flat"
    puts $out "extract path [list $work]"
    puts $out "extract all"
    puts $out "quit -noprompt"
    close $out

    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {[catch {exec magic -dnull -noconsole -rcfile $rcfile $script </dev/null 2>@1} boxes_text]} {
        Stop "magic failed on $layout: $boxes_text"
    }
    set extraction [file join $work probe_core_flat.ext]
    if {![file exists $extraction]} {
        Stop "magic wrote no flat extraction of $layout"
    }
    set in [open $extraction]
    set extraction_text [read $in]
    close $in
    return [read_units $boxes_text $extraction_text]
}

proc ::gorse::gradient::main {} {
    variable directions

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT SPICE_USERINIT_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            Stop "$name is not set"
        }
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    set work $::env(SIGNOFF_DIR)
    set layout [file join $root build layout probe_core.gds]
    if {![file exists $layout]} {
        Stop "no layout at $layout (make layout)"
    }

    # units, from the layout and from the simulated netlist
    if {[catch {
        set units [Layout $root $work $layout]
        set in [open $::env(SIGNOFF_NETLIST)]
        set pnps [read_pnps [read $in] probe_core]
        close $in
    } message]} {
        Stop $message
    }
    if {[lsort [dict keys $units]] ne [lsort [dict keys $pnps]]} {
        Stop "layout emitters [lsort [dict keys $units]] differ from the netlist's [lsort [dict keys $pnps]]"
    }
    if {![dict exists $units a]} {
        Stop "no pnp on node A in the layout"
    }
    set legs [lsort [lsearch -all -inline -not -exact [dict keys $units] a]]
    dict for {emitter unit} $units {
        lassign $unit cx cy
        puts "pnp on $emitter at [format %.1f $cx] [format %.1f $cy]"
    }

    # deck
    set deck [file join $work gradient.sp]
    set lines [list .control]
    set runs [concat none [dict keys $directions]]
    foreach run $runs {
        if {$run ne "none"} {
            set offsets [temperatures $units [dict get $directions $run]]
            dict for {emitter offset} $offsets {
                set device [dict get $pnps $emitter]
                lappend lines "alter @q.xdut.xcore.$device.qsky130_fd_pr__pnp_05v5_w3p40l3p40\[dtemp\] = [format %.6f $offset]"
            }
        }
        lappend lines "op"
        lappend lines "let core = v(xdut.db) - v(xdut.e)"
        lappend lines "let reading = v(vout) / 2m - 273.15"
        lappend lines "echo \"@@ $run core \$&core\""
        lappend lines "echo \"@@ $run reading \$&reading\""
        foreach emitter $legs {
            lappend lines "let drop = v(xdut.e) - v(xdut.xcore.$emitter)"
            lappend lines "echo \"@@ $run $emitter \$&drop\""
        }
    }
    lappend lines .endc
    ::gorse::pipe::deck $deck "gorse-probe gradient run" $lines

    set failed [catch {exec ngspice -b $deck </dev/null 2>@1} output]
    set log [open [file join $work ngspice.log] w]
    puts $log $output
    close $log
    if {$failed} {
        Stop "ngspice failed, see ngspice.log"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|doanalyses:)|aborted|singular|too small} $line]} {
            Stop "ngspice: $line"
        }
        if {[regexp {^@@ (\S+) (\S+) (\S+)$} $line -> run name value]} {
            if {[info exists result($run,$name)]} {
                Stop "ngspice printed $run $name twice"
            }
            set result($run,$name) $value
        }
    }

    # figures
    if {[catch {
        set shifts {}
        foreach run $runs {
            foreach name [concat core reading $legs] {
                if {![info exists result($run,$name)]} {
                    Fail "no $name from the $run run"
                }
                Number $result($run,$name) "$name of the $run run"
            }
            if {$result($run,core) < 5e-3} {
                Fail "core current missing in the $run run ($result($run,core) V across half of R1)"
            }
            if {$run ne "none"} {
                dict set shifts $run [expr {$result($run,reading) - $result(none,reading)}]
            }
        }
        lassign [worst $shifts] direction shift
        set drops {}
        foreach emitter $legs {
            dict set drops $emitter $result($direction,$emitter)
        }
        set unit_shares [shares $drops]
    } message]} {
        Stop $message
    }

    puts "reading_c = [format %.4f $result(none,reading)]"
    dict for {run value} $shifts {
        puts "shift_${run}_c = [format %.5f $value]"
    }
    puts "worst direction: $direction"
    dict for {emitter share} $unit_shares {
        puts "share_$emitter = [format %.5f $share]"
    }
    puts "shift_c = [format %.5f [expr {abs($shift)}]]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::gorse::gradient::main
}
