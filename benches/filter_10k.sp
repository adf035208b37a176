Tarlin whole filter tuned from EN, 10 kHz range
.param fref=10k rangev={vdd}
.include $ROOT/benches/filter_setup.inc

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.vtune) v(outp) v(outn) v(sourcep) v(sourcen) i(vdd)

* TUNING FROM EN, 96 REFERENCE CYCLES
option klu
tran 1u 9.7m 0 1u
wrdata filter_tran.txt v(xdut.vtune) v(outp) v(outn) v(sourcep) v(sourcen) i(vdd)
meas tran vtune_v avg v(xdut.vtune) from=9.6m to=9.7m
let supply = v(vdd)[length(v(vdd))-1]

* FILTER COPY AT THE TUNED VTUNE
* KLU breaks .noise, so the copy runs on the default solver.
option sparse
alter vdd dc=0
alter vddac dc=$&supply
alter venac dc=$&supply
alter vrngac dc=$&supply
alter vtuneac dc=$&vtune_v
alter vacp dc=0.9
alter vacn dc=0.9
ac dec 40 10 200k
let hre = real(v(aoutp)-v(aoutn))
let him = imag(v(aoutp)-v(aoutn))
wrdata filter_ac.txt hre him
alter @vacn[acphase]=0
ac dec 40 10 200k
let hre = real(v(aoutp)-v(aoutn))
let him = imag(v(aoutp)-v(aoutn))
wrdata filter_cm.txt hre him
alter @vacn[acphase]=180
noise v(aoutp,aoutn) vacp dec 20 1 25k
setplot previous
wrdata filter_noise.txt onoise_spectrum
.endc
.end
