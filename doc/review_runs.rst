Design review runs
==================

Two rows of the design review are checked with whole-converter runs at tt that lie outside CI, and two more with sweeps of the trim bench. They are started with ``make dr1`` and ``make dr9``, which run the benches ``overrange`` and ``trim_toggle`` of ``benches/review.toml``. That configuration includes ``signoff/skewtrim.toml`` and adds the two benches and their rows, so ``signoff sim`` fails the target when a row is not met. Both benches are commands of ``benches/converter.py`` and use the converter deck of the sign-off benches (logic in d_cosim) with records of 16 words. The over-range record runs at reltol 1e-4, the static record's setting until it was compared against a reltol 1e-5 reference and moved to 3e-4, and the trim-toggle record at 1e-3. The first results below were made at reltol 1e-3 on the circuits of commit 6c1e36b, before the enables were shared. Both targets were run again on the extracted core, as given under Runs on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 10 16 40 34

   * - Target
     - Bench
     - Stimulus
     - Row
   * - ``dr1``
     - ``overrange``
     - sine of 2.0 Vppd differential (1.25 times full scale), three periods in 16 words, trim codes 16
     - ``fold_back_codes`` at most 0
   * - ``dr9``
     - ``trim_toggle``
     - sine of 0.95 times full scale, seven periods in 16 words, run at fixed codes 15 and 16 and with the trim pins toggled between them
     - ``disturbed_words`` and ``aux_stray_words`` at most 0, ``aux_switched_words`` at least 1

Over-range input (DR1)
----------------------

``fold_back_codes`` is the largest distance from its rail of a code whose input at the sampling instant lies beyond full scale (at or above the top of code 255, or below the bottom of code 0). It is 0 when every such word clips. The record must reach beyond full scale at both ends, or the bench fails. ``top_min_v`` is the lowest voltage of either top plate of either channel within 2 ns of a strobe, as in ``adc_static``.

Trim pins toggled at the sampling edges (DR9)
---------------------------------------------

The bench first converts the record with both channels' trim pins fixed at code 15 and at code 16, in two runs at once. From the first of these it takes the sampling edges (the fall of ``smp_a`` or ``smp_b``) of the 16 words. The third run swaps both channels between the two codes at every other one of those edges, alternately 0.25 ns before and 0.25 ns after it. The five bits of a step are spread 50 ps apart (bit 0 first), so a step from 15 to 16 passes through 14, 12, 8 and 0, as pins with skewed bits would.

A channel loads its aux enables 6.3 ns after its own sampling edge (seen in the fixed-code runs), and only from a code that has stood in the synchroniser for two clocks. A swap at a channel's own sampling edge therefore does not reach that channel at that conversion, and a swap at every edge would leave each channel at one code. The swaps sit at the even edges in the first half of the record and at the odd edges in the second. Each channel has its own sampling edges toggled in one half, and its code alternates from word to word in the other.

The toggled run must place every crossing of a trim pin within 0.5 ns of one of its own sampling edges, with the number of crossings that the steps ask for, and its words must line up with those of the fixed runs (same channel, sampling instants within 1 ns). Otherwise the bench fails. The bench prints these figures:

.. list-table::
   :header-rows: 1
   :widths: 26 10 64

   * - Figure
     - Row
     - Meaning
   * - ``disturbed_words``
     - at most 0
     - toggled words outside the span of the same word in the two fixed runs
   * - ``disturbed_codes``
     -
     - largest distance of a toggled word from that span
   * - ``aux_switched_words``
     - at least 1
     - toggled words whose aux code at the sampling instant differs from that of the channel's word before, so the swaps reached the aux enables
   * - ``aux_stray_words``
     - at most 0
     - toggled words sampled with an aux code other than 15 or 16
   * - ``fixed_code_spread``
     -
     - largest difference between the words of the two fixed runs
   * - ``toggle_reach_ns``
     -
     - largest distance from a trim pin crossing to a sampling edge

Results
-------

The figures below come from the schematic at tt and 27 C (no mismatch sample), from one run of each target on the circuits of commit e211a6c. The over-range run used the benches of commit 611c273 and the trim-toggle run those of commit 92fe71a. Each ngspice run took 15 to 17 minutes on one core while the machine held five to seven other simulations. Every row is met.

.. list-table::
   :header-rows: 1
   :widths: 12 24 12 52

   * - Target
     - Figure
     - Value
     - Note
   * - ``dr1``
     - ``fold_back_codes``
     - 0
     - the six words beyond full scale (1.08, 1.21 and 1.24 times, at each end) read 0 or 255
   * - ``dr1``
     - ``top_min_v``
     - -26.2 mV
     - ``topp_a`` in the MSB trial of the word at +1.24 times full scale
   * - ``dr1``, final circuits
     - ``fold_back_codes``
     - 0
     - the same six words read 0 or 255
   * - ``dr1``, final circuits
     - ``top_min_v``
     - -15.5 mV
     - ``topp_a`` in the word at +1.24 times full scale
   * - ``dr9``
     - ``disturbed_words``
     - 0
     - all 16 toggled words equal those of both fixed runs
   * - ``dr9``
     - ``disturbed_codes``
     - 0
     -
   * - ``dr9``
     - ``aux_switched_words``
     - 9
     - each channel's code alternates from word to word in the half where the other channel's edges are toggled
   * - ``dr9``
     - ``aux_stray_words``
     - 0
     - every record word is sampled at code 15 or 16
   * - ``dr9``
     - ``fixed_code_spread``
     - 0
     - codes 15 and 16 give the same 16 words
   * - ``dr9``
     - ``toggle_reach_ns``
     - 0.375 ns
     - 80 pin crossings at 8 sampling edges, 72.4 to 373.1 ns
   * - ``dr9``, final circuits
     - ``disturbed_words``, ``disturbed_codes``
     - 0, 0
     - all 16 toggled words equal those of both fixed runs
   * - ``dr9``, final circuits
     - ``aux_switched_words``, ``aux_stray_words``
     - 9, 0
     -
   * - ``dr9``, final circuits
     - ``fixed_code_spread``, ``toggle_reach_ns``
     - 0, 0.375 ns
     - codes 15 and 16 still give the same 16 words

The rows marked final circuits are a second ``make dr1`` and ``make dr9`` of 2026-12-21 on the circuits and benches of commit 6c1e36b, whose circuits are those of the clean-clone run D. The over-range words then read as before, and every word within full scale is within one code of its ideal code. The lowest top plate of each word, taken from the run's waveforms from its sampling edge to the end of its conversion, is +38.9 mV or more up to 1.08 times full scale, and -3.4 to -15.5 mV for the four words at 1.21 and 1.24 times.

In the first over-range run the top plates stay above ground for every word up to 1.08 times full scale (lowest +28.5 mV). They fall below ground only for the words at 1.21 and 1.24 times full scale (-14.5 to -26.2 mV), which lie outside the 1.1 times full scale that the design review sets for the plates. The codes of the words within full scale differ from the ideal code by one at most.

Because codes 15 and 16 give identical words for this record, the toggle run shows that no word is disturbed, while the aux codes show that the swaps reached the enables. It does not show a code change in the words themselves, which would need codes whose words differ.

Runs on the extracted core
--------------------------

``make dr1`` and ``make dr9`` were run again on 2026-12-22 on the drawn core of commit 30adbdc (extracted netlist, capacitance only, with the arrays, comparator and phase generator as schematic), the over-range record at reltol 1e-4. Both targets passed every row of ``benches/review.toml``:

.. list-table::
   :header-rows: 1

   * - Target
     - Figures
     - Run time
   * - ``dr1``
     - ``fold_back_codes`` 0, lowest top plate over all 16 words -14.3 mV
     - 20.2 minutes, 20.2 CPU-minutes
   * - ``dr9``
     - ``disturbed_words`` 0, ``aux_switched_words`` 9, ``aux_stray_words`` 0, ``fixed_code_spread`` 0, ``toggle_reach_ns`` 0.375
     - 20.0 minutes, 29.9 CPU-minutes

The lowest top plate of this run was read over the whole record and was not split by word, so it does not say by itself which words fall below ground. In the earlier runs only the words at 1.21 and 1.24 times full scale did.

Trim sweeps (DR5 and DR7)
-------------------------

``make dr5`` runs the trim bench at tt and 27 C in its carry mode (codes 0 and the codes on either side of each carry into bits 2 to 4, both ramps) over 30 mismatch samples, and ``python3 benches/trim_delay.py carries`` prints the mean, spread and lowest value of each carry step over both channels. The latest run was made on 2026-12-21 with ``signoff sim signoff/skewtrim.toml trim --corner tt --at temp=27 --at mode=1 --samples 30 -j 3`` on commit e601eae, whose core has the shared aux enables and whose trim deck runs at gear, reltol 1e-3 and trtol 1. It took 46 minutes and 181 CPU-minutes (``/usr/bin/time``, 6 to 13 simulations on the 8 cores). The figures come from the schematic, and the nominal column is the same bench without mismatch:

.. list-table::
   :header-rows: 1

   * - Carry
     - Nominal (ps)
     - Mean (ps)
     - Sigma (ps)
     - Lowest (ps)
   * - 3 to 4
     - 1.276
     - 1.271
     - 0.063
     - 1.082
   * - 7 to 8
     - 1.336
     - 1.324
     - 0.092
     - 1.110
   * - 11 to 12
     - 1.268
     - 1.274
     - 0.062
     - 1.090
   * - 15 to 16
     - 1.374
     - 1.372
     - 0.123
     - 1.108
   * - 19 to 20
     - 1.271
     - 1.272
     - 0.061
     - 1.100
   * - 23 to 24
     - 1.326
     - 1.315
     - 0.093
     - 1.088
   * - 27 to 28
     - 1.269
     - 1.273
     - 0.061
     - 1.102

The carry from 15 to 16, which the design review expected to spread by 0.47 ps about a nominal 0.92 ps, spreads by 0.123 ps about 1.372 ps, and the lowest carry over the 60 channel draws is 1.082 ps (3 to 4). Every carry spread is below the plan's 0.25 ps rms. Note that a single trim step at ss_cold and 85 C scatters by up to about 0.5 ps between runs of equivalent circuits at this setting (``doc/simulator_settings.rst``), so the spreads above bound the mismatch from above rather than measure it.

The run of commit 6c1e36b, before the enables were shared, at reltol 1e-4 with ``-j 4`` (128 minutes, 487 CPU-minutes), gave 1.112 ps for the lowest carry (15 to 16) and 0.118 ps for the largest sigma, and its first 10 samples, on the circuits of commit 4a8b8e4, gave 1.180 and 0.129 ps.

``make dr7`` runs the trim bench at ff_hot and -40 C with the inputs held at plus and minus 2 Vppd for codes 0, 21 and 31. It names the worst device and the worst MOS of each code, and then the worst terminal pair of every device of the aux enables and aux bootstraps. On commit e601eae the worst MOS is an input-switch cascode, 1.4496 V (``xbootpa.xcas``), 1.4497 V (``xbootna.xcas2``) and 1.4467 V (``xbootpa.xcas``) from drain to source for codes 0, 21 and 31, above the supply for 21 to 25 ps, and no aux device exceeds 1.4497 V. This is below the model's 1.5 V but above the 1.32 V supply of the plan's budget (pending). Each return capacitor of the top switch holds 1.658 V for about 1 ns in the same readout, because the P top plate falls to -0.34 V beyond full scale while the driver sits at the supply. These are MIM capacitors, whose own rating has not been checked.

Before the enables were shared, on commit c85fa28, the worst MOS was ``xbootpa.xcas`` at 1.469, 1.468 and 1.467 V for codes 0, 21 and 31 with the aux cascodes at 1.456 V, and before the turn-off repairs the cascode read 1.684 to 1.687 V.
