.subckt cm_control_core SP SN VTUNE VBP SR PB PC VDD VSS

* HALF-WIDTH REPLICA PAIR
XMRP1 XR SP MRP_1 VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ one strip of M1, half its width
XMRP2 MRP_1 SP MRP_2 VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ series part of L 76
XMRP3 MRP_2 SP MRP_3 VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ series part of L 76
XMRP4 MRP_3 SP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ series part of L 76
XMRN1 XR SN MRN_1 VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ one strip of M1, half its width
XMRN2 MRN_1 SN MRN_2 VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ series part of L 76
XMRN3 MRN_2 SN MRN_3 VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ series part of L 76
XMRN4 MRN_3 SN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ series part of L 76
XM2R VBP GR XR VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the cell cascode

* REGULATION AMPLIFIER
XMTR1 TR PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one PB unit, 0.1 uA
XMAR GR XR TR VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ offset and flicker area
XMBR DR VTUNE TR VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ offset and flicker area
XMLR DR DR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long mirror, low gm for noise and offset
XMOR GR DR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long mirror, low gm for noise and offset
XCCR GR VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ dominant pole of the replica loop

* CASCODED DIODE
XMSR1 SR VBP MSR_1 VDD sky130_fd_pr__pfet_01v8 W=8 L=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the cell source
XMSR2 MSR_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series part
XMCR VBP PC SR VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the cell cascode

* WIRING
Cw_XR XR VSS 5f $ wire estimate
Cw_GR GR VSS 5f $ wire estimate
Cw_VBP VBP VSS 20f $ wire estimate
Cw_MSR_1 MSR_1 VSS 2f $ wire estimate
.ends cm_control_core

.subckt cm_replica SP SN VTUNE VBP PB PC VDD VSS
Xcore SP SN VTUNE VBP SR PB PC VDD VSS cm_control_core
.ends cm_replica

.subckt cm_control SP SN OUTP OUTN VCM VTUNE VBP PB PC NB VDD VSS
Xcore SP SN VTUNE VBP SR PB PC VDD VSS cm_control_core
Xdetector OUTP OUTN VCM SR NB PC VDD VSS cm_detector
.ends cm_control

* The tuning replica's outputs carry only C_rep, which is floating, so its common-mode loop
* crosses near 300 kHz against the VBP pole and kept 45 degrees at ss_cold. Small caps from
* the outputs into SR bypass the detector there and add a zero.
.subckt cm_control_lead SP SN OUTP OUTN VCM VTUNE VBP PB PC NB VDD VSS
Xcore SP SN VTUNE VBP SR PB PC VDD VSS cm_control_core
Xdetector OUTP OUTN VCM SR NB PC VDD VSS cm_detector
XCLP OUTP SR sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 $ lead, 0.15 pF
XCLN OUTN SR sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 $ lead, 0.15 pF
.ends cm_control_lead

* CMFB detector: compares the node common mode with VCM and returns the difference
* to the replica diode at SR.
.subckt cm_detector OUTP OUTN VCM SR NB PC VDD VSS
* CMFB DETECTOR
XMTF1 TF NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NB unit, three give 0.3 uA
XMTF2 TF NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ repeated NB unit
XMTF3 TF NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ repeated NB unit
XM6SP FS OUTP FSP VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low VGS keeps the tail out of triode
XM5SPA FSP VDD FSPM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 0.45 MOhm with its series part
XM5SPB FSPM VDD TF VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series part of the degeneration
XM6SN FS OUTN FSN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low VGS keeps the tail out of triode
XM5SNA FSN VDD FSNM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 0.45 MOhm with its series part
XM5SNB FSNM VDD TF VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series part of the degeneration
XM6RP SR VCM FRP VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low VGS keeps the tail out of triode
XM5RPA FRP VDD FRPM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 0.45 MOhm with its series part
XM5RPB FRPM VDD TF VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series part of the degeneration
XM6RN SR VCM FRN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low VGS keeps the tail out of triode
XM5RNA FRN VDD FRNM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 0.45 MOhm with its series part
XM5RNB FRNM VDD TF VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series part of the degeneration

* SENSE CURRENT RETURN
XMFD FD FS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode, same as output
XMFC FS PC FD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode at replica density, matches VSD of MFO
XMFO SR FS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ returns sense current to the replica diode

* WIRING
Cw_FS FS VSS 5f $ wire estimate
Cw_TF TF VSS 5f $ wire estimate
.ends cm_detector
