# ==============================================================================
# probe_core.tcl   drawn pnp core and cascoded mirror
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
set out  [file join $root build layout]
file mkdir $out
cd $out

# ------------------------------------------------------------------------------
# Placement tables
# ------------------------------------------------------------------------------

# pnp array by emitter net, rows from the top
set pnp_rows {{e1 e2 e3} {e4 A e5} {e6 e7 e8}}

# emitter legs, one resistor row each, from the top
set left_legs  {e1 e4 e6 e7}
set right_legs {e2 e3 e5 e8}

# mirror units by branch, rows from the top: D dummy, A and B, O output
set mirror_rows {{D O O A B O O D} {D O O B A O O D}}
set drain_net   {A A B DB O DO}

# buses in the channel between the mirror rows, from the top
set channel_buses {VG PC A DB A DO}

# ------------------------------------------------------------------------------
# Device geometry
# ------------------------------------------------------------------------------
# Offsets are from each generated cell's centre, read from the cells that the
# kit's generators draw with the parameters below.

set pnp_pitch  6.44
set pnp_size   6.70

set unit_pitch   6.21
set unit_count   34
set head_half    2.845
set head_low     23.15
set head_high    25.195
set head_via     24.17
set row_half_x   105.895
set row_half_y   25.82

set mirror_half_x  5.715
set cascode_half_x 1.715
set column_pitch   14.86
set ring_half_y    7.655
set strip_inner    5.03
set strip_outer    5.26
set strip_low      -6.82
set strip_high     7.18
set pad_low        -7.255
set cascode_strip_inner 1.03
set cascode_strip_outer 1.26

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set stack_gap  14.0
set left_x     [expr {-($stack_gap + $row_half_x)}]
set right_x    [expr {$stack_gap + $row_half_x}]
set row_y      {77.46 25.82 -25.82 -77.46}
set e_rail_x   [expr {$stack_gap + 2 * $row_half_x + 1.5}]
set e_rail_y   [expr {[lindex $row_y end] - $row_half_y - 2.0}]
set mirror_y   136.0
set trunk_pitch 0.8

# channel between the mirror rows, from each row centre to its nearest bus
set bus_margin 9.0
set bus_pitch  1.0
set bus_top    [expr {$mirror_y - $bus_margin}]
set row_pitch  [expr {2 * $bus_margin + ([llength $channel_buses] - 1) * $bus_pitch}]

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc fmt {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    pad metal1 $x $y 0.2
    pad metal2 $x $y 0.2
    pad via1 $x $y 0.13
}

proc via2 {x y} {
    pad metal2 $x $y 0.2
    pad metal3 $x $y 0.2
    pad via2 $x $y 0.14
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# guard ring line tied down to metal1
proc ring_strap {x1 x2 y} {
    rect mcon  $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

proc place {device name x y args} {
    box values 0 0 0 0
    box position [fmt $x] [fmt $y]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
}

proc pin {name layer x y {index 0}} {
    box values [fmt $x] [fmt $y] [fmt $x] [fmt $y]
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

cellname create probe_core
load probe_core

# ------------------------------------------------------------------------------
# pnp array
# ------------------------------------------------------------------------------
# Each unit's emitter reaches a trunk of its own array position through a via
# offset by column, so that any table above wires up without other changes.

set net_position {}
for {set row 0} {$row < 3} {incr row} {
    for {set column 0} {$column < 3} {incr column} {
        set net [lindex $pnp_rows $row $column]
        set x [expr {($column - 1) * $pnp_pitch}]
        set y [expr {(1 - $row) * $pnp_pitch}]
        set half [expr {$pnp_size / 2.0}]
        place pnp_05v5_W3p40L3p40 pnp_$net [expr {$x - $half}] [expr {$y - $half}]

        # base ring to collector ring
        rect locali [expr {$x - 0.35}] [expr {$y - $half + 0.5}] [expr {$x + 0.35}] [expr {$y - $half + 1.1}]

        set via_x [expr {$x + ($column == 1 ? -1.2 : (1 - $column) * 1.0)}]
        set via_y [expr {$y + (1 - $column) * 1.0}]
        set trunk [expr {-4 * $trunk_pitch + (3 * $column + $row) * $trunk_pitch}]
        via1 $via_x $via_y
        hwire metal2 $via_x $trunk $via_y 0.3
        via2 $trunk $via_y
        pin $net metal2 [expr {($via_x + $trunk) / 2.0}] $via_y
        dict set net_position $net [list $trunk $via_y]
    }
}

# collector rings to metal1 along the bottom edge
set array_bottom [expr {-$pnp_pitch - $pnp_size / 2.0}]
ring_strap [expr {-$pnp_pitch - 2.5}] [expr {$pnp_pitch + 2.5}] [expr {$array_bottom + 0.38}]

# ------------------------------------------------------------------------------
# Emitter legs
# ------------------------------------------------------------------------------
# Each leg is one row of 32 units in series between a dummy at each end. Rows
# above the array have both ends on their top heads, rows below on their
# bottom heads, so no leg wire crosses the array.

proc unit_x {center k} {
    return [expr {$center + ($k - 16.5) * $::unit_pitch}]
}

proc head_strap {center k1 k2 y1 y2} {
    rect metal1 [expr {[unit_x $center $k1] - $::head_half}] $y1 [expr {[unit_x $center $k2] + $::head_half}] $y2
}

proc leg_row {name center y side outer inner} {
    place res_high_po_5p73 $name [expr {$center - $::row_half_x}] [expr {$y - $::row_half_y}] \
        w 5.73 l 46.35 nx $::unit_count viagt 0 viagb 0

    set top_low  [expr {$y + $::head_low}]
    set top_high [expr {$y + $::head_high}]
    set bottom_low  [expr {$y - $::head_high}]
    set bottom_high [expr {$y - $::head_low}]
    if {$side eq "top"} {
        set near [list $top_low $top_high]
        set far  [list $bottom_low $bottom_high]
    } else {
        set near [list $bottom_low $bottom_high]
        set far  [list $top_low $top_high]
    }

    # serpentine
    for {set k 1} {$k < 32} {incr k} {
        if {$k % 2} {
            head_strap $center $k [expr {$k + 1}] {*}$far
        } else {
            head_strap $center $k [expr {$k + 1}] {*}$near
        }
    }

    # end dummies to the guard ring
    foreach k {0 33} {
        head_strap $center $k $k [expr {$y + $::head_low}] [expr {$y + $::row_half_y}]
        head_strap $center $k $k [expr {$y - $::row_half_y}] [expr {$y - $::head_low}]
    }

    if {$side eq "top"} {
        set head_y [expr {$y + $::head_via}]
    } else {
        set head_y [expr {$y - $::head_via}]
    }
    return [list [unit_x $center $outer] [unit_x $center $inner] $head_y]
}

# guard ring lines, shared by neighbouring rows
set ring_x1 [expr {$stack_gap + 0.3}]
set ring_x2 [expr {$stack_gap + 2 * $row_half_x - 0.3}]
set ring_lines [list [expr {[lindex $row_y 0] + $row_half_y}]]
foreach y $row_y {
    lappend ring_lines [expr {$y - $row_half_y}]
}
foreach y $ring_lines {
    ring_strap [expr {-$ring_x2}] [expr {-$ring_x1}] $y
    ring_strap $ring_x1 $ring_x2 $y
}

set e_top 0
foreach side {left right} {
    if {$side eq "left"} {
        set center $left_x
        set legs $left_legs
        set outer 1
        set inner 32
        set track 0.5
        set rail [expr {-$e_rail_x}]
    } else {
        set center $right_x
        set legs $right_legs
        set outer 32
        set inner 1
        set track -0.5
        set rail $e_rail_x
    }
    for {set index 0} {$index < 4} {incr index} {
        set net [lindex $legs $index]
        set y [lindex $row_y $index]
        set face [expr {$index < 2 ? "top" : "bottom"}]
        lassign [leg_row leg_$net $center $y $face $outer $inner] e_x emit_x head_y
        set wire_y [expr {$head_y + $track}]
        set e_top [expr {max($e_top, $wire_y)}]

        # leg end to the E rail
        via1 $e_x $wire_y
        hwire metal2 $e_x $rail $wire_y 0.3

        # leg end to its pnp trunk
        lassign [dict get $net_position $net] trunk unit_y
        via1 $emit_x $wire_y
        hwire metal2 $emit_x $trunk $wire_y 0.3
        via2 $trunk $wire_y
        vwire metal3 $trunk $unit_y $wire_y 0.4
    }
    vwire metal2 $rail $e_rail_y [expr {$e_top + 0.15}] 0.5
}
hwire metal2 [expr {-$e_rail_x - 0.25}] [expr {$e_rail_x + 0.25}] $e_rail_y 0.5

# ------------------------------------------------------------------------------
# Mirror array
# ------------------------------------------------------------------------------
# Each unit is a pfet_01v8 mirror device with its pfet_01v8_lvt cascode on its
# right. The guard rings of a row abut, so each row has one n-well on VDD. The
# lower row is drawn upside down, so both rows turn their gates and drains to
# the bus channel between them.

set column_count [llength [lindex $mirror_rows 0]]
set row_x0 [expr {-$column_count * $column_pitch / 2.0}]
set row_x1 [expr {-$row_x0}]

set bus_y {}
for {set index 0} {$index < [llength $channel_buses]} {incr index} {
    lappend bus_y [expr {$bus_top - $index * $bus_pitch}]
}

# upper row takes the first bus of a net from the top, lower row from the bottom
proc bus_index {net row} {
    set found [lsearch -all -exact $::channel_buses $net]
    return [lindex $found [expr {$row == 0 ? 0 : "end"}]]
}

proc bus_at {net row} {
    return [lindex $::bus_y [bus_index $net $row]]
}

# The two drain drops of a column share one x, so the upper one must end on a
# higher bus. A has a bus on each side of DB for this reason, because the
# cross-coupled pair stacks A over B in one column and B over A in the next.
for {set column 0} {$column < $column_count} {incr column} {
    set upper [lindex $mirror_rows 0 $column]
    set lower [lindex $mirror_rows 1 $column]
    if {"D" in [list $upper $lower] || $upper eq $lower} {
        continue
    }
    set upper_bus [bus_index [dict get $drain_net $upper] 0]
    set lower_bus [bus_index [dict get $drain_net $lower] 1]
    if {$upper_bus >= $lower_bus} {
        error "mirror column $column: drains of $upper and $lower would cross in the channel"
    }
}

for {set row 0} {$row < 2} {incr row} {
    set flip [expr {$row == 0 ? 1 : -1}]
    set y [expr {$mirror_y - $row * $row_pitch}]
    set ring_y [expr {$y + $flip * $ring_half_y}]
    set contacts [expr {$row == 0 ? {topc 0 botc 1} : {topc 1 botc 0}}]
    set strip_end [expr {$y + $flip * ($strip_high - 0.2)}]
    set pad_edge [expr {$y + $flip * $pad_low}]
    set tie_end [expr {$y + $flip * ($strip_low + 0.12)}]

    for {set column 0} {$column < $column_count} {incr column} {
        set kind [lindex $mirror_rows $row $column]
        set left [expr {$row_x0 + $column * $column_pitch}]
        set xm [expr {$left + $mirror_half_x}]
        set xc [expr {$left + 2 * $mirror_half_x + $cascode_half_x}]
        place pfet_01v8 mirror_${row}_$column $left [expr {$y - $ring_half_y}] \
            w 14 l 10 {*}$contacts
        place pfet_01v8_lvt cascode_${row}_$column [expr {$xc - $cascode_half_x}] [expr {$y - $ring_half_y}] \
            w 14 l 2 {*}$contacts

        # mirror source to VDD
        rect metal1 [expr {$xm - $strip_outer}] $strip_end [expr {$xm - $strip_inner}] $ring_y

        # mirror drain to cascode source
        rect metal1 [expr {$xm + $strip_inner}] [expr {$y - 3.0}] [expr {$xc - $cascode_strip_inner}] [expr {$y + 3.0}]

        if {$kind eq "D"} {
            rect metal1 [expr {$xm + $strip_inner}] $strip_end [expr {$xm + $strip_outer}] $ring_y
            rect metal1 [expr {$xc - $cascode_strip_outer}] $strip_end [expr {$xc - $cascode_strip_inner}] $ring_y
            rect metal1 [expr {$xc + $cascode_strip_inner}] $strip_end [expr {$xc + $cascode_strip_outer}] $ring_y
            rect metal1 [expr {$xm - $strip_outer}] $pad_edge [expr {$xm - 4.9}] $tie_end
            rect metal1 [expr {$xc - $cascode_strip_outer}] $pad_edge [expr {$xc - 0.9}] $tie_end
            continue
        }

        # gates to VG and PC
        set pad_inside [expr {$pad_edge + $flip * 0.1}]
        vwire metal1 $xm $pad_inside [expr {[bus_at VG $row] - $flip * 0.2}] 0.6
        via1 $xm [bus_at VG $row]
        vwire metal1 $xc $pad_inside [expr {[bus_at PC $row] - $flip * 0.2}] 0.4
        via1 $xc [bus_at PC $row]

        # cascode drain to its branch
        set drain_y [bus_at [dict get $drain_net $kind] $row]
        set drop_x [expr {$xc + $cascode_strip_inner + 0.32}]
        rect metal1 [expr {$drop_x - 0.2}] [expr {$y - $flip * 6.0}] [expr {$drop_x + 0.2}] [expr {$drain_y - $flip * 0.2}]
        via1 $drop_x $drain_y
    }

    ring_strap [expr {$row_x0 + 0.3}] [expr {$row_x1 - 0.3}] $ring_y
}

foreach y $bus_y {
    hwire metal2 $row_x0 $row_x1 $y 0.5
}

# VDD straps of both rows joined past the array ends
set vdd_top    [expr {$mirror_y + $ring_half_y}]
set vdd_bottom [expr {$mirror_y - $row_pitch - $ring_half_y}]
foreach y [list $vdd_top $vdd_bottom] {
    hwire metal1 [expr {$row_x0 - 1.3}] [expr {$row_x1 + 1.3}] $y 0.4
}
foreach x [list [expr {$row_x0 - 1.0}] [expr {$row_x1 + 1.0}]] {
    vwire metal1 $x [expr {$vdd_bottom - 0.2}] [expr {$vdd_top + 0.2}] 0.6
}

# A trunk up through both A buses
lassign [dict get $net_position A] trunk unit_y
foreach index [lsearch -all -exact $channel_buses A] {
    via2 $trunk [lindex $bus_y $index]
}
vwire metal3 $trunk $unit_y [bus_at A 0] 0.4

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set pin_x [expr {$row_x0 + 1.0}]
pin VG  metal2 $pin_x [bus_at VG 0] 1
pin A   metal2 $pin_x [bus_at A 0]  2
pin DB  metal2 $pin_x [bus_at DB 0] 3
pin E   metal2 0 $e_rail_y 4
pin DO  metal2 $pin_x [bus_at DO 0] 5
pin PC  metal2 $pin_x [bus_at PC 0] 6
pin VDD metal1 0 [expr {$vdd_top + 0.15}] 7
pin VSS metal1 [expr {-$ring_x1 - 1.0}] [expr {[lindex $ring_lines end] + 0.15}] 8

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
# Only cells named here are written, and only into build/layout: Magic runs as
# root on this machine and would otherwise rewrite the kit's own cells.

select top cell
expand
set generated {}
foreach child [cellname list children probe_core] {
    if {[string match sky130_fd_pr__rf_* $child]} {
        continue
    }
    lappend generated $child
}
foreach cell [concat $generated probe_core] {
    cellname filepath $cell $out
    writeall force $cell
}

extract path $out
extract all
gds write [file join $out probe_core.gds]
quit -noprompt
