Tarlin whole filter, 400 mVpp differential at 2 kHz, 10 kHz range, tuning live
Vdd vdd 0 {vdd}
Ibias 0 ibias 100n
Vref refsource 0 dc 0.9 sin(0.9 0.1 10k)
Rref refsource ref 10k
Ven ensource 0 pwl(0 0 20u 0 20.1u {vdd})
Ren ensource en 1k
Vrange rangesource 0 {vdd}
Rrange rangesource range 1k

* FULL SCALE, 100 mV PER SIDE
* The tone starts 35 reference cycles after EN. Cycles 30 to 35 hold the REF spur
* alone, and the filter has settled on the tone by cycle 40, where THD is read.
Vsignalp sourcep 0 dc 0.9 sin(0.9 0.1 2k 3.52m)
Vsignaln sourcen 0 dc 0.9 sin(0.9 -0.1 2k 3.52m)
Rinp sourcep inp 20k
Rinn sourcen inn 20k

* SEQUENCER RTL
.model control_rtl d_cosim simulation="ivlng" sim_args=["control_cosim.vvp"]

Xdut inp inn outp outn ref ibias range en ready vdd 0 tarlin
Cloadp outp 0 2p
Cloadn outn 0 2p

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.vtune) v(xdut.rst_n) v(xdut.reset)
option klu
tran 2u 4.52m 0 2u
wrdata thd_tran.txt v(outp) v(outn) v(xdut.vtune) v(xdut.rst_n) v(xdut.reset)
.endc
.end
