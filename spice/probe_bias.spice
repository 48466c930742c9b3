* ==============================================================================
* probe_bias.spice   beta-multiplier bias, start-up and cascode bias
* ==============================================================================

* ------------------------------------------------------------------------------
* Nine resistor units in series
* ------------------------------------------------------------------------------
.subckt probe_bias_series9 T B VSS
xr1 T    n1   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr2 n1   n2   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr3 n2   n3   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr4 n3   n4   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr5 n4   n5   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr6 n5   n6   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr7 n6   n7   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr8 n7   n8   VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xr9 n8   B    VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
.ends probe_bias_series9

* ------------------------------------------------------------------------------
* Beta-multiplier resistor, 31 units in series
* ------------------------------------------------------------------------------
.subckt probe_bias_resistor SR VSS
xs1  SR   s9   VSS probe_bias_series9
xs2  s9   s18  VSS probe_bias_series9
xs3  s18  s27  VSS probe_bias_series9
xr28 s27  r28  VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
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

* PB decoupling, 20 pF to VDD
* Without it the beta multiplier's own noise on PB reaches VOUT through the
* buffer's output source and nearly doubles the buffer's output noise. Tied to
* VDD, the line also follows supply ripple above a few kHz, where the buffer's
* loop no longer corrects its output source.
xcpb1 VDD PB  VDD VDD sky130_fd_pr__pfet_01v8     w=20  l=20 ad=5.8  as=5.8  pd=40.58 ps=40.58  $ MOS capacitor, 3.4 pF
xcpb2 VDD PB  VDD VDD sky130_fd_pr__pfet_01v8     w=20  l=20 ad=5.8  as=5.8  pd=40.58 ps=40.58
xcpb3 VDD PB  VDD VDD sky130_fd_pr__pfet_01v8     w=20  l=20 ad=5.8  as=5.8  pd=40.58 ps=40.58
xcpb4 VDD PB  VDD VDD sky130_fd_pr__pfet_01v8     w=20  l=20 ad=5.8  as=5.8  pd=40.58 ps=40.58
xcpb5 VDD PB  VDD VDD sky130_fd_pr__pfet_01v8     w=20  l=20 ad=5.8  as=5.8  pd=40.58 ps=40.58
xcpb6 VDD PB  VDD VDD sky130_fd_pr__pfet_01v8     w=20  l=20 ad=5.8  as=5.8  pd=40.58 ps=40.58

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
xrz0   Z     rz9   VSS probe_bias_series9  $ 135 units, 2.1 uA, sets the CTAT share of I_U
xrz1   rz9   rz18  VSS probe_bias_series9
xrz2   rz18  rz27  VSS probe_bias_series9
xrz3   rz27  rz36  VSS probe_bias_series9
xrz4   rz36  rz45  VSS probe_bias_series9
xrz5   rz45  rz54  VSS probe_bias_series9
xrz6   rz54  rz63  VSS probe_bias_series9
xrz7   rz63  rz72  VSS probe_bias_series9
xrz8   rz72  rz81  VSS probe_bias_series9
xrz9   rz81  rz90  VSS probe_bias_series9
xrz10  rz90  rz99  VSS probe_bias_series9
xrz11  rz99  rz108 VSS probe_bias_series9
xrz12  rz108 rz117 VSS probe_bias_series9
xrz13  rz117 rz126 VSS probe_bias_series9
xrz14  rz126 VSS   VSS probe_bias_series9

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
