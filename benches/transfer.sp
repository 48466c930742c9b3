* gorse-probe untrimmed transfer from -40 C to 125 C
* ==============================================================================
* transfer.sp   untrimmed transfer over temperature
* ==============================================================================

.param slope=16 offset=16
.include benches/channel_codes.inc
.include benches/channel_open.inc
.include benches/channel_open_nodeset.inc
.option num_threads=1

vsupply supply 0 {vdd}
rsupply supply vdd 1

.control

* ------------------------------------------------------------------------------
* Temperature points at the corner supply
* ------------------------------------------------------------------------------
* Each point is solved on its own from the guesses at its temperature, which
* converge directly where a .dc TEMP sweep restarts every point with gmin
* stepping. The vectors are made before the first analysis, so that they sit
* in the constant plot and outlive every operating point.

let errors = vector(12)
let ratios = vector(12)
let supply_ratios = vector(2)
let index = 0
foreach celsius -40 -25 -10 5 20 35 50 65 80 95 110 125
  alterparam ns_temp = $celsius
  reset
  option temp=$celsius
  save v(vout) v(tj) v(xdut.db) v(xdut.e) i(v.xdut.vsense_do) i(v.xdut.vsense_db)
  op
  let core = v(xdut.db) - v(xdut.e)
  if core < 5m
    echo "transfer: core current missing at $celsius C"
    quit 1
  end
  if abs(v(tj) - $celsius) > 1u
    echo "transfer: the point meant for $celsius C was solved at another temperature"
    quit 1
  end
  let errors[index] = v(vout) / 2m - 273.15 - v(tj)
  let ratios[index] = i(v.xdut.vsense_do) / i(v.xdut.vsense_db)
  let index = index + 1
end

let peak = vecmax(abs(errors))
let error_cold = errors[0]
let error_hot = errors[11]
echo "error_c = $&peak"
echo "error_m40_c = $&error_cold"
echo "error_125_c = $&error_hot"

* The mirror currents come from the sense sources in the core's DO and DB
* ports, since an extracted core has no device names to probe.
let ratio_cold = ratios[0]
let ratio_hot = ratios[11]
echo "ratio_m40 = $&ratio_cold"
echo "ratio_125 = $&ratio_hot"

alterparam ns_temp = 25
reset
option temp=25
save v(vout) v(tj) v(xdut.db) v(xdut.e) v(xdut.a) v(xdut.xcore.e1)
op
let core = v(xdut.db) - v(xdut.e)
if core < 5m
  echo "transfer: core current missing at 25 C"
  quit 1
end
let error_room = v(vout) / 2m - 273.15 - v(tj)
let dvbe_25 = 1000 * (v(xdut.a) - v(xdut.xcore.e1))
echo "error_25_c = $&error_room"
echo "dvbe_25_mv = $&dvbe_25"

* ------------------------------------------------------------------------------
* Output mirror ratio at both supplies
* ------------------------------------------------------------------------------
* The supply is moved through vdd, so the code pins and the guesses follow
* it. The reset returns the circuit to the deck's temperature, so 25 C is set
* again after it.

let index = 0
foreach supply 1.62 1.98
  alterparam vdd = $supply
  alterparam ns_temp = 25
  reset
  option temp=25
  save v(tj) v(xdut.db) v(xdut.e) i(v.xdut.vsense_do) i(v.xdut.vsense_db)
  op
  let core = v(xdut.db) - v(xdut.e)
  if core < 5m
    echo "transfer: core current missing at $supply V"
    quit 1
  end
  if abs(v(tj) - 25) > 1u
    echo "transfer: the point meant for 25 C at $supply V was solved at another temperature"
    quit 1
  end
  let supply_ratios[index] = i(v.xdut.vsense_do) / i(v.xdut.vsense_db)
  let index = index + 1
end
let ratio_low = supply_ratios[0]
let ratio_high = supply_ratios[1]
echo "ratio_1v62 = $&ratio_low"
echo "ratio_1v98 = $&ratio_high"
.endc
.end
