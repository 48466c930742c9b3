* ==============================================================================
* probe_ota.spice   two-stage Miller OTA with core start-up
* ==============================================================================

.subckt probe_ota INP INN OUT NB PB VDD VSS

* ------------------------------------------------------------------------------
* Tail bias
* ------------------------------------------------------------------------------
* The tail runs from its own wide diode rather than from PB, because a W=2 L=4
* copy needs about 0.3 V to saturate and the tail gets only 0.2 V at slow_cold.
* xtn is cascoded so that the tail follows I_B as xop does. Without the
* cascode its drain moved with VDD, and the tail rose 2 % more than xop from
* 1.62 V to 1.98 V.
xtn  TBM NB  VSS VSS sky130_fd_pr__nfet_01v8     w=1   l=4             ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 1 x I_B
xtnc TB  CB  TBM VSS sky130_fd_pr__nfet_01v8_lvt w=16  l=1             ad=4.64 as=4.64 pd=32.58 ps=32.58  $ wide lvt on a regular-VT gate line, keeps xtn saturated at fast_hot
xtd  TB  TB  VDD VDD sky130_fd_pr__pfet_01v8     w=40  l=4  nf=2       ad=5.8  as=11.6 pd=40.58 ps=81.16  $ weak inversion, low VSD_sat
xt   T   TB  VDD VDD sky130_fd_pr__pfet_01v8     w=80  l=4  nf=4       ad=11.6 as=17.4 pd=81.16 ps=121.7  $ 2 x diode, 2 x I_B; L=4 for CMRR

* ------------------------------------------------------------------------------
* Input pair and load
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
xn1a D1  D1  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15  l=6  ad=4.35 as=4.35 pd=30.58 ps=30.58  $ lvt and wide, low VGS keeps pair VSD at fast_hot
xn1b D1  D1  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15  l=6  ad=4.35 as=4.35 pd=30.58 ps=30.58
xn1c D1  D1  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15  l=6  ad=4.35 as=4.35 pd=30.58 ps=30.58
xn1d D1  D1  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15  l=6  ad=4.35 as=4.35 pd=30.58 ps=30.58
xn2a D2  D1  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15  l=6  ad=4.35 as=4.35 pd=30.58 ps=30.58
xn2b D2  D1  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15  l=6  ad=4.35 as=4.35 pd=30.58 ps=30.58
xn2c D2  D1  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15  l=6  ad=4.35 as=4.35 pd=30.58 ps=30.58
xn2d D2  D1  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15  l=6  ad=4.35 as=4.35 pd=30.58 ps=30.58

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* xo sets D2 and with it the balance of the first stage. At fast_hot the pair
* has only 0.3 V, where its output conductance changes steeply with VSD, so a
* common-mode step turns any D2 - D1 into a differential current.
*
* xo is cascoded because VG follows VDD. Uncascoded, its drain moved by 0.36 V
* over the supply range and its output conductance moved the input by 30 uV,
* about 0.17 C of reading at -40 C. Y sits at 0.16 V to 0.25 V. VG is lowest
* at ss, -40 C, 1.62 V with low resistors (0.33 V), which leaves the cascode
* 0.15 V, still 0.12 V above its saturation voltage.
xo   Y   D2  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=354.75 l=4 nf=33    ad=53.0 as=53.0 pd=375.4 ps=375.4 $ 33 fingers put D2 within 1 mV of D1 at fast_hot with the drain at Y
xoc  OUT CB  Y   VSS sky130_fd_pr__nfet_01v8     w=200 l=1  nf=10      ad=29.0 as=34.8 pd=202.9 ps=243.5 $ weak inversion, saturated with 0.1 V
xop  OUT PB  VDD VDD sky130_fd_pr__pfet_01v8     w=16  l=4  nf=8       ad=2.32 as=2.9  pd=18.32 ps=22.9   $ 8 x I_B

* cascode gate line
* CB is kept off NB so that VG does not couple into every NB copy through the
* cascode's gate.
xcbp CB  PB  VDD VDD sky130_fd_pr__pfet_01v8     w=2   l=4             ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 1 x I_B
xcbn CB  CB  VSS VSS sky130_fd_pr__nfet_01v8     w=1   l=4             ad=0.29 as=0.29 pd=2.58  ps=2.58   $ equal to the NB diode, so CB sits at NB

* Miller capacitor with a series resistor of six units, which moves the zero
* into the left half-plane near 2.5 MHz for phase lead at the loop crossover.
xcc  D2  CZ  sky130_fd_pr__cap_mim_m3_1 w=70 l=70                                                          $ about 9.8 pF, crossover near 180 kHz below the A and B poles of the wide pair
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
cy   Y   VSS 5f    $ estimate
ccb  CB  VSS 5f    $ estimate

.ends probe_ota
