# Design failures

Each entry is a failure met while building the first schematic, with its cause and the fix now in the design.

## Kick turned on again below 0 degC

The core left regulation below about -3 degC at tt and VREF rose to 0.57 V at -40 degC. The start-up reference MS1 (0.5/20 um, no degeneration) carried 190 nA and the leaker 62 nA, more than the 160 nA that the Q1 copy QS sinks when cold, so the kick fired inside a working core. MS1 is now 0.15/30 um (about 50 nA) and the leaker is 32 devices of 0.15/50 um (about 15 nA), which leaves QS a margin of about three at -40 degC.

## Local positive loop in the gain stage

The first loop run gave a loop gain of -30,000 at DC with a right-half-plane pole near 1 Hz. The OTA tail hangs on the gain stage's own vg, so a fall of vg raised the tail current, lifted x in common mode and turned M6 on harder. With M7 degenerated like a mirror unit, M6 into M7 had a gain of about 4, and that local loop had a gain above one. M7 is now a plain 1/10 um diode, so the second stage's gain is near one and the local loop stays at about 0.4. The outer loop now shows 68 dB at DC and 78 degrees of phase margin at tt.

## Operating points that did not converge

About one temperature sweep in five failed to find an operating point, at codes chosen at random. The first gate_rail made vsw with two weak-inversion PMOS devices in series, a node of several hundred MOhm that Newton's method threw around while vg was still wrong. The rail now takes a mirrored sink from vg (MPB, MN1, MN2) under a diode (MP1), and simulations add a very large shunt on every node (see below for the value that stayed). A scan of 50 slope codes then converged at every code.

## Code latches that did not flip at 2.3 V

After the gate rail was changed, a slow_cold trim run read 0.81 V at 27 degC where 0.48 V was due. The new rail put vsw only 1.46 V high at ss and 2.3 V, so a code pin at 1 reached its latch through the vsw-gated pass device at about 0.6 V, too close to the latch's trip point. MP1 was widened to 16/1 um, which lifted vsw to 1.72 V there. The stress run further down then took it back to 2/1 um, which still keeps the latches working at 2.3 V.

## Operating points that settled in the wrong state

Some operating points at -40 degC did not converge with any single solver setting, and a few converged to a state with VREF near 2 V that the next sweep point left again. The benches now rerun a failed or dead operating point with other gmin and rshunt settings (`benches/ngrun.py`), and every figure is still printed only from a run that passed the alive check. The start-up rows are judged by transients from a dead core, and only the static run's held starting point goes through the same retries.

## A convergence shunt that moved VREF

For a while every simulation carried a 10 GOhm shunt on each node (`rshunt=1e10`). One mismatch sample then read 0.87% low at 2.3 V after a trim at 3.3 V, because its 2.3 V sweep had converged only on a retry with a 1 TOhm shunt. A shunt of 10 GOhm sits on the HBTs' inner base nodes too, where it draws about as much as the 25 nA units' base current, and it moved VREF by 0.9% at mid-scale. The shunt is now 10 TOhm, and every retry setting moves VREF by less than 0.01%.

## Static start-up from an all-zero state stalled the simulator

A first version of the static start-up run began its transient from every node at ground with `uic`, and at -40 degC the npn13G2 model stopped it with "timestep too small" in the first 100 ns in up to eight of twelve runs. The run now solves its starting point with vg held at vdd and x, va, vb and vc held at ground, then releases them, and all twelve runs finish.

## Direct operating point at -40 degC stalled

A direct operating point at -40 degC stopped with "timestep too small" on Q1, the HBT self-heating stall. Every npn13G2 now sets `selft=0`, because the dissipation here heats a device by a few mK.

## Load with an ideal current source

The next-stage load first took its 1 uA tail from an ideal current source, which left a node with no DC path during Newton iterations and made operating points fail. The benches now feed the tail through 2 MOhm.

## Untrimmed TC far from its minimum

With R1's fixed part at two 91 um units (93 kOhm), the slope code with the lowest box TC was 145 and mid-scale gave 48 ppm/degC. The units are now 94.2 um long (96 kOhm), which puts the lowest box TC at code 131 and gives 10 ppm/degC at mid-scale.

## Start-up transient stopped early at a looser tolerance

With `reltol=1e-3` the start-up transient stopped at 5 us and the bench reported a dead core. The benches keep `reltol=1e-4`, and the start-up figures are only printed when the transient reached its stop time.

## Devices above 3.3 V at 3.6 V

The whole-macro stress run found 3.6 V from gate to source on the start-up leaker's first device, whose gate sits at vss, and 3.59 V from drain to source on MS1, whose drain sits at the saturated QS. It also found vsw at 3.36 V at fast_hot, where the ladder bench alone had shown 3.28 V. A diode-connected PMOS now sits above the leaker and another below MS1, and MP1 of the gate rail is 2/1 um, which brings the largest stress to 3.28 V.

## Static start stalled with the first resized gain stage

The first noise resize (input pair 40/10 um, load 3/30 um, M6 2/10 um, Cc 2.5 pF) met the noise goal and kept 65 degrees of margin, but `startup_static` at slow_cold, -40 degC and 3.6 V had not settled after 150 us. The core sat at the kick's release point while the OTA's output x crept up across the larger Miller capacitor, driven by a few mV at its input, and M6's L of 10 um against the load's 30 um left a systematic offset that held the kick half on. A pair of 30/10 um, a load of 4/30 um, M6 of 4/15 um and Cc back at 2 pF settle within 80 us at every corner, and the gain stage's noise share stays below the core's. Doubling the OTA tail current settled faster still, but made the gain stage's local loop through its tail exceed unity, so the loop bench saw a loop gain of the wrong sign.

## Noise shares read from device totals

The first contribution table put R1's fixed part at about 6% of the output noise. In ngspice's integrated noise summary, the device-level entries of the kit's compiled models (PSP MOS, r3_cmc resistors) are not rms voltages, and reading them gave shares that did not add up. The table now adds the squares of each device's noise sources, and refuses a summary whose sources do not add up to the total within 1%. Each unit of R1's fixed part gives about 0.01%.

## Planted fault passed with a phase margin of 328 degrees

With the resized gain stage, a Miller capacitor one decimal place too small gave the loop a right-half-plane pole: its phase rose to +149 degrees at the unity crossing, and 180 plus that phase read as a margin of 328 degrees, which met the row. The measurement now takes a phase above zero one turn down, so the same loop reads -32 degrees and fails the row.

## Layout

These failures were met while drawing and extracting ptat_core, curvature, gain_stage and startup.

### rppd end pads under the Metal2 area rule

The first curvature layout failed M2.d at all 36 resistor ends that had no route on Metal2. Magic's rppd generator puts a Via1 and a 0.36 x 0.37 um Metal2 pad on each end, which is 0.133 um² against the 0.144 um² minimum. The shared rppd procedure now widens each end pad to 0.36 x 0.45 um.

### Narrow leakers with gate contacts along their length

The start-up's 0.15/50 um leakers failed M1.b 266 times. For a 0.15 um wide device the generator's gate contact strip ends 0.13 um from the source and drain pads, closer than the 0.18 um Metal1 space. The leakers and MS1 are now generated without gate contacts, and one poly strip joins the leakers' gates to a single contact at the foot of the column.

### Latch-up in the long leakers

The leaker column then failed LU.a, because the middle of a 50 um device was more than 20 um from the n-well ties of the ring around it. A row of ties across the middle of the column, broken where the gate poly strip passes, fixed it.

### n-well enclosure of thick-oxide ties

Both ptat_core and startup failed NW.e1. An n-well tie next to thick-oxide devices needs 0.62 um of n-well around it, not the 0.5 um drawn. The wells now reach 0.7 um past their ties.

### Mirror gates shorted to vdd

The first ptat_core LVS found vg shorted to vdd. The generated PMOS devices carry Via1 and Metal2 on their gate bars, so the Metal2 line that joined the mirror gates also touched the end dummies' gates, which are on vdd. The gates are now joined on Metal2 only between active neighbours, and vg leaves on Metal3.

### Via arrays in the gain stage

A Via2 to Via4 painted as a 0.62 um square became a 2 x 2 array of cuts with 5 nm of metal at the corners, which failed the via end-cap rules (V2.c1 to V4.c1 and M3.c1 to M5.c1). The gain stage uses single 0.36 um cuts there, with Metal3 and Metal4 pads of 0.36 x 0.6 um for the area rules.

### Miller capacitor above the generator's size limit

Magic's cap_cmim generator limits each side to 30 um and quietly drew a 30 um plate when asked for 36.5 um. Raising its wmax and lmax to 40 um draws the 36.5 um square of the schematic, which passes the kit's deck.

### Operating points of the extracted blocks

With the extracted blocks in place, most DC benches failed to find an operating point, and some of those that did had VREF 0.3 to 2.5% low with vsw about 0.12 V low. Those points broke Kirchhoff's current law at the ladders' switch gates (26 nA flowing into a node with no DC path), so they were not solutions, and a transient from the same circuit settled elsewhere. Two things caused it. Magic's netlist keeps every dummy device, with all its terminals on one net, and those 34 devices alone turned a converging circuit into one that did not converge. Without them, Newton's method still needed a good starting point. The project's own extraction now drops the devices whose terminals all share one net, which carry no current and no charge. Every DC bench on extracted blocks first solves the same circuit built from the schematics and passes its node voltages to ngspice as nodesets. Where that fails, the nodesets come from the state that the extracted circuit reaches 200 us after its supply steps on. Both ends of the trim readings now step from 27 to 125 degC in 7 degC steps, because one 98 degC step landed on a false point at 125 degC.

### A false operating point behind the start-up current rows

The first clean-clone `make check` with the transient checks (commit 9c54b27) voided `startup_kick` and `startup_standing` at slow_cold, -40 degC and 2.3 V. The macro's operating point at mid-scale, found from the schematic's seed, had VREF at 0.51807 V, while a transient of the same circuit settles at 0.50181 V. The alive window accepted the false point, so earlier runs had read the start-up cell's currents at it. A DC run now counts as converged only when its VREF also holds in the transient, so a false point makes the solver start again from the next seed, the final state of that same transient. The benches that solve one operating point (start-up current, loop, PSRR at both code pairs, noise and the device-stress code states) all do this. The start-up current bench then found the true point at once from the transient's seed, with a standing current of 48.8 nA there.

## Model

### A code change after the cold end of a sweep

The first model bench swept all three fit code pairs in one deck, changing the codes after each pair's sweep down to -40 degC. The next sweep's first point at 27 degC then failed with "timestep too small" in an npn13G2, and gmin and source stepping ran for five minutes before they gave up, so the bench hit its ten-minute limit at tt. Each fit pair now has its own deck, which starts from the seeded operating point like every other DC run.

### Model 0.48 mV off at 125 degC

The first fit had no leakage term. At tt the model ran 0.13 mV high at -40 degC, 0.09 mV low near 20 degC, 0.2 mV high near 97 degC and 0.48 mV low at 125 degC, against a 0.5 mV limit, at the fit pairs as well as at the trimmed codes (first version of `benches/model.py`, run at tt with `signoff sim`, not committed). The transistors showed the cause. VREF divided by R4 and by the branch current that the core's resistors and Q2 carry was flat within 0.01% up to 97 degC and then rose by 0.12% at 125 degC, doubling about every 7 degC. That is the collector-substrate leakage of the npn units. Q2's 16 collectors on vb leak 8 times as much as Q1's 2 on va, so the mirrors must supply the leakage on top of the resistor currents, and Q1 runs above the PTAT current. The model now carries a leakage per unit with the temperature law of a silicon junction (T cubed times exp(-1.12 V / VT)), the 14 extra units' worth of current in Q1, and the 16 units' worth in the branch, and all of the core's parameters are fitted together. The same bench then agreed within 0.023 mV at all three corners.

## Start-up and code writes

### VREF overshoot during the start-up

After a 10 us supply ramp to 3.6 V at fast_hot and 125 degC, VREF rose to 0.945 V before it settled at 0.498 V. The waveforms of the extracted macro (codes at mid-scale from the start, commit a4706c8 with the lengthened ladder switches) showed why. During the ramp vg must rise with vdd, so the Miller capacitor Cc pushes Cc times dVdd/dt, 0.72 uA, into the OTA output x. That is more than the OTA's tail can take, so x stayed at 0.67 to 0.79 V against 0.65 V settled and M6 held vg down while vdd kept rising. At the end of the ramp vdd - vg was 1.61 V against 1.19 V settled, the mirrors carried about four times their current (28 uA of supply current) and VREF reached 0.875 V. The OTA saw vb 105 to 133 mV above va the whole time, so the loop was slewing, not ringing. At slow_cold, where M6 was off, vg still lagged by 0.3 V, because M7 alone had to supply Cc's charge and the mirror gates'.

The 5 to 15% seen after a 1 ms ramp was not the loop. The bench held every code pin at 0 until the ramp had ended, so VREF sat at its value for codes (0, 0), 9.6% high at fast_hot and 125 degC, and the write of both MSBs at the end of the ramp added a glitch to 0.569 V.

The gain stage now has a supply-ramp follower. CN, a cap_cmim equal to Cc, sits between two diodes, MP1 from vdd and MC1 to vss, so while vdd rises both carry about Cc times dVdd/dt. MC2 mirrors that current out of x and MP2 mirrors it into vg, so x stays still and vg follows vdd. MC3, a quarter-size copy of M3, bleeds nc, and MP3, a weak copy of the mirror units, holds pd at vdd, so slow ramps and supply ripple leave the follower off and it turns off within a few us once vdd is still. A first version fed vg through an NMOS mirror from nc, and its drain sat at vdd, 3.3 V from its gate. Its cascode and the pd node, which then had no DC path but leakage, made the operating points of the extracted macro fail at slope code 255 until a settling transient seeded them, so one run of the loop bench took up to 16 minutes (`signoff run` on the uncommitted tree of that version, fast_hot at 125 degC and 2.3 V). The diode pair and MP3 removed both, and the longest loop run in the clean-clone `make check` of commit 3e3e92a took 4 minutes (fast_hot at 125 degC and 3.6 V). With the follower alone the start took up to 105 us at slow_cold and 125 degC, because x then starts the ramp near 0.1 V and the OTA, whose tail follows the starved core, charged Cc with about 20 nA. MK2 in the start-up cell, sized like MK, now pulls vb down while the kick holds, so the OTA steers its whole tail into x. The start-up benches now hold the code at its value as the supply rises, and the code-write bench covers a code written to a running macro.

These variants were tried on the extracted core with a development harness that is not committed:

| Variant | Worst overshoot | Worst settling | What went wrong |
|---|---|---|---|
| CN from vdd into the OTA's mirror diode n1 | 3% | 55 us | phase margin fell from 64.7 to 44.2 deg |
| 4 pF from vdd to vg | 61% | 33 us | vg still lagged, since Cc pushed x up |
| vg feed without the x sink | 51% | 30 us | x still rose with vg |
| x sink without the vg feed | 13.5% at slow_cold | 84 us | vg lagged behind M7 |
| x sink and vg feed, no MK2 | 0% | 105 us | the OTA slewed x with 20 nA |
| MK2 of 1/10 um instead of 0.3/10 um | 3.1% | 81 us | the harder vb kick overshot and then stalled |

### Start-up devices over their rating at 3.6 V

The device-stress bench found, on the extracted macro at 3.6 V, that the static start puts up to 5.1 V from gate to source on the start-up's MSD and MS1 (tt and slow_cold), because the node between them floats and follows MS1's gate down when vg is released from vdd. It also found QS's collector at up to 3.3 V with its base just forward biased, and 3.6 V from gate to drain on every mirror device in the dead state itself, where vg is at vdd and the drains at 0 V. A clamp of two diode-connected NMOS devices on the sense node s held s near 1.3 V, but it weakened the kick so much that the static start took 100 us at fast_hot, 125 degC and 2.3 V, so it was not kept. The row stays open with its best figure (see the recorded runs).

## Start-up from every supply ramp

### A start that nearly died again after a 10 us ramp

With the supply-ramp follower in the gain stage, the PTAT branch (the drop across R1's fixed part) reached 71.9 mV at the end of a 10 us ramp to 3.6 V at slow_cold and 125 degC, fell to 3.8 mV at 26 us (final 55 mV) while VREF fell from 0.375 to 0.164 V, and settled only at 74 us. These are the schematic figures of commit f823850, read from the node voltages of one run of the start-up bench. The waveforms show the cause. At the end of the ramp the follower's node pd sat 1.19 V under vdd and recovered only through MP3's bleed (2.95 V at 20 us, 3.45 V at 60 us), so MP2 kept feeding vg, and nc stayed near 0.45 V until about 50 us, so MC2 kept sinking x, which fell from 0.73 to 0.55 V. vg rose to 0.9 V under vdd and the core collapsed onto the kick again. The same follower took no current below a threshold rate, so ramps between 10 us and 1 ms overshot (18.8% at 100 us, tt, 125 degC).

The follower is gone. Cc (4.5 pF) now runs from x to vss instead of from x to vg, so nothing ties vg to x, vg follows vdd through M7 at any ramp rate and any supply ripple, and the OTA output does not move with the supply. On the schematic the phase margin came out at 56.6 to 73.6 deg over the corners, supply rejection at 100 Hz at 74 to 88 dB (from about 52 dB) and the least rejection up to 10 MHz at about 37 dB (from 4.5 dB). The drawn and extracted gain stage gives 55.5 deg, 73.6 dB and 24.9 dB at worst (README, clean-clone run of commit 82b0db3).

### A kick too weak once vg followed vdd

With vg following vdd, a 10 us ramp no longer starts the core by itself, and the start-up cell has to do all the work. The first run after the change never started at tt, 125 degC and 2.3 V: the 32 leakers in series, their wells on vdd, carried so little at 2.3 V (their lower devices see up to 2 V of body bias) that s never rose above 0.25 V, and junction leakage pulled it down again. The leaker is now one device of 0.15/200 um under a 0.3/10 um diode, 4 to 9 nA at 2.3 V, and CS (54 fF from vdd to s) adds C dVdd/dt during a fast ramp while the leaker's long channel fills.

### A proportional kick on vg alone

s is now held by the diode MKD, so QS never sees more than about 0.7 V from collector to emitter, and the kick devices mirror MKD's current. Mirrored onto vg alone, the kick was proportional to a leak of a few nA at 2.3 V, the core sat for tens of us in a state where R2A and R2B carry the branch current while Q1 hardly conducts, and va and vb differ too little for the OTA to slew x: 73 us at tt, 125 degC and 2.3 V. A second mirror (MK2, MKC, MKP1 and MKP2) now charges x, so Cc holds the charge when the kick ends.

### The kick on x overcharged at slow ramps

With the kick on x at four times MKD's current through the PMOS mirror, a 10 ms ramp to 3.6 V at tt and -40 degC overshot by 10.8%: the core woke at vdd of 1.40 V, x was driven to 0.89 V against its final 0.83 V, and the OTA then took about 100 us to pull it back. A stronger kick on vg released the kick sooner but made the static start spike to 225% of the final branch current and then collapse (a branch dip of 96%). Two changes removed the overcharge. MKR (0.3/10 um, gate on vg) pulls k to vdd as soon as the mirrors turn on, so the charge into x stops by itself, and the leaker's gate is on x, so the leak, and with it the kick, falls as x rises. The 10 ms overshoot is now under 0.3% at tt and fast_hot, -40 degC, 3.6 V.

### Series leakers and long sense devices in a 100 ns step

The device-stress bench's new 100 ns supply step drove the nodes between series leakers to -8.6 V (and -11 V with the leakers in a well of their own), and the node between MS1 and MSD to -1.6 V. No source in the circuit reaches those voltages. The kit's quasi-static PSP model draws a long channel's inversion charge partly from its drain at the instant the device turns on, and a floating node between long devices cannot supply it. The kit's non-quasi-static model (rfmode=1) reduced the dip on the leaker chain to -1.8 V but not below a junction drop. The leaker is now one device, whose ends are both held, and MS1's drain sits directly on s, which MKD holds, so MSD was removed. No start-up node then left the supply range by more than 0.53 V, and the largest voltage across two MOS terminals fell to 3.60 V at fast_hot.

### Standing current and the kick cascode

With MS1 at 0.3/30 um, the start-up cell drew 131 nA once the core ran at fast_hot, -40 degC and 3.6 V, against the 70 nA row. MS1 is now 0.15/45 um and the leaker's gate is on x, which gives 58 nA there. The first version of the x kick put MK2's drain on k, which sits within a few hundred mV of vdd once the core runs, so MK2 had 3.39 V from gate to drain at fast_hot. MKC, an NMOS with its gate on lk0, now sits between them.

### Layout of the new gain stage and start-up

| What failed | Cause | Fix |
|---|---|---|
| start-up DRC: M1.b and Gat.b on the leaker | the MOS procedure put gate contacts along the 0.15 um leaker by default | draw narrow devices without gate contacts, as the earlier script did |
| start-up DRC: M2.d | a via1 on a via2 leaves a Metal2 square of 0.13 um2, under the 0.144 um2 minimum | Metal2 pads of 0.6 x 0.36 um at each such stack |
| start-up DRC: Gat.f | the 200 um leaker was first folded into four runs, and the kit allows no bend in a gate | draw the leaker straight, which sets the block's 206 um width |
| start-up LVS: a source reached its net only through the n-well | the n-tap column for MKP1 and MKP2 stopped short of the tie ring | run the column up to the ring |
| gain stage height | RST in 11 units of 35.4 um made the block taller than Cc | RST in 21 units of 18.5 um, which adds about 0.7% of contact resistance to the tail's degeneration |
| start-up LVS after the schematic dropped MSD | the layout still had MSD between MS1 and s | remove MSD and join MS1's drain to the s column |

The planted circuit fault `miller_cap_small.patch` no longer applied to the redrawn gain stage. Its successor first drew Cc 38.7 um square, but the capacitor's top-plate contact then fell among the block's routes and the patched copy failed LVS, so the fault's build failed, which is no catch. `comp_cap_small.patch` now draws and netlists Cc 54.8 by 27.4 um with its top edge where it was, half its capacitance, and `phase_margin` catches it at 30.2 deg (fast_hot, -40 degC, 2.3 V) in the clean-clone run of commit 82b0db3.

## Restart after a power-down

### A restart that waited for a starved leak

The restart bench takes the supply to 0 V for 10 us, 200 us or 5 ms after a first start and ramps it back in 10 us. On the start-up cell of commit 25f5327, VREF settled 134.9, 167.7 and 127.7 us after the return ramp began at slow_cold, -40 degC and 2.3 V, against the 100 us row, while the first start took 39.1 us. Nothing discharges the OTA output x while the supply is off, so Cc kept it near 0.45 V, and the leaker, whose gate was on x, lost that much of its gate drive. The fall of the supply had also coupled s through CS down to -0.26 V, so the return ramp lifted s only to 0.44 V, under the level at which MKD and the kick mirrors conduct, and the starved leak needed about 80 us more to get it there.

The leaker's gate is now on va, which R2A empties whenever the supply is off. The gate on x had a second job, which MXS (0.3/10 um, drain on s, gate on x) now does: it drains s once x nears its working level, so a slow ramp does not overcharge x. At the 0.45 V that Cc keeps through a power-down at -40 degC, MXS is still off. These attempts were not kept (recorded runs, restart after a power-down):

- A pulse that discharges x during the return ramp, from a capacitor on vdd into a 1:12 NMOS mirror on x, restarted in 74 us. It also fought the kick on x in every first start (36 to 47 us at slow_cold), and the fall coupled its own gate node to -0.6 V, so it fired only late in the return ramp.
- The leaker's gate on va alone restarted in 48 us, but the 10 ms ramp then overshot by 5.9%, and the branch dip at -40 degC and 3.6 V rose to 66%.
- A larger CS (10 or 12 um square) with the gate left on x restarted in 23 to 30 us, but the 10 ms ramp overshot by up to 19.6%. At -40 degC the charge that CS couples onto s stays there however slow the ramp is, so it kicks at a low supply and overcharges x.
- MXS at 1/10 um held s down at x's leftover level and made the restart slower (145 us at slow_cold, 239 us at tt, -40 degC, 2.3 V).

### A restart deck that stopped at -40 degC

The first restart runs stopped with a time step too small on one of Q2's npn units near the end of the return ramp, at fast_hot, -40 degC, with step limits of 200 ns, 100 ns and 80 ns, each at another condition. The deck now holds the truncation error tighter (trtol 1, where ngspice's default is 7) with a 200 ns step limit. That ran every condition that had stopped, and it moved no settling time by more than 0.1 us in the conditions that had run before.
