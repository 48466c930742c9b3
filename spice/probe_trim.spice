* ------------------------------------------------------------------------------
* probe_trim.spice   string, tap tree and offset DAC
* ------------------------------------------------------------------------------

* ==============================================================================
* Helper cells
* ==============================================================================

* one slope step: 10 resistor units in parallel
.subckt probe_trim_step T B VSS
xr0 T B VSS sky130_fd_pr__res_high_po w=5.73 l=46.35  $ ten units give 0.45 % of the output per step
xr1 T B VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr2 T B VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr3 T B VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr4 T B VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr5 T B VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr6 T B VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr7 T B VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr8 T B VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr9 T B VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
.ends probe_trim_step

* transmission gate, nfet gate N and pfet gate P, pfet well on WELL
.subckt probe_trim_tg A B N P WELL VSS
xn A N B VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ W=1 holds the worst path near 0.11 MOhm at ss, 125 C
xp A P B WELL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ equal to the nfet, taps sit mid-rail
.ends probe_trim_tg

* two-way tap selector, I1 passes when S is high
.subckt probe_trim_mux I0 I1 O S SB WELL VSS
xg0 I0 O SB S  WELL VSS probe_trim_tg
xg1 I1 O S  SB WELL VSS probe_trim_tg
.ends probe_trim_mux

* code inverter
.subckt probe_trim_inv I O VDD VSS
xn O I VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static code, minimum size
xp O I VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static code, twice the nfet
.ends probe_trim_inv

* PTAT half of a DAC unit, four lvt pfets in series
.subckt probe_trim_ptat_half D G VDD
xt0 p1 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=15.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt keeps PT high enough for the sink's cascode at ss, -40 C
xt1 p2 G p1  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=15.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2 p3 G p2  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=15.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3 D  G p3  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=15.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends probe_trim_ptat_half

* DAC unit: CTAT half on PZ, PTAT half on PT, steered to OUT when ON is low
.subckt probe_trim_dac_unit PZ PT ON OFF OUT DUMP VDD
xc   s    PZ  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ equal to one reference leg unit
xp   s    PT  VDD     probe_trim_ptat_half                                               $ equal to one unit of the PTAT bank
xon  OUT  ON  s   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ saturated when on, so it also cascodes the unit
xoff DUMP OFF s   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ equal to xon, unit node stays put
.ends probe_trim_dac_unit

* ==============================================================================
* probe_trim
* ==============================================================================

.subckt probe_trim DB E DO VG PZ TAP PB NB SLOPE0 SLOPE1 SLOPE2 SLOPE3 SLOPE4
+ OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4 VDD VSS

* R1 common half, four units
xr10 DB   r1a  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr11 r1a  r1b  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr12 r1b  r1c  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr13 r1c  E    VSS sky130_fd_pr__res_high_po w=5.73 l=46.35

* slope string, tap 31 is DO
xs31 DO  t30 VSS probe_trim_step
xs30 t30 t29 VSS probe_trim_step
xs29 t29 t28 VSS probe_trim_step
xs28 t28 t27 VSS probe_trim_step
xs27 t27 t26 VSS probe_trim_step
xs26 t26 t25 VSS probe_trim_step
xs25 t25 t24 VSS probe_trim_step
xs24 t24 t23 VSS probe_trim_step
xs23 t23 t22 VSS probe_trim_step
xs22 t22 t21 VSS probe_trim_step
xs21 t21 t20 VSS probe_trim_step
xs20 t20 t19 VSS probe_trim_step
xs19 t19 t18 VSS probe_trim_step
xs18 t18 t17 VSS probe_trim_step
xs17 t17 t16 VSS probe_trim_step
xs16 t16 t15 VSS probe_trim_step
xs15 t15 t14 VSS probe_trim_step
xs14 t14 t13 VSS probe_trim_step
xs13 t13 t12 VSS probe_trim_step
xs12 t12 t11 VSS probe_trim_step
xs11 t11 t10 VSS probe_trim_step
xs10 t10 t9  VSS probe_trim_step
xs9  t9  t8  VSS probe_trim_step
xs8  t8  t7  VSS probe_trim_step
xs7  t7  t6  VSS probe_trim_step
xs6  t6  t5  VSS probe_trim_step
xs5  t5  t4  VSS probe_trim_step
xs4  t4  t3  VSS probe_trim_step
xs3  t3  t2  VSS probe_trim_step
xs2  t2  t1  VSS probe_trim_step
xs1  t1  t0  VSS probe_trim_step

* R_base, whole units and steps, adjusted when G is fitted
xbs0 t0   b1   VSS probe_trim_step
xbs1 b1   b2   VSS probe_trim_step
xbs2 b2   b3   VSS probe_trim_step
xbs3 b3   b4   VSS probe_trim_step
xb0  b4   b5   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xb1  b5   b6   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xb2  b6   b7   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xb3  b7   b8   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xb4  b8   b9   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xb5  b9   b10  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xb6  b10  b11  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xb7  b11  FOOT VSS sky130_fd_pr__res_high_po w=5.73 l=46.35

* R_foot, twelve units hold the foot above 0.2 V at OFFSET = 0
xf0  FOOT f1   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xf1  f1   f2   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xf2  f2   f3   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xf3  f3   f4   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xf4  f4   f5   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xf5  f5   f6   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xf6  f6   f7   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xf7  f7   f8   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xf8  f8   f9   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xf9  f9   f10  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xf10 f10  f11  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xf11 f11  VSS  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35

* code complements
xis0 SLOPE0  SLOPE0_B  VDD VSS probe_trim_inv
xis1 SLOPE1  SLOPE1_B  VDD VSS probe_trim_inv
xis2 SLOPE2  SLOPE2_B  VDD VSS probe_trim_inv
xis3 SLOPE3  SLOPE3_B  VDD VSS probe_trim_inv
xis4 SLOPE4  SLOPE4_B  VDD VSS probe_trim_inv
xio0 OFFSET0 OFFSET0_B VDD VSS probe_trim_inv
xio1 OFFSET1 OFFSET1_B VDD VSS probe_trim_inv
xio2 OFFSET2 OFFSET2_B VDD VSS probe_trim_inv
xio3 OFFSET3 OFFSET3_B VDD VSS probe_trim_inv
xio4 OFFSET4 OFFSET4_B VDD VSS probe_trim_inv

* tap tree, SLOPE0 first
* The pfet wells sit on DO, the top of the string, which is above every tap
* and does not follow the supply. On VDD they coupled supply ripple into the
* tap path through their junctions.
xm0_0  t0     t1     l1_0   SLOPE0 SLOPE0_B DO  VSS probe_trim_mux
xm0_1  t2     t3     l1_1   SLOPE0 SLOPE0_B DO  VSS probe_trim_mux
xm0_2  t4     t5     l1_2   SLOPE0 SLOPE0_B DO  VSS probe_trim_mux
xm0_3  t6     t7     l1_3   SLOPE0 SLOPE0_B DO  VSS probe_trim_mux
xm0_4  t8     t9     l1_4   SLOPE0 SLOPE0_B DO  VSS probe_trim_mux
xm0_5  t10    t11    l1_5   SLOPE0 SLOPE0_B DO  VSS probe_trim_mux
xm0_6  t12    t13    l1_6   SLOPE0 SLOPE0_B DO  VSS probe_trim_mux
xm0_7  t14    t15    l1_7   SLOPE0 SLOPE0_B DO  VSS probe_trim_mux
xm0_8  t16    t17    l1_8   SLOPE0 SLOPE0_B DO  VSS probe_trim_mux
xm0_9  t18    t19    l1_9   SLOPE0 SLOPE0_B DO  VSS probe_trim_mux
xm0_10 t20    t21    l1_10  SLOPE0 SLOPE0_B DO  VSS probe_trim_mux
xm0_11 t22    t23    l1_11  SLOPE0 SLOPE0_B DO  VSS probe_trim_mux
xm0_12 t24    t25    l1_12  SLOPE0 SLOPE0_B DO  VSS probe_trim_mux
xm0_13 t26    t27    l1_13  SLOPE0 SLOPE0_B DO  VSS probe_trim_mux
xm0_14 t28    t29    l1_14  SLOPE0 SLOPE0_B DO  VSS probe_trim_mux
xm0_15 t30    DO     l1_15  SLOPE0 SLOPE0_B DO  VSS probe_trim_mux

xm1_0  l1_0   l1_1   l2_0   SLOPE1 SLOPE1_B DO  VSS probe_trim_mux
xm1_1  l1_2   l1_3   l2_1   SLOPE1 SLOPE1_B DO  VSS probe_trim_mux
xm1_2  l1_4   l1_5   l2_2   SLOPE1 SLOPE1_B DO  VSS probe_trim_mux
xm1_3  l1_6   l1_7   l2_3   SLOPE1 SLOPE1_B DO  VSS probe_trim_mux
xm1_4  l1_8   l1_9   l2_4   SLOPE1 SLOPE1_B DO  VSS probe_trim_mux
xm1_5  l1_10  l1_11  l2_5   SLOPE1 SLOPE1_B DO  VSS probe_trim_mux
xm1_6  l1_12  l1_13  l2_6   SLOPE1 SLOPE1_B DO  VSS probe_trim_mux
xm1_7  l1_14  l1_15  l2_7   SLOPE1 SLOPE1_B DO  VSS probe_trim_mux

xm2_0  l2_0   l2_1   l3_0   SLOPE2 SLOPE2_B DO  VSS probe_trim_mux
xm2_1  l2_2   l2_3   l3_1   SLOPE2 SLOPE2_B DO  VSS probe_trim_mux
xm2_2  l2_4   l2_5   l3_2   SLOPE2 SLOPE2_B DO  VSS probe_trim_mux
xm2_3  l2_6   l2_7   l3_3   SLOPE2 SLOPE2_B DO  VSS probe_trim_mux

xm3_0  l3_0   l3_1   l4_0   SLOPE3 SLOPE3_B DO  VSS probe_trim_mux
xm3_1  l3_2   l3_3   l4_1   SLOPE3 SLOPE3_B DO  VSS probe_trim_mux

xm4_0  l4_0   l4_1   TAP    SLOPE4 SLOPE4_B DO  VSS probe_trim_mux

* ------------------------------------------------------------------------------
* PTAT reference
* ------------------------------------------------------------------------------
* The PTAT half of every DAC unit is a copy of one unit of a bank that carries
* one core mirror unit's current, so its share of I_P is set by the unit count
* alone. A W=1 stack on VG tracked the W=14 mirror unit only to 8 % over the
* process and resistor crossings. The copy is cascoded from a replica of PC so
* that it sits at the mirror unit's own VSD, and the sink is a cascoded pair so
* that its two sides see one VDS whatever PT does.
xpcr  PCR PCR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1  l=4  ad=0.29 as=0.29 pd=2.58  ps=2.58   $ equal to xpc in probe_bias
xpcrn PCR NB  VSS VSS sky130_fd_pr__nfet_01v8     w=1  l=4  ad=0.29 as=0.29 pd=2.58  ps=2.58   $ equal to xpcn in probe_bias
xcopy SC  VG  VDD VDD sky130_fd_pr__pfet_01v8     w=14 l=10 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ equal to one core mirror unit
xcas  NC  PCR SC  VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=2  ad=4.06 as=4.06 pd=28.58 ps=28.58  $ equal to its cascode
xtk   NC  NC  K1  VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58
xtn   K1  NC  VSS VSS sky130_fd_pr__nfet_01v8     w=16 l=8  ad=4.64 as=4.64 pd=32.58 ps=32.58
xtc   PT  NC  K2  VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58  $ equal to xtk
xts   K2  NC  VSS VSS sky130_fd_pr__nfet_01v8     w=16 l=8  ad=4.64 as=4.64 pd=32.58 ps=32.58  $ equal to xtn

* PTAT bank, 51 units wired as a diode
xpb0  PT PT VDD probe_trim_ptat_half  $ 51 units set the PTAT share for m near 0
xpb1  PT PT VDD probe_trim_ptat_half
xpb2  PT PT VDD probe_trim_ptat_half
xpb3  PT PT VDD probe_trim_ptat_half
xpb4  PT PT VDD probe_trim_ptat_half
xpb5  PT PT VDD probe_trim_ptat_half
xpb6  PT PT VDD probe_trim_ptat_half
xpb7  PT PT VDD probe_trim_ptat_half
xpb8  PT PT VDD probe_trim_ptat_half
xpb9  PT PT VDD probe_trim_ptat_half
xpb10 PT PT VDD probe_trim_ptat_half
xpb11 PT PT VDD probe_trim_ptat_half
xpb12 PT PT VDD probe_trim_ptat_half
xpb13 PT PT VDD probe_trim_ptat_half
xpb14 PT PT VDD probe_trim_ptat_half
xpb15 PT PT VDD probe_trim_ptat_half
xpb16 PT PT VDD probe_trim_ptat_half
xpb17 PT PT VDD probe_trim_ptat_half
xpb18 PT PT VDD probe_trim_ptat_half
xpb19 PT PT VDD probe_trim_ptat_half
xpb20 PT PT VDD probe_trim_ptat_half
xpb21 PT PT VDD probe_trim_ptat_half
xpb22 PT PT VDD probe_trim_ptat_half
xpb23 PT PT VDD probe_trim_ptat_half
xpb24 PT PT VDD probe_trim_ptat_half
xpb25 PT PT VDD probe_trim_ptat_half
xpb26 PT PT VDD probe_trim_ptat_half
xpb27 PT PT VDD probe_trim_ptat_half
xpb28 PT PT VDD probe_trim_ptat_half
xpb29 PT PT VDD probe_trim_ptat_half
xpb30 PT PT VDD probe_trim_ptat_half
xpb31 PT PT VDD probe_trim_ptat_half
xpb32 PT PT VDD probe_trim_ptat_half
xpb33 PT PT VDD probe_trim_ptat_half
xpb34 PT PT VDD probe_trim_ptat_half
xpb35 PT PT VDD probe_trim_ptat_half
xpb36 PT PT VDD probe_trim_ptat_half
xpb37 PT PT VDD probe_trim_ptat_half
xpb38 PT PT VDD probe_trim_ptat_half
xpb39 PT PT VDD probe_trim_ptat_half
xpb40 PT PT VDD probe_trim_ptat_half
xpb41 PT PT VDD probe_trim_ptat_half
xpb42 PT PT VDD probe_trim_ptat_half
xpb43 PT PT VDD probe_trim_ptat_half
xpb44 PT PT VDD probe_trim_ptat_half
xpb45 PT PT VDD probe_trim_ptat_half
xpb46 PT PT VDD probe_trim_ptat_half
xpb47 PT PT VDD probe_trim_ptat_half
xpb48 PT PT VDD probe_trim_ptat_half
xpb49 PT PT VDD probe_trim_ptat_half
xpb50 PT PT VDD probe_trim_ptat_half

* offset DAC, bit i has 2^i units
xd0_0  PZ PT OFFSET0_B OFFSET0 FOOT VSS VDD probe_trim_dac_unit

xd1_0  PZ PT OFFSET1_B OFFSET1 FOOT VSS VDD probe_trim_dac_unit
xd1_1  PZ PT OFFSET1_B OFFSET1 FOOT VSS VDD probe_trim_dac_unit

xd2_0  PZ PT OFFSET2_B OFFSET2 FOOT VSS VDD probe_trim_dac_unit
xd2_1  PZ PT OFFSET2_B OFFSET2 FOOT VSS VDD probe_trim_dac_unit
xd2_2  PZ PT OFFSET2_B OFFSET2 FOOT VSS VDD probe_trim_dac_unit
xd2_3  PZ PT OFFSET2_B OFFSET2 FOOT VSS VDD probe_trim_dac_unit

xd3_0  PZ PT OFFSET3_B OFFSET3 FOOT VSS VDD probe_trim_dac_unit
xd3_1  PZ PT OFFSET3_B OFFSET3 FOOT VSS VDD probe_trim_dac_unit
xd3_2  PZ PT OFFSET3_B OFFSET3 FOOT VSS VDD probe_trim_dac_unit
xd3_3  PZ PT OFFSET3_B OFFSET3 FOOT VSS VDD probe_trim_dac_unit
xd3_4  PZ PT OFFSET3_B OFFSET3 FOOT VSS VDD probe_trim_dac_unit
xd3_5  PZ PT OFFSET3_B OFFSET3 FOOT VSS VDD probe_trim_dac_unit
xd3_6  PZ PT OFFSET3_B OFFSET3 FOOT VSS VDD probe_trim_dac_unit
xd3_7  PZ PT OFFSET3_B OFFSET3 FOOT VSS VDD probe_trim_dac_unit

xd4_0  PZ PT OFFSET4_B OFFSET4 FOOT VSS VDD probe_trim_dac_unit
xd4_1  PZ PT OFFSET4_B OFFSET4 FOOT VSS VDD probe_trim_dac_unit
xd4_2  PZ PT OFFSET4_B OFFSET4 FOOT VSS VDD probe_trim_dac_unit
xd4_3  PZ PT OFFSET4_B OFFSET4 FOOT VSS VDD probe_trim_dac_unit
xd4_4  PZ PT OFFSET4_B OFFSET4 FOOT VSS VDD probe_trim_dac_unit
xd4_5  PZ PT OFFSET4_B OFFSET4 FOOT VSS VDD probe_trim_dac_unit
xd4_6  PZ PT OFFSET4_B OFFSET4 FOOT VSS VDD probe_trim_dac_unit
xd4_7  PZ PT OFFSET4_B OFFSET4 FOOT VSS VDD probe_trim_dac_unit
xd4_8  PZ PT OFFSET4_B OFFSET4 FOOT VSS VDD probe_trim_dac_unit
xd4_9  PZ PT OFFSET4_B OFFSET4 FOOT VSS VDD probe_trim_dac_unit
xd4_10 PZ PT OFFSET4_B OFFSET4 FOOT VSS VDD probe_trim_dac_unit
xd4_11 PZ PT OFFSET4_B OFFSET4 FOOT VSS VDD probe_trim_dac_unit
xd4_12 PZ PT OFFSET4_B OFFSET4 FOOT VSS VDD probe_trim_dac_unit
xd4_13 PZ PT OFFSET4_B OFFSET4 FOOT VSS VDD probe_trim_dac_unit
xd4_14 PZ PT OFFSET4_B OFFSET4 FOOT VSS VDD probe_trim_dac_unit
xd4_15 PZ PT OFFSET4_B OFFSET4 FOOT VSS VDD probe_trim_dac_unit

* mid-scale sink
* Four units feed a diode of four, so SD charges and settles four times as
* fast as with one. With one unit SD took about 40 us to charge at power-up.
xdmid0 PZ PT VSS VDD SD VSS VDD probe_trim_dac_unit
xdmid1 PZ PT VSS VDD SD VSS VDD probe_trim_dac_unit
xdmid2 PZ PT VSS VDD SD VSS VDD probe_trim_dac_unit
xdmid3 PZ PT VSS VDD SD VSS VDD probe_trim_dac_unit
xnd0 SD SD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ equal to each copy, four halve the diode's offset
xnd1 SD SD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd2 SD SD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd3 SD SD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnk0  FOOT SD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ equal to the diode units, saturated above 0.1 V
xnk1  FOOT SD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnk2  FOOT SD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnk3  FOOT SD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnk4  FOOT SD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnk5  FOOT SD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnk6  FOOT SD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnk7  FOOT SD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnk8  FOOT SD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnk9  FOOT SD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnk10 FOOT SD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnk11 FOOT SD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnk12 FOOT SD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnk13 FOOT SD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnk14 FOOT SD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnk15 FOOT SD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire load estimates
cpz   PZ   VSS 50f
cvg   VG   VSS 20f
cdo   DO   VSS 100f  $ estimate, with the tap tree's n-wells
cpt   PT   VSS 20f
cfoot FOOT VSS 20f
csd   SD   VSS 10f
ctap  TAP  VSS 10f

.ends probe_trim
