* ==============================================================================
* channel_dut.inc   channel, pin resistors, load and junction probe
* ==============================================================================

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
* Channel, ADC load and junction temperature
* ------------------------------------------------------------------------------

xdut vdd 0 vout slope0 slope1 slope2 slope3 slope4
+    offset0 offset1 offset2 offset3 offset4 gorse_probe

cload vout 0 10p

* temper follows .temp and .dc TEMP, so tj reads the junction in degrees C
btemp tj 0 v=temper
