* Test stand-in for susmon (ideal elements, not the IP) for the rangestep bench: IN is held at V(REF);
* the output follows REF + Rf x (the current drawn from IN) through a first-order lag whose time
* constant is tau_up while the output rises and tau_dn while it falls. Rf is the range that the sense
* inputs select: 20 kOhm while S1 is high, else 100 kOhm while S2 is high, else none (OUT falls to REF,
* as a break in the sense path would show). While both force inputs F1 and F2 are high, a step of bump
* is added to OUT, outside the lag: the excursion of the range change is |bump| where it points away
* from the new level, 0 where it points towards it. RDY is held at AVDD through 1 MOhm (the bias runs).
.subckt susmon AVDD AVSS IN REF IBIAS OUT F1 S1 F2 S2 RDY
.param tau_up=300n tau_dn=100n bump=20m
rrdy RDY AVDD 1meg
rib IBIAS AVSS 70k
ehold hold AVSS REF AVSS 1
vsns hold IN dc 0
btgt tgt AVSS v = v(REF) + i(vsns) * (v(S1, AVSS) > 0.9 ? 20e3 : (v(S2, AVSS) > 0.9 ? 100e3 : 0))
bchg AVSS lag i = (v(tgt) - v(lag)) * (v(tgt) > v(lag) ? 1e-12/tau_up : 1e-12/tau_dn)
clag lag AVSS 1p
bout OUT AVSS v = v(lag) + (v(F1, AVSS) > 0.9 && v(F2, AVSS) > 0.9 ? bump : 0)
.ends
