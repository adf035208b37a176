gm_cell transconductance, phase lag and idle currents

Vdd vdd 0 {vdd}

* BIAS BLOCK
* It has its own supply source so that supply_ua stays the current of the cell and its replica.
Vbias vbias 0 {vdd}
Ibias 0 ibias 100n
Ren vbias en 1k
Xbias ibias en vtune vcm rst_n pb pc nb vbias 0 bias
Cw_vcm vcm 0 50f
Cw_pb pb 0 50f
Cw_pc pc 0 50f
Cw_nb nb 0 50f

* CELL
* The test sources and the output holds sit on a follower of VCM, so that the VCM line
* carries no signal current.
Ecm cm 0 vcm 0 1
Vtune vtune 0 0.2
Vip inp cm dc 0 ac 0.5
Vin inn cm dc 0 ac -0.5
Vop outp cm 0
Von outn cm 0
Xrep vcm vcm vtune vbp pb pc vdd 0 cm_replica
Xdut inp inn outp outn vtune vbp pb pc vdd 0 gm_cell

.control
set num_threads=1

* IDLE CURRENTS
save @m.xdut.xmtp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmtn1.msky130_fd_pr__pfet_01v8[id] @m.xrep.xcore.xmtr1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm1pa1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xm1pb1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xm1na1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xm1nb1.msky130_fd_pr__nfet_01v8_lvt[id] vdd#branch vop#branch von#branch xdut.xp xdut.xn
tran 0.1u 20u
meas tran raw_tail_p find @m.xdut.xmtp1.msky130_fd_pr__pfet_01v8[id] at=20u
meas tran raw_tail_n find @m.xdut.xmtn1.msky130_fd_pr__pfet_01v8[id] at=20u
meas tran raw_tail_r find @m.xrep.xcore.xmtr1.msky130_fd_pr__pfet_01v8[id] at=20u
meas tran raw_strip_p find @m.xdut.xm1pa1.msky130_fd_pr__nfet_01v8_lvt[id] at=20u
meas tran raw_strip_n find @m.xdut.xm1na1.msky130_fd_pr__nfet_01v8_lvt[id] at=20u
meas tran raw_supply find vdd#branch at=20u
meas tran raw_xp find v(xdut.xp) at=20u
meas tran raw_xn find v(xdut.xn) at=20u
let offset_p_mv = 1000*(raw_xp-0.2)
let offset_n_mv = 1000*(raw_xn-0.2)
echo "amp_offset_p_mv = $&offset_p_mv"
echo "amp_offset_n_mv = $&offset_n_mv"
let amp_tail_p_ua = 3e6*raw_tail_p
let amp_tail_n_ua = 3e6*raw_tail_n
let replica_tail_ua = 1e6*raw_tail_r
let supply_total_ua = -1e6*raw_supply
echo "amp_tail_p_ua = $&amp_tail_p_ua"
echo "amp_tail_n_ua = $&amp_tail_n_ua"
echo "replica_amp_tail_ua = $&replica_tail_ua"
echo "supply_ua = $&supply_total_ua"

* VTUNE 0.15
alter vtune dc=0.15
tran 0.1u 20u
meas tran raw_strip find @m.xdut.xm1pa1.msky130_fd_pr__nfet_01v8_lvt[id] at=20u
let branch_ua_v150 = 2e6*raw_strip
echo "branch_ua_v150 = $&branch_ua_v150"
ac dec 20 1k 100k
let gmd = -(i(vop)-i(von))
let gmm = mag(gmd)
let lag = -1000*cph(gmd)
meas ac raw_gm find gmm at=10k
meas ac raw_lag10 find lag at=10k
meas ac raw_lag16 find lag at=16k
let gm_us_v150 = 1e6*raw_gm
echo "gm_us_v150 = $&gm_us_v150"
echo "lag_10k_mrad_v150 = $&raw_lag10"
echo "lag_16k_mrad_v150 = $&raw_lag16"

* VTUNE 0.2
alter vtune dc=0.2
tran 0.1u 20u
meas tran raw_strip find @m.xdut.xm1pa1.msky130_fd_pr__nfet_01v8_lvt[id] at=20u
let branch_ua_v200 = 2e6*raw_strip
echo "branch_ua_v200 = $&branch_ua_v200"
ac dec 20 1k 100k
let gmd = -(i(vop)-i(von))
let gmm = mag(gmd)
let lag = -1000*cph(gmd)
meas ac raw_gm find gmm at=10k
meas ac raw_lag10 find lag at=10k
meas ac raw_lag16 find lag at=16k
let gm_us_v200 = 1e6*raw_gm
echo "gm_us_v200 = $&gm_us_v200"
echo "lag_10k_mrad_v200 = $&raw_lag10"
echo "lag_16k_mrad_v200 = $&raw_lag16"

* VTUNE 0.3
alter vtune dc=0.3
tran 0.1u 20u
meas tran raw_strip find @m.xdut.xm1pa1.msky130_fd_pr__nfet_01v8_lvt[id] at=20u
let branch_ua_v300 = 2e6*raw_strip
echo "branch_ua_v300 = $&branch_ua_v300"
ac dec 20 1k 100k
let gmd = -(i(vop)-i(von))
let gmm = mag(gmd)
let lag = -1000*cph(gmd)
meas ac raw_gm find gmm at=10k
meas ac raw_lag10 find lag at=10k
meas ac raw_lag16 find lag at=16k
let gm_us_v300 = 1e6*raw_gm
echo "gm_us_v300 = $&gm_us_v300"
echo "lag_10k_mrad_v300 = $&raw_lag10"
echo "lag_16k_mrad_v300 = $&raw_lag16"

.endc
.end
