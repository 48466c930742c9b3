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

7. Behavioural model
====================

7.1 Equations
-------------

``model/gorse_probe.va`` is a Verilog-A model of the channel for the chip's
own simulations, compiled by OpenVAF (``make model``) into
``build/model/gorse_probe.osdi`` and loaded in ngspice with ``pre_osdi`` or
the ``osdi`` command. Its module ``gorse_probe_model`` has the channel's pins
in the same order and one more, HEAT. The reading is

::

   T_J   = T_ambient + V(HEAT)
   line  = (a + a_V (VDD - V_ref)) T_J + b + b_V (VDD - V_ref) + c (T_J - 298.15)^2
   VOUT  = line (1 + (s - 16) k) + (o - 16) d (T_J / 298.15)^m

The slope code scales the whole string voltage, and the DAC's current enters
below every tap, so the offset term does not scale with the slope code. The
square term holds the small bow of VBE and of the mirror's output
resistance. A code pin reads as a bit at half the supply, through a tanh
edge 5 mV wide so that the model stays continuous. VOUT is driven through
100 ohm, and VDD draws a constant 46.3 uA. The model uses no event
functions, because OpenVAF compiles only continuous-time Verilog-A
correctly.

7.2 Thermal pin
---------------

HEAT takes the power device's dissipation as a current, one ampere per watt,
into R_TH in parallel with C_TH to ground. The voltage on HEAT is the rise in
kelvin, and it adds to the simulator's ambient temperature. R_TH and C_TH are
the chip's own, set on the model card (``r_th`` and ``c_th``). The default
example is 25 K/W and 0.2 mJ/K, a time constant of 5 ms.

7.3 Parameters
--------------

The model bench (``benches/model.tcl``) extracts the parameters at each
corner from the channel with the core extracted. It reads the untrimmed line
at -40 C, 25 C and 125 C at 1.62 V and 1.98 V, the slope step from SLOPE = 20
and the offset step and its shape from OFFSET = 20 at 25 C and 125 C, at
1.62 V. The table gives the parameters of the run of commit 6b08aa4
(``make model-parameters``).

==================== ============= ============= ============= ===========
Parameter            tt            slow_cold     fast_hot      Unit
==================== ============= ============= ============= ===========
a (line_slope)       2.00451       2.00181       2.00773       mV/K
b (line_intercept)   -2.330        -1.485        -3.268        mV
c (line_curvature)   0.0991        0.0978        0.1029        uV/K^2
a_V (supply_slope)   -2.022        -2.057        -1.695        uV/K/V
b_V (supply_intercept) 1.658       1.681         1.533         mV/V
k (slope_step)       0.45416       0.45414       0.45418       %
d (offset_step)      1.8893        1.8895        1.8892        mV
m (dac_shape)        -0.0147       -0.0150       -0.0138
==================== ============= ============= ============= ===========

V_ref is 1.8 V. The supply terms move the reading by about 0.38 mV
(0.19 C) between 1.62 V and 1.98 V at 25 C, 0.21 C at -40 C and 0.15 C at
125 C.

7.4 Agreement with the transistors
----------------------------------

The bench then runs the model in ngspice at the extracted parameters and
compares it with the channel at -40 C, 25 C and 125 C, at 1.62 V and 1.98 V,
and at the code pairs (SLOPE, OFFSET) = (10, 26) and (23, 5). The
extraction never uses these pairs, and their OFFSET3 equals their OFFSET4,
which the extraction codes never have, so a DAC whose upper two bits are
exchanged cannot hide in the extracted step. The largest difference is the
figure ``model.error_c``, at most 0.3 C at each corner.

==================== ============= ============= =============
Figure               tt            slow_cold     fast_hot
==================== ============= ============= =============
model.error_c        0.067 C       0.065 C       0.070 C
==================== ============= ============= =============

These come from the same run (commit 6b08aa4, core extracted). A straight
line without the square term missed by 0.24 C at tt, most of it at 25 C
(see the design failure notes).

9. Area
=======

Only the core is drawn. The table gives each block's device area from its
schematic (``make area``, which runs ``doc/area.tcl``): gate area W L,
resistor body W L without the heads, MIM plate and the kit's 6.70 um pnp
cell. The core's drawn area, 113,520 um^2 (about 455 um by 249 um, sign-off
run of 88215d7), is 1.5 times its device area, which gives a rough scale for
the blocks not yet drawn.

============== ========== ========== ========== ========== ===========
Block          Gate       Resistor   MIM        pnp        Total
============== ========== ========== ========== ========== ===========
probe_bias     1,300      44,087     1,600      0          46,987
probe_core     2,688      72,239     0          404        75,331
probe_ota      8,593      1,594      4,900      0          15,087
probe_trim     6,873      99,329     0          0          106,202
probe_buffer   2,312      2,656      2,704      0          7,672
channel        21,766     219,905    9,204      404        251,279
============== ========== ========== ========== ========== ===========

All figures are in um^2. The resistors take 88 % of the device area. The
slope string's steps need only about 5 % accuracy and the emitter legs only
need to hold at least half of R1, so both can be shrunk in a later revision,
keeping the legs' share of R1.

10. Layout
==========

The core is drawn by ``layout/probe_core.tcl``, a Magic script run headless
by ``make layout``, from the kit's device generators with the wiring written
in the script. The nine pnp units form a 3x3 at the kit's 6.44 um pitch with
Q1 in the centre, and each Q2 unit has its own emitter leg, one row of 32
resistor units with a dummy at each end. The twelve mirror units and their
cascodes form two cross-coupled rows, O O A B O O over O O B A O O, each with
a dummy unit at both ends, so the A, B and output centroids coincide. The
picture is rendered from the built GDS by ``make layout-png``.

.. image:: probe_core_layout.png
   :width: 600px

The core's own sign-off (``signoff/probe_core.toml``) found no DRC error and
an LVS match (313 devices, 8 pins), with 1797 fF of wiring capacitance, in
the sign-off run of 88215d7.
