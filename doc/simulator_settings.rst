Simulator settings and run records
==================================

This page holds the run records behind the README's CPU table (section Run time): how signoff orders the runs of CI, the clean-clone runs D to G, and the settings tried on the converter and trim benches, with the runs that decided whether each was adopted.

Order of the runs
-----------------

signoff starts every run of the rows at once on a queue served by one worker a core. The queue follows the order of the ``[[spec]]`` rows, the locked file's first, and not the order of the ``[[bench]]`` entries. Because the locked file begins with ``sndr_5mhz``, the single ``adc_dynamic`` run, the longest, starts first. Each bench's ``minutes`` (its time-out) is about 1.5 times its expected run time on the extracted core with eight runs at once. The faults are tried after every row has run, each in its own signoff run, with the cores shared among the faults of a configuration (two each for three faults).

Clean-clone runs D and E
------------------------

The trim bench drives the core from the phase generator, and its runs simulate 5.6 ns a code against 4.05 ns before, so a trim run now costs about twice what it did at the first cut. Run D, the clean-clone ``.ci/run`` of commit b0e1f09, took 86 minutes on 8 cores, within the 90-minute budget of the plan, and its trim runs took 26 to 34 minutes each with eight runs at once. The time-point grid of the trim bench added no measurable cost.

Run E, the clean-clone ``.ci/run`` of commit 34f76e0, took 89.6 minutes and 686 CPU-minutes (``/usr/bin/time`` over every process of the run), 7.65 cores on average. Its first eight runs, whose benches did not change, took 29 to 37 minutes against 24.6 to 28.2 in run D, so the machine ran 18 to 31% slower than during run D. The six trim runs at the corners, now two processes each beside the dynamic run and the last static run, took 29 to 36 minutes, and the five trim samples 23 to 26 minutes, starting 60 to 65 minutes into the run. The dynamic run then gave up cores to the trim processes and took 72.5 minutes, and the last trim sample ended at 88.5 minutes. Splitting the trim runs leaves their CPU time as it was (both processes repeat the gain run, one of its 65 transient runs), so the estimate for the finished specification stands at about 155 minutes.

Clean-clone run F
-----------------

Run F is the clean-clone ``.ci/run`` of commit d051b6c (shared aux enables, trim bench at gear, reltol 1e-3 and trtol 1), started at 21:55 on 2026-12-21 with an empty HOME. It took 34.3 minutes and 267 CPU-minutes (``/usr/bin/time``), and ended ``SIGNOFF OPEN`` with exit status 0. CPU time of each run was read from ``/proc`` every 3 s for every process whose working folder lay in the run's folder, and start and end are minutes from the first run:

.. list-table::
   :header-rows: 1

   * - Runs
     - CPU-min a run
     - Start (min)
     - End (min)
   * - ``adc_static``, 3 corners and samples 1 to 4
     - 11.2 to 12.5
     - 0.1
     - 11.3 to 13.2
   * - ``adc_dynamic`` at tt
     - 22.9
     - 0.1
     - 31.3
   * - ``adc_static`` sample 5
     - 12.6
     - 11.4
     - 32.8
   * - ``trim`` at 3 corners and 2 temperatures
     - 12.3 to 14.9
     - 11.4 to 13.2
     - 22.1 to 24.2
   * - ``trim`` samples 1 to 5
     - 12.4 to 13.0
     - 22.1 to 24.1
     - 32.9 to 33.9
   * - ``power``
     - 4.1
     - 24.3
     - 31.3
   * - ``bitcells_loop`` and ``phasegen_timing``, 3 corners each
     - 0.2 to 0.4
     - 31.3
     - 32.9
   * - fault ``bit6_clear_wrong_latch``, 3 corners
     - 0.3
     - 34.0
     - 34.3

The eight static runs and the dynamic run started together, nine processes on eight cores, and each trim run took two cores when its turn came. The dynamic run and the last trim sample ended within 3 minutes of each other, so no core sat idle for long before the faults.

Clean-clone run G
-----------------

Run G is the clean-clone ``.ci/run`` of commit e61543b, which adds the static and over-range records at reltol 1e-4 to run F's circuits and settings, started at 23:32 on 2026-12-21 with an empty HOME. It took 52.3 minutes and 350 CPU-minutes (``/usr/bin/time``), and ended ``SIGNOFF OPEN`` with exit status 0. Every figure but those of ``adc_static`` equals run F's. CPU time of each run was read from ``/proc`` as for run F:

.. list-table::
   :header-rows: 1

   * - Runs
     - CPU-min a run
     - Start (min)
     - End (min)
   * - ``adc_static``, 3 corners and samples 1 to 4
     - 22.7 to 25.7
     - 0.1
     - 22.8 to 27.4
   * - ``adc_dynamic`` at tt
     - 21.2
     - 0.1
     - 21.4
   * - ``adc_static`` sample 5
     - 23.0
     - 21.4
     - 51.8
   * - ``trim`` at 3 corners and 2 temperatures
     - 11.1 to 14.1
     - 22.8 to 26.9
     - 32.2 to 37.8
   * - ``trim`` samples 1 to 5
     - 11.0 to 12.5
     - 27.5 to 36.2
     - 39.0 to 43.6
   * - ``power``
     - 3.5
     - 36.4
     - 41.5
   * - ``bitcells_loop`` and ``phasegen_timing``, 3 corners each
     - 0.2 to 0.4
     - 37.9
     - 39.9
   * - fault ``bit6_clear_wrong_latch``, 3 corners
     - 0.3
     - 51.9
     - 52.2

The last static run waited for a free core until the dynamic run ended and then ran alone for its last 8 minutes, so the run could end up to about 8 minutes sooner if the static runs started ahead of the dynamic one.

Clean-clone run H
-----------------

Run H is the clean-clone ``.ci/run`` of commit 9caa4ca, the first with the drawn core, started at 03:24 on 2026-12-22 with an empty HOME. Every converter and trim bench simulated the extracted core, with KLU, and ``signoff/core.toml`` ran beside ``signoff/skewtrim.toml`` with two cores. It took 75.9 minutes and 504 CPU-minutes (``/usr/bin/time``). ``signoff/core.toml`` ended ``SIGNOFF PASS`` after 22.7 minutes. ``signoff/skewtrim.toml`` ended ``SIGNOFF FAIL`` only because ``trim_range_mismatch`` (24.15 ps at worst) passed under a pending row written from single-code runs, and the row was removed. CPU time of each run was read from ``/proc`` as for run F:

==================================  =========  =====  =====
Run                                 CPU-min    start  end
==================================  =========  =====  =====
adc_static, 7 runs at once          31.0-32.5  0.2    35.7-39.0
adc_dynamic tt                      28.9       0.2    33.9
core_edge, 6 runs two at a time     5.5-6.8    0.3    7.4-22.5
adc_static tt sample 5              31.5       34.0   75.2
trim, 6 corner runs                 15.5-17.2  35.8   50.6-52.0
trim, 5 samples                     15.4-15.8  39.1   53.4-61.8
power tt                            5.2        52.1   59.3
bit-cell fault                      1.4        75.3   75.9
==================================  =========  =====  =====

Run I, the clean-clone ``.ci/run`` of commit 2e5ea5f with the pending row removed, started at 04:41 and took 78.7 minutes and 537 CPU-minutes, with exit status 0 (``SIGNOFF OPEN`` for the converter, ``SIGNOFF PASS`` for the core). Its runs came in the same order as run H's and each took about 7% more CPU time, the static runs 32.7 to 34.2 CPU-minutes and the trim runs 16.7 to 18.6. The last static run ended at 78.3 minutes, against 75.2 in run H.

In both runs the trim runs started only when the static runs ended, so their two processes each shared the cores with seven other runs, and the last static run ran alone from 62 to 75 minutes.

Clean-clone run of commit 85b4bb0
---------------------------------

The clean-clone ``.ci/run`` of commit 85b4bb0, the first with aux bootstraps that track at every code, started at 23:08 on 2026-12-22 and was stopped after 79 minutes, when it could no longer end within 120. Its eight static runs had each taken more than 61 CPU-minutes and were still running, against 31 to 32.5 in run J, and its trim runs measured rising and falling ramps of all 32 codes, with each channel in turn in the samples and in the delay table of ``skew_trim``. On 2026-12-23 the power bench took 13.3 CPU-minutes on the drawn core of that commit and 13.3 on the core of commit b0ede0b before it, run side by side, against 5.2 in run H, and one trim deck of three transients on the earlier core took 105.7 CPU-seconds against 78.8 on the evening before. On the power bench the new core is therefore no dearer to simulate than the old one (the static runs of the two cores were started side by side as well but stopped unfinished), and the machine ran the same work 1.3 to 2.5 times slower than when the CPU table was measured. The rising ramps alone, the merged fingers and the delay table with both channels at once (sections below) were adopted to bring the run back within its time.

Converter decks
---------------

A faster deck is adopted only if the same runs give the same codes at every corner, the same SNDR within 0.1 dB, and the lowest top plate and the DAC residue within the resolution of their budgets. The comparison was made on the circuits of commit 3aed4ad, with the benches of that commit (before) and of commit e85b509 (candidate), on the schematic. The candidate combined four cuts: the supply ramp from 1 to 5 ns, reset released at 8 ns instead of 20 ns, the record ending 38 ns after its last sampling edge instead of 47.5 ns, and a step limit of 1 ns in place of the 100 ps that ``tran 100p`` sets by default. The input phase was shifted so that every sample met the sine at the same value.

.. list-table::
   :header-rows: 1

   * - Run
     - Deck
     - Codes
     - code_error_lsb
     - top_min_v
     - dac_residue_lsb
     - sndr_db
     - CPU-min
     - Wall min
   * - M1, adc_static tt
     - before
     - reference
     - 0.644725
     - 0.727 mV
     - 0.0485
     -
     - 26.5
     - 29.7
   * - C1, adc_static tt
     - candidate
     - all 32 equal
     - 0.644716
     - 0.709 mV
     - 0.0647
     -
     - 25.8
     - 25.9
   * - M2, adc_static ss_cold
     - before
     - reference
     - 0.711148
     - 7.665 mV
     - 0.9982
     -
     - 38.4
     - 41.8
   * - C2, adc_static ss_cold
     - candidate
     - all 32 equal
     - 0.711142
     - 7.723 mV
     - 1.0098
     -
     - 30.7
     - 31.7
   * - M3, adc_static ff_hot
     - before
     - reference
     - 0.749595
     - -6.841 mV
     - 0.0846
     -
     - 31.1
     - 33.3
   * - C3, adc_static ff_hot
     - candidate
     - stopped at 131 ns, timestep too small
     -
     -
     -
     -
     - 6.0
     - 6.5
   * - M4, adc_dynamic tt
     - before
     - reference
     -
     -
     -
     - 49.8049
     - 50.8
     - 54.3
   * - C4, adc_dynamic tt
     - candidate
     - not completed, stopped after 31 CPU-min once C3 had failed
     -
     -
     -
     -
     -
     -

The candidate was not adopted, and the decks keep the start-up, tail and step limit of commit 3aed4ad. At tt and ss_cold it kept every code and moved the top plate by 0.06 mV and the residue by 0.016 LSB at most, well inside the 0.07 LSB that the tolerances allow, but at ff_hot it stopped. The 250 ns runs D1 to D3 at ff_hot, with the same deck cut short, show that the stop needs both kinds of change: the shorter start-up and tail with the 100 ps limit (D1, 8.8 CPU-min) and the 1 ns limit with the 20 ns reset (D2, 8.4 CPU-min) ran through, while the candidate (D3) stopped at 130.93 ns again. The single cuts were not run over whole records at every corner, so neither is adopted. Its CPU time fell by 3% at tt and 20% at ss_cold, though the two pairs of runs did not share the same load, and it wrote 6 to 10% fewer time points.

Pieced record
-------------

The pieced record of ``make converter`` was compared with the whole one on the same circuits, with the benches of commit aaedec2, whose whole-record deck is that of commit 3aed4ad:

.. list-table::
   :header-rows: 1

   * - Run
     - Codes
     - sndr_db
     - CPU-min
     - Wall min
   * - M4, whole record, one run
     - reference
     - 49.8049
     - 50.8
     - 54.3
   * - P1, three pieces at once (``PIECES=3``)
     - all 64 equal
     - 49.8049
     - 63.9 in all
     - 22.8

The three start-ups cost 26% more CPU time than the whole record, and ``make converter`` takes about 23 minutes instead of 54 with other simulations on the machine.

Trim bench in two processes
---------------------------

In run T2 (``signoff sim`` of the trim bench at tt and -40 C, 2026-12-21, schematic) the bench ran as two processes, and all 64 ramp runs printed the same numbers as run D, so the figures were equal. It took 19.4 minutes and 36.5 CPU-minutes while eight to ten simulations shared the machine. The gain run of mismatch sample 5, run through the same command by hand in device-stress mode, gave the same held values in both processes as in run D.

Time-point grid of the trim bench
---------------------------------

The trim bench's time-point grid is a change of accuracy rather than a cut. It was chosen from hand runs of the trim deck of commit e211a6c at ss_cold and -40 C, codes 0 to 11 with the rising ramp only, with four runs sharing the machine with the helpers' simulations:

.. list-table::
   :header-rows: 1

   * - Grid of breakpoints
     - Edge, lowest to highest (ps)
     - CPU s
   * - none (50 ps step limit only)
     - 381.486 to 382.076
     - 422
   * - 5 ps, last 180 ps before the gate edge
     - 380.891 to 381.436
     - 415
   * - 10 ps, from 70 ps before the clock edge to 530 ps after it (adopted)
     - 381.256 to 381.282
     - 442
   * - 5 ps over the same span
     - 381.304 to 381.334
     - 557

Over the whole bench at ss_cold and -40 C (signoff sim at commit 4a8b8e4) the edge shift fell from 0.643 to 0.092 ps and the run took 33.7 minutes against 36.6 before, under different loads.

Cuts of the trim bench
----------------------

Four cuts of the trim bench were tried on 2026-12-21, on the circuits and trim deck of commit 6c1e36b. Each candidate ran codes 0, 15, 16 and 31 with both ramps at ss_cold and 85 C (the corner with the slowest tracking), three to seven runs sharing the machine. The reference is the same reduced deck unchanged, whose held values equal those of run D to every printed digit. Delays are in ps, differences are candidate minus reference, and every figure comes from the schematic:

.. list-table::
   :header-rows: 1

   * - Candidate
     - CPU s
     - Delay, codes 0 / 15 / 16 / 31
     - Range (0 to 31)
     - Carry 15 to 16
     - Edge
   * - reference, 4 ns of tracking
     - 286
     - 59.778 / 36.980 / 35.657 / 12.577
     - 47.201
     - 1.323
     - 376.7
   * - tracking 3 ns (first clock period 3 ns)
     - 292
     - -0.341 / -0.271 / -0.245 / -0.074
     - -0.267
     - -0.026
     - -0.105
   * - tracking 2.6 ns
     - 283
     - -2.479 / -1.397 / -0.955 / +0.439
     - -2.918
     - -0.442
     - -0.443
   * - reltol 3e-4
     - 242
     - +0.565 / +0.132 / +0.303 / +0.140
     - +0.425
     - -0.171
     - -0.208
   * - reltol 1e-3
     - 214
     - +0.805 / +0.314 / +0.536 / +0.645
     - +0.160
     - -0.222
     - -0.450

None holds the figures within 0.05 ps, and shorter tracking saves no CPU time at all, because the time points gather at the clock, window and sampling edges and not in the quiet tracking time between them. A third cut, ending the time-point grid 70 ps after the gate edge instead of 310 ps after it (4.41 ns in place of 4.65 ns, tt and -40 C), kept every held value within 0.3 µV but took 257.2 s against 257.5 s, since the input switches and DAC drivers that turn after the edge need the same steps without the grid. A fourth, one ramp direction with the offset of code 0 standing for every code, was worked out from the held values of run D: it would halve the runs but misses the two-ramp delays by up to 0.176 ps (ss_cold, 85 C), because the common part of the held value moves with the code. No cut was adopted, and ``trim_runtime`` stays pending.

Tracking time of the trim bench
-------------------------------

The runs of the trim cuts also show how the bench's one cycle of tracking compares with the converter's two. Tracking 6 and 8 ns as one long clock cycle, and 8 ns as two 4 ns cycles as in the converter, moved the delays by +0.01 to -0.50 ps against the reference, with the range within +0.09 to +0.31 ps and the carry from 15 to 16 within 0.09 ps. Most of it is the sampling edge, which comes 0.21 to 0.45 ps later after a longer or busier tracking phase, and it is the same in both channels. Two cycles cost 18% more CPU time (338 s).

Trim bench setting against a converged reference
------------------------------------------------

The trim bench's setting is chosen against a reltol 1e-5 run of the whole bench (all 32 codes, both ramps) at the two corners that bound the trim rows, ss_cold at 85 C (slowest tracking, largest steps) and ff_hot at -40 C (least range, smallest steps). The reference's own resolution is the change of its figures when the breakpoint grid is moved by half a step (5 ps), measured on codes 0, 15, 16 and 31. A setting is adopted when its edge shift lies within 0.1 ps of the reference and its range and largest and smallest steps within 0.25 ps, or within the reference's resolution where that is larger, at both corners. Every trim row must also keep a margin of at least three times the error measured for that figure, or three times the reference's resolution where that is larger. The bars themselves cannot serve for the margin, since three times the 0.1 ps bar of the edge equals the whole 0.3 ps limit.

Every run below is a ``signoff sim`` of the trim bench on the schematic of commit 7041246 (the shared enables before the ``trkb`` pull-up of the input switch went from 1 to 0.8 um, which acts only after the sampling edge). The deck's ``.option`` line follows the corner header and wins over it, which was checked with conflicting lines in both orders. CPU minutes were read from ``/proc`` for every ngspice process of a run while 8 to 17 simulations shared the 8 cores, so only runs started together compare directly. Newton iterations of the last ramp run are given as a load-free measure. Differences are candidate minus reference, in ps, and the largest delay difference is taken over both channels and all 32 codes.

.. list-table:: ss_cold, 85 C (bars: range 0.326 ps from the resolution, steps 0.25 ps, edge 0.1 ps)
   :header-rows: 1

   * - Setting
     - range_ps
     - step_max_ps
     - step_min_ps
     - edge_shift_ps
     - Largest delay difference
     - CPU-min
     - Iterations
     - Result
   * - reference, reltol 1e-5
     - 47.465
     - 1.906
     - 1.240
     - 0.084
     -
     - 33.3
     - 3790
     -
   * - reltol 1e-4 (before)
     - -0.515
     - -0.033
     - -0.182
     - +0.028
     - 0.731
     - 19.9 (heaviest load)
     - 2245
     - fails on range
   * - reltol 3e-4
     - -0.250
     - -0.074
     - -0.039
     - +0.074
     - 0.604
     - 10.8, 12.2
     - 1815
     - within the bars, edge margin 0.142 against 3 x 0.074
   * - reltol 1e-3
     - -0.265
     - -0.131
     - +0.079
     - +0.121
     - 0.341
     - 10.0
     - 1500
     - fails on edge
   * - reltol 1e-3, 5 ps grid
     - -0.326
     - -0.165
     - +0.068
     - +0.121
     - 0.367
     - 12.5
     - 2227
     - fails on edge
   * - reltol 1e-3, trtol 1 (adopted)
     - -0.323
     - -0.103
     - -0.051
     - +0.020
     - 0.693
     - 12.2
     - 2050
     - passes, margins held

.. list-table:: ff_hot, -40 C (bars: range and steps 0.25 ps, edge 0.1 ps)
   :header-rows: 1

   * - Setting
     - range_ps
     - step_max_ps
     - step_min_ps
     - edge_shift_ps
     - Largest delay difference
     - CPU-min
     - Iterations
     - Result
   * - reference, reltol 1e-5
     - 29.979
     - 1.310
     - 0.811
     - 0.022
     -
     - 41.0
     - 4050
     -
   * - reltol 1e-4 (before)
     - -0.008
     - +0.002
     - -0.004
     - +0.007
     - 0.144
     - 13.0
     - 2345
     - passes
   * - reltol 3e-4
     - -0.023
     - -0.005
     - -0.011
     - +0.015
     - 0.274
     - 10.9
     - 1845
     - passes
   * - reltol 1e-3
     - -0.043
     - -0.010
     - -0.016
     - +0.010
     - 0.405
     - 10.2
     - 1525
     - passes
   * - reltol 1e-3, 5 ps grid
     - -0.038
     - -0.011
     - -0.008
     - +0.025
     - 0.152
     - 12.1
     -
     - passes
   * - reltol 1e-3, trtol 1 (adopted)
     - -0.001
     - -0.002
     - -0.014
     - +0.009
     - 0.210
     - 11.9
     - 2085
     - passes

The reference's resolution at ss_cold and 85 C is 0.326 ps on the range, 0.223 ps on the 15-to-16 step and 0.000 ps on the edge spread, since its held values moved by up to 107 µV when the grid moved. At ff_hot and -40 C it is 0.001, 0.002 and 0.001 ps. The slow corner's resolution is about ten times the figures first measured on the reference of the corners work, so a trim figure at that corner is not known more closely than about 0.3 ps at any setting.

The bench kept reltol 1e-4 before, which misses the reference's range at ss_cold and 85 C by 0.515 ps, more than the reference's own resolution. Plain reltol 1e-3 moves the edges of codes 0, 16 and 31 about 0.17 ps earlier than the other codes, and a 5 ps grid does not remove it, while trtol 1 does, so the scatter comes from the step control rather than from the grid. Reltol 3e-4 lies within the bars but leaves the edge row a margin of 0.142 ps against three times its 0.074 ps error. Reltol 1e-3 with trtol 1 is adopted. Its margins at ss_cold and 85 C are 0.196 ps on the edge against 0.06, 0.697 ps on the largest step against 0.67 (three times the reference's resolution of a step) and 1.189 ps on the smallest step. It takes about 9% fewer Newton iterations than reltol 1e-4. Its delays still lie up to 0.69 ps from the reference at single codes at ss_cold and 85 C, which the seven-code delay table of the skew search must allow for. ss_cold at -40 C, ff_hot at 85 C, tt and the mismatch samples were not part of the comparison, and run at the adopted setting in CI.

The adopted setting was run once more on the circuit of commit e601eae, whose only change, the ``trkb`` pull-up of the input switch, acts after the sampling edge, so the held charge should not move. At ss_cold and 85 C it read a range of 47.176 ps, a largest step of 1.922 ps, a smallest step of 0.646 ps and an edge shift of 0.118 ps, against 47.142, 1.803, 1.189 and 0.104 ps on commit 7041246. Single delays moved by up to 0.64 ps (codes 15 and 16, in opposite directions), so a single step at that corner scatters by about half a picosecond between runs, more than the one comparison against the reference showed. The trim rows keep their margins at that scatter (smallest step 0.3 ps or more), but a step figure at ss_cold and 85 C is not known more closely than that at this setting, and neither is it at reltol 1e-4, whose delays differ from both runs by as much.

Converter benches against a tighter reference
---------------------------------------------

The whole-converter benches run at gear with reltol 1e-3 and trtol 7, set in the deck's control block. They were judged against a gear reltol 1e-4 reference on the circuits of commit 7041246 (schematic, ``signoff sim``), and trap at reltol 1e-3 was tried as the faster candidate. The reference's resolution was taken at ss_cold from a second reference run with a 71 ps step limit in place of 100 ps. It moved the code error by 0.00003 LSB, the residue by less than 1e-6 LSB and the lowest top plate by 0.04 mV, and no code or sampling instant, so every bar is set by the smallest change that matters for its figure rather than by the resolution:

.. list-table::
   :header-rows: 1

   * - Figure
     - Bar
     - Basis
   * - ``code_error_lsb``
     - 0.05 LSB
     - 1/60 of the 3 LSB limit, so a changed offset or settling shows
   * - ``dac_residue_lsb``
     - 0.03 LSB
     - 12% of the 0.25 LSB budget
   * - ``top_min_v``
     - 2 mV
     - 0.32 LSB, 3% of the smallest margin above 0 V
   * - ``sndr_db``
     - 0.1 dB
     - the bar of the earlier deck comparisons

CPU minutes come from ``/usr/bin/time`` around ``signoff sim`` while 6 to 17 simulations shared the 8 cores. The dynamic runs were made in three pieces (``PIECES=3``) for both settings.

.. list-table::
   :header-rows: 1

   * - Run
     - Setting
     - code_error_lsb
     - dac_residue_lsb
     - top_min_v (mV)
     - Codes differing
     - CPU-min
   * - adc_static ss_cold
     - gear 1e-4 (reference)
     - 0.52136
     - 0.13382
     - 78.03
     -
     - 29.2
   * - adc_static ss_cold
     - gear 1e-4, 71 ps step limit
     - 0.52133
     - 0.13382
     - 77.99
     - 0 of 32
     - 29.5
   * - adc_static ss_cold
     - trap 1e-3
     - 0.54438
     - 0.27206
     - 86.46
     - 0 of 32
     - 12.8
   * - adc_static ss_cold
     - gear 1e-3 (present)
     - 0.52714
     - 0.12959
     - 79.72
     - 0 of 32
     - 16.2
   * - adc_static tt
     - gear 1e-4 (reference)
     - 0.63910
     - 0.07649
     - 69.09
     -
     - 23.7
   * - adc_static tt
     - gear 1e-3 (present)
     - 0.64392
     - 0.05145
     - 72.60
     - 0 of 32
     -
   * - adc_static ff_hot
     - gear 1e-4 (reference)
     - 0.58100
     - 0.09100
     - 59.89
     -
     - 26.5
   * - adc_static ff_hot
     - gear 1e-3 (present)
     - 0.58193
     - 0.08371
     - 64.68
     - 0 of 32
     -
   * - adc_static tt, sample 1
     - gear 1e-4 (reference)
     - 1.21116
     - 0.07780
     - 69.07
     -
     - 23.9
   * - adc_static tt, sample 1
     - gear 1e-3 (present)
     - 1.26860
     - 0.05150
     - 72.85
     - 2 of 32
     -
   * - adc_dynamic tt
     - gear 1e-4 (reference)
     - SNDR 50.042 dB
     -
     -
     -
     - 50.9
   * - adc_dynamic tt
     - gear 1e-3 (present)
     - SNDR 49.956 dB
     -
     -
     - 1 of 64
     - 24.3

Gear at reltol 3e-4 was run as a second candidate on the same circuits, and the reference at sample 1 was repeated with the 71 ps step limit to give its resolution there. The power bench was run at the reference and the present setting, with a bar of 0.01 mW (0.7% of the 1.4 mW limit).

.. list-table::
   :header-rows: 1

   * - Run
     - Setting
     - code_error_lsb
     - dac_residue_lsb
     - top_min_v (mV)
     - Other
     - CPU-min
   * - adc_static ss_cold
     - gear 3e-4
     - 0.52206
     - 0.11789
     - 78.53
     - codes as the reference
     - 18.3
   * - adc_static tt
     - gear 3e-4
     - 0.64032
     - 0.06828
     - 69.59
     -
     - 17.2
   * - adc_static ff_hot
     - gear 3e-4
     - 0.58117
     - 0.08624
     - 61.15
     -
     - 16.9
   * - adc_static tt, sample 1
     - gear 3e-4
     - 1.26790
     - 0.07468
     - 69.77
     - 2 of 32 codes differ
     - 17.5
   * - adc_static tt, sample 1
     - gear 1e-4, 71 ps step limit
     - 1.21100
     - 0.07778
     - 69.03
     - codes as the reference
     - 23.7
   * - adc_dynamic tt, three pieces
     - gear 3e-4
     -
     -
     -
     - SNDR 50.042 dB
     - 37.2
   * - power tt
     - gear 1e-4 (reference)
     -
     -
     -
     - 0.3603 mW
     - 8.2
   * - power tt
     - gear 1e-3 (present)
     -
     -
     -
     - 0.3624 mW
     - 3.8

Trap samples every word 10 to 11 ps later than the reference, and at ss_cold it reads the residue 0.138 LSB high, over the 0.25 LSB budget, and the lowest top plate 8.4 mV high, so it was not run at the other points and is not adopted. Gear 1e-3 holds the SNDR (-0.086 dB), the power (+0.002 mW) and every bar at ss_cold, but reads the lowest top plate 3.5 to 4.8 mV high at tt, ff_hot and sample 1 against the 2 mV bar. Gear 3e-4 holds the top plate and the residue everywhere and the SNDR exactly. At sample 1, however, both looser settings decide two words (the same input, one period apart) one code higher than the reference, which moves the code error by 0.057 LSB against 0.05. That input lies 0.14 LSB below a code threshold once channel A's offset is added, and the reference with the other step limit decides it as the reference does, so the difference is not within the reference's resolution.

Each converter record therefore runs at the cheapest setting that holds its own figures. The static record (and the over-range record of ``make dr1``, which reads the same figures) runs at reltol 1e-4, 1.8 times the CPU time of 1e-3, and the dynamic and power records stay at 1e-3. The trim-toggle record of ``make dr9`` compares codes with runs at the same setting and stays at 1e-3. All keep gear and trtol 7. The static record was compared again against a reltol 1e-5 reference on the extracted core and now runs at 3e-4 (Static record against a converged reference, below).

Linear solver on the extracted core
-----------------------------------

The extracted core adds about 4,100 wiring capacitors and splits every finger into its own device (686 MOS against 442). On one trim transient at ss_cold and 85 C (gain run and code 5, rising ramp, on an earlier drawing of the core that was not committed), ngspice's default sparse solver took 44.5 CPU-seconds against 25.0 without the wiring capacitors, 35.4 with the fingers merged again and 22.7 for the schematic. With ``.option klu`` the same run took 22.7 CPU-seconds, its held value moved by 0.1 uV (55070.5 against 55070.6 uV) and its edge not at all (420.954 ps). Every configuration now sets ``klu``. A whole trim run on the extracted core of commit 3d3e0b4 took 13.9 CPU-minutes at ss_cold and 85 C and 13.3 at ff_hot and -40 C, against 11.0 to 14.1 for the schematic in run G, with the held charge now read 0.5 ns later.

Rising ramps alone
------------------

Once every aux bootstrap tracked at every code, the part of the held value that the two ramps of a code cancel no longer moved with the code. On the extracted core of 2026-12-22, in the operating condition (channel A tracking while B converts), the two-ramp delays of all 32 codes were compared with delays taken from the rising ramps alone, with code 0's two ramps giving the gain and the held value at the nominal edge. Both come from the same ``signoff sim`` runs of the trim bench, so the comparison is free of solver scatter between runs.

.. list-table:: rising ramps alone minus both ramps, in ps
   :header-rows: 1

   * - Corner
     - Range
     - Largest step
     - Smallest step
     - Largest delay difference
   * - ss_cold, -40 C
     - +0.002
     - -0.004
     - +0.014
     - 0.022
   * - ss_cold, 85 C
     - +0.050
     - +0.051
     - -0.035
     - 0.050
   * - tt, -40 C
     - +0.005
     - +0.029
     - +0.003
     - 0.024
   * - tt, 85 C
     - -0.055
     - -0.041
     - +0.012
     - 0.055
   * - ff_hot, -40 C
     - -0.007
     - +0.006
     - +0.002
     - 0.010
   * - ff_hot, 85 C
     - -0.016
     - +0.005
     - -0.003
     - 0.022

Every difference lies within 0.055 ps, against 0.176 ps on the schematic of the corners work, and three times it leaves every trim row its margin (the smallest margin is 0.34 ps, on the largest step at ss_cold and -40 C). The trim bench therefore runs code 0 both ways and every other code on a rising ramp, 33 ramp runs a channel in place of 64. The edge spread and the input lag spread are taken over the rising ramps.

Fingers merged
--------------

The extractor writes every finger of a drawn transistor as an instance of its own: 728 instances in the extracted core for the schematic's 462 transistors. Fingers of one transistor share model, width, length, gate, bulk and the pair of diffusion nets, so they carry the same current at every instant, and one instance with ``m`` set to the number of fingers solves the same equations. ``benches/fingers.py`` writes such a copy of the netlist that signoff hands over into each run folder, with each merged instance's diffusion areas and perimeters the means of its fingers' (drain and source taken side by side with the nets), and the converter and trim benches include that copy. The wiring capacitors stay as extracted, and every cell outside the core keeps its schematic. The kit's mismatch model spreads threshold and mobility by 1/sqrt(m w l), so a merged instance draws the spread of its fingers' mean; a sample therefore draws other values than with the fingers apart, from the same distribution. ``core_edge`` runs the same copy since commit 99c1dd1 (below).

On the same trim transients (extracted core of commit 2bdb226, channel A tracking while B converts, gear reltol 1e-3 trtol 1), the run with merged fingers of 2026-12-23 against the run with the fingers apart of 2026-12-22, rising ramps of all 32 codes:

.. list-table:: merged minus apart, in ps
   :header-rows: 1

   * - Corner
     - Range
     - Largest step
     - Smallest step
     - Edge spread
     - Input lag spread
     - Largest delay difference (code 0 shift)
     - Largest step difference
   * - ss_cold, 85 C
     - +0.013
     - -0.020
     - +0.058
     - +0.002
     - 0.000
     - 0.151 (-0.013)
     - 0.249
   * - ff_hot, -40 C
     - +0.020
     - -0.007
     - +0.004
     - +0.003
     - +0.003
     - 0.033 (+0.011)
     - 0.027

At ff_hot and -40 C every delay lies within 0.033 ps. At ss_cold and 85 C single delays moved by up to 0.15 ps and one step by 0.25 ps, while range, largest and smallest step moved by 0.06 ps at most. That is the scatter of that corner between any two runs of slightly different decks (0.64 ps at single codes in the rerun of commit e601eae, Trim bench setting against a converged reference), so the merge is no change there that the solver can resolve. The same three transients (gain run and code 0 both ways, tt), started together on the loaded machine, took 126.4 CPU-seconds with the fingers merged against 169.5 with them apart (25% less), with 2332 against 2266 transient iterations and held values 2 µV apart.

Both channels at once
---------------------

The trim deck's ``tracking`` parameter 3 tracks and samples both channels at once and measures both; 1 and 2 track channel A or B while the other converts (the operating condition), and the bench setting 4 runs each channel in turn. Both conditions were run with the merged fingers on the extracted core at ss_cold and 85 C and at ff_hot and -40 C (``signoff sim``, 2026-12-23, rising ramps of all 32 codes, channel A; with both tracking, channels A and B read the same to the digit at a corner), and in one mismatch sample at tt (sample 1, each channel in turn against both at once). Differences are both at once minus the operating condition, in ps:

.. list-table::
   :header-rows: 1

   * - Run
     - Delay at code 0
     - Largest delay difference less that of code 0
     - Range
     - Largest step
     - Smallest step
     - Edge spread
     - Input lag spread
   * - ss_cold, 85 C
     - +42.93
     - 0.443
     - -0.353
     - +0.009
     - -0.129
     - -0.073
     - +0.444
   * - ff_hot, -40 C
     - +43.80
     - 0.448
     - -0.448
     - +0.158
     - +0.095
     - -0.030
     - +0.450
   * - tt sample 1, channel A
     - +45.56
     - 0.070
     - +0.048
     - -0.020
     - -0.008
     - -0.039
     - +0.080
   * - tt sample 1, channel B
     - +45.65
     - 0.052
     - +0.030
     - -0.011
     - -0.001
     - -0.031
     - +0.078

The second channel's DACs on the source add about 43 ps to every code, and what depends on the code moves by up to 0.45 ps, about the added input lag spread, since the other channel's aux bootstraps load the input alike. The rule of the design review (DC10) lets a figure come from runs of both channels at once where three times the sum of the condition's difference and the solver's measured error (Trim bench setting against a converged reference: at ss_cold and 85 C 0.323 ps on the range, 0.103 and 0.051 ps on the largest and smallest step and 0.020 ps on the edge spread) fits inside the row's margin.

- Trim rows of the mismatch samples (at tt): the edge spread moved by -0.073 ps at ss_cold and 85 C (-0.039 ps in the sample), so three times 0.093 ps is 0.28 ps against margins of 0.17 to 0.21 ps (0.3 ps less the 0.088 to 0.133 ps that the five samples read in the operating condition in run K), and the smallest step by -0.129 ps, three times 0.180 ps or 0.54 ps against margins of 0.536 to 0.799 ps. Neither the edge row nor the smallest step of sample 2 fits, so the trim bench runs each channel in turn in the samples.
- Delay table of ``skew_trim``: the skew search takes the difference of the two channels' delays, so the delay common to every code cancels, and the part that moves with the code is the same function of the code in both channels, since both are loaded alike. It moves a channel's delay at the seven codes by 0.45 ps at most, so the skew left after the search moves by 0.45 ps or less. With the solver's error at single codes (0.69 ps at ss_cold and 85 C against the reference) three times the sum is 3.4 ps. The ``skew_spur`` row allows 7.5 ps of skew left after trim (-65 dBc at 24 MHz, from the 5 ps that read -68.5 dBc), against about 1.2 ps read (-81.13 dBc worst, ff_hot sample 5, in run K with this delay table), a margin of 6.3 ps, so the delay table tracks both channels at once: 10 ramp runs in two processes in place of 18.

``core_edge`` with the fingers merged
-------------------------------------

``core_edge`` was a deck that signoff ran with the netlist as extracted. It is now a command (``python3 benches/core_edge.py run``) that writes the same deck with the corner's header and the merged copy of the netlist in place of the deck's own models and core, and runs it. At ss_cold and 85 C (``signoff sim signoff/core.toml core_edge``, 2026-12-23, circuits of commit 294b2d6) the merged run read an edge spread of 0.155 ps against 0.212 ps for the fingers apart in run K. Code by code the merged edges lay 0.096 ps earlier to 0.008 ps later than those of run K, 0.048 ps earlier on average, a spread of 0.10 ps, about the scatter between runs that differ only in their time points at that corner (Fingers merged, above). The run took 580 s and about 10 CPU-minutes beside eleven other simulations, against 1095 s and 15.5 CPU-minutes in run K.

Static record against a converged reference
-------------------------------------------

The static record had run at reltol 1e-4 since a comparison in which 1e-4 itself was the reference (Converter benches against a tighter reference, above). It was compared again with gear at reltol 1e-5 on the circuits of run K (commit 294b2d6, extracted core with the fingers merged), with the decks of ``benches/converter.py`` and the headers and netlists of run K's static runs, on the record's first 16 words. Sixteen words are one period of the record's input, whose second period repeats the same input values on the same channels, so the piece holds every input of the record. The bars are those of the earlier comparison: the same codes, the code error within 0.05 LSB, the DAC residue within 0.03 LSB and the lowest top plate within 2 mV. The reference's resolution was taken at mismatch sample 1 from a second 1e-5 run with a 71 ps step limit: it kept every code and moved the code error by less than 1e-4 LSB, the residue by 5e-5 LSB and the top plate by 0.02 mV. Twelve simulations shared the 8 cores, so CPU minutes are those of each run under that load (``/usr/bin/time``, user time).

.. list-table:: 16-word static record, scratch runs of 2026-12-23
   :header-rows: 1

   * - Point
     - Setting
     - code_error_lsb
     - dac_residue_lsb
     - top_min_v (mV)
     - Codes differing
     - CPU-min
   * - tt, sample 1
     - gear 1e-5 (reference)
     - 1.48200
     - 0.06748
     - 80.81
     -
     - 58.7
   * - tt, sample 1
     - gear 3e-4 with rshunt 1e12
     - 1.48450
     - 0.06490
     - 81.90
     - 0 of 16
     - 18.6
   * - tt, sample 1
     - gear 3e-4
     - 1.48450
     - 0.06491
     - 82.24
     - 0 of 16
     - 20.6
   * - tt, sample 1
     - gear 1e-3
     - 1.33420
     - 0.06259
     - 83.71
     - 1 of 16
     - 14.4
   * - ss_cold
     - gear 1e-5 (reference)
     - 0.54190
     - 0.57241
     - 62.20
     -
     - 60.8
   * - ss_cold
     - gear 3e-4 with rshunt 1e12
     - 0.54260
     - 0.55991
     - 62.76
     - 0 of 16
     - 19.1
   * - ss_cold
     - gear 3e-4
     - 0.54295
     - 0.56467
     - 62.70
     - 0 of 16
     - 21.2
   * - ss_cold
     - gear 1e-3
     - 0.54918
     - 0.55865
     - 64.02
     - 0 of 16
     - 14.5
   * - ff_hot
     - gear 1e-5 (reference)
     - 0.75726
     - 0.07398
     - 88.24
     -
     - 56.6
   * - ff_hot
     - gear 3e-4 with rshunt 1e12
     - 0.75866
     - 0.06903
     - 88.23
     - 0 of 16
     - 18.5
   * - ff_hot
     - gear 3e-4
     - 0.75866
     - 0.06888
     - 88.26
     - 0 of 16
     - 20.4
   * - ff_hot
     - gear 1e-3
     - 0.68265
     - 0.07433
     - 88.17
     - 1 of 16
     - 14.0

Gear at 3e-4 keeps every code and holds every figure within its bar at the three points: the code error within 0.0025 LSB, the residue within 0.008 LSB and the top plate within 1.43 mV. Gear at 1e-3 decides one word of sample 1 (input 0.02 LSB above a threshold) and one of ff_hot one code lower than the reference, which moves the code error by 0.148 and 0.075 LSB, and reads the top plate 2.9 mV high in sample 1, so it is not adopted. In the earlier comparison 3e-4 had moved two codes of sample 1 against the 1e-4 reference; against 1e-5 it decides them as the reference does. The static record now runs at 3e-4, which took 0.70 times the CPU time of 1e-3 here and 0.73 times that of 1e-4 in the earlier comparison. The 3 LSB limit of the code error leaves 1.5 LSB of margin above the 1.48 LSB of the worst sample, many times the bar. The over-range record of ``make dr1`` was not compared and stays at 1e-4.

Run L, the clean-clone run of commit 99c1dd1, then stopped the whole static record of mismatch sample 1 at 47.08 ns with "timestep too small", on the wider DAC drivers of that commit (``doc/failures.rst``, Mismatch sample 1 stopped in the converter). With ``rshunt`` 1e12 added to 3e-4 the same deck ran through, and the rows "gear 3e-4 with rshunt 1e12" above, made afterwards on run K's circuits beside eight other simulations, hold every bar against the reference: the same codes, the code error within 0.0025 LSB, the residue within 0.0125 LSB and the top plate within 1.09 mV. Their CPU time (18.5 to 19.1 minutes) was no higher than that of 3e-4 alone, made under another load. The static record runs at 3e-4 with ``rshunt`` 1e12.

Conversion gain and offset runs
-------------------------------

``adc_dynamic`` gives the model each channel's conversion gain and offset from two runs of the converter with a dc input at -80.5 and +80.5 LSB, each stopping after both channels' first words (``benches/converter.py``, level runs). Each word's held input is read from the top plates 0.1 ns before the strobes of its last two decisions. The runs below are hand runs of that deck at tt on the extracted core of commit 81c4a00 with the code of the following commit (2026-12-25, reltol 1e-3, 1e-4 and 1e-5, each pair started together beside two or three other simulations). Offsets are in mV at the input:

.. list-table::
   :header-rows: 1

   * - Setting
     - Gain A
     - Gain B
     - Offset A
     - Offset B
     - Seconds a run
   * - gear 1e-5 (reference)
     - 0.999702
     - 0.999695
     - 0.2577
     - 0.2552
     - 421
   * - gear 1e-4
     - 0.999699
     - 0.999691
     - 0.2614
     - 0.2594
     - 206
   * - gear 1e-3
     - 0.999665
     - 0.999672
     - 0.2721
     - 0.2657
     - 102

A setting is adopted when its offsets lie within 0.01 LSB (0.0625 mV) of the reference's and its gains within 7.8e-5, which moves a full-scale input by 0.01 LSB. Reltol 1e-3 reads the offsets 0.0144 and 0.0105 mV and the gains 3.7e-5 and 2.3e-5 from the reference, so the level runs take the record's own reltol of 1e-3, at 0.24 times the reference's time. The top-plate gain that the held input needs is read from the last two trials, since the trim deck's gain run, whose top plates lie far below the conversion's common mode, reads 0.793 where the last decisions of a conversion read 0.750. With 0.793 the held inputs at -0.5 and -0.503125 V differed by 0.49 mV, and with the gain of the last two trials by 0.01 mV.
