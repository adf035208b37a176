# Tarlin

Tarlin is the anti-aliasing filter of a wearable neural and biopotential recording channel on SKY130. It is a fourth-order 0.05 degree equiripple linear-phase Gm-C lowpass with a cutoff of 1 kHz (field potentials, ECG) or 10 kHz (spikes), chosen by the RANGE pin. An on-chip tuning loop holds the cutoff to a reference sine, so that no trim is needed. Linear phase matters here because spike sorting downstream depends on waveform shape.

Every block is hand-written SPICE on the PDK's nfet_01v8, nfet_01v8_lvt, pfet_01v8 and cap_mim_m3_1. The sequencer is SystemVerilog. In the whole-circuit benches its RTL runs in Icarus through ngspice's `d_cosim`, behind bridges and sky130_fd_sc_hd drivers (`spice/control_cosim.spice`). Its synthesised kit-cell netlist is simulated as transistors on its own (`control_tran`), because inside the whole circuit those cells lose their state (see the design failures).

```
            20k     +----------------- filter -----------------+
  INP ---/\/\/---+  |  biquad_1       biquad_2       buffer      |  OUTP --- 2 pF
  INN ---/\/\/---+--+  (Q 0.557) ----> (Q 1.065) ---> 2 followers +- OUTN --- 2 pF
                    +---------------------^---------------------+
                                          | VTUNE
  REF ---/\/\/--- tune: coupling, replica integrator with CM control, detectors,
                  error integrator, REF comparator ---> REFCLK
  IBIAS --- bias: PB PC NB lines, VCM follower, power-on reset     control: sequencer
```

## Results

The figures below are from the schematic (no layout exists yet), from `signoff run signoff/tarlin.toml` in the clean-clone `.ci/run` of commit d4fc2bf (empty HOME, 8 cores), which ended SIGNOFF OPEN. The rows that it failed are exactly the `tarlin:spec` rows in `signoff/pending`, each with its reason. Later commits changed only comments, documents and the reasons in `signoff/pending`. Several met rows have thin margins (see the known limits below).

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_10k | min -2 max 2 dB | 0.02 | 0.46 | -1.01 |
| function_1k | min -2 max 2 dB | -0.25 | 0.18 | -1.27 |
| cutoff_10k | min -5 max 5 % | 0.03 | 1.58 | -3.50 |
| cutoff_1k | min -5 max 5 % | 0.57 | 1.91 | -2.64 |
| cutoff_10k_mismatch | min -5 max 5 % | -2.85 (sample 10) to +2.76 (sample 1) | | |
| cutoff_1k_mismatch | min -5 max 5 % | -4.11 (sample 10) to +4.27 (sample 1) | | |
| magnitude_10k | max 0.5 dB | 0.087 | | |
| magnitude_1k | max 0.5 dB | 0.088 | | |
| group_delay_10k | max 5 % | 0.58 | 1.44 | 0.98 |
| group_delay_1k | max 5 % | 0.64 | 0.66 | 0.62 |
| group_delay_10k_mismatch | max 5 % | 1.31 at worst (sample 4) | | |
| group_delay_1k_mismatch | max 5 % | 1.34 at worst (sample 4) | | |
| noise_10k | max 150 uV | 130.2 | 118.9 | 146.5 |
| power_10k | max 50 uW | 41.6 | | |
| power_1k | max 50 uW | 40.7 | | |
| settle_10k | max 40 cycles | 25 | 30 | 28 |
| settle_10k_slow_hot, ss with high passives at 70 C and 1.9 V | max 40 cycles | | 32 | |
| settle_1k | max 40 cycles | 30 | 33 | 32 |
| reset_length | min 4 max 6 cycles | 5.47 | 5.29 | 5.65 |
| thd_10k | max -40 dB | -49.9 | -48.8 | -52.9 |
| thd_10k_mismatch | max -40 dB | -47.0 at worst (sample 7) | | |
| phase_margin_regulation | min 55 deg | 61.5 | 66.8 | 57.4 |
| phase_margin_common_mode | min 55 deg | 61.9 | 58.5 | 64.1 |
| regulation_gain_10k | min 100 | 128 | 137 | 112 |
| cell_phase_lag | min -1 max 1 mrad | -0.04 | -0.42 | 0.62 |
| replica_common_mode | max 0.5 % | 2.56 | 13.3 | 1.12 |
| integrator_offset | max 0.4 mV | sigma 0.258 over 10 samples | | |
| buffer_linearity | max -60 dB | -89.8 | -75.1 | -100.8 |
| startup_settle | max 40 cycles | 25 | 32 | 29 |
| startup_common_mode | max 20 mV | 8.79 | 9.13 | 8.41 |
| startup_preset | min 0.17 max 0.23 V | 0.177 | 0.149 | 0.212 |
| model_cutoff | min -3 max 3 % | 1.13 | -0.35 | 4.02 |
| model_cutoff_target | min -5 max 5 % | 0.99 | 1.16 | 0.27 |
| device_operating_points | max 0 | 0 | 0 | 0 |
| sequencer_cells_range, FAST after a RANGE change | min 11.5 max 12.5 cycles | 12 | 12 | 12 |

An empty cell is a row that judges only tt, except `settle_10k_slow_hot`, which runs the ss_cold models and passives at 70 C and 1.9 V. The margins are the worst of every loop at that corner. VTUNE ends at 0.200 V at tt in the 10 kHz range and 0.199 V in the 1 kHz range, and at 0.199 to 0.209 V over the corners and both ranges. At ff_hot the noise splits into M1 41%, PMOS sources 39%, regulation amplifier pair 10% and mirror 7%, and biquad 2 gives 61% of it. In that run the spec check took 39.8 minutes, the planted faults 4.0 minutes and the whole `.ci/run` 43.9 minutes, on 8 cores with the machine otherwise idle, against the 30 minutes that CI aims at. The clean-clone runs of def06db and a802516 took 19.3 and 28.6 minutes. After that CI run, `filter_10k` at tt took 6.7 minutes on the circuit of def06db and 7.1 minutes on that of d4fc2bf, run side by side on the idle machine, while the same bench at ss, 70 C and 1.9 V had taken 4.4 minutes earlier that day. So most of the difference is the machine's speed, whose cause was not looked into. The new row adds one whole-filter run, which started last. Its mismatch samples are new draws against runs before commit 4a494eb: the two pfets that it added to every gm cell shift the order of the kit's mismatch draws, so each sample after them draws anew (the 10 kHz spread went from -2.82 to +0.46% on commit 8e3e2c0 to -3.32 to +2.13%, and reads -2.85 to +2.76% with the 30 nA tracking gear). The clean-clone run of a802516 on those new draws missed `cutoff_1k_mismatch` at +5.14% in sample 1, before commit 0bc5bec centred the 1 kHz lock (design failures).

The stretch rows `cmrr_10k` and `cmrr_1k` read over 200 dB at every corner, which only says that the schematic is symmetric. Over the 10 mismatch samples they read 37.2 dB (10 kHz) and 37.3 dB (1 kHz) at worst, both in sample 2, against 40 dB, so both stretch rows are missed. The stretch row `dynamic_range_10k` reads 60.3 to 61.5 dB on the model against 62 dB. Each whole-circuit bench also prints `cosim_reversals`, the count of "time reversal" lines from the Icarus shim of `d_cosim`, which appear when ngspice rejects a time point after the RTL has moved past it. They do no harm, because the RTL moves only at its clock and reset edges. Any other error line fails the run.

Two runs lie outside CI, because they take long and judge cases that no row of the specification names:

- `make mode-changes` runs the whole filter at tt from EN at four REF phases, from displaced coupled nodes, from 200 mV on C_rep, from EN toggled off and on, and across a RANGE change while tracking. It fails if VTUNE takes more than 40 cycles to re-lock or a node B common mode ends more than 20 mV from VCM. On commit 390f6c8 it took 19 minutes, the worst case (the RANGE change) re-locked in 30 cycles and node B ended 4.6 mV from VCM (schematic); the design review gives each case.
- `make crossings` runs each block's shortest bench once at the crossings of the operating ranges that the sign-off corners leave out (ff at 1.7 V, and the passives against the transistors), one `signoff sim` a corner, and writes `doc/crossings.rst` from what `signoff sim` printed. On commit 390f6c8 it took 24 minutes with four jobs, beside the mode changes. Its misses are rows that already miss at a sign-off corner (`replica_common_mode` at both ff and ss crossings, `startup_preset` at ss with low passives), and `power_10k` at ff, 1.9 V, 70 C with high passives (below). The table leaves out `settle_10k_slow_hot`, which sets its own supply and temperature. The run on commit 47358be had also missed `regulation_gain_10k` (99.1 at ff, 1.9 V, 70 C with high passives, now 104.4 with half of the compensation capacitor in gate oxide) and `sequencer_cells_range` (a bench clock that lost its edge breakpoints; design failures).

The response of the filter copy held at the VTUNE that each tt run ended on, and VTUNE from EN, which shows RESET with VTUNE at its preset, FAST for 12 cycles and then tracking (`make run` on commit 390f6c8):

![Differential response against the prototype](doc/plots/response.png)

![VTUNE from EN](doc/plots/tuning.png)

![Output noise, 10 kHz range](doc/plots/noise.png)

`make run` took 10.6 minutes on commit 390f6c8 for both ranges and the plots, with nothing else running (4.8 minutes on commit 1aae7fa; the difference was not looked into). Each whole-circuit transient runs the Icarus co-simulation of the sequencer in a thread of its own beside ngspice's one.

## Known limits of this cut

- **Thin margins.** `noise_10k` reads 146.5 uV against 150 uV at ff_hot. The 1 kHz lock spreads over the mismatch samples with a standard deviation near 3.0% (1.7% at 10 kHz), so `cutoff_1k_mismatch` reads -4.11 to +4.27% and read +5.14% in the CI run of a802516, before the centring; a new draw of the samples can miss it. Outside the sign-off corners, `cutoff_10k` reads -4.24% at ff, 1.7 V and 70 C (`make crossings` on commit 390f6c8).
- **Settling over the operating range.** VTUNE settles within 40 cycles of EN at every crossing of 1.7 and 1.9 V with 0 and 70 C at tt, ss_cold and ff_hot, in 20 to 32 cycles at 10 kHz and 26 to 33 at 1 kHz (`signoff sim ... filter_10k filter_1k --corner tt,ss_cold,ff_hot --at temp=0,70 --at vdd=1.7,1.9` on the circuit of commit 390f6c8, schematic). The slowest 10 kHz case is ss with high passives at 70 C and 1.9 V, where VTUNE locks highest (0.287 V) and the row `settle_10k_slow_hot` reads 32 cycles. It read 41 on commit 92311ac, before the 10 kHz tracking gear went from 20 to 30 nA (design failures). At ss_cold the loop rings with a period of about 16 cycles after FAST (`startup` at ss_cold on commit 390f6c8).
- **Power at the fast, hot crossing.** The specification holds power at typical, where `power_10k` reads 41.6 uW. At ff, 1.9 V and 70 C with high passives it reads 50.17 uW (`make crossings` on commit 390f6c8), above 50 uW. It read 49.96 uW on commit 0bc5bec, before the 30 nA tracking gear, which also moved that crossing's phase cutoff from -0.75 to -0.53% (both `make crossings`).
- **Lock drift over corners.** The error integrator's own offset grows by about 0.5 mV from tt to ff_hot, because its mirror diode and its pairs see unequal drain voltages, and it moves the lock about 2.5% lower at ff_hot in both ranges. The slower 1 kHz sense restore made that offset weigh the same in both ranges (it had cost 6.6% at 1 kHz).
- **Start-up from the supply ramp.** At ss_cold the preset is still rising when the ramp ends (`startup_preset` 0.149 V). Settling from the ramp is within 40 cycles at every corner.
- **Replica common mode.** The restore pair's unequal drain voltages leave 1 mV at the replica input at ss_cold, which its DC gain turns into 40 mV of output offset, and `replica_common_mode` reads 13.3% there (12.6% with the 20 nA tracking gear in the CI run of def06db). The 30 nA gear doubles the VTUNE ripple at f_ref (`ripple_mv` 1.11 mV in `tune_lock` at ss_cold on commit 390f6c8, against 0.51 mV in a scratch copy of that deck with the circuit of def06db). Cascodes on the pair met the row at every corner but widened the 1 kHz lock spread over mismatch, so they are not in. The detectors average OUTP and OUTN, so this moves the lock only in second order.
- **Model.** The model's lock-rule cutoff reads 4.0% above the transistors' at ff_hot, where their replica locks at a gain of 1.90 instead of 2.
- **Co-simulation.** ngspice lowercases the path of the compiled RTL in the `d_cosim` model, so the project must sit at a path without capital letters. A run whose log says that a file could not be opened fails.
- **Not built yet:** READY's REF and VTUNE monitors, the sequencer's self-checking bench around the model, the layout of the first biquad, and the logic and layout faults. The design failures in `doc/design_failures.rst` give the attempts on every open row.

## Model

The Verilog-A model (`model/`, compiled by `make model` with OpenVAF into `build/model/`) has each biquad as two integrators whose gm follows VTUNE through a law fitted at the corner, with the node capacitances, a cubic term and white and flicker noise. The `model` bench fits every parameter from block runs at its corner (gm_cell, buffer, tune and the filter), locks the transistors' tune block and runs the filter at that VTUNE, and prints the model's cutoff from the lock rule gm / (w_ref C_rep) = 2 beside the transistors'. `make model-records` runs THD against amplitude and a 64-period spectrum on the model; at 400 mVpp the model gives -53.7 dB THD at tt and reaches -40 dB at 0.83 to 0.92 Vpp over the corners (model, bench code of commit 748c8b1).

## Pins

| pin | use |
|---|---|
| INP, INN | 0.9 V common mode, 400 mVpp differential full scale, driven through 20 kOhm per side |
| OUTP, OUTN | differential output, common mode at VCM, each loaded by 2 pF |
| REF | sine at the selected cutoff, 0.9 V DC, 200 mVpp, through 10 kOhm |
| IBIAS | 100 nA sourced into the pin |
| RANGE | 0 selects 1 kHz, 1 selects 10 kHz |
| EN | 0 powers down, 1 runs and tunes |
| READY | rises 15 reference cycles into tracking (its REF and VTUNE monitors are not built yet) |

## Tuning

At lock the replica integrator's output amplitude equals its input amplitude, so gm / (w_ref C_rep) = 2 with C_rep per side, and every filter capacitor is a fixed ratio of C_rep. The sequencer asserts RESET for 5 REF cycles after reset or a RANGE change (C_rep shorted, the tune block's coupled nodes and the filter's nodes clamped to VCM, VTUNE held at a 0.20 V preset), then FAST for 12 cycles, then tracks. The error integrator's bias (its gear) is 80 nA in FAST and 30 nA while tracking in the 10 kHz range, and 8 nA and 2 nA in the 1 kHz range. RANGE switches nine more capacitor units into every filter node and into the replica. The replica's bank units are 12% larger than its main unit, because its fixed parasitics do not scale with the bank, so that VTUNE is about the same in both ranges.

## Blocks

| block | file | function |
|---|---|---|
| `gm_cell` | `spice/gm_cell.spice` | pseudo-differential triode transconductor, regulated drain, cross-coupled Cgd neutralisation |
| `cm_control`, `cm_replica`, `cm_detector` | `spice/cm_control.spice` | half-width CMFF replica and CMFB detector degenerated by deep-triode devices |
| `biquad_1`, `biquad_2` | `spice/biquad.spice` | Gm-C biquads with floating MIM nodes and the 1 kHz bank |
| `buffer` | `spice/buffer.spice` | one NMOS-input follower per side |
| `filter` | `spice/filter.spice` | biquad_1, biquad_2, buffer |
| `tune` | `spice/tune.spice` | replica integrator, detectors, error integrator, gears, preset, REF comparator |
| `bias` | `spice/bias.spice` | bias lines from IBIAS, VCM, power-on reset |
| `control` | `rtl/control.sv` | RESET for 5 REF cycles after reset or a RANGE change, FAST for 12, then tracking |
| `control` (simulation) | `spice/control_cosim.spice`, `rtl/sim/control_cosim.sv` | the RTL in the whole-circuit benches through `d_cosim` |
| `tarlin` | `spice/tarlin.spice` | the whole circuit |

The design notes are in `doc/`: the review table (`doc/design_review.rst`), the notes on design failures and the datasheet plots.

## Use

The tools come with the machine: ngspice (with `d_cosim` and its Icarus library), Yosys (with `read_slang`), Icarus Verilog, OpenVAF (for the model), OpenROAD with its flow scripts, and `signoff`, the project's sign-off command. Python needs numpy, scipy, matplotlib and pytest at the versions pinned in `requirements.txt` (`python3 -m pip install -r requirements.txt`); those are the versions that the figures above were made with.

Run every command from the project's root, where `PDK_ROOT` defaults to /opt/pdk and `FLOW_HOME` (the OpenROAD flow) to /opt/orfs/flow. The figures were made with ngspice 45, Yosys 0.69, Icarus Verilog 13.0, OpenROAD from the flow at /opt/orfs/flow, Python 3.11 and signoff 1.6c.

Run the whole filter at the typical corner in both ranges, print its figures and write the plots into `doc/plots/` (about 10 minutes). `make run` exits non-zero while any row that it runs misses, after both ranges have run and the plots are written; each `signoff sim` ends with a line `Not a sign-off. Schematic of tarlin; runs in build/signoff/...`:

    make run

Run the tests (pytest, the logic bench, then `signoff run` on every row, the sequencer's OpenROAD flow included):

    make test

`signoff run signoff/tarlin.toml` judges every row of the specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of what is not met or not built yet, with a reason for each row.

Every bench, the block decks under `benches/blocks/` included, runs alone at one corner with `signoff sim signoff/tarlin.toml BENCH --corner tt` (add `--samples 0` to skip the mismatch samples). The whole-circuit benches take at least 12 time steps a reference cycle and run 48 cycles.
