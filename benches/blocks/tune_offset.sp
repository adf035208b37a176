tune loop offset at lock, 10 kHz range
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


.control
set num_threads=1
save v(vtune) v(xdut.sense_p) v(xdut.sense_n) v(xdut.sense_ref) v(xdut.hold_p) v(xdut.hold_n) v(xdut.hold_ref)
+ v(xdut.outp) v(xdut.outn) v(xdut.xreplica.xp)
let ncyc = 60
let period = 1e-4
tran 0.5u 6m

* amplitudes at the three detector inputs over the last 10 cycles
let t_c = (ncyc-10)*period
let t_b = ncyc*period
let w = 2*pi/period
let pn = (v(xdut.sense_p)-v(xdut.sense_n))/2
let pn_s = pn*sin(w*time)
let pn_c = pn*cos(w*time)
let rf_s = v(xdut.sense_ref)*sin(w*time)
let rf_c = v(xdut.sense_ref)*cos(w*time)
meas tran pns integ pn_s from=$&t_c to=$&t_b
meas tran pnc integ pn_c from=$&t_c to=$&t_b
meas tran rfs integ rf_s from=$&t_c to=$&t_b
meas tran rfc integ rf_c from=$&t_c to=$&t_b
let a_rep = 2*sqrt(pns^2 + pnc^2)/(t_b - t_c)*1000
let a_ref = 2*sqrt(rfs^2 + rfc^2)/(t_b - t_c)*1000

* the integrator input that holds VTUNE still is its own offset
let t_a = (ncyc-5)*period
meas tran h_ref avg v(xdut.hold_ref) from=$&t_a to=$&t_b
meas tran h_p avg v(xdut.hold_p) from=$&t_a to=$&t_b
meas tran h_n avg v(xdut.hold_n) from=$&t_a to=$&t_b
meas tran vt avg v(vtune) from=$&t_a to=$&t_b
let ota_mv = (h_ref - (h_p + h_n)/2)*1000
let offset = a_ref - a_rep
let lock_error = 100*offset/a_ref

* SHARES OF THE AMPLITUDE OFFSET
* At lock the offset is the integrator offset, plus the detector drops (sense peak to hold
* average) of REF against the mean of the replica pair, less the restore levels likewise.
* The drop holds the follower and the leak together.
meas tran pk_ref max v(xdut.sense_ref) from=$&t_a to=$&t_b
meas tran pk_p max v(xdut.sense_p) from=$&t_a to=$&t_b
meas tran pk_n max v(xdut.sense_n) from=$&t_a to=$&t_b
meas tran dc_ref avg v(xdut.sense_ref) from=$&t_a to=$&t_b
meas tran dc_p avg v(xdut.sense_p) from=$&t_a to=$&t_b
meas tran dc_n avg v(xdut.sense_n) from=$&t_a to=$&t_b
let detector_mv = ((pk_ref - h_ref) - (pk_p - h_p + pk_n - h_n)/2)*1000
let restore_mv = -(dc_ref - (dc_p + dc_n)/2)*1000

* The replica's p-side drain sets its gm against the filter cells' at the same VTUNE.
meas tran xp avg v(xdut.xreplica.xp) from=$&t_a to=$&t_b
let replica_amp_mv = -a_ref*(xp - vt)/vt

* The replica's output offset splits the swing unequally between the detectors, which lowered
* the lock by about 1.5% per 100 mV squared in whole-circuit runs.
let dout = v(xdut.outp) - v(xdut.outn)
meas tran out_dc avg dout from=$&t_a to=$&t_b
let output_offset_mv = out_dc*1000
let output_offset_share_mv = -a_ref*1.5*out_dc^2

echo "vtune = $&vt"
echo "detector_amp_mv = $&a_ref"
echo "offset_mv = $&offset"
echo "integrator_offset_mv = $&ota_mv"
echo "lock_error_pct = $&lock_error"
echo "detector_mv = $&detector_mv"
echo "restore_mv = $&restore_mv"
echo "replica_amp_mv = $&replica_amp_mv"
echo "output_offset_mv = $&output_offset_mv"
echo "output_offset_share_mv = $&output_offset_share_mv"
.endc
.end
