* ==============================================================================
* channel.inc   channel bench with code pins at fixed levels
* ==============================================================================

.include spice/gorse_probe.spice
.include benches/channel_codes.inc
.include benches/channel_dut.inc
