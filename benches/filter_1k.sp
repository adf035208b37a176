Tarlin whole filter tuned from EN, 1 kHz range
.param fref=1k rangev=0
.include $ROOT/benches/filter_setup.inc

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.vtune) v(outp) v(outn) v(sourcep) v(sourcen) i(vdd)

* TUNING FROM EN, 96 REFERENCE CYCLES
option klu
tran 10u 96.1m 0 10u
wrdata filter_tran.txt v(xdut.vtune) v(outp) v(outn) v(sourcep) v(sourcen) i(vdd)
meas tran vtune_v avg v(xdut.vtune) from=95.1m to=96.1m
let supply = v(vdd)[length(v(vdd))-1]

* FILTER COPY AT THE TUNED VTUNE
* KLU breaks .noise, so the copy runs on the default solver.
option sparse
alter vdd dc=0
alter vddac dc=$&supply
alter venac dc=$&supply
alter vrngbac dc=$&supply
alter vtuneac dc=$&vtune_v
alter vacp dc=0.9
alter vacn dc=0.9
ac dec 40 1 20k
let hre = real(v(aoutp)-v(aoutn))
let him = imag(v(aoutp)-v(aoutn))
wrdata filter_ac.txt hre him
alter @vacn[acphase]=0
ac dec 40 1 20k
let hre = real(v(aoutp)-v(aoutn))
let him = imag(v(aoutp)-v(aoutn))
wrdata filter_cm.txt hre him
.endc
.end
