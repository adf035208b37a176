tune lock from displaced initial conditions, 10 kHz range
.param fref=10k tper={1/fref} rngv={vdd}

* SUPPLY AND BIAS BLOCK
Vdd vdd 0 {vdd}
Ibias 0 ibias 100n
Ren vdd en 1k
Xbias ibias en vtune vcm rst_n pb pc nb vdd 0 bias
Cw_vcm vcm 0 50f
Cw_pb pb 0 50f
Cw_pc pc 0 50f
Cw_nb nb 0 50f

* REFERENCE THROUGH THE SOURCE IMPEDANCE
Vref ref_src 0 dc 0.9 sin(0.9 0.1 {fref})
Rref ref_src ref 10k

* SEQUENCER: RESET 5 CYCLES, FAST 12, THEN TRACKING
Vreset reset_in 0 pwl(0 {vdd} {5*tper} {vdd} {5*tper+2n} 0)
Vfast fast_in 0 pwl(0 0 {5*tper} 0 {5*tper+2n} {vdd} {17*tper} {vdd} {17*tper+2n} 0)
Vrng rng_in 0 {rngv}
Vrng_b rng_b_in 0 {vdd-rngv}

* LOGIC DRIVERS, AS IN THE SEQUENCER
Xreset reset_in 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2
Xfast fast_in 0 0 vdd vdd fast sky130_fd_sc_hd__buf_2
Xrng rng_in 0 0 vdd vdd rng sky130_fd_sc_hd__buf_2
Xrng_b rng_b_in 0 0 vdd vdd rng_b sky130_fd_sc_hd__buf_2
Cw_reset reset 0 10f
Cw_fast fast 0 10f
Cw_rng rng 0 30f
Cw_rng_b rng_b 0 30f

* VTUNE LOAD: 22 AMPLIFIER INPUTS AND WIRE
Cload vtune 0 3p
Cwire vtune 0 20f

Xdut ref vtune vcm rng rng_b reset fast refclk pb pc nb vdd 0 tune


* DISPLACED START: COUPLING NODES AT +-0.3 V, 200 MV ON C_REP
.ic v(xdut.replica_in)={vdd/2+0.3} v(xdut.replica_ref)={vdd/2-0.3}
.ic v(xdut.sense_p)={vdd/2+0.3} v(xdut.sense_n)={vdd/2-0.3} v(xdut.sense_ref)={vdd/2+0.3}
.ic v(xdut.outp)={vdd/2+0.1} v(xdut.outn)={vdd/2-0.1}

.control
set num_threads=1
save v(vtune)
let ncyc = 80
let period = 1e-4
tran 0.5u 8m

* cycle averages of VTUNE
let vta = vector(ncyc)
let final = 0
let k = 0
while k < ncyc
  let t1 = k*period
  let t2 = t1 + period
  meas tran cyc_avg avg v(vtune) from=$&t1 to=$&t2
  let vta[k] = cyc_avg
  if k >= ncyc - 5
    let final = final + cyc_avg/5
  end
  let k = k + 1
end
let settle = 0
let k = 0
while k < ncyc
  if abs(vta[k]/final - 1) > 0.01
    let settle = k + 1
  end
  let k = k + 1
end

echo "vtune = $&final"
echo "settle_cycles = $&settle"
.endc
.end
