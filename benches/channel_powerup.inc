* ==============================================================================
* channel_powerup.inc   channel bench with code pins that follow VDD
* ==============================================================================

.include spice/gorse_probe.spice

.func bit(code, index) {floor(code / pow(2, index)) - 2 * floor(code / pow(2, index + 1))}

* ------------------------------------------------------------------------------
* Code pin drivers
* ------------------------------------------------------------------------------
* The logic that sets the codes sits on the channel's own supply, so a high
* pin rises with VDD during power-up rather than standing at full level.

eslope0  slope0_drive  0 vdd 0 {bit(slope, 0)}
eslope1  slope1_drive  0 vdd 0 {bit(slope, 1)}
eslope2  slope2_drive  0 vdd 0 {bit(slope, 2)}
eslope3  slope3_drive  0 vdd 0 {bit(slope, 3)}
eslope4  slope4_drive  0 vdd 0 {bit(slope, 4)}
eoffset0 offset0_drive 0 vdd 0 {bit(offset, 0)}
eoffset1 offset1_drive 0 vdd 0 {bit(offset, 1)}
eoffset2 offset2_drive 0 vdd 0 {bit(offset, 2)}
eoffset3 offset3_drive 0 vdd 0 {bit(offset, 3)}
eoffset4 offset4_drive 0 vdd 0 {bit(offset, 4)}

.include benches/channel_dut.inc
