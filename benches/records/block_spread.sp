* gorse-probe mismatch spread by block at the untrimmed codes
* ==============================================================================
* block_spread.sp   OTA and buffer offsets against the reading error
* ==============================================================================

* Same channel and stimulus as the untrimmed bench, so that one seed draws the
* same mismatch in both.
.param slope=16 offset=16
.include benches/channel.inc
.option num_threads=1

vsupply supply 0 {vdd}
rsupply supply vdd 1

.control
save v(vout) v(tj) v(xdut.db) v(xdut.e) v(xdut.a) v(xdut.tap)
op

* core current check
let core = v(xdut.db) - v(xdut.e)
if core < 5m
  echo "block_spread: core current missing, $&core V across the common half of R1"
  quit 1
end

let ota_offset = 1000 * (v(xdut.db) - v(xdut.a))
let buffer_offset = 1000 * (v(vout) - v(xdut.tap))
let reading = v(vout) / 2m - 273.15
let error = reading - v(tj)
echo "ota_offset_mv = $&ota_offset"
echo "buffer_offset_mv = $&buffer_offset"
echo "reading_c = $&reading"
echo "error_c = $&error"
.endc
.end
