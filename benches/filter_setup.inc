* SUPPLIES AND REFERENCES
* The supply ramps before EN rises, which keeps the first operating point trivial.
Vdd vdd 0 pwl(0 0 20u {vdd})
Ibias 0 ibias 100n
Vref refsource 0 dc 0.9 sin(0.9 0.1 {fref})
Rref refsource ref 10k
Ven ensource 0 pwl(0 0 100u 0 100.1u {vdd})
Ren ensource en 1k
Vrange rangesource 0 {rangev}
Rrange rangesource range 1k

* TWO TONES, fc/4 AND 2 fc
Vlowp sourcep midp dc 0 sin(0 0.05 {fref/4})
Vhighp midp 0 dc 0.9 sin(0.9 0.05 {2*fref})
Vlown sourcen midn dc 0 sin(0 -0.05 {fref/4})
Vhighn midn 0 dc 0.9 sin(0.9 -0.05 {2*fref})
Rinp sourcep inp 20k
Rinn sourcen inn 20k

* WHOLE CIRCUIT
Xdut inp inn outp outn ref ibias range en ready vdd 0 tarlin
Cloadp outp 0 2p
Cloadn outn 0 2p

* FILTER COPY FOR AC AND NOISE
* Its supply is off during the transient and its VTUNE is set afterwards to the tuned value.
Vddac vddac 0 0
Ibiasac 0 ibiasac 100n
Venac enac 0 0
Vtuneac vtuneac 0 0.2
Vrngac rngac 0 0
Vrngbac rngbac 0 0
Xbiasac ibiasac enac vcmac rstnac pbac pcac nbac vddac 0 bias
Xfilterac acp acn aoutp aoutn vtuneac vcmac rngac rngbac pbac pcac nbac vddac 0 filter
Vacp asourcep 0 dc 0 ac 0.5
Vacn asourcen 0 dc 0 ac 0.5 180
Racp asourcep acp 20k
Racn asourcen acn 20k
Caloadp aoutp 0 2p
Caloadn aoutn 0 2p
