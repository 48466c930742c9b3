# gorse-probe

gorse-probe is a hot-spot temperature sensor IP for SKY130. It is placed beside the power stage of an automotive gate driver and drives the chip's ADC with a voltage proportional to absolute temperature, 2.000 mV/K (596.3 mV at 25 C), from a 1.62 V to 1.98 V supply over -40 C to 125 C. Two 5-bit codes on static pins trim its slope and offset after two readings, at 25 C and 105 C.

The voltage comes from the delta-VBE of nine pnp_05v5 W3p40L3p40 units at equal currents, one alone (Q1) and eight in parallel (Q2), each Q2 unit with its own emitter leg. A two-stage OTA forces Q1's emitter and the top of R1 to one voltage, so R1 carries a PTAT current. A cascoded mirror copies four times that current into a tapped res_high_po string. A transmission-gate tree picks one of 32 taps for slope, and a signed pfet current DAC into the foot resistor sets the offset. Each DAC unit sums a CTAT half, mirrored from a reference leg that forces VEB1 across R_Z, and a PTAT half, copied from a bank that carries one core mirror unit's current. A two-stage Miller follower drives the tap onto VOUT and its 10 pF load. The channel contains no synthesised logic.

The channel is built to sit beside a power stage that switches at 100 kHz to 1 MHz. The OTA's second stage is a pfet on VDD with its Miller capacitor across it, so the mirror gates follow VDD at every frequency, and a 240 kOhm resistor with 12.8 pF at the buffer's input sets an output pole near 40 kHz that limits the noise one ADC sample carries. After the core start-up has acted, a settle timer in the OTA shorts that resistor for 9 us to 34 us, so the reading settles with the string and not with the pole. The project holds itself to three rows of its own for this: at most 5 C per volt of supply ripple from 1 Hz to 1 MHz, at most 0.05 C of mean shift under 30 mV of ripple at 100 kHz, and at most 0.15 C rms of output noise from 1 Hz to 10 MHz, each at every corner.

The core (probe_core) is drawn in Magic and every bench simulates it from its extracted layout. The other four blocks are schematics with estimated wire loads. A Verilog-A model of the channel, with a thermal pin, serves the chip's own simulations, and the datasheet is `doc/datasheet.rst`.

The channel has no logic. Its codes are static pins decoded by inverters and transmission gates, so there is no logic bench, no reset test in Icarus and no OpenROAD flow.

## 1. Block diagram

The five blocks and the nets between them are shown below.

```
                 PB, NB (bias to every amplifier)
   +------------------+        +--------------+   VG    +---------------------------+
   | probe_bias       |------->| probe_ota    |-------->| probe_core (drawn)        |
   | beta multiplier, |        | two-stage,   |<-- A ---| Q1 + 8 x Q2 with legs,    |
   | start-ups, PC,   |<-- A ------------------------- -| cascoded mirror units     |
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
```

## 2. Ports

The top subcircuit `gorse_probe` in `spice/gorse_probe.spice` has these ports, in this order.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| VSS | ground | substrate, pnp collectors and bases |
| VOUT | output | 2.000 mV/K x T_K into the ADC, 10 pF load |
| SLOPE0 to SLOPE4 | input, static | slope code, LSB first, untrimmed value 16 |
| OFFSET0 to OFFSET4 | input, static | offset code, LSB first, untrimmed value 16 |

## 3. Results

The table gives the figures of the sign-off run of commit 12c57b0, the circuit with the settle timer and the shorted output filter (`bash .ci/run` in a clean clone with an empty HOME, which runs `signoff run` on both configurations). Every bench simulated the core from its extracted layout and the other four blocks as schematics with estimated wire loads. The reading is VOUT / 2.000 mV/K - 273.15, and its error is that reading less the junction temperature. Rows marked before trim use SLOPE = OFFSET = 16. A blank cell is a corner at which the row is not judged. The rows marked as the project's own are not in the specification. The datasheet, `doc/datasheet.rst`, gives the error budget, the model, the start-up, the supply rejection, the noise and the curves.

| Figure | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Untrimmed error, -40 C to 125 C (before trim) | 2.0 C at tt | 0.34 C | | | transfer |
| Worst of 40 mismatch samples at 25 C (before trim) | 10 C at tt | 7.05 C | | | untrimmed |
| Error after trim, -40 C to 125 C, 1.62 V to 1.98 V | 2.0 C | 0.66 C | 0.82 C | 0.52 C | trim |
| Mismatch samples within 2.5 C after trim, 1.62 V (40 samples) | 95 % at slow_cold | | 100 % (worst 0.92 C) | | trim |
| Reading shift under a 2 C gradient across the pnp array | 0.2 C at tt | 0.029 C | | | gradient |
| Slope span down / up | -6 % / +6 % | -7.27 / +6.81 % | -7.26 / +6.80 % | -7.27 / +6.82 % | span |
| Offset span down / up | -12 C / +12 C | -15.13 / +14.18 C | -15.07 / +14.13 C | -15.08 / +14.14 C | span |
| Settling after a 10 us ramp to 1.62 V, later of discharged and after 1 ms off | 50 us | 26.7 us | 36.9 us | 37.2 us | startup |
| Settling after a 1 ms ramp to 1.62 V | 1050 us | 879.7 us | 880.3 us | 820.3 us | startup_slow |
| Core loop phase margin | 50 deg | 72.1 deg | 76.5 deg | 65.9 deg | loop |
| Buffer phase margin through the tap tree | 50 deg | 76.2 deg | 81.0 deg | 69.6 deg | buffer |
| Reference-leg phase margin | 50 deg | 66.2 deg | 62.6 deg | 73.1 deg | reference |
| Supply current, 1.8 V, 25 C, OFFSET = 31 | 100 uA | 69.0 uA | | | idd |
| Model against transistors | 0.3 C | 0.068 C | 0.068 C | 0.067 C | model |
| Output-to-branch-B ratio error of the drawn core | 0.1 % | 0.030 % | 0.046 % | 0.019 % | core |
| Supply ripple, worst from 1 Hz to 1 MHz (project's own) | 5 C/V | 2.12 C/V | 3.01 C/V | 1.99 C/V | ripple |
| Mean shift under 30 mV at 100 kHz (project's own) | 0.05 C | -0.00005 C | -0.00024 C | -0.00007 C | ripple_shift |
| Output noise, 1 Hz to 10 MHz (project's own) | 0.15 C rms | 0.121 C | 0.113 C | 0.134 C | noise |
| Settling from a dead core at the held supply (project's own) | 50 us | 18.3 us | 27.3 us | 11.7 us | dead_release |
| Model's own offset span down / up, default parameters (project's own) | -12 C / +12 C | -15.13 / +14.18 C | -15.13 / +14.18 C | -15.13 / +14.18 C | model_codes |
| Error after trim at typical (stretch) | 1.0 C | 0.66 C | | | trim |
| Reading change from 1.62 V to 1.98 V after trim (stretch) | 0.1 C | 0.014 C | 0.016 C | 0.014 C | trim |

The same run printed these supporting figures.

| Figure | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| OTA gain (at 10 mHz) / CMRR in the loop | 123.2 / 146.8 dB | 121.1 / 130.6 dB | 119.7 / 100.7 dB | loop |
| OTA cascode VDS at X2 / tail copy margin | 0.53 / 0.101 V | 0.28 / 0.110 V | 0.29 / 0.085 V | loop |
| Offset step I_U R_foot | 1.892 mV | 1.890 mV | 1.893 mV | reference |
| Trimmed codes, slope / offset | 15 / 18 | 15 / 18 | 15 / 18 | trim |
| Worst ripple frequency / swing under 30 mV at 100 kHz | 50 kHz / 0.11 C | 32 kHz / 0.12 C | 89 kHz / 0.12 C | ripple, ripple_shift |
| Noise density at 1 Hz / 1 kHz / 100 kHz | 41.8 / 1.58 / 0.30 uV/rtHz | 43.0 / 1.63 / 0.23 uV/rtHz | 39.8 / 1.52 / 0.37 uV/rtHz | noise |
| Model against transistors in ripple at 1 kHz / 100 kHz / 1 MHz | 0.107 / 0.107, 1.89 / 1.89, 1.33 / 1.33 C/V | 0.201 / 0.198, 1.91 / 1.93, 1.04 / 1.06 C/V | 0.077 / 0.082, 1.98 / 1.97, 1.71 / 1.72 C/V | model |
| Start-up from a discharged channel / after 1 ms off, settling | 22.1 / 26.7 us | 32.8 / 36.9 us | 37.1 / 37.2 us | startup |
| Start-up, final reading less its expected value | -0.38 C | -0.07 C | +0.33 C | startup |
| Dead-core release, final reading less its expected value / overshoot | -0.37 / 61.8 C | -0.07 / 109.5 C | +0.36 / 8.7 C | dead_release |
| Channel points solved / stepped, nominal trim, model and span runs | 71 / 0 | 71 / 0 | 71 / 0 | trim, model, span |

The planted faults were caught as follows: the OTA's Miller network returned to VSS gave 515 C/V to 662 C/V of supply ripple, the buffer's input filter on its feedback input gave 0.195 C to 0.304 C rms of noise, the buffer's Miller capacitor halved gave 45.5 deg at fast_hot, the DAC's bits 3 and 4 exchanged gave an offset span of -7.5 C, the core start-up removed left the core dead at every corner (settling given as the whole 150 us run), the reference leg's start-up removed gave 85.1 us to 219.6 us, the latter at slow_cold, and Q1 at a corner of the array gave a gradient shift of 7.56 C. The same slip of the DAC's bits gave a model difference of 7.65 C to 7.66 C, and the model's offset term with its sign reversed an offset span up of -14.18 C.

At fast_hot, -40 C and 1.62 V with codes 15 and 18, a solve at `reltol` 1e-7 gave 0.4673398 V on the circuit of e54d412, and this run's trim bench reads the same point within 0.2 uV (0.520 C above the junction).

The corner crossings were run once outside CI at the seven crossings of `signoff/crossings/crossings.toml`, with the core extracted from its layout, and every row was met there. The start-up and dead-release benches ran at commit 8b0ecf0 (`signoff sim signoff/crossings/crossings.toml startup dead_release`) and the loop, span, buffer, reference, ripple and ripple-shift benches at commit 8969900, whose circuit is the same. The start-up runs are at 1.62 V, and at 8b0ecf0 the start-up bench held its first ramp for 200 us before the power-down instead of 250 us, which does not change its settling times. The release from a dead core overshoots most at the cold crossings, where the start-up pulls VG below its settled value and the shorted filter passes the excursion to the reading. One ss_hot span point needed gmin stepping.

| Figure | ss, -40 C, low R | ss, 25 C | ss, 75 C | ss, 125 C | ff, -40 C | ff, 125 C, 1.62 V | ff, high R |
|---|---|---|---|---|---|---|---|
| Core loop phase margin | 74.1 deg | 74.2 deg | 72.7 deg | 71.5 deg | 72.6 deg | 66.2 deg | 72.9 deg |
| OTA gain / CMRR | 120.6 / 127.8 dB | 121.9 / 141.0 dB | 121.8 / 145.7 dB | 120.9 / 128.6 dB | 123.7 / 147.8 dB | 118.5 / 100.2 dB | 123.1 / 139.8 dB |
| OTA tail / pair VSD | 0.23 / 1.13 V | 0.49 / 0.85 V | 0.68 / 0.64 V | 0.87 / 0.42 V | 0.76 / 0.96 V | 1.01 / 0.26 V | 0.84 / 0.68 V |
| Buffer phase margin, worst slope code | 74.9 deg | 79.4 deg | 78.3 deg | 77.3 deg | 74.2 deg | 69.7 deg | 78.8 deg |
| Reference-leg phase margin | 66.0 deg | 65.9 deg | 69.0 deg | 72.4 deg | 63.6 deg | 73.3 deg | 63.7 deg |
| Offset step I_U R_foot | 1.890 mV | 1.890 mV | 1.890 mV | 1.890 mV | 1.893 mV | 1.890 mV | 1.892 mV |
| Slope span down / up | -7.26 / +6.80 % | -7.27 / +6.81 % | -7.27 / +6.82 % | -7.27 / +6.82 % | -7.26 / +6.80 % | -7.27 / +6.82 % | -7.27 / +6.81 % |
| Offset span down / up | -15.06 / +14.12 C | -15.12 / +14.18 C | -15.10 / +14.16 C | -15.05 / +14.11 C | -15.09 / +14.15 C | -15.06 / +14.12 C | -15.13 / +14.19 C |
| Settling after a 10 us ramp, discharged / after 1 ms off | 28.9 / 27.5 us | 28.0 / 32.5 us | 27.9 / 27.1 us | 39.5 / 40.5 us | 25.0 / 29.2 us | 37.1 / 37.1 us | 30.2 / 34.9 us |
| Start-up reading less its expected value | -0.25 C | -0.31 C | -0.20 C | +0.07 C | -0.38 C | +0.33 C | -0.44 C |
| Settling from a dead core / overshoot | 14.0 us / 121.1 C | 25.3 us / 68.3 C | 24.1 us / 31.1 C | 19.2 us / 2.0 C | 14.9 us / 107.2 C | 12.1 us / 0.0 C | 24.6 us / 42.8 C |
| Supply ripple, worst / at | 3.30 C/V / 50 kHz | 2.68 C/V / 32 kHz | 2.63 C/V / 32 kHz | 2.78 C/V / 32 kHz | 2.03 C/V / 100 kHz | 2.76 C/V / 50 kHz | 2.39 C/V / 35 kHz |
| Mean shift, 30 mV at 100 kHz | -0.0001 C | +0.0005 C | +0.0010 C | +0.0007 C | -0.0001 C | -0.0003 C | -0.0001 C |

## 4. Layout

The core is drawn by `layout/probe_core.tcl`, a Magic script run headless by `make layout`, from the kit's device generators with the wiring written in the script. The nine pnp units form a 3x3 at the kit's 6.44 um pitch with Q1 in the centre, and each Q2 unit has its own emitter leg, one row of 32 resistor units with a dummy at each end, four rows on each side of the array. The twelve mirror units and their cascodes form two cross-coupled rows, O O A B O O over O O B A O O, each with a dummy unit at both ends, so the A, B and output centroids coincide and A and B have equal second moments along both axes. The GDS is built into `build/layout/` and is not committed. `make layout-png` renders the picture below from it with KLayout.

![probe_core layout](doc/probe_core_layout.png)

The core's own sign-off (`signoff/probe_core.toml`) gives these figures, from the extracted layout.

| Figure | Value | Run |
|---|---|---|
| Area | 113,520 um^2 (about 455 um x 249 um) | sign-off run of 88215d7 |
| Wiring capacitance | 1797 fF | sign-off run of 88215d7 |
| DRC errors | 0 | sign-off run of 88215d7 |
| LVS | match, 313 devices, 8 ports | sign-off run of 88215d7 |

## 5. Getting started

Two commands do everything on a fresh machine of this kind, from the project's root:

```
make demo        # the untrimmed channel at tt, VOUT and the reading from -40 C to 125 C
bash .ci/run     # installs what is missing, then runs make test
```

`make test` builds the layout and the model, runs the Tcl unit tests (trim procedure, phase-margin and CMRR readers, gradient field, the probed copy against the top, the benches' starting guesses, and the model's thermal pin and codes in ngspice), prints the pending list, then runs `signoff run` on both configurations side by side, and repeats the unit tests' count last. `bash .ci/run` then prints its wall and CPU minutes and the unit tests' count again. `make demo` prints each temperature as it solves it.

| Target | What it does |
|---|---|
| `make demo` | untrimmed transfer at typical, printed as a table (schematic core) |
| `make unit` | Tcl unit tests |
| `make layout` | GDS of the core into `build/layout/` |
| `make layout-png` | the layout picture in `doc/` |
| `make model` | compiles `model/gorse_probe.va` with OpenVAF into `build/model/` |
| `make records` | the record runs behind the datasheet, outside CI (`signoff/records/records.toml`), into `build/records/` |
| `make plots-supply` | the ripple and noise benches at the three corners, and their two datasheet curves |
| `make plots-startup` | the start-up record at the three corners, and its datasheet curve |
| `make model-records` | the model's error after trim in 1 C steps at every corner, its thermal step, and a trim over 1000 model channels |
| `make plots` | `make records`, `make model-records`, then the datasheet curves in `doc/plots/` |
| `make area` | each block's device area from its schematic |
| `make BENCH CORNER=c` | one bench at one corner, for design work (BENCH is transfer, untrimmed, span, startup, startup_slow, dead_release, loop, buffer, reference, idd, ripple, ripple_shift, noise, trim, gradient or model_codes) |
| `make sim BENCH=model CORNER=c` | the model bench at one corner |
| `make core CORNER=c` | the core's mirror-ratio bench |
| `make signoff` | the full sign-off of `signoff/gorse_probe.toml` |
| `make crossings` | each block's shortest bench at the seven corner crossings, outside CI |

## 6. Sign-off

The project needs the `signoff` command of this machine. It is the project's sign-off, and only a last line of `SIGNOFF PASS` is signed off. Two configurations are signed off. `signoff/gorse_probe.toml` (kind models) holds every row of the specification and simulates the core from its extracted layout. `signoff/probe_core.toml` (kind analog) checks the drawn core for DRC, LVS and its one row, the output mirror's ratio. The locked limits are copied unchanged in `signoff/gorse_probe.limits.toml`, `signoff/probe_core.limits.toml` and `signoff/probe_trim.limits.toml`, the last for the trim network, which is not drawn yet and has no configuration.

In the sign-off run of 12c57b0 both configurations gave SIGNOFF PASS: the channel with every row of the specification and of the project met at every corner and all nine planted faults caught, the core with zero DRC errors, an LVS match and its mirror-ratio row. The release runs, `signoff run signoff/gorse_probe.toml --release` and `signoff run signoff/probe_core.toml --release`, were run once on commit 8cdf555 in a clean clone on an otherwise quiet machine, side by side, and both gave SIGNOFF PASS (11.7 and 7.1 minutes); they were not run on the circuit with the settle timer.

Every item that is not built or met yet is listed with its reason in `signoff/pending`, which CI prints. All four are the project's own: the shutdown mode, the whole-channel gradient, the recovery from a supply dip to 1.0 V, which the review of plan change P16 found slow (52.0 us at tt and 93.8 us at slow_cold after 1 ms at 1.0 V) because the dip leaves the core start-up, and so the settle timer, off, and a planted fault for the settle timer, which has none yet.

The clean-clone CI run of 12c57b0 took 12.0 minutes of wall time on 8 cores (the channel 11.9 minutes: spec group 4.8, planted faults 7.1; the core 3.4 minutes beside it) and 48.9 CPU minutes. By the file times of its run folders, summed over runs, the trim bench's 43 runs were the largest share of the spec group (11.4 of 31.4 minutes), then the start-up bench's three runs (7.5, 2.4 to 2.7 minutes each, for its 1.47 ms transient), then the 40 untrimmed samples (3.1). The slowest planted fault is the reference leg's start-up removed (12.0 minutes summed, 5.0 at its slowest corner), which runs the start-up bench.

### 6.1 Operating points

The channel's direct solution converges only from within a few millivolts of its nets, and from ngspice's own start every operating point cost 1500 to 2800 iterations of gmin stepping (15 s to 30 s). Under the kit's set-up every point of a `.dc TEMP` sweep starts afresh. The benches therefore give ngspice starting guesses (`.nodeset`) on 28 nets, computed from temperature and supply by the formula in `benches/channel_guess.inc`, and solve every point on its own. The Tcl benches (`benches/trim.tcl`, `benches/model.tcl`, `benches/span.tcl`) drive one ngspice process through `benches/pipe.tcl` and move the guesses from the points already solved to each new point, along the line of the two nearest points of one supply and code pair, then to the new point's supply and codes. `alterparam` and `reset` move them and keep the mismatch draw. Each Tcl point is solved at a relative tolerance of 1e-5, because under the header's 1e-4 a point could land 30 uV (0.015 C) from the solution depending on its guess, against about 3 uV under 1e-5. The transfer and reference benches solve their temperatures one by one from the formula, and the other decks set it to the corner's temperature before their first analysis. A guess that misses falls back on the usual stepping. A point that no stepping reaches is solved once more from the end of a 1 ms pseudo-transient, by the usual iteration from that state, and only that converged point is taken (one fast_hot mismatch sample needed it at 25 C, outside CI). The Tcl benches print `points`, `stepped_points` and `retried_points`, and in the sign-off run of 12c57b0 no point of the nominal trim, model and span runs stepped. The first point of 7 of the 40 trim samples at slow_cold and 8 of the 40 untrimmed samples at tt still stepped, as did the dead-release benches, whose held core is no state that the formula describes, and two points of the reference bench at slow_cold.

Every run sets `optran 1 1 1 0 0 0` through `[spice] init`, so an operating point that gmin and source stepping cannot reach ends the run with an error. ngspice's default fallback, a 10 us pseudo-transient, returned the noise deck at fast_hot 29 C low with the reference leg's loop unsettled, and its noise figure passed. The Tcl benches also fail on that fallback's note.

### 6.2 Benches

The trim bench (`benches/trim.tcl`) drives one ngspice process, so that the readings at 25 C and 105 C and the sweep share one mismatch draw. It takes its codes from the production procedure in `trim/trim.tcl`. A nominal corner run solves 1.62 V, 1.8 V and 1.98 V in 15 C steps, each sweep starting at the end nearest the last point. A mismatch sample is judged only on the yield row, so it takes its two trim readings and the errors at -40 C and 125 C at 1.62 V. The bench tells the two apart by `SIGNOFF_SEED`, which signoff leaves empty for nominal runs. It fails on a false operating point: the voltage across R1's common half per kelvin must lie within 3 % of its value at the two trim readings, and VOUT over that voltage within 2 % of its sweep's median.

The model bench (`benches/model.tcl`) drives the channel in the same way. At each corner it reads the untrimmed line at -40 C, 25 C and 125 C at 1.62 V and 1.98 V, the slope step at SLOPE = 20 and the offset step at OFFSET = 20 at 25 C and 125 C, and fits the model's parameters. It then runs the compiled model in ngspice at those parameters and compares it with the channel at the same three temperatures and two supplies at the code pairs (10, 26) and (23, 5), which the extraction never uses, and at (10, 26) at 0 C and (23, 5) at 70 C at 1.8 V. The largest difference is `model.error_c`. It also fits the channel's supply transfer and prints the channel's and the model's ripple at 1 kHz, 100 kHz and 1 MHz. The model-codes bench (`benches/model_codes.sp`) solves the compiled model alone, at its default parameters, and holds its offset span to the channel's own span limits.

The start-up bench (`benches/startup.sp`) ramps VDD through 1 ohm to 1.62 V in 10 us from a discharged channel at every corner, with SLOPE = 16, OFFSET = 24 and the code pins following VDD. After 250 us it powers the running channel down in 10 us, leaves it off for 1 ms and ramps it again. It gives `settle_cold_us` and `settle_restart_us`, each timed from the start of its ramp until VOUT stays within 0.5 C of its reading at the end of that run, and `settle_us`, the later of the two. Either final reading outside 1.5 C about the junction plus eight DAC steps stops the bench.

The dead-release bench (`benches/dead_release.sp`) holds VDD at the corner's value through 1 ohm and holds the core dead for the operating point only (VG 30 mV below VDD, the OTA's X2 at 0.05 V, A, DB and E at 0 V), then releases it for 150 us with SLOPE = 16 and OFFSET = 24. It gives `settle_us`, timed from the release until VOUT stays within 0.5 C of its final value, with `final_miss_c` and `overshoot_c`. A final reading outside the start-up bench's window (1.5 C about the junction plus eight DAC steps) has not settled, and the bench then gives the whole run as its settling time. A supply ramp starts the core through displacement currents, so only this bench shows the core start-up at work.

The ripple bench (`benches/ripple.sp`) drives VDD through 1 ohm with the code pins following it, as the logic that holds them shares the supply. Its AC run from 1 Hz to 1 MHz gives `worst_c_per_v`, the largest |VOUT / VDD| over 2.000 mV/K, and the frequency where it lies. The ripple-shift bench (`benches/ripple_shift.sp`) puts 30 mV at 100 kHz on VDD from the settled operating point, lets the loops take up any rectified offset for six periods, and gives `mean_shift_c`, the mean reading over the last four whole periods less the reading without ripple, and `swing_c`. The noise bench (`benches/noise.sp`) runs `.noise` at VOUT with the 10 pF load, without KLU, and gives the density at 1 Hz, 1 kHz and 100 kHz and `rms_c`, the integral from 1 Hz to 10 MHz in degrees.

The gradient bench (`benches/gradient.tcl`) reads each pnp's box and emitter net from a flat Magic extraction of the built GDS, finds the same pnp in the simulated netlist by its emitter net, and sets each unit's `dtemp` for 2 C between the array's outer edges along x, y and both diagonals.

### 6.3 Planted faults

Each planted fault is a patch in `tests/cases/faults/` that signoff applies to a copy. The table gives the row that each must fail.

| Fault | Slip | Row |
|---|---|---|
| `buffer_miller_halved` | the buffer's Miller capacitor halved | `phase_margin_buffer` |
| `ota_miller_to_vss` | the OTA's Miller network returned to VSS | `supply_rejection` |
| `buffer_filter_on_feedback` | the buffer's input filter on its feedback input | `output_noise` |
| `dac_bits_exchanged` | the DAC's bits 3 and 4 exchanged | `offset_span_down` |
| `dac_bits_exchanged_model` | the same slip, against the model | `model_agreement` |
| `model_offset_reversed` | the model's offset term with its sign reversed | `model_offset_span_up` |
| `core_startup_removed` | the core start-up's output devices left out | `dead_core_release` |
| `reference_startup_removed` | the reference leg's start-up removed | `startup_settle` |
| `q1_at_corner` | Q1 drawn at a corner of the array | `gradient_shift` |

The ripple transient is a bench of its own so that the fault aimed at the ripple transfer does not wait for it: with the OTA's Miller network returned to VSS, the transient ran 10.8 minutes at fast_hot. The model's sign fault is aimed at the model-codes bench, which simulates the model alone, instead of at the model bench, which solves 24 channel points at every corner.

## 7. Files

| Path | Contents |
|---|---|
| `spice/` | one SPICE subcircuit a block, and the top |
| `layout/` | the Magic script of the core and the script that renders its picture |
| `benches/` | ngspice decks and includes (the starting guesses among them), the Tcl trim, span, gradient and model benches and their ngspice pipe, the phase-margin and CMRR readers; `benches/records/` holds the decks of the record runs |
| `trim/trim.tcl` | the production trim procedure |
| `model/` | the Verilog-A model and the script of its long records |
| `tests/` | Tcl unit tests; `tests/cases/` holds their inputs and `tests/cases/faults/` the planted faults |
| `signoff/` | sign-off configurations, locked limits, pending list, crossings |
| `doc/datasheet.rst` | the datasheet, with its curves in `doc/plots/` |
| `doc/design_review.rst` | review findings and the runs that cover them |
| `doc/plan_changes.rst` | where the design departs from the plan, and why |
| `doc/failures.rst` | design failures met, with cause and fix |
