* gorse-probe output noise into the ADC
* ==============================================================================
* noise.sp   output noise density and its integral
* ==============================================================================

.param slope=16 offset=16
.include benches/channel.inc
.include benches/channel_nodeset.inc
.option num_threads=1

vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 1

.control
alterparam ns_temp = $temp
reset
op

* core current check
let core = v(xdut.db) - v(xdut.e)
if core < 5m
  echo "noise: core current missing, $&core V across the common half of R1"
  quit 1
end

* ------------------------------------------------------------------------------
* Density at VOUT, 1 Hz to 10 MHz
* ------------------------------------------------------------------------------
* 20 points a decade from 1 Hz puts the decades at rows 0, 60 and 100.

noise v(vout) vsupply dec 20 1 10meg
setplot noise1
let density_1hz = 1e6 * onoise_spectrum[0]
let density_1khz = 1e6 * onoise_spectrum[60]
let density_100khz = 1e6 * onoise_spectrum[100]
echo "density_1hz_uv = $&density_1hz"
echo "density_1khz_uv = $&density_1khz"
echo "density_100khz_uv = $&density_100khz"
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt onoise_spectrum

setplot noise2
let rms = onoise_total / 2m
echo "rms_c = $&rms"
.endc
.end
