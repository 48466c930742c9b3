* gorse-probe start-up on a 1 ms supply ramp
* ==============================================================================
* startup_slow.sp   settling after a 1 ms supply ramp
* ==============================================================================

* OFFSET = 24 puts eight DAC steps (+7.6 C) on the output, so the DAC's own
* settling shows in VOUT.
.param slope=16 offset=24
.include benches/channel_powerup.inc
.option num_threads=1

vsupply supply 0 pwl(0 0 1m {vdd})
rsupply supply vdd 1

.control
save v(vout) v(tj)
tran 1u 1.3m 0 1u

* final reading against the junction plus eight DAC steps
let final = v(vout)[length(v(vout)) - 1]
let reading = final / 2m - 273.15
let miss = reading - v(tj)[0] - 8 * 0.95
echo "final_reading_c = $&reading"
echo "final_miss_c = $&miss"

* A live channel missed by 0.42 C at most over the corners, and a dead DAC
* reference leg by 2.5 C or more, so the window is 1.5 C.
if abs(miss) > 1.5
  echo "startup_slow: final reading misses the junction by $&miss C"
  quit 1
end

let outside = abs(v(vout) - final) gt 1m
let settle = 1e6 * vecmax(time * outside)
echo "settle_us = $&settle"
.endc
.end
