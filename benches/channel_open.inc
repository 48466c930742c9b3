* ==============================================================================
* channel_open.inc   probed channel, pin resistors, load and junction probe
* ==============================================================================
* The channel of channel_dut.inc with a Tian probe in each feedback loop and a
* 0 V sense source in the core's DB and DO ports, all zero at DC. Benches that
* include this file simulate the copy alone, because a second channel in the
* same matrix doubled the time of every operating point. tests/copy.test checks
* that the copy, its probes shorted or left out, holds the blocks, nets and wire
* loads of gorse_probe, and that its surroundings equal channel_dut.inc.

* signoff hands over only the blocks that a deck instantiates by name, and the
* copy instantiates the parts of probe_bias and probe_buffer. Both schematics
* are included here, so these benches must be moved to an extracted netlist by
* hand once either block is drawn.
.include spice/probe_bias.spice
.include spice/probe_buffer.spice

* ------------------------------------------------------------------------------
* Code pins through 1 kOhm
* ------------------------------------------------------------------------------

rslope0  slope0_drive  slope0  1k
rslope1  slope1_drive  slope1  1k
rslope2  slope2_drive  slope2  1k
rslope3  slope3_drive  slope3  1k
rslope4  slope4_drive  slope4  1k
roffset0 offset0_drive offset0 1k
roffset1 offset1_drive offset1 1k
roffset2 offset2_drive offset2 1k
roffset3 offset3_drive offset3 1k
roffset4 offset4_drive offset4 1k

* ------------------------------------------------------------------------------
* Probed channel
* ------------------------------------------------------------------------------
* probe_bias is opened one level into its parts and probe_buffer into its
* amplifier, so that the reference leg and the buffer loop can be broken.

.subckt gorse_probe_open VDD VSS VOUT SLOPE0 SLOPE1 SLOPE2 SLOPE3 SLOPE4
+ OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4

xbeta    PB NB PC VDD VSS                             probe_bias_core
xrefamp  Z A PZ_AMP NB VDD VSS                        probe_reference_amp
xrefleg  PZ Z VDD VSS                                 probe_reference_leg
xrefkick PZ Z PB VDD VSS                              probe_reference_kick
cref_pz  PZ VSS 30f
xcore    VG A DB_CORE E DO_CORE PC VDD VSS            probe_core
xota     DB_OTA A_OTA OTA_OUT SETTLE NB PB VDD VSS    probe_ota
xtrim    DB E DO VG PZ TAP PB NB SLOPE0 SLOPE1 SLOPE2 SLOPE3 SLOPE4
+        OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4 VDD VSS probe_trim
xbuffer  TAP BUFFER_FB VOUT SETTLE NB PB VDD VSS      probe_buffer_amp

* core port currents
vsense_db     DB_CORE   DB      dc 0
vsense_do     DO_CORE   DO      dc 0

* OTA input leads, for the common-mode run
vcm_b         DB_OTA    DB      dc 0 ac 0
vcm_a         A_OTA     A       dc 0 ac 0

* core loop, broken at the OTA output
vloop_probe   VG        OTA_OUT dc 0 ac 0
iloop_probe   0         OTA_OUT dc 0 ac 0

* reference leg, broken at its amplifier output
vref_probe    PZ        PZ_AMP  dc 0 ac 0
iref_probe    0         PZ_AMP  dc 0 ac 0

* buffer loop, broken at its feedback input
vbuffer_probe BUFFER_FB VOUT    dc 0 ac 0
ibuffer_probe 0         VOUT    dc 0 ac 0

* wire load estimates between blocks
cwire_vg  VG  VSS 50f
cwire_a   A   VSS 20f
cwire_db  DB  VSS 20f
cwire_tap TAP VSS 20f
cwire_pz  PZ  VSS 30f
cwire_settle SETTLE VSS 30f

.ends gorse_probe_open

* ------------------------------------------------------------------------------
* Channel, ADC load and junction temperature
* ------------------------------------------------------------------------------

xdut vdd 0 vout slope0 slope1 slope2 slope3 slope4
+    offset0 offset1 offset2 offset3 offset4 gorse_probe_open

cload vout 0 10p

* temper follows .temp and .dc TEMP, so tj reads the junction in degrees C
btemp tj 0 v=temper
