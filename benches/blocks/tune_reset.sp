tune lock from displaced initial conditions, 10 kHz range
.param fref=10k tper={1/fref} rngv={vdd}

* SUPPLIES AND BENCH BIAS
Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}
Vcm_src vcm_src 0 {vdd/2}
Rcm vcm_src vcm 1Meg
Ccm vcm 0 4p
Inb vbias nb 100n
Xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ipb pb 0 100n
Xpb pb pb vbias vbias sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Bpc pc 0 v=v(pb)-0.25

* REFERENCE THROUGH THE SOURCE IMPEDANCE
Vref ref_src 0 dc 0.9 sin(0.9 0.1 {fref})
Rref ref_src ref 10k

* SEQUENCER: RESET 5 CYCLES, FAST 12, THEN TRACKING
Vreset reset 0 pwl(0 {vdd} {5*tper} {vdd} {5*tper+20n} 0)
Vfast fast 0 pwl(0 0 {5*tper} 0 {5*tper+20n} {vdd} {17*tper} {vdd} {17*tper+20n} 0)
Vrng rng 0 {rngv}
Vrng_b rng_b 0 {vdd-rngv}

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
