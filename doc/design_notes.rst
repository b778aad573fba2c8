=====================================
Spectroscopy Channel: Design Notes
=====================================

Each note gives a design failure met while the channel was brought up on
transistors, its cause and its fix. Figures come from ngspice, from the run
named in each note, and from the schematic unless the note says extracted.
Runs named ``sim.tcl`` were made with the deck runner that the project had
in its first step, at the corner given. Runs named ``signoff sim`` are
``signoff sim CONFIG BENCH --corner NAME`` of one bench, and runs named
``signoff`` are a whole ``signoff run`` of the configuration named.

1 Shaper offset and the end of blank
====================================

1.1 Systematic offset of the first gm_cell
-------------------------------------------

The first gm_cell had an output-referred offset of -6 mV at tt, because
the two halves of its input pair and its mirror sat at unequal drain
voltages. The chain is DC-coupled through five transconductors and four
gain stages, so the output baseline moved by -250 mV (``sim.tcl``, peaking
deck, tt). The mirror was cascoded and both pair halves now feed it, which
brought the offset to +2.6 mV (shaper_section block bench, tt). The
remaining offset comes from the pair's unequal drain voltages.

1.2 Drift after blank
---------------------

Three ways of holding the shaper during reset were tried, each in the
linearity deck and a code-15 idle deck at tt (``sim.tcl``, with the first
front end):

* Every section node clamped to vref while blank is high. After blank the
  nodes walk to their own offset levels, and the output drifted by +88 mV
  over 4 us at code 2.
* Every gm_cell's degeneration shorted while blank is high, so the nodes
  settle fast to their own levels. The offset differs between the two
  modes, and the output still drifted by +36 mV at code 2 and +53 mV at
  code 15.
* The CR groups parked at vref while blank is high, so that csa_out is cut
  off from the CR node, which the gm_cell holds at its own level. The
  integrator groups are all connected while rst is high. This is the
  design. What remains at code 15 is the baseline shift of the 10 pA
  leakage (slope of csa_out times the CR time constant, 2.2 mV at the CR
  node and 28 mV at the output with the final front end), which builds up
  after blank as a real leakage effect would.

The first charges in the benches are placed 6 us after rst falls at code 2
and 10 us after at code 15, so that they read the settled channel.

1.3 Parked groups load the CSA
------------------------------

Parking the idle CR groups at vref after blank too (so that no plate ever
floats) put all fifteen units on csa_out at every code. The CSA then drove
7.5 pF at code 1, the peaking time at code 1 rose from 0.54 to 0.78 us and
the gain fell to 90 mV/fC (``signoff``, tt). Idle groups now float after
blank and are parked again at every reset.

2 Peaking time
==============

The first whole chain peaked at 0.70 us at code 1 and tt, against a limit
of 0.625 us. The chain added about 150 ns of fixed delay: about 25 ns for
each gain stage (a two-stage Miller amplifier with a 6.6 MHz crossover),
about 40 ns for the CSA and 7 ns for the follower. Each attempt is listed
in the following table.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Code 1, tt
     - Code 1, ss_cold
     - Code 15, ff_hot
   * - 1
     - first cut, Gm 4.17 uS (``sim.tcl``)
     - 0.70 us
     - not run
     - not run
   * - 2
     - folded-cascode gain stage, 4.5 ns delay (``sim.tcl``)
     - 0.606 us
     - not run
     - not run
   * - 3
     - Gm raised to 4.85 uS, section time constant 114 ns at code 1
       (``signoff``)
     - 0.540 us
     - 0.605 us
     - 5.56 us

After attempt 3 the code-1 row was met at every corner and the code-15 row
missed at ff_hot by 1%. The two rows pull the time constant in opposite
directions, because the fixed delay of the chain adds to code 1 alone. The
fast front end (section 4) and the sized single unit (section 6) then met
both rows at every corner.

3 Last gain stage into the follower
===================================

The last gain stage drives the follower, whose gate (a 2000 um lvt device)
does not follow its source above a few megahertz into the 2 pF receiver.
The stage's loop margin was 40 to 49 degrees (``signoff`` stability deck),
against 60. Narrower followers moved the crossover without the margin
(W 600, 45 to 52 degrees; W 200 at 40 uA, 45 to 49 degrees), and a series
gate resistor gave 41 degrees. A 20 kohm and 0.2 pF snubber at the follower
gate with a 300 um follower gave 73 degrees at ff_hot and 83 at ss_cold,
with a follower baseline of 1.01 V and 0.35% nonlinearity over 0.45 V at
ss_cold (``sim.tcl``).

1.4 Race at the start of reset
------------------------------

The CR groups were first parked by blank alone. Blank comes from rst
through reset_ctrl, and the reset switch pulled csa_out down before the
groups left the CR node, so the node took part of the reset step. The
groups are now parked by rst or blank, and rst reaches the select gates
through two standard cells.

1.5 Recovery after reset
------------------------

Each reset still disturbs the shaper, which then settles with its own time
constants. Parking fifteen CR units on vref while csa_out falls by up to
0.37 V draws about 1.7 pC from vref, which dips by up to 50 mV, and the
select switches inject charge into the isolated CR node. At code 1 the
output is back within a few millivolts 2 us after rst falls. After a change
to code 15 the output was still 52 mV below its baseline 2 us after rst
(``sim.tcl``, channel deck, tt), against the bench's 50 mV. A 46 kohm
resistor in the park path cut the vref dip to 36 mV and left the output
51 mV low. The channel bench therefore fires its code-15 charge 14 us after
rst falls, and its code-1 charge 2 us after. The datasheet will give the
recovery time after reset for each code.

4 Front end
===========

Two first cuts of the front end were benched. The one kept has a 215 uA
lvt input at minimum length with a cascode on vdd, a fold source of 240 uA
and a reset-on compensation capacitor switched by rstg. Its block bench
(``benches/blocks/front_end.sp``, ``sim.tcl``) gives the figures in the
following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Reset baseline
     - 0.543 V
     - 0.632 V
     - 0.443 V
   * - Pedestal after release
     - 24 mV
     - 21 mV
     - 26 mV
   * - Rise of csa_out, 10 to 90 %
     - 10.7 ns
     - 10.0 ns
     - 12.5 ns
   * - Cf
     - 9.92 fF
     - 11.74 fF
     - 8.31 fF
   * - CSA supply current
     - 245 uA
     - 235 uA
     - 256 uA

The other cut had a 0.51 V baseline and a 6.7 kohm reset switch, but its
csa_out settled with a tail of about 30 % of the step over a microsecond.
With it the gain at code 2 was 197 mV/fC, the code-1 gain 20 % below the
code-2 gain, and the ENC 370 to 440 e-. The ENC came from the small mirror
references of the fold and sink sources, whose noise the 57:1 mirror
multiplies (``sim.tcl``, noise deck with per-device contributions).

The first test-pulse switch restored its MIM node to vss, and a pulse
pushed the node 0.18 V below vss, where the restore transistor conducted
0.43 nA at ff_hot. The injected charge fell from 8611 to 7572 e- within
2.4 us, 15 % below tt. The node now rests at vdd through a PMOS restore
that stays off when the node dips, and the thin-oxide capacitor is a PMOS
inverted at both pin levels (vtpl 0.1 V). The charge for a 0.8 V step is
then 8955, 8608 and 8612 e- at tt, ss_cold and ff_hot (front-end block
bench), and the trim of ``benches/trim.inc`` holds the test-pulse row at
+0.05, -3.6 and -4.2 % (``signoff``).

This front end missed the plan's reset baseline of at most 0.45 V (0.54 V
at tt and 0.63 V at ss_cold), and five stacked steps clipped at the
crossings with low capacitors. Section 7 gives the shifted reset return
that replaced its return to csa_out.

5 Shaper noise factor
=====================

Each gm_cell's noise factor with its bias devices is about 15 (block
bench, ``.noise`` at 1 MHz), against the plan's 3. Its tail, sink and
reference devices each add 1 to 2.4 and the degeneration resistor 0.84.
The ENC row is met with it (113 to 149 e- rms, ``signoff``), and the
stretch row of 130 e- is met at tt and ss_cold.

6 Gain and time constant
========================

The gain stages were first set to 1 + 35/35 in resistor units, about 1.977
each with the finite loop gain, so the four made 15.2. The front end's
charge step, the CR-RC4 peak factor, the integrators' finite output
resistance and the follower's 0.96 then gave 246 mV/fC at tt. The main
function then missed once at ss_cold: the code-15 test pulse read
197.3 mV/fC against the 200 mV/fC window, because the gain at ss_cold
(211 mV/fC) sat closer to its limit than the gain at ff_hot (284 mV/fC).
A 0.42 unit was added to R2, so each stage gives about 1.987 and the four
15.5. The gain is now 252 mV/fC at tt, 216 at ss_cold and 291 at ff_hot,
and the main function has no miss at any corner (``signoff``). The
highest charge gain in the channel bench, 297 mV/fC at code 1 and ff_hot,
leaves 1 % to its limit.

Every node of the shaper carries about 56 fF besides its bank, which
lengthens code 1 by 12 %. The single unit of each bank is 0.44 pF instead
of 0.5 pF, so that unit and node parasitic together make one unit. Odd
codes then land on code x unit, and even codes keep the parasitic (5.6 %
at code 2). The section transconductance was set to 4.24 uS for a time
constant of 118 ns a unit, which centres code 1 at ss_cold (0.592 us) and
code 15 at ff_hot (5.81 us) between their limits (``signoff``).

The CR section uses the same gm_cell and the same bank of 0.5 pF units as
the integrators, where the plan had 0.25 pF units and half the
transconductance. One cell of each kind then serves every section. The CSA
drives twice the plan's load, up to 7.5 pF at code 15, which the kept front
end carries with a closed-loop output resistance of 14 kohm at tt (block
bench).

7 Reset return
==============

The reset first returned ``in`` to ``csa_out``, so the baseline sat at the
input device's gate voltage (0.54 V at tt, 0.63 V at ss and -20 C). At the
crossings with low passives five stacked steps then clipped (-37 % at
ss_cold_low, -11 % at ff_hot_low). The reset now returns ``in`` to ``fb``,
which ``csa_return`` holds above ``csa_out`` by a shift I x R. R is three
170 kohm res_high_po units with 3 pF of MIM across it. The fb source is a
pfet_01v8_lvt of 24/16 in weak inversion, mirrored from ``reset_ctrl``. There
an OTA holds a node at the replica's level, and a follower sources
(V_replica - vdd/4) through three units matched to R. The baseline is then
vdd/4 plus the input device's offset from its replica, so it follows neither
the poly corner nor iref. At 1.98 V the shift current falls to 76 to
100 nA, because vdd/4 comes close to the replica level. A ratio of vdd was
chosen as the target because the output's headroom scales with vdd and a
resistor ratio has no corner.

The following table gives the headroom budget at the two crossings at
1.62 V with low passives. The figures are the csa bench's own (``signoff
sim``, csa.toml, extracted, with the exact charge, the sensor's 10 pA and
the two-finger reset device of section 14), except the output top, which
comes from the front-end block bench on the schematic of an earlier
revision. The first version of this table gave a pedestal of 31.0 and
28.6 mV from an operating-point deck; the bench read 45.5 mV at
ss_cold_low and 40.05 mV at ff_hot on the extracted amplifier of that
revision.

.. list-table::
   :header-rows: 1

   * - Item
     - Budget
     - ss_cold_low
     - ff_hot_low
   * - Reset baseline of csa_out
     - at most 0.38 V, at least 0.25 V
     - 0.349 V
     - 0.330 V
   * - Five steps and 16 us of leakage ramp, baseline to the fifth step
     - 0.87 V
     - 0.880 V (top 1.229 V)
     - 0.868 V (top 1.199 V)
   * - Reset pedestal
     - at most 40 mV
     - 47.9 mV, missed
     - 39.4 mV
   * - Output top, fold less Vdsat of the cascode
     - at least 1.34 V, 1.23 V
     - 1.380 V
     - 1.312 V
   * - fb at the fifth step
     - at most 1.56 V
     - 1.495 V
     - 1.328 V
   * - Loss of the fb current at the fifth step
     - about 3 %
     - 7.6 %
     - 2.2 %

The open-loop gain of the CSA falls to 1500 at 1.329 V at ss_cold_low and
at 1.248 V at ff_hot_low (front-end block bench), so by that reading the
top is 11 mV under the budget at ss_cold_low. The fifth step still lands
within 1 % at every corner. The fb source loses 7.6 % of its current at
ss_cold_low, more than the plan's 3 %, and the row holds with it. The
reset pedestal misses its 40 mV at ss_cold_low by 7.9 mV (37.7 mV at tt,
34.7 at ss_cold, 39.7 at ff_hot, 39.3 at ff_hot_low, ``signoff``, csa); it stays
over budget with that Cf, and the 0.42 um device that brought it to 30.0
mV cost the reset-on loop its margin (section 14). The Cf of 13.3 fF of
section 18 brings it within budget at every corner (34.1 mV at
ss_cold_low).

The following failures were met on the way.

* A regular pfet as the mirror master needed 1.02 V of source-gate voltage
  for 0.4 uA at ss and -20 C, so the follower went into triode and its node
  fell 0.12 V short. An lvt device fixed it.
* A wide lvt mirror (W/L 30) sat at 78 to 140 mV at ff and 85 C, and the
  copy into fb ran 25 to 50 % high. Long devices at W/L 1.5 (24/16) bring
  the ratio error to 1 to 4 %.
* The reset-on margin fell to 52.9 deg at ss_cold and 53.7 deg at
  ss_cold_low. It was 58.8 deg with a short in place of R and 64.6 deg with
  the fb source removed, so the cause is the lower resting level of
  csa_out, not R; more MIM across R made it worse (48.8 deg with 30 pF).
  The reset-on compensation was raised from 1.8 to 3 pF, which gives 60.5
  and 62.3 deg.
* A single 0.84 um replica gave a baseline sigma of 16 to 17 mV over five
  mismatch samples. A four-finger replica and the long mirror bring it to
  9.7 mV at ss_cold_low and 8.3 mV at ff_hot_low.
* The front-end block bench fed every loop copy from one shift line, which
  coupled the injected loops and gave a phase of 388 deg. Each copy now has
  its own ``reset_ctrl``.

8 Test pulse at the crossings
=============================

The test charge follows the thin-oxide capacitor in tp_switch, which must
stay inverted over the whole pin step. With a 0.79 V step the high level
left it only 0.73 V of gate drive at ss and 1.62 V, near the lvt threshold,
and the test pulse read -8.8 % at ss_cold_low and -3.6 % at ss_cold
(``signoff sim``, testpulse). Ctest is now two series pairs in parallel, so
the same charge needs half the node swing and the pin step falls to
0.44 V. The following table gives the test pulse against an equal detector
charge before and after, with the trim redone at tt each time
(``signoff sim``, schematic).

.. list-table::
   :header-rows: 1

   * - Ctest
     - ss_cold
     - ff_hot
     - ss_cold_low
     - ff_hot_low
     - ff_hot_high
   * - one series pair, step 0.79 V
     - -3.6 %
     - -4.2 %
     - -8.8 %
     - -5.9 %
     - +5.4 %
   * - two series pairs, step 0.44 V
     - +2.5 %
     - -4.2 %
     - -4.1 %
     - -5.4 %
     - +4.8 %

The passive corners alone move the test pulse by -4.7 and +4.0 % at tt,
1.8 V and 27 C (schematic, through a configuration of those corners
written for the run and not kept), more than the plan's one fifth of the
MIM spread predicts. A PMOS in
accumulation (gate on the MIM node, well and diffusions on the switched
node) was tried as the series capacitor and gave -28.7 % at ff_hot_low, so
it was dropped.

9 Layout of the CSA
===================

The following failures were met while ``layout/csa.tcl`` was written.

* A kit device's gate pad left unconnected fails the met1 minimum area
  (0.29 x 0.23 um on the reset device). Every pad is strapped.
* Magic names each generated device cell by a hash of its parameters and
  redraws into an existing cell of that name, so a resized device could
  overwrite another. The script predicts the name, breaks a clash with a
  spare parameter and checks the drawn width.
* Magic exits 0 after a Tcl error, so ``make layout`` deletes the GDS first
  and then requires both the GDS and a clean DRC line in the log.
* Magic keeps one contact type in each place, so via1 and via2 are
  staggered, and via pads on stripes 0.48 um apart broke metal-1 spacing
  until each pad was stretched along its stripe.
* With an odd finger count of the input device, the vss rail started on a
  drain stripe. The rails now start on the first stripe.

The extracted Ctest/Cf ratio is 2.117 against the schematic's 2.000, from
the plates' fringe and from 3.9 fF on the Cf midpoint, which crosses the
array between two corners. The test-pulse trim is made on the extracted
amplifier and absorbs it.

10 Benches
==========

The pulse measurement now fails when its baseline moves by more than 1 %
of the amplitude over the microsecond before a charge. That check found
pulses read on moving baselines in several benches:

* The noise bench's charge landed on a baseline still rising by 98 mV, so
  ENC read 113 e- at tt instead of 135 e-. Its transient now releases the
  reset and fires 6 us later.
* The channel bench fired 2 us after the reset at code 1. With mismatch the
  output was still moving by up to 11.5 mV per microsecond there, as it
  recovers from blank (``signoff sim``, channel, tt, five samples). The
  code-1 charges now come 5 us after the reset, the code-15 charge 20 us
  after and the code-15 test pulse 34 us after its charge, which the
  slowest corners (ss_cold and ff_hot_high) need. At code 15 the 10 pA
  leakage shifts the output baseline by about 30 mV, and that shift builds
  up with the shaper's own response once blank ends.
* The test pulse came 5 us after the detector charge, on its tail at
  ff_hot_high, and now comes 10 us after it. The linearity charges are now
  8 us apart, the first 10 us after the reset, and the peaking bench fires
  5 us after the reset at code 1 and 20 us after it at code 15.

The noise bench stopped at ss_cold_low with 'timestep too small', and at
ff_hot_low once its transient was reordered. The cause is the 1 GH return
from fb to in, whose companion model makes the transient's first steps
stiff; without it the transient runs. The transient, which releases the
reset and needs no return, now runs with 1 MH, which is still open above
10 kHz and rings with Cf far slower than the record.

The leakage bench probed the reset device by name, which the extracted
netlist does not keep. It now holds a second channel with its loop open at
the levels of the fifth step and reads the DC current that the csa sends
into ``in``. The shunt that every bench puts on each node read there as
1.09 pA at tt on its own (twice V/R at ``in``), so this bench raises it to
1e15 ohm.

11 Shaper at the crossings
==========================

The first landed shaper met its rows at tt, ss_cold and ff_hot but not at
the crossings (``signoff``, crossings, with the extracted csa). The output
rested near 1.18 V at ss_cold_low, so a 9000 e- pulse at 285 mV/fC clipped
under the follower and the INL was 2.5 %. The peaking time at code 1 was
0.696 us at ff_hot_high, because the sections' Gm falls with temperature
while the passives at their high corner already lengthen the time
constant. The chain from the CR node to ``out`` is DC-coupled with a gain
of about 15, and with mismatch the output's resting level spread by about
0.2 V rms at tt (``signoff sim``, channel, tt, five samples), which took
one of five samples at ss_cold out of the gain window.

The shaper's cells were revised. The gm_cell has a buffered, degenerated
NMOS mirror (offset 0.22 mV and noise factor 8.2 against 15.4 at tt,
``shaper_section`` block bench, before the changes of 11.5), ``vref``
is copied from the gm_cell's mirror node (0.35 V at ss_cold_low, 0.75 V at
ff_hot_high), the gain stage has a 60/1 lvt pair and compensated feedback,
and the follower has a low-Vdsat source. With it the output's resting
level spreads by 33 mV rms at ss_cold over five samples (``signoff sim``,
channel, ss_cold, schematic). The first cut of this revision failed in
three ways, given in 11.1, 11.3 and 11.5.

11.1 Code-dependent gain
------------------------

With the first cut the channel bench read a code-1 gain of 331.2 mV/fC at
ff_hot against 297.9 mV/fC at code 2 (``signoff sim``, channel and gain,
ff_hot, schematic), three misses. The shaper alone, driven by an ideal
100 mV step (a scratch ngspice deck built from the peaking bench's
netlist, not kept), gave a code-1 pulse 6 % below the code-15 pulse at ss_cold and
10 % above it at ff_hot.

Cause: the gm_cell's input pair (80/4 lvt) has a transit time Cgs/gm of 9
ns at ss_cold, 13 ns at tt and 19 ns at ff_hot, so its Gm lags by 4 to 15
degrees at 1.6 MHz, the band of code 1. The lag acts on each node as a
negative capacitance and peaks the integrators, by an amount that follows
the MOS corner; at code 15 the band is fifteen times lower and the lag does
not count. A mirror follower at three times its current and a mirror
without its bypass capacitors left the lag as it was (a scratch deck of one
gm_cell, not kept); the pair's length sets it.

Fix: the pair at L 1 (80/1). Its lag is -5 to 0 degrees over the three
corners and the code-1 to code-15 ratio moves by 1.4 %, but code 1 then
sat 13 % low at every corner. The CR node carries about 85 fF of its own
(the gates of two gm_cells, drains and switches), which divides the bank:
C/(C + Cp) is 0.82 at code 1 and 0.99 at code 15. A fixed trim group on
the CR node, on whenever a code is (``cr_trim``), lengthens the CR time
constant just enough to make the loss up: to first order it needs the
integrator node's parasitic plus a quarter of the CR node's, about 77 fF,
a 6 x 6 um MIM. The variants, as the code-1 to code-15 ratio of the shaper
alone:

.. list-table::
   :header-rows: 1

   * - Variant
     - tt
     - ss_cold
     - ff_hot
   * - pair 80/4 (first cut)
     - 1.021
     - 0.938
     - 1.099
   * - pair 80/2
     - 0.906
     - 0.872
     - 0.926
   * - pair 80/1
     - 0.870
     - 0.858
     - 0.863
   * - pair 80/1, trim 5 x 5 um
     - 0.958
     - 0.949
     - 0.950
   * - pair 80/1, trim 7 x 7 um
     - 1.035
     - 1.026
     - 1.028

With the 6 x 6 um trim the peaking bench reads 169.44 mV at code 1 and
169.31 mV at code 15 at tt (``signoff sim``, peaking, tt, schematic). The
shorter pair lowered the shaper's gain by 8 to 12 %, and the gain stage
went from 1.97 to 2.04 (section 11.2).

11.2 Gain over the six corners
------------------------------

The charge gain spans about 1.47 over the six corners, mostly from Cf:
the csa's step moves by 1.40 between ss_cold and ff_hot (``signoff sim``,
csa.toml, schematic). Each gain stage is 2.04 (R2 of 36 x 49.23 um over R1
of 36 x 47.19 um), set from the extracted runs so that the lowest figure
(the gain bench at ff_hot_high) and the highest (the code-15 pulse of the
channel bench at ss_cold_low) keep about the same margin to their limits:
201.7 and 296.2 mV/fC, with 251.8 mV/fC at tt (``signoff``, channel and
crossings, extracted csa). That is about 1 % at each end, less than the
2.5 % of the architecture's gain budget, because the revised shaper adds its own spread
over the corners to that of Cf. Larger Cf and Ctest units, in longer
series strings, would cut the width term of the MIM and widen the margin;
they are not drawn yet.

11.3 Power
----------

The revised shaper drew 0.930 mW at ff_hot against the 0.9 mW that the
channel keeps for a later noise revision (``signoff sim``, power, ff_hot),
0.16 mW above the first landed shaper (0.769 mW). The output follower's
source went from 20 to 10 uA, which still slews the 2 pF receiver at
5 V/us, and the replica follower in ``bias`` from 10 to 5 uA, at the
density of the gm_cell's own: 0.8975 mW. A gain-stage tail of 11 uA
instead of 13 gave 0.882 mW but moved code 1 to 0.626 us at ff_hot_high
(``signoff sim``, channel, ff_hot_high), and was not kept.

11.4 Peaking time at code 1
---------------------------

The window is 0.375 to 0.625 us, a ratio of 1.667; each attempt was run as
``signoff sim signoff/crossings.toml`` of the bench named, at ss_cold_low
and ff_hot_high.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - ss_cold_low
     - ff_hot_high
   * - 0
     - first landed shaper (``signoff``, crossings, extracted csa)
     - 0.397 us
     - 0.696 us
   * - 1
     - revised shaper, pair 80/4, bit 0 of the bank 13.86 um (peaking,
       schematic); the code-1 gain was then out of its window at ff_hot
       (11.1)
     - 0.3752 us
     - 0.6249 us
   * - 2
     - pair 80/1 and the trim group (channel, extracted csa); with the
       changes of 11.5 the design gives 0.366 and 0.625002 us (peaking,
       ``signoff``, extracted csa)
     - 0.362 us
     - 0.615 us
   * - 3
     - gm_cell tails doubled to 3.3 uA, R 1528 um, mirrors and the vref
       replica scaled (peaking, schematic); not kept: code 15 spread to
       5.73 and 10.59 us, the code-1 pulse fell 16 % below code 15 at
       ss_cold_low, and at tt the output drifted by 50 mV in the
       microsecond before the charge
     - 0.402 us
     - 0.669 us

Gm is 2/(R + 2/gm) with 2/gm about 30 % of the total. Between ss_cold_low
and ff_hot_high one gm_cell's Gm moves by 1.445 (scratch AC deck of one
gm_cell at 100 kHz, not kept). Its parts move differently: with the
resistor shorted the pair alone moves by 1.27, and the resistor, with its
corners of 277 to 370 ohm/sq and its +514 ppm/K, moves by more. A larger
share of R makes the spread worse (a 160/1 pair: 1.489; 240/1: 1.539),
which is why attempt 3 widened code 15 to 1.850; its code-1 figure came
with the faults listed and not from a narrower Gm. A smaller share would
narrow it (R of 600 um: 1.40), but it needs a smaller tail to keep Gm, and
by estimate, not simulated, the CR section's gm_cell, which sees the whole
csa step, would then lose its linear range: tail current times R would
fall below the 0.15 V step on the CR node. The passive corners alone move the code-1 time constant by
about 1.60 (less than at code 15, because a tenth of the code-1 node
capacitance is MOS parasitic). The row stayed pending with 0.366 us at
ss_cold_low and 0.625002 us at ff_hot_high (``signoff``, crossings,
extracted csa). The mirror compensation of section 16, made for the mirror
loop's margin and not for this row, slowed code 1 by about 3 %, and the
fourth crossing, tt_cold_low, came in as the fastest corner: the row
stays pending with 0.3746 us at tt_cold_low and 0.6429 us at ff_hot_high
(0.3766 us at ss_cold_low) (``signoff sim``, peaking, extracted csa).

11.5 Linearity with mismatch at ss_cold_low
-------------------------------------------

With the 80/1 pair the INL at ss_cold_low was 0.50 % on its own but 1.46 %
in one of five mismatch samples (``signoff``, crossings, extracted csa).
In that sample the output rested 0.10 V lower and the gain per electron
rose by 8 % from the smallest charge to the largest. ``vref`` is 0.345 V
there, and every node of the chain rests near it. Two things sat at their
edge. The gain stage's folding sink (6/4) had a Vdsat of 0.19 V with 27 mV
to spare, so its output could not go below about 0.32 V. The gm_cell's
mirror output Ms had 0.17 V of Vds against a Vdsat of 0.10 V, and its
output conductance fell as the node rose, so each of the five sections
added about 0.6 % of expansion (shaper alone, 20 and 170 mV steps, in a
scratch deck that was not kept).

Fixes: the sink at 12/2, the same area and so the same share of the
offset, has a Vdsat of 0.11 V and lets the output rest down to about
0.23 V; this gave 1.07 % in the same sample. The mirror follower Mf at
80/0.5 (and its replica in ``bias``) has a lower Vsg, which raises ``xa``
and ``vref`` by 37 mV at ss_cold_low and gives Ms 0.21 V of Vds. The
expansion of the shaper alone fell from 3.3 % to 1.3 %, and the INL at
ss_cold_low is 0.20 %, 0.11 to 0.45 % over five samples (``signoff sim``,
crossings, linearity, ss_cold_low, extracted csa). The gain at ss_cold_low
rose by about 2 %, and the gain stage's resistors were trimmed by 0.2 %.

11.6 Peaking time at code 15
----------------------------

The peaking time at code 15 was tried three times on the revised shaper
with the 80/4 pair, each run as ``signoff sim signoff/crossings.toml
peaking`` at ss_cold_low and ff_hot_high. The window is 5.625 to 9.375 us.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - ss_cold_low
     - ff_hot_high
   * - 0
     - first landed shaper
     - 5.05 us
     - 9.52 us
   * - 1
     - Gm resistor 0.5 um wide, 1 uA tails
     - 5.450 us
     - 9.798 us
   * - 2
     - Gm resistor 1 um wide, 1.66 uA tails
     - 5.347 us
     - 9.719 us
   * - 3
     - Gm resistor 2 um wide, in two halves over an n-well tied to their
       midpoint
     - 5.383 us
     - 9.699 us

The passive corners alone move the time constant by 1.61 to 1.62 and
temperature and process by another 1.12, against the window's 1.67. The
row stays open. Attempt 3 also lowered the code-1 gain by 9 %, and a 1.5 um
resistor gave 5.296 and 9.560 us. The design as it stands, with the 80/1
pair and the trim group, gives 5.33 and 9.53 us (``signoff sim``, channel,
extracted csa), and attempt 3 of 11.4 gave 5.73 and 10.59 us.

12 Bench failures
=================

12.1 Front-end block bench
--------------------------

With the revised ``bias`` the front-end block bench did not finish at tt
within 20 minutes: its DC sweeps of the open-loop gain (851 points) solved
the whole deck at every point, with the loop copies powered, and each
point fell back to gmin stepping. The open-loop gain now has a deck of its
own, ``benches/blocks/csa_gain.sp`` (the csa on its own bias cell, 271
points, 10 s at tt: gain 6730, top of ``csa_out`` 1.47 V, schematic), and
``front_end`` keeps the transient and the loops. ``front_end`` then ran at
tt and at ff_hot (``signoff sim``, schematic); at ff_hot it had stopped on
its transient measurements in the first cut of the revision, and it gave
all its figures in this run.

12.2 Window of a slow pulse
---------------------------

The planted fault ``swapped_bank_bits`` gives code 1 two units, about 1.2
us of peaking at ss_cold with the trim group. The pulse measurement looked
for the peak within 2.5 peaking times of the charge, 1.25 us at code 1,
so the fault's run stopped with "highest point lies at the window edge"
instead of missing the row, and the fault was not caught (``signoff``,
channel). The window now runs at least 2 us past the nominal peak, and a
Tcl test (``channel-6``) reads a code-1 pulse peaking at 1.3 us as a
peaking miss; with the old window that test fails.

13 Exact charge
===============

Every bench injected its charge as ``pwl(t 0, t+0.5n I, t+9.5n I, t+10n
0)`` with ``I = Q/10n``. The trapezoid carries 9.5 ns of ``I``, so each
charge was 0.95 of its nominal value while the measurements divided by the
nominal: every gain read 5 % low, and the test-pulse trim, set against that
charge, made the tester's pulse 5 % light.

Fix: one source, ``charge`` in ``benches/stimulus.sp``, whose current is
Q/9.5 ns over the same 10 ns trapezoid, so that its area is Q; every bench
uses it, the noise bench's gain pulse and the trim search included.
``tests/charge.test`` runs it into an ideal 1 pF capacitor in a plain
ngspice deck (no kit) and reads the step with the project's measurement
code: Q/C within 0.5 %. The same test runs the old trapezoid and expects
it to read 0.95 and fail.

The test-pulse trim was redone with the exact charge (``make trim``, tt,
extracted csa): the pin step went from 0.4429 to 0.4661 V, error -0.049 %.

The gain was re-centred with the gain stages' R2 (the stage is
non-inverting, 1 + R2/R1, so 1 % of R2 moves the four stages by 2 %), with
C1 scaled so that the stage stays flat. Each attempt, as the lowest and the
highest gain read by the gain (code 2), peaking (codes 1 and 15, 4500 e-)
and channel (codes 1 and 15, 9000 e-) benches over the seven corners of
``channel`` and ``crossings`` (``signoff sim``, extracted csa):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Lowest (mV/fC)
     - Highest (mV/fC)
   * - 1
     - R2 49.23 to 47.80 um, C1 10.76 to 10.55 um; gain and peaking
       benches only
     - 201.0 (gain, ff_hot_high)
     - 297.6 (peaking, code 15, tt_cold_low)
   * - 2
     - after the mirror compensation and the new trim group (section 16),
       which lowered every gain by about 2 %: R2 48.29 um, C1 10.62 um
     - 202.6 (peaking, code 1, ff_hot_high)
     - 299.0 (channel, code 15, tt_cold_low)
   * - 3
     - R2 48.17 um, C1 10.60 um
     - 201.3 (peaking, code 1, ff_hot_high)
     - 297.5 (channel, code 15, tt_cold_low)

The channel bench reads about 1 % more than the peaking bench at the cold
crossings, because its 9000 e- pulse sits higher on the gain stages'
curve. Attempt 3 is the design: about 0.7 % to spare at the bottom and
0.8 % at the top. The span, 1.478, is nearly the window's 1.5; it is the
subject of the gain-margin revision (larger Cf units), not of this one.

14 Benches at the sensor's 10 pA
================================

Every deck had ``.option rshunt=1e12``, which drains the floating middle
nodes of Cf and Ctest and ``in`` itself: ``csa_out`` ramped at 1.26 mV/us at
ss_cold_low and 1.52 mV/us at ff_hot, where 10 pA on Cf gives about 1.07
mV/us. Every deck now has ``rshunt=1e15`` and ``gmin=1e-15``, under 1 fA at
1 V. The ``csa`` bench prints the current that it reads from the ramp
between steps (each ramp times the step charge over the step before it,
the mean of four), and the row ``csa_leakage`` in ``signoff/csa.toml``
holds it to 10 pA within 5 %.

Its first reading, with the reset device of 1 x 0.15 um, was 10.56 pA at
ff_hot (``signoff sim``, csa.toml, extracted). The extra 0.5 pA is the
junction leakage of the reset device's diffusion at ``in``: its current at
85 C, probed in the leakage bench with the gate held off, was 0.53 pA from
the junction and 0.097 pA from the channel.

* Attempt 1: the reset device at the minimum, 0.42 x 0.15 um. The leakage
  read 10.36 pA at ff_hot, and the reset pedestal fell from 45.6 to 30.0 mV
  at ss_cold_low (``signoff sim``, csa.toml, extracted). The reset-on loop
  margin then fell to 34.0 deg at ss_cold and 31.5 deg at ss_cold_low
  (``signoff sim``, stability), under the 45 deg of
  ``csa_reset_stability``: with reset on, the device's Ron and the
  capacitance at ``in`` form a lag between 1/(Ron Cin) and 1/(Ron Cf), and
  the narrow device moved it onto the loop's crossing (phase -146.6 deg at
  31.6 MHz). Not kept.
* Variants at ss_cold, each a copy of the csa netlist with the device
  edited (``signoff sim`` of the stability bench through a scratch
  configuration, csa schematic): 1 um in one finger 64.1 deg; 1 um in two
  0.5 um fingers with ``in`` on the shared drain 61.2 deg; 0.84 um in two
  fingers 51.0 deg.

Fix: two 0.5 um fingers with ``in`` on the shared middle diffusion, drawn so
in ``layout/csa.tcl`` (``in`` rises on m2 over the top gate pads, the two
outer ``fb`` stripes join through an m1 drop and an m2 jog, the two gate
pads on an m1 loop; Magic reports no DRC error). The extracted junction at
``in`` is 0.165 um2 with 1.66 um of edge. The ``csa`` bench (``signoff``,
csa, extracted) reads 9.983 pA at tt, 10.001 at ss_cold, 10.309 at
ff_hot, 9.987 at ss_cold_low and 10.299 at ff_hot_low, and the reset-on
margin is 57.0 deg at ss_cold and 54.9 deg at ss_cold_low (``signoff``,
channel and crossings, extracted csa).

15 Drift before a long pulse
============================

The pulse measurement checked the baseline only in the microsecond before
a charge, so a code-15 pulse whose baseline still moved through the 5 to
7 us to its peak was read 2.8 to 3.5 % off and accepted. It now fits the
baseline over one nominal peaking time before the charge (at least 1 us),
takes the slope from the window's two halves, extrapolates from the
window's middle to the peak, and fails when that drift exceeds 1 % of the
amplitude. ``pulse-7`` in ``tests/measure.test`` fires a code-15 pulse on a
1 mV/us ramp, which the old check accepts and the new one refuses (11.2 mV
of drift); ``pulse-8`` fires it on a flat baseline, which both accept.

With the new check the channel bench's code-15 charge, fired 20 us after
the release, failed: its baseline was still recovering from the reset
and drifted by 4.25 mV at tt and 1.81 mV at ff_hot_high at the peak
(``signoff sim``, channel). The charge now fires 35 us after the release
(at 67 us), the code-15 test pulse 45 us after it (112 us), and the
peaking bench's code-15 charge 35 us after its release (52 us).

16 Local feedback loops
=======================

The stability bench now breaks three more loops across sense links that
carry no current, by the same double injection as the CSA and the
shaper: the ``bias`` cell's vref amplifier (across R6), the off-level
shift of ``reset_ctrl`` and ``csa_return`` (across R2 of ``reset_ctrl``),
and the gm_cell's buffered mirror (across a 705 ohm link ``Rlink`` from
``xa`` to the follower's gate ``xf``) in a CR and an integrator section at
codes 1 and 15.

The first run gave the vref amplifier 74.2 deg and the shift loop 84.2
deg, but the mirror loop 11.5 deg at 37.8 MHz at tt (``signoff sim``,
stability, extracted csa). A 10 mV step on the input of one gm_cell (a
scratch deck of one gm_cell on the bias cell, not kept) rang at 38 MHz,
its first overshoot three times the settled output current. The loop runs
from ``xa`` (the drains of M1 and Mnd, high impedance and only its own
parasitics) through the follower Mf to the mirror gates ``ng`` and back
through Mnd; nothing set its dominant pole.

The variants, in a scratch AC deck of one gm_cell with the bench's
injection at tt (not kept), as margin, crossing and the phase of the
cell's Gm at 1.6 MHz, the band of code 1:

.. list-table::
   :header-rows: 1

   * - Variant
     - Margin (deg)
     - Crossing (MHz)
     - Gm phase at 1.6 MHz (deg)
   * - as landed
     - 11.1
     - 37.8
     - +2.9
   * - 20 fF at xa
     - 23.6
     - 33.2
     -
   * - 50 fF at xa
     - 40.1
     - 27.6
     -
   * - 80 fF at xa
     - 54.5
     - 23.0
     - -0.8
   * - 100 fF at xa
     - 63.3
     - 20.4
     - -1.6
   * - 120 fF at xa
     - 71.5
     - 18.0
     - -2.4
   * - 100 fF at xa, follower at 9.3 uA
     - 70.2
     - 22.3
     - -1.6
   * - Mf 200 um wide, no capacitor
     - 24.8
     - 26.2
     -
   * - 1 pF at ng
     - 20.9
     - 16.9
     -

Fix: ``Cc``, a 7.5 x 7.5 um MIM (117 fF) from ``xa`` to vss. The mirror's
margin is 67.7 to 76.4 deg over the seven corners (``signoff sim``,
stability, extracted csa).

The lag that the damped mirror adds to Gm peaks the integrators at code
1, as the pair's transit time did (11.1): the code-1 pulse rose by 10 %
at tt (201.6 mV against 183.3 mV at code 15, 4500 e-, ``signoff sim``,
peaking, extracted csa) and its peaking time went from 0.476 to 0.499 us.
The CR trim group of ``cr_trim`` now makes up less; as the code-1 to
code-15 ratio of the peaking bench at tt (``signoff sim`` through scratch
configurations with the trim edited, csa schematic):

.. list-table::
   :header-rows: 1

   * - Trim group
     - Code 1 / code 15
   * - 6 x 6 um (before)
     - 1.10
   * - 4 x 4 um
     - 1.027
   * - 3.5 x 3.5 um
     - 1.013
   * - 3 x 3 um
     - 1.001

The 3 x 3 um group is the design. With it the code-1 peaking time is
0.489 us at tt, 0.3766 us at ss_cold_low (was 0.366), 0.3746 us at
tt_cold_low and 0.6429 us at ff_hot_high (was 0.625002) (``signoff sim``,
peaking, extracted csa).

17 Gain stages' top
===================

At ff_hot_low ``vref`` rests at 0.713 V and the fourth gain stage peaks
near 1.13 V for a 9000 e- charge, 0.49 V below the supply. The stage's
PMOS cascodes M9 and M10 had their gates on ``vbp``, the gate of the
current sources M7 and M8 below them. Those sources are normal-Vt devices
at L 8 and need a Vsg of 1.19 V there, while the lvt cascodes need 0.44 V,
so the sources were given 0.76 V against a Vdsat of 0.22 V and the cascode
sources rested at 0.87 V. M10 was in triode at every peak of the stack
bench at ff_hot_low, and at the peaks of ff_hot, tt_cold_low and
ff_hot_high as well.

The stack bench now prints the worst saturation margin, |Vds| - Vdsat, of
the eleven devices of each gain stage at the fifth peak, each stage read
where its own output peaks (``gain_stage_margin_mv``, the stage and the
device). It also showed that the folding sinks M3 and M4 sat only 11 to
35 mV past Vdsat at every corner. Their gates and those of the NMOS
cascodes M5 and M6 shared one node, so the sinks kept only the difference
between a normal and an lvt threshold.

The existing ``vbpc`` line does not suit the gain stages. It is the gate of
the csa's normal-Vt cascodes and sits at 0.12 V at ff_hot_low and 0.07 V at
ss_cold, so an lvt cascode on it would hold its source near 0.56 V, below
the output's rest. A normal-Vt cascode short enough for the output node
would leave M8 about 0.4 V at ff_hot_low by hand estimate, which tops the
output out below its peak.

17.1 Attempt on vbn
-------------------

The NMOS cascodes were first put on ``vbn``, which gave the sinks 55 to
64 mV. The outputs then coupled through the gate-drain capacitance of M6
into ``vbn``, which the csa's sinks share: ``csa_out`` rang by 7 mV at
about 1 MHz after each step, and the gain rose by 6.1 % at tt (267.0
against 251.7 mV/fC, ``signoff sim``, gain, tt, extracted csa). Not kept.

17.2 Fix
--------

``bias`` has a new line, ``vbpc_lvt``, for the gain stages' cascodes. M23
sinks 0.45 uA from ``vbn`` through M24, an lvt device 0.42/2 um in triode
with its gate on the line, and M25, an lvt diode at the density of the
cascodes with its well on the supply. The cascodes copy the drop across M24
onto their sources, and the narrow device follows the Vdsat of a ``vbp``
unit over temperature, so M7 and M8 keep 62 to 121 mV at every corner. The
line costs no power that the power bench can see, because M7 and M8 now
run at a lower Vsd. The following table gives the changed devices.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Reason
   * - ``bias`` M23
     - nfet 1/8
     - 0.45 uA, half the ``vbpc`` sink, to keep the channel under 0.9 mW
   * - ``bias`` M24
     - lvt pfet 0.42/2
     - drop of a ``vbp`` unit's Vdsat plus 60 to 100 mV
   * - ``bias`` M25
     - lvt pfet 4/0.5
     - density and well bias of M9 and M10
   * - M9, M10
     - lvt pfet 40/0.5, two fingers
     - Vdsat of 0.08 V at the top of the output at ff_hot_low
   * - R3
     - high-po 0.35/15 (14 kohm)
     - M9's current lifts the gates of M5 and M6 about 65 mV above those
       of M3 and M4 (node ``gb``)
   * - R2
     - 36 x 47.97
     - gain re-centred, was 48.17
   * - C1
     - 10.57 x 10.57
     - follows R2, was 10.60

R3 costs no current and keeps ``vbn`` free of the outputs. With the sinks
further into saturation the output can rest down to 0.25 V at ss_cold_low
(about 0.23 V before). The higher loop gain of the stages raised the gain
by 0.86 % at tt, and R2 and C1 bring it back (on Cf of 9.95 fF; section
18 gives the values with the larger Cf).

17.3 Results
------------

The following table gives the worst margin of the gain-stage devices at the
fifth peak, before and after the fix (``signoff sim``, stack, extracted
csa). Before the fix the figures were read with the same printout on the
cells as they had landed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (mV)
     - After (mV)
   * - tt
     - 21.4 (M3)
     - 82.5 (M8)
   * - ss_cold
     - 28.0 (M4)
     - 63.3 (M7)
   * - ff_hot
     - -50.9 (M10)
     - 67.4 (M3)
   * - ss_cold_low
     - 27.6 (M4)
     - 62.1 (M8)
   * - ff_hot_low
     - -370.8 (M10)
     - 67.2 (M3)
   * - tt_cold_low
     - -15.3 (M10)
     - 64.5 (M8)
   * - ff_hot_high
     - -20.2 (M10)
     - 86.1 (M3)

At ff_hot_low M10 now has 97 mV and M8 86 mV at the fourth stage's peak.
The following table gives the charge gain at code 2 before and after
(``signoff sim``, gain, extracted csa).

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (mV/fC)
     - After (mV/fC)
   * - tt
     - 251.68
     - 251.55
   * - ss_cold
     - 214.56
     - 214.19
   * - ff_hot
     - 275.27
     - 275.64
   * - ss_cold_low
     - 288.15
     - 287.65
   * - ff_hot_low
     - 268.19
     - 268.18
   * - tt_cold_low
     - 291.59
     - 290.69
   * - ff_hot_high
     - 201.86
     - 202.27

The span over the corners fell from 1.445 to 1.437. The INL is 0.181 % at
ff_hot_low (0.264 % before) and 0.181 % at ss_cold_low (0.189 %), and over
five mismatch samples 0.158 to 0.456 % at ff_hot_low and 0.172 to 0.277 %
at ss_cold_low (``signoff sim``, linearity, extracted csa). The row
``inl_mismatch`` now holds both corners. The shaper's loops have 67.2 to
68.4 deg over the seven corners (66.1 deg at ss_cold_low before,
``signoff sim``, stability, extracted csa). The power is 0.8974 mW at
ff_hot, as before, and 0.8965 mW at ff_hot_high (``signoff sim``, power).
The code-1 peaking time moved by less than 0.004 us: 0.3759 us at
ss_cold_low, 0.3740 us at tt_cold_low and 0.6395 us at ff_hot_high
(``signoff sim``, peaking, extracted csa).

These figures were taken with Cf of 9.95 fF. With the 13.3 fF Cf of
section 18 and the re-centred stages the least margin at the fifth peak is
82.2 mV at tt, 63.0 at ss_cold, 67.4 at ff_hot, 62.1 at ss_cold_low, 67.2
at ff_hot_low, 64.5 at tt_cold_low and 86.1 at ff_hot_high (``signoff``,
channel and crossings, extracted csa), and ``inl_mismatch`` reads 0.10 to
0.32 % at ss_cold_low and 0.21 to 0.66 % at ff_hot_low over five samples.

18 Range for slow stacks and the gain's margin
==============================================

Five 9000 e- steps at code 15 must each land after the last pulse has
returned. At 30 us apart the pulse reader refused the stack at tt, ss_cold
and ff_hot_high, because the last pulse's tail still moved the baseline
over the 7.5 us before the next charge (8.5 mV at tt, 57 mV at
ff_hot_high). The bench ``stack15`` therefore fires every 45 us, where the
tail's drift is under 0.3 % of a pulse at 9.5 us of peaking. With Cf of
two 3 x 3 um units the stack read -26.2 % at ff_hot_low, -14.0 % at
ss_cold_low and -0.13 % at ff_hot_high (``signoff sim``, stack15,
extracted csa). The stack takes 215 us from the release, over which the
sensor's 10 pA ramps ``csa_out`` by about 240 mV on Cf at low capacitors,
and five steps of 160 mV then reach 1.37 V, above the amplifier's top of
about 1.25 V at ff_hot_low.

Fix: Cf of 13.3 fF instead of 9.95 fF, as a string of four 5 x 5 um MIM
units. The larger Cf cuts the steps and the ramp by a quarter, so the
fifth step of the stack sits near 1.1 V at ff_hot_low, and the larger
units move less over the cap corners. One unit of each size, run at the
three cap corners in a scratch AC deck at tt (not kept), gave the
following spread.

.. list-table::
   :header-rows: 1

   * - Unit
     - Capacitance, typical
     - Cap high
     - Cap low
   * - 3 x 3 um
     - 19.8 fF
     - +18.3 %
     - -16.3 %
   * - 5 x 5 um
     - 53.0 fF
     - +15.7 %
     - -14.3 %
   * - 6 x 6 um
     - 75.6 fF
     - +15.0 %
     - -13.7 %
   * - 10 x 10 um
     - 206 fF
     - +13.6 %
     - -12.7 %

Ctest is two strings of the same four units (26.5 fF), and the test-pulse
divider in ``tp_switch`` is one unit of the same size, which keeps Ctest a
third of the ``tpn`` node as before. In ``layout/csa.tcl`` the Cf string
runs along the middle row between the two Ctest strings, inside a ring of
dummies, so all three share one centroid. Each string runs from one unit's
bottom strip to the next unit's top, so every middle node holds one bottom
plate and one short m4 jumper. ``tpn`` joins its two rows on m5, through
via4 placed in the channels below the units, because the top plate's
contact fills the whole plate. The extracted middle nodes carry 0.91 to
1.13 fF to vss on Cf and 1.35 to 1.57 fF on Ctest, and each Cf middle node
couples by 0.41 fF to each of its two Ctest neighbours. Magic and KLayout
report no DRC error and LVS matches (``signoff``, csa). The csa now takes
5434.6 um2, against 3357.6 um2 before.

The reset pedestal falls with the larger Cf: 28.0 mV at tt, 26.0 at
ss_cold, 29.3 at ff_hot, 34.1 at ss_cold_low and 28.8 at ff_hot_low
(``signoff sim``, csa.toml, extracted), within the 40 mV of the headroom
budget at every corner. The ``csa`` bench's leakage reads 9.987 to 10.319
pA in the same run.

The gain stages make up the lower CSA gain. Each centring attempt, as the
lowest and the highest gain that the gain, peaking and channel benches
read at codes 1, 2 and 15 over the seven corners (``signoff sim``,
extracted csa unless noted):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Lowest (mV/fC)
     - Highest (mV/fC)
   * - 1
     - R2 55.29 um, C1 11.6 um, csa on its schematic; gain bench at tt only
     - 271.1 at tt
     -
   * - 2
     - the same, csa extracted; gain bench only
     - 202.5 (code 2, ff_hot_high)
     - 279.0 (code 2, tt_cold_low)
   * - 3
     - R2 55.84 um, C1 11.67 um; every code-1 pulse read 4.5 % above the
       code-15 pulse (257.8 against 247.0 mV/fC at tt, channel)
     - 202.4 (peaking, code 15, ff_hot_high)
     - 290.3 (channel, code 1, tt_cold_low)
   * - 4
     - R2 55.84 um, C1 11.48 um
     - 200.8 (peaking, code 1, ff_hot_high)
     - 282.8 (channel, code 15, tt_cold_low)
   * - 5
     - R2 56.55 um, C1 11.56 um
     - 206.5 (peaking, code 1, ff_hot_high)
     - 290.6 (channel, code 15, tt_cold_low)

The fault of attempt 3 was C1. With R2 and C1 in proportion the stage
stays flat only if C1 plus the parasitic at ``x`` follows R2 over R1, and
C1 had been scaled as if all of it did. One gain stage alone at tt (a
scratch AC deck, not kept) gave +0.7 % at 1 MHz against 10 kHz with C1 of
11.67 um, where the landed stage gave -0.7 %; four stages then lifted the
code-1 band by about 5 %. 11.48 um gives -0.7 % again, and attempt 5
scales it with R2. Attempt 5 gave 3.2 % to spare at the bottom and 3.1 %
at the top, with the test-pulse trim redone (pin step 0.4909 V, ``make
trim``, error -0.08 %).

The cascode bias of section 17 raised the stages' gain by 0.4 % on the
smaller Cf. Attempt 6, the design, carries the same correction to attempt
5: R2 56.32 um and C1 11.53 um. One stage alone at tt (the scratch AC
deck) then gives -0.6 % at 1 MHz against 10 kHz, the shape of the landed
stage. The lowest gain is 207.0 mV/fC (peaking, code 1, ff_hot_high) and
the highest 289.5 mV/fC (channel, code 15, tt_cold_low), 3.5 % inside each
limit (``signoff sim``, extracted csa), with the pin step at 0.4908 V
(``make trim``, error -0.10 %).

The larger Cf raises the ENC, because the shaper's noise, referred to the
input, grows with Cf: 125.4 e- at tt and 113.6 to 140.9 e- over the seven
corners (``signoff sim``, noise, extracted csa), against 110.8 and 99.4 to
125.8 e- before. The 200 e- row and the plan's 160 e- hold; the 130 e-
stretch row is now missed at ff_hot, ff_hot_low and ff_hot_high.
