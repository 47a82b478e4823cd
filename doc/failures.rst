Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.

Bottom plates below ground at the start of tracking
---------------------------------------------------

The first bootstrap released the bottom plate of its boost capacitor as soon as ``trk`` rose. The gate node then rose through the lift device before the follower had taken the bottom plate to the input, and the charge pulled every DAC bottom plate 0.3 to 0.5 V below ground. A slow inverter (``hold``) now keeps the boost bottom plate grounded until the gates have charged, in both ``bootswitch`` and ``topswitch``.

Trim delay cancelled in a high-impedance readout
------------------------------------------------

The first trim bench read the top plates with the DAC drivers at high impedance. The top plates then only recorded the bottom-plate change between the fall of ``smp`` and the fall of ``trk``, and the tracking delay cancelled. The bench now raises ``en`` after sampling with a fixed code, so the held charge is read against fixed bottom-plate levels, and takes the top-plate attenuation from a separate DC run through the same readout.

Short tracking gave code-dependent trim figures
-----------------------------------------------

With less than about 3 ns of tracking before the sampling edge, the kick of the boost capacitors at the start of tracking had not settled at slow and hot, and the range read 36 ps instead of 46 ps with one negative step. The bench tracks for 3.2 ns before the edge and starts the ramp 1.6 ns before it.

Comparator kickback lifted the top plates
-----------------------------------------

A comparator with 60u/0.2u input devices lifted both top plates by about 95 mV at every strobe. The driver impedances of the two DAC sides differ (PMOS to vref on one, NMOS to ground on the other), so part of that common-mode kick became a differential error of 10 to 15 mV while the comparator was still deciding. In the whole converter the last two bits were then decided wrongly near full scale, up to 2 LSB. The input devices are now 20u/0.2u, and two PMOS capacitors switched by the inverted strobe cancel most of the remaining common-mode kick. The kick measured in the converter at tt fell to 12 to 24 mV common mode with no visible differential part, and the codes of a DC input near full scale were then exact.

Whole-converter runs too slow for CI
------------------------------------

The first converter run at tt did not finish 300 ns of transient in 20 minutes. ngspice lowers ``trtol`` from 7 to 1 whenever an XSPICE device is present, and the project's ``reltol`` of 1e-4 tightened the steps further. The converter decks set ``xtrtol`` to 7 and ``reltol`` to 1e-3, ngspice's defaults, which was 2.6 times faster on the same interval. The error on the top plates is then about 0.4 mV (0.07 LSB).

Dynamic record at twice the intended frequency
----------------------------------------------

The converter bench first computed the input frequency from the channel period instead of the word period, so the 64-sample record held 14 periods at 10.9 MHz and the SNDR was read in bin 7, where there was no signal. The frequency is now a function of its own (one word every 20 ns) with a test of both records, 7/64 of 50 MHz for the dynamic one and 3.125 MHz for the static one.

Shorter converter start-up stopped at ff_hot
--------------------------------------------

To cut the run time, the converter decks were given a 4 ns supply ramp, a reset released at 8 ns instead of 20 ns, a record ending 38 ns after its last sampling edge instead of 47.5 ns, and a 1 ns step limit in place of the 100 ps that ``tran 100p`` sets by default. At tt and ss_cold the 32 static codes were unchanged, and the lowest top plate and the DAC residue moved by 0.06 mV and 0.016 LSB at most. At ff_hot the run stopped at 131 ns with ``timestep too small``, and a 250 ns run of the same deck stopped at the same instant. The shorter start-up with the 100 ps limit, and the 1 ns limit with the longer start-up, each ran through the first 250 ns at ff_hot. The stop therefore depends on the step history of the combination rather than on one change, and a deck change can only be judged by running it at every corner. The decks keep the start-up, tail and step limit they had before.

Channel offset three times the comparator's bench figure
--------------------------------------------------------

In the first two mismatch samples at tt each channel carried its own offset, up to 14 mV, where the comparator's block bench gave 3.1 mV rms. The static bench now splits the error into each channel's offset and gain and what is left after removing them. In sample 1 that gave +14.1 mV for channel A and +3.9 mV for B, with 0.57 LSB left, so the error was offset alone. Channel A's comparator decided for ``topn`` above ``topp`` from -9.5 mV, read on its top plates 20 ps before each strobe, and the differential moved by less than 1 mV during the integration, so the threshold itself was offset.

The drawn parameters of that comparator's devices were read from the converter netlist and placed in the floating-input block bench (``benches/blocks/comparator_floating.sp``). It gave -9.8 mV with floating top plates and -9.7 mV driven through 50 ohm, and channel B's gave -2.5 mV against -3.2 mV in the converter. Floating inputs, kickback, the common mode (0.38 to 0.55 V), the top-plate switches and the loads were therefore not the cause: the threshold was the comparator's own, for devices drawn further out than the block bench's seeds. Removing the mismatch of one group at a time showed that the input pair's length (194.7 against 200.6 nm, the kit's 2 nm absolute length spread on 0.2 um) gave -5.3 mV and the latch PMOS -3.3 mV. The tail switch let the tail rise to nearly VDD, so the input pair ran at about 0.4 V of overdrive, where a current mismatch becomes a large input offset.

The tail is now 3u instead of 10u. The pair then runs near threshold, and the same drawn devices give -6.4 mV (A) and -1.0 mV (B). A longer input pair (0.3 or 0.4 um) or a larger latch PMOS gained less than 1 mV more and took the decision at 3 mV past 1 ns at ss_cold. The narrow tail gives 949 ps there, against 749 ps before. Over seeds 1 to 8 of the floating-input bench the offset fell from 3.06 to 2.35 mV rms, still above the 2 mV budget. With these changes sample 1 at tt read a worst code error of 1.61 LSB, with channel offsets of +3.1 mV (A) and -7.8 mV (B). The added top-switch devices move the mismatch draws, so this sample's comparators are not the ones above.

DAC residue at the first strobe at ss_cold
------------------------------------------

At ss_cold the residue at the strobe deciding bit 7 was 1.0 LSB, while every later strobe stayed within 0.16 LSB. The first strobe comes 1.7 ns after ``en``, when every bottom plate leaves the input at once, and the PMOS drivers to vref have little overdrive at -40 C. The 0.3u PMOS of the dummy and bits 1 and 0 drive wire and switch loads several times their own capacitors, and bit 1's plate was still 0.22 V short of vref at the strobe. While those plates crept up they dragged the top plate, and through it the MSB plate, which was still 8 mV off ground. The dummy and LSB PMOS are now 0.8 to 1.2u. Bits 7 to 3 are 1.5 times wider on both sides, which keeps their NMOS matched to their PMOS in on-resistance. The enable inverter is twice as wide. The residue at ss_cold fell to 0.12 LSB, still at bit 7.

Top plates below ground at ff_hot
---------------------------------

When ``smp`` falls, the channel charge of the plate switches pulls both top plates down by about 42 mV (ss_cold run). At the strobe edge the kickback-cancel devices then dip the top plates by another 20 mV before the input pair lifts them. For a near full-scale input the lowest plate went to -6.8 mV at ff_hot. The top switch now has a 22 fF return capacitor on each top plate, driven by an edge that a long-channel inverter delays until the switches are off. The top-plate common mode at the strobes rose from 0.39 V to 0.44 V in the floating-input bench, and the lowest top plate from 7.7 mV to 71 mV at ss_cold and from -6.8 mV to 55 mV at ff_hot.

Negative carry step at slow and hot
-----------------------------------

The first trim weights gave a step of -0.23 ps at the carry from code 15 to 16 at ss and 85 C, where bit 4 is enabled and bits 0 to 3 are released. The weights at that corner were 2.0, 3.2, 6.7, 11.7 and 22.8 ps from bit 0 to bit 4, so bit 4 fell 0.8 ps short of the four bits below it, and a bit's own step moved by up to 0.7 ps with the other bits (code 5 to 6 gave 0.56 ps against 1.22 ps for code 1 to 2). At ff and -40 C the weights were binary within 3 percent and every step was 0.80 ps or more.

Two effects made bit 4 short only at slow and hot. The aux 4 boost capacitor was small for its 40 um switch, so its gate drive was 0.84 of the supply against 0.88 for aux 0 and 1, and at 1.08 V with the body effect of a 0.6 V input the aux 4 switch then held a larger share of its branch than the small aux switches did. The aux bootstraps also settle slowly at that corner: the bottom plate of the aux 4 boost capacitor was still 66 mV behind the input when the ramp started, and the bench with 3.2 ns of tracking read bit 2 0.7 ps heavier than the bench with the phase generator and 4 ns of tracking does on the same circuit.

The boost capacitors of aux 2 to 4 are now sized for the same gate drive as aux 0 and 1, the aux 4 resistor is 3 percent shorter, so bit 4 weighs a little above binary, and the aux 0 resistor is 40 percent longer, which lowers the least significant step below the carries into bit 1. On the phase-generator bench at ss and 85 C the smallest step is now 0.83 ps and the largest 1.74 ps.

Held values read before the drivers settled
-------------------------------------------

The first trim bench with the phase generator read the top plates 0.7 ns after the nominal edge, as the bench with ideal phases had done. At ss and 85 C the sampling edge comes 0.38 ns after the clock edge and ``en`` rises about 0.3 ns later, so the bit 7 drivers were still slewing at 0.1 V per 50 ps during the read, and the rising-ramp held values of adjacent codes scattered by the equivalent of several picoseconds. The held value is now averaged from 1.1 to 1.25 ns after the nominal edge. Note that ngspice's ``avg`` measure fails with "out of interval" when its window holds fewer than two time points, which a 50 ps window at the end of a run with a 50 ps step limit can do.

Rising ramps alone gave different steps
---------------------------------------

Dropping the falling ramps would halve the cost of a trim run, since a step is a difference of held values and the offset cancels. On the ss and 85 C run of the first bench, however, the offset and injection term (the mean of the rising and falling held values) moved by the equivalent of 0.58 ps from code to code, and steps from the rising ramps alone differed by up to 0.48 ps from the steps of both ramps. Both ramps are kept. Once every aux bootstrap tracked at every code, that term no longer moved with the code: on the extracted core in the operating condition the rising ramps alone gave every delay within 0.055 ps of both ramps at the three corners and both temperatures, and the trim bench now runs code 0 both ways and the other codes rising only (``doc/simulator_settings.rst``, Rising ramps alone).

Edge shift read from time-step noise
------------------------------------

With the phase generator in the trim bench, the sampling edge at ff and -40 C moved by 0.31 ps across the codes. Most codes lay within 0.02 ps of each other, and the outliers (up to -0.29 ps) fell on single runs: code 6 read 169.72 ps with the rising ramp and 169.98 ps with the falling one. Rerun with a 10 ps step limit, the outlying codes read 169.93 and 169.95 ps, within 0.03 ps of code 0, and their held values moved by the equivalent of up to 0.25 ps. The 50 ps step limit therefore leaves about 0.3 ps of timing noise in a bench whose edge is generated inside the circuit, and each run with a 10 ps limit costs about 2.8 times as much. Forcing time points every 5 ps around the edge with a breakpoint source was worse (0.8 ps off), because every breakpoint restarts the integration at first order. At ss and -40 C the edges of the 64 ramp runs fell on three levels about 0.25 ps apart (380.1, 380.35 and 380.6 ps), unrelated to the code, and the figure read 0.69 ps. The 50 ps limit is kept for now, so the edge-shift figure is unmet on this bench at ss and -40 C, ff and -40 C and tt and 85 C (0.69, 0.31 and 0.49 ps).

Device voltage above the supply at the sampling edge
----------------------------------------------------

At ff and -40 C the device-voltage check of the trim bench read 1.48 V across drain and source of the cascoded pull-down (``xoff``) in the top switch, for 11 ps at the falling edge of ``smp``. The rising ``smpb`` couples through the gate-drain capacitance of the 16 um ``xoff`` and of ``xcasup`` into the cascode node while ``xcasup`` turns off and before ``xoff`` conducts, so that node rises about 0.16 V above the supply. The same happens in the input switch, and with inputs at 2 Vppd the input switch reads 1.69 V across drain and source of its cascode (``xcas``) for 24 ps, because the cascode node reaches ground while the gate node is still at the input plus 0.83 of the supply. A narrower pull-down (3 um against 8 um) only lowered this to 1.64 V and slowed the gate fall by 47 ps. The later repairs are described under "Cascode node of the top switch kicked above the supply" and "Input-switch cascode at 2 Vppd".

Trim device check missing the new top-switch nodes
--------------------------------------------------

The trim bench saves a written list of core nodes for its device-voltage check, and the post-processing reads every device of the core from the netlist. The return-capacitor driver added to the top switch brought three new nodes (``lag_a``, ``lag_b``, ``lag``) that the list did not hold, so every trim run of the first clean-clone run after the repairs stopped in the post-processing with "the node file lacks xcore.xtopa.lag_a". The list is now written from the core's netlist by ``python3 benches/trim_delay.py deck``, and a unit test fails when the deck's list differs from what the netlist needs.

Edge shift mended with a time-point grid over the whole edge chain
------------------------------------------------------------------

On 12 codes at ss and -40 C, with the rising ramp only, the edge read 381.49 to 382.08 ps with the 50 ps step limit alone. Breakpoints every 5 ps over the last 180 ps before the gate edge left the same spread (380.89 to 381.44 ps), so the timing noise builds up along the chain from the clock buffer to the top-switch gate, not in the final fall. A grid of breakpoints every 10 ps from 70 ps before the clock edge to 530 ps after it gave 381.256 to 381.282 ps for about 5% more run time, and every 5 ps gave 381.304 to 381.334 ps for 32% more. The trim bench now carries the 10 ps grid as a pulse source with no load on the circuit, and the post-processing fails if an edge falls within 30 ps of either end of the grid. Over all 64 ramp runs at ss and -40 C the edge shift fell from 0.643 to 0.092 ps and the run time stayed about the same (33.7 minutes against 36.6 in the earlier run under a different load). The steps also lost part of their noise: the largest step read 1.625 ps against 1.848 ps.

Mismatch sample 1 stopped in the converter
------------------------------------------

After the corner repairs, the static record of mismatch sample 1 at tt stopped at 63.2 ns with "timestep too small" in the clean-clone run, while the other four samples and every corner ran through. At that instant channel B's comparator is halfway through a decision (``decb`` at 0.68 V) while the logic's convert-window outputs of channel A are switching. The same sample with the first-cut bootstrap sizes had run through, and every device added since (the return-capacitor driver, the resized boost capacitors) moves the mismatch draws, so the draw itself is new. Changing the converter decks' tolerances would need the comparison at every corner that any deck change needs.

The stop was reproduced with the deck and header of that run, and also with the record cut to 64 ns. In the last accepted step (54 ps) ``decb`` of channel B rose from 0.16 to 0.68 V. Channel A's comparator was leaving an almost balanced strobe at the same moment, with its latch nodes still at 0.51 and 0.47 V 450 ps after its strobe and 0.1 mV across its top plates, and the phase generator's track register of channel A (node ``ma``) was slewing after ``win_a0`` rose. The next step failed down to the smallest step ngspice allows, and ngspice named no node ("cause unrecorded"), which points to a convergence test inside a device model rather than a node's. No node lay outside -0.22 to 1.41 V. The stacked nodes of the bit cells, which have no dc path while both of their devices are off, sat about 0.2 V below ground or above the supply.

A 10 aF capacitor on every node stopped the run at the same instant. A 1 Tohm resistor on every node, or logic input delays of 10 ps in place of 1 ps, each ran through 64 ns, but both change the step history, as the shorter start-up did at ff_hot, so neither shows the cause. With the resized comparator of the next section, whose narrower tail and wider buffer change the draws of sample 1's comparators, sample 1 ran through with a worst code error of 1.467 LSB (channel offsets +3.1 mV for A and -6.2 mV for B). That comparator was not adopted, and a change of draws would not have mended the cause. The repairs of the core's device voltages then added devices that move the draws again, and in the clean-clone run of commit b0e1f09 sample 1 ran through with a worst code error of 1.868 LSB. The cause of the stop has not been found, so a later change can bring it back.

It came back in run L, the clean-clone run of commit 99c1dd1, whose static record ran at reltol 3e-4 with the wider rail-side DAC drivers: sample 1 stopped at 47.08 ns with "timestep too small" ("cause unrecorded", after a singular-matrix warning naming ``xcore.enb_a0``, the output of a static NAND gate), and ``static_codes_mismatch`` got no value. The same deck cut to 55 ns stopped at the same instant; at reltol 1e-4, and at 3e-4 with ``rshunt`` 1e12 (1 Tohm from every node to ground), it ran through (scratch runs of 2026-12-23). The static record now sets ``rshunt`` 1e12: it draws 1 pA at 1 V, which moves a held top plate (0.55 pF) by less than 0.1 uV over a conversion and a 2 fF node by 10 uV over a word, and it gives the stacked nodes of the bit cells, which have no dc path while both of their devices are off, a path to ground. Its figures were compared with the reltol 1e-5 reference (``doc/simulator_settings.rst``, Static record against a converged reference). As before, the cause of the stop is not known.

Comparator offset read over too few seeds
-----------------------------------------

The floating-input bench gave 2.35 mV rms over seeds 1 to 8 after the tail was narrowed. A copy of that bench with its inputs driven through 50 ohm and one strobe per bisection step, which read 2.44 mV over the same seeds, read 3.00 mV rms over seeds 1 to 40, so eight seeds had understated the spread. The floating-input bench itself read 2.57 mV rms over seeds 1 to 16 (``make comparator_seeds``).

With the mismatch left on one group of devices at a time (seeds 1 to 40 each), the latch PMOS gave 1.79 mV rms, the input pair 1.44 mV, the latch NMOS 0.69 mV, the first output buffer 0.28 mV and the reset devices 0.19 mV, and the tail, strobe inverter and kickback-cancel devices less than 0.05 mV. Note that a device whose mismatch is switched off with ``mm_ok=0`` takes no random draw, so every later device of that run draws a different value. The group runs therefore give spreads that can be compared, but not offsets that can be compared seed by seed with the full run.

Every device that the offset could be bought with also slows the decision or lifts the kickback. The table gives the decision at 3 mV at ss_cold (comparator speed bench, budget 1 ns, 949 ps before) and the common-mode lift of the floating top plates at the end of the strobe (18.2 mV before).

.. list-table::
   :header-rows: 1

   * - Change
     - Offset rms, seeds 1 to 40
     - Decision at ss_cold
     - Top-plate lift
   * - latch PMOS 2u/0.2u (from 2u/0.13u)
     - 1.61 mV for that group alone
     - 1032 ps
     - 18.2 mV
   * - latch PMOS 4u/0.13u
     - 1.51 mV for that group alone
     - 1039 ps
     - 18.2 mV
   * - latch PMOS 4u/0.26u, latch NMOS 2.4u/0.25u
     -
     - 1221 ps
     -
   * - as above, input pair 30u/0.2u, cancel devices 12u/0.2u
     -
     - 1293 ps
     -
   * - input pair 40u/0.2u, cancel devices 16u/0.2u
     -
     - 1152 ps
     - 33.8 mV
   * - input pair 20u/0.3u, cancel devices 8u/0.3u
     -
     - 1024 ps
     - 23.8 mV
   * - strobe inverter twice as wide
     -
     - 913 ps
     - 18.2 mV, with a dip of 62 mV at the strobe edge against 43 mV
   * - first output buffer twice as wide
     -
     - 930 ps
     - 18.2 mV
   * - first output buffer 3 times as wide, tail 2.5u
     -
     - 996 ps
     - 18.2 mV
   * - latch PMOS 3u/0.13u, latch NMOS 2.4u/0.25u, buffer twice as wide
     - 2.85 mV
     - 1004 ps
     - 18.2 mV
   * - as above with a 3.5u tail
     - 2.96 mV
     - 958 ps
     - 18.1 mV
   * - tail 2u, buffer twice as wide
     -
     - 1067 ps
     - 18.3 mV
   * - tail 2.5u, buffer twice as wide
     - 2.82 mV
     - 986 ps
     - 18.2 mV

The best of these, a 2.5u tail with the first output buffer twice as wide, read 2.50 mV rms over seeds 1 to 16 of the floating-input bench against 2.57 mV, and took the decision at 3 mV in 986 ps at ss_cold and 983 ps at ss with bcs capacitors at -40 C, against 949 ps. It was not adopted, because it spends 37 of the 51 ps left under the 1 ns budget for 0.07 mV of offset. The comparator keeps its 3u tail, at 2.57 mV rms over seeds 1 to 16, well above the 2 mV budget. Doubling the area of the latch PMOS, the largest share, only took that share from 1.79 to 1.51 mV, and every change that bought more offset cost more decision time at ss_cold than the 1 ns budget leaves or lifted the top plates further. The budget therefore needs more gain ahead of the latch than a resized comparator of this kind gives.

Worst mismatch sample held by one channel's comparator
------------------------------------------------------

Mismatch sample 4 at tt read a worst code error of 2.21 LSB, over the 2 LSB budget, with channel B offset by +10.2 mV (1.62 LSB) and 0.52 LSB left after each channel's offset and gain are removed. The resized comparator of the previous section (not adopted) gave the same figure, 2.211 LSB, with the same channel offsets to 0.01 LSB, so the narrower tail and wider buffer did not move that comparator's threshold. Samples 2 and 3 also kept their figures (1.214 and 1.267 LSB). Bringing the sample within budget needs at least 0.21 LSB (1.3 mV at the input) off channel B's offset, about half the rms of the comparator's whole offset, which no resizing above gave within the decision-time budget. The sample stays at 2.21 LSB, under the 3 LSB limit.

Return-capacitor driver above the supply
----------------------------------------

The trim bench of the repaired circuits reads 1.71 V across drain and source of ``xlagp``, the PMOS of the first inverter of the top switch's return-capacitor driver, for 213 ps at ff and -40 C. The cause was first taken to be the top-plate step coupling back through the return capacitors. The waveforms showed another cause, described with the repair under "Return-capacitor driver kicked by its own long gate".

Return-capacitor driver kicked by its own long gate
---------------------------------------------------

The waveforms of the trim bench at ff and -40 C showed that the 1.71 V on ``xlagp`` did not come from the top plates. ``lag_a`` fell to -0.35 V at the fall of ``smp`` and rose to 1.70 V at its rise, before the return edge had moved. The first stage was a 0.3u/1u PMOS switched by ``smp``, and its 0.3 um2 gate coupled each ``smp`` edge into ``lag_a``, which carries only the gates of the second stage. The long device now sits between vdd and a short switched PMOS with its gate at ground, so no long gate moves with ``smp``, and a 2 fF capacitor on ``lag_a`` sets the delay together with it. The ``hold`` node of the top switch had the same fault on its long pull-down (``hold`` at -0.12 V) and got the same cure. A first version with a 0.7 um long device and the capacitor moved the return edge 37 ps later, onto the step that ``en`` puts on the top plates. The return capacitors then pulled ``lag`` 0.17 V below ground while its driver was switching, and ``xlag3p`` read 1.49 V in the trim bench at ff and -40 C. With a 0.35 um long device the edge comes 22 ps earlier than the original one, ahead of that step, and every device of the driver stays within 1.41 V, which is about the overshoot of ``smp`` itself as the phase generator delivers it.

Cascode node of the top switch kicked above the supply
------------------------------------------------------

The rising ``smpb`` couples through the gate-drain capacitance of the 16 um ``xoff`` into the cascode node before ``xoff`` conducts, and the 0.5 um PMOS that held the node at vdd could not absorb it, so the node reached 1.47 V at ff and -40 C. A PMOS twice as wide only made the excursion longer (76 ps against 11 ps) and slowed the sampling edge by 1.4 ps. The node is now held by an NMOS follower a threshold below vdd while ``smp`` is high. The same kick then peaks at 1.14 V, and the sampling edge comes 3 ps earlier, since the pull-down starts from a lower node. The follower lets the gate charge part of the cascode node at the start of tracking, which lowers the tracked gate by about 6 mV, and the differential switch resistance at ss, 1.08 V, -40 C with bcs capacitors rose from 52.7 to 53.8 ohm before the switches were widened.

Input-switch cascode at 2 Vppd
------------------------------

With inputs at 2 Vppd the boosted gate of the main bootstrap starts its fall from about 2.1 V while the lift device is still on, so the gate drags the boost capacitor with it. A strong ``xoff`` takes the cascode node to 0.5 V within 10 ps, and the cascode ``xcas`` then holds 1.68 V between drain and source. The changes below were each tried on one stress run at code 0 (ff, -40 C, 2 Vppd), with the gate crossing 0.6 V against the bench clock edge as the cost:

.. list-table::
   :header-rows: 1

   * - Change
     - ``xcas`` drain to source
     - Gate at 0.6 V
   * - none
     - 1.68 V
     - 324 ps
   * - ``xcas`` 16 um, ``xoff`` 4 um
     - 1.53 V
     - 340 ps
   * - the same with an NMOS follower on the cascode node
     - 1.51 V
     - 337 ps
   * - ``xcas`` 16 um, ``xoff`` 8 um, ``xtrkp`` 1 um
     - 1.47 V
     - 350 ps
   * - the same with ``xtrkp`` 0.5 um
     - below 1.40 V
     - 390 ps
   * - ``xtrkp`` 1 um and ``hold`` pull-up 3 um
     - below 1.40 V, but 1.47 V from gate to source of ``xfol``
     - 347 ps
   * - ``xtrkp`` 1 um and ``hold`` pull-up 2 um
     - 1.41 V, but 1.61 V on the aux 1 cascode at code 31
     - 348 ps

A faster ``hold`` pulls the boost bottom plates down before the gates can follow, which loads the stress onto the followers and the aux cascodes instead. The aux cascodes read 1.50 to 1.53 V at code 31 before any change and up to 1.63 V with the slower ``trkb``. Halving the aux NAND pull-ups (slower ``enb``) brought them to 1.53 V, and halving each aux ``xoff`` as well to 1.45 V. The circuit keeps ``xtrkp`` at 1 um, ``xcas`` at 16 um, the NMOS follower, and the halved aux pull-ups and pull-downs. The worst cascode then reads 1.47 V for 22 ps, below the model's 1.5 V but above VDD. Meeting VDD needs a turn-off path whose first current is small while the gate is above the supply, for example a weak pull-down that starts the fall before ``xoff``.

In the same 2 Vppd readout the P top plate falls to -0.34 V while ``lag`` sits at the supply, so each return capacitor holds 1.66 V for about 1 ns. These are MIM capacitors, to which the 1.5 V drain-to-source limit of the MOS model does not apply, but the device check holds them to VDD like every other device, and their own rating has not been checked.

Top-plate switches above budget at slow and cold with bcs capacitors
--------------------------------------------------------------------

The crossed-corner runs read 52.7 ohm differential for the top-plate switches at ss, 1.08 V and -40 C with bcs capacitors, against 50 ohm. The bcs boost capacitor lifts the gate less (1.49 V against 1.52 V with wcs), and at 1.08 V and -40 C the switches have little overdrive left. The NMOS follower on the cascode node lowered the gate by another 6 mV (53.8 ohm). The switches are now 20 percent wider (30 um between the plates, 15 um to vcm), which gives 46.9 ohm at that crossing, and the return capacitors grew with them from 22 to 27 fF, since the injected charge scales with the width.

Edge shift noise after the top-switch repairs
---------------------------------------------

After the top-switch changes the sampling edge at ff and -40 C comes 169.07 to 169.10 ps after the bench clock edge for 52 of the 64 ramp runs, about 1.5 ps earlier than before. The other 12 runs read 0.1 to 0.33 ps earlier, at codes with no order (0, 1, 2, 6, 12 and 26 rising, 1, 7, 14, 23, 24 and 26 falling), so the edge-shift figure went from 0.292 to 0.330 ps against 0.3 ps. This is the time-step noise of the 50 ps limit described under "Edge shift read from time-step noise", and it now also misses at this corner. These runs were made without the time-point grid described under "Edge shift mended with a time-point grid over the whole edge chain", which came into the trim bench at the same time.

Trim toggles at every sampling edge left the aux codes still
------------------------------------------------------------

The first trim-toggle run of the design review swapped both channels' trim pins between codes 15 and 16 at every sampling edge, and its 16 words equalled those of the fixed-code runs. The logic, however, loads a channel's aux enables only from a code that has stood for two clocks, so a swap at a channel's own sampling edge misses that channel's next load. With a swap at every edge, each channel was loaded at every conversion with the code set at the other channel's edges, which is always the same code. That run therefore showed that pin edges near the sampling edges disturb no word, but not that a code change reaches the aux enables. The aux enables were not saved in it, so this follows from the logic and from a model of it in the tests, not from the run. The bench now swaps at every other edge, reads the aux code of every word, and has a row that needs at least one word to change code.

Trim toggle at channel B's first load left one word at code 0
-------------------------------------------------------------

The second trim-toggle run started its swaps at the sampling edge of the word before the record, which belongs to channel B, 0.25 ns before the edge. After reset, channel B first loads its aux enables 6.3 ns after that edge, and the code was still moving through the synchroniser, so the load was skipped. Channel B then sampled the first word of its record with the aux enables at their reset code of 0, and the run read one word outside codes 15 and 16. The word itself equalled those of the fixed-code runs, and every later word of both channels was sampled at 15 or 16. This is start-up behaviour of the logic, not a disturbance of the kind that the design review asks about, so the swaps now start at the first word of the record. Note that every word sampled before a channel's first load uses code 0 even with static pins. In the fixed-code runs the words sampled at 32.7 ns (channel A) and 52.7 ns (channel B) see code 0, and the loads follow at 39.0 and 59.0 ns. Both words lie before the records of the converter benches, which start at 72.7 ns.

Return driver above the supply at fast transistors with wcs passives
--------------------------------------------------------------------

The trim bench at ff, 1.32 V and 85 C with wcs resistors and capacitors, one of the crossings that the locked rows do not cover, reads 1.450 V from drain to source on ``xtopa.xlag3p`` of the top switch's return driver, held above the supply for 1.45 ns after the sampling edge. At the locked ff_hot corner the same device reads 1.415 V at 85 C. What raises it by 35 mV with wcs passives was not traced, and it is not mended. The miss is the open device-voltage item of the core and stands on its pending row.

Trim bench cuts that moved the delays
-------------------------------------

The trim run was to be made cheaper without moving its figures by more than 0.05 ps. Shorter tracking gave no saving, because the time points gather at the clock, window and sampling edges, and it moved the delays by up to 0.34 ps at 3 ns. A looser reltol saved 15 to 25 percent but moved the delays by 0.57 to 0.81 ps and the 15-to-16 carry by up to 0.22 ps, since the edge and the held charge are integrated less exactly. None was adopted (``doc/simulator_settings.rst``, cuts of the trim bench). The run time was shortened instead by running each trim run as two processes. This gives the same figures and shortens the CI run's end, but not its CPU time.

Input-switch cascode above its old stress with the shared enables
-----------------------------------------------------------------

When the enable gates moved into ``auxenable``, each gate kept the drive of two one-side gates, but every shared ``en`` and ``enb`` net got an estimated 5 fF of wire across the two sides. ``enb4`` then rose in 190 ps at ff and -40 C, so the aux switches turned off later against the main one. With inputs at 2 Vppd (``make dr7``) the main cascode ``xcas`` read 1.4687, 1.4715 and 1.4719 V for codes 0, 21 and 31, against 1.469 V before the change, because the later aux turn-off lifted the input node by another 12 mV at code 31 while the main gate was still boosted. The same run without the wire loads read 1.4687 to 1.4689 V, as before the change, which named the cause.

Enable gates 1.5 to 1.9 times wider, sized for the wire, sped the aux turn-off but moved the peak to the aux 2 cascode (1.4728 V). The main ``trkb`` pull-up is instead 0.8 um in place of 1 um, so the main cascode source falls more slowly. The worst MOS of the core is then 1.4497 V (``xbootna.xcas2``, code 21) and the main cascode 1.4496 V, while the main gate reaches 0.4 V of overdrive 166 ps after the top-switch edge instead of 156 ps. A 0.9 um pull-up gave 1.4617 V. All of these were single dr7 runs at ff_hot and -40 C on the schematic.

Trim bench at reltol 1e-4 off a converged reference
---------------------------------------------------

The rule that a faster trim setting must stay within 0.05 ps of reltol 1e-4 could never pass, because reltol 1e-4 was itself not converged. Against a reltol 1e-5 run of the whole bench at ss_cold and 85 C it read the range 0.515 ps short, more than the 0.326 ps that the reference moved when its time grid moved by half a step. A looser reltol of 1e-3 moved the edges of three codes 0.17 ps early and a finer grid did not help, because the scatter came from the step control. With trtol 1 at reltol 1e-3 the edge lies within 0.02 ps of the reference and the range within its resolution, for about 9% fewer Newton iterations than reltol 1e-4, and the deck now runs at that setting (``doc/simulator_settings.rst``).

Static converter figures at reltol 1e-3 off a tighter reference
---------------------------------------------------------------

The converter decks had run at ngspice's default reltol of 1e-3 since the first cut. Against gear at reltol 1e-4 the static record at 1e-3 read the lowest top plate 3.5 to 4.8 mV high at tt, ff_hot and mismatch sample 1, and in sample 1 it decided one input near a code threshold one code higher, which moved the code error by 0.057 LSB. Reltol 3e-4 mended the top plate but not the code, and trap at 1e-3 read the DAC residue 0.138 LSB high, over its budget. The static record now runs at reltol 1e-4, which costs 1.8 times the CPU time, and the dynamic and power records, whose figures held at 1e-3, stay there (``doc/simulator_settings.rst``). That comparison took reltol 1e-4 as its reference. Against a reltol 1e-5 reference on the extracted core, 3e-4 decided those words as the reference does and held every bar, while 1e-3 still moved codes, so the static record now runs at 3e-4 (``doc/simulator_settings.rst``, Static record against a converged reference).

First core layout failed DRC
----------------------------

The first GDS from ``layout/core.py`` passed LVS but failed eight DRC rules. The N-well ties had their two contacts 0.14 um apart (Cnt.b), short source and drain strips of 0.3 um devices left Metal1 pads under 0.09 um² (M1.d), the substrate rings of the two channels left a 0.04 um Metal1 notch and two Via1 drops 0.21 um apart on the line between them (M1.b, M2.b, V1.b, V2.b), the TopMetal1 tongue of the 1.2 um MIM left part of the PCell's plate narrower than 1.64 um (TM1.a), and the auxenable's single well of 15 PMOS held devices more than 20 um from its tie (LU.a). The ties now have 0.4 um between contacts, the pads reach 0.1 um past the strip, the rings are drawn full width so that they merge, the ring drops sit 1 um inside the ring's ends, the tongue covers the whole plate of a small MIM, and a well gets another tie every 12 um.

Trim collapsed on the first extracted core
------------------------------------------

On the first extracted core the trim range at ss_cold and 85 C read -197 ps, code 31 slower than code 0 by 197 ps. The Metal3 tracks that ran the whole bootswitch and auxenable added 40 to 170 fF to nodes that had been sized for 10 to 40 fF of gates: the bootstrap ``hold`` stayed at 0.4 to 0.6 V through tracking and held every bottom plate down, and the enables, ``trkb`` and the aux gates turned off 0.3 to 0.6 ns after ``en`` had turned the DAC drivers on, so the drivers fought the input through the aux switches. Three changes brought the range back to 38 ps. The layout interleaves each aux branch with the main branch of its capacitor (the bit 3 and bit 4 tracks had 23 fF between them), places each bit of the auxenable under its branch with its enable pair on a Metal4 column there, turns the bootswitch channel towards the centre line and gives short nets the tracks nearest the row. The drivers were sized for the extracted loads: ``xholdn`` 0.8 um, ``xholdp`` 2 um, ``xtrkp`` 3 um, the main ``xcas`` and ``xoff`` 24 and 12 um, the aux cascodes and pull-downs of bits 0 to 3 1.5 to 6 times their width, ``xpgup`` 2 and 4 um, the auxenable's trk pull-up 8 um and its inverter 6 um each, and the phase generator's ``trk`` drivers 24 and 12 um. The boost capacitors were enlarged until the boost of every branch (gate less bottom plate, just before the sampling edge) was within 13 mV of the schematic's at ss_cold and 85 C (24, 21.2, 16.2, 13, 11.4 and 10.2 um sides).

Trim read before the plates had settled
---------------------------------------

With those changes the trim bench still read code weights that did not add up (code 15 read 16.2 ps where its bits added to 18.0 ps). On the extracted core the aux switches open up to 0.2 ns after ``en``, and the weak bit 3 driver then still had 0.15 V to go 1.1 ns after the sampling edge, when the bench read the held charge. The bench now reads from 1.6 ns. A read at 2.2 ns gives the same weights within 0.06 ps, and the schematic reads the same at 1.1 and 1.6 ns.

Small trim bits lost to the aux bootstraps' wiring
--------------------------------------------------

With the plates settled, the extracted core at ss_cold and 85 C weighs the five trim bits -0.36, 0.98, 3.35, 8.33 and 16.1 ps, where the schematic of the same circuit weighs 1.01, 2.35, 4.68, 9.85 and 17.4 ps. Every bit loses about 1.3 ps. Removing the extracted capacitors of the aux 0 bootstrap's nodes one group at a time restored the bit 0 weight by 0.5 ps (gate and boost), 0.6 ps (bottom), 0.5 ps (pgate) and 0.2 ps (cascode), 1.6 ps for all of them, so the loss is spread over the bootstrap's whole wiring. A 1.5 um follower and a 1 um pgate follower changed nothing and were taken out. Bit 0 sits on the bit 3 capacitor, where even a zero-ohm aux branch gives less than 1.9 ps, so it cannot be tuned back. Shortening the aux 0 and aux 1 resistors (2.36 to 1.2 um, 1.41 to 1 um) and lengthening the aux 4 resistor (1.9 to 3 um) left the largest step at 4.4 ps and the smallest at -0.36 ps. The trim step and monotonic rows stay open (``signoff/pending``). A compact drawing of the aux bootstraps, or aux 0 and aux 1 on larger capacitors, is the fix left.

Routed logic over its power budget
----------------------------------

The first routed netlist of ``sar_ctrl`` took 1.083 mW at tt (0.566 mW in its 80 flip-flops, 0.399 mW in the clock tree, 0.117 mW in gates), with activity from a gate-level run of the routed netlist converting at 250 MHz. With the transistors' 0.433 mW the converter would have read 1.52 mW against the specification's 1.4 mW, and the plan had given the logic 0.5 mW. Every flip-flop was clocked every 4 ns cycle, although the trim synchronisers, the aux enables and the output word change at most once a conversion. These registers are now clocked through the kit's integrated clock gate (``sg13g2_lgcp_1``): each channel's trim synchroniser sees only the three rising edges before its aux load, the aux enables only their load in cycle 1, and the word and channel registers only their two load cycles. Their function and cycle timing are unchanged (the logic testbenches and ``logic_bench`` pass as before). The gates alone gave 0.771 mW, and clock-tree options that stop the tree builder padding the free-running clock with delay buffers and dummy loads gave 0.720 mW, and a `signoff sim` of the power bench at tt read 1.153 mW in all. In the clean-clone run J (commit f5a07c0) the gated netlist then stopped the 64-word dynamic record in ngspice with timestep too small at 1.163 us, after d_cosim had warned of an output scheduled with a negative delay, while the static and power records converted. The gating was taken back, so the logic again takes 1.083 mW and the power row stands pending at about 1.52 mW. The gated logic needs its bridge delays and the dynamic record checked together before it returns. The free-running clock also has 15 buffers for its 36 sinks, about 0.135 mW, which is the other saving left.

Aux latch never set against its tie
-----------------------------------

In the first aux bootstrap that tracks at every code, the tie that holds a clear latch was as strong as the two 0.5 um NMOS of the kick path, so at ff_hot and -40 C the lift gate fell only to 0.86 V and no trim bit set. The tie is now 0.5/0.3 um and the kick and its cascode are wider. The lift gate then reaches the bottom plate within 0.2 ns.

Aux switches held on into the readout
-------------------------------------

A latch cleared only by a PMOS that pulls the lift gate to the boost node once the main gate falls left a set aux gate at the boost node, about VDD, for 0.8 ns after the bottom plate had gone to ground. The aux switch conducted while the DAC drivers were on. Every aux gate now has its own pull-down, and the reset PMOS stays to turn the lift off as the main gate falls.

Code-dependent load of the pull-down and kick nodes
---------------------------------------------------

The node between each aux gate and its pull-down follows the input while the latch is clear, and the node between the lift gate and the kick follows it while the latch is set. With the pull-down ending on ground, the cascode node coupled to ground and the pull-down gate, and the kick node to the domain, so the input lag at code 31 differed from code 0 by 0.44 ps at ff_hot and -40 C. Ending the pull-down on the bottom plate, with the kick and pull-down pairs of one size, made the two nodes alike and brought the spread to 0.02 ps at ff_hot and -40 C. The rest depends on corner and temperature (see the input lag below).

Small trim bits weak at slow and cold
-------------------------------------

With the boost capacitors of the schematic (6 to 9.35 um) the aux 0 gate sat only 0.58 V above its bottom plate at ss_cold and 85 C, and bit 0 weighed 0.84 ps against 25.3 ps for bit 4 at ss_cold and -40 C. The aux 0 to 2 capacitors are now 15 um, so every aux gate rides 0.94 to 0.97 V above its bottom plate at ss_cold and -40 C.

Kick pulse taken back
---------------------

A kick confined to a pulse at the start of tracking (a slow inverter of ``trk`` in ``auxenable``) was tried so that no kick device would be on while the input moves. At ss_cold and -40 C the pulse came 0.7 ns after ``trk`` and ended 1.5 ns later, close to the ramp of the trim bench, the small bits weighed 0.54 and 1.18 ps, and the input lag spread did not fall at any corner. The kick follows ``trk`` and the trim bit again.

Aux switches open after the DAC drivers at slow and cold
--------------------------------------------------------

With the aux gate pull-down gated by ``trkb`` and ending on the bottom plate, its gate-source voltage is ``trkb`` less the input, and at ss_cold and -40 C the aux switches opened up to 87 ps after ``en``. The pull-down is now gated by the bit's ``enb``, which is high in the hold phase and while a clear bit tracks, so the kick and pull-down are exact complements. ``hold`` and ``trkb`` rise faster, the pull-down devices of aux 3 and 4 are wider, and ``en`` rises about 0.2 ns later in the phase generator (``XMda5``, ``XMdb5`` lengthened from 0.55 to 1.1 um). At ss_cold and -40 C every aux switch now opens at least 106 ps before ``en``.

Held charge read too early
--------------------------

At ss_cold and -40 C the weights read from 1.6 ns after the sampling instant differed from a read at 2.2 ns by up to 0.18 ps, with or without the input ramp running. The trim bench reads from 2.2 ns, where a read from 2.8 ns gives the same weights to 0.01 ps.

Input lag still moves with the code
-----------------------------------

The trim bench prints the spread of the input's lag behind the source over the 32 codes (``input_lag_shift_ps``). On the extracted core in the operating condition (``signoff sim`` runs of 2026-12-22, both ramps) it read 0.64 and 0.44 ps at ss_cold and -40 and 85 C, 0.19 and 0.14 ps at tt, and 0.41 and 1.19 ps at ff_hot, against the 0.1 ps of the design review. Four attempts were recorded: the pull-down ending on ground (0.44 ps at ff_hot and -40 C), the pull-down on the bottom plate with its cascode lengthened against the kick's channel (0.02 to 0.31 ps over five corners and temperatures, with the switches opening late), the kick pulse (0.05 to 0.49 ps), and boost capacitors twice the area (no change: 0.62 and 0.61 ps at ss_cold -40 C and ff_hot 85 C). On the schematic the spread is 0.03 to 0.16 ps, so about half comes from the drawn wiring of the domain. The trim rows are met with this residue, since it is part of each code's measured delay, and the figure stands in ``signoff/pending``.

How the lag moves with each trim bit, read from the rising ramps of channel A in run K (codes 1, 2, 4, 8 and 16 against code 0): at ff_hot and 85 C bits 0, 1 and 2 each add 0.14 to 0.15 ps, bit 3 0.26 ps and bit 4 0.40 ps, and their sum, 1.09 ps, comes close to the 1.17 ps of code 31; at ss_cold and -40 C bits 0 to 2 each take 0.15 to 0.17 ps away, bit 3 0.10 ps and bit 4 nothing; at tt and 85 C each bit adds 0.02 to 0.04 ps. The part of a bit does not follow the weight of its aux switch, which doubles from bit to bit, but the widths of its kick and gate pull-down pairs (``xkcas``/``xkick`` and ``xcas``/``xoff``: 3/2 um for bits 0 to 2, 6/4 um for bit 3, 9/6 um for bit 4), which are the devices that trade places between a set and a clear latch. The input therefore sees those pairs differently in the two states, by an amount whose sign depends on the corner, although the pairs are of equal size so that it would see the same junctions. This was read from the logs and no run has yet separated the devices' own capacitance from the drawn wiring of their nodes.

Measure named after a node
--------------------------

The first trim deck that measured both channels in one run failed at the second channel with "measure supply find(AT): out of interval". The measurement of the supply at the ramp start was named ``supply``, and once that vector existed, ``v(supply)`` in the next measurement of the same run read the one-point vector instead of the node. The measurement is now named ``supplylevel``.

DAC residue at ss_cold after the later enable
---------------------------------------------

In run K (commit 294b2d6) ``adc_static`` at ss_cold read a DAC residue of 0.572 LSB at the bit 7 strobe, against the 0.25 LSB budget, 0.220 LSB in run H and 0.138 LSB on the schematic; every other bit read 0.097 LSB or less, and the code error stayed at 0.543 LSB.

Cause, read from the waveforms of run K (extracted core): at ss_cold ``en`` rises 0.99 ns (-40 C) to 1.08 ns (85 C) after the clock edge, against 0.67 ns at tt and 0.57 ns at ff_hot (trim runs at code 0), since ``XMda5`` and ``XMdb5`` were lengthened so that every aux switch opens before it. The first strobe comes 2.10 ns after the sampling edge, so every plate has about 1.3 ns to travel from the tracked input to its rail, and the plates still moved at the strobe: at the first word of the record the MSB plates stood 1.9 mV below vref and 5.7 mV above ground, and the plates of bits 6 to 3, heading for ground, added +0.24, +0.18, +0.28 and +0.37 LSB to a residue whose MSB term was -0.58 LSB. The residue follows the word's input and is largest for the words nearest full scale (0.56 LSB at code 253 of channel A, 0.06 LSB or less near mid-scale).

Attempts, each a 16-word static record (one input period, the record's first half) at ss_cold on run K's extracted core and header, at reltol 1e-3, against 0.559 LSB for the same record as built (scratch runs of 2026-12-23):

- Rail-side devices (``pd``, ``nd``) of bit 7 alone twice as wide: the MSB term fell to -0.34 LSB and the residue rose to 0.727 LSB, since the terms of bits 6 to 3 no longer cancelled against it.
- Rail-side devices of bits 7 to 3 twice as wide: 0.147 LSB, code error 0.549 LSB as before, bit 6 strobe 0.040 LSB against 0.047.
- Every driver device of bits 7 to 3 and the enable inverter twice as wide: 0.133 LSB, but the plate-side devices add drain capacitance to the plates that the tracking network must charge, which would move the trim delays.

The second is adopted in ``circuits/cdac.spice``: it leaves the plates' load while tracking as it was, since the wider devices' drains sit on the inner node of each driver stack, and it adds load only to the bit cells' outputs. The figure of the whole record is read again by ``adc_static`` in CI.

core_edge as a command missed the flat probe names
--------------------------------------------------

The first cut of ``core_edge`` as a command wrote the deck with the merged netlist but kept the deck's probes as the schematic names them (``v(xcore.xtopa.gate)``). signoff had renamed them to the extracted core's flat nets (``xcore.xtopa_gate``) while the bench was a deck, and the command does not pass through that step, so its first ``signoff sim`` at ss_cold and 85 C stopped with "no such vector as v(xcore.xtopa.gate)". The command now asks ``trim_delay.hierarchical_netlist`` whether the core is flat and renames the probes itself, and a unit test checks both forms.

First word after reset tracked with empty boost capacitors
----------------------------------------------------------

Reset put both channels in track and kept each there until its own cycle 8. The boost capacitors of the main, aux and top-plate bootstraps charge only while a channel holds, so after power-up the first tracking ran with gates that were not boosted and the DAC plates followed the input only in part. Every converter record starts at channel A's second conversion and the logic benches run around the model, which has no bootstrap state, so no bench read the first words, and valid flagged them like any other. Once ``adc_static`` read them (``first_word_error_lsb``, row ``first_words``), channel A's first word read 176 where 230 was ideal and channel B's 189 where 251 was, 61.6 LSB off at tt (``signoff sim`` of ``adc_static``, extracted core, 2026-12-24).

``sar_ctrl`` now holds both channels from reset until each one's first tracking window, so every boost capacitor is charged when tracking starts. Channel A's first sample then tracks for cycle 9 alone and channel B's for cycles 8 and 9. On the same bench at ss_cold the first words read 229 where 230 was ideal and 251 where 251 was (0.90 LSB), and the static record's code error, top plate and residue read 0.543 LSB, 64.3 mV and 0.149 LSB, against 0.543 LSB, 64.3 mV and 0.145 LSB in run S. A hand run of the same deck at ss_cold with the supply and references ramped in 100 ns and rst_n released 10 ns after them read the first words 0.17 and 0.30 LSB off.

Channel A's first sample after reset tracked for one clock cycle
----------------------------------------------------------------

With both channels holding from reset, the counter still left reset in channel A's cycle 8, so A's first sample tracked for cycle 9 alone (4 ns), while every other sample, B's first among them, tracks for cycles 8 and 9. One cycle settles the DAC bottom plates near mid-scale, and row ``first_words`` read A's first sample at +0.64 V in the static record, where it passed. Near either end of the range, on the side with the high input, the switches conduct least and the plates, lifted when the top-plate switch pulls the top plates to vcm, did not settle in one cycle. ``adc_first``, which puts A's first sample at the top and then at the bottom of a 99% sine, read A's first word 250 where 254 was ideal and 5 where 1 was, 4.13 LSB at ss_cold, with B's first words on their ideal codes (``signoff sim`` of ``adc_first``, extracted core, 2026-12-24).

The counter now leaves reset in channel A's cycle 7, so A's first sample tracks for cycles 8 and 9 like every other. Every word after reset comes one clock later than before, and the converter records start at A's second sample, 4 ns later. On the same bench at ss_cold the first words read 254 and 1 where 254 and 1 were ideal, and B's 252 and 3 where 252 and 3 were (0.22 LSB).

Model agreement lost when the records moved one clock later
-----------------------------------------------------------

With the counter leaving reset in channel A's cycle 7, every converter record starts 4 ns later, and the 64-sample dynamic record meets its sine at other phases. In the clean-clone run P (commit d64db2b) the transistors read 48.62 dB and the model, with its noise off, 50.64 dB, so ``model_delta_db`` read 2.02 dB against the 1.5 dB of ``model_agreement``; run N read 49.83 and 50.13 dB (0.297 dB) on the same circuits with the record 4 ns earlier. The model's codes differed from the transistors' by one code at 11 of the 64 samples, each within 0.22 LSB of a code edge.

Cause. In a hand run of ``adc_static`` at tt (``signoff sim``, extracted core, commit 81c4a00, 2026-12-25) each word's held input, read from the top plates before its last strobe, was fitted against the source at the model's sampling instants, the clock edge plus the trim deck's 230 ps less the delay at code 16. The fit left 0.068 LSB rms in channel A and 0.071 in B; with every instant 40 ps later it left 0.013 and 0.026 LSB rms, and the gains read 0.9996 and 0.9998. The model's delay table came from the trim deck with both channels tracking at once, where the second channel's DACs on the source add about 43 ps to every code (``doc/simulator_settings.rst``, Both channels at once). With each channel in turn while the other converts, the same table read 105.17 ps at code 16 against 150.81 ps, in both channels. The skew search takes the difference of the two channels' delays, so the common part cancels there, but the dynamic record depends on the instant itself: 45.6 ps moves the 5.47 MHz input by up to 0.19 LSB. A hand run of ``adc_dynamic`` at tt on the same commit read 48.62 and 50.64 dB, as run P did. Its record was replayed in Python with the model's quantiser at the model's instants, which gave the model's 64 codes exactly. With the instants 45.64 ps later, one code differed from the transistors' (48.79 dB, 0.16 dB apart). Each channel's gain and offset from the dc runs below, with the old table, left 10 codes different (1.68 dB), and both changes together left 3 (0.00 dB).

Fix, the first attempt. In ``adc_dynamic`` the model's delay table now comes from the trim deck with each channel in turn while the other converts, and each channel's conversion gain and offset from two runs of the converter with a dc input at -80.5 and +80.5 LSB. Each run stops after both channels' first words, whose held inputs are read from the top plates before the strobes of their last two decisions. The top-plate gain comes from those two readings, since the trim deck's gain run reads 0.793 where the last decisions of a conversion read 0.750 (``doc/simulator_settings.rst``, Conversion gain and offset runs). ``signoff sim`` of ``adc_dynamic`` at tt with the change (2026-12-25) read gains of 0.99967 in both channels and offsets of 0.272 mV (A) and 0.266 mV (B). The model read 48.62 dB against the transistors' 48.62 dB, 0.0017 dB apart, with its codes one off at 3 of the 64 samples. The table with each channel in turn takes 18 ramp runs in place of 10, and the dc runs about 1.7 CPU-minutes each; in that run all the block runs, one after another beside the record, ended 7.6 minutes after the start and the record after 26.5.
