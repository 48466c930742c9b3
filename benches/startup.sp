* gorse-probe start-up on a 10 us supply ramp
* ==============================================================================
* startup.sp   settling after a 10 us supply ramp, cold and after power-down
* ==============================================================================

* OFFSET = 24 puts eight DAC steps (+7.6 C) on the output, so the DAC's own
* settling shows in VOUT.
.param slope=16 offset=24
.include benches/channel_powerup.inc
.option num_threads=1

* Supply
* The first ramp starts from a discharged channel. After 250 us the running
* channel is powered down in 10 us and left off for 1 ms, then ramped again.
* Charge left on the OTA's input pair and on NB delays the second start.
.param ramp=10u hold=250u off=1m
.param restart={hold + ramp + off}
.csparam hold={hold}
.csparam restart={restart}
vsupply supply 0 pwl(0 0 {ramp} {vdd} {hold} {vdd} {hold + ramp} 0 {restart} 0 {restart + ramp} {vdd})
rsupply supply vdd 1

.control
save v(vout) v(tj)
tran 50n 1.47m 0 100n

* run complete
let last = length(time) - 1
let stop = time[last]
if stop < 1.4699m
  echo "startup: transient stopped at $&stop s"
  quit 1
end

* final readings, before the power-down and at the end
let cold = time lt hold
let before = floor(length(time) * mean(cold) + 0.5) - 1
let final_cold = v(vout)[before]
let final_restart = v(vout)[last]
let expected = v(tj)[0] + 8 * 0.95
let miss_cold = final_cold / 2m - 273.15 - expected
let miss_restart = final_restart / 2m - 273.15 - expected
echo "final_miss_c = $&miss_cold"
echo "restart_miss_c = $&miss_restart"

* A live channel missed by 0.83 C at most over the corners and crossings, and
* a dead DAC reference leg by 2.5 C or more, so the window is 1.5 C.
if abs(miss_cold) > 1.5
  echo "startup: final reading misses the junction by $&miss_cold C"
  quit 1
end
if abs(miss_restart) > 1.5
  echo "startup: final reading after the power-down misses the junction by $&miss_restart C"
  quit 1
end

* settling, each timed from the start of its ramp
let outside_cold = cold * (abs(v(vout) - final_cold) gt 1m)
let outside_restart = (time ge restart) * (abs(v(vout) - final_restart) gt 1m)
let settle_cold = 1e6 * vecmax(time * outside_cold)
let settle_restart = 1e6 * vecmax((time - restart) * outside_restart)
let settle = settle_cold
if settle_restart > settle
  let settle = settle_restart
end
echo "settle_cold_us = $&settle_cold"
echo "settle_restart_us = $&settle_restart"
echo "settle_us = $&settle"
.endc
.end
