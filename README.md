# skewtrim: two-way time-interleaved 8-bit SAR ADC with input-path skew trim

This is a 50 MS/s, 8-bit, two-way time-interleaved SAR ADC on IHP SG13G2 whose sampling skew is trimmed in the input path rather than in the clock. Each channel samples on the bottom plates of a differential binary-weighted capacitor DAC. The top-plate switch to common mode opens first and sets the sampling instant. The bootstrapped input switch of each side drives nine resistor-set branches, one per DAC capacitor, and five auxiliary branches on the capacitors of bits 7 to 3. Each auxiliary branch has its own small bootstrap and is enabled by one bit of the channel's 5-bit trim code. An enabled branch lowers the tracking RC of its capacitor, so the held input is less delayed, while the sampling clock and its edge stay untouched.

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

Every figure below comes from the schematic (transistor level, no layout yet) and names its run. Rows and limits are those of the specification, whose locked copy is `signoff/skewtrim.limits.toml`. Open rows stand in `signoff/pending`.

Run G is the whole `.ci/run` of 2026-12-21 in a clean clone of commit e61543b with an empty HOME. Its core shares one aux enable gate a channel between the P and N sides (442 MOS), its trim bench runs at gear, reltol 1e-3 and trtol 1, and its static record at reltol 1e-4. It ended `SIGNOFF OPEN` with exit status 0 after 52.3 minutes on 8 cores. Run D is the same on commit b0e1f09, before the enables were shared, with the trim bench at reltol 1e-4 and the static record at 1e-3 (86 minutes).

| Row | Limit | Run G | Run D | Where |
|---|---|---|---|---|
| sndr_5mhz | 42 dB or more at tt | 50.07 dB | 49.98 dB | tt |
| static_codes | 3 LSB or less | 0.640 (tt), 0.521 (ss_cold), 0.581 (ff_hot) LSB | 0.644, 0.529, 0.582 LSB | 3 corners |
| static_codes_mismatch | 3 LSB or less | 1.269 LSB worst of 5 samples (1.211, 0.684, 0.683, 1.269, 1.269) | 1.868 LSB (1.868, 1.611, 0.869, 1.855, 1.213) | tt |
| trim_range | 20 ps or more | 29.98 ps worst (ff_hot, -40 C), 47.18 ps largest (ss_cold, 85 C) | 29.96, 47.20 ps | 3 corners x 2 temperatures |
| trim_step | 2.5 ps or less | 1.922 ps worst (ss_cold, 85 C) | 1.844 ps | 3 corners x 2 temperatures |
| trim_monotonic | 0 ps or more | 0.646 ps worst (ss_cold, 85 C) | 0.809 ps (ff_hot, -40 C) | 3 corners x 2 temperatures |
| edge_shift | 0.3 ps or less | 0.118 ps worst (ss_cold, 85 C), 0.022 to 0.103 ps elsewhere | 0.101 ps (ss_cold, -40 C) | 3 corners x 2 temperatures |
| trim_range_mismatch | 20 ps or more | 36.50 ps worst of 5 samples | 36.62 ps | tt |
| trim_step_mismatch | 2.5 ps or less | 1.602 ps worst of 5 samples | 1.586 ps | tt |
| trim_monotonic_mismatch | 0 ps or more | 1.042 ps worst of 5 samples | 1.046 ps | tt |
| edge_shift_mismatch | 0.3 ps or less | 0.080 ps worst of 5 samples | 0.061 ps | tt |
| power | 1.4 mW or less at tt | transistors 0.363 mW (supply 0.325, reference 0.037); routed logic not built (pending) | 0.362 mW | tt |
| skew_spur, model_agreement, sndr_24mhz_trimmed (stretch) | | not measured, the model is not built (pending) | | |
| logic_bench, logic_reset, flow rows | | not measured, not built (pending) | | |

The trim figures hold within the bars of the setting comparison against a reltol 1e-5 reference: the edge shift within 0.1 ps, and the range and steps within 0.25 ps, or 0.33 ps on the range at ss_cold and 85 C, where the reference itself moves that much with its time grid. Note that a single trim step at ss_cold and 85 C scatters by about 0.5 ps between runs of equivalent circuits at the bench's setting, so the smallest step there (0.646 ps in run G, 1.189 ps in a run of the same setting on commit 7041246) is known only to that accuracy (`doc/simulator_settings.rst`).

The project's own rows, for the review cases of the bit loop and the strobe window, read the same in runs G and D:

| Row | Limit | Figure | Source, run |
|---|---|---|---|
| undecided_bit | code 93 | 93 at tt, ss_cold and ff_hot | schematic, run G (`benches/blocks/bitcells_loop.sp`) |
| decided_code | code 178 | 178 at all three corners | schematic, run G |
| strobe_idle | 0.1 V or less | 1.1 mV worst | schematic, run G (`benches/blocks/phasegen_timing.sp`) |

`adc_static` also prints the parts of the code error and the plan's budgets. Run G first, run D after the slash:

| Figure | Budget | tt | ss_cold | ff_hot | samples 1 to 5 at tt |
|---|---|---|---|---|---|
| channel offsets A / B (mV) | 6 mV (3 sigma) | +0.78 / 0.00, the same in run D | 0.00 / 0.00, the same | 0.00 / +0.78, the same | up to 3.91 in either channel / up to -9.37 (A, sample 4) and +7.81 (B, sample 2) |
| error left after each channel's offset and gain (LSB) | | 0.45 / 0.45 | 0.59 / 0.60 | 0.47 / 0.47 | 0.69 or less / 0.57 or less |
| largest DAC residue at a strobe (LSB) | 0.25 | 0.077 / 0.051 | 0.138 / 0.124 | 0.091 / 0.084 | 0.080 or less / 0.076 or less |
| lowest top plate (mV) | 0 or more | 69.1 / 72.6 | 78.0 / 79.7 | 59.8 / 64.7 | 69.0 or more / 71.2 or more |

The residue and top-plate figures of run G are read at reltol 1e-4, which puts the residue up to 0.026 LSB higher and the top plates up to 4.8 mV lower than reltol 1e-3 did. Removing 60 MOS from the core moved the mismatch draws of the converter, so the five samples of run G are other draws than those of run D, and their channel offsets now lie within the plan's 6 mV, while the comparator's offset is still 2.57 mV rms over 16 seeds of the floating-input testbench against its 2 mV budget (pending). The trim bench's largest device voltage is 1.406 V at ff_hot and -40 C (1.415 V in run D), across drain and source of `xtopa.xlag3p`, below the model's 1.5 V but above the 1.32 V supply of the plan's budget (pending).

## Commands

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT`, KLayout (which runs the kit's PCells for the core layout), Icarus Verilog, Yosys with read_slang, OpenSTA (`sta`), Python 3 with NumPy, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

```
make setup     # checks the tools, installs pytest and NumPy if missing, builds the logic and the core layout
make test      # measurement tests, logic testbench, then signoff/skewtrim.toml and signoff/core.toml side by side
```

The main job alone, the converter at tt printing its 64 codes and its SNDR, is `make converter`. A single bench at one corner runs with `signoff sim signoff/skewtrim.toml BENCH --corner tt --samples 0`.

## Benches

| Bench | Kind | What it measures | Runs in CI |
|---|---|---|---|
| `adc_static` | command (`benches/converter.py static`) | 32 interleaved samples of a 3.125 MHz sine (two periods) at 99% of full scale: largest code error against the ideal code at each sampling instant, lowest top-plate voltage, largest DAC residue at a strobe | 3 corners + 5 mismatch samples |
| `adc_dynamic` | command (`benches/converter.py dynamic`) | 64-sample coherent sine at 7/64 x 50 MHz, SNDR | tt |
| `power` | command (`benches/converter.py power`) | supply and reference power over four conversions per channel | tt |
| `trim` | command (`benches/trim_delay.py run`, deck `benches/trim.sp`) | core, DAC arrays and phase generator from the bench clock through 50 ohm, supply through 0.5 ohm: held values of rising and falling ramps at all 32 codes, trim range, largest and smallest step, sampling edge at the top-switch gate against the clock edge (on a 10 ps grid of forced time points through the edge chain), largest device voltage; gear, reltol 1e-3 and trtol 1, chosen against a reltol 1e-5 reference (`doc/simulator_settings.rst`) | 3 corners at -40 and 85 C + 5 mismatch samples |
| `bitcells_loop` | deck (`benches/blocks/bitcells_loop.sp`) | bit-cell array with an undecided comparison and with every comparison decided | 3 corners |
| `phasegen_timing` | deck (`benches/blocks/phasegen_timing.sp`) | highest strobe voltage while a channel tracks | 3 corners |
| `core_edge` (configuration `core`) | deck (`benches/core_edge.sp`, post `benches/core_edge.py`) | extracted core alone with the four DAC arrays as load and the phase generator driving it, inputs held at mid-scale: sampling edge of each channel's top-switch gate at all 32 trim codes, largest spread | 3 corners at -40 and 85 C |

The whole-converter benches hold both trim codes at 16 and run the logic in Icarus through ngspice's d_cosim. The bridges carry the clock-to-output delays and slews of the synthesised netlist at each corner's Liberty (`synth/bridges.py`). They run at gear with `trtol` 7, which d_cosim would otherwise lower to 1. The static record runs at `reltol` 1e-4, and the dynamic and power records at 1e-3, the cheapest settings that hold each record's figures within the bars of a comparison against gear at 1e-4 (`doc/simulator_settings.rst`). The supply, reference and common mode ramp up from 1 to 11 ns and reset is released at 20 ns. The first conversion of each channel tracks with the reset value of its trim code, so a record starts with channel A's second conversion (72.7 ns at tt) and the run ends two words after the record.

`make converter` runs the 64-sample record as three ngspice runs at once (`PIECES=3` by default, `make converter PIECES=1` for one run). Each piece has its own folder under the run folder, its own start-up, and 22, 22 or 20 samples. The input phase of each piece is set so that its samples fall on the same instants of the same sine as in the whole record, and the codes are joined in order before the SNDR is computed. Inside `signoff run` the bench stays one run, because signoff already gives every core a run. Note that `make converter` exits with status 1 while the model is missing, since `signoff sim` then reports the `model_agreement` row as not measured.

The trim bench runs its deck as two ngspice processes at once, each taking every other ramp run, and merges their logs before the figures are computed. Both processes repeat the gain run, and the merge fails unless they echo the same gain, mode, grid and ramp start, so both hold the same corner and mismatch draw. The held values, edges and slopes of each code are the same as from one process (run T2 in `doc/simulator_settings.rst`). The measurement fails when a sampling edge lies within 30 ps of either end of the time-point grid, or comes less than 1 ns after the input ramp starts, since the tracking network needs that long to reach its ramp lag.

Block testbenches used while designing are in `benches/blocks/` and are run by hand with ngspice.

The core (`circuits/core.spice` with its bootswitch, auxenable and topswitch) is a drawn cell in both configurations. `make gds` draws it, signoff checks it by DRC and LVS, and every converter, trim and core bench simulates its extracted netlist (capacitance only). The arrays, the comparator and the phase generator stay schematic, and the route from the core's ports to the arrays is an estimated load in `cdac`. All benches use ngspice's KLU solver. On a trim transient of the extracted core (code 5 at ss_cold and 85 C) it cut the time from 44.5 to 22.7 CPU-seconds and moved the held value by 0.1 uV and the edge by less than 1 fs (`doc/simulator_settings.rst`). The layout is described in `doc/layout.rst`.

The planted layout fault `tests/faults/layout_missing_via.patch` leaves out one via of the aux enable's bit 4 output, and LVS of the core refuses it.

The planted fault `tests/faults/bit6_clear_wrong_latch.patch` wires the clear switch of bit 6 to the latch of bit 5. signoff applies it to a copy and reruns `decided_code` (`bitcells_loop`) at every corner, which then reads 242 instead of 178.

### Make targets outside CI

| Target | What it runs | Result |
|---|---|---|
| `make crossed` | each block's shortest testbench at six crossed corners (`benches/crossed.py`) | `doc/crossed_corners.rst`: every figure within its budget since the top-plate switches were widened (46.9 ohm at ss, 1.08 V, -40 C with bcs capacitors, schematic, circuits of commit c85fa28); the trim bench, run by hand at the three crossings its rows do not cover, meets every trim row and reads 1.450 V on a return-driver device at ff, 1.32 V, 85 C with wcs passives (circuits of commit 34f76e0) |
| `make dr1` | converter at tt with a 2.0 Vppd sine, 16 words (`benches/review.toml`, bench `overrange`) | every word beyond full scale reads 0 or 255, top plates above ground up to 1.08 times full scale and down to -15.5 mV at 1.24 times (`doc/review_runs.rst`, schematic, circuits of commit 6c1e36b at reltol 1e-3, not rerun since) |
| `make dr9` | converter at tt with the trim pins toggled between codes 15 and 16 within 0.5 ns of the sampling edges, against fixed-code runs (bench `trim_toggle`) | no word disturbed, 9 words switched aux code (`doc/review_runs.rst`, schematic, circuits of commit 6c1e36b, not rerun since) |
| `make dr7` | trim bench at ff_hot and -40 C with inputs at 2 Vppd, codes 0, 21 and 31: worst device and worst MOS of each code, and the worst terminal pair of every aux device | on the extracted core of commit 3d3e0b4, worst MOS 1.4773, 1.5884 and 1.5807 V (`xtopa.xlag2p` gate to source for code 0, `xbootpa.xcas4` drain to source for 25 ps for codes 21 and 31), above the model's 1.5 V (pending). On the schematic of commit e601eae it read 1.4497 V at most |
| `make dr5` | trim with 30 seeds at tt, mean, spread and lowest value of the carries into bits 2 to 4 | lowest carry 1.082 ps (3 to 4), largest sigma 0.123 ps (15 to 16), over all 30 seeds (`doc/review_runs.rst`, schematic, commit e601eae); 1.112 and 0.118 ps before the enables were shared (commit 6c1e36b) |
| `make comparator_seeds` | floating-input comparator testbench over seeds 1 to 16 (`SEEDS=N` for more) | 2.57 mV rms against the 2 mV budget (schematic; pending) |
| `make converter` | the 64-sample record at tt in three pieces | codes and SNDR equal to the whole record on the circuits of commit 3aed4ad (run P1 in `doc/simulator_settings.rst`); on commit 3f14151, 50.04 dB in 22.5 minutes in a fresh clone, against 49.98 dB for the whole record in run D, so some codes now differ between the pieced and whole records |

### Run time

The table counts every run of the specification as it will stand, with the configuration of the drawn core, the model, the flow and the four planted faults. CPU minutes a run are those of run G, read from `/proc` for every process of each run while the rows ran eight or more at once, and the stages not built yet are counted from the measured rate of the runs they repeat. A trim run holds 66 transient runs (each of its two processes runs the gain run and half of the 64 ramps). The extracted core is taken at 1.2 times the schematic's cost in every bench that holds it, an estimate, since capacitance-only extraction adds no devices.

| Bench or phase | Runs | CPU-min a run | CPU-min in all | Basis |
|---|---|---|---|---|
| adc_dynamic | 1 (tt) | 26.4 | 26.4 | 21.2 measured, x 1.2, plus about 1 for the model (estimate) |
| adc_static | 8 (3 corners + 5 samples at tt) | 27.2 to 30.8 | 228 | 22.7 to 25.7 measured at reltol 1e-4, x 1.2 |
| trim | 11 (3 corners x 2 temperatures + 5 samples) | 13.2 to 16.9 | 157 | 11.0 to 14.1 measured, x 1.2 |
| power | 1 (tt) | 4.2 | 4.2 | 3.5 measured, x 1.2 |
| bitcells_loop, phasegen_timing | 6 (3 corners each) | 0.2 to 0.4 | 1.6 | measured |
| skew_trim | 16 (3 corners x 5 samples, and the project row at tt) | 3.2 | 51 | 10 of a trim run's 66 transient runs (gain, code 0 both ways, six codes one way), x 1.2, plus about 1 for the model and its code-pair search (estimate) |
| logic_bench, logic_reset | 1 each | 1 | 2 | estimate |
| faults of the converter configuration | 3 (bit-cell fault on decided_code) + 1 (model-moving fault on the skew_trim row at tt) + 1 (logic fault on logic_bench) | 0.3 to 3.2 | 5.1 | 0.3 measured for the bit-cell fault, the others as their rows |
| core_edge (configuration of the core) | 6 (3 corners x 2 temperatures) | 2.3 | 14 | 32 codes of the sampling edge alone at a third of a ramp run each, x 1.2 (estimate) |
| DRC, LVS and extraction of the core, and the layout fault on LVS | 2 | 2 to 5 | 7 | estimate |
| flow in the build | 1 | 10 | 10 | estimate |
| Total | 58 | | about 505 | |
| Whole clean-clone `.ci/run` today (run G, commit e61543b) | 1 | 350 measured | 350 | 52.3 minutes on 8 cores |

For the finished specification the table gives about 11 minutes for the build with the flow, about 63 minutes for the rows of both configurations on 7.8 busy cores, and about 4 minutes for the faults, about 78 minutes and 505 CPU-minutes in all, within the plan's 85 minutes and 640 CPU-minutes. The longest single runs are the static runs at reltol 1e-4, about 36 minutes each with the extracted core. In run G the eighth static run could only start when the dynamic run ended, at 21 minutes, and it ended alone at 52 minutes, 8 minutes after the last trim run, so the skew_trim and core_edge runs of the finished specification will fill cores that sit idle today. On 2 cores the same work would take about 265 minutes.

Run G used 350 CPU-minutes where run E (commit 34f76e0, 89.6 minutes) used 686, although its static runs now cost twice as much. Counted by devices and Newton iterations, the shared enables and the trim setting saved about a tenth of run E, and the rest lies in the machine. The static runs at reltol 1e-3 took 11.2 to 12.6 CPU-minutes in run F (commit d051b6c, 34.3 minutes, 267 CPU-minutes) against 26.5 to 38.4 in runs M1 to M3 of the corners work, so rates from earlier runs do not carry over to this table. How signoff orders the runs, the records of runs D to G, and the comparisons of settings (the converter records against a gear reltol 1e-4 reference, the trim bench against a reltol 1e-5 reference, and earlier cuts) are in `doc/simulator_settings.rst`.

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
| `rtl/`, `synth/` | `sar_ctrl` in SystemVerilog, its Yosys script and the bridge-delay extraction |
| `benches/` | the sign-off benches, the measurement code, the crossed-corner runner (`crossed.py`) and the design review's configuration (`review.toml`), kept out of `signoff/` because CI runs every configuration there whole |
| `tests/` | pytest tests of the measurement code, the logic testbench, the test inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the core layout (`layout.rst`), the design review table, the record of design failures, the crossed-corner runs, the design review's make targets, and the simulator settings and run records (`simulator_settings.rst`) |
| `layout/` | `core.py`, the script that draws the sampling core with the kit's PCells, and `plot.py`, which draws `doc/core_layout.png` |
| `signoff/` | the two configurations (`skewtrim.toml` for the converter, `core.toml` for the drawn core), their locked limits and the pending list |
