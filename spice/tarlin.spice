.subckt tarlin INP INN OUTP OUTN REF IBIAS RANGE EN READY VDD VSS

* BLOCKS
Xbias IBIAS EN VTUNE VCM RST_N PB PC NB VDD VSS bias
Xfilter INP INN OUTP OUTN VTUNE VCM RNG RNG_B RESET PB PC NB VDD VSS filter
Xtune REF VTUNE VCM RNG RNG_B RESET FAST REFCLK PB PC NB VDD VSS tune
Xcontrol REFCLK RST_N RANGE RNG RNG_B RESET FAST READY VDD VSS control

* WIRING
* VTUNE, VCM and the bias lines run the length of the filter.
Cw_VTUNE VTUNE VSS 50f $ wire estimate
Cw_VCM VCM VSS 50f $ wire estimate
Cw_PB PB VSS 50f $ wire estimate
Cw_PC PC VSS 50f $ wire estimate
Cw_NB NB VSS 50f $ wire estimate
Cw_RNG RNG VSS 30f $ wire estimate
Cw_RNG_B RNG_B VSS 30f $ wire estimate
Cw_RESET RESET VSS 10f $ wire estimate
Cw_FAST FAST VSS 10f $ wire estimate
Cw_REFCLK REFCLK VSS 10f $ wire estimate
Cw_RST_N RST_N VSS 10f $ wire estimate
.ends tarlin
