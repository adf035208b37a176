.subckt gm_cell INP INN OUTP OUTN VTUNE VBP PB PC VDD VSS

* TRIODE INPUT P
XM1PA1 XP INP M1PA_1 VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ flicker area, two strips give W/L 1/30
XM1PA2 M1PA_1 INP M1PA_2 VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ series part of L 76
XM1PA3 M1PA_2 INP M1PA_3 VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ series part of L 76
XM1PA4 M1PA_3 INP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ series part of L 76
XM1PB1 XP INP M1PB_1 VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ second strip, one replica device wide
XM1PB2 M1PB_1 INP M1PB_2 VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ series part of L 76
XM1PB3 M1PB_2 INP M1PB_3 VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ series part of L 76
XM1PB4 M1PB_3 INP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ series part of L 76

* TRIODE INPUT N
XM1NA1 XN INN M1NA_1 VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ flicker area, two strips give W/L 1/30
XM1NA2 M1NA_1 INN M1NA_2 VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ series part of L 76
XM1NA3 M1NA_2 INN M1NA_3 VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ series part of L 76
XM1NA4 M1NA_3 INN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ series part of L 76
XM1NB1 XN INN M1NB_1 VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ second strip, one replica device wide
XM1NB2 M1NB_1 INN M1NB_2 VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ series part of L 76
XM1NB3 M1NB_2 INN M1NB_3 VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ series part of L 76
XM1NB4 M1NB_3 INN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ series part of L 76

* CGD NEUTRALISATION
* lvt inversion capacitors from the opposite input to X track M1's gate-drain charge over the
* MOS corner, which a MIM does not.
XCNP XP INN XP VSS sky130_fd_pr__nfet_01v8_lvt W=4.75 L=20 ad=1.3775 as=1.3775 pd=10.08 ps=10.08 $ sized for zero phase lag at 16 kHz
XCNN XN INP XN VSS sky130_fd_pr__nfet_01v8_lvt W=4.75 L=20 ad=1.3775 as=1.3775 pd=10.08 ps=10.08 $ sized for zero phase lag at 16 kHz

* CASCODES
XM2P OUTP GP XP VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, high gm2 for the X pole
XM2N OUTN GN XN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, high gm2 for the X pole

* REGULATION AMPLIFIER P
XMTP1 TP PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PB unit, four give 0.4 uA for the pair's gm
XMTP2 TP PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ repeated PB unit
XMTP3 TP PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ repeated PB unit
XMTP4 TP PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ repeated PB unit
XMAP GP XP TP VDD sky130_fd_pr__pfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ weak inversion, area for flicker
XMBP DP VTUNE TP VDD sky130_fd_pr__pfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches the feedback input
XMLP DP DP MLPS VSS sky130_fd_pr__nfet_01v8 W=1 L=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode, degenerated
XMLPD1 MLPS VDD MLPD_1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 1 MOhm as six, sets the mirror gm near 0.7 uS
XMLPD2 MLPD_1 VDD MLPD_2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series part
XMLPD3 MLPD_2 VDD MLPD_3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series part
XMLPD4 MLPD_3 VDD MLPD_4 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series part
XMLPD5 MLPD_4 VDD MLPD_5 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series part
XMLPD6 MLPD_5 VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series part
XMOP GP DP MOPS VSS sky130_fd_pr__nfet_01v8 W=1 L=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror output, degenerated
XMOPD1 MOPS VDD MOPD_1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 1 MOhm as six
XMOPD2 MOPD_1 VDD MOPD_2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series part
XMOPD3 MOPD_2 VDD MOPD_3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series part
XMOPD4 MOPD_3 VDD MOPD_4 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series part
XMOPD5 MOPD_4 VDD MOPD_5 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series part
XMOPD6 MOPD_5 VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series part
XMZP GP VDD ZP VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode zero resistor
* The mirror pole sits near 30 kHz on purpose. Above it only half of the pair current
* reaches GP, so the loop crosses unity below the X pole while the 10 kHz gain holds.
XCDP DP VSS sky130_fd_pr__cap_mim_m3_1 W=45 L=45 $ 4 pF
* The dominant pole is half MIM and half inverted gate oxide, which does not follow the MIM
* corner. All MIM, the 10 kHz loop gain fell to 99 at high MIM, ff and 70 C.
XCCP ZP VSS sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 $ dominant pole, MIM half: half the area of the all-MIM W 9.75
XCCPM VDD ZP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ oxide half: 12 um2 puts the loop unity at 683 kHz at tt (651 all MIM), and at least 1.05 V of VSG keeps it inverted

* REGULATION AMPLIFIER N
XMTN1 TN PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PB unit, four give 0.4 uA for the pair's gm
XMTN2 TN PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ repeated PB unit
XMTN3 TN PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ repeated PB unit
XMTN4 TN PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ repeated PB unit
XMAN GN XN TN VDD sky130_fd_pr__pfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ weak inversion, area for flicker
XMBN DN VTUNE TN VDD sky130_fd_pr__pfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches the feedback input
XMLN DN DN MLNS VSS sky130_fd_pr__nfet_01v8 W=1 L=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode, degenerated
XMLND1 MLNS VDD MLND_1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 1 MOhm as six, sets the mirror gm near 0.7 uS
XMLND2 MLND_1 VDD MLND_2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series part
XMLND3 MLND_2 VDD MLND_3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series part
XMLND4 MLND_3 VDD MLND_4 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series part
XMLND5 MLND_4 VDD MLND_5 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series part
XMLND6 MLND_5 VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series part
XMON GN DN MONS VSS sky130_fd_pr__nfet_01v8 W=1 L=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror output, degenerated
XMOND1 MONS VDD MOND_1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 1 MOhm as six
XMOND2 MOND_1 VDD MOND_2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series part
XMOND3 MOND_2 VDD MOND_3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series part
XMOND4 MOND_3 VDD MOND_4 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series part
XMOND5 MOND_4 VDD MOND_5 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series part
XMOND6 MOND_5 VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series part
XMZN GN VDD ZN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode zero resistor
* The mirror pole sits near 30 kHz on purpose. Above it only half of the pair current
* reaches GN, so the loop crosses unity below the X pole while the 10 kHz gain holds.
XCDN DN VSS sky130_fd_pr__cap_mim_m3_1 W=45 L=45 $ 4 pF
* The dominant pole is half MIM and half inverted gate oxide, which does not follow the MIM
* corner. All MIM, the 10 kHz loop gain fell to 99 at high MIM, ff and 70 C.
XCCN ZN VSS sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 $ dominant pole, MIM half: half the area of the all-MIM W 9.75
XCCNM VDD ZN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ oxide half: 12 um2 puts the loop unity at 683 kHz at tt (651 all MIM), and at least 1.05 V of VSG keeps it inverted

* PMOS SOURCES
XMSP1 SP VBP MSP_1 VDD sky130_fd_pr__pfet_01v8 W=8 L=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L 0.4 keeps VBP above VTUNE 0.3 V at ss_cold, L 20 as two for flicker area
XMSP2 MSP_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series part
XMCP OUTP PC SP VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low VSG leaves 0.2 V on the source
XMSN1 SN VBP MSN_1 VDD sky130_fd_pr__pfet_01v8 W=8 L=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L 0.4 keeps VBP above VTUNE 0.3 V at ss_cold, L 20 as two for flicker area
XMSN2 MSN_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series part
XMCN OUTN PC SN VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low VSG leaves 0.2 V on the source

* WIRING
Cw_XP XP VSS 5f $ wire estimate
Cw_XN XN VSS 5f $ wire estimate
Cw_GP GP VSS 5f $ wire estimate
Cw_GN GN VSS 5f $ wire estimate
Cw_MLPS MLPS VSS 2f $ wire estimate
Cw_MLPD_1 MLPD_1 VSS 2f $ wire estimate
Cw_MLPD_2 MLPD_2 VSS 2f $ wire estimate
Cw_MLPD_3 MLPD_3 VSS 2f $ wire estimate
Cw_MLPD_4 MLPD_4 VSS 2f $ wire estimate
Cw_MLPD_5 MLPD_5 VSS 2f $ wire estimate
Cw_MOPS MOPS VSS 2f $ wire estimate
Cw_MOPD_1 MOPD_1 VSS 2f $ wire estimate
Cw_MOPD_2 MOPD_2 VSS 2f $ wire estimate
Cw_MOPD_3 MOPD_3 VSS 2f $ wire estimate
Cw_MOPD_4 MOPD_4 VSS 2f $ wire estimate
Cw_MOPD_5 MOPD_5 VSS 2f $ wire estimate
Cw_MLNS MLNS VSS 2f $ wire estimate
Cw_MLND_1 MLND_1 VSS 2f $ wire estimate
Cw_MLND_2 MLND_2 VSS 2f $ wire estimate
Cw_MLND_3 MLND_3 VSS 2f $ wire estimate
Cw_MLND_4 MLND_4 VSS 2f $ wire estimate
Cw_MLND_5 MLND_5 VSS 2f $ wire estimate
Cw_MONS MONS VSS 2f $ wire estimate
Cw_MOND_1 MOND_1 VSS 2f $ wire estimate
Cw_MOND_2 MOND_2 VSS 2f $ wire estimate
Cw_MOND_3 MOND_3 VSS 2f $ wire estimate
Cw_MOND_4 MOND_4 VSS 2f $ wire estimate
Cw_MOND_5 MOND_5 VSS 2f $ wire estimate
Cw_MSP_1 MSP_1 VSS 2f $ wire estimate
Cw_MSN_1 MSN_1 VSS 2f $ wire estimate
.ends gm_cell
