* ==============================================================================
* probe_ota.spice   two-stage Miller OTA with core start-up
* ==============================================================================

.subckt probe_ota INP INN OUT NB PB VDD VSS

* ------------------------------------------------------------------------------
* Tail bias
* ------------------------------------------------------------------------------
* The tail runs from its own wide diode rather than from PB, because a W=2 L=4
* copy needs about 0.3 V to saturate and the tail gets only 0.2 V at slow_cold.
xtn  TB  NB  VSS VSS sky130_fd_pr__nfet_01v8     w=1   l=4             ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 1 x I_B
xtd  TB  TB  VDD VDD sky130_fd_pr__pfet_01v8     w=40  l=4  nf=2       ad=5.8  as=11.6 pd=40.58 ps=81.16  $ weak inversion, low VSD_sat
xt   T   TB  VDD VDD sky130_fd_pr__pfet_01v8     w=80  l=4  nf=4       ad=11.6 as=17.4 pd=81.16 ps=121.7  $ 2 x diode, 2 x I_B; L=4 for CMRR

* ------------------------------------------------------------------------------
* Input pair and load
* ------------------------------------------------------------------------------
* n-well on the common source T
xp1  D1  INN T   T   sky130_fd_pr__pfet_01v8_lvt w=300 l=5  nf=10      ad=43.5 as=52.2 pd=302.9 ps=363.5  $ W/L 60, 1500 um^2, low inversion for headroom and offset
xp2  D2  INP T   T   sky130_fd_pr__pfet_01v8_lvt w=300 l=5  nf=10      ad=43.5 as=52.2 pd=302.9 ps=363.5  $ matched to xp1
xn1  D1  D1  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30  l=6  nf=2       ad=4.35 as=8.7  pd=30.58 ps=61.16  $ lvt and wide, low VGS keeps pair VSD at fast_hot
xn2  D2  D1  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30  l=6  nf=2       ad=4.35 as=8.7  pd=30.58 ps=61.16  $ matched to xn1

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
xo   OUT D2  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=172 l=4  nf=16      ad=24.9 as=28.1 pd=182.3 ps=205.3  $ balances xop's 8.1 x I_B, so A - B stays near 0; pulls VG to 0.2 V
xop  OUT PB  VDD VDD sky130_fd_pr__pfet_01v8     w=16  l=4  nf=8       ad=2.32 as=2.9  pd=18.32 ps=22.9   $ 8 x I_B

* Miller capacitor with a series resistor of six units, which moves the zero
* into the left half-plane near 2.5 MHz for phase lead at the loop crossover.
xcc  D2  CZ  sky130_fd_pr__cap_mim_m3_1 w=57 l=57                                                          $ about 6.5 pF, crossover near 250 kHz with loop factor 0.5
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
xsd  OUT X   VSS VSS sky130_fd_pr__nfet_01v8     w=1   l=1             ad=0.29 as=0.29 pd=2.58  ps=2.58   $ overrides xop when X is high

* wire load estimates
cd1  D1  VSS 5f    $ estimate
cd2  D2  VSS 5f    $ estimate
ct   T   VSS 10f   $ estimate, common source of the wide pair
cout OUT VSS 20f   $ estimate

.ends probe_ota
