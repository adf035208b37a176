sequencer as transistors at 10 kHz
.param period=100u
.csparam vdd={vdd}
.csparam period={period}
.options rshunt=1e12
Vdd vdd 0 {vdd}

* STIMULUS
* The kit cells carry no junction or wire capacitance, and ngspice steps across
* their switching unless told not to. The clock therefore has a 2 ns edge with
* dense time points around each edge (the waveform repeats every period), and
* rshunt ties the nodes between stacked devices. Without both, the counter flops
* gain or lose counts at some edges.
Vclk refclk_src 0 PWL(
+ 0n 0 0.1n {0.05*vdd} 0.2n {0.1*vdd} 0.3n {0.15*vdd} 0.4n {0.2*vdd} 0.5n {0.25*vdd}
+ 0.6n {0.3*vdd} 0.7n {0.35*vdd} 0.8n {0.4*vdd} 0.9n {0.45*vdd} 1n {0.5*vdd} 1.1n {0.55*vdd}
+ 1.2n {0.6*vdd} 1.3n {0.65*vdd} 1.4n {0.7*vdd} 1.5n {0.75*vdd} 1.6n {0.8*vdd} 1.7n {0.85*vdd}
+ 1.8n {0.9*vdd} 1.9n {0.95*vdd} 2n {vdd} 2.2n {vdd} 2.5n {vdd} 3n {vdd}
+ 4n {vdd} 6n {vdd} 10n {vdd} 20n {vdd} 50n {vdd} 100n {vdd}
+ 200n {vdd} 500n {vdd} 1000n {vdd} 50000n {vdd} 50000.1n {0.95*vdd} 50000.2n {0.9*vdd}
+ 50000.3n {0.85*vdd} 50000.4n {0.8*vdd} 50000.5n {0.75*vdd} 50000.6n {0.7*vdd} 50000.7n {0.65*vdd} 50000.8n {0.6*vdd}
+ 50000.9n {0.55*vdd} 50001n {0.5*vdd} 50001.1n {0.45*vdd} 50001.2n {0.4*vdd} 50001.3n {0.35*vdd} 50001.4n {0.3*vdd}
+ 50001.5n {0.25*vdd} 50001.6n {0.2*vdd} 50001.7n {0.15*vdd} 50001.8n {0.1*vdd} 50001.9n {0.05*vdd} 50002n 0
+ 50002.2n 0 50002.5n 0 50003n 0 50004n 0 50006n 0 50010n 0
+ 50020n 0 50050n 0 50100n 0 50200n 0 50500n 0 51000n 0
+ 100000n 0
+ ) r=0
Rclk refclk_src refclk 100
Vrst rst_src 0 PWL(0 0 150u 0 150.1u {vdd})
Rrst rst_src rst_n 1k
Vrange range_src 0 PWL(0 {vdd} 2050u {vdd} 2050.1u 0)
Rrange range_src range 1k

Xdut refclk rst_n range rng rng_b reset fast ready vdd 0 control_cells
Crng rng 0 20f
Crng_b rng_b 0 20f
Creset reset 0 20f
Cfast fast 0 20f
Cready ready 0 20f

.control
set num_threads=1
save v(refclk) v(rst_n) v(rng) v(rng_b) v(reset) v(fast) v(ready) i(vdd)
tran 0.5u 3.9m 0 2u
let half = vdd / 2
let tper = period

* reset release, first edge after it at 200 us
meas tran t_edge1 when v(refclk)=half rise=3
meas tran reset_start min v(reset) from=1u to=190u
meas tran t_reset_fall when v(reset)=half fall=1
meas tran t_fast_rise when v(fast)=half rise=1
meas tran t_fast_fall when v(fast)=half fall=1
meas tran ready_max max v(ready) from=1u to=3.9m
let reset_cycles = (t_reset_fall - t_edge1) / tper + 1
let fast_cycles = (t_fast_fall - t_fast_rise) / tper
let reset_fast_skew_ns = abs(t_fast_rise - t_reset_fall) * 1e9
echo "reset_held_v = $&reset_start"
echo "reset_cycles = $&reset_cycles"
echo "fast_cycles = $&fast_cycles"
echo "reset_fast_skew_ns = $&reset_fast_skew_ns"
echo "ready_max_v = $&ready_max"

* range change at 2050 us, next edge at 2100 us
meas tran t_rng_fall when v(rng)=half fall=1
meas tran t_rng_b_rise when v(rng_b)=half rise=1
meas tran t_reset_rise when v(reset)=half rise=1
meas tran t_reset_fall2 when v(reset)=half fall=2
meas tran t_fast_fall2 when v(fast)=half fall=2
let rng_reset_skew_ns = abs(t_rng_fall - t_reset_rise) * 1e9
let rng_b_skew_ns = abs(t_rng_b_rise - t_rng_fall) * 1e9
let range_edge_us = t_reset_rise * 1e6
let reset_cycles_range = (t_reset_fall2 - t_reset_rise) / tper
let fast_cycles_range = (t_fast_fall2 - t_reset_fall2) / tper
echo "range_edge_us = $&range_edge_us"
echo "rng_reset_skew_ns = $&rng_reset_skew_ns"
echo "rng_b_skew_ns = $&rng_b_skew_ns"
echo "reset_cycles_range = $&reset_cycles_range"
echo "fast_cycles_range = $&fast_cycles_range"

* supply, whole periods in the fast phase
meas tran idd_run avg i(vdd) from=700u to=1700u
let idd_na = -idd_run * 1e9
echo "idd_na = $&idd_na"
.endc
.end
