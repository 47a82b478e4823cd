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
     - ``adc_static`` prints ``top_min_v`` at every corner. The 2.0 Vppd clipping run is a make target still to come.
   * - DR2
     - high
     - A delay set by the switch resistance varies by 0.43 to 2.0 times over PVT, so range is short at ff and -40 C and steps are long at ss and 85 C, and the locked corners pair neither.
     - Every main and aux branch is an rppd resistor in series with a switch of at most a quarter of its resistance. The trim rows run at -40 and 85 C at every corner.
     - ``trim`` rows at both temperatures (locked). The crossed-corner runs come with the corner work.
   * - DR3
     - high
     - DAC bits from logic flip-flops arrive up to 1.65 ns after the rising edge at the slow Liberty corner, leaving too little DAC settling before the falling-edge strobe.
     - Each bit cell takes the comparator decision directly and raises the next trial at once. The logic only moves a one-hot pointer, a cycle ahead. Bridge delays come from each corner's Liberty.
     - ``adc_static`` prints ``dac_residue_lsb`` (0.25 LSB budget) at every corner with that corner's bridge delays. The slack rows come with the flow.
   * - DR4
     - high
     - A 32-code trim sweep at the plan's simulation rate, repeated by the skew search, exceeds 5 CPU-hours.
     - Trim uses one short ramp transient per code, stepped by alterparam. The skew search uses seven codes and a delay table. Every bench sets minutes.
     - A timed whole sign-off run, recorded in the README.
   * - DR5
     - medium
     - Switch mismatch of 1.7 to 5% gives the carry step 15 to 16 a spread of about 0.47 ps against a nominal 0.92 ps, so monotonicity fails in about one sample in four.
     - Resistor-set branches, unit instances instead of copies, and a boost load that does not change with the code.
     - ``trim`` under mismatch (locked rows). The 30-seed make target comes with the corner work.
   * - DR6
     - medium
     - The image spur read in one FFT bin of a noisy 512-sample record has a floor near -72 dBc, so the spur row would fail about one run in ten.
     - The image is projected on a coherent 4096-sample record with the model's noise off.
     - Known-answer tests of the spur measurement, with the model.
   * - DR7
     - medium
     - At ff_hot with vin at 1.0 V the boost node reaches 2.24 V, and a disabled aux gate held at ground puts that across one device.
     - Each aux switch has its own small bootstrap, enabled by the track phase and its trim bit, so no device sees more than VDD.
     - ``trim`` prints ``device_v_max``. The 2 Vppd converter run at ff_hot comes with the corner work.
   * - DR8
     - low
     - The model adds noise that the transient transistors lack, which costs about 0.6 dB of the 1.5 dB agreement by itself.
     - ``model_delta_db`` compares with the model's noise off, and the noise-on SNDR is printed beside it.
     - ``adc_dynamic`` with the model.
   * - DR9
     - low
     - A trim pin that changes within 0.6 ns of a sampling edge disturbs that sample, and a 15 to 16 change passes through other codes.
     - ``sar_ctrl`` synchronises the trim pins and passes them to a channel's aux enables only on the falling edge of its cycle 1, while its input switches are open.
     - The logic testbench checks when ``aux`` may change. The converter run with toggled pins comes with the corner work.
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
