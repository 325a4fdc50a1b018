* Test stand-in for susmon_core (ideal elements, not the IP) for the gain and olpsrr benches:
* OUT = -a0 (V(INA) - V(REF)) through a 10 Hz pole, plus 0.3 x AVDD through a 100 kHz low-pass, the
* amplifier on the sense input INA; an ideal 20 kOhm feedback resistor from FB to its foot X1, whose
* force switch (210 Ohm) joins X1 to IN and whose sense switch joins X1 to INA (range 1, selected by the
* bench). The bench's V(OUT)/V(IN) is then a0 (1 + 210 Ohm / Rsh) at DC: the current through Rf runs
* through the force switch into the photodiode's 50 MOhm, V(X1) = V(IN) (1 + 4.2e-6), under 4e-5 dB.
* CM (tied to OUT by the benches) carries nothing; RDY is held at AVSS through 1 MOhm.
.subckt susmon_core AVDD AVSS IN REF IBIAS OUT CM FB F1 S1 F2 S2 RDY
.param a0=3e5
rib IBIAS AVSS 70k
rrdy RDY AVSS 1meg
e1 n1 AVSS REF INA {a0}
r1 n1 p1 1k
c1 p1 AVSS {1/(6.283185307179586*10*1k)}
rs AVDD ps 1k
cs ps AVSS {1/(6.283185307179586*100k*1k)}
e2 x AVSS ps AVSS 0.3
eo OUT x p1 AVSS 1
xfb FB IN INA AVSS F1 S1 F2 S2 susmon_feedback
.ends
* Range k's resistor rfk from FB to its foot Xk; its force switch joins Xk to IN and its sense switch
* Xk to INA, each an ideal switch: a conductance of 1/ron while its gate is above 0.9 V, none below
* (B sources: no noise, no leak). The switch inputs drive the gates directly (the IP has a driver
* between).
.subckt susmon_feedback FB IN INA AVSS G1F G1S G2F G2S
.param rf1=20k rf2=100k ron=210
rf1 FB X1 {rf1}
rf2 FB X2 {rf2}
bf1 X1 IN i = v(X1, IN) * (v(G1F, AVSS) > 0.9 ? 1/ron : 0)
bs1 X1 INA i = v(X1, INA) * (v(G1S, AVSS) > 0.9 ? 1/ron : 0)
bf2 X2 IN i = v(X2, IN) * (v(G2F, AVSS) > 0.9 ? 1/ron : 0)
bs2 X2 INA i = v(X2, INA) * (v(G2S, AVSS) > 0.9 ? 1/ron : 0)
.ends
