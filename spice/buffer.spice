.subckt buffer INP INN OUTP OUTN NB VDD VSS

* POSITIVE FOLLOWER
Xtail_p0 tail_p NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NB unit, six make 600 nA for the input pair's noise
Xtail_p1 tail_p NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NB unit, six make 600 nA for the input pair's noise
Xtail_p2 tail_p NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NB unit, six make 600 nA for the input pair's noise
Xtail_p3 tail_p NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NB unit, six make 600 nA for the input pair's noise
Xtail_p4 tail_p NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NB unit, six make 600 nA for the input pair's noise
Xtail_p5 tail_p NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NB unit, six make 600 nA for the input pair's noise
Xin_p mirror_p INP tail_p VSS sky130_fd_pr__nfet_01v8 W=40 L=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion for 5 uS, flicker area 320 um2
Xfb_p OUTP OUTP tail_p VSS sky130_fd_pr__nfet_01v8 W=40 L=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches the input device
Xdiode_p mirror_p mirror_p VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low gm for noise, VSG kept for pair headroom
Xload_p OUTP mirror_p VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the diode
Cw_tail_p tail_p VSS 5f $ wire estimate
Cw_mirror_p mirror_p VSS 5f $ wire estimate
Cw_outp OUTP VSS 20f $ wire estimate

* NEGATIVE FOLLOWER
Xtail_n0 tail_n NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NB unit, six make 600 nA for the input pair's noise
Xtail_n1 tail_n NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NB unit, six make 600 nA for the input pair's noise
Xtail_n2 tail_n NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NB unit, six make 600 nA for the input pair's noise
Xtail_n3 tail_n NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NB unit, six make 600 nA for the input pair's noise
Xtail_n4 tail_n NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NB unit, six make 600 nA for the input pair's noise
Xtail_n5 tail_n NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NB unit, six make 600 nA for the input pair's noise
Xin_n mirror_n INN tail_n VSS sky130_fd_pr__nfet_01v8 W=40 L=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion for 5 uS, flicker area 320 um2
Xfb_n OUTN OUTN tail_n VSS sky130_fd_pr__nfet_01v8 W=40 L=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches the input device
Xdiode_n mirror_n mirror_n VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low gm for noise, VSG kept for pair headroom
Xload_n OUTN mirror_n VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the diode
Cw_tail_n tail_n VSS 5f $ wire estimate
Cw_mirror_n mirror_n VSS 5f $ wire estimate
Cw_outn OUTN VSS 20f $ wire estimate

.ends buffer
