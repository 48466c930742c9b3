* ==============================================================================
* channel_codes.inc   code pins at fixed levels
* ==============================================================================

.func bit(code, index) {floor(code / pow(2, index)) - 2 * floor(code / pow(2, index + 1))}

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
