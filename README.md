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

Run J, the clean-clone `.ci/run` of commit f5a07c0 (2026-12-22, empty HOME), took 73.7 minutes and 533.6 CPU-minutes (`/usr/bin/time`) on 8 cores and ended with exit status 2. `signoff/core.toml` ended `SIGNOFF PASS`. `signoff/skewtrim.toml` ended `SIGNOFF FAIL`, because its clock-gated logic netlist stopped the dynamic record with timestep too small at 1.163 us, so `sndr_5mhz` and `model_agreement` gave no value. Every other failure stood in `signoff/pending`, and the skew_trim, flow, logic and fault checks passed. The gating was taken back after run J (power pending at about 1.52 mW), and the commit that does so was not run through `.ci/run` again. The tables below still give run H.

| Row (run J, commit f5a07c0) | Limit | Figure | Source |
|---|---|---|---|
| skew_spur | -65 dBc or less | -81.07 dBc worst (ff_hot sample 2), 15 samples at 3 corners | model, delays from the extracted core |
| skew_spur_tt (project row) | -65 dBc or less | -83.46 dBc at tt | model |
| sndr_24mhz_trimmed (stretch) | 46 dB or more | 49.03 dB worst (ff_hot sample 2) | model |
| power | 1.4 mW or less | 1.153 mW with the clock-gated logic of run J (0.433 transistors, 0.720 logic); about 1.52 mW with the logic of the final commit (pending) | extracted core, routed logic |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | model with the logic, routed netlist in Icarus |
| flow rows | 0 violations, 5% derate, slack 0 or more | 0, 5%, setup 0.166 / 0.880 ns and hold 0.219 / 0.075 ns at slow / fast | routed logic of run J |
| sndr_5mhz, model_agreement | | no value in run J (see above); 50.07 dB in run H, model_delta_db 0.058 dB on a saved tt record | extracted core, model |

The logic and flow figures of run J are those of the clock-gated netlist, which the final commit does not hold.

Every figure of run H below comes from the extracted layout of the sampling core (capacitance only), with the arrays, comparator, bit cells, latches and phase generator from the schematic, and run G is the same on the schematic before the core was drawn. Rows and limits are those of the specification, whose locked copies are `signoff/skewtrim.limits.toml` and `signoff/core.limits.toml`. Open rows stand in `signoff/pending`.

Run H is the whole `.ci/run` of 2026-12-22 in a clean clone of commit 9caa4ca with an empty HOME, which ran `signoff/skewtrim.toml` and `signoff/core.toml` side by side. It took 75.9 minutes and 504 CPU-minutes on 8 cores. `signoff/core.toml` ended `SIGNOFF PASS`. `signoff/skewtrim.toml` failed only because `trim_range_mismatch` passed under its pending row, which was removed before run I. Run I, the clean-clone `.ci/run` of commit 2e5ea5f, ended with exit status 0 after 78.7 minutes and 537 CPU-minutes: `SIGNOFF OPEN` for the converter, with every failure in `signoff/pending`, and `SIGNOFF PASS` for the core. Its runs are those of run H, each about 7% slower on the machine. Run G is the clean-clone run of commit e61543b on the schematic (52.3 minutes).

| Row | Limit | Run H, extracted core | Run G, schematic | Where |
|---|---|---|---|---|
| sndr_5mhz | 42 dB or more at tt | 50.07 dB | 50.07 dB | tt |
| static_codes | 3 LSB or less | 0.653 (tt), 0.543 (ss_cold), 0.681 (ff_hot) LSB | 0.640, 0.521, 0.581 LSB | 3 corners |
| static_codes_mismatch | 3 LSB or less | 1.784 LSB worst of 5 samples (0.880, 0.878, 1.784, 0.866, 1.680) | 1.269 LSB | tt |
| trim_range | 20 ps or more | 17.24 ps (ff_hot, -40 C) and 18.14 ps (ff_hot, 85 C), not met (pending); 24.38 to 37.55 ps elsewhere | 29.98 ps worst | 3 corners x 2 temperatures |
| trim_step | 2.5 ps or less | 5.40 to 6.21 ps, not met (pending) | 1.922 ps worst | 3 corners x 2 temperatures |
| trim_monotonic | 0 ps or more | -1.42 to -0.39 ps, not met (pending) | 0.646 ps worst | 3 corners x 2 temperatures |
| edge_shift | 0.3 ps or less | 0.129 ps worst (ss_cold, 85 C), 0.020 to 0.072 ps elsewhere | 0.118 ps | 3 corners x 2 temperatures |
| trim_range_mismatch | 20 ps or more | 24.15 ps worst of 5 samples | 36.50 ps | tt |
| trim_step_mismatch | 2.5 ps or less | 5.78 ps worst of 5 samples, not met (pending) | 1.602 ps | tt |
| trim_monotonic_mismatch | 0 ps or more | -1.13 ps worst of 5 samples, not met (pending) | 1.042 ps | tt |
| edge_shift_mismatch | 0.3 ps or less | 0.113 ps worst of 5 samples | 0.080 ps | tt |
| core_edge_shift (`signoff/core.toml`) | 0.3 ps or less | 0.087 ps worst (ss_cold, 85 C), 0.020 to 0.079 ps elsewhere; DRC, LVS and the layout fault pass | | 3 corners x 2 temperatures |
| power | 1.4 mW or less at tt | transistors 0.433 mW (supply 0.391, reference 0.043); routed logic not built (pending) | 0.363 mW | tt |
| skew_spur, model_agreement, sndr_24mhz_trimmed (stretch) | | not measured, the model is not built (pending) | | |
| logic_bench, logic_reset, flow rows | | not measured, not built (pending) | | |

The trim rows fail on the extracted core because each enabled aux bootstrap loads the input through about 25 fF of its own wiring, which costs every trim bit 1.3 ps at ss_cold and 85 C and 2.2 ps at ff_hot and -40 C (design review LY4). Bit 0 then has a negative weight and the carries into bits 2 to 4 exceed 2.5 ps. Attempts and the analysis are in `doc/failures.rst`. The trim figures of run G hold within the bars of the setting comparison against a reltol 1e-5 reference (`doc/simulator_settings.rst`).

The project's own rows, for the review cases of the bit loop and the strobe window, read the same in runs H and G, since their blocks are not in the core:

| Row | Limit | Figure | Source, run |
|---|---|---|---|
| undecided_bit | code 93 | 93 at tt, ss_cold and ff_hot | schematic, run H (`benches/blocks/bitcells_loop.sp`) |
| decided_code | code 178 | 178 at all three corners | schematic, run H |
| strobe_idle | 0.1 V or less | 1.1 mV worst | schematic, run H (`benches/blocks/phasegen_timing.sp`) |

`adc_static` also prints the parts of the code error and the plan's budgets. Run H first, run G after the slash:

| Figure | Budget | tt | ss_cold | ff_hot | samples 1 to 5 at tt |
|---|---|---|---|---|---|
| channel offsets A / B (mV) | 6 mV (3 sigma) | +0.78 / 0.00, the same in run G | 0.00 / 0.00, the same | +1.56 / +0.78 (0.00 / +0.78) | up to 3.13 in either channel / up to +9.38 (B, sample 3) |
| error left after each channel's offset and gain (LSB) | | 0.46 / 0.45 | 0.61 / 0.59 | 0.50 / 0.47 | 0.60 or less / 0.69 or less |
| largest DAC residue at a strobe (LSB) | 0.25 | 0.054 / 0.077 | 0.220 / 0.138 | 0.072 / 0.091 | 0.055 or less / 0.080 or less |
| lowest top plate (mV) | 0 or more | 66.3 / 69.1 | 62.3 / 78.0 | 87.7 / 59.8 | 64.7 or more / 69.0 or more |

The DAC residue at ss_cold rose to 0.220 LSB on the extracted core, within its 0.25 LSB budget, since the bottom plates of the low bits settle later behind the aux switches. The trim bench's largest device voltage is 1.477 V at ff_hot and -40 C, and `make dr7` reads 1.588 V on `xbootpa.xcas4` (pending).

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
| `adc_static` | command (`benches/converter.py static`) | 32 interleaved samples of a 3.125 MHz sine (two periods) at 99% of full scale: largest code error against the ideal code at each sampling instant, lowest top-plate voltage, largest DAC residue at a strobe | 3 corners + 5 mismatch samples |
| `adc_dynamic` | command (`benches/converter.py dynamic`) | 64-sample coherent sine at 7/64 x 50 MHz, SNDR; beside it the seven-code block run of `skew_trim` in one process, and then the model on the same record and trim codes with its noise off (`model_delta_db`) and on (`model_sndr_noise_db`) | tt |
| `power` | command (`benches/converter.py power`) | supply and reference power over four conversions per channel, plus the routed logic's power from the flow's report (`total_mw`) | tt |
| `skew_trim` | command (`benches/skew_trim.py run`) | the trim deck at codes 0, 1, 2, 4, 8, 16 and 31 with both channels tracking at once (gain run, code 0 both ways, six codes rising, dealt between two processes; the comparison with the operating condition that allows it is in `doc/simulator_settings.rst`, Both channels at once), the delay table of all 32 codes from the bit weights, `.noise` of the comparator and the sampled kT/C as a noise estimate, then the real-number model (`model/`) in Icarus for injected skew of -12 to 12 ps in 1 ps steps on top of the measured skew, equal gain and offset, the best code pair from the table: worst image at fs/2 - fin for a 24.01 MHz input on 4096 samples with the noise off (`spur_dbc`), and the worst SNDR with the noise on (`sndr_db`) | 3 corners x 5 samples, and tt (project row `skew_spur_tt`) |
| `flow`, `logic_reset`, `logic_bench` | command, no corners (`benches/flow.py`, `benches/logic_reset.py`, `benches/logic_bench.py`) | routing and antenna violations, derate and setup and hold slack at the slow and fast Liberty corners from the reports of `make flow`; unknown outputs of the routed netlist after reset in Icarus; failures of the self-checking bench of `sar_ctrl` inside the model (words against ideal codes, channel order, word rate, reset, trim pins toggled near the sampling edges) | once |
| `trim` | command (`benches/trim_delay.py run`, deck `benches/trim.sp`) | core, DAC arrays and phase generator from the bench clock through 50 ohm, supply through 0.5 ohm, one channel tracking while the other converts (channel A at the corners, each channel in turn in the samples): held values of a rising ramp at each of the 32 codes and a falling ramp at code 0, read from 2.2 ns after the sampling instant, trim range, largest and smallest step, sampling edge at the top-switch gate against the clock edge (on a 10 ps grid of forced time points through the edge chain), spread of the input's lag behind the source over the codes (`input_lag_shift_ps`), largest device voltage; gear, reltol 1e-3 and trtol 1, chosen against a reltol 1e-5 reference (`doc/simulator_settings.rst`) | 3 corners at -40 and 85 C + 5 mismatch samples |
| `bitcells_loop` | deck (`benches/blocks/bitcells_loop.sp`) | bit-cell array with an undecided comparison and with every comparison decided | 3 corners |
| `phasegen_timing` | deck (`benches/blocks/phasegen_timing.sp`) | highest strobe voltage while a channel tracks | 3 corners |
| `core_edge` (configuration `core`) | deck (`benches/core_edge.sp`, post `benches/core_edge.py`) | extracted core alone with the four DAC arrays as load and the phase generator driving it, inputs held at mid-scale, channel A tracking while B converts: sampling edge of channel A's top-switch gate at all 32 trim codes, largest spread | 3 corners at -40 and 85 C |

The converter and trim benches include the netlist that signoff hands over with the extracted core's parallel fingers merged, one instance with `m` set to the finger count for the fingers of each transistor (`benches/fingers.py`, 728 instances into 462), which solves the same equations with 25% less CPU time on a trim run; the comparison with the fingers apart is in `doc/simulator_settings.rst` (Fingers merged). `core_edge` runs the netlist as extracted.

The whole-converter benches hold both trim codes at 16 and run the logic in Icarus through ngspice's d_cosim. The bridges carry the clock-to-output delays and slews of the synthesised netlist at each corner's Liberty (`synth/bridges.py`). They run at gear with `trtol` 7, which d_cosim would otherwise lower to 1. The static record runs at `reltol` 1e-4, and the dynamic and power records at 1e-3, the cheapest settings that hold each record's figures within the bars of a comparison against gear at 1e-4 (`doc/simulator_settings.rst`). The supply, reference and common mode ramp up from 1 to 11 ns and reset is released at 20 ns. The first conversion of each channel tracks with the reset value of its trim code, so a record starts with channel A's second conversion (72.7 ns at tt) and the run ends two words after the record.

`make converter` runs the 64-sample record as three ngspice runs at once (`PIECES=3` by default, `make converter PIECES=1` for one run). Each piece has its own folder under the run folder, its own start-up, and 22, 22 or 20 samples. The input phase of each piece is set so that its samples fall on the same instants of the same sine as in the whole record, and the codes are joined in order before the SNDR is computed. Inside `signoff run` the bench stays one run, because signoff already gives every core a run. Note that `make converter` exits with status 1 while the model is missing, since `signoff sim` then reports the `model_agreement` row as not measured.

The trim bench holds the converting channel's track window low and its convert window high, so its DAC drivers stay on and its input switches open, as in the converter, and the 50 ohm source sees the tracking channel alone. At the corners it runs channel A as two ngspice processes at once, each taking every other ramp run, and in a mismatch sample one process a channel. The delay table of `skew_trim` tracks both channels at once (`tracking` 3) in two processes. Every process repeats its gain run, and the merge fails unless the parts of one channel echo the same gain, mode, grid and ramp start. `signoff sim ... --at tracking=2` runs channel B at a corner, 3 both channels at once and 4 each channel in turn. The measurement fails when a sampling edge lies within 30 ps of either end of the time-point grid, or comes less than 1 ns after the input ramp starts, since the tracking network needs that long to reach its ramp lag. With `--schematic` the probes take the schematic's hierarchical names, read from the netlist that signoff hands over.

Block testbenches used while designing are in `benches/blocks/` and are run by hand with ngspice.

The model (`model/skewtrim_model.sv`) holds each channel's input as gain x vin(t + skew - delay(code)) + offset, with a second-order expansion of the input about the clock edge, adds the sampled kT/C noise and the comparator noise when its noise is on, and converts it with the complementary transfer of the P and N arrays, driven by the project's own `sar_ctrl` through its windows, pointers and bits. Its parameters come from a text file that the calling bench writes from its block runs at the same corner and sample. The noise is an estimate: ngspice gives no noise in a transient and has no periodic noise analysis, so the comparator's share is taken from `.noise` of the comparator with its drains held at their mean level over the integration window, its pair's drain-current noise referred to the input and integrated over that window (`benches/blocks/comparator_noise.sp`, run with the sparse solver, since KLU breaks `.noise`). At tt the estimate is 409 uV rms from the comparator and 146 uV from kT/C at the input, 434 uV in all (skew_trim at tt, 2026-12-22). The kT/C share leaves out the extracted top-switch parasitics of the top plates and the estimate leaves out the latch's own noise. Two parameters are not yet taken from a block run of the converter's own loads. The conversion gain of each channel is written as 1, because the trim deck reads the held charge through the DAC and cannot see a conversion gain, and the offset is the threshold of the comparator pair in the noise deck divided by the top-plate gain, which in a mismatch sample is that deck's own comparator draw rather than the channel's. `skew_trim` sets both channels' gain and offset equal, as the specification asks, so its figures do not depend on them, and on the dynamic record 7 of the 64 model codes differ from the transistors' (tt, 2026-12-22). The seven-code delay table of `skew_trim` was checked against all 32 codes of the trim bench at tt and 27 C (`python3 benches/skew_trim.py check TRIM_RUN TABLE_RUN` on the runs of 2026-12-22 of commit 30adbdc's circuits): the table differs by 0.171 ps at most, at code 31, in both channels.

The logic goes through the kit's stock OpenROAD flow in the build (`make flow`, `synth/flow.sh`, 71 s and 85 CPU-seconds in run J), with the slow and fast Liberty corners, then is timed at each corner alone in OpenSTA with the routed netlist and its parasitics and a 5% derate, and its power at tt is read with activity from a gate-level Icarus run of the routed netlist converting at 250 MHz. OpenSTA 3.1.0 adds an input pin's internal-power group that has no `when` condition on top of the pin's conditional groups, where Liberty uses it only for the states that no condition covers, so the power is read from a copy of the typical Liberty in which that group is given the complement of the other conditions (`synth/power_liberty.py`). Read this way the routed logic takes 1.083 mW at tt, so the converter reads about 1.52 mW against the specification's 1.4 mW (pending). A clock-gated netlist took 0.720 mW but stopped the dynamic record of run J in ngspice and was taken back (`doc/failures.rst`).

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

The table counts every run of the specification as it will stand, with the model, the flow and the four planted faults. CPU minutes a run are those of run H, read from `/proc` for every process of each run, and the stages not built yet are counted from the measured rate of the runs they repeat.

| Bench or phase | Runs | CPU-min a run | CPU-min in all | Basis |
|---|---|---|---|---|
| adc_dynamic | 1 (tt) | 29.9 | 29.9 | 28.9 measured, plus about 1 for the model (estimate) |
| adc_static | 8 (3 corners + 5 samples at tt) | 31.0 to 32.5 | 252 | measured at reltol 1e-4 |
| trim | 11 (3 corners x 2 temperatures + 5 samples) | 15.4 to 17.2 | 175 | measured |
| power | 1 (tt) | 5.2 | 5.2 | measured |
| bitcells_loop, phasegen_timing | 6 (3 corners each) | 0.2 to 0.3 | 1.7 | measured |
| skew_trim | 16 (3 corners x 5 samples, and the project row at tt) | 3.7 | 59 | 10 of a trim run's 66 transient runs (gain, code 0 both ways, six codes one way), plus about 1 for the model and its code-pair search (estimate) |
| logic_bench, logic_reset | 1 each | 1 | 2 | estimate |
| faults of the converter configuration | 3 (bit-cell fault on decided_code) + 1 (model-moving fault on the skew_trim row at tt) + 1 (logic fault on logic_bench) | 0.5 to 3.7 | 6.1 | 1.4 measured for the bit-cell fault, the others as their rows |
| core_edge (configuration `core`) | 6 (3 corners x 2 temperatures) | 5.5 to 6.8 | 36.7 | measured |
| DRC, LVS, extraction and the layout fault of the core | 1 | 8 | 8 | measured (7.5 minutes of DRC beside the busy converter runs) |
| build: logic, layout and the flow | 1 | 11 | 11 | 0.3 measured for the layout, 10 for the flow (estimate) |
| Total | | | about 587 | |
| Whole clean-clone `.ci/run` today (run H, commit 9caa4ca) | 1 | 504 measured | 504 | 75.9 minutes on 8 cores |
| Whole clean-clone `.ci/run` of the final commit (run I, commit 2e5ea5f) | 1 | 537 measured | 537 | 78.7 minutes on 8 cores, exit status 0 |

In run H the static runs and the dynamic run started first, the core's six edge runs beside them, and the trim runs when the dynamic run ended. The eighth static run waited for the dynamic run and then ran from 34 to 75 minutes, alone on the machine for its last 13 minutes. For the finished specification the table gives about 10 minutes of flow in the build, about 76 minutes for the rows of both configurations, whose skew_trim runs fit on the cores that sit idle beside the last static run today, and about 4 minutes for the faults, about 90 minutes and 587 CPU-minutes in all. That meets the plan's 90 minutes with no margin, so the eighth static run, the longest single run at about 32 CPU-minutes, is the run to shorten next. On 2 cores the same work would take about 300 minutes.

The extracted core costs more than the schematic did in run G: 31 to 32.5 CPU-minutes a static run against 22.7 to 25.7, 15.4 to 17.2 a trim run against 11.0 to 14.1 (with the held charge now read 0.5 ns later), and 28.9 for the dynamic run against 21.2, all with ngspice's KLU solver, without which a trim transient of the extracted core took twice as long. How signoff orders the runs, the records of runs D to H, and the comparisons of settings are in `doc/simulator_settings.rst`.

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
