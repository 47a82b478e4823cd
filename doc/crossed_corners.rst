Crossed corners
===============

The locked corners pair slow transistors with a low supply, cold and high-resistance passives (ss_cold), and fast transistors with a high supply, hot and low-resistance passives (ff_hot). Each block's shortest testbench was also run at the crossings that the specification's ranges allow, outside CI, with ``make crossed`` (``benches/crossed.py``). The script copies each deck, swaps the kit's corner sections, the supply and the temperature, runs it with ngspice and compares every printed figure with the block's budget.

.. list-table::
   :header-rows: 1
   :widths: 16 14 10 12 18

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ss_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ff_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs

ss_cold is the locked corner itself. It is included because only ``bitcells_loop`` and ``phasegen_timing`` of these testbenches run in CI.

Results
-------

The figures below come from the schematic, in the run of ``make crossed`` on the circuits of the corner repairs (2026-12-21, the circuits of commit 82c0935). Bold figures miss their budget.

.. list-table::
   :header-rows: 1
   :widths: 22 12 9 9 9 9 9 9 9

   * - Figure
     - Budget
     - tt
     - ss_cold
     - ss_hot
     - ff_hot_low
     - ff_cold
     - ss_cold_bcs
     - ff_hot_wcs
   * - comparator decision at 3 mV (ps)
     - 1000 or less
     - 512
     - 949
     - 860
     - 501
     - 328
     - 946
     - 356
   * - comparator wrong output (V)
     - 0.3 or less
     - 0.025
     - 0.017
     - 0.020
     - 0.031
     - 0.035
     - 0.018
     - 0.040
   * - DAC residue, first trial (LSB)
     - 0.25 or less
     - 0.016
     - 0.015
     - 0.027
     - 0.027
     - 0.014
     - 0.015
     - 0.024
   * - DAC residue, swap (LSB)
     - 0.25 or less
     - 0.010
     - 0.009
     - 0.016
     - 0.016
     - 0.007
     - 0.009
     - 0.013
   * - bit cells, decided code
     - 178
     - 178
     - 178
     - 178
     - 178
     - 178
     - 178
     - 178
   * - bit cells, undecided code
     - 93
     - 93
     - 93
     - 93
     - 93
     - 93
     - 93
     - 93
   * - strobe while tracking (mV)
     - 100 or less
     - 0.9
     - 0.7
     - 0.7
     - 0.8
     - 1.1
     - 0.7
     - 1.1
   * - sample spacing (ns)
     - 20
     - 20
     - 20
     - 20
     - 20
     - 20
     - 20
     - 20
   * - top-plate switches (ohm)
     - 50 or less
     - 28.9
     - 41.0
     - 40.6
     - 37.6
     - 21.8
     - 46.9
     - 23.8
   * - channel code error (codes)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - channel DAC residue (LSB)
     - 0.25 or less
     - 0.040
     - 0.114
     - 0.071
     - 0.053
     - 0.028
     - 0.137
     - 0.022

The first run of ``make crossed``, on the first-cut circuits (commit 3aed4ad), found three misses. The top-plate switches read 52.1 ohm at ss_hot and 53.3 ohm at ss_cold_bcs, and the channel testbench read code 251 for an input 0.5 LSB into code 250 at ff_cold. The channel miss is gone with the repaired comparator, and the top switch at ss_hot now reads 48.8 ohm. On the circuits of the corner repairs the top switch at ss_cold_bcs still missed by 2.7 ohm (52.7 ohm), because the smaller boost capacitor of the bcs corner lifts the gate less. The plate switches are now 20% wider, with return capacitors scaled to match (``doc/failures.rst``), and the top-switch testbench of ``make crossed`` reads 46.9 ohm there. That row of the table comes from a run of the top-switch testbench alone on the circuits of commit c85fa28; the other rows come from the run on the circuits of commit 82c0935, since none of their circuits changed after it (the core is in none of those testbenches). With the wider switches ``adc_static`` at ff_hot reads the same code error (0.582 LSB) and a lowest top plate of 64.7 mV.

Trim bench at the crossings
---------------------------

The input switches and their trim branches have no testbench shorter than the trim bench. Its rows already run at -40 and 85 C at both locked corners, which covers ss_hot and ff_cold. The three crossings left were run once on 2026-12-21 with ``python3 benches/trim_delay.py run`` by hand, on the circuits and bench of commit 34f76e0. Each used the header of the nearest locked corner from the clean-clone run E with its passives or supply swapped. The figures come from the schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - ss_cold_bcs (ss, 1.08 V, -40 C, bcs)
     - ff_hot_low (ff, 1.08 V, 85 C, bcs)
     - ff_hot_wcs (ff, 1.32 V, 85 C, wcs)
   * - ``range_ps``
     - 20 or more
     - 38.62
     - 34.40
     - 40.03
   * - ``step_max_ps``
     - 2.5 or less
     - 1.447
     - 1.252
     - 1.525
   * - ``step_min_ps``
     - 0.3 or more
     - 0.959
     - 1.022
     - 1.180
   * - ``edge_shift_ps``
     - 0.3 or less
     - 0.110
     - 0.051
     - 0.039
   * - ``device_v_max`` (V)
     - the corner's supply
     - 1.212
     - 1.165
     - **1.450**

Every trim row holds at the three crossings. The device monitor reads 1.450 V from drain to source on ``xtopa.xlag3p`` of the top switch's return driver at ff_hot_wcs, 0.13 V above the 1.32 V supply, which is the device-voltage miss already open at ff_hot (1.415 V on the same device at 85 C in run D) and stays on that pending row. The run took 15 to 18 minutes and 29 to 35 CPU-minutes for each crossing, with the three crossings running at once.
