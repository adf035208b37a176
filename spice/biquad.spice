.subckt biquad_1 INP INN OUTP OUTN VTUNE VCM RNG RNG_B RESET PB PC NB VDD VSS

* INTEGRATOR A
Xinput INP INN AP AN VTUNE VBPI PB PC VDD VSS gm_cell
Xfeedback OUTN OUTP AP AN VTUNE VBPA PB PC VDD VSS gm_cell
Xdamping AP AN AP AN VTUNE VBPA PB PC VDD VSS gm_cell
Xreplica_in INP INN VTUNE VBPI PB PC VDD VSS cm_replica
Xreplica_a VCM VCM VTUNE VBPA PB PC VDD VSS cm_replica

* INTEGRATOR B
Xforward AP AN OUTP OUTN VTUNE VBPB PB PC VDD VSS gm_cell
Xcontrol_b AP AN OUTP OUTN VCM VTUNE VBPB PB PC NB VDD VSS cm_control

* RESET CLAMP
* RESET holds both nodes at VCM while the bias lines come back after EN or a RANGE change.
* Without it the returning sources latched biquad 2 with node B at 1.5 V and node A near VSS.
XZAP AP RESET VCM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 6.7, about 1 kOhm on by hand estimate, under 1 fF of junction on the node
XZAN AN RESET VCM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
XZBP OUTP RESET VCM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
XZBN OUTN RESET VCM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp

* NODE CAPACITORS
XCA1 AP AN sky130_fd_pr__cap_mim_m3_1 W=30 L=24.29 $ node A less its gate loads
XCA2 AP AN sky130_fd_pr__cap_mim_m3_1 W=30 L=24.29 $ repeated plate
XCA3 AP AN sky130_fd_pr__cap_mim_m3_1 W=30 L=24.29 $ repeated plate
XCB1 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 W=30 L=21 $ node B less its gate loads and MOS capacitors
XCB2 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 W=30 L=21 $ repeated plate
XCB3 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 W=30 L=21 $ repeated plate
XCB4 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 W=30 L=21 $ repeated plate
XCB5 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 W=30 L=21 $ repeated plate
XCB6 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 W=30 L=21 $ repeated plate
XCB7 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 W=30 L=21 $ repeated plate
XCB8 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 W=30 L=21 $ repeated plate
XCB9 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 W=30 L=21 $ repeated plate
XCB10 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 W=30 L=21 $ repeated plate
XCB11 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 W=30 L=21 $ repeated plate
XCGAP1 AP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=7.18 $ common-mode dominant pole
XCGAN1 AN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=7.18 $ common-mode dominant pole
XCGBP1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=15.75 $ common-mode dominant pole
XCGBP2 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=15.75 $ repeated plate
XCGBN1 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=15.75 $ common-mode dominant pole
XCGBN2 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=15.75 $ repeated plate

* NODE B MOS CAPACITORS
* Part of node B is an lvt inversion capacitor, so that nodes A and B carry the same share
* of MOS capacitance and their ratio, which sets Q, holds over the MIM corner.
XCMBP1 VSS OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ inversion capacitor, 7 give node B the share of node A
XCMBP2 VSS OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ repeated capacitor
XCMBP3 VSS OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ repeated capacitor
XCMBP4 VSS OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ repeated capacitor
XCMBP5 VSS OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ repeated capacitor
XCMBP6 VSS OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ repeated capacitor
XCMBP7 VSS OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ repeated capacitor
XCMBN1 VSS OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ inversion capacitor, 7 give node B the share of node A
XCMBN2 VSS OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ repeated capacitor
XCMBN3 VSS OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ repeated capacitor
XCMBN4 VSS OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ repeated capacitor
XCMBN5 VSS OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ repeated capacitor
XCMBN6 VSS OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ repeated capacitor
XCMBN7 VSS OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ repeated capacitor

* RANGE BANK A
XSNAP1 AP RNG_B AP1 VSS sky130_fd_pr__nfet_01v8_lvt W=90 L=0.15 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ one switch for the nine units, R_on scaled with their capacitance
XSPAP1 AP RNG AP1 VDD sky130_fd_pr__pfet_01v8 W=90 L=0.15 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ bank switch
XSNAN1 AN RNG_B AN1 VSS sky130_fd_pr__nfet_01v8_lvt W=90 L=0.15 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ bank switch
XSPAN1 AN RNG AN1 VDD sky130_fd_pr__pfet_01v8 W=90 L=0.15 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ bank switch
XKAP1 AP1 RNG VCM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the idle plate at VCM
XKAN1 AN1 RNG VCM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate tie
XCUA1_1 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ one 10 kHz node capacitance
XCUA1_2 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ repeated plate
XCUA1_3 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ repeated plate
XCUA1_4 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ repeated plate
XCUA2_1 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ bank unit
XCUA2_2 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ repeated plate
XCUA2_3 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ repeated plate
XCUA2_4 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ repeated plate
XCUA3_1 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ bank unit
XCUA3_2 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ repeated plate
XCUA3_3 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ repeated plate
XCUA3_4 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ repeated plate
XCUA4_1 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ bank unit
XCUA4_2 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ repeated plate
XCUA4_3 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ repeated plate
XCUA4_4 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ repeated plate
XCUA5_1 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ bank unit
XCUA5_2 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ repeated plate
XCUA5_3 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ repeated plate
XCUA5_4 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ repeated plate
XCUA6_1 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ bank unit
XCUA6_2 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ repeated plate
XCUA6_3 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ repeated plate
XCUA6_4 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ repeated plate
XCUA7_1 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ bank unit
XCUA7_2 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ repeated plate
XCUA7_3 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ repeated plate
XCUA7_4 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ repeated plate
XCUA8_1 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ bank unit
XCUA8_2 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ repeated plate
XCUA8_3 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ repeated plate
XCUA8_4 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ repeated plate
XCUA9_1 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ bank unit
XCUA9_2 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ repeated plate
XCUA9_3 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ repeated plate
XCUA9_4 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.91 $ repeated plate

* RANGE BANK B
XSNBP1 OUTP RNG_B BP1 VSS sky130_fd_pr__nfet_01v8_lvt W=90 L=0.15 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ one switch for the nine units, R_on scaled with their capacitance
XSPBP1 OUTP RNG BP1 VDD sky130_fd_pr__pfet_01v8 W=90 L=0.15 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ bank switch
XSNBN1 OUTN RNG_B BN1 VSS sky130_fd_pr__nfet_01v8_lvt W=90 L=0.15 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ bank switch
XSPBN1 OUTN RNG BN1 VDD sky130_fd_pr__pfet_01v8 W=90 L=0.15 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ bank switch
XKBP1 BP1 RNG VCM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the idle plate at VCM
XKBN1 BN1 RNG VCM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate tie
XCUB1_1 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ one 10 kHz node capacitance
XCUB1_2 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB1_3 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB1_4 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB1_5 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB1_6 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB1_7 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB1_8 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB1_9 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB1_10 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB1_11 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB1_12 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB1_13 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB2_1 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ bank unit
XCUB2_2 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB2_3 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB2_4 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB2_5 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB2_6 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB2_7 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB2_8 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB2_9 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB2_10 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB2_11 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB2_12 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB2_13 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB3_1 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ bank unit
XCUB3_2 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB3_3 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB3_4 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB3_5 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB3_6 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB3_7 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB3_8 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB3_9 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB3_10 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB3_11 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB3_12 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB3_13 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB4_1 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ bank unit
XCUB4_2 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB4_3 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB4_4 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB4_5 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB4_6 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB4_7 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB4_8 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB4_9 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB4_10 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB4_11 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB4_12 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB4_13 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB5_1 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ bank unit
XCUB5_2 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB5_3 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB5_4 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB5_5 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB5_6 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB5_7 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB5_8 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB5_9 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB5_10 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB5_11 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB5_12 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB5_13 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB6_1 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ bank unit
XCUB6_2 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB6_3 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB6_4 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB6_5 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB6_6 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB6_7 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB6_8 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB6_9 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB6_10 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB6_11 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB6_12 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB6_13 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB7_1 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ bank unit
XCUB7_2 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB7_3 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB7_4 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB7_5 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB7_6 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB7_7 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB7_8 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB7_9 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB7_10 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB7_11 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB7_12 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB7_13 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB8_1 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ bank unit
XCUB8_2 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB8_3 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB8_4 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB8_5 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB8_6 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB8_7 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB8_8 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB8_9 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB8_10 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB8_11 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB8_12 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB8_13 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB9_1 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ bank unit
XCUB9_2 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB9_3 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB9_4 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB9_5 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB9_6 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB9_7 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB9_8 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB9_9 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB9_10 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB9_11 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB9_12 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate
XCUB9_13 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=28.62 $ repeated plate

* WIRING
Cw_AP AP VSS 20f $ wire estimate
Cw_AN AN VSS 20f $ wire estimate
Cw_OUTP OUTP VSS 20f $ wire estimate
Cw_OUTN OUTN VSS 20f $ wire estimate
Cw_VBPI VBPI VSS 20f $ wire estimate
Cw_VBPA VBPA VSS 20f $ wire estimate
Cw_VBPB VBPB VSS 20f $ wire estimate
.ends biquad_1

.subckt biquad_2 INP INN OUTP OUTN VTUNE VCM RNG RNG_B RESET PB PC NB VDD VSS

* INTEGRATOR A
Xinput INP INN AP AN VTUNE VBPI PB PC VDD VSS gm_cell
Xfeedback OUTN OUTP AP AN VTUNE VBPA PB PC VDD VSS gm_cell
Xdamping AP AN AP AN VTUNE VBPA PB PC VDD VSS gm_cell
Xreplica_in INP INN VTUNE VBPI PB PC VDD VSS cm_replica
Xreplica_a VCM VCM VTUNE VBPA PB PC VDD VSS cm_replica

* INTEGRATOR B
Xforward AP AN OUTP OUTN VTUNE VBPB PB PC VDD VSS gm_cell
Xcontrol_b AP AN OUTP OUTN VCM VTUNE VBPB PB PC NB VDD VSS cm_control

* RESET CLAMP
* RESET holds both nodes at VCM while the bias lines come back after EN or a RANGE change.
* Without it the returning sources latched biquad 2 with node B at 1.5 V and node A near VSS.
XZAP AP RESET VCM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 6.7, about 1 kOhm on by hand estimate, under 1 fF of junction on the node
XZAN AN RESET VCM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
XZBP OUTP RESET VCM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
XZBN OUTN RESET VCM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp

* NODE CAPACITORS
XCA1 AP AN sky130_fd_pr__cap_mim_m3_1 W=30 L=26.57 $ node A less its gate loads
XCA2 AP AN sky130_fd_pr__cap_mim_m3_1 W=30 L=26.57 $ repeated plate
XCA3 AP AN sky130_fd_pr__cap_mim_m3_1 W=30 L=26.57 $ repeated plate
XCA4 AP AN sky130_fd_pr__cap_mim_m3_1 W=30 L=26.57 $ repeated plate
XCB1 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 W=30 L=26.95 $ node B less its gate loads
XCB2 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 W=30 L=26.95 $ repeated plate
XCB3 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 W=30 L=26.95 $ repeated plate
XCB4 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 W=30 L=26.95 $ repeated plate
XCGAP1 AP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=10.54 $ common-mode dominant pole
XCGAN1 AN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=10.54 $ common-mode dominant pole
XCGBP1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=10.69 $ common-mode dominant pole
XCGBN1 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=10.69 $ common-mode dominant pole

* RANGE BANK A
XSNAP1 AP RNG_B AP1 VSS sky130_fd_pr__nfet_01v8_lvt W=90 L=0.15 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ one switch for the nine units, R_on scaled with their capacitance
XSPAP1 AP RNG AP1 VDD sky130_fd_pr__pfet_01v8 W=90 L=0.15 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ bank switch
XSNAN1 AN RNG_B AN1 VSS sky130_fd_pr__nfet_01v8_lvt W=90 L=0.15 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ bank switch
XSPAN1 AN RNG AN1 VDD sky130_fd_pr__pfet_01v8 W=90 L=0.15 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ bank switch
XKAP1 AP1 RNG VCM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the idle plate at VCM
XKAN1 AN1 RNG VCM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate tie
XCUA1_1 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ one 10 kHz node capacitance
XCUA1_2 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA1_3 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA1_4 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA1_5 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA2_1 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ bank unit
XCUA2_2 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA2_3 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA2_4 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA2_5 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA3_1 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ bank unit
XCUA3_2 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA3_3 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA3_4 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA3_5 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA4_1 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ bank unit
XCUA4_2 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA4_3 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA4_4 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA4_5 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA5_1 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ bank unit
XCUA5_2 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA5_3 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA5_4 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA5_5 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA6_1 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ bank unit
XCUA6_2 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA6_3 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA6_4 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA6_5 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA7_1 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ bank unit
XCUA7_2 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA7_3 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA7_4 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA7_5 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA8_1 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ bank unit
XCUA8_2 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA8_3 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA8_4 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA8_5 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA9_1 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ bank unit
XCUA9_2 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA9_3 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA9_4 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate
XCUA9_5 AP1 AN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=29.97 $ repeated plate

* RANGE BANK B
XSNBP1 OUTP RNG_B BP1 VSS sky130_fd_pr__nfet_01v8_lvt W=90 L=0.15 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ one switch for the nine units, R_on scaled with their capacitance
XSPBP1 OUTP RNG BP1 VDD sky130_fd_pr__pfet_01v8 W=90 L=0.15 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ bank switch
XSNBN1 OUTN RNG_B BN1 VSS sky130_fd_pr__nfet_01v8_lvt W=90 L=0.15 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ bank switch
XSPBN1 OUTN RNG BN1 VDD sky130_fd_pr__pfet_01v8 W=90 L=0.15 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ bank switch
XKBP1 BP1 RNG VCM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the idle plate at VCM
XKBN1 BN1 RNG VCM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate tie
XCUB1_1 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ one 10 kHz node capacitance
XCUB1_2 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB1_3 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB1_4 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB1_5 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB2_1 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ bank unit
XCUB2_2 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB2_3 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB2_4 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB2_5 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB3_1 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ bank unit
XCUB3_2 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB3_3 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB3_4 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB3_5 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB4_1 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ bank unit
XCUB4_2 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB4_3 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB4_4 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB4_5 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB5_1 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ bank unit
XCUB5_2 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB5_3 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB5_4 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB5_5 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB6_1 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ bank unit
XCUB6_2 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB6_3 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB6_4 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB6_5 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB7_1 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ bank unit
XCUB7_2 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB7_3 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB7_4 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB7_5 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB8_1 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ bank unit
XCUB8_2 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB8_3 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB8_4 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB8_5 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB9_1 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ bank unit
XCUB9_2 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB9_3 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB9_4 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate
XCUB9_5 BP1 BN1 sky130_fd_pr__cap_mim_m3_1 W=30 L=26.38 $ repeated plate

* WIRING
Cw_AP AP VSS 20f $ wire estimate
Cw_AN AN VSS 20f $ wire estimate
Cw_OUTP OUTP VSS 20f $ wire estimate
Cw_OUTN OUTN VSS 20f $ wire estimate
Cw_VBPI VBPI VSS 20f $ wire estimate
Cw_VBPA VBPA VSS 20f $ wire estimate
Cw_VBPB VBPB VSS 20f $ wire estimate
.ends biquad_2
