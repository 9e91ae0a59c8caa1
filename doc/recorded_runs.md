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
| ss, 2.3 V, -40 / 27 / 125 degC | 1.62 / 1.72 / 1.91 V |
| tt, 3.3 V, -40 / 27 / 125 degC | 2.66 / 2.76 / 2.94 V |
| ff, 3.6 V, -40 / 27 / 125 degC | 3.01 / 3.11 / 3.28 V |

With every switch closed at ss, 2.3 V and 125 degC, the slope ladder's switches add 47 Ohm (0.035% of R1) and the value ladder's 149 Ohm (0.029% of R4). These two figures were taken with the earlier gate rail, whose vsw was about 0.05 V lower at that corner, so they are upper bounds for this revision. The code latches and switches see at most vsw, 3.28 V at ff, 3.6 V and 125 degC, which is under the kit's 3.3 V.
