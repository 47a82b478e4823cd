Datasheet
=========

skewtrim is a 50 MS/s, 8-bit, two-way time-interleaved SAR ADC on IHP SG13G2. It is meant for a receive path whose digital back end removes channel gain and offset but not sampling skew. The skew between the two channels is trimmed in the input path by two static 5-bit codes, so the sampling clock and its edge carry no trim circuit.

Design
------

Channels A and B each convert at 25 MS/s from the 250 MHz clock, channel B half a channel period behind A. Each channel samples the differential input on the bottom plates of two binary-weighted capacitor DACs in cap_cmim, with a unit of about 2 fF and about 0.55 pF a side. The top-plate switches to vcm open first and set the sampling instant, and the bootstrapped input switches open after them. The channel then resolves one bit a clock cycle with a PMOS-input StrongARM comparator and an SR latch. Each decision goes straight into a bit-cell array that stores the bit and raises the next trial. The logic (``sar_ctrl``, synthesised with sg13g2_stdcell) only moves a one-hot pointer a cycle ahead, sets the track and convert windows and reads the word. The phase generator retimes the sampling edge and the strobe window to the rising clock edge, so neither depends on logic delay.

The output is offset binary. For a differential input vid = vinp - vinn the ideal code is floor(128 + vid / LSB), held within 0 to 255, where LSB = 2 vref / 256 (6.25 mV at vref = 0.8 V). No offset or gain correction is made inside the block.

Skew trim
~~~~~~~~~

Each side of each channel has one main bootstrap that drives nine tracking branches, one for each DAC capacitor (bits 7 to 0 and the dummy). Five auxiliary branches sit on the capacitors of bits 7 to 3 and are enabled by bits 4 to 0 of the channel's trim code. Every branch is a kit rppd resistor in series with a bootstrapped switch of at most a quarter of its resistance, so the tracking delay follows the resistors over process, supply and temperature. Each aux switch has its own small bootstrap, which tracks the input at every code. A clear trim bit holds its aux gate on that bootstrap's bottom plate, so the switch is off at zero gate-source voltage.

An enabled aux branch lowers the tracking RC of its capacitor, so the held input lags the true input by less. Code 0 gives the longest tracking delay. Raising a channel's code therefore moves that channel's effective sampling instant later, while its sampling edge stays where it is. The skew between the channels follows the difference of the two delays. The whole-converter testbenches hold both codes at 16.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 26 42

   * - Port
     - Direction
     - Level
     - Description
   * - vinp, vinn
     - input
     - 0.6 V common mode, 1.6 Vppd differential full scale
     - analog input, driven through 50 Ω per side
   * - vref
     - input
     - 0.8 V
     - DAC reference through 5 Ω, decoupled on chip by 21.6 pF
   * - vcm
     - input
     - 0.6 V
     - top-plate common mode through 5 Ω, decoupled on chip by 10.8 pF
   * - clk
     - input
     - CMOS
     - 250 MHz clock
   * - rst_n
     - input
     - CMOS, active low
     - asynchronous reset, synchronised inside
   * - trim_a[4:0], trim_b[4:0]
     - input
     - CMOS, static
     - skew trim code of channel A and of channel B, registered inside
   * - data[7:0]
     - output
     - CMOS
     - conversion word, offset binary
   * - valid
     - output
     - CMOS
     - high for one clock cycle while a new word is on data
   * - channel
     - output
     - CMOS
     - 0 for a word of channel A, 1 for channel B
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - one supply for analog and logic, decoupled on chip by 10.8 pF

Timing
------

A conversion takes ten clock cycles of 4 ns. Cycles 0 to 7 resolve bits 7 to 0, MSB first, and cycles 8 and 9 track. Each channel delivers a word every 40 ns and the converter one every 20 ns. Channel B runs five cycles behind channel A, so the two tracking windows never overlap and the source drives one channel's DACs at a time.

The sampling edge of a channel is the rising clock edge that starts its cycle 0. A flip-flop in the phase generator retimes it, and the top-plate switches open (``smp`` falls) after the clock buffer and that flip-flop. The input switches open next, and then the DAC drivers leave their high-impedance state with the MSB trial already set. The trim code does not move this edge (the edge_shift rows).

The trim pins pass through a two-stage synchroniser on the rising clock edge. A channel's aux enables are loaded at the falling edge of its cycle 1, while its input switches are open, and only from a code that has stood unchanged in the synchroniser for two clock cycles. A pin change therefore never reaches a channel while it tracks, and a new code applies from the channel's next sample. After reset the aux enables hold code 0 until each channel's first load, so the first word of each channel is sampled at code 0.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Clock edge of the channel's conversion
     - Event (channel B five cycles after channel A)
   * - rising edge starting cycle 0
     - sampling edge: top-plate switches open, then the input switches, then the DAC drivers are enabled
   * - falling edges of cycles 0 to 7
     - comparator strobe deciding bits 7 to 0
   * - falling edge of cycle 1
     - aux enables loaded from the synchronised trim code
   * - rising edge starting cycle 8
     - word read from the bit cells onto data with channel, and valid raised
   * - start of cycle 8
     - DAC drivers to high impedance, then input and top-plate switches closed
   * - rising edge starting cycle 9
     - valid lowered
   * - cycles 8 and 9
     - tracking

A word appears on data at the clock edge eight cycles (32 ns) after the edge that sampled it, plus the clock-to-output delay of the logic.

While rst_n is low, and after its release until each channel's first tracking window, both channels hold. Their input and top-plate switches are open, their DAC drivers are at high impedance, and the boost capacitors of every bootstrap charge to the supply. The synchronised reset releases the logic in channel A's cycle 7, so each channel's first sample, channel B's 20 ns after channel A's, tracks for its cycles 8 and 9 like every later sample. Channel A's first word appears at the thirteenth rising clock edge after rst_n rises. It is a full conversion at trim code 0, valid is raised for it as for any word, and it is held to the same 3 LSB as every later word, for an input anywhere within full scale (project rows first_words and first_words_full_scale).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Range
   * - supply vdd
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C
   * - clock
     - 250 MHz
   * - reference vref
     - 0.8 V through 5 Ω
   * - common mode vcm
     - 0.6 V through 5 Ω
   * - input
     - 1.6 Vppd differential full scale at 0.6 V common mode, 50 Ω source per side
   * - trim codes
     - static, 0 to 31 each

The rows below are simulated at three corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs resistors, capacitors and HBTs) and ff_hot (ff, 1.32 V, 85 C, bcs). The trim and edge rows also run at -40 and 85 C at each corner, and the mismatch rows draw five fixed seeds at tt.

Specification
-------------

Every row of the specification is listed below. The figures come from the clean-clone sign-off run Q (commit 70d2eba, 2026-12-25), and those of the device voltages below the rows from run N (commit 98b2f8d, 2026-12-24) and ``make dr7``, as their Run column says. In run Q every converter and trim testbench simulated the extracted layout of the sampling core (capacitance only), with the capacitor arrays, comparator, bit cells, latches and phase generator from the schematic. The trim and edge rows come from one clock cycle of tracking from a charged operating point, with channel A tracking while channel B converts at the corners and each channel in turn while the other converts in the mismatch samples. The converter tracks for two cycles (cycles 8 and 9).

.. list-table::
   :header-rows: 1
   :widths: 20 14 34 14 6 12

   * - Row
     - Limit
     - Figure
     - Source
     - Run
     - Status
   * - sndr_5mhz, SNDR of a 64-sample coherent sine at 5.47 MHz
     - 42 dB or more at tt
     - 48.62 dB at tt
     - extracted core, logic in Icarus
     - Q
     - met
   * - static_codes, largest code error of 32 samples of a 3.125 MHz sine, offset included
     - 3 LSB or less
     - 0.646 LSB at tt, 0.483 LSB at ss_cold, 0.569 LSB at ff_hot
     - extracted core
     - Q
     - met
   * - static_codes_mismatch
     - 3 LSB or less
     - 1.411 LSB at worst (sample 2), 1.236, 0.644, 1.177 and 1.235 LSB in samples 1, 3, 4 and 5 at tt
     - extracted core
     - Q
     - met
   * - trim_range, each channel
     - 20 ps or more
     - 26.62 ps at ff_hot and -40 C, 26.64 ps at ff_hot and 85 C, 35.43 to 35.70 ps at tt, 49.46 to 51.75 ps at ss_cold
     - extracted core
     - Q
     - met
   * - trim_step, largest step between adjacent codes
     - 2.5 ps or less
     - 2.165 ps at ss_cold and -40 C, 2.014 ps at ss_cold and 85 C, 0.927 to 1.336 ps at the other corners and temperatures
     - extracted core
     - Q
     - met
   * - trim_monotonic, smallest step between adjacent codes
     - 0 ps or more
     - 0.608 ps at ff_hot and -40 C, 0.651 to 0.721 ps at the other corners and temperatures
     - extracted core
     - Q
     - met
   * - edge_shift, sampling-edge movement over the 32 codes
     - 0.3 ps or less
     - 0.195 ps at ss_cold and 85 C, 0.073 to 0.143 ps at the other corners and temperatures
     - extracted core
     - Q
     - met
   * - trim_range_mismatch
     - 20 ps or more
     - 35.20 ps at worst (sample 5) at tt
     - extracted core
     - Q
     - met
   * - trim_step_mismatch
     - 2.5 ps or less
     - 1.351 ps at worst (sample 3) at tt
     - extracted core
     - Q
     - met
   * - trim_monotonic_mismatch
     - 0 ps or more
     - 0.522 ps at worst (sample 2) at tt
     - extracted core
     - Q
     - met
   * - edge_shift_mismatch
     - 0.3 ps or less
     - 0.118 ps at worst (sample 5) at tt
     - extracted core
     - Q
     - met
   * - core_edge_shift, the core alone with the DAC arrays as its load
     - 0.3 ps or less
     - 0.202 ps at ss_cold and 85 C, 0.066 to 0.161 ps at the other corners and temperatures
     - extracted core
     - Q
     - met
   * - skew_spur, spur at fs/2 - fin at 24 MHz after trim against injected skew up to 12 ps
     - -65 dBc or less, 5 samples at each corner
     - -80.51 dBc at worst (ss_cold, sample 5), -82.09 to -85.70 dBc at tt, -81.05 to -88.37 dBc at ff_hot
     - model, delay table from the extracted core
     - Q
     - met
   * - model_agreement, model SNDR against transistors on the 5.47 MHz record
     - 1.5 dB or less at tt
     - 0.0017 dB (model 48.62 dB with its noise off, transistors 48.62 dB)
     - model against the extracted core
     - Q
     - met
   * - sndr_24mhz_trimmed (stretch), SNDR at 24 MHz after trim
     - 46 dB or more, 5 samples at each corner
     - 49.03 dB at worst (ff_hot, sample 2)
     - model with its noise estimate
     - Q
     - met
   * - power, supply and reference of the transistors plus the routed logic
     - 1.4 mW or less at tt
     - 1.569 mW at tt (transistors 0.458 mW, routed logic 1.111 mW)
     - extracted core and routed logic
     - Q
     - not met
   * - logic_bench, failures of the self-checking bench around the model
     - 0
     - 0 in 219 words
     - logic with the model
     - Q
     - met
   * - logic_reset, outputs unknown after reset in Icarus
     - 0
     - 0 of 126 checks
     - routed logic in Icarus
     - Q
     - met
   * - flow_violations, routing and antenna violations
     - 0
     - 0
     - routed logic
     - Q
     - met
   * - flow_derate, on-chip variation derate in timing
     - 5 % or more
     - 5 %
     - routed logic
     - Q
     - met
   * - setup_slack_slow, worst setup slack at the slow corner
     - 0 ns or more
     - 0.211 ns
     - routed logic
     - Q
     - met
   * - hold_slack_slow, worst hold slack at the slow corner
     - 0 ns or more
     - 0.220 ns
     - routed logic
     - Q
     - met
   * - setup_slack_fast, worst setup slack at the fast corner
     - 0 ns or more
     - 0.686 ns
     - routed logic
     - Q
     - met
   * - hold_slack_fast, worst hold slack at the fast corner
     - 0 ns or more
     - 0.093 ns
     - routed logic
     - Q
     - met

The project adds five rows, for the bit loop, the strobe window, the model-moving fault and the first words after reset.

.. list-table::
   :header-rows: 1
   :widths: 34 14 30 10 6 6

   * - Row
     - Limit
     - Figure
     - Source
     - Run
     - Status
   * - undecided_bit, code of a conversion whose bit 4 comparison never decides
     - code 93
     - 93 at tt, ss_cold and ff_hot
     - schematic
     - Q
     - met
   * - decided_code, the same stimulus with every comparison decided
     - code 178
     - 178 at tt, ss_cold and ff_hot
     - schematic
     - Q
     - met
   * - strobe_idle, highest strobe voltage while the channel tracks
     - 0.1 V or less
     - 1.07 mV at worst (ff_hot)
     - schematic
     - Q
     - met
   * - skew_spur_tt, skew_spur at tt alone
     - -65 dBc or less
     - -83.40 dBc
     - model, delay table from the extracted core
     - Q
     - met
   * - first_words, largest code error of each channel's first word after reset from power-up
     - 3 LSB or less
     - 0.445 LSB at ss_cold, 0.411 LSB at tt, 0.431 LSB at ff_hot
     - extracted core
     - Q
     - met
   * - first_words_full_scale, the same with channel A's first sample at the top and at the bottom of a 99% sine
     - 3 LSB or less
     - 0.220 LSB at tt, ss_cold and ff_hot
     - extracted core
     - Q
     - met

The largest voltage between drain, gate and source of a core device lies above the supply. This is an open item of the design budget, not a row of the specification. In the floating domains of the bootstraps the gates, drains and sources of the NMOS devices sit up to about vin + vdd above the grounded substrate, which is above the 1.6 V that the kit's lv MOS model card sets from gate, drain and source to bulk.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure, between drain, gate and source
     - Value
     - Run
   * - largest device voltage in the trim testbench, inputs within full scale
     - 1.489 V at ff_hot and -40 C, above the 1.32 V supply and below the model's 1.5 V Vds
     - N
   * - largest device voltage at 2 Vppd, codes 0, 21 and 31
     - 1.617 V drain to source on ``xbootpa.xpgfol4`` at code 0, above the model's 1.5 V Vds
     - ``make dr7`` at ff_hot and -40 C, extracted core of 2026-12-22

Plots
-----

The plots are made by ``doc/plots.py`` from the folder of a sign-off run (``build/signoff/skewtrim`` after ``signoff run signoff/skewtrim.toml``) or the ``--out`` folder of a ``signoff sim``, with ``python3 doc/plots.py FOLDER``. It reads the ``codes`` line of the ``adc_dynamic`` log, the merged log of every trim run and the ``skewrun`` lines of every ``skew_trim`` run. ``--only spectrum,trim`` makes some of the plots. The script fails and writes no plot when an input of a plot asked for is missing or a line cannot be read.

.. figure:: spectrum_5mhz.png

   Output spectrum of the 64-sample record at 5.47 MHz, in dB against a full-scale sine. Bench ``adc_dynamic`` at tt, extracted core, from the run folder of ``signoff sim signoff/skewtrim.toml adc_dynamic --corner tt --samples 0`` on commit 30adbdc, whose circuits are those of run H.

.. figure:: trim_delay.png

   Tracking delay of each channel against its trim code. Bench ``trim`` at tt and 27 C only, extracted core, from the run folder of ``signoff sim signoff/skewtrim.toml trim --corner tt --samples 0 --at temp=27`` on commit 30adbdc, whose circuits are those of run H. A plot made from a sign-off run draws every corner and temperature, and the mismatch samples in grey.

The plot of the spur at fs/2 - fin against injected skew, before and after trim (``skew_spur.png``), is not made yet, because no ``skew_trim`` run has been recorded.
