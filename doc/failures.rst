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
