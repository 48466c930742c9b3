* gorse-probe supply current after power-up
* ==============================================================================
* idd.sp   settled supply current at full offset code
* ==============================================================================

.param slope=16 offset=31
.include benches/channel.inc
.option num_threads=1

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

.control
save v(vout) v(tj) i(vsupply)
tran 100n 300u 0 200n

* a dead channel draws almost nothing, so check the reading first
let final = v(vout)[length(v(vout)) - 1]
let miss = abs(final / 2m - 273.15 - v(tj)[0])
if miss > 15
  echo "idd: channel not running, reading misses the junction by $&miss C"
  quit 1
end

meas tran idd_mean avg i(vsupply) from=200u to=300u
let idd = -1e6 * idd_mean
echo "idd_ua = $&idd"
.endc
.end
