* gorse-probe supply rejection from 1 Hz to 1 MHz
* ==============================================================================
* supply_rejection.sp   ripple transfer from VDD to VOUT
* ==============================================================================

* The code pins follow VDD, as the logic that holds them shares the supply.
.param slope=16 offset=16
.include benches/channel_powerup.inc
.option num_threads=1

vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 1

.control
save v(vout) v(vdd) v(tj) v(xdut.db) v(xdut.e)
op

* core current check
let core = v(xdut.db) - v(xdut.e)
if core < 5m
  echo "supply_rejection: core current missing, $&core V across the common half of R1"
  quit 1
end
let reading = v(vout) / 2m - 273.15
let error = reading - v(tj)
echo "reading_c = $&reading"
echo "error_c = $&error"

* ------------------------------------------------------------------------------
* Ripple transfer in degrees C per volt
* ------------------------------------------------------------------------------

ac dec 20 1 1meg
let rejection = v(vout) / v(vdd) / 2m
set wr_singlescale
set wr_vecnames
wrdata supply_rejection.txt rejection

* 20 points a decade from 1 Hz puts the decades at rows 0, 60, 80, 100 and 120
let at_1hz = abs(rejection[0])
let at_1khz = abs(rejection[60])
let at_10khz = abs(rejection[80])
let at_100khz = abs(rejection[100])
let at_1mhz = abs(rejection[120])
echo "rejection_1hz_c_per_v = $&at_1hz"
echo "rejection_1khz_c_per_v = $&at_1khz"
echo "rejection_10khz_c_per_v = $&at_10khz"
echo "rejection_100khz_c_per_v = $&at_100khz"
echo "rejection_1mhz_c_per_v = $&at_1mhz"
.endc
.end
