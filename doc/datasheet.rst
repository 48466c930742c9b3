=======================================
gorse-probe hot-spot temperature sensor
=======================================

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
   |                  |        | settle timer |         |                           |
   +--------+---------+        +--------------+         +--+-------+------+---------+
            | PZ                                          DB       E      DO
            v                                              v       v      v
   +---------------------------------------------------------------------------+
   | probe_trim   common half of R1, 32-tap string, foot resistor, tap tree,   |<-- SLOPE0..4
   |              code inverters, PTAT bank, offset DAC, mid-scale sink        |<-- OFFSET0..4
   +-----------------------------------------------------------------+---------+
                                                                      | TAP
                                        +--------------+              |
           SETTLE, from probe_ota ----->| probe_buffer |<-------------+
                                        | R_F, C_F,    |--------> VOUT, 10 pF
                                        | follower     |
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

4. Electrical characteristics
=============================

The table gives the channel's figures at the three corners. The reading is
VOUT / 2.000 mV/K - 273.15, and its error is that reading less the junction
temperature. Before trim means SLOPE = OFFSET = 16. After trim means the
codes that the trim procedure of section 6 chose from the channel's own
readings at 25 C and 105 C at the corner's supply. Every figure comes from
the transistors, with the core extracted from its layout and the other four
blocks as schematics, unless the source column names the model. The run is
named in the paragraph after the table.

=========================================== ======= ============ ============ ============ ==========
Figure                                      Trim    tt           slow_cold    fast_hot     Limit
=========================================== ======= ============ ============ ============ ==========
Error, -40 C to 125 C, 1.62 V to 1.98 V     after   0.66 C       0.82 C       0.52 C       2.0 C
Error, -40 C to 125 C, corner supply        before  0.34 C                                 2.0 C
Worst of 40 mismatch samples at 25 C        before  7.05 C                                 10 C
Mismatch samples within 2.5 C, 1.62 V       after                40 of 40                  38 of 40
Reading change, 1.62 V to 1.98 V            after   0.014 C      0.016 C      0.014 C      0.1 C
Shift under 2 C across the pnp array        before  0.029 C                                0.2 C
Settling, 10 us ramp to 1.62 V, OFFSET 24           26.7 us      36.9 us      37.2 us      50 us
Settling, 1 ms ramp to 1.62 V, OFFSET 24            879.7 us     880.3 us     820.3 us     1050 us
Core loop phase margin                              72.1 deg     76.5 deg     65.9 deg     50 deg
Buffer phase margin into 10 pF                      76.2 deg     81.0 deg     69.6 deg     50 deg
Reference-leg phase margin                          66.2 deg     62.6 deg     73.1 deg     50 deg
Supply current, 1.8 V, 25 C, OFFSET = 31            69.0 uA                                100 uA
Slope span down / up                                -7.27/+6.81  -7.26/+6.80  -7.27/+6.82  6 %
Offset span down / up                               -15.1/+14.2  -15.1/+14.1  -15.1/+14.1  12 C
Model against transistors (model)                   0.068 C      0.068 C      0.067 C      0.3 C
Supply ripple, worst, 1 Hz to 1 MHz         before  2.12 C/V     3.01 C/V     1.99 C/V     5 C/V
Mean shift, 30 mV at 100 kHz                before  -0.00005 C   -0.00024 C   -0.00007 C   0.05 C
Output noise, 1 Hz to 10 MHz                before  0.121 C rms  0.113 C rms  0.134 C rms  0.15 C
Settling from a dead core, held supply              18.3 us      27.3 us      11.7 us      50 us
=========================================== ======= ============ ============ ============ ==========

All figures come from the sign-off run of commit 12c57b0: ``bash .ci/run`` on
a clean clone with an empty HOME, which runs ``signoff run`` on both
configurations. The 40 mismatch samples after trim had a worst error of
0.92 C at -40 C or 125 C. The span rows are in percent of the output for the
slope and in degrees for the offset, and their limits are -6 % and +6 %,
-12 C and +12 C. The start-up is settled when the reading stays within
0.5 C of its final value. The supply ripple, mean shift and noise rows are
the project's own limits for the channel's place beside a switching power
stage (section 8), and the release from a dead core is the project's own
row for the core start-up (section 4.1).

4.1 Start-up
------------

The beta multiplier, the core loop and the DAC's reference leg each have a
dead state and a start-up of their own. The output pole near 40 kHz would
take about 30 us to recover from the excursion that a start-up leaves on
the tap, so a settle timer in the OTA shorts the buffer's filter resistor
R_F while the core start-up's sense node is high and for 9 us to 34 us after
it falls. Its 3.2 pF is charged while the start-up is asserted and run down
by about I_B / 6, and a start-up that never asserts leaves the filter as it
is. The tap then follows the string within about 1 us. A supply dip that
leaves node A up, such as 1 ms at 1.0 V, does not assert the start-up, and
the recovery from it is slower (section 12).

The start-up bench ramps VDD to 1.62 V in 10 us from a discharged channel,
with SLOPE = 16 and OFFSET = 24. After 250 us it powers the running channel
down in 10 us, leaves it off for 1 ms and ramps it again. The table gives
both settling times, each from the start of its ramp until the reading stays
within 0.5 C of its final value, from the extracted core (sign-off run of
commit 12c57b0). The row ``startup_settle`` takes the later of the two.

=========================================== ============ ============ ============ ==========
Figure                                      tt           slow_cold    fast_hot     Limit
=========================================== ============ ============ ============ ==========
Settling from a discharged channel          22.1 us      32.8 us      37.1 us      50 us
Settling after 1 ms off                     26.7 us      36.9 us      37.2 us      50 us
=========================================== ============ ============ ============ ==========

After a power-down NB keeps about 0.35 V, and the next ramp lifts it near the
beta multiplier's start-up threshold, so at slow_cold the bias starts about
4 us later than from a discharged channel. The settle timer covers that
start. At the crossings the latest case is ss at 125 C, 40.5 us after 1 ms
off (README, section 3). With SLOPE = 31 at slow_cold a copy of the bench
gives 33.0 us from a discharged channel and 37.2 us after 1 ms off (commit
8969900).

On a supply ramp the core starts through displacement currents, so the core
start-up is shown from a dead core at a held supply: the core is held off
for the initial solution only (VG 30 mV below VDD, the OTA's second-stage
input at 0.05 V, A, DB and E at 0 V) and then released, with SLOPE = 16 and
OFFSET = 24. The table gives the settling time, the final reading less the
junction and the eight DAC steps, and the largest reading above the final
one, from the extracted core (sign-off run of commit 12c57b0).

=========================================== ============ ============ ============ ==========
Figure                                      tt           slow_cold    fast_hot     Limit
=========================================== ============ ============ ============ ==========
Settling from the release                   18.3 us      27.3 us      11.7 us      50 us
Final reading less its expected value       -0.37 C      -0.07 C      +0.36 C      1.5 C
Largest reading above the final one         61.8 C       109.5 C      8.7 C
=========================================== ============ ============ ============ ==========

At slow_cold the start-up pulls VG below its settled 0.35 V before the loop
takes over, and with R_F shorted the reading follows that excursion, 109.5 C
above its final value, before it settles. At tt the reading rises 61.8 C
above its final value; the cause there was not traced. Without the core start-up
the core stays dead at slow_cold, and leakage starts it only after about
230 us at fast_hot and about 130 us at ss, high R, 105 C and 1.62 V. The
row is the project's own (``dead_core_release``, at most 50 us).

5. Error budget
===============

5.1 Before trim
---------------

Before trim the error is dominated by mismatch. The OTA's input offset is
referred to the reading at 5.6 C/mV, because the loop holds DB at A plus the
offset and the output follows R1's current, and the buffer's offset at
0.5 C/mV, the inverse of the 2 mV/K gain. The plan's one-sigma budget is set
beside the spread measured over 40 mismatch samples at tt and 25 C (record
run ``block_spread`` of ``make records`` on the code of commit 865a337, the
same 40 draws as the untrimmed bench), in which each block's offset was read
from its own nodes and the remainder is each sample's reading error less its
two referred offsets. The terms are not independent, so they do not add in
root sum to the total.

=========================================== ============ =========================
Source                                      Plan, sigma  Measured, sigma
=========================================== ============ =========================
OTA input offset                            2.2 C        3.39 C (0.605 mV)
Output buffer offset                        0.5 C        0.35 C (0.70 mV)
pnp, mirrors, resistors and DAC             1.3 C        1.90 C
Total                                       2.6 C        3.44 C
Systematic, nominal channel                 0.6 C        -0.48 C
Worst of 40 samples                         7.1 C        7.43 C
=========================================== ============ =========================

The plan's pnp, mirror, resistor and DAC terms (0.9, 0.7, 0.45, 0.4 and
0.3 C) are shown as their root sum. The OTA's offset is the largest term.
This record predates the OTA's folded first stage and was not run again
after it. On the changed channel the sign-off run of commit 12c57b0 gives a
worst of 7.05 C over the same 40 draws, and the systematic error at 25 C is
-0.34 C.
Its pair is 3000 um^2 a side, and the measured sigma is 0.605 mV against
the plan's 0.40 mV.

5.2 After trim
--------------

The trim removes each channel's own offset and gain, so what is left after
trim is the code resolution, the bow of the reading over temperature, the
offset step's spread over corners, the supply and the layout. The plan's
budget at the 2-sigma mismatch sample is set beside the figures measured
with the transistors (sign-off run of commit 12c57b0, and the crossings of
README section 3 for the offset step).

=========================================== ============ ==========================================
Term                                        Plan         Measured
=========================================== ============ ==========================================
Code steps after the joint search           0.6 C        half an offset step is 0.47 C, and the
                                                         trim bench predicts 0.27 C to 0.43 C at the codes it
                                                         chose, and reads 0.52 C to 0.82 C
Bow, base current, mirror and DAC shape     0.4 C        bow of the untrimmed line about
                                                         0.34 C between the ends (the model's
                                                         square term, section 7)
Offset step spread over corners             0.15 C       step 1.890 mV to 1.893 mV at the
                                                         corners and crossings, 0.2 %, under
                                                         0.02 C on a 5 C correction
Supply, 1.62 V to 1.98 V                    0.2 C        0.014 C to 0.016 C (reading change after trim)
Gradient of a nearby power stage            0.05 C       0.029 C for 2 C across the array
Gradient beyond the array, trim resistors   not budgeted +0.073 C per kelvin on the trim
against the core's emitter legs                          block's resistors, -0.073 C per kelvin
                                                         on the legs (review of the built
                                                         specification, dtemp on the schematic)
Extraction                                  0.1 C        the core is extracted in every figure
Worst at the 2-sigma sample                 1.6 C        0.92 C worst of 40 samples at
                                                         slow_cold, 1.62 V, -40 C and 125 C
=========================================== ============ ==========================================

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

The VOUT of a reading may also be a list of ADC samples, which the procedure
averages. Because the trimmed line passes through both readings, noise on
them is multiplied at the ends of the range, by 1.99 at -40 C and 1.27 at
125 C for readings at 25 C and 105 C. For the noise to add at most 0.1 C
after trim at 3 sigma, each reading must average N samples with

::

   N >= (3 x 1.99 x noise_rms / 0.1 C)^2

which is 80 samples for the output noise limit of 0.15 C rms (section 8) and
166 for the 0.216 C rms that the channel had before its output pole. The
samples of one reading must be spread over at least 1 s. The samples average
the noise from about 1 Hz up. Flicker noise below 1 Hz, which readings taken
minutes apart do not share, is not averaged and is not in the 0.1 C. The
result reports the count it was given (``samples``) and the count needed
(``samples_needed``), and
``::gorse::trim::samples_needed -noise_rms_c X`` gives the count for another
noise figure. A list that is empty or holds a value that is not a number is
refused, and so is a list with a sample further than 5 noise sigmas (1.5 mV
at 0.15 C rms) from the list's median, which marks a tester fault rather
than noise.

::

   set result [::gorse::trim::solve [list $samples_25c 25.0] [list $samples_105c 105.0]]
   dict get $result samples          ;# counts given, first and second reading
   dict get $result samples_needed   ;# 80 at 0.15 C rms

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
below every tap, so the offset term does not scale with the slope code.

Supply ripple reaches VOUT through up to four second-order sections, each
with a natural frequency f_n, a damping z_n and two gains, and none with a
gain at DC, so the static supply terms above still set the DC reading:

::

   VOUT += sum over n of  (g1_n s / w_n + g2_n s^2 / w_n^2) / (s^2 / w_n^2 + 2 z_n s / w_n + 1) VDD,   w_n = 2 pi f_n

The model bench fits the sections at each corner to an AC run of the
channel from VDD to VOUT with codes 16 and the code pins following VDD, by
vector fitting with the error weighted by ``1 / |H|``, and takes the lowest
order of 2, 4, 6 or 8 poles that fits within 1 % rms. Unused sections keep
zero gains. The sections are linear, so the model gives the ripple that a
reading carries but not a rectified shift of its mean. The
square term holds the small bow of VBE and of the mirror's output
resistance. A code pin reads as a bit at half the supply, through a tanh
edge 5 mV wide so that the model stays continuous. VOUT is driven through
100 ohm, and VDD draws a constant 68.8 uA, the idd bench's figure at tt
before the settle timer (69.0 uA in the sign-off run of commit 12c57b0). The
model uses no event functions, because OpenVAF compiles only continuous-time Verilog-A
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
1.62 V. The table gives the parameters of the sign-off run of commit 12c57b0
(CI on a clean clone). The ripple sections' frequencies, dampings and gains are
printed by the same run and differ from corner to corner.

====================== ============ ============ ============ ===========
Parameter              tt           slow_cold    fast_hot     Unit
====================== ============ ============ ============ ===========
a (line_slope)         2.00154      1.99851      2.00511      mV/K
b (line_intercept)     -1.132       -0.107       -2.242       mV
c (line_curvature)     0.1001       0.0996       0.1028       uV/K^2
a_V (supply_slope)     0.724        1.094        0.513        uV/K/V
b_V (supply_intercept) -0.2168      -0.3341      -0.1477      mV/V
k (slope_step)         0.45416      0.45414      0.45418      %
d (offset_step)        1.8900       1.8903       1.8898       mV
m (dac_shape)          -0.0158      -0.0162      -0.0143
====================== ============ ============ ============ ===========

V_ref is 1.8 V. The supply terms move the reading by 0.009 C at -40 C and
0.013 C at 125 C between 1.62 V and 1.98 V at tt.

7.4 Agreement with the transistors
----------------------------------

The bench then runs the model in ngspice at the extracted parameters and
compares it with the channel at -40 C, 25 C and 125 C, at 1.62 V and 1.98 V,
and at the code pairs (SLOPE, OFFSET) = (10, 26) and (23, 5). The
extraction never uses these pairs, and their OFFSET3 equals their OFFSET4,
which the extraction codes never have, so a DAC whose upper two bits are
exchanged cannot hide in the extracted step. It also compares (10, 26) at
0 C and (23, 5) at 70 C, both at 1.8 V, a temperature and a supply that the
fit never uses. The largest difference is the
figure ``model.error_c``, at most 0.3 C at each corner.

==================== ============ ============ ============
Figure               tt           slow_cold    fast_hot
==================== ============ ============ ============
model.error_c        0.068 C      0.068 C      0.067 C
==================== ============ ============ ============

The ripple record compares the channel's and the model's transfer from VDD
to the reading, in C/V, channel first.

==================== ================ ================ ================
Frequency            tt               slow_cold        fast_hot
==================== ================ ================ ================
1 kHz                0.107 / 0.107    0.201 / 0.198    0.0775 / 0.0818
100 kHz              1.89 / 1.89      1.91 / 1.93      1.98 / 1.97
1 MHz                1.33 / 1.33      1.04 / 1.06      1.71 / 1.72
==================== ================ ================ ================

These come from the sign-off run of commit 12c57b0 (CI on a clean
clone, core extracted). In the same run the DAC's bits 3 and 4 exchanged
read 7.65 C to 7.66 C at the three corners. The model's offset term with its sign reversed
is caught by the model alone: its own offset span up, at its default
parameters, read -14.18 C against the channel's limit of +12 C (the
model-codes bench). A straight line without the
square term missed by 0.24 C at tt during development, most of it at 25 C
(see the design failure notes).

7.5 Records from the model
--------------------------

Three records too long for CI use the model (``make model-records``), with
the parameters of the model bench's record run at each corner. Their
results are these.

* Error after trim from -40 C to 125 C in 1 C steps (``make model-sweep``).
  The model is trimmed by the procedure of section 6 from its own readings
  at 25 C and 105 C at the corner's supply and then swept at 1.62 V, 1.8 V
  and 1.98 V. With the parameters of the sign-off run of 865a337 the model
  chose the same codes as the transistors at every corner (15 and 18 at tt
  and slow_cold, 14 and 19 at fast_hot), and its peak error after trim is
  0.40 C, 0.50 C and 0.46 C, against 0.39 C, 0.49 C and 0.45 C from the
  transistors at 15 C steps.
* Thermal step (``make model-step``) with R_TH = 25 K/W and C_TH = 0.2 mJ/K.
  A step of 0.5 W, 1 W and 2 W settles at 12.499 C, 24.999 C and 49.998 C
  against P R_TH of 12.5 C, 25 C and 50 C, and after one time constant (5
  ms) reads 63.2 % of that rise in each case. The model's own test
  (``tests/model.test``) checks the same within 1 % in CI.
* Trim over 1000 model channels (``make model-trim``). Each channel takes
  the slow_cold parameters with its untrimmed line moved by a draw from the
  spread of the lines of the 40 mismatch samples of the trim bench at
  slow_cold (readings at 25 C and 105 C, 1.62 V), with the seed named
  ``model_channel_seed`` in ``model/records.tcl``. Each is trimmed by the
  procedure of section 6 and swept from -40 C to 125 C at 1.62 V. The 40
  samples of the sign-off run of 865a337 gave a slope sigma of 11.8 uV/K and
  an intercept sigma of 7.9 mV, correlated by -0.49. Of the 1000 model
  channels all lie within 2.0 C after trim, with a median peak error of 0.48
  C, a 95th percentile of 0.83 C and a worst of 0.90 C. The transistors' 40
  samples reached 1.07 C, because the model channels vary only the untrimmed
  line and keep the corner's step sizes and bow.

A record run of the model bench started at low priority beside CI ran past
the bench's 30-minute limit at all three corners and gave no parameters, so
the records above take the parameters and samples of the sign-off run of
865a337 (``RECORD_MODEL_RUN`` and ``RECORD_TRIM_RUN`` name its folder).

The error after trim at every corner, from the transistors at 15 C steps
(the trim bench's nominal runs of the sign-off run of 865a337) and the model
in 1 C steps, is plotted below. These records and the curve are of the
channel before the OTA's VDD-referenced second stage and were not run again
after it. The sign-off run of commit 12c57b0 gives 0.66 C, 0.82 C and 0.52 C after
trim at the three corners, all at codes 15 and 18 (section 4).

.. image:: plots/error_after_trim.png
   :width: 600px

8. Supply rejection and noise
=============================

8.1 Supply rejection
--------------------

The channel sits beside a power stage that switches at 100 kHz to 1 MHz, so
its reading must hold while VDD carries ripple. The mirror units' VSG is
held against VDD at every frequency: below the core loop's crossover by the
loop, above it by the OTA's second stage, a pfet on VDD with the Miller
capacitor across it. The buffer's input pair has its n-well on its common
source, the tap tree's pfet wells sit on DO, PB carries 20 pF to VDD, and
the buffer's input filter, 240 kOhm ahead of 12.8 pF, is a pole near 40 kHz
that also filters what the core injects above it.

The table gives the reading's change per volt of supply ripple, from the
ripple bench's AC run of VDD to VOUT with untrimmed codes and the code pins
following VDD (``make plots-supply`` at commit 8969900, core extracted, the
other blocks as schematics). The rows ``supply_rejection`` (at most 5 C/V
from 1 Hz to 1 MHz) and ``ripple_mean_shift`` (at most 0.05 C) are the
project's own and are judged at every corner.

=============================== ============ ============ ============
Figure                          tt           slow_cold    fast_hot
=============================== ============ ============ ============
1 Hz                            0.0004 C/V   0.057 C/V    0.014 C/V
1 kHz                           0.107 C/V    0.201 C/V    0.077 C/V
10 kHz                          0.99 C/V     1.74 C/V     0.72 C/V
100 kHz                         1.89 C/V     1.91 C/V     1.98 C/V
1 MHz                           1.33 C/V     1.04 C/V     1.71 C/V
Worst, 1 Hz to 1 MHz            2.12 C/V     3.01 C/V     1.99 C/V
Frequency of the worst point    50 kHz       32 kHz       89 kHz
Mean shift, 30 mV at 100 kHz    -0.00005 C   -0.00024 C   -0.00007 C
Swing, 30 mV at 100 kHz         0.11 C pp    0.12 C pp    0.12 C pp
=============================== ============ ============ ============

Before the change the same bench gave 1995 C/V at 200 kHz and a mean shift
of -0.18 C at tt. 30 mV of ripple at 100 kHz now moves a single reading by
less than 0.07 C. The transfer rises to a broad peak between the loop's
crossover and the filter's pole and falls above 1 MHz. The worst figures
and the mean shift come from the same run.

.. image:: plots/supply_rejection.png
   :width: 600px

8.2 Output noise
----------------

The chip's ADC samples VOUT, so one sample carries the noise integrated over
the channel's output bandwidth. The noise bench runs ``.noise`` at VOUT with
the 10 pF load and untrimmed codes. At 1 Hz the noise is the pnp units' own
flicker noise (Q1 54 % and the eight Q2 units 31 % of the power at tt,
before the change, by a per-device noise run of the same channel), so it
does not depend on the output pole. The white floor above 1 kHz came mostly
from the OTA's first-stage load and the beta multiplier, and the buffer's
input filter now rolls it off above about 40 kHz. The table gives the
density and the noise integrated from 1 Hz to the band's upper edge
(``make plots-supply`` at commit 8969900, core extracted). The row
``output_noise`` is the project's own, at most 0.15 C rms to 10 MHz at every
corner, so that one sample lies within 0.5 C at 3 sigma.

=============================== ============ ============ ============
Figure                          tt           slow_cold    fast_hot
=============================== ============ ============ ============
Density at 1 Hz                 41.8 uV/rtHz 43.0 uV/rtHz 39.8 uV/rtHz
Density at 1 kHz                1.58 uV/rtHz 1.63 uV/rtHz 1.52 uV/rtHz
Density at 100 kHz              0.30 uV/rtHz 0.23 uV/rtHz 0.37 uV/rtHz
1 Hz to 1 kHz                   0.057 C rms  0.059 C rms  0.055 C rms
1 Hz to 100 kHz                 0.110 C rms  0.107 C rms  0.115 C rms
1 Hz to 10 MHz                  0.121 C rms  0.113 C rms  0.134 C rms
=============================== ============ ============ ============

Before the change the channel gave 0.216 C rms at tt. A trim reading must
average its ADC samples, so that the noise adds at most 0.1 C after trim at
3 sigma: 80 samples a reading spread over at least 1 s for the 0.15 C row,
as section 6 gives. The samples average the noise from about 1 Hz up.
Flicker noise below 1 Hz, which readings taken minutes apart do not share,
is not averaged and is not in the 0.1 C.

.. image:: plots/noise.png
   :width: 600px

9. Area
=======

Only the core is drawn. The table gives each block's device area from its
schematic (``make area`` at commit 8969900, which runs ``doc/area.tcl``):
gate area W L, resistor body W L without the heads, MIM plate and the kit's
6.70 um pnp cell. The core's drawn area, 113,520 um^2 (about 455 um by 249 um, sign-off
run of 88215d7), is 1.5 times its device area, which gives a rough scale for
the blocks not yet drawn.

============== ========== ========== ========== ========== ===========
Block          Gate       Resistor   MIM        pnp        Total
============== ========== ========== ========== ========== ===========
probe_bias     3,700      44,087     1,600      0          49,387
probe_core     2,688      72,239     0          404        75,331
probe_ota      9,132      1,594      11,500     0          22,226
probe_trim     7,218      99,329     0          0          106,547
probe_buffer   2,313      3,001      9,104      0          14,418
channel        25,051     220,250    22,204     404        267,909
============== ========== ========== ========== ========== ===========

All figures are in um^2, and a MIM unit stacked over another counts both
plates. The resistors take 82 % of the device area. The slope string's
steps need only about 5 % accuracy and the emitter legs only need to hold at
least half of R1, so both can be shrunk in a later revision, keeping the
legs' share of R1.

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

The emitter legs sit in the core and the string in the trim block, so the
trim block must be placed beside the core, away from the power stage's
gradient. One kelvin on every resistor of the trim block (R1's common half,
the string, the base and the foot) moves the reading by +0.073 C, and one
kelvin on the core's emitter legs by -0.073 C (the review of the built
specification, dtemp on the schematic at tt). A field of 2 C across the
whole 455 um core would therefore give about 0.10 C with the trim block's
resistors 300 um from the pnp array, twice the plan's 0.05 C for the
gradient. Until the other blocks are drawn, the trim block's resistors must
be placed so that their centroid coincides with the pnp array's. When they
are drawn, R1's common half, the string, the base and foot resistors and the
emitter legs form one array about the pnp array's centre, and every matched
group (resistors, mirror units, the OTA's and the buffer's input pairs, the
DAC units) is drawn with equal centroids and equal second moments.

The core's own sign-off (``signoff/probe_core.toml``) found no DRC error and
an LVS match (313 devices, 8 pins), with 1797 fF of wiring capacitance, in
the sign-off run of 88215d7.

11. Curves
==========

The start-up on a 10 us ramp to 1.62 V (OFFSET = 24) from a discharged
channel comes from ``make plots-startup`` at commit 8969900, and the core
loop's gain and phase at the three corners from the record run of
``make records`` at commit 2a960cd, both with the core extracted.

.. image:: plots/startup.png
   :width: 600px

.. image:: plots/loop_gain.png
   :width: 600px

The mismatch spread before and after trim, and the spread by block, come
from the 40-sample record runs at tt (untrimmed, block_spread) and at
slow_cold (trim).

.. image:: plots/mismatch.png
   :width: 600px

.. image:: plots/error_budget.png
   :width: 600px

12. Open items
==============

Every row of the specification is met at the three corners and at the
crossings run (README, section 3). These items are the project's own and are
listed with their reasons in ``signoff/pending``.

* Only the core is drawn. The other four blocks are simulated as schematics
  with estimated wire loads, and their areas in section 9 are device areas.
* The trim block's resistors and the core's emitter legs sit in different
  blocks, so a gradient between them moves the reading by 0.073 C per
  kelvin (section 10) until the other blocks are drawn about the pnp array.
* The shutdown mode (an EN pin) is not built yet.
* After 1 ms at 1.0 V the 10 us ramp back to the supply settles in 52.0 us
  at tt, with the reading 347 C above its final value on the way, and in
  93.8 us at slow_cold. Node A stays up through such a dip, so the settle
  timer stays off, and at slow_cold NB waits near the bias start-up's trip
  point. These figures come from the review of plan change P16; no bench
  of the project runs a dip yet.
* The settle timer has no planted fault of its own yet.
