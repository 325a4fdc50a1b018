* Test stand-in for susmon (ideal elements, not the IP) for the noise bench: a transimpedance amplifier
* with a gain of 1e6 on its sense input INA and an ideal 20 kOhm feedback resistor from FB (on OUT) to
* its foot X1, in an instance named xfb, whose force switch (210 Ohm, noiseless) joins X1 to IN and
* whose sense switch joins X1 to INA (range 1, selected by the bench). With the amplifier ideal, X1
* follows REF and its 1 kOhm's noise e_r; the force switch carries the feedback current into IN, whose
* admittance is Y = 1/Rsh + s Cpd. By hand: the photocurrent reaches OUT as Rf / (1 + ron Y), and the
* input-referred noise is e_r ((1 + ron Y)/Rf + Y) + i_sh + i_rf (1 + ron Y) (i_sh, i_rf the shunt's
* and Rf's noise currents). The switch inputs drive the gates directly; RDY is held at AVSS through
* 1 MOhm.
.subckt susmon AVDD AVSS IN REF IBIAS OUT F1 S1 F2 S2 RDY
rib IBIAS AVSS 70k
rrdy RDY AVSS 1meg
eamp OUT AVSS REF INA 1e6
xfb OUT IN INA AVSS F1 S1 F2 S2 susmon_feedback
.ends
* Range k's resistor rfk from FB to its foot Xk; its force switch joins Xk to IN and its sense switch
* Xk to INA, each an ideal switch: a conductance of 1/ron while its gate is above 0.9 V, none below
* (B sources: no noise, no leak). Range 2's resistor, its foot open, adds no noise at OUT.
.subckt susmon_feedback FB IN INA AVSS G1F G1S G2F G2S
.param rf1=20k rf2=100k ron=210
rf1 FB X1 {rf1}
rf2 FB X2 {rf2}
bf1 X1 IN i = v(X1, IN) * (v(G1F, AVSS) > 0.9 ? 1/ron : 0)
bs1 X1 INA i = v(X1, INA) * (v(G1S, AVSS) > 0.9 ? 1/ron : 0)
bf2 X2 IN i = v(X2, IN) * (v(G2F, AVSS) > 0.9 ? 1/ron : 0)
bs2 X2 INA i = v(X2, INA) * (v(G2S, AVSS) > 0.9 ? 1/ron : 0)
.ends
