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
