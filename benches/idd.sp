* gorse-probe supply current after power-up
* ==============================================================================
* idd.sp   settled supply current at full offset code
* ==============================================================================

* OFFSET = 31 puts fifteen DAC steps (+14.2 C) on the output.
.param slope=16 offset=31
.include benches/channel_powerup.inc
.option num_threads=1

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

.control
save v(vout) v(tj) i(vsupply)
tran 100n 300u 0 200n

* A dead channel or DAC reference leg draws less, so the reading must first
* lie within 1.5 C of the junction plus fifteen steps. A live channel missed
* by 0.33 C and a dead reference leg by 7.8 C at tt.
let final = v(vout)[length(v(vout)) - 1]
let miss = final / 2m - 273.15 - v(tj)[0] - 15 * 0.95
echo "final_miss_c = $&miss"
if abs(miss) > 1.5
  echo "idd: final reading misses the junction by $&miss C"
  quit 1
end

meas tran idd_mean avg i(vsupply) from=200u to=300u
let idd = -1e6 * idd_mean
echo "idd_ua = $&idd"
.endc
.end
