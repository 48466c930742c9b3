.. ============================================================================
.. design_review.rst   review findings and the runs that cover them
.. ============================================================================

================================
gorse-probe design review record
================================

1. Findings on the plan
=======================

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan. Each finding below names the failing case, its
severity, the fix as built in the schematic, and the run or test that covers
it. A finding whose cover needs a part that is not built yet says so, and that
part stands on the pending list in ``signoff/pending``.

.. list-table:: Findings R1 to R17
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R1
     - An 8 uA DAC with a 6.2 kOhm foot left the mid-scale sink at 22 mV to
       62 mV, so the sink lost up to 36 % and the down span read -10.4 C.
     - serious
     - The foot resistor is 12 resistor units (32.4 kOhm) and I_U is about
       58 nA. The foot sits at 0.225 V at OFFSET = 0, ss, -40 C, 1.62 V with
       high or low resistors (block bench of the trim network).
     - ``offset_span_down`` at every corner; foot node in the trim network's
       crossing run.
   * - R2
     - An offset step copied from the beta multiplier moves as T^1.35 and by
       15 % over corners.
     - serious
     - I_U is the sum of a VEB1 / R_Z part (gate line PZ from the reference
       leg in ``probe_bias``) and a dVBE / R1 part (pfets on VG). The
       reference bench prints m at both temperature ends.
     - ``span`` rows at every corner, the ``reference`` bench's m and
       I_U * R1, and ``error_after_trim``.
   * - R3
     - A sequential solve of the two codes left 2.09 C before any DAC
       residue.
     - serious
     - ``trim/trim.tcl`` scores all 1024 code pairs by their peak predicted
       error from -40 C to 125 C, with the DAC shape as an input.
     - ``tests/trim.test`` (known answers, both DAC shape ends, both reading
       orders) and ``error_after_trim``.
   * - R4
     - An uncascoded output mirror, with DO swinging +-0.32 V against DB,
       gave +5 C untrimmed at 125 C.
     - serious
     - Every mirror unit has a pfet_01v8_lvt cascode on PC.
     - ``transfer_typical``, and the ``transfer`` bench's output-to-branch-B
       ratio at -40 C and 125 C.
   * - R5
     - Weak-inversion mirror units would need 6,000 um^2 and put 90 pF on VG.
     - serious
     - Mirror units are W=14 L=10 (gm/I near 10.8 /V). The OTA's second
       stage carries 8 x I_B.
     - ``phase_margin_loop`` at every corner and ``supply_current``.
   * - R6
     - A start-up bench that judged settling against its own final value
       passed a dead channel.
     - serious
     - ``startup`` and ``startup_slow`` print ``settle_us`` only when the
       final reading lies within 15 C of the junction, and ``idd`` refuses a
       dead channel the same way.
     - Fault ``core_startup_removed``. In this design the core starts without
       its start-up, so that fault is not caught; it stays on the pending
       list with the analysis in ``doc/failures.rst``.
   * - R7
     - Parallel Q2 units under a 2 C gradient shift the reading by 0.31 C to
       0.36 C.
     - serious
     - Each Q2 unit has its own emitter leg of 32 resistor units (half of R1).
     - ``gradient_shift`` on the extracted core (``gradient`` bench, which
       also prints each Q2 unit's current share) and the layout fault
       ``q1_at_corner``.
   * - R8
     - An lvt pair at a typical threshold left 0.05 V to 0.18 V for the tail
       at ss, -40 C.
     - serious
     - The OTA pair is pfet_01v8_lvt W/L 60 with its n-well on its source,
       and the tail runs from its own wide diode.
     - ``loop`` bench's ``tail_vsd_v`` and ``pair_vsd_v`` at slow_cold and
       fast_hot.
   * - R9
     - The untrimmed budget missed the output mirror, pnp beta and the
       base-current difference.
     - minor
     - G is fitted from the simulated dVBE, and the resistor unit is 5.73 um
       wide. The OTA pair is 3000 um^2 a side in separate fingers, because
       the first cut's fingered pair took a single mismatch draw.
     - ``mismatch_before_trim`` over 40 samples at tt.
   * - R10
     - A DAC fault on bits 0 and 1 could not fail the span rows.
     - minor
     - The span bench reads codes 0, 15, 16, 17 and 31, and the planted fault
       exchanges bits 3 and 4.
     - Fault ``dac_bits_exchanged`` against ``offset_span_down``.
   * - R11
     - A gain set from nf (k/q) ln 8 put the untrimmed error at +2.4 C to
       +5.9 C.
     - serious
     - G = 11.0 from the string's unit counts, checked against the simulated
       dVBE (54.10 mV at 25 C).
     - ``transfer_typical`` and the ``transfer`` bench's ``dvbe_25_mv``.
   * - R12
     - A sink copied from NB followed only part of I_U and left -5.8 C to
       +3.7 C at the ends.
     - serious
     - The sink's nfet diode is fed by one DAC unit of the same PZ and VG
       halves, and 16 sink units mirror it.
     - ``transfer_typical`` at both ends and the ``span`` rows.
   * - R13
     - The output mirror ratio moved with supply, -5.3 C at 125 C.
     - serious
     - Cascoded units hold the ratio within 10 ppm from 1.62 V to 1.98 V at
       tt (front-end block bench).
     - ``transfer`` bench's ``ratio_1v62`` and ``ratio_1v98``, and
       ``error_after_trim`` at fast_hot.
   * - R14
     - pfet_01v8 VSG at ss, -40 C is 1.2 V to 1.4 V, so VG must reach 0.2 V.
     - serious
     - The OTA's output stage is an lvt nfet that pulls VG to 0.33 V at
       slow_cold, and the cascodes are lvt so that PC stays at 0.6 V there.
     - ``loop`` and ``reference`` at slow_cold; crossing runs.
   * - R15
     - At fast_hot node A falls to 0.52 V and the pair kept 0.02 V.
     - serious
     - The OTA load is a wide lvt nfet, so the pair keeps 0.30 V at fast_hot.
     - ``loop`` bench's headroom figures at fast_hot.
   * - R16
     - The OTA's gain and CMRR set the supply term, and the plan gave
       neither.
     - serious
     - The OTA's output device and its tail copy are cascoded (design
       failure note 1.13), because without the cascodes VG's swing with VDD
       moved the input by 44 uV and the reading by 0.23 C after trim. The
       loop bench now reads the gain at 10 mHz, below the lowered dominant
       pole: 108.3, 106.8 and 105.6 dB at tt, slow_cold and fast_hot, with a
       CMRR of 110.8, 95.5 and 99.6 dB, and the supply shift after trim is
       0.034 to 0.036 C (sign-off run of 865a337).
     - ``loop`` bench's ``ota_gain_db`` and ``ota_cmrr_db``, and
       ``supply_shift``.
   * - R17
     - The buffer's margin ignored the tap tree, up to 0.33 MOhm at ss,
       125 C, 1.62 V.
     - minor
     - Transmission gates are W=1, so the worst path is 113 kOhm there. The
       buffer pair's n-well is on VDD, which keeps 10 degrees of margin with
       that source.
     - ``phase_margin_buffer``, read through the real tree at slope codes 0,
       16 and 31.

2. Findings on the first cut
============================

After the first cut was built, its blocks, benches and documents were read
as at a design review, and one crossing bench was run. Each finding below
names the fix as built and the run or test that covers it.

.. list-table:: Findings R18 to R25
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R18
     - The loop bench drove the OTA leads at 1 V differential but 0.5 V
       common mode, so it printed 2 A_dm / A_cm, 6 dB high. Corrected, the
       OTA gave 105.9, 95.0 and 80.1 dB, and fast_hot missed 84 dB.
     - serious
     - Both runs use one amplitude, and ``benches/cmrr.tcl`` solves the two
       responses for A_dm and A_cm from the measured lead voltages. At
       fast_hot the first stage was unbalanced (D2 4 mV below D1 with the
       pair at 0.30 V), so the OTA's output device went from 32 to 30
       fingers. The CMRR is now 111.1, 95.7 and 93.9 dB.
     - ``tests/cmrr.test`` (a behavioural amplifier of 80 dB in a closed
       loop, a 2x error and a swapped sign fail it, missing and garbled
       input fail) and the ``loop`` bench's ``ota_cmrr_db`` at every corner
       and crossing.
   * - R19
     - The transfer bench read device currents inside the core, which an
       extracted core renames, so every such line would void the run.
     - serious
     - The probed copy of the top has 0 V sense sources in the core's DB
       and DO ports. The transfer and core benches read the output-to-B
       ratio there, and ``tests/copy.test`` checks that the copy holds the
       top's blocks, nets and wire loads.
       The layout labels e1 to e8, so benches find each Q2 unit by its
       emitter net.
     - ``transfer`` and ``core`` benches on the extracted core.
   * - R20
     - The offset step read 1.826 mV at ss, -40 C with low resistors and
       1.967 mV at ff with high resistors, 3.7 % each way from nominal.
     - serious
     - The PTAT half of each DAC unit was a W=1 stack on VG, whose current
       against the W=14 mirror unit moved by 8 % over the crossings. It is
       now a copy of one unit of a bank that sinks one mirror unit's
       current (plan change P9). The step reads 1.889 mV to 1.892 mV at the
       three corners and five crossings, and the nominal is 1.891 mV.
     - ``reference`` bench at every corner and crossing, ``span`` rows and
       ``error_after_trim``.
   * - R21
     - In a clean clone the spec group took 43 minutes, 25 of them in the
       trim bench's 43 runs, each sweep point paying for gmin stepping.
     - serious
     - A mismatch sample of the trim bench takes its two trim readings and
       the two yield points at 1.62 V (about 50 s), and the three nominal
       runs sweep 1.62 V, 1.8 V and 1.98 V in 15 C steps. The bench tells
       them apart by ``SIGNOFF_SEED``. The two sign-off configurations run
       side by side, the channel's on six cores and the core's on two.
     - CI time of ``make test``: 50 minutes in the sign-off run of 88215d7,
       so the 30-minute aim is missed and listed as ``ci_time`` in
       ``signoff/pending``.
   * - R22
     - The code pins stood at full level from t = 0, and a 15 C window
       passed a channel whose DAC reference leg never started.
     - minor
     - In the start-up and idd benches each code pin follows VDD through
       1 kOhm. The window is 1.5 C about the expected reading. A live
       channel read at most 0.63 C from its expected value at the locked
       corners (sign-off run of 88215d7) and 0.70 C at the crossings. A
       reference leg held dead read 2.5 C to 7.8 C from it (runs on the
       schematic core before plan change P9), and the benches refused it.
     - ``startup``, ``startup_slow`` and ``idd``; fault
       ``reference_startup_removed``.
   * - R23
     - A supply ramp drives current through the OTA's Miller capacitor
       into VG, about 3 C at the output while a 1.62 V/ms ramp lasts.
     - minor
     - None in the circuit. The datasheet gives the supply rejection from
       1 Hz to 1 MHz at each corner (record run of commit 865a337). At DC
       it is under 0.1 C/V since the OTA's cascodes, but it rises at 20 dB
       a decade to about 1500 C/V (VOUT/VDD of +9.7 dB) near the loop's
       crossover at 100 kHz, so ripple from a nearby power stage must be
       filtered or averaged. The case's estimate was low.
     - Datasheet, section 8; ``benches/records/supply_rejection.sp``.
   * - R24
     - The common centroid cancels a gradient only to first order, and Q1
       at a corner moves the reading by -7.5 C.
     - minor
     - The gradient bench applies 2 C between the array's outer edges along
       x, y and both diagonals and prints each Q2 unit's share. On the
       extracted core it gives 0.029 C along x or y and 0.015 C along a
       diagonal, and 7.56 C with Q1 at a corner.
     - ``gradient_shift`` and the fault ``q1_at_corner``.
   * - R25
     - The resistors take about 0.31 mm^2 against 0.03 mm^2 for the rest.
     - minor
     - No change. The drawn core is 113,520 um^2, most of it the emitter
       legs. The datasheet gives each block's device area from its
       schematic (``make area``) beside the core's drawn area.
     - Datasheet, section 9.

3. Cases from the second review
===============================

Two further cases were worked from the plan and the specification by reading.
Both held for the plan.

.. list-table:: Second-review cases
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - C1
     - No planned run paired slow transistors with low resistors, where the
       beta-multiplier current rises about 1.8 times and PC would fall to
       about 0.04 V with pfet_01v8 cascodes.
     - serious
     - The cascodes are pfet_01v8_lvt, so PC is 0.60 V at ss, -40 C,
       1.62 V, low resistors, with 0.23 V across each mirror unit (its
       Vdsat is 0.13 V) and 0.20 V across the beta-multiplier units.
     - Crossing run ``ss_cold_lowres`` (``make crossings``) with the
       extracted core: loop margin 67.6 degrees, tail VSD 0.228 V, OTA gain
       80.6 dB, buffer margin 72.7 degrees, offset span -15.05 C and
       +14.12 C, start-up 32.3 us (README section 3).
   * - C2
     - A model compared only at the corner's own temperature, supply and
       codes 16 passes with a reversed OFFSET sign or no supply term.
     - serious
     - Built. ``benches/model.tcl`` extracts the parameters at codes 16,
       SLOPE = 20 and OFFSET = 20, then compares model and transistors at
       -40 C, 25 C and 125 C, at 1.62 V and 1.98 V, at the pairs (10, 26)
       and (23, 5), whose OFFSET3 equals OFFSET4. It reads 0.065, 0.064 and
       0.066 C at tt, slow_cold and fast_hot, and the model's offset sign
       reversed reads 20.8 C and the DAC's bits 3 and 4 exchanged 7.65 C
       at every corner (sign-off run of 865a337).
     - ``model_agreement`` and the faults ``model_offset_reversed`` and
       ``dac_bits_exchanged_model``.

4. Review of the plan changes
=============================

The changes in ``doc/plan_changes.rst`` were reviewed by a reviewer who read
only the specification, the plan and those changes, and who ran short
single-block decks under the kit's ngspice set-up. Three faults were shown,
none of which fails a binding row in the reviewer's cases. No fault was shown
in P2 to P6. The reviewer did not check the phase margins, P4's start-up
dynamics, the OTA's gain and CMRR, or the DAC's VG-side ratio over corners.

.. list-table:: Findings on the changes
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - V1
     - With one mirror unit a branch and the cascode well on VDD, the mirror
       keeps 0.156 V against a Vdsat of 0.154 V at slow_cold, and the
       output-to-branch ratio moves 0.18 % while DO sits 0.27 V below A,
       against the plan's 0.05 %.
     - minor
     - No change yet. The built branches have two units each at I_P / 2,
       which the reviewer notes leaves more margin, and the transfer bench
       reads the ratio at 4.0018 at -40 C and 3.9994 at 125 C at slow_cold
       (0.06 %). PC fed from a PTAT copy instead of I_B is the proposed fix.
     - ``transfer`` bench ratios at every corner; ``error_after_trim``.
   * - V2
     - The planted fault that removes the core start-up cannot fail at any
       corner, because VA - VB = nf VT ln 8 - I R1 stays positive for every
       current below I_P, so leakage alone starts the core.
     - minor
     - The core start-up and its fault stay, and the fault is a listed miss.
       The reference leg's start-up, which is needed, gets its own planted
       fault, ``reference_startup_removed``, against ``startup_settle``.
     - Faults ``core_startup_removed`` (pending) and
       ``reference_startup_removed``.
   * - V3
     - At 3 s a point, a trim bench of 38 points over 40 mismatch samples
       in one worker takes 76 min.
     - minor
     - The trim sweeps use seven temperatures a supply (23 points with the
       readings), and signoff runs the samples on every core.
     - CI time of ``make test``.

5. Review of plan changes P9 and P10
====================================

Plan changes P9 (the PTAT bank of the offset DAC) and P10 (the drawn core's
mirror row and dummies) were reviewed by a reviewer who read only the
specification, the plan and the list of plan changes, and who ran short
single-block decks with ideal stand-ins for the neighbouring blocks. Its
figures are review calculations. It did not check the amplifier loops, the
core's start-up time or the CTAT half at transistor level, and it estimated
mismatch by hand.

.. list-table:: Findings on P9 and P10
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - V4
     - The mirror row D O B O O A O O A O O B O D has coincident centroids
       but unequal second moments (A 2.25, B 20.25, output 12.25 pitch
       squared). The plan's gradient (2 C over the 19.6 um pnp array)
       extended along the row moves I_A / I_B by about -0.08 % and the
       reading by -0.22 C to -0.41 C (hand estimate), and the gradient bench
       heats only the pnp units.
     - serious
     - The mirror is two cross-coupled rows, O O A B O O over O O B A O O,
       with a dummy at each row end. A and B now have equal second moments
       along x and y (0.25 column and row pitch squared each). Along a
       diagonal they still differ by their cross term, 171 um^2 against
       3975 um^2 for the old row along x, which scales the estimate to about
       0.01 C to 0.02 C (hand estimate, not simulated).
     - ``tests/layout.test`` on the drawn table (coincident centroids, equal
       A and B moments; the old row fails it). The ``gradient`` bench heats
       only the pnp units, as the specification's row defines the gradient,
       so no simulation covers the mirror's share.
   * - V5
     - P9 leaves the bias of the PTAT copy's nfet mirror open. With a
       stacked-diode cascode at ss, -40 C, 1.62 V and low resistors, the
       copy's cascode keeps 0.011 V and the step falls 2.8 % (review deck).
     - minor
     - The nfet mirror is a self-cascoded pair, an lvt device of W=16 L=2
       over an nfet of W=16 L=8 on one gate, so its input sits one lvt VGS
       above ground. At ss, -40 C, 1.62 V with low resistors the reference bench reads
       0.236 V across the copy, 0.746 V across its cascode and 0.638 V across
       the sink, and 0.386 V, 0.699 V and 0.535 V at ff, 125 C, 1.62 V. The
       step is 1.889 mV at both.
     - ``reference`` bench, which prints ``copy_vsd_v``,
       ``copy_cascode_vsd_v`` and ``sink_vds_v``, and the span rows at
       ``ss_cold_lowres``.
   * - V6
     - The emitter legs sit in the core and the string in the trim block.
       A temperature difference between the two blocks shifts the reading
       by about 0.075 C per kelvin (hand estimate).
     - minor
     - No change in the circuit. The datasheet states it with the
       placement of the trim block beside the core.
     - Datasheet, section 10.

The reviewer found the rest of P9 sound: the step with ideal copies stays
within -0.41 % and +0.51 % over nine device and resistor combinations from
-40 C to 125 C, PT sits at 0.74 V at ss, -40 C, 1.62 V and at 1.05 V at ff,
125 C, 1.62 V, PT cannot rest high while the copy conducts, the mid-scale
sink's feed cancels the copy's error at code 16, and the copy adds 0.74 pF
to VG while the DAC gates leave it.


6. Review of the cascoded OTA output stage
==========================================

Plan change P5 was extended by cascodes on the OTA's output device and on
the tail's NB copy, from a local gate line CB (design failure note 1.13). A
reviewer who read only the specification, the plan and the changed P5 ran
the loop and start-up benches at the locked corners and at the crossings
ss_cold_lowres and ff_hot_low_supply, and short decks of its own for the
operating points, the CB line at power-up and the OTA alone. It found no
serious fault. It did not run the trim, mismatch, buffer or idd benches.

.. list-table:: Findings on the cascoded OTA
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - W1
     - The change stated VG at 0.35 V at its lowest, leaving the output
       cascode 0.19 V. At ss, -40 C, 1.62 V with low resistors VG is
       0.330 V and the cascode has 0.154 V (0.12 V above its saturation
       voltage, gain 107 dB).
     - minor
     - The schematic's comment states the crossing's figures. The OTA
       alone keeps more than 80 dB down to about 0.16 V at its output.
     - ``loop`` bench's ``cascode_vds_v`` (``make crossings``).
   * - W2
     - The tail's NB copy had only 21 mV above its saturation voltage at
       ff, 125 C, 1.62 V and 23 mV at fast_hot, with gm / gds near 13, and
       no bench printed it.
     - minor
     - The tail cascode is W = 16 instead of 4, which lowers its VGS. The
       loop bench prints ``tail_copy_margin_v``: 0.085 V at fast_hot,
       0.083 V at ff_hot_low_supply and 0.100 V at ss_cold_lowres. Margin
       60.4, 60.7 and 66.6 degrees, CMRR 99.6, 108.3 and 92.7 dB (bench runs
       of the commit after this review).
     - ``loop`` bench at every corner.
   * - W3
     - The CB line's diode takes one I_B, so the OTA draws about 12.3 uA
       against the plan's 12 uA budget.
     - minor
     - Stated in P5. The channel's supply current stays far inside the
       100 uA limit.
     - ``idd`` bench.

The reviewer found the rest sound: the pole at the cascode's source lies
near 100 MHz, far above the loop's 220 kHz crossover, the core start-up is
off in operation (24 fA at tt), CB follows NB within 25 mV on the 10 us
supply ramp, and the new devices add under 1 uV of input offset by hand.

The output stage that W1 to W3 describe was replaced by plan change P11
(section 8). The loop bench's ``cascode_vds_v`` now reads the smaller of the
two cascode voltages at the first stage's output.


7. Review of the built specification
====================================

With every row of the specification met on the extracted core, the project
was reviewed as a whole, and plan section 8 (ripple, noise, shutdown and the
gradient beyond the array) was reviewed in its turn. The table gives each
finding of those reviews that the work beside a switching power stage
covers, with the run or test that covers it. R31 to R33 concern the shutdown
mode, which is not built yet, and stand open with it.

.. list-table:: Findings R26 to R36
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R26
     - 30 mV at 100 kHz on VDD swung the reading by 91 C peak to peak and
       moved its mean by -0.17 C. The OTA's Miller capacitor and nfet
       output stage tied VG to VSS above a few kHz.
     - serious
     - Plan changes P11 to P14: a VDD-referenced second stage in the OTA
       fed by a folded first stage, the buffer's well on its common source
       with a 58 pF input filter, 20 pF from PB to VDD and the tree's wells
       on DO. Worst transfer 1.97 / 2.73 / 1.84 C/V and mean shift within
       0.001 C at tt / slow_cold / fast_hot (``make plots-supply`` at
       commit 2864b21). The model fits the transfer at each corner.
     - Rows ``supply_rejection`` and ``ripple_mean_shift`` at every corner
       (ripple bench); planted fault ``ota_miller_to_vss``; the model
       bench's ripple figures at 1 kHz, 100 kHz and 1 MHz.
   * - R27
     - +1 K on the trim block's resistors moved the reading by +0.073 C and
       on the core's emitter legs by -0.073 C, while the gradient row heats
       only the pnp units.
     - serious
     - Open until the other blocks are drawn. The datasheet's budget after
       trim carries the 0.073 C per kelvin term and section 10 the
       placement that it asks for.
     - Pending row ``whole_channel_gradient``.
   * - R28
     - The output noise was stated nowhere: 0.215 C rms from 1 Hz to
       10 MHz, and single samples at trim and in use add about 1.4 C at
       3 sigma.
     - serious
     - The buffer's input filter is an output pole near 40 kHz (P12) and
       PB's decoupling removes the beta multiplier's noise (P13): 0.119 /
       0.112 / 0.132 C rms. The trim procedure states the averaging, 80
       samples a reading over at least 1 s, and averages a list of samples.
     - Row ``output_noise`` at every corner (noise bench); planted fault
       ``buffer_filter_on_feedback``; ``tests/trim.test`` (averaging and
       its errors).
   * - R29
     - model_agreement compared only at the fitted temperatures and
       supplies.
     - minor
     - The model bench also compares codes (10, 26) at 0 C and (23, 5) at
       70 C, both at 1.8 V, which the fit never uses.
     - Row ``model_agreement`` at every corner.
   * - R30
     - The datasheet printed the model's intercepts as the buffer's phase
       margin, gave thermal defaults other than the model's, and said the
       rejection falls above 1 kHz; the crossings predated the OTA's
       cascodes.
     - minor
     - The datasheet is filled from the runs that it names, the model's
       defaults are 25 K/W and 0.2 mJ/K, and the crossings were run again
       on this design (README, section 3).
     - Datasheet sections 4, 7 and 8; ``make crossings``.
   * - R34
     - The buffer's n-well on VDD alone gave 27 C/V at 100 kHz through the
       string's 60 kOhm.
     - serious
     - The pair's well is on TAIL (P12). The buffer's margin through the
       worst tap path is 76.0 / 81.1 / 68.5 deg (bench runs of commit
       fea3276).
     - Rows ``phase_margin_buffer`` and ``supply_rejection`` at every
       corner.
   * - R35
     - 0.1 C rms of noise and 50 us of settling fight each other.
     - serious
     - The row is 0.15 C rms. The pole near 40 kHz keeps the 10 us ramp's
       settling at 36.3 / 46.9 / 30.2 us (bench runs of commit 4bef150).
       The 1/f noise at 1 Hz is the pnp units' own (84 % of the power),
       found by a per-device noise run, so more current in the OTA would
       not lower it.
     - Rows ``startup_settle`` and ``output_noise`` at every corner; the
       ss_hot crossing is listed (X2).
   * - R36
     - Smaller points of plan section 8: the drive that VG needs, the
       shunt capacitor that cannot compensate, the field of the
       whole-channel gradient, EN on every instance line, and the length
       of the ripple transient.
     - minor
     - The output device is a pfet with 0.39 mS (about 2.5 kOhm) at 23 uA
       (P11). The ripple transient runs ten periods and judges the last
       four. EN and the whole-channel field belong to later work.
     - Ripple bench; pending rows for the shutdown mode and the
       whole-channel gradient.


8. Review of plan changes P11 to P14
====================================

A reviewer who read only the specification, the plan and plan changes P11
to P14 ran the project's start-up, ripple, noise, loop, buffer, idd,
startup_slow and untrimmed benches at slow_cold and fast_hot (idd and the
mismatch run at tt), and decks of its own on the project's blocks, with no
ideal stand-ins. It did not run the trim, model, gradient, reference,
transfer or span benches, nor the crossings other than ss_hot.

.. list-table:: Findings on P11 to P14
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - X1
     - The 10 us ramp settled in 64.6 us at slow_cold and 51.0 us at tt.
       The OTA's sink line NO, with 20 pF fed by 1 x I_B, reached the
       sink's gate voltage only at 26 us, VG drifted up with the core off,
       and the loop's late start overshot DO and charged the buffer's
       input filter.
     - serious
     - NO carries 5 pF instead of 20 pF: 36.6 / 46.0 / 33.6 us, supply
       rejection 1.97 / 2.73 / 1.84 C/V (bench runs of commit 2864b21).
       After the start-up gained its source on X2 (design failure note
       1.19) the figures are 36.3 / 46.9 / 30.2 us at commit 4bef150. The
       bench's codes stay at SLOPE 16 and OFFSET 24. With SLOPE 31, which
       the reviewer asked for, slow_cold settles in 50.6 us (a copy of the
       bench at commit 4bef150 with its window check off, since the reading
       then lies 6.8 % above the junction), so a part trimmed to the top
       slope code misses the limit by 0.6 us there. It is listed.
     - Row ``startup_settle`` at every corner.
   * - X2
     - At the ss_hot crossing the filter's time constant is about 9.4 us
       (the tap tree's resistance rises with it) and the 10 us ramp takes
       71.1 us.
     - serious, at a crossing
     - Not mended. The same RC sets the noise at fast_hot (0.132 C rms
       against 0.15 C) and the settling at ss_hot, and its resistance
       spreads 1.7 times between them, so no capacitor meets both. Listed.
     - Pending row ``crossing_ss_hot_startup`` (70.7 us at commit
       4bef150); ``make crossings``.

The reviewer found the rest sound at slow_cold and fast_hot: supply
rejection, the mean shift (its early and late windows agree within
0.001 C), the noise also at codes 0/0 and 31/31 (0.125 C and 0.138 C at
fast_hot), the loop and buffer margins, the supply current, the 1 ms ramp,
the untrimmed spread (worst of 40 samples 6.82 C at tt) and the new output
stage's headroom at ss_cold_lowres and ff_hot_low_supply, where the lower
sink device has 0.095 V against a saturation voltage of 0.067 V. It noted
that the MIM filter units' plate order should be checked when the buffer
is drawn, since the model has no bottom-plate parasitic.

9. Review of the channel beside a power stage
=============================================

The whole project was reviewed again at commit cdbd94f, with small decks on
the schematic core at slow_cold and fast_hot and a clean-clone CI run. The
table gives the findings that concern the channel's dead states, its
operating points and its sign-off time, with the run or test that covers
each. R40 to R42 belong to the settling and accuracy work and R43 to R47 to
the drawing of the whole channel, and stand open with it.

.. list-table:: Findings R37 to R39
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R37
     - From a dead core at a held supply (VG 1.59 V, X2 0.05 V, A, DB and
       E at 0 V, slow_cold, 1.62 V) the channel without its core start-up
       read 44.6 mV after 100 us. No bench started the channel there, so
       the planted fault that removes the start-up could not fail.
     - serious
     - The start-up stays. The dead-release bench holds the core dead for
       the operating point only and releases it at a held supply: 29.1 /
       43.5 / 27.8 us at tt / slow_cold / fast_hot (bench runs on the
       extracted core). Without the start-up the core stays dead at
       slow_cold and starts by leakage only after about 230 us at fast_hot
       and about 130 us at ss, high R, 105 C.
     - Row ``dead_core_release`` at every corner (dead_release bench);
       planted fault ``core_startup_removed``.
   * - R38
     - The trim bench's point at 1.8 V, 95 C at fast_hot had the core right
       and VOUT 71 C low, and ngspice's transient fallback returned the
       noise deck 29.6 C low with the reference loop unsettled.
     - serious
     - The point did not come back: a plain ``.dc TEMP`` sweep at fast_hot,
       1.8 V, codes 15 and 18, and the trim bench in its own order both
       read +0.32 C at 95 C, with no fallback. Its 80 C, 95 C and 110 C
       points were reached only by source stepping, one failure short of
       the fallback. Every run now sets ``optran 1 1 1 0 0 0``, so an
       operating point that stepping cannot reach is an error. The noise
       deck with gmin stepping off then stops with that error, where the
       default fallback gave 0.738 V (29.2 C low, Z 60 mV above A) and a
       noise figure that passed. The trim bench no longer sweeps
       ``.dc TEMP`` (plan change P15) and keeps its check of every point.
       The 1.98 V points were solver artefacts: with the core loop opened
       at VG the OTA's output less VG changes sign once, at 0.885 V.
     - ``[spice] init`` in ``signoff/gorse_probe.toml``; the trim bench's
       check of the PTAT line and the gain; design failure note 4.20.
   * - R39
     - Every operating point cost 15 s to 30 s of gmin stepping, and CI
       took 38.1 minutes and about 180 CPU minutes at cdbd94f.
     - serious
     - The cause is the direct solution's narrow reach (design failure
       note 4.17), not a node without a DC path. Starting guesses on 28
       nets are given by formula in temperature and supply, and the Tcl
       benches move them from point to point (plan change P15). No point
       of the trim bench steps at tt or fast_hot, where 8 of 38 stepped
       with guesses on 13 nets.
     - CI time printed by ``.ci/run``; ``stepped_points`` printed by the
       trim, model and span benches; ``tests/pipe.test`` (guesses).

10. Review of plan change P15
=============================

A reviewer who read only the specification, the plan and plan change P15
tried to steer the channel to a wrong state through its starting guesses:
14 kinds of bad guess (VOUT and TAP at 0 V to 1.5 V or 71 C low, PZ and Z
swapped, the OTA's inner nets at either rail, A and DB at 1.3 V, VG at
either rail, NB off, PC at 0 V, the trim bias off, 1.7 times the core
current, a dead core) at tt, slow_cold and fast_hot, at fast_hot with
1.62 V, and in a large-offset mismatch sample. Every guess reached the true
point or ended the run with an error. It also ran the span, model and
transfer benches at every corner, the untrimmed bench's 40 samples at tt
and the trim bench with 40 samples at slow_cold and fast_hot, and checked
that the mismatch draw survives a reset (0.09 uV) and that the transient
fallback stays off. It did not run the noise, ripple, loop, buffer,
reference or gradient benches, the crossings or a whole sign-off run.

.. list-table:: Findings on P15
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - Y1
     - In fast_hot mismatch sample 7 (A 0.79 mV below DB) the trim bench's
       first point at 25 C and 1.98 V failed from its guess at ``reltol``
       1e-5: every stepping failed and the sample gave no value. The point
       exists. At slow_cold, 10 of 40 samples stepped on their first point
       and one got through only by source stepping.
     - minor
     - A point that no stepping reaches is solved once more from the end
       of a 1 ms pseudo-transient, by the usual iteration from that state,
       and only that converged point is taken (design failure note 4.22):
       0.61046581 V for the sample, the source-stepped value. The Tcl
       benches print ``retried_points``.
     - The trim, model and span benches' own checks and counts. Sample 7
       of fast_hot is outside CI, whose samples run at slow_cold and tt.
   * - Y2
     - The transfer bench's two supply points lost their temperature at the
       reset and were solved at -40 C and 125 C at slow_cold and fast_hot,
       with no check.
     - minor
     - The temperature is set again after the reset and checked against the
       junction probe (design failure note 4.23): 4.0002 at both supplies
       at slow_cold.
     - The transfer bench's temperature check. The ratios are printed only.

The reviewer also measured that under ``reltol`` 1e-5 a point still
depends on its guess by about 3 uV (0.0015 C), and the bench's comment was
corrected to say so.

11. Review of plan change P16
=============================

.. list-table:: Findings on P16
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - Z1, Z2
     - 1 ms at 1.0 V leaves the settle timer off: 52.0 us at tt, 93.8 us
       at slow_cold. Delay only 9 us at fast_hot.
     - medium
     - Listed as brownout_recovery; delay range corrected.
     - Reviewer's decks; no bench yet.

12. Findings on the documents
=============================

.. list-table:: Findings on the datasheet after P16
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - D1
     - By the noise bench's spectrum, 80 samples over 1 s leave 0.30 C
       to 0.32 C at 3 sigma from 1 mHz, not the stated 0.1 C.
     - minor
     - Claim narrowed to noise from about 1 Hz up.
     - Datasheet sections 6 and 8.2.
