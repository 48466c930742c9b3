* gorse-probe DAC reference leg stability and offset step shape
* ==============================================================================
* reference.sp   reference-leg margin, DAC shape m and I_U * R1
* ==============================================================================

.param slope=16 offset=16
.include benches/channel_codes.inc
.include benches/channel_open.inc
.include benches/channel_open_nodeset.inc
.option num_threads=1

vsupply supply 0 {vdd}
rsupply supply vdd 1

.control
alterparam ns_temp = $temp
reset
op
let core = v(xdut.db) - v(xdut.e)
if core < 5m
  echo "reference: core current missing at the operating point"
  quit 1
end

* PTAT copy headroom
let copy_vsd = v(vdd) - v(xdut.xtrim.sc)
let copy_cascode_vsd = v(xdut.xtrim.sc) - v(xdut.xtrim.nc)
let sink_vds = v(xdut.xtrim.nc)
echo "copy_vsd_v = $&copy_vsd"
echo "copy_cascode_vsd_v = $&copy_cascode_vsd"
echo "sink_vds_v = $&sink_vds"

* ------------------------------------------------------------------------------
* Tian probe at the amplifier output
* ------------------------------------------------------------------------------

alter @v.xdut.vref_probe[acmag] = 1
alter @i.xdut.iref_probe[acmag] = 0
ac dec 20 10 100meg
set first = $curplot
let vx = v(xdut.pz_amp)
let ix = -i(v.xdut.vref_probe)
alter @v.xdut.vref_probe[acmag] = 0
alter @i.xdut.iref_probe[acmag] = 1
ac dec 20 10 100meg
let vx = v(xdut.pz_amp)
let ix = -i(v.xdut.vref_probe)
set wr_singlescale
set wr_vecnames
wrdata tian_reference.txt {$first}.vx {$first}.ix vx ix

* ------------------------------------------------------------------------------
* Offset step against temperature
* ------------------------------------------------------------------------------
* The step is the foot voltage from OFFSET = 16 to 17, which is I_U * R_foot.
* R_foot is 12 resistor units and R1 is 8, so I_U * R1 is 8/12 of the step.

* Vectors belong to the plot that made them, so the readings are carried
* from one operating point to the next in string variables. Each temperature
* is solved from the guesses at it, and the reset that sets them drops the
* code pin's alter, which is made again after it.
let level = @vsupply[dc]
set high = "$&level"

alterparam ns_temp = -40
reset
option temp=-40
alter voffset0 dc = 0
op
let foot = v(xdut.xtrim.foot)
let kelvin = v(tj) + 273.15
set mid_cold = "$&foot"
set kelvin_cold = "$&kelvin"
alter voffset0 dc = $high
op
let foot = v(xdut.xtrim.foot)
set up_cold = "$&foot"

alterparam ns_temp = 25
reset
option temp=25
alter voffset0 dc = 0
op
let foot = v(xdut.xtrim.foot)
let kelvin = v(tj) + 273.15
set mid_room = "$&foot"
set kelvin_room = "$&kelvin"
alter voffset0 dc = $high
op
let foot = v(xdut.xtrim.foot)
set up_room = "$&foot"

alterparam ns_temp = 125
reset
option temp=125
alter voffset0 dc = 0
op
let foot = v(xdut.xtrim.foot)
let kelvin = v(tj) + 273.15
set mid_hot = "$&foot"
set kelvin_hot = "$&kelvin"
alter voffset0 dc = $high
op
let foot = v(xdut.xtrim.foot)
set up_hot = "$&foot"

let step_cold = $up_cold - $mid_cold
let step_room = $up_room - $mid_room
let step_hot = $up_hot - $mid_hot
let m_cold = ln(step_room / step_cold) / ln($kelvin_room / $kelvin_cold)
let m_hot = ln(step_hot / step_room) / ln($kelvin_hot / $kelvin_room)
let step_mv = 1000 * step_room
let iu_r1_mv = step_mv * 8 / 12
echo "offset_step_mv = $&step_mv"
echo "iu_r1_mv = $&iu_r1_mv"
echo "m_cold = $&m_cold"
echo "m_hot = $&m_hot"
.endc
.end
