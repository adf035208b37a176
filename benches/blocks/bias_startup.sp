bias start-up, line accuracy and power-down
.param ramp=100u
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Ven en_src 0 PWL(0 0 {ramp} {vdd} 450u {vdd} 450.1u 0 550u 0 550.1u {vdd})
Ren en_src en 10k
Ibias 0 ibias 100n
Cpin ibias 0 1p
Vtune vtune 0 0.2

Xdut ibias en vtune vcm rst_n pb pc nb vdd 0 bias

* LOADS
* one measured unit of each kind, plus gate area for the rest of the chip
* Eload holds the measured units' drains at VDD/2, a fixed mid-rail point for the line check; it stands
* in for the cells' nodes, and the whole-circuit benches run the bias block with the cells.
Eload ld 0 vdd 0 0.5
Xls pls pb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlc plc pc pls vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vmp plc ld 0
Xln nld nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vmn ld nld 0
Xgpb vdd pb vdd vdd sky130_fd_pr__pfet_01v8 W=39 L=4 ad=11.3 as=11.3 pd=78.6 ps=78.6
Xgpc vdd pc vdd vdd sky130_fd_pr__pfet_01v8 W=39 L=4 ad=11.3 as=11.3 pd=78.6 ps=78.6
Xgnb 0 nb 0 0 sky130_fd_pr__nfet_01v8 W=9 L=4 ad=2.61 as=2.61 pd=18.6 ps=18.6
Crst rst_n 0 20f

.control
set num_threads=1
save v(vdd) v(rst_n) v(pb) v(pc) v(nb) v(vcm) v(pls) i(vdd) i(vmp) i(vmn)
tran 0.2u 1000u

* start-up
meas tran t15 when v(vdd)=1.5 rise=1
meas tran trel when v(rst_n)=0.9 rise=1
let hold_after_15_us = (trel - t15) * 1e6
let release_us = trel * 1e6
let t20 = t15 + 20u
meas tran rst_early max v(rst_n) from=0 to=$&t20
echo "por_release_us = $&release_us"
echo "por_after_15v_us = $&hold_after_15_us"
echo "rst_early_v = $&rst_early"

* running lines
meas tran vdd_run avg v(vdd) from=350u to=440u
meas tran ipb avg i(vmp) from=350u to=440u
meas tran inb avg i(vmn) from=350u to=440u
meas tran vsrc avg v(pls) from=350u to=440u
meas tran vcm_run avg v(vcm) from=350u to=440u
meas tran rst_run min v(rst_n) from=350u to=440u
meas tran idd_all avg i(vdd) from=350u to=440u
let pb_load_na = ipb * 1e9
let nb_load_na = inb * 1e9
let pb_vsd_mv = (vdd_run - vsrc) * 1e3
let idd_ua = (-idd_all - ipb) * 1e6
echo "pb_load_na = $&pb_load_na"
echo "nb_load_na = $&nb_load_na"
echo "pb_vsd_mv = $&pb_vsd_mv"
echo "vcm_v = $&vcm_run"
echo "rst_run_v = $&rst_run"
echo "idd_ua = $&idd_ua"

* power-down
meas tran pb_off avg v(pb) from=520u to=545u
meas tran pc_off avg v(pc) from=520u to=545u
meas tran nb_off avg v(nb) from=520u to=545u
meas tran rst_off max v(rst_n) from=452u to=545u
meas tran idd_pd avg i(vdd) from=520u to=545u
let pb_off_mv = (vdd_run - pb_off) * 1e3
let pc_off_mv = (vdd_run - pc_off) * 1e3
let nb_off_mv = nb_off * 1e3
let idd_off_na = -idd_pd * 1e9
echo "pb_off_mv = $&pb_off_mv"
echo "pc_off_mv = $&pc_off_mv"
echo "nb_off_mv = $&nb_off_mv"
echo "rst_off_v = $&rst_off"
echo "idd_off_na = $&idd_off_na"

* enable again
meas tran tren when v(rst_n)=0.9 rise=2
meas tran ipb_end avg i(vmp) from=900u to=1000u
let en_release_us = (tren - 550u) * 1e6
let pb_load_end_na = ipb_end * 1e9
echo "en_release_us = $&en_release_us"
echo "pb_load_end_na = $&pb_load_end_na"
.endc
.end
