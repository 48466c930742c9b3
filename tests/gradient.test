# ==============================================================================
# gradient.test   tests of the gradient bench's layout and field
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches gradient.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Synthetic 3x3 array
# ------------------------------------------------------------------------------
# Magic's instance lines and flat device lines for a 3x3 at 1288 units pitch,
# 1340 units a cell, rows e1 e2 e3 / e4 A e5 / e6 e7 e8 from the top. Outer
# edges are 3916 units apart, so a corner unit centre sits 1288 / 3916 of the
# span from the middle: 0.6578 C for 2 C.

proc array_text {} {
    set boxes "Reading \"probe_core\".\n"
    set flat "timestamp 0\nversion 8.3\ntech sky130A\nstyle ngspice()\nscale 1000 1 500000\n"
    set row 0
    foreach line {{e1 e2 e3} {e4 A e5} {e6 e7 e8}} {
        set column 0
        foreach net $line {
            set llx [expr {$column * 1288}]
            set lly [expr {(2 - $row) * 1288}]
            append boxes "pnp q_[string tolower $net] $llx $lly [expr {$llx + 1340}] [expr {$lly + 1340}]\n"
            append flat "device msubckt sky130_fd_pr__pnp_05v5_W3p40L3p40 [expr {$llx + 153}] [expr {$lly + 153}]"
            append flat " [expr {$llx + 154}] [expr {$lly + 154}] \"None\" \"VSS\" 0 0 \"$net\" 0 462400,2720 \"VSS\" 0 0\n"
            incr column
        }
        incr row
    }
    list $boxes $flat
}

lassign [array_text] boxes flat
set corner [expr {2.0 * 1288 / 3916}]

# ------------------------------------------------------------------------------
# Layout reading
# ------------------------------------------------------------------------------

test gradient-units-1 {every unit found by its drawn emitter net} -body {
    lsort [dict keys [::gorse::gradient::read_units $boxes $flat]]
} -result {a e1 e2 e3 e4 e5 e6 e7 e8}

test gradient-units-2 {unit centre from its instance box} -body {
    lrange [dict get [::gorse::gradient::read_units $boxes $flat] e3] 0 1
} -result {3246.0 3246.0}

test gradient-units-3 {emitter follows the device, not the instance name} -body {
    set moved [string map {{"A"} {"e6"} {"e6"} {"A"}} $flat]
    lrange [dict get [::gorse::gradient::read_units $boxes $moved] a] 0 1
} -result {670.0 670.0}

test gradient-units-4 {a missing device fails} -body {
    ::gorse::gradient::read_units $boxes [join [lrange [split $flat \n] 0 end-2] \n]
} -returnCodes error -match glob -result {*8 pnp devices*}

test gradient-units-5 {a missing instance fails} -body {
    ::gorse::gradient::read_units [join [lrange [split $boxes \n] 0 end-2] \n] $flat
} -returnCodes error -match glob -result {*8 pnp instances*}

test gradient-units-6 {a device outside every instance fails} -body {
    ::gorse::gradient::read_units $boxes [string map {{ 153 2729 } { 9153 2729 }} $flat]
} -returnCodes error -match glob -result {*lies in 0 instances*}

test gradient-units-7 {an unlabelled emitter fails} -body {
    ::gorse::gradient::read_units $boxes [string map {{"e4"} {"q_e4.Emitter"}} $flat]
} -returnCodes error -match glob -result {*unlabelled emitter*}

test gradient-units-8 {a garbled coordinate fails} -body {
    ::gorse::gradient::read_units [string map {{q_e5 2576} {q_e5 2x76}} $boxes] $flat
} -returnCodes error -match glob -result {*not a number*}

test gradient-units-9 {a short device line fails} -body {
    ::gorse::gradient::read_units $boxes [string map {{"None" "VSS" 0 0 "e2"} {"None"}} $flat]
} -returnCodes error -match glob -result {*unparsed device line*}

test gradient-units-10 {two devices on one net fail} -body {
    ::gorse::gradient::read_units $boxes [string map {{"e8"} {"e7"}} $flat]
} -returnCodes error -match glob -result {*two pnp units on emitter net e7*}

# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

set extracted {* extracted
.subckt probe_core VG A DB E DO PC VDD VSS
X0 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X1 DO PC a_1 VDD sky130_fd_pr__pfet_01v8_lvt ad=4.06 as=4.06 pd=28.58
+ ps=28.58 w=14 l=2
X2 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
.subckt other X
X9 VSS VSS e7 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
}

test gradient-netlist-1 {pnp devices of the core by emitter net} -body {
    ::gorse::gradient::read_pnps $extracted probe_core
} -result {e2 x0 a x2}

test gradient-netlist-2 {a missing subcircuit fails} -body {
    ::gorse::gradient::read_pnps $extracted probe_nokit
} -returnCodes error -match glob -result {*no subcircuit probe_nokit*}

test gradient-netlist-3 {a pnp line with missing pins fails} -body {
    ::gorse::gradient::read_pnps [string map {{X2 VSS VSS A} {X2 VSS A}} $extracted] probe_core
} -returnCodes error -match glob -result {*unparsed pnp line*}

# ------------------------------------------------------------------------------
# Field
# ------------------------------------------------------------------------------

set units [::gorse::gradient::read_units $boxes $flat]

test gradient-field-1 {x: corner units at +-0.658 C, the middle column at 0} -body {
    set offsets [::gorse::gradient::temperatures $units {1 0}]
    list [near [dict get $offsets e3] $corner 1e-9] [near [dict get $offsets e1] -$corner 1e-9] \
        [near [dict get $offsets e2] 0 1e-9] [near [dict get $offsets a] 0 1e-9]
} -result {1 1 1 1}

test gradient-field-2 {y rises toward the top row} -body {
    set offsets [::gorse::gradient::temperatures $units {0 1}]
    list [near [dict get $offsets e2] $corner 1e-9] [near [dict get $offsets e7] -$corner 1e-9]
} -result {1 1}

test gradient-field-3 {2 C from corner to corner on a diagonal} -body {
    set offsets [::gorse::gradient::temperatures $units {1 1}]
    list [near [dict get $offsets e3] $corner 1e-9] [near [dict get $offsets e6] -$corner 1e-9] \
        [near [dict get $offsets e1] 0 1e-9] [near [dict get $offsets a] 0 1e-9]
} -result {1 1 1 1}

test gradient-field-4 {the span scales the field} -body {
    set ::gorse::gradient::span_c 4.0
    set offsets [::gorse::gradient::temperatures $units {1 0}]
    set ::gorse::gradient::span_c 2.0
    near [dict get $offsets e5] [expr {2 * $corner}] 1e-9
} -result 1

test gradient-field-5 {a direction of no length fails} -body {
    ::gorse::gradient::temperatures $units {0 0}
} -returnCodes error -match glob -result {*no length*}

# ------------------------------------------------------------------------------
# Worst direction and current shares
# ------------------------------------------------------------------------------

test gradient-worst-1 {largest magnitude, larger last} -body {
    ::gorse::gradient::worst {x 0.01 y -0.03}
} -result {y -0.03}

test gradient-worst-2 {largest magnitude, larger first} -body {
    ::gorse::gradient::worst {y -0.03 x 0.01}
} -result {y -0.03}

test gradient-worst-3 {no shifts fail} -body {
    ::gorse::gradient::worst {}
} -returnCodes error -match glob -result {*no shifts*}

test gradient-worst-4 {a garbled shift fails} -body {
    ::gorse::gradient::worst {x 0.01 y nan}
} -returnCodes error -match glob -result {*not a number*}

test gradient-shares-1 {shares about the mean} -body {
    set shares [::gorse::gradient::shares {e1 0.9 e2 1.1 e3 1.0 e4 1.0}]
    list [near [dict get $shares e1] 0.9 1e-12] [near [dict get $shares e2] 1.1 1e-12]
} -result {1 1}

test gradient-shares-2 {a leg with no current fails} -body {
    ::gorse::gradient::shares {e1 0.9 e2 0.0}
} -returnCodes error -match glob -result {*carries no current*}

cleanupTests
