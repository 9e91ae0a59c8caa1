# Dulmera datasheet

Dulmera is a curvature-corrected, current-mode bandgap reference for IHP SG13G2, delivered as a hard macro. It gives 0.500 V at its vref pin from a 2.3 to 3.6 V supply over -40 to 125 degC and draws under 10 uA. Two 8-bit codes trim it in production, one for the temperature slope and one for the value, and the trim procedure in this datasheet sets both from four tester readings.

Three currents are summed in every branch of the core and mirrored into the output resistor R4. A PTAT current comes from the VBE difference of Q1 (2 units) and Q2 (16 units) across R1, a CTAT current is VBE1 across R2, and a T·ln(T) correction current is the difference of VBE1 and VBE3 across R3, where Q3 runs on a copy of the whole branch current. The correction cancels the bow of VBE, so the temperature coefficient after trim is set by the second-order residue only. The slope code trims R1 and the value code trims R4.

## Block diagram

```
 vdd o-----+------------+-----------+-----------+-----------+-------------+
           |            |           |           |           |             |
        startup        MA          MC          MB          MD         gate_rail
       (senses Q1,      |           |           |           |             |
     kicks vg, vb)      |           |           |           |             +--> vsw to the
           |            |           |           |           |                  ladder switches
           |            va --R3A--- vc ---R3B-- vb         vref ---------+------o vref
           |            |           |           |           |            |
           |          Q1 x2 | R2A  Q3 x2      Q2 x16 | R2B  R4 =        Cout
           |            |   |       |           |    |    value        5 pF
           |            |   |       |        R1 fixed|    ladder         |
           |            |   |       |        + slope |    (8 bit)        |
           |            |   |       |        ladder  |      |            |
           |            |   |       |        (8 bit) |      |            |
 vss o-----+------------+---+-------+-----------+----+------+------------+

 MA, MB, MC and MD share the gate line vg. gain_stage, a PMOS-input OTA,
 senses va against vb and drives vg through the level shift M6, M7; Cc
 holds its output x to vss. startup pulls vg down and charges x until Q1
 conducts.
```

The loop through branch B (vb, the larger resistance) is negative, and the gain stage holds va equal to vb. The compensation capacitor Cc (4.5 pF) sits between the OTA output x and vss, so the mirror gate line vg follows vdd through the diode M7 whatever the supply does, and neither a supply ramp nor supply ripple reaches the mirrors or x. The start-up cell senses a one-unit copy of Q1. Until it carries more than a small copy of the branch current plus an always-on leak, the difference pulls vg down and charges x, and Cc keeps that charge when the kick ends. The leak's gate sits on va, which the core's resistors empty whenever the supply is off, and MXS drains the kick once x nears its working level. The start-up rows check the start from supply ramps of 10 us, 100 us, 1 ms and 10 ms, from a supply that is already up, and the restart after the supply has been at 0 V for 10 us, 200 us or 5 ms. The gate rail makes vsw, about one PMOS gate-source voltage below vdd, which drives the ladder switches and the code input stages.

## Pins

| Pin | Direction | Level | Meaning |
|---|---|---|---|
| vdd | supply | 2.3 to 3.6 V | supply |
| vss | supply | 0 V | ground and substrate |
| vref | output | 0.500 V after trim | reference voltage, a high-impedance output (see Output) |
| slope0 to slope7 | input | static CMOS, vss or vdd | slope code, slope0 is the LSB. A bit at 1 puts its segment of R1 in circuit |
| value0 to value7 | input | static CMOS, vss or vdd | value code, value0 is the LSB. A bit at 1 puts its segment of R4 in circuit |

A higher slope code gives a larger R1 and a lower PTAT share, and a higher value code gives a larger R4 and a higher VREF. Mid-scale (128) on both codes is the untrimmed design point. Each code pin enters through an NMOS pass device gated by vsw, which keeps the pin's full supply off the half-latch behind it. Drive every code pin to vss or vdd, because the input stage has no defined level of its own. Dulmera stores no code, so the SoC must hold both codes on the pins from fuses or registers whenever the macro is powered.

Present the trimmed codes as the supply rises, as a register or fuse bank on the same supply does. Until they arrive, VREF sits at the value of whatever code the pins carry, and with every pin at 0 that is well above the trimmed value when hot (9.6% at fast_hot and 125 degC). A code can also be written to a running macro: VREF then settles within one value step (0.08%) in under 25 us with the benches' load on vref (2 pF and a PMOS pair's gates). A heavier load, up to the 10 pF allowed, slows it, because R4 drives Cout and the load. A write that flips all sixteen bits at once moves VREF by up to 59 mV for a few microseconds before it settles, because R4 steps at once while the PTAT current follows through the loop. Row `write_settle` binds the settling and row `code_latches` checks that every latch takes its new state.

Dulmera has no logic. The codes are static pins into transistor input stages, so there is no RTL, no OpenROAD flow and no logic fault to test.

## Operating conditions and absolute limits

| Quantity | Operating range | Absolute limit |
|---|---|---|
| Supply, vdd to vss | 2.3 to 3.6 V | 3.6 V |
| Gate to source or drain of any MOS device inside the macro | | 3.3 V (kit rating) |
| Drain to source, or any junction, of any MOS device | | 5.3 V (kit rating) |
| npn13G2 collector to emitter with the base driven, collector to base | | 1.4 V, 3.8 V (kit ratings) |
| Temperature | -40 to 125 degC | |
| Code pins | vss or vdd, static, set as the supply rises | |
| Load on vref | MOS gates, at most 10 pF, under 100 pA DC | |

The ratings are those of the SG13G2 Process Specification (Rev. 1.2, sections 2.4, 2.5 and 3.1). The switch gates and the code input stages run from vsw, 0.35 to 0.73 V below vdd, and diodes take their share of the supply in the start-up cell, so in normal operation every gate stays within 3.3 V of its source and drain up to a 3.6 V supply. The device-stress bench shows this on the extracted core blocks at 3.6 V for every operating point with all code bits at 0 or at 1 and for start-ups from a 100 ns supply step and from a 10 us and a 1 ms supply ramp. The largest gate voltage there is 3.251 V, on the value ladder's code input stages at fast_hot with every bit at 1, 49 mV under the rating. No two terminals of any MOS device differ by more than 3.62 V, and the start-up's sense transistor QS sees at most 0.92 V from collector to emitter with its base driven and 0.85 V from collector to base, so every npn13G2 stays within BVCEO and BVCBO at every instant of every start.

A start from a dead core with the supply already at 3.6 V (the static start) exceeds the gate rating for a short time. The dead state itself puts the full supply from gate to drain on the mirror devices, whose gate line vg sits at vdd while their drains sit at 0 V, until the kick pulls vg down. The table lists every device over its rating in that start, from the stress bench's per-device figures (run named above the electrical table). No other start exceeds a rating.

| Devices | Rating | Peak | Time above the rating | Corners |
|---|---|---|---|---|
| The seven mirror units MA0 to MD1 of ptat_core | 3.3 V, gate to drain | 3.60 V | 0.24 to 0.35 us | tt, slow_cold, fast_hot |
| gain_stage M6 (gate on x at 0 V, drain on vg) and MT | 3.3 V, gate to drain | 3.54 to 3.60 V | 0.17 to 0.33 us | tt, slow_cold, fast_hot |
| gate_rail MPB | 3.3 V, gate to drain | 3.52 to 3.59 V | 0.20 to 0.32 us | tt, slow_cold, fast_hot |
| gate_rail MN2 | 3.3 V, drain to gate | 3.40 V | 1.6 us | fast_hot |
| The code input stages of both ladders (MI, MD, MU, MK) and the switches MS0 to MS6 | 3.3 V, gate to source or drain | 3.40 V | the whole 150 us of the run | fast_hot |

At fast_hot the static start begins with vsw at 3.40 V, the value that the gate rail takes while vg is held at vdd, and the gate rail's small pull-down brings it toward its working 3.23 V only at about 0.6 mV/us, so the ladders' devices stay 0.1 V over the rating for the whole run. The static start stands for a core that is found dead with the supply already up, for example after a disturbance that stops the core without taking vdd down. Each such start above a 3.3 V supply stresses these devices beyond the kit's ratings for that time. Row `device_vmax` is open on the pending list for this reason.

## Output

vref is the top of R4, fed by the output mirror MD, so its source resistance is about R4 (Dulmera architecture, Cells and ports). The production design file `dulmera/design.json`, which `make design` generates from the tt schematic, gives R4 as 412.5 kOhm at value code 0, 458.0 kOhm at code 128 and 503.1 kOhm at code 255. The value ladder is a fixed part of 409.5 kOhm above eight binary segments with a 356 Ohm LSB (value_ladder schematic), so one value step moves VREF by about 0.08%. A 5 pF cap_cmim (Cout) inside the macro sits on vref and puts the output pole R4·Cout near 70 kHz.

Load vref with MOS gates only, at most 10 pF and under 100 pA DC. Any DC current drawn from vref flows through R4 and moves VREF, and that includes a tester's meter. Every bench behind the electrical table loads vref with the gates of a PMOS input pair (two sg13_hv_pmos devices of 10/2 um) and 2 pF of wire.

## Electrical characteristics

The table below is generated from a sign-off report by `doc/datasheet_tables.py`, which names the run above the table. Each row is a row of the sign-off configuration `signoff/dulmera.toml`. The worst figure is taken over the corners, supplies, temperatures and mismatch samples given in its condition.

<!-- electrical table: generated by doc/datasheet_tables.py -->

Every figure in this table comes from make check, run by .ci/run in a clean clone of commit b218061 (sign-off verdict OPEN).

| Parameter | Condition | Limit | Typical (tt) | Worst (where) | Unit | Source |
|---|---|---|---|---|---|---|
| Temperature coefficient after trim, box method (`tc_trimmed_2v3`) | -40 to 125 degC at 2.3 V, trimmed at the corner's supply, at tt, slow_cold and fast_hot | at most 25 | 8.107 | 8.49 at slow_cold | ppm/degC | extracted core blocks, other cells schematic |
| Temperature coefficient after trim, box method (`tc_trimmed_3v3`) | -40 to 125 degC at 3.3 V, trimmed at the corner's supply, at tt, slow_cold and fast_hot | at most 25 | 7.947 | 8.733 at slow_cold | ppm/degC | extracted core blocks, other cells schematic |
| Temperature coefficient after trim, box method (`tc_trimmed_3v6`) | -40 to 125 degC at 3.6 V, trimmed at the corner's supply, at tt, slow_cold and fast_hot | at most 25 | 7.939 | 8.715 at slow_cold | ppm/degC | extracted core blocks, other cells schematic |
| VREF error after trim, from 0.500 V (`vref_trimmed_2v3`) | 27 degC, 2.3 V, trimmed at the corner's supply, at tt, slow_cold and fast_hot | -0.3 to 0.3 | 0.0239 | 0.0384 at slow_cold | % | extracted core blocks, other cells schematic |
| VREF error after trim, from 0.500 V (`vref_trimmed_3v3`) | 27 degC, 3.3 V, trimmed at the corner's supply, at tt, slow_cold and fast_hot | -0.3 to 0.3 | 0.0214 | 0.0355 at slow_cold | % | extracted core blocks, other cells schematic |
| VREF error after trim, from 0.500 V (`vref_trimmed_3v6`) | 27 degC, 3.6 V, trimmed at the corner's supply, at tt, slow_cold and fast_hot | -0.3 to 0.3 | 0.0258 | 0.0403 at slow_cold | % | extracted core blocks, other cells schematic |
| VREF error after trim, from 0.500 V (`vref_trimmed_mismatch_2v3`) | 27 degC, 2.3 V, trimmed at 3.3 V, 20 mismatch samples at tt | -0.3 to 0.3 | 0.0239 | 0.0769 at tt, sample 16 | % | extracted core blocks, other cells schematic |
| VREF error after trim, from 0.500 V (`vref_trimmed_mismatch_3v3`) | 27 degC, 3.3 V, trimmed at 3.3 V, 20 mismatch samples at tt | -0.3 to 0.3 | 0.0214 | 0.0744 at tt, sample 16 | % | extracted core blocks, other cells schematic |
| VREF error after trim, from 0.500 V (`vref_trimmed_mismatch_3v6`) | 27 degC, 3.6 V, trimmed at 3.3 V, 20 mismatch samples at tt | -0.3 to 0.3 | 0.0258 | 0.0788 at tt, sample 16 | % | extracted core blocks, other cells schematic |
| Temperature coefficient after trim, box method (`tc_trimmed_mismatch_2v3`) | -40 to 125 degC at 2.3 V, trimmed at 3.3 V, 20 mismatch samples at tt | at most 35 | 8.107 | 12.36 at tt, sample 9 | ppm/degC | extracted core blocks, other cells schematic |
| Temperature coefficient after trim, box method (`tc_trimmed_mismatch_3v3`) | -40 to 125 degC at 3.3 V, trimmed at 3.3 V, 20 mismatch samples at tt | at most 35 | 7.947 | 11.65 at tt, sample 9 | ppm/degC | extracted core blocks, other cells schematic |
| Temperature coefficient after trim, box method (`tc_trimmed_mismatch_3v6`) | -40 to 125 degC at 3.6 V, trimmed at 3.3 V, 20 mismatch samples at tt | at most 35 | 7.939 | 11.78 at tt, sample 9 | ppm/degC | extracted core blocks, other cells schematic |
| VREF before trim, sigma (`vref_untrimmed_sigma`, stretch) | 27 degC, both codes 128, 20 mismatch samples at tt | none, reported | 0.01266 | 0.01266 at tt, sigma of 20 samples | V | extracted core blocks, other cells schematic |
| Temperature coefficient before trim, sigma (`tc_untrimmed_sigma`, stretch) | -40 to 125 degC, both codes 128, 20 mismatch samples at tt | none, reported | 47.31 | 47.31 at tt, sigma of 20 samples | ppm/degC | extracted core blocks, other cells schematic |
| Supply current (`supply_current`) | settled, both codes 128, at tt | at most 10 | 4.985 | 4.985 at tt | uA | extracted core blocks, other cells schematic |
| VREF before trim (`vref_typical`) | settled, both codes 128, at tt | 0.49 to 0.51 | 0.4999 | 0.4999 at tt | V | extracted core blocks, other cells schematic |
| Start-up time to within 1% of VREF (`startup_settle`) | from the start of a 10 us supply ramp, at tt, slow_cold and fast_hot, -40 and 125 degC, 2.3 and 3.6 V | at most 100 | 26.65 | 42.19 at slow_cold, 125 degC, 2.3 V | us | extracted core blocks, other cells schematic |
| Start-up time to within 1% of VREF (`startup_settle_mismatch`) | from the start of a 10 us supply ramp, 20 mismatch samples at tt | at most 100 | 26.65 | 28.2 at tt, sample 3 | us | extracted core blocks, other cells schematic |
| Power supply rejection at 100 Hz (`psrr_100hz`) | both codes 128, at tt, slow_cold and fast_hot, -40, 27 and 125 degC, 2.3 and 3.6 V | at least 40 | 77.6 to 84.13 (27 degC, 2.3 and 3.6 V) | 74.62 at slow_cold, -40 degC, 3.6 V | dB | extracted core blocks, other cells schematic |
| Phase margin of the gain-stage loop (`phase_margin`) | worst of the code pairs (128, 128), (0, 0), (0, 255), (255, 0) and (255, 255), at tt, slow_cold and fast_hot, -40, 27 and 125 degC, 2.3 and 3.6 V | at least 50 | 62.57 to 62.58 (27 degC, 2.3 and 3.6 V) | 55.05 at fast_hot, -40 degC, 2.3 V | deg | extracted core blocks, other cells schematic |
| Verilog-A model against transistors, trimmed VREF (`model_agreement`) | -40 to 125 degC, codes from the trim procedure, at tt, slow_cold and fast_hot | at most 0.5 | 0.07 | 0.0856 at fast_hot | mV | Verilog-A model against transistors (extracted core blocks, other cells schematic) |
| Temperature coefficient after trim, box method (`tc_trimmed_typical_stretch`, stretch) | -40 to 125 degC at 3.3 V, at tt | at most 12 | 7.947 | 7.947 at tt | ppm/degC | extracted core blocks, other cells schematic |
| Output noise, 0.1 to 10 Hz (`noise_stretch`, stretch) | both codes 128, at tt, slow_cold and fast_hot | at most 15 | 45.39 | 50.1 at fast_hot (missed) | uVrms | extracted core blocks, other cells schematic |
| Start-up time from a static supply (`startup_static_settle`) | supply up, core nodes held dead, then released, at tt, slow_cold and fast_hot, -40 and 125 degC, 2.3 and 3.6 V | at most 100 | 11.86 to 24.04 (-40 and 125 degC, 2.3 and 3.6 V) | 32.63 at slow_cold, 125 degC, 2.3 V | us | extracted core blocks, other cells schematic |
| Start-up kick current once the core runs (`startup_kick`) | held at the settled voltages, at tt, slow_cold and fast_hot, -40 and 125 degC, 2.3 and 3.6 V | at most 1 | 0.0004725 to 0.02977 (-40 and 125 degC, 2.3 and 3.6 V) | 0.04934 at fast_hot, 125 degC, 3.6 V | nA | extracted core blocks, other cells schematic |
| Start-up cell standing current (`startup_standing`) | once the core runs, at tt, slow_cold and fast_hot, -40 and 125 degC, 2.3 and 3.6 V | at most 70 | 21.8 to 52.76 (-40 and 125 degC, 2.3 and 3.6 V) | 59.96 at fast_hot, -40 degC, 3.6 V | nA | extracted core blocks, other cells schematic |
| Gain stage's share of the output noise power (`noise_gain_share`) | 0.1 to 10 Hz, at tt, slow_cold and fast_hot | at most 50 | 41.22 | 45.03 at fast_hot | % | extracted core blocks, other cells schematic |
| Least power supply rejection, 100 Hz to 10 MHz (`psrr_worst`) | both codes 128, at tt, slow_cold and fast_hot, -40, 27 and 125 degC, 2.3 and 3.6 V | at least 20 | 36.91 to 37.22 (27 degC, 2.3 and 3.6 V) | 35.79 at fast_hot, 125 degC, 3.6 V | dB | extracted core blocks, other cells schematic |
| Power supply rejection at 100 Hz (`psrr_code_pairs`) | code pairs (0, 255) and (255, 0), the worse, at tt, slow_cold and fast_hot, -40 and 125 degC, 2.3 and 3.6 V | at least 40 | 71.79 to 77.37 (-40 and 125 degC, 2.3 and 3.6 V) | 71.43 at slow_cold, -40 degC, 3.6 V | dB | extracted core blocks, other cells schematic |
| Start-up time to within 1% of VREF (`startup_ramp_1ms`) | from the end of a 1 ms supply ramp, at tt, slow_cold and fast_hot, -40 and 125 degC | at most 100 | 0 (-40 and 125 degC) | 0 at tt, -40 degC | us | extracted core blocks, other cells schematic |
| VREF above its final value during the start-up (`startup_overshoot`) | from the start of a 10 us supply ramp, at tt, slow_cold and fast_hot, -40 and 125 degC, 2.3 and 3.6 V | at most 10 | 0 | 6.477e-06 at fast_hot, -40 degC, 2.3 V | % | extracted core blocks, other cells schematic |
| VREF above its final value during the start-up (`startup_overshoot_mismatch`) | from the start of a 10 us supply ramp, 20 mismatch samples at tt | at most 10 | 0 | 0 at tt, sample 1 | % | extracted core blocks, other cells schematic |
| VREF above its final value during the start-up (`startup_static_overshoot`) | supply up, core nodes held dead, then released, at tt, slow_cold and fast_hot, -40 and 125 degC, 2.3 and 3.6 V | at most 10 | 0 (-40 and 125 degC, 2.3 and 3.6 V) | 3.74 at fast_hot, 125 degC, 3.6 V | % | extracted core blocks, other cells schematic |
| VREF above its final value during the start-up (`startup_ramp_overshoot`) | during and after a 1 ms supply ramp, at tt, slow_cold and fast_hot, -40 and 125 degC, 2.3 and 3.6 V | at most 10 | 0.02548 to 0.04249 (-40 and 125 degC, 2.3 and 3.6 V) | 0.07968 at fast_hot, -40 degC, 2.3 V | % | extracted core blocks, other cells schematic |
| VREF above its final value during the start-up (`startup_ramp_overshoot_100us`) | during and after a 100 us supply ramp, at tt, slow_cold and fast_hot, -40 and 125 degC, 2.3 and 3.6 V | at most 10 | 3.202e-08 to 0.391 (-40 and 125 degC, 2.3 and 3.6 V) | 0.391 at tt, 125 degC, 3.6 V | % | extracted core blocks, other cells schematic |
| VREF above its final value during the start-up (`startup_ramp_overshoot_10ms`) | during and after a 10 ms supply ramp, at tt, slow_cold and fast_hot, -40 and 125 degC, 2.3 and 3.6 V | at most 10 | 0.05836 to 1.174 (-40 and 125 degC, 2.3 and 3.6 V) | 1.454 at fast_hot, 125 degC, 3.6 V | % | extracted core blocks, other cells schematic |
| Restart time to within 1% of VREF (`startup_restart`) | from the start of a 10 us return ramp after 10 us, 200 us or 5 ms at 0 V, at tt, slow_cold and fast_hot, -40 and 125 degC, 2.3 and 3.6 V | at most 100 | 22.65 to 34.7 (-40 and 125 degC, 2.3 and 3.6 V) | 40.97 at slow_cold, 5000 us at 0 V, 125 degC, 2.3 V | us | extracted core blocks, other cells schematic |
| Start-up time to within 1% of VREF, design figure (`startup_settle_design`) | from the start of a 10 us supply ramp, at tt, slow_cold and fast_hot, -40 and 125 degC, 2.3 and 3.6 V | at most 30 | 26.65 | 42.19 at slow_cold, 125 degC, 2.3 V (missed) | us | extracted core blocks, other cells schematic |
| Start-up time from a static supply, design figure (`startup_static_settle_design`) | supply up, core nodes held dead, then released, at tt, slow_cold and fast_hot, -40 and 125 degC, 2.3 and 3.6 V | at most 30 | 11.86 to 24.04 (-40 and 125 degC, 2.3 and 3.6 V) | 32.63 at slow_cold, 125 degC, 2.3 V (missed) | us | extracted core blocks, other cells schematic |
| Fall of the PTAT branch after it first reaches half its final value (`startup_branch_dip`) | from the start of a 10 us supply ramp, at tt, slow_cold and fast_hot, -40 and 125 degC, 2.3 and 3.6 V | at most 10 | 1.051 | 79.99 at tt, -40 degC, 3.6 V (missed) | % | extracted core blocks, other cells schematic |
| Fall of the PTAT branch after it first reaches half its final value (`startup_static_branch_dip`) | supply up, core nodes held dead, then released, at tt, slow_cold and fast_hot, -40 and 125 degC, 2.3 and 3.6 V | at most 10 | 0.09407 to 23.06 (-40 and 125 degC, 2.3 and 3.6 V) | 45.95 at fast_hot, -40 degC, 3.6 V (missed) | % | extracted core blocks, other cells schematic |
| Fall of the PTAT branch after it first reaches half its final value (`startup_ramp_branch_dip_100us`) | during and after a 100 us supply ramp, at tt, slow_cold and fast_hot, -40 and 125 degC, 2.3 and 3.6 V | at most 10 | 0.008104 to 24.26 (-40 and 125 degC, 2.3 and 3.6 V) | 24.85 at slow_cold, -40 degC, 3.6 V (missed) | % | extracted core blocks, other cells schematic |
| Fall of the PTAT branch after it first reaches half its final value (`startup_ramp_branch_dip_1ms`) | during and after a 1 ms supply ramp, at tt, slow_cold and fast_hot, -40 and 125 degC, 2.3 and 3.6 V | at most 10 | 0.0023 to 3.125 (-40 and 125 degC, 2.3 and 3.6 V) | 4.372 at fast_hot, -40 degC, 3.6 V | % | extracted core blocks, other cells schematic |
| Fall of the PTAT branch after it first reaches half its final value (`startup_ramp_branch_dip_10ms`) | during and after a 10 ms supply ramp, at tt, slow_cold and fast_hot, -40 and 125 degC, 2.3 and 3.6 V | at most 10 | 0.0176 to 0.04683 (-40 and 125 degC, 2.3 and 3.6 V) | 0.06607 at slow_cold, -40 degC, 3.6 V | % | extracted core blocks, other cells schematic |
| Settling after a code write, to one value LSB (`write_settle`) | both MSBs, then all sixteen bits, written each way on the running macro, at tt, slow_cold and fast_hot | at most 100 | 20.01 | 22.63 at slow_cold | us | extracted core blocks, other cells schematic |
| Code latches in their written state (`code_latches`) | after every write of the code-write bench, at tt, slow_cold and fast_hot | at least 1 | 1 | 1 at tt | flag | extracted core blocks, other cells schematic |
| Largest gate to source or drain voltage of any MOS (`device_vmax`) | 3.6 V, start-ups from a 100 ns step, a 10 us and a 1 ms ramp and a static supply, all codes 0 and all 1, at tt, slow_cold and fast_hot | at most 3.3 | 3.6 | 3.6 at tt (missed) | V | extracted core blocks, other cells schematic |
| Largest gate to source or drain voltage of any MOS (`device_vmax_mismatch`) | 3.6 V, start-ups from a 100 ns step, a 10 us and a 1 ms ramp and a static supply, all codes 0 and all 1, 3 mismatch samples at fast_hot | at most 3.3 | 3.6 | 3.6 at fast_hot, sample 1 (missed) | V | extracted core blocks, other cells schematic |
| Largest gate to source or drain voltage of any MOS at rest (`device_vmax_operating`) | 3.6 V, all codes 0 and all 1, held 100 mV under the rating, at tt, slow_cold and fast_hot | at most 3.2 | 3.026 | 3.251 at fast_hot (missed) | V | extracted core blocks, other cells schematic |
| Largest voltage between any two MOS terminals (`device_vterminal`) | 3.6 V, start-ups from a 100 ns step, a 10 us and a 1 ms ramp and a static supply, all codes 0 and all 1, at tt, slow_cold and fast_hot | at most 5.3 | 3.601 | 3.618 at slow_cold | V | extracted core blocks, other cells schematic |
| Largest npn13G2 collector-emitter voltage with the base driven (`hbt_vce`) | 3.6 V, start-ups from a 100 ns step, a 10 us and a 1 ms ramp and a static supply, all codes 0 and all 1, at tt, slow_cold and fast_hot | at most 1.4 | 0.8196 | 0.9182 at slow_cold | V | extracted core blocks, other cells schematic |
| Largest npn13G2 collector-base voltage (`hbt_vcb`) | 3.6 V, start-ups from a 100 ns step, a 10 us and a 1 ms ramp and a static supply, all codes 0 and all 1, at tt, slow_cold and fast_hot | at most 3.8 | 0.7464 | 0.853 at slow_cold | V | extracted core blocks, other cells schematic |
| Verilog-A model against transistors, VREF (`model_agreement_extremes`) | -40 to 125 degC, code pairs (0, 255) and (255, 0), the worse, at tt, slow_cold and fast_hot | at most 0.5 | 0.1301 | 0.2137 at slow_cold | mV | Verilog-A model against transistors (extracted core blocks, other cells schematic) |
| Verilog-A model against transistors, VREF (`model_agreement_patterns`) | -40 to 125 degC, code pairs (85, 51), (51, 15) and (15, 85), the worst, at tt, slow_cold and fast_hot | at most 0.5 | 0.1031 | 0.1128 at slow_cold | mV | Verilog-A model against transistors (extracted core blocks, other cells schematic) |

Corners are tt (tt, 3.3 V, 27 degC), slow_cold (ss, 2.3 V, -40 degC, wcs passives) and fast_hot (ff, 3.6 V, 125 degC, bcs passives). The typical figure is taken at tt, at its nominal supply and temperature, and for a mismatch row on the tt die without mismatch. Where a row does not run there, the tt points nearest to it are given, with their conditions in parentheses.

The core blocks ptat_core, curvature, gain_stage and startup are simulated as their extracted layout, and gate_rail, slope_ladder, value_ladder and the top level as schematics with estimated route loads.

Rows marked stretch are printed and gate nothing.

<!-- end of electrical table -->

### Start-up and restart

The macro needs no enable or reset. From a 10 us supply ramp VREF is within 1% of its final value at most 42.2 us after the ramp begins, and from a supply that is already up at most 32.6 us after the core is released (both at slow_cold, 125 degC, 2.3 V). A supply that is switched off and on again restarts it no slower than a first start: after 10 us, 200 us or 5 ms at 0 V and a 10 us return ramp, VREF is within 1% at most 41.0 us after the return ramp begins (row `startup_restart`, slow_cold, 125 degC, 2.3 V, after 5 ms at 0 V). The charge that the compensation capacitor keeps while the supply is off does not slow the restart, because the start-up's leak has its gate on va, which the core's resistors empty.

### Untrimmed spread and start-up current

The spread before trim is reported and bound by no limit. Rows `vref_untrimmed_sigma` and `tc_untrimmed_sigma` give the sigma of VREF at 27 degC and of the box temperature coefficient over the 20 mismatch samples at tt, with both codes at 128. Row `startup_standing` gives the current that the start-up cell keeps drawing once the core runs, which is part of the supply current. It is the always-on leak and MS1's copy of the branch current, which flow to vss through the saturated sense transistor QS, so it sets how much of Q1's share the kick waits for. The leaker's gate sits on va, so its current falls once the core runs.

## Plots

`make plots` draws the plots from the sign-off run in `build/signoff/dulmera/`, and the layout plot from the GDS files. The title of each simulated plot names its corners and the netlist.

![VREF against temperature at tt](vref_temperature.png)

VREF against temperature at tt, after trim at each supply and untrimmed at mid-scale codes.

![VREF against temperature at the corners](vref_corners.png)

VREF against temperature after trim at tt, slow_cold and fast_hot, each trimmed and swept at its own supply.

![VREF against temperature with mismatch](vref_mismatch.png)

VREF against temperature after trim for the 20 mismatch samples at tt, with the die without mismatch.

![PSRR against frequency](psrr.png)

Supply rejection against frequency from 1 Hz to 10 MHz at tt, slow_cold and fast_hot, each at its own temperature, at 2.3 and 3.6 V, and in black the run with the least rejection over 100 Hz to 10 MHz (35.8 dB at 100 kHz, fast_hot, 125 degC, 3.6 V). At every corner the least rejection lies between 89 and 178 kHz, near the loop's unity-gain frequency, and above about 1 MHz Cout filters the output.

![Start-up from supply ramps](startup.png)

VREF during start-up from a 10 us, a 100 us and a 1 ms supply ramp at the corner where the start from a 10 us ramp is slowest (slow_cold, 125 degC, 2.3 V), against the time from the start of the ramp.

![Output noise density](noise.png)

Output noise density from 0.1 to 10 Hz at tt and fast_hot, with the rms noise of each.

![The four drawn blocks](layout.png)

The four drawn blocks (ptat_core, curvature, gain_stage and startup), from their GDS.

## Trimming a die

The procedure takes four readings of VREF, at 27 degC and at 125 degC at each of the code pairs (slope 64, value 128) and (slope 192, value 128), all at one supply in the operating range. The trimmed rows of the electrical table took their readings at the corner's supply (3.3 V at tt, 2.3 V at slow_cold and 3.6 V at fast_hot). Let VREF settle after the supply comes up and after each code change before you read it, and remember that the meter is a load on vref.

Write the four readings to a CSV file whose first line is exactly `temp_c,slope_code,value_code,vref_v`, one reading a line, in any order:

| Column | Contents |
|---|---|
| temp_c | 27 or 125 |
| slope_code | slope code of the reading, 0 to 255 |
| value_code | value code of the reading, 0 to 255 |
| vref_v | VREF in volts. An empty field is a missing reading |

The readings of the tt corner at 3.3 V are in `doc/readings_example.csv`:

    temp_c,slope_code,value_code,vref_v
    27,64,128,0.531382
    125,64,128,0.542479
    27,192,128,0.475125
    125,192,128,0.467532

Then run the procedure with the production design file, which holds the ladder tables and the design constants. The same file serves every die, because the tester knows neither the corner nor the die.

    python3 -m dulmera trim --design dulmera/design.json --readings doc/readings_example.csv

For these readings it prints the two codes on stdout:

    slope_code = 131
    value_code = 132

Program these codes on the slope and value pins. The exit code tells the tester whether to use them:

| Exit code | Meaning |
|---|---|
| 0 | the codes are printed on stdout |
| 2 | the readings or the design file were rejected, and one line beginning with `error:` on stderr says why. No code is printed. A command line without `--design` or `--readings` also exits with 2, after a usage message |

The procedure rejects the following readings, and you must not trim such a die from them:

| Case | Message on stderr |
|---|---|
| A reading with an empty value, or a code pair read at one temperature only | `error: missing reading: ...` |
| A reading outside 0.35 to 0.65 V (the design file's plausible range) | `error: implausible reading: ...` |
| Readings swapped between 27 and 125 degC, found because p(125)/p(27) lies more than 1.5% from the design file's 1.332 | `error: p(125)/p(27) = ... is outside ...: readings swapped between 27 and 125 degC, or not from this design` |
| A temperature other than 27 or 125 | `error: reading at ...: temperature must be 27 or 125 degC` |
| A code outside 0 to 255 | `error: reading at ...: slope code must be an integer 0..255` (or value code) |
| The same reading twice | `error: duplicate reading: ...` |
| Readings at other than two code pairs, or two pairs with the same slope code | `error: need readings at exactly two code pairs, ...` or `error: the two code pairs need different R1, ...` |
| A wrong first line, or a line that is not four numbers | `error: FILE: first line must be ...` or `error: FILE:LINE: garbled row, ...` |
| A die whose codes would fall off either ladder | `error: slope trim out of range: ...` or `error: value trim out of range: ...` |
| A missing or damaged design file | `error: cannot read design file ...` or another `error: design ...` message |

The procedure models VREF as R4(value) times the sum of p(T)/R1(slope) and c(T), solves p and c at both temperatures from the four readings, picks the slope code whose 27 to 125 degC slope is nearest the design's residual slope, and then the value code that puts VREF at 27 degC nearest 0.500 V. The ratio check also catches a swap within one code pair, except on a pair whose reading hardly changes between 27 and 125 degC, where the swap hardly moves the codes either.

## Behavioural model

`model/dulmera.va` models the whole macro for system simulation: VREF against temperature, supply and both codes, the output's source resistance and the supply current. It has the macro's pins in the same order, and reads each code pin as a bit against vdd/2. Its equations are those of the circuit:

| Quantity | Equation |
|---|---|
| Delta VBE of Q1 (2 units) against Q2 (16) | NF·(1 + TNF·(T − T0))·VT·ln(8) + offset, plus NF(T)·VT·ln(I_Q1/I_PTAT) |
| Q1's current | I_PTAT plus the leakage of the 14 units by which Q2 outnumbers Q1 |
| PTAT current | delta VBE / R1(slope, T) |
| VBE1 | NF(T)·VT·ln(I_Q1 / IS1(T)), with IS(T) = IS·(T/T0)^(XIS/NF)·exp(−EA·(1 − T/T0)/(NF·VT)) |
| VBE3 | NF(T)·VT·ln(I_Q3 / IS3(T)), with I_Q3 = MC's copy of the branch current (its ratio quadratic in T) plus 2·(VBE1 − VBE3)/R3, less Q3's leakage |
| Branch current | I_PTAT + VBE1/R2 + (VBE1 − VBE3)/R3 + the collector-substrate leakage of Q2's 16 units |
| VREF | R4(value, T) · I_MD, where I_MD = MD's ratio(T) · branch current · (1 + line terms in vdd) · (1 + G·(VREF − 0.5 V)), G being MD's relative output conductance |

R1 and R4 are each a fixed part plus eight bit weights, with quadratic temperature laws. The leakage per npn unit follows a junction's law (T³·exp(−EG/VT), EG fitted near 1.11 V). It is negligible below about 90 degC and sets the last 0.1% of VREF at 125 degC, so a model without it is 0.5 mV off there.

The parameters are fitted at each corner by the model bench (`benches/model.py`) from runs of the blocks alone, and none from the macro's VREF: both ladders against every code at 27 and 125 degC; replicas of the fixed rppd resistors and a ladder segment at -40, 27 and 125 degC; the core (ptat_core, curvature, gain_stage, startup, gate rail and slope ladder) with MD's drain held at 0.5 V, for delta VBE, VBE1 and VBE3 over -40 to 125 degC at slope codes 0, 64, 128, 192 and 255, and for MD's current at 2.3, 3.3 and 3.6 V; ptat_core alone with every node held at the core's voltages, for MC's and MD's ratios to MB and MD's output conductance; and one npn13G2 unit for the leakage. Each fitted value must lie in a physical range, or the bench fails. The bench then runs the trim procedure on the macro's readings, sweeps the transistors and the compiled model at the procedure's codes and at the code pairs (0, 255) and (255, 0) from -40 to 125 degC at 2.3, 3.3 and 3.6 V, and prints the largest differences as `error_mv` and `error_extreme_mv`, which the electrical table holds to 0.5 mV at every corner.

![Model minus transistors](model.png)

The model minus the transistors, trimmed VREF at each corner and supply, from the model bench of the sign-off run. The black lines are the 0.5 mV limit.

To simulate it, compile it and fit the cards with `make model model-cards`, then load `build/model/dulmera.osdi` with `pre_osdi` and instantiate the model with an `N` line and a card from `build/model/` (the README shows a deck). The model is DC and continuous-time only. It has no start-up, noise or frequency response, and VREF falls to zero below about 1.6 V of supply.

Through the model fitted at tt, the whole 256 x 256 code map at 27 and 125 degC puts the best code exactly where the procedure lands (slope 131, value 132), and 2,000 model dies drawn with the untrimmed spread of the mismatch run all trim within ±0.3% and 25 ppm/degC, with none outside the trim ranges (Recorded runs, Code map and trim yield through the model; `make model-records` on commit 82b0db3, which had the start-up cell before the restart change, with the mismatch spread of its clean-clone `make check`).

## What was not verified

No silicon has been made, so every electrical figure in this datasheet is simulated in ngspice with the kit's models. The four core blocks are drawn, checked in DRC and LVS, and simulated as extracted netlists. The top level, the gate rail, both ladders and Cout are not drawn, so they are simulated as schematics with estimated route loads, and the macro's outline and area are not known yet.

These items are open on the pending list of the sign-off:

| Item | Reason |
|---|---|
| Output noise stretch row (`noise_stretch`) | the 15 uVrms stretch row is missed. About 9,300 um2 more gate area in the mirrors and the gain stage would reach it, which takes the drawn core past its 35,000 um2 budget (Recorded runs, Noise priced in area) |
| Device voltages in a static start (`device_vmax`, `device_vmax_mismatch`) | at 3.6 V a start from a dead core puts 3.6 V from gate to drain on the mirrors for about 0.3 us, and at fast_hot 3.40 V on the ladders' code input stages for the whole run (see the absolute limits above) |
| Gate voltage at rest (`device_vmax_operating`) | the code input stages reach 3.251 V at fast_hot, 49 mV from the rating, against the 100 mV margin that the design keeps; vsw is set by the gate rail, which is drawn and resized with the ladders |
| Start-up within 30 us (`startup_settle_design`, `startup_static_settle_design`) | 42.2 us from a 10 us ramp and 32.6 us from a static supply at slow_cold, 125 degC, 2.3 V, within the 100 us row |
| A monotonic start (`startup_branch_dip`, `startup_static_branch_dip`, `startup_ramp_branch_dip_100us`) | at -40 degC and 3.6 V the PTAT branch falls back by up to 80% after the kick first lifts it past half its final value (README, Start-up) |
| The static start, the 100 us, 1 ms and 10 ms ramps and the restart over mismatch | only the 10 us ramp runs over the 20 mismatch samples in CI |

Some conditions were not simulated at all. The model is compared with the transistors at the trimmed codes and at the code pairs (0, 255), (255, 0), (85, 51), (51, 15) and (15, 85) of the three corners, without mismatch, and the code map and trim yield in the recorded runs are drawn through its fit at tt. The gate rail, the ladders and the top level are not drawn, so their devices and routes are simulated from schematics with estimated loads, also in the device-stress and code-write benches. The 100 ns supply step is simulated with the kit's quasi-static MOS model, which the design failures show to be unreliable for long channels on floating nodes at that speed; no node of the present start-up cell floats.
