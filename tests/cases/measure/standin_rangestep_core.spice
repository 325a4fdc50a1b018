* Test stand-in for susmon_core (ideal elements, not the IP) for the rangestep bench: IN is held at
* V(REF); the output follows REF + Rf x (the current drawn from IN) through a first-order lag whose time
* constant is tau_up while the output rises and tau_dn while it falls. Rf is the range that the sense
* inputs select: 20 kOhm while S1 is high, else 100 kOhm while S2 is high, else none (OUT falls to REF,
* as a break in the sense path would show). While both force inputs F1 and F2 are high, a step of bump
* is added to OUT, outside the lag: the excursion of the range change is |bump| where it points away
* from the new level, 0 where it points towards it. The feedback network (instance xfb) carries OUT's
* current from FB through range k's resistor to its foot Xk and through the force switch into a node
* held at REF, so that Rf measures 20 or 100 kOhm from FB to Xk. RDY is held at AVDD through 1 MOhm.
.subckt susmon_core AVDD AVSS IN REF IBIAS OUT CM FB F1 S1 F2 S2 RDY
.param tau_up=300n tau_dn=100n bump=20m
rrdy RDY AVDD 1meg
rib IBIAS AVSS 70k
ehold hold AVSS REF AVSS 1
vsns hold IN dc 0
btgt tgt AVSS v = v(REF) + i(vsns) * (v(S1, AVSS) > 0.9 ? 20e3 : (v(S2, AVSS) > 0.9 ? 100e3 : 0))
bchg AVSS lag i = (v(tgt) - v(lag)) * (v(tgt) > v(lag) ? 1e-12/tau_up : 1e-12/tau_dn)
clag lag AVSS 1p
bout OUT AVSS v = v(lag) + (v(F1, AVSS) > 0.9 && v(F2, AVSS) > 0.9 ? bump : 0)
eref xref AVSS REF AVSS 1
xfb FB xref xref AVSS F1 S1 F2 S2 susmon_feedback
.ends
* Range k's resistor rfk from FB to its foot Xk; its force switch joins Xk to IN and its sense switch
* Xk to INA, each an ideal switch: a conductance of 1/ron while its gate is above 0.9 V, none below.
.subckt susmon_feedback FB IN INA AVSS G1F G1S G2F G2S
.param rf1=20k rf2=100k ron=210
rf1 FB X1 {rf1}
rf2 FB X2 {rf2}
bf1 X1 IN i = v(X1, IN) * (v(G1F, AVSS) > 0.9 ? 1/ron : 0)
bs1 X1 INA i = v(X1, INA) * (v(G1S, AVSS) > 0.9 ? 1/ron : 0)
bf2 X2 IN i = v(X2, IN) * (v(G2F, AVSS) > 0.9 ? 1/ron : 0)
bs2 X2 INA i = v(X2, INA) * (v(G2S, AVSS) > 0.9 ? 1/ron : 0)
.ends
