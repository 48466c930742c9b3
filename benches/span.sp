* gorse-probe trim span at the corner temperature
* ==============================================================================
* span.sp   slope and offset trim span
* ==============================================================================

.param slope=16 offset=16
.include benches/channel.inc
.option num_threads=1

vsupply supply 0 {vdd}
rsupply supply vdd 1

.control
save v(vout) v(xdut.db) v(xdut.e)
let high = @vsupply[dc]

* ------------------------------------------------------------------------------
* One operating point per code pair
* ------------------------------------------------------------------------------
* The slope pins are set first and the offset pins second in each pass, so
* every pair below is listed as slope code then offset code.

let readings = vector(9)
let pair = 0
foreach code 16 16 0 16 31 16 15 16 17 16 16 0 16 31 16 15 16 17
  if pair % 2 eq 0
    set pins = slope
  else
    set pins = offset
  end
  let rest = $code
  foreach bit 0 1 2 3 4
    let level = high * (rest % 2)
    alter v$pins$bit dc = $&level
    let rest = floor(rest / 2)
  end
  if pair % 2 eq 1
    op
    let core = v(xdut.db) - v(xdut.e)
    if core < 5m
      echo "span: core current missing at a code pair"
      quit 1
    end
    let readings[floor(pair / 2)] = v(vout)
  end
  let pair = pair + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let centre = readings[0]
let slope_down = 100 * (readings[1] / centre - 1)
let slope_up = 100 * (readings[2] / centre - 1)
let slope_15 = 100 * (readings[3] / centre - 1)
let slope_17 = 100 * (readings[4] / centre - 1)
let offset_down = (readings[5] - centre) / 2m
let offset_up = (readings[6] - centre) / 2m
let offset_15 = (readings[7] - centre) / 2m
let offset_17 = (readings[8] - centre) / 2m
echo "slope_down_pct = $&slope_down"
echo "slope_up_pct = $&slope_up"
echo "slope_15_pct = $&slope_15"
echo "slope_17_pct = $&slope_17"
echo "offset_down_c = $&offset_down"
echo "offset_up_c = $&offset_up"
echo "offset_15_c = $&offset_15"
echo "offset_17_c = $&offset_17"
.endc
.end
