.subckt tune REF VTUNE VCM RNG RNG_B RESET FAST REFCLK PB PC NB VDD VSS

* LOGIC
XM1 reset_b RESET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
XM2 reset_b RESET VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
XM3 fast_b FAST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
XM4 fast_b FAST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter

* FIRST PEAK
* The replica stays shorted until the first REF peak after RESET falls, when its
* integrated output crosses zero, so that it starts without a step.
XM5 peak_flow peak_flow VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ flow sense diode
XM6 peak_flow REPLICA_IN peak_track VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tracking follower, long to limit its reset current
XC1 peak_track VSS sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 $ 1 pF tracking capacitor
XM7 peak_track RESET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tracker reset
* Once the replica runs, the tracker is parked at VDD so that its follower no longer
* loads REPLICA_IN at every REF peak.
XM8 peak_track short VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tracker park
XM9 peak_sense peak_flow VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ flow mirror
XM10 peak_sense leak_gate VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ threshold, a fraction of the tracking current
XM11 peak_idle peak_sense VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ current-limited inverter
XM12 peak_idle peak_sense VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ current-limited inverter
XM13 flow peak_idle VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
XM14 flow peak_idle VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
* short_b = not (RESET or (short and flow))
XM15 short_b RESET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch gate
XM16 short_b short latch_a VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch gate
XM17 latch_a flow VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch gate
XM18 latch_b RESET VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch gate
XM19 short_b short latch_b VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch gate
XM20 short_b flow latch_b VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch gate
XM21 short short_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
XM22 short short_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
* gear_step = not (FAST or short), inverted to gear_fast at the end of the block
XM23 gear_step FAST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate
XM24 gear_step short VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate
XM25 gear_step_a FAST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate
XM26 gear_step short gear_step_a VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate

* REF COUPLING
XC2 REF REPLICA_IN sky130_fd_pr__cap_mim_m3_1 W=85 L=85 $ 14.5 pF coupling against about 3.7 pF of gates, 80 mV of replica input
* The clamps release REPLICA_IN at a REFCLK edge, where REF is not at its mean, and the
* replica turns the step left on its input into 12 times as much output offset. A
* transconductor restores REPLICA_IN to replica_ref within about 1.5 cycles. A chain to
* VCM would rectify the REF swing across it: its n and p halves cannot carry equal
* currents at VCM (the pfet gate would need to sit below ground at ss), and the 3 to 6 mV
* it left on REPLICA_IN became 74 to 176 mV of replica output offset. The differential
* pair's tanh is odd, so it leaves no such offset, and its REF current comes from the
* supplies, not from VCM.
XMRO1 replica_mirror replica_ref restore_tail VSS sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ restore pair, 80 um2 for a sub-mV offset
XMRO2 REPLICA_IN REPLICA_IN restore_tail VSS sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ restore pair, output side senses its own node
XMRO3 replica_mirror replica_mirror VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode, 80 um2 for a sub-mV offset
XMRO4 REPLICA_IN replica_mirror VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror output
XMRO5 restore_tail RNG restore_tail_a VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XMRO6 restore_tail_a NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 40 nA, 10 kHz: REPLICA_IN keeps up with VCM as VTUNE moves
XMRO7 restore_tail RNG_B restore_tail_c VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XMRO8 restore_tail_c NB restore_tail_c1 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 nA, 1 kHz: ten in series
XMRO9 restore_tail_c1 NB restore_tail_c2 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 nA, 1 kHz: ten in series
XMRO10 restore_tail_c2 NB restore_tail_c3 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 nA, 1 kHz: ten in series
XMRO11 restore_tail_c3 NB restore_tail_c4 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 nA, 1 kHz: ten in series
XMRO12 restore_tail_c4 NB restore_tail_c5 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 nA, 1 kHz: ten in series
XMRO13 restore_tail_c5 NB restore_tail_c6 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 nA, 1 kHz: ten in series
XMRO14 restore_tail_c6 NB restore_tail_c7 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 nA, 1 kHz: ten in series
XMRO15 restore_tail_c7 NB restore_tail_c8 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 nA, 1 kHz: ten in series
XMRO16 restore_tail_c8 NB restore_tail_c9 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 nA, 1 kHz: ten in series
XMRO17 restore_tail_c9 NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 nA, 1 kHz: ten in series
XM29 REPLICA_IN RESET VCM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, low on-resistance for the REF current
XM30 REPLICA_IN reset_b VCM VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, low on-resistance for the REF current

XC4 replica_ref VSS sky130_fd_pr__cap_mim_m3_1 W=77.5 L=77.5 $ 12 pF, keeps VCM ripple off the replica's quiet input
XMRRN1 replica_ref restore_n replica_ref_rn_1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same restore as the replica input
XMRRN2 replica_ref_rn_1 restore_n replica_ref_rn_2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same restore as the replica input
XMRRN3 replica_ref_rn_2 restore_n replica_ref_rn_3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same restore as the replica input
XMRRN4 replica_ref_rn_3 restore_n VCM VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same restore as the replica input
XMRRP1 replica_ref restore_p replica_ref_rp_1 VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same restore as the replica input
XMRRP2 replica_ref_rp_1 restore_p replica_ref_rp_2 VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same restore as the replica input
XMRRP3 replica_ref_rp_2 restore_p replica_ref_rp_3 VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same restore as the replica input
XMRRP4 replica_ref_rp_3 restore_p VCM VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same restore as the replica input
XM33 replica_ref RESET VCM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, same as the input clamp
XM34 replica_ref reset_b VCM VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, same as the input clamp

* DETECTOR COUPLING
XC5 OUTP sense_p sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 $ coupling, same for all three detectors
XM35 sense_p restore_n sense_p_rn_1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, a quarter of the bias diode
XM36 sense_p_rn_1 restore_n sense_p_rn_2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, a quarter of the bias diode
XM37 sense_p_rn_2 restore_n sense_p_rn_3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, a quarter of the bias diode
XM38 sense_p_rn_3 restore_n VCM VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, a quarter of the bias diode
XM39 sense_p restore_p sense_p_rp_1 VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, a quarter of the bias diode
XM40 sense_p_rp_1 restore_p sense_p_rp_2 VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, a quarter of the bias diode
XM41 sense_p_rp_2 restore_p sense_p_rp_3 VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, a quarter of the bias diode
XM42 sense_p_rp_3 restore_p VCM VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, a quarter of the bias diode
XM43 sense_p short VCM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, minimum size for low injection
XM44 sense_p short_b VCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, minimum size for low injection
XC6 OUTN sense_n sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 $ coupling, same for all three detectors
XM45 sense_n restore_n sense_n_rn_1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, a quarter of the bias diode
XM46 sense_n_rn_1 restore_n sense_n_rn_2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, a quarter of the bias diode
XM47 sense_n_rn_2 restore_n sense_n_rn_3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, a quarter of the bias diode
XM48 sense_n_rn_3 restore_n VCM VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, a quarter of the bias diode
XM49 sense_n restore_p sense_n_rp_1 VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, a quarter of the bias diode
XM50 sense_n_rp_1 restore_p sense_n_rp_2 VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, a quarter of the bias diode
XM51 sense_n_rp_2 restore_p sense_n_rp_3 VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, a quarter of the bias diode
XM52 sense_n_rp_3 restore_p VCM VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, a quarter of the bias diode
XM53 sense_n short VCM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, minimum size for low injection
XM54 sense_n short_b VCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, minimum size for low injection
XC7 REPLICA_IN sense_ref sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 $ coupling, same for all three detectors
XM55 sense_ref restore_n sense_ref_rn_1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, a quarter of the bias diode
XM56 sense_ref_rn_1 restore_n sense_ref_rn_2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, a quarter of the bias diode
XM57 sense_ref_rn_2 restore_n sense_ref_rn_3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, a quarter of the bias diode
XM58 sense_ref_rn_3 restore_n VCM VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, a quarter of the bias diode
XM59 sense_ref restore_p sense_ref_rp_1 VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, a quarter of the bias diode
XM60 sense_ref_rp_1 restore_p sense_ref_rp_2 VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, a quarter of the bias diode
XM61 sense_ref_rp_2 restore_p sense_ref_rp_3 VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, a quarter of the bias diode
XM62 sense_ref_rp_3 restore_p VCM VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, a quarter of the bias diode
XM63 sense_ref RESET VCM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, minimum size for low injection
XM64 sense_ref reset_b VCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, minimum size for low injection

* The sense nodes restore to VCM within about a reference cycle, because slow DC
* shifts of the replica common mode and of REPLICA_IN with VTUNE would read as amplitude.
* The restore follows RNG only. Raising it in FAST loads the replica outputs and REPLICA_IN
* unequally and moves the fast lock point by 4%.
* The restore current comes straight from NB units and is mirrored only between devices of
* one size. Mirrors from a W 4.76 diode to W 0.5 outputs gave 14 nA where 2 were meant, and
* a 1 kHz current only 6 times lower at ff_hot, so the 1 kHz sense nodes lost 45% of their
* swing to the restore and the 1 kHz range locked 8% low there.
* The 1 kHz current is a 25th of the 10 kHz one, not a tenth. With twelve units in series the
* 1 kHz sense nodes kept only 53% of the swing at ff_hot (71% at 10 kHz), so each mV of error
* integrator offset cost twice the cutoff, and the 1 kHz lock fell 6.6% from tt to ff_hot.
XM65 restore_ref restore_ref VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ restore reference diode, same size as its mirrors
XM66 restore_ref RNG restore_a VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XM67 restore_a NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 10 nA, 10 kHz
XM68 restore_ref RNG_B restore_c VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XM69_1 restore_c NB restore_c_1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.4 nA, 1 kHz: twenty-four in series
XM69_2 restore_c_1 NB restore_c_2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.4 nA, 1 kHz: twenty-four in series
XM69_3 restore_c_2 NB restore_c_3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.4 nA, 1 kHz: twenty-four in series
XM69_4 restore_c_3 NB restore_c_4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.4 nA, 1 kHz: twenty-four in series
XM69_5 restore_c_4 NB restore_c_5 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.4 nA, 1 kHz: twenty-four in series
XM69_6 restore_c_5 NB restore_c_6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.4 nA, 1 kHz: twenty-four in series
XM69_7 restore_c_6 NB restore_c_7 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.4 nA, 1 kHz: twenty-four in series
XM69_8 restore_c_7 NB restore_c_8 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.4 nA, 1 kHz: twenty-four in series
XM69_9 restore_c_8 NB restore_c_9 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.4 nA, 1 kHz: twenty-four in series
XM69_10 restore_c_9 NB restore_c_10 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.4 nA, 1 kHz: twenty-four in series
XM69_11 restore_c_10 NB restore_c_11 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.4 nA, 1 kHz: twenty-four in series
XM69_12 restore_c_11 NB restore_c_12 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.4 nA, 1 kHz: twenty-four in series
XM69_13 restore_c_12 NB restore_c_13 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.4 nA, 1 kHz: twenty-four in series
XM69_14 restore_c_13 NB restore_c_14 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.4 nA, 1 kHz: twenty-four in series
XM69_15 restore_c_14 NB restore_c_15 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.4 nA, 1 kHz: twenty-four in series
XM69_16 restore_c_15 NB restore_c_16 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.4 nA, 1 kHz: twenty-four in series
XM69_17 restore_c_16 NB restore_c_17 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.4 nA, 1 kHz: twenty-four in series
XM69_18 restore_c_17 NB restore_c_18 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.4 nA, 1 kHz: twenty-four in series
XM69_19 restore_c_18 NB restore_c_19 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.4 nA, 1 kHz: twenty-four in series
XM69_20 restore_c_19 NB restore_c_20 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.4 nA, 1 kHz: twenty-four in series
XM69_21 restore_c_20 NB restore_c_21 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.4 nA, 1 kHz: twenty-four in series
XM69_22 restore_c_21 NB restore_c_22 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.4 nA, 1 kHz: twenty-four in series
XM69_23 restore_c_22 NB restore_c_23 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.4 nA, 1 kHz: twenty-four in series
XM69_24 restore_c_23 NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.4 nA, 1 kHz: twenty-four in series
XM73 restore_sink restore_ref VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror 1:1
XM74 restore_sink restore_sink VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ restore sink diode
XM75 restore_n restore_ref VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ restore bias, mirror 1:1
XM76 restore_n restore_n VCM VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ restore bias diode
XM77 restore_p restore_p VCM VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ restore bias diode
XM78 restore_p restore_sink VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ restore bias sink, meant to equal the source; at 10 kHz the pfet diode lacks headroom at VCM and takes less

* DETECTORS
XM79 VDD sense_p hold_p VSS sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ follower, 100 um2 for 0.25 mV offset
XM80 hold_p leak_gate hold_p_leak_1 VSS sky130_fd_pr__nfet_01v8 W=1.3 L=20 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ leak, area matches the follower
XM81 hold_p_leak_1 leak_gate hold_p_leak_2 VSS sky130_fd_pr__nfet_01v8 W=1.3 L=20 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ leak, area matches the follower
XM82 hold_p_leak_2 leak_gate hold_p_leak_3 VSS sky130_fd_pr__nfet_01v8 W=1.3 L=20 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ leak, area matches the follower
XM83 hold_p_leak_3 leak_gate VSS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=20 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ leak, area matches the follower
XC8 hold_p VSS sky130_fd_pr__cap_mim_m3_1 W=40 L=25 $ 2 pF hold capacitor beside the integrator gates
XM84 hold_p short hold_reset VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold reset, long for low leakage
XM85 VDD sense_n hold_n VSS sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ follower, 100 um2 for 0.25 mV offset
XM86 hold_n leak_gate hold_n_leak_1 VSS sky130_fd_pr__nfet_01v8 W=1.3 L=20 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ leak, area matches the follower
XM87 hold_n_leak_1 leak_gate hold_n_leak_2 VSS sky130_fd_pr__nfet_01v8 W=1.3 L=20 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ leak, area matches the follower
XM88 hold_n_leak_2 leak_gate hold_n_leak_3 VSS sky130_fd_pr__nfet_01v8 W=1.3 L=20 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ leak, area matches the follower
XM89 hold_n_leak_3 leak_gate VSS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=20 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ leak, area matches the follower
XC9 hold_n VSS sky130_fd_pr__cap_mim_m3_1 W=40 L=25 $ 2 pF hold capacitor beside the integrator gates
XM90 hold_n short hold_reset VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold reset, long for low leakage
XM91 VDD sense_ref hold_ref VSS sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ follower, 100 um2 for 0.25 mV offset
XM92 hold_ref leak_gate hold_ref_leak_1 VSS sky130_fd_pr__nfet_01v8 W=1.3 L=20 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ leak, area matches the follower
XM93 hold_ref_leak_1 leak_gate hold_ref_leak_2 VSS sky130_fd_pr__nfet_01v8 W=1.3 L=20 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ leak, area matches the follower
XM94 hold_ref_leak_2 leak_gate hold_ref_leak_3 VSS sky130_fd_pr__nfet_01v8 W=1.3 L=20 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ leak, area matches the follower
XM95 hold_ref_leak_3 leak_gate VSS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=20 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ leak, area matches the follower
XC10 hold_ref VSS sky130_fd_pr__cap_mim_m3_1 W=40 L=25 $ 2 pF hold capacitor beside the integrator gates
XM96 hold_ref short hold_reset VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold reset, long for low leakage
XM97 hold_reset short hold_reset_sink VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XM98 hold_reset_sink NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 nA reset sink

* ERROR INTEGRATOR
XM99 ota_tail_p gear_gate VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tail, one per pair
XM100 ota_mirror hold_ref ota_tail_p ota_tail_p sky130_fd_pr__pfet_01v8 W=60 L=20 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ input half, 1200 um2 for offset
XM101 VTUNE hold_p ota_tail_p ota_tail_p sky130_fd_pr__pfet_01v8 W=60 L=20 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ input half, 1200 um2 for offset
XM102 ota_tail_n gear_gate VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tail, one per pair
XM103 ota_mirror hold_ref ota_tail_n ota_tail_n sky130_fd_pr__pfet_01v8 W=60 L=20 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ input half, 1200 um2 for offset
XM104 VTUNE hold_n ota_tail_n ota_tail_n sky130_fd_pr__pfet_01v8 W=60 L=20 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ input half, 1200 um2 for offset
* hold_ref drives a gate in each pair, and each input gate is several pF beside the
* 4 pF hold capacitor. A dummy gate in the other pair gives hold_p and hold_n the same
* load, so that all three detectors droop alike between peaks.
XM100D ota_tail_n hold_p ota_tail_n ota_tail_n sky130_fd_pr__pfet_01v8 W=60 L=20 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ dummy gate, same as the input half
XM103D ota_tail_p hold_n ota_tail_p ota_tail_p sky130_fd_pr__pfet_01v8 W=60 L=20 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ dummy gate, same as the input half
XM105 ota_mirror ota_mirror ota_mirror_1 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ mirror diode, 3200 um2 for offset
XM106 ota_mirror_1 ota_mirror ota_mirror_2 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ mirror diode, 3200 um2 for offset
XM107 ota_mirror_2 ota_mirror ota_mirror_3 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ mirror diode, 3200 um2 for offset
XM108 ota_mirror_3 ota_mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ mirror diode, 3200 um2 for offset
* The output side is 2.5% wider to cancel the systematic offset from its lower drain voltage.
XM109 VTUNE ota_mirror ota_out_1 VSS sky130_fd_pr__nfet_01v8_lvt W=41 L=20 ad=11.89 as=11.89 pd=82.58 ps=82.58 $ mirror output, 3200 um2 for offset
XM110 ota_out_1 ota_mirror ota_out_2 VSS sky130_fd_pr__nfet_01v8_lvt W=41 L=20 ad=11.89 as=11.89 pd=82.58 ps=82.58 $ mirror output, 3200 um2 for offset
XM111 ota_out_2 ota_mirror ota_out_3 VSS sky130_fd_pr__nfet_01v8_lvt W=41 L=20 ad=11.89 as=11.89 pd=82.58 ps=82.58 $ mirror output, 3200 um2 for offset
XM112 ota_out_3 ota_mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt W=41 L=20 ad=11.89 as=11.89 pd=82.58 ps=82.58 $ mirror output, 3200 um2 for offset
XC13 VTUNE VSS sky130_fd_pr__cap_mim_m3_1 W=102 L=102 $ integrating capacitor
* Leaving FAST drops the mirror gate by n Vt ln(I_fast/I_track), and its charge pulls VTUNE
* down while the mirror discharges over several cycles. The rising fast_b returns much of
* it at once. A larger capacitor outruns that discharge and VTUNE rings at ss_cold.
XC14 fast_b VTUNE sky130_fd_pr__cap_mim_m3_1 W=11 L=11 $ gear step compensation, 0.24 pF

* GEAR BIAS
XM113 gear_gate gear_gate VDD VDD sky130_fd_pr__pfet_01v8 W=4.76 L=20 ad=1.3804 as=1.3804 pd=10.1 ps=10.1 $ gear reference
XM114 gear_gate RNG gear_a VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XM115 gear_a NB VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 30 nA, 10 kHz tracking, quick enough where VTUNE locks high (ss, 70 C)
XM116 gear_gate RNG gear_b1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XM117 gear_b1 gear_fast gear_b2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XM118 gear_b2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 50 nA more, 10 kHz fast, so FAST stays at 80 nA
XM119 gear_gate RNG_B gear_c VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XM120 gear_c NB gear_c_1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 nA, 1 kHz tracking
XM121 gear_c_1 NB gear_c_2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 nA, 1 kHz tracking
XM122 gear_c_2 NB gear_c_3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 nA, 1 kHz tracking
XM123 gear_c_3 NB gear_c_4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 nA, 1 kHz tracking
XM123A gear_c_4 NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 nA, 1 kHz tracking
XM124 gear_gate RNG_B gear_d1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XM125 gear_d1 FAST gear_d2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XM126 gear_d2 NB gear_d_1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=20 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 6 nA more, 1 kHz fast
XM127 gear_d_1 NB gear_d_2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=20 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 6 nA more, 1 kHz fast
XM128 gear_d_2 NB gear_d_3 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=20 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 6 nA more, 1 kHz fast
XM129 gear_d_3 NB VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=20 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 6 nA more, 1 kHz fast
XM130 leak_gate gear_gate VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ leak reference, a tenth of the gear current
XM131 leak_gate leak_gate VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ leak mirror diode

* PRESET
* The preset current is mirrored locally from NB, which IBIAS brings up early in the supply
* ramp, because PB settles only about 100 us after EN. The OTA's mirror settles for 300 us
* after EN and meanwhile drives up to 20 nA into VTUNE, so the preset is kept near 250 kOhm.
* Half of it is triode lvt and half xhigh poly, whose corner and temperature drifts are of
* opposite sign. Either alone put the preset 22 to 34% off at ss_cold or ff_hot.
XM132 preset_source preset_mirror VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 800 nA during reset, 1:4 from the local diode
XM133 preset short_b preset_source VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, wide for 800 nA
XM134 preset VDD preset_1 VSS sky130_fd_pr__nfet_01v8_lvt W=1.68 L=14.3 ad=0.487 as=0.487 pd=4.26 ps=4.26 $ triode half, rises with the MOS corner
XM135 preset_1 VDD preset_2 VSS sky130_fd_pr__nfet_01v8_lvt W=1.68 L=14.3 ad=0.487 as=0.487 pd=4.26 ps=4.26 $ triode half
XM136 preset_2 VDD preset_3 VSS sky130_fd_pr__nfet_01v8_lvt W=1.68 L=14.3 ad=0.487 as=0.487 pd=4.26 ps=4.26 $ triode half
XM137 preset_3 VDD preset_4 VSS sky130_fd_pr__nfet_01v8_lvt W=1.68 L=14.3 ad=0.487 as=0.487 pd=4.26 ps=4.26 $ triode half
XM138 preset_4 VDD preset_5 VSS sky130_fd_pr__nfet_01v8_lvt W=1.68 L=14.3 ad=0.487 as=0.487 pd=4.26 ps=4.26 $ triode half
XM139 preset_5 VDD preset_6 VSS sky130_fd_pr__nfet_01v8_lvt W=1.68 L=14.3 ad=0.487 as=0.487 pd=4.26 ps=4.26 $ triode half
XR1 preset_6 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=20.4 $ poly half, 125 kOhm, falls where the triode half rises
* The resistor stays on, so that the preset node rests at VSS and the switch below sees no
* forward gate drive from VTUNE once RESET ends.
XM146 VTUNE short preset VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preset switch

* REPLICA CAPACITOR
XC15 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 W=55.72 L=55.72 $ C_rep unit, floating, sized so that the whole circuit centres the cutoff at tt
* Bank units are 12% larger than the main unit, because the fixed parasitics do not scale
* with the bank. Their size centres the 1 kHz cutoff between its corners in the whole circuit.
XC16 bank_p bank_n sky130_fd_pr__cap_mim_m3_1 W=59.07 L=59.07 $ C_rep bank unit, 1 kHz range
XC17 bank_p bank_n sky130_fd_pr__cap_mim_m3_1 W=59.07 L=59.07 $ C_rep bank unit, 1 kHz range
XC18 bank_p bank_n sky130_fd_pr__cap_mim_m3_1 W=59.07 L=59.07 $ C_rep bank unit, 1 kHz range
XC19 bank_p bank_n sky130_fd_pr__cap_mim_m3_1 W=59.07 L=59.07 $ C_rep bank unit, 1 kHz range
XC20 bank_p bank_n sky130_fd_pr__cap_mim_m3_1 W=59.07 L=59.07 $ C_rep bank unit, 1 kHz range
XC21 bank_p bank_n sky130_fd_pr__cap_mim_m3_1 W=59.07 L=59.07 $ C_rep bank unit, 1 kHz range
XC22 bank_p bank_n sky130_fd_pr__cap_mim_m3_1 W=59.07 L=59.07 $ C_rep bank unit, 1 kHz range
XC23 bank_p bank_n sky130_fd_pr__cap_mim_m3_1 W=59.07 L=59.07 $ C_rep bank unit, 1 kHz range
XC24 bank_p bank_n sky130_fd_pr__cap_mim_m3_1 W=59.07 L=59.07 $ C_rep bank unit, 1 kHz range
XM147 OUTP RNG_B bank_p VSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bank switch, under 2 kOhm
XM148 OUTP RNG bank_p VDD sky130_fd_pr__pfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ bank switch, under 2 kOhm
XM149 OUTN RNG_B bank_n VSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bank switch, under 2 kOhm
XM150 OUTN RNG bank_n VDD sky130_fd_pr__pfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ bank switch, under 2 kOhm
XM151 bank_p RNG VCM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ idle bank clamp
XM152 bank_p RNG_B VCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ idle bank clamp
XM153 bank_n RNG VCM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ idle bank clamp
XM154 bank_n RNG_B VCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ idle bank clamp
XM155 OUTP short OUTN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica short
XM156 OUTP short_b OUTN VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica short
XM157 OUTP VDD loss_1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM158 loss_1 VDD loss_2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM159 loss_2 VDD loss_3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM160 loss_3 VDD loss_4 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM161 loss_4 VDD loss_5 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM162 loss_5 VDD loss_6 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM163 loss_6 VDD loss_7 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM164 loss_7 VDD loss_8 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM165 loss_8 VDD loss_9 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM166 loss_9 VDD loss_10 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM167 loss_10 VDD loss_11 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM168 loss_11 VDD loss_12 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM169 loss_12 VDD loss_13 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM170 loss_13 VDD loss_14 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM171 loss_14 VDD loss_15 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM172 loss_15 VDD loss_16 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM173 loss_16 VDD loss_17 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM174 loss_17 VDD loss_18 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM175 loss_18 VDD loss_19 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM176 loss_19 VDD loss_20 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM177 loss_20 VDD loss_21 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM178 loss_21 VDD loss_22 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM179 loss_22 VDD loss_23 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM180 loss_23 VDD loss_24 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM181 loss_24 VDD loss_25 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM182 loss_25 VDD loss_26 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM183 loss_26 VDD loss_27 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM184 loss_27 VDD loss_28 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM185 loss_28 VDD loss_29 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM186 loss_29 VDD loss_30 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM187 loss_30 VDD loss_31 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM188 loss_31 VDD loss_32 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM189 loss_32 VDD loss_33 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM190 loss_33 VDD loss_34 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM191 loss_34 VDD loss_35 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM192 loss_35 VDD loss_36 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM193 loss_36 VDD loss_37 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM194 loss_37 VDD loss_38 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM195 loss_38 VDD loss_39 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM196 loss_39 VDD loss_40 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM197 loss_40 VDD loss_41 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side
XM198 loss_41 VDD OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ deep triode, 29 MOhm in all, DC gain 12 a side

* REF COMPARATOR
XC25 REF clock_in sky130_fd_pr__cap_mim_m3_1 W=63.4 L=63.4 $ 8 pF, sets the restore corner an eighth of f_ref
* A restore like the sense nodes', not a pseudo-resistor, so that the comparator input
* leaves the offset it picks up during the supply ramp within a few cycles. It returns to
* clock_ref rather than VCM: its REF current, 8 nA at f_ref, was the largest VCM ripple source.
XMCKN1 clock_in restore_n clock_in_rn_1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, as the sense nodes
XMCKN2 clock_in_rn_1 restore_n clock_in_rn_2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, as the sense nodes
XMCKN3 clock_in_rn_2 restore_n clock_in_rn_3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, as the sense nodes
XMCKN4 clock_in_rn_3 restore_n clock_ref VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, as the sense nodes
XMCKP1 clock_in restore_p clock_in_rp_1 VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, as the sense nodes
XMCKP2 clock_in_rp_1 restore_p clock_in_rp_2 VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, as the sense nodes
XMCKP3 clock_in_rp_2 restore_p clock_in_rp_3 VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, as the sense nodes
XMCKP4 clock_in_rp_3 restore_p clock_ref VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ DC restore, as the sense nodes
* The comparator reads against a restored copy of VCM, because the REPLICA_IN clamp
* drives REF current into VCM during RESET and VCM then moves with REF.
XC26 clock_ref VSS sky130_fd_pr__cap_mim_m3_1 W=63.4 L=63.4 $ 8 pF, matches the input coupling
XMCRN1 clock_ref restore_n clock_ref_rn_1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same restore as the input
XMCRN2 clock_ref_rn_1 restore_n clock_ref_rn_2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same restore as the input
XMCRN3 clock_ref_rn_2 restore_n clock_ref_rn_3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same restore as the input
XMCRN4 clock_ref_rn_3 restore_n VCM VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same restore as the input
XMCRP1 clock_ref restore_p clock_ref_rp_1 VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same restore as the input
XMCRP2 clock_ref_rp_1 restore_p clock_ref_rp_2 VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same restore as the input
XMCRP3 clock_ref_rp_2 restore_p clock_ref_rp_3 VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same restore as the input
XMCRP4 clock_ref_rp_3 restore_p VCM VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same restore as the input
XM201 compare_x1 clock_in compare_tail VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair
XM202 compare_x2 clock_ref compare_tail VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair
XM203 compare_tail NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 50 nA tail
XM204 compare_x1 compare_x1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load
XM205 compare_x2 compare_x2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load
XM206 compare_x1 compare_x2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.3 L=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ cross-coupled, sets the hysteresis
XM207 compare_x2 compare_x1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.3 L=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ cross-coupled, sets the hysteresis
XM208 compare_y compare_x1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output mirror
XM209 compare_y compare_y VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output mirror
XM210 compare_z compare_x2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output mirror
XM211 compare_z compare_y VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output mirror
XM212 clock_a compare_z VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow first inverter
XM213 clock_a compare_z VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow first inverter
XM214 clock_b clock_a VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
XM215 clock_b clock_a VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
XM216 REFCLK clock_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
XM217 REFCLK clock_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter

* REPLICA INTEGRATOR
Xreplica REPLICA_IN replica_ref OUTP OUTN VTUNE replica_bp PB PC VDD VSS gm_cell
* The replica's common mode follows a quiet copy of VCM. The sense and comparator restores
* still put about 2.5 nA at f_ref into VCM at 40 mV of replica input, which its follower
* turns into 0.6 mV of ripple (1.1 mV at 80 mV),
* and the CM loop would copy that onto OUTP and OUTN.
Xcommon REPLICA_IN replica_ref OUTP OUTN vcm_quiet VTUNE replica_bp PB PC NB VDD VSS cm_control_lead
XMVQ1 VCM restore_n vcm_quiet_1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sixteen in series, a quarter of a restore chain's conductance
XMVQ2 vcm_quiet_1 restore_n vcm_quiet_2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sixteen in series, a quarter of a restore chain's conductance
XMVQ3 vcm_quiet_2 restore_n vcm_quiet_3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sixteen in series, a quarter of a restore chain's conductance
XMVQ4 vcm_quiet_3 restore_n vcm_quiet_4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sixteen in series, a quarter of a restore chain's conductance
XMVQ5 vcm_quiet_4 restore_n vcm_quiet_5 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sixteen in series, a quarter of a restore chain's conductance
XMVQ6 vcm_quiet_5 restore_n vcm_quiet_6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sixteen in series, a quarter of a restore chain's conductance
XMVQ7 vcm_quiet_6 restore_n vcm_quiet_7 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sixteen in series, a quarter of a restore chain's conductance
XMVQ8 vcm_quiet_7 restore_n vcm_quiet_8 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sixteen in series, a quarter of a restore chain's conductance
XMVQ9 vcm_quiet_8 restore_n vcm_quiet_9 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sixteen in series, a quarter of a restore chain's conductance
XMVQ10 vcm_quiet_9 restore_n vcm_quiet_10 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sixteen in series, a quarter of a restore chain's conductance
XMVQ11 vcm_quiet_10 restore_n vcm_quiet_11 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sixteen in series, a quarter of a restore chain's conductance
XMVQ12 vcm_quiet_11 restore_n vcm_quiet_12 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sixteen in series, a quarter of a restore chain's conductance
XMVQ13 vcm_quiet_12 restore_n vcm_quiet_13 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sixteen in series, a quarter of a restore chain's conductance
XMVQ14 vcm_quiet_13 restore_n vcm_quiet_14 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sixteen in series, a quarter of a restore chain's conductance
XMVQ15 vcm_quiet_14 restore_n vcm_quiet_15 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sixteen in series, a quarter of a restore chain's conductance
XMVQ16 vcm_quiet_15 restore_n vcm_quiet VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sixteen in series, a quarter of a restore chain's conductance
XCVQ vcm_quiet VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 $ 5 pF, corner near f_ref/16


* PRESET MIRROR
XM229 preset_mirror preset_mirror VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ local diode, two NB units
XM230 preset_mirror short preset_sink VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, the mirror draws only in reset
XM231 preset_sink NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 200 nA, two NB units

* WIRING
Cw_OUTP OUTP VSS 5f $ wire estimate
Cw_OUTN OUTN VSS 5f $ wire estimate
Cw_REPLICA_IN REPLICA_IN VSS 5f $ wire estimate
Cw_replica_ref replica_ref VSS 5f $ wire estimate
Cw_hold_p hold_p VSS 5f $ wire estimate
Cw_hold_n hold_n VSS 5f $ wire estimate
Cw_hold_ref hold_ref VSS 5f $ wire estimate
Cw_gear_gate gear_gate VSS 5f $ wire estimate
Cw_leak_gate leak_gate VSS 5f $ wire estimate
Cw_VTUNE VTUNE VSS 20f $ wire estimate
Cw_preset_mirror preset_mirror VSS 5f $ wire estimate
Cw_preset_6 preset_6 VSS 5f $ wire estimate

* GEAR DURING RESET
* In the 10 kHz range the gear runs at its fast current from RESET on, so that the error
* integrator's mirror, about 50 pF of gate, has charged to its fast operating point before
* VTUNE is released. Raised only with FAST, the mirror lagged the input pair by about 200 us
* after the supply ramp, and the 20 to 40 nA between them kicked VTUNE from 0.2 V to 0.4 V.
* The 1 kHz gear still follows FAST alone, because raising it in RESET too took function_1k
* at ff_hot from -1.995 to -2.014 dB.
* These two devices come last so that every device above keeps its mismatch draw.
XM27 gear_fast gear_step VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
XM28 gear_fast gear_step VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
Cw_gear_fast gear_fast VSS 5f $ wire estimate
.ends tune
