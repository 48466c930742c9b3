* ==============================================================================
* channel.inc   code pins, load and junction probe for channel benches
* ==============================================================================

.include spice/gorse_probe.spice

.func bit(code, index) {floor(code / pow(2, index)) - 2 * floor(code / pow(2, index + 1))}

* ------------------------------------------------------------------------------
* Code pins through 1 kOhm
* ------------------------------------------------------------------------------

vslope0  slope0_drive  0 {vdd * bit(slope, 0)}
vslope1  slope1_drive  0 {vdd * bit(slope, 1)}
vslope2  slope2_drive  0 {vdd * bit(slope, 2)}
vslope3  slope3_drive  0 {vdd * bit(slope, 3)}
vslope4  slope4_drive  0 {vdd * bit(slope, 4)}
voffset0 offset0_drive 0 {vdd * bit(offset, 0)}
voffset1 offset1_drive 0 {vdd * bit(offset, 1)}
voffset2 offset2_drive 0 {vdd * bit(offset, 2)}
voffset3 offset3_drive 0 {vdd * bit(offset, 3)}
voffset4 offset4_drive 0 {vdd * bit(offset, 4)}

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
