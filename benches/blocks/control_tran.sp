sequencer as transistors at 10 kHz
.param period=100u
.csparam vdd={vdd}
.csparam period={period}
.options rshunt=1e12
Vdd vdd 0 {vdd}

* STIMULUS
* The kit cells carry no junction or wire capacitance, so the time-step control
* sees little of a flop's switching, and one long step across a clock edge can
* leave a flop in the wrong state. Every edge therefore carries breakpoints
* 0.5 ns apart, after each of which ngspice restarts with a short step. A PWL
* repeated with r=0 loses these breakpoints in some periods, where a time point
* lands a rounding error before the edge (at ff_hot FAST then counted 2 to 4 after
* the RANGE change), and a PULSE loses them too. The clock is thus a series
* string of one-period sources, each an ordinary PWL at its own absolute times.
* rshunt ties the nodes between stacked devices.
.subckt ref_cycle out in td=0
Vc out in PWL({td} 0 {td+0.5n} {0.25*vdd} {td+1n} {0.5*vdd} {td+1.5n} {0.75*vdd} {td+2n} {vdd}
+ {td+4n} {vdd} {td+20n} {vdd} {td+period/2} {vdd} {td+period/2+0.5n} {0.75*vdd}
+ {td+period/2+1n} {0.5*vdd} {td+period/2+1.5n} {0.25*vdd} {td+period/2+2n} 0
+ {td+period/2+4n} 0 {td+period/2+20n} 0)
.ends
.subckt ref_8 out in td=0
X0 out c1 ref_cycle td={td}
X1 c1 c2 ref_cycle td={td+period}
X2 c2 c3 ref_cycle td={td+2*period}
X3 c3 c4 ref_cycle td={td+3*period}
X4 c4 c5 ref_cycle td={td+4*period}
X5 c5 c6 ref_cycle td={td+5*period}
X6 c6 c7 ref_cycle td={td+6*period}
X7 c7 in ref_cycle td={td+7*period}
.ends
* 40 periods, 0 to 4 ms
Xref0 refclk_src r1 ref_8 td=0
Xref1 r1 r2 ref_8 td={8*period}
Xref2 r2 r3 ref_8 td={16*period}
Xref3 r3 r4 ref_8 td={24*period}
Xref4 r4 0 ref_8 td={32*period}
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
