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
set table [file join $work demo.txt]
file delete $table

# the kit's ngspice set-up: HSPICE compatibility picks each finger's model bin
set init [open [file join $work .spiceinit] w]
puts $init "set ngbehavior=hsa"
puts $init "set ng_nomodcheck"
puts $init "set num_threads=1"
close $init
set ::env(SPICE_USERINIT_DIR) $work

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
puts $out "op"
puts $out "dc temp -40 125 15"
puts $out "set wr_singlescale"
puts $out "wrdata $table v(vout) v(xdut.db)-v(xdut.e)"
puts $out ".endc"
puts $out ".end"
close $out

if {[catch {exec ngspice -b $deck 2>@1} log]} {
    puts $log
    puts stderr "demo: ngspice failed"
    exit 1
}
if {![file exists $table]} {
    puts $log
    puts stderr "demo: ngspice wrote no table"
    exit 1
}

puts "Untrimmed gorse-probe at tt, 1.8 V, SLOPE = OFFSET = 16 (schematic)"
puts [format "%8s  %10s  %10s  %8s" "T (C)" "VOUT (mV)" "read (C)" "err (C)"]
set in [open $table]
set rows 0
while {[gets $in line] >= 0} {
    lassign $line temp vout core
    if {![string is double -strict $temp]} continue
    if {$core < 5e-3} {
        puts stderr "demo: core current missing at $temp C"
        exit 1
    }
    set reading [expr {$vout / 2.0e-3 - 273.15}]
    puts [format "%8.1f  %10.2f  %10.2f  %+8.2f" $temp [expr {$vout * 1e3}] $reading [expr {$reading - $temp}]]
    incr rows
}
close $in
if {$rows == 0} {
    puts stderr "demo: empty table"
    exit 1
}
