Design review
=============

The plan was reviewed before design by reviewers who had only the requirements and the plan. Each finding below was worked as a concrete failing case, and the plan was changed as listed. No limit was eased. The last column names the test or run that covers the finding, and says when that test is still to come.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - high
     - With vcm at 0.4 V the P top plate falls to about -0.15 V in the MSB trial for an input near full scale. The off top switch then leaks 0.5 to 2 uA at ff_hot for 4 ns, 1.4 to 2.5 LSB.
     - vcm equals the input common mode (0.6 V), so the lowest plate stays near +0.05 V. The comparator has long-channel PMOS inputs for its 0.43 V common mode.
     - ``adc_static`` prints ``top_min_v`` at every corner. ``make dr1`` runs the converter with a 2.0 Vppd sine, and every word beyond full scale reads 0 or 255 (``doc/review_runs.rst``).
   * - DR2
     - high
     - A delay set by the switch resistance varies by 0.43 to 2.0 times over PVT, so range is short at ff and -40 C and steps are long at ss and 85 C, and the locked corners pair neither.
     - Every main and aux branch is an rppd resistor in series with a switch of at most a quarter of its resistance. The trim rows run at -40 and 85 C at every corner.
     - ``trim`` rows at both temperatures (locked). The crossed-corner runs come with the corner work.
   * - DR3
     - high
     - DAC bits from logic flip-flops arrive up to 1.65 ns after the rising edge at the slow Liberty corner, leaving too little DAC settling before the falling-edge strobe.
     - Each bit cell takes the comparator decision directly and raises the next trial at once. The logic only moves a one-hot pointer, a cycle ahead. Bridge delays come from each corner's Liberty.
     - ``adc_static`` prints ``dac_residue_lsb`` (0.25 LSB budget) at every corner with that corner's bridge delays. The flow's slack rows, with the pointer outputs and decision inputs constrained in ``synth/sar_ctrl.sdc``.
   * - DR4
     - high
     - A 32-code trim sweep at the plan's simulation rate, repeated by the skew search, exceeds 5 CPU-hours.
     - Trim uses one short ramp transient per code, stepped by alterparam. The skew search uses seven codes and a delay table. Every bench sets minutes.
     - The timed clean-clone runs recorded in the README with the CPU time of each bench. ``skew_trim`` takes 9 ramp runs in two processes (about 3 CPU-minutes a run) and reuses the trim deck in a seven-code mode.
   * - DR5
     - medium
     - Switch mismatch of 1.7 to 5% gives the carry step 15 to 16 a spread of about 0.47 ps against a nominal 0.92 ps, so monotonicity fails in about one sample in four.
     - Resistor-set branches, unit instances instead of copies, and a boost load that does not change with the code.
     - ``trim`` under mismatch (locked rows). ``make dr5`` runs 30 seeds at tt and prints the mean, spread and lowest value of the carries into bits 2 to 4. Over all 30 seeds the lowest carry is 1.112 ps and the largest spread 0.118 ps (``doc/review_runs.rst``).
   * - DR6
     - medium
     - The image spur read in one FFT bin of a noisy 512-sample record has a floor near -72 dBc, so the spur row would fail about one run in ten.
     - The image is projected on a coherent 4096-sample record with the model's noise off.
     - ``tests/test_spur.py``: 5 ps of skew on an ideal record reads -68.5 dBc within 0.3 dB, zero skew reads below -85 dBc, swapping the channels reads the same, and missing or garbled records fail. ``skew_trim`` chooses the pair from the delay table and runs the model once at it.
   * - DR7
     - medium
     - At ff_hot with vin at 1.0 V the boost node reaches 2.24 V, and a disabled aux gate held at ground puts that across one device.
     - Each aux switch has its own small bootstrap, enabled by the track phase and its trim bit, so no device sees more than VDD.
     - ``trim`` prints ``device_v_max``. ``make dr7`` runs the trim bench at ff_hot and -40 C with inputs at 2 Vppd for codes 0, 31 and 21 and names the worst device and terminals for each (see FC6).
   * - DR8
     - low
     - The model adds noise that the transient transistors lack, which costs about 0.6 dB of the 1.5 dB agreement by itself.
     - ``model_delta_db`` compares with the model's noise off, and the noise-on SNDR is printed beside it.
     - ``adc_dynamic`` prints ``model_delta_db`` (noise off) and ``model_sndr_noise_db`` beside it.
   * - DR9
     - low
     - A trim pin that changes within 0.6 ns of a sampling edge disturbs that sample, and a 15 to 16 change passes through other codes.
     - ``sar_ctrl`` synchronises the trim pins and passes them to a channel's aux enables only on the falling edge of its cycle 1, while its input switches are open.
     - The logic testbench checks when ``aux`` may change, and ``logic_bench`` toggles the trim pins within 0.45 ns of each channel's sampling edges in the model, checks that no aux code moves while its channel tracks and that every word equals the word of a static-code run at the aux code used. ``make dr9`` toggles the trim pins within 0.5 ns of the sampling edges and disturbs no word (``doc/review_runs.rst``).
   * - SR1
     - high
     - An undecided comparison (a residue within microvolts of zero) leaves the bit at its trial and never raises the next trial, so the next strobe repeats the comparison and stores it one bit lower, an error of up to 64 LSB.
     - An undecided bit keeps its trial value, which is one consistent decision on both sides (q high, qb low). The next trial is raised at the end of the strobe whether or not a decision came, and a stale decision cannot reach the next cell once the pointer moves.
     - The ``bitcells_loop`` testbench with a comparator that never decides, as the rows ``undecided_bit`` and ``decided_code`` at every corner.
   * - SR2
     - high
     - The convert window that gates the strobe changes on the strobe's own falling edge after logic delay, so a strobe can fire while tracking or start late.
     - ``phasegen`` registers the convert window on the rising clock edge, beside the sampling flip-flop, and gates the strobe with that copy, which changes only while the strobe is inactive.
     - The ``phasegen_timing`` testbench as the row ``strobe_idle`` (no strobe while tracking) at every corner. It also prints the first strobe time.

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms, from one static run at tt and one at its first mismatch sample, one trim run at ss_cold and 100 ns of the converter with four sets of simulator options. The findings and their repairs are listed below, with later findings on the CPU plan.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 34 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - FC1
     - high
     - The whole clean-clone run took 72 minutes and about 490 CPU-minutes on 8 cores, and ``make converter`` 55 minutes, before the extracted core, the model, the flow and the faults are added.
     - A CPU table of the whole specification in the README. ``make converter`` runs its record in three pieces at once (23 minutes, codes and SNDR equal to the whole record). A shorter start-up and tail with a 1 ns step limit kept every code at tt and ss_cold but stopped at ff_hot, so the converter decks are unchanged. The clean-clone run of commit b0e1f09 took 86 minutes. Four cuts of the trim bench (shorter tracking, a looser reltol, a shorter time-point grid, one ramp direction) saved nothing or moved the delays by more than 0.05 ps, so none was adopted. The trim bench now runs its deck as two processes at once with the same figures, so its last runs fill the machine. The clean-clone run of commit 34f76e0 took 89.6 minutes, on a machine that ran the unchanged static runs 18 to 31% slower than before. Not met: the table expects about 155 minutes for the finished specification.
     - The README's CPU table, the comparison of settings in ``doc/simulator_settings.rst`` and the clean-clone time.
   * - FC2
     - high
     - Smallest trim step -0.23 ps at ss_cold and 85 C, at the carry from code 15 to 16, where bit 4 weighed 0.8 ps less than bits 0 to 3.
     - The aux 2 to 4 boost capacitors give every aux switch the same gate drive, the aux 4 resistor is 3% shorter and the aux 0 resistor 40% longer. Smallest step 0.809 ps or more at every corner and temperature, and 1.046 ps or more in every sample (clean-clone run of commit b0e1f09).
     - The ``trim`` rows at both temperatures and under mismatch. ``make dr5`` for the carry spread over 30 seeds: lowest carry 1.112 ps, largest sigma 0.118 ps (``doc/review_runs.rst``).
   * - FC3
     - medium
     - DAC residue at the first strobe 1.0 LSB at ss_cold, against the 0.25 LSB budget, from undersized PMOS drivers of the dummy and low bits.
     - Wider drivers on every bit and a stronger enable inverter.
     - ``adc_static`` prints the residue of each bit at every corner.
   * - FC4
     - high
     - Worst mismatch sample 2.75 of 3 LSB, with a channel offset near 10 mV rms. The comparator's own threshold was offset: its input pair ran at 0.4 V of overdrive behind a wide tail switch, so the kit's length mismatch and the latch PMOS mismatch gave up to 10 mV.
     - The tail switch is narrowed from 10 to 3 um, so the pair runs near threshold. Offset 2.57 mV rms over seeds 1 to 16 of the floating-input bench (``make comparator_seeds``) against the 2 mV budget (pending). Ten further sizings of the latch, pair, tail and buffers were tried (``doc/failures.rst``). The best gave 2.50 mV for 37 ps more decision time at ss_cold, against 51 ps of margin, and was not adopted.
     - ``adc_static`` prints each channel's offset and gain and the error left after them, in every sample. The worst of the five samples reads 1.868 LSB in the clean-clone run of commit b0e1f09, within the 2 LSB budget, while channel offsets reach 9.4 mV. ``benches/blocks/comparator_floating.sp``.
   * - FC5
     - medium
     - The trim bench drove the sampling edge from ideal sources on an ideal supply, so a code-dependent droop could not move the edge.
     - ``phasegen`` drives the core from the bench clock through 50 ohm, the supply comes through 0.5 ohm with the converter's decoupling, and the edge is read at the top-switch gate against the clock edge. The bench then showed up to 0.6 ps of time-step noise in the edge. A pulse source with no load puts a breakpoint every 10 ps from before the clock edge to after the gate edge, so every code meets the same time points along the edge chain, and the post-processing fails if an edge lies outside that grid. At ss_cold and -40 C the edge shift fell from 0.643 to 0.092 ps for about the same run time, and the clean-clone run of commit b0e1f09 reads 0.101 ps at most over the corners and 0.061 ps over the samples.
     - The ``edge_shift`` rows.
   * - FC6
     - medium
     - 1.48 V across two terminals of a core device at ff_hot and -40 C.
     - Named: drain to source of the cascoded pull-down ``xoff`` of the top switch, for 11 ps at the fall of ``smp``, and 1.69 V for 24 ps on the cascode ``xcas`` of the input switch at 2 Vppd. The FC7 return-capacitor driver added 1.71 V on ``xlagp`` for 213 ps. Mended in part: NMOS followers hold both cascode nodes below the supply, no long gate is switched by ``smp`` in the return driver or the hold node, and the input switch turns off more gently (wider cascode, weaker ``trkb`` pull-up, halved aux pull-downs and NAND pull-ups). The trim bench at ff_hot and -40 C then reads 1.415 V at most, and ``make dr7`` 1.469 V for 22 ps on ``xcas``, below the model's 1.5 V but above the 1.32 V supply (pending). The return capacitors hold 1.66 V in the 2 Vppd readout.
     - ``make dr7`` and the trim bench's device monitor.
   * - FC7
     - low
     - Lowest top plate -6.8 mV at ff_hot, from the charge of the plate switches as they open and the strobe-edge dip of the kickback-cancel devices.
     - A return capacitor on each top plate, driven once the switches are off (27 fF since the plate switches were widened for the crossed corners).
     - ``adc_static`` prints ``top_min_v`` at every corner.
   * - CR1
     - high
     - Counting every run at the first cut's rates gives about 770 CPU-minutes, over the run time the plan allows.
     - The CPU table counts every run. Faults are aimed at short benches: the bit-cell fault reruns ``bitcells_loop`` (1 CPU-minute a corner).
     - The README's CPU table and the clean-clone time.
   * - CR2
     - high
     - Splitting ``adc_dynamic`` inside signoff would run its pieces in series or oversubscribe the cores.
     - The bench stays one run inside signoff and starts first. Only ``make converter`` runs pieces.
     - The clean-clone time.
   * - CR3
     - high
     - Corners, mismatch and layout in one stage need about 2,500 CPU-minutes before any repair, and a layout drawn while the trim weights change fails LVS.
     - The corners are closed on the schematic first, and the core is drawn from the schematic that they leave.
     - The order of the work.
   * - CR4
     - medium
     - A model-moving circuit fault such as one trim branch left open is trimmed away by the code-pair search (residue 0 to 2.4 ps, about -72 dBc), so the spur row still passes.
     - The planted fault is a slip that the search cannot undo. The skew search drives the core's aux ports directly, so a trim bus left open above the core would not reach it, and the fault chosen instead slows channel B's sampling edge in the phase generator (four unit pull-ups entered at 0.2 um in place of 2 um), about 120 ps beyond the trim range.
     - ``[[fault]] phasegen_slow_edge_b`` on ``skew_spur_tt``: on a patched copy the mismatch skew reads 120.67 ps and the spur -42.04 dBc after trim, against -83.46 dBc without it (``signoff sim`` at tt, 2026-12-22).
   * - CR5
     - medium
     - The power bench needs the routed netlist that only the flow makes, but benches share no results and run in any order.
     - The flow runs once in the build (``make flow``, part of ``make all``), and ``flow`` and ``power`` read its reports and fail if they are missing.
     - ``flow`` and ``power`` (``total_mw``), and tests of ``benches/flow.py`` with missing and garbled reports.

Review of the corners work
--------------------------

The corners work was read as netlists and waveforms, with a trim run at ss_cold at both temperatures and profiles of single trim ramp runs and 200 ns converter runs. Its findings are repairs made before the core is drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 34 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - TR1
     - high
     - The CPU table projected about 155 minutes on 8 cores for the finished specification, over the 120-minute landing limit. It counted ``skew_trim`` and ``core_edge`` at 2.4 to 2.7 times below the trim bench's rate for the runs they repeat, and left out the phases with idle cores. A recount gave about 957 CPU-minutes.
     - The aux enables are shared between the P and N sides (``auxenable``), so the core holds 442 MOS. The trim tolerance is chosen from the bench's measured resolution (TR2). The later stages are planned lean: ``skew_trim`` on 9 ramp runs, ``core_edge`` on the sampling edge alone, the layout fault caught by LVS or DRC, the model-moving fault on a project row at tt alone (TR6), and the drawn core's configuration run beside the converter's. The CPU table counts every run from measured rates, with the idle phases as wall time.
     - The README's CPU table and the clean-clone time: run G took 52.3 minutes and 350 CPU-minutes on 8 cores, and the table projects about 78 minutes and 505 CPU-minutes for the finished specification.
   * - TR2
     - medium
     - The trim bench's figures at reltol 1e-4 lay a few tenths of a ps from reltol 1e-5 runs, so a faster setting judged within 0.05 ps of the present one could never pass.
     - Settings are judged against a reltol 1e-5 reference whose resolution is measured by moving its time grid by half a step. At ss_cold and 85 C that resolution is 0.326 ps on the range. Reltol 1e-4 misses the reference's range there by 0.515 ps, and reltol 1e-3 with trtol 1 is adopted, with every trim row keeping three times its measured error as margin. The converter benches were judged against a gear reltol 1e-4 reference. Trap read the DAC residue 0.138 LSB high at ss_cold and was not adopted. Reltol 1e-3 read the lowest top plate up to 4.8 mV high, and both 1e-3 and 3e-4 moved two codes of mismatch sample 1, against bars of 2 mV and 0.05 LSB, so the static record ran at reltol 1e-4, while the dynamic and power records hold their figures at 1e-3. Judged again against a reltol 1e-5 reference on the extracted core, 3e-4 kept every code and held every bar, and the static record now runs at 3e-4.
     - The comparison in ``doc/simulator_settings.rst``, and the trim rows in CI at the adopted setting.
   * - TR3
     - medium
     - A steep ramp started 0.5 ns before the edge read a delay 4.5 ps short, because the tracking network had not reached its ramp lag.
     - The trim deck echoes the start of its ramps, and the measurement fails when any sampling edge comes less than 1 ns after it. The same deck serves the skew search's block runs.
     - Tests of ``benches/trim_delay.py`` with a known ramp start, a late ramp and garbled lines.
   * - TR4
     - low
     - The spread of the carries over 30 seeds (0.118 ps) is below the scatter between two reltol 1e-5 runs that differ only in a breakpoint, so it bounds the mismatch from above.
     - Stated with the DR5 result, and DR5 repeated on the shared-enable core at the adopted setting.
     - ``make dr5`` (``doc/review_runs.rst``).
   * - TR5
     - high
     - ``signoff/review.toml`` included the converter's configuration, and CI must run every configuration in ``signoff/`` whole, which would repeat every converter row.
     - The design review's configuration is ``benches/review.toml``, and ``make dr1`` and ``make dr9`` run it. ``signoff/`` holds only what ``.ci/run`` runs.
     - ``ls signoff/*.toml``.
   * - TR6
     - medium
     - The model-moving circuit fault had no short row to fail, since ``skew_spur`` reruns 15 skew runs and ``model_agreement`` the whole dynamic record.
     - A project row on ``skew_trim`` at tt alone (``skew_spur_tt``, spur -65 dBc or less), at which the model-moving fault is aimed (CR4).
     - ``[[fault]] phasegen_slow_edge_b``, one ``skew_trim`` run.
   * - TR7
     - high
     - A 360-MOS core would strip the protection devices of the aux bootstraps, whose enabled gates reach 2.26 V at ff, 1.32 V, -40 C and 2 Vppd.
     - The core budget is 442 MOS, reached by sharing the enables, and every protection device stays. The enable gates are twice the width of a one-side gate, and the wire of the shared nets slowed the aux turn-off, which lifted the main cascode to 1.472 V. The ``trkb`` pull-up of the input switch is now 0.8 um (``doc/failures.rst``).
     - ``make dr7`` names the worst voltage of every aux device and the worst MOS of each code: 1.4497 V at most (``xbootna.xcas2``), every aux device at 1.4497 V or below.

Review of the drawn core
------------------------

The extracted core was read as its wiring capacitance per net and as waveforms of single-code trim runs at ss_cold and 85 C, against the schematic of the same circuit. The findings below were found after the core was drawn. LY4 and LY5 are still open.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - LY1
     - high
     - Wiring of 40 to 170 fF on nodes sized for 10 to 40 fF of gates held the bootstrap ``hold`` at 0.5 V through tracking and opened the aux switches 0.3 to 0.6 ns after ``en``, so the DAC drivers fought the input. The trim range read -197 ps at ss_cold and 85 C.
     - The enables run on their own Metal4 columns under their branches, and short nets take the tracks nearest the row. The hold, turn-off and enable drivers, the phase generator's ``trk`` drivers and the boost capacitors were sized for the extracted loads (``doc/failures.rst``).
     - The trim rows on the extracted core.
   * - LY2
     - high
     - The bit 3 and bit 4 bottom-plate tracks ran 250 um side by side with 23 fF between them, more than the bit 3 capacitor.
     - Each aux branch sits beside the main branch of the same capacitor. The core side of every bottom plate now carries 1 to 4 fF.
     - The wiring table of ``doc/layout.rst``.
   * - LY3
     - medium
     - The trim bench read the held charge 1.1 ns after the sampling edge, when the bit 3 plate of the extracted core was still 0.15 V from its driver's level, and the code weights moved by up to 1.4 ps.
     - The held charge is read from 1.6 ns. A read at 2.2 ns gives the same weights within 0.06 ps.
     - The trim rows, and the read-window comparison in ``doc/failures.rst``.
   * - LY4
     - high
     - Each enabled aux bootstrap loads the input through about 25 fF of its own wiring, so every trim bit loses 1.3 ps at ss_cold and 85 C and 2.2 ps at ff_hot and -40 C. The range reads 17.2 ps at ff_hot and -40 C, the largest step 6.2 ps, and bit 0 weighs -1.4 ps.
     - None yet. The aux bootstraps need a compact drawing, or an input load that does not depend on the code.
     - The trim rows stand in ``signoff/pending``.
   * - LY5
     - medium
     - With the larger aux 4 boost capacitor and the faster turn-off, ``make dr7`` reads 1.588 V across ``xbootpa.xcas4`` for 25 ps at ff_hot, -40 C and 2 Vppd, above the model's 1.5 V.
     - None yet.
     - ``make dr7``, pending row ``dr7_device_voltage``.

Review of the drawn core and the model
--------------------------------------

The drawn core, the model and the logic's flow were read as netlists and waveforms and rerun on the extracted core, with the trim deck also run with channel B converting while channel A tracks. DC1 to DC6 are its findings. DC7 to DC11 come from a second reading of the changed plan (aux bootstraps that track at every code, trim figures in the operating condition, the power budget), and DC12 and DC13 from the converter benches' own runs.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DC1
     - high
     - The trim bench and the delay table of ``skew_trim`` tracked both channels at once, so the source drove both DACs and both channels' aux bootstraps. At ff_hot and -40 C channel A read 17.24 ps of range and a 6.21 ps step, against 22.41 and 2.73 ps with channel B converting.
     - Every trim figure comes from the operating condition. The trim bench and ``core_edge`` run channel A alone with B converting at the corners, and the trim bench runs each channel in turn in the mismatch samples. The delay table of ``skew_trim`` tracks both channels at once, which the recorded comparison of the two conditions allows for the skew search and not for the trim rows (DC10).
     - The comparison at ss_cold and 85 C, ff_hot and -40 C and tt sample 1 (``doc/simulator_settings.rst``, Both channels at once): the code-dependent part of a delay moves by 0.45 ps at most, the edge spread by -0.073 ps. In the delay table of ``skew_trim`` at tt with each channel in turn, channel B read within 0.01 ps of channel A at all seven codes (2026-12-22).
   * - DC2
     - high
     - Each enabled aux bootstrap loaded the input through the nodes that follow it, about 1.05 ps per bit at ff_hot and -40 C, so bit 0 weighed -0.08 ps and the carry into bit 3 reached 2.73 ps.
     - Every aux bootstrap tracks at every code and the trim bit sets a latch inside its floating domain (``circuits/bootswitch.spice``). The aux gate pull-down (gated by ``enb``) and the kick (gated by ``en``) are exact complements and both end on the bottom plate, so the node behind each cascode follows the input in one latch state each.
     - ``input_lag_shift_ps`` of the trim bench: 0.14 to 1.17 ps over the corners and temperatures and 0.09 to 0.13 ps in the five samples in run K (clean-clone run of commit 294b2d6), above the 0.1 ps budget (pending ``review:input_lag_shift``, four attempts in ``doc/failures.rst``). The trim rows are met.
   * - DC3
     - medium
     - The aux switches opened up to 0.2 ns after ``en`` turned the DAC drivers on, which raised the DAC residue at ss_cold to 0.220 LSB.
     - The aux gate pull-down is high in the hold phase whatever the trim, the reset PMOS of each latch turns the lift off as the main gate falls, ``hold`` and ``trkb`` rise faster, and ``en`` rises about 0.2 ns later in the phase generator.
     - ``make dr7`` prints ``dr7_aux_off_before_en_ps``. At ss_cold and -40 C every aux switch opens at least 106 ps before ``en``. The DAC residue of ``adc_static`` at ss_cold read 0.572 LSB at the bit 7 strobe in run K, against 0.25 LSB, since the later ``en`` leaves the drivers about 1.3 ns before the first strobe. With the rail-side driver devices of bits 7 to 3 twice as wide it read 0.145 LSB in run L (``doc/failures.rst``, DAC residue at ss_cold after the later enable).
   * - DC4
     - high
     - The routed logic takes 1.083 mW, so the converter reads about 1.52 mW against 1.4 mW.
     - Clock gating of the registers that change once a conversion, with the converter records run on the gated netlist.
     - Not yet done. Pending row ``skewtrim:spec:power``.
   * - DC5
     - medium
     - The model's channel gain was written as 1 and its offset taken from the noise deck's own comparator, and its delay table carried the delay of the both-channel bench.
     - In ``adc_dynamic`` the model takes its delay table with each channel in turn while the other converts, and each channel's conversion gain and offset from two dc runs of the converter. ``skew_trim`` keeps both channels at once, which the comparison of DC1 allows for the skew search, and equal gain and offset.
     - ``model_agreement`` at tt, and ``adc_dynamic`` prints each channel's conversion gain and offset. In a mismatch sample no channel's own gain and offset is measured (pending ``review:model_gain_offset``).
   * - DC6
     - medium
     - ``make dr7`` read 1.588 V across the aux 4 cascode for 25 ps at ff_hot, -40 C and 2 Vppd.
     - The aux turn-off of the new bootstrap (DC8).
     - ``make dr7``: 1.617 V on ``xbootpa.xpgfol4`` at code 0 (pending ``review:dr7_device_voltage``).
   * - DC7
     - high
     - A kick device whose gate stays low under a clear latch would hold the lift gate, at vin + VDD, across its gate oxide.
     - The kick reaches the lift gate through an NMOS cascode with its gate at vdd. The pgate pull-up to vdd and the enable-driven bottom-plate pull-down are gone. The core holds 462 MOS.
     - ``make dr7`` prints the kick and its cascode of every aux (1.546 V drain to gate on the aux 3 kick at 2 Vppd, pending).
   * - DC8
     - high
     - At the end of tracking the boost node of an aux bootstrap could stay near vin + VDD while the main gate and the aux gate fall, putting about 2 V across the tie, lift and precharge devices.
     - The aux gate is pulled to its own bottom plate, never below it, and the reset and precharge PMOS are driven by the main gate.
     - ``make dr7`` prints, per aux, when ``hold`` and ``trkb`` arrive and when the bottom plate, the aux gate and the main gate reach ground. At ff_hot, -40 C and 2 Vppd a bottom plate reaches ground up to 247 ps after the main gate and 5.5 ps after its aux gate, so the rule is not met and the device voltages stay pending (``review:dr7_device_voltage``).
   * - DC9
     - medium
     - The aux resistors of the first drawn core were retuned against a load that the new bootstrap removes.
     - The resistors started from the schematic's lengths and were tuned on the redrawn core in the operating condition: aux 4 at 1.75 um, aux 1 at 1.85 um and aux 0 at 4 um, with the boost capacitors of aux 0 to 2 raised to 15 um.
     - The trim rows at every corner and temperature (README).
   * - DC10
     - medium
     - A step read on a bench that tracks both channels may differ from the operating condition by more than the row's margin.
     - A figure comes from runs of both channels at once only where three times the sum of the measured condition difference and the solver's measured error fits inside its row's margin. The edge row of the samples does not fit (three times 0.093 ps against about 0.2 ps), so no trim row does; the skew search's delay table does (3.4 ps against 6.3 ps of skew margin).
     - The comparison of DC1, recorded with the runs that made it.
   * - DC11
     - medium
     - Measuring both channels in the operating condition in every run would double the trim and ``skew_trim`` runs.
     - Channel A alone at the corners and each channel in turn in the samples, both channels at once in the delay table (10 ramp runs a ``skew_trim`` run in place of 18), rising ramps alone but for code 0 (33 ramp runs a channel in place of 64), and the extracted core's fingers merged for the converter and trim benches (25% less CPU time on a trim run).
     - The README's CPU table and the clean-clone run.
   * - DC12
     - high
     - Reset tracked both channels with empty boost capacitors, so each first word read up to 62 LSB off with valid raised; then channel A's first sample tracked one cycle, 4.1 LSB off near full scale.
     - Both channels hold from reset, and every first sample tracks two cycles.
     - Rows ``first_words`` and ``first_words_full_scale`` at every corner.
   * - DC13
     - medium
     - A clock later, the model's sampling instant, from a delay table with both channels tracking, lay 46 ps early: 2.02 dB from the transistors.
     - Delay table in operation; each channel's gain and offset.
     - ``model_agreement`` at tt.
