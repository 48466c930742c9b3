* ==============================================================================
* probe_bias.spice   beta-multiplier bias, start-up and cascode bias
* ==============================================================================

* ------------------------------------------------------------------------------
* Beta-multiplier resistor, 31 units in series
* ------------------------------------------------------------------------------
.subckt probe_bias_resistor SR VSS
xr1  SR   r1   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr2  r1   r2   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr3  r2   r3   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr4  r3   r4   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr5  r4   r5   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr6  r5   r6   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr7  r6   r7   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr8  r7   r8   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr9  r8   r9   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr10 r9   r10  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr11 r10  r11  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr12 r11  r12  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr13 r12  r13  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr14 r13  r14  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr15 r14  r15  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr16 r15  r16  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr17 r16  r17  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr18 r17  r18  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr19 r18  r19  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr20 r19  r20  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr21 r20  r21  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr22 r21  r22  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr23 r22  r23  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr24 r23  r24  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr25 r24  r25  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr26 r25  r26  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr27 r26  r27  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr28 r27  r28  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr29 r28  r29  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr30 r29  r30  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr31 r30  VSS  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
.ends probe_bias_resistor

* ------------------------------------------------------------------------------
* Beta multiplier, start-up and cascode bias
* ------------------------------------------------------------------------------
.subckt probe_bias_core PB NB PC VDD VSS

* beta multiplier, I_B = 1.0 uA at tt and 25 C
xpb  PB  PB  VDD VDD sky130_fd_pr__pfet_01v8     w=2   l=4  ad=0.58 as=0.58 pd=4.58  ps=4.58   $ PB diode, fixed W=2 L=4
xpn  NB  PB  VDD VDD sky130_fd_pr__pfet_01v8     w=2   l=4  ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 1 x I_B into the NB diode
xnb  NB  NB  VSS VSS sky130_fd_pr__nfet_01v8     w=1   l=4  ad=0.29 as=0.29 pd=2.58  ps=2.58   $ NB diode, fixed W=1 L=4
xnk1 PB  NB  SR  VSS sky130_fd_pr__nfet_01v8     w=1   l=4  ad=0.29 as=0.29 pd=2.58  ps=2.58   $ K = 4 units, matched to xnb
xnk2 PB  NB  SR  VSS sky130_fd_pr__nfet_01v8     w=1   l=4  ad=0.29 as=0.29 pd=2.58  ps=2.58
xnk3 PB  NB  SR  VSS sky130_fd_pr__nfet_01v8     w=1   l=4  ad=0.29 as=0.29 pd=2.58  ps=2.58
xnk4 PB  NB  SR  VSS sky130_fd_pr__nfet_01v8     w=1   l=4  ad=0.29 as=0.29 pd=2.58  ps=2.58
xrs  SR  VSS probe_bias_resistor                                                              $ 31 units, about 84 kOhm, sets 1.0 uA

* start-up
* xsp holds S high while NB is low, and xsi then drags PB toward ground until
* the loop conducts. Once NB is up, xsn holds S near ground and xsi is off.
* The kick's source is on VSS, not NB, because at ss and -40 C a trickle lifts
* NB to 0.5 V and a kick into NB then stalled the loop for 40 us.
xsp  S   NB  VDD VDD sky130_fd_pr__pfet_01v8     w=1   l=8  ad=0.29 as=0.29 pd=2.58  ps=2.58   $ gate on NB, so it is nearly off in operation
xsn  S   NB  VSS VSS sky130_fd_pr__nfet_01v8     w=2   l=1  ad=0.58 as=0.58 pd=4.58  ps=4.58   $ overrides xsp with NB at its operating value
xsi  PB  S   VSS VSS sky130_fd_pr__nfet_01v8     w=1   l=1  ad=0.29 as=0.29 pd=2.58  ps=2.58   $ kick from PB to ground

* cascode bias
* PC sits one narrow lvt VSG below VDD. Against the weak-inversion cascodes in
* probe_core this leaves 0.19 V to 0.39 V across every mirror unit, which
* follows the unit's saturation voltage over corners and temperature.
xpc  PC  PC  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4  ad=0.29 as=0.29 pd=2.58  ps=2.58   $ narrow, strong inversion
xpcn PC  NB  VSS VSS sky130_fd_pr__nfet_01v8     w=1   l=4  ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 1 x I_B

* wire load estimates
cpb  PB  VSS 20f   $ estimate, line to every block
cnb  NB  VSS 20f   $ estimate, line to every block
cs   S   VSS 2f    $ estimate

.ends probe_bias_core

* ------------------------------------------------------------------------------
* Bias block
* ------------------------------------------------------------------------------
* The reference leg's amplifier and forced leg are separate subcircuits so
* that a testbench can open its loop at PZ.
.subckt probe_bias A PZ PB NB PC VDD VSS
xbeta      PB NB PC VDD VSS     probe_bias_core
xreference A PZ PB NB VDD VSS   probe_reference
.ends probe_bias

* ==============================================================================
* Reference amplifier
* ==============================================================================

* INP is non-inverting: the diode side of the pfet load.
.subckt probe_reference_amp INP INN OUT NB VDD VSS

* input pair
xm1  d1   INP  tail VSS sky130_fd_pr__nfet_01v8_lvt w=4    l=4  ad=1.16   as=1.16   pd=8.58 ps=8.58  $ lvt, node A falls to 0.52 V at fast_hot
xm2  OUT  INN  tail VSS sky130_fd_pr__nfet_01v8_lvt w=4    l=4  ad=1.16   as=1.16   pd=8.58 ps=8.58  $ equal to xm1

* mirror load
xm3  d1   d1   VDD  VDD sky130_fd_pr__pfet_01v8     w=1    l=10 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ long L for gain, diode sits near PZ
xm4  OUT  d1   VDD  VDD sky130_fd_pr__pfet_01v8     w=1    l=10 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ equal to xm3

* Tail of about 70 nA: six stacked W=0.5 copies of the NB unit. The low gm
* keeps the loop crossover below the distributed RC pole of R_Z.
xm5  tail NB   t1   VSS sky130_fd_pr__nfet_01v8     w=0.5  l=4  ad=0.145  as=0.145  pd=1.58 ps=1.58
xm6  t1   NB   t2   VSS sky130_fd_pr__nfet_01v8     w=0.5  l=4  ad=0.145  as=0.145  pd=1.58 ps=1.58
xm7  t2   NB   t3   VSS sky130_fd_pr__nfet_01v8     w=0.5  l=4  ad=0.145  as=0.145  pd=1.58 ps=1.58
xm8  t3   NB   t4   VSS sky130_fd_pr__nfet_01v8     w=0.5  l=4  ad=0.145  as=0.145  pd=1.58 ps=1.58
xm9  t4   NB   t5   VSS sky130_fd_pr__nfet_01v8     w=0.5  l=4  ad=0.145  as=0.145  pd=1.58 ps=1.58
xm10 t5   NB   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5  l=4  ad=0.145  as=0.145  pd=1.58 ps=1.58

.ends probe_reference_amp

* ==============================================================================
* Forced leg
* ==============================================================================

.subckt probe_reference_leg PZ Z VDD VSS

* 57 units, each equal to the CTAT half of one DAC unit
xmz0   Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 57 units set 34 nA per DAC half; long L lowers gm
xmz1   Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz2   Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz3   Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz4   Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz5   Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz6   Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz7   Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz8   Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz9   Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz10  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz11  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz12  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz13  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz14  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz15  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz16  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz17  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz18  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz19  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz20  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz21  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz22  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz23  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz24  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz25  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz26  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz27  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz28  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz29  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz30  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz31  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz32  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz33  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz34  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz35  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz36  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz37  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz38  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz39  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz40  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz41  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz42  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz43  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz44  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz45  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz46  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz47  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz48  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz49  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz50  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz51  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz52  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz53  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz54  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz55  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz56  Z PZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* R_Z, 135 units in series
xrz0   Z     rz1   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35  $ 135 units, 2.1 uA, sets the CTAT share of I_U
xrz1   rz1   rz2   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz2   rz2   rz3   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz3   rz3   rz4   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz4   rz4   rz5   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz5   rz5   rz6   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz6   rz6   rz7   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz7   rz7   rz8   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz8   rz8   rz9   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz9   rz9   rz10  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz10  rz10  rz11  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz11  rz11  rz12  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz12  rz12  rz13  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz13  rz13  rz14  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz14  rz14  rz15  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz15  rz15  rz16  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz16  rz16  rz17  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz17  rz17  rz18  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz18  rz18  rz19  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz19  rz19  rz20  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz20  rz20  rz21  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz21  rz21  rz22  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz22  rz22  rz23  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz23  rz23  rz24  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz24  rz24  rz25  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz25  rz25  rz26  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz26  rz26  rz27  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz27  rz27  rz28  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz28  rz28  rz29  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz29  rz29  rz30  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz30  rz30  rz31  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz31  rz31  rz32  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz32  rz32  rz33  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz33  rz33  rz34  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz34  rz34  rz35  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz35  rz35  rz36  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz36  rz36  rz37  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz37  rz37  rz38  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz38  rz38  rz39  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz39  rz39  rz40  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz40  rz40  rz41  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz41  rz41  rz42  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz42  rz42  rz43  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz43  rz43  rz44  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz44  rz44  rz45  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz45  rz45  rz46  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz46  rz46  rz47  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz47  rz47  rz48  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz48  rz48  rz49  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz49  rz49  rz50  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz50  rz50  rz51  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz51  rz51  rz52  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz52  rz52  rz53  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz53  rz53  rz54  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz54  rz54  rz55  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz55  rz55  rz56  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz56  rz56  rz57  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz57  rz57  rz58  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz58  rz58  rz59  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz59  rz59  rz60  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz60  rz60  rz61  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz61  rz61  rz62  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz62  rz62  rz63  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz63  rz63  rz64  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz64  rz64  rz65  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz65  rz65  rz66  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz66  rz66  rz67  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz67  rz67  rz68  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz68  rz68  rz69  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz69  rz69  rz70  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz70  rz70  rz71  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz71  rz71  rz72  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz72  rz72  rz73  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz73  rz73  rz74  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz74  rz74  rz75  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz75  rz75  rz76  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz76  rz76  rz77  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz77  rz77  rz78  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz78  rz78  rz79  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz79  rz79  rz80  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz80  rz80  rz81  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz81  rz81  rz82  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz82  rz82  rz83  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz83  rz83  rz84  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz84  rz84  rz85  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz85  rz85  rz86  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz86  rz86  rz87  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz87  rz87  rz88  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz88  rz88  rz89  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz89  rz89  rz90  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz90  rz90  rz91  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz91  rz91  rz92  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz92  rz92  rz93  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz93  rz93  rz94  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz94  rz94  rz95  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz95  rz95  rz96  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz96  rz96  rz97  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz97  rz97  rz98  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz98  rz98  rz99  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz99  rz99  rz100 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz100 rz100 rz101 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz101 rz101 rz102 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz102 rz102 rz103 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz103 rz103 rz104 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz104 rz104 rz105 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz105 rz105 rz106 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz106 rz106 rz107 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz107 rz107 rz108 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz108 rz108 rz109 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz109 rz109 rz110 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz110 rz110 rz111 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz111 rz111 rz112 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz112 rz112 rz113 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz113 rz113 rz114 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz114 rz114 rz115 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz115 rz115 rz116 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz116 rz116 rz117 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz117 rz117 rz118 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz118 rz118 rz119 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz119 rz119 rz120 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz120 rz120 rz121 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz121 rz121 rz122 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz122 rz122 rz123 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz123 rz123 rz124 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz124 rz124 rz125 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz125 rz125 rz126 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz126 rz126 rz127 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz127 rz127 rz128 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz128 rz128 rz129 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz129 rz129 rz130 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz130 rz130 rz131 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz131 rz131 rz132 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz132 rz132 rz133 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz133 rz133 rz134 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz134 rz134 VSS   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35

* Compensation on PZ, about 3.2 pF to VDD. It sets the crossover near 100 kHz,
* below the distributed RC pole of R_Z.
xcc PZ VDD sky130_fd_pr__cap_mim_m3_1 w=40 l=40  $ 3.2 pF

* wire load estimates
cz  Z  VSS 20f

.ends probe_reference_leg

* ==============================================================================
* Leg start-up
* ==============================================================================

* PZ rises with VDD on the gate capacitance of every DAC unit, about 19 pF,
* and the 70 nA amplifier alone needs about 100 us to pull it down. While Z
* sits low, X is high and xzd drags PZ down. Once the leg carries about half
* its current, Z turns xzs on and the amplifier finishes alone.
.subckt probe_reference_kick PZ Z PB VDD VSS
xzp  X   PB  VDD VDD sky130_fd_pr__pfet_01v8     w=2   l=16  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about I_B / 4, weak pull-up
xzs  X   Z   VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2   l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt, on well below Z = 0.52 V at fast_hot
xzd  PZ  X   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ about 1 uA, slow enough for Z to follow through R_Z
cx   X   VSS 2f    $ estimate
.ends probe_reference_kick

* ==============================================================================
* probe_reference
* ==============================================================================

* The amplifier tail is an NB copy, so PB only feeds the start-up pull-up.
.subckt probe_reference A PZ PB NB VDD VSS
xamp  Z  A  PZ NB VDD VSS probe_reference_amp
xleg  PZ Z  VDD VSS       probe_reference_leg
xkick PZ Z  PB VDD VSS    probe_reference_kick

* wire load estimates
cpz  PZ VSS 30f
.ends probe_reference
