buffer output noise
.param vcm={vdd/2}
Vdd vdd 0 {vdd}

* BIAS
Inb 0 nb 100n
Xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SOURCE
* The source resistors are noiseless so that only the buffer is counted.
Vsp srcp 0 DC {vcm} AC 0.5
Vsn srcn 0 DC {vcm} AC 0.5 180
Rsp srcp inp 20k noisy=0
Rsn srcn inn 20k noisy=0

Xdut inp inn outp outn nb vdd 0 buffer
Clp outp 0 2p
Cln outn 0 2p

.control
set num_threads=1
noise v(outp, outn) Vsp dec 20 1 20k 1
setplot noise1
let density_1hz_uv = onoise_spectrum[0] * 1e6
let density_1khz_nv = onoise_spectrum[60] * 1e9
echo "density_1hz_uv = $&density_1hz_uv"
echo "density_1khz_nv = $&density_1khz_nv"
setplot noise2
let noise_uv = onoise_total * 1e6
echo "noise_uv = $&noise_uv"
.endc
.end
