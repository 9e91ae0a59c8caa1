# Recorded runs

These runs were made once, outside CI. Each section names the commit whose circuits and benches it ran on, says what was run and what it showed. `make records` repeats the crossing runs, the slope-code scans, the device-voltage run and the skewed start-ups; the configuration that adds their corners and benches is `benches/records.toml`. `make model-records` repeats the code map and the trim yield through the model.

## Redrawn leaf schematics against the typed-out ones

ptat_core, curvature, gain_stage, startup and gate_rail were redrawn with wires, and the two ladders are now typed out by `xschem/ladders.py`, in commit b43d035. Each cell's new netlist was compared with the one that the general schematic writer had produced (commit c6e6b02) by `netgen -batch lvs` with `xschem/netgen_strict.tcl`, a setup that merges no series or parallel devices, permutes no pins and deletes no property, so every unit, size, junction area and wire load is compared as written.

| Cell | Devices | Result |
|---|---|---|
| ptat_core | 78 | Circuits match uniquely, no property errors |
| curvature | 33 | Circuits match uniquely, no property errors |
| gain_stage | 11 | Circuits match uniquely, no property errors |
| startup | 38 | Circuits match uniquely, no property errors |
| gate_rail | 6 | Circuits match uniquely, no property errors |
| slope_ladder | 102 | Circuits match uniquely, no property errors |
| value_ladder | 111 | Circuits match uniquely, no property errors |

The netlists of gain_stage, startup, gate_rail and both ladders are also byte for byte the old ones. The strict setup was checked against altered copies: a resistor unit with its ends swapped, a MOS with drain and source swapped, a dropped Q2 unit, and a one-step change of w, l, as, C or Nx each made the comparison fail.

## Noise contributions

`make noise-table` runs the noise bench at tt (3.3 V, 27 degC, mid codes, 0.1 to 10 Hz) and prints each device's share of the output noise power, summed over its noise sources. Before the resize the bench ran on commit c6e6b02, after it on commit c6a0849.

| Contributor | Before | After |
|---|---|---|
| Output noise | 88.9 uVrms | 45.5 uVrms |
| Gain stage, block | 84.6% | 41.4% |
| M1, M2 (input pair) | 22.1%, 22.1% | 12.9%, 12.9% |
| M3, M4 (NMOS load) | 20.2%, 20.3% | 7.8%, 7.8% |
| PTAT core, block | 15.3% | 58.6% |
| MB0, MB1 | 5.0%, 5.0% | 19.0%, 19.0% |
| MD0, MD1 | 1.8%, 1.8% | 7.0%, 7.0% |
| MA0, MA1 | 0.8%, 0.8% | 3.2%, 3.2% |
| R1's fixed part, each unit | 0.003% | 0.013% |
| Every rppd resistor together | 0.03% | 0.10% |

The gain stage's input pair went from 10/5 um to 30/10 um and its load from 2/10 um to 4/30 um, and M6 from 4/10 um to 4/15 um. The noise bench's figures after the resize are 41.6 uVrms at slow_cold and 50.2 uVrms at fast_hot, with the gain stage at 38.3% and 45.2%, below the core at every corner (row `noise_gain_share`). The rppd resistors give almost nothing: the kit's rppd flicker noise is small, and their thermal noise over 10 Hz is a fraction of a uV.

## Noise priced in area

The remaining noise is flicker noise of MOS gates, so it falls with gate area. A copy of the netlists of commit c6a0849 with W and L of every mirror unit (MA, MB, MC, MD), the tail MT and the gain stage's pair and load scaled by the same factor, at the same W/L, was run through the noise bench's deck at tt:

| Scale of W and L | Gate area of those devices | Output noise |
|---|---|---|
| 1 (as built) | 1,000 um2 | 45.5 uVrms |
| 3 | 9,000 um2 | 15.3 uVrms |
| 3.2 | 10,240 um2 | 14.4 uVrms |

The 15 uVrms stretch row therefore costs about 9,300 um2 more gate area, about a quarter of the drawn core's area budget, and no resistor area. This run did not check the phase margin, headroom or start-up of the scaled devices, so `noise_stretch` stays a stretch row with its figure of 45.5 uVrms at tt.

## Trim with one production design file

The trim bench used to build its design at each corner and mismatch sample from that corner's own simulated ladders, with a fixed p_ratio of 1.3325 and a residual of 4.0e-4. It now reads the committed `dulmera/design.json`, generated at tt, as a tester would. Before: the trim bench of commit c6e6b02 on the circuits of commit c6a0849, run with `signoff sim signoff/dulmera.toml trim --corner C --samples 0`. After: `signoff run` on commit 8d0a6ee, whose circuits are the same.

| Corner | Codes before, after | VREF error at 2.3, 3.3, 3.6 V, before | after | Box TC at 2.3, 3.3, 3.6 V, before | after |
|---|---|---|---|---|---|
| tt | (130, 131), (131, 132) | +0.031, +0.028, +0.031% | +0.024, +0.020, +0.024% | 7.85, 7.96, 7.89 ppm/degC | 8.12, 7.69, 7.90 ppm/degC |
| slow_cold | (135, 130), (135, 130) | +0.041, +0.036, +0.040% | the same | 8.25, 8.32, 8.27 ppm/degC | the same |
| fast_hot | (128, 133), (128, 133) | +0.033, +0.030, +0.033% | the same | 7.51, 7.58, 7.52 ppm/degC | the same |

Only tt moved, by one code of each, because the design file's residual (2.5e-4, from the quadratic fit of three tt sweeps) differs from the old constant, which was the slope measured at code 131 rather than the slope that the procedure predicts. The other corners pick the same codes from the tt tables as from their own, so a common resistor scale drops out as expected. Over the 20 mismatch samples at tt the worst figures after the change are +0.068% and 10.2 ppm/degC; the samples were not rerun with the old bench on this circuit.

## Crossings

`make records` ran each block's shortest bench at the corners that cross transistors against passives: ss transistors with bcs resistors, capacitors and HBTs (`ss_bcs`), ff transistors with wcs passives (`ff_wcs`), and, as in CI, slow and cold (`slow_cold`) and fast and hot at 2.3 V (`fast_hot_2v3`). Each bench ran at both supply ends and at -40 and 125 degC where its rows ask for them, with no mismatch samples. The run was `make records` on the working tree of commit b218061 (the circuits and benches of the README's run; the tree differed from it in docs only), with the extracted netlists of the four drawn blocks in every deck, in 52 minutes on 8 cores with only documents being edited beside it (the same target took 29 minutes on commit 82b0db3). Every row of CI that CI meets was met at every crossing; the table gives the worst figure of each, and the rows that are open in CI (the branch dips and the 30 us design figures) are open at the crossings too.

| Row (bench) | ss_bcs | ff_wcs | slow_cold | fast_hot_2v3 |
|---|---|---|---|---|
| startup_settle (startup), us | 37.5 | 36.1 | 42.2 | 29.7 |
| startup_overshoot (startup), % | 0.000012 | 0.000003 | 0.000004 | 0.000006 |
| startup_branch_dip (startup, open in CI), % | 33.5 | 83.3 | 76.6 | 13.2 |
| supply_current (startup, corner's own supply and temperature), uA | 5.60 | 4.45 | 4.66 | 5.33 |
| startup_static_settle (startup_static), us | 24.2 | 24.8 | 32.6 | 17.9 |
| startup_static_overshoot (startup_static), % | 2.19 | 0 | 0 | 3.74 |
| startup_static_branch_dip (startup_static, open in CI), % | 24.4 | 17.0 | 27.5 | 46.0 |
| startup_kick (startup_current), nA | 0.022 | 0.050 | 0.022 | 0.049 |
| startup_standing (startup_current), nA | 50.5 | 55.6 | 46.3 | 60.0 |
| psrr_100hz (psrr), dB | 76.2 | 73.9 | 74.6 | 75.5 |
| psrr_worst (psrr), dB | 36.1 | 36.8 | 37.0 | 35.8 |
| phase_margin (loop), deg | 57.4 | 61.4 | 63.3 | 55.0 |
| trimmed codes (trim), slope and value | 127, 132 | 137, 132 | 135, 130 | 128, 133 |
| tc_trimmed at 2.3, 3.3, 3.6 V (trim), ppm/degC | 6.95, 7.16, 7.14 | 10.55, 9.76, 9.82 | 8.49, 8.73, 8.71 | 7.84, 8.10, 8.10 |
| vref_trimmed at 2.3, 3.3, 3.6 V (trim), % | +0.052, +0.046, +0.049 | +0.022, +0.022, +0.028 | +0.038, +0.035, +0.040 | +0.034, +0.033, +0.037 |

Every DC point that these figures use was checked against a settling transient of the same circuit; all held, the largest difference 0.0068 mV (startup_current at ss_bcs). No block stopped working at a crossing, so no crossing needed a mend or a row of its own.

The same table on commit a074420, with the Miller capacitor, the ramp follower and the old start-up cell, gave start-up times of 52.5 to 74.6 us from a ramp and 34.5 to 54.2 us from a static supply, PSRR at 100 Hz of 51.9 to 55.1 dB and phase margins of 57.6 to 62.6 deg; those figures no longer describe the circuit.

## Box TC against slope code at the corners

`benches/slope_scan.py` sweeps VREF from 27 degC outward at slope codes 96 to 160 with the value code at 128 and the corner's supply, and gives the box TC at each. It ran at slow_cold (2.3 V) and fast_hot (3.6 V) through `make records` on the working tree of commit 82b0db3, with the start-up cell before the restart change, on the extracted blocks, with each code's 27 degC point and both ends checked against a settling transient (worst difference 0.0026 mV at slow_cold and 0.0019 mV at fast_hot). The rerun in `make records` on commit b218061 (see Crossings) put the least box TC at code 136 at slow_cold (8.86 ppm/degC) and at code 128 at fast_hot (8.10 ppm/degC), within 0.04 ppm/degC of the table.

| Slope code | 96 | 104 | 112 | 120 | 122 | 124 | 126 | 128 | 130 | 132 | 134 | 136 | 138 | 140 | 144 | 152 | 160 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold, ppm/degC | 117.9 | 93.4 | 69.3 | 45.6 | 39.8 | 33.9 | 28.2 | 22.3 | 16.5 | 10.8 | 9.0 | 8.8 | 13.7 | 18.6 | 28.7 | 49.0 | 69.5 |
| slow_cold, VREF at 27 degC, V | 0.5171 | 0.5133 | 0.5096 | 0.5059 | 0.5051 | 0.5042 | 0.5033 | 0.5024 | 0.5016 | 0.5007 | 0.4999 | 0.4990 | 0.4982 | 0.4973 | 0.4957 | 0.4925 | 0.4894 |
| fast_hot, ppm/degC | 98.4 | 73.3 | 48.8 | 24.6 | 18.7 | 12.7 | 8.7 | 8.1 | 11.9 | 17.0 | 22.0 | 27.3 | 32.5 | 37.8 | 48.3 | 69.6 | 90.7 |

The least box TC lies at code 134 to 136 at slow_cold (8.82 ppm/degC at 136) and at code 128 at fast_hot (8.09 ppm/degC), against about 131 at tt, so R1's centre stays within 5 codes of mid-scale at both extremes and leaves about 120 codes of range on either side for mismatch. Each code step moves the box TC by about 2.5 to 3 ppm/degC on either side of the least value. The same scan on commit a074420, before the gain stage and start-up were rebuilt, gave 8.66 ppm/degC at code 136 and 7.33 ppm/degC at code 128, within 0.8 ppm/degC of these figures at every code.

## Device voltages at 3.6 V on the final sizes

This operating-point run has since been replaced by the device-stress bench in CI, which covers the start-up transients as well (see Device voltages over the start-up below). `benches/stress.py` solved the operating point of the whole macro at 3.6 V with every code bit at 0 and then at 1, and took the largest |VGS|, |VGD| and |VDS| of every MOS. It ran through `make records` on commit c6a0849 with the tt, slow_cold and fast_hot models at 27, -40 and 125 degC.

| Models, temperature | Largest voltage | Device |
|---|---|---|
| fast_hot, 125 degC | 3.276 V, VGS | first leaker device in startup (ML0) |
| tt, 27 degC | 3.055 V | not kept (the run's device list was overwritten by the next corner's) |
| slow_cold, -40 degC | 2.986 V | not kept |

At fast_hot the next largest are 3.251 V from drain to source on MN2 of the gate rail and on the pull-ups MU6 and MU7 of the value ladder's code inputs. Every device stays under the kit's 3.3 V, with 24 mV of margin at fast_hot, as before the resize: the gain stage's new sizes moved none of these devices.

## Loop check against a closed-loop step

`benches/loop_step.sp` (now `benches/loop_step.py`, which takes the top level from `spice/dulmera.spice`) puts a 1 mV step, with a 1 ns edge, in series between the gain stage's output and the mirror gate line, at the point where the loop bench injects. It was run at tt, 3.3 V and 27 degC through `benches/ngrun.py` with the corner's header, on the first gain stage (commit bb96058, input pair 10/5 um), and has not been repeated since the resize.

| Quantity | Closed-loop step | Predicted from the loop bench |
|---|---|---|
| Final change of the gain stage's output | -0.9996 mV | -1 mV (loop gain 68 dB) |
| Overshoot | 0.0% | none for 78.9 degrees of margin |
| Rise time, 10 to 90% | 6.3 us | 6.7 us (0.35 over the 52.1 kHz unity-gain frequency) |

The step settles without ringing and as fast as the measured unity-gain frequency predicts, so the double-injection margin is not overstated by missing gate load.

## Slope code against box TC at tt

On the first circuit (commit bb96058), slope codes 100 to 198 in steps of 2, and 128 to 134 in steps of 1, were swept from 27 degC outward with the value code at 128 and a 3.3 V supply, using the trim bench's fixture and the tt models. The lowest box TC, 7.7 ppm/degC, is at slope code 131, where (VREF at 125 degC - VREF at 27 degC) / VREF at 27 degC is +3.9e-4. The procedure then aimed at that residual. The production design file now takes its residual from three sweeps of the current circuit at tt (`benches/design.py`). Mid-scale gives 10.0 ppm/degC, and each code step moves the box TC by about 2.5 ppm/degC away from the minimum.

| Slope code | 120 | 128 | 130 | 131 | 132 | 134 | 140 |
|---|---|---|---|---|---|---|---|
| Box TC (ppm/degC) | 33.6 | 10.0 | 8.2 | 7.7 | 9.0 | 14.0 | 29.4 |

## Ladders at the corners

On commit bb96058, whose ladders and gate rail are those of today, `benches/ladders.cir` was run alone at tt (3.3 V, 27 degC), ss with wcs resistors (2.3 V at -40, 27 and 125 degC) and ff with bcs resistors (3.6 V at -40, 27 and 125 degC). Every step of both ladders was monotonic at each of them (`ladder_ok = 1`).

| Corner | vsw |
|---|---|
| ss, 2.3 V, -40 / 27 / 125 degC | 1.57 / 1.67 / 1.84 V |
| tt, 3.3 V, -40 / 27 / 125 degC | 2.62 / 2.72 / 2.89 V |
| ff, 3.6 V, -40 / 27 / 125 degC | 2.98 / 3.08 / 3.24 V |

The bench makes vg with its own mirror-unit fixture, so vsw here differs by some tens of mV from vsw in the whole macro (see the device voltages below). With every switch closed at ss, 2.3 V and 125 degC, the slope ladder's switches add 47 Ohm (0.035% of R1) and the value ladder's 149 Ohm (0.029% of R4). These two figures were taken with the first gate rail, whose vsw at that corner was 1.67 V, against 1.84 V now, so they are upper bounds for this revision.

## Start-up with the gain stage's input skewed

`benches/startup_skew.py` takes the start-up deck and the top level as they stand and adds a DC source in series with the OTA's vb input, which adds an input offset of either sign. The plan puts the offset's sigma near 0.8 mV, so 3.2 mV is 4 sigma, and 6 mV was run as well; the resized pair's offset sigma is smaller still. Each run ramps vdd in 10 us, once at slow_cold (-40 degC, 2.3 V) and once at fast_hot (125 degC, 3.6 V). The runs are those of `make records` on the working tree of commit b218061 (see Crossings), on the extracted blocks.

| Added offset | slow_cold: settle, branch dip, VREF | fast_hot: settle, branch dip, VREF |
|---|---|---|
| -6 mV | 39.0 us, 12.2%, 0.5360 V | 23.2 us, 1.0%, 0.5323 V |
| -3.2 mV | 38.8 us, 13.5%, 0.5202 V | 23.1 us, 0.9%, 0.5167 V |
| +3.2 mV | 38.2 us, 17.1%, 0.4827 V | 22.4 us, 2.9%, 0.4800 V |
| +6 mV | 37.8 us, 19.3%, 0.4652 V | 21.7 us, 3.2%, 0.4635 V |

The core started and regulated in every case, within 40 us against the 100 us of the start-up row, and VREF did not overshoot. On commit 82b0db3, with the start-up cell before the restart change, the same runs settled within 15.1 to 39.6 us with branch dips of 1.5 to 8.3%. An offset of either sign only moves the settled VREF, which the trim takes out. The same runs on commit a074420, with the ramp follower and the old start-up cell, settled within 37.6 to 51.7 us.

## Operating points of the extracted macro

The first sign-off runs on the extracted core blocks (commit 6fec4db, before the benches seeded their operating points) lost about half of the trim runs. Readings at 125 degC came out 10% low, and the alive window accepted them. The circuit of the trim bench's readings deck at slow_cold, 2.3 V, 27 degC and codes (64, 128) was solved by hand-assembled ngspice decks in several ways. Magic's own netlists still held their shorted dummies in the first two rows. The later rows drop them, as `layout/own_extraction.py` now does.

| How the point was found | VREF | vsw |
|---|---|---|
| 200 us transient from a supply step, extracted blocks | 0.53394 V | 1.6696 V |
| Operating point, schematic netlists | 0.53392 V | 1.6697 V |
| Operating point, extracted blocks with their dummies | no convergence | |
| The same, seeded with the 200 us transient's node voltages | no convergence | |
| Operating point, extracted blocks without the dummies | 0.51934 V | 1.5558 V |
| The same, seeded with the schematic's node voltages | 0.53394 V | 1.6697 V |

The unseeded point without dummies is not a solution. At tt in the loop deck, a point of the same kind left 26.7 nA flowing from the gate driver MU0 into the slope ladder's gate0 node, while MD0 and the switch gate carried 0.1 pA, and Newton's method started from that point did not converge. With dummy-free extraction and the seeds, every row of `signoff/dulmera.toml` was met at every corner (commit e6cc596). The only fallback needed was for mismatch sample 19 at 2.3 V: its schematic seed came from gmin stepping, and the transient seed completed its sweep. The schematic seed alone failed once more, in gain_stage's configuration at slow_cold, -40 degC and 3.6 V, and that case now retries the schematic's seed with the other solver settings (commit 5153e9d).

## Drawn blocks

`make check` on commit 5153e9d ran the four block configurations and the project's own rule script on the GDS that `make layout` drew. No configuration has a `netlist` key. The run of `signoff/dulmera.toml` notes gate_rail, slope_ladder and value_ladder, and no other cell, as "simulated from the SPICE netlist, with no layout extracted", and each run's `cells.spice` holds the project's extraction of the four drawn blocks. The block configurations print no such note: their `cells.spice` holds the project's extraction of that block alone, and each deck includes the schematics of the other six cells after it, as its include lines show.

| Block | Area | DRC, kit deck | LVS | LU.b worst (at most 20 um) | M1.e worst (at least 0.22 um) | M2.e worst (at least 0.24 um) |
|---|---|---|---|---|---|---|
| ptat_core | 13,732 um2 | no violation | 74 devices, 8 ports | 17.65 um | 0.250 um | 0.300 um |
| curvature | 8,077 um2 | no violation | 32 devices, 4 ports | 10.55 um | 0.250 um | 0.430 um |
| gain_stage | 3,497 um2 | no violation | 9 devices, 5 ports | 6.90 um | 0.830 um | 0.400 um |
| startup | 3,584 um2 | no violation | 37 devices, 4 ports | 4.15 um | 0.775 um | 0.330 um |

The other wide-metal rules found no wide line, or no space under ten times their limit: Metal3 is wide only in ptat_core (0.95 um closest), and Metal5 only under Cc. The planted layout fault of curvature was caught by LVS ("XQ3_0 is npn13g2 emitters=2 in the schematic and emitters=3 in the layout"), and the planted Cc fault by `phase_margin`, at 29.5 deg at fast_hot, -40 degC and 3.6 V, where all 18 points fell under 50 deg.


## Model fit from block runs

The model bench of `make check`, run by `.ci/run` in a clean clone of commit bdbcec2, fitted the Verilog-A model at each corner from block runs alone (README, Simulating the model) and compared the compiled model with the extracted macro at the codes that the procedure gave the transistors, and at the code pairs (0, 255) and (255, 0), from -40 to 125 degC at 2.3, 3.3 and 3.6 V. The fit's quality figures are the largest residuals of each fitted form against its own block run. The last two rows of the fit figures are not fitted: they are MB's current in the held-node mirror runs and MD's current in the core runs, as the equations give them from every fitted part.

| | tt | slow_cold | fast_hot |
|---|---|---|---|
| Codes from the procedure (slope, value) | 131, 132 | 135, 130 | 128, 133 |
| Model minus transistors at those codes (`error_mv`) | 0.081 mV | 0.080 mV | 0.100 mV |
| Model minus transistors at (0, 255) | 0.100 mV | 0.188 mV | 0.132 mV |
| Model minus transistors at (255, 0) | 0.103 mV | 0.162 mV | 0.132 mV |
| Compared points against their transients, worst | 0.0021 mV | 0.0030 mV | 0.0023 mV |
| NF, TNF | 1.0222, 1.53e-4 /K | 1.0219, 1.46e-4 /K | 1.0225, 1.56e-4 /K |
| Delta VBE offset | -0.023 mV | -0.043 mV | -0.020 mV |
| XIS, EA | 2.48, 1.054 V | 2.57, 1.051 V | 2.44, 1.056 V |
| IS1, IS3 | 23.7, 23.6 aA | 17.5, 17.4 aA | 30.0, 29.9 aA |
| Leakage per npn unit at 125 degC, band gap | 84.5 pA, 1.113 V | 84.5 pA, 1.113 V | 84.5 pA, 1.113 V |
| MC's and MD's ratio to MB at 27 degC | 0.50000, 1.0001 | 0.50000, 1.0001 | 0.50000, 1.0001 |
| MD's output conductance, relative | -5.6e-4 /V | -7.8e-4 /V | -8.4e-4 /V |
| Line sensitivity at 27 degC | 79 ppm/V | 92 ppm/V | 75 ppm/V |
| Slope and value ladder forms against their tables | 0.0052%, 0.0009% | 0.0016%, 0.0011% | 0.016%, 0.0022% |
| Delta VBE, VBE1, VBE3 forms against the core runs | 15, 47, 81 uV | 20, 64, 108 uV | 12, 38, 67 uV |
| Leakage law against the unit run, above its floor | 0.17% | 0.17% | 0.17% |
| MB's current from the equations against the mirror runs | 223 ppm | 258 ppm | 319 ppm |
| MD's current from the equations against the core runs | 228 ppm | 263 ppm | 320 ppm |

NF and TNF lie near the kit's 1.018 and 1.5e-4 /K, and EA and XIS near silicon's. The leakage comes out the same at every corner, since the kit's HBT corners do not move the collector-substrate junction. The largest error left is in the branch current. The tt block runs of the same `make check` were read again by a short script that is not committed. With the measured node voltages put into the equations, the sum of the PTAT, R2 and R3 currents lies within 86 ppm of MB's current, while the model's own PTAT current runs from 205 ppm low at slope code 0 to 159 ppm high at slope code 255. Delta VBE thus grows with the current faster than the ideal law, as a series resistance of the units would make it. The resulting error is at most 0.19 mV of VREF against the 0.5 mV rows, so the equations were left as they are. Every fitted value lay within its physical range.

The planted fault `slope_bits_swapped` (slope6 and slope7 swapped at the top level) ran the same bench at each corner in the same `make check`. The fit read only the blocks, which are right, so it came out the same card as without the fault, while the comparison at the procedure's codes gave 41.3, 39.9 and 42.1 mV at tt, slow_cold and fast_hot. The fit's own figures did not move (NF 1.0222, 1.0219 and 1.0225, MD's current from the equations within 228, 263 and 320 ppm of the core runs), and the procedure, reading the faulty macro, picked slope codes 69, 77 and 64 in place of 131, 135 and 128.

Every figure of the table above was read from that run's model logs at the three corners. The clean-clone `make check` runs of commits 73ce46a (before the settling transients ran longer while the circuit still moved) and a074420 gave the same codes, comparison figures and worst transient differences.

## Code map and trim yield through the model

`make model-records` ran on the working tree of commit 82b0db3 (with the start-up cell before the restart change; the tree differed from that commit in docs only), with the 20-sample mismatch spread of that commit's clean-clone `make check`. It fitted the model at tt again from the block runs (`error_mv` 0.0715 mV, `error_extreme_mv` 0.1285 mV and `error_pattern_mv` 0.1009 mV, the same figures as the sign-off run at tt) and simulated the compiled model in ngspice, 4,096 instances a deck, in 5.7 minutes.

The whole 256 x 256 code map at 3.3 V, 27 and 125 degC, spans 0.4103 to 0.6295 V at 27 degC, and slopes (VREF(125 degC) / VREF(27 degC) − 1) from −3.09% to +4.38%. The procedure's choice from the four readings lands on the best code of the map:

| Choice | Slope | Value | VREF at 27 degC | Slope 27 to 125 degC | Box TC |
|---|---|---|---|---|---|
| The procedure, from four readings | 131 | 132 | 0.500088 V | +3.485e-4 | 7.30 ppm/degC |
| The map, slope nearest the residual 2.9e-4, then VREF nearest 0.500 V | 131 | 132 | 0.500088 V | +3.485e-4 | 7.30 ppm/degC |
| The map, least box TC within 4 slope codes, each at its best value code | 131 | 132 | 0.500088 V | +3.485e-4 | 7.30 ppm/degC |

At slope code 131 the value steps lie between 0.382 and 0.405 mV, so no step is missing or doubled.

The trim yield was drawn over 2,000 model dies (seed 1) with the spread that the 20-sample mismatch run of that `make check` measured at mid-scale: 12.63 mV untrimmed VREF sigma and 47.2 ppm/degC box TC sigma. The kit's IS error of each npn13G2 instance scales delta VBE, so the dies were drawn with an error of Q1 to Q2's saturation current ratio, whose sigma was solved to 11.25% to give the TC sigma, and an error of MD's ratio of 0.973% sigma makes up the rest of the VREF sigma. Each die was read at the two tester code pairs at 27 and 125 degC, trimmed by the procedure with the production design file, and swept from -40 to 125 degC at its codes at 3.3 V.

| Result | Dies | Share |
|---|---|---|
| Trimmed within ±0.3% and 25 ppm/degC | 2,000 | 100% |
| Trimmed, outside those limits | 0 | 0% |
| Rejected, outside the trim ranges | 0 | 0% |
| Rejected for another reason | 0 | 0% |

The trimmed dies' VREF error at 27 degC lay between −0.075% and +0.079%, and their box TC had a median of 7.37, a 99th percentile of 7.99 and a worst case of 10.03 ppm/degC. This is the model at tt alone, with only the IS ratio and MD's ratio varying; the corners' own trimmed figures are the rows of the sign-off. The same records on commit bdbcec2, before the gain stage and start-up were rebuilt, also put the procedure's pick at (131, 132) and trimmed all 2,000 dies within the limits.

Two development runs of the records failed before the version above (uncommitted versions of `benches/model_records.py`, on the tt card of the working tree). The first check of the least box TC put the procedure's pick twice in one deck, and ngspice refused the duplicate instance. The first spread calibration drew the dies with an offset of delta VBE, which found no solution: an offset of 3 mV sigma gave 10.8 mV of VREF sigma but only 2.3 ppm/degC of TC sigma, because a constant offset adds a current that is nearly flat in temperature. The spread now scales delta VBE, as the kit's IS mismatch does.

## Device voltages over the start-up

This section records the start-up cell before commit 50e38e9, which rebuilt it; the rebuilt cell's figures are in the section device voltages over the rebuilt start-up.

`benches/device_stress.py` runs the whole macro at 3.6 V, with the four core blocks extracted, through the 10 us ramp, the 1 ms ramp and the static start of the start-up benches and the operating points with every code bit at 0 and at 1. It takes the largest voltage between every pair of terminals of every MOS and npn13G2 at every time point. The kit rates 3.3 V from gate to source or drain on the thick-oxide devices, 5.3 V of drain-source breakdown, BVCEO 1.4 V and BVCBO 3.8 V (SG13G2 Process Specification, Rev. 1.2, sections 2.4, 2.5 and 3.1). Extracted MOS devices carry Magic's names: in the start-up cell x2 is MSD, x8 is the first leaker ML0 and x22 a leaker further down, and in ptat_core x20 is a mirror unit.

The figures went through three attempts, each run with `signoff sim` at tt, slow_cold and fast_hot on the working tree of the commit named:

| Attempt | Circuit | Gate to source or drain, tt / slow_cold / fast_hot | QS collector-emitter | Result |
|---|---|---|---|---|
| 1 | the 44 hv NMOS of the ladders and code inputs lengthened to 0.6 um, on commit a4706c8 | 5.59 / 5.31 / 3.60 V, all in the static start | 3.32 / 3.13 / 3.51 V | operating points within 3.28 V |
| 2 | the first ramp follower (an NMOS mirror from nc feeding vg) and the vb kick, on the same commit | 5.10 V at tt in the static start, and 3.32 V at every operating point on the follower's NMOS | 3.34 V at tt | the follower's NMOS was over its rating at rest, so the follower was redrawn |
| 3 | a clamp of two diode-connected NMOS devices on the sense node s | not run | not run | the kick was too weak: the static start took 100 us at fast_hot, 125 degC, 2.3 V, so the clamp was not kept |

The committed circuit (the diode-pair follower of the design failures) gives, in `make check` run by `.ci/run` in a clean clone of commit a074420 (the same figures as in that of commit 467d871):

| Corner | Operating points and both ramps, gate to source or drain | Static start, gate to source or drain | Any two MOS terminals | QS, VCE with the base driven | QS, VCB |
|---|---|---|---|---|---|
| tt | 3.055 V (x8, VDG) | 5.127 V (x2, VGS, at 0.11 us) | 5.419 V (x2, VSB) | 3.340 V | 3.336 V |
| slow_cold | 2.905 V (x8) | 4.885 V (x2, at 0.10 us) | 5.387 V (x2) | 3.135 V | 3.127 V |
| fast_hot | 3.276 V (x8) | 3.600 V (x20, VGS, at 0 us) | 4.414 V (x22, VSB, 10 us ramp) | 3.519 V | 3.529 V |
| tt, 3 mismatch samples | | up to 5.154 V (x2) | up to 5.448 V (x2) | up to 3.343 V | up to 3.338 V |

Every operating point and both ramps stay within the 3.3 V gate rating, with 24 mV to spare at fast_hot, where vsw is 3.228 V. The static start does not, for two reasons that no attempt removed. Its dead state itself puts vdd from gate to drain on every mirror device (vg at vdd, the drains at 0 V) until the kick has pulled vg down. And as vg is released, the node sr between MS1 and MSD, which nothing holds while the core is dead, follows MS1's gate below ground, down to about -1.8 V at tt. QS's collector is the sense node s, which the leakers pull toward vdd while the core is dead, so QS sees up to 3.5 V from collector to emitter as its base starts to conduct. BVCEO is an open-base figure, and QS's base sits on va, but the bench holds every driven base to BVCEO. VCB stays under BVCBO at every corner.

## Start-up from every supply ramp

These development runs led to the present gain stage and to the start-up cell that came before the restart change below. Each ran one bench at one corner and condition with `signoff sim`, with the start-up cell (and, in the first three, the gain stage) from its schematic and the other core blocks extracted, on the working tree of commit 9cf0610 with the variant named. That cell's figures came from the clean-clone run of commit 9824e77.

The first runs replaced the Miller capacitor by a grounded one. Cc from x to vss gave a phase margin of 38.8 deg at tt (2 pF), 63.1 deg (4 pF) and 72.5 deg (6 pF) at mid-scale codes and 27 degC; 4.5 pF (54.8 um square) was kept, which gave 55.5 deg at worst over every corner, end and code pair in the clean-clone run.

The start-up cell went through these variants. The kick ratio is the width of the kick device over that of the diode MKD, all 10 um long; "x kick" is MK2's mirror into x through MKP1 and MKP2.

| Variant | 10 us ramp, 125 degC, 2.3 V | Static start, tt, -40 degC, 3.6 V | 10 ms ramp, -40 degC, 3.6 V | Why it was not kept |
|---|---|---|---|---|
| 32 leakers on vdd, no clamp on s (the old cell) with Cc on vss | never started (tt) | | | s stayed under 0.25 V at 2.3 V and 125 degC |
| clamp MKD, kicks on vg and vb at 20 times MKD, 8 x 50 um leakers in their own well | settled at 73.5 us (tt) | | | the OTA slewed x at about 70 nA from a state where Q1 hardly conducts |
| kick on vg 20x, kick on x 60x (MKP2 3/10), one 0.15/200 um leaker with its gate on vss, MS1 0.3/30 um | 31.8 us (tt), 37.8 us (slow_cold) | branch dip 96.5% | overshoot 0.2% at tt, 7.7% at fast_hot | the dip, and 131 nA of standing current at fast_hot |
| kick on x alone (MK 0.15 um), otherwise as above | 27.6 us (slow_cold) | overshoot 10.7%, dip 31.6% | overshoot 17.0% at tt | the charge on x has no release in time |
| kick on vg 20x, on x 60x, leaker gate on x, MS1 0.15/30 um | 39.9 us (slow_cold) | dip 104% | overshoot 0.16% at tt | the dip, and 76 nA of standing current at fast_hot |
| kick on vg 10x, on x 60x, leaker gate on x, MS1 0.15/45 um | 33.3 us (slow_cold) | dip 13.2% | overshoot 6.0% at tt, 12.0% at fast_hot | the 10 ms overshoot |
| the same with MK 15x | 36.7 us (slow_cold) | dip 86.0% | overshoot 0.99% at tt | the dip |
| the same with MK 10x and MKR (kept then) | 39.4 us (slow_cold) | dip 9.1% | overshoot 0.07% at tt, 0.26% at fast_hot | kept |
| the committed cell with MKP2 6/10 | 29.0 us (slow_cold) | overshoot 23.2%, dip 35.0% | overshoot 0.08% at tt | the static overshoot |

On the extracted start-up and gain stage that cell gave a branch dip of up to 42.0% in the static start and 41.5% from a 10 us ramp, both at -40 degC and 3.6 V, where the schematic gave 9.1% at tt: the dip depends steeply on the kick's strength at 3.6 V, where the leak is largest, so `startup_branch_dip`, `startup_static_branch_dip` and `startup_ramp_branch_dip_100us` stay open with these attempts. Every variant above 10x on vg gave a larger dip, and every variant below it a larger overshoot after a slow ramp.

A 100 ns supply step at tt, -40 degC and 3.6 V drove the nodes between the series leakers to -8.6 V with their wells on vdd and to -11 V in a well of their own, and -1.8 V with the kit's non-quasi-static model (rfmode=1 on the leakers). The single 0.15/200 um leaker left no node below -0.53 V. This is why the leaker is one straight device (design failures, series leakers and long sense devices in a 100 ns step).

## Device voltages over the rebuilt start-up

`benches/device_stress.py` now runs a 100 ns supply step from 0 V as well, the fastest physical start, and prints for the worst device of each rating how long it stays above it (`t_over_us`, `t_over_vterminal_us`, `t_over_vce_us`) and a table of every device above a rating in any start. In the clean-clone run of commit 9824e77, before the restart change:

| Corner | Gate to source or drain (static start) | Time above 3.3 V, worst device | Any two MOS terminals | QS, VCE with the base driven | QS, VCB | At rest, gate to source or drain |
|---|---|---|---|---|---|---|
| tt | 3.600 V, mirrors MA0 to MD1 | 0.27 us | 3.601 V | 0.760 V | 0.753 V | 3.026 V |
| slow_cold | 3.600 V | 0.24 us | 3.620 V | 0.869 V | 0.859 V | 2.875 V |
| fast_hot | 3.600 V | 0.34 us | 3.604 V | 0.606 V | 0.622 V | 3.251 V |
| fast_hot, 3 mismatch samples | 3.600 V | up to 0.33 us | up to 3.606 V | up to 0.611 V | | up to 3.256 V |

The 100 ns step reproduces none of the static start's overstress. In the step, vg follows vdd through M7 and the kick pulls the mirrors on within a few microseconds, so no MOS gate sees more than 3.226 V (the value ladder's code inputs on vsw at the end of the run) and QS's collector stays under 0.76 V. The mirrors' 3.6 V from gate to drain exists only in the held dead state of the static start, and so does vsw at 3.40 V at fast_hot. The old cell's other static-start stresses are gone with it: the node between MS1 and MSD no longer exists, and QS's collector is held by MKD.

## Restart after a power-down

`benches/restart.sp` powers the macro up, takes the supply to 0 V for 10 us, 200 us or 5 ms, and ramps it back in 10 us. Run with `signoff sim signoff/dulmera.toml restart --corner CORNER` on commit 25f5327 (the previous start-up cell, extracted core blocks), it gave these times from the start of the return ramp until VREF stays within 1%, at -40 degC and 2.3 V:

| Corner | First start | 10 us at 0 V | 200 us at 0 V | 5 ms at 0 V |
|---|---|---|---|---|
| slow_cold | 39.1 us | 134.9 us | 167.7 us | 127.7 us |
| tt | 33.9 us | 75.4 us | 76.3 us | 66.2 us |
| fast_hot | 29.4 us | 46.0 us | stopped, time step too small | 43.9 us |

Every other condition (125 degC, or 3.6 V) restarted within 48 us. The stopped run is why the bench now runs through `benches/ngrun.py` with trtol 1 (design failures).

The variants below were run as ngspice reruns of those run folders, with the start-up cell replaced by the variant's schematic netlist and every other core block extracted, after 200 us at 0 V. "Dip" is the largest `branch_dip_pct` of the first start over slow_cold, tt and fast_hot at -40 degC and both supply ends, and "10 ms" is the largest overshoot from a 10 ms ramp at -40 degC (reruns of `startup_ramp` run folders, where measured).

| Variant | Restart, slow_cold, -40 degC, 2.3 V | First start there | Dip | 10 ms | Why it was not kept |
|---|---|---|---|---|---|
| previous cell (leaker gate on x, CS 6 um) | 126.8 us | 36.3 us | 44.0% | 4.9% | the restart |
| pulse on x from a 150 fF capacitor and a 1:12 mirror | 74.3 us | 47.1 us | | | slows every first start |
| leaker gate on va | 47.9 us | 35.7 us | 65.7% | 5.9% | restart still waits on s |
| gate on x, CS 10 um | 30.4 us | 25.9 us | 46.0% | 19.6% | the 10 ms overshoot |
| gate on x, CS 12 um | 23.5 us | 24.4 us | 61.6% | | the dip |
| gate on va, CS 12 um | 24.0 us | 24.5 us | | 19.3% (extracted) | the 10 ms overshoot |
| gate on va, MXS 1/10 um | 145.0 us | 39.3 us | 79.3% | 0.5% | the restart (239 us at tt) |
| gate on va, MXS 0.3/10 um (committed) | 36.2 us | 36.1 us | 71.5% | 1.2% | kept |
| gate on va, MXS 0.45 or 0.6/10 um | 38.1, 52.0 us | 36.5, 37.1 us | 75.0, 76.9% | | no smaller dip, slower restart |

With MXS at 0.3/10 um, 35 of the 36 restart conditions restarted at most 0.3 us slower than the first start at the same condition (schematic start-up cell). The 36th, tt at -40 degC and 2.3 V after 10 us at 0 V, stopped with a time step too small in the return ramp, before the deck set trtol. The figures of the committed, extracted cell are in the README, from the clean-clone run named there.

## Extraction gaps

These runs estimate what the project's extraction leaves out of the gain stage's input pair and of the rppd bodies (design review R28). They ran on the circuits of commit 9c54b27, which are those of 467d871, with `signoff sim` and a copy of `signoff/dulmera.toml` whose gain_stage extraction had parts added to the tail node. The modified extraction was not committed.

The input pair's n-well is one rectangle from (0.75, 17.50) to (47.25, 35.40) um in the gain stage's GDS, 832 um2 with a 128.8 um perimeter, tied to the tail. The kit has no plain n-well to substrate diode, so its outer isolation-box junction (`ddnwpsub` without pWellBlock: `doutcaparea_mod`, `doutcapcorner_mod`, `dsub_mod` and `dsubedge0_mod` of the kit's diode library) stood in for it. That gives 124.7 fF at 0 V and 27 degC (58.4 fF of area, 60.7 fF of sidewall, 5.6 fF of corners), about 70 fF at the tail's working bias (0.99 V at fast_hot and 125 degC, 1.43 V at fast_hot and -40 degC), and 87 fF as the charge-equivalent value up to that bias. Its leakage is 0.98 nA at 125 degC, 16 pA at 85 degC and about 7 fA at 27 degC. The sign-off extraction takes only resistors and capacitors as added parts, so the junction went in as a 150 fF capacitor (or 87 fF, variant `wellQ`) from tail to vss, and its leakage as a resistor from tail to vss of 1.01 GOhm at 125 degC with a temperature law that follows the junction's.

| Bench | Corner and conditions | Extraction as signed off | With the well junction |
|---|---|---|---|
| loop (`pm_deg`) | fast_hot, 125 degC, 3.6 V | 65.79 deg | 65.82 deg |
| loop (`pm_deg`) | fast_hot, -40 degC, 3.6 V | 57.60 deg | 57.65 deg |
| psrr (`psrr_100hz_db`) | slow_cold, 125 degC, 2.3 V | 51.851 dB | 51.837 dB |
| psrr_codes (`psrr_worst_db`) | slow_cold, 125 degC, 2.3 V | 50.583 dB | 50.571 dB |
| trim (`tc_2v3`, `tc_3v3`, `tc_3v6`) | fast_hot | 7.445, 7.385, 7.330 ppm/degC | 7.447, 7.368, 7.314 ppm/degC |
| startup (`settle_us`), worst | every corner and condition | 74.63 us | 74.57 us (`wellQ`) |
| startup_static (`settle_static_us`) | slow_cold, 125 degC, 2.3 V | 54.17 us | 61.75 us (150 fF and leakage), 61.32 us (150 fF), 57.60 us (70 fF and leakage), 54.48 us (leakage) |
| startup_static (`settle_static_us`), worst | every corner and condition | 54.17 us | 58.45 us (`wellQ`) |

Trimmed VREF at 27 degC did not move, and at 125 degC and 3.3 V it fell by 1.5 uV. In the static start the capacitance, not the leakage, slows the phase in which the OTA output rises across Cc; fast_hot at -40 degC and 2.3 V went from 12.43 to 19.10 us. At fast_hot and 125 degC the loop bench needed its solver fallbacks at code pairs (255, 0) and (255, 255) with the well added, and the transient checks of those points agreed within 0.035 mV.

The rppd model of the kit (`res_rppd` in its resistor library) already carries the body's capacitance to its substrate terminal, 90 aF/um2 of area and 25 aF/um of perimeter, half at each end, and every rppd instance has that terminal on vss. An ngspice AC run of single units gave 9.35 fF for a 97.25 um unit, 3.47 fF for a 35.36 um unit and 0.15 fF for a 0.5 um unit, so the simulations carry 649 fF in ptat_core, 263 fF in curvature and 38 fF in the gain stage. Magic's own body capacitance (700, 306 and 41 fF) sits on floating body nets that the simulation leaves unconnected, which avoids counting it twice. What is left out is the spread along each body, which for a 389 um unit (about 200 kOhm and 37 fF) acts near 20 MHz, and about 14 fF of coupling from the bodies to other nets (9.4 fF to vdd in ptat_core and 1.8 fF to vg in the gain stage). No bench was run for these.
