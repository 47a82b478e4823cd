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

Every figure below comes from the schematic (transistor level, no layout yet) unless stated, and names its run. Rows and limits are those of the specification, whose locked copy is `signoff/skewtrim.limits.toml`. Open rows stand in `signoff/pending`.

Run S is the whole `.ci/run` of 2026-12-20 in a clean clone of commit 2fda593, which ended `SIGNOFF OPEN` (every failure stands in `signoff/pending`). Run D is `signoff sim signoff/skewtrim.toml adc_dynamic --corner tt` of the same day on the same circuits, which gave the same SNDR as run S.

| Row | Limit | Figure | Where | Source, run |
|---|---|---|---|---|
| sndr_5mhz | 42 dB or more at tt | 49.80 dB | tt | schematic, run D |
| static_codes | 3 LSB or less | 0.645 (tt), 0.711 (ss_cold), 0.750 (ff_hot) LSB | 3 corners | schematic, run S |
| static_codes_mismatch | 3 LSB or less | 2.747 LSB worst of 5 samples (2.747, 2.473, 0.648, 1.786, 1.269) | tt | schematic, run S |
| trim_range | 20 ps or more | 29.01 ps worst (ff_hot, -40 C), 46.33 ps largest (ss_cold, 85 C) | 3 corners x 2 temperatures | schematic, run S |
| trim_step | 2.5 ps or less | 1.995 ps worst (ss_cold, 85 C) | 3 corners x 2 temperatures | schematic, run S |
| trim_monotonic | 0 ps or more | -0.232 ps at ss_cold, 85 C (unmet, pending); 0.794 ps or more elsewhere | 3 corners x 2 temperatures | schematic, run S |
| edge_shift | 0.3 ps or less | 0.090 ps worst (ss_cold, 85 C) | 3 corners x 2 temperatures | schematic, run S |
| trim_range_mismatch | 20 ps or more | 35.31 ps worst of 5 samples | tt | schematic, run S |
| trim_step_mismatch | 2.5 ps or less | 1.303 ps worst of 5 samples | tt | schematic, run S |
| trim_monotonic_mismatch | 0 ps or more | 0.906 ps worst of 5 samples | tt | schematic, run S |
| edge_shift_mismatch | 0.3 ps or less | 0.084 ps worst of 5 samples | tt | schematic, run S |
| power | 1.4 mW or less at tt | transistors 0.358 mW (supply 0.322, reference 0.036); routed logic not built (pending) | tt | schematic, run S |
| skew_spur, model_agreement, sndr_24mhz_trimmed (stretch) | | not measured, the model is not built (pending) | | |
| logic_bench, logic_reset, flow rows | | not measured, not built (pending) | | |

The project's own rows, for the review cases of the bit loop and the strobe window:

| Row | Limit | Figure | Source, run |
|---|---|---|---|
| undecided_bit | code 93 | 93 at tt, ss_cold and ff_hot | schematic, run S (`benches/blocks/bitcells_loop.sp`) |
| decided_code | code 178 | 178 at all three corners | schematic, run S |
| strobe_idle | 0.1 V or less | 1.1 mV worst (ff_hot) | schematic, run S (`benches/blocks/phasegen_timing.sp`) |

Figures printed without a row, from run S: lowest top plate 0.7 mV (tt), 7.7 mV (ss_cold) and -6.8 mV (ff_hot) against the 0 V budget of the plan, largest DAC residue at a strobe 0.05 LSB (tt), 1.0 LSB (ss_cold) and 0.08 LSB (ff_hot) against its 0.25 LSB budget, and the largest voltage across two terminals of a core device in the trim bench, 1.48 V (ff_hot, -40 C), which is a spike at a switching edge above the 1.32 V supply.

## Commands

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT`, Icarus Verilog, Yosys with read_slang, OpenSTA (`sta`), Python 3 with NumPy, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

```
make setup     # checks the tools, installs pytest and NumPy if missing, builds the logic
make test      # measurement tests, logic testbench, then signoff run signoff/skewtrim.toml
```

The main job alone, the converter at tt printing its 64 codes and its SNDR, is `make converter`. A single bench at one corner runs with `signoff sim signoff/skewtrim.toml BENCH --corner tt --samples 0`.

## Benches

| Bench | Kind | What it measures | Runs in CI | CPU time a run |
|---|---|---|---|---|
| `adc_static` | command (`benches/converter.py static`) | 32 interleaved samples of a 3.125 MHz sine (two periods) at 99% of full scale: largest code error against the ideal code at each sampling instant, lowest top-plate voltage, largest DAC residue at a strobe | 3 corners + 5 mismatch samples | 29 min (tt), 41 min (ss_cold) |
| `adc_dynamic` | command (`benches/converter.py dynamic`) | 64-sample coherent sine at 7/64 x 50 MHz, SNDR | tt | 55 min |
| `power` | command (`benches/converter.py power`) | supply and reference power over four conversions per channel | tt | 11 min |
| `trim` | deck and post (`benches/trim.sp`, `benches/trim_delay.py`) | held values of rising and falling ramps at all 32 codes: trim range, largest and smallest step, sampling-edge movement, largest device voltage | 3 corners at -40 and 85 C + 5 mismatch samples | 13 to 15 min |

The whole-converter benches hold both trim codes at 16 and run the logic in Icarus through ngspice's d_cosim. The bridges carry the clock-to-output delays and slews of the synthesised netlist at each corner's Liberty (`synth/bridges.py`). They set ngspice's default tolerances (`reltol` 1e-3, `trtol` 7, which d_cosim would otherwise lower to 1), since the top plates then carry 0.4 mV of error, 0.07 LSB. The times above are CPU minutes of one run while eight ran at once, one a core. The whole `make test` in a clean clone took 72 minutes on 8 cores (run S), against the 30 minutes aimed at, most of it the single 64-sample converter run, which starts first.

Block testbenches used while designing are in `benches/blocks/` and are run by hand with ngspice.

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
| `benches/` | the sign-off benches and the measurement code |
| `tests/` | pytest tests of the measurement code, the logic testbench, and the test inputs in `tests/cases/` |
| `doc/` | the design review table and the record of design failures |
| `signoff/` | the configuration, the locked limits and the pending list |
