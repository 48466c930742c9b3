* gorse-probe output mirror ratio of the drawn core in the channel
* ==============================================================================
* core.sp   mirror ratio of the extracted core
* ==============================================================================

.param slope=16 offset=16
.include spice/probe_ota.spice
.include spice/probe_trim.spice
.include benches/channel_codes.inc
.include benches/channel_open.inc
.option num_threads=1

vsupply supply 0 {vdd}
rsupply supply vdd 1

.control
save v(xdut.db) v(xdut.e) i(v.xdut.vsense_do) i(v.xdut.vsense_db)
op
let core = v(xdut.db) - v(xdut.e)
if core < 5m
  echo "core: core current missing at the operating point, $&core V across the common half of R1"
  quit 1
end

* ------------------------------------------------------------------------------
* Ratio at -40 C, 25 C and 125 C
* ------------------------------------------------------------------------------
* Both currents come from the sense sources in the core's DO and DB ports.
* Each sweep starts a new plot, so results are carried over as variables.

dc temp -40 25 65
let core = vecmin(v(xdut.db) - v(xdut.e))
if core < 5m
  echo "core: core current missing from -40 C to 25 C, $&core V"
  quit 1
end
let ratio = i(v.xdut.vsense_do) / i(v.xdut.vsense_db)
let points = length(ratio)
if points <> 2
  echo "core: the sweep from -40 C to 25 C gave $&points points"
  quit 1
end
let ratio_cold = ratio[0]
let ratio_room = ratio[1]
let error_cold = 100 * abs(ratio_cold / 4 - 1)
let error_room = 100 * abs(ratio_room / 4 - 1)
set ratio_m40 = $&ratio_cold
set ratio_25 = $&ratio_room
set error_m40 = $&error_cold
set error_25 = $&error_room

dc temp 125 125 1
let core = vecmin(v(xdut.db) - v(xdut.e))
if core < 5m
  echo "core: core current missing at 125 C, $&core V"
  quit 1
end
let ratio = i(v.xdut.vsense_do) / i(v.xdut.vsense_db)
let points = length(ratio)
if points <> 1
  echo "core: the point at 125 C gave $&points points"
  quit 1
end
let ratio_hot = vecmax(ratio)
let error_hot = 100 * abs(ratio_hot / 4 - 1)
set ratio_125 = $&ratio_hot
set error_125 = $&error_hot

* ------------------------------------------------------------------------------
* Ratio at 1.62 V and 1.98 V
* ------------------------------------------------------------------------------

dc vsupply 1.62 1.98 0.36
let core = vecmin(v(xdut.db) - v(xdut.e))
if core < 5m
  echo "core: core current missing in the supply sweep, $&core V"
  quit 1
end
let ratio = i(v.xdut.vsense_do) / i(v.xdut.vsense_db)
let points = length(ratio)
if points <> 2
  echo "core: the supply sweep gave $&points points"
  quit 1
end
let ratio_low = ratio[0]
let ratio_high = ratio[1]
let error_low = 100 * abs(ratio_low / 4 - 1)
let error_high = 100 * abs(ratio_high / 4 - 1)
set ratio_1v62 = $&ratio_low
set ratio_1v98 = $&ratio_high
set error_1v62 = $&error_low
set error_1v98 = $&error_high

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let errors = vector(5)
let errors[0] = $error_m40
let errors[1] = $error_25
let errors[2] = $error_125
let errors[3] = $error_1v62
let errors[4] = $error_1v98
let error_pct = vecmax(errors)
echo "ratio_m40 = $ratio_m40"
echo "ratio_25 = $ratio_25"
echo "ratio_125 = $ratio_125"
echo "ratio_1v62 = $ratio_1v62"
echo "ratio_1v98 = $ratio_1v98"
echo "ratio_error_pct = $&error_pct"
.endc
.end
