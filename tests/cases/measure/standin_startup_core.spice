* Test stand-in for susmon_core (ideal elements, not the IP) for the startup and tail benches:
* OUT = 1e4 x (V(iref) - V(INA)), the amplifier on the sense input INA; an ideal 23 kOhm feedback
* resistor from FB to its foot X1 (not the nominal 20 kOhm, so that a target that ignores the measured
* Rf is seen), whose force switch (210 Ohm) joins X1 to IN and whose sense switch joins X1 to INA
* (range 1, selected by the bench); and an internal reference iref that ramps from 0 to 0.35 V in
* 10 us, then (bump = 1) steps to 0.40 V from 20 us to 21 us with 10 ns edges. V(IN) = V(X1) less
* 210 Ohm x the current into IN, which is constant while the output ramps: it moves V(OUT) by
* Rf x (210 Ohm / Rsh) x Iph, under 3 uV, so the settling times are those of the same stand-in with
* its resistor on IN.
* The IBIAS pin is held by a source: 0 V at 0, 1.2 V from 4 to 6 us, 0.7 V from 7 us on (above the
* ramping AVDD from 0 to 6.7 us, most at 4 us). CM (tied to OUT by the benches) carries nothing. The
* instance xs1 holds a net tail 250 mV below AVDD, with 100 kOhm from tail to AVSS. RDY is held at
* AVSS through 1 MOhm.
* The poweron bench runs on it too: it ignores the REF pin, so its output is the startup bench's.
.subckt susmon_core AVDD AVSS IN REF IBIAS OUT CM FB F1 S1 F2 S2 RDY
.param bump=0
rrdy RDY AVSS 1meg
vib IBIAS AVSS pwl(0 0 4u 1.2 6u 1.2 7u 0.7)
vr iref AVSS pwl(0 0 10u 0.35 20u 0.35 20.01u {0.35+0.05*bump} 21u {0.35+0.05*bump} 21.01u 0.35)
eamp OUT AVSS iref INA 1e4
xfb FB IN INA AVSS F1 S1 F2 S2 susmon_feedback
xs1 AVDD AVSS susmon_stage1
.ends
* Range k's resistor rfk from FB to its foot Xk; its force switch joins Xk to IN and its sense switch
* Xk to INA, each an ideal switch: a conductance of 1/ron while its gate is above 0.9 V, none below
* (B sources: no noise, no leak). The switch inputs drive the gates directly.
.subckt susmon_feedback FB IN INA AVSS G1F G1S G2F G2S
.param rf1=23k rf2=100k ron=210
rf1 FB X1 {rf1}
rf2 FB X2 {rf2}
bf1 X1 IN i = v(X1, IN) * (v(G1F, AVSS) > 0.9 ? 1/ron : 0)
bs1 X1 INA i = v(X1, INA) * (v(G1S, AVSS) > 0.9 ? 1/ron : 0)
bf2 X2 IN i = v(X2, IN) * (v(G2F, AVSS) > 0.9 ? 1/ron : 0)
bs2 X2 INA i = v(X2, INA) * (v(G2S, AVSS) > 0.9 ? 1/ron : 0)
.ends
.subckt susmon_stage1 AVDD AVSS
vdrop AVDD tail dc 0.25
rt tail AVSS 100k
.ends
