* ==============================================================================
* gorse_probe.spice   gorse-probe channel top level
* ==============================================================================

.subckt gorse_probe VDD VSS VOUT SLOPE0 SLOPE1 SLOPE2 SLOPE3 SLOPE4
+ OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4

xbias   A PZ PB NB PC VDD VSS                         probe_bias
xcore   VG A DB E DO PC VDD VSS                       probe_core
xota    DB A VG SETTLE NB PB VDD VSS                  probe_ota
xtrim   DB E DO VG PZ TAP PB NB SLOPE0 SLOPE1 SLOPE2 SLOPE3 SLOPE4
+       OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4 VDD VSS probe_trim
xbuffer TAP VOUT SETTLE NB PB VDD VSS                 probe_buffer

* wire load estimates between blocks
cwire_vg  VG  VSS 50f
cwire_a   A   VSS 20f
cwire_db  DB  VSS 20f
cwire_tap TAP VSS 20f
cwire_pz  PZ  VSS 30f
cwire_settle SETTLE VSS 30f

.ends gorse_probe
