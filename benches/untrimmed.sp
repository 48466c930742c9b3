* gorse-probe untrimmed reading at the corner temperature
* ==============================================================================
* untrimmed.sp   untrimmed error at one temperature
* ==============================================================================

.param slope=16 offset=16
.include benches/channel.inc
.include benches/channel_nodeset.inc
.option num_threads=1

vsupply supply 0 {vdd}
rsupply supply vdd 1

.control
alterparam ns_temp = $temp
reset
save v(vout) v(tj) v(xdut.db) v(xdut.e)
op

* core current check
let core = v(xdut.db) - v(xdut.e)
if core < 5m
  echo "untrimmed: core current missing, $&core V across the common half of R1"
  quit 1
end

let reading = v(vout) / 2m - 273.15
let error = abs(reading - v(tj))
echo "reading_c = $&reading"
echo "error_c = $&error"
.endc
.end
