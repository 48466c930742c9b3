* gorse-probe release from a dead core at a held supply
* ==============================================================================
* dead_release.sp   settling from a dead core at a held supply
* ==============================================================================

* OFFSET = 24 puts eight DAC steps (+7.6 C) on the output, so the DAC's own
* settling shows in VOUT.
.param slope=16 offset=24
.include benches/channel.inc
.option num_threads=1

vsupply supply 0 dc {vdd}
rsupply supply vdd 1

* Dead core for the initial solution only. Without uic the .ic lines hold
* these nodes while the operating point is found and are released at t = 0,
* so only the core start-up can bring the loop up. A supply ramp would start
* the core through displacement currents and hide a missing start-up.
.ic v(xdut.vg)={vdd - 0.03} v(xdut.xota.x2)=0.05
.ic v(xdut.a)=0 v(xdut.db)=0 v(xdut.e)=0

.control
save v(vout) v(tj)
tran 50n 150u 0 100n

* run complete
let last = length(time) - 1
let stop = time[last]
if stop < 149.9u
  echo "dead_release: transient stopped at $&stop s"
  quit 1
end

* final reading against the junction plus eight DAC steps
let final = v(vout)[last]
let reading = final / 2m - 273.15
let miss = reading - v(tj)[0] - 8 * 0.95
echo "final_reading_c = $&reading"
echo "final_miss_c = $&miss"

* A final reading outside the ramp start-up bench's window has not settled
* within the run, so the settling time is given as the whole run. A trace
* that never rises then fails the row instead of passing with a short time.
let outside = abs(v(vout) - final) gt 1m
let settle = 1e6 * vecmax(time * outside)
if abs(miss) > 1.5
  echo "dead_release: final reading misses the junction by $&miss C"
  let settle = 1e6 * stop
end
let overshoot = (vecmax(v(vout)) - final) / 2m
echo "settle_us = $&settle"
echo "overshoot_c = $&overshoot"
.endc
.end
