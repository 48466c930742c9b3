* gorse-probe untrimmed transfer from -40 C to 125 C
* ==============================================================================
* transfer.sp   untrimmed transfer over temperature
* ==============================================================================

.param slope=16 offset=16
.include benches/channel.inc
.option num_threads=1

vsupply supply 0 {vdd}
rsupply supply vdd 1

.control
save v(vout) v(tj) v(xdut.db) v(xdut.e) v(xdut.a) v(xdut.xcore.e1)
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

dc temp 25 25 1
let error_room = v(vout) / 2m - 273.15 - v(tj)
let dvbe_25 = 1000 * (v(xdut.a) - v(xdut.xcore.e1))
echo "error_25_c = $&error_room"
echo "dvbe_25_mv = $&dvbe_25"

* ------------------------------------------------------------------------------
* Output mirror ratio at the ends and at both supplies
* ------------------------------------------------------------------------------
* Device currents are read after single-point runs, because saving them
* during the sweep sent every point through gmin stepping and moved VOUT by
* 0.6 mV.

dc temp -40 -40 1
let ratio_cold = (@m.xdut.xcore.xo1.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xo2.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xo3.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xo4.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xo5.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xo6.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xo7.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xo8.xm.msky130_fd_pr__pfet_01v8[id]) / (@m.xdut.xcore.xb1.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xb2.xm.msky130_fd_pr__pfet_01v8[id])
echo "ratio_m40 = $&ratio_cold"
dc temp 125 125 1
let ratio_hot = (@m.xdut.xcore.xo1.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xo2.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xo3.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xo4.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xo5.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xo6.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xo7.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xo8.xm.msky130_fd_pr__pfet_01v8[id]) / (@m.xdut.xcore.xb1.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xb2.xm.msky130_fd_pr__pfet_01v8[id])
echo "ratio_125 = $&ratio_hot"
dc vsupply 1.62 1.62 1
let ratio_low = (@m.xdut.xcore.xo1.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xo2.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xo3.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xo4.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xo5.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xo6.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xo7.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xo8.xm.msky130_fd_pr__pfet_01v8[id]) / (@m.xdut.xcore.xb1.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xb2.xm.msky130_fd_pr__pfet_01v8[id])
echo "ratio_1v62 = $&ratio_low"
dc vsupply 1.98 1.98 1
let ratio_high = (@m.xdut.xcore.xo1.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xo2.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xo3.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xo4.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xo5.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xo6.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xo7.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xo8.xm.msky130_fd_pr__pfet_01v8[id]) / (@m.xdut.xcore.xb1.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xb2.xm.msky130_fd_pr__pfet_01v8[id])
echo "ratio_1v98 = $&ratio_high"
.endc
.end
