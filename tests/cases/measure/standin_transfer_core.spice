* Test stand-in for susmon_core (ideal elements, not the IP): a transimpedance amplifier with a
* finite gain of 100 on its sense input INA and a two-range feedback of ideal elements (susmon_feedback
* below), so that the transfer bench has a known answer in each range. CM (tied to OUT by the bench)
* carries nothing; the switch inputs drive the stand-in's switches directly (the IP has a driver
* between); RDY is held at AVSS through 1 MOhm.
* In range k (Rf = rfk, foot Xk, force and sense switches of ron), by hand, with Rs = Rsh + ron (the
* current that leaves Xk runs through the force switch to IN, then into the photocurrent and the
* photodiode's 50 MOhm shunt Rsh):
*   V(Xk) = V(INA) = REF - Vout/A                  (the sense switch carries no current)
*   Ifb = (Vout - V(Xk))/Rf = (Iph Rsh + V(Xk))/Rs
*   Vout (1 + (1 + Rf/Rs)/A) = REF (1 + Rf/Rs) + Rf (Rsh/Rs) Iph
* and the bench's Rf, (V(FB) - V(Xk))/Ifb, is rfk itself. With the amplifier on IN instead of INA (the
* sense at IN, no Kelvin: eamp OUT AVSS REF IN 100), V(IN) = REF - Vout/A, Ifb = Iph + V(IN)/Rsh and
*   Vout (1 + (1 + (Rf + ron)/Rsh)/A) = REF (1 + (Rf + ron)/Rsh) + (Rf + ron) Iph:
* the slope takes in the force switch, and reads high against Rf by about ron/Rf.
.subckt susmon_core AVDD AVSS IN REF IBIAS OUT CM FB F1 S1 F2 S2 RDY
rib IBIAS AVSS 70k
rrdy RDY AVSS 1meg
eamp OUT AVSS REF INA 100
xfb FB IN INA AVSS F1 S1 F2 S2 susmon_feedback
.ends
* Range k's resistor rfk from FB to its foot Xk: 21 and 103 kOhm, not the nominal 20 and 100 kOhm, so
* that the errors against the nominal and against the measured Rf differ. Its force switch joins Xk to
* IN and its sense switch Xk to INA, each an ideal switch: a conductance of 1/ron (210 Ohm, 1% of rf1)
* while its gate is above 0.9 V, none below (B sources: no noise, no leak).
.subckt susmon_feedback FB IN INA AVSS G1F G1S G2F G2S
.param rf1=21k rf2=103k ron=210
rf1 FB X1 {rf1}
rf2 FB X2 {rf2}
bf1 X1 IN i = v(X1, IN) * (v(G1F, AVSS) > 0.9 ? 1/ron : 0)
bs1 X1 INA i = v(X1, INA) * (v(G1S, AVSS) > 0.9 ? 1/ron : 0)
bf2 X2 IN i = v(X2, IN) * (v(G2F, AVSS) > 0.9 ? 1/ron : 0)
bs2 X2 INA i = v(X2, INA) * (v(G2S, AVSS) > 0.9 ? 1/ron : 0)
.ends
