* ==============================================================================
* channel_guess.inc   starting guesses for the channel's operating point
* ==============================================================================
* The channel's direct solution converges only from within a few tens of
* millivolts of its nets, and otherwise ngspice spends 1500 to 2800 gmin steps
* on it. The defaults follow temperature and supply as the design does, with
* ns_temp at the bench's temperature. The Tcl benches move every guess to
* their next point before solving it (benches/pipe.tcl). The reference leg's
* nets are named in channel_nodeset.inc and channel_open_nodeset.inc.

.param ns_temp  = 25
.param ns_kelvin = {ns_temp + 273.15}

* ground-referred nets
.param ns_vout  = {2m * ns_kelvin}
.param ns_tap   = {ns_vout}
.param ns_do    = {1.068 * ns_vout}
.param ns_a     = {0.707 - 1.83m * (ns_temp - 25)}
.param ns_db    = {ns_a}
.param ns_e     = {ns_a - 27.05m * ns_kelvin / 298.15}
.param ns_nb    = 0.745

* nets a fixed drop below VDD
.param ns_vg    = {vdd - 1.1985 + 1.02m * (ns_temp - 25)}
.param ns_pb    = {vdd - 1.2406 + 0.73m * (ns_temp - 25)}
.param ns_pc    = {vdd - 0.8584 + 0.77m * (ns_temp - 25)}
.param ns_pz    = {vdd - 1.0926 + 1.90m * (ns_temp - 25)}
.param ns_x1    = {vdd - 0.9824 + 1.80m * (ns_temp - 25)}
.param ns_x2    = {vdd - 0.9661 + 1.82m * (ns_temp - 25)}

* inner nets of the OTA, the reference leg and the trim network
.param ns_d1    = {0.290 + 0.70m * (ns_temp - 25)}
.param ns_d2    = {ns_d1}
.param ns_t     = {ns_a + 0.346 - 2.8m * (ns_temp - 25)}
.param ns_cb    = 0.745
.param ns_cp    = {vdd - 0.962 + 1.80m * (ns_temp - 25)}
.param ns_no    = {0.621 - 0.58m * (ns_temp - 25)}
.param ns_nf    = 0.697
.param ns_tb    = {vdd - 1.039 + 1.60m * (ns_temp - 25)}
.param ns_z     = {ns_a}
.param ns_rd1   = {vdd - 1.044 + 1.50m * (ns_temp - 25)}
.param ns_rtail = {0.291 - 0.72m * (ns_temp - 25)}
.param ns_pt    = {vdd - 0.7165 + 1.66m * (ns_temp - 25)}
.param ns_foot  = {0.325 + 1.09m * (ns_temp - 25)}
.param ns_sd    = {0.5075 - 0.98m * (ns_temp - 25)}
.param ns_nc    = {0.583 - 0.55m * (ns_temp - 25)}

.nodeset v(vout)={ns_vout} v(xdut.tap)={ns_tap} v(xdut.do)={ns_do}
.nodeset v(xdut.a)={ns_a} v(xdut.db)={ns_db} v(xdut.e)={ns_e} v(xdut.nb)={ns_nb}
.nodeset v(xdut.vg)={ns_vg} v(xdut.pb)={ns_pb} v(xdut.pc)={ns_pc} v(xdut.pz)={ns_pz}
.nodeset v(xdut.xota.x1)={ns_x1} v(xdut.xota.x2)={ns_x2}
.nodeset v(xdut.xota.d1)={ns_d1} v(xdut.xota.d2)={ns_d2} v(xdut.xota.t)={ns_t}
.nodeset v(xdut.xota.cb)={ns_cb} v(xdut.xota.cp)={ns_cp} v(xdut.xota.no)={ns_no}
.nodeset v(xdut.xota.nf)={ns_nf} v(xdut.xota.tb)={ns_tb}
.nodeset v(xdut.xtrim.pt)={ns_pt} v(xdut.xtrim.foot)={ns_foot} v(xdut.xtrim.sd)={ns_sd}
.nodeset v(xdut.xtrim.nc)={ns_nc}
