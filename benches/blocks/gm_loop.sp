gm_cell regulation loop gain, Middlebrook double injection at the M2 gate

Vdd vdd 0 {vdd}
Vtune vtune 0 0.2

* BENCH-ONLY COPY OF gm_cell WITH M2P's GATE ON ITS OWN PORT GPM
.subckt gm_cell_open INP INN OUTP OUTN VTUNE VBP PB PC VDD VSS GP GPM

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
XCNP INN XP sky130_fd_pr__cap_mim_m3_1 W=18 L=18 $ cancels M1 gate-drain charge at 10 kHz
XCNN INP XN sky130_fd_pr__cap_mim_m3_1 W=18 L=18 $ cancels M1 gate-drain charge at 10 kHz

* CASCODES
XM2P OUTP GPM XP VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, high gm2 for the X pole
XM2N OUTN GN XN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, high gm2 for the X pole

* REGULATION AMPLIFIER P
XMTP1 TP PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PB unit, three give 0.3 uA
XMTP2 TP PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ repeated PB unit
XMTP3 TP PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ repeated PB unit
XMAP GP XP TP VDD sky130_fd_pr__pfet_01v8 W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ offset and flicker area
XMBP DP VTUNE TP VDD sky130_fd_pr__pfet_01v8 W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ offset and flicker area
XMLP DP DP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long mirror, low gm for noise and offset
XMOP GP DP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long mirror, low gm for noise and offset
XMZP1 GP VDD ZP1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode zero resistor
XCCP ZP1 VSS sky130_fd_pr__cap_mim_m3_1 W=9.4 L=9.4 $ dominant pole, loop unity gain near 1.1 MHz

* REGULATION AMPLIFIER N
XMTN1 TN PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PB unit, three give 0.3 uA
XMTN2 TN PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ repeated PB unit
XMTN3 TN PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ repeated PB unit
XMAN GN XN TN VDD sky130_fd_pr__pfet_01v8 W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ offset and flicker area
XMBN DN VTUNE TN VDD sky130_fd_pr__pfet_01v8 W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ offset and flicker area
XMLN DN DN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long mirror, low gm for noise and offset
XMON GN DN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long mirror, low gm for noise and offset
XMZN1 GN VDD ZN1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode zero resistor
XCCN ZN1 VSS sky130_fd_pr__cap_mim_m3_1 W=9.4 L=9.4 $ dominant pole, loop unity gain near 1.1 MHz

* PMOS SOURCES
XMSP SP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong inversion and area for low noise, 1:1 with replica diode
XMCP OUTP PC SP VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low VSG leaves 0.2 V on the source
XMSN SN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong inversion and area for low noise, 1:1 with replica diode
XMCN OUTN PC SN VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low VSG leaves 0.2 V on the source

* WIRING
Cw_XP XP VSS 5f $ wire estimate
Cw_XN XN VSS 5f $ wire estimate
Cw_GP GP VSS 5f $ wire estimate
Cw_GN GN VSS 5f $ wire estimate
.ends gm_cell_open

* ONE RIG A INJECTION, EACH WITH ITS OWN BIAS BLOCK
* Both injections run in the same analysis, so the rigs share no bias line: a shared
* line would carry one rig's injection into the other.
.subckt loop_rig vdd vtune driver load
Ibias 0 ibias 100n
Ren vdd en 1k
Xbias ibias en vtune vcm rst_n pb pc nb vdd 0 bias
Cw_vcm vcm 0 50f
Cw_pb pb 0 50f
Cw_pc pc 0 50f
Cw_nb nb 0 50f
* The outputs are held on a follower of VCM, so that the VCM line carries no cell current.
Eout out 0 vcm 0 1
Xrep vcm vcm vtune vbp pb pc vdd 0 cm_replica
Xcell vcm vcm out out vtune vbp pb pc vdd 0 driver load gm_cell_open
.ends loop_rig

* VOLTAGE AND CURRENT INJECTION
Xv vdd vtune va vb loop_rig
Vinjv vb va dc 0 ac 1
Xi vdd vtune ia ib loop_rig
Vinji ib ia dc 0
Iinj 0 ib dc 0 ac 1

.control
set num_threads=1
alter vtune dc=0.15
ac dec 40 1k 100meg
let tv = -v(va)/v(vb)
let iy = -i(vinji)
let ti = -iy/(1 + iy)
let t = (tv*ti - 1)/(tv + ti + 2)
let tm = mag(t)
let tdb = db(t)
let tp = 180/pi*cph(t)
meas ac loop_gain_10k_v150 find tm at=10k
meas ac unity_hz_v150 when tdb=0
meas ac raw_phase_u find tp when tdb=0
let pm_deg_v150 = 180 + raw_phase_u
echo "pm_deg_v150 = $&pm_deg_v150"

alter vtune dc=0.2
ac dec 40 1k 100meg
let tv = -v(va)/v(vb)
let iy = -i(vinji)
let ti = -iy/(1 + iy)
let t = (tv*ti - 1)/(tv + ti + 2)
let tm = mag(t)
let tdb = db(t)
let tp = 180/pi*cph(t)
meas ac loop_gain_10k_v200 find tm at=10k
meas ac unity_hz_v200 when tdb=0
meas ac raw_phase_u find tp when tdb=0
let pm_deg_v200 = 180 + raw_phase_u
echo "pm_deg_v200 = $&pm_deg_v200"

alter vtune dc=0.3
ac dec 40 1k 100meg
let tv = -v(va)/v(vb)
let iy = -i(vinji)
let ti = -iy/(1 + iy)
let t = (tv*ti - 1)/(tv + ti + 2)
let tm = mag(t)
let tdb = db(t)
let tp = 180/pi*cph(t)
meas ac loop_gain_10k_v300 find tm at=10k
meas ac unity_hz_v300 when tdb=0
meas ac raw_phase_u find tp when tdb=0
let pm_deg_v300 = 180 + raw_phase_u
echo "pm_deg_v300 = $&pm_deg_v300"

.endc
.end
