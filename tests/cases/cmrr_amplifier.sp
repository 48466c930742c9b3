* behavioural amplifier of known CMRR in a closed loop
* ==============================================================================
* cmrr_amplifier.sp   known-answer case for the CMRR reader
* ==============================================================================

.param a_dm=1000 a_cm=0.1
.option num_threads=1

* ------------------------------------------------------------------------------
* Amplifier, A_dm = 1000 and A_cm = 0.1, so 80 dB
* ------------------------------------------------------------------------------

bamp  drive 0 v = {a_dm} * (v(inp) - v(inn)) + {a_cm} * (v(inp) + v(inn)) / 2
rout  drive out 1k
cout  out   0   10n

* ------------------------------------------------------------------------------
* Loop and input leads
* ------------------------------------------------------------------------------
* As in the channel, the output sets both inputs, and DB - A falls as the output
* rises. A lead source sits in series with each input.

ea    a     0   out 0 0.6
eb    db    0   out 0 0.1
vcm_b inp   db  dc 0 ac 0
vcm_a inn   a   dc 0 ac 0

.control
op

alter @vcm_b[acmag] = 0.5
alter @vcm_a[acmag] = -0.5
ac lin 1 10 10
set differential = $curplot
let lead_p = v(inp) - v(db)
let lead_n = v(inn) - v(a)
let response = v(out)

alter @vcm_b[acmag] = 1
alter @vcm_a[acmag] = 1
ac lin 1 10 10
let lead_p = v(inp) - v(db)
let lead_n = v(inn) - v(a)
let response = v(out)
set wr_singlescale
set wr_vecnames
wrdata cmrr_amplifier.txt {$differential}.lead_p {$differential}.lead_n {$differential}.response lead_p lead_n response
.endc
.end
