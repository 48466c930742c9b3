* gorse-probe reading under supply ripple
* ==============================================================================
* ripple.sp   supply ripple transfer to the reading
* ==============================================================================

* The code pins follow VDD, as the logic that holds them shares the supply, and
* the buffer sees the tap through the tree's own switches.
.param slope=16 offset=16
.include benches/channel_powerup.inc
.include benches/channel_nodeset.inc
.option num_threads=1

vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 1

.control
alterparam ns_temp = $temp
reset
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
.endc
.end
