* Test stand-in for susmon (ideal elements, not the IP): IN is held at V(REF); the output follows
* REF + 20 kOhm x (the current drawn from IN) through a first-order lag whose time constant is
* tau_up while the output rises and tau_dn while it falls.
* The switch inputs F1 S1 F2 S2 go nowhere (the stand-in has one feedback path); RDY is held at
* AVSS through 1 MOhm.
.subckt susmon AVDD AVSS IN REF IBIAS OUT F1 S1 F2 S2 RDY
.param tau_up=200n tau_dn=100n
rrdy RDY AVSS 1meg
rib IBIAS AVSS 70k
ehold hold AVSS REF AVSS 1
vsns hold IN dc 0
btgt tgt AVSS v = v(REF) + 20e3*i(vsns)
bchg AVSS lag i = (v(tgt) - v(lag)) * (v(tgt) > v(lag) ? 1e-12/tau_up : 1e-12/tau_dn)
clag lag AVSS 1p
eout OUT AVSS lag AVSS 1
.ends
