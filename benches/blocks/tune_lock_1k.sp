tune lock from reset, 1 kHz range
.param fref=1k tper={1/fref} rngv=0

* SUPPLIES AND BIAS BLOCK
* The bias block runs from its own source, so that idd stays the tune block's own.
Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}
Ibias 0 ibias 100n
Ren vbias en 1k
Xbias ibias en vtune vcm rst_n pb pc nb vbias 0 bias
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


.control
set num_threads=1
save v(vtune) v(refclk) v(xdut.outp) v(xdut.outn) v(xdut.replica_in) v(xdut.replica_ref) i(vdd)
let ncyc = 80
let period = 1e-3
tran 5u 80m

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

* ripple over the last cycle, clock and supply over the last five
let t_a = (ncyc-5)*period
let t_l = (ncyc-1)*period
let t_b = ncyc*period
meas tran vt_max max v(vtune) from=$&t_l to=$&t_b
meas tran vt_min min v(vtune) from=$&t_l to=$&t_b
let ripple = (vt_max - vt_min)*1000
meas tran clk_a when v(refclk)=0.9 rise=70
meas tran clk_b when v(refclk)=0.9 rise=75
let clk_period = (clk_b - clk_a)/5*1e6

* replica common mode at f_ref against the replica input, last 10 cycles
let t_c = (ncyc-10)*period
let w = 2*pi/period
let cm = (v(xdut.outp)+v(xdut.outn))/2
let din = v(xdut.replica_in)-v(xdut.replica_ref)
let cm_s = cm*sin(w*time)
let cm_c = cm*cos(w*time)
let in_s = din*sin(w*time)
let in_c = din*cos(w*time)
meas tran cms integ cm_s from=$&t_c to=$&t_b
meas tran cmc integ cm_c from=$&t_c to=$&t_b
meas tran ins integ in_s from=$&t_c to=$&t_b
meas tran inc integ in_c from=$&t_c to=$&t_b
let op_s = v(xdut.outp)*sin(w*time)
let op_c = v(xdut.outp)*cos(w*time)
let on_s = v(xdut.outn)*sin(w*time)
let on_c = v(xdut.outn)*cos(w*time)
meas tran ops integ op_s from=$&t_c to=$&t_b
meas tran opc integ op_c from=$&t_c to=$&t_b
meas tran ons integ on_s from=$&t_c to=$&t_b
meas tran onc integ on_c from=$&t_c to=$&t_b
let outp_amp = 2*sqrt(ops^2 + opc^2)/(t_b - t_c)*1000
let outn_amp = 2*sqrt(ons^2 + onc^2)/(t_b - t_c)*1000
let cm_share = 100*sqrt(cms^2 + cmc^2)/sqrt(ins^2 + inc^2)
let in_amp = 2*sqrt(ins^2 + inc^2)/(t_b - t_c)*1000

meas tran idd avg i(vdd) from=$&t_a to=$&t_b
let idd_ua = -idd*1e6

echo "vtune = $&final"
echo "settle_cycles = $&settle"
echo "ripple_mv = $&ripple"
echo "cm_share_pct = $&cm_share"
echo "input_amp_mv = $&in_amp"
echo "outp_amp_mv = $&outp_amp"
echo "outn_amp_mv = $&outn_amp"
echo "refclk_period_us = $&clk_period"
echo "idd_ua = $&idd_ua"
.endc
.end
