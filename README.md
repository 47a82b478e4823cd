# skewtrim: two-way time-interleaved 8-bit SAR ADC with input-path skew trim

This is a 50 MS/s, 8-bit, two-way time-interleaved SAR ADC on IHP SG13G2 whose sampling skew is trimmed in the input path rather than in the clock. Each channel samples on the bottom plates of a differential binary-weighted capacitor DAC. The top-plate switch to common mode opens first and sets the sampling instant. The bootstrapped input switch of each side drives nine resistor-set branches, one per DAC capacitor, and five auxiliary branches on the capacitors of bits 7 to 3. Each auxiliary branch has its own small bootstrap, which tracks the input at every code, and one bit of the channel's 5-bit trim code sets a latch inside that bootstrap's floating domain. With the bit set the aux gate rides on the boost node and the branch conducts, and with the bit clear it rides on the bottom plate and the switch is off at zero gate-source voltage, so the input sees nearly the same load at every code. An enabled branch lowers the tracking RC of its capacitor, so the held input is less delayed, while the sampling clock and its edge stay untouched.

Channels A and B each convert at 25 MS/s from the 250 MHz clock, B half a channel period (20 ns) behind A. A conversion takes ten clock cycles. Cycles 0 to 7 resolve one bit each, MSB first, and cycles 8 and 9 track. The comparator decision goes straight into a bit-cell array that stores the bit and raises the next trial. The SystemVerilog logic only moves a one-hot pointer a cycle ahead, sets the track and convert windows on falling edges, and reads the word. The phase generator retimes the sampling edge and the strobe window to the rising clock edge, so neither depends on logic delay.

## Block diagram

```
 vinp,vinn ──50 Ω──┬─────────────── core ────────────────┐   vref 0.8 V  vcm 0.6 V
                   │ bootswitch x4 (A/B, P/N), aux trim   │
                   │ topswitch x2 (A/B)                   │
                   └──┬ b[8:0] x4 ───────┬ topp/topn x2 ──┘
           ┌──────────┴───────┐   ┌──────┴──────┐   ┌──────────┐
           │ cdac x4          │◄──┤ comparator  ├──►│ srlatch  │  channel x2
           │ bitcells x2      │   └──────▲──────┘   └──────────┘
           └──────▲───────────┘          │ strobe
                  │ sel, rst, en         │
 clk 250 MHz ──► phasegen ── smp, trk, en, strobe (A, B) ◄── win ── sar_ctrl (SystemVerilog)
                   clk_logic ──────────────────────────────────────► aux, sel, rst, data[7:0], valid, channel
```

## Results

Run Q is the clean-clone `.ci/run` of commit 70d2eba (2026-12-25, empty HOME, 8 cores): 69.1 minutes and 486 CPU-minutes (`/usr/bin/time`), exit status 0. `signoff/core.toml` ended `SIGNOFF PASS`, and `signoff/skewtrim.toml` ended `SIGNOFF OPEN`: `power` failed under its pending row, the other 27 rows passed, and its three faults were caught. Every figure in the table below is from run Q.

The trim rows come from the operating condition: channel A tracking while channel B converts at the corners, and each channel in turn while the other converts in the mismatch samples, since a comparison with both channels tracking at once did not fit the edge and smallest-step rows' margins. The trim and `core_edge` benches track for one clock cycle from a charged operating point, while the converter tracks for two (cycles 8 and 9), so the trim and edge figures are those of one cycle of tracking. The delay table of `skew_trim` tracks both channels at once, which that comparison allows for the skew search (`doc/simulator_settings.rst`, Both channels at once). At a corner the two channels are one drawing mirrored: in the delay table at tt with each channel in turn, channel B read within 0.01 ps of channel A at all seven codes (2026-12-22). The converter, trim and `core_edge` benches simulate the extracted core with its parallel fingers merged (`doc/simulator_settings.rst`, Fingers merged). The arrays, comparator, bit cells, latches and phase generator are their schematics in every bench.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| sndr_5mhz | 42 dB or more | 48.62 dB | tt | extracted core, logic in Icarus |
| model_agreement | 1.5 dB or less | 0.0017 dB (model 48.62 dB with its noise off, 48.52 dB with it on); run P read 2.02 dB before the model's delay table came from the operating condition | tt | model against the record above, parameters from its own block runs |
| static_codes | 3 LSB or less | 0.646 (tt), 0.483 (ss_cold), 0.569 (ff_hot) LSB | 3 corners | extracted core |
| static_codes_mismatch | 3 LSB or less | 1.411 LSB worst (sample 2); 1.236, 0.644, 1.177 and 1.235 LSB in samples 1, 3, 4 and 5 | tt, 5 samples | extracted core |
| first_words (project row) | 3 LSB or less | 0.445 (ss_cold), 0.411 (tt), 0.431 (ff_hot) LSB; 0.411 to 0.687 LSB in the samples | 3 corners | extracted core, each channel's first word after reset in the static record |
| first_words_full_scale (project row) | 3 LSB or less | 0.220 LSB at tt, ss_cold and ff_hot (A's first words 254 and 1, B's 252 and 3, each its ideal code) | 3 corners | extracted core, each channel's first word after reset with channel A's first sample at the top and at the bottom of a 99% sine |
| trim_range | 20 ps or more | 26.62 ps worst (ff_hot, -40 C); 26.64 (ff_hot, 85 C), 35.43 to 35.70 (tt), 49.46 to 51.75 (ss_cold) | 3 corners x -40 and 85 C | extracted core, channel A while B converts |
| trim_step | 2.5 ps or less | 2.165 ps worst (ss_cold, -40 C); 2.014 (ss_cold, 85 C), 0.927 to 1.336 elsewhere | 3 corners x 2 temperatures | extracted core, channel A while B converts |
| trim_monotonic | 0 ps or more | 0.608 ps worst (ff_hot, -40 C); 0.651 to 0.721 elsewhere | 3 corners x 2 temperatures | extracted core, channel A while B converts |
| edge_shift | 0.3 ps or less | 0.195 ps worst (ss_cold, 85 C); 0.073 to 0.143 elsewhere | 3 corners x 2 temperatures | extracted core, channel A while B converts |
| trim_range_mismatch | 20 ps or more | 35.20 ps worst (sample 5) | tt, 5 samples | extracted core, each channel in turn |
| trim_step_mismatch | 2.5 ps or less | 1.351 ps worst (sample 3) | tt, 5 samples | extracted core, each channel in turn |
| trim_monotonic_mismatch | 0 ps or more | 0.522 ps worst (sample 2) | tt, 5 samples | extracted core, each channel in turn |
| edge_shift_mismatch | 0.3 ps or less | 0.118 ps worst (sample 5) | tt, 5 samples | extracted core, each channel in turn |
| core_edge_shift (`signoff/core.toml`) | 0.3 ps or less | 0.202 ps worst (ss_cold, 85 C); 0.066 to 0.161 elsewhere | 3 corners x 2 temperatures | extracted core (fingers merged), channel A while B converts |
| skew_spur | -65 dBc or less | -80.51 dBc worst (ss_cold sample 5); -82.09 to -85.70 at tt, -81.05 to -88.37 at ff_hot | 3 corners x 5 samples | model, delay table from the extracted core with both channels at once |
| skew_spur_tt (project row) | -65 dBc or less | -83.40 dBc | tt | model, as above |
| sndr_24mhz_trimmed (stretch) | 46 dB or more | 49.03 dB worst (ff_hot sample 2) | 3 corners x 5 samples | model with its noise estimate |
| power | 1.4 mW or less | 1.569 mW (transistors 0.458, routed logic 1.111), not met (pending) | tt | extracted core, routed logic's report |
| logic_bench | 0 failures | 0 (219 words, trim pins toggled near the sampling edges on 20 and 17 words) | once | model around the logic in Icarus |
| logic_reset | 0 unknown outputs | 0 of 126 checks | once | routed netlist in Icarus |
| flow_violations, flow_derate | 0, 5% | 0, 5% | once | stock OpenROAD flow of `sar_ctrl` |
| setup and hold slack | 0 ns or more | setup 0.211 / 0.686 ns, hold 0.220 / 0.093 ns (slow / fast) | once | routed logic, 5% derate |
| undecided_bit, decided_code | code 93, code 178 | 93 and 178 at all three corners | 3 corners | schematic (`benches/blocks/bitcells_loop.sp`) |
| strobe_idle | 0.1 V or less | 1.07 mV worst (ff_hot); 0.72 (ss_cold) and 0.91 mV (tt) | 3 corners | schematic (`benches/blocks/phasegen_timing.sp`) |

The planted faults were all caught: the bit-cell fault by `decided_code`, the model-moving circuit fault (channel B's sampling edge slowed in the phase generator) by `skew_spur_tt`, the logic fault by `logic_bench`, and the layout fault of the core by LVS.

Figures outside the rows, with their budgets from the plan and the design review:

| Figure | Budget | Runs N and P | Source |
|---|---|---|---|
| `input_lag_shift_ps` of the trim bench | 0.1 ps | 0.366 and 1.174 ps (ff_hot, -40 and 85 C), 0.586 and 0.435 (ss_cold), 0.188 and 0.139 (tt); 0.091 to 0.132 in the samples; not met (pending) | extracted core, operating condition |
| largest DAC residue at a strobe | 0.25 LSB | 0.151 LSB (ss_cold, bit 7 strobe), 0.052 (tt), 0.061 (ff_hot), 0.048 to 0.056 in the samples | extracted core |
| lowest top plate | 0 V or more | 64.6 mV (ss_cold), 68.5 (tt), 88.3 (ff_hot), 66.2 or more in the samples | extracted core |
| channel offsets A / B | 6 mV (3 sigma) | +0.78 / +0.78 mV (tt), 0.00 / 0.00 (ss_cold), 0.00 / +0.78 (ff_hot), up to +5.47 mV (A, sample 2) | extracted core |
| largest device voltage between drain, gate and source on the trim bench | 1.5 V | 1.489 V (ff_hot, -40 C) | extracted core |
| largest device voltage to bulk on the trim bench (`device_bulk_v_max`) | 1.6 V, the kit's lv MOS model card | 2.186 V drain to bulk on `xbootpa.xpgfol3` (ff_hot, -40 C), 1.733 V or more at every corner and temperature, not met (pending) | extracted core |
| `make dr7` worst MOS between drain, gate and source at 2 Vppd | 1.5 V | 1.617 V on `xbootpa.xpgfol4` (2026-12-22), not met (pending) | extracted core |

The DAC residue at ss_cold read 0.572 LSB in run K, since at ss_cold `en` rises about 1.0 ns after the clock edge and leaves the drivers 1.3 ns before the first strobe. The rail-side driver devices of bits 7 to 3 are now twice as wide, and it reads 0.151 LSB (`doc/failures.rst`, DAC residue at ss_cold after the later enable).

## Commands

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT`, KLayout (which runs the kit's PCells for the core layout), Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (default `/opt/orfs/flow`), OpenSTA (`sta`), Python 3 with NumPy and matplotlib (for the datasheet plots), and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

```
make setup     # checks the tools, installs pytest, NumPy and matplotlib if missing, builds the logic, its routed netlist and the core layout
make test      # measurement tests, logic testbench, then signoff/skewtrim.toml and signoff/core.toml side by side
```

The main job alone, the converter at tt printing its 64 codes and its SNDR, is `make converter`. A single bench at one corner runs with `signoff sim signoff/skewtrim.toml BENCH --corner tt --samples 0`.

## Benches

| Bench | Kind | What it measures | Runs in CI |
|---|---|---|---|
| `adc_static` | command (`benches/converter.py static`) | 32 interleaved samples of a 3.125 MHz sine (two periods) at 99% of full scale: largest code error against the ideal code at each sampling instant, lowest top-plate voltage, largest DAC residue at a strobe; from the same run, the largest code error of each channel's first word after reset from power-up (`first_word_error_lsb`, project row `first_words`) | 3 corners + 5 mismatch samples |
| `adc_first` | command (`benches/converter.py first`) | the converter from power-up twice, with a 1.5625 MHz sine at 99% of full scale whose top, and then whose bottom, lies on channel A's first sampling instant; each run stops after channel B's first word: largest code error of each channel's first word (`first_word_error_lsb`, project row `first_words_full_scale`) | 3 corners |
| `adc_dynamic` | command (`benches/converter.py dynamic`) | 64-sample coherent sine at 7/64 x 50 MHz, SNDR; beside it, in one process, the seven-code delay table of the trim deck with each channel in turn while the other converts, the noise deck, and the two dc runs of each channel's conversion gain and offset (`conversion_gain_a`, `conversion_offset_a_mv` and B's), and then the model on the same record and trim codes with its noise off (`model_delta_db`) and on (`model_sndr_noise_db`) | tt |
| `power` | command (`benches/converter.py power`) | supply and reference power over four conversions per channel, plus the routed logic's power from the flow's report (`total_mw`) | tt |
| `skew_trim` | command (`benches/skew_trim.py run`) | the trim deck at codes 0, 1, 2, 4, 8, 16 and 31 with both channels tracking at once (gain run, code 0 both ways, six codes rising, dealt between two processes; the comparison with the operating condition that allows it is in `doc/simulator_settings.rst`, Both channels at once), the delay table of all 32 codes from the bit weights, `.noise` of the comparator and the sampled kT/C as a noise estimate, then the real-number model (`model/`) in Icarus for injected skew of -12 to 12 ps in 1 ps steps on top of the measured skew, equal gain and offset, the best code pair from the table: worst image at fs/2 - fin for a 24.01 MHz input on 4096 samples with the noise off (`spur_dbc`), and the worst SNDR with the noise on (`sndr_db`) | 3 corners x 5 samples, and tt (project row `skew_spur_tt`) |
| `flow`, `logic_reset`, `logic_bench` | command, no corners (`benches/flow.py`, `benches/logic_reset.py`, `benches/logic_bench.py`) | routing and antenna violations, derate and setup and hold slack at the slow and fast Liberty corners from the reports of `make flow`; unknown outputs of the routed netlist after reset in Icarus; failures of the self-checking bench of `sar_ctrl` inside the model (words against ideal codes, channel order, word rate, reset, trim pins toggled near the sampling edges) | once |
| `trim` | command (`benches/trim_delay.py run`, deck `benches/trim.sp`) | core, DAC arrays and phase generator from the bench clock through 50 ohm, supply through 0.5 ohm, one channel tracking for one clock cycle while the other converts (channel A at the corners, each channel in turn in the samples): held values of a rising ramp at each of the 32 codes and a falling ramp at code 0, read from 2.2 ns after the sampling instant, trim range, largest and smallest step, sampling edge at the top-switch gate against the clock edge (on a 10 ps grid of forced time points through the edge chain), spread of the input's lag behind the source over the codes (`input_lag_shift_ps`), largest device voltage; gear, reltol 1e-3 and trtol 1, chosen against a reltol 1e-5 reference (`doc/simulator_settings.rst`) | 3 corners at -40 and 85 C + 5 mismatch samples |
| `bitcells_loop` | deck (`benches/blocks/bitcells_loop.sp`) | bit-cell array with an undecided comparison and with every comparison decided | 3 corners |
| `phasegen_timing` | deck (`benches/blocks/phasegen_timing.sp`) | highest strobe voltage while a channel tracks | 3 corners |
| `core_edge` (configuration `core`) | command (`benches/core_edge.py run`, deck `benches/core_edge.sp`) | extracted core alone with the four DAC arrays as load and the phase generator driving it, inputs held at mid-scale, channel A tracking for one clock cycle while B converts: sampling edge of channel A's top-switch gate at all 32 trim codes, largest spread | 3 corners at -40 and 85 C |

The converter, trim and `core_edge` benches include the netlist that signoff hands over with the extracted core's parallel fingers merged, one instance with `m` set to the finger count for the fingers of each transistor (`benches/fingers.py`, 728 instances into 462), which solves the same equations with 25% less CPU time on a trim run and about a third less on a `core_edge` run; the comparisons with the fingers apart are in `doc/simulator_settings.rst` (Fingers merged, and `core_edge` with the fingers merged). `core_edge` is a command (`benches/core_edge.py run`) that writes `benches/core_edge.sp` with the corner's header and the merged netlist and runs it.

The whole-converter benches hold both trim codes at 16 and run the logic in Icarus through ngspice's d_cosim. The bridges carry the clock-to-output delays and slews of the synthesised netlist at each corner's Liberty (`synth/bridges.py`). They run at gear with `trtol` 7, which d_cosim would otherwise lower to 1. The static record runs at `reltol` 3e-4 with `rshunt` 1e12 (1 Tohm from every node to ground, without which mismatch sample 1 stopped at 47 ns), a setting that kept every code and held the code error, residue and top plate within their bars against a reltol 1e-5 reference at ss_cold, ff_hot and mismatch sample 1, while 1e-3 moved codes (`doc/simulator_settings.rst`, Static record against a converged reference). The dynamic and power records run at 1e-3, which held their figures against gear at 1e-4 (same page, Converter benches against a tighter reference). The two short runs of `adc_first` keep the configuration's reltol of 1e-4. The supply, reference and common mode ramp up from 1 to 11 ns and reset is released at 20 ns. The first conversion of each channel tracks with the reset value of its trim code, so a record starts with channel A's second conversion (76.7 ns at tt) and the run ends two words after the record.

`make converter` runs the 64-sample record as three ngspice runs at once (`PIECES=3` by default, `make converter PIECES=1` for one run). Each piece has its own folder under the run folder, its own start-up, and 22, 22 or 20 samples. The input phase of each piece is set so that its samples fall on the same instants of the same sine as in the whole record, and the codes are joined in order before the SNDR is computed. Inside `signoff run` the bench stays one run, because signoff already gives every core a run. Note that `make converter` exits with status 1 while the model is missing, since `signoff sim` then reports the `model_agreement` row as not measured.

The trim bench holds the converting channel's track window low and its convert window high, so its DAC drivers stay on and its input switches open, as in the converter, and the 50 ohm source sees the tracking channel alone. At the corners it runs channel A as two ngspice processes at once, each taking every other ramp run, and in a mismatch sample one process a channel. The delay table of `skew_trim` tracks both channels at once (`tracking` 3) in two processes. Every process repeats its gain run, and the merge fails unless the parts of one channel echo the same gain, mode, grid and ramp start. `signoff sim ... --at tracking=2` runs channel B at a corner, 3 both channels at once and 4 each channel in turn. The measurement fails when a sampling edge lies within 30 ps of either end of the time-point grid, or comes less than 1 ns after the input ramp starts, since the tracking network needs that long to reach its ramp lag. With `--schematic` the probes take the schematic's hierarchical names, read from the netlist that signoff hands over.

Block testbenches used while designing are in `benches/blocks/` and are run by hand with ngspice.

The model (`model/skewtrim_model.sv`) holds each channel's input as gain x vin(t + skew - delay(code)) + offset, with a second-order expansion of the input about the clock edge, adds the sampled kT/C noise and the comparator noise when its noise is on, and converts it with the complementary transfer of the P and N arrays, driven by the project's own `sar_ctrl` through its windows, pointers and bits. Its parameters come from a text file that the calling bench writes from its block runs at the same corner and sample. The noise is an estimate: ngspice gives no noise in a transient and has no periodic noise analysis, so the comparator's share is taken from `.noise` of the comparator with its drains held at their mean level over the integration window, its pair's drain-current noise referred to the input and integrated over that window (`benches/blocks/comparator_noise.sp`, run with the sparse solver, since KLU breaks `.noise`). At tt the estimate is 409 uV rms from the comparator and 146 uV from kT/C at the input, 434 uV in all (skew_trim at tt, 2026-12-22). The kT/C share leaves out the extracted top-switch parasitics of the top plates and the estimate leaves out the latch's own noise. In `adc_dynamic` the model's delay table comes from the trim deck with each channel tracking in turn while the other converts, as in operation, since the record depends on the sampling instant itself: with both channels tracking, the second channel's DACs on the source add about 45 ps to every code at tt. Each channel's conversion gain and offset come from two runs of the converter with a dc input at -80.5 and +80.5 LSB, each stopping after both channels' first words. A word's held input is read from the top plates before the strobes of its last two decisions, whose trials lie one LSB apart, so the two readings give the top-plate gain that the conversion meets and the last one the held input, and the line through the two levels gives each channel's gain and offset. The comparator threshold in that reading is the noise deck's, which is the channel's own comparator only in a run without mismatch, as in `adc_dynamic`. `skew_trim` keeps the delay table of both channels at once, which cancels in the skew search, and sets both channels' gain to 1 and their offset to the noise deck's comparator threshold divided by the top-plate gain, equal as the specification asks, so its figures depend on neither. It runs no dc runs, so in a mismatch sample no channel's own gain and offset is measured (pending `review:model_gain_offset`). The seven-code delay table of `skew_trim` was checked against all 32 codes of the trim bench at tt and 27 C (`python3 benches/skew_trim.py check TRIM_RUN TABLE_RUN` on the runs of 2026-12-22 of commit 30adbdc's circuits): the table differs by 0.171 ps at most, at code 31, in both channels.

The logic goes through the kit's stock OpenROAD flow in the build (`make flow`, `synth/flow.sh`, 71 s and 85 CPU-seconds in run J), with the slow and fast Liberty corners, then is timed at each corner alone in OpenSTA with the routed netlist and its parasitics and a 5% derate, and its power at tt is read with activity from a gate-level Icarus run of the routed netlist converting at 250 MHz. OpenSTA 3.1.0 adds an input pin's internal-power group that has no `when` condition on top of the pin's conditional groups, where Liberty uses it only for the states that no condition covers, so the power is read from a copy of the typical Liberty in which that group is given the complement of the other conditions (`synth/power_liberty.py`). Read this way the routed logic takes 1.111 mW at tt, so the converter reads 1.569 mW against the specification's 1.4 mW (run Q, pending). A clock-gated netlist took 0.720 mW but stopped the dynamic record of run J in ngspice and was taken back (`doc/failures.rst`).

The core (`circuits/core.spice` with its bootswitch, auxenable and topswitch) is a drawn cell in both configurations. `make gds` draws it, signoff checks it by DRC and LVS, and every converter, trim and core bench simulates its extracted netlist (capacitance only). The arrays, the comparator and the phase generator stay schematic, and the route from the core's ports to the arrays is an estimated load in `cdac`. All benches use ngspice's KLU solver. On a trim transient of the extracted core (code 5 at ss_cold and 85 C) it cut the time from 44.5 to 22.7 CPU-seconds and moved the held value by 0.1 uV and the edge by less than 1 fs (`doc/simulator_settings.rst`). The layout is described in `doc/layout.rst`.

The planted layout fault `tests/faults/layout_missing_via.patch` leaves out one via of the aux enable's bit 4 output, and LVS of the core refuses it.

The planted fault `tests/faults/bit6_clear_wrong_latch.patch` wires the clear switch of bit 6 to the latch of bit 5. signoff applies it to a copy and reruns `decided_code` (`bitcells_loop`) at every corner, which then reads 242 instead of 178.

The planted fault `tests/faults/phasegen_slow_edge_b.patch` enters the four unit pull-ups that drive channel B's sampling edge in the phase generator at 0.2 um in place of 2 um. Channel B then samples about 120 ps late, beyond what the code-pair search can trim, so the skew_trim row at tt (`skew_spur_tt`, one run) fails: a `signoff sim` of that bench on a patched copy of the project read a mismatch skew of 120.67 ps and a spur of -42.04 dBc after trim, against -83.46 dBc without the fault (2026-12-22, extracted core).

The planted logic fault `tests/faults/aux_load_while_tracking.patch` loads channel A's aux enables in cycle 9, while the channel tracks, in place of cycle 1. `logic_bench` on a patched copy read 22 failures.

### Make targets outside CI

| Target | What it runs | Result |
|---|---|---|
| `make crossed` | each block's shortest testbench at six crossed corners (`benches/crossed.py`) | `doc/crossed_corners.rst`: every figure within its budget since the top-plate switches were widened (46.9 ohm at ss, 1.08 V, -40 C with bcs capacitors, schematic, circuits of commit c85fa28); the trim bench, run by hand at the three crossings its rows do not cover, meets every trim row and reads 1.450 V on a return-driver device at ff, 1.32 V, 85 C with wcs passives (circuits of commit 34f76e0) |
| `make dr1` | converter at tt with a 2.0 Vppd sine, 16 words (`benches/review.toml`, bench `overrange`) | on the extracted core of commit 30adbdc at reltol 1e-4, every word beyond full scale reads 0 or 255 (`fold_back_codes` 0) and the lowest top plate of the record is -14.3 mV; on the schematic of commit 6c1e36b the plates stayed above ground up to 1.08 times full scale (`doc/review_runs.rst`) |
| `make dr9` | converter at tt with the trim pins toggled between codes 15 and 16 within 0.5 ns of the sampling edges, against fixed-code runs (bench `trim_toggle`) | on the extracted core of commit 30adbdc, no word disturbed, 9 words switched aux code, none at a stray code (`doc/review_runs.rst`) |
| `make dr7` | trim bench at ff_hot and -40 C with inputs at 2 Vppd, channel A tracking while B converts, codes 0, 21 and 31: worst device and worst MOS of each code, the worst terminal pair of every aux device, and per aux the turn-off times of `hold`, `trkb`, the bottom plate, the aux gate and the main gate against `en` | on the extracted core of 2026-12-22, worst MOS 1.617 V (`xbootpa.xpgfol4` drain to source, code 0) and 1.546 V (`xbootpa.xkick3` drain to gate, code 21), above the model's 1.5 V (pending); every aux switch off at least 80.6 ps before `en`, a bottom plate at ground up to 247 ps after the main gate. The first drawn core read 1.588 V (commit 3d3e0b4) |
| `make dr5` | trim with 30 seeds at tt, mean, spread and lowest value of the carries into bits 2 to 4 | lowest carry 1.082 ps (3 to 4), largest sigma 0.123 ps (15 to 16), over all 30 seeds (`doc/review_runs.rst`, schematic, commit e601eae); 1.112 and 0.118 ps before the enables were shared (commit 6c1e36b); not rerun on the aux bootstraps that track at every code |
| `make comparator_seeds` | floating-input comparator testbench over seeds 1 to 16 (`SEEDS=N` for more) | 2.57 mV rms against the 2 mV budget (schematic; pending) |
| `make converter` | the 64-sample record at tt in three pieces | codes and SNDR equal to the whole record on the circuits of commit 3aed4ad (run P1 in `doc/simulator_settings.rst`); on commit 3f14151, 50.04 dB in 22.5 minutes in a fresh clone, against 49.98 dB for the whole record in run D, so some codes now differ between the pieced and whole records |

### Run time

CPU minutes of each run in run Q were read from `/proc` every 5 s for every process under the clone, and the whole run from `/usr/bin/time`: 69.1 minutes and 486 CPU-minutes on 8 cores. A process that lived less than 5 s is not in the table.

| Bench or phase | Runs | CPU-min a run | CPU-min in all | Minutes from the start of the run |
|---|---|---|---|---|
| adc_static (reltol 3e-4, `rshunt`) | 8 (3 corners + 5 samples at tt), all started at once | 22.2 to 22.8 | 180.8 | 3.3 to 36.2 |
| adc_dynamic, with its delay table (each channel in turn), noise deck, dc runs and model | 1 (tt) | 37.4 | 37.4 | 3.3 to 49.0 |
| trim, corners (channel A while B converts, 33 ramp runs and the gain run in two processes) | 6 (3 corners x 2 temperatures) | 9.0 to 9.4 | 54.8 | 34.5 to 44.9 |
| trim, samples (each channel in turn, one process a channel) | 5 | 16.7 to 17.6 | 85.3 | 35.9 to 61.6 |
| skew_trim (delay table with both channels at once in two processes, noise deck, model) | 16 (3 corners x 5 samples, and tt) | 2.2 to 2.7 with the model runs | 39.4 | 44.9 to 61.5 |
| power | 1 (tt) | 4.6 | 4.6 | 56.5 to 63.1 |
| bitcells_loop, phasegen_timing | 6 | 0.2 to 0.4 | 2.0 | 57.0 to 59.7 |
| adc_first | 3 (3 corners) | 6.1 to 7.2 | 19.6 | 59.3 to 67.2 |
| faults of the converter configuration | 3 (bit-cell fault at 3 corners, model-moving fault on skew_trim at tt, logic fault) | | 3.6 | 67.4 to 68.6 |
| core_edge (configuration `core`, fingers merged) | 6 | 5.2 to 6.6 | 35.9 | 3.3 to 29.7 |
| DRC, LVS, extraction and the layout fault of the core | 1 | | 0.5 | 3.2 to 29.9 |
| build with the flow, tests, logic benches and signoff itself | | | 6.3 | whole run |
| Total | | | 470 read from `/proc` | 486 from `/usr/bin/time` |

Run Q is within the plan's 90 minutes and about 660 CPU-minutes. In `adc_dynamic` the block runs beside the record (the delay table with each channel in turn, the noise deck and the two dc runs) ended 7.6 minutes after its start in a hand run of 2026-12-25, and the record after 26.5 minutes, so they add CPU time but no wall time; the bench took 29.8 CPU-minutes in run N with the table of both channels at once and no dc runs. Run P, the clean-clone run of commit d64db2b on a machine that ran the same runs 1.8 times slower, took 114.1 minutes and 799 CPU-minutes with exit status 2, and run N, of commit 98b2f8d, 60.3 minutes and 443 CPU-minutes. The last 20 minutes of run Q are the trim samples, `skew_trim`, `power`, `adc_first` and the faults, each started when a worker came free.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vinp, vinn | input | 0.6 V common mode, 1.6 Vppd full scale | analog input, driven through 50 Ω per side |
| vref | input | 0.8 V | DAC reference through 5 Ω, decoupled on chip by 21.6 pF |
| vcm | input | 0.6 V | top-plate common mode through 5 Ω, decoupled by 10.8 pF |
| clk | input | CMOS | 250 MHz clock |
| rst_n | input | CMOS | asynchronous reset, synchronised inside |
| trim_a[4:0], trim_b[4:0] | input | CMOS, static | skew trim codes; code 0 gives the longest tracking delay |
| data[7:0], valid, channel | output | CMOS | one word every 20 ns, channel 0 for A and 1 for B |
| vdd, vss | supply | 1.08 to 1.32 V | one supply for analog and logic |

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file: the leaf blocks listed in signoff, `core`, `channel`, `skewtrim_adc`, and the d_cosim wrapper of the logic |
| `rtl/`, `synth/` | `sar_ctrl` in SystemVerilog, its Yosys script, the bridge-delay extraction, and the OpenROAD flow (`flow.sh` with its configuration, constraints, timing, power and activity scripts) |
| `model/` | the real-number model of the converter (`skewtrim_model.sv`, which holds the project's own `sar_ctrl`) and the testbench that records its words (`skewtrim_record.sv`) |
| `benches/` | the sign-off benches, the measurement code, the crossed-corner runner (`crossed.py`) and the design review's configuration (`review.toml`), kept out of `signoff/` because CI runs every configuration there whole |
| `tests/` | pytest tests of the measurement code, the logic testbench, the test inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet (`datasheet.rst`) with its plots and their generator (`plots.py`, `make plots`), the core layout (`layout.rst`), the design review table, the record of design failures, the crossed-corner runs, the design review's make targets, and the simulator settings and run records (`simulator_settings.rst`) |
| `layout/` | `core.py`, the script that draws the sampling core with the kit's PCells, and `plot.py`, which draws `doc/core_layout.png` |
| `signoff/` | the two configurations (`skewtrim.toml` for the converter, `core.toml` for the drawn core), their locked limits and the pending list |
