* gorse-probe reading under supply ripple
* ==============================================================================
* ripple.sp   supply ripple transfer and rectified shift
* ==============================================================================

* The code pins follow VDD, as the logic that holds them shares the supply, and
* the buffer sees the tap through the tree's own switches.
.param slope=16 offset=16
.include benches/channel_powerup.inc
.option num_threads=1

vsupply supply 0 dc {vdd} ac 1 sin({vdd} 30m 100k 0)
rsupply supply vdd 1

.control
save v(vout) v(vdd) v(xdut.db) v(xdut.e)
op

* core current check
let core = v(xdut.db) - v(xdut.e)
if core < 5m
  echo "ripple: core current missing, $&core V across the common half of R1"
  quit 1
end
let reading = v(vout) / 2m - 273.15
echo "reading_c = $&reading"
set quiet = $curplot
let quiet_vout = v(vout)

* ------------------------------------------------------------------------------
* Transfer from VDD to the reading, 1 Hz to 1 MHz
* ------------------------------------------------------------------------------

ac dec 20 1 1meg
let transfer = abs(v(vout) / v(vdd)) / 2m
let worst = vecmax(transfer)
let at_worst = vecmax(real(frequency) * (transfer ge worst))
echo "worst_c_per_v = $&worst"
echo "worst_hz = $&at_worst"

* 20 points a decade from 1 Hz puts the decades at rows 0, 60, 80, 100 and 120
let at_1khz = transfer[60]
let at_100khz = transfer[100]
let at_1mhz = transfer[120]
echo "c_per_v_1khz = $&at_1khz"
echo "c_per_v_100khz = $&at_100khz"
echo "c_per_v_1mhz = $&at_1mhz"
set wr_singlescale
set wr_vecnames
wrdata ripple_transfer.txt transfer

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
