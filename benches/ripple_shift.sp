* gorse-probe reading shift under supply ripple
* ==============================================================================
* ripple_shift.sp   rectified shift under 30 mV at 100 kHz
* ==============================================================================

* The code pins follow VDD, as the logic that holds them shares the supply, and
* the buffer sees the tap through the tree's own switches. The transfer run is
* a deck of its own (ripple.sp), so that a fault aimed at it does not wait for
* this transient.
.param slope=16 offset=16
.include benches/channel_powerup.inc
.include benches/channel_nodeset.inc
.option num_threads=1

vsupply supply 0 dc {vdd} sin({vdd} 30m 100k 0)
rsupply supply vdd 1

.control
alterparam ns_temp = $temp
reset
save v(vout) v(vdd) v(xdut.db) v(xdut.e)
op

* core current check
let core = v(xdut.db) - v(xdut.e)
if core < 5m
  echo "ripple_shift: core current missing, $&core V across the common half of R1"
  quit 1
end
let reading = v(vout) / 2m - 273.15
echo "reading_c = $&reading"
set quiet = $curplot
let quiet_vout = v(vout)

* ------------------------------------------------------------------------------
* 30 mV at 100 kHz from the settled operating point
* ------------------------------------------------------------------------------
* The first six periods let the loops take up the rectified offset, and the
* last four are judged. The mean over periods 3 to 6 is printed beside it to
* show that the shift has settled.

tran 50n 100u 0 50n
meas tran early avg v(vout) from=20u to=60u
meas tran late avg v(vout) from=60u to=100u
meas tran swing pp v(vout) from=60u to=100u
let shift = (late - {$quiet}.quiet_vout) / 2m
let early_shift = (early - {$quiet}.quiet_vout) / 2m
let swing_c = swing / 2m
echo "mean_shift_c = $&shift"
echo "early_shift_c = $&early_shift"
echo "swing_c = $&swing_c"
.endc
.end
