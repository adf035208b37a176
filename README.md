# Tarlin

Tarlin is the anti-aliasing filter of a wearable neural and biopotential recording channel on SKY130. It is a fourth-order 0.05 degree equiripple linear-phase Gm-C lowpass with a cutoff of 1 kHz (field potentials, ECG) or 10 kHz (spikes), chosen by the RANGE pin. An on-chip tuning loop holds the cutoff to a reference sine, so that no trim is needed. Linear phase matters here because spike sorting downstream depends on waveform shape.

Every block is hand-written SPICE on the PDK's nfet_01v8, nfet_01v8_lvt, pfet_01v8 and cap_mim_m3_1. The sequencer is SystemVerilog, synthesised to sky130_fd_sc_hd cells and simulated as their transistors inside the whole circuit.

```
            20k     +----------------- filter -----------------+
  INP ---/\/\/---+  |  biquad_1       biquad_2       buffer      |  OUTP --- 2 pF
  INN ---/\/\/---+--+  (Q 0.557) ----> (Q 1.065) ---> 2 followers +- OUTN --- 2 pF
                    +---------------------^---------------------+
                                          | VTUNE
  REF ---/\/\/--- tune: coupling, replica integrator with CM control, detectors,
                  error integrator, REF comparator ---> REFCLK
  IBIAS --- bias: PB PC NB lines, VCM, power-on reset     control: sequencer
```

## Results

This is a first cut. Every block is transistors and the whole circuit runs, but the sequencer mis-counts inside the whole-circuit simulation (see below), so the tuning loop is not yet shown to settle. The table gives each row of the specification with its figure at the typical corner. All figures are from the schematic (no layout exists yet), from one `signoff run signoff/tarlin.toml` on 8 cores (named below). The mismatch rows take 10 fixed-seed samples at tt. Rows that miss stand in `signoff/pending` with their reasons.

| row | limit | tt (schematic) | over corners (tt, ss_cold, ff_hot) or samples |
|---|---|---|---|
| function_10k_typical | min -2 max 2 dB | 0.0874 | met |
| function_10k | min -2 max 2 dB | 0.0874 | missed at ff_hot |
| function_1k_typical | min -2 max 2 dB | 0.11 | met |
| function_1k | min -2 max 2 dB | 0.11 | missed at ff_hot |
| cutoff_10k | min -5 max 5 % | 2.44 | met where measured, 1 runs gave no figure |
| cutoff_1k | min -5 max 5 % | 5.5 | missed at ff_hot, tt |
| cutoff_10k_mismatch | min -5 max 5 % | -2.19 to 26.8 over 10 samples | missed at tt_sample_1, tt_sample_10, tt_sample_2, tt_sample_4, tt_sample_5, tt_sample_6, tt_sample_8 |
| cutoff_1k_mismatch | min -5 max 5 % | -51.2 to 19.1 over 10 samples | missed at tt_sample_1, tt_sample_10, tt_sample_2, tt_sample_4, tt_sample_5, tt_sample_6, tt_sample_7, tt_sample_8 |
| magnitude_10k | max 0.5 dB | 0.0555 | met |
| magnitude_1k | max 0.5 dB | 0.058 | met |
| group_delay_10k | max 5 % | 0.931 | met where measured, 1 runs gave no figure |
| group_delay_1k | max 5 % | 0.66 | met where measured, 1 runs gave no figure |
| group_delay_10k_mismatch | max 5 % | 0.529 to 2.79 over 10 samples | met |
| group_delay_1k_mismatch | max 5 % | 0.733 to 2.02 over 10 samples | met |
| thd_10k | max -40 dB | -32.6 | missed at tt |
| thd_10k_mismatch | max -40 dB | -49.5 to -3.74 over 10 samples | missed at tt_sample_1, tt_sample_10, tt_sample_2, tt_sample_4, tt_sample_7, tt_sample_8 |
| noise_10k | max 150 uV | 210 | missed at ff_hot, tt |
| power_10k | max 50 uW | 43.5 | met |
| power_1k | max 50 uW | 42.7 | met |
| settle_10k | max 40 cycles | 48 | missed at ff_hot, tt |
| settle_1k | max 40 cycles | 48 | missed at ff_hot, tt |
| phase_margin_regulation | min 55 deg | 58.7, 72.5, 71.3, 72.9 | met at tt and ff_hot; no figure at ss_cold, where the loops bench stops at the tune replica case |
| phase_margin_common_mode | min 55 deg | 170, 170, 177, 167, 167, 177 | met at tt and ff_hot; no figure at ss_cold (same) |
| startup_settle | max 40 cycles | 46 | missed at tt |
| startup_common_mode | max 20 mV | 7.21 | met where measured, 2 runs gave no figure |
| model_cutoff | min -3 max 3 % | not measured | not built yet |
| logic_bench | max 0 count | not measured | not built yet |
| logic_reset | max 0 count | 0, 0, 0 | met |
| flow_violations | max 0 count | not measured | not built yet |
| flow_setup_slack | min 0 ns | not measured | not built yet |
| flow_hold_slack | min 0 ns | not measured | not built yet |
| cmrr_10k | min 40 dB | 243 | stretch, gates nothing |
| cmrr_1k | min 40 dB | 222 | stretch, gates nothing |
| dynamic_range_10k | min 62 dB | not measured | stretch, gates nothing |
| cell_phase_lag | min -1 max 1 mrad | 0.332 | missed at ff_hot, ss_cold |
| regulation_gain_10k | min 100 | 130, 140 | met at tt and ff_hot; no figure at ss_cold (same) |
| buffer_linearity | max -60 dB | -93.5 | met |
| replica_common_mode | max 0.5 % | 14.7 | missed at ff_hot, tt |
| integrator_offset | max 0.4 mV | sigma 0.319 over 10 samples | met |
| startup_preset | min 0.17 max 0.23 V | 0.0564 | missed at tt |
| reset_length | min 4 max 6 cycles | 0.038 | missed at ff_hot, tt |

The run was `.ci/run` (which ends in `signoff run signoff/tarlin.toml`) of commit fd7cae8 on a clean clone with an empty HOME; its verdict was SIGNOFF OPEN and it took 76 minutes on 8 cores. "No figure" or "runs gave no figure" at ss_cold means that the circuit found no operating point there (see Known limits). The typical function rows are met, but only because of where the mis-counting sequencer happens to leave VTUNE in this run; they are not yet evidence that the tuning loop works.

The response of the filter copy held at the VTUNE that each tt run ended on, and VTUNE from EN (the downward spikes are the sequencer restarting RESET):

![Differential response against the prototype](doc/plots/response.png)

![VTUNE from EN](doc/plots/tuning.png)

![Output noise, 10 kHz range](doc/plots/noise.png)

Noise and power, from the block benches at tt (`gm_noise`, `buffer_noise`, `gm_ac`, `biquad_ac`, `tune_lock`, `bias_startup`, each run with `signoff sim ... --corner tt`):

| share of the noise of one unit cell, 1 Hz to 20 kHz | % |
|---|---|
| regulation amplifiers | 59 |
| PMOS sources | 20 |
| M1 thermal | 11 |
| M1 flicker (5.7 uV/sqrt(Hz) at 1 Hz, input-referred) | 9 |

The buffer alone adds 24 uV rms (differential, 1 Hz to 20 kHz).

| block | supply current at tt (uA) |
|---|---|
| two biquads (16 cells, 6 replicas, 2 CMFB detectors) | 18.5 |
| tune (replica cell and its CM control 2.9) | 3.0 |
| buffer | 0.8 |
| bias | 0.24 |
| control (logic at 10 kHz) | 0.004 |

## Known limits of this cut

- **Sequencer in the whole circuit.** Inside the whole-circuit simulation the synthesised sequencer loses its state in the time steps where the REF comparator switches, so RESET ends early and restarts at random. The same netlist counts correctly on its own and beside the running tune block when its clock comes from an ideal source; Gear integration, tighter truncation and charge tolerances, shorter steps and a two-phase latch version did not mend it (design failures note). Until it is found, VTUNE is not shown to settle (`settle_10k`, `settle_1k`), and the tone and cutoff figures depend on where the sequencer happens to leave VTUNE: the typical function rows are met in this run, but a change elsewhere in the tune block moved the 10 kHz one to -3.27 dB.
- **ss_cold.** The kit's nfet_01v8 and pfet_01v8 bin at W 0.42 um, L 20 um has a negative PCLM at ss and 0 C, so the whole circuit has no operating point there. Moving those 63 devices to W 0.5 um let the ss_cold runs of `filter_10k` and `loops` run through (one `signoff sim` each, not in this cut), but it also moves the typical function figures through the sequencer fault above, so it waits for that fix.
- **Noise.** The regulation amplifiers' flicker noise dominates, and the 10 kHz noise is about 210 uV against 150 uV.
- **Linearity.** The gm_cell output can rise only about 100 mV above VCM at 1.8 V, so the full-scale THD misses badly.
- **Tuning-loop mismatch.** The replica's common-mode share at f_ref is about 15% against 0.5%, and the lock error spreads by several percent over mismatch samples.
- **Simulation time.** One whole-circuit transient takes about 12 minutes on one thread, against the 3 minutes aimed at. The whole-circuit benches therefore run 48 reference cycles (not 96) with at most 12 time steps a cycle, and the whole `.ci/run` took 76 minutes on 8 cores against the 30 aimed at.
- **Not built yet:** the Verilog-A model, READY's REF and VTUNE monitors, the sequencer's self-checking bench around the model and its OpenROAD flow, the layout of the first biquad, and the remaining planted faults.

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

At lock the replica integrator's output amplitude equals its input amplitude, so gm / (w_ref C_rep) = 2 with C_rep per side, and every filter capacitor is a fixed ratio of C_rep. The sequencer asserts RESET for 5 REF cycles after reset or a RANGE change (C_rep shorted, coupled nodes clamped to VCM, VTUNE held at a 0.20 V preset), then FAST for 12 cycles, then tracks. RANGE switches nine more equal capacitor units into every node, so VTUNE is the same in both ranges.

## Blocks

| block | file | function |
|---|---|---|
| `gm_cell` | `spice/gm_cell.spice` | pseudo-differential triode transconductor, regulated drain, cross-coupled Cgd neutralisation |
| `cm_control`, `cm_replica` | `spice/cm_control.spice` | half-width CMFF replica and CMFB detector degenerated by deep-triode devices |
| `biquad_1`, `biquad_2` | `spice/biquad.spice` | Gm-C biquads with floating MIM nodes and the 1 kHz bank |
| `buffer` | `spice/buffer.spice` | one NMOS-input follower per side |
| `filter` | `spice/filter.spice` | biquad_1, biquad_2, buffer |
| `tune` | `spice/tune.spice` | replica integrator, detectors, error integrator, gears, preset, REF comparator |
| `bias` | `spice/bias.spice` | bias lines from IBIAS, VCM, power-on reset |
| `control` | `rtl/control.sv` | RESET for 5 REF cycles after reset or a RANGE change, FAST for 12, then tracking |
| `tarlin` | `spice/tarlin.spice` | the whole circuit |

The design notes are in `doc/`: the review table (`doc/design_review.rst`), the notes on design failures and the datasheet plots.

## Use

The tools come with the machine: ngspice, Yosys (with `read_slang`), Icarus Verilog and `signoff`, the project's sign-off command. Python needs numpy, scipy, matplotlib and pytest (`python3 -m pip install -r requirements.txt`).

Run the whole filter at the typical corner in both ranges, print its figures and write the plots into `doc/plots/`:

    make run

Run the tests (pytest, the logic bench, then `signoff run` on every row):

    make test

`signoff run signoff/tarlin.toml` judges every row of the specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of what is not met or not built yet, with a reason for each row.

While designing, one bench at one corner is `signoff sim signoff/tarlin.toml BENCH --corner tt`.
