* ==============================================================================
* probe_core.spice   pnp core and cascoded PTAT mirror
* ==============================================================================

* ------------------------------------------------------------------------------
* Emitter leg, 32 resistor units in series
* ------------------------------------------------------------------------------
.subckt probe_emitter_leg E EMIT VSS
xr1  E    n1   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr2  n1   n2   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr3  n2   n3   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr4  n3   n4   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr5  n4   n5   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr6  n5   n6   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr7  n6   n7   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr8  n7   n8   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr9  n8   n9   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr10 n9   n10  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr11 n10  n11  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr12 n11  n12  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr13 n12  n13  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr14 n13  n14  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr15 n14  n15  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr16 n15  n16  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr17 n16  n17  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr18 n17  n18  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr19 n18  n19  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr20 n19  n20  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr21 n20  n21  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr22 n21  n22  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr23 n22  n23  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr24 n23  n24  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr25 n24  n25  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr26 n25  n26  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr27 n26  n27  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr28 n27  n28  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr29 n28  n29  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr30 n29  n30  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr31 n30  n31  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr32 n31  EMIT VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
.ends probe_emitter_leg

* ------------------------------------------------------------------------------
* Mirror unit with its cascode
* ------------------------------------------------------------------------------
* The cascode n-well sits on VDD. Its body effect is part of the PC headroom
* set in probe_bias.
.subckt probe_mirror_unit D VG PC VDD
xm  S  VG VDD VDD sky130_fd_pr__pfet_01v8     w=14 l=10 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 140 um^2, gm/I near 10 /V for 0.5 % A-to-B matching
xc  D  PC S   VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=2  ad=4.06 as=4.06 pd=28.58 ps=28.58 $ weak inversion, VSG well under PC headroom; L=2 for output resistance
cs  S  VDD 2f                                                                        $ wire load estimate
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

* array end dummies
xmd1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=10 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ array end, shorted
xmd2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=10 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ array end, shorted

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

* wire load estimates
cvg  VG  VSS 50f   $ estimate, long line over fourteen gates
cpc  PC  VSS 30f   $ estimate, long line over twelve cascodes
ca   A   VSS 5f    $ estimate
cdb  DB  VSS 5f    $ estimate
cdo  DO  VSS 10f   $ estimate
ce   E   VSS 10f   $ estimate, star to eight legs

.ends probe_core
