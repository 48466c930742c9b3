* ==============================================================================
* channel_nodeset.inc   starting guesses for gorse_probe as xdut
* ==============================================================================

.include benches/channel_guess.inc
.nodeset v(xdut.xbias.xreference.z)={ns_z} v(xdut.xbias.xreference.xamp.d1)={ns_rd1}
.nodeset v(xdut.xbias.xreference.xamp.tail)={ns_rtail}
