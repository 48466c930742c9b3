* gorse-probe DAC reference leg stability and offset step shape
* ==============================================================================
* reference.sp   reference-leg margin, DAC shape m and I_U * R1
* ==============================================================================

.param slope=16 offset=16
.include benches/channel.inc
.include benches/channel_open.inc
.option num_threads=1

vsupply supply 0 {vdd}
rsupply supply vdd 1

.control
op
let core = v(xdut.db) - v(xdut.e)
if core < 5m
  echo "reference: core current missing at the operating point"
  quit 1
end
let copy_error = abs(v(vout_open) - v(vout))
if copy_error > 20u
  echo "reference: probed copy sits $&copy_error V away from the top"
  quit 1
end

* ------------------------------------------------------------------------------
* Tian probe at the amplifier output
* ------------------------------------------------------------------------------

alter @v.xopen.vref_probe[acmag] = 1
alter @i.xopen.iref_probe[acmag] = 0
ac dec 20 10 100meg
set first = $curplot
let vx = v(xopen.pz_amp)
let ix = -i(v.xopen.vref_probe)
alter @v.xopen.vref_probe[acmag] = 0
alter @i.xopen.iref_probe[acmag] = 1
ac dec 20 10 100meg
let vx = v(xopen.pz_amp)
let ix = -i(v.xopen.vref_probe)
set wr_singlescale
set wr_vecnames
wrdata tian_reference.txt {$first}.vx {$first}.ix vx ix

* ------------------------------------------------------------------------------
* Offset step against temperature
* ------------------------------------------------------------------------------
* The step is the foot voltage from OFFSET = 16 to 17, which is I_U * R_foot.
* R_foot is 12 resistor units and R1 is 8, so I_U * R1 is 8/12 of the step.

let high = @vsupply[dc]
let kelvin = vector(3)
let foot_mid = vector(3)
let foot_up = vector(3)
let index = 0
foreach temp -40 25 125
  alter voffset0 dc = 0
  dc temp $temp $temp 1
  let foot_mid[index] = v(xdut.xtrim.foot)
  let kelvin[index] = v(tj) + 273.15
  alter voffset0 dc = $&high
  dc temp $temp $temp 1
  let foot_up[index] = v(xdut.xtrim.foot)
  let index = index + 1
end

let step = foot_up - foot_mid
let m_cold = ln(step[1] / step[0]) / ln(kelvin[1] / kelvin[0])
let m_hot = ln(step[2] / step[1]) / ln(kelvin[2] / kelvin[1])
let step_mv = 1000 * step[1]
let iu_r1_mv = step_mv * 8 / 12
echo "offset_step_mv = $&step_mv"
echo "iu_r1_mv = $&iu_r1_mv"
echo "m_cold = $&m_cold"
echo "m_hot = $&m_hot"
.endc
.end
