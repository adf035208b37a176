.subckt filter INP INN OUTP OUTN VTUNE VCM RNG RNG_B RESET PB PC NB VDD VSS

* CASCADE
Xbiquad1 INP INN B1P B1N VTUNE VCM RNG RNG_B RESET PB PC NB VDD VSS biquad_1
Xbiquad2 B1P B1N B2P B2N VTUNE VCM RNG RNG_B RESET PB PC NB VDD VSS biquad_2
Xbuffer B2P B2N OUTP OUTN NB VDD VSS buffer

* WIRING
Cw_B1P B1P VSS 20f $ wire estimate
Cw_B1N B1N VSS 20f $ wire estimate
Cw_B2P B2P VSS 20f $ wire estimate
Cw_B2N B2N VSS 20f $ wire estimate
.ends filter
