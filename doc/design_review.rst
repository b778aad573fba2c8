======================================
Spectroscopy Channel: Design Review
======================================

1 Result
========

Each fault found in the plan of the channel is listed below with the case
that shows it, its severity, the fix that the design carries and the bench
that covers it. Cases R1 to R9 came from working concrete cases through the
plan against the specification before design work, and C1 and C2 from a
second reading of the plan; neither step simulated anything. Cases R10 to
R15 came from running the first landed channel at the crossings of the
specification's ranges, R16 to R20 from a reading of the revised plan, and
R21 from recomputing the landed ENC from the benches' own records. Cases
R22 to R31 came from a review of the landed channel: its netlists, benches
and measurement code were read, and runs outside CI were made on the
extracted csa with the other blocks on their schematics. The benches named
here are the decks under ``benches/`` that ``make signoff`` runs
(``signoff/channel.toml`` at tt, ss_cold and ff_hot,
``signoff/crossings.toml`` at ss_cold_low, ff_hot_low, tt_cold_low and
ff_hot_high, ``signoff/csa.toml`` for the drawn amplifier). Figures given
for R22 and later are from one such run of this revision (``.ci/run`` in a
clean clone), with every block on its schematic except the csa, which is
extracted from its layout; figures of earlier rows are from the run of
their own revision.

2 Review table
==============

The following table lists every fault found in the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Test pulse at ss_cold and ff_hot with the typical trim held: a MIM
       Ctest alone moves by about +/-16 % over the cap corners, against the
       10 % row.
     - binding row fails
     - ``tp_switch`` drives Ctest's plate through a thin-oxide MOS capacitor
       into a MIM node about four times Ctest, so the charge follows Cox
       times a MIM ratio. The node is restored to vdd in reset, so it never
       falls below a junction's reach on a pulse. Ctest is two series pairs
       in parallel, so a 0.44 V pin step keeps the thin-oxide capacitor
       inverted at ss and 1.62 V. The kit has no oxide-thickness corner, so
       the datasheet will add +/-3.6 % by analysis.
     - ``testpulse`` at six corners: -0.01 % at tt, -5.1 to +4.6 %
       elsewhere; five mismatch samples at ss_cold and ff_hot
   * - R2
     - Gain at ff_hot: the CSA output resistance lengthens the CR time
       constant as well as attenuating, so a gain-stage product of 13.5 ends
       near 300 mV/fC with Cf 16 % low.
     - binding row fails
     - Cf and Ctest of two 20 fF units in series. The gain-stage product is
       15.5, not 13.0, because the front end's step, the integrators'
       finite output resistance and the follower lose about 15 %; the gain
       is 242 mV/fC at tt with the extracted csa.
     - ``gain`` with five mismatch samples (240 to 244 mV/fC), the own row
       ``gain_corners`` (209, 242 and 277 mV/fC) and ``gain`` at the
       crossings (202 to 286 mV/fC)
   * - R3
     - Peaking time at code 1, ss_cold: poly, MIM, node parasitics and chain
       delays put the peak at 620 to 638 ns against 625 ns.
     - binding row fails
     - The fixed delay of the chain was cut to about 60 ns at code 1 and the
       single unit of each bank absorbs the node parasitic of about 56 fF;
       the time constant is 118 ns a unit, centred between the code-1 and
       code-15 limits.
     - ``peaking`` at three corners: code 1 at 0.464 to 0.593 us, code 15
       at 5.80 to 8.17 us; the crossings in R13
   * - R4
     - Noise and reset-open loop benches: with the reset open the 10 pA has
       no DC return, ``in`` falls and ``csa_out`` rails.
     - bench cannot give its figure
     - A 1 GH bench inductor from ``fb`` to ``in``; the leakage shot noise
       is an explicit source; the bench fails unless ``csa_out`` lies within
       50 mV of the reset baseline.
     - ``noise`` and ``stability`` print the operating point
   * - R5
     - Every bench with ``csa``: the middle nodes of series MIM units have no
       DC path and the matrix is singular.
     - bench cannot give its figure
     - ``.option rshunt=1e12`` in every bench.
     - every bench
   * - R6
     - CSA loop with the reset on at ss_cold: about 9 kohm of on-resistance
       against 0.5 pF leaves about 17 degrees of margin.
     - binding row fails
     - While ``rst`` or ``blank`` is high every CR unit is parked between
       ``csa_out`` and vref, which loads the CSA with all 15 units, and
       ``csa_return`` switches in 3 pF of compensation with ``rstg``.
     - ``stability`` with ``rst`` high and ``blank`` asserted: 61.2 deg at
       ss_cold_low, the worst corner
   * - R7
     - Five stacked steps at ss, 1.62 V, -20 C, cap low: the baseline and
       the fifth step need 1.49 V against a 1.35 V top.
     - binding row fails at a crossing
     - Baseline at most 0.45 V and output top at least 1.44 V. Reached in
       the revision of R10: the baseline is 0.33 to 0.40 V.
     - ``stack`` at six corners (-1.15 to -0.14 %)
   * - R8
     - Code changed with ``rst`` low: an unselected CR unit's floating plate
       dumps up to 14/15 of its movement into the CR node, a false pulse.
     - main function fails
     - The code changes only while ``rst`` is high; the CR units are parked
       at vref then, so none keeps a floating plate.
     - ``channel`` changes the code under ``rst`` both ways
   * - R9
     - ENC budget: the gm_cell tail and mirror devices add 2qI noise, a
       noise factor of 5 to 20 against the budget's 1.
     - budget wrong, 200 e- still held
     - gm_cell bias devices in strong inversion. The noise factor reached is
       about 15, not 3; the ENC row holds with it.
     - ``noise`` at six corners: 102.7 to 129.2 e- rms
   * - C1
     - Code 7 to 8 under ``rst``: the unselected 8-unit integrator capacitor
       keeps a plate near 0 V, and on selection it pulls its integrator node
       away from ``vref``; the four integrators need more than 10 us to
       recover, while ``blank`` ends about 1 us after ``rst``.
     - main function fails
     - Every integrator unit is connected to its node while ``rst`` is high,
       so a unit that a new code selects starts from the node's own level.
       The suggested clamp to vref was tried and rejected, because the
       nodes then drift to their own offset levels after blank.
     - ``channel`` changes from code 15 to 1 under ``rst`` and fires a
       charge 5 us after release, and from code 1 to 15 with a charge 20 us
       after release
   * - C2
     - No bench read the reset switch's off current at 85 C, so a wrong off
       level leaking 10 pA would pass every row.
     - distinguishing technique untested
     - A bench reads the reset device's off current at the fifth-step level
       with the replica driving its gate, held to 1 pA as a row of the
       project's own.
     - ``leakage`` at six corners and with five mismatch samples at ss_cold
       and ff_hot: at most 0.52 pA, at ff_hot_high

3 Review after the first landing
================================

The following table lists the faults found in the first landed channel and
in the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - Five stacked steps at ss, 1.62 V, -20 C, low passives: csa_out
       starts at 0.670 V, steps by 166 mV and clips at 1.465 V; the fifth
       step is 37 % short.
     - binding row fails at a crossing
     - The reset returns ``in`` to ``fb``, which ``csa_return`` holds
       above ``csa_out`` by a replica-referenced shift through 511 kohm;
       the baseline is 0.346 V there.
     - ``stack`` in crossings: -0.91 %; ``csa`` row at ss_cold_low: -0.70 %
   * - R11
     - Same at ff, 85 C, 1.62 V, low passives: the top of csa_out falls to
       1.35 V and the fifth step is 11.4 % short.
     - binding row fails at a crossing
     - Baseline as R10 (0.333 V there); the fold less its cascode's
       saturation leaves a top of 1.31 V.
     - ``stack`` in crossings: -0.98 %; ``csa`` row at ff_hot_low: -0.37 %
   * - R12
     - INL at ss, -20 C, 1.62 V, low passives is 3.1 %: the output rests
       near 1.18 V and 9000 e- at 300 mV/fC clips under the follower.
     - binding row fails at a crossing
     - The revised shaper: ``vref`` from the gm_cell's mirror node (0.38 V
       there), buffered degenerated mirrors, gain-stage sinks with 0.11 V
       of Vdsat, and a follower with a low-Vdsat source (design notes,
       sections 11 and 11.5).
     - ``linearity`` in crossings: 0.20 % at ss_cold_low, 0.11 to 0.44 %
       over five mismatch samples
   * - R13
     - Peaking time at the crossings: 0.695 us at code 1 (ff, 85 C, high
       passives), 5.05 us at code 15 (ss, -20 C, low passives).
     - binding row fails at a crossing; code 15 out of reach by analysis
     - Not fixed. Code 1: 0.366 us at ss_cold_low and 0.625002 us at
       ff_hot_high, three attempts in the design notes, section 11.4.
       Code 15: 5.35 and 9.56 us, three attempts in section 11.6; the
       passives alone move the time constant by 1.61 to 1.64 against the
       window's 1.67.
     - ``peaking`` in crossings; both rows listed as pending
   * - R14
     - The noise bench stops at ss, -20 C, low passives with 'timestep too
       small' at rst.
     - bench cannot give its figure
     - The cause is the 1 GH return from fb to in, whose companion model
       makes the transient's first steps stiff. The transient, which
       releases the reset and needs no return, runs with 1 MH.
     - ``noise`` at six corners: 102.7 to 129.2 e- rms
   * - R15
     - Main function at ff, 85 C, high passives: five peaking misses, and
       the code-15 test pulse sees a baseline 55 mV off.
     - main function fails at a crossing
     - The bench fires the code-15 charge 20 us after the reset and the
       test pulse 34 us after it, past the leakage's baseline shift and
       the charge's tail. The peaking misses follow R13.
     - ``channel`` in crossings: five misses at ss_cold_low and two at
       ff_hot_high, all peaking; listed as pending
   * - R16
     - The shift's current source feeds fb, which rises to 1.54 V at the
       fifth step at ss, -20 C, 1.62 V; a source in strong inversion loses
       8 to 14 % of the fifth step.
     - binding row fails
     - The fb source is a long lvt PMOS (24/16) in weak inversion at 0.3
       to 0.7 uA. fb reaches 1.494 V at the fifth step at ss_cold_low and
       the source loses 7.5 % of its current there.
     - ``csa`` bench prints fb and the source's current at the fifth step;
       ``csa`` row: -0.70 % at ss_cold_low
   * - R17
     - A shift of I x R with I from iref follows the poly corner: baseline
       0.464 V at low passives and 0.236 V at ff, 85 C, high passives.
     - budget wrong
     - The shift current is (V_replica - vdd/4) over resistors matched to
       R, so the baseline sits near vdd/4 at every corner: 0.33 to 0.40 V.
     - ``csa`` bench at five corners, ``stack`` at six
   * - R18
     - With R in the reset-on loop the feedback pole falls to about 4 MHz
       and the margin to about 28 deg.
     - binding row fails
     - 3 pF of MIM across R. The margin fell to 53 deg at ss_cold from the
       lower resting level of csa_out, and the reset-on compensation was
       raised from 1.8 to 3 pF.
     - ``stability`` reset on at six corners: 61.8 to 92.2 deg
   * - R19
     - The output rest of 1.05 V leaves 6 mV for offset; 2 mV in an early
       gm_cell moves out by tens of millivolts.
     - budget wrong
     - The revised shaper of R12: its gain stages have larger pairs
       (60/1 against 40/0.5) and its gm_cells degenerated, buffered
       mirrors, and the output's resting level spreads by 33 mV rms at
       ss_cold over five samples (was about 0.2 V rms at tt).
     - ``channel`` with five samples at ss_cold and ff_hot: no miss in any
       sample; ``linearity`` with five samples at ss_cold_low: 0.11 to
       0.44 %
   * - R20
     - Gain centred at 252 mV/fC: Cf 12 % low and +6 % from the chain give
       303.5 mV/fC.
     - budget wrong
     - Four gain stages of 2.04. With the extracted csa the gain is 251.8
       mV/fC at tt and 201.7 to 289.0 mV/fC over all six corners; the
       channel's pulses at codes 1 and 15 span 207.7 to 296.2 mV/fC, about
       1 % inside the window at each end. The 3 x 3 um units of Cf move by
       +18 and -16 % at the cap corners, more than the plan's 12 %; larger
       units would widen the margin (design notes, section 11.2).
     - ``gain`` in channel and crossings
   * - R21
     - ENC at tt reported as 112.7 e-: the noise bench's charge landed on
       a baseline still rising by 98 mV, so the amplitude read 16 % high.
     - figure wrong
     - The noise bench releases its reset and fires 6 us later on a settled
       baseline. The pulse measurement fails when its baseline moves by
       more than 1 % of the amplitude in the microsecond before the
       charge (since R27, over one nominal peaking time, extrapolated to
       the peak), with Tcl tests of a pulse on a rising and a falling
       ramp.
       With the revised shaper ENC is 114.7 e- at tt and at most 129.2 e-
       (ff_hot_low), so the 130 e- stretch row is met at every corner.
     - ``noise`` at six corners; ``pulse-4`` to ``pulse-6`` in
       ``tests/measure.test``
   * - R22
     - Every bench's charge was 0.95 of its nominal value: the trapezoid
       ``pwl(t 0, t+0.5n I, t+9.5n I, t+10n 0)`` with ``I = Q/10n``
       carries 9.5 ns of ``I``, and the measurements divide by Q. Measured
       right, the code-2 gain reached about 304 mV/fC at ss_cold_low, and
       the test-pulse trim left the tester's pulse 5 % light.
     - binding rows fail once measured right
     - One source, ``charge`` in ``benches/stimulus.sp``, of area exactly
       Q, in every bench. The test-pulse trim was redone (pin step 0.4429
       to 0.4661 V, and 0.4908 V with the Cf of R23) and the gain
       re-centred with the gain stages' R2. Every gain that the gain,
       peaking and channel benches read at codes 1, 2 and 15 lies within
       207.0 mV/fC (code 1, ff_hot_high) and 289.5 mV/fC (code 15,
       tt_cold_low) over the seven corners.
     - ``tests/charge.test`` (the source into a 1 pF capacitor, Q/C within
       0.5 %; the old trapezoid fails it); ``gain``, ``peaking``,
       ``channel`` and ``testpulse`` in ``channel`` and ``crossings``
   * - R23
     - After R22 the charge gain spans about 1.47 over the corners against
       the window's 1.5, so the best centring leaves about 1 % at each end;
       most of the spread is Cf's 3 x 3 um MIM units.
     - margin
     - Cf and Ctest of 5 x 5 um units (+15.7 and -14.3 % over the cap
       corners, against +18.3 and -16.3 % for 3 x 3 um) in strings of four,
       redrawn with a common centroid and a dummy ring, every middle node
       holding one bottom plate. Cf is 13.3 fF. The gain stages are 2.20
       and the gain is centred between the highest crossing and the
       lowest: 207.0 to 289.5 mV/fC, 3.5 % inside each limit (design
       notes, section 18).
     - ``gain``, ``peaking`` and ``channel`` in both configurations
   * - R24
     - At ff_hot_low each gain stage's PMOS output cascode is in triode at
       the 9000 e- peak, because its gate shares ``vbp`` with the source
       below it.
     - margin, binding row at risk
     - The cascodes M9 and M10 (now 40/0.5) sit on a line of their own,
       ``vbpc_lvt`` from ``bias``, and a resistor R3 lifts the NMOS
       cascode gates above the sinks', which had only 11 to 35 mV of
       margin. Every gain-stage device is at least 62 mV into saturation
       at the fifth 9000 e- peak at every corner, printed by the stack
       bench (design notes, section 17).
     - ``stack`` (its printout of the margin); ``inl_mismatch`` with five
       samples at ff_hot_low and ss_cold_low
   * - R25
     - The reset pedestal was 45.5 mV at ss_cold_low and 40.05 mV at ff_hot
       on the extracted csa, against the headroom budget's 40 mV, while
       the design notes gave 31.0 mV.
     - figure wrong, budget missed
     - The design notes (section 7) now carry the ``csa`` bench's
       figures. With Cf of 9.95 fF they were 37.7 mV at tt, 34.7 at
       ss_cold, 39.7 at ff_hot, 47.9 at ss_cold_low and 39.3 at ff_hot_low,
       missing the budget at ss_cold_low; a minimum reset device brought it
       to 30.0 mV but cost the reset-on loop its margin (design notes,
       section 14). The Cf of 13.3 fF of R23 brings it within 40 mV at
       every corner: 28.1 to 34.1 mV (design notes, section 18).
     - ``csa`` in ``csa.toml``
   * - R26
     - The benches ran at more than the specified leakage:
       ``rshunt=1e12`` drained the floating MIM middle nodes and ``in``,
       so ``csa_out`` ramped at 1.26 to 1.52 mV/us where 10 pA on Cf gives
       about 1.07.
     - rows not run at the specified condition
     - ``rshunt=1e15`` and ``gmin=1e-15`` in every deck. The ``csa`` bench
       prints the leakage current that it reads between steps, held by the
       row ``csa_leakage`` (10 pA within 5 %): 9.988 to 10.320 pA over the
       five corners. The first reading, 10.56 pA at ff_hot, was the reset
       device's junction at ``in``; the device is now two 0.5 um fingers
       with ``in`` on the shared drain (design notes, section 14).
     - ``csa_leakage`` in ``csa.toml``
   * - R27
     - The pulse reader checked the baseline only in the microsecond
       before a charge, so code-15 reads 2.8 to 3.5 % off were accepted.
     - figure wrong at long codes
     - The drift is fitted over one nominal peaking time before the charge
       (at least 1 us), extrapolated to the peak and held to 1 % of the
       amplitude. The channel bench's code-15 charge, then refused at 20 us
       after release, fires 35 us after it.
     - ``pulse-7`` (code-15 pulse on a 1 mV/us ramp: the old check accepts,
       the new refuses) and ``pulse-8`` (flat: both accept) in
       ``tests/measure.test``
   * - R28
     - ENC is set by the csa's fold-source reference and the ``vbn`` line,
       about 70 % of ENC squared, not by the input device.
     - performance, stretch row at risk
     - Planned after the specification is built: the fold source's gate
       and the ``vbn`` line into the csa filtered below the shaper's band,
       and the fold source degenerated. In this revision ENC is 113.8 to
       141.3 e- over the seven corners: the Cf of R23 raised the shaper's
       share, and the 130 e- stretch row is missed at ff_hot, ff_hot_low
       and ff_hot_high.
     - ``noise`` at every corner, with a per-device breakdown to come in
       the design notes
   * - R29
     - The crossings' three corners did not hold the worst gain or the
       fastest code-1 peaking: tt, -20 C, 1.62 V, low passives gives both.
     - worst corner missing
     - ``tt_cold_low`` added to the locked crossings and to ``make``'s list
       of crossings. It gives the highest gain of the seven corners (284.6
       mV/fC at code 2, 289.5 mV/fC at code 15 in the channel bench). Its
       code-1 peaking time is 0.3765 us in the peaking bench, and the
       channel bench's code-1 charges there peak at 0.374 us, under the
       row's 0.375; main_function stays pending there.
     - every row of ``crossings`` at ``tt_cold_low``
   * - R30
     - Five 9000 e- steps at code 15, each after the last pulse has
       returned, read -8.8 % at ff_hot_low: the leakage ramp over the
       130 us stack was not in the headroom budget.
     - binding row fails at a slower code
     - The row ``stacked_steps_code15``: five steps 45 us apart, because at
       30 us the pulse reader refuses the last pulse's tail. With Cf of
       13.3 fF (R23) the steps and the leakage ramp shrink by a quarter, so
       the fifth step stays under the amplifier's top; the baseline and
       the top are unchanged (design notes, section 18).
     - ``stacked_steps_code15`` in ``channel`` and ``crossings``
   * - R31
     - Not every feedback loop's stability was shown in CI: the vref
       amplifier, the off-level shift loop and the gm_cell's buffered
       mirror.
     - required show missing
     - The three loops join the stability bench by double injection
       across sense links, held by ``local_loop_stability`` (at least 60
       deg). The first run found the gm_cell mirror at 11.5 deg (38 MHz
       ringing); a 117 fF MIM at ``xa`` makes it the dominant pole, and the
       CR trim group was cut from 6 x 6 to 3 x 3 um to keep code 1 and code
       15 at one gain (design notes, section 16). The row reads 67.7 deg
       (tt_cold_low) to 75.6 deg over the seven corners.
     - ``local_loop_stability`` in ``channel`` and ``crossings``;
       ``stability-4`` to ``stability-6`` in ``tests/post.test``
