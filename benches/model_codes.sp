* gorse-probe model trim span at the corner temperature
* ==============================================================================
* model_codes.sp   slope and offset span of the Verilog-A model
* ==============================================================================

.param slope=16 offset=16
.include benches/channel_codes.inc
.option num_threads=1

* Sparse 1.3 in place of KLU, because KLU aborted on repeated operating
* points after alter.
.option sparse

vsupply supply 0 {vdd}
rsupply supply vdd 1

* ------------------------------------------------------------------------------
* Code pins through 1 kOhm
* ------------------------------------------------------------------------------

rslope0  slope0_drive  slope0  1k
rslope1  slope1_drive  slope1  1k
rslope2  slope2_drive  slope2  1k
rslope3  slope3_drive  slope3  1k
rslope4  slope4_drive  slope4  1k
roffset0 offset0_drive offset0 1k
roffset1 offset1_drive offset1 1k
roffset2 offset2_drive offset2 1k
roffset3 offset3_drive offset3 1k
roffset4 offset4_drive offset4 1k

* ------------------------------------------------------------------------------
* Model at its defaults, ADC load
* ------------------------------------------------------------------------------

* no dissipation into the thermal pin, so the junction sits at .temp
iheat 0 heat 0

nmodel vdd 0 vout slope0 slope1 slope2 slope3 slope4
+      offset0 offset1 offset2 offset3 offset4 heat channel
.model channel gorse_probe_model

cload vout 0 10p

.control
save v(vout) v(vdd) v(slope0) v(slope1) v(slope2) v(slope3) v(slope4)
+    v(offset0) v(offset1) v(offset2) v(offset3) v(offset4)
let high = @vsupply[dc]

* ------------------------------------------------------------------------------
* One operating point per code pair
* ------------------------------------------------------------------------------
* Pairs are listed as slope code then offset code. A failed op leaves the
* previous plot current, so the code read back from the pins must match the
* pair just set, and no two pairs in a row are alike.

let readings = vector(5)
let pair = 0
foreach code 16 16 16 0 16 31 0 16 31 16
  if pair % 2 eq 0
    set pins = slope
    let wanted_slope = $code
  else
    set pins = offset
    let wanted_offset = $code
  end
  let rest = $code
  foreach bit 0 1 2 3 4
    let level = high * (rest % 2)
    alter v$pins$bit dc = $&level
    let rest = floor(rest / 2)
  end
  if pair % 2 eq 1
    op
    let half = v(vdd) / 2
    let read_slope = (v(slope0) gt half) + 2 * (v(slope1) gt half) + 4 * (v(slope2) gt half)
+                  + 8 * (v(slope3) gt half) + 16 * (v(slope4) gt half)
    let read_offset = (v(offset0) gt half) + 2 * (v(offset1) gt half) + 4 * (v(offset2) gt half)
+                   + 8 * (v(offset3) gt half) + 16 * (v(offset4) gt half)
    if read_slope ne wanted_slope or read_offset ne wanted_offset
      echo "model_codes: no operating point at slope $&wanted_slope offset $&wanted_offset"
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
let offset_down = (readings[1] - centre) / 2m
let offset_up = (readings[2] - centre) / 2m
let slope_down = 100 * (readings[3] / centre - 1)
let slope_up = 100 * (readings[4] / centre - 1)
echo "offset_down_c = $&offset_down"
echo "offset_up_c = $&offset_up"
echo "slope_down_pct = $&slope_down"
echo "slope_up_pct = $&slope_up"
.endc
.end
