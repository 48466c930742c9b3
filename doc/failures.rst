.. ============================================================================
.. failures.rst   design failures met, with cause and fix
.. ============================================================================

=========================
gorse-probe failure notes
=========================

Each note gives what was seen, its cause and the fix. Figures come from the
schematic at the corner named, or from the extracted core where a note says so.

1. Front end
============

1.1 Loop margin 48 degrees
   The VG pole sat near the loop crossover with a 4 pF Miller capacitor and no
   series resistor. A 6.5 pF MIM capacitor with six resistor units in series
   moves the zero into the left half-plane, giving 63 degrees with a 3 pF
   stand-in for the DAC load and 61 degrees in the full channel at tt.

1.2 OTA gain 81.7 dB
   Output conductance of L = 2 loads limited the gain. The load became
   W = 30, L = 6 and the output stage L = 4.

1.3 Tail out of saturation
   A W = 2, L = 4 copy of PB needs about 0.3 V and the tail has 0.2 V at the
   corners. The tail now runs from its own wide weak-inversion diode.

1.4 Pair VSD 0.18 V at fast_hot
   The plain nfet load's VGS was too high. The load and the output stage are
   now lvt nfets, and the pair keeps 0.30 V.

1.5 Systematic offset in the sign-off model mode
   The blocks were first simulated without the kit's ngspice set-up, which
   selects HSPICE compatibility (ngbehavior=hsa) and with it the model bin of
   each finger. Under it the OTA's 8-finger current source copies 8.1 x I_B
   instead of 7.2 x I_B, VA - VB was 60 uV and the reading moved 0.3 C. The
   output nfet was resized to W = 172 (16 fingers) for the new ratio, and every
   figure since comes from runs under the kit's set-up.

1.6 Bias start-up pull-up current
   With its gate on VSS it drew 0.55 uA. Its gate is now on NB, which leaves
   55 nA at tt and 0.67 uA at fast_hot, 1.98 V.

1.7 Narrow pfet rejected at ss
   A pfet_01v8 of W = 0.42, L = 20 stops ngspice at ss with "Pclm not
   positive". It was replaced by W = 1, L = 8.

1.8 Core start-up cannot be shown to matter
   With the start-up devices removed, the core still starts on the 1 ms ramp
   at tt, slow_cold and fast_hot, and from VG at VDD with A at 0 V. At any
   small equal leakage into A and B, Q1 at eight times the current density of
   a Q2 unit puts VA above VB, so the OTA pulls VG down by itself and the
   zero-current state is not a resting point of this loop. The planted fault
   that removes the start-up therefore does not fail startup_slow_ramp. The
   start-up stays in the product. From a dead core at a held supply it is
   needed (note 4.21).

1.9 Bias reference slow to start at slow_cold
   The start-up device pulled PB into NB. At ss and -40 C a trickle lifted NB
   to 0.5 V, which left the device 0.6 V of gate drive and half turned on the
   sense device, so the reference took 50 us to start and the 10 us ramp
   settled at 74 us. The device now pulls PB to ground, and the channel
   settles at 31 us there.

1.10 Untrimmed spread from the OTA offset
   The first CI run failed mismatch_before_trim: 18.8 C at tt, sample 37, two
   of 40 samples past 10 C. That sample had 3.2 mV between A and B. Under the
   kit's set-up a device with nf fingers takes one mismatch draw scaled to a
   single finger's area, so the 10-finger pair matched like 150 um^2, not
   1500 um^2. Attempts, each over 40 samples at tt:

   1. Pair and load drawn as separate fingers (10 and 2 a side): sigma of the
      reading 5.1 C, worst 11.0 C, three samples out. The kit's pair of
      W = 30, L = 5 lvt pfets differs by 1.26 mV sigma.
   2. Twenty pair fingers and four load fingers a side, with the output nfet
      doubled to keep its current density: sigma 3.3 C, worst 8.02 C, met.
      The pair's gate capacitance on A and B then cut the loop margin to
      48.9 degrees at tt and 40.2 degrees at fast_hot.
   3. The Miller capacitor went from 6.5 pF to 9.8 pF, which moves the
      crossover to 176 kHz: 64.0, 68.2 and 57.5 degrees at tt, slow_cold
      and fast_hot. The DC point, and so the spread, is unchanged.

1.11 OTA gain short of the plan at slow_cold
   After 1.10 the OTA's in-loop gain is 79.4 dB at slow_cold, against the
   plan's 80 dB for a supply term under 0.2 C. It is 82.1 dB at tt and
   82.5 dB at fast_hot. No locked row uses it. The measured supply shift after
   trim is 0.23 C at every corner (sign-off run of 88215d7, extracted core),
   which misses only the 0.1 C stretch row. Closed by the cascoded output
   stage of 1.13, after which the gain read at 10 mHz is 106.8 dB at
   slow_cold.

1.12 CMRR short at fast_hot
   Measured with equal amplitudes (R18), the OTA gave 105.9, 95.0 and
   80.1 dB at tt, slow_cold and fast_hot. An ideal tail still gave 80.4 dB
   at fast_hot. The first stage alone gave 108 dB with D1 and D2 equal and
   80.4 dB with D2 4 mV below D1, which is where the output device held it.
   The pair has only 0.30 V across it there, where its output conductance
   changes steeply with VSD, so a common-mode step turned the imbalance into
   a differential current. Attempts, each on the loop bench:

   1. Pair W = 15, L = 10 at the same area: 87.8 dB at slow_cold and
      91.2 dB at fast_hot, but the tail kept only 0.175 V at slow_cold.
   2. The same with a tail of L = 8: 83.8 and 85.4 dB. At 0.25 V an L = 8
      pfet of this kit has about twice the output conductance of an L = 4
      one.
   3. Output device as 32 units of the load's size: 80.0 dB, D2 still 4 mV
      low.
   4. Output device of 29 fingers: 92.7 dB at fast_hot.
   5. Output device of 30 fingers, kept: 111.1, 95.7 and 93.9 dB.

1.13 Reading moved 0.23 C with the supply
   After trim at the corner's own supply, the reading moved by 0.23 C between
   1.62 V and 1.98 V at tt, slow_cold and fast_hot, against the 0.1 C stretch
   row supply_shift. The untrimmed channel was run at both supplies and at
   -40 C, 25 C and 125 C with the extracted core, and the change of VOUT was
   split by block from the node voltages of each stage. The table below gives
   each block's share at tt, in degrees of reading.

   .. list-table:: Reading change from 1.62 V to 1.98 V at tt, codes 16
      :header-rows: 1
      :widths: 18 9 9 9 55

      * - Block
        - -40 C
        - 25 C
        - 125 C
        - Figure that shows it
      * - OTA
        - +0.241
        - +0.191
        - +0.182
        - VA - VB from 71.0 to 27.2 uV at -40 C, 48.4 to 13.7 uV at 25 C
          and 29.8 to -3.3 uV at 125 C. The core current (VDB - VE)
          follows it, 21.092 to 21.114 mV at -40 C.
      * - Output mirror
        - -0.012
        - 0.000
        - +0.011
        - (VTAP - VFOOT) / (VDB - VE) from 10.0034 to 10.0029 at -40 C and
          9.99861 to 9.99889 at 125 C. The transfer bench reads an
          output-to-B ratio of 4.0002 at both supplies at 25 C.
      * - Core dVBE
        - 0.000
        - +0.001
        - +0.001
        - 42.254, 54.103 and 72.456 mV at both supplies.
      * - Offset DAC
        - +0.001
        - 0.000
        - 0.000
        - Net foot voltage at code 16 moved by 1.6 uV at -40 C. The step
          went from 1.882 to 1.887 mV at -40 C and from 1.889 to 1.893 mV
          at 25 C.
      * - Output buffer
        - -0.001
        - -0.001
        - -0.002
        - VOUT - TAP from 8.1 to 7.0 uV, 8.3 to 6.6 uV and 10.3 to 6.2 uV.
      * - Reading
        - 0.230
        - 0.190
        - 0.192
        - VOUT, the sum of the rows within 0.001 C.

   The OTA's share was 0.249, 0.194 and 0.179 C at slow_cold and 0.231,
   0.185 and 0.192 C at fast_hot, and every other block stayed within
   0.019 C at both corners. VG follows VDD over the whole 0.36 V, while node A
   moves by 21 uV, so the common-mode rejection plays no part here. The OTA
   was then run alone, its input servoed to hold VG at VDD less the
   mirror's VSG, and gave the same VA - VB. With ideal current sources in
   place of its bias devices the change split in two. The output device xo
   saw its drain follow VG, and its output conductance (gm / gds near 170)
   moved the input by 30 uV at -40 C. The tail's NB copy saw its drain follow
   VDD as well, so the tail rose 4.8 % against 2.7 % for xop, which rises
   with I_B alone, and that added about 14 uV. Attempts:

   1. xo cascoded by a regular-VT nfet (W = 200, L = 1) and the tail's NB
      copy by an lvt nfet, both on a gate line CB that a local diode holds at
      NB. xo went from 30 to 33 fingers to balance D2 and D1 with its drain
      near 0.2 V. The OTA alone moved by 6.4 uV at worst (slow_cold, -40 C).
      The trim bench gives supply_shift of 0.037, 0.038 and 0.038 C at tt,
      slow_cold and fast_hot, and error_after_trim of 0.37, 0.47 and
      0.49 C, with codes 15 and 18 at each. The untrimmed reading at tt now
      moves by 0.019, 0.023 and 0.034 C at -40, 25 and 125 C, and the
      output mirror's -0.012 and +0.011 C are about half of it. The loop
      bench gives an OTA gain of 108.3, 106.8 and 105.6 dB, read at 10 mHz
      because the dominant pole now lies below 10 Hz, a CMRR of 112.3, 95.7
      and 96.9 dB, and a loop margin of 67.0, 70.7 and 60.8 degrees. The
      cascode keeps 0.19 V at slow_cold. The buffer margin is 74.8, 80.1 and
      66.3 degrees. At tt the untrimmed error is 0.55 C, the worst of 40
      mismatch samples 7.46 C, the reference margin 65.8 degrees with a
      1.891 mV step, the spans -7.27 / +6.81 % and -15.12 / +14.18 C, the
      supply current 47.2 uA (the CB line adds one I_B), and the settling
      32.9 us and 1002.3 us. The added devices can change which mismatch
      draw each device takes, so these samples need not be those of earlier
      runs. At the crossings of ss, -40 C with low resistors and of ff,
      125 C at 1.62 V, the loop margin is 66.7 and 61.1 degrees and the
      CMRR 92.9 and 93.0 dB, and the cascode keeps 0.15 V at the first.

1.14 Reading swung 91 C under 100 kHz ripple
   30 mV at 100 kHz on VDD swung the reading by 91 C peak to peak and moved
   its mean by -0.18 C, and the transfer from VDD peaked at 1995 C/V near
   200 kHz at tt (ripple bench). The OTA's nfet output stage and its Miller
   capacitor tied VG to VSS above a few kHz, so every mirror unit's VSG
   carried the ripple. The second stage is now a pfet on VDD with the Miller
   capacitor across it, fed by a folded first stage into a pfet mirror on VDD
   (plan change P11).

1.15 Uncascoded output sink
   In the first cut of the new second stage the nfet sink's output
   conductance held the first stage's output 1.16 % away from VDD, and VG
   moved by 17.6 mV/V at 1 MHz. The sink is now cascoded on CB.

1.16 Sink copied from I_B
   I_B rises by about 6 % per volt of VDD, and a sink copied from it passed
   that to VG above the loop's crossover, which left the largest remaining
   term. The sink now runs from its own line NO, fed through a cascoded PB
   copy, with 20 pF to VSS.

1.17 Slow sink filter stopped the start-up
   20 pF fed with 0.1 x I_B, a pole near 20 kHz, gave the best ripple figure
   (0.88 C/V at 100 kHz on the OTA's own share) but the 10 us ramp took
   128 us at tt. When the mirror output rose, the Miller capacitor kicked VG
   up before the sink had any bias to pull it back. NO is now fed with
   1 x I_B, which charges it within the supply ramp.

1.18 Folding sinks slowed the bias
   With the folding sinks' 14 pF of gate on NB, the 10 us ramp settled in
   58.9 us at slow_cold. The sinks now sit on a local line NF fed with
   4 x I_B, which gives 41.6 us, and CB carries 5 pF to hold the cascode
   gates where NB no longer has that capacitance.

1.19 Core dead at 105 C in a mismatch sample
   In slow_cold mismatch sample 15 the trim reading at 105 C found a DC
   solution with the core off: VG at 1.59 V, X at 1.44 V with the start-up
   asserted, and the OTA's first stage holding X2 at 0.05 V, so xo, far
   stronger than the start-up's pull-down xsd, held VG at VDD. The old output
   stage pulled up with a current source that xsd could override. While X is
   high, an inverter now switches a 4 x I_B source onto X2, more than the
   first stage can sink, which turns xo off; the same sample's reading then
   has 34.5 mV across R1's common half. A switch straight to VDD also
   worked, but it charged the Miller capacitor to VDD and the 10 us ramp
   then took 54.3 us at slow_cold, against 46.9 us with the source.

1.20 Bias start late after a power-down
   After 1 ms off at slow_cold NB keeps 0.34 V (0.39 V after 200 us), and
   the next ramp lifts it to about 0.52 V, where the beta multiplier's
   start-up device xsn still holds S low. The bias then starts about 13 us
   after the ramp's start, against about 9 us from a discharged channel,
   and the core follows it within 1 us. The start-up is not changed: its
   trip point would have to move at every corner with NB in operation
   between 0.6 V and 0.8 V. The settle timer (3.7) covers the later start.

2. Trim network and reference leg
=================================

2.1 Slope code 31 jumped to 0.90 V
   The tap tree took tap 31 from a node that nothing drove. Tap 31 is now DO.

2.2 Reference loop 55.6 degrees
   The distributed capacitance of R_Z (about 29 fF a unit over 135 units)
   puts a pole near 300 kHz to 400 kHz. The amplifier tail was cut to about
   70 nA and 3.2 pF of MIM capacitance was added from PZ to VDD, giving
   66 degrees at tt.

2.3 Foot node 0.204 V at slow_cold
   Eleven foot units left no margin at OFFSET = 0. The foot is 12 units and
   R_base lost one unit, so G is still 11.0 and the foot sits at 0.225 V.

2.4 Narrow PTAT devices
   W = 0.42 to 0.6 pfets on VG carried two to three times their scaled current,
   and the ratio moved by 4 % over corners. Each PTAT half is now four W = 1
   devices in series.

2.5 PZ slow at power-up
   PZ rises with VDD on about 19 pF of gate and the 70 nA amplifier pulls it
   down at about 10 mV/us, so the 10 us ramp settled at 67 us at slow_cold
   and 85 us at fast_hot. A start-up device now pulls PZ down while the leg
   carries no current. At about 15 uA it overshot to 0.31 V and the amplifier
   needed 40 us to pull PZ back (60.8 us at tt). At about 1 uA (W = 0.42,
   L = 16) Z follows through R_Z and the channel settles at 29.5 us at tt.

2.6 Offset step followed the resistor corner
   The reference bench read 1.826 mV at ss, -40 C, 1.62 V with low
   resistors and 1.967 mV at ff with high resistors. The CTAT half tracked
   its reference-leg unit to 0.25 % at both, but the PTAT half's current
   against the mirror unit moved from 0.02279 to 0.02099 and 0.02450, which
   accounts for the whole drift. Attempts:

   1. A bank of 44 W = 1 stacks fed by a plain copy of a mirror unit through
      a plain nfet mirror: 1.905 mV and 1.934 mV, the nfet mirror 1.3 % low
      with only 0.38 V across it at ss, -40 C.
   2. lvt stacks, the copy cascoded from a replica of PC: the nfet mirror
      then read 2.7 % high.
   3. The same with a cascoded nfet pair: 1.8951 mV to 1.8983 mV, flat over
      the corners, but m rose to +0.12, because the old stack's ratio had
      fallen 9 % over temperature and hidden an excess of PTAT current.
   4. A bank of 51 units and a reference leg of 57 units instead of 64,
      kept: 1.889 mV to 1.892 mV at every corner and crossing, m within
      -0.017 and +0.015.

2.7 Mid-scale sink slow to charge
   With the filter resistor shorted after the start-up (3.7), the 10 us ramp
   at ss, 75 C, 1.62 V, high R and C still settled in 53.5 us: DO fell by
   22 mV from 26 us to 46 us while SD charged. One DAC unit of 59 nA fed
   the sink's diode, against 3.6 pF of gate on SD, so SD took about 40 us
   to reach its level. Four units now feed a diode of four units, with the
   same sixteen copies, and the same ramp settles in 27.9 us.

3. Output buffer
================

3.1 Margin lost to the source resistance
   With the pair's n-well on its common source, the gate-to-well capacitance
   coupled the tail node into IN through the tap tree, and the margin fell to
   63 degrees. The well is on VDD, giving 74 degrees.

3.2 Error of -0.54 mV at ff, 125 C, 0.42 V
   The W = 2, L = 20 load mirror left the pair 0.18 V. It is now W = 4.

3.3 Fingered current copies
   One W = 16 device or W = 16 with nf = 8 copies 5.7 uA or 7.1 uA of 8 uA
   without the kit's set-up. The buffer uses eight separate W = 2 units.

3.4 Filter in the buffer's PB line stopped the start-up
   An RC filter on the buffer's own copy of PB (two W=0.42 L=20 nfets with
   their gates on VDD, about 0.6 MOhm, and 10 pF to VDD) was tried against
   the beta multiplier's noise. The 10 us ramp then took 70.8 us at tt,
   because the filtered line started at VDD, where body effect held the
   nfets off, and at slow_cold the transient's first operating point failed
   with the node floating at VDD = 0. It was removed, and PB itself carries
   20 pF of MOS capacitance to VDD in the bias block (plan change P13).

3.5 Input filter alone left 0.135 C rms
   The 58 pF input filter alone brought the noise only to 0.135 C at tt.
   Per-device noise showed the beta multiplier's noise on PB reaching VOUT
   through the buffer's current sources, outside the filter's reach. The
   PB capacitance removed it.

3.6 64 pF filter too slow at slow_cold
   A 64 pF input filter gave 47.6 us of start-up settling at slow_cold
   against the 45 us aimed at. 58 pF gives 40.7 us, with fast_hot noise at
   0.132 C rms.

3.7 Filter tail after every start-up
   At ss, high R and C, 1.62 V the 10 us ramp from a discharged channel
   settled in 52.0 us at 25 C, 60.8 us at 75 C and 69.2 us at 125 C, and at
   slow_cold a ramp after 1 ms off settled in 57.6 us. The core loop had
   settled 20 us to 25 us after the ramp's start in every case. The rest was
   the 58 pF input filter recovering from 100 C to 190 C below its final
   reading through the string below the tap, a time constant of 4.6 us at
   slow_cold and about 7 us at ss, 75 C. The tap tree's five gates are only
   4 kOhm to 16 kOhm of that path, so wider gates would not have helped, and
   a smaller capacitor breaks the noise row at fast_hot. The pole is now
   R_F, 240 kOhm of res_high_po at tt, ahead of 12.8 pF, and a settle timer
   in the OTA shorts R_F while the core start-up is asserted and for 9 us
   to 34 us after it (plan change P16). The delay is shortest at fast_hot,
   where the start-up asserts partway up the ramp and charges the timer only
   to about 1.36 V. The tap then follows the string
   within about 1 us, and the slowest crossing, ss at 125 C, settles in
   40.5 us. At ff, 125 C, 1.62 V the ramp now settles in 37.1 us against
   30.2 us before, because the reading follows DO, which overshoots by
   9 mV and decays as I_B settles through PB's 20 pF.

4. Benches
==========

4.1 Device currents saved during a temperature sweep
   Saving ``@m...[id]`` vectors sent every point of ``.dc TEMP`` through gmin
   stepping and moved VOUT by 0.6 mV. The transfer bench now reads device
   currents only after single-point runs.

4.2 KLU aborts ngspice
   With the KLU solver, repeated operating points after ``alter`` ended in a
   heap-corruption abort. KLU is not used.

4.3 Every temperature point restarts
   Under the kit's set-up each point of a ``.dc TEMP`` sweep of the channel
   starts with gmin stepping, about 3 s a point, where the same sweep without
   it reuses the previous point. Raising the iteration limits made each point
   slower, and nodesets did not avoid the stepping. Temperature sweeps use
   15 C steps to keep CI inside its time.

4.4 Start-up read against a value that was not final
   The first start-up bench ran 100 us with both codes at 16, where the DAC
   and the sink both follow PZ and hide its settling, and PZ had not arrived
   by 100 us. The bench now runs 250 us with OFFSET = 24, which puts eight net
   DAC steps on the output.

4.5 Span bench abort
   The first span bench stopped with a heap-corruption abort. It stopped after
   the readings vector, which had the name of the node ``vout``, was renamed
   and an empty list variable was removed.

4.6 CI over its 30 minute target
   The full run of ``bash .ci/run`` took 31 minutes with the first cut and
   38 minutes after the OTA change of 1.10, on 8 cores. Most of it was the
   trim bench's 43 runs, each sweep point paying for gmin stepping (4.3). A
   mismatch sample now takes only its trim readings and the two yield points
   (about 50 s instead of about 200 s), and the two sign-off configurations
   run side by side. The sign-off run of 88215d7 still took 50 minutes: the
   channel's spec group 33.6 minutes and its faults 16.3 minutes, of which
   the halved buffer Miller capacitor took 16.2 minutes over its three
   corners. The loop, buffer, reference and transfer benches, and the core's
   own bench, held the real top and its probed copy in one matrix. Run one
   at a time, an operating point of such a deck took about twice as long as
   the channel alone (11316 against 5683 equations), and every AC run and
   every temperature point solves its own operating point. These benches now
   simulate the probed copy alone, and ``tests/copy.test`` checks the copy
   against the top without a simulation. Their CPU time fell by about half
   at each corner (the buffer bench at fast_hot from 9.2 to 2.9 minutes).
   Every phase margin agreed to its printed 0.01 degrees, every other figure
   within 0.0001 C, 0.0001 dB, 0.01 kHz and 0.00001 in ratio, and the
   headroom figures rose by 30 uV to 70 uV because the 1 Ohm supply resistor
   now carries one channel's current. ``make test`` has not been rerun since,
   so this is still open.

4.7 Device probes inside the core
   The transfer bench read the mirror currents from device parameters inside
   the core, which an extracted core renames. It now reads the currents from
   0 V sources in the core's ports in the probed copy of the top. With two
   channels in one matrix, each point of the transfer sweep took about 25 s
   instead of 3 s, and powering the copy down for the sweep did not help
   (8.0 and 8.3 minutes at tt). The bench runs at tt only, so the cost was
   accepted.

4.8 Yield row voided by samples that all agree
   Sample runs that printed only the 0/1 figure ``within_2p5`` were refused,
   because all 40 gave 1 and nothing showed that mismatch acts. Every run of
   the trim bench also prints ``end_error_c``, the larger error at -40 C and
   125 C at 1.62 V.

4.9 Supply current read about the bare junction
   The idd bench took its window about the junction, while OFFSET = 31 puts
   a live channel 14.2 C above it, so the check sat 0.8 C from refusing a
   live channel and passed a dead reference leg. The window is now taken
   about the junction plus fifteen steps.

4.10 A test file that stopped counted as passed
   In a clean clone the gradient tests could not open their input, because
   ``.gitignore`` drops every ``*.ext`` file and the input was never
   committed, and ``tests/all.tcl`` still printed 58 passed, 0 failed. The
   runner now counts a test file that stops with an error as a failure, and
   the gradient tests build their synthetic layout text themselves.

4.11 Source stepping found a second operating point
   Setting ``gminsteps=0``, so that each temperature point is solved by
   source stepping instead of gmin stepping, cut the model bench's time by
   about a third, and a lone operating point matched the usual one within
   20 nV at all three corners. In the model bench's sequence of code and
   supply changes at tt, though, it settled at 1.01 V instead of 0.60 V with
   1.7 times the core current, which the 5 mV core check does not refuse.
   The option was dropped, and every bench keeps the kit's gmin stepping.

4.12 Ripple figures read from a closed plot
   The ripple bench's first run printed no mean shift, because the quiet
   reading was a vector of the operating-point plot, which the transient had
   replaced. The quiet VOUT is now kept as a variable.

4.13 Noise analysis saved nothing
   The first noise bench had no AC value on its input source, and its
   ``save`` line left the noise vectors out, so ngspice ran no noise
   analysis and printed no density. The source has ``ac 1`` and the bench
   saves everything.

4.14 Trim averaging read its own gain
   ``samples_needed`` first returned 1 sample for any noise, because
   ``dict with`` over the settings overwrote a local named gain with the
   2 mV/K output gain. The local was renamed, and the unit tests check the
   counts at 0.1, 0.15, 0.2 and 0.216 C rms.

4.15 Loop bench read a removed node
   After the OTA's second stage moved to VDD, the loop bench's cascode
   headroom read node y, which no longer exists. It now reads the smaller
   of the two cascode voltages at the first stage's output.

4.16 False operating points in the trim sweeps
   At fast_hot the trim bench's sweep at 1.98 V settled at every
   temperature where A and B were equal but the core carried up to 70 %
   more than its PTAT current, and its sweep at 1.8 V had one point at 95 C
   where the core was right and VOUT 71 C low. Both followed gmin stepping
   that had failed and been completed by true gmin stepping, and a fresh
   sweep of the same pins in a new process was right at every point. A
   point is now taken for false when the voltage across R1's common half per
   kelvin leaves the trim readings' value by 3 %, or when VOUT over that
   voltage leaves its sweep's median by 2 %. The sweep is then reset and run
   downwards from a fresh operating point, then point by point, and the
   bench fails if a point stays off. The same sweep upwards after a reset
   gave the same false point at 95 C.

4.17 Every operating point stepped
   Each operating point of the channel cost 1500 to 2800 iterations of
   dynamic gmin stepping, 15 s to 30 s, and under the kit's set-up each
   point of a ``.dc TEMP`` sweep starts afresh, so the trim bench took about
   13 minutes a corner. With gmin and source stepping and the transient
   fallback off (``optran 1 0 0 0 0 0``), the direct iteration from
   ngspice's own start diverged within its 100 iterations: the output mirror
   units' source nodes in the extracted core reached 1.9 MV and the OTA's
   first stage and the trim network's PTAT stacks followed (tt, no
   mismatch). No node lacks a DC path. The direct solution converges only
   from close by: exact values of the top nets and the OTA's X1 and X2
   converged in 23 iterations, but 30 mV of random error on those nets, or
   2 mV between A and DB, fell back to stepping, and 30 mV on every net of
   the same set at fast_hot failed the same way. Where it failed from 30 mV,
   the last iterations swung the reference amplifier's 70 nA tail stack
   (its inner nodes between -6 V and 28 V) and its diode node. One tail
   device of W = 0.42, L = 20 in place of the stack of six kept the
   iteration from converging at tt and failed every step at slow_cold
   (304 s, then a failed transient fallback), so the stack stays. Raising
   the iteration limits, spice3 gmin steps from 2 to 16 and source stepping
   alone changed nothing (1472 to 1788 iterations at tt). Starting guesses
   on 28 nets (the top nets, the OTA's inner nets, the reference leg's and
   the trim network's bias nets) converged from 5 mV of error on every
   seed tried, so they are given by formula in temperature and supply in
   ``benches/channel_guess.inc``, and the Tcl benches move them from the
   points already solved to each new point through ``alterparam`` and
   ``reset``, which keep the mismatch draw. The trim bench's 38 points at
   fast_hot then took 2.3 minutes with none stepping, the model bench at tt
   1.5 minutes against 9.1 minutes, and the untrimmed transfer 46 s.

4.19 A point's reading depended on its guess
   Under the header's ``reltol`` of 1e-4 a solved point can lie up to
   30 uV (0.015 C) from the solution, depending on where the iteration
   started. At fast_hot, -40 C, 1.62 V, codes 15 and 18, VOUT was
   0.46736979 V after the sweep down from 125 C, 0.46733996 V from a guess
   at that point alone, and 0.46733979 V at ``reltol`` 1e-7, and the error
   after trim read 0.535 C instead of 0.520 C. The Tcl benches solve every
   point at 1e-5, which gave 0.46733980 V on the same path and about 3 uV of
   spread between guesses elsewhere, and adds about 0.2 s a point. Readings of the model bench at tt differ from the stepped ones
   within 2 uV except one point at 125 C, 19 uV.

4.18 A loop variable hid the deck's temperature
   The transfer bench's first loop over temperature named its variable
   ``temp``, which replaced ngspice's own variable of that name, and
   ``option temp`` then refused it. The loop variable is ``celsius``. Its
   results were kept in vectors made before the first analysis, because a
   vector made later belongs to one operating point's plot and is gone
   after the next.

4.20 The transient fallback passed an unsettled point
   With gmin stepping off (``gminsteps=0 srcsteps=20``), the noise deck at
   fast_hot failed source stepping and fell back to ngspice's 10 us
   pseudo-transient, which returned VOUT 0.738 V (29.2 C low) with Z 60 mV
   above A, and its noise integral of 0.126 C rms would have passed the
   row. Every run now sets ``optran 1 1 1 0 0 0``, which turns that
   fallback into an error, and the same deck then stops. A 1 ms
   pseudo-transient (``optran 1 1 1 1u 1m 0``) settled every node within
   0.11 mV of the stepped point, but the noise run on it read 28.9 uV/rtHz
   at 1 Hz against 39.8 uV/rtHz, so it is not used. The trim bench's false
   point at 1.8 V and 95 C (note 4.16) did not come back at fast_hot with
   codes 15 and 18, neither in a plain ``.dc TEMP`` sweep nor in the trim
   bench of commit cdbd94f, both +0.32 C there. In the plain sweep the
   80 C, 95 C and 110 C points failed both gmin steppings and were reached
   by source stepping alone, which once found a second operating point
   (note 4.11). No transient was run from that point, because it did not
   appear.

4.21 The start-up fault was aimed at a ramp
   The planted fault that removes the core start-up could never fail the
   1 ms ramp row, because the ramp starts the core through displacement
   currents. From a dead core at a held supply (VG 30 mV below VDD, X2 at
   0.05 V, A, DB and E at 0 V, then released) the core without its
   start-up stays dead at slow_cold (reading -250 C after 150 us) and
   starts by leakage after about 230 us at fast_hot and 130 us at ss, high
   R, 105 C, 1.62 V, where the leakage leaves A about 19 mV above DB and
   the OTA slowly pulls VG down. The dead-release bench starts there and
   the fault is aimed at its row. With the start-up the reading overshoots
   by 39 C at slow_cold near 17 us, because the start-up pulls VG to
   0.19 V, below its settled 0.35 V, before the loop takes over.

4.22 A mismatch sample that no stepping reached
   In fast_hot mismatch sample 7 (A 0.79 mV below DB, 7.1 C high before
   trim) the trim bench's first point at 25 C and 1.98 V failed from the
   formula's guess at ``reltol`` 1e-5: dynamic and true gmin stepping and
   source stepping all failed, and the run ended with an error. The point
   exists, and source stepping reaches it at 1e-4 without the pins'
   alters. The Tcl benches now solve such a point once more from the end of
   a 1 ms pseudo-transient, by the usual iteration from that state, and take
   only that converged point: 0.61046581 V there, against 0.61049383 V at
   the end of the pseudo-transient and 0.61046581 V by source stepping. The
   samples run in CI are those at slow_cold and tt, where 10 of 40 samples
   stepped on their first point and none failed.

4.23 The transfer bench's supply points lost their temperature
   The first cut of the transfer bench's supply points set the guesses for
   25 C and then reset the circuit, which returned it to the deck's
   temperature, so at slow_cold and fast_hot the two ratios came from -40 C
   and 125 C. The temperature is set again after the reset and checked
   against the junction probe. The ratios are printed only, and CI runs the
   bench at tt alone.

4.24 A dead channel gave no value
   The first dead-release bench stopped with an error when the final
   reading missed the start-up bench's window, and signoff then took the
   planted fault that removes the core start-up for a run that gave no
   value, not for a failed row. A final reading outside the window now
   gives the whole 150 us run as the settling time, and the fault fails the
   row at every corner.

4.25 Two points at one temperature gave infinite guesses
   The model bench at slow_cold solves its corner point at -40 C and then
   the untrimmed line from -40 C, so the line through the two nearest points
   of one group divided by zero. ngspice refused the infinite parameters and
   the pipe waited for it. The line now takes the nearest point at another
   temperature, a group with one temperature moves along the design's
   drifts (``tests/pipe.test``), and the pipe stops on a refused parameter.

4.26 The start-up bench never started a running channel again
   The start-up bench ramped every case from a discharged channel, and the
   crossings at 1.62 V reached ss only at -40 C with low R and at 125 C, so
   the misses at ss from 25 C up and after a power-down at slow_cold (3.7)
   were not run. The bench now also powers the running channel down in
   10 us, leaves it off for 1 ms and ramps it again, and gives the later of
   the two settling times. The crossings gain ss at 25 C and 75 C.

5. Layout
=========

5.1 Contacts clashed where guard rings abut
   Magic's DRC flagged mcon.2 and met1.2 where the generators' own contact
   rows met at the shared corners of abutting rings. The generators' ring
   contacts are off, and the script draws one contact and metal1 strip per
   ring line.

5.2 Labels moved onto contacts
   Magic moved the VDD, VSS and A labels onto the contact layer, where LVS
   did not find them. The labels sit beside the contacts.

5.3 Magic exits with 0 after a script error
   ``make layout`` therefore checks that the GDS was written instead of
   trusting the exit status.

5.4 Mirror gates open after the two-row redraw
   The first build of the cross-coupled mirror failed LVS with the gates of
   all twelve active units unconnected. In the flipped lower row the gate
   strap started on the wrong side of the gate pad. The strap now starts on
   the side that faces the bus channel in both rows.

6. Model
========

6.1 Straight line missed by 0.24 C
   The first model bench fitted the untrimmed line by least squares through
   -40 C, 25 C and 125 C. The channel's reading bows by about 0.3 C between
   the ends, so the model read 0.20 C to 0.24 C high at 25 C and up to
   0.19 C low at -40 C at tt, against the 0.3 C limit. The model now carries
   a square term about 298.15 K, fitted exactly with the line through the
   same three temperatures, and agrees within 0.065 C to 0.070 C at the three
   corners.

6.2 Parameter outside its range
   During the source-stepping trial (4.11) the extracted DAC shape came out
   at 13, outside the model's declared range of -1 to 1. OpenVAF refused the
   instance, and ngspice reported only a missing output vector. With gmin
   stepping restored the shape reads -0.015. A parameter out of range still
   stops the bench, because the model then gives no output.

6.3 Model row lookup matched by pattern
   The first model bench with points at 0 C and 70 C stopped with no model
   row at 0 C, because ``lsearch -real`` without ``-exact`` matches by
   pattern and "0" did not match "0.0000000000e+00". The lookup is exact.

6.4 Per-device noise table short by half
   The first table of noise by device covered only 16.7 of 41.9 uV/rtHz at
   1 Hz. MOS sources are named with dots and pnp and resistor sources with
   underscores, so the parser missed the pnp units, which carry most of the
   1/f noise. It now finds each device by its name prefix, and the sources
   add up to the total.
