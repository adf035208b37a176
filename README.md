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

The table below is from the clean-clone CI run of commit d06e1f0. The circuit has changed since: VCM is now referred to an lvt threshold, the regulation amplifiers and PMOS sources are quieter, the neutralisation tracks the MOS corner, and the cutoff is taken from the AC phase. On that circuit (schematic, `signoff sim` of single benches at commits 7025b13 and 7524378) `noise_10k` reads 130.8 uV at tt, 119.7 uV at ss_cold and 146.7 uV at ff_hot, `power_10k` 41.0 uW at tt, `thd_10k` -53.0 dB at ff_hot and -47.9 dB at ss_cold, `cutoff_10k` -1.38% at tt by phase, and the replica's common-mode loop has 50.5 degrees at ss_cold. The whole table is not yet rerun on this circuit.

This is a first cut. Every block is transistors and the whole circuit runs with the sequencer counting. The tuning loop locks both ranges within 3.3% of the cutoff at tt, ss_cold and ff_hot. Over mismatch samples the lock still spreads by up to 17%.

The figures below are from the schematic (no layout exists yet). They come from the clean-clone `.ci/run` of commit d06e1f0 (empty HOME, SIGNOFF OPEN, 26 minutes on 8 cores), whose `signoff run` judged every row, corner and sample. The power figures at ss_cold and ff_hot, which no row judges, come from `signoff sim signoff/tarlin.toml filter_10k filter_1k tune_offset -j 7` on commit 03e9860, whose circuit is the same. Rows that miss stand in `signoff/pending` with their reasons.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_10k_typical | min -2 max 2 dB | -0.43 | (tt row) | (tt row) |
| function_10k | min -2 max 2 dB | -0.43 | -0.57 | -0.60 |
| function_1k_typical | min -2 max 2 dB | 0.16 | (tt row) | (tt row) |
| function_1k | min -2 max 2 dB | 0.16 | 0.49 | -1.23 |
| cutoff_10k | min -5 max 5 % | 0.09 | -2.03 | 1.09 |
| cutoff_1k | min -5 max 5 % | 1.62 | 3.23 | -2.98 |
| cutoff_10k_mismatch | min -5 max 5 % | -15.2 to +3.4 over 10 samples | | |
| cutoff_1k_mismatch | min -5 max 5 % | -17.4 to +6.7 over 10 samples | | |
| magnitude_10k | max 0.5 dB | 0.058 | | |
| magnitude_1k | max 0.5 dB | 0.060 | | |
| group_delay_10k | max 5 % | 0.80 | 0.93 | 2.60 |
| group_delay_1k | max 5 % | 0.68 | 0.60 | 0.72 |
| group_delay_10k_mismatch | max 5 % | 0.59 to 4.77 over 10 samples | | |
| group_delay_1k_mismatch | max 5 % | 0.54 to 3.50 over 10 samples | | |
| noise_10k | max 150 uV | 216 | 149 | 290 |
| power_10k | max 50 uW | 41.9 | 34.9 | 48.4 |
| power_1k | max 50 uW | 41.8 | 35.1 | 47.4 |
| settle_10k | max 40 cycles | 27 | 25 | 21 |
| settle_1k | max 40 cycles | 28 | 24 | 27 |
| reset_length | min 4 max 6 cycles | 5.59 | 4.41 | 5.78 |
| thd_10k | max -40 dB | -56.2 | -44.4 | -54.3 |
| thd_10k_mismatch | max -40 dB | -55.9 to -43.6 over 10 samples | | |
| phase_margin_regulation | min 55 deg | 58.7 | 63.1 | 56.6 |
| phase_margin_common_mode | min 55 deg | 167 | 167 | 168 |
| regulation_gain_10k | min 100 | 130 | 129 | 123 |
| replica_common_mode | max 0.5 % | 3.28 | 6.08 | 0.54 |
| integrator_offset | max 0.4 mV | sigma 0.362 over 10 samples | | |
| buffer_linearity | max -60 dB | -93.5 | -80.2 | -103.4 |
| startup_settle | max 40 cycles | 27 | 26 | 22 |
| startup_common_mode | max 20 mV | 7.06 | 7.29 | 6.89 |
| startup_preset | min 0.17 max 0.23 V | 0.057 | 0.056 | 0.104 |
| device_operating_points | max 0 | 0 | 0 | 0 |
| sequencer_cells_fast, after a RANGE change | min 11.5 max 12.5 cycles | 12 | 12 | 11 |

An empty cell is a row that judges only tt. VTUNE ends at 0.200 V (10 kHz) and 0.204 V (1 kHz) at tt, and at 0.199 to 0.216 V over the corners.

The response of the filter copy held at the VTUNE that each tt run ended on, and VTUNE from EN, which shows RESET with VTUNE at its preset, FAST for 12 cycles and then tracking (`make run` on commit 03e9860):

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

One whole-circuit transient of 48 reference cycles, run alone from the `make run` folders of commit 03e9860, took 103 s of wall time at 10 kHz and 72 s at 1 kHz. Its CPU time was 198 s and 136 s, because the Icarus co-simulation of the sequencer runs in a thread of its own beside ngspice's one. `make run` took 4.3 minutes.

## Known limits of this cut

- **Lock over mismatch.** Current mismatch between the replica's two halves lands on its 29 MOhm loss, so with mismatch its outputs sit up to 127 mV apart and swing unequally (51 and 103 mV against 80 mV of input in a scratch rerun); the detectors average the two sides, which holds the lock only to first order. The detectors' input restores, followers and leaks also leave a sigma of 1.9 mV of amplitude offset at 57 mV of detector swing (`tune_offset`), about 3.3% of cutoff. Over the 10 whole-circuit samples the cutoff spreads from -15.2% to +3.4% at 10 kHz and from -17.4% to +6.7% at 1 kHz.
- **Replica common mode.** The replica's common mode at f_ref follows the differential DC offset at its output (about 0.3% of the input per mV, and 16 mV of offset at tt from the restore pair's systematic offset, both from scratch copies of the `tune_lock` deck on commit 03e9860's circuit): 3.3% at tt and 6.1% at ss_cold against 0.5%. The detectors average OUTP and OUTN, so it moves the lock only in second order.
- **THD at ss_cold.** `thd_10k` reads -44.4 dB at ss_cold and -43.6 dB in the worst mismatch sample, inside the -40 dB limit but short of the -50 dB target.
- **Noise.** The regulation amplifiers' flicker noise dominates, and the 10 kHz noise is 216 uV at tt and 290 uV at ff_hot against 150 uV.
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

At lock the replica integrator's output amplitude equals its input amplitude, so gm / (w_ref C_rep) = 2 with C_rep per side, and every filter capacitor is a fixed ratio of C_rep. The sequencer asserts RESET for 5 REF cycles after reset or a RANGE change (C_rep shorted, coupled nodes clamped to VCM, VTUNE held at a 0.20 V preset), then FAST for 12 cycles, then tracks. RANGE switches nine more capacitor units into every filter node and into the replica. The replica's bank units are 15% larger than its main unit, because its fixed parasitics do not scale with the bank, so that VTUNE is about the same in both ranges.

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

The tools come with the machine: ngspice (with `d_cosim` and its Icarus library), Yosys (with `read_slang`), Icarus Verilog and `signoff`, the project's sign-off command. Python needs numpy, scipy, matplotlib and pytest at the versions pinned in `requirements.txt` (`python3 -m pip install -r requirements.txt`); those are the versions that the figures above were made with.

Run every command from the project's root, where `PDK_ROOT` defaults to /opt/pdk and `FLOW_HOME` (the OpenROAD flow) to /opt/orfs/flow. The figures were made with ngspice 45, Yosys 0.69, Icarus Verilog 13.0, OpenROAD from the flow at /opt/orfs/flow, Python 3.11 and signoff 1.6c.

Run the whole filter at the typical corner in both ranges, print its figures and write the plots into `doc/plots/` (about 5 minutes). `make run` exits non-zero while any row that it runs misses, after both ranges have run and the plots are written; each `signoff sim` ends with a line `Not a sign-off. Schematic of tarlin; runs in build/signoff/...`:

    make run

Run the tests (pytest, the logic bench, then `signoff run` on every row, the sequencer's OpenROAD flow included):

    make test

`signoff run signoff/tarlin.toml` judges every row of the specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of what is not met or not built yet, with a reason for each row.

Every bench, the block decks under `benches/blocks/` included, runs alone at one corner with `signoff sim signoff/tarlin.toml BENCH --corner tt` (add `--samples 0` to skip the mismatch samples). The whole-circuit benches take at least 12 time steps a reference cycle and run 48 cycles.
