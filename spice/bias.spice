.subckt bias IBIAS EN VTUNE VCM RST_N PB PC NB VDD VSS

* ENABLE BUFFERS
Xenb_p ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic, twice nfet width
Xenb_n ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic, minimum
Xenp_p ENP ENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic, twice nfet width
Xenp_n ENP ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic, minimum

* NB REFERENCE
* The pass switch lets the line be clamped in power-down while the diode keeps taking IBIAS.
Xnb_ref IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NB unit, takes IBIAS
Xnb_pass NB ENP IBIAS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, carries no DC
Cw_ibias IBIAS VSS 20f $ wire estimate

* PB REFERENCE
* The PB diode is cascoded so that its source device sees the same VSD as every load.
Xpb_sink PB NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NB unit, 100 nA
Xpb_cas PB PC pbs VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PC unit cascode replica
Xpb_src pbs PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PB unit
Cw_pbs pbs VSS 5f $ wire estimate

* PC REFERENCE
* Two W=1.1 L=20 in series at 100 nA sit 0.27 V above the PB unit at every corner, which leaves
* about 0.22 V across a PB source under a W=1 L=4 cascode.
Xpc_sink PC NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NB unit, 100 nA
Xpc_top pcm PC VDD VDD sky130_fd_pr__pfet_01v8 W=1.1 L=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ PC diode, L 40 as two
Xpc_bot PC PC pcm VDD sky130_fd_pr__pfet_01v8 W=1.1 L=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ PC diode, L 40 as two
Cw_pcm pcm VSS 5f $ wire estimate

* POWER-DOWN CLAMPS
Xpb_off PB ENP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ switch, low leakage width
Xpc_off PC ENP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ switch, low leakage width
Xnb_off NB ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, minimum

* LINE DECOUPLING
Xpb_dec VDD PB sky130_fd_pr__cap_mim_m3_1 W=38 L=38 $ 3 pF against load kickback
Xpc_dec VDD PC sky130_fd_pr__cap_mim_m3_1 W=31 L=31 $ 2 pF
Xnb_dec NB VSS sky130_fd_pr__cap_mim_m3_1 W=38 L=38 $ 3 pF against load kickback
Cw_pb PB VSS 20f $ wire estimate
Cw_pc PC VSS 20f $ wire estimate
Cw_nb NB VSS 20f $ wire estimate

* VCM REFERENCE
* An lvt strip of M1 carries a fixed current with its source held at VTUNE, so that VCM sits
* at VT + VTUNE + VM and the cells' M1 keep the same triode depth at every corner.
Xvref_1 VCM VCM vref_1 VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ one strip of M1, L 76 as four
Xvref_2 vref_1 VCM vref_2 VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ series part of L 76
Xvref_3 vref_2 VCM vref_3 VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ series part of L 76
Xvref_4 vref_3 VCM vrs VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ series part of L 76
Xvref_sink1 vrs NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NB at one fifth, two and a half give 60 nA for VM 0.15 V
Xvref_sink2 vrs NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ repeated sink
Xvref_sink3 vrs NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half sink trims VM
Cw_vref_1 vref_1 VSS 2f $ wire estimate
Cw_vref_2 vref_2 VSS 2f $ wire estimate
Cw_vref_3 vref_3 VSS 2f $ wire estimate
Cw_vrs vrs VSS 5f $ wire estimate

* VCM BUFFER
* A PMOS pair holds the strip's source at VTUNE. The tune block's DC restores put nA of
* f_ref current into VCM, so the line is driven by this loop, about 200 kOhm, not by the strip.
Xvbuf_t1 vbt PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PB unit, four give 0.4 uA
Xvbuf_t2 vbt PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ repeated PB unit
Xvbuf_t3 vbt PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ repeated PB unit
Xvbuf_t4 vbt PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ repeated PB unit
Xvbuf_a vbm VTUNE vbt VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input, offset area
Xvbuf_b VCM vrs vbt VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ feedback input, matches
Xvbuf_ma vbm vbm VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode
Xvbuf_mb VCM vbm VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror output
Xvcm_dech VDD VCM sky130_fd_pr__cap_mim_m3_1 W=50 L=50 $ 5 pF, dominant pole and clamp kickback
Xvcm_decl VCM VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 $ 5 pF
Cw_vbt vbt VSS 5f $ wire estimate
Cw_vbm vbm VSS 5f $ wire estimate
Cw_vcm VCM VSS 20f $ wire estimate

* SUPPLY DETECTOR
* The stack conducts 20 nA near 1.3 V at every corner and then beats the NB sink.
Xdet1 det1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ threshold, L 120 as six
Xdet2 det2 VSS det1 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ threshold, L 120 as six
Xdet3 det3 VSS det2 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ threshold, L 120 as six
Xdet4 det4 VSS det3 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ threshold, L 120 as six
Xdet5 det5 VSS det4 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ threshold, L 120 as six
Xdet6 supply VSS det5 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ threshold, L 120 as six
* The sink hangs on IBIAS, not on NB, so that it works from the first microvolt of the ramp.
Xdet_sink supply IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NB at one fifth, 20 nA
Cw_det1 det1 VSS 5f $ wire estimate
Cw_det2 det2 VSS 5f $ wire estimate
Cw_det3 det3 VSS 5f $ wire estimate
Cw_det4 det4 VSS 5f $ wire estimate
Cw_det5 det5 VSS 5f $ wire estimate
Cw_supply supply VSS 5f $ wire estimate

* SUPPLY GOOD
* Long first inverter because its input crosses mid-rail slowly.
Xgood_bp supply_b supply VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow input, limits crowbar current
Xgood_bn supply_b supply VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow input, limits crowbar current
Xgood_p good supply_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic, twice nfet width
Xgood_n good supply_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic, minimum
Cw_supply_b supply_b VSS 5f $ wire estimate
Cw_good good VSS 5f $ wire estimate

* TIMER CLEAR, NAND OF GOOD AND EN
Xarm_pa clear good VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic
Xarm_pb clear ENP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic
Xarm_na clear good arm VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic, stacked pair
Xarm_nb arm ENP VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic, stacked pair
Cw_clear clear VSS 5f $ wire estimate
Cw_arm arm VSS 5f $ wire estimate

* TIMER
* 20 nA into 0.8 pF reaches the trigger about 45 us after the supply is good.
Xtimer_src timer PB VDD VDD sky130_fd_pr__pfet_01v8 W=1.1 L=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ PB at one fifth, 20 nA
Xtimer_clr timer clear VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ discharge switch
Xtimer_cap timer VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ 0.8 pF sets the delay
Cw_timer timer VSS 5f $ wire estimate

* SCHMITT TRIGGER
Xst_p1 stp timer VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow input, limits crowbar current
Xst_p2 late_b timer stp VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow input, limits crowbar current
Xst_n2 late_b timer stn VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow input, limits crowbar current
Xst_n1 stn timer VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow input, limits crowbar current
Xst_pf stp late_b VSS VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ hysteresis feedback
Xst_nf stn late_b VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ hysteresis feedback
* Below the pfet threshold the trigger can wake up either way; the coupling cap starts late_b high.
Xst_wake VDD late_b sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 50 fF, five times the node
Cw_stp stp VSS 5f $ wire estimate
Cw_stn stn VSS 5f $ wire estimate
Cw_late_b late_b VSS 5f $ wire estimate

* RST_N, NOR OF LATE_B AND ENB
Xrst_pa rsp late_b VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ logic, stacked pull-up
Xrst_pb RST_N ENB rsp VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ logic, stacked pull-up
Xrst_na RST_N late_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic, minimum
Xrst_nb RST_N ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic, minimum
Cw_rsp rsp VSS 5f $ wire estimate
Cw_rst_n RST_N VSS 20f $ wire estimate
Cw_enb ENB VSS 20f $ wire estimate
Cw_enp ENP VSS 20f $ wire estimate

.ends bias
