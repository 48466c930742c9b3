# ==============================================================================
# demo.tcl   untrimmed channel at typical, -40 C to 125 C
# ==============================================================================

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "demo: PDK_ROOT is not set"
    exit 1
}
set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
if {![file exists $library]} {
    puts stderr "demo: no sky130A models at $library"
    exit 1
}

set work [file join $root build demo]
file mkdir $work
set deck [file join $work demo.sp]
set temps {-40 -25 -10 5 20 35 50 65 80 95 110 125}

# the kit's ngspice set-up: HSPICE compatibility picks each finger's model bin
set init [open [file join $work .spiceinit] w]
puts $init "set ngbehavior=hsa"
puts $init "set ng_nomodcheck"
puts $init "set num_threads=1"
close $init
set ::env(SPICE_USERINIT_DIR) $work

# One analysis a temperature, each announced, because every point restarts
# with gmin stepping and takes several seconds.
set out [open $deck w]
puts $out "* gorse-probe demo at typical"
puts $out ".lib $library tt"
foreach block {probe_bias probe_core probe_ota probe_trim probe_buffer} {
    puts $out ".include [file join $root spice $block.spice]"
}
puts $out ".param vdd=1.8 slope=16 offset=16"
puts $out ".include [file join $root benches channel.inc]"
puts $out ".option num_threads=1"
puts $out "vsupply supply 0 \{vdd\}"
puts $out "rsupply supply vdd 1"
puts $out ".control"
puts $out "echo \"demo: operating point at 25 C\""
puts $out "op"
puts $out "foreach temp $temps"
puts $out "  echo \"demo: solving at \$temp C\""
puts $out "  dc temp \$temp \$temp 1"
puts $out "  let vout = v(vout)"
puts $out "  let core = v(xdut.db) - v(xdut.e)"
puts $out "  echo \"@@ \$temp \$&vout \$&core\""
puts $out "end"
puts $out ".endc"
puts $out ".end"
close $out

puts "Untrimmed gorse-probe at tt, 1.8 V, SLOPE = OFFSET = 16 (schematic)"
puts "demo: loading the sky130A models and the five blocks"
set spice [open |[list ngspice -b $deck 2>@1] r]
set log {}
set rows {}
while {[gets $spice line] >= 0} {
    append log $line \n
    if {[string match "demo: *" $line]} {
        puts $line
        flush stdout
    } elseif {[regexp {^@@ (\S+) (\S+) (\S+)$} $line -> temp vout core]} {
        lappend rows [list $temp $vout $core]
    }
}
if {[catch {close $spice}]} {
    puts $log
    puts stderr "demo: ngspice failed"
    exit 1
}
if {[llength $rows] != [llength $temps]} {
    puts $log
    puts stderr "demo: ngspice gave [llength $rows] of [llength $temps] points"
    exit 1
}

puts [format "%8s  %10s  %10s  %8s" "T (C)" "VOUT (mV)" "read (C)" "err (C)"]
foreach row $rows {
    lassign $row temp vout core
    if {![string is double -strict $vout] || ![string is double -strict $core]} {
        puts stderr "demo: unparsed point '$row'"
        exit 1
    }
    if {$core < 5e-3} {
        puts stderr "demo: core current missing at $temp C"
        exit 1
    }
    set reading [expr {$vout / 2.0e-3 - 273.15}]
    puts [format "%8.1f  %10.2f  %10.2f  %+8.2f" $temp [expr {$vout * 1e3}] $reading [expr {$reading - $temp}]]
}
