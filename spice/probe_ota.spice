* ==============================================================================
* probe_ota.spice   two-stage Miller OTA with core start-up
* ==============================================================================

.subckt probe_ota INP INN OUT SETTLE NB PB VDD VSS

* ------------------------------------------------------------------------------
* Tail bias
* ------------------------------------------------------------------------------
* The tail runs from its own wide diode rather than from PB, because a W=2 L=4
* copy needs about 0.3 V to saturate and the tail gets only 0.2 V at slow_cold.
* xtn is cascoded so that the tail follows I_B as the folding sinks do.
xtn  TBM NB  VSS VSS sky130_fd_pr__nfet_01v8     w=1   l=4             ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 1 x I_B
xtnc TB  CB  TBM VSS sky130_fd_pr__nfet_01v8_lvt w=16  l=1             ad=4.64 as=4.64 pd=32.58 ps=32.58  $ wide lvt on a regular-VT gate line, keeps xtn saturated at fast_hot
xtd  TB  TB  VDD VDD sky130_fd_pr__pfet_01v8     w=40  l=4  nf=2       ad=5.8  as=11.6 pd=40.58 ps=81.16  $ weak inversion, low VSD_sat
xt   T   TB  VDD VDD sky130_fd_pr__pfet_01v8     w=80  l=4  nf=4       ad=11.6 as=17.4 pd=81.16 ps=121.7  $ 2 x diode, 2 x I_B; L=4 for CMRR

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* n-well on the common source T
* Each side is twenty separate W=30 fingers, because one device with nf
* fingers takes a single mismatch draw scaled to one finger's area. The
* offset sets most of the untrimmed spread at 5.6 C per mV.
xp1a D1  INN T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58  $ W/L 120 a side in all, 3000 um^2 for 0.28 mV sigma, low inversion
xp1b D1  INN T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp1c D1  INN T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp1d D1  INN T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp1e D1  INN T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp1f D1  INN T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp1g D1  INN T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp1h D1  INN T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp1i D1  INN T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp1j D1  INN T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp1k D1  INN T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp1l D1  INN T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp1m D1  INN T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp1n D1  INN T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp1o D1  INN T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp1p D1  INN T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp1q D1  INN T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp1r D1  INN T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp1s D1  INN T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp1t D1  INN T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp2a D2  INP T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp2b D2  INP T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp2c D2  INP T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp2d D2  INP T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp2e D2  INP T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp2f D2  INP T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp2g D2  INP T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp2h D2  INP T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp2i D2  INP T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp2j D2  INP T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp2k D2  INP T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp2l D2  INP T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp2m D2  INP T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp2n D2  INP T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp2o D2  INP T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp2p D2  INP T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp2q D2  INP T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp2r D2  INP T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp2s D2  INP T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
xp2t D2  INP T   T   sky130_fd_pr__pfet_01v8_lvt w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58

* ------------------------------------------------------------------------------
* Folded first stage
* ------------------------------------------------------------------------------
* Every sink takes 2 x I_B, the pair's half and one I_B for its cascode leg.
* The sinks run long, 800 um^2 each, to keep their mismatch low. Their 14 pF
* of gate sits on a local line NF rather than on NB, where it slowed the bias
* start-up by about 12 us at slow_cold.
xf1a D1  NF  F1  VSS sky130_fd_pr__nfet_01v8     w=20  l=20 ad=5.8  as=5.8  pd=40.58 ps=40.58  $ two in series make W/L 0.5, 800 um^2 a sink
xf1b F1  NF  VSS VSS sky130_fd_pr__nfet_01v8     w=20  l=20 ad=5.8  as=5.8  pd=40.58 ps=40.58
xf2a D2  NF  F2  VSS sky130_fd_pr__nfet_01v8     w=20  l=20 ad=5.8  as=5.8  pd=40.58 ps=40.58
xf2b F2  NF  VSS VSS sky130_fd_pr__nfet_01v8     w=20  l=20 ad=5.8  as=5.8  pd=40.58 ps=40.58
xnfp NF  PB  VDD VDD sky130_fd_pr__pfet_01v8     w=8   l=4             ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 4 x I_B charges NF in about 2 us
xnfd NF  NF  VSS VSS sky130_fd_pr__nfet_01v8     w=4   l=4             ad=1.16 as=1.16 pd=8.58  ps=8.58   $ NB density, so the sinks copy 2 x I_B

* fold cascodes
xc1  X1  CB  D1  VSS sky130_fd_pr__nfet_01v8_lvt w=16  l=1  ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as xtnc, holds the pair drains one lvt VGS under CB
xc2  X2  CB  D2  VSS sky130_fd_pr__nfet_01v8_lvt w=16  l=1  ad=4.64 as=4.64 pd=32.58 ps=32.58

* Low-voltage cascode mirror on VDD. Its output X2 is referred to VDD at every
* frequency, which is what lets the second stage hold VG to VDD.
xl1a S1  X1  VDD VDD sky130_fd_pr__pfet_01v8     w=20  l=4  ad=5.8  as=5.8  pd=40.58 ps=40.58  $ weak inversion, 320 um^2 a side
xl1b S1  X1  VDD VDD sky130_fd_pr__pfet_01v8     w=20  l=4  ad=5.8  as=5.8  pd=40.58 ps=40.58
xl1c S1  X1  VDD VDD sky130_fd_pr__pfet_01v8     w=20  l=4  ad=5.8  as=5.8  pd=40.58 ps=40.58
xl1d S1  X1  VDD VDD sky130_fd_pr__pfet_01v8     w=20  l=4  ad=5.8  as=5.8  pd=40.58 ps=40.58
xl2a S2  X1  VDD VDD sky130_fd_pr__pfet_01v8     w=20  l=4  ad=5.8  as=5.8  pd=40.58 ps=40.58
xl2b S2  X1  VDD VDD sky130_fd_pr__pfet_01v8     w=20  l=4  ad=5.8  as=5.8  pd=40.58 ps=40.58
xl2c S2  X1  VDD VDD sky130_fd_pr__pfet_01v8     w=20  l=4  ad=5.8  as=5.8  pd=40.58 ps=40.58
xl2d S2  X1  VDD VDD sky130_fd_pr__pfet_01v8     w=20  l=4  ad=5.8  as=5.8  pd=40.58 ps=40.58
xlc1 X1  CP  S1  VDD sky130_fd_pr__pfet_01v8_lvt w=16  l=1  ad=4.64 as=4.64 pd=32.58 ps=32.58  $ weak inversion, low VSG
xlc2 X2  CP  S2  VDD sky130_fd_pr__pfet_01v8_lvt w=16  l=1  ad=4.64 as=4.64 pd=32.58 ps=32.58

* CP is a scaled copy of the output device, so X2 sits near CP and the
* cascode xlc2 keeps one lvt VSG across it at every corner.
xcp  CP  CP  VDD VDD sky130_fd_pr__pfet_01v8     w=5   l=0.5           ad=1.45 as=1.45 pd=10.58 ps=10.58  $ output device density at 1 x I_B
xcpn CP  NB  VSS VSS sky130_fd_pr__nfet_01v8     w=1   l=4             ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 1 x I_B

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* The gain device is a pfet on VDD with the Miller capacitor across it, so
* above the core loop's crossover VG is held to VDD through 1 / gm of xo.
* Every current that VG takes from VSS reaches the mirror units above that
* crossover, so the sink is cascoded.
xo   OUT X2  VDD VDD sky130_fd_pr__pfet_01v8     w=120 l=0.5 nf=12     ad=17.4 as=20.3 pd=123.5 ps=144.1  $ 23 uA and 0.39 mS at tt, 2.5 kOhm to VDD
xonc OUT CB  YO  VSS sky130_fd_pr__nfet_01v8     w=48  l=1  nf=4       ad=6.96 as=10.4 pd=49.16 ps=73.74  $ weak inversion, 0.21 V above saturation with VG at 0.35 V at slow_cold
xon  YO  NO  VSS VSS sky130_fd_pr__nfet_01v8     w=48  l=1  nf=4       ad=6.96 as=10.4 pd=49.16 ps=73.74  $ 24 x the NO diode, YO near 0.1 V

* Output sink gate line
* NO is kept off NB so that VG does not couple into every NB copy. I_B rises
* by several percent per volt of VDD, and the sink passes that to VG above
* the loop's crossover, so NO carries 5 pF to VSS. 20 pF left the sink
* unbiased when the loop first needed it, and the 10 us ramp took 64.6 us at
* slow_cold with the buffer's input filter.
xnop NP  PB  VDD VDD sky130_fd_pr__pfet_01v8     w=2   l=4             ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 1 x I_B
xnopc NO CP  NP  VDD sky130_fd_pr__pfet_01v8_lvt w=16  l=1             ad=4.64 as=4.64 pd=32.58 ps=32.58  $ holds xnop's VSD as VDD moves
xnod NO  NO  VSS VSS sky130_fd_pr__nfet_01v8     w=2   l=1             ad=0.58 as=0.58 pd=4.58  ps=4.58   $ xon density
xcf  NO  VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50                                                          $ about 5 pF, a pole near 1 MHz, charged within a few us of the supply ramp

* Cascode gate line
* CB is kept off NB so that the cascodes' drains do not couple into every NB
* copy through their gates.
xcbp CB  PB  VDD VDD sky130_fd_pr__pfet_01v8     w=2   l=4             ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 1 x I_B
xcbn CB  CB  VSS VSS sky130_fd_pr__nfet_01v8     w=1   l=4             ad=0.29 as=0.29 pd=2.58  ps=2.58   $ equal to the NB diode, so CB sits at NB
xccb CB  VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50                                                          $ about 5 pF, holds the cascode gates near 1 MHz, where NB moves by 36 mV/V

* Miller capacitor with a series resistor of six units, which moves the zero
* into the left half-plane for phase lead at the loop crossover.
xcc  X2  CZ  sky130_fd_pr__cap_mim_m3_1 w=70 l=70                                                          $ about 9.8 pF, crossover near 180 kHz below the A and B poles of the wide pair
xrz1 CZ  RZ1 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz2 RZ1 RZ2 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz3 RZ2 RZ3 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz4 RZ3 RZ4 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz5 RZ4 RZ5 VSS sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz6 RZ5 OUT VSS sky130_fd_pr__res_high_po w=5.73 l=46.35

* ------------------------------------------------------------------------------
* Core start-up
* ------------------------------------------------------------------------------
* INN is node A. While A sits near ground, X rises and xsd pulls VG down until
* the core conducts. The sense device only sees a gate, so it takes no current
* from node A in operation.
xsp  X   PB  VDD VDD sky130_fd_pr__pfet_01v8     w=2   l=16            ad=0.58 as=0.58 pd=4.58  ps=4.58   $ about I_B / 4, weak pull-up
xss  X   INN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2   l=1             ad=0.58 as=0.58 pd=4.58  ps=4.58   $ lvt, trips well below A = 0.52 V
xsd  OUT X   VSS VSS sky130_fd_pr__nfet_01v8     w=4   l=1             ad=1.16 as=1.16 pd=8.58  ps=8.58   $ pulls VG down while X is high

* xo outdrives xsd by far, and with the core dead the first stage holds X2
* low, so a DC solution with the core off was stable at 105 C in a slow_cold
* mismatch sample. While X is high, xsu therefore feeds X2 from a 4 x I_B
* source, more than the 2 x I_B that the first stage can sink, which turns
* xo off. A switch straight to VDD also worked but charged the Miller
* capacitor to VDD, and the 10 us ramp then took 54 us at slow_cold.
xsin XB  X   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1            ad=0.12 as=0.12 pd=1.42  ps=1.42   $ L=1, static
xsip XB  X   VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=1            ad=0.12 as=0.12 pd=1.42  ps=1.42   $ L=1, static
xsu  X2  XB  SU  VDD sky130_fd_pr__pfet_01v8     w=1   l=1             ad=0.29 as=0.29 pd=2.58  ps=2.58   $ switch
xsuc SU  PB  VDD VDD sky130_fd_pr__pfet_01v8     w=8   l=4             ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 4 x I_B

* ------------------------------------------------------------------------------
* Settle timer
* ------------------------------------------------------------------------------
* SETTLE shorts the buffer's filter resistor while the start-up is asserted
* and for 9 us to 34 us after it lets go, which outlasts the core loop's own
* settling. SM is charged while X is high and then run down by a fixed
* fraction of I_B, so a start-up that never asserts leaves SETTLE low.
xtmp SM  XB  VDD VDD sky130_fd_pr__pfet_01v8     w=1   l=0.5           ad=0.29 as=0.29 pd=2.58  ps=2.58   $ charges SM in well under 1 us
xtm1 SM  NB  TM1 VSS sky130_fd_pr__nfet_01v8     w=0.5 l=4             ad=0.145 as=0.145 pd=1.58 ps=1.58  $ three NB units in series, about I_B / 6
xtm2 TM1 NB  TM2 VSS sky130_fd_pr__nfet_01v8     w=0.5 l=4             ad=0.145 as=0.145 pd=1.58 ps=1.58
xtm3 TM2 NB  VSS VSS sky130_fd_pr__nfet_01v8     w=0.5 l=4             ad=0.145 as=0.145 pd=1.58 ps=1.58
xtmc SM  VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40                                                          $ 3.2 pF for the delay
xti1n SMB SM  VSS VSS sky130_fd_pr__nfet_01v8    w=0.42 l=0.5          ad=0.12 as=0.12 pd=1.42  ps=1.42   $ L=0.5 against leakage
xti1p SMB SM  VDD VDD sky130_fd_pr__pfet_01v8    w=0.84 l=0.5          ad=0.24 as=0.24 pd=2.26  ps=2.26
xti2n SETTLE SMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5          ad=0.12 as=0.12 pd=1.42  ps=1.42
xti2p SETTLE SMB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5          ad=0.24 as=0.24 pd=2.26  ps=2.26

* wire load estimates
cd1  D1  VSS 5f    $ estimate
cd2  D2  VSS 5f    $ estimate
ct   T   VSS 10f   $ estimate, common source of the wide pair
cout OUT VSS 20f   $ estimate
cx1  X1  VSS 5f    $ estimate
cx2  X2  VSS 5f    $ estimate
ccb  CB  VSS 5f    $ estimate
csm  SM  VSS 2f    $ estimate

.ends probe_ota
