.. ============================================================================
.. plan_changes.rst   changes to the channel plan made in design
.. ============================================================================

===============================
gorse-probe changes to the plan
===============================

1. Changes
==========

The first-cut schematic departs from the plan in the points below. Each gives
what the plan said, what is built, and why. Figures are from the schematic at
tt (1.8 V, 25 C) unless a corner is named.

.. list-table:: Plan changes
   :header-rows: 1
   :widths: 5 28 33 34

   * - Id
     - Plan
     - Built
     - Reason
   * - P1
     - Cascoded pfet_01v8 mirror units, cascode gate PC near 0.1 V at
       slow_cold.
     - Mirror units are pfet_01v8 W=14 L=10. Their cascodes are
       pfet_01v8_lvt W=14 L=2. PC is a narrow lvt pfet diode (W=1 L=4) fed
       with 1 x I_B: 0.94 V at tt, 0.68 V at slow_cold, 0.60 V at ss, -40 C,
       1.62 V with low resistors, 1.20 V at fast_hot.
     - A pfet_01v8 cascode needs VSG near 1.3 V at ss, -40 C, so PC would sit
       near 0.1 V, or 0.04 V with low resistors, where its nfet sink stops
       working. Each mirror unit keeps 0.19 V to 0.39 V across it against a
       Vdsat of 0.11 V to 0.21 V.
   * - P2
     - One resistor unit near 6 um wide for every resistor of the transfer.
     - The unit is res_high_po W=5.73 L=46.35 (2.70 kOhm at 25 C). R1 is 8
       units (4 units common in probe_trim, and eight emitter legs of 32
       units). The slope step is 10 units in parallel. R_foot is 12 units and
       R_base is 8 units plus 4 steps, so G = 4 x (12 + 8.4 + 1.6) / 8 = 11.0.
     - Unit counts set every ratio. R_foot grew from 11 to 12 units because
       11 left the foot at 0.204 V at slow_cold, OFFSET = 0. I_U is about
       58 nA instead of 63 nA, and the offset step is 1.897 mV.
   * - P3
     - The reference leg forces VEB1 across R_Z with a one-stage amplifier.
     - As planned, with an nfet_lvt pair of about 70 nA tail, 64 leg units
       equal to the DAC's CTAT pfet (W=1 L=20), R_Z of 135 units and 3.2 pF
       of MIM from PZ to VDD. A start-up device pulls PZ down with about
       1 uA while Z sits below an lvt threshold, and lets go once the leg
       carries about half its current.
     - PZ carries about 19 pF of gate, rises with VDD at power-up, and the
       70 nA amplifier alone needed about 100 us to pull it down, which
       failed startup_settle at slow_cold and fast_hot.
   * - P4
     - Beta-multiplier reference with a start-up branch.
     - The start-up device pulls PB to ground, not into NB, while its sense
       node is high.
     - At ss, -40 C a trickle lifts NB to 0.5 V. A kick into NB then had
       only 0.6 V of gate drive and the reference took 50 us to start.
   * - P5
     - OTA tail from the bias lines.
     - The OTA tail runs from its own wide weak-inversion pfet diode fed by
       one NB copy, with a 2 x I_B tail. The load and output stage are
       nfet_01v8_lvt. The pair is 20 separate W=30 L=5 fingers a side
       (3000 um^2) and the load 4 fingers a side, with a 9.8 pF Miller
       capacitor. The output device and the tail's NB copy are cascoded
       from a local gate line CB, which sits at NB and takes one I_B, so
       the OTA draws about 12.3 uA against the plan's 12 uA.
     - A W=2 L=4 PB copy needs about 0.3 V and the tail has 0.2 V at
       slow_cold. A plain nfet load left the pair 0.18 V at fast_hot. A
       fingered pair takes one mismatch draw, and 1500 um^2 left the worst
       untrimmed sample at 11 C; the larger pair loads A and B, so the
       crossover was lowered to keep the margin. Without the cascodes the
       input moved by 44 uV from 1.62 V to 1.98 V, because VG follows VDD,
       and the reading moved by 0.23 C after trim.
   * - P6
     - Buffer with a pfet_01v8_lvt pair.
     - The buffer pair's n-well is on VDD, not on its source. The buffer
       draws 9 uA, not 20 uA.
     - With the well on its source, the pair's gate-to-well capacitance
       coupled the tail into IN through the tap tree and cost 10 degrees.
       0.25 V is left across the tail at 1.62 V, 125 C, 0.87 V in.
   * - P7
     - Core start-up in probe_ota releases fully in operation.
     - As planned, sensing node A with a gate only.
     - The core also starts without it, because leakage puts VA above VB and
       the OTA pulls VG down. The planted fault that removes it is therefore
       not caught, and stands on the pending list.
   * - P8
     - Temperature sweeps with .dc TEMP.
     - Sweeps use 15 C steps from -40 C to 125 C (12 points).
     - Under the kit's ngspice set-up every point of the channel's sweep
       restarts with gmin stepping, about 3 s a point.
   * - P9
     - The PTAT half of each DAC unit is a pfet on VG, and the DAC unit
       current is a * VEB1 / R_Z + b * dVBE / R1.
     - The PTAT half of each DAC unit is a stack of four pfet_01v8_lvt
       W=1 L=15.5 on a gate line PT. PT is the diode of a bank of 51 such
       stacks, which sinks the current of one cascoded copy of a core mirror
       unit (pfet_01v8 W=14 L=10 on VG, lvt cascode on a replica of PC)
       through a cascoded 1:1 nfet mirror. The mid-scale sink's feed unit
       uses PT too. The reference leg has 57 CTAT units instead of 64, so m
       stays near 0, and the trim procedure's nominal offset step is
       1.891 mV. Per DAC unit at tt: 34.0 nA CTAT and 24.6 nA PTAT.
     - A W=1 stack on VG is no scaled copy of the W=14 L=10 mirror unit.
       Its current against the mirror unit moved by -7.9 % and +7.5 % at
       the slow, low-resistor and fast, high-resistor crossings, which moved
       the offset step by -3.7 % and +3.7 %. The bank's share of I_P is set
       by unit count alone. The copy adds about 3.5 uA, and the DAC gates
       leave VG.
   * - P10
     - The drawn core has the pnp array, the emitter legs and the mirror
       array with a ring of dummies.
     - The mirror is two cross-coupled rows, O O A B O O over O O B A O O,
       with a dummy mirror unit and cascode at each row end. Each emitter
       leg is one row of 32 units with a dummy unit at each end, four rows
       on each side of the 3x3 pnp array. The schematic carries the same
       dummies (four mirror devices, four cascodes, sixteen resistor units)
       and no wire-load estimates, which the extraction replaces.
     - The A, B and output centroids coincide, and A and B have equal
       second moments along both axes (finding V4). Dummies at the row ends
       give every active unit the same neighbours, which a ring would not
       improve.
   * - P11
     - Plan section 8: VG follows VDD above the core loop's crossover through
       a VDD-referenced Miller second stage in the OTA, with 10 uA to 20 uA
       more in its output stage.
     - The pfet_01v8_lvt pair and its tail are unchanged. The pair folds into
       two long nfet sinks (two W=20 L=20 in series, 2 x I_B each, on a local
       gate line NF), through lvt nfet cascodes on CB, into a low-voltage
       cascode pfet mirror on VDD (four W=20 L=4 a side, lvt cascodes on a
       line CP). The second stage is a pfet xo (W=120 L=0.5) with its source
       on VDD, driven from the mirror's output X2, with the 9.8 pF Miller
       capacitor and six-unit zero resistor from X2 to VG. Its sink is a
       cascoded nfet (W=48 L=1 over W=48 L=1) on a line NO with 5 pF to
       VSS. CB carries 5 pF. While the core start-up is asserted, an
       inverter switches a 4 x I_B source onto X2, which turns xo off. The OTA
       draws about 23 uA more, and the channel 68.8 uA at tt.
     - With the gain device on VDD and the Miller capacitor across it, VG is
       held to VDD through 1 / gm of xo above the crossover, and the first
       stage's output is itself referred to VDD, so VG tracks VDD at every
       frequency. The channel's worst ripple transfer fell from 1995 C/V to
       1.7 C/V at tt with P12 to P14. The NO filter keeps the supply term of
       I_B out of the sink, and NF keeps the sinks' 14 pF of gate off NB,
       where it slowed the start-up at slow_cold.
   * - P12
     - Plan section 8: the buffer's input pair has its n-well on its common
       source, and the noise bandwidth is set by a single output pole near
       30 kHz.
     - The buffer pair's n-well is on TAIL. The output pole is a 58 pF MIM
       filter (nine m3_1 units with nine m3_2 units stacked over them) from
       the buffer's input to VSS, which with the tap tree's 57 kOhm to 73 kOhm
       sets a pole near 40 kHz at tt. No resistor is in series with the
       10 pF ADC load.
     - The tap tree is already the source resistance that a filter needs, so
       the pole costs no current, and it also filters what the core and the
       tree inject above 40 kHz. 40 kHz instead of 30 kHz keeps the 10 us
       ramp's settling at 40.7 us at slow_cold, and the noise is 0.11 C to
       0.13 C rms against the 0.15 C row.
   * - P13
     - Not in the plan.
     - PB carries about 20 pF to VDD: six pfet_01v8 W=20 L=20 MOS capacitors
       with the gate on PB in probe_bias.
     - The beta multiplier's own noise on PB reached VOUT through the
       buffer's current sources, about 125 uV of the buffer's 162 uV at tt,
       and PB must follow VDD ripple above a few kHz.
   * - P14
     - Not in the plan.
     - The tap tree's pfet wells are on DO, the top of the string, instead of
       VDD.
     - DO lies above every tap and does not follow the supply. On VDD the 62
       wells coupled ripple into the tap path through their junctions.
   * - P15
     - Plan section 5: every bench that sweeps temperature uses one ngspice
       process with ``.dc TEMP`` and VDD sweeps from an operating point
       whose core current is checked.
     - Every operating point of the channel is solved on its own, from
       starting guesses (``.nodeset``) on 28 nets: the top nets, the OTA's
       inner nets, and the reference leg's and the trim network's bias nets.
       ``benches/channel_guess.inc`` gives them by formula in temperature
       and supply. The trim, model and span benches solve their points in
       one ngspice process and move the guesses from the points already
       solved to each new point (``alterparam`` and ``reset``, which keep
       the mismatch draw); the transfer bench loops over temperature with
       ``op``; the other decks set the guesses to the corner's temperature
       before their first analysis. Every point's core current is checked,
       the trim bench still fails a point off the core's PTAT line or off
       its sweep's gain, and a point reached through the transient fallback
       fails the Tcl benches.
     - Under the kit's set-up each ``.dc TEMP`` point restarts with 1500 to
       2800 iterations of gmin stepping (15 s to 30 s), while from guesses
       within a few millivolts the direct solution converges in 15 to 40
       iterations. The trim bench at fast_hot fell from about 13 minutes to
       2.3 minutes with no point stepping, and its re-solving of false
       points after a reset is gone (design failure note 4.17).
   * - P16
     - Plan section 8, settling: the output pole's resistance is a fixed
       res_high_po ahead of the filter capacitor, with the tap tree's gates
       wide enough to be small beside it, and a settle mode may short that
       resistor while a start-up is asserted and for a delay that outlasts
       it.
     - The tap tree's gates stay W = 1, L = 0.15. R_F, ten res_high_po
       units w = 0.69, l = 50 (240 kOhm at tt), sits ahead of C_F, four MIM
       units (12.8 pF), in probe_buffer, and gives the pole of the former
       58 pF within 4 %. probe_ota gains a settle timer and an output port
       SETTLE, and probe_buffer an input port SETTLE: SM is charged while
       the core start-up's sense node X is high and run down by about
       I_B / 6 into 3.2 pF, and while SETTLE is high an nfet_01v8_lvt
       W = 2, L = 0.5 shorts R_F. The mid-scale sink's diode is four units
       fed by four DAC units, with its sixteen copies as before.
     - The five gates of a tap path are 4 kOhm to 16 kOhm, and most of the
       60 kOhm to 100 kOhm at the tap is the string below it, so the pole
       already spread only with the poly and wider gates would not shorten
       the settling. The tail came from the excursion: the filter recovered
       from 100 C to 190 C below its final reading after the core loop had
       settled, and the 10 us ramp took up to 69.2 us at ss, 125 C. With
       R_F shorted the tap follows the string within about 1 us. The sink's
       diode then set the next tail, one 59 nA unit charging 3.6 pF of gate
       for about 40 us.

