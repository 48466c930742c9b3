* gorse-probe model under a dissipation step
* ==============================================================================
* model_step.sp   thermal pin and code reading of the channel model
* ==============================================================================

.option num_threads=1

vdd      vdd     0 1.8 ac 1
vslope0  slope0  0 0
vslope1  slope1  0 0
vslope2  slope2  0 0
vslope3  slope3  0 0
vslope4  slope4  0 1.8
voffset0 offset0 0 0
voffset1 offset1 0 0
voffset2 offset2 0 0
voffset3 offset3 0 0
voffset4 offset4 0 1.8

* dissipation in watts as amperes into the thermal pin, stepped at 1 ms
iheat 0 heat pwl(0 0 1m 0 1.001m {power})

nchannel vdd 0 vout slope0 slope1 slope2 slope3 slope4
+        offset0 offset1 offset2 offset3 offset4 heat channel
.model channel gorse_probe_model
cload vout 0 10p

.param power=1

.control
pre_osdi build/model/gorse_probe.osdi
tran 10u 51m 0 10u
let rise = v(heat) - v(heat)[0]
let final = rise[length(rise) - 1]
meas tran at_tau find v(heat) at=6m
let reading_rise = (v(vout)[length(v(vout)) - 1] - v(vout)[0]) / 2m
echo "@@ final $&final"
echo "@@ at_tau $&at_tau"
echo "@@ reading_rise $&reading_rise"
let start = v(vout)[0]
echo "@@ start $&start"

* supply transfer at 100 kHz
ac lin 1 100k 100k
let ripple = abs(v(vout) / v(vdd))
echo "@@ ripple $&ripple"
.endc
.end
