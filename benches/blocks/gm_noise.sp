gm_cell noise, integrated 1 Hz to 20 kHz

Vdd vdd 0 {vdd}

* BIAS BLOCK
Ibias 0 ibias 100n
Ren vdd en 1k
Xbias ibias en vtune vcm rst_n pb pc nb vdd 0 bias
Cw_vcm vcm 0 50f
Cw_pb pb 0 50f
Cw_pc pc 0 50f
Cw_nb nb 0 50f

* CELL INTO A NOISELESS LOAD
* The input source and the loads return to a follower of VCM, so that the VCM line
* carries no signal current.
Ecm cm 0 vcm 0 1
Vtune vtune 0 0.2
Vip inp cm dc 0 ac 1
Ein inn cm inp cm -1
Xrep vcm vcm vtune vbp pb pc vdd 0 cm_replica
Xdut inp inn outp outn vtune vbp pb pc vdd 0 gm_cell
Rp outp cm 1meg noisy=0
Rn outn cm 1meg noisy=0

.control
set num_threads=1
noise v(outp,outn) vip dec 20 1 20k 1
setplot noise1
let gain = onoise_spectrum[0]/inoise_spectrum[0]
let m1f = sqrt(onoise.m.xdut.xm1pa1.msky130_fd_pr__nfet_01v8_lvt.1overf[0]^2 + onoise.m.xdut.xm1pa2.msky130_fd_pr__nfet_01v8_lvt.1overf[0]^2 + onoise.m.xdut.xm1pa3.msky130_fd_pr__nfet_01v8_lvt.1overf[0]^2 + onoise.m.xdut.xm1pa4.msky130_fd_pr__nfet_01v8_lvt.1overf[0]^2 + onoise.m.xdut.xm1pb1.msky130_fd_pr__nfet_01v8_lvt.1overf[0]^2 + onoise.m.xdut.xm1pb2.msky130_fd_pr__nfet_01v8_lvt.1overf[0]^2 + onoise.m.xdut.xm1pb3.msky130_fd_pr__nfet_01v8_lvt.1overf[0]^2 + onoise.m.xdut.xm1pb4.msky130_fd_pr__nfet_01v8_lvt.1overf[0]^2 + onoise.m.xdut.xm1na1.msky130_fd_pr__nfet_01v8_lvt.1overf[0]^2 + onoise.m.xdut.xm1na2.msky130_fd_pr__nfet_01v8_lvt.1overf[0]^2 + onoise.m.xdut.xm1na3.msky130_fd_pr__nfet_01v8_lvt.1overf[0]^2 + onoise.m.xdut.xm1na4.msky130_fd_pr__nfet_01v8_lvt.1overf[0]^2 + onoise.m.xdut.xm1nb1.msky130_fd_pr__nfet_01v8_lvt.1overf[0]^2 + onoise.m.xdut.xm1nb2.msky130_fd_pr__nfet_01v8_lvt.1overf[0]^2 + onoise.m.xdut.xm1nb3.msky130_fd_pr__nfet_01v8_lvt.1overf[0]^2 + onoise.m.xdut.xm1nb4.msky130_fd_pr__nfet_01v8_lvt.1overf[0]^2)/gain
let m1_flicker_nv_1hz = 1e9*m1f
let total_nv_1hz = 1e9*inoise_spectrum[0]
echo "m1_flicker_nv_1hz = $&m1_flicker_nv_1hz"
echo "input_noise_nv_1hz = $&total_nv_1hz"
setplot noise2
let total2 = onoise_total^2
let m1_thermal_pct = 100*(onoise_total.m.xdut.xm1pa1.msky130_fd_pr__nfet_01v8_lvt.id^2 + onoise_total.m.xdut.xm1pa2.msky130_fd_pr__nfet_01v8_lvt.id^2 + onoise_total.m.xdut.xm1pa3.msky130_fd_pr__nfet_01v8_lvt.id^2 + onoise_total.m.xdut.xm1pa4.msky130_fd_pr__nfet_01v8_lvt.id^2 + onoise_total.m.xdut.xm1pb1.msky130_fd_pr__nfet_01v8_lvt.id^2 + onoise_total.m.xdut.xm1pb2.msky130_fd_pr__nfet_01v8_lvt.id^2 + onoise_total.m.xdut.xm1pb3.msky130_fd_pr__nfet_01v8_lvt.id^2 + onoise_total.m.xdut.xm1pb4.msky130_fd_pr__nfet_01v8_lvt.id^2 + onoise_total.m.xdut.xm1na1.msky130_fd_pr__nfet_01v8_lvt.id^2 + onoise_total.m.xdut.xm1na2.msky130_fd_pr__nfet_01v8_lvt.id^2 + onoise_total.m.xdut.xm1na3.msky130_fd_pr__nfet_01v8_lvt.id^2 + onoise_total.m.xdut.xm1na4.msky130_fd_pr__nfet_01v8_lvt.id^2 + onoise_total.m.xdut.xm1nb1.msky130_fd_pr__nfet_01v8_lvt.id^2 + onoise_total.m.xdut.xm1nb2.msky130_fd_pr__nfet_01v8_lvt.id^2 + onoise_total.m.xdut.xm1nb3.msky130_fd_pr__nfet_01v8_lvt.id^2 + onoise_total.m.xdut.xm1nb4.msky130_fd_pr__nfet_01v8_lvt.id^2)/total2
echo "share_m1_thermal_pct = $&m1_thermal_pct"
let m1_flicker_pct = 100*(onoise_total.m.xdut.xm1pa1.msky130_fd_pr__nfet_01v8_lvt.1overf^2 + onoise_total.m.xdut.xm1pa2.msky130_fd_pr__nfet_01v8_lvt.1overf^2 + onoise_total.m.xdut.xm1pa3.msky130_fd_pr__nfet_01v8_lvt.1overf^2 + onoise_total.m.xdut.xm1pa4.msky130_fd_pr__nfet_01v8_lvt.1overf^2 + onoise_total.m.xdut.xm1pb1.msky130_fd_pr__nfet_01v8_lvt.1overf^2 + onoise_total.m.xdut.xm1pb2.msky130_fd_pr__nfet_01v8_lvt.1overf^2 + onoise_total.m.xdut.xm1pb3.msky130_fd_pr__nfet_01v8_lvt.1overf^2 + onoise_total.m.xdut.xm1pb4.msky130_fd_pr__nfet_01v8_lvt.1overf^2 + onoise_total.m.xdut.xm1na1.msky130_fd_pr__nfet_01v8_lvt.1overf^2 + onoise_total.m.xdut.xm1na2.msky130_fd_pr__nfet_01v8_lvt.1overf^2 + onoise_total.m.xdut.xm1na3.msky130_fd_pr__nfet_01v8_lvt.1overf^2 + onoise_total.m.xdut.xm1na4.msky130_fd_pr__nfet_01v8_lvt.1overf^2 + onoise_total.m.xdut.xm1nb1.msky130_fd_pr__nfet_01v8_lvt.1overf^2 + onoise_total.m.xdut.xm1nb2.msky130_fd_pr__nfet_01v8_lvt.1overf^2 + onoise_total.m.xdut.xm1nb3.msky130_fd_pr__nfet_01v8_lvt.1overf^2 + onoise_total.m.xdut.xm1nb4.msky130_fd_pr__nfet_01v8_lvt.1overf^2)/total2
echo "share_m1_flicker_pct = $&m1_flicker_pct"
let sources_pct = 100*(onoise_total.m.xdut.xmsp.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xdut.xmcp.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xdut.xmsn.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xdut.xmcn.msky130_fd_pr__pfet_01v8^2)/total2
echo "share_sources_pct = $&sources_pct"
let amplifiers_pct = 100*(onoise_total.m.xdut.xmtp1.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xdut.xmtp2.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xdut.xmtp3.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xdut.xmap.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xdut.xmbp.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xdut.xmlp.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdut.xmop.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdut.xmzp1.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdut.xmtn1.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xdut.xmtn2.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xdut.xmtn3.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xdut.xman.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xdut.xmbn.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xdut.xmln.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdut.xmon.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdut.xmzn1.msky130_fd_pr__nfet_01v8^2)/total2
echo "share_amplifiers_pct = $&amplifiers_pct"
let cascodes_pct = 100*(onoise_total.m.xdut.xm2p.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xdut.xm2n.msky130_fd_pr__nfet_01v8_lvt^2)/total2
echo "share_cascodes_pct = $&cascodes_pct"
let vin_rms = inoise_total
let input_rms_uv = 1e6*inoise_total
echo "input_rms_uv = $&input_rms_uv"
.endc
.end
