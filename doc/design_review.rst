Design review
=============

Each row is a fault found by reading the plan against the specification, with its
severity, what the design does about it and the run that covers it. Rows R1 to R12
come from the first review of the plan, rows C1 and C2 from the second, and rows
R13 to R22 from the review of the layout plan and of the first circuit, rows
L1 to L4 were found while the core blocks were drawn and extracted, row M1
was found by the model's first fit, rows R23 to R31 come from the review of
the drawn core, the model and the datasheet, rows R32 to R36 from the review
of the start-up, code-write and model work, and row S1 from the restart bench.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Slope ladder centred where the box TC is far from its minimum, so every
       corner runs out of trim range.
     - serious
     - R1's fixed part is 2 rppd units of 94.2 um (96 kOhm at tt) above a 0 to
       66 kOhm ladder. A slope-code scan at tt put the lowest box TC at code 131
       of 256 (7.7 ppm/degC), 3 codes from mid-scale.
     - ``trim.tc_untrimmed_ppm`` and the ``tc_trimmed_*`` rows; the slope-code
       scan is in the recorded runs. The centre at the slow and fast
       corners is not scanned yet.
   * - R2
     - Model without NF and TNF reads several mV low at 125 degC.
     - serious
     - The model fits NF and TNF to delta VBE (v(e2)) at each corner, computes
       VBE1 and VBE3 from the currents that Q1 and Q3 carry, uses the ladders'
       simulated resistance against code and temperature, and is compared at
       the codes that the procedure gave the transistors. The trim procedure
       uses the design file's ratio p(125)/p(27) = 1.332 with TNF.
     - ``model.error_mv`` (row ``model_agreement``) at every corner and
       supply; the planted fault ``slope_bits_swapped``.
   * - R3
     - Switch on-resistance budget taken at the wrong corner.
     - serious
     - Closed switches add 0.035% of R1 and 0.029% of R4 at ss, 2.3 V and
       125 degC (budget 0.05%), steps are monotonic at tt, ss and ff. The
       procedure reads the ladders' simulated resistance against code.
     - ``benches/ladders.cir`` (prints ``ladder_ok``), run by the generator of
       the production design file at tt; ``vref_trimmed_*`` and
       ``tc_trimmed_*`` rows, trimmed with that one file at every corner;
       ``psrr_code_pairs`` at the code pairs (0, 255) and (255, 0).
   * - R4
     - OTA offset holds the core at low current; a kick released on a fixed
       voltage level cannot work at every corner.
     - serious
     - The kick (MK) holds vg down until a one-unit copy of Q1 (QS) sinks more
       than the reference share from MS1 and the leaker, which happens when Q1
       carries about 10% of its branch current.
     - ``startup_settle_mismatch`` (20 samples); every bench's alive check; a
       start-up with the input offset skewed by 3.2 mV and 6 mV of either sign
       at slow_cold and fast_hot, in the recorded runs.
   * - R5
     - A temperature swap inside one code pair is accepted and returns a wrong
       slope code.
     - serious
     - The procedure rejects p(125)/p(27) outside 1.5% of the design file's
       ratio (1.332 at tt).
     - ``tests/test_trim.py``: full swap and four single-pair swaps, slopes of
       both signs.
   * - R6
     - hv devices see more than 3.3 V at 3.6 V.
     - serious
     - Switch gates and code latches run from vsw (about 0.65 V below vdd), and
       each code pin enters through an NMOS pass device gated by vsw. Diodes
       above the start-up leaker and below MS1 take their share of the supply.
       While the core is dead, vsw follows vdd, so a 3.6 V supply loads the
       latches with 3.6 V until the core starts (about 30 us); that transient
       case has no fix yet.
     - A whole-macro run of the largest VGS, VGD and VDS at 3.6 V with the
       codes at 0 and at 255, at three corners (at most 3.28 V), recorded in
       the recorded runs. The transients are now covered by row R24.
   * - R7
     - HBT self-heating stall at -40 degC from zero current.
     - serious
     - Temperature sweeps start at 27 degC and run outward. The stall appeared
       in a direct operating point at -40 degC, so every npn13G2 sets
       ``selft=0`` (self-heating is a few mK here).
     - ``startup_settle`` at -40 degC, the trim bench's sweeps, which fail when
       a sweep stops early.
   * - R8
     - Noise budget too optimistic for small mirrors.
     - minor (stretch row)
     - Mirrors are 2/10 um units with 0.11 V of rppd degeneration. The gain
       stage was resized (R18); the output noise is now 45 uVrms at tt, above
       the 15 uVrms stretch row, which about 9,100 um2 more gate area would
       reach.
     - ``noise_stretch`` (printed, gates nothing); the contribution table
       (``make noise-table``) in the recorded runs.
   * - R9
     - A cascode on MD alone leaves the line sensitivity uncancelled.
     - minor
     - No mirror is cascoded.
     - ``vref_trimmed_2v3``, ``_3v3``, ``_3v6``: trimmed at the corner's supply,
       read at all three.
   * - R10
     - PTAT spread undercounted with a 1 to 8 pair.
     - minor
     - Q1 is 2 units and Q2 16, Q3 2 units; slope range is -25% to +25% of R1.
     - ``tc_trimmed_mismatch_*`` rows.
   * - R11
     - The Miller capacitor couples vdd into the OTA output.
     - minor
     - Cc was 2 pF (cap_cmim 36.5 um square); it now runs from x to vss
       (4.5 pF), so it couples nothing from vdd (R36).
     - ``psrr_100hz``, ``psrr_worst``.
   * - R12
     - Supply-current sum misadded.
     - minor
     - The budget is recounted from simulation: 4.99 uA at tt.
     - ``supply_current``.
   * - C1
     - Every start-up row ramps vdd, so Cc can start a core whose kick never
       fires.
     - serious
     - The start-up circuit has an always-on leaker, so the kick fires from a
       static supply with every node dead.
     - ``startup_static_settle``: supply already up, vg held at vdd and x, va,
       vb, vc at ground while the starting point is solved, then released, at
       every corner, both temperature ends and both supply ends (32 to 79 us
       after the gain stage's resize); ``startup_ramp_1ms`` from a 1 ms ramp.
   * - C2
     - A loop broken at vg with a single injection leaves out the mirror gates
       and overstates the phase margin.
     - serious
     - The loop bench breaks the wire between the gain stage's output and the
       mirror gate line with a double injection (voltage and current), so both
       sides stay loaded and Cc's inner loop stays closed.
     - ``phase_margin``, and a closed-loop step at the same point (no
       overshoot, rise time as the unity-gain frequency predicts), recorded in
       the recorded runs.

   * - R13
     - A ``netlist`` key in ``[library]`` keeps every drawn block simulated as
       its schematic, so no row would ever run on an extracted block.
     - serious
     - ``[library]`` of ``signoff/dulmera.toml`` carries only ``schematic``.
       The four drawn blocks have ``[[cell]]`` entries with a layout and the
       project's own extraction, and no ``netlist`` key.
     - Every sign-off run: its note names only gate_rail, slope_ladder and
       value_ladder as schematics (recorded in the recorded runs).
   * - R14
     - The benches read Q1's collector current through device probes, which
       vanish once Q1's two units are merged by extraction.
     - serious
     - Every alive check reads the drop across R1's fixed part,
       ``v(xdut.xcore.e2) - v(xdut.r1)``, at least 4 mV (about 10% of the live
       PTAT current), and every figure is a node voltage or a source current.
       Net ``e2`` keeps its name in the schematic, and its layout must label
       it.
     - Every bench of ``signoff/dulmera.toml``; no bench names a device inside
       ptat_core, curvature, gain_stage or startup (searched with grep for
       ``@`` probes in ``benches/``).
   * - R15
     - The command's extracted npn13G2 lines carry no ``selft=0``, so
       self-heating returns at -40 degC.
     - serious
     - Every configuration signs off on the project's own extraction
       (``layout/own_extraction.py``): Magic's netlist from ``signoff
       extract`` with ``selft=0`` added to every npn13G2 and the dummies whose
       terminals all share one net dropped, all capacitance kept.
     - ``startup_settle`` and the trim rows at -40 degC on the extracted
       blocks; a unit test that every npn13G2 line of each built extraction
       sets ``selft=0``.
   * - R16
     - A kick-current row read from MK's device current dies with extraction.
     - serious
     - The ``startup_current`` bench settles the whole macro, then runs the
       start-up cell alone with vg and va held at the settled voltages and
       reads the current of each holding source.
     - ``startup_kick`` (at most 1 nA, at every corner, both temperature ends
       and both supply ends) and ``startup_standing``.
   * - R17
     - Per-block rows would simulate the other blocks with no route loads.
     - minor
     - The estimated loads of the routes vg, va, vb, vc, vout and vsw are in
       ``spice/dulmera.spice`` as the kit's parasitic capacitor. The drawn
       blocks dropped their internal estimates (tail and x in the gain stage,
       s in the start-up), which their extraction now replaces. The ladders
       keep their own.
     - The four block configurations, each with one block extracted and the
       other cells from their schematics through the same top level; the
       loop, step and skew decks that copy the top-level wiring carry the
       same loads.
   * - R18
     - The gain stage gives 85% of the 0.1 to 10 Hz noise power.
     - serious (stretch row)
     - The input pair is 30/10 um (was 10/5), the NMOS load 4/30 um (was
       2/10), so the load's gm is well under the pair's, and M6 is 4/15 um to
       keep twice the load's W/L. The gain stage's share is 41% at tt and 45%
       at fast_hot, below the core's.
     - ``noise_gain_share`` (at most 50% at every corner); ``phase_margin``,
       ``psrr_100hz`` and the start-up rows at every corner; the contribution
       tables before and after, in the recorded runs.
   * - R19
     - VREF turns up by about 0.6 mV between 100 and 125 degC.
     - minor
     - Deferred: the trimmed box TC already meets the 12 ppm/degC stretch row.
       The model's fit traced the rise to the collector-substrate leakage of
       the npn units (row M1), so a fix would balance the leakage between va
       and vb rather than change the curvature correction.
     - ``tc_trimmed_typical_stretch``; taken up once the specification stands.
   * - R20
     - No production design file, and a trim bench that builds its design from
       each corner's own ladders.
     - serious
     - ``make design`` generates ``dulmera/design.json`` from the tt schematic;
       the committed copy is held equal to it and serves every corner and
       mismatch sample of the trim bench.
     - The ``[[rebuilt]]`` check; the trim rows; a unit test that runs the
       README's trim command as written.
   * - R21
     - The start-up's sense branch keeps about 55 nA once the core runs.
     - minor
     - Measured: 29 to 65 nA over the corners, temperatures and supplies, above
       the plan's 50 nA budget at -40 degC and 3.6 V, and the kick 2 pA at
       most. The standing current is the kick's release
       threshold by construction, so lowering it moves the release below 10%
       of the branch current. Only hysteresis would cut it without that cost,
       and its switch would need a gate drive of the full supply, beyond the
       3.3 V rating at 3.6 V. It stays, bound by its own row.
     - ``startup_kick`` and ``startup_standing`` (at most 70 nA).
   * - R22
     - Leaf schematics are label grids with no wires.
     - minor
     - ptat_core, curvature, gain_stage, startup and gate_rail are drawn with
       wires; the two ladders are typed out by ``xschem/ladders.py``.
     - netgen with no merging of series or parallel devices
       (``xschem/netgen_strict.tcl``): every redrawn netlist matches the old
       one, recorded in the recorded runs.
   * - D1
     - Found by the slope-code scan at slow_cold: with the slow_cold models at
       27 degC and 2.3 V and codes (160, 128), the operating point that the DC
       benches start from gives VREF 0.4777 V and vsw 1.562 V. A transient
       started from that point moves within 300 us to 0.4894 V and 1.674 V,
       the state that a 10 us supply ramp also reaches, so the first point is
       a false DC solution. The alive window accepts it, and a reading taken
       there would be 2.4% low.
     - serious (bench)
     - Every DC bench checks the operating points behind its figures against
       a transient of the same circuit at the same temperature, supply and
       codes, in which every source ramps up from 0 V over 100 us and the
       circuit settles for 300 us, or longer while it still moves
       (``benches/settle.py``). A point more than
       0.1 mV from its transient voids every figure that rests on it, and the
       bench names the point. An operating point, or a temperature sweep's
       first point at 27 degC, counts as converged only when it holds, so a
       false point makes ngspice start again from the next seed, the final
       state of that transient. The checked points are the four trim
       readings, the 27 degC point and both ends of every trimmed, mid-scale,
       compared and scanned sweep and of the design file's sweeps, and the
       operating points of the loop, PSRR, noise, start-up current and
       device-stress benches. The first
       clean-clone run with the checks found one more false point, in the
       start-up current bench (design failures). In ``make records`` on
       commit a074420 the case that found this fault, code 160 at
       slow_cold, gave 0.4894 V at 27 degC and held in its transient, so
       the pending row ``dc_false_state`` was closed.
     - Every DC row; ``tests/test_settle.py``; the slope-code scans in the
       recorded runs (box TC against slope code at the corners).
   * - L1
     - Found on the first runs of the extracted blocks: most DC benches found
       no operating point, and some accepted points that broke Kirchhoff's
       current law at the ladders' switch gates, with VREF up to 2.5% low and
       vsw 0.12 V low, inside the alive window.
     - serious (bench)
     - The own extraction drops the dummies whose terminals all share one
       net, and every DC bench on extracted blocks seeds ngspice with the
       node voltages of the same circuit built from the schematics. The trim
       readings step by 7 degC. Recorded in the design failures.
     - Every DC row on the extracted blocks, at every corner; the seeded
       and unseeded operating points against a transient, in the recorded
       runs.
   * - L2
     - The kit's wide-metal spacing checks take the wide lines' own edges out
       of the check, so two wide lines side by side 0.23 um apart on Metal2
       pass its deck.
     - minor
     - The project's rule script checks wide lines against each other as
       well, and fails such a pair.
     - ``layout/own_rules.py`` in CI; the case ``mn_e_two_wide_fail``.
   * - L3
     - The kit's LU.b check flags only N+ areas that touch no grown tie at
       all, so a long N+ shape with one end near a tie passes at any length.
     - minor
     - The project's rule script measures the farthest point of every N+
       area outside a well to the nearest tie (octagonal distance, as the
       deck sizes ties).
     - ``layout/own_rules.py`` in CI: the worst figure of each block; the
       cases ``lu_b_*``.
   * - L4
     - Magic's generators for the kit draw a 0.15 um wide thick-oxide PMOS
       whose gate contacts sit 0.16 um from its source and drain pads
       (M1.b), and cap a cap_cmim at 30 um a side without an error.
     - minor
     - The narrow leakers and MS1 are drawn without gate contacts and
       contacted by the block's own poly strip; Cc is generated with a 40 um
       limit and checked at 36.5 um.
     - DRC of startup and gain_stage in their configurations.
   * - M1
     - Found by the model's first fit: above about 100 degC the collector-
       substrate leakage of the npn units draws current from va and vb, eight
       times as much from Q2's 16 collectors as from Q1's 2. VREF rises 0.12%
       above R4 times the current of the core's resistors at 125 degC, and a
       model without the leakage missed the transistors by 0.48 mV there.
     - serious (model)
     - The model carries the leakage per unit with a silicon junction's
       temperature law, the extra current of Q1 and the branch. Its level and
       band gap now come from a run of one npn13G2 unit (row R23). The
       circuit is unchanged: the leakage is part of the trimmed curve that
       the trim rows hold.
     - ``model.error_mv`` at every corner; recorded in the design failures.
   * - R23
     - The model was fitted to the macro's own VREF at three code pairs, with a
       free mirror ratio and two temperature terms multiplying VREF, so a
       smooth error of the equations was absorbed and ``model_agreement``
       could not fail for it. Under the slope-bit fault NF came out near 0.05.
     - serious
     - ``benches/model.py`` fits from block runs alone: the ladders and rppd
       replicas; the core (ptat_core, curvature, gain_stage, startup, gate
       rail and slope ladder, wired by the bench) with MD's drain held at
       0.5 V, for delta VBE, VBE1 and VBE3 at five slope codes; the mirror
       with every node held, for MC's and MD's ratios to MB and MD's output
       conductance; one npn13G2 unit for the collector-substrate leakage; and
       the core's MD current at 2.3, 3.3 and 3.6 V for the line terms. No
       term is fitted to VREF. NF, TNF, XIS, EA, IS3, the leakage and the
       mirror ratios have physical ranges, and the bench fails outside them.
       The macro's VREF is read only for the procedure's readings and the
       comparison, at the trimmed codes and at (0, 255) and (255, 0).
     - Rows ``model_agreement`` and ``model_agreement_extremes`` (0.5 mV);
       ``tests/test_model.py`` shows that the fit takes the five block runs
       and nothing else and recovers the equations from them; the planted
       slope-bit fault.
   * - R24
     - At 3.6 V a static start holds vg at vdd with the drains low for up to
       79 us, about 3.6 V from gate to drain on the mirrors, and vsw reaches
       3.15 to 3.23 V at 125 degC where the gate rail's comment said under
       3.1 V. Only operating points on the schematic had been checked.
     - serious
     - ``benches/device_stress.py`` takes, on the extracted blocks at 3.6 V,
       the largest voltage between every pair of terminals of every MOS and
       every npn13G2 over the 10 us ramp, the 1 ms ramp, the static start and
       the operating points with all code bits at 0 and at 1. The operating
       points and both ramps stay within 3.3 V from gate to source or drain.
       The static start does not: its dead state puts vdd from gate to drain
       on every mirror device, and the node between MS1 and MSD dips below
       ground as vg is released (5.13 V from gate to source on MSD at tt).
       Three attempts are recorded (longer switches, the ramp follower with
       the vb kick, a clamp on the sense node that was not kept). The gate
       rail's comment now gives vsw as the bench reads it.
     - Rows ``device_vmax``, ``device_vmax_mismatch`` and ``device_vterminal``
       (open, on the pending list); recorded runs, device voltages over the
       start-up.
   * - R25
     - A code written to a running macro was never simulated, and with the
       core running at slow_cold, -40 degC and 2.3 V, vsw is only 0.11 V above
       the level at which a latch once stuck.
     - moderate
     - ``benches/code_write.py`` settles the macro at codes (0, 0), then
       writes (128, 128), (0, 0), (255, 255) and (0, 0) through 1 kOhm with
       1 ns edges, at the corner's own conditions and at -40 degC, 2.3 V. It
       reads every switch gate against its rail after each write. Every latch
       flipped. VREF settles within one value LSB in at most 24.7 us, and
       writing all sixteen bits at once glitches VREF by up to 61 mV (about
       12%, as R4 steps at once while the PTAT current follows the loop).
     - Rows ``write_settle`` and ``code_latches``.
   * - R26
     - The loop bench ran at mid codes only; at fast_hot, -40 degC and 3.6 V
       the margin at slope code 255 is 3 degrees under mid code.
     - minor
     - ``benches/loop.py`` runs at (128, 128), (0, 0), (0, 255), (255, 0) and
       (255, 255) and prints the worst. The value code does not move the
       margin, and slope code 255 is the worst at every point (57.6 deg at
       fast_hot, -40 degC, 3.6 V, with the ramp follower in place).
     - Row ``phase_margin``; the planted fault ``comp_cap_small`` (formerly the
       Miller fault).
   * - R27
     - Documents named a run older than the benches that they describe, and
       the crossings and the stress run predated the layout.
     - moderate
     - ``make records`` ran again in a clean clone of commit a074420 on the
       extracted core blocks: the crossings, the slope-code scans at
       slow_cold and fast_hot and the skewed start-ups. The recorded runs
       give each result with that commit, and the records that later
       circuits made stale are replaced or marked historical. The 3.6 V
       stress is the device-stress bench of CI. The README and datasheet
       figures come from the clean-clone ``make check`` of the same
       commit.
     - The recorded runs (crossings, box TC against slope code at the
       corners, start-up with the gain stage's input skewed, model fit from
       block runs, code map and trim yield through the model).
   * - R28
     - The extraction leaves out the input pair's n-well junction (about
       0.1 pF on the tail, and its leakage at 125 degC) and the rppd bodies'
       coupling to the substrate.
     - minor
     - Estimated and not added, since no row's margin depends on it. The
       well junction (125 fF at 0 V, about 70 fF at the tail's bias, 0.98 nA
       at 125 degC) moves the phase margin, PSRR and the trim by less than
       0.05 deg, 0.02 dB and 2 uV, and slows the static start from 54.2 to
       58.5 us against 100 us. The rppd bodies' capacitance is already in the
       kit's rppd model on vss; only its spread along each body is missing.
     - The extraction-gap runs in the recorded runs; the layout notes of the
       README.
   * - R29
     - The code-pair PSRR bench held the code pins at DC, so a pin at 1
       carried no ripple, and the loop and skew decks retyped the top level's
       wiring.
     - minor
     - ``dulmera/top_level.py`` takes ``spice/dulmera.spice`` itself and
       moves one pin of the gain stage's instance onto a new node, failing
       unless it finds that instance exactly once. The loop bench breaks the
       loop there and the skew bench adds its offset there. The code-pair
       PSRR bench drives every pin at 1 from the rippled supply through its
       1 kOhm (the figures did not move: the pin ripple does not reach VREF at
       100 Hz).
     - ``tests/test_top_level.py``; rows ``phase_margin`` and
       ``psrr_code_pairs``.
   * - R30
     - VREF rose to 0.945 V (+90%) during a start-up from a 10 us ramp at
       fast_hot, 125 degC, 3.6 V, and 5 to 15% above its final value after a
       1 ms ramp.
     - serious
     - During a fast ramp the Miller capacitor pushed Cc times dVdd/dt into
       the OTA output, more than the OTA's tail could take, so M6 held vg down
       while vdd rose. A supply-ramp follower in the gain stage (CN between
       the diodes MP1 and MC1, mirrored out of x by MC2 and into vg by MP2)
       cancels that current, and MK2 in the start-up cell pulls vb down with
       the kick so the start does not wait on the OTA. The 1 ms figure came
       from the bench, which held the codes at 0 until the ramp had ended; the
       start-up benches now hold the code as the supply rises, and code
       writes are row R25's. Worst overshoot 0.08% from a 10 us ramp, 0.002%
       from a static supply and 6.9% from a 1 ms ramp (the core starts near
       1.3 V there). See the design failures. The follower was later removed
       and Cc moved to vss (R32, R33).
     - Rows ``startup_overshoot``, ``startup_overshoot_mismatch``,
       ``startup_static_overshoot`` and ``startup_ramp_overshoot``.
   * - R31
     - 44 hv NMOS of the ladders and code inputs were 0.45 um long, under the
       0.6 um for which the kit rates 3.3 V of gate voltage, and QS's
       collector-emitter voltage was never checked against BVCEO.
     - serious
     - Every hv NMOS is at least 0.6 um long: the six lower switches of each
       ladder are 1340 and 480 um wide, and the pass and pull-down devices
       1.33/0.6 and 2.67/0.6 um, for the same on-resistance and trip point.
       The device-stress bench reads every npn13G2's VCE while its base is
       driven and its VCB. QS, whose collector is the sense node, reaches
       3.52 V from collector to emitter as the core wakes from a static start
       at fast_hot, over BVCEO (1.4 V); VCB stays under BVCBO (3.8 V), at
       3.53 V.
     - ``tests/test_device_lengths.py`` on every built and extracted netlist;
       rows ``hbt_vce`` and ``hbt_vcb``. ``hbt_vce`` has been met since the
       start-up was rebuilt around a held sense node (R35).
   * - R32
     - After a 10 us ramp the core nearly died again: at slow_cold, 125 degC
       and 3.6 V the PTAT branch reached 73.5 mV, fell to 4.0 mV and restarted
       on the kick, and every 125 degC case settled between 41 and 75 us
       against the 30 us design figure.
     - serious
     - Cause confirmed from the waveforms: the ramp follower's node pd
       recovered only through its bleed, so MP2 kept feeding vg and MC2 kept
       sinking x long after the ramp (design failures). The follower is gone,
       Cc runs from x to vss, and the start-up cell charges x while it kicks
       vg, so Cc keeps the charge when the kick ends. Every start-up bench
       prints ``branch_dip_pct``. In the clean-clone
       run of the README the start settles within 39.9 us from a 10 us ramp and
       32.1 us from a static supply (slow_cold, 125 degC, 2.3 V), over the 30 us
       design figure, and the branch falls back by up to 42% at -40 degC and
       3.6 V, where the memoryless kick on vg hands over to the charge on x;
       the 1 ms and 10 ms ramps stay within 6.1% and 0.45%. Those rows are
       open, with three recorded attempts that trade the dip against the
       10 ms ramp's overshoot.
     - Rows ``startup_branch_dip``, ``startup_static_branch_dip``,
       ``startup_ramp_branch_dip_100us``, ``_1ms`` and ``_10ms``, and
       ``startup_settle_design`` and ``startup_static_settle_design`` at 30 us;
       the attempts are in the recorded runs.
   * - R33
     - A 100 us ramp to 3.6 V overshot by 18.8% at tt and 125 degC and by
       17.2% at fast_hot, because the ramp follower acted only above a
       threshold rate.
     - serious
     - With Cc on x and vss, vg follows vdd through M7 at every ramp rate,
       so no ramp reaches x or the mirrors. The kick into x stops by itself
       once the mirrors turn on (MKR), and the leaker's gate on x lowers the
       kick as x rises, so a slow ramp that wakes the core at 1.4 V does not
       overcharge x. The ramp bench takes the ramp time as a parameter.
       Worst overshoot
       0.000003% from a 10 us ramp, 1.74% from 100 us, 0.18% from 1 ms, 2.87%
       from 10 ms and 4.96% from a static supply.
     - Rows ``startup_overshoot`` (10 us), ``startup_ramp_overshoot_100us``,
       ``startup_ramp_overshoot`` (1 ms), ``startup_ramp_overshoot_10ms`` and
       ``startup_static_overshoot``, at every corner, temperature end and
       supply end.
   * - R34
     - Both model rows compared at codes whose bits 3 to 6 are 0 or whose bits
       are all equal, so a swap of two of those bits moved no compared VREF.
     - moderate
     - The model bench also compares at (85, 51), (51, 15) and (15, 85), so
       every code takes 0x55, 0x33 and 0x0F and any two bits of either code
       differ in one compared code. ``tests/test_model.py`` checks that
       property of the pairs. Worst difference
       0.110 mV (slow_cold).
     - Row ``model_agreement_patterns`` (0.5 mV).
   * - R35
     - ML0 held 3.276 V from gate to source at fast_hot on the nominal die, the
       mismatch stress row ran at tt, and the datasheet's list of devices over
       their rating in a static start was incomplete; the static start put
       3.52 V on QS with its base driven and dipped the node between MS1 and
       MSD to -1.82 V.
     - serious
     - QS's collector is now held by the diode MKD, the leaker is one device
       under a 0.3/10 um diode, MSD is gone and MS1's drain sits on s, and
       MKC keeps MK2 off k. The stress bench adds a 100 ns supply step and
       prints, for the worst device, how long it stays above its rating
       (``t_over_us``) and a table of every device above a rating in a start,
       which the datasheet's absolute-limit section reproduces. The mismatch
       stress row runs at fast_hot. QS's collector-emitter voltage
       with the base driven is at most 0.92 V, no two MOS terminals differ by
       more than 3.62 V, and no start from a ramp or a 100 ns step exceeds a
       rating. The static start still puts 3.6 V from gate to drain on the
       mirrors for 0.24 to 0.35 us (the dead state itself), and at fast_hot
       3.40 V on the ladders' code inputs for the whole run, so ``device_vmax``
       stays open. At rest the largest gate voltage is 3.251 V at fast_hot (the
       code inputs on vsw), 49 mV under the rating, so the 100 mV margin row
       ``device_vmax_operating`` is open until the gate rail is redrawn.
     - Rows ``device_vmax``, ``device_vmax_mismatch`` (fast_hot),
       ``device_vmax_operating``, ``device_vterminal``, ``hbt_vce`` and
       ``hbt_vcb``; ``tests/test_device_stress.py`` for the time above a
       rating.
   * - R36
     - PSRR was bound at 100 Hz only, while the psrr bench's own sweep fell to
       4.5 to 5.8 dB between 45 and 112 kHz at every corner.
     - serious
     - The Miller capacitor tied vg to x, so near the loop's crossover the
       supply reached the mirrors' gate-source voltage. With Cc on x and vss,
       M7 holds vg to vdd by construction. The psrr bench sweeps to 10 MHz and
       prints its least rejection over 100 Hz to 10 MHz and where
       (``psrr_worst_db``, ``psrr_worst_hz``). Least rejection 35.8 dB
       at 100 kHz (fast_hot, 125 degC, 3.6 V), and 74.6 dB at 100 Hz.
     - Row ``psrr_worst`` (at least 20 dB) at every corner, temperature and
       supply end; the datasheet's PSRR plot.
   * - S1
     - Restart after a power-down took 167.7 us (slow_cold, -40 degC, 2.3 V):
       Cc kept x at 0.45 V, starving the x-gated leaker.
     - serious
     - Leaker gate on va, emptied by R2A; MXS, gated by x, stops the kick on x.
     - Row ``startup_restart``.
