common-mode loops of B nodes and the replica regulation loop, Middlebrook double injection

Vdd vdd 0 {vdd}
Vtune vtune 0 0.2

* BIAS BLOCK OF ONE RIG, WIRED AS IN THE WHOLE CIRCUIT
* Both injections of a loop run in the same analysis, so each rig has its own bias block:
* a shared line would carry one rig's injection into the other.
.subckt rig_bias vdd vtune vcm pb pc nb
Ibias 0 ibias 100n
Ren vdd en 1k
Xbias ibias en vtune vcm rst_n pb pc nb vdd 0 bias
Cw_vcm vcm 0 50f
Cw_pb pb 0 50f
Cw_pc pc 0 50f
Cw_nb nb 0 50f
.ends rig_bias

* B NODE OF BIQUAD 1: FORWARD CELL, DETECTOR, FEEDBACK CELL AND NEXT-STAGE GATE LOADS
.subckt rig_b1 vdd vtune bp bn sp sn
Xbias vdd vtune vcm pb pc nb rig_bias
* The held outputs sit on a follower of VCM, so that the VCM line carries no cell current.
* The follower stands in for the neighbouring nodes and their own common-mode loops, so that
* one loop is seen alone; the loops bench measures every loop in the whole circuit.
Eo o 0 vcm 0 1
Xforward vcm vcm bp bn vtune vbpb pb pc vdd 0 gm_cell
Xcontrol vcm vcm sp sn vcm vtune vbpb pb pc nb vdd 0 cm_control
Xfeedback bn bp o o vtune vbpa pb pc vdd 0 gm_cell
Xreplica vcm vcm vtune vbpa pb pc vdd 0 cm_replica
Xnext bp bn o o vtune vbpn pb pc vdd 0 gm_cell
Xnext_replica bp bn vtune vbpn pb pc vdd 0 cm_replica
Cf bp bn 19.2p
Cgp bp 0 1.92p
Cgn bn 0 1.92p
.ends rig_b1

* B NODE OF BIQUAD 2, THE SMALLEST CM CAPACITANCE
.subckt rig_b2 vdd vtune bp bn sp sn
Xbias vdd vtune vcm pb pc nb rig_bias
Eo o 0 vcm 0 1
Xforward vcm vcm bp bn vtune vbpb pb pc vdd 0 gm_cell
Xcontrol vcm vcm sp sn vcm vtune vbpb pb pc nb vdd 0 cm_control
Xfeedback bn bp o o vtune vbpa pb pc vdd 0 gm_cell
Xreplica vcm vcm vtune vbpa pb pc vdd 0 cm_replica
Cf bp bn 6.54p
Cgp bp 0 0.654p
Cgn bn 0 0.654p
Cbuf_p bp 0 50f
Cbuf_n bn 0 50f
.ends rig_b2

* BENCH-ONLY COPY OF THE REPLICA CORE WITH M2R's GATE ON ITS OWN PORT GRM
.subckt cm_control_core_open SP SN VTUNE VBP SR PB PC VDD VSS GR GRM

* HALF-WIDTH REPLICA PAIR
XMRP1 XR SP MRP_1 VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ one strip of M1, half its width
XMRP2 MRP_1 SP MRP_2 VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ series part of L 76
XMRP3 MRP_2 SP MRP_3 VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ series part of L 76
XMRP4 MRP_3 SP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ series part of L 76
XMRN1 XR SN MRN_1 VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ one strip of M1, half its width
XMRN2 MRN_1 SN MRN_2 VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ series part of L 76
XMRN3 MRN_2 SN MRN_3 VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ series part of L 76
XMRN4 MRN_3 SN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ series part of L 76
XM2R VBP GRM XR VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the cell cascode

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
.ends cm_control_core_open

.subckt rig_r vdd vtune driver load
Xbias vdd vtune vcm pb pc nb rig_bias
Eo o 0 vcm 0 1
Xcore vcm vcm vtune vbp sr pb pc vdd 0 driver load cm_control_core_open
Xcell vcm vcm o o vtune vbp pb pc vdd 0 gm_cell
.ends rig_r

Xv_b1 vdd vtune vbp_b1 vbn_b1 vsp_b1 vsn_b1 rig_b1
Vinjp_b1 vsp_b1 vbp_b1 dc 0 ac 1
Vinjn_b1 vsn_b1 vbn_b1 dc 0 ac 1
Xi_b1 vdd vtune ibp_b1 ibn_b1 isp_b1 isn_b1 rig_b1
Vcurp_b1 isp_b1 ibp_b1 dc 0
Vcurn_b1 isn_b1 ibn_b1 dc 0
Iinjp_b1 0 isp_b1 dc 0 ac 1
Iinjn_b1 0 isn_b1 dc 0 ac 1

Xv_b2 vdd vtune vbp_b2 vbn_b2 vsp_b2 vsn_b2 rig_b2
Vinjp_b2 vsp_b2 vbp_b2 dc 0 ac 1
Vinjn_b2 vsn_b2 vbn_b2 dc 0 ac 1
Xi_b2 vdd vtune ibp_b2 ibn_b2 isp_b2 isn_b2 rig_b2
Vcurp_b2 isp_b2 ibp_b2 dc 0
Vcurn_b2 isn_b2 ibn_b2 dc 0
Iinjp_b2 0 isp_b2 dc 0 ac 1
Iinjn_b2 0 isn_b2 dc 0 ac 1

Xv_r vdd vtune rva rvb rig_r
Vinj_r rvb rva dc 0 ac 1
Xi_r vdd vtune ria rib rig_r
Vcur_r rib ria dc 0
Iinj_r 0 rib dc 0 ac 1

.control
set num_threads=1
alter vtune dc=0.15
ac dec 20 10 100meg
let tv = -v(vbp_b1)/v(vsp_b1)
let iy = -i(vcurp_b1)
let ti = -iy/(1 + iy)
let t = (tv*ti - 1)/(tv + ti + 2)
let tm = mag(t)
let tdb = db(t)
let tp = 180/pi*cph(t)
meas ac pm_cm_b1_v150_dc_gain find tm at=10
meas ac pm_cm_b1_v150_unity_hz when tdb=0
meas ac raw_phase find tp when tdb=0
let pm_cm_b1_v150_deg = 180 + raw_phase
echo "pm_cm_b1_v150_deg = $&pm_cm_b1_v150_deg"

let tv = -v(vbp_b2)/v(vsp_b2)
let iy = -i(vcurp_b2)
let ti = -iy/(1 + iy)
let t = (tv*ti - 1)/(tv + ti + 2)
let tm = mag(t)
let tdb = db(t)
let tp = 180/pi*cph(t)
meas ac pm_cm_b2_v150_dc_gain find tm at=10
meas ac pm_cm_b2_v150_unity_hz when tdb=0
meas ac raw_phase find tp when tdb=0
let pm_cm_b2_v150_deg = 180 + raw_phase
echo "pm_cm_b2_v150_deg = $&pm_cm_b2_v150_deg"

let tv = -v(rva)/v(rvb)
let iy = -i(vcur_r)
let ti = -iy/(1 + iy)
let t = (tv*ti - 1)/(tv + ti + 2)
let tm = mag(t)
let tdb = db(t)
let tp = 180/pi*cph(t)
meas ac pm_replica_v150_dc_gain find tm at=10
meas ac pm_replica_v150_unity_hz when tdb=0
meas ac raw_phase find tp when tdb=0
let pm_replica_v150_deg = 180 + raw_phase
echo "pm_replica_v150_deg = $&pm_replica_v150_deg"

alter vtune dc=0.2
ac dec 20 10 100meg
let tv = -v(vbp_b1)/v(vsp_b1)
let iy = -i(vcurp_b1)
let ti = -iy/(1 + iy)
let t = (tv*ti - 1)/(tv + ti + 2)
let tm = mag(t)
let tdb = db(t)
let tp = 180/pi*cph(t)
meas ac pm_cm_b1_v200_dc_gain find tm at=10
meas ac pm_cm_b1_v200_unity_hz when tdb=0
meas ac raw_phase find tp when tdb=0
let pm_cm_b1_v200_deg = 180 + raw_phase
echo "pm_cm_b1_v200_deg = $&pm_cm_b1_v200_deg"

let tv = -v(vbp_b2)/v(vsp_b2)
let iy = -i(vcurp_b2)
let ti = -iy/(1 + iy)
let t = (tv*ti - 1)/(tv + ti + 2)
let tm = mag(t)
let tdb = db(t)
let tp = 180/pi*cph(t)
meas ac pm_cm_b2_v200_dc_gain find tm at=10
meas ac pm_cm_b2_v200_unity_hz when tdb=0
meas ac raw_phase find tp when tdb=0
let pm_cm_b2_v200_deg = 180 + raw_phase
echo "pm_cm_b2_v200_deg = $&pm_cm_b2_v200_deg"

let tv = -v(rva)/v(rvb)
let iy = -i(vcur_r)
let ti = -iy/(1 + iy)
let t = (tv*ti - 1)/(tv + ti + 2)
let tm = mag(t)
let tdb = db(t)
let tp = 180/pi*cph(t)
meas ac pm_replica_v200_dc_gain find tm at=10
meas ac pm_replica_v200_unity_hz when tdb=0
meas ac raw_phase find tp when tdb=0
let pm_replica_v200_deg = 180 + raw_phase
echo "pm_replica_v200_deg = $&pm_replica_v200_deg"

alter vtune dc=0.3
ac dec 20 10 100meg
let tv = -v(vbp_b1)/v(vsp_b1)
let iy = -i(vcurp_b1)
let ti = -iy/(1 + iy)
let t = (tv*ti - 1)/(tv + ti + 2)
let tm = mag(t)
let tdb = db(t)
let tp = 180/pi*cph(t)
meas ac pm_cm_b1_v300_dc_gain find tm at=10
meas ac pm_cm_b1_v300_unity_hz when tdb=0
meas ac raw_phase find tp when tdb=0
let pm_cm_b1_v300_deg = 180 + raw_phase
echo "pm_cm_b1_v300_deg = $&pm_cm_b1_v300_deg"

let tv = -v(vbp_b2)/v(vsp_b2)
let iy = -i(vcurp_b2)
let ti = -iy/(1 + iy)
let t = (tv*ti - 1)/(tv + ti + 2)
let tm = mag(t)
let tdb = db(t)
let tp = 180/pi*cph(t)
meas ac pm_cm_b2_v300_dc_gain find tm at=10
meas ac pm_cm_b2_v300_unity_hz when tdb=0
meas ac raw_phase find tp when tdb=0
let pm_cm_b2_v300_deg = 180 + raw_phase
echo "pm_cm_b2_v300_deg = $&pm_cm_b2_v300_deg"

let tv = -v(rva)/v(rvb)
let iy = -i(vcur_r)
let ti = -iy/(1 + iy)
let t = (tv*ti - 1)/(tv + ti + 2)
let tm = mag(t)
let tdb = db(t)
let tp = 180/pi*cph(t)
meas ac pm_replica_v300_dc_gain find tm at=10
meas ac pm_replica_v300_unity_hz when tdb=0
meas ac raw_phase find tp when tdb=0
let pm_replica_v300_deg = 180 + raw_phase
echo "pm_replica_v300_deg = $&pm_replica_v300_deg"

.endc
.end
