Tarlin supply ramp with EN tied high, 10 kHz range
* The ramp starts from the operating point at 10 mV, where no device conducts yet.
* From 0 V, Newton fails on every step longer than 0.35 ns while the supply is below
* about 5 mV, and the slow start took about half of the run.
Vdd vdd 0 pwl(0 0.01 100u {vdd})
Ibias 0 ibias 100n
Vref refsource 0 dc 0.9 sin(0.9 0.1 10k)
Rref refsource ref 10k
Ren vdd en 1k
Rrange vdd range 1k
Vinp inp 0 0.9
Vinn inn 0 0.9
Rinp inp inpad 20k
Rinn inn inpad_n 20k

* SEQUENCER RTL
.model control_rtl d_cosim simulation="ivlng" sim_args=["control_cosim.vvp"]

Xdut inpad inpad_n outp outn ref ibias range en ready vdd 0 tarlin
Cloadp outp 0 2p
Cloadn outn 0 2p

.control
set wr_singlescale
set wr_vecnames
save v(xdut.vtune) v(xdut.vcm) v(xdut.rst_n) v(xdut.reset) v(xdut.xfilter.xbiquad1.ap) v(xdut.xfilter.xbiquad1.an) v(xdut.xfilter.b1p) v(xdut.xfilter.b1n)
+ v(xdut.xfilter.xbiquad2.ap) v(xdut.xfilter.xbiquad2.an) v(xdut.xfilter.b2p) v(xdut.xfilter.b2n)
+ v(xdut.xtune.outp) v(xdut.xtune.outn)
option klu
tran 2u 5m 0 2u
wrdata startup_tran.txt v(xdut.vtune) v(xdut.vcm) v(xdut.rst_n) v(xdut.reset) v(xdut.xfilter.xbiquad1.ap) v(xdut.xfilter.xbiquad1.an)
+ v(xdut.xfilter.b1p) v(xdut.xfilter.b1n) v(xdut.xfilter.xbiquad2.ap) v(xdut.xfilter.xbiquad2.an)
+ v(xdut.xfilter.b2p) v(xdut.xfilter.b2n) v(xdut.xtune.outp) v(xdut.xtune.outn)
.endc
.end
