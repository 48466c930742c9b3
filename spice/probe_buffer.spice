* ==============================================================================
* probe_buffer.spice   unity-gain Miller follower from TAP to VOUT
* ==============================================================================

.subckt probe_buffer IN OUT SETTLE NB PB VDD VSS
xamp  IN   OUT  OUT  SETTLE NB PB VDD VSS  probe_buffer_amp
.ends probe_buffer

* ==============================================================================
* Open-loop amplifier
* ==============================================================================

* Kept apart from probe_buffer so that a testbench can break the feedback at
* INN. NB is not used, because the PMOS pair needs no NMOS bias.
.subckt probe_buffer_amp INP INN OUT SETTLE NB PB VDD VSS

* tail
xmt   TAIL PB   VDD  VDD  sky130_fd_pr__pfet_01v8     w=2   l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58    $ 1 x I_B, GBW set with Cc

* input pair, ABBA
* The n-well is tied to TAIL. On VDD, the pair's large gate-to-well
* capacitance coupled supply ripple into the tap path.
xm1a  N1   INN  TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=25  l=20  ad=7.25  as=7.25  pd=50.58  ps=50.58   $ 1000 um^2 a side, 0.5 mV sigma
xm2a  N2   F    TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=25  l=20  ad=7.25  as=7.25  pd=50.58  ps=50.58   $ 1000 um^2 a side, 0.5 mV sigma
xm2b  N2   F    TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=25  l=20  ad=7.25  as=7.25  pd=50.58  ps=50.58   $ 1000 um^2 a side, 0.5 mV sigma
xm1b  N1   INN  TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=25  l=20  ad=7.25  as=7.25  pd=50.58  ps=50.58   $ 1000 um^2 a side, 0.5 mV sigma

* load mirror
xm3   N1   N1   VSS  VSS  sky130_fd_pr__nfet_01v8     w=4   l=20  ad=1.16  as=1.16  pd=8.58   ps=8.58    $ long L for offset, W for pair VSD at ff
xm4   N2   N1   VSS  VSS  sky130_fd_pr__nfet_01v8     w=4   l=20  ad=1.16  as=1.16  pd=8.58   ps=8.58    $ long L for offset, W for pair VSD at ff

* second stage
xm6   OUT  N2   VSS  VSS  sky130_fd_pr__nfet_01v8     w=16  l=5   ad=4.64  as=4.64  pd=32.58  ps=32.58   $ current density of xm4, no systematic offset
* Eight separate units, because one W=16 device or nf=8 copies only 5.7 uA or
* 7.1 uA of the 8 uA, the kit's threshold term following the total width.
xm7a  OUT  PB   VDD  VDD  sky130_fd_pr__pfet_01v8     w=2   l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58     $ 8 x I_B, sets the second pole
xm7b  OUT  PB   VDD  VDD  sky130_fd_pr__pfet_01v8     w=2   l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58
xm7c  OUT  PB   VDD  VDD  sky130_fd_pr__pfet_01v8     w=2   l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58
xm7d  OUT  PB   VDD  VDD  sky130_fd_pr__pfet_01v8     w=2   l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58
xm7e  OUT  PB   VDD  VDD  sky130_fd_pr__pfet_01v8     w=2   l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58
xm7f  OUT  PB   VDD  VDD  sky130_fd_pr__pfet_01v8     w=2   l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58
xm7g  OUT  PB   VDD  VDD  sky130_fd_pr__pfet_01v8     w=2   l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58
xm7h  OUT  PB   VDD  VDD  sky130_fd_pr__pfet_01v8     w=2   l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58

* nulling resistor, 10 units (27 kOhm)
* Set above 1/gm of xm6 to put the zero in the left half plane near the second
* pole.
xrz1  N2   NZ1  VSS  sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz2  NZ1  NZ2  VSS  sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz3  NZ2  NZ3  VSS  sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz4  NZ3  NZ4  VSS  sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz5  NZ4  NZ5  VSS  sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz6  NZ5  NZ6  VSS  sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz7  NZ6  NZ7  VSS  sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz8  NZ7  NZ8  VSS  sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz9  NZ8  NZ9  VSS  sky130_fd_pr__res_high_po w=5.73 l=46.35
xrz10 NZ9  NZ   VSS  sky130_fd_pr__res_high_po w=5.73 l=46.35

* Miller capacitor, 4 x 1.37 pF, bottom plates on OUT
xcc1  OUT  NZ   sky130_fd_pr__cap_mim_m3_1 w=26 l=26   $ 5.5 pF in all, GBW near 200 kHz
xcc2  OUT  NZ   sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcc3  OUT  NZ   sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcc4  OUT  NZ   sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* input filter
* R_F and C_F set the channel's output pole near 40 kHz. It limits the noise
* that one ADC sample carries, and it holds the input quiet at the buffer's
* crossover. R_F is about four times the string's resistance at the tap, so
* the pole spreads mostly with the poly. SETTLE shorts R_F after a core
* start-up. Each m3_2 unit is stacked over an m3_1 unit and shares its
* metal4 plate on F, so the m3_1 bottom plates are on VSS and the m3_2
* bottom plates on F.
xrf1  INP  RF1  VSS  sky130_fd_pr__res_high_po w=0.69 l=50   $ 24 kOhm a unit, 240 kOhm in all at tt
xrf2  RF1  RF2  VSS  sky130_fd_pr__res_high_po w=0.69 l=50
xrf3  RF2  RF3  VSS  sky130_fd_pr__res_high_po w=0.69 l=50
xrf4  RF3  RF4  VSS  sky130_fd_pr__res_high_po w=0.69 l=50
xrf5  RF4  RF5  VSS  sky130_fd_pr__res_high_po w=0.69 l=50
xrf6  RF5  RF6  VSS  sky130_fd_pr__res_high_po w=0.69 l=50
xrf7  RF6  RF7  VSS  sky130_fd_pr__res_high_po w=0.69 l=50
xrf8  RF7  RF8  VSS  sky130_fd_pr__res_high_po w=0.69 l=50
xrf9  RF8  RF9  VSS  sky130_fd_pr__res_high_po w=0.69 l=50
xrf10 RF9  F    VSS  sky130_fd_pr__res_high_po w=0.69 l=50
xsw   INP  SETTLE F VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2 kOhm to 17 kOhm on, both ends equal in operation
xcf1  VSS  F    sky130_fd_pr__cap_mim_m3_1 w=40 l=40   $ 12.8 pF in all
xcf2  VSS  F    sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcf3  F    VSS  sky130_fd_pr__cap_mim_m3_2 w=40 l=40
xcf4  F    VSS  sky130_fd_pr__cap_mim_m3_2 w=40 l=40

* wire loads (estimate)
cw1   TAIL VSS  300f  $ estimate, with the pair's n-well
cw2   N1   VSS  3f    $ estimate
cw3   N2   VSS  5f    $ estimate
cw4   NZ   VSS  3f    $ estimate
cw5   OUT  VSS  5f    $ estimate
cw6   F    VSS  5f    $ estimate

.ends probe_buffer_amp
