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

This is a first cut. Every block is transistors, the whole circuit runs with the sequencer counting, and at the typical corner the tuning loop locks both ranges within 5% of the cutoff. Over the corners the lock point still moves by up to 23%.

The figures below are from the schematic (no layout exists yet). The whole-circuit rows at tt come from `signoff sim signoff/tarlin.toml BENCH --corner tt --samples 0` of each bench on the final commit, and the ss_cold and ff_hot columns from the same command at those corners on clean clones with the same circuit. The `loops`, `thd_10k`, `startup` and block-bench figures come from the same command on commit 6495961, whose circuit differs only in that capacitor (0.41 pF against 0.34 pF), which moves VTUNE only when FAST ends. The `thd_10k`, `startup`, `integrator_offset`, `replica_common_mode` and `thd_10k_mismatch` figures, and the worst-of-three figures, come from the clean-clone `.ci/run` of commit 3f88a6f (SIGNOFF OPEN, 21 minutes on 8 cores), which judged every row, corner and sample; the whole-circuit figures in the table agree with it. The full `signoff run` of CI judges every row, corner and sample; rows that miss stand in `signoff/pending` with their reasons.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_10k_typical | min -2 max 2 dB | -1.13 | (tt row) | (tt row) |
| function_10k | min -2 max 2 dB | -1.13 | -3.00 | -3.23 |
| function_1k_typical | min -2 max 2 dB | -1.52 | (tt row) | (tt row) |
| function_1k | min -2 max 2 dB | -1.52 | -1.99 | -8.72 |
| cutoff_10k | min -5 max 5 % | -2.38 | -9.20 | -6.82 |
| cutoff_1k | min -5 max 5 % | -4.18 | -4.92 | -23.4 |
| magnitude_10k | max 0.5 dB | 0.057 | 0.081 | 0.101 |
| magnitude_1k | max 0.5 dB | 0.058 | 0.059 | 0.078 |
| group_delay_10k | max 5 % | 0.93 | 0.87 | 2.59 |
| group_delay_1k | max 5 % | 0.67 | 0.59 | 0.65 |
| noise_10k | max 150 uV | 223 | 167 | 323 |
| power_10k | max 50 uW | 41.5 | 34.1 | 46.7 |
| power_1k | max 50 uW | 40.9 | 34.3 | 42.7 |
| settle_10k | max 40 cycles | 33 | 29 | 32 |
| settle_1k | max 40 cycles | 40 | 35 | 45 |
| reset_length | min 4 max 6 cycles | 4.66 | 4.45 | 4.80 |
| thd_10k | max -40 dB | -62.5 | -47.6 (worst of three) | |
| phase_margin_regulation | min 55 deg | 58.7 | 63.1 | 56.6 |
| phase_margin_common_mode | min 55 deg | 167 | 167 | 168 |
| regulation_gain_10k | min 100 | 130 | 129 | 123 |
| replica_common_mode | max 0.5 % | 18.6 | 49.2 (worst of three) | |
| integrator_offset | max 0.4 mV | sigma 0.361 over 10 samples | | |
| buffer_linearity | max -60 dB | -93.5 | | |
| startup_settle | max 40 cycles | 33 | 30 to 34 over the three corners | |
| startup_common_mode | max 20 mV | 7.07 | 17.8 | |
| startup_preset | min 0.17 max 0.23 V | 0.058 | 0.056 | |
| thd_10k_mismatch | max -40 dB | -56.9 to -44.4 over 10 samples | | |
| device_operating_points | max 0 | 0 | 0 | 0 |
| sequencer_cells_fast, after a RANGE change | min 11.5 max 12.5 cycles | 12 | 12 | 11 |

An empty cell was not run for this table. The 1 kHz figures at ff_hot are the worst of the lock: VTUNE ends at 0.166 V there against 0.192 V at tt.

The response of the filter copy held at the VTUNE that each tt run ended on, and VTUNE from EN, which shows RESET with VTUNE at its preset, FAST for 12 cycles and then tracking (the tt runs of commit 6495961):

![Differential response against the prototype](doc/plots/response.png)

![VTUNE from EN](doc/plots/tuning.png)

![Output noise, 10 kHz range](doc/plots/noise.png)

Noise and power, from the block benches at tt on commit 6495961 (`gm_noise`, `buffer_noise`, `gm_ac`, `biquad_ac`, `tune_lock`, `bias_startup`, `buffer_thd`, `control_tran`, each run with `signoff sim ... --corner tt --samples 0`):

| share of the noise of one unit cell, 1 Hz to 20 kHz | % |
|---|---|
| regulation amplifiers | 59 |
| PMOS sources | 21 |
| M1 thermal | 11 |
| M1 flicker (5.7 uV/sqrt(Hz) at 1 Hz, input-referred) | 9 |

The buffer alone adds 24 uV rms (differential, 1 Hz to 20 kHz).

| block | supply current at tt (uA) |
|---|---|
| two biquads (16 cells, 6 replicas, 2 CMFB detectors) | 21.2 |
| tune | 3.0 |
| buffer | 0.8 |
| bias (with the VCM follower) | 0.63 |
| control (kit cells, logic at 10 kHz) | 0.004 |

One whole-circuit transient of 48 reference cycles took about 2.5 minutes (10 kHz) and 1.6 minutes (1 kHz) of wall time on one thread each, while other runs shared the 8 cores (tt runs of commit 6495961).

## Known limits of this cut

- **Lock over corners.** The restore bias of the tune block is unbalanced (its nfet diode takes about seven times the current of its pfet partner), so nodes that carry a swing rectify and the replica inputs sit 2 to 3 mV apart at lock. With the detector offsets this moves the lock point over the corners: the 10 kHz cutoff is -9.2% at ss_cold and -6.1% at ff_hot, and the 1 kHz cutoff -22.8% at ff_hot. The replica capacitor is sized so that tt is centred.
- **Lock over mismatch.** The replica input is divided to 41 mV, so each mV of detector or restore offset is worth about 2.4% of cutoff, and the lock spreads by several percent over mismatch samples. The replica's common-mode share at f_ref is 18.6% against 0.5%.
- **1 kHz settling.** The 1 kHz tracking lock point lies a few mV below where FAST leaves VTUNE, and tracking closes slowly, so `settle_1k` reads 40 cycles at tt and 45 at ff_hot.
- **Noise.** The regulation amplifiers' flicker noise dominates, and the 10 kHz noise is 223 uV against 150 uV.
- **Co-simulation.** ngspice lowercases the path of the compiled RTL in the `d_cosim` model, so the project must sit at a path without capital letters.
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

At lock the replica integrator's output amplitude equals its input amplitude, so gm / (w_ref C_rep) = 2 with C_rep per side, and every filter capacitor is a fixed ratio of C_rep. The sequencer asserts RESET for 5 REF cycles after reset or a RANGE change (C_rep shorted, coupled nodes clamped to VCM, VTUNE held at a 0.20 V preset), then FAST for 12 cycles, then tracks. RANGE switches nine more capacitor units into every filter node and into the replica. The replica's bank units are 21% larger than its main unit, because its fixed parasitics do not scale with the bank, so that VTUNE is about the same in both ranges.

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
| `control` (simulation) | `spice/control_cosim.spice`, `rtl/sim/control_cosim.sv` | the RTL in the whole-circuit benches through `d_cosim` |
| `tarlin` | `spice/tarlin.spice` | the whole circuit |

The design notes are in `doc/`: the review table (`doc/design_review.rst`), the notes on design failures and the datasheet plots.

## Use

The tools come with the machine: ngspice (with `d_cosim` and its Icarus library), Yosys (with `read_slang`), Icarus Verilog and `signoff`, the project's sign-off command. Python needs numpy, scipy, matplotlib and pytest at the versions pinned in `requirements.txt` (`python3 -m pip install -r requirements.txt`); those are the versions that the figures above were made with.

Run the whole filter at the typical corner in both ranges, print its figures and write the plots into `doc/plots/` (about 5 minutes):

    make run

Run the tests (pytest, the logic bench, then `signoff run` on every row; about 21 minutes on 8 cores):

    make test

`signoff run signoff/tarlin.toml` judges every row of the specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of what is not met or not built yet, with a reason for each row.

Every bench, the block decks under `benches/blocks/` included, runs alone at one corner with `signoff sim signoff/tarlin.toml BENCH --corner tt` (add `--samples 0` to skip the mismatch samples). The whole-circuit benches take at least 12 time steps a reference cycle and run 48 cycles.
