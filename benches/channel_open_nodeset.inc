* ==============================================================================
* channel_open_nodeset.inc   starting guesses for the probed copy as xdut
* ==============================================================================

.include benches/channel_guess.inc
.nodeset v(xdut.z)={ns_z} v(xdut.xrefamp.d1)={ns_rd1}
.nodeset v(xdut.xrefamp.tail)={ns_rtail}
