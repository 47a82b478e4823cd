Design review runs
==================

Two rows of the design review are checked with whole-converter runs at tt that lie outside CI. They are started with ``make dr1`` and ``make dr9``, which run the benches ``overrange`` and ``trim_toggle`` of ``signoff/review.toml``. That configuration includes ``signoff/skewtrim.toml`` and adds the two benches and one row on each, so ``signoff sim`` fails the target when its row is not met. Both benches are commands of ``benches/converter.py`` and use the converter deck of the sign-off benches (logic in d_cosim, ngspice's default tolerances) with records of 16 words.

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
     - ``disturbed_words`` at most 0

Over-range input (DR1)
----------------------

``fold_back_codes`` is the largest distance from its rail of a code whose input at the sampling instant lies beyond full scale (at or above the top of code 255, or below the bottom of code 0). It is 0 when every such word clips. The record must reach beyond full scale at both ends, or the bench fails. ``top_min_v`` is the lowest voltage of either top plate of either channel within 2 ns of a strobe, as in ``adc_static``.

Trim pins toggled at the sampling edges (DR9)
---------------------------------------------

The bench first converts the record with both channels' trim pins fixed at code 15 and at code 16, in two runs at once. From the first of these it takes every sampling edge (the fall of ``smp_a`` or ``smp_b``) from the word before the record to its last word. The third run swaps both channels between the two codes at each of those edges, alternately 0.25 ns before and 0.25 ns after it. The five bits of a step are spread 50 ps apart (bit 0 first), so a step from 15 to 16 passes through 14, 12, 8 and 0, as pins with skewed bits would.

The toggled run must place every crossing of a trim pin within 0.5 ns of one of its own sampling edges, with the number of crossings that the steps ask for, and its words must line up with those of the fixed runs (same channel, sampling instants within 1 ns). Otherwise the bench fails. A toggled word is disturbed when it lies outside the span of the same word in the two fixed runs. ``disturbed_words`` counts those words and ``disturbed_codes`` is the largest distance from the span. ``fixed_code_spread`` (the largest difference between the fixed runs) and ``toggle_reach_ns`` (the largest distance from a pin crossing to a sampling edge) are printed with them.

Results
-------

The figures below come from the schematic at tt and 27 C (no mismatch sample), from one run of each target on the benches of commit 611c273 and the circuits of commit e211a6c. Each ngspice run took 15 to 17 minutes on one core while the machine held five to seven other simulations. Both rows are met.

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
   * - ``dr9``
     - ``disturbed_words``
     - 0
     - all 16 toggled words equal those of both fixed runs
   * - ``dr9``
     - ``disturbed_codes``
     - 0
     -
   * - ``dr9``
     - ``fixed_code_spread``
     - 0
     - codes 15 and 16 give the same 16 words
   * - ``dr9``
     - ``toggle_reach_ns``
     - 0.376 ns
     - 170 pin crossings at 17 sampling edges, 52.4 to 372.6 ns

In the over-range run the top plates stay above ground for every word up to 1.08 times full scale (lowest +28.5 mV). They fall below ground only for the words at 1.21 and 1.24 times full scale (-14.5 to -26.2 mV), which lie outside the 1.1 times full scale that the design review sets for the plates. The codes of the words within full scale differ from the ideal code by one at most.

Because codes 15 and 16 give identical words for this record, the toggle run can show a disturbance but not which code a word was converted with. The aux enables are not saved, so the run does not show that the synchronised code reached them between the toggles.
