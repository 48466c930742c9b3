* gorse-probe untrimmed transfer from -40 C to 125 C
* ==============================================================================
* transfer.sp   untrimmed transfer over temperature
* ==============================================================================

.param slope=16 offset=16
.include benches/channel_codes.inc
.include benches/channel_open.inc
.option num_threads=1

vsupply supply 0 {vdd}
rsupply supply vdd 1

.control
save v(vout) v(tj) v(xdut.db) v(xdut.e) v(xdut.a) v(xdut.xcore.e1) i(v.xdut.vsense_do) i(v.xdut.vsense_db)
op
let core = v(xdut.db) - v(xdut.e)
if core < 5m
  echo "transfer: core current missing at the operating point"
  quit 1
end

* ------------------------------------------------------------------------------
* Temperature sweep at the corner supply
* ------------------------------------------------------------------------------

dc temp -40 125 15
let core = vecmin(v(xdut.db) - v(xdut.e))
if core < 5m
  echo "transfer: core current missing in the sweep"
  quit 1
end

let error = v(vout) / 2m - 273.15 - v(tj)
let peak = vecmax(abs(error))
let error_cold = error[0]
let error_hot = error[11]
echo "error_c = $&peak"
echo "error_m40_c = $&error_cold"
echo "error_125_c = $&error_hot"

* The mirror currents come from the sense sources in the core's DO and DB
* ports, since an extracted core has no device names to probe. The sweep's end
* points give the ratio at -40 C and 125 C without two more operating points.
let ratio = i(v.xdut.vsense_do) / i(v.xdut.vsense_db)
let ratio_cold = ratio[0]
let ratio_hot = ratio[11]
echo "ratio_m40 = $&ratio_cold"
echo "ratio_125 = $&ratio_hot"

dc temp 25 25 1
let error_room = v(vout) / 2m - 273.15 - v(tj)
let dvbe_25 = 1000 * (v(xdut.a) - v(xdut.xcore.e1))
echo "error_25_c = $&error_room"
echo "dvbe_25_mv = $&dvbe_25"

* ------------------------------------------------------------------------------
* Output mirror ratio at both supplies
* ------------------------------------------------------------------------------

dc vsupply 1.62 1.98 0.36
let ratio = i(v.xdut.vsense_do) / i(v.xdut.vsense_db)
let ratio_low = ratio[0]
let ratio_high = ratio[1]
echo "ratio_1v62 = $&ratio_low"
echo "ratio_1v98 = $&ratio_high"
.endc
.end
