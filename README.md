# Dulmera

Dulmera is a curvature-corrected, current-mode bandgap reference for IHP SG13G2. It gives 0.500 V from a 2.3 to 3.6 V supply, draws about 5 uA, and has two 8-bit trim codes, one for its temperature slope and one for its value, with the production procedure that sets them from four tester readings. It is meant for the converters and regulators of a low-power sensor SoC.

Three currents are summed in every branch of the core and mirrored into an output resistor R4: a PTAT current from the VBE difference of Q1 (2 units) and Q2 (16 units) across R1, a CTAT current VBE1/R2, and a T·ln(T) correction (VBE1 − VBE3)/R3, where Q3 runs on a copy of the whole branch current. The correction cancels the bow of VBE, so the trimmed box TC is limited by the second-order residue only.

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

The OTA compares va with vb and drives the mirror gate line vg through M6 and the diode M7, so the loop through branch B (the larger resistance) is negative. The start-up cell pulls vg down until a one-unit copy of Q1 sinks more than about 10% of a branch current, so it works from a static supply as well as from a ramp.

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

Every figure below is from the schematic (xschem netlists of the leaf cells, with the estimated route loads in the top level), simulated in ngspice by `signoff run signoff/dulmera.toml` on commit 8d0a6ee. No figure is from an extracted layout yet. The last column names the bench and the corner that gave the worst figure. Corners are tt (3.3 V, 27 degC), slow_cold (ss, 2.3 V, -40 degC, wcs passives) and fast_hot (ff, 3.6 V, 125 degC, bcs passives), and each short bench also runs at both supply ends and at -40 and 125 degC.

| Row | Limit | Worst figure | Where (bench, corner) |
|---|---|---|---|
| Trimmed box TC at 2.3, 3.3 and 3.6 V | at most 25 ppm/degC | 8.25, 8.32, 8.27 ppm/degC | trim, slow_cold |
| Trimmed VREF error at 2.3, 3.3 and 3.6 V | within 0.3% | +0.041, +0.036, +0.040% | trim, slow_cold |
| Trimmed VREF error, 20 mismatch samples, at 2.3, 3.3 and 3.6 V | within 0.3% | +0.068, +0.063, +0.066% | trim, tt samples 3 and 1 |
| Trimmed box TC, 20 mismatch samples, at 2.3, 3.3 and 3.6 V | at most 35 ppm/degC | 10.2, 9.8, 10.0 ppm/degC | trim, tt sample 20 |
| Untrimmed VREF and box TC, sigma of 20 samples | reported | 11.1 mV, 34.2 ppm/degC | trim, tt |
| Supply current at 3.3 V, 27 degC | at most 10 uA | 4.99 uA | startup, tt |
| VREF at mid-scale codes | 0.49 to 0.51 V | 0.4998 V | startup, tt |
| Start-up from a 10 us ramp, within 1% | at most 100 us | 31.3 us | startup, slow_cold at 125 degC and 3.6 V |
| Start-up over 20 mismatch samples | at most 100 us | 25.5 us | startup, tt sample 18 |
| PSRR at 100 Hz | at least 40 dB | 51.9 dB | psrr, slow_cold at 125 degC and 2.3 V |
| Phase margin of the gain-stage loop | at least 50 deg | 64.7 deg | loop, fast_hot at -40 degC and 3.6 V |
| Trimmed box TC at tt (stretch) | at most 12 ppm/degC | 7.69 ppm/degC | trim, tt |
| Output noise, 0.1 to 10 Hz (stretch) | at most 15 uVrms | 50.2 uVrms (missed) | noise, fast_hot |
| Model against transistors | within 0.5 mV | not built | model |

The project binds these rows of its own as well, on the same run:

| Row | Limit | Worst figure | Where (bench, corner) |
|---|---|---|---|
| Start-up from a static supply with the core dead | at most 100 us | 79.4 us | startup_static, slow_cold at 125 degC and 2.3 V |
| Start-up after a 1 ms supply ramp | at most 100 us | 17.2 us | startup_ramp, slow_cold at 125 degC |
| Start-up kick once the core runs | at most 1 nA | 0.0016 nA | startup_current, fast_hot at 125 degC and 3.6 V |
| Start-up cell's standing current once the core runs | at most 70 nA | 64.9 nA | startup_current, fast_hot at -40 degC and 3.6 V |
| PSRR at 100 Hz at the code pairs (0, 255) and (255, 0) | at least 40 dB | 50.6 dB | psrr_codes, slow_cold at 125 degC and 2.3 V |
| Gain stage's share of the output noise power | at most 50% | 45.2% | noise, fast_hot |

![VREF against temperature at tt, trimmed at each supply and at mid-scale codes](doc/vref_temperature.png)

The trimmed figures come from the production procedure run on four simulated readings at the corner's supply, with the one design file that a tester uses. The model row is open because the Verilog-A model is not built yet. `signoff/pending` lists every open item with its reason.

### Start-up current

The start-up circuit pulls the mirror gate line down until a one-unit copy of Q1 carries more than a reference share of the branch current, which happens when Q1 carries about 10% of its branch current. Once the core runs, the kick carries under 2 pA. The sense branch and the always-on leaker keep drawing current through the saturated copy of Q1: 29 to 65 nA over the corners, both temperature ends and both supply ends, most at -40 degC and 3.6 V. That current is the kick's release threshold by construction, so it can only be lowered by releasing the kick earlier, which would cost start-up margin against the gain stage's offset.

### Noise

The output noise from 0.1 to 10 Hz is 45.5 uVrms at tt, against the 15 uVrms stretch row. It is flicker noise of the mirror units (MB, MD and MA give 58.6% of its power at tt) and of the gain stage's input pair and load (41.4%); the rppd resistors give about 0.1%. `make noise-table` prints the contributions. Scaling W and L of the mirror units and of the gain stage's pair, load and tail by 3.2 would reach 14.4 uVrms, for about 9,300 um2 more gate area (recorded runs, noise priced in area).

## Using it

Two commands cover a fresh machine:

    make          # install the Python packages, netlist every cell, run every bench at tt and print the results
    make check    # what CI runs: signoff run on signoff/dulmera.toml, then the unit tests

`make check` takes about 11 minutes on 8 cores: 10 for `signoff run` (of which the planted fault's rerun of the loop bench takes under 2) and half a minute for the design file. Other targets:

| Target | What it does |
|---|---|
| `make design` | writes the production design file from the tt schematic into `build/design/` (`make design-update` copies it over the committed one) |
| `make noise-table` | runs the noise bench at tt and prints the largest noise contributors and each block's share of the output noise power |
| `make records` | runs the benches at the crossing corners, the slope-code scans and the 3.6 V device-voltage run that `doc/recorded_runs.md` records (about half an hour) |
| `make plots` | draws the plots in `doc/` from the last sign-off run |

The project needs the `signoff` command, which judges every row of the specification against the benches. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and `SIGNOFF FAIL` means that something else failed.

It also needs ngspice, xschem and the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`. The trim procedure, the measurements and the tests use Python 3 with numpy, scipy and pytest (`requirements.txt`); matplotlib draws the plots in `doc/`.

### Trimming a die

The tester reads VREF at 27 degC and 125 degC at two code pairs, (slope 64, value 128) and (slope 192, value 128), at one supply, and writes the four readings to a CSV file. The readings below are those of the typical corner at 3.3 V, and `doc/readings_example.csv` holds them:

    temp_c,slope_code,value_code,vref_v
    27,64,128,0.531375
    125,64,128,0.542421
    27,192,128,0.475121
    125,192,128,0.467478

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
| xschem/ | leaf schematics, the project's device symbols, and `ladders.py`, which writes the two trim ladder schematics (`make sch`) |
| spice/ | `dulmera.spice`, the hand-written top level |
| benches/ | ngspice decks, the command benches (trim, start-up current, code-pair PSRR), the design file generator `design.py`, the ladder bench body, and `records.toml`, the configuration of the runs recorded outside CI |
| dulmera/ | trim procedure and measurements (Python), and `design.json`, the production design file |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| doc/ | design review table, design failures, recorded runs, and the plots with `plots.py`, which draws them from the last sign-off run (`make plots`) |

## Simulation notes

Every simulation sets `reltol=1e-4`, `method=gear`, `gmin=1e-15` and a 10 TOhm shunt on each node (`rshunt=1e13`). The DC benches rerun an operating point that fails, or that lands in a state other than the live one, with four other gmin and rshunt settings, each of which moves VREF by less than 0.01%. They print a figure only when VREF lies between 0.4 and 0.6 V (between 0.35 and 0.71 V at the extreme code pairs) and R1's fixed part drops at least 4 mV, about a tenth of its live PTAT current. Both are node voltages (`vref`, and `e2` against `r1`), so the checks hold once the core blocks are extracted, as long as the layout labels net `e2`. No bench probes a device inside ptat_core, curvature, gain_stage or startup. Whether the core reaches that state from power-up is judged separately, by the start-up transients. Every npn13G2 sets `selft=0`, because the kit's self-heating network stalls the solver at -40 degC and heats these devices by a few mK only.
