* gorse-probe core loop stability and OTA figures
* ==============================================================================
* loop.sp   core loop margin, OTA gain, CMRR and headroom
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

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

let core = v(xdut.db) - v(xdut.e)
if core < 5m
  echo "loop: core current missing at the operating point"
  quit 1
end

let tail_vsd = v(vdd) - v(xdut.xota.t)
let pair_vsd = min(v(xdut.xota.t) - v(xdut.xota.d1), v(xdut.xota.t) - v(xdut.xota.d2))
let cascode_vds = min(v(xdut.xota.s2) - v(xdut.xota.x2), v(xdut.xota.x2) - v(xdut.xota.d2))
let tail_copy_margin = v(xdut.xota.tbm) - @m.xdut.xota.xtn.msky130_fd_pr__nfet_01v8[vdsat]
echo "tail_vsd_v = $&tail_vsd"
echo "pair_vsd_v = $&pair_vsd"
echo "cascode_vds_v = $&cascode_vds"
echo "tail_copy_margin_v = $&tail_copy_margin"

* ------------------------------------------------------------------------------
* Tian probe at the OTA output
* ------------------------------------------------------------------------------

alter @v.xdut.vloop_probe[acmag] = 1
alter @i.xdut.iloop_probe[acmag] = 0
ac dec 20 10 100meg
set first = $curplot
let vx = v(xdut.ota_out)
let ix = -i(v.xdut.vloop_probe)

alter @v.xdut.vloop_probe[acmag] = 0
alter @i.xdut.iloop_probe[acmag] = 1
ac dec 20 10 100meg
let vx = v(xdut.ota_out)
let ix = -i(v.xdut.vloop_probe)
set wr_singlescale
set wr_vecnames
wrdata tian_loop.txt {$first}.vx {$first}.ix vx ix

* The cascoded output stage puts the OTA's dominant pole below 10 Hz, so the
* gain is read at 10 mHz.
alter @v.xdut.vloop_probe[acmag] = 1
alter @i.xdut.iloop_probe[acmag] = 0
ac lin 1 10m 10m
let gain_ota = v(xdut.ota_out) / (v(xdut.db) - v(xdut.a))
let gain_db = db(gain_ota)
echo "ota_gain_db = $&gain_db"

* ------------------------------------------------------------------------------
* CMRR with the loop closed
* ------------------------------------------------------------------------------
* One run drives the OTA input leads differentially and one in common mode, both
* at 1 V. The post step solves the two runs for A_cm / A_dm from the lead
* voltages and the OTA output, since both excitations see the same loop.

alter @v.xdut.vloop_probe[acmag] = 0
alter @v.xdut.vcm_b[acmag] = 0.5
alter @v.xdut.vcm_a[acmag] = -0.5
ac lin 1 10 10
set differential = $curplot
let lead_p = v(xdut.db_ota) - v(xdut.db)
let lead_n = v(xdut.a_ota) - v(xdut.a)
let response = v(xdut.ota_out)

alter @v.xdut.vcm_b[acmag] = 1
alter @v.xdut.vcm_a[acmag] = 1
ac lin 1 10 10
let lead_p = v(xdut.db_ota) - v(xdut.db)
let lead_n = v(xdut.a_ota) - v(xdut.a)
let response = v(xdut.ota_out)
wrdata cmrr_ota.txt {$differential}.lead_p {$differential}.lead_n {$differential}.response lead_p lead_n response
.endc
.end
