* gorse-probe output buffer stability through the tap tree
* ==============================================================================
* buffer.sp   buffer margin into 10 pF from the tap tree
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
let high = @vsupply[dc]

* ------------------------------------------------------------------------------
* One probe run per slope code
* ------------------------------------------------------------------------------
* The tree's path resistance follows the tap voltage, so the margin is read at
* both code ends and at mid-scale, and the worst of the three is pm_deg.

set wr_singlescale
set wr_vecnames
foreach code 0 16 31
  let rest = $code
  foreach bit 0 1 2 3 4
    let level = high * (rest % 2)
    alter vslope$bit dc = $&level
    let rest = floor(rest / 2)
  end

  op
  let core = v(xdut.db) - v(xdut.e)
  if core < 5m
    echo "buffer: core current missing at slope code $code"
    quit 1
  end

  alter @v.xdut.vbuffer_probe[acmag] = 1
  alter @i.xdut.ibuffer_probe[acmag] = 0
  ac dec 20 10 100meg
  set first = $curplot
  let vx = v(vout)
  let ix = -i(v.xdut.vbuffer_probe)

  alter @v.xdut.vbuffer_probe[acmag] = 0
  alter @i.xdut.ibuffer_probe[acmag] = 1
  ac dec 20 10 100meg
  let vx = v(vout)
  let ix = -i(v.xdut.vbuffer_probe)
  wrdata tian_slope{$code}.txt {$first}.vx {$first}.ix vx ix
  alter @i.xdut.ibuffer_probe[acmag] = 0
end
.endc
.end
