biquad_1 and biquad_2 alone, fitted w0 and Q in both ranges
.csparam supply_level={vdd}
Vdd vdd 0 {vdd}

* BIAS BLOCK AND RANGE DRIVERS
* They have their own supply source so that supply_ua stays the current of the biquads and the load.
Vbias vbias 0 {vdd}
Ibias 0 ibias 100n
Ren vbias en 1k
Xbias ibias en vtune vcm rst_n pb pc nb vbias 0 bias
Cw_vcm vcm 0 50f
Cw_pb pb 0 50f
Cw_pc pc 0 50f
Cw_nb nb 0 50f
Vrange range 0 {vdd}
Vrange_b range_b 0 0
Xrng range 0 0 vbias vbias rng sky130_fd_sc_hd__buf_2
Xrng_b range_b 0 0 vbias vbias rngb sky130_fd_sc_hd__buf_2
Cw_rng rng 0 30f
Cw_rngb rngb 0 30f

* INPUT THROUGH 20 kOhm A SIDE
* The sources and the load's output hold sit on a follower of VCM, so that the VCM line
* carries no signal current. The follower is the external driver's DC level, not one of
* our blocks; the whole-circuit benches drive the filter from its pins.
Ecm cm 0 vcm 0 1
Vtune vtune 0 0.2
Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac -0.5

* BIQUAD 1 INTO THE INPUT OF BIQUAD 2
R1p sp i1p 20k
R1n sn i1n 20k
X1 i1p i1n b1p b1n vtune vcm rng rngb 0 pb pc nb vdd 0 biquad_1
Xload b1p b1n lo lo vtune vbl pb pc vdd 0 gm_cell
Xload_replica b1p b1n vtune vbl pb pc vdd 0 cm_replica
Vlo lo cm 0

* BIQUAD 2 INTO THE BUFFER GATES
R2p sp i2p 20k
R2n sn i2n 20k
X2 i2p i2n b2p b2n vtune vcm rng rngb 0 pb pc nb vdd 0 biquad_2
C2p b2p 0 50f
C2n b2n 0 50f

.control
set num_threads=1
save all
tran 1u 200u
meas tran raw_supply avg vdd#branch from=150u to=200u
let supply_ua = -1e6*raw_supply
echo "supply_ua = $&supply_ua"
meas tran raw_a1 find v(x1.ap) at=200u
meas tran raw_an1 find v(x1.an) at=200u
meas tran raw_b1 find v(b1p) at=200u
meas tran raw_bn1 find v(b1n) at=200u
meas tran raw_a2 find v(x2.ap) at=200u
meas tran raw_an2 find v(x2.an) at=200u
meas tran raw_b2 find v(b2p) at=200u
meas tran raw_bn2 find v(b2n) at=200u
meas tran raw_cm find v(cm) at=200u
let cm_a1_mv = 1000*((raw_a1+raw_an1)/2 - raw_cm)
let cm_b1_mv = 1000*((raw_b1+raw_bn1)/2 - raw_cm)
let cm_a2_mv = 1000*((raw_a2+raw_an2)/2 - raw_cm)
let cm_b2_mv = 1000*((raw_b2+raw_bn2)/2 - raw_cm)
echo "cm_error_a1_mv = $&cm_a1_mv"
echo "cm_error_b1_mv = $&cm_b1_mv"
echo "cm_error_a2_mv = $&cm_a2_mv"
echo "cm_error_b2_mv = $&cm_b2_mv"

* RANGE 10k
ac dec 50 10 1meg
let h1 = v(b1p)-v(b1n)
let h2 = v(b2p)-v(b2n)
let r1 = real(1/h1)
let i1 = imag(1/h1)
let r2 = real(1/h2)
let i2 = imag(1/h2)
meas ac raw_ra find r1 at=2688.25
meas ac raw_rb find r1 at=5376.5
meas ac raw_ia find i1 at=2688.25
let wa = 2*pi*2688.25
let wb = 2*pi*5376.5
let bb = (raw_ra-raw_rb)/(wb*wb-wa*wa)
let aa = raw_ra + bb*wa*wa
let w0 = sqrt(aa/bb)
let bq1_10k_q = aa/(w0*raw_ia/wa)
let bq1_10k_f0_hz = w0/(2*pi)
let bq1_10k_f0_err_pct = 100*(bq1_10k_f0_hz/10753-1)
let bq1_10k_q_err_pct = 100*(bq1_10k_q/0.5573-1)
let bq1_10k_dc_gain = 1/aa
echo "bq1_10k_f0_hz = $&bq1_10k_f0_hz"
echo "bq1_10k_f0_err_pct = $&bq1_10k_f0_err_pct"
echo "bq1_10k_q = $&bq1_10k_q"
echo "bq1_10k_q_err_pct = $&bq1_10k_q_err_pct"
echo "bq1_10k_dc_gain = $&bq1_10k_dc_gain"
let w0_rad_s = w0
let q_error_pct = bq1_10k_q_err_pct
echo "w0_rad_s = $&w0_rad_s"
echo "q_error_pct = $&q_error_pct"

meas ac raw_ra find r2 at=3966.25
meas ac raw_rb find r2 at=7932.5
meas ac raw_ia find i2 at=3966.25
let wa = 2*pi*3966.25
let wb = 2*pi*7932.5
let bb = (raw_ra-raw_rb)/(wb*wb-wa*wa)
let aa = raw_ra + bb*wa*wa
let w0 = sqrt(aa/bb)
let bq2_10k_q = aa/(w0*raw_ia/wa)
let bq2_10k_f0_hz = w0/(2*pi)
let bq2_10k_f0_err_pct = 100*(bq2_10k_f0_hz/15865-1)
let bq2_10k_q_err_pct = 100*(bq2_10k_q/1.0651-1)
let bq2_10k_dc_gain = 1/aa
echo "bq2_10k_f0_hz = $&bq2_10k_f0_hz"
echo "bq2_10k_f0_err_pct = $&bq2_10k_f0_err_pct"
echo "bq2_10k_q = $&bq2_10k_q"
echo "bq2_10k_q_err_pct = $&bq2_10k_q_err_pct"
echo "bq2_10k_dc_gain = $&bq2_10k_dc_gain"

* RANGE 1k
alter vrange dc=0
alter vrange_b dc=$&supply_level
ac dec 50 10 1meg
let h1 = v(b1p)-v(b1n)
let h2 = v(b2p)-v(b2n)
let r1 = real(1/h1)
let i1 = imag(1/h1)
let r2 = real(1/h2)
let i2 = imag(1/h2)
meas ac raw_ra find r1 at=268.825
meas ac raw_rb find r1 at=537.65
meas ac raw_ia find i1 at=268.825
let wa = 2*pi*268.825
let wb = 2*pi*537.65
let bb = (raw_ra-raw_rb)/(wb*wb-wa*wa)
let aa = raw_ra + bb*wa*wa
let w0 = sqrt(aa/bb)
let bq1_1k_q = aa/(w0*raw_ia/wa)
let bq1_1k_f0_hz = w0/(2*pi)
let bq1_1k_f0_err_pct = 100*(bq1_1k_f0_hz/1075.3-1)
let bq1_1k_q_err_pct = 100*(bq1_1k_q/0.5573-1)
let bq1_1k_dc_gain = 1/aa
echo "bq1_1k_f0_hz = $&bq1_1k_f0_hz"
echo "bq1_1k_f0_err_pct = $&bq1_1k_f0_err_pct"
echo "bq1_1k_q = $&bq1_1k_q"
echo "bq1_1k_q_err_pct = $&bq1_1k_q_err_pct"
echo "bq1_1k_dc_gain = $&bq1_1k_dc_gain"

meas ac raw_ra find r2 at=396.625
meas ac raw_rb find r2 at=793.25
meas ac raw_ia find i2 at=396.625
let wa = 2*pi*396.625
let wb = 2*pi*793.25
let bb = (raw_ra-raw_rb)/(wb*wb-wa*wa)
let aa = raw_ra + bb*wa*wa
let w0 = sqrt(aa/bb)
let bq2_1k_q = aa/(w0*raw_ia/wa)
let bq2_1k_f0_hz = w0/(2*pi)
let bq2_1k_f0_err_pct = 100*(bq2_1k_f0_hz/1586.5-1)
let bq2_1k_q_err_pct = 100*(bq2_1k_q/1.0651-1)
let bq2_1k_dc_gain = 1/aa
echo "bq2_1k_f0_hz = $&bq2_1k_f0_hz"
echo "bq2_1k_f0_err_pct = $&bq2_1k_f0_err_pct"
echo "bq2_1k_q = $&bq2_1k_q"
echo "bq2_1k_q_err_pct = $&bq2_1k_q_err_pct"
echo "bq2_1k_dc_gain = $&bq2_1k_dc_gain"

.endc
.end
