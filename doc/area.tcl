# ==============================================================================
# area.tcl   device area of each block from its schematic
# ==============================================================================

package require Tcl 8.6

set root   [file dirname [file dirname [file normalize [info script]]]]
set blocks {probe_bias probe_core probe_ota probe_trim probe_buffer}

# the kit's fixed pnp cell, 6.70 um square
set pnp_area [expr {6.70 * 6.70}]

# ------------------------------------------------------------------------------
# Schematics
# ------------------------------------------------------------------------------

set definitions [dict create]
foreach file [glob [file join $root spice *.spice]] {
    set in [open $file]
    set text [regsub -all {\n\+} [read $in] " "]
    close $in
    set name {}
    foreach line [split $text \n] {
        set line [string trim [regsub {\$.*$} $line ""]]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            dict set definitions $name {}
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set name {}
        } elseif {$name ne "" && [regexp -nocase {^x} $line]} {
            dict lappend definitions $name $line
        }
    }
}

proc parameter {line key} {
    if {[regexp -nocase "\\m$key=(\\S+)" $line -> value]} {
        return $value
    }
    return 1
}

# Areas in um^2 by kind: gate, resistor body, MIM and pnp.
proc area {cell} {
    global definitions pnp_area
    set sums [dict create gate 0.0 resistor 0.0 mim 0.0 pnp 0.0]
    if {![dict exists $definitions $cell]} {
        error "no subcircuit $cell"
    }
    foreach line [dict get $definitions $cell] {
        set words [regexp -all -inline {\S+} $line]
        set model [lindex [lsearch -all -inline -regexp $words {^[^=]+$}] end]
        set count [parameter $line m]
        switch -glob -- $model {
            sky130_fd_pr__*fet* {
                dict set sums gate [expr {[dict get $sums gate] + $count * [parameter $line w] * [parameter $line l]}]
            }
            sky130_fd_pr__res_high_po* {
                dict set sums resistor [expr {[dict get $sums resistor] + $count * [parameter $line w] * [parameter $line l]}]
            }
            sky130_fd_pr__cap_mim* {
                dict set sums mim [expr {[dict get $sums mim] + $count * [parameter $line w] * [parameter $line l]}]
            }
            sky130_fd_pr__pnp* {
                dict set sums pnp [expr {[dict get $sums pnp] + $count * $pnp_area}]
            }
            default {
                dict for {kind value} [area $model] {
                    dict set sums $kind [expr {[dict get $sums $kind] + $count * $value}]
                }
            }
        }
    }
    return $sums
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

puts [format "%-14s %10s %10s %10s %10s %10s" block gate resistor mim pnp total]
set totals [dict create gate 0.0 resistor 0.0 mim 0.0 pnp 0.0]
foreach block $blocks {
    set sums [area $block]
    set line [format %-14s $block]
    set total 0.0
    foreach kind {gate resistor mim pnp} {
        set value [dict get $sums $kind]
        append line [format " %10.0f" $value]
        set total [expr {$total + $value}]
        dict set totals $kind [expr {[dict get $totals $kind] + $value}]
    }
    puts "$line [format %10.0f $total]"
}
set line [format %-14s channel]
set total 0.0
foreach kind {gate resistor mim pnp} {
    append line [format " %10.0f" [dict get $totals $kind]]
    set total [expr {$total + [dict get $totals $kind]}]
}
puts "$line [format %10.0f $total]"
puts "um^2 of gate (W L), resistor body (W L, heads not counted), MIM plate and pnp cell"
