# Dulmera

Dulmera is a curvature-corrected, current-mode bandgap reference for IHP SG13G2. It gives 0.500 V from a 2.3 to 3.6 V supply, draws about 5 uA, and has two 8-bit trim codes, one for its temperature slope and one for its value, with the production procedure that sets them from four tester readings. It is meant for the converters and regulators of a low-power sensor SoC.

Three currents are summed in every branch of the core and mirrored into an output resistor R4: a PTAT current from the VBE difference of Q1 (2 units) and Q2 (16 units) across R1, a CTAT current VBE1/R2, and a T·ln(T) correction (VBE1 − VBE3)/R3, where Q3 runs on a copy of the whole branch current. The correction cancels the bow of VBE, so the trimmed box TC is limited by the second-order residue only.

Dulmera has no logic. The code pins are static inputs into transistor input stages, so there is no RTL, no OpenROAD flow and no logic fault. The datasheet for an SoC integrator is `doc/datasheet.md`.

## Block diagram

```
                 vdd
   +-----------+--+-------+--------+--------+---------------+
   | startup   | MA       | MB     | MC     | MD            | gate_rail -> vsw
   | kick on vg| vg <-----+--------+--------+--- gain_stage: PMOS-input OTA,
   | (QS copies|          |        |        |    M6 level shift onto vg, Cc
   |  Q1)      va --R3A-- vc --R3B-- vb      vref --- Cout 5 pF
   |           |          |        |        |
   |   Q1 x2  R2A       Q3 x2  Q2 x16  R2B  value_ladder (R4, 8 bit)
   |                              |
   |                          R1 fixed + slope_ladder (8 bit)
   +-----------+----------+-------+--------+---- vss
```

The OTA compares va with vb and drives the mirror gate line vg through M6 and the diode M7, so the loop through branch B (the larger resistance) is negative. The compensation capacitor Cc (4.5 pF) runs from the OTA output x to vss, so nothing ties vg to x: vg follows vdd through M7 at any supply ramp or ripple, and neither the mirrors nor x see the supply move. The start-up cell compares a one-unit copy of Q1 (QS) with a small copy of the branch current and an always-on leak. While Q1 carries less than its share, the difference is mirrored onto vg, which it pulls down, and into x, which it charges, so Cc keeps the charge when the kick ends. The kick into x stops by itself once the mirrors turn on, and MXS drains the sense node as x nears its working level, so a slow ramp does not overcharge x. The leaker's gate sits on va, which R2A empties whenever the supply is off, so a restart after a power-down does not wait on the charge that Cc keeps on x. Once the core runs, the cell draws only the leak and the branch copy through QS, under 70 nA.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 2.3 to 3.6 V |
| vss | supply | ground |
| vref | output | 0.500 V after trim, about 460 kOhm source; load it with MOS gates and at most 10 pF |
| slope0 to slope7 | input | slope code, static CMOS levels referred to vdd and vss; a 1 puts its segment of R1 in circuit |
| value0 to value7 | input | value code, likewise; a 1 puts its segment of R4 in circuit |

Mid-scale (128) on both codes is the untrimmed design point. A higher slope code lowers the PTAT share, and a higher value code raises VREF by about 0.08% a step.

## Results

The four core blocks (ptat_core, curvature, gain_stage and startup) are drawn and extracted, and every row below is simulated with their extracted netlists in place. The ladders and the gate rail are not drawn yet and stay schematics, with the estimated route loads in the top level. Every figure is from `signoff run signoff/dulmera.toml` in `make check`, run by `.ci/run` in a clean clone of commit b218061, simulated in ngspice; the run ended SIGNOFF OPEN, with every failed row on the pending list. The last column names the bench and the corner that gave the worst figure. Corners are tt (3.3 V, 27 degC), slow_cold (ss, 2.3 V, -40 degC, wcs passives) and fast_hot (ff, 3.6 V, 125 degC, bcs passives), and each short bench also runs at both supply ends and at -40 and 125 degC.

signoff's own table marks these rows "on the schematic", because three of the seven cells are still schematics. The four drawn blocks in each run are the project's own extraction (see Layout below), as each run's `cells.spice` shows.

| Row | Limit | Worst figure | Netlist | Where (bench, corner) |
|---|---|---|---|---|
| Trimmed box TC at 2.3, 3.3 and 3.6 V | at most 25 ppm/degC | 8.49, 8.73, 8.71 ppm/degC | extracted core | trim, slow_cold |
| Trimmed VREF error at 2.3, 3.3 and 3.6 V | within 0.3% | +0.038, +0.036, +0.040% | extracted core | trim, slow_cold |
| Trimmed VREF error, 20 mismatch samples, at 2.3, 3.3 and 3.6 V | within 0.3% | +0.077, +0.074, +0.079% | extracted core | trim, tt sample 16 |
| Trimmed box TC, 20 mismatch samples, at 2.3, 3.3 and 3.6 V | at most 35 ppm/degC | 12.4, 11.6, 11.8 ppm/degC | extracted core | trim, tt sample 9 |
| Untrimmed VREF and box TC, sigma of 20 samples | reported | 12.7 mV, 47.3 ppm/degC | extracted core | trim, tt |
| Supply current at 3.3 V, 27 degC | at most 10 uA | 4.99 uA | extracted core | startup, tt |
| VREF at mid-scale codes | 0.49 to 0.51 V | 0.4999 V | extracted core | startup, tt |
| Start-up from a 10 us ramp, within 1% | at most 100 us | 42.2 us | extracted core | startup, slow_cold at 125 degC and 2.3 V |
| Start-up over 20 mismatch samples | at most 100 us | 28.2 us | extracted core | startup, tt sample 3 |
| PSRR at 100 Hz | at least 40 dB | 74.6 dB | extracted core | psrr, slow_cold at -40 degC and 3.6 V |
| Phase margin of the gain-stage loop, worst of the code pairs (128, 128), (0, 0), (0, 255), (255, 0) and (255, 255) | at least 50 deg | 55.1 deg | extracted core | loop, fast_hot at -40 degC and 2.3 V |
| Trimmed box TC at tt (stretch) | at most 12 ppm/degC | 7.94 ppm/degC | extracted core | trim, tt |
| Output noise, 0.1 to 10 Hz (stretch) | at most 15 uVrms | 50.1 uVrms (missed) | extracted core | noise, fast_hot |
| Model against transistors, trimmed VREF over -40 to 125 degC at 2.3, 3.3 and 3.6 V | within 0.5 mV | 0.086 mV | Verilog-A model against the extracted core | model, fast_hot |

Each drawn block also has a configuration of its own, `signoff/NAME.toml`, which checks DRC in the kit's deck and LVS on that block and simulates one row with that block extracted and every other cell from its schematic. These runs were made in the same `make check`, and each ended SIGNOFF PASS:

| Block | Area | DRC | LVS | Row | Limit |
|---|---|---|---|---|---|
| ptat_core | 13,732 um2 | no violation | 74 devices, 8 ports match | PSRR at 100 Hz | at least 40 dB |
| curvature | 8,077 um2 | no violation | 32 devices, 4 ports match | trimmed box TC at 3.3 V | at most 25 ppm/degC |
| gain_stage | 3,235 um2 | no violation | 9 devices, 6 ports match | phase margin at mid-scale codes | at least 50 deg |
| startup | 5,222 um2 | no violation | 13 devices, 5 ports match | start-up from a 10 us ramp | at most 100 us |

The gain stage's own row runs the loop bench at mid-scale codes, and the macro's configuration runs every code pair on the same extracted gain stage. The four blocks take 30,266 um2 against the plan's 35,000 um2 for the drawn core.

The project binds these rows of its own as well, on the same run of `signoff/dulmera.toml`. The open rows are on the pending list with their reasons:

| Row | Limit | Worst figure | Netlist | Where (bench, corner) |
|---|---|---|---|---|
| Start-up from a static supply with the core dead | at most 100 us | 32.6 us | extracted core | startup_static, slow_cold at 125 degC and 2.3 V |
| Start-up from a 10 us ramp and from a static supply, design figure | at most 30 us | 42.2 and 32.6 us (open) | extracted core | startup and startup_static, slow_cold at 125 degC and 2.3 V |
| Start-up after a 1 ms supply ramp | at most 100 us | 0 us | extracted core | startup_ramp, every corner |
| Restart after 10 us, 200 us or 5 ms at 0 V, from a 10 us return ramp | at most 100 us | 41.0 us | extracted core | restart, slow_cold at 125 degC and 2.3 V after 5 ms |
| VREF above its final value, start-up from a 10 us ramp, the same over 20 mismatch samples, and from a static supply | at most 10% | 0.000006%, 0%, 3.74% | extracted core | startup at fast_hot, -40 degC, 2.3 V; startup_static at fast_hot, 125 degC, 3.6 V |
| VREF above its final value, from a 100 us, a 1 ms and a 10 ms ramp | at most 10% | 0.39, 0.080, 1.45% | extracted core | startup_ramp, tt at 125 degC and 3.6 V (100 us), fast_hot at -40 degC and 2.3 V (1 ms), fast_hot at 125 degC and 3.6 V (10 ms) |
| Fall of the PTAT branch after it first reaches half its final value, from a 10 us ramp and from a static supply | at most 10% | 80.0, 46.0% (open) | extracted core | startup at tt, startup_static at fast_hot, both -40 degC and 3.6 V |
| The same from a 100 us, a 1 ms and a 10 ms ramp | at most 10% | 24.9% (open), 4.4%, 0.066% | extracted core | startup_ramp at -40 degC and 3.6 V: slow_cold, fast_hot, slow_cold |
| Start-up kick once the core runs, at vg and x | at most 1 nA | 0.049 nA | extracted core | startup_current, fast_hot at 125 degC and 3.6 V |
| Start-up cell's standing current once the core runs | at most 70 nA | 60.0 nA | extracted core | startup_current, fast_hot at -40 degC and 3.6 V |
| Least PSRR from 100 Hz to 10 MHz | at least 20 dB | 35.8 dB at 100 kHz | extracted core | psrr, fast_hot at 125 degC and 3.6 V |
| PSRR at 100 Hz at the code pairs (0, 255) and (255, 0), code pins at 1 fed from the rippled supply | at least 40 dB | 71.4 dB | extracted core | psrr_codes, slow_cold at -40 degC and 3.6 V |
| Gain stage's share of the output noise power | at most 50% | 45.0% | extracted core | noise, fast_hot |
| Settling after a code write, to one value step | at most 100 us | 22.6 us | extracted core | code_write, slow_cold |
| Every code latch in its written state | 1 | 1 | extracted core | code_write, every corner |
| Gate to source or drain of any MOS at 3.6 V: 100 ns step, 10 us and 1 ms ramps, static start, codes all 0 and all 1 | at most 3.3 V | 3.60 V (open) | extracted core | device_stress, every corner, static start |
| The same over three mismatch samples | at most 3.3 V | 3.60 V (open) | extracted core | device_stress, fast_hot |
| The same at the operating points alone | at most 3.2 V | 3.251 V (open) | extracted core | device_stress, fast_hot, codes all 1 |
| Any two MOS terminals, same runs | at most 5.3 V | 3.62 V | extracted core | device_stress, slow_cold |
| npn13G2 collector to emitter with the base driven, same runs | at most 1.4 V | 0.92 V | extracted core | device_stress, slow_cold |
| npn13G2 collector to base, same runs | at most 3.8 V | 0.85 V | extracted core | device_stress, slow_cold |
| Model against transistors at the code pairs (0, 255) and (255, 0) | within 0.5 mV | 0.214 mV | Verilog-A model against the extracted core | model, slow_cold |
| Model against transistors at the code pairs (85, 51), (51, 15) and (15, 85) | within 0.5 mV | 0.113 mV | Verilog-A model against the extracted core | model, slow_cold |
| LU.b, worst distance from N+ outside a well to a substrate tie | at most 20 um | 17.65 um (ptat_core) | drawn GDS | `layout/own_rules.py` |
| Wide-metal spacing, M1.e, M2.e (closest space beside a wide line) | at least 0.22, 0.24 um | 0.25, 0.30 um (ptat_core) | drawn GDS | `layout/own_rules.py` |

![VREF against temperature at tt, trimmed at each supply and at mid-scale codes](doc/vref_temperature.png)

The trimmed figures come from the production procedure run on four simulated readings at the corner's supply, with the one design file that a tester uses. The model rows compare the compiled Verilog-A model, fitted at each corner from that corner's block runs alone, with the transistors at the codes that the procedure gave them (0.070 to 0.086 mV over the three corners), at the code pairs (0, 255) and (255, 0) (0.130 to 0.214 mV) and at the code pairs (85, 51), (51, 15) and (15, 85) (0.096 to 0.113 mV). In each of the last three pairs every code takes 85, 51 and 15 (0x55, 0x33 and 0x0F), so any two bits of either code differ in one compared code and a swap of two bits in the model, the fit or the top level moves a compared VREF. Every figure of a DC bench rests on operating points that were each checked against a transient of the same circuit at the same temperature, supply and codes, in which the supply and the code pins ramp up from 0 V and the circuit settles (`benches/settle.py`). A point more than 0.1 mV (a quarter of a value step) from its transient would void the figures that rest on it. `signoff/pending` lists every open item with its reason.

### Start-up

The kick acts while QS, a one-unit copy of Q1, carries less than the sum of MS1's copy of the branch current and the leak. That excess flows into the diode MKD, which holds the sense node s under about 0.9 V, and MK and MK2 mirror it onto vg and, through MKC, MKP1 and MKP2, into x. The start is fast because the kick on vg is memoryless and the charge on x stays, but the two do not hand over smoothly at -40 degC and 3.6 V: the kick on vg lifts the PTAT branch past its final value, QS then cuts the kick, and the branch falls back by up to 80% before x has caught up. The leak, and with it the kick, is strongest there because its gate sits on va, which stays at 0 V until the core conducts. A weaker kick on vg removes the dip but lets a 10 ms ramp overshoot by up to 12% (recorded runs, start-up from every supply ramp), so the dip rows stay open. The start takes up to 42.2 us from a 10 us ramp and 32.6 us from a static supply, both at slow_cold, 125 degC and 2.3 V, against the 30 us that the design aims at and within the 100 us row.

A supply that is switched off and on again restarts the macro no slower than a first start at the same corner, temperature and supply. After 10 us, 200 us or 5 ms at 0 V and a 10 us return ramp, VREF is within 1% of its final value at most 41.0 us after the return ramp begins (restart bench, slow_cold, 125 degC, 2.3 V, after 5 ms at 0 V). While the supply is off, Cc keeps x near 0.45 V at -40 degC and CS couples s below 0 V, but neither reaches the leak, whose gate is on va, or MXS, which stays off at that level of x.

![Start-up from a 10 us, a 100 us and a 1 ms supply ramp at the slowest corner](doc/startup.png)

### Start-up current

Once the core runs, QS sinks more than the leak and MS1's copy together, so s sits near 10 mV and the kick carries under 0.05 nA at vg and x together (startup_current, fast_hot at 125 degC and 3.6 V). The sense branch and the always-on leaker keep drawing current through the saturated QS: 19.8 to 60.0 nA over the corners, both temperature ends and both supply ends, most at -40 degC and 3.6 V. The leaker's gate sits on va, so its current falls once the core has started, and MS1 is a 0.15/45 um device, which together keep this current under the 70 nA row.

### Noise

The output noise from 0.1 to 10 Hz is 45.4 uVrms at tt with the extracted core blocks (45.5 uVrms on the schematic), against the 15 uVrms stretch row. On the schematic it is flicker noise of the mirror units (MB, MD and MA give 58.6% of its power at tt) and of the gain stage's input pair and load (41.4%); the rppd resistors give about 0.1%. `make noise-table` prints the contributions. Scaling W and L of the mirror units and of the gain stage's pair, load and tail by 3.2 would reach 14.4 uVrms, for about 9,300 um2 more gate area (recorded runs, noise priced in area).

## Layout

The four core blocks are drawn in Magic, one Tcl script each in `layout/`, with a few shared procedures in `layout/common.tcl`. Every device is the kit's: npn13G2 units from the kit's cell, rppd units with `bar 0`, thick-oxide MOS devices and one cap_cmim. `make layout` writes `build/layout/NAME.gds` and adds the EXTBlock layer over each rppd body, which Magic leaves out.

![The four drawn blocks, from their GDS](doc/layout.png)

| Block | What is matched, and how |
|---|---|
| ptat_core | Q1's two units at the centre of a 6 x 3 common-centroid array with Q2's 16 around them, inside a ring of 22 dummy units on vss. R2A and R2B interleaved unit by unit with R1's fixed part in one row of equal 0.5 um units, dummies at both ends. The seven mirror units in one common-centroid row with a dummy at each end, their 389 um degeneration resistors drawn as four 97.25 um units each and spread over one interleaved row with end dummies |
| curvature | Q3's two units side by side in the middle of a 4 x 3 array of npn cells whose other ten are dummies; R3A and R3B interleaved unit by unit in one row with end dummies |
| gain_stage | M1 and M2 in halves, A B B A in one n-well tied to the tail; M3 and M4 likewise; Cc one 54.8 um cap_cmim over the whole block, its bottom plate on vss; M6, MT and M7 in a column beside the tail's source resistor, drawn as 21 units |
| startup | nothing matched; QS and the NMOS devices in a ring of substrate ties at the bottom, every PMOS in one vdd n-well above them, and the 200 um leaker straight along the top in a tie ring of its own, since the kit allows no bend in a gate |

Every drawn block signs off on the project's own extraction, `build/extracted/NAME.own.spice`, which `make extracted` writes: the netlist that `signoff extract` gives (capacitance only) with `selft=0` added to every npn13G2, because the kit's self-heating network stalls ngspice at -40 degC, and with the dummies whose terminals all share one net dropped, which carry no current and no charge but stopped the operating points from converging. `layout/own_extraction.py` does both, and a unit test checks every npn13G2 line of each built extraction.

The extraction leaves out two things that the layout adds. The first is the junction between the substrate and the gain stage's input-pair n-well, a 46.5 by 17.9 um rectangle on the tail node, which Magic gives only 3 fF. Taken as the kit's outer isolation-box junction (its nearest model of an n-well over the substrate), it puts 125 fF on the tail at 0 V and about 70 fF at the 1.0 to 1.4 V where the tail sits, and it leaks 0.98 nA at 125 degC, about 0.2% of the tail current. On the gain stage before the present one (commit a074420, with the Miller capacitor), 150 fF and that leakage added to the tail node moved the phase margin from 57.60 to 57.65 deg, PSRR at 100 Hz from 51.85 to 51.84 dB and trimmed VREF at 125 degC by 1.5 uV, and 87 fF slowed the static start from 54.2 to 58.5 us. The redrawn gain stage keeps the same pair, so the junction is about the same, and its effect on the present circuit has not been simulated. The second item is the rppd bodies' capacitance to the substrate, which Magic puts on floating body nets. The kit's rppd model already carries it (90 aF/um2 and 25 aF/um, half at each end, returned to vss), 649 fF in ptat_core, 263 fF in curvature and 38 fF in the gain stage, so only its spread along each body is missing, which matters near 20 MHz for a 389 um mirror resistor, far above the loop's unity-gain frequency of 50 to 135 kHz. Neither item is added to the extraction, since no row's margin depends on it. The runs are in the recorded runs (extraction gaps).

`layout/own_rules.py` (run with `$PYTHON_EXE`, which has the klayout module) measures two of the kit's rules on each GDS and prints the worst figure of each: LU.b, the farthest distance from any part of an N+ area outside a well to a substrate tie, and the wide-metal spacing rules M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR. It fails on a violation, a missing file or layer, or a shape it cannot read. Its tests build small layouts from the coordinate files in `tests/cases/own_rules/`.

A planted layout fault, `tests/faults/q3_dummy_wired.patch`, wires the right-hand dummy of curvature's middle row as a third Q3 unit, and LVS in `signoff/curvature.toml` catches it. The planted circuit fault, `tests/faults/comp_cap_small.patch`, draws and netlists Cc 54.8 by 27.4 um instead of 54.8 um square, half its capacitance, so LVS still matches, and `phase_margin` in `signoff/dulmera.toml` catches it at 29.1 deg (fast_hot, -40 degC, 2.3 V). The second circuit fault, `tests/faults/slope_bits_swapped.patch`, connects slope6 and slope7 to the slope ladder in the wrong order at the top level. Every cell is right on its own, so the block runs that feed the model see the right order while the macro's transistors do not. The fit stays sound under it, the same card as without the fault (MD's current from the equations within 230 to 318 ppm of the core runs at the three corners, NF 1.021), and `model_agreement` catches it at 39.9 to 41.9 mV.

## Using it

Two commands cover a fresh machine:

    make          # install the Python packages, netlist every cell, draw and extract the core blocks, run every bench at tt
    make check    # what CI runs: the five sign-off configurations, the project's own layout rules, then the unit tests

`make check` takes about 37 minutes on 8 cores (37 min 34 s for the clean-clone `.ci/run` of commit b218061, with its installs, where it took 21 to 24 minutes before the restart bench was added): 24 for the rows of `signoff/dulmera.toml`, 8.5 for its two planted faults (the loop bench at every code pair again, and the model bench at three corners), 0.5 to 3 for each block's configuration, and about two for the netlists, layouts, extraction and design file. Give the run the machine to itself: a check run beside other simulations takes more than twice as long and can time out a bench.

| Target | What it does |
|---|---|
| `make layout` | runs the four Magic scripts into `build/layout/` |
| `make extracted` | writes the project's own extraction of each drawn block into `build/extracted/` |
| `make own-rules` | measures LU.b and the wide-metal spacing rules on the four GDS files |
| `make model` | compiles the Verilog-A model `model/dulmera.va` with OpenVAF into `build/model/dulmera.osdi` |
| `make model-cards` | runs the model bench at tt, slow_cold and fast_hot and copies each fitted card to `build/model/dulmera_CORNER.mod` (about 3 minutes) |
| `make model-records` | fits the model at tt, then draws the whole 256 x 256 code map at 27 and 125 degC and the trim yield of 2,000 model dies (about a minute after the fit); needs a `make check` run before it for the mismatch spread |
| `make design` | writes the production design file from the tt schematic into `build/design/` (`make design-update` copies it over the committed one) |
| `make noise-table` | runs the noise bench at tt and prints the largest noise contributors and each block's share of the output noise power |
| `make records` | runs the benches at the crossing corners, the slope-code scans and the start-ups with the gain stage's input skewed that `doc/recorded_runs.md` records (53 minutes on 8 cores on commit b218061, after its build) |
| `make plots` | draws the plots in `doc/` from the last sign-off run, and the layout plot from the GDS files |

The project needs the `signoff` command, which judges every row of the specification against the benches. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and `SIGNOFF FAIL` means that something else failed.

It also needs ngspice, xschem, Magic, netgen, OpenVAF and KLayout with its Python module (`$PYTHON_EXE`), and the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`. The trim procedure, the measurements and the tests use Python 3 with numpy, scipy and pytest (`requirements.txt`); matplotlib draws the plots in `doc/`.

### Simulating the model

`model/dulmera.va` is a behavioural model of the whole macro for system simulation: VREF against temperature, supply and both codes, the output's source resistance (R4) and the supply current. Its equations are the circuit's. Delta VBE carries NF and TNF, VBE1 and VBE3 follow from the currents that Q1 and Q3 carry, and the branch current is the sum of the PTAT, R2 and R3 currents. MC and MD copy it with their own ratios to MB, and MD's output conductance about 0.5 V sets how far VREF moves it. R1 and R4 are the ladders' fitted resistance against code and temperature, and a collector-substrate leakage of the npn units takes over above about 100 degC. Each code pin is read as a bit against vdd/2. The model is DC and continuous-time only. It has no start-up, noise or frequency response, and VREF falls to zero below about 1.6 V of supply.

The model bench (`benches/model.py`) takes every parameter from runs of the blocks at the corner, and none from the macro's VREF:

| Parameters | Block run |
|---|---|
| R1 and R4 against code and temperature | both ladders with the gate rail, every code at 27 and 125 degC |
| R2, R3 and the rppd temperature law | the units of the fixed resistors at -40, 27 and 125 degC |
| NF, TNF, the delta VBE offset, IS1, XIS, EA and IS3 | the core (ptat_core, curvature, gain_stage, startup, gate rail and slope ladder, wired by the bench) with MD's drain held at 0.5 V, at slope codes 0, 64, 128, 192 and 255 from -40 to 125 degC |
| MC's and MD's ratios to MB, their temperature terms and MD's output conductance | ptat_core alone, every node held at the core run's voltages, with the mirror on and off |
| The collector-substrate leakage and its band gap | one npn13G2 unit held at vb above the substrate |
| The line terms and the supply current | MD's current and the supply current of the core run at 2.3, 3.3 and 3.6 V |

NF, TNF, XIS, EA, IS3 against IS1, the leakage and the mirror ratios each have a physical range, and the bench fails when a fitted value leaves it. `tests/test_model.py` checks that the fit takes these five block runs and nothing else, and that it recovers the equations' own parameters from block data made by the equations. The macro's VREF is read only for the production procedure's four readings and for the comparison: the compiled model against the transistors at the procedure's codes (row `model_agreement`) and at the code pairs (0, 255) and (255, 0) (row `model_agreement_extremes`), each within 0.5 mV from -40 to 125 degC at 2.3, 3.3 and 3.6 V.

Compile it and fit a card for each corner:

    make model model-cards

Then load the OSDI file before the netlist and instantiate the model with an `N` line, its pins in the macro's order:

    * Dulmera model in a system deck
    .include build/model/dulmera_tt.mod
    Vdd vdd 0 3.3
    Vhi hi 0 3.3
    Nref vdd 0 vref 0 0 0 0 0 0 0 hi  0 0 hi 0 0 0 0 hi  dulmera_fit
    .control
    pre_osdi build/model/dulmera.osdi
    dc temp -40 125 5
    plot v(vref)
    .endc
    .end

The pins after vdd, vss and vref are slope0 to slope7, then value0 to value7, so the line above sets slope code 128 and value code 132. The card's parameters come from the fit at that corner (`build/model/dulmera_tt.mod`, `dulmera_slow_cold.mod` or `dulmera_fast_hot.mod`). The module's own defaults are the plan's values and are only a starting point.

### Trimming a die

The tester reads VREF at 27 degC and 125 degC at two code pairs, (slope 64, value 128) and (slope 192, value 128), at one supply, and writes the four readings to a CSV file. The readings below are those of the typical corner at 3.3 V, and `doc/readings_example.csv` holds them:

    temp_c,slope_code,value_code,vref_v
    27,64,128,0.531382
    125,64,128,0.542479
    27,192,128,0.475125
    125,192,128,0.467532

Then it calls the procedure with the design file, which holds the ladder tables and the design constants:

    python3 -m dulmera trim --design dulmera/design.json --readings doc/readings_example.csv

For these readings it prints:

    slope_code = 131
    value_code = 132

When a reading is missing, out of range, or swapped between 27 and 125 degC, it prints an error on stderr instead and exits with code 2.

The tester knows neither the corner nor the die, so one design file serves every die. `dulmera/design.json` is generated from the schematic at tt (3.3 V, 27 degC) in about half a minute of ngspice. `make design` writes it to `build/design/design.json`, and `make design-update` copies that over the committed file. `make check` fails while the two differ, so you must run `make design-update` after any change that moves the ladders or the core.

| Key | Contents | Obtained from |
|---|---|---|
| r1_ohm | R1 at each slope code, fixed part and slope ladder | the ladder bench body `benches/ladders.cir`, plus an operating point of a replica of R1's fixed part (instances XR1F_*) |
| r4_ohm | R4 at each value code | the ladder bench body |
| p_ratio | expected p(125)/p(27), against which swapped readings are caught | the four tt readings, solved with the tt ladder tables |
| residual | predicted slope (VREF(125 degC) − VREF(27 degC)) / VREF(27 degC) that the trim aims at | three tt sweeps from -40 to 125 degC, described below |
| ratio_tolerance, target_v, vref_min_v, vref_max_v | 0.015, 0.5 V, and the plausible readings from 0.35 to 0.65 V | the procedure's defaults |

The residual comes from three sweeps at tt from -40 to 125 degC, at slope codes 64, 128 and 192 with the value code at 128. Between them, VREF is taken as quadratic in 1/R1, which gives the box TC at every fractional slope code. The box TC rises much faster on the side of the higher slope codes than on the other, so the residual is not simply the slope predicted at its least value. It is the predicted slope that gives the least mean box TC once the procedure has rounded to a code, over dies whose least value falls anywhere between two codes. Resistances are written to 5 significant digits, p_ratio to 4 and the residual to 2, so that the file is the same on every run and solver noise in the last digit that ngspice prints does not change it.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, the project's device symbols, `ladders.py`, which writes the two trim ladder schematics, and `startup_sch.py`, which writes the start-up schematic with its wires and notes (`make sch` runs both) |
| spice/ | `dulmera.spice`, the hand-written top level |
| model/ | `dulmera.va`, the Verilog-A model of the macro |
| benches/ | ngspice decks, the command benches (trim, model, loop at five code pairs, start-up current, code-pair PSRR, code writes, device stress), the model records `model_records.py`, the design file generator `design.py`, the ladder bench body, and `records.toml`, the configuration of the runs recorded outside CI |
| dulmera/ | trim procedure and measurements (Python), the rewiring of the top level that the loop and skew benches use (`top_level.py`), and `design.json`, the production design file |
| layout/ | one Magic script for each drawn block, their shared procedures, the EXTBlock step, the own extraction and the own rule script |
| signoff/ | the sign-off configuration of the macro and of each drawn block, `extraction.toml` (the blocks that `make extracted` extracts), the locked limits and the pending list |
| tests/ | unit tests, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| doc/ | the datasheet with `datasheet_tables.py`, which writes its electrical table from a sign-off report, design review table, design failures, recorded runs, the plots with `plots.py`, which draws them from the last sign-off run, and `layout_plot.py`, which draws the layout plot from the GDS files (`make plots`) |

## Simulation notes

Every simulation sets `reltol=1e-4`, `method=gear`, `gmin=1e-15` and a 10 TOhm shunt on each node (`rshunt=1e13`). The DC benches rerun an operating point that fails, or that lands in a state other than the live one, with four other gmin and rshunt settings, each of which moves VREF by less than 0.01%. The restart bench holds the truncation error at trtol 1 and takes the same fallbacks when ngspice stops its transient with a time step too small. The DC benches print a figure only when VREF lies between 0.4 and 0.6 V (between 0.35 and 0.71 V at the extreme code pairs) and R1's fixed part drops at least 4 mV, about a tenth of its live PTAT current. Both are node voltages (`vref`, and `e2` against `r1`), and ptat_core's layout labels net `e2`, so the checks hold on the extracted blocks. No bench probes a device inside ptat_core, curvature, gain_stage or startup.

With extracted blocks in the netlist, a DC bench first solves the same circuit built from the schematics and passes its node voltages to ngspice as nodesets; started cold, the extracted netlists mostly fail Newton's method and may stop on points that break Kirchhoff's current law. When that fails, it takes the nodesets from the state that the extracted circuit itself settles in after its supply and code pins ramp up from 0 V over 100 us, and last tries the other solver settings from the schematic's nodesets. A temperature sweep is seeded at its first temperature.

A point also fails, and the next seed is tried, when it is not the state that a transient settles in. `benches/settle.py` runs the same circuit at the same temperature, supply and codes from a 100 us ramp of every source until it has stopped moving (at least 300 us after the ramp, by under 10 uV over the last 50 us), and a DC point more than 0.1 mV from the transient's end is refused. The operating points of the loop, PSRR, noise, start-up current and device-stress benches and the first point of every trim, model and scan sweep are held to this, and every point behind a printed figure is checked once more after the run: the four trim readings and the 27 degC point and both ends of each sweep. A figure whose points do not all hold is printed as void, so its row fails, with the point named. Every npn13G2 sets `selft=0`, because the kit's self-heating network stalls the solver at -40 degC and heats these devices by a few mK only.
