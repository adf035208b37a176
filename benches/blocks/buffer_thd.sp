buffer linearity, bandwidth and supply current
.param fsig=2k amp=0.1 vcm={vdd/2}
.csparam fsig={fsig}
Vdd vdd 0 {vdd}

* BIAS
Inb 0 nb 100n
Xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SOURCE, 400 mVpp differential through 20 kOhm per side
Vsp srcp 0 DC {vcm} AC 0.5 SIN({vcm} {amp} {fsig})
Vsn srcn 0 DC {vcm} AC 0.5 180 SIN({vcm} {-amp} {fsig})
Rsp srcp inp 20k
Rsn srcn inn 20k

Xdut inp inn outp outn nb vdd 0 buffer
Clp outp 0 2p
Cln outn 0 2p

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) i(vdd) v(xdut.mirror_p) v(xdut.tail_p) v(xdut.mirror_n) v(xdut.tail_n)

* BANDWIDTH
ac dec 40 100 100Meg
let gain = vdb(outp, outn) - vdb(inp, inn)
meas ac gain_lf_db find gain at=100
let g3 = gain_lf_db - 3
meas ac f3db_hz when gain=g3 fall=1
echo "gain_lf_db = $&gain_lf_db"
let f3db_khz = f3db_hz / 1e3
meas ac gain_max max gain
let peaking_db = gain_max - gain_lf_db
echo "peaking_db = $&peaking_db"
echo "f3db_khz = $&f3db_khz"

* LINEARITY
* four whole periods after one of settling, trapezoid weights so the window is exactly periodic
tran 0.1u 2.5m 0.5m 0.1u
meas tran idd avg i(vdd) from=0.5m to=2.5m
let pair_vds_p = v(xdut.mirror_p) - v(xdut.tail_p)
let pair_vds_n = v(xdut.mirror_n) - v(xdut.tail_n)
meas tran vds_p min pair_vds_p from=0.5m to=2.5m
meas tran vds_n min pair_vds_n from=0.5m to=2.5m
let pair_vds_min_mv = 1e3 * min(vds_p, vds_n)
echo "pair_vds_min_mv = $&pair_vds_min_mv"
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
linearize v(outp) v(outn) v(inp) v(inn)
let vo = v(outp) - v(outn)
let vi = v(inp) - v(inn)
let np = length(vo)
let wt = unitvec(np)
let wt[0] = 0.5
let wt[np - 1] = 0.5
let span = mean(wt)
let ph = 2 * pi * fsig * (time - time[0])
let vo_a1 = 2 * mean(wt * vo * cos(ph)) / span
let vo_b1 = 2 * mean(wt * vo * sin(ph)) / span
let vi_a1 = 2 * mean(wt * vi * cos(ph)) / span
let vi_b1 = 2 * mean(wt * vi * sin(ph)) / span
let fund = sqrt(vo_a1^2 + vo_b1^2)
let fund_in = sqrt(vi_a1^2 + vi_b1^2)
let harm = 0
let k = 2
while k le 9
  let ak = 2 * mean(wt * vo * cos(k * ph)) / span
  let bk = 2 * mean(wt * vo * sin(k * ph)) / span
  let harm = harm + ak^2 + bk^2
  let k = k + 1
end
let thd_db = 10 * log10(harm / fund^2)
let gain_db = 20 * log10(fund / fund_in)
let out_vpp = 2 * fund
let cm_out = mean(wt * (v(outp) + v(outn)) / 2) / span
let cm_in = mean(wt * (v(inp) + v(inn)) / 2) / span
let cm_shift_mv = (cm_out - cm_in) * 1e3
echo "thd_db = $&thd_db"
echo "gain_db = $&gain_db"
echo "out_vpp = $&out_vpp"
echo "cm_shift_mv = $&cm_shift_mv"
.endc
.end
