* gorse-probe start-up waveform on a 10 us supply ramp to 1.62 V
* ==============================================================================
* startup_record.sp   VDD and VOUT after a 10 us ramp
* ==============================================================================

* Stimulus of the startup bench, run with --at vdd=1.62 as its row asks.
* OFFSET = 24 adds eight DAC steps (+7.6 C).
.param slope=16 offset=24
.include benches/channel_powerup.inc
.option num_threads=1

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

.control
save v(vout) v(vdd) v(tj)
tran 50n 250u 0 100n

let final = v(vout)[length(v(vout)) - 1]
let reading = final / 2m - 273.15
let miss = reading - v(tj)[0] - 8 * 0.95
echo "final_reading_c = $&reading"
echo "final_miss_c = $&miss"
if abs(miss) > 1.5
  echo "startup_record: final reading misses the junction by $&miss C"
  quit 1
end

set wr_singlescale
set wr_vecnames
wrdata startup_record.txt v(vdd) v(vout)
.endc
.end
