# Recorded runs

These runs were made once, outside CI, on the schematic netlists of this revision. Each section says what was run and what it showed.

## Loop check against a closed-loop step

`benches/loop_step.sp` puts a 1 mV step, with a 1 ns edge, in series between the gain stage's output and the mirror gate line, at the point where the loop bench injects. It was run at tt, 3.3 V and 27 degC through `benches/ngrun.py` with the corner's header.

| Quantity | Closed-loop step | Predicted from the loop bench |
|---|---|---|
| Final change of the gain stage's output | -0.9996 mV | -1 mV (loop gain 68 dB) |
| Overshoot | 0.0% | none for 78.9 degrees of margin |
| Rise time, 10 to 90% | 6.3 us | 6.7 us (0.35 over the 52.1 kHz unity-gain frequency) |

The step settles without ringing and as fast as the measured unity-gain frequency predicts, so the double-injection margin is not overstated by missing gate load.

## Slope code against box TC at tt

Slope codes 100 to 198 in steps of 2, and 128 to 134 in steps of 1, were swept from 27 degC outward with the value code at 128 and a 3.3 V supply, using the trim bench's fixture and the tt models. The lowest box TC, 7.7 ppm/degC, is at slope code 131, where (VREF at 125 degC - VREF at 27 degC) / VREF at 27 degC is +3.9e-4. The procedure aims at that residual (`RESIDUAL` in `benches/trim.py`). Mid-scale gives 10.0 ppm/degC, and each code step moves the box TC by about 2.5 ppm/degC away from the minimum.

| Slope code | 120 | 128 | 130 | 131 | 132 | 134 | 140 |
|---|---|---|---|---|---|---|---|
| Box TC (ppm/degC) | 33.6 | 10.0 | 8.2 | 7.7 | 9.0 | 14.0 | 29.4 |

## Ladders at the corners

`benches/ladders.cir` was run alone at tt (3.3 V, 27 degC), ss with wcs resistors (2.3 V at -40, 27 and 125 degC) and ff with bcs resistors (3.6 V at -40, 27 and 125 degC). Every step of both ladders was monotonic at each of them (`ladder_ok = 1`).

| Corner | vsw |
|---|---|
| ss, 2.3 V, -40 / 27 / 125 degC | 1.57 / 1.67 / 1.84 V |
| tt, 3.3 V, -40 / 27 / 125 degC | 2.62 / 2.72 / 2.89 V |
| ff, 3.6 V, -40 / 27 / 125 degC | 2.98 / 3.08 / 3.24 V |

The bench makes vg with its own mirror-unit fixture, so vsw here differs by some tens of mV from vsw in the whole macro (see the device voltages below). With every switch closed at ss, 2.3 V and 125 degC, the slope ladder's switches add 47 Ohm (0.035% of R1) and the value ladder's 149 Ohm (0.029% of R4). These two figures were taken with the first gate rail, whose vsw at that corner was 1.67 V, against 1.84 V now, so they are upper bounds for this revision.

## Start-up with the gain stage's input skewed

`benches/startup_skew.sp` is the start-up bench with a DC source in series with the OTA's vb input, which adds an input offset of either sign. The plan puts the offset's sigma near 0.8 mV, so 3.2 mV is 4 sigma, and 6 mV was run as well. Each run ramps vdd in 10 us and was run once at slow_cold (-40 degC, 2.3 V) and once at fast_hot (125 degC, 3.6 V), with the corners' models.

| Added offset | slow_cold: settle, VREF | fast_hot: settle, VREF |
|---|---|---|
| -6 mV | 23.0 us, 0.5360 V | 26.8 us, 0.5324 V |
| -3.2 mV | 22.3 us, 0.5203 V | 27.2 us, 0.5168 V |
| +3.2 mV | 19.7 us, 0.4827 V | 28.2 us, 0.4801 V |
| +6 mV | 18.4 us, 0.4653 V | 28.8 us, 0.4636 V |

The core started and regulated in every case. The kick holds until Q1 carries its share, so an offset of either sign only moves the settled VREF, which the trim takes out.

## PSRR at the extreme code pairs

The psrr bench was run with its code sources set to the four extreme pairs, at slow_cold's models at 125 degC and 2.3 V (the worst corner of the `psrr_100hz` row) and at fast_hot's at 125 degC and 3.6 V.

| Slope, value code | slow_cold, 125 degC, 2.3 V | fast_hot, 125 degC, 3.6 V |
|---|---|---|
| 0, 0 | 51.4 dB | 54.7 dB |
| 0, 255 | no figure | no figure |
| 255, 0 | 52.2 dB | no figure |
| 255, 255 | 50.5 dB | 53.7 dB |

Where no figure is given, VREF at those codes lies outside the benches' 0.4 to 0.6 V alive window, so the bench refused to print one. Every pair that ran keeps more than 10 dB above the 40 dB row.

## Device voltages at 3.6 V

`benches/stress.py` solves the operating point of the whole macro at 3.6 V with every code bit at 0 and then at 1, and reports the largest |VGS|, |VGD| and |VDS| of every MOS. It was run with the tt, slow_cold and fast_hot models at 27, -40 and 125 degC.

| Models, temperature | Largest voltage | Device |
|---|---|---|
| fast_hot, 125 degC | 3.28 V, VGS | first leaker device in startup (ML0) |
| tt, 27 degC | 3.06 V, VGS | ML0 |
| slow_cold, -40 degC | 2.99 V, VDS | output mirror MD in ptat_core |

Every device stays under the kit's 3.3 V. The first run of this check found 3.6 V across the leaker's first gate and MS1's drain, and 3.36 V on vsw at fast_hot; the design failures note says what changed. The margin at fast_hot is 24 mV.
