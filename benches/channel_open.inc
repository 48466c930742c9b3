* ==============================================================================
* channel_open.inc   channel copy with loop-break probes
* ==============================================================================
* Same blocks and nets as gorse_probe, with a Tian probe in each feedback loop
* and a 0 V sense source in the core's DB and DO ports. Every probe is zero at
* DC, and each bench checks that this copy sits at the operating point of the
* real top before it reads a loop or a current. Currents are read at the core's
* ports because an extracted core keeps net names but not device names.

.subckt gorse_probe_open VDD VSS VOUT SLOPE0 SLOPE1 SLOPE2 SLOPE3 SLOPE4
+ OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4

xbeta   PB NB PC VDD VSS                              probe_bias_core
xrefamp Z A PZ_AMP NB VDD VSS                         probe_reference_amp
xrefleg PZ Z VDD VSS                                  probe_reference_leg
xrefkick PZ Z PB VDD VSS                              probe_reference_kick
cref_pz PZ VSS 30f
xcore   VG A DB_CORE E DO_CORE PC VDD VSS             probe_core
xota    DB_OTA A_OTA OTA_OUT NB PB VDD VSS            probe_ota
xtrim   DB E DO VG PZ TAP PB NB SLOPE0 SLOPE1 SLOPE2 SLOPE3 SLOPE4
+       OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4 VDD VSS probe_trim
xbuffer TAP BUFFER_FB VOUT NB PB VDD VSS              probe_buffer_amp

* core port currents
vsense_db     DB_CORE DB   dc 0
vsense_do     DO_CORE DO   dc 0

* input leads for the common-mode test
vcm_b         DB_OTA DB    dc 0 ac 0
vcm_a         A_OTA  A     dc 0 ac 0

* core loop, broken at the OTA output
vloop_probe   VG OTA_OUT   dc 0 ac 0
iloop_probe   0  OTA_OUT   dc 0 ac 0

* reference leg, broken at its amplifier output
vref_probe    PZ PZ_AMP    dc 0 ac 0
iref_probe    0  PZ_AMP    dc 0 ac 0

* buffer loop, broken at its feedback
vbuffer_probe BUFFER_FB VOUT dc 0 ac 0
ibuffer_probe 0  VOUT      dc 0 ac 0

cwire_vg  VG  VSS 50f
cwire_a   A   VSS 20f
cwire_db  DB  VSS 20f
cwire_tap TAP VSS 20f
cwire_pz  PZ  VSS 30f

.ends gorse_probe_open

xopen vdd 0 vout_open slope0 slope1 slope2 slope3 slope4
+     offset0 offset1 offset2 offset3 offset4 gorse_probe_open

cload_open vout_open 0 10p
