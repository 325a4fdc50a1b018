* Test stand-in for susmon (ideal elements, not the IP) for the psrr, offset, supply and ceiling
* benches: OUT = V(REF) + 3 mV + 0.01 x AVDD through a 100 kHz low-pass (its supply gain), plus
* 20 kOhm x the current drawn from IN, which is held at V(REF); 18 kOhm from AVDD to AVSS draws a
* known supply current; IBIAS returns to AVSS through 10 kOhm.
* The switch inputs F1 S1 F2 S2 go nowhere (the stand-in has one feedback path); RDY is held at
* AVSS through 1 MOhm.
.subckt susmon AVDD AVSS IN REF IBIAS OUT F1 S1 F2 S2 RDY
rrdy RDY AVSS 1meg
rib IBIAS AVSS 10k
rdd AVDD AVSS 18k
ehold hold AVSS REF AVSS 1
vsns hold IN dc 0
rs AVDD ps 1k
cs ps AVSS {1/(6.283185307179586*100k*1k)}
bout OUT AVSS v = v(REF) + 3m + 0.01*v(ps) + 20e3*i(vsns)
.ends
