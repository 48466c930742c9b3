* gorse-probe start-up on a 1 ms supply ramp
* ==============================================================================
* startup_slow.sp   settling after a 1 ms supply ramp
* ==============================================================================

* OFFSET = 24 puts eight DAC steps (+7.6 C) on the output, so the DAC's own
* settling shows in VOUT. The 15 C window is taken about the junction plus
* those nominal eight steps.
.param slope=16 offset=24
.include benches/channel.inc
.option num_threads=1

vsupply supply 0 pwl(0 0 1m {vdd})
rsupply supply vdd 1

.control
save v(vout) v(tj)
tran 1u 1.3m 0 1u

* settle time only for a channel that reads its junction
let final = v(vout)[length(v(vout)) - 1]
let reading = final / 2m - 273.15
let miss = abs(reading - v(tj)[0] - 8 * 0.95)
echo "final_reading_c = $&reading"
if miss > 15
  echo "startup_slow: final reading misses the junction by $&miss C"
  quit 1
end

let outside = abs(v(vout) - final) gt 1m
let settle = 1e6 * vecmax(time * outside)
echo "settle_us = $&settle"
.endc
.end
