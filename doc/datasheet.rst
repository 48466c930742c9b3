=====================================
gorse-probe hot-spot temperature sensor
=====================================

1. Description
==============

gorse-probe is a temperature sensor channel for SKY130, placed beside the
power stage of an automotive gate driver. It drives the chip's ADC with a
voltage proportional to absolute temperature, 2.000 mV/K (596.3 mV at 25 C),
from a 1.62 V to 1.98 V supply over -40 C to 125 C. After a two-point trim at
25 C and 105 C the reading is within 2.0 C of the junction over supply,
process corners and mismatch.

The voltage comes from the delta-VBE of nine pnp_05v5 W3p40L3p40 units at
equal currents, one alone (Q1) and eight in parallel (Q2), each Q2 unit with
its own emitter leg. A two-stage OTA forces Q1's emitter and the top of R1 to
one voltage, so R1 carries a PTAT current, and a cascoded mirror copies four
times that current into a tapped string. A transmission-gate tree picks one
of 32 taps for slope, and a pfet current DAC into the foot resistor sets the
offset. A two-stage Miller follower drives the tap onto VOUT and its 10 pF
load. The core (probe_core) is drawn, and every figure of the channel is
simulated with it extracted from its layout.

The channel contains no logic. The codes are static pins decoded by
inverters and transmission gates, so there is no logic bench, no reset test
in Icarus and no OpenROAD flow.

The block diagram shows the five blocks and the nets between them.

::

                 PB, NB (bias to every amplifier)
   +------------------+        +--------------+   VG    +---------------------------+
   | probe_bias       |------->| probe_ota    |-------->| probe_core (drawn)        |
   | beta multiplier, |        | two-stage,   |<-- A ---| Q1 + 8 x Q2 with legs,    |
   | start-ups, PC,   |<-- A --------------------------| cascoded mirror units     |
   | reference leg    |        | core start-up|<-- DB --| (2 A, 2 B, 8 output)      |
   +--------+---------+        +--------------+         +--+-------+------+---------+
            | PZ                                          DB       E      DO
            v                                              v       v      v
   +---------------------------------------------------------------------------+
   | probe_trim   common half of R1, 32-tap string, foot resistor, tap tree,   |<-- SLOPE0..4
   |              code inverters, PTAT bank, offset DAC, mid-scale sink        |<-- OFFSET0..4
   +-----------------------------------------------------------------+---------+
                                                                      | TAP
                                        +--------------+              |
                                        | probe_buffer |<-------------+
                                        | follower     |--------> VOUT, 10 pF
                                        +--------------+

2. Pins
=======

The top subcircuit ``gorse_probe`` has these pins, in this order.

============================ ============== ==============================================
Pin                          Direction      Description
============================ ============== ==============================================
VDD                          supply         1.62 V to 1.98 V
VSS                          ground         substrate, pnp collectors and bases
VOUT                         output         2.000 mV/K times T_K into the ADC, 10 pF load
SLOPE0 to SLOPE4             input, static  slope code, LSB first, untrimmed value 16
OFFSET0 to OFFSET4           input, static  offset code, LSB first, untrimmed value 16
============================ ============== ==============================================

3. Operating conditions
=======================

The channel is specified under these conditions.

============================ ==========================================================
Condition                    Value
============================ ==========================================================
Supply                       1.62 V to 1.98 V
Junction temperature         -40 C to 125 C
Load on VOUT                 10 pF
Code pins                    static, at VSS or VDD, driven through up to 1 kOhm
Process corners              tt at 1.8 V and 25 C, slow_cold (ss, high R and C, 1.62 V,
                             -40 C), fast_hot (ff, low R and C, 1.98 V, 125 C)
============================ ==========================================================

6. Trim procedure
=================

The channel is trimmed once, in production, from two readings of VOUT with
both codes at 16: one near 25 C and one near 105 C, at the supply that the
part will see. The readings must lie at least 20 C apart. The procedure in
``trim/trim.tcl`` fits the line a T_K + b through them, predicts the reading
of every one of the 1024 code pairs from -40 C to 125 C, and returns the pair
with the least peak predicted error. The prediction is

::

   V(s, o, T) = (a T_K + b) (1 + (s - 16) k) + (o - 16) d (T_K / 298.15)^m

with the nominal slope step k = 0.4545 %, offset step d = 1.891 mV and DAC
shape m = 0. It also reports when the best pair lies on a code end, which
marks a part outside the trim range. The call is

::

   source trim/trim.tcl
   set result [::gorse::trim::solve {0.59530 25.0} {0.75532 105.0}]
   dict get $result slope            ;# 0 to 31, for SLOPE4..SLOPE0
   dict get $result offset           ;# 0 to 31, for OFFSET4..OFFSET0
   dict get $result peak_error_c     ;# predicted, from the nominal steps
   dict get $result on_end           ;# 1 when a code sits at 0 or 31

Each reading is a pair of VOUT in volts and the reference temperature in
degrees Celsius. Readings outside 0.05 V to 2.0 V or -60 C to 175 C are
refused as tester faults. The procedure has its own unit tests
(``tests/trim.test``), including a DAC shape at both ends of its allowed
range.
