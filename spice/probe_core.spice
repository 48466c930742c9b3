* ==============================================================================
* probe_core.spice   pnp core and cascoded PTAT mirror
* ==============================================================================

* ------------------------------------------------------------------------------
* Resistor rows
* ------------------------------------------------------------------------------

* eight resistor units in series
.subckt probe_series8 T B VSS
xr1 T  n1 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr2 n1 n2 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr3 n2 n3 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr4 n3 n4 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr5 n4 n5 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr6 n5 n6 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr7 n6 n7 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr8 n7 B  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
.ends probe_series8

* emitter leg, 32 units in series, one drawn row with a dummy at each end
.subckt probe_emitter_leg E EMIT VSS
xs1 E  n8  VSS probe_series8
xs2 n8 n16 VSS probe_series8
xs3 n16 n24 VSS probe_series8
xs4 n24 EMIT VSS probe_series8
xd1 VSS VSS VSS sky130_fd_pr__res_high_po w=5.73 l=46.35  $ row end, tied to the guard ring
xd2 VSS VSS VSS sky130_fd_pr__res_high_po w=5.73 l=46.35  $ row end, tied to the guard ring
.ends probe_emitter_leg

* ------------------------------------------------------------------------------
* Mirror unit with its cascode
* ------------------------------------------------------------------------------
* The cascode n-well sits on VDD. Its body effect is part of the PC headroom
* set in probe_bias.
.subckt probe_mirror_unit D VG PC VDD
xm  S  VG VDD VDD sky130_fd_pr__pfet_01v8     w=14 l=10 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 140 um^2, gm/I near 10 /V for 0.5 % A-to-B matching
xc  D  PC S   VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=2  ad=4.06 as=4.06 pd=28.58 ps=28.58 $ weak inversion, VSG well under PC headroom; L=2 for output resistance
.ends probe_mirror_unit

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
.subckt probe_core VG A DB E DO PC VDD VSS

* branch A, two units
xa1 A  VG PC VDD probe_mirror_unit
xa2 A  VG PC VDD probe_mirror_unit

* branch B, two units
xb1 DB VG PC VDD probe_mirror_unit
xb2 DB VG PC VDD probe_mirror_unit

* output, eight units (M = 4)
xo1 DO VG PC VDD probe_mirror_unit
xo2 DO VG PC VDD probe_mirror_unit
xo3 DO VG PC VDD probe_mirror_unit
xo4 DO VG PC VDD probe_mirror_unit
xo5 DO VG PC VDD probe_mirror_unit
xo6 DO VG PC VDD probe_mirror_unit
xo7 DO VG PC VDD probe_mirror_unit
xo8 DO VG PC VDD probe_mirror_unit

* row end dummies, mirror and cascode, two rows
xmd1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8     w=14 l=10 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmd2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8     w=14 l=10 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmd3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8     w=14 l=10 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmd4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8     w=14 l=10 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcd1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=2  ad=4.06 as=4.06 pd=28.58 ps=28.58
xcd2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=2  ad=4.06 as=4.06 pd=28.58 ps=28.58
xcd3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=2  ad=4.06 as=4.06 pd=28.58 ps=28.58
xcd4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=2  ad=4.06 as=4.06 pd=28.58 ps=28.58

* Q1, centre of the 3x3 array
xq1  VSS VSS A    sky130_fd_pr__pnp_05v5_W3p40L3p40 $ W3p40L3p40 for 0.22 % Is matching

* Q2, eight units, each through its own emitter leg
xq21 VSS VSS e1   sky130_fd_pr__pnp_05v5_W3p40L3p40
xq22 VSS VSS e2   sky130_fd_pr__pnp_05v5_W3p40L3p40
xq23 VSS VSS e3   sky130_fd_pr__pnp_05v5_W3p40L3p40
xq24 VSS VSS e4   sky130_fd_pr__pnp_05v5_W3p40L3p40
xq25 VSS VSS e5   sky130_fd_pr__pnp_05v5_W3p40L3p40
xq26 VSS VSS e6   sky130_fd_pr__pnp_05v5_W3p40L3p40
xq27 VSS VSS e7   sky130_fd_pr__pnp_05v5_W3p40L3p40
xq28 VSS VSS e8   sky130_fd_pr__pnp_05v5_W3p40L3p40

xl1  E e1 VSS probe_emitter_leg
xl2  E e2 VSS probe_emitter_leg
xl3  E e3 VSS probe_emitter_leg
xl4  E e4 VSS probe_emitter_leg
xl5  E e5 VSS probe_emitter_leg
xl6  E e6 VSS probe_emitter_leg
xl7  E e7 VSS probe_emitter_leg
xl8  E e8 VSS probe_emitter_leg

.ends probe_core
